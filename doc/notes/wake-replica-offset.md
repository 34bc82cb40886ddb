# Wake: replica offset from the loop

The first replicas used 8/1 pmos and 4/1 nmos followers with a 4x output pair, which is not the geometry of the follower loop. The loop holds f between 90 mV above vrf (ss_cold) and 143 mV below it (ff_hot), so the replica outputs missed f by up to that much and C1 had to slew after release.

Each replica now copies the loop devices: pfet_01v8_lvt 12/1 and nfet_01v8_lvt 5/2 as followers at I_B, and four units of each for the output pair (20/2 and 48/1, about 14 uA standing), all with bodies tied to sources. The wake bench places a follower of its own on the bias lines and compares the two.

| Corner | loop f - vrf (mV) | replica - loop, op (mV) | precharged f - loop (mV) | settle f (us) | settle z (us) |
|---|---|---|---|---|---|
| tt | -0.4 | 2.2 | -0.5 | 1.04 | 1.40 |
| ss_cold | 90.2 | 3.8 | 1.2 | 1.18 | 1.72 |
| ss_hot | -26.5 | 2.7 | -0.4 | 1.15 | 1.60 |
| ff_cold | -27.8 | 1.3 | -1.2 | 0.95 | 1.24 |
| ff_hot | -143.4 | -0.5 | -3.5 | 0.94 | 1.27 |

Settling is counted from bias_en to within 1% of the final level. Note that the z replica is the same copy of the loop, so it sits where f would sit for an input at vrz (79.7 mV above vrz at ss_cold, 143 mV below at ff_hot). In the filter the OTA holds z at vrz, so C2 still takes that step after release.

All figures in this note are schematic, from the block bench `wake` in `benches/blocks/loncaf_bias.toml`.
