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
     - stage_load is built with k = 4. The DCO ring bench at the top codes
       with b_out held high (make review-r1, at tt, ss and ff) is written. At
       tt it stops at 2.05 ms, before the first full period, for the reason
       in section 3, so no rail distance has been measured. The error rows
       are pending for the same reason.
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
     - Built in bias. The SCO-period bench (DCO stopped, b_out low,
       alternating and high) and the lock-range bench of two free-running
       rings are not written yet, because neither could complete before the
       whole-macro stop is mended.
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
     - k = 4 is built. The DCO ring bench prints node 1's distance from its
       rail at the clock edge and before each edge, but has not completed a
       period yet (see R1).
   * - R7
     - The 8-bit Co bank had no code to spare past +2.7 sigma at ff and bcs.
     - medium
     - Co bank of 3.53 to 5.57 pF drawn, Cm bank of 2.14 to 2.90 pF.
     - Banks built as stated. co_range and co_range_mismatch are pending until
       the trim bench completes.
   * - R8
     - Spare codes judged on the model can be none on transistors.
     - medium
     - The trim bench takes the spares from the die's own transistor
       characterisation.
     - The trim bench fits the period model from two whole-macro runs of the
       die and reads the spares from it. It does not complete yet.
   * - R9
     - At 3 CPU-minutes a point the sign-off run needs about 43 minutes on
       8 cores.
     - high
     - At most 2 CPU-minutes for one trimmed point, characterisation included.
     - Not met yet: the whole macro runs at about 0.2 s of CPU per tap period
       before it stops, and a trimmed point needs about 400 periods.

2. Cases from the second review
===============================

The three cases below were found by reading the plan. All three concern the
counter and the layout, which are not built yet, so each rule is written
here for those parts and each case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - 1
     - A conversion started at enable counts the cycles before lock, so COUNT
       ends about 4.5 low at 6.5 pF and the budget passes 2 %FS.
     - The counter discards 64 CLK cycles after each START before it sums
       1024 bits. Its bench starts the model from enable and compares the
       first count with a later one.
     - Not built yet (counter on the pending list).
   * - 2
     - The two rings' starvers lie 260 um apart, so a 1 mV/mm gradient gives
       0.26 mV between the rings, and about a tenth returns at 70 C.
     - The SCO and DCO unit starvers and the mirror diodes are interleaved in
       one common-centroid array per device type, with the ring parts and the
       decoupling mirrored around them.
     - Not built yet (grosc_core layout on the pending list).
   * - 3
     - START from the tag's logic is asynchronous to CLK (about 18 us), so a
       short pulse starts no conversion and a long one can reach flip-flops
       on different edges.
     - START is a level held until DONE, passed through a two-flop
       synchroniser on CLK. COUNT and DONE hold until START falls. The logic
       bench drives START asynchronously.
     - Not built yet (counter on the pending list).

3. State of the whole-macro runs
================================

The whole-macro transient stops with "timestep too small" at the first tap
edges, 1.3 to 2.6 ms after enable, so no bench that needs the locked loop has
completed. The cause and the attempts are recorded in the note on the
whole-macro timestep.
