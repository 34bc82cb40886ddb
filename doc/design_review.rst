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
