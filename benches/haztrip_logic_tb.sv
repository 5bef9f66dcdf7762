// Search logic around the real-number model

`timescale 1ns / 1ps

module haztrip_logic_tb;

    localparam time PERIOD = 10000;
    localparam real VSTORE = 1.8;
    localparam logic [5:0] TRIM = 6'd32;
    localparam int LONGEST = 40;

    real        vstore = VSTORE;
    real        veh = VSTORE;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       force_code = 1'b0;
    logic [3:0] code_in = 4'd0;
    logic       above;
    logic       eh_ok;
    logic [3:0] code;
    logic       ls_en;
    logic       harvest;
    logic [3:0] result;
    logic       valid;
    logic       over;
    logic       busy;

    int  checks = 0;
    int  failures = 0;
    int  launches = 0;
    int  off_edge_moves = 0;
    time last_fall = 0;
    time ls_en_rise = 0;
    time ls_en_width = 0;

    haztrip_model model (
        .vstore, .veh, .clk, .code, .trim(TRIM), .ls_en, .above, .eh_ok
    );

    haztrip_search dut (
        .clk, .rst_n, .start, .\force (force_code), .code_in, .above, .eh_ok,
        .code, .ls_en, .harvest, .result, .valid, .over, .busy
    );

    always #(PERIOD / 2) clk = ~clk;

    // Watch the code, the strobe and each launch
    always @(negedge clk) last_fall = $time;
    always @(code) if (rst_n && $time != last_fall) off_edge_moves++;
    always @(posedge ls_en) ls_en_rise = $time;
    always @(negedge ls_en) ls_en_width = $time - ls_en_rise;
    always @(posedge busy) launches++;

    // Stop a run that hangs, before its end marker
    initial begin
        #(4000 * PERIOD);
        $display("fail: run still going after 4000 cycles");
        $finish(0);
    end

    task automatic check(input bit condition, input string name);
        checks++;
        if (condition) begin
            $display("pass: %s", name);
        end else begin
            failures++;
            $display("fail: %s", name);
        end
    endtask

    function automatic real trip(input int c);
        return model.trip_mv(c[3:0], TRIM);
    endfunction

    // First code from a given one whose trip exceeds the headroom, 16 for over
    function automatic int first_trip(input real headroom_mv, input int from);
        for (int c = from; c < 16; c++)
            if (trip(c) > headroom_mv)
                return c;
        return 16;
    endfunction

    // Expected result and over flag
    task automatic expected_code(input real headroom_mv, input int from, output int expected, output bit expect_over);
        expected = first_trip(headroom_mv, from);
        expect_over = expected == 16;
        if (expect_over)
            expected = 15;
    endtask

    // Distance of a headroom from the nearest trip
    function automatic real margin(input real headroom_mv);
        real nearest = 1.0e9;
        real distance;
        for (int c = 0; c < 16; c++) begin
            distance = trip(c) - headroom_mv;
            if (distance < 0.0)
                distance = -distance;
            if (distance < nearest)
                nearest = distance;
        end
        return nearest;
    endfunction

    function automatic real headroom_of_bin(input int bin);
        if (bin == 0)
            return trip(0) - 10.0;
        if (bin == 16)
            return trip(15) + 20.0;
        return (trip(bin - 1) + trip(bin)) / 2.0;
    endfunction

    function automatic real dark_level();
        return 0.5 * (model.SCHMITT_RISE_V < model.SCHMITT_FALL_V ? model.SCHMITT_RISE_V : model.SCHMITT_FALL_V);
    endfunction

    task automatic set_headroom(input real headroom_mv);
        veh = vstore - headroom_mv / 1000.0;
    endtask

    // Pulse start for one cycle between rising edges
    task automatic pulse_start();
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
    endtask

    // Count falling edges until valid, bounded
    task automatic wait_valid(output int cycles);
        cycles = 0;
        while (!valid && cycles < LONGEST) begin
            @(negedge clk) #1;
            cycles++;
        end
    endtask

    // Check a finished search against the model's own trips
    task automatic check_answer(input string name, input int expected, input bit expect_over, input int cycles, input int expect_cycles);
        check(valid && !busy && harvest && result == expected && over == expect_over && cycles == expect_cycles,
              $sformatf("%s: result %0d over %0b harvest %0b valid %0b after %0d cycles, expected %0d over %0b after %0d",
                        name, result, over, harvest, valid, cycles, expected, expect_over, expect_cycles));
    endtask

    // Run one lit search at a headroom and check it
    task automatic search(input real headroom_mv, input string name);
        int cycles;
        int expected;
        bit expect_over;
        expected_code(headroom_mv, 0, expected, expect_over);
        check(margin(headroom_mv) >= 1.0, $sformatf("%s: %0.2f mV lies %0.2f mV from the nearest trip", name, headroom_mv, margin(headroom_mv)));
        set_headroom(headroom_mv);
        pulse_start();
        wait_valid(cycles);
        check_answer($sformatf("%s at %0.2f mV", name, headroom_mv), expected, expect_over, cycles, expect_over ? 18 : expected + 3);
        check(ls_en_width == 2 * PERIOD, $sformatf("%s: ls_en high for %0d ns", name, ls_en_width));
    endtask

    task automatic outputs_reset(input string name);
        check({code, ls_en, harvest, result, valid, over, busy} === 13'd0,
              $sformatf("%s: outputs at their reset values (code %b ls_en %b harvest %b result %b valid %b over %b busy %b)",
                        name, code, ls_en, harvest, result, valid, over, busy));
    endtask

    // Assert reset a given time after a launch, hold it, release it, then search again
    task automatic reset_during(input time delay, input string name);
        real headroom_mv;
        string state;
        headroom_mv = headroom_of_bin(14);
        set_headroom(headroom_mv);
        pulse_start();
        #(delay);
        state = $sformatf("code %0d ls_en %b busy %b valid %b before", code, ls_en, busy, valid);
        rst_n = 1'b0;
        #1;
        outputs_reset($sformatf("reset %s (%s)", name, state));
        repeat (3) @(negedge clk) #1;
        outputs_reset($sformatf("reset %s, held over three falling edges", name));
        @(posedge clk) #(PERIOD / 4) rst_n = 1'b1;
        repeat (2) @(negedge clk) #1;
        check(!busy && !valid && !ls_en, $sformatf("reset %s: idle after release", name));
        search(headroom_of_bin(6), $sformatf("search after reset %s", name));
    endtask

    initial begin
        int cycles;
        int expected;
        bit expect_over;
        int from;
        real headroom_mv;

        $display("case: power-up reset");
        #1 rst_n = 1'b0;
        set_headroom(headroom_of_bin(8));
        #(PERIOD / 4);
        outputs_reset("power-up");
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        check(!valid && !busy && !ls_en, "idle after power-up");
        check(model.DECISION_NS < PERIOD / 4, $sformatf("decision time %0.1f ns within a quarter of the %0d ns period", model.DECISION_NS, PERIOD));

        $display("case: every code");
        for (int bin = 0; bin < 16; bin++)
            search(headroom_of_bin(bin), $sformatf("bin of code %0d", bin));

        $display("case: above the last code");
        search(headroom_of_bin(16), "above code 15");
        search(trip(15) + 1.5, "just above code 15");

        $display("case: dark cell");
        veh = dark_level();
        pulse_start();
        wait_valid(cycles);
        check(valid && !harvest && !busy && cycles == 2,
              $sformatf("dark cell at %0.3f V: valid %0b harvest %0b busy %0b after %0d cycles", veh, valid, harvest, busy, cycles));
        repeat (3) @(negedge clk) #1;
        check(!ls_en && !eh_ok && valid && !harvest, "dark cell: strobe off, answer held");
        search(headroom_of_bin(3), "lit after dark");

        $display("case: answer held until the next start");
        search(headroom_of_bin(5), "held answer");
        expected_code(headroom_of_bin(5), 0, expected, expect_over);
        repeat (5) @(negedge clk) #1;
        check(valid && harvest && result == expected && !busy, "result and harvest held after the search");
        set_headroom(headroom_of_bin(11));
        pulse_start();
        @(negedge clk) #1;
        check(busy && !valid && !harvest && result == 0 && !over, "start clears the last answer");
        wait_valid(cycles);
        expected_code(headroom_of_bin(11), 0, expected, expect_over);
        check_answer("search after the held answer", expected, expect_over, cycles + 1, expected + 3);

        $display("case: force rising mid-search");
        headroom_mv = headroom_of_bin(7);
        set_headroom(headroom_mv);
        pulse_start();
        repeat (6) @(negedge clk);
        @(posedge clk) begin
            force_code <= 1'b1;
            code_in <= 4'd11;
        end
        @(negedge clk) #1;
        check(!busy && !valid && !ls_en && code == 11, $sformatf("force ends the search with code %0d", code));
        @(negedge clk) #1;
        check(above === (headroom_mv > trip(11)), $sformatf("model decides forced code 11: above %b", above));
        @(posedge clk) code_in <= 4'd2;
        @(negedge clk) #1;
        @(negedge clk) #1;
        check(code == 2 && above === (headroom_mv > trip(2)), $sformatf("model decides forced code 2: code %0d above %b", code, above));
        launches = 0;
        pulse_start();
        @(negedge clk) #1;
        check(!busy && launches == 0 && code == 2, "start ignored while forced");
        @(posedge clk) force_code <= 1'b0;
        repeat (3) @(negedge clk) #1;
        check(!busy && code == 2, "forced code held after release");
        search(headroom_mv, "search after force");

        $display("case: force inside the strobe window");
        pulse_start();
        @(posedge clk) force_code <= 1'b1;
        @(negedge clk) #1;
        check(!busy && !ls_en && !valid && !harvest, "force in the window ends the strobe");
        @(posedge clk) force_code <= 1'b0;
        search(headroom_of_bin(9), "search after force in the window");

        $display("case: start while busy");
        headroom_mv = headroom_of_bin(12);
        expected_code(headroom_mv, 0, expected, expect_over);
        set_headroom(headroom_mv);
        launches = 0;
        pulse_start();
        pulse_start();
        repeat (3) @(negedge clk);
        pulse_start();
        wait_valid(cycles);
        check_answer("start pulsed in the window and mid-search", expected, expect_over, cycles + 6, expected + 3);
        repeat (3) @(negedge clk) #1;
        check(launches == 1 && valid && !busy, $sformatf("start while busy launches once (%0d runs)", launches));
        launches = 0;
        @(posedge clk) start <= 1'b1;
        repeat (LONGEST) @(negedge clk);
        check(launches == 1 && valid && result == expected, $sformatf("held start launches once (%0d runs)", launches));
        @(posedge clk) start <= 1'b0;

        // A falling V_EH after the strobe leaves harvest as sampled, and the
        // comparator, now seeing a larger headroom, carries the search on.
        $display("case: eh_ok falling mid-search");
        headroom_mv = headroom_of_bin(9);
        set_headroom(headroom_mv);
        pulse_start();
        repeat (4) @(negedge clk);
        #(PERIOD / 4);
        from = code;
        veh = dark_level();
        expected_code((vstore - veh) * 1000.0, from, expected, expect_over);
        wait_valid(cycles);
        check_answer($sformatf("V_EH falls to %0.3f V at code %0d", veh, from), expected, expect_over, cycles + 4, expect_over ? 18 : expected + 3);
        check(!eh_ok && !ls_en, "strobe off after the fall");

        $display("case: eh_ok falling inside the strobe window");
        set_headroom(headroom_of_bin(9));
        pulse_start();
        #(PERIOD / 4);
        check(ls_en && eh_ok, "flag high early in the window");
        veh = dark_level();
        wait_valid(cycles);
        check(valid && !harvest && !busy && !eh_ok && cycles == 2,
              $sformatf("flag falling before the sample ends the search dark: valid %0b harvest %0b after %0d cycles", valid, harvest, cycles));
        search(headroom_of_bin(10), "lit after the window fall");

        $display("case: reset at any time");
        reset_during(PERIOD / 4, "in the strobe window");
        reset_during(PERIOD + PERIOD / 2, "at the falling edge that samples the flag");
        reset_during(2 * PERIOD, "at the rising edge that decides code 0");
        reset_during(7 * PERIOD + PERIOD / 2 + 1, "one ns after a step");
        reset_during(16 * PERIOD + PERIOD / 2, "at the falling edge that ends the search");
        reset_during(18 * PERIOD, "after the answer");
        headroom_mv = headroom_of_bin(4);
        set_headroom(headroom_mv);
        @(posedge clk) force_code <= 1'b1;
        code_in <= 4'd13;
        @(negedge clk) #(PERIOD / 4) rst_n = 1'b0;
        #1 outputs_reset("reset while forced");
        @(posedge clk) force_code <= 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        search(headroom_mv, "search after reset while forced");

        $display("case: code moves");
        check(off_edge_moves == 0, $sformatf("code moved only on falling edges or reset (%0d moves off an edge)", off_edge_moves));

        $display("summary: %0d checks, %0d failures", checks, failures);
        $display("end of haztrip_logic_tb");
        $finish(0);
    end

endmodule
