// Testbench that does not compile, for the Icarus runner test

module garbled_tb;
    initial begin
        $display("failures = 0")
    end
endmodule
