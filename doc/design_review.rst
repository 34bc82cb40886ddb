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
       As built, r is about 1.125 in current (9:8, 19:15 and 83:52), 8.5
       to 8.9% in f0, and the corners use codes 1 to 6.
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
       regular-Vt cascode (``doc/notes/cf-offset.md``). The CI run gives -46
       to +32 nA over the corners, extracted.
     - ``dc`` row ``dc_offset`` at every corner
   * - T3
     - Over 20 mismatch samples at tt the offset spreads with a sigma of
       420 nA and the gain with 0.9%.
     - blocks datasheet offset
     - The OTA's leg mirrors and the follower's I_B/2 copies are sized for
       matching as far as the mirror pole lets Q stay under 0.85 at ff
       (``doc/notes/ota-offset-mismatch.md``, ``doc/notes/cf-offset.md``).
       The CI run gives a sigma of 421 nA, extracted, so the row stays in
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
       stack are sized for it. The CI run gives at least 53.8 mV, extracted.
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
