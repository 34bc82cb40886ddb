# Simulating the drawn blocks with merged units

The drawn blocks are built from one-finger units, so that matched devices can be interleaved about one centroid. Magic extracts every unit as a device, and with the bias bank drawn the whole circuit held about 1,300 transistors, 887 of them in the bias bank. A clean-clone CI run then spent 17 minutes on one `supply` run and over 50 minutes before it had finished `signoff/loncaf.toml`, against the 30 minutes that CI may take.

`make` now writes a second netlist of every drawn block, `build/reduced/CELL.spice`. `scripts/merge_units.py` takes signoff's own extraction (`signoff extract`), writes every set of parallel units of one model, L and finger width on the same nets as one device with their widths, fingers and junction areas added, and leaves out the dummies whose four terminals share one net. Every resistor segment and parasitic capacitor is copied as it is. `signoff/loncaf.toml` simulates these netlists through each cell's `extracted` key, and signoff checks that they match the schematic. `signoff/loncaf_core.toml` keeps Magic's netlist as it comes. The bias bank goes from 887 units to 102 devices, the OTA from 184 to 30, the follower from 90 to 23 and the wake-up network from 124 to 37.

The kit's mismatch term scales as 1/sqrt(l w mult) with the instance's total width, so one merged device of N fingers has the spread of N units averaged. Its corner terms also scale with the total width, as they do in the schematics, while each unit alone scales them with its own width. That is the only difference that shows. The `trim` bench with the two netlists (the full extraction from an earlier clean-clone run, the merged one in `signoff sim ... --samples 0`) gives:

| Corner, code | f0 full, MHz | f0 merged, MHz | Q full | Q merged |
|---|---|---|---|---|
| tt, 3 | 0.9538 | 0.9537 | 0.7851 | 0.7851 |
| tt, 4 | 1.0275 | 1.0275 | 0.7778 | 0.7778 |
| ss_cold, 5 | 0.9942 | 0.9921 | 0.7369 | 0.7380 |
| ff_hot, 5 | 1.1576 | 1.1591 | 0.8201 | 0.8191 |

The `trim` run at tt took 25 s with the merged netlists against 88 s with the full ones.
