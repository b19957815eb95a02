// Element encoder

`timescale 1ns / 1ps

module encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_therm,
    input  logic [3:0] code,
    output logic [7:0] d,
    output logic       overrange
);

    localparam logic [7:0] MID_SCALE = 8'b0000_1111;

    logic       reset_n, test_mode, dither;
    logic       over;
    logic [3:0] level;
    logic [1:0][2:0] half;
    logic [3:0][1:0] quarter;
    logic [7:0] shaped, thermometer;

    // Synchronise reset release and test mode
    synchroniser reset_sync (
        .clk(clk), .reset_n(rst_n), .async_in(1'b1), .sync_out(reset_n)
    );
    synchroniser test_sync (
        .clk(clk), .reset_n(reset_n), .async_in(test_therm), .sync_out(test_mode)
    );

    // Clamp the code
    assign over  = code > 4'd8;
    assign level = over ? 4'd8 : code;

    // Dither the top block only
    dither_lfsr lfsr (.clk(clk), .reset_n(reset_n), .dither(dither));

    // Switching block tree
    switching_block #(.LAYER(3)) layer3 (
        .clk(clk), .reset_n(reset_n), .dither(dither), .number(level),
        .upper(half[0]), .lower(half[1])
    );

    for (genvar r = 0; r < 2; r++) begin : layer2
        switching_block #(.LAYER(2)) block (
            .clk(clk), .reset_n(reset_n), .dither(1'b0), .number(half[r]),
            .upper(quarter[2*r]), .lower(quarter[2*r+1])
        );
    end

    for (genvar r = 0; r < 4; r++) begin : layer1
        switching_block #(.LAYER(1)) block (
            .clk(clk), .reset_n(reset_n), .dither(1'b0), .number(quarter[r]),
            .upper(shaped[2*r]), .lower(shaped[2*r+1])
        );
    end

    // Thermometer code for production test
    for (genvar k = 0; k < 8; k++) begin : therm
        assign thermometer[k] = level > k;
    end

    // Register the outputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            d         <= MID_SCALE;
            overrange <= 1'b0;
        end else begin
            d         <= test_mode ? thermometer : shaped;
            overrange <= over;
        end
    end

endmodule
