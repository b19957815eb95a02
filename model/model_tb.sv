// Model run on one modulator stream

`timescale 1ns / 1ps

module model_tb;

    localparam int FRACTION = 16;
    localparam real PI = 3.14159265358979323846;

    logic                       clk = 1'b0;
    logic                       rst_n = 1'b0;
    logic signed [FRACTION+3:0] sample = '0;
    logic [3:0]                 code;
    logic                       clipped;
    logic [7:0]                 shaped, thermometer;
    logic                       shaped_over, thermometer_over;

    real shaped_noisy, thermometer_noisy;
    real shaped_drawn, shaped_ideal, thermometer_drawn, thermometer_ideal;
    real shaped_linear;

    modulator #(.FRACTION(FRACTION)) source (
        .clk(clk), .rst_n(rst_n), .sample(sample), .code(code), .clipped(clipped)
    );

    // Both codings from the same codes
    encoder shaped_encoder (
        .clk(clk), .rst_n(rst_n), .test_therm(1'b0), .code(code),
        .d(shaped), .overrange(shaped_over)
    );
    encoder thermometer_encoder (
        .clk(clk), .rst_n(rst_n), .test_therm(1'b1), .code(code),
        .d(thermometer), .overrange(thermometer_over)
    );

    // Model instances on the same stream
    dac_model #(.DRAWN(1), .AMPLIFIER(1), .NOISE(1), .STREAM(1)) shaped_noisy_model (
        .clk(clk), .d(shaped), .out(shaped_noisy)
    );
    dac_model #(.DRAWN(1), .AMPLIFIER(1), .NOISE(1), .STREAM(2)) thermometer_noisy_model (
        .clk(clk), .d(thermometer), .out(thermometer_noisy)
    );
    dac_model #(.DRAWN(1), .AMPLIFIER(1), .NOISE(0), .STREAM(3)) shaped_drawn_model (
        .clk(clk), .d(shaped), .out(shaped_drawn)
    );
    dac_model #(.DRAWN(0), .AMPLIFIER(1), .NOISE(0), .STREAM(4)) shaped_ideal_model (
        .clk(clk), .d(shaped), .out(shaped_ideal)
    );
    dac_model #(.DRAWN(1), .AMPLIFIER(1), .NOISE(0), .STREAM(5)) thermometer_drawn_model (
        .clk(clk), .d(thermometer), .out(thermometer_drawn)
    );
    dac_model #(.DRAWN(0), .AMPLIFIER(1), .NOISE(0), .STREAM(6)) thermometer_ideal_model (
        .clk(clk), .d(thermometer), .out(thermometer_ideal)
    );
    dac_model #(.DRAWN(0), .AMPLIFIER(0), .NOISE(0), .STREAM(7)) shaped_linear_model (
        .clk(clk), .d(shaped), .out(shaped_linear)
    );

    always #162.760 clk = ~clk;

    initial begin
        real    amplitude_dbfs, peak, value;
        int     bin, samples, warmup, clips, scaled;
        string  path;
        integer file;

        // Read the plusargs
        if (!$value$plusargs("amplitude=%f", amplitude_dbfs))
            amplitude_dbfs = -3.0;
        if (!$value$plusargs("bin=%d", bin))
            bin = 21;
        if (!$value$plusargs("samples=%d", samples))
            samples = 65536;
        if (!$value$plusargs("warmup=%d", warmup))
            warmup = 1024;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_tb: no +out=FILE given");
        if (samples < 2 || 2 * bin >= samples)
            $fatal(1, "model_tb: bin %0d does not fit %0d samples", bin, samples);

        peak = 4.0 * 10.0 ** (amplitude_dbfs / 20.0);
        $display("model_tb: %0d samples after %0d, %.2f dBFS on bin %0d", samples, warmup,
                 amplitude_dbfs, bin);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", path);
        $fdisplay(file, "shaped_noisy thermometer_noisy shaped_drawn shaped_ideal thermometer_drawn thermometer_ideal shaped_linear");

        // Leave reset
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Feed the tone and read every model once a cycle in the sample phase
        clips = 0;
        for (int n = -warmup; n < samples; n++) begin
            value = peak * $sin(2.0 * PI * bin * n / samples);
            scaled = $rtoi($floor(value * (1 << FRACTION) + 0.5));
            sample = scaled[FRACTION+3:0];
            @(posedge clk);
            clips += clipped;
            @(negedge clk);
            if (n >= 0)
                $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e", shaped_noisy, thermometer_noisy,
                          shaped_drawn, shaped_ideal, thermometer_drawn, thermometer_ideal, shaped_linear);
        end
        $fclose(file);

        if (clips != 0)
            $fatal(1, "model_tb: the modulator clipped %0d times", clips);
        $display("model_tb: wrote %s", path);
        $finish(0);
    end

endmodule
