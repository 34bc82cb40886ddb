# Loncaf datasheet

Loncaf is a SKY130 analog hard macro that low-pass filters a processor's
load-current telemetry. A sense mirror pushes 0 to 20 uA into `in`, and `out`
returns a second-order Butterworth low-pass copy of it at 1 MHz, as a current of
plus or minus 10 uA around zero into the ADC's input resistor. The macro has a
power-down state and wakes up under its own sequencer, which raises `ready` once
the output is valid, except at code 0 (see Power-down and wake-up).

The filter is one MO-CCCFTA with two grounded MIM capacitors. The input enters
the follower's low-impedance node `f` (the pin `in`), where C1 sits, and a 10 uA
pedestal copied from `iref` is sunk there, so the core works on plus or minus
10 uA. The follower copies the current to `z`, where C2 integrates it, and the
OTA senses `z` and drives one leg back into `f` and a matched leg into `out`:

    I_out / I_in = gm / (Rf C1 C2 s^2 + C2 s + gm),   w0 = sqrt(gm / (Rf C1 C2)),   Q = sqrt(Rf gm C1 / C2)

Rf of the follower is set by its bias I_B and gm of the OTA by its tail I_S. A
3-bit trim scales both together, which moves f0 by about 8% a code and leaves
Q alone.

