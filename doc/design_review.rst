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
       pairs at 4/0.3. The tails were later cut from 75 to 60 uA for power
       (design notes, section 19), which left a gain at PL of 2.1 to 2.7 at
       ss_hot_lowrc and an offset sigma of 2.87 mV (whole run at 6968536). The coupling dividers are near 0.9. The input divider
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
     - Lockstep search of seven comparators in model_mc, five steps from a
       12 mV window, and the model fault aimed at model_agreement. Whole run
       at 6968536: 145.7 CPU minutes with model_mc at 39 s a sample and the
       model fault at 19 minutes, and 139.4 CPU minutes at e0de8e7 with the
       operating point at ff_cold found faster.
     - The CPU budget, section 1, and the CI log's total
   * - R5
     - The encoder never ran with the transistor circuit, so the capture of T
       on the falling CLK edge was never simulated.
     - serious
     - The ramp runs the encoder through d_cosim (Verilator) at every corner,
       takes its codes from D[2:0] and prints T's setup and hold margins to
       the capture edge. Whole run at 6968536: at least 3.77 ns of setup
       (ss_cold) and 2.30 ns of hold (ff_cold).
     - codes, codes_typical and dnl on D[2:0]; the printed margins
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
     - ladder mismatch in model_mc, whose taps come from the mismatched
       ladder's operating point (transitions, 13.0 mV at ss_cold)
   * - R9
     - 50 Ohm reference sources move the outer transitions by 5 to 9 mV.
     - minor
     - Benches drive REFP and REFN through 10 Ohm, and the model divides the
       taps through the two 10 Ohm sources.
     - transitions, model_agreement (3.19 mV at ss_cold)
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
     - offset, decision and overload benches (benches/include/bisect.spice);
       model, model_mc and the model fault (benches/model/lockstep.spice tries
       the window end that its bisection did not reach, and widens on that
       side to 50 and 250 mV)

2. Review of the first cut
--------------------------

