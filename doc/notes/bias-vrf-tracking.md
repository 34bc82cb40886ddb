# Bias: vrf tracking over codes and corners

The follower's lower vrf edge is the VGS of its source follower M2 plus the VDSAT of its sink XMSN plus 50 mV. The first cut built vrf from an lvt diode over a res_high_po, so the resistor drop grew linearly with the trim current and vrf ran from 0.62 V to 0.83 V over the codes at tt, below the edge at code 0 and far above it at code 7.

The block bench now carries copies of XMSN (from the ibp_cf diode) and M2 on vrf and prints vrf minus the lower edge at codes 0, 3 and 7. Three attempts failed before the present one:
- An lvt device under the M2 copy, with its gate at the top node, sits in triode and its drop grows almost linearly with current. It gave 39 to 70 mV over the codes at tt.
- A single regular-Vt nfet diode at moderate density grows too slowly. It gave +9 mV at code 0 and -14 mV at code 7 at tt, and went below the edge at the hot corners.
- A regular-Vt nfet of 2/1 under the M2 copy, gate at the top, tracked almost perfectly (88 to 96 mV at every code and corner) but sat 45 mV too high.

The fix keeps the last arrangement and widens XTVRF to 3.3/1, which brings it near the triode edge. vrf then sits 26 to 63 mV over the lower edge:

| Corner | vrf code 0 | vrf code 3 | vrf code 7 | over edge, codes 0/3/7 (mV) |
|---|---|---|---|---|
| tt | 0.692 | 0.715 | 0.751 | 54 / 50 / 43 |
| ss_cold | 0.722 | 0.743 | 0.777 | 55 / 51 / 45 |
| ss_hot | 0.680 | 0.707 | 0.749 | 39 / 34 / 26 |
| ff_cold | 0.687 | 0.709 | 0.743 | 63 / 59 / 52 |
| ff_hot | 0.645 | 0.672 | 0.714 | 47 / 42 / 34 |

At code 7 the window is narrow at both ss_cold and ff_hot, from opposite sides. The `bias_follower` bench drives the real follower from this block with 0 and plus and minus 10 uA into f. Its loop devices and their sources keep at least 52 mV at ss_cold (XMSP) and 47.5 mV at ff_hot (XM4) on code 7, and at least 76 mV everywhere else. Moving vrf up or down trades one of these against the other.

At code 0 the follower's own output mirror XMPO drops to 5 to 20 mV, and to -8 mV at ff_hot, with 10 uA through f. It does not depend on vrf and belongs to the follower.

All figures in this note are schematic, from the block benches `bias` and `bias_follower` in `benches/blocks/loncaf_bias.toml`.
