# Loncaf

Loncaf is a SKY130 hard macro that filters a processor's load-current telemetry.
It takes the 0 to 20 uA current of a load-current sense mirror and returns a
second-order Butterworth low-pass copy of it at 1 MHz, as a bipolar current into
an ADC's input resistor. It runs on 1.8 V devices from 1.62 to 1.98 V and 0 to
100 C, has a power-down state, and wakes up under a small SystemVerilog
sequencer.

The core is one multi-output current-controlled current follower
transconductance amplifier (MO-CCCFTA) with two grounded MIM capacitors. The
input current enters the follower's low-impedance terminal `f`, where C1 sits.
The follower copies it, inverted, to `z`, where C2 integrates it. The OTA senses
`z` against the reference `vrz` and drives two matched legs: one returns to `f`
and closes the loop, the other is the output. Rf = 1/sqrt(8 beta I_B) of the
class-AB translinear follower and gm = sqrt(beta I_S) of the OTA set

    I_out/I_in = gm / (Rf C1 C2 s^2 + C2 s + gm),  w0 = sqrt(gm/(Rf C1 C2)),  Q = sqrt(Rf gm C1/C2)

A 3-bit trim scales I_B and I_S together, which moves f0 and leaves Q alone.

```
 sense     in (f)                                  z
 mirror ---->o-------> loncaf_cf (Rf from I_B) ----->o-----> loncaf_ota (+)  ---- xp ----> out --> ADC model
             |  ^                                    |        (-) vrz   |
             C1 |                                    C2                 |
             |  +-------------------- xm -----------------------------+
            vss                                     vss
 iref, trim --> loncaf_bias: I_B, I_S, vrf, vrz, 10 uA pedestal on f
 loncaf_wake: follower replicas and clamps on f and z     loncaf_seq (vccd): bias_en, rep_en, clamp, ready
```

## Blocks

| Block | File | Function |
|---|---|---|
| `loncaf_bias` | `ip/loncaf_bias.spice` | cascoded mirror bank from the 10 uA reference, 3-bit f0 trim of I_B and I_S, 10 uA pedestal sink, filtered references `vrf` and `vrz`, power-down |
| `loncaf_cf` | `ip/loncaf_cf.spice` | class-AB translinear current follower, Rf set by I_B, low-voltage cascode output to `z` |
| `loncaf_ota` | `ip/loncaf_ota.spice` | lvt differential pair with tail I_S and cascoded multi-output mirrors, legs `xm` (to `f`) and `xp` (to `out`) |
| `loncaf_caps` | `ip/loncaf_caps.spice` | C1 and C2 as arrays of equal cap_mim_m3_1 units (typed out by `scripts/caps_netlist.py`) |
| `loncaf_wake` | `ip/loncaf_wake.spice` | replicas of the follower loop and lvt clamps that precharge C1 and C2 at wake-up |
| `loncaf` | `ip/loncaf.spice` | analog top, with estimated wire loads |
| `loncaf_seq` | `rtl/loncaf_seq.sv` | wake-up sequencer on its own supply `vccd`, clock gated while `pd` is high |

## Design notes

A few choices differ from the first plan, each for a reason met in simulation
(the notes under `doc/notes/` give the cases):

- The follower's `z` output is the inverted copy of its `f` current, which needs
  one mirror on each side. The OTA's `xm` leg then sources `+gm (z - vrz)` into
  `f`, so the loop is negative and the transfer function is the one above.
- The follower's output mirrors are fed at the source of their input cascode
  (a folded input), because a plain cascoded input has no headroom at ff_hot.
- `vrf` and `vrz` are low-pass filtered (2 Mohm with 3 pF, 5 Mohm with 7 pF).
  The filter resistors are shorted while `rep_en` is high, so the references
  still settle within about 1 us at wake-up. Unfiltered, their noise gave 44 nA
  rms at the input.
- The trim ratio is 1.11 in current a code (10:9, 21:17 and 32:21), because f0
  moves as about I^0.77 in the whole circuit.
- The sequencer gates its own clock with `pd`, so its flops draw nothing in
  power-down.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `in` | in | sense current, 0 to 20 uA, into the f node |
| `out` | out | low-pass current, plus or minus 10 uA around zero, into the ADC input |
| `iref` | in | 10 uA reference, sunk |
| `trim0`..`trim2` | in | f0 trim code, static (nominal code 3) |
| `vccd` | supply | sequencer supply |
| `bias_en`, `rep_en`, `clamp` | internal | from `loncaf_seq` to the analog top |
| `clk`, `rst_n`, `pd` | in | sequencer clock (10 MHz), reset, power-down request |
| `ready` | out | output valid |

## Results

See `doc/results.md` for the table of the last whole sign-off run, with the run
that made each figure. Every figure there is schematic (transistors, no layout
is drawn yet). Rows not met and parts not built yet stand in `signoff/pending`.

## Building and checking

Required tools: ngspice (with d_cosim and Icarus' `ivlng`), Icarus Verilog,
Yosys with `read_slang`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Python packages (numpy, scipy, pytest, spicelib,
matplotlib) come from PyPI through `requirements.txt`; `.ci/run` installs them
in `build/venv`.

    make          # builds the sequencer and its cell netlist, checks generated netlists, runs the top bench at tt
    make test     # unit tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending

Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

Each bench finds its own trim code first (the code whose fitted f0 is nearest
1 MHz), so every bench is a command bench run by `benches/loncaf_bench.py`
around a plain ngspice deck in `benches/`. Block testbenches used while
designing are in `benches/blocks/` and are not part of CI.
