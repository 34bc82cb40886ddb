# Bias: vrf and vrz noise (open)

vrf and vrz should stay under about 30 nV/rtHz from 10 kHz to 1 MHz. The first cut gives, at tt:

| Node | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|
| vrf | 402 nV/rtHz | 214 nV/rtHz | 161 nV/rtHz |
| vrz | 696 nV/rtHz | 370 nV/rtHz | 277 nV/rtHz |

Both references are an lvt diode and two res_high_po in one 7 uA branch, which is copied from the trimmed pmos master. The branch current carries the noise of the whole trim chain, about 5e-7 of its value per rtHz and more at 10 kHz from flicker. The branch turns current into voltage at I times Z, about 0.2 V for vrf and 0.35 V for vrz, and almost all of that comes from the resistors. Any branch copied from the trim chain with that much resistive drop misses the target by more than ten times. A capacitor on the node cannot help in band, because vrf and vrz must settle within about 1 us of bias_en.

Two fixes are open. Both need more than this block can hold.
- A low-pass on the reference lines (a large res_high_po and a few pF) with a switch that shorts the resistor while `rep_en` is high. The lines then settle during precharge and are filtered from release on. This adds `rep_en` to the loncaf_bias ports.
- A vrf made mostly of diode drops (low I times Z) and buffered, with the VDSAT term taken from a VGS difference rather than a resistor.
