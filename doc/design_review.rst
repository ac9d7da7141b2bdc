.. ==============================================================================
.. design_review.rst    plan review findings and their coverage
.. ==============================================================================

Wolvane plan review
===================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. The table below holds each finding that was shown
with a failing case, with the fix taken and the run that covers it. Findings
R1 to R10 come from the first review and C1 and C2 from a second one. The
failing cases quote the reviews' own figures where they are not from this
project's runs. The figures in the fix column are from the schematic, in the
clean-clone CI run of the first cut (``make test``) for the gate resistances
and the C1 trip shift, and in single-corner runs of the overload bench for the
first cut's 6 and 19 mV.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, 1.62 V, -20 C a plain 5/0.15 gate measures over 120 kOhm at
       0.9 V, so the input capacitor cannot track in P1.
     - serious
     - Every signal-path pfet sits in its own n-well tied to the driven side.
       Input gates are 40/0.15 pfet with 10/0.15 nfet, 5.5 kOhm worst.
     - Own row tg_input_resistance at ss_cold, overload and offset rows at the
       slow corners
   * - R2
     - Gain at the latch instant of 4.1 to 4.8 at ss_hot leaves the offset
       sigma at 2.6 to 2.85 mV against 3 mV.
     - serious
     - Stage gain near 3.3, PL at least 2.0 ns after P2 at ss_hot, all latch
       pairs at 4/0.3. The coupling dividers are near 0.9. The input divider
       is 0.79, because C1 sets the input capacitor.
     - offset_sigma at three slow corners, gain_at_pl printed by the offset
       bench
   * - R3
     - ss, 1.62 V, 85 C with low passives has the least gain and was not a
       corner.
     - serious
     - Corner ss_hot_lowrc is in the locked limits.
     - offset_sigma, decision_time and transitions at ss_hot_lowrc
   * - R4
     - CI time reached about 85 minutes on 8 cores.
     - serious
     - Lockstep search in model_mc, seven bisection steps from a 12 mV window,
       the model fault aimed at model_agreement.
     - doc/cpu_budget.md, CI log total
   * - R5
     - The encoder never ran with the transistor circuit, so the capture of T
       on the falling CLK edge was never simulated.
     - serious
     - The ramp post reads T at the falling CLK edge, as the encoder will.
       The d_cosim encoder follows with the encoder itself.
     - ramp codes rows; encoder pending
   * - R6
     - A divider of 0.9 makes the auto-zero time constant several times the
       amplify one, so a 0.2% residue target could not be met.
     - serious
     - Separate targets. The coupling-capacitor residue was found to be
       small. The larger residue comes from the input path (C1) and points
       towards the previous decision, not away from it.
     - overload_recovery at every corner, residue printed by the overload
       bench
   * - R7
     - Injection from the auto-zero gates is not stored by the next stage.
     - minor
     - P1E is kept for bottom-plate sampling and the injection is budgeted
       (0.6 mV).
     - offset_sigma
   * - R8
     - res_high_po head resistance and mismatch at narrow widths.
     - minor
     - Segments 5.73 um wide, 328 Ohm each.
     - ladder mismatch in model_mc (pending)
   * - R9
     - 50 Ohm reference sources move the outer transitions by 5 to 9 mV.
     - minor
     - Benches drive REFP and REFN through 10 Ohm.
     - transitions, model_agreement (pending)
   * - R10
     - The 125 MS/s figures were typical.
     - minor
     - Decision time of at most 1.0 ns at ss is the target.
     - speed_125, decision_time
   * - C1
     - Seven comparators recharge their input capacitors through one 1 kOhm
       source by the step between two samples, leaving several mV of a
       200 mV overdrive in the next decision.
     - serious
     - Held. With 100 fF input capacitors the first cut kept 6 mV at tt and
       19 mV at ss_cold, and missed 5 mV decisions. The input capacitors are
       now 34 fF and the stage-1 auto-zero pfets 8/0.15, and the trip point
       moves by 2.4 mV at ss_cold after a 200 mV overdrive.
     - overload_recovery and the own row input_memory at every corner, on
       the whole converter
   * - C2
     - A trip search confined to 12 mV reports at most 12 mV, so the
       transitions row could never fail and a true offset sigma of 4 mV could
       read 2.3 mV.
     - serious
     - Both ends of the window are tried first. Where they agree the window is
       widened to 50 mV, and a sample still not bracketed fails.
     - offset, decision and overload benches (benches/include/bisect.spice),
       model_mc when built
