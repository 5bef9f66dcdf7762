// Testbench with an implicit net

`timescale 1ns / 1ps

module logic_warning;
    wire known;
    assign implicit = known;
    initial $finish(0);
endmodule