```
               +-------------------------- loncaf (vdd) ---------------------------+
 sense  in     |  f                         z                                      |
 mirror --->---+--+--> loncaf_cf (Rf) ---->-+--> loncaf_ota (gm) --- xp ---------->-+--- out ---> ADC input
 0-20 uA       |  |                         |     vrz    |                         |
               | C1  <------------- xm ------------------+                         |
               |  |  10 uA pedestal        C2                                      |
 iref  ------->+  loncaf_bias: I_B, I_S, vrf, vrz, pedestal, trim                  |
 trim0..2 ---->+  loncaf_wake: replicas and clamps on f and z                      |
               +----------------------------^--------------------------------------+
                                            | bias_en, rep_en, clamp
 clk, rst_n, pd ----> loncaf_seq (vccd) ----+----> ready
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V | analog supply |
| `vss` | supply | 0 V | analog and logic ground |
| `vccd` | supply | the same rail as `vdd` | sequencer supply |
| `in` | current in | 0.49 to 0.86 V, see below | sense current, 0 to 20 uA, into the macro |
| `out` | current out | 0.58 to 1.17 V | low-pass current, plus or minus 10 uA around zero, into a resistor to mid-rail |
| `iref` | current in | 0.84 to 1.04 V | 10 uA reference, sunk by the macro |
| `trim0`, `trim1`, `trim2` | in | CMOS levels on `vdd` | f0 trim code, `trim0` is the LSB, changed through a power-down cycle (see Trim) |
| `clk` | in | CMOS levels on `vccd` | sequencer clock, 10 MHz |
| `rst_n` | in | CMOS levels on `vccd` | asynchronous reset, active low |
| `pd` | in | CMOS levels on `vccd` | power-down request, asynchronous, active high, to the sequencer and the vdd-good detector |
| `ready` | out | CMOS levels on `vccd` | output valid, except at code 0 (see Power-down and wake-up) |

`bias_en`, `rep_en` and `clamp` run from the sequencer to the analog top, and
`vdd_ok` from the analog top's vdd-good detector back to the sequencer.

`vccd` must be the same supply as `vdd`. The sequencer's outputs drive gates
in the analog top, which runs on `vdd`, so a `vccd` below `vdd` leaves the
pmos switches of the bias bank and the wake-up network partly on, and one
above it drives those gates beyond what any bench covers.

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| `vdd`, V | 1.62 | 1.8 | 1.98 |
| Junction temperature, C | 0 | 27 | 100 |
| Input current into `in`, uA | 0 | 10 | 20 |
| Reference current into `iref`, uA |  | 10 |  |
| Source resistance at `in`, Mohm | 1 |  |  |
| Source capacitance at `in`, pF |  | 2 |  |
| Load at `out` | 20 kohm to mid-rail with 1 pF (the ADC model) |  |  |
| `clk` frequency, MHz | 9 | 10 | 11 |

The specification's corners pair slow transistors with 1.62 V and high
resistors and capacitors, and fast transistors with 1.98 V and low ones, each
at 0 and 100 C. The other crossings of the ranges were run once and hold every
limit (`doc/crossings.md`).

## Characteristics

Each figure is the least and greatest over the five corners (tt, ss_cold,
ss_hot, ff_cold, ff_hot), with the value at tt as typical. Every bench first
finds its own trim code, the one whose fitted f0 is nearest 1 MHz. Figures
tagged **extracted** come from the CI run named at the end, with every analog
block simulated from its layout (its parallel units merged into multi-finger
devices, `doc/notes/sim-merged-units.md`) and the wires between blocks as
estimated loads. Figures tagged **model** come from the Verilog-A model with its
parameters from block runs at the same corner.

| Figure | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|
| f0 after trim, MHz | 0.976 | 1.028 | 1.028 | 0.95 to 1.05 | extracted, `trim` |
| Q | 0.728 | 0.778 | 0.829 | 0.6 to 0.85 | extracted, `trim` |
| f0 before trim (code 3), MHz | 0.758 | 0.954 | 1.148 |  | extracted, `trim` |
| Largest f0 step between adjacent codes, % | 8.45 | 8.61 | 8.80 |  | extracted, `trim` |
| DC current gain, 0 to 20 uA | 0.9985 | 0.9990 | 0.9992 |  | extracted, `dc` |
| Passband gain at 100 kHz, whole circuit after wake-up | 0.999 | 1.001 | 1.002 | 0.95 to 1.05 | extracted, `top` |
| Output offset, nA | -43 | -15 | 32 |  | extracted, `dc` |
| Input-referred noise, 10 kHz to 1 MHz, nA rms | 9.3 | 10.9 | 13.2 | 20 | extracted, `noise` |
| THD at 100 kHz, 10 uA DC plus 10 uA peak, % | 0.11 | 0.19 | 0.48 | 1 | extracted, `thd` |
| Loop phase margin, degrees | 58.8 | 61.2 | 63.7 | 45 | extracted, `loop` |
| Least saturation margin of any device, mV | 52.3 | 56.8 | 63.4 | 50 | extracted, `headroom` |
| Active supply current on `vdd`, uA | 159 | 212 | 294 | 360 at tt | extracted, `supply` |
| Active current on `vccd` (10 MHz clock), uA | 1.6 | 1.9 | 2.3 |  | extracted, `supply` |
| Power-down current, `vdd`, `vccd` and reference, uA | 0.028 | 0.032 | 0.241 | 1 | extracted, `supply` |
| Wake-up, fall of `pd` to `ready` with the output within 1%, us | 4.30 | 4.30 | 4.30 | 5 | extracted, `wake` |
| Output within 1% of final, from the fall of `pd`, us | 3.32 | 3.52 | 4.09 |  | extracted, `wake` |
| Largest output error after `ready`, % of final | 0.03 | 0.05 | 0.29 | 1 | extracted, `wake` |
| Largest output error after `ready` at power-up, % of final (ss_cold and ff_hot only) | 0.078 |  | 0.078 | 1 | extracted, `power_on` |
| Model f0 against the transistors, % | 0.21 | 0.33 | 0.33 | 3 | model against extracted, `model` |
| Sequencer bench failures, unknown outputs after reset |  | 0, 0 |  | 0, 0 | Icarus, `logic` |

### Offset and gain under mismatch

The trim sets only f0, so the output offset and the gain error are not
trimmed. The `dc` bench fits a line to the output over 0 to 20 uA in, with the
offset at zero net input (the current into `in` less the current into `iref`,
both read at the pins). Over 20 fixed-seed mismatch samples at tt, with every block
extracted (CI run):

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| Output offset, nA | -172 | 388 | -778 | +672 |
| DC gain | 0.9989 | 0.0066 | 0.979 | 1.009 |

The offset sigma is 1.9% of the 20 uA full scale, against the project's own
goal of 1% (200 nA), which is not met. Most of it comes from the lvt pfet
copies in the OTA's output legs, which cannot grow without lowering the mirror
pole until Q passes 0.85 at the fast corners. A system that needs better
should calibrate the offset at zero input.

## Trim

The code is a 3-bit number on `trim2..trim0`. Each
code scales I_B and I_S together by a fixed ratio (9:8 for `trim0`, 19:15 for
`trim1`, 83:52 for `trim2`, close to 1.125, 1.125^2 and 1.125^4), so f0 rises
by 6.8 to 8.8% a code (the larger steps at the low codes) and Q does not
move. f0 at every code and corner, every block
extracted (CI run, `trim` bench):

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 0.749 | 0.673 | 0.598 | 0.897 | 0.784 |
| 1 | 0.813 | 0.730 | 0.648 | **0.976** | 0.852 |
| 2 | 0.882 | 0.792 | 0.702 | 1.059 | 0.924 |
| 3 | 0.954 | 0.855 | 0.758 | 1.148 | **0.999** |
| 4 | **1.028** | 0.923 | 0.817 | 1.235 | 1.076 |
| 5 | 1.106 | **0.992** | 0.878 | 1.332 | 1.159 |
| 6 | 1.189 | 1.065 | 0.942 | 1.433 | 1.246 |
| 7 | 1.274 | 1.137 | **1.007** | 1.538 | 1.335 |

The bold entry is the code nearest 1 MHz, which the benches choose. To pick a
code, measure f0 at one code (or the corner frequency of the step response),
and step by ln(1 MHz / f0) / ln(1.079) codes. With steps of at most 8.8% the
chosen code leaves f0 within 4.4% of 1 MHz.

### Changing the code while running

The trim pins act at once, so a code changed while the macro runs disturbs
`out`. The `trim_step` bench steps all three pins with 2 ns edges at 10 uA in
(where `out` rests near zero), holds the new code for 60 us and steps back
(`make trim-step`, every block extracted, outside CI):

| Step | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0 to 7 | glitch, nA | +938 | +877 | +817 | +983 | +877 |
| 0 to 7 | within 200 nA after, us | 0.99 | 1.05 | 1.13 | 0.88 | 0.97 |
| 0 to 7 | drift from 5 us to 60 us, nA | -30 | -25 | -34 | -32 | -43 |
| 7 to 0 | glitch, nA | +1845 | +1333 | +1292 | +2226 | +1981 |
| 7 to 0 | within 200 nA after, us | 1.36 | 0.94 | 1.06 | 1.32 | 1.42 |
| 7 to 0 | drift from 5 us to 60 us, nA | +20 | +15 | +19 | +25 | +31 |
| 3 to 4 | glitch, nA | +2122 | +1558 | +1533 | +2642 | +2348 |
| 3 to 4 | within 200 nA after, us | 1.14 | 0.76 | 0.86 | 1.06 | 1.17 |
| 3 to 4 | drift from 5 us to 60 us, nA | -4 | -3 | -5 | -4 | -6 |
| 4 to 3 | glitch, nA | +796 | +682 | +622 | +926 | +834 |
| 4 to 3 | within 200 nA after, us | 0.70 | 0.72 | 0.78 | 0.99 | 1.06 |
| 4 to 3 | drift from 5 us to 60 us, nA | +3 | +2 | +3 | +4 | +4 |

The figures are from `make trim-step` of 2026-12-25 on the commit of the CI run named under Results, with every block extracted. The largest glitch is +2.6 uA for about 1 us (3 to 4 at ff_cold, where all three pins switch).

The glitch comes from the bias lines slewing to their new currents, and the
slow drift from `vrz`, whose 5 Mohm and 7 pF filter follows the new level with
a time constant of 35 us. Where the output must stay within its accuracy, the
system changes the code through a power-down cycle: raise `pd`, set the new
code, lower `pd`, and wait for `ready` (4.3 us), or 5 us after the fall of `pd`
at code 0, because the wake-up bypasses the reference filters.

### Drift after a trim at one temperature

f0 falls by about 0.12% per degree at a fixed code, so the code must follow the
temperature. At the code chosen at 27 C, `make drift` (outside CI, every block
extracted, run of 2026-12-25 on the circuits of the CI run, `doc/drift.md`)
gives:

| Process | Code at 27 C | f0 at 0 C, MHz | at 27 C | at 50 C | at 75 C | at 100 C | Within 0.95 to 1.05 MHz |
|---|---|---|---|---|---|---|---|
| ss | 6 | 1.065 | 1.028 | 0.999 | 0.970 | 0.942 | 11 to 93 C |
| tt | 4 | 1.068 | 1.028 | 0.997 | 0.966 | 0.936 | 12 to 88 C |
| ff | 2 | 1.059 | 1.018 | 0.987 | 0.955 | 0.924 | 6 to 79 C |

A part trimmed once at 27 C therefore stays inside the 5% window over only
about 73 to 82 degrees. At 0 C it sits 5.9 to 6.8% high and at 100 C 5.8 to
7.6% low. The SoC must set the code for the operating temperature, for example
from its temperature sensor, with one step of code for each 40 to 50 degrees
or so (the codes that the search chooses at 0, 27, 50, 75 and 100 C are in
`doc/drift.md`). Alternatively, a reference current that rises with
temperature cancels the drift: f0 moves as about I^0.58 to I^0.68 with the
bias current, so a reference with a temperature coefficient of about
+1900 ppm/C (a little over half of a PTAT current's +3300 ppm/C at 27 C) holds
f0 at one code. The pedestal copies the same reference, so such a reference
also moves the output's zero by about 19 nA per degree (1.9 uA over 0 to
100 C), which a DC-coupled system must then calibrate.

![f0 at the code chosen at 27 C](img/drift.png)

## Power-down and wake-up

While `pd` is high, the sequencer holds every flop in reset and stops its own
clock. `bias_en` and `rep_en` are low and `clamp` is high, so the bias bank and
the core are off and both capacitor nodes are shorted to the replica outputs,
which are pulled to `vss`. The sense current flows to `vss` through the clamp
on `f`. `out` carries no current.

When `pd` falls, the vdd-good detector raises `vdd_ok` within 25 ns, which
lets go of the sequencer's reset, and the request passes a two-flop
synchroniser. The sequencer raises `bias_en` and `rep_en` on the third clock
edge after `vdd_ok` rises, and the replica precharges C1 and C2 to their
operating levels through the closed clamps for 22 cycles. It then releases the
clamps, turns the replica off one cycle later, and raises `ready` 18 cycles
after the release. A rise of `pd` or a fall of `rst_n` at any time returns every
output to the power-down state at once.

```
 clk     _|~|_|~|_|~|_|~|_|~|_ ... _|~|_|~|_|~|_ ... _|~|_|~|_
 pd      ~~~~\___________________________________________________
 vdd_ok  _____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 bias_en __________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 rep_en  __________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_________________
 clamp   ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________________
 ready   ______________________________________________/~~~~~~~~~
 out     zero ...  |  not valid (bias starting)      | settling | valid
         |<-- 3 -->|<-------- 22 cycles -------->|<-- 18 -->|
         0        0.3 us                        2.5 us     4.3 us
