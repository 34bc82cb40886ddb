# Bias: leakage into the idle replica lines

The bias block sources ibp_rep and sinks ibn_rep for the replica followers in the wake block. The replicas only run while rep_en is high, during precharge. In the first cut both lines stayed live after rep_en fell, so the headroom bench (bias_en high, rep_en low) failed at ff_hot with XOBNREP and XOBNREPC 95 to 309 mV in triode while carrying 0.67 uA.

With rep_en low the wake block pulls pbias to vdd through XPBOFF. The lvt diode switches XPBSWN and XPBSWP between pbias and ibn are off, but at ff_hot (1.98 V, 100 C) they leak from vdd into ibn with almost the full supply across them. The ibn_rep sink took that current with its drain near vss. The ibp_rep side idled the same way at the other rail, but its source carried only 71 nA.

We now switch the gates of the two replica line mirrors (XOBREP, XOBNREP) on rep. While rep_en is high they are tied to pmaster_gate and nmaster_gate as before. While it is low their gates are pulled to the off rail, and the pulls on the pins (XPDBREP, XPDBNREP) follow rep instead of bias_en. ibn_rep then sits at vdd next to pbias, so the wake switches see no voltage, and ibp_rep sits at vss next to nbias. The gate switches are regular Vt with L = 0.5 um, because any leakage through them is taken from a master gate and shifts every line. At code 7 and ff_hot the other lines moved by less than 10 ppm. The pmaster_gate switch is a transmission gate because that node spans 0.69 V (ss_cold) to 1.32 V (ff_hot). nmaster_gate stays under 0.7 V, so a single nmos passes it.

Whole-circuit results with `--samples 0`, before and after the change:

| Corner | margin_mv | settle_us | err_after_ready_pct | idd_pd_ua | f0 (MHz) | Q |
|---|---|---|---|---|---|---|
| tt | 72.3 / 72.3 | 3.80 / 3.80 | 0.389 / 0.377 | 0.032 / 0.032 | 1.002 / 1.002 | 0.748 / 0.748 |
| ss_cold | 53.5 / 53.5 | 3.80 / 3.80 | 0.855 / 0.846 | 0.029 / 0.029 | 0.992 / 0.992 | 0.743 / 0.743 |
| ss_hot | 55.7 / 55.7 | 3.80 / 3.80 | 0.093 / 0.115 | 0.035 / 0.035 | 0.991 / 0.991 | 0.730 / 0.730 |
| ff_cold | 52.7 / 52.7 | 3.80 / 3.80 | 0.154 / 0.141 | 0.035 / 0.035 | 1.023 / 1.023 | 0.760 / 0.760 |
| ff_hot | -308.8 / 24.5 | 3.80 / 3.80 | 0.528 / 0.524 | 0.191 / 0.191 | 1.018 / 1.018 | 0.755 / 0.755 |

The replica devices no longer show up at ff_hot. The margin there is still short of 50 mV, set now by devices that the replica line had hidden: the OTA tail devices (XMT1 to XMT4, 24.5 mV at code 7 and 20 uA in) and the pedestal and reference stacks of the bias block (XPEDC 39.3 mV, XPED 44.4 mV, XREF 47.9 mV). The f node sits at 0.53 V at ff_hot, which leaves little room for the two-device pedestal stack. The precharge is unchanged, and the block wake bench gives the same settling as before (f 0.94 to 1.18 us, z 1.24 to 1.72 us).

All figures in this note are schematic, from the whole-circuit benches `headroom`, `wake`, `supply` and `trim` (`signoff sim signoff/loncaf.toml BENCH --samples 0`).
