# Sequencer leakage, Liberty against transistors

The flow's power report gives the routed sequencer 850 nW of leakage at the
fast corner (ff_100C_1v95), which is 0.44 uA at 1.95 V. The `supply` bench,
which simulates the synthesised cells at transistor level with the clock gated
off, reads 0.052 uA on `vccd` in power-down at ff_hot. The two differ by a
factor of eight.

Most of the gap is in the Liberty view itself. The fast Liberty gives a
dfrtp_1 35.4 nW (18 nA) and an inv_1 7.6 nW (3.9 nA). A one-off ngspice run of
the same cells with the kit's ff models at 100 C and 1.95 V, held in reset,
drew 4.1 nA for each dfrtp_1 and 0.14 nA for the inv_1. The routed block also
has more cells than the netlist of the `supply` bench: hold buffers, larger
output drivers and a clock tree of three clkbuf_8.

Neither figure is judged by a row. The transistor figure is what the cells
draw in the kit's models, and the flow's figure is what the standard cell
views give, so a datasheet should quote both and say which is which.

Flow figures from the `flow` bench, first in a scratch run and then the same in
CI. The supply figure is from the CI run at commit 3634571 with the core
extracted, and the cell figures from a one-off ngspice deck of the single
cells (not kept).
