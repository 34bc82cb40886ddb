# OTA linearity and tail headroom

The first cut ran the pair at gm/Id 15.5 on one common 26 uA tail. At 10 uA of leg current the pair gm compressed by 4 to 5%, and the filter measured 0.94% THD at ff_cold, where the trim picks code 1 and the tail carries only about 21 uA. The same tail failed the headroom check at ff_hot. With vrz near 0.70 V and 24 uA in one pair device, the tail node sat at 0.14 V, while the tail devices (W/L 10 at 9.4 uA each) needed a vdsat of 0.116 V. That left 24.5 mV at code 7 with 20 uA in.

We now give each side its own tail of five units against a two-unit diode, so the pair carries 1.25 times its former current, and we join the two sources with a 2.8 kohm res_high_po (XRD). No bias current flows in XRD, so it costs the tails no headroom at rest. Only the signal current crosses it, which moves one source about 15 mV down at full scale. With gR/2 near 0.38 the pair still gives 198 uS, and the leg compression at 10 uA fell to 2.0 to 2.6%. The tail units went from L 4 to L 2 at half the former current density, and the pair was widened to W 16 (gm/Id 17). Both changes lower the tail vdsat and the pair VGS. At ff_hot the tail margin is now 72 mV at code 7 and 64 mV at the trimmed code.

Holding gm at 180 uS with more pair current makes gm less sensitive to I_S, so every trim step moves f0 by 7.6 to 8.0% instead of 8.5%. A first try at 1.5 times the current reached 0.36% THD at ff_cold, but the trim then used its last code at both ends (code 7 gave 1.001 MHz at ss_hot and code 0 gave 0.99 MHz at ff_cold). We therefore settled on 1.25 times. Note that ss_hot now trims to code 7 and ff_cold to code 0, so those two corners have no spare code left.

We checked that res_high_po makes thermal noise in ngspice (6.8 nV/rtHz for XRD at tt, which is 4kTR), so the noise bench sees XRD.

| Figure (whole circuit) | Corner | Before | After |
|---|---|---|---|
| THD | ff_cold | 0.94% (code 1) | 0.67% (code 0) |
| THD | tt | 0.56% | 0.29% |
| OTA least saturation margin | ff_hot | 24.5 mV (tail) | 64.3 mV (tail) |
| f0 after trim, 20 mismatch samples | ff_cold | 0.959 to 1.040 MHz | 0.962 to 1.041 MHz |
| f0 after trim, 20 mismatch samples | ss_hot | 0.966 to 1.027 MHz | 0.971 to 1.027 MHz |
| Input noise | ss_hot | 11.0 nA | 12.3 nA |
| Active supply current | tt | 171 uA | 188 uA |

All figures in this note are schematic, from the whole-circuit benches `thd`, `headroom`, `trim` and `noise` (`signoff sim signoff/loncaf.toml BENCH`, mismatch rows with 20 samples).
