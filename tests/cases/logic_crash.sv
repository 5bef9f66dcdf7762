// Testbench that stops on a fatal error

`timescale 1ns / 1ps

module logic_crash;
    initial begin
        $display("case: crash");
        $fatal(1, "stopped");
    end
endmodule
