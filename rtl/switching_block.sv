// First-order switching block

`timescale 1ns / 1ps

// I. Galton, "Spectral Shaping of Circuit Errors in Digital-to-Analog
// Converters", Section II.C. The two flip-flops form the four-state
// counter of the gate-level form: (1,1) is an integrator state of +1,
// (0,0) is -1, and (0,1) and (1,0) are both 0. Each output is the upper
// LAYER bits of the input plus the second flip-flop or its complement.
module switching_block #(
    parameter int LAYER = 1
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             dither,
    input  logic [LAYER:0]   number,
    output logic [LAYER-1:0] upper,
    output logic [LAYER-1:0] lower
);

    logic first, second;
    logic swap, lead, trail;
    logic [LAYER:0] upper_sum, lower_sum;

    // Pick the zero-state sign from the dither
    // Swapping the two zero states reverses the sign that the next odd
    // input takes, so the dither replaces the hard limiter's choice at an
    // integrator state of 0 and nothing else.
    assign swap  = dither & (first ^ second);
    assign lead  = first ^ swap;
    assign trail = second ^ swap;

    // Split the input
    assign upper_sum = number + {{LAYER{1'b0}}, trail};
    assign lower_sum = number + {{LAYER{1'b0}}, ~trail};
    assign upper     = upper_sum[LAYER:1];
    assign lower     = lower_sum[LAYER:1];

    // Advance only on odd inputs
    // An enable on the state flip-flops replaces the gated clock of the
    // reference, so the block has one clock net.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            // Start in a zero state
            first  <= 1'b0;
            second <= 1'b1;
        end else if (number[0]) begin
            first  <= ~trail;
            second <= lead;
        end
    end

endmodule
