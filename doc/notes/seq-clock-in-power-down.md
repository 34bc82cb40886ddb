# Sequencer current in power-down

The first sequencer held its flops in reset while `pd` was high, but the 10 MHz
bench clock still reached every flop. Simulated as the kit's cells at ff_hot
(1.98 V, 100 C), the 14 flops of the synthesised netlist draw about 2.5 uA from
`vccd` with the clock running, which alone breaks the 1 uA power-down limit.
d_cosim models no supply current, so a bench that only co-simulates the logic
reads zero here.

The clock is now gated with `pd` in the RTL (`gated_clk = clk & ~pd`), so in
power-down only that gate's input toggles. The `supply` bench simulates the
synthesised sequencer at transistor level on `vccd` and `idd_pd_ua` is the sum
of `vdd` and `vccd`. At ff_hot the sequencer alone now draws 0.05 uA in
power-down (one-off run of the cells with the clock running, before the
`supply` bench existed).

## Counter skipping codes in the supply bench

The first `supply` runs with the cells never raised `ready` at ss_cold: the
counter went from 19 to 28, and after a clock buffer was added, from 30 to 63.
Driven straight from the gating cell, the 14 clock pins get a slow edge, so the
cell netlist now takes the gated clock through a clkbuf_4, in place of the
flow's clock tree. The remaining skip came from the time step: the same
netlist alone failed with a 5 ns maximum step and passed with 2 ns, and with the
analog macro beside it only 0.5 ns gave a clean count. The bench now uses
0.5 ns.

All figures in this note are schematic, from a one-off transistor run of the synthesised cells alone (a scratch deck, not kept) and the whole-circuit `supply` bench.
