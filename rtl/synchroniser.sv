// Two-stage synchroniser

`timescale 1ns / 1ps

module synchroniser (
    input  logic clk,
    input  logic reset_n,
    input  logic async_in,
    output logic sync_out
);

    logic first;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first    <= 1'b0;
            sync_out <= 1'b0;
        end else begin
            first    <= async_in;
            sync_out <= first;
        end
    end

endmodule
