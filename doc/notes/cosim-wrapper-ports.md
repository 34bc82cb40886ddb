# d_cosim outputs stuck at zero

The first co-simulation of `loncaf_seq` through d_cosim and Icarus ran without
an error, but every output of the bridge stayed at 0, `clamp` included, which
the reset sets to 1. A plain Verilog module with `wire` ports worked in the
same deck, so the wrapper's SystemVerilog `logic` ports were the cause: the
Icarus interface connects to nets. The wrapper `loncaf_seq_cosim` now has one
`wire` input vector and one `wire` output vector. The SPICE side lists each
vector MSB first, which the benches follow.
