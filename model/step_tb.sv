// Model step on given element bits

`timescale 1ns / 1ps

module step_tb;

    logic       clk = 1'b0;
    logic [7:0] d = '0;
    real        out;

    dac_model #(.DRAWN(1), .AMPLIFIER(1), .NOISE(0), .STREAM(1)) model (
        .clk(clk), .d(d), .out(out)
    );

    initial begin
        real    start, offset;
        string  path;
        integer file, status, cycle;
        logic [7:0] word;

        if (!$value$plusargs("words=%s", path))
            $fatal(1, "step_tb: no +words=FILE given");
        if (!$value$plusargs("start=%f", start))
            start = 0.0;
        if (!$value$plusargs("offset=%f", offset))
            offset = 0.0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "step_tb: cannot read %s", path);

        // Start from a given level, with an offset in volts a transfer
        #1;
        model.state = start;
        model.extra = offset * (model.cf + model.cd);

        // One transfer a word, each held level printed
        cycle = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%h\n", word);
            if (status != 1)
                $fatal(1, "step_tb: %s holds a line that is not a hex word", path);
            d = word;
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            cycle++;
            $display("held %0d %.9e", cycle, out);
        end
        $fclose(file);
        if (cycle == 0)
            $fatal(1, "step_tb: %s holds no word", path);
        $finish(0);
    end

endmodule
