Design review
=============

The architecture plan was reviewed before any design work against the
specification and the locked limits. Each row below is a case that failed on
the plan as first written, worked through by hand, with the fix that was put
into the plan and the run that now covers it. A second reading of the corrected
plan added cases S1 and S2. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The first sizing (C1 10 pF, C2 20 pF, gm 90 uS, Rf 9 kohm) gives f0
       1.125 MHz and Q 0.636. At ff_cold f0 starts at 1.43 MHz, beyond
       code 0, and Q at ss_hot falls to about 0.60.
     - blocks f0 rows
     - Size from Rf C1 = Q/w0 and gm/C2 = w0 Q around Q 0.72: I_B 3.5 uA,
       Rf 11 kohm, C1 10.4 pF in all, C2 40 pF, gm 180 uS, I_S 26 uA.
     - ``trim`` (f0 before trim, Q) at every corner
   * - R2
     - With bodies on the rails the follower's input stack needs 1.52 to
       1.57 V plus body effect at ss_cold and 1.62 V, so it has no
       operating point. ss_hot on code 7 needs 1.84 V.
     - blocks every ss row
     - Loop devices with source-tied bodies, single-device loop sources,
       gm/Id near 13, well capacitance counted in C1.
     - ``headroom`` bench, at least 50 mV past saturation
   * - R3
     - An OTA pair at gm/Id 6 needs vrz of 1.19 V or more while the
       follower's cascoded z output caps z near 1.2 V, a window of 20 to
       170 mV at ss_hot on code 7.
     - blocks THD at ss_cold
     - C2 40 pF lets the pair run at gm/Id 14 with about 0.13 V of
       overdrive, so z sits near 0.85 V.
     - ``headroom`` (z range), ``thd`` at every corner
   * - R4
     - In moderate inversion f0 moves as I^0.59, so an 18% current step is
       over 10% in f0, wider than the 0.95 to 1.05 MHz window.
     - risks f0 rows
     - Trim ratio from integer units, set from the simulated f0 per code.
       As built, r is about 1.125 in current (9:8, 19:15 and 83:52), 6.8
       to 8.8% in f0, and the corners use codes 1 to 7.
     - ``trim`` prints ``max_step_pct``
   * - R5
     - Picking the code at the -90 degree point reads f0 8.5% low, because
       the ADC model's pole and the mirrors add phase.
     - blocks f0 row
     - The current at ``out`` is read through a 0 V source, fitted as a
       biquad times one real pole, and the code is picked by that fitted f0.
     - ``tests/test_response.py`` (8 MHz pole, both orders, bad raw files)
   * - R6
     - Regular-Vt clamps at ss_cold conduct neither way between 0.84 and
       1.12 V, so the precharge misses.
     - blocks wake at ss_cold
     - lvt transmission gates sized for Ron C2 under 0.2 us.
     - ``wake`` at every corner, ``supply`` at ff_hot
   * - R7
     - A clocked sequencer draws about 0.18 to 0.28 uA a flop at ff and
       100 C, and d_cosim shows no supply current, so the power-down row
       could pass while the macro draws several uA.
     - blocks power-down limit
     - The sequencer sits on ``vccd``.
     - see S1
   * - R8
     - About 80 runs at up to 3 CPU-minutes each fill the CI budget.
     - minor
     - Aim at 1.5 CPU-minutes a run and log each bench's time.
     - CI log of bench times
   * - S1
     - With ``pd`` high and the 10 MHz clock running, the 14 flops of the
       sequencer draw about 2.5 uA from ``vccd`` at ff_hot (one-off
       transistor run of the synthesised cells, schematic), while
       ``idd_pd_ua`` read only ``vdd``.
     - blocks power-down limit
     - The sequencer gates its clock with ``pd``, and ``idd_pd_ua`` is the
       sum of ``vdd`` and ``vccd``, with the synthesised sequencer simulated
       as the kit's cells on ``vccd``.
     - ``supply`` at every corner
   * - S2
     - ``ready`` comes from a fixed count while ``settle_us`` timed only the
       output, so the output could still be moving after ``ready``, or
       ``ready`` could come late, and every row would pass.
     - blocks the meaning of ready
     - ``settle_us`` is the later of ``ready`` and the output's 1% settling,
       from the fall of ``pd``, and the output must stay within 1% of its
       final value after ``ready``.
     - ``wake`` rows ``wake`` and ``ready_valid``

