// Dither LFSR

`timescale 1ns / 1ps

module dither_lfsr #(
    parameter logic [14:0] SEED = 15'h5A3C
) (
    input  logic clk,
    input  logic reset_n,
    output logic dither
);

    logic [14:0] state;
    logic        feedback;

    // x^15 + x^14 + 1, maximal length 32767
    // The all-zero state would lock up the register and silence the dither,
    // so it is detected and a one is shifted in to leave it.
    assign feedback = (state[14] ^ state[13]) | ~|state;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            state <= SEED;
        else
            state <= {state[13:0], feedback};
    end

    assign dither = state[14];

endmodule
