# Headroom at the corners

The first whole-circuit `headroom` runs missed 50 mV in four places, each
confirmed from the operating point that the bench prints.

| Corner, code | Device | Margin | Cause | Fix |
|---|---|---|---|---|
| ff_hot, 2 | `loncaf_bias/xpedc` | 29 mV | `f` sits at 0.53 V at ff_hot, too low for the pedestal's two stacked devices at their density | reference, pedestal and trim stage 0 fingers widened from 1/8 to 2/8, so VDSAT falls by about 30% |
| ss_hot, 7 | `loncaf_bias/xonfeedc` | 40 mV | the nmos master's cascode node rises with the resistor drop, which scales with the code | `XRNM` shortened from 114 to 90 um |
| ss_cold, 7 | `loncaf_cf/xmsp` | 43 mV | the follower's pmos loop source at 1.6 times I_B | loop source, its diode and the two I_B/2 copies widened by 1.5 |
| ss_hot, 7 | `loncaf_ota/xcb1` | 44 mV | the xp leg's pmos cascode had 124 mV under it but 44 mV itself with 10 uA out | `XPCT` widened from 1.45 to 1.58 um, which raises the cascode gate by about 20 mV. At 1.7 um the mirror device at ff_cold fell to 43 mV |

With these the least margin is 51.6 mV (ff_hot) to 82 mV (tt) in the whole
sign-off run. Note that ff_hot and ff_cold hold only 2 to 7 mV above the limit.

The trim ratio was raised at the same time from 10:9, 21:17 and 32:21 to 9:8,
19:15 and 83:52 (r about 1.125), because the linearised OTA made f0 less
sensitive to the bias (7.8% a code) and left ss_hot and ff_cold on the end
codes. The steps are now 8.5 to 8.9% of f0 and the corners use codes 1 to 6.

All figures in this note are schematic, from the whole-circuit `headroom` bench, in `signoff sim signoff/loncaf.toml headroom --samples 0` and in the whole `signoff run`.
