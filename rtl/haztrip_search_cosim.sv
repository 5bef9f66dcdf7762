// Search logic for co-simulation

`timescale 1ns / 1ps

// Vector ports keep the port order fixed for d_cosim, which maps the first
// node of each list to the top bit.
module haztrip_search_cosim (
    input  logic [9:0]  inputs,
    output logic [12:0] outputs
);

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       force_code;
    logic [3:0] code_in;
    logic       above;
    logic       eh_ok;
    logic [3:0] code;
    logic       ls_en;
    logic       harvest;
    logic [3:0] result;
    logic       valid;
    logic       over;
    logic       busy;

    assign {clk, rst_n, start, force_code, code_in, above, eh_ok} = inputs;
    assign outputs = {code, ls_en, harvest, result, valid, over, busy};

    haztrip_search search (
        .clk, .rst_n, .start, .\force (force_code), .code_in, .above, .eh_ok,
        .code, .ls_en, .harvest, .result, .valid, .over, .busy
    );

    // Log each answer in the simulator output
    always @(posedge valid)
        $display("haztrip_search at %0.3f us: result %0d over %0b harvest %0b", $realtime / 1000.0, result, over, harvest);

endmodule