```

The times are those of the `wake` bench at tt, read from a copy of its deck
that also saves the sequencer's outputs (`vdd_ok` 16 ns after the fall of
`pd`, `bias_en` at 0.3 us, the clamps released at 2.5 us, `ready` at 4.3 us,
every block extracted). Its `pd` falls with a clock edge, which comes before
`vdd_ok` and so does not count. A `pd` that falls more than 25 ns before an
edge lets that edge count and gets `ready` up to one cycle sooner, and one
that falls less than 25 ns before an edge waits for the next, so the longest
wake-up at 10 MHz is 43 cycles plus the detector's 25 ns, 4.33 us, worked from
the counts.
`out` is not valid during the precharge: as the bias bank and the OTA come up
it swings by more than full scale for a few hundred nanoseconds and then rests
at a level set by the clamped core, not by the input. After the release it
enters its 1% band 3.32 to 4.09 us after the fall of `pd` and moves by at most
0.29% after `ready` (extracted CI run). The system must ignore `out` until
`ready` is high. At code 0 the bias comes up slowest, and `ready` was seen to
rise while the output was still outside its 1% band (ff_cold with an 11 MHz
clock, and tt at 10 MHz, in a run of the whole macro outside CI with every
block extracted). At code 0 the system must ignore `out` until 5 us
after the fall of `pd`.

The counts are parameters of the RTL (PRECHARGE_CYCLES 22, SETTLE_CYCLES 19,
the latter counted from the release decision, one cycle before the clamps
open), so every time scales with the clock period. The clock must lie between
9 and 11 MHz. At 11 MHz the 22 cycles of precharge last 2.0 us, against the
1.72 us that C2 needs at ss_cold (block bench `wake`, schematic), and the 18
cycles before `ready` last 1.64 us, against the 1.59 us that the output takes
to come within 1% after the release at ff_hot (extracted CI run). At 9 MHz the
wake-up takes at most 43 cycles and 25 ns, 4.8 us, against the 5 us limit.
These bounds are worked from the counts and the 10 MHz runs at each corner's
trimmed code. They do not cover code 0, where an 11 MHz clock was seen to fail.

![Wake-up](img/wake.png)

### Power-up

The sequencer is also held in reset while `vdd_ok` is low. `vdd_ok` comes
from the vdd-good detector `loncaf_vdet` in the analog top, which works while
`pd` is low and draws nothing while it is high. It rises once `vdd` passes the
VSG of a regular pmos plus the VGS of an lvt nmos, and falls again 23 to 35 mV
lower (the block alone, schematic, `vdd` swept from 0 to 1.98 V and back in
200 us each way, outside CI, `doc/notes/vdet-threshold.md`):

| Detector threshold, V | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rising | 1.41 | 1.52 | 1.20 | 1.48 | 1.17 |
| falling | 1.39 | 1.49 | 1.17 | 1.45 | 1.14 |

A supply that comes up with `pd` low and `rst_n` high therefore starts the
wake-up only once it is close to its range, and a supply that dips under the
falling threshold drops `ready` and clamps the core at once, as a rise of `pd`
would.

The detector also holds `vdd_ok` low while `vdd` climbs faster than about
0.08 V/us (ff_hot) to 0.15 V/us (ss_cold), because the end of a fast ramp
kicks the output by a few hundred nA for about half a microsecond, and
without the guard that kick met `ready` (`doc/notes/power-on-ramp-end.md`). A
fast ramp therefore starts the wake-up only after it has ended. Once `vdd` is
steady the guard draws nothing and leaves the wake-up from power-down as it
is.
In the `power_on` runs of the CI run (10 us ramps, every block extracted) the
guard held `vdd_ok` low until the ramp had ended at both corners, and `ready`
rose 5.8 us (ss_cold) and 11.4 us (ff_hot) after the end of the ramp.

The `power_on` bench ramps `vdd` from 0 to its corner value in 10 us
with `pd` low and `rst_n` high, the sequencer co-simulated, and `vccd` either
ramping with `vdd` or up first (both cases gave the same figures to the printed
digits):

| Corner | `vccd` | `vdd` when `vdd_ok` rises, V | `vdd` when `bias_en` rises, V | `ready` after the end of the ramp, us | Largest error after `ready`, % of final | Limit |
|---|---|---|---|---|---|---|
| ss_cold | ramps with `vdd` | 1.62 | 1.62 | 5.8 | 0.078 | 1 |
| ss_cold | up first | 1.62 | 1.62 | 5.8 | 0.078 | 1 |
| ff_hot | ramps with `vdd` | 1.98 | 1.98 | 11.4 | 0.078 | 1 |
| ff_hot | up first | 1.98 | 1.98 | 11.4 | 0.078 | 1 |

These are the CI run's `power_on` rows, every block extracted. The bench runs at
ss_cold and ff_hot only; the other crossings of the ranges gave 0.02 to 0.11%
(`doc/crossings.md`).

Three rules hold the rest:

- `iref` must be at its value before `vdd` reaches 1.1 V, because the
  replicas precharge C1 and C2 from it. With the reference's own supply
  ramping with `vdd`, `ready` rose with the output 7.6% off at tt (`power_on`
  with the bench reference on `vccd`, schematic, outside CI).
- A supply that rises more slowly than 0.15 V/us (1.8 V in more than 12 us)
  may pass the detector's threshold, which is as low as 1.17 V at ff_hot,
  without tripping the slope guard, and then `ready` can rise before `vdd` is
  in its range. Such a supply must be held off with `pd` high or `rst_n` low
  until it is in range. One slow case was run: the `power_on` bench with a
  100 us ramp (`SIGNOFF_RAMP_US=100`, every block extracted, outside CI, on
  the circuits of the CI run) let `vdd_ok` through at 1.52 V at ss_cold and
  1.17 V at ff_hot, and `ready` rose at 1.59 and 1.26 V, before `vdd` was in
  range. The output still stayed within 0.10% (ss_cold) and 0.16% (ff_hot) of
  its final value after `ready`, but no other slope or shape was run, and
  below 1.62 V the macro is not characterised, so the rule stands.
- `vccd` is the same supply as `vdd`. Where the system's own reset comes up
  later, it must hold `rst_n` low until the sequencer's flops are powered, as
  for any logic.

## What the macro asks of its neighbours

### The sense mirror at `in`

`in` is the follower's low-impedance node, held near `vrf` by the loop, so its
DC level belongs to the macro and moves with corner and code (CI run, `trim`
bench, every block extracted):

| Level of `in` at rest, V | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code 0 | 0.68 | 0.80 | 0.64 | 0.64 | 0.49 |
| code 7 | 0.75 | 0.86 | 0.72 | 0.71 | 0.57 |

The sense mirror must hold its current with `in` anywhere from 0.49 to
0.86 V. Its finite output resistance R_s makes an
error of (V_in - V_0) / R_s, where V_0 is the level at which the mirror's
current is specified. For R_s of 1 Mohm with V_0 in the middle of the span
(0.68 V), the error is at most 0.19 uA (1% of full scale), and it falls in
proportion as R_s rises. Within one part the level moves by under 1 mV over the
0 to 20 uA range (`dc` bench, CI run, extracted), so the error is an offset and not a gain error.
The 2 pF of the source adds to C1 and is part of the trimmed f0.

### The reference at `iref`

`iref` takes 10 uA at 0.84 to 1.04 V (0.97 V at tt) (`dc` bench, CI run, extracted). The bias currents, and
with them f0, follow the reference as about I^0.58 to I^0.68 (`make drift`, extracted), and the 10 uA pedestal at
`in` copies it one to one. Every 0.1% of error in `iref` therefore moves the
output's zero by 10 nA, and the offset figures above hold for a reference
within about 0.5% of 10 uA (50 nA). The `noise` bench measures the reference's transfer
to the output against that of `in`: 1.00 at 10 kHz and 1.08 at 1 MHz (tt, CI run, extracted). A
reference's noise therefore adds to the input-referred noise almost as it is.
The macro's own noise is at most 13.2 nA rms from 10 kHz to 1 MHz (ss_hot, CI run, extracted), so
to keep the total under 20 nA the reference may carry at most 15 nA rms in that
band, about 15 pA/rtHz if its noise is white. The bench's reference is a pfet
mirror whose own noise is inside the figures above.

### The ADC at `out`

`out` sources and sinks up to 10 uA into a resistor to mid-rail. The benches
terminate it as an ADC input would, 20 kohm of res_high_po to `vdd/2` with
1 pF, which holds `out` between 0.58 and 1.17 V over the corners
and the `headroom` cases (CI run, extracted). The macro is characterised only
inside that span, so the ADC side must keep `out` there, and its mid-rail must
sink and source the full 10 uA without moving.

### Over range

Above 20 uA the output compresses, and 30 uA in reads 19.38 uA at ss_hot
(design review case U12, core extracted, outside CI). Inputs over range, held
or stepped back into range, recover in 1.07 to 1.14 us with nothing latched
(design review of the drawn core, outside CI).

### Clock and digital pins

`clk` runs at 10 MHz, as above. `pd` and `rst_n` may change at any time, since
the sequencer synchronises the release of `pd` and both act asynchronously on
assertion. `ready` is a CMOS output on `vccd`.

## Area

Every analog block is drawn. The areas come from LVS (`signoff run
signoff/loncaf_core.toml` in the CI run), and only the channels that the
analog top will need between the blocks are estimated, by
`scripts/area_estimate.py` (a 16 um channel along one side of each block).

| Block | Area, um2 | Source |
|---|---|---|
| `loncaf_cf` | 14,265 | LVS |
| `loncaf_ota` | 22,372 | LVS |
| `loncaf_caps` | 52,667 | LVS |
| `loncaf_bias` | 129,972 | LVS |
| `loncaf_wake` | 15,826 | LVS |
| `loncaf_vdet` | 8,485 | LVS |
| the six blocks | 243,586 | sum |
| channels between blocks | 17,231 | estimate, `scripts/area_estimate.py` |
| analog macro | 260,817 (0.26 mm2) | blocks plus estimated channels |

The bias bank takes about half of it (53% of the drawn blocks). Every unit of its matched groups has its
own guard ring and every row its own channel, and the two filter resistors
(2 and 5 Mohm of res_high_po) lie under their MIM capacitors. Shared channels
and multi-finger units would save about 6 to 10% each (`doc/notes/bias-layout.md`).

### Metal over the capacitor array

A fill block covers the whole array, so chip-level metal fill stays off C1
and C2. Measured on the array's GDS (`scripts/metal_density.py`, the drawing
that `make` builds):

| Layer | Density in the array | Fill blocked |
|---|---|---|
| metal1, metal2 | 0% | 100% |
| metal3 (bottom plates) | 84.2% | 100% |
| metal4 (top plates) | 77.2% | 100% |
| metal5 | 0% | 100% |

A chip-level density check must take the array's fill block as an exclusion.

## Model

`model/loncaf.va` is a Verilog-A model of the macro for system simulation,
compiled by OpenVAF (`make model`, into `build/model/loncaf.osdi`) and loaded in
ngspice with `pre_osdi`. Its pins are `vdd`, `vss`, `in`, `out` and `en`. It
is the core as node equations: Rf from `in` to `vrf`, the follower's current
copied out of `z` where C2 integrates it, and a tanh law of `z` against `vrz`
that feeds one leg back into `in` and drives `out` through the output leg's
gain, with one pole for each mirror, the 10 uA pedestal, input-referred white
and flicker noise, and an output resistance. `en` switches the macro on by a
tanh of its voltage about mid-supply, and when it is low `in` is held near
`vss` as in power-down. The model draws no supply current.

The `model` bench takes every parameter from block runs of the extracted core
at the corner and code of the run, and compares the model's fitted f0 with the
transistors' in the same fixture (CI run):

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code | 4 | 5 | 7 | 1 | 3 |
| Rf, kohm | 10.04 | 9.20 | 8.88 | 12.14 | 11.69 |
| gm, uS | 192.3 | 201.1 | 200.5 | 169.9 | 172.3 |
| saturation current of the tanh law, uA | 42.7 | 49.4 | 67.1 | 27.6 | 36.7 |
| C1 of the core, without the source's 2 pF, pF | 8.84 | 9.87 | 9.88 | 7.86 | 7.88 |
| C2, pF | 41.6 | 46.6 | 46.6 | 36.8 | 36.8 |
| output leg gain | 0.9991 | 0.9990 | 0.9989 | 0.9991 | 0.9993 |
| output resistance, Mohm | 26.6 | 22.6 | 23.2 | 29.1 | 33.7 |
| follower and OTA mirror poles, ns | 9.6, 11.3 | 8.8, 9.5 | 8.5, 10.6 | 11.7, 13.1 | 11.4, 14.5 |
| white noise, pA/rtHz | 9.92 | 10.17 | 11.80 | 8.48 | 9.85 |
| flicker corner, kHz | 36 | 42 | 34 | 34 | 27 |
| f0, transistors, MHz | 1.028 | 0.992 | 1.007 | 0.976 | 0.999 |
| f0, model, MHz | 1.024 | 0.995 | 1.010 | 0.978 | 1.002 |
| f0 error, % | 0.33 | 0.29 | 0.27 | 0.25 | 0.21 |
| Q, transistors and model | 0.778, 0.777 | 0.738, 0.742 | 0.728, 0.731 | 0.829, 0.835 | 0.827, 0.833 |
| noise 10 kHz to 1 MHz, transistors and model, nA rms | 10.9, 10.7 | 11.4, 11.1 | 13.2, 12.7 | 9.3, 9.1 | 10.7, 10.5 |

Without the mirror poles the same Rf, gm, C1 and C2 give f0 0.9 to 1.3% high
and Q 7 to 11% low, because the mirrors add about 8 degrees of lag at 1 MHz
(`doc/notes/model-mirror-poles.md`). Longer records made with the model (THD
over level and frequency, noise to 10 MHz, step response) are in
`doc/model-records.md`. A 5 uA step settles to 1% in 1.03 us with 7.1%
overshoot there (model, tt, code 4, `make model-records` of 2026-12-25).

## Sequencer

`loncaf_seq` is synthesised from `rtl/loncaf_seq.sv` and placed and routed by
the PDK's stock OpenROAD flow for sky130hd (`flow/`), timed with a 10 MHz clock
and a 5% derate (CI run, `flow` bench):

| Figure | Slow (ss_n40C_1v60) | Fast (ff_100C_1v95) |
|---|---|---|
| Setup slack, ns | 76.9 | 79.0 |
| Hold slack, ns | 0.65 | 0.17 |
| Routing and antenna violations | 0 | |
| Die area, um2 | 2,224 | |
| Leakage from the flow's power report, uA at 1.95 V | | 0.43 |

The transistor-level `supply` bench, which runs the synthesised cells on
`vccd` with the clock gated in power-down, gives 0.028 to 0.052 uA over the
five corners (0.052 uA at ff_hot). The standard-cell Liberty gives a much
higher leakage than the PDK's transistor models for the same cells, and the
routed block adds clock buffers and hold buffers (`doc/notes/flow-leakage-liberty.md`).
The power-down row counts the transistor figure.

## Layout

Each block is one Magic Tcl script under `layout/`, built into GDS by `make`.
Both DRC decks (the kit's KLayout deck and Magic's full rules) are clean and
LVS matches for every block in the CI run. Antenna rules are not run, and the
extraction is of capacitance only, so wiring resistance is in no figure here.
Supply rails are sized for under 1 mV of drop at full current by hand
estimates, in each block's layout note.

| `loncaf_cf` | `loncaf_ota` | `loncaf_caps` |
|---|---|---|
| ![follower](img/loncaf_cf_layout.png) | ![OTA](img/loncaf_ota_layout.png) | ![capacitor array](img/loncaf_caps_layout.png) |

| `loncaf_bias` | `loncaf_wake` | `loncaf_vdet` |
|---|---|---|
| ![bias bank](img/loncaf_bias_layout.png) | ![wake-up network](img/loncaf_wake_layout.png) | ![vdd-good detector](img/loncaf_vdet_layout.png) |

## Views

| View | Files | State |
|---|---|---|
| Schematics | `ip/*.spice` | hand-written, every block and the analog top; `loncaf_caps` typed out by `scripts/caps_netlist.py` |
| Layout | `layout/*.tcl`, GDS built by `make` into `build/layout/` | every analog block drawn, DRC clean, LVS matched; the analog top is not drawn |
| Extracted netlists | built by signoff and `make` into `build/` | capacitance only, every drawn block |
| LEF abstract, blackbox Verilog | none | they come with the top's layout |
| Verilog-A model | `model/loncaf.va` | the filter, its noise and a smooth enable; no supply current, no power-up and no trim pins |
| Sequencer | `rtl/loncaf_seq.sv` | synthesisable SystemVerilog, with its self-checking bench and reset test in `benches/logic/` |
| Sequencer flow | `flow/` | the stock OpenROAD flow for sky130hd, routed with no violation and timed at the slow and fast corners |

## Curves

![Response at every code](img/codes.png)
![Input-referred noise density](img/noise.png)

## Source of the figures

The figures tagged extracted or model, and the curves, come from the last CI
run of 2026-12-25: `.ci/run` on a clean clone, which runs `signoff run
signoff/loncaf.toml` with every bench at the five corners and 20 fixed-seed
mismatch samples at tt, and `signoff run signoff/loncaf_core.toml` with DRC,
LVS and extraction of every drawn block. It passed (exit 0, 49 minutes on 8
cores). The curves are drawn by `scripts/plots.py` from that run's own folder.
The drift table comes from `make drift`, the model records from `make
model-records`, the trim-step table from `make trim-step` and the crossings
from `make crossings`, each run outside CI on the same circuits the same day.
