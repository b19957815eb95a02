// Known figure for the Icarus runner test

`timescale 1ns / 1ps

module figure_tb;
    initial begin
        $display("figure_tb: two failed checks");
        $display("failures = 2");
        $finish(0);
    end
endmodule
