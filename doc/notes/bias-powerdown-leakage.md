# Bias power-down leakage at ff_hot

The first cut drew 0.36 uA from vdd in power-down at ff_hot (1.98 V, 100 C) against a 0.2 uA target for the bias block. An operating point in power-down listed the off devices by current. Most of it came from the minimum-length enable and trim inverters, each leaking about 64 nA through its off device. The lvt pmos mirrors, whose gates are pulled to vdd, added tens of nA through the stacks that end on pins held at vss.

We lengthened every inverter device to L = 1 um. The pins are static and the enable edge is not timing-critical, so the slower gates cost nothing. We also put the lvt pmos mirror sources behind one regular-Vt header (20/0.15, off in power-down), which drops about 30 mV at tt with the mirrors running. The wake block got the same treatment: L = 1 inverters, and its replica sources and drains behind one regular-Vt header.

Power-down current is now 0.042 uA for the bias block and 0.044 uA for bias and wake together at ff_hot.

## Reference pull-downs

With vrf left at 0.85 V and its bias lines off, the follower drew 24 uA in power-down. vrf, vrz, their filter caps and both source nodes are now pulled to vss by regular-Vt nfets (1/0.5) on en_b. The bypass gates are lvt, but in power-down both their sides sit at vss, so they do not leak. Power-down current at ff_hot is now 0.027 uA for the bias block and 0.028 uA for bias and wake together.

All figures in this note are schematic, from the block benches `bias` and `wake` in `benches/blocks/loncaf_bias.toml`, powered down at ff_hot.
