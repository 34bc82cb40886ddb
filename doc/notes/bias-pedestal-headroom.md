# Bias: pedestal and nmos master at code 0

The headroom bench now checks code 0 as well, and cases where the follower carries the full signal. With 10 uA drawn from z the follower holds f about 0.16 V below its rest level, down to 0.36 V at ff_hot on code 0. The pedestal's cascode XPEDC then had -41 mV of margin, because the pedestal and reference devices (fingers of 2/8 at 1 uA) needed 0.21 V of VDSAT below it. The nmos master XNM also fell to 32 mV at ff_hot on code 0, where its resistor-biased cascode leaves it the least room (the drop across XRNM follows the trimmed current).

We made these changes:
- XREF, XPED and trim stage 0 now run at half the density, in fingers of 2/4 at 0.5 uA. The gate area on `ref_gate` is unchanged, so the wake-up is not slowed, and the flicker area of the pedestal is the same as before.
- XRREF is 22 um instead of 27 um, which moves about 50 mV from XPED to its cascode.
- The nmos master and its copies (XNM, XOBNCF, XOSPOTA, XOBNREP and their cascodes) are twice as wide, and XRNM is 112 um instead of 90 um. At code 7 the extra drop comes off XNMC and XONFEEDC, which had room to spare.

| Device, worst case | Before | After |
|---|---|---|
| XPEDC, ff_hot, code 0, 10 uA drawn from z | -41 mV | 73 mV |
| XPED, same case | 70 mV | 80 mV |
| XNM, ff_hot, code 0 | 32 mV | 64 mV |
| XONFEEDC, ss_hot, code 7 | 161 mV | 85 mV |

No bias device is now under 50 mV at any corner or case of the headroom bench, and the wake-up stays at 4.20 us at every corner.

All figures in this note are schematic, from operating points of the whole-circuit `headroom` deck and from `signoff sim signoff/loncaf.toml headroom wake --samples 0`.
