// Testbench that logs one pass and one failure

`timescale 1ns / 1ps

module logic_small_tb;
    initial begin
        $display("case: known answer");
        $display("pass: first check");
        #5 $display("fail: second check");
        $display("summary: 2 checks, 1 failures");
        $display("end of logic_small_tb");
        $finish(0);
    end
endmodule
