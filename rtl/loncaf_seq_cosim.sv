// d_cosim wrapper. The simulator interface wants one input and one output
// vector of nets, and lists each vector MSB first on the SPICE side.
`timescale 1ns / 1ps

module loncaf_seq_cosim (
    input  wire [3:0] in_bits,
    output wire [3:0] out_bits
);

    loncaf_seq seq (
        .clk(in_bits[0]),
        .rst_n(in_bits[1]),
        .pd(in_bits[2]),
        .vdd_ok(in_bits[3]),
        .bias_en(out_bits[0]),
        .rep_en(out_bits[1]),
        .clamp(out_bits[2]),
        .ready(out_bits[3])
    );

endmodule
