// Encoder testbench

`timescale 1ns / 1ps

module encoder_tb;

    localparam int RANDOM_CYCLES = 20000;
    localparam int LFSR_PERIOD = 32767;

    // Each element's running use, less its share of the code, stays within
    // 1/8 + 1/4 + 1/2 of an element when every block starts in a zero state.
    localparam int SHAPING_BOUND = 7;

    // The in-band element error with shaping must sit this far below
    // thermometer coding, the figure the specification asks of the model.
    localparam real MIN_SHAPING_DB = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_therm = 1'b0;
    logic [3:0] code = 4'd0;
    logic [7:0] d;
    logic       overrange;

    // Running sums of each block's upper minus lower output, sampled
    // before the edge that commits them: layer 3, layer 2, then layer 1.
    logic     tracking = 1'b0;
    int       block_sum [7];
    int       block_worst = 0;
    int signed difference [7];

    int passed = 0;
    int failed = 0;
    int errors;
    integer seed = 20240611;

    encoder dut (
        .clk(clk), .rst_n(rst_n), .test_therm(test_therm), .code(code),
        .d(d), .overrange(overrange)
    );

    always #5 clk = ~clk;

    // Sum each block's split
    assign difference[0] = int'(dut.layer3.upper) - int'(dut.layer3.lower);
    assign difference[1] = int'(dut.layer2[0].block.upper) - int'(dut.layer2[0].block.lower);
    assign difference[2] = int'(dut.layer2[1].block.upper) - int'(dut.layer2[1].block.lower);
    assign difference[3] = int'(dut.layer1[0].block.upper) - int'(dut.layer1[0].block.lower);
    assign difference[4] = int'(dut.layer1[1].block.upper) - int'(dut.layer1[1].block.lower);
    assign difference[5] = int'(dut.layer1[2].block.upper) - int'(dut.layer1[2].block.lower);
    assign difference[6] = int'(dut.layer1[3].block.upper) - int'(dut.layer1[3].block.lower);

    // Keep the larger magnitude of a running error
    function automatic int widest(input int worst, input int value);
        if (value > worst)
            return value;
        if (-value > worst)
            return -value;
        return worst;
    endfunction

    always @(posedge clk) begin
        if (tracking) begin
            for (int b = 0; b < 7; b++) begin
                block_sum[b] += difference[b];
                block_worst = widest(block_worst, block_sum[b]);
            end
        end
    end

    // Watch each block's zero-state choice
    // In a zero state an odd input goes one unit up or down. Without dither
    // the second flip-flop picks the sign, and a dithered block inverts that
    // pick while its dither bit is 1.
    logic watching = 1'b0;
    int   zero_events [7];
    int   dithered_picks [7];
    int   wrong_picks [7];
    logic zero_state [7];
    logic second_state [7];
    logic odd_input [7];

    assign zero_state[0] = dut.layer3.first ^ dut.layer3.second;
    assign zero_state[1] = dut.layer2[0].block.first ^ dut.layer2[0].block.second;
    assign zero_state[2] = dut.layer2[1].block.first ^ dut.layer2[1].block.second;
    assign zero_state[3] = dut.layer1[0].block.first ^ dut.layer1[0].block.second;
    assign zero_state[4] = dut.layer1[1].block.first ^ dut.layer1[1].block.second;
    assign zero_state[5] = dut.layer1[2].block.first ^ dut.layer1[2].block.second;
    assign zero_state[6] = dut.layer1[3].block.first ^ dut.layer1[3].block.second;
    assign second_state[0] = dut.layer3.second;
    assign second_state[1] = dut.layer2[0].block.second;
    assign second_state[2] = dut.layer2[1].block.second;
    assign second_state[3] = dut.layer1[0].block.second;
    assign second_state[4] = dut.layer1[1].block.second;
    assign second_state[5] = dut.layer1[2].block.second;
    assign second_state[6] = dut.layer1[3].block.second;
    assign odd_input[0] = dut.layer3.number[0];
    assign odd_input[1] = dut.layer2[0].block.number[0];
    assign odd_input[2] = dut.layer2[1].block.number[0];
    assign odd_input[3] = dut.layer1[0].block.number[0];
    assign odd_input[4] = dut.layer1[1].block.number[0];
    assign odd_input[5] = dut.layer1[2].block.number[0];
    assign odd_input[6] = dut.layer1[3].block.number[0];

    always @(posedge clk) begin
        if (watching) begin
            for (int b = 0; b < 7; b++) begin
                if (zero_state[b] && odd_input[b]) begin
                    // Only the top block may follow the dither
                    logic expected_up;
                    logic went_up;
                    expected_up = second_state[b] ^ (b == 0 ? dut.dither : 1'b0);
                    went_up = difference[b] > 0;
                    zero_events[b]++;
                    if (went_up != second_state[b])
                        dithered_picks[b]++;
                    if (went_up != expected_up)
                        wrong_picks[b]++;
                end
            end
        end
    end

    // Element error of unequal weights in band
    // The weights are 1 plus a fixed error per element, in parts per
    // thousand. The error sequence is the weighted sum less its straight-line
    // fit against the code, so the gain and offset of the weights drop out.
    localparam int STREAM_LENGTH = 4096;
    localparam int BAND_BINS = 26;
    localparam real PI = 3.14159265358979323846;
    real weight_error [8] = '{3.0e-3, -1.0e-3, 2.0e-3, -4.0e-3,
                              1.0e-3, -2.0e-3, 4.0e-3, -3.0e-3};
    int  stream_codes [STREAM_LENGTH];
    real weighted [STREAM_LENGTH];

    // Read the modulator stream
    task automatic read_stream(input string path);
        integer file;
        int value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read the stream %s", path);
        for (int n = 0; n < STREAM_LENGTH; n++) begin
            if ($fscanf(file, "%d", value) != 1 || value < 0 || value > 8)
                $fatal(1, "stream %s: no code 0 to 8 at line %0d", path, n + 1);
            stream_codes[n] = value;
        end
        $fclose(file);
    endtask

    // Run the stream and weigh each element
    task automatic weigh_stream(input logic thermometer_mode);
        @(negedge clk);
        test_therm = thermometer_mode;
        repeat (4) step(4'd4);
        for (int n = 0; n < STREAM_LENGTH; n++) begin
            step(4'(stream_codes[n]));
            check_outputs(4'(stream_codes[n]));
            weighted[n] = 0.0;
            for (int k = 0; k < 8; k++)
                weighted[n] += d[k] * (1.0 + weight_error[k]);
        end
        @(negedge clk);
        test_therm = 1'b0;
    endtask

    // Sum the windowed in-band power of the fitted error
    function automatic real inband_error_power();
        real sum_code = 0.0, sum_value = 0.0, sum_square = 0.0, sum_product = 0.0;
        real slope, offset, error_value, window, angle, real_part, imaginary_part;
        real power = 0.0;
        real count = STREAM_LENGTH;
        for (int n = 0; n < STREAM_LENGTH; n++) begin
            sum_code += stream_codes[n];
            sum_value += weighted[n];
            sum_square += stream_codes[n] * stream_codes[n];
            sum_product += stream_codes[n] * weighted[n];
        end
        slope = (count * sum_product - sum_code * sum_value)
              / (count * sum_square - sum_code * sum_code);
        offset = (sum_value - slope * sum_code) / count;
        for (int bin = 0; bin <= BAND_BINS; bin++) begin
            real_part = 0.0;
            imaginary_part = 0.0;
            for (int n = 0; n < STREAM_LENGTH; n++) begin
                // Blackman-Harris, four terms
                angle = 2.0 * PI * n / STREAM_LENGTH;
                window = 0.35875 - 0.48829 * $cos(angle) + 0.14128 * $cos(2.0 * angle)
                       - 0.01168 * $cos(3.0 * angle);
                error_value = weighted[n] - slope * stream_codes[n] - offset;
                real_part += window * error_value * $cos(angle * bin);
                imaginary_part -= window * error_value * $sin(angle * bin);
            end
            power += real_part * real_part + imaginary_part * imaginary_part;
        end
        return power;
    endfunction

    // Record one named check
    task automatic finish_check(input string name);
        if (errors == 0) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s (%0d errors)", name, errors);
        end
        errors = 0;
    endtask

    task automatic error(input string message);
        if (errors < 5)
            $display("  error at %0t ns: %s", $time, message);
        errors++;
    endtask

    // Drive a code on the falling edge, then look after the rising edge
    task automatic step(input logic [3:0] value);
        @(negedge clk);
        code = value;
        @(posedge clk);
        #1;
    endtask

    function automatic logic [3:0] clamp(input logic [3:0] value);
        return value > 4'd8 ? 4'd8 : value;
    endfunction

    function automatic int ones(input logic [7:0] bits);
        int count = 0;
        for (int k = 0; k < 8; k++)
            count += bits[k];
        return count;
    endfunction

    function automatic logic [3:0] random_code();
        int pick = $unsigned($random(seed)) % 100;
        if (pick < 90)
            return 4'($unsigned($random(seed)) % 9);
        return 4'(9 + $unsigned($random(seed)) % 7);
    endfunction

    task automatic reset_encoder();
        @(negedge clk);
        #2 rst_n = 1'b0;
        repeat (3) step(random_code());
        @(negedge clk);
        #2 rst_n = 1'b1;
    endtask

    task automatic check_outputs(input logic [3:0] value);
        if (^{d, overrange} === 1'bx)
            error($sformatf("unknown output d=%b overrange=%b", d, overrange));
        else if (ones(d) != clamp(value))
            error($sformatf("code %0d gave d=%b", value, d));
        else if (overrange != (value > 4'd8))
            error($sformatf("code %0d gave overrange=%b", value, overrange));
    endtask

    initial begin
        int cumulative [8];
        int worst;
        int toggles;
        int count;
        int high;
        logic previous;
        logic [14:0] start;
        logic [3:0] value;
        string stream_path;
        real shaped_power;
        real thermometer_power;
        real shaping_db;
        errors = 0;

        // Mid-scale while reset is held
        $display("reset held with random codes and test mode");
        for (int n = 0; n < 12; n++) begin
            test_therm = n[0];
            step(random_code());
            if (d !== 8'b0000_1111 || overrange !== 1'b0)
                error($sformatf("d=%b overrange=%b in reset", d, overrange));
        end
        test_therm = 1'b0;
        finish_check("code 4 thermometer while reset is held");

        // Release through two flip-flops
        $display("reset release");
        @(posedge clk);
        #2 rst_n = 1'b1;
        for (int n = 0; n < 2; n++) begin
            step(4'd7);
            if (d !== 8'b0000_1111)
                error($sformatf("d=%b %0d edges after release", d, n + 1));
        end
        step(4'd7);
        check_outputs(4'd7);
        finish_check("reset released on the second edge");

        // Number conservation and first-order shaping
        $display("%0d random codes in normal mode", RANDOM_CYCLES);
        reset_encoder();
        repeat (2) step(4'd0);
        for (int k = 0; k < 8; k++)
            cumulative[k] = 0;
        for (int b = 0; b < 7; b++)
            block_sum[b] = 0;
        worst = 0;
        tracking = 1'b1;
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            value = random_code();
            step(value);
            check_outputs(value);
            for (int k = 0; k < 8; k++) begin
                cumulative[k] += 8 * d[k] - clamp(value);
                worst = widest(worst, cumulative[k]);
            end
        end
        tracking = 1'b0;
        finish_check("number conservation, clamp and overrange");
        $display("  largest running block split %0d", block_worst);
        if (block_worst > 1)
            error($sformatf("running block split %0d above 1", block_worst));
        finish_check("switching block integrator bound");
        $display("  largest running element error %0d/8 of an element", worst);
        if (worst > SHAPING_BOUND)
            error($sformatf("running element error %0d/8 above %0d/8", worst, SHAPING_BOUND));
        finish_check("first-order shaping bound");

        // Every code above 8
        $display("codes 9 to 15");
        for (int c = 9; c < 16; c++) begin
            step(4'(c));
            check_outputs(4'(c));
            step(4'd3);
            check_outputs(4'd3);
        end
        finish_check("clamp to 8 and overrange for one cycle");

        // Thermometer stepping
        $display("test mode, codes 0 to 15");
        @(negedge clk);
        test_therm = 1'b1;
        repeat (3) step(4'd5);
        for (int c = 0; c < 16; c++) begin
            step(4'(c));
            if (d !== 8'((16'd1 << clamp(4'(c))) - 1))
                error($sformatf("test mode code %0d gave d=%b", c, d));
            check_outputs(4'(c));
        end
        @(negedge clk);
        test_therm = 1'b0;
        repeat (3) step(4'd2);
        for (int n = 0; n < 64; n++) begin
            value = random_code();
            step(value);
            check_outputs(value);
        end
        finish_check("thermometer test mode and return");

        // Asynchronous reset assertion
        $display("reset asserted between edges");
        @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        if (d !== 8'b0000_1111 || overrange !== 1'b0)
            error($sformatf("d=%b overrange=%b 1 ns after reset", d, overrange));
        finish_check("asynchronous reset assertion");

        // Dither after reset
        $display("dither after reset");
        @(negedge clk);
        #2 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        toggles = 0;
        previous = dut.dither;
        for (int n = 0; n < 64; n++) begin
            step(random_code());
            if (dut.dither !== previous)
                toggles++;
            previous = dut.dither;
        end
        $display("  %0d dither toggles in 64 cycles", toggles);
        if (toggles < 16)
            error($sformatf("only %0d dither toggles in 64 cycles", toggles));
        finish_check("dither toggles after reset");

        // LFSR period
        $display("LFSR period");
        start = dut.lfsr.state;
        count = 0;
        high = 0;
        do begin
            @(posedge clk);
            #1;
            count++;
            high += dut.dither;
            if (dut.lfsr.state == '0)
                error("LFSR reached the all-zero state");
        end while (dut.lfsr.state !== start && count <= LFSR_PERIOD);
        $display("  period %0d, dither high in %0d cycles", count, high);
        if (count != LFSR_PERIOD)
            error($sformatf("period %0d, not %0d", count, LFSR_PERIOD));
        if (high != (LFSR_PERIOD + 1) / 2)
            error($sformatf("dither high in %0d cycles", high));
        finish_check("LFSR period 32767");

        // All-zero escape
        $display("LFSR all-zero escape");
        @(negedge clk);
        force dut.lfsr.state = '0;
        #1 release dut.lfsr.state;
        @(posedge clk);
        #1;
        if (dut.lfsr.state !== 15'd1)
            error($sformatf("state %h after the all-zero state", dut.lfsr.state));
        finish_check("LFSR leaves the all-zero state");

        // Dither acts on the top block only
        $display("zero-state choices over %0d random codes", RANDOM_CYCLES);
        reset_encoder();
        repeat (2) step(4'd0);
        for (int b = 0; b < 7; b++) begin
            zero_events[b] = 0;
            dithered_picks[b] = 0;
            wrong_picks[b] = 0;
        end
        watching = 1'b1;
        for (int n = 0; n < RANDOM_CYCLES; n++)
            step(random_code());
        watching = 1'b0;
        for (int b = 0; b < 7; b++)
            $display("  block %0d: %0d zero-state odd inputs, %0d picks against the second flip-flop",
                     b, zero_events[b], dithered_picks[b]);
        if (zero_events[0] < 100)
            error($sformatf("top block met only %0d zero-state odd inputs", zero_events[0]));
        if (wrong_picks[0] != 0)
            error($sformatf("top block ignored the dither %0d times", wrong_picks[0]));
        if (dithered_picks[0] < zero_events[0] / 4)
            error($sformatf("dither changed only %0d of %0d top-block picks",
                            dithered_picks[0], zero_events[0]));
        finish_check("top block zero-state choice follows the dither");
        for (int b = 1; b < 7; b++) begin
            if (zero_events[b] < 100)
                error($sformatf("block %0d met only %0d zero-state odd inputs", b, zero_events[b]));
            if (wrong_picks[b] != 0)
                error($sformatf("block %0d followed the dither %0d times", b, wrong_picks[b]));
        end
        finish_check("lower blocks ignore the dither");

        // Element error in band, shaped against thermometer coding
        if (!$value$plusargs("stream=%s", stream_path))
            $fatal(1, "no +stream=FILE given");
        $display("element error of unequal weights on %s", stream_path);
        read_stream(stream_path);
        reset_encoder();
        weigh_stream(1'b0);
        shaped_power = inband_error_power();
        weigh_stream(1'b1);
        thermometer_power = inband_error_power();
        if (shaped_power <= 0.0 || thermometer_power <= 0.0) begin
            error("no element error in band");
        end else begin
            shaping_db = 10.0 * $log10(thermometer_power / shaped_power);
            $display("  in-band element error %.1f dB below thermometer coding", shaping_db);
            if (shaping_db < MIN_SHAPING_DB)
                error($sformatf("shaping gain %.1f dB below %.1f dB", shaping_db, MIN_SHAPING_DB));
        end
        finish_check("element error shaped out of band");

        $display("encoder: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "encoder testbench failed");
        $finish(0);
    end

endmodule
