// Second-order 9-level modulator

`timescale 1ns / 1ps

// Error feedback with NTF (1 - z^-1)^2. The input is in code steps about
// mid-scale (code 4) with FRACTION fraction bits. The quantiser error
// stays within half a step while |input| + 1.5 <= 4.5, which holds up to
// -2.5 dBFS, so the loop cannot overload at -3 dBFS.
module modulator #(
    parameter int FRACTION = 16
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic signed [FRACTION+3:0] sample,
    output logic [3:0]                code,
    output logic                      clipped
);

    localparam int WIDTH = FRACTION + 6;
    localparam logic signed [WIDTH-1:0] ONE = WIDTH'(1) <<< FRACTION;

    logic signed [WIDTH-1:0] error1, error2;
    logic signed [WIDTH-1:0] target, rounded, level, error;

    // Shape the past errors into the target
    assign target = WIDTH'(sample) + 4 * ONE - 2 * error1 + error2;

    // Round to the nearest code and clamp to 0 .. 8
    assign rounded = (target + (ONE >>> 1)) >>> FRACTION;
    always_comb begin
        if (rounded < 0)
            level = '0;
        else if (rounded > 8)
            level = WIDTH'(8);
        else
            level = rounded;
    end
    assign error = (level <<< FRACTION) - target;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error1  <= '0;
            error2  <= '0;
            code    <= 4'd4;
            clipped <= 1'b0;
        end else begin
            error1  <= error;
            error2  <= error1;
            code    <= level[3:0];
            clipped <= level != rounded;
        end
    end

endmodule
