// Model trip and timing finder

`timescale 1ns / 1ps

module haztrip_model_tb;

    `include "haztrip_model_parameters.svh"

    localparam real PERIOD_NS = 1000.0;
    localparam real LOW_MV = -100.0;
    localparam real HIGH_MV = 400.0;
    localparam int  HALVINGS = 40;
    localparam real RAMP_STEP_V = 1e-5;

    real        vstore = VSTORE_V;
    real        veh = VSTORE_V;
    logic       clk = 1'b0;
    logic [3:0] code = 4'd0;
    logic [5:0] trim = 6'd32;
    logic       ls_en = 1'b0;
    logic       above;
    logic       eh_ok;

    haztrip_model #(
        .OFFSET_MV(OFFSET_MV), .WEIGHT0_MV(WEIGHT0_MV), .WEIGHT1_MV(WEIGHT1_MV),
        .WEIGHT2_MV(WEIGHT2_MV), .WEIGHT3_MV(WEIGHT3_MV), .BOW_MV(BOW_MV),
        .TRIM_STEP_MV(TRIM_STEP_MV), .DECISION_NS(DECISION_NS),
        .SCHMITT_RISE_V(SCHMITT_RISE_V), .SCHMITT_FALL_V(SCHMITT_FALL_V)
    ) dut (
        .vstore, .veh, .clk, .code, .trim, .ls_en, .above, .eh_ok
    );

    // Decide once at a headroom and read the latch in the low half period
    task automatic decide(input real headroom_mv, output logic answer);
        veh = vstore - headroom_mv / 1000.0;
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
        answer = above;
        if (answer !== 1'b0 && answer !== 1'b1)
            $fatal(1, "above is %b at headroom %f mV, code %0d", answer, headroom_mv, code);
    endtask

    // Bisect the headroom at which above turns from 0 to 1
    task automatic find_trip(output real trip_mv);
        real  low = LOW_MV;
        real  high = HIGH_MV;
        logic answer;
        decide(low, answer);
        if (answer !== 1'b0)
            $fatal(1, "code %0d is above at %f mV", code, low);
        decide(high, answer);
        if (answer !== 1'b1)
            $fatal(1, "code %0d is below at %f mV", code, high);
        for (int step = 0; step < HALVINGS; step++) begin
            decide((low + high) / 2.0, answer);
            if (answer)
                high = (low + high) / 2.0;
            else
                low = (low + high) / 2.0;
        end
        trip_mv = (low + high) / 2.0;
    endtask

    real  trip_mv;
    real  edge_time;
    logic answer;
    bit   rose;
    bit   fell;

    initial begin
        // find the 16 trips
        for (int c = 0; c < 16; c++) begin
            code = c[3:0];
            find_trip(trip_mv);
            $display("model: code %0d trips at %.6f mV", c, trip_mv);
        end

        // find the code-8 trips at the trim words of the trim step
        code = 4'd8;
        for (int k = 0; k < 2; k++) begin
            trim = k ? TRIM_WORD_HIGH : TRIM_WORD_LOW;
            find_trip(trip_mv);
            $display("model: code 8 at word %0d trips at %.6f mV", trim, trip_mv);
        end
        trim = 6'd32;

        // time a rising decision from the clock edge
        decide(LOW_MV, answer);
        veh = vstore - HIGH_MV / 1000.0;
        #(PERIOD_NS / 2) clk = 1'b1;
        edge_time = $realtime;
        @(above);
        $display("model: decision after %.4f ns", $realtime - edge_time);
        #(PERIOD_NS / 2) clk = 1'b0;

        // ramp V_EH up and down with ls_en low, then high
        veh = 0.0;
        for (int k = 0; k <= VSTORE_V / RAMP_STEP_V; k++) begin
            #1 veh = k * RAMP_STEP_V;
            if (eh_ok !== 1'b0)
                $fatal(1, "eh_ok is %b with ls_en low", eh_ok);
        end
        veh = 0.0;
        #1 ls_en = 1'b1;
        for (int k = 0; k <= VSTORE_V / RAMP_STEP_V && !rose; k++) begin
            veh = k * RAMP_STEP_V;
            #1 if (eh_ok === 1'b1) begin
                rose = 1'b1;
                $display("model: eh_ok rises at %.5f V", veh);
            end
        end
        for (int k = $rtoi(veh / RAMP_STEP_V); k >= 0 && !fell; k--) begin
            veh = k * RAMP_STEP_V;
            #1 if (eh_ok === 1'b0) begin
                fell = 1'b1;
                $display("model: eh_ok falls at %.5f V", veh);
            end
        end
        if (!rose || !fell)
            $fatal(1, "eh_ok never switched on the V_EH ramp");
        $display("model: done");
        $finish(0);
    end

endmodule