A review of the landed circuit, before the core was drawn, added cases T1 to
T7. Their figures were measured on the schematic outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - ``make`` on a fresh clone stops in the ``top`` bench with no scipy,
       because only ``.ci/run`` made ``build/venv``.
     - blocks set-up
     - The Makefile makes ``build/venv`` from ``requirements.txt`` and runs
       every Python step and command bench from it. ``.ci/run`` is a thin
       call of ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - T2
     - A DC sweep of ``in`` gives +196 nA of output offset at tt (+226 nA
       at ss_hot), about 100 nA of it from the bench reference's 10 Mohm.
     - blocks datasheet offset
     - Offset is fitted against the currents read at the ``in`` and
       ``iref`` pins. The rest came from the follower's two I_B/2 copies,
       which saw different VDS errors; the nmos-side copy now has a
       regular-Vt cascode (``doc/notes/cf-offset.md``). The CI run gives -43
       to +32 nA over the corners, every block extracted.
     - ``dc`` row ``dc_offset`` at every corner
   * - T3
     - Over 20 mismatch samples at tt the offset spreads with a sigma of
       420 nA and the gain with 0.9%.
     - blocks datasheet offset
     - The OTA's leg mirrors and the follower's I_B/2 copies are sized for
       matching as far as the mirror pole lets Q stay under 0.85 at ff
       (``doc/notes/ota-offset-mismatch.md``, ``doc/notes/cf-offset.md``).
       The CI run gives a sigma of 388 nA, every block extracted, so the row stays in
       ``signoff/pending`` with its best figure after three attempts.
     - ``dc`` row ``dc_offset_mismatch``, 20 samples at tt
   * - T4
     - XREFDUMP sinks the whole reference in power-down, so a reference fed
       from a supply draws about 10 uA there, and the benches' ideal
       ``Iref`` to ground could not show it.
     - blocks power-down limit
     - A series pfet cuts ``iref`` off at the pin in power-down, with the
       gates behind it pulled down. The benches feed ``iref`` from a pmos
       source on its own supply, which ``idd_pd_ua`` counts and the wake
       bench starts from its cut-off state.
     - ``supply`` and ``wake`` at every corner
   * - T5
     - Headroom was checked only at the searched code and code 7 with no
       signal in the follower, while code 0 is reachable and a full-scale
       step puts 10 uA through ``f``.
     - blocks headroom row
     - The bench runs codes 0, 7 and the searched one, with 0 and 20 uA
       in and with 10 uA drawn into or out of ``z``. The bias master, the
       follower's output mirrors and cascode replicas and the OTA's nmos
       stack are sized for it. The CI run gives at least 52.3 mV, every block extracted.
     - ``headroom`` at every corner
   * - T6
     - Every bench returns the sense mirror's 1 Mohm to the rest level of
       ``in`` that it found, so the source's DC error is zero by
       construction, while that level moves with corner and code.
     - datasheet
     - The benches keep the return for the filter rows, and the README
       gives the level of ``in`` over corners and codes with the error of
       a source returned to one level.
     - ``trim`` prints the level at codes 0 and 7
   * - T7
     - ``benches/loop.sp`` restated the top's instances and left out eight
       of its wire loads.
     - risks loop row
     - The loop bench types its open-loop top from ``ip/loncaf.spice``,
       so the loop measured is the top's with every load.
     - ``loop`` at every corner

