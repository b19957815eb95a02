// Encoder wrapper for d_cosim

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit
// first: [clk rst_n test_therm code3 .. code0] and [overrange d7 .. d0].
module encoder_cosim (
    input  logic [6:0] pins_in,
    output logic [8:0] pins_out
);

    encoder core (
        .clk(pins_in[6]),
        .rst_n(pins_in[5]),
        .test_therm(pins_in[4]),
        .code(pins_in[3:0]),
        .d(pins_out[7:0]),
        .overrange(pins_out[8])
    );

endmodule
