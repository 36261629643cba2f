.. ==========================================================================
.. design_review.rst: review findings of the grosc plan and their cover
.. ==========================================================================

==================================
grosc design review: findings
==================================

1. Findings on the plan
=======================

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below is a failing case worked through the plan, with its
severity, the fix taken into the architecture and the test or run that covers
it. Where that test has not run yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With k = 3 the DCO's loaded node (8.3 pF at the top codes) misses its
       rail before the light stages turn it round (4 k Cd / C1 = 1.45), and
       its triode tail reads D 1.5 to 2.8 %FS high at ff, 0.9 V, 70 C.
     - high
     - k = 4 unit starvers a side in stage_load, as repeated instances.
     - stage_load is built with k = 6 (section 3, R1 again). The DCO ring
       bench at four codes from the top, b_out high, at tt, ss, ff, ss at
       1.1 V and ff at 0.9 V (make review-r1, review benches note section
       3), with the 1 MOhm lines: node 1 starts each edge within 1.49 mV of
       VSS at tt, ss, ff and ss at 1.1 V, and 2.029 mV at ff at 0.9 V
       against 2 mV, a miss on pending (r1_edge_start; 1.752 mV with the
       2.2 MOhm lines). Its period against load is not yet resolved: the
       periods still move in its window (pending, r1_period_linearity). The
       loop bench prints node 1's distance from its rail at every Cm change:
       0.31 mV at tt on the kit's cards. The error rows stand on pending.
   * - R2
     - A ring-to-ring sigma(dVt) of 0.5 mV gives 0.6 %FS of ratio drift after
       trim at one sigma, and the budget passes 2 %.
     - high
     - Starvers of 380 um2 (NMOS) and 120 um2 (PMOS), about 0.2 mV sigma(Vt)
       each at Veff near 0.2 V.
     - Sizes are in stage and stage_load with their sigma stated. The
       error_mismatch row and the 20-sample ratio sweep have not run.
   * - R3
     - Starver gate charge kicks the shared NB and PB lines by 5 to 14 mV in
       both rings, and the rings can pull together near lock.
     - high
     - Each ring takes NB and PB through its own 50 kOhm rhigh and local
       decoupling, bypassed by EN and a timer at start-up.
     - Amended by R17 (section 3). make review-r3 runs both benches (review
       benches note).
   * - R4
     - The error budget left out the trim count, the end on a Cm step and the
       Cm half LSB, and summed to 2.3 to 2.5 %FS.
     - high
     - Co 9 bits of 4 fF, Cm 7 bits of 6 fF, counts of four conversions, a
       trim that solves, refines and ends on a Co step.
     - Banks built as stated. The trim procedure's tests recover known codes
       at +15 % and -15 % gain error and from +40 fF of offset (tests/run.tcl,
       passing).
   * - R5
     - Unaligned 256-cycle windows of model and transistors can differ by
       1.3 %FS on quantisation alone.
     - medium
     - The model starts in the transistors' state at the window's first cycle.
     - Not built yet: the model and model_agreement are pending.
   * - R6
     - With k = 3 Cm switches while node 1 is still 39 mV off its rail,
       injecting about 85 fC.
     - medium
     - k = 4, and the corner benches print node 1's distance from its rail at
       each Cm change.
     - k = 6 is built. The loop bench prints node 1's distance from its rail
       at each Cm change (0.26 mV at tt, kit's cards). The DCO ring bench
       prints it at the clock edge at each corner (review benches note
       section 3), with the 1 MOhm lines: within 0.9 mV at tt and ss, up to
       2.220 mV at ff and 3.063 mV at ff, 0.9 V, 70 C (2.919 mV on the kit's
       cards), against 2 mV, a miss that stands on pending (r6_clock_rail;
       2.145 and 2.887 mV with the 2.2 MOhm lines).
   * - R7
     - The 8-bit Co bank had no code to spare past +2.7 sigma at ff and bcs.
     - medium
     - Co bank of 3.53 to 5.57 pF drawn, Cm bank of 2.14 to 2.90 pF.
     - Banks built as stated. The trim bench on the stand-in cards at tt gives
       242 Co codes to spare. co_range stands on pending as a tool row.
   * - R8
     - Spare codes judged on the model can be none on transistors.
     - medium
     - The trim bench takes the spares from the die's own transistor
       characterisation.
     - The trim bench fits the period model from two ring-only runs of the
       die and reads the spares from it. It stops on the kit's cards and runs
       on the stand-in cards.
   * - R9
     - At 3 CPU-minutes a point the sign-off run needs about 43 minutes on
       8 cores.
     - high
     - At most 2 CPU-minutes for one trimmed point, characterisation included.
     - Not met: see R11 and R19 in section 3.

2. Second review, after the first cut
=====================================

The first cut was read and run by hand, and the plan was fixed where the
circuits showed it wrong. Cases S1 to S3 came from reading the plan. Every
figure below is a schematic figure, and each names its cards.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The whole macro stops with "timestep too small" on the kit's cards.
     - high
     - Starved tap buffers, every ring node reset while RUN is low, the
       timer ramp regenerated in starved Schmitt stages, and trtol 1 for the
       whole-macro benches.
     - make tool-stop (2 of 28 stops on the kit's cards, 0 on the stand-in
       cards). With trtol 1 the loop deck ran at tt at each load on the
       kit's cards (0 late b_out changes), but the sign-off's two-load run
       stopped at 6.351 ms, and runs at ss stop. All are recorded in the note
       on the whole-macro transient stop.
   * - R11
     - The whole macro costs about 3 CPU-s per DCO cycle.
     - high
     - Ring-only characterisation, a window from the detected lock, fewer
       bank devices (98 to 25), integration settings chosen by duty error.
     - Not met. Ring-only runs cost 5.6 CPU-s per cycle on the kit's cards
       and the whole macro with trtol 1 about 8 (loop bench, tt), against 1
       (note on the integration settings). On signoff/pending as cpu_budget.
   * - R12
     - 1.2 nF of MIM decoupling, 0.83 mm2.
     - high
     - 1 MOhm rhigh lines (2 MOhm until R25) with the starvers' gates as the
       capacitance and no MIM decoupling.
     - The bias cell holds no decoupling (0 mm2). The line offsets from the
       diodes at 0, 27 and 70 C are make review-bias (review benches note).
   * - R13
     - b_out changes away from the DCO edge.
     - high
     - A C2MOS flip-flop clocked from one local inverter pair, starved tap
       buffers, trtol 1 against false latch jumps (note on the flip-flop
       race).
     - The loop bench counts late b_out changes: 0 at tt on the kit's cards
       at both loads. With the default trtol the stand-in cards showed 74 in
       one run, which the note on the flip-flop race explains.
   * - R14
     - Off bank plates dip to -84 mV.
     - low
     - Banks reworked, with leakage the cause (note on bank leakage).
     - The bank bench (banks note). Off plates stay within 0.1 V of the rails
       in steady running.
   * - R15
     - Long devices outside the cards' range.
     - medium
     - Stacks of in-range units.
     - The DC comparison of the note on devices outside the model's range.
   * - R16
     - The level shifter's node reaches -0.33 V.
     - low
     - A ratioed latch with keepers.
     - The level-shifter bench: 0.065 V worst over ten corners.
   * - R17
     - A 25 kOhm line resistor cannot isolate the rings.
     - high
     - 2 MOhm matched resistors, 1 MOhm since R25. The bypass opens about
       0.17 ms after RUN, so the lines settle at their running average first.
     - make review-r3, again with the 1 MOhm lines: R3 part a moves the
       SCO's period by up to 55.57 ns with the DCO's state against 2 ns
       (47.65 ns with 2 MOhm), on pending as r3_sco_dco_state. make
       review-lines: the lines' own kicks of 38 to 40 mV (NB) and 24 to
       26 mV (PB) stand on pending (line_kicks).
   * - R18
     - A keeper to VDD steps node 1 by 0.35 V.
     - high
     - Floating off plates, no keeper.
     - The bank bench. Cm's own step is 3.9 to 8.4 mV at ff and fs, 70 C,
       and stands on pending.
   * - R19
     - 81 trimmed points at 6 CPU-min miss the 30-minute aim.
     - medium
     - Aim of 0.45 CPU-s a cycle and 2.5 CPU-min a point.
     - Not met (R11). A trimmed point would cost about 200 s of ring-only
       characterisation on the stand-in cards and about 290 cycles of the
       whole macro at 9 CPU-s, about 47 CPU-min.
   * - R20
     - Counts cannot show the integration error.
     - medium
     - Duty from the measured periods against reltol 1e-5.
     - make review-tran: reltol 1e-4 within 0.01 %FS (note on the
       integration settings).
   * - S1
     - A conversion from enable counts the lock-in cycles.
     - high
     - The counter discards 64 CLK cycles after START.
     - Not built yet (counter on pending).
   * - S2
     - Starvers mirrored side by side, not common-centroid.
     - high
     - One common-centroid array per device type.
     - Not built yet (grosc_core layout on pending).
   * - S3
     - START is asynchronous to CLK.
     - high
     - START held until DONE, a two-flop synchroniser.
     - Not built yet (counter on pending).

3. Review of the corners work
=============================

The landed design was read and run again after the corners work. The
findings below are those built against so far. R21, R22, R24 and R26 are
not built yet, and their rows stand on signoff/pending or in the records
of the ring-ratio sweep and the bank layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - CI takes 56 to 84 minutes against 45, because the loop bench runs
       its two loads one after the other beside a stand-in loop bench.
     - high
     - The loop bench is a command bench that runs both loads side by side
       as two one-thread ngspice processes. The stand-in loop bench left CI.
       A faster integration setting only where its duty error against
       reltol 1e-5 stays within 0.08 %FS.
     - CI's recorded wall time (README, section 5): 2187 s on a clean
       clone, the loop bench 2063 s of it. The comparison of
       settings (note on the integration settings, section 7): on the kit's
       cards trap and trtol 3 stop the ring-only deck at or after RUN, and
       trap stops the whole macro at both loads, so the loop bench keeps
       gear, reltol 1e-4 and trtol 1.
   * - R25
     - Each ring's bias lines carry a pattern memory and a large
       gate-current drop.
     - medium
     - 1 MOhm matched and interleaved line resistors (rhigh 0.5/312 um).
       The real-number model carries the memory term where it exceeds
       0.1 %FS.
     - make review-lines on the kit's cards (note on bias line kicks): the
       lines settle within 0.5 mV 272 to 330 us after RUN at tt and ff
       (348 to 483 us with 2.2 MOhm), and the gate current drops 11.7 to
       11.8 mV on NB and 2.1 to 2.2 mV on PB at ff, 70 C (22.8 to 22.9 and
       4.6 to 4.7 mV). The kicks within a cycle stay 38 to 40 mV on NB and
       24 to 26 mV on PB, and the diode nodes carry 10 to 20 mV (6 to
       15 mV). make review-r3 and make review-r1 again (R3, R1 and R6
       above). make review-pattern on the kit's cards (note on the pattern
       memory of the DCO): the DCO's period depends on earlier b_out values
       by up to 17.2 %FS at tt and 8.6 %FS at ff, above 0.1 %FS for 15 and
       8 cycles, and by 0.062 %FS at most over a whole repetition of a
       pattern. The model's term is not built yet (pending,
       pattern_memory).

4. Changes to the architecture
==============================

The second repair changed the plan in four places, each measured in the notes
it names. stage_load has k = 6 instead of 4, because with stacked starvers
node 1 was still 2.7 mV off its rail at the clock edge (note on the core
cells, section 3). The bias raises RUN from one Schmitt stage and opens the
line bypass from a second one 0.17 ms later. The banks have no PMOS halves
and no gating logic, because their switches never conduct with a PMOS and
the code switches sit in series with one b_out switch (banks note). The
loop bench runs with trtol 1.

After the corners work the line resistors went from 2.2 to 1.0 MOhm, and
the loop bench became a command bench that runs its two loads side by side.