A review of the drawn core, the fitter, the measurement tests and the
datasheet against a clean-clone CI run added cases U1 to U13. Each was found
on the landed commit outside CI. The figures under "Covered by" come from the
CI run named in the README unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - In a fresh clone under a folder whose name has capitals, ``make``
       stops in the ``top`` bench, because ngspice lower-cases the
       ``d_cosim`` path of the compiled sequencer.
     - blocks set-up
     - The bench script copies the program into each run folder, and the
       decks name it by a lowercase relative path
       (``doc/notes/cosim-lowercase-path.md``).
     - ``make`` in a fresh clone under ``/tmp/Loncaf Review``-style folders
       with capitals, with an empty HOME: passed, top bench gain 1.00065 at tt (2026-12-25)
   * - U2
     - ``out_of_reach`` of ``dc_offset_mismatch`` listed sentences, which
       signoff refuses, and the pending text counted attempts that the
       list did not hold.
     - blocks release
     - Three record files under ``doc/records/``, one for each attempt,
       listed by path. ``signoff/pending`` gives the shipped figure, the
       best attempt and which attempts fail a limit.
     - ``signoff run signoff/loncaf.toml`` shows the row open with no error
   * - U3
     - Only 13 of the follower's 70 tap islands were wired, and 29 of its
       diffusions lay over 15 um from a wired tap (worst 72 um).
     - risks latch-up
     - Every ring of every block is wired to its rail.
       ``scripts/tap_distance.py`` reads the GDS.
     - ``scripts/tap_distance.py`` on every drawn GDS: no diffusion over
       0.34 um from a wired tap of its own well in any block
   * - U4
     - The follower's translinear quad was not matched as drawn (M1 and M4
       4.93 um apart, M2 and M3 15.6 um apart), while the README called it
       common-centroid.
     - risks f0 and Q
     - XM1 and XM4 in the order 1 4 4 1 between dummies, XM2 and XM3 in
       three mirrored deep n-well pockets (2, 3 3, 2), and each cascode
       pair split on one centroid (``doc/notes/cf-layout.md``).
     - ``scripts/centroids.py``: 0.000 um for both pairs and both cascode
       pairs; ``trim`` with every block extracted gives f0 after trim of
       0.976 to 1.028 MHz and Q of 0.728 to 0.829 (CI run)
   * - U5
     - The OTA's tail copies were drawn ABABABABAB, their centroids
       5.72 um apart.
     - minor
     - Tails and diodes on one centroid in a row of 15 places with a dummy
       at its centre (``doc/notes/ota-layout.md``).
     - ``scripts/centroids.py``: 0.000 um
   * - U6
     - Every spine was 0.32 um metal1, and the OTA's vss spine dropped a
       few mV at about 110 uA.
     - risks headroom row
     - Supply spines and buses of every block widened for under 1 mV at
       full current, with the estimate in each layout note (worst 0.79 mV,
       OTA at ff_hot).
     - hand estimates from the drawn lengths and the ``rails`` block bench
       (``benches/blocks/loncaf_rails.toml``)
   * - U7
     - Nothing kept chip-level fill off the MIM array, whose metal3 covers
       84% and metal4 77%.
     - risks f0 on the chip
     - A ``fillblock`` over the whole array. Magic extracts the array with
       less wiring capacitance under it, and loses the 24 fF from ``f`` to
       ``z`` (``doc/notes/caps-layout.md``).
     - ``scripts/metal_density.py``; densities in the datasheet
   * - U8
     - The fit had no zero for the responses' right-half-plane zero at 12
       to 23 MHz, so f0 read about 1% high, and its error was never
       bounded.
     - risks f0 rows
     - The fitted model has one real zero in either half-plane, and a fit
       error over 5e-3 is an error (``doc/notes/fit-zero.md``).
     - ``tests/test_response.py`` (zeros at plus and minus 15 and 22 MHz
       and 40 MHz, a Butterworth times a 3 MHz biquad that must fail)
   * - U9
     - 23 of 38 slips planted in the measurement code were caught. Edges
       after a time, THD on the last periods, the headroom selection and
       the tie rule had no test, and the Q tests built their reference
       with the code under test.
     - risks every figure
     - The headroom selection moved into ``meas/headroom.py``. New tests
       with several edges in both directions, a tone with a start-up
       transient, unequal margins in both orders, the tie in both
       orders, and an analytic reference written out as polynomials.
     - ``tests/`` (98 cases in ``make test``)
   * - U10
     - With ``vdd`` ramping 0 to 1.62 V in 10 us and ``rst_n`` high, the
       sequencer counted during the ramp and ``ready`` rose with the output
       near zero.
     - blocks the meaning of ready
     - A vdd-good detector in the macro (``loncaf_vdet``) holds the
       sequencer in reset through ``vdd_ok`` (``doc/notes/vdet-threshold.md``),
       and also while ``vdd`` still climbs fast, because with every block
       extracted the end of the ramp met ``ready`` at ff_hot
       (``doc/notes/power-on-ramp-end.md``). The datasheet gives the
       power-up rules.
     - ``power_on`` row at ss_cold and ff_hot (error after ``ready`` 0.078% at both, every block extracted,
       CI run); ``logic`` bench
       drops ``vdd_ok`` at every cycle of a wake
   * - U11
     - Changing the trim pins while running gives a glitch of some hundred
       nA and a slow drift through the ``vrz`` filter, while the datasheet
       called the code static.
     - risks accuracy on re-trim
     - The figures and a rule are published: change the code through a
       power-down cycle where full accuracy is needed.
     - ``trim_step`` bench at every corner (``make trim-step``, outside
       CI, every block extracted): glitch +0.62 to +2.6 uA, within 200 nA
       after 0.70 to 1.42 us, drift of at most 43 nA
   * - U12
     - The datasheet left out ``vccd`` equal to ``vdd``, the ADC side's
       compliance, the ``iref`` tolerance, the reading over range, the
       views that ship and what DRC leaves out, and the README gave 19
       cycles from release to ``ready``.
     - datasheet
     - Added, and 18 cycles (1.8 us).
     - read against the CI run
   * - U13
     - At code 0 ``ready`` rose with the output outside its 1% band
       (ff_cold at 11 MHz, tt at 10 MHz).
     - datasheet
     - At code 0 the datasheet says to wait 5 us after ``pd`` falls.
     - none in CI
