// Haztrip real-number model

`timescale 1ns / 1ps

// Defaults from the model bench at tt in the CI run of commit 5e8b601 (signoff
// run signoff/haztrip.toml), comparator extracted, the rest as schematics.
module haztrip_model #(
    parameter real OFFSET_MV      = 24.243,
    parameter real WEIGHT0_MV     = 10.151,
    parameter real WEIGHT1_MV     = 20.162,
    parameter real WEIGHT2_MV     = 39.027,
    parameter real WEIGHT3_MV     = 78.815,
    parameter real BOW_MV         = -1.183,
    parameter real TRIM_STEP_MV   = 2.311,
    parameter real DECISION_NS    = 2.952,
    parameter real SCHMITT_RISE_V = 0.5235,
    parameter real SCHMITT_FALL_V = 0.4850
) (
    input  real        vstore,
    input  real        veh,
    input  logic       clk,
    input  logic [3:0] code,
    input  logic [5:0] trim,
    input  logic       ls_en,
    output logic       above,
    output logic       eh_ok
);

    localparam int  TRIM_NOMINAL = 32;
    localparam real PAIR_SUM_CODE15 = 70.0;

    // Bow as the cross terms of the binary weights
    // Each pair of set bits i < j adds 2^(i+j), the second-order term of the
    // logarithm of the sense-to-reference width ratio, so code 15 sums to 70.
    // On the extracted comparator this leaves at most 1.73 mV at tt (model
    // bench), and 1.22 and 1.13 mV on the slow and fast trip-bench curves of
    // the CI run of commit b406036. A bow spread by the count of set bits
    // leaves 1.4 to 1.6 mV on the same three curves.
    function automatic real pair_sum(input logic [3:0] c);
        pair_sum = 0.0;
        for (int i = 0; i < 4; i++)
            for (int j = i + 1; j < 4; j++)
                if (c[i] && c[j])
                    pair_sum += 2.0 ** (i + j);
    endfunction

    // Trip in mV of code c at trim word w
    function automatic real trip_mv(input logic [3:0] c, input logic [5:0] w);
        trip_mv = OFFSET_MV
                + real'(c[0]) * WEIGHT0_MV + real'(c[1]) * WEIGHT1_MV
                + real'(c[2]) * WEIGHT2_MV + real'(c[3]) * WEIGHT3_MV
                + BOW_MV * pair_sum(c) / PAIR_SUM_CODE15
                - TRIM_STEP_MV * (int'(w) - TRIM_NOMINAL);
    endfunction

    // Comparator and output latch
    // The decision is taken at the rising edge and lands DECISION_NS later.
    // The latch holds it through precharge. Unknown code or trim bits give
    // an unknown decision, because the comparator would then have no trip.
    // They are found by the reduction XOR, because Icarus 13 returns 1 from
    // $isunknown of a concatenation of known bits.
    logic decision;

    always @(posedge clk) begin
        if ((^{code, trim}) === 1'bx)
            decision = 1'bx;
        else
            decision = (vstore - veh) * 1000.0 > trip_mv(code, trim);
        above <= #(DECISION_NS) decision;
    end

    // Schmitt detector in the V_EH domain
    // The flag is also evaluated once after time zero, because a V_EH given
    // only by its declaration never wakes the always block.
    logic flag = 1'b0;

    task automatic schmitt;
        if (veh >= SCHMITT_RISE_V)
            flag = 1'b1;
        else if (veh <= SCHMITT_FALL_V)
            flag = 1'b0;
    endtask

    initial #0 schmitt();
    always @(veh) schmitt();

    // Level shifter, low while disabled
    assign eh_ok = ls_en && flag;

endmodule
