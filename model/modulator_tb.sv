// Modulator stream writer

`timescale 1ns / 1ps

module modulator_tb;

    localparam int FRACTION = 16;
    localparam real PI = 3.14159265358979323846;

    logic                        clk = 1'b0;
    logic                        rst_n = 1'b0;
    logic signed [FRACTION+3:0]  sample = '0;
    logic [3:0]                  code;
    logic                        clipped;

    modulator #(.FRACTION(FRACTION)) dut (
        .clk(clk), .rst_n(rst_n), .sample(sample), .code(code), .clipped(clipped)
    );

    always #162.760 clk = ~clk;

    initial begin
        real    amplitude_dbfs;
        real    peak;
        real    value;
        int     bin;
        int     samples;
        string  path;
        integer file;
        int     lowest;
        int     highest;
        int     clips;

        // Read the plusargs
        if (!$value$plusargs("amplitude=%f", amplitude_dbfs))
            amplitude_dbfs = -3.0;
        if (!$value$plusargs("bin=%d", bin))
            bin = 1;
        if (!$value$plusargs("samples=%d", samples))
            samples = 96;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "no +out=FILE given");
        if (samples < 1 || bin < 0 || 2 * bin >= samples)
            $fatal(1, "bin %0d does not fit %0d samples", bin, samples);

        // Scale the tone, full scale being 4 code steps about code 4
        peak = 4.0 * 10.0 ** (amplitude_dbfs / 20.0);
        $display("modulator: %0d samples, %.2f dBFS (peak %.4f codes), %0d periods",
                 samples, amplitude_dbfs, peak, bin);

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);

        lowest = 15;
        highest = 0;
        clips = 0;

        // Leave reset
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Write one code a clock
        for (int n = 0; n < samples; n++) begin
            value = peak * $sin(2.0 * PI * bin * n / samples);
            sample = $rtoi($floor(value * (1 << FRACTION) + 0.5));
            @(posedge clk);
            #1;
            $fdisplay(file, "%0d", code);
            if (code < lowest)
                lowest = code;
            if (code > highest)
                highest = code;
            clips += clipped;
            @(negedge clk);
        end
        $fclose(file);

        $display("modulator: codes %0d to %0d, %0d clipped, written to %s",
                 lowest, highest, clips, path);
        if (clips != 0)
            $fatal(1, "the modulator clipped %0d times", clips);
        $finish(0);
    end

endmodule
