// Search logic outputs under reset with unknown inputs

`timescale 1ns / 1ps

// Outputs are watched from 1 ns after rst_n is first asserted, because the
// flops clear in that same time step. While reset is held, every input but
// rst_n is unknown or toggling. After release the inputs are driven as the
// system drives them, with above and eh_ok from the model, and searches run
// to their end. A second reset then repeats the unknown inputs mid-search.
module haztrip_reset_tb;

    localparam time PERIOD = 10000;
    localparam logic [5:0] TRIM = 6'd32;
    localparam int TOGGLES = 200;

    real        vstore = 1.8;
    real        veh = 1.8;
    logic       clk;
    logic       rst_n;
    logic       start;
    logic       force_code;
    logic [3:0] code_in;
    logic       free_above;
    logic       free_eh_ok;
    logic       model_above;
    logic       model_eh_ok;
    logic       above;
    logic       eh_ok;
    logic [3:0] code;
    logic       ls_en;
    logic       harvest;
    logic [3:0] result;
    logic       valid;
    logic       over;
    logic       busy;

    bit system_drive = 1'b0;
    bit watching = 1'b0;
    bit running = 1'b0;
    int seed = 20261223;
    int samples = 0;
    int unknown = 0;
    int searches = 0;

    assign above = system_drive ? model_above : free_above;
    assign eh_ok = system_drive ? model_eh_ok : free_eh_ok;

    haztrip_model model (
        .vstore, .veh, .clk, .code, .trim(TRIM), .ls_en, .above(model_above), .eh_ok(model_eh_ok)
    );

    haztrip_search dut (
        .clk, .rst_n, .start, .\force (force_code), .code_in, .above, .eh_ok,
        .code, .ls_en, .harvest, .result, .valid, .over, .busy
    );

    // Stop a run that hangs, before its end marker
    initial begin
        #(4000 * PERIOD);
        $display("unknown: run still going after 4000 cycles");
        $finish(0);
    end

    // Count each unknown output at one sample
    task automatic sample(input string event_name);
        if (!watching)
            return;
        samples++;
        report($isunknown(code), "code", $sformatf("%b", code), event_name);
        report($isunknown(ls_en), "ls_en", $sformatf("%b", ls_en), event_name);
        report($isunknown(harvest), "harvest", $sformatf("%b", harvest), event_name);
        report($isunknown(result), "result", $sformatf("%b", result), event_name);
        report($isunknown(valid), "valid", $sformatf("%b", valid), event_name);
        report($isunknown(over), "over", $sformatf("%b", over), event_name);
        report($isunknown(busy), "busy", $sformatf("%b", busy), event_name);
    endtask

    task automatic report(input bit bad, input string name, input string value, input string event_name);
        if (bad) begin
            unknown++;
            $display("unknown: %s = %s at %0d ns, %s", name, value, $time, event_name);
        end
    endtask

    // Sample at every clock edge and every output change
    always @(clk) sample("clock edge");
    always @(code or ls_en or harvest or result or valid or over or busy) sample("output change");

    // Clock when driven as the system does
    always #(PERIOD / 2) if (running) clk = ~clk;

    // Pick 0, 1 or x
    function automatic logic random_bit();
        int pick;
        pick = $unsigned($random(seed)) % 3;
        return pick == 0 ? 1'b0 : pick == 1 ? 1'b1 : 1'bx;
    endfunction

    // Toggle every input but rst_n at seeded times, with the clock among them
    task automatic scramble_inputs(input int count);
        running = 1'b0;
        system_drive = 1'b0;
        for (int i = 0; i < count; i++) begin
            #($unsigned($random(seed)) % (PERIOD / 2) + 1);
            case ($unsigned($random(seed)) % 6)
                0: clk = random_bit();
                1: start = random_bit();
                2: force_code = random_bit();
                3: code_in = {random_bit(), random_bit(), random_bit(), random_bit()};
                4: free_above = random_bit();
                default: free_eh_ok = random_bit();
            endcase
        end
    endtask

    // Drive the inputs as the system does, with a running clock
    task automatic drive_system();
        start = 1'b0;
        force_code = 1'b0;
        code_in = 4'd0;
        clk = 1'b0;
        system_drive = 1'b1;
        running = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    // Run one search to its end, bounded
    task automatic search(input real headroom_mv, input real level);
        int cycles;
        veh = level > 0.0 ? level : vstore - headroom_mv / 1000.0;
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        cycles = 0;
        while (!(valid && !busy) && cycles < 40) begin
            @(negedge clk) #1;
            cycles++;
        end
        searches++;
        $display("search: V_EH %0.3f V gave valid %b harvest %b result %0d over %b after %0d cycles", veh, valid, harvest, result, over, cycles);
    endtask

    initial begin
        $display("case: unknown inputs, then reset asserted");
        #(PERIOD);
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        sample("reset asserted");

        $display("case: inputs unknown and toggling under reset");
        scramble_inputs(TOGGLES);

        $display("case: inputs driven, reset released, searches run");
        drive_system();
        #(PERIOD / 4) rst_n = 1'b1;
        search(75.0, 0.0);
        search(0.0, 0.3);
        search(205.0, 0.0);
        @(posedge clk) begin
            force_code <= 1'b1;
            code_in <= 4'd9;
        end
        repeat (3) @(posedge clk);
        force_code <= 1'b0;
        search(125.0, 0.0);

        $display("case: reset asserted mid-search, inputs unknown again");
        veh = vstore - 0.165;
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        repeat (6) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        scramble_inputs(TOGGLES);
        drive_system();
        #(PERIOD / 4) rst_n = 1'b1;
        search(95.0, 0.0);

        $display("summary: %0d samples, %0d unknown outputs, %0d searches", samples, unknown, searches);
        $display("end of haztrip_reset_tb");
        $finish(0);
    end

endmodule
