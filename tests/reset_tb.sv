// Encoder reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 325.52;
    localparam int RUN_CYCLES = 64;
    localparam int HELD_CYCLES = 4;

    // Inputs start unknown, as every flip-flop does
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       test_therm = 1'bx;
    logic [3:0] code = 4'bxxxx;
    wire  [7:0] d;
    wire        overrange;

    integer seed = 1097;
    int     unknown = 0;
    int     samples = 0;
    logic   watching = 1'b0;

    encoder dut (
        .clk(clk), .rst_n(rst_n), .test_therm(test_therm), .code(code),
        .d(d), .overrange(overrange)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count unknown output bits
    task automatic sample(input string when);
        int bad = 0;
        for (int k = 0; k < 8; k++)
            bad += (d[k] !== 1'b0 && d[k] !== 1'b1);
        bad += (overrange !== 1'b0 && overrange !== 1'b1);
        samples++;
        if (bad > 0 && unknown < 20)
            $display("  %0d unknown bits %s at %0.1f ns: d=%b overrange=%b", bad, when, $realtime, d, overrange);
        unknown += bad;
    endtask

    // Sample twice a cycle while watching
    // The late sample sits a quarter period after each edge, well past
    // the unit delays of the kit-cell view.
    always @(posedge clk) begin
        if (watching) begin
            #(PERIOD / 4);
            sample("after the edge");
        end
    end

    always @(negedge clk) begin
        if (watching)
            sample("before the edge");
    end

    function automatic logic [3:0] random_code();
        return 4'($unsigned($random(seed)) % 16);
    endfunction

    // Assert reset between edges with unknown inputs, then release it
    // The first sample waits a twentieth of a period for the reset to pass
    // the buffers of the kit-cell view.
    task automatic reset_cycle(input string start);
        $display("reset: assert from %s", start);
        @(posedge clk);
        #(PERIOD / 5) rst_n = 1'b0;
        code = 4'bxxxx;
        test_therm = 1'bx;
        #(PERIOD / 20) watching = 1'b1;
        sample("soon after reset asserts");
        repeat (HELD_CYCLES)
            @(posedge clk);

        // Known inputs before the release
        @(negedge clk);
        code = random_code();
        test_therm = 1'b0;
        #(PERIOD / 8) rst_n = 1'b1;
        $display("reset: released, %0d cycles of codes with a test-mode pulse", RUN_CYCLES);
        for (int n = 0; n < RUN_CYCLES; n++) begin
            @(negedge clk);
            #1 code = random_code();
            if (n == 20)
                test_therm = 1'b1;
            if (n == 40)
                test_therm = 1'b0;
        end
    endtask

    initial begin
        repeat (2)
            @(posedge clk);
        reset_cycle("unknown state and inputs");
        reset_cycle("a running state");
        watching = 1'b0;
        $display("reset: %0d samples of 9 bits", samples);
        if (samples < 2 * (HELD_CYCLES + RUN_CYCLES))
            $fatal(1, "reset: only %0d samples", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
