// Testbench that stops on an error, for the Icarus runner test

`timescale 1ns / 1ps

module fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "fatal_tb: stopped");
    end
endmodule