A second review read the first cut, with its runs, and found D1 to D7. The
table below holds each finding with its failing case as the review gave it,
the fix taken and what covers it. Figures in the fix column name the run that
made them. "Full run" is the whole sign-off run on the extracted comparator
at commit 6b3b452 (``signoff run signoff/wolvane.toml -j 8`` in a clean
clone). The README and the datasheet give the figures of the later whole run
at commit 6968536, with the model, the encoder and the 60 uA tails.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The outer reference gates (20/0.15 pfet, 5/0.15 nfet) measured
       13.2 kOhm at tap 1 at ss_cold, and the trip points of comparators 1
       and 7 moved by 15 mV at 0.85 V input common mode.
     - serious
     - Reference gates are 60/0.15 pfet with 15/0.15 nfet, 3.65 kOhm worst
       over 0.8 to 1.0 V at ss_cold. The remaining trip error at 0.85 V comes
       from the pin residue through the shared source (design notes, section
       6). Full run: 3.65 kOhm and 11.06 mV at ss_cold.
     - Own rows tg_reference_resistance and outer_trip_common_mode at
       ss_cold (ref_settling bench)
   * - D2
     - The ramp read transitions at the pins and the searches at the source,
       3.6 mV apart at -150 mV at ss_cold.
     - serious
     - The ramp post reads the source columns and prints the gain loss
       through the source and the equivalent differential input resistance
       from the pins. Full run at tt: 2.87 % and 67.7 kOhm, at worst 5.62 %
       and 33.6 kOhm at ss_cold.
     - Known-answer tests of the ramp post on source columns
       (tests/test_post.py, tests/test_ramp.py); model_agreement, whose
       model takes its gain from comparator 7's trip point on the shared pins
       and whose transistor levels are searched at the source (3.19 mV at
       ss_cold, whole run at 6968536)
   * - D3
     - 74 CPU minutes on the schematic, 43 of them in the offset bench, and
       extraction slows a run by about 1.5.
     - serious
     - The search alters the sources instead of resetting, starts 4 ns
       earlier and takes six steps, with the gain taken from its own window
       ends. On 14 fixed samples of the schematic comparator (``make
       offset-compare``, at ss_hot_lowrc and ss_cold) it gave the same
       trip points as the previous search within one step (0.094 mV), and
       both agreed within 0.023 mV at ten steps. Magic's extraction held 114
       transistors against 42, which made runs 2.8 times slower, so the
       benches take it with parallel fingers joined (layout/merge_fingers.py).
       The full run took 81 CPU minutes with the layout's configuration, and
       the whole run with the model, the encoder and four faults at 6968536
       took 145.7, within the 150 of the whole specification.
     - The CPU budget, section 1, from the whole run
   * - D4
     - At tt the pins swing between 0.45 and 1.30 V at the phase edges, and
       are still 8 to 13 mV off at the sampling instant.
     - serious
     - New bench pin_disturbance and own row pin_dip (225 mV, which keeps
       the input pfets' drain junctions under 0.4 V forward). P1 is driven
       ahead of P1B, so the input nfets cancel part of the pfets' charge
       (427 to 237 mV at tt on the schematic). A slower P1B fall cut the dip
       further but raised the input memory above its row at ss_cold, so it
       was not kept. Full run: 307 to 381 mV (worst ss_cold), with 1.0 to
       8.1 mV common-mode and 4.1 to 5.3 mV differential residue at the
       sampling instant. The row is missed and listed in signoff/pending.
     - Own row pin_dip at every corner
   * - D5
     - A 400 mV step shifted the next trip point by 5.06 mV at ss_cold.
     - minor
     - The overload bench prints shift_400_mv. Full run: 6.64 mV at
       ss_cold. No row, as the review asked.
     - Printed figure
   * - D6
     - The noise bench left the lone preamplifier unloaded, and its operating
       point converged only by the transient fallback at ss_cold and ff_cold.
     - minor
     - The amplify copy is a whole comparator with LATCH_EN low, its noise is
       referred by the measured gain, stored noise on the coupling capacitors
       is added, and every corner converges by Newton (design notes, section
       7). res_high_po gives 0.99999 of the thermal noise of its resistance
       (tests/test_resistor_noise.py). Full run: 1.070 mV at ss_hot_lowrc, and
       1.15 mV with the 60 uA tails (whole run at 6968536).
     - Stretch row noise, still missed and listed in signoff/pending
   * - D7
     - T4 sat at 0.76 V from the operating point until 4.6 ns at ss_cold.
     - minor
     - The SR outputs are set by .ic, which gmin stepping cannot release
       (design notes, section 8). New bench first_valid: the first conversion
       after power-up and the first after LATCH_EN rises carry the right code
       at tt and ss_cold (``signoff sim signoff/wolvane.toml first_valid
       --corner tt,ss_cold``, extracted comparator). The bench has no row, so
       the full run does not run it.
     - Printed figures of the first_valid bench

3. Review of the drawn converter and of the revised plan
--------------------------------------------------------

A third review read the drawn converter at commit 665755d with its runs and
found E1 to E9, and a fourth read the revised front-end plan and found F1 to
F4. A comparison of Magic's extraction as written with the joined netlist
found G1. The table below holds each finding with its failing case as the
review gave it, the fix taken and what covers it. "Whole run" is the whole
sign-off run at commit f0d30ff (``.ci/run`` in a clean clone), whose figures
the README and the datasheet give.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - At tt tap 4 swung between 0.43 and 1.41 V each cycle and the taps
       were 30 to 78 mV low at PL. VINP swung between 0.60 and 1.31 V and
       REFP and REFN took 0.9 to 1.3 mA peaks. The thresholds held by the
       symmetry of taps k and 8-k alone.
     - serious
     - Each tap is bypassed by five 30x30 um MIM capacitors (about 9 pF),
       the reference gates are 50/0.15 pfet with 30/0.15 nfet, whose nfet
       returns part of the pfet's charge, and the input nfets are
       bootstrapped with 1/0.15 pfets beside them (design notes, sections 30
       to 32). Whole run: taps at most 7.77 mV from DC at PL, tap swing
       at most 18.3 mV, pins' swing at most 262 mV, REFP
       and REFN peaks at most 0.127 mA. With REFP and REFN through 0
       and 10 Ohm exchanged the transitions move by at most 0.75 mV
       (crossing runs).
     - Own row tap_error_pl at every corner, the printed currents and
       swings, and the crossing runs' reference-source case
   * - E2
     - The reference pfets' drain junctions reached 0.48 to 0.52 V forward
       against their tap-tied wells, and no bench looked at them.
     - serious
     - The taps are held still (E1). The pin_disturbance bench measures
       every own-well pfet junction on every comparator (input and
       reference gates, and the bootstrap pfets) at -200, 0 and +200 mV.
       Whole run: at most 314 mV.
     - Own row junction_forward (400 mV) at every corner
   * - E3
     - The gain at PL was 2.1 to 2.7 at ss_hot_lowrc and the offset sigma
       2.87 mV against 3, inside its own sampling error.
     - serious
     - The plate, stage-1 and PL gains are printed (design notes, section
       28). The loads are 1.3 times longer, the preamplifiers' Miller
       capacitance is neutralized, and the latch pair is 4/0.6 with 8/0.3
       cross-coupled nfets. On the schematic the gain at PL is 5.1 to 6.6 and
       the sigma 1.01 mV (30 samples) at ss_hot_lowrc. Extracted, the wiring
       on the plates and stage inputs leaves 2.8 to 3.3 at PL at ss_hot_lowrc and a sigma of
       1.90 mV (whole run), and 2.32 mV on the second seed set
       (``make offset-seeds``, doc/offset_seeds.md). The gain misses the
       plan's 4.3 and stays listed.
     - offset_sigma, stretch rows offset_sigma_stretch (2.0 mV) and
       gain_at_pl_stretch (4.3), the recorded second seed set
   * - E4
     - The encoder's slack was timed against T settled 4.5 ns after the
       falling edge, while the converter changed T up to 6.23 ns after it.
     - serious
     - The window in flow/constraint.sdc comes from the transistor ramps at
       the slow corners and ff_cold with 0.5 ns of margin (6.15 and 1.65 ns),
       the figures and their run named beside it. Whole run: setup slack
       0.87 ns, hold slack 0.69 ns.
     - encoder_setup and encoder_hold
   * - E5
     - Power was 3.546 mW net and 3.608 mW delivered, against 3.6.
     - minor
     - The ramp prints both, and the datasheet states that the
       specification's row takes the net figure. Whole run at tt:
       3.102 mW net, 3.164 mW delivered. The power_split bench gives
       each block's share.
     - Own row power_delivered (3.25 mW) and stretch row
       power_delivered_stretch (3.0 mW)
   * - E6
     - The crossing runs were stale, and read a 5.04 mV kickback at sf,
       1.62 V, -20 C.
     - minor
     - ``make crossings`` was run at commit f0d30ff with sf and fs at
       1.62 V and both temperatures and the reference-source case, and
       doc/crossings.md holds what it printed. The kickback reads at most
       0.064 mV there. The decision time (3.13 ns) and the input memory
       (3.56 mV) miss at ss_cold_lowrc and the input gate (11.5 kOhm) at
       fs_hot_1v62, and the three are listed in signoff/pending.
     - doc/crossings.md
   * - E7
     - VAZ rippled 95 mVpp at tt and the auto-zero nfets never turned on.
     - minor
     - The auto-zero gates are pfets alone (8/0.15 in the sampler, 4/0.15
       in the preamplifiers). VAZ is not decoupled further: every stage
       input on both sides is held at the same VAZ and released by one clock
       line, so the ripple is stored alike on both sides, and the offset
       bench, whose samples carry it, meets its row. The power_split bench
       prints the ripple (93 mVpp at tt).
     - offset_sigma, the printed ripple
   * - E8
     - The model's memory read 0 where the overload bench showed 0.3 to
       1.4 %.
     - minor
     - The memory is searched after a 200 mV step, as in the overload bench.
       Whole run: the memory reads 0 to 1.03 % over the corners (1.03 % at ss_cold), against the overload bench's 0.19 to 2.44 mV after 200 mV.
     - model_agreement
   * - E9
     - The first valid conversion was measured from a settled operating
       point.
     - minor
     - first_valid adds a wake run with the supply, the references and the
       bias current rising from zero over 10 ns, so the tap bypass charges
       from zero. At tt and ss_cold the codes are right from conversions 4 and 5, 55 and 65 ns after the supplies start (first_valid at commit f0d30ff).
     - Printed figures of the first_valid bench
   * - F1
     - The clock budget was below the floor of the drawn phase lines, and
       cancelling the tap charge with clock-bearing devices would have taken
       the delivered power to 3.7 to 3.8 mW.
     - serious
     - No clock-bearing device was added at the taps. The taps are bypassed
       (E1), each phase trunk runs only beside the devices that it drives,
       and the phase lines carry 1.91 pF less of gates and wire than before
       (design notes, sections 27 and 31). The phase wire is counted once,
       at the top level. Whole run: 3.164 mW delivered at tt.
     - power_delivered, power_delivered_stretch
   * - F2
     - No listed means met pin_dip together with input_memory: half-size
       dummies gave 139 mV with a 3.94 mV memory.
     - serious
     - The input nfets are bootstrapped from a MIM capacitor, and the input
       pfets are 1/0.15 (design notes, sections 30 and 32). Whole run: pin
       dip at most 202.8 mV, input memory at most 2.44 mV, no
       wrong decision after overload. The bootstrap's edges push rail-level
       terminal pairs past the supply for 60 to 80 ps, so boot_stress_margin
       misses (-56.6 mV) and stays listed with three attempts.
     - pin_dip, input_memory, overload_recovery, boot_stress_margin
   * - F3
     - A gain of 5 at PL at ss_hot_lowrc was out of reach within the
       auto-zero and headroom limits.
     - serious
     - The transfer was found first (design notes, section 28) and the
       loads raised 1.3 times. The auto-zero time constant is 0.98 ns at
       ss_hot with high passives. The tails keep 0.46 V at ss_cold against
       the plan's 0.5 V, and the transfer is 0.534 against 0.56 on the
       schematic. Extracted, the gain at PL misses 4.3 (E3).
     - offset_sigma, gain_at_pl_stretch, offset_sigma_stretch
   * - F4
     - The CPU table summed to 144 minutes against its own 120.
     - serious
     - The offset bench runs one whole comparator among six samplers with
       stand-in loads (8.6 s a sample on the schematic), model_mc searches
       every comparator on its own input in four steps, the ramp takes steps
       of up to 100 ps, and the model fault moves a transition by 25 mV
       rather than 200. Whole run: 174.9 CPU minutes (doc/cpu_budget.md).
     - The whole run's CPU time
   * - G1
     - Fingers joined into wide devices fall in wider width bins: drawn, the
       gain at PL at ss_hot_lowrc is 1.87 to 2.40, not 2.69 to 3.47.
     - serious
     - None yet; datasheet section 4 compares both.
     - Pending row crossing-offset
