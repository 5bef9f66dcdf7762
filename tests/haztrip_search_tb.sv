// Search logic self-check

`timescale 1ns / 1ps

module haztrip_search_tb;

    localparam int PERIOD = 1000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       force_code = 1'b0;
    logic [3:0] code_in = 4'd0;
    logic       above = 1'b0;
    logic       eh_ok = 1'b0;
    logic [3:0] code;
    logic       ls_en;
    logic       harvest;
    logic [3:0] result;
    logic       valid;
    logic       over;
    logic       busy;

    int  headroom_mv = 10;
    bit  harvesting = 1'b1;
    int  passed = 0;
    int  failed = 0;
    time last_fall = 0;
    time ls_en_rise = 0;
    time ls_en_width = 0;
    int  launches = 0;

    haztrip_search dut (
        .clk, .rst_n, .start, .\force (force_code), .code_in, .above, .eh_ok,
        .code, .ls_en, .harvest, .result, .valid, .over, .busy
    );

    always #(PERIOD / 2) clk = ~clk;

    // Model the comparator and latch
    // Decisions made while ls_en is high are inverted, so a search that
    // used one of them would end on the wrong code.
    always @(posedge clk)
        above <= #50 (headroom_mv > 20 + 10 * code) ^ ls_en;

    // Model the flag behind the level shifter
    always @(ls_en) eh_ok <= #100 ls_en && harvesting;

    // Watch edges of code and ls_en
    always @(negedge clk) last_fall = $time;
    always @(code) if (rst_n && $time != last_fall) check(0, $sformatf("code moved at %0t, off a falling edge", $time));
    always @(posedge ls_en) ls_en_rise = $time;
    always @(negedge ls_en) ls_en_width = $time - ls_en_rise;
    always @(posedge busy) launches++;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("pass: %s", name);
        end else begin
            failed++;
            $display("fail: %s", name);
        end
    endtask

    // Pulse start for one cycle between falling edges
    task automatic pulse_start();
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
    endtask

    // Count falling edges from launch until valid
    task automatic wait_valid(output int cycles);
        cycles = 0;
        while (!valid && cycles < 40) begin
            @(negedge clk) #1;
            cycles++;
        end
    endtask

    // Run one search and check its answer and length
    task automatic search(input int headroom, input bit lit);
        int cycles;
        int expected;
        bit expect_over;
        headroom_mv = headroom;
        harvesting = lit;
        expected = (headroom - 20) / 10 + 1;
        if (headroom < 20)
            expected = 0;
        expect_over = expected > 15;
        pulse_start();
        wait_valid(cycles);
        if (!lit) begin
            check(valid && !harvest && !over && result == 0 && !busy && cycles == 2,
                  $sformatf("dark search ends after the window (%0d cycles)", cycles));
        end else if (expect_over) begin
            check(valid && harvest && over && result == 15 && !busy && cycles == 18,
                  $sformatf("%0d mV gives over in %0d cycles", headroom, cycles));
        end else begin
            check(valid && harvest && !over && result == expected && !busy && cycles == expected + 3,
                  $sformatf("%0d mV gives code %0d (got %0d in %0d cycles)", headroom, expected, result, cycles));
        end
        check(ls_en_width == 2 * PERIOD, $sformatf("ls_en high for two cycles at %0d mV", headroom));
    endtask

    initial begin
        int cycles;

        // Check outputs during reset
        #1 rst_n = 1'b0;
        #(PERIOD / 4);
        check((^{code, ls_en, harvest, result, valid, over, busy}) !== 1'bx, "no unknown output in reset");
        check({code, ls_en, harvest, result, valid, over, busy} == 0, "outputs low in reset");
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        check(!valid && !busy && !ls_en, "idle after reset");

        // Search every code and over
        search(10, 1'b1);
        for (int headroom = 25; headroom <= 175; headroom += 10)
            search(headroom, 1'b1);
        search(195, 1'b1);

        // Search with no harvest
        search(105, 1'b0);
        repeat (3) @(posedge clk);
        check(!ls_en && !eh_ok, "flag disabled after a dark search");

        // Hold harvest until the next start
        search(55, 1'b1);
        repeat (5) @(posedge clk);
        check(valid && harvest && result == 4, "result and harvest held");
        pulse_start();
        @(negedge clk) #1;
        check(busy && !valid && !harvest && result == 0, "start clears the last answer");
        wait_valid(cycles);

        // Ignore start while busy
        headroom_mv = 105;
        launches = 0;
        pulse_start();
        repeat (4) @(negedge clk);
        pulse_start();
        wait_valid(cycles);
        repeat (3) @(negedge clk) #1;
        check(launches == 1 && valid && result == 9, $sformatf("start while busy ignored (%0d runs)", launches));

        // Hold start high for a single search
        launches = 0;
        @(posedge clk) start <= 1'b1;
        repeat (30) @(negedge clk);
        check(launches == 1 && valid && result == 9, $sformatf("held start runs once (%0d runs)", launches));
        @(posedge clk) start <= 1'b0;

        // Ignore eh_ok falling after the window
        headroom_mv = 145;
        pulse_start();
        repeat (5) @(negedge clk);
        harvesting = 1'b0;
        wait_valid(cycles);
        check(valid && harvest && !eh_ok && result == 13, "eh_ok falling mid-search ignored");

        // Force mid-search
        headroom_mv = 195;
        harvesting = 1'b1;
        pulse_start();
        repeat (6) @(negedge clk);
        @(posedge clk) begin
            force_code <= 1'b1;
            code_in <= 4'd11;
        end
        @(negedge clk) #1;
        check(!busy && !valid && !ls_en && code == 11, "force ends a search and sets the code");
        pulse_start();
        @(negedge clk) #1;
        check(!busy && code == 11, "start ignored while forced");
        @(posedge clk) force_code <= 1'b0;
        repeat (3) @(negedge clk) #1;
        check(!busy && code == 11, "forced code held after release");
        search(35, 1'b1);

        // Force inside the ls_en window
        pulse_start();
        @(posedge clk) force_code <= 1'b1;
        @(negedge clk) #1;
        check(!busy && !ls_en && !valid && !harvest, "force in the window stops the strobe");
        @(posedge clk) force_code <= 1'b0;

        // Reset mid-search
        headroom_mv = 165;
        pulse_start();
        repeat (4) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        check({code, ls_en, harvest, result, valid, over, busy} == 0, "reset clears a search at once");
        #(PERIOD) rst_n = 1'b1;
        search(165, 1'b1);

        $display("done");
        $finish;
    end

endmodule
