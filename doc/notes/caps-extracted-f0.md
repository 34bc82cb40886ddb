# Capacitor array: f0 drops about 4% once extracted

## What we saw

With `loncaf_caps` extracted and every other block still a schematic, the `trim` bench finds f0 about 4% lower at code 3 than with the schematic of the array. The search then picks the next code up. Q at code 3 moves by less than 1%, and a little more after trim, because Q falls by about 0.006 a code (tt, both netlists).

| Corner | Netlist | f0 at code 3, MHz | Q at code 3 | Code chosen | f0 after trim, MHz | Q after trim |
|---|---|---|---|---|---|---|
| tt | schematic | 1.0041 | 0.7469 | 3 | 1.0041 | 0.7469 |
| tt | extracted | 0.9608 | 0.7419 | 4 | 1.0353 | 0.7355 |
| ff_hot | schematic | 1.0584 | 0.7822 | 2 | 0.9778 | 0.7845 |
| ff_hot | extracted | 1.0076 | 0.7748 | 3 | 1.0076 | 0.7748 |
| ss_cold | schematic | 0.8941 | 0.7237 | 4 | 0.9648 | 0.7158 |
| ss_cold | extracted | 0.8594 | 0.7201 | 5 | 0.9964 | 0.7042 |

The runs are `signoff sim build/work/caps/loncaf_caps_x.toml trim --corner CORNER --samples 0`, with and without `--schematic`, made back to back on the same schematics of the other blocks. That configuration is `signoff/loncaf.toml` cut down to the `trim` bench, with the array's layout given.

## Cause

The extracted array adds 3063 fF of wiring capacitance (`signoff run build/work/caps/caps_work.toml --only drc,lvs,pex`). Of that, 696 fF is vss to substrate, which loads no signal, and 2114 fF is not wiring at all. Magic counts the metal4 over the top-plate contact as metal4 over the metal3 bottom plate and adds the overlap capacitance between them. The capm top plate sits between those two layers on the same net as the metal4, so in silicon that field ends on the capm, and the cap_mim_m3_1 model already holds the unit's area and edge capacitance. One unit drawn alone and extracted by Magic gives 35.8 fF from top plate to bottom plate beside the device, which is 4.4% of the 0.815 pF unit.

| Net pair | Extracted, fF | Of which unit overlap (35.8 fF a unit), fF | Wiring, fF |
|---|---|---|---|
| f to vss | 388 | 358 | 30 |
| f to z | 24 | 0 | 24 |
| f to substrate | 15 | 0 | 15 |
| z to vss | 1896 | 1756 | 140 |

C1 and C2 grow by about 4.1% and 4.9% together, so f0 falls by about half their sum and Q by half their difference. The routing of f itself adds about 70 fF, or 0.3% on f0.

## Decision

The array keeps the full top-plate contact of the kit's default. The trim absorbs the shift at every corner, and an extracted netlist that carries C1 and C2 about 4% high is the conservative side for f0, because it makes the search pick a code one step higher than silicon would need at most. A smaller `ccov` would cut the counted overlap (19.5 fF a unit at `ccov 50`, 9.3 fF at `ccov 20`, single-unit extraction), but no row needs it.
