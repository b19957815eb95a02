// Encoder logic bench

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 325.52;
    localparam logic [14:0] LFSR_SEED = 15'h5A3C;
    localparam int LFSR_PERIOD = 32767;
    localparam int STREAM_CYCLES = 2 * LFSR_PERIOD + 1000;
    localparam int MAX_CYCLES = STREAM_CYCLES + 5000;
    localparam logic [7:0] MID_SCALE = 8'b0000_1111;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_therm = 1'b0;
    logic [3:0] code = 4'd0;
    logic [7:0] d;
    logic       overrange;

    integer seed = 715;
    int     errors = 0;
    int     failures = 0;
    int     checks = 0;
    logic   comparing = 1'b1;

    encoder dut (
        .clk(clk), .rst_n(rst_n), .test_therm(test_therm), .code(code),
        .d(d), .overrange(overrange)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Stop a bench that hangs
    initial begin
        #(PERIOD * MAX_CYCLES);
        $fatal(1, "logic: no end after %0d cycles", MAX_CYCLES);
    end

    // Reference model
    // Each switching block keeps the running difference of its two outputs
    // in -1, 0 or +1. An odd input steps it back towards 0 where it is not 0.
    // At 0 the block repeats its last step, or reverses it when its dither
    // bit is 1. Only the top block sees the dither. The dither is the
    // sequence y[n] = y[n-14] ^ y[n-15] whose first 15 bits are the seed,
    // most significant first.
    int          model_sum [7];
    int          model_last [7];
    logic [14:0] model_window;
    logic [1:0]  model_release;
    logic [1:0]  model_test;
    logic [7:0]  model_d;
    logic        model_over;
    logic        model_dither;
    logic        model_thermometer;

    function automatic int model_step(input int block, input int number, input logic dither);
        int step;
        if (number % 2 == 0)
            return 0;
        if (model_sum[block] != 0)
            step = -model_sum[block];
        else
            step = dither ? -model_last[block] : model_last[block];
        model_sum[block] += step;
        model_last[block] = step;
        return step;
    endfunction

    // Split a level over the elements
    // Block 0 splits d[3:0] from d[7:4], blocks 1 and 2 split each half
    // into pairs, and blocks 3 to 6 split each pair. The upper output of a
    // block goes to its lower-numbered elements.
    function automatic logic [7:0] model_split(input int level, input logic dither);
        int half [2];
        int pair [4];
        int step;
        logic [7:0] bits;
        step = model_step(0, level, dither);
        half[0] = (level + step) / 2;
        half[1] = (level - step) / 2;
        for (int h = 0; h < 2; h++) begin
            step = model_step(1 + h, half[h], 1'b0);
            pair[2 * h] = (half[h] + step) / 2;
            pair[2 * h + 1] = (half[h] - step) / 2;
        end
        for (int p = 0; p < 4; p++) begin
            step = model_step(3 + p, pair[p], 1'b0);
            bits[2 * p] = (pair[p] + step) / 2 != 0;
            bits[2 * p + 1] = (pair[p] - step) / 2 != 0;
        end
        return bits;
    endfunction

    function automatic logic [7:0] thermometer(input int level);
        return 8'((9'd1 << level) - 9'd1);
    endfunction

    function automatic int clamp(input logic [3:0] value);
        return value > 4'd8 ? 8 : int'(value);
    endfunction

    task automatic model_reset();
        model_release = 2'b00;
        model_test = 2'b00;
        for (int b = 0; b < 7; b++) begin
            model_sum[b] = 0;
            model_last[b] = 1;
        end
        model_window = LFSR_SEED;
        model_d = MID_SCALE;
        model_over = 1'b0;
        model_dither = 1'b0;
        model_thermometer = 1'b0;
    endtask

    // Advance on a clock edge
    // The logic runs from the edge after the second flip-flop of the reset
    // synchroniser has taken the release, and test mode follows test_therm
    // two edges late.
    task automatic model_edge();
        logic active;
        logic [7:0] shaped;
        active = model_release[1];
        model_release = {model_release[0], 1'b1};
        if (!active)
            return;
        model_dither = model_window[14];
        shaped = model_split(clamp(code), model_dither);
        model_thermometer = model_test[1];
        model_d = model_thermometer ? thermometer(clamp(code)) : shaped;
        model_over = code > 4'd8;
        model_test = {model_test[0], test_therm};
        model_window = {model_window[13:0], model_window[14] ^ model_window[13]};
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            model_reset();
        else
            model_edge();
    end

    // Record errors and checks
    task automatic error(input string message);
        if (errors < 5)
            $display("  error at %0.1f ns: %s", $realtime, message);
        errors++;
    endtask

    task automatic finish_check(input string name);
        checks++;
        if (errors == 0) begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s (%0d errors)", name, errors);
        end
        errors = 0;
    endtask

    function automatic int ones(input logic [7:0] bits);
        int count = 0;
        for (int k = 0; k < 8; k++)
            count += bits[k];
        return count;
    endfunction

    function automatic logic [3:0] random_code();
        if ($unsigned($random(seed)) % 10 == 0)
            return 4'(9 + $unsigned($random(seed)) % 7);
        return 4'($unsigned($random(seed)) % 9);
    endfunction

    // Compare the outputs with the model
    task automatic compare();
        if (^{d, overrange} === 1'bx)
            error($sformatf("unknown output d=%b overrange=%b", d, overrange));
        else if (d !== model_d || overrange !== model_over)
            error($sformatf("d=%b overrange=%b, model d=%b overrange=%b",
                            d, overrange, model_d, model_over));
    endtask

    // Drive a code in the sample phase and compare after the edge
    task automatic cycle(input logic [3:0] value);
        @(negedge clk);
        code = value;
        @(posedge clk);
        #1;
        if (comparing)
            compare();
    endtask

    // The outputs must hold code 4 as a thermometer
    task automatic expect_mid_scale(input string when);
        if (d !== MID_SCALE || overrange !== 1'b0)
            error($sformatf("d=%b overrange=%b %s", d, overrange, when));
    endtask

    // The code of this cycle, clamped, must reach d
    task automatic expect_code(input logic [3:0] value);
        if (ones(d) != clamp(value))
            error($sformatf("code %0d gave d=%b", value, d));
        if (overrange !== (value > 4'd8))
            error($sformatf("code %0d gave overrange=%b", value, overrange));
    endtask

    // Release reset in the sample phase and take the first edge
    task automatic release_reset();
        @(negedge clk);
        code = random_code();
        #(PERIOD / 8) rst_n = 1'b1;
        @(posedge clk);
        #1;
        compare();
        expect_mid_scale("1 edge after release");
    endtask

    // Assert reset between edges, hold it, and release it up to the second edge
    task automatic reset_encoder(input int held_cycles);
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (held_cycles)
            cycle(random_code());
        release_reset();
        cycle(random_code());
        expect_mid_scale("2 edges after release");
    endtask

    // Observed block splits
    // The running split of every block is read from d alone: the masks
    // below pick the elements under each block's upper and lower outputs.
    logic [7:0] upper_mask [7] = '{8'h0F, 8'h03, 8'h30, 8'h01, 8'h04, 8'h10, 8'h40};
    logic [7:0] lower_mask [7] = '{8'hF0, 8'h0C, 8'hC0, 8'h02, 8'h08, 8'h20, 8'h80};
    int seen_sum [7];
    int seen_last [7];
    int zero_events [7];
    int reversed [7];
    int worst_sum;
    int top_wrong;

    task automatic clear_observations();
        for (int b = 0; b < 7; b++) begin
            seen_sum[b] = 0;
            seen_last[b] = 0;
            zero_events[b] = 0;
            reversed[b] = 0;
        end
        worst_sum = 0;
        top_wrong = 0;
    endtask

    // Follow each block through one cycle of d
    // A zero-state event is an odd input while the running split is 0 and
    // the block has stepped before. It is reversed when the step differs
    // from the last one.
    task automatic observe(input logic dither);
        int upper, lower, step, expected;
        for (int b = 0; b < 7; b++) begin
            upper = ones(d & upper_mask[b]);
            lower = ones(d & lower_mask[b]);
            step = upper - lower;
            if ((upper + lower) % 2 == 1) begin
                if (seen_sum[b] == 0 && seen_last[b] != 0) begin
                    zero_events[b]++;
                    if (step != seen_last[b])
                        reversed[b]++;
                    expected = dither ? -seen_last[b] : seen_last[b];
                    if (b == 0 && step != expected)
                        top_wrong++;
                end
                seen_last[b] = step;
            end
            seen_sum[b] += step;
            if (seen_sum[b] > worst_sum)
                worst_sum = seen_sum[b];
            if (-seen_sum[b] > worst_sum)
                worst_sum = -seen_sum[b];
        end
    endtask

    // Bits of the dither, one a cycle
    logic dither_trace [STREAM_CYCLES];

    initial begin
        int short_periods [3];
        logic repeats;
        logic [3:0] value;
        int high;
        int test_cycles;
        int first_test;
        int toggles;
        logic previous;

        // 32767 = 7 x 31 x 151, so a shorter cycle repeats after one of these
        short_periods[0] = LFSR_PERIOD / 7;
        short_periods[1] = LFSR_PERIOD / 31;
        short_periods[2] = LFSR_PERIOD / 151;
        model_reset();

        // Reset held from the start
        $display("logic: reset held with random codes and test mode");
        for (int n = 0; n < 8; n++) begin
            @(negedge clk);
            test_therm = n[0];
            code = random_code();
            expect_mid_scale("in reset");
            @(posedge clk);
            #1;
            expect_mid_scale("in reset");
            compare();
        end
        finish_check("code 4 as thermometer while reset is held");

        // Release in the sample phase
        $display("logic: reset release");
        test_therm = 1'b0;
        release_reset();
        cycle(4'd7);
        expect_mid_scale("2 edges after release");
        cycle(4'd7);
        expect_code(4'd7);
        finish_check("reset released on the second edge");

        // Every code in normal mode
        $display("logic: codes 0 to 15");
        for (int c = 0; c < 16; c++) begin
            cycle(4'(c));
            expect_code(4'(c));
            value = 4'($unsigned($random(seed)) % 9);
            cycle(value);
            expect_code(value);
        end
        finish_check("codes 0 to 15 clamped to 8 with overrange for their cycle");

        // Every code in test mode
        $display("logic: codes 0 to 15 in test mode");
        @(negedge clk);
        test_therm = 1'b1;
        repeat (2)
            cycle(random_code());
        for (int c = 0; c < 16; c++) begin
            cycle(4'(c));
            expect_code(4'(c));
            if (d !== thermometer(clamp(4'(c))))
                error($sformatf("test mode code %0d gave d=%b", c, d));
        end
        @(negedge clk);
        test_therm = 1'b0;
        repeat (2)
            cycle(random_code());
        finish_check("thermometer codes 0 to 15 in test mode");

        // Long stream from reset
        $display("logic: %0d random codes from reset", STREAM_CYCLES);
        reset_encoder(2);
        clear_observations();
        for (int n = 0; n < STREAM_CYCLES; n++) begin
            value = random_code();
            cycle(value);
            expect_code(value);
            observe(model_dither);
            dither_trace[n] = dut.dither;
        end
        finish_check("reference model on the stream");

        $display("  largest running split %0d", worst_sum);
        if (worst_sum > 1)
            error($sformatf("running split reached %0d", worst_sum));
        finish_check("first-order bound of every switching block");

        $display("  top block: %0d zero-state events, %0d reversed, %0d against the dither",
                 zero_events[0], reversed[0], top_wrong);
        if (zero_events[0] < STREAM_CYCLES / 10)
            error($sformatf("only %0d zero-state events", zero_events[0]));
        if (top_wrong != 0)
            error($sformatf("%0d steps against the dither", top_wrong));
        if (reversed[0] < zero_events[0] * 2 / 5 || reversed[0] > zero_events[0] * 3 / 5)
            error($sformatf("%0d of %0d zero-state steps reversed", reversed[0], zero_events[0]));
        finish_check("top block zero states follow the dither");

        for (int b = 1; b < 7; b++) begin
            $display("  block %0d: %0d zero-state events, %0d reversed", b, zero_events[b], reversed[b]);
            if (zero_events[b] < STREAM_CYCLES / 10)
                error($sformatf("block %0d met only %0d zero-state events", b, zero_events[b]));
            if (reversed[b] != 0)
                error($sformatf("block %0d reversed %0d zero-state steps", b, reversed[b]));
        end
        finish_check("lower blocks ignore the dither");

        // Dither period
        high = 0;
        for (int n = 0; n < LFSR_PERIOD; n++)
            high += dither_trace[n];
        for (int n = 0; n + LFSR_PERIOD < STREAM_CYCLES; n++)
            if (dither_trace[n] !== dither_trace[n + LFSR_PERIOD])
                error($sformatf("dither differs from %0d cycles before", LFSR_PERIOD));
        foreach (short_periods[k]) begin
            repeats = 1'b1;
            for (int n = 0; n < LFSR_PERIOD; n++)
                if (dither_trace[n] !== dither_trace[n + short_periods[k]])
                    repeats = 1'b0;
            if (repeats)
                error($sformatf("dither repeats after %0d cycles", short_periods[k]));
        end
        $display("  dither high in %0d of %0d cycles", high, LFSR_PERIOD);
        if (high != (LFSR_PERIOD + 1) / 2)
            error($sformatf("dither high in %0d cycles", high));
        finish_check("LFSR period 32767");

        // All-zero escape
        // The model cannot follow a forced state, so only the code count
        // is checked until the next reset.
        $display("logic: LFSR forced to all zeros");
        comparing = 1'b0;
        @(negedge clk);
        force dut.lfsr.state = 15'd0;
        #1 release dut.lfsr.state;
        toggles = 0;
        previous = dut.dither;
        for (int n = 0; n < 64; n++) begin
            value = random_code();
            cycle(value);
            expect_code(value);
            if (dut.lfsr.state === 15'd0)
                error("LFSR still all zeros");
            if (dut.dither !== previous)
                toggles++;
            previous = dut.dither;
        end
        $display("  %0d dither toggles in 64 cycles", toggles);
        if (toggles < 4)
            error($sformatf("only %0d dither toggles", toggles));
        finish_check("LFSR leaves the all-zero state");
        comparing = 1'b1;

        // Test mode in mid-stream
        // test_therm changes a third of a period after an edge, so the
        // thermometer code runs from the third edge after the rise to the
        // second edge after the fall.
        $display("logic: test mode entered and left mid-stream");
        reset_encoder(2);
        test_cycles = 0;
        first_test = -1;
        for (int n = 0; n < 200; n++) begin
            if (n == 60 || n == 100)
                #(PERIOD / 3) test_therm = n == 60;
            value = random_code();
            cycle(value);
            expect_code(value);
            if (model_thermometer) begin
                if (d !== thermometer(clamp(value)))
                    error($sformatf("test mode code %0d gave d=%b", value, d));
                if (first_test < 0)
                    first_test = n;
                test_cycles++;
            end
        end
        $display("  %0d thermometer cycles from cycle %0d", test_cycles, first_test);
        if (test_cycles != 40 || first_test != 62)
            error($sformatf("%0d thermometer cycles from cycle %0d, not 40 from 62", test_cycles, first_test));
        finish_check("test mode entered and left without a lost cycle");

        // Reset in mid-stream
        $display("logic: reset asserted mid-stream");
        repeat (50)
            cycle(random_code());
        #(PERIOD / 5) rst_n = 1'b0;
        #1;
        expect_mid_scale("1 ns after reset");
        compare();
        for (int n = 0; n < 3; n++) begin
            @(negedge clk);
            code = random_code();
            test_therm = 1'b1;
            @(posedge clk);
            #1;
            expect_mid_scale("in reset");
            compare();
        end
        release_reset();
        cycle(random_code());
        expect_mid_scale("2 edges after release");
        for (int n = 0; n < 64; n++) begin
            if (n == 20)
                test_therm = 1'b0;
            value = random_code();
            cycle(value);
            expect_code(value);
        end
        finish_check("reset asserted mid-stream and released");

        $display("logic: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
