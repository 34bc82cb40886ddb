# OTA headroom at code 0 and with the follower at full signal

The `headroom` bench now also runs code 0 and a case with 10 uA drawn from `z`, where the follower carries the full signal. Two OTA devices fell under 50 mV there.

| Device | Corner, case | Margin before | Cause |
|---|---|---|---|
| `xkb1` | ff_hot, code 0 and code 7, 10 uA from `z` | 22 and 19 mV | `f` (the xm leg) drops to 0.36 V, and the nmos stack under it needs vdsat of XNB1 (0.186 V) plus vdsat of XKB1 (0.085 V) plus 0.1 V |
| `xpb1` | ff_cold, code 0, 10 uA from `z` | 45 mV | the copy carries 16 uA of signal current at code 0, while its VSD is held by the replica at the quiescent density |

The level of `f` is set by the follower and the bias bank, so the room had to come from the OTA's own stack. The nmos copies went from W 15 to W 30 at L 3, which lowers their vdsat at ff_hot from 0.186 to 0.141 V. XNCT went from W 1 to W 1.4, so its triode drop falls and the nmos cascode sources sit about 45 mV lower. The margin then splits evenly between XNB1 and XKB1. The pmos copies went from W/L 18.7 to 24 (W 48 L 2), which lowers their vdsat by about 15 mV, and the same change served the offset (ota-offset-mismatch.md).

| Device | Least margin after, over five corners and all cases |
|---|---|
| `xmta*` (tails) | 56 mV, ff_hot |
| `xpb1` | 61 mV, ff_cold |
| `xcb1` | 61 mV, ss_hot |
| `xkb1` | 67 mV, ff_hot |
| `xnb1` | 69 mV, ff_hot |

The bench's least margin is still set by the follower (`xmpo`, -23 mV at ff_hot), which is outside this block.

All figures are schematic, from `signoff sim` of the whole-circuit `headroom` bench at the five corners, with the follower at its committed schematic and the capacitor array extracted.
