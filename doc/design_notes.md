# Wolvane design notes

Each note records a failure met while designing, with its cause and the fix taken. Figures are from the schematic at the corner named, in single-corner runs of the project's benches (`signoff sim signoff/wolvane.toml BENCH --corner CORNER`) unless a note says otherwise. Scratch decks that were run once to find a cause are not kept in the project, and the notes say where a figure comes from one.

## 1. SR stage hysteresis at ff_cold

The first latch drove its NAND SR stage straight from the StrongARM output nodes. At ff, 1.98 V, -20 C a comparator held its previous decision against a 29 mV opposite input at the latch. The cause was the SR stage's gate load, which depends on its state: the NAND input whose output is low has its series nfet conducting and presents the full channel capacitance, so the node that had lost last time was always the slower one. The fix is a pair of minimum inverters between the latch and the SR stage, which present the same load whatever the state, with a NOR SR stage after them.

## 2. Latch offset from minimum cross-coupled pairs

With 1/0.15 cross-coupled pairs and a 3/0.3 input pair the residual offset sigma was 3.6 mV at ss_hot_lowrc (30 samples of the offset bench), over the specification's 3 mV. Referred to the latch input it was about 19 mV against the 8 mV budget. A scratch deck of the latch alone, driven through 7 kOhm and 80 fF as the coupling capacitors drive it, gave 25 mV over 24 mismatch seeds and showed the cross-coupled pairs to be the larger part. All three pairs are now 4/0.3, which gives about 8 mV in the same scratch deck and still resolves 5 mV there in 0.7 ns at ss_hot_lowrc. The coupling capacitors grew from 6x6 to 7x7 um to keep the divider onto the larger latch gate near 0.9. The offset sigma became 1.37 mV at ss_hot_lowrc.

## 3. Memory of the previous sample through the shared source

With 100 fF input capacitors and 40/0.15 input gates, the overload bench found the trip point shifted by 6.6 mV at tt after a 200 mV overdrive, always towards the previous decision, and the decision bench could not toggle at 1 mV. A scratch deck of the same netlist with the inner nodes saved showed 6 mV left at the preamplifier inputs at tt and 19 mV at ss_cold. The input capacitor keeps its charge through the amplify phase, because its top plate floats while the bottom plate moves to the tap. In the next track phase every capacitor must take up the step between the two samples, and all fourteen do so through the two 1 kOhm sources. The gates of the input switches add about as much capacitance again to those nodes, so the settling time constant was about 1.6 ns at tt. The input capacitors are now 4x4 um (34 fF) and the stage-1 auto-zero pfets 8/0.15. The scratch deck then showed 0.4 mV at tt and 1.7 mV at ss_cold, and the overload bench in the clean-clone CI run gives a trip shift of 0.56 mV at tt and 2.44 mV at ss_cold, which the project's row input_memory now bounds at 3 mV. The divider onto preamplifier 1 fell to 0.79 and the offset sigma at ss_hot_lowrc rose from 1.37 to 1.89 mV (1.51 mV in the clean-clone CI run, whose mismatch samples differ from the single-corner run's). The residue points towards the previous decision, not away from it as the plan assumed.

## 4. Phase shift that read as kickback

The first kickback run gave 73 mV at tt. The latch was not the cause. The PL gate took its early clock from the L=0.9 delay stage that also times the fall of P2, and the gate's input load changes with LATCH_EN, so P2 fell 27 ps later with the latch clocked than with it held. The taps move quickly at that edge, so the two runs differed by 70 mV there. PL now takes its early clock from a copy of that stage, and the P2 edges of the two runs agree. The kick became 0.89 mV at tt.

## 5. Bench faults found on the way

- In an ngspice `.control` block, `let high = level > half` is an output redirection, not a comparison. It wrote a file named `half` and left a wrong value, which made the first overload run report two errors that were not there. Every comparison in the benches uses `gt`, `lt`, `ge`, `ne`.
- `.noise` with an output on `xcomp.xsampler.gn` ended ngspice with a segmentation fault. That net is a port of the sampler, so its flattened name is `xcomp.gn`; the inner name does not exist. The noise bench probes the nets by their flattened names.
- The operating point of the whole converter went through gmin and source stepping, because the seven SR stages are bistable there. The benches start the T outputs low with `.nodeset`.
- signoff starts each post script through the shell, so the first ramp post stopped at the parentheses of `v(vdd)`. Column names in the post commands are quoted.
- The noise bench's operating point (one comparator with the clock held high) still converges only through ngspice's transient fallback at ss_cold and ff_cold. More gmin steps made tt fail the same way, so the change was not kept. This is open and listed with the noise row.
- The phase timing bench loads the generator with transistor gates summed from one comparator's switches, and its P1B and PL loads were rewritten after the switches were resized (96 um of pfet on P1B and 4 um of nfet on PL).
- With `PDK_ROOT` pointing at no kit, xschem exited 1 without a message and make reported only the failed netlist. The Makefile now checks for xschem and the kit's xschemrc before netlisting and names the missing one.

## 6. Outer trip points at the ends of the common-mode range

With 20/0.15 pfet and 5/0.15 nfet reference gates, the trip points of comparators 1 and 7 at ss_cold lay 15.0 mV outside ideal at a 0.85 V input common mode and 5.4 mV inside it at 0.95 V (`signoff sim signoff/wolvane.toml ref_settling --corner ss_cold`, schematic). The reference gates measure 13.2 kOhm at the outer taps there. Scratch copies of the project with wider gates, run through the same bench at ss_cold, gave the following errors from ideal.

| Reference gates (pfet/nfet, um) | 0.85 V common mode | 0.95 V common mode |
|---|---|---|
| 20/5 | 15.0 mV | 5.4 mV |
| 40/10 | 10.7 mV | 1.3 mV |
| 60/15 | 10.7 mV | 0.9 mV |
| 80/20 | 11.1 mV | 2.8 mV |
| 60/30 | 12.3 mV | 2.4 mV |

The gates are now 60/15 (3.6 kOhm worst over 0.8 to 1.0 V at ss_cold), which removes the error at 0.95 V. The error at 0.85 V does not follow the gate width, so the reference gates are not its cause. A scratch deck of the same bench with the plates, taps and pins saved at 0.85 V showed the P2 edge pulling tap 1 from 0.83 to 0.62 V and the taps recovering with a time constant near 1 ns, but a ladder of half and of a quarter the resistance (11.46 and 22.92 um segments, scratch copies) left the error at 10.7 and 8.8 mV, so the taps are not its main cause either. At the sampling instant the pins were 6.6 mV inside the source differentially (3.8 mV at 0.9 V and 1.9 mV at 0.95 V). Each pin recharges seven input capacitors and their plate parasitics through the shared 1 kOhm and the input gates, with a time constant near 0.9 ns at ss_cold, and the residue after the track phase grows as the input gates weaken at low common mode. Input nfets of 20/0.15 and 30/0.15 in place of 10/0.15 (scratch copies) made the error worse at both ends (11.8 and 14.6 mV at 0.85 V, 8.8 and 13.5 mV at 0.95 V), because they add plate capacitance, so they were not kept. The residue is a gain loss through the source impedance, which the pin disturbance row and the source-referred transitions describe. The project's row outer_trip_common_mode bounds the error at 15 mV, which is the 25 mV of the transitions row less three sigma of a 3 mV offset and 1 mV of ladder mismatch.

## 7. Operating points of the noise bench

The noise bench holds the clock of one comparator copy high (track) and of another low (amplify), and takes a .noise run of each. In the first cut its operating points went through ngspice's transient fallback at ss_hot, ss_cold and ff_cold. Where gmin stepping succeeded instead, the nodesets were released at the first step, so the SR outputs settled balanced at 0.76 V at ss_cold, the state that D7 describes for the benches. Three causes were found in scratch copies of the bench's run deck at ss_cold and ff_cold. The preamplifier alone does not converge by Newton from a cold start at ss_cold, and does from a start of 0.4 V on its tail or of VDD - 0.3 V on its drains. The phase generators' NOR stacks hold nodes between two devices that are both off, with almost no conductance at -20 C. At ff_cold, .noise's own operating point still failed with every node set to the answer of an `op` of the same deck, while `op` and `ac` converged. A noiseless 10 pS from every node to ground (`.option rshunt=1e11`) ends that, and 1 pS does not. The bench now sets the SR stages, the LATCH_EN keeper, the phase nodes, the floating stack nodes and the preamplifier tails and drains with `.nodeset`, and uses rshunt = 1e11. Every corner (tt, ss_hot, ss_hot_lowrc, ss_cold, ff_cold) then converges by Newton alone in all five analyses, with no gmin or source stepping in the log.

The first cut also left the lone preamplifier's outputs floating and referred its noise through an assumed divider of 0.75. The amplify copy is now a whole comparator with LATCH_EN low, whose three stage inputs are held at VAZ by noiseless 100 MOhm resistors, and its noise is referred by the measured gain from the reference to the latch inputs. The noise stored on the coupling capacitors in track is added as well. The estimate read 1.024 mV at ss_hot_lowrc against 1.08 mV before, both on the schematic comparator (`signoff sim signoff/wolvane.toml noise --corner tt,ss_hot,ss_hot_lowrc,ss_cold,ff_cold -j 2`). With the extracted comparator it reads 1.070 mV there, and every corner still converges by Newton alone (whole run at 6b3b452).

## 8. Start state of the whole-converter benches

The benches that include the shared fixture set the phase lines to track and every SR stage to a low output. On the schematic this converged by Newton in about 30 iterations. With the extracted comparator the first Newton pass fails at tt and dynamic gmin stepping takes over, which releases nodesets, so every SR stage started balanced at 0.85 V (the state that D7 describes, seen in a copy of the first_valid deck at tt that printed T1, T4, T7 and TB4 at time zero). The SR outputs are now set by `.ic`, which binds the transient's operating point and is released at time zero, and they start at 0 V and VDD. With +75 mV at the input, the first conversion read after power-up and the first read after LATCH_EN rises both carry the right code at tt and at ss_cold (`signoff sim signoff/wolvane.toml first_valid --corner tt,ss_cold`, extracted comparator).

## 9. Systematic offset of the drawn comparator

The first drawn comparator missed the lone_decisions row at ss_cold with 3 wrong decisions, while the schematic decided every conversion right. The extracted netlist showed clock lines coupling more to one half than the other. The stage-1 auto-zero gates had their gate straps on the same side in both halves, so P1E ran beside GN's drain strip and beside VAZ on the GP side (0.55 against 0.32 fF). The same held for P1 onto A1P and A2P. The input pairs joined INP on one gate row and INN on the other with wires of different length, the latch's ON and OP saw different loads from the SR stage (19.0 against 17.7 fF), and each coupling capacitor's bottom-plate strip faced the other capacitor's top plate.

The layout is now drawn so that each half is the image of the other. The auto-zero and tail straps are mirrored and a supply trunk of each kind runs on both sides. The input pairs and the cross-coupled pairs are wired as half-turn images, with each unit in its own tap ring. The load resistors, the SR stage and the capacitor surroundings are mirrored, with grounded metal2 and metal4 strips where one side faced different wiring. One of these strips, above the latch's nfet row, is placed to even ON and OP (19.18 against 19.17 fF).

The offset in the table is the constant differential source voltage at which the last two of the eight decisions turn from 0 to 1. It was found by bisection over 8 mV either side of zero in eight steps, in a copy of the run deck of `signoff sim signoff/comparator.toml comparator --corner CORNER` (its run.sp and cells.spice) with the vinp and vinn pulses replaced by constant sources at vcm plus and minus half the step. These copies were scratch decks and are not kept. The schematic in the same decks alternates 1 and 0 at zero input at all three corners.

| Corner | First drawn layout | Mirrored layout |
|---|---|---|
| tt | -1.56 mV | -0.38 mV |
| ss_cold | -2.28 mV | -0.22 mV |
| ff_cold | +0.19 mV | -0.56 mV |

The small figure of the first layout at ff_cold came from opposite contributions cancelling, which the other corners do not share. Averaging the remaining mirrored pairs of capacitances in the ff_cold netlist moves the offset by about 0.3 mV each for the latch and for the rest of the comparator, so no single coupling now dominates.

## 10. N-well capacitance of the own-well gates

The n-wells of the input and reference gates' pfets appear in the extracted comparator as capacitance from the driven net to VSS. Each input gate's well is 39.6 um2 (4.75 fF at Magic's 120 aF/um2) and VINP and VINN each have 6.25 fF to VSS, and each reference gate's well is 53.4 um2 (6.41 fF) within 8.67 fF from VRP and from VRN to VSS. The well areas were measured on the GDS of `make layout` with the klayout module, and the capacitances summed from the netlist of `signoff extract signoff/comparator.toml comparator`, both on the mirrored layout of section 9.

## 11. Slow P2B edges after the reference gates grew

The figures of this section were taken on the schematic comparator, with the phase lines loaded by lumped gates (`signoff sim signoff/wolvane.toml phase_timing`, before section 12). P2B was driven by one 6/14 inverter from p2_req, sized for 280 um of reference pfet gate. With the reference gates at 60/0.15 it drives 840 um, and its edges were 0.83 and 0.72 ns (rise and fall) at ss_hot and 0.85 and 0.55 ns at ss_cold, against 0.23 to 0.36 ns for P1B. A larger single stage (12/28 or 15/35) fixed the edges but loaded p2_req, which delayed the fall of P2 and with it the whole track phase, so P1 lost up to 75 ps at ss_cold. P2B now has a chain of its own from p2_req (1/2, 4/9, 15/35), which loads p2_req less than the old stage did. Its edges are 0.34 and 0.30 ns at ss_hot and 0.35 and 0.23 ns at ss_cold, and P1 gained about 45 ps at every slow corner (4.31 ns at ss_hot). The generator's power in the phase timing bench rose from 1.04 to 1.07 mW at tt. The trip error of the outer comparators at ss_cold (ref_settling) stayed at 13.48 mV.

## 12. Phase lines loaded by the drawn comparators

The phase timing bench loaded the generator with one transistor of each switch's total gate width per comparator, and the leaves carried their wire-load estimates. Once the comparator was drawn and extracted, each phase line carried 36 to 52 fF of trunk and strap per comparator, and each trunk coupled about 14.5 fF to its neighbour. In the whole converter at ss_hot, P1E then fell 0.81 ns after CLK, P2 rose 2.33 ns after it and the latch window shrank to 1.05 ns against the 2.0 ns that the latch window row asks for (copy of the phase_timing deck with seven extracted comparators, one run at ss_hot). The timing bench now loads the generator with seven extracted comparators and with 25 fF of top-level wire on each line, which the top level also carries. The P1E, P1EB, P2 and PL drivers were resized for that load (P1E 8/16, P1EB 6/14, P2 10/22, PL 8/18), and the two L=0.25 stages of the clock delay went to L=0.3, because the faster P2 left PL only 44 ps ahead of P2's fall at ff_cold. The latch window is then 2.10 ns at ss_hot and 2.09 ns at ss_cold, and PL falls 75 ps ahead of P2 at ff_cold (`signoff sim signoff/wolvane.toml phase_timing --corner ss_hot,ss_cold,tt,ff_cold -j 4`).

## 13. Coupling between the comparator's phase and bias trunks

The supplies, the bias and the phases rise on metal3 trunks 0.8 um apart at both sides of the drawn comparator. As first drawn, the supplies ran innermost and the phase and bias trunks lay side by side beyond them, so each pair of neighbours coupled 14.5 to 17.6 fF over the cell's 159 um, and seven comparators share each line. With the extracted comparators the kickback row read 45.9 mV at tt against its limit of 10 mV, and 0.70 mV with only the P2B to PL capacitor deleted from the extracted netlist. PL's edge moved P2B and with it the reference gates of every sampler. The complementary phases also loaded each other's edges, and the latch window of the phase_timing bench at ss_hot was 1.03 ns.

A supply trunk is now placed between every two signal trunks. The left side holds VSS, VAZ, VDD, VBN, VSS, P1, VDD and P1B from the axis outwards, and the right side VSS, P1E, VDD, P1EB, VSS, P2, VDD, P2B, VSS and PL. Every trunk is 0.3 um wide at the same pitch. Each cell-wide line is drawn to 10.3 um either side of the axis in its leaf and extended by the top cell to its own net's trunks only, so no line crosses the trunk of another signal. VAZ's line in each auto-zero block was moved to metal4, because on metal2 it lay 0.8 um from the inverted phase and 1.1 um from the next leaf's VBN or PL line. A VSS line on metal2 was added between P1 and P2B in the sampler.

The couplings below are sums of the capacitors between each pair of nets in the netlist of `signoff extract signoff/comparator.toml comparator`, for one comparator.

| Nets | Adjacent trunks | Shielded trunks |
|---|---|---|
| VAZ, VBN | 17.63 fF | 0.38 fF |
| P1, P1B | 15.33 fF | 0.59 fF |
| P1, VBN | 14.65 fF | 0.14 fF |
| P1E, P1EB | 14.64 fF | 0.12 fF |
| P2, P2B | 14.64 fF | 0.18 fF |
| P2B, PL | 14.55 fF | 0.10 fF |
| P1EB, P2 | 14.50 fF | 0.05 fF |
| P1B, VAZ | 6.03 fF | 2.24 fF |
| P1EB, VAZ | 3.61 fF | 1.61 fF |
| P1, P2B | 1.75 fF | 0.00 fF |

Every other coupling between two of P1E, P1EB, P1, P1B, P2, P2B, PL, VAZ, VBN, VINP, VINN, VRP and VRN is under 1 fF, except where a switch's gate meets its own source, or its well in the own-well pfets, together with the wiring around them in the sampler and the auto-zero blocks. These are P2B to VRN and VRP (4.4 fF each), P1B to VINN and VINP (3.8 fF), P2 to VRP and VRN (1.3 fF), P1 to VAZ (1.1 fF over both preamplifiers) and what remains of P1B and P1EB to VAZ in the table. They were left as drawn.

The total capacitance of each line of one comparator in the same netlist is given in the following table.

| Net | Adjacent trunks | Shielded trunks |
|---|---|---|
| P1E | 37.7 fF | 33.2 fF |
| P1EB | 39.8 fF | 34.9 fF |
| P1 | 51.8 fF | 45.9 fF |
| P1B | 51.7 fF | 45.5 fF |
| P2 | 40.4 fF | 36.3 fF |
| P2B | 48.8 fF | 45.3 fF |
| PL | 36.1 fF | 32.2 fF |
| VAZ | 64.7 fF | 54.1 fF |
| VBN | 49.9 fF | 43.7 fF |

The converter's figures with seven extracted comparators and the comparator's own figures changed as follows. The offset is found as in note 9, to 0.06 mV, and its figures with adjacent trunks are those of note 9.

| Figure | Corner | Adjacent trunks | Shielded trunks |
|---|---|---|---|
| Kickback (tap kick) | tt | 45.9 mV | 0.53 mV |
| Latch window (phase_timing) | ss_hot | 1.03 ns | 1.47 ns |
| Systematic offset | tt | -0.38 mV | -0.25 mV |
| Systematic offset | ss_cold | -0.22 mV | -0.16 mV |
| Systematic offset | ff_cold | -0.56 mV | -0.38 mV |
| Comparator area (comparator.area_um2) | | 5199 um2 | 5642 um2 |

The latch window figures in the table were taken with the phase generator as it was before section 12. With the resized drivers and the shielded trunks together the latch window is 2.10 ns at ss_hot_lowrc, its worst corner, in the whole run at 6b3b452.

## 14. Input pin dip at the start of track

With P1 driven ahead of P1B, the largest fall of an input pin below its source was 237 mV at tt, 269 mV at ss_hot and ss_hot_lowrc, 327 mV at ss_cold and 291 mV at ff_cold, against the 225 mV of the project's row pin_dip. The dip comes at the fall of P1B, when the seven 40/0.15 input pfets on each pin draw their gate charge from the pin through their pin-tied wells. The input nfets cancel part of it only where they turn on, and at ss, 1.62 V and -20 C they barely conduct at 0.9 V, so the dip is largest there. By estimate the pin loses the charge through its 1 kOhm with a time constant near 0.5 ns, so an edge must be about that slow before it helps.

A slower P1B fall raises the input memory at ss_cold, which was already 3.56 mV against the 3 mV of the row input_memory before this change. Starting the track 0.1 ns earlier lowered the memory to 3.19 mV, and ending it 0.11 ns later as well (P1E falling later) left it at 3.19 mV (scratch copies), so the memory is set near the start of track rather than by its length. A slower P1 rise (36 to 12 um pfet, scratch copy) let P1B lead and raised the dip to 405 mV at tt. Delaying P1B by 0.1 ns without slowing it (scratch copy) left the dip unchanged. The table gives the three attempts kept as records, each run with the project's benches at every corner.

| Generator | tt | ss_hot | ss_hot_lowrc | ss_cold | ff_cold | Memory at ss_cold |
|---|---|---|---|---|---|---|
| before this note (12 um P1B pull-down) | 237.5 | 269.1 | 269.4 | 326.5 | 291.2 | 3.56 mV |
| 2 um P1B pull-down | 173.3 | 138.0 | 137.0 | 182.6 | 234.6 | 6.64 mV, 2 errors |
| P1B pre-ramp by an own-well clamp from CLK rise | 205.4 | 161.0 | 163.1 | 242.6 | 242.3 | 4.31 mV |
| short clock delay stages, 6 um P1B pull-down | 219.0 | 218.6 | 219.6 | 275.8 | 286.3 | 3.56 mV |

The dips are in mV. The pre-ramp also raised the input-pfet drain junction's forward bias from 376 to 515 mV at ff_cold, because the pins dip while the reference gates still hold the drains at the taps. The generator keeps the last row, which meets pin_dip at tt, ss_hot and ss_hot_lowrc and leaves the input memory where it was. The row stays missed at ss_cold and ff_cold, and the fix has to come from the sampler. A scratch copy of the sampler with a 20/0.15 pfet beside each input pfet, source and drain on the pin in the same well and gate on P1, gave dips of 91, 139 and 113 mV at tt, ss_cold and ff_cold with the 12 um P1B pull-down, and an input memory of 3.94 mV at ss_cold. It also adds 280 um of pfet gate to the P1 line.

The figures in the table were taken on the schematic comparator, with the phase lines loaded by lumped gates as the timing bench had them then. With the drawn comparators and the resized drivers of section 12 the dip is larger, and the results in the README give it.

With the drawn comparators the 6 um pull-down left an input memory of 3.19 mV at ss_cold against the row's 3 mV, and 12 um left 2.81 mV with a dip of 381 mV at ss_cold (`signoff sim signoff/wolvane.toml overload pin_disturbance --corner ss_cold,ff_cold -j 4`). The generator is back at 12 um, since the memory guards the overload_recovery row of the specification, and pin_dip stays listed in signoff/pending.

## 15. Searches that read before the decision

The trip searches read conversion 1 just before CLK rose, which on the schematic came 2.4 ns after PL. With the drawn comparators PL rose 1.1 ns before that read at ss_hot, and a decision near the trip point was not yet made, so the searches read the previous conversion's output. That showed as input memory of 3.6 to 5.8 mV at the hot corners, one wrong decision of the overload_recovery row at ss_hot_lowrc, and a decision bench whose output never crossed within its transient. Every search, the decision bench and the overload recovery now read at the falling CLK edge after the sample, where the encoder captures the code. The memory is then 0.94 mV at ss_hot and ss_hot_lowrc with no wrong decision, and the decision time 1.90 ns at ss_cold (`signoff sim signoff/wolvane.toml overload decision --corner ss_hot,ss_hot_lowrc,ss_cold -j 3`).

## 16. Power with the drawn comparators

The ramp at tt read 2.98 mW on the schematic of the first cut and 4.02 mW with the drawn comparators (whole run at 6b3b452), against the specification's 3.6 mW. The phase generator alone takes 1.61 mW at tt (phase_timing, same run), against 1.04 mW with the lumped gate loads that its bench had before. The rise comes from the wire of the drawn trunks and straps (250 to 350 fF a line with seven comparators), from the larger drivers that the latch window needed (section 12), and from the reference gates that grew to 60/0.15 for the outer taps. Section 19 gives the attempt that brought power under the limit.

## 17. Crossing runs

`make crossings` at commit b8852a9 (the crossing runs, extracted comparator) met every row at the ten crossing corners and at ss_cold_lowrc for the outer trip points, except phase_amplify, which read 1.08 to 2.14 ns against its 2.0 ns. That row bounds the amplify time at ss_hot and ss_hot_lowrc only, because the amplify delay is made of long devices that slow down with the preamplifiers, and the preamplifiers settle slowest there. At the fast crossings the delay is short and the preamplifiers are faster too, and the decision and overload rows hold at every crossing (decision time at most 1.84 ns at ss_cold_lowrc, no wrong decision, input memory at most 2.06 mV). No corner was added to `signoff/wolvane.toml`.

## 18. Extracted runs 2.8 times slower than the schematic

Magic writes every finger of a multi-finger device as its own transistor, so the extracted comparator held 114 transistors against the schematic's 42. The first ramp at tt on it took 606 s, against 216 s for the slowest ramp of the first cut on the schematic (ff_cold), which put the whole sign-off near 140 CPU minutes by estimate. The benches now take the extracted netlist with parallel fingers joined (`layout/merge_fingers.py`, through the `extracted` key of the comparator's cell), which keeps every capacitor, drops the shorted dummies and gives each joined device one mismatch draw of its whole area. A 200 ns ramp at tt in a copy of the run deck took 22 s joined against 53 s as Magic wrote it.

## 19. Preamplifier tails cut to 60 uA for power

The bench diode of the bias cell is now 5/0.5 in place of 4/0.5, so each preamplifier tail carries 60 uA in place of 75 uA and the VAZ replica follows at half a tail. The ramp at tt reads 3.546 mW against 4.018 mW before, and the specification allows 3.6 mW. The phase generator was left as it was, because its seven final stages draw 1.40 of its 1.61 mW at tt and short-circuit current is at most 2.9% of any stage's supply charge (scratch copy of the phase_timing deck with a supply source on each final stage), so its power is the charge of the lines and switch gates.

The lower current costs gain. The following table gives the figures that the tail current bears on, from single-corner runs at 82f3e4f with each diode unless a figure names another run.

| Figure | Corner | 4/0.5 diode | 5/0.5 diode |
|---|---|---|---|
| Gain at PL, 10 offset samples | ss_hot_lowrc | 3.03 to 3.37 | 2.26 to 2.53 |
| Offset sigma, same 10 samples | ss_hot_lowrc | 1.46 mV | 1.97 mV |
| Decision time | ss_cold | 1.63 ns (whole run at 6b3b452) | 1.77 ns |
| Input memory | ss_cold | 2.81 mV (whole run at 6b3b452) | 2.81 mV |

The offset grew by a factor of 1.35 on the same seeds, which would take the 30-sample figure of 2.08 mV at ss_hot_lowrc to about 2.8 mV against the 3 mV of the row. That figure has not been run with 30 samples. The runs and their commands are kept in the attempt record titled power, attempt 1.

## 20. Model parameters that missed the slow corners

The model's first block runs took the input gain from the input plates at the P1E fall with all seven comparators at +-150 mV, and the charge that the plates bring the taps from the latch inputs read at PL. At tt the model then lay within 1.3 mV of the whole converter, but at ss_cold the gap was 10.7 mV (`signoff sim signoff/wolvane.toml model --corner ss_cold`, at commit b7a4767). At ss_cold the latch input at PL was -80 mV at a trip point, so it is not the quantity that the latch decides on there. Searching the comparators in halves with their partners on one input (commit 65535e8) took the gap at ss_cold to 6.6 mV. The plates' gain (0.971) was then the same as in the converter, while the converter's outer transitions lay 3 to 5 mV further out than the model put them. A search of comparator 7 with every other comparator on its input still gave the lone-pin trip point, so the difference comes from the shared pins, whose charge does not show at the plates' sampling instant.

The block runs now measure every parameter as a trip point. Each half of the comparators is searched with its partner (comparator 8-k) on the same input, so its taps carry the converter's charge. Comparator 7 is searched once more with the seven pins joined into the converter's shared pins by bridges in the block deck, and the ratio of its two trip points is the gain. The memory is a third search after a level 50 mV lower. With the 60 uA tails the gaps are 0.56 mV at tt, 0.56 mV at ss_hot and 0.94 mV at ss_hot_lowrc (single-corner runs of the model bench, the last two with 75 uA tails), and the whole run gives every corner (README, results).

## 21. Taps far from settled at PL

The reference gates' 60/0.15 pfets couple each P2B fall into the taps, and every tap dips by about 250 mV at the start of amplify. At tt taps 2 and 6 are still 64 mV below their DC values when PL rises. Both figures come from copies of the model's converter deck at commit 264f92d (extracted comparator, 75 uA tails) with the taps printed at the phase edges, the dip with the tap exchange below applied and the 64 mV without it. The comparators still trip within a few mV of the ideal levels, because the dip is the same at tap k and tap 8-k, which sit at mirror positions of the ladder, so it cancels in each comparator's reference difference. The first circuit fault planted for the model exchanged taps 2 and 3 at the ladder in the top level. The DC tap differences of comparators 2, 3, 5 and 6 moved by 25 mV, but their transitions moved by less than 1.2 mV, because the dip is deeper at tap 3's position than at tap 2's and made up most of the exchange by the time the latch decided. The planted fault is now an exchanged reference pair on comparator 2, which the model bench catches with a gap of 192 to 200 mV at every corner (the faults check of the whole run at 6968536).

The comparators' thresholds thus rest on the symmetry of the ladder and its loads as much as on settled taps. No row of the specification misses on it, and the outer trip points hold at 0.85 and 0.95 V input common mode (the project's row outer_trip_common_mode). Decoupling each tap, or gating smaller reference pfets, would take the dip down, but both change the drawn comparator or its loads, and neither is done in this issue. It is listed in signoff/pending.

## 22. Encoder cosimulation slowed the ramp

Any XSPICE device makes ngspice lower the transient tolerance trtol from 7 to 1 for the whole circuit, so the bridges and d_cosim of the encoder took the ramp at tt from 3 min 59 s to 6 min 45 s of CPU time. The bridges integrate nothing, so the ramp deck sets `xtrtol=7`, which keeps the step control that the benches had without the encoder. The codes, DNL and transitions at tt and ss_cold are those of the run without the encoder within 0.002 mV, and ngspice's own counts of time points and Newton iterations rose by 0.17 and 0.8 %.

## 23. Encoder through the flow

With the flow's default adder mapping the ones count became a chain of four full-adder cells of about 1.1 ns each at the slow corner, which left 0.26 ns of setup slack. The flow now leaves the adder map empty, and Yosys builds the count from gates, with 2.41 ns of setup slack at the slow corner. A 30 um core failed the stock power grid, so the die is 45 by 45 um. The worst hold slack (0.35 ns) is the removal check of the asynchronous reset at the slow corner, because rst_n has the same input window as T.

## 24. Phase line wire counted twice

The phase generator's schematic carries 40 fF on each output for the wire across the seven comparators, and the top level adds 25 fF a line for the same wire. The second is an overestimate of about 0.09 mW at tt and a little edge time. It is left in, because the phase rows hold with it and power meets its row.

## 25. Operating point at ff_cold

At ff_cold Newton fails on the converter's operating point, and ngspice's dynamic and then true gmin stepping took about 8 s at the start of every transient. The searches run one transient a trial, so at ff_cold the overload bench took 271 s and the model bench 232 s against about 100 s at the other corners (whole run at 6968536). With `gminsteps=10` in the `[spice]` options of signoff/wolvane.toml, ngspice tries spice3 gmin stepping in ten steps, which fails at once, and source stepping then finds the operating point in a third of the time. Every node printed at time zero on the whole converter at ff_cold (VAZ, VBN, the phase lines, T1, T4, TB4, tap 1, the inputs of comparator 4's stages) was the same to the last digit, and the overload and model benches at ff_cold gave the same figures as in the whole run, the model bench in 132 s of CPU against 232 s (`signoff sim signoff/wolvane.toml model overload --corner ff_cold -j 2`). Corners where Newton converges do not reach gmin stepping, so they are not touched.

## 26. Block runs that measured the wrong circuit

Two faults of the model's own block deck were found in single-corner runs of the model bench. The bridges that join the pins into the shared pins are set by `alter`, but every inclusion of the lockstep search began with `reset`, which undoes every alter, so the shared-pin search ran on separate pins and gave an input gain of exactly 1 at tt. Only the first inclusion now resets the circuit and moves the clock. The decision test then put all seven comparators at their own trip points ± their overdrives, where their partners bring the taps no charge, while the trip points had been found with the partners on the same input. At tt comparator 2 at 1 mV below its trip point sat above its trip point without that charge and made no decision, and the run failed. Comparators 5 to 7 now take the inputs of 3 to 1 in the decision test, as in the first half of the search, and only comparators 1 to 4 are timed.


## 27. Comparator redrawn for the bootstrapped sampler

The comparator was redrawn (`layout/comparator.tcl`) for the bootstrapped input gates, the pfet-only auto-zero gates and the longer preamplifier loads. Every device size is an entry at the top of the script, and the rows of the sampler, the preamplifiers and the latch are placed from those sizes. Each bootstrap's three pfets share one n-well tied to its top plate, which rides up to VIN + VDD, at least 1.27 um from every other well. Each half is drawn once and its image placed for the other half, and in the extracted netlist the two bootstraps match to 0.001 fF (GBP 5.93 fF, BTP 11.13 fF, BBP 7.88 fF).

Each bias and phase trunk now runs only beside the devices that it drives, while a supply trunk still lies between every two signal trunks. P1E has no load left in the comparator and keeps only its port. P1 drives only the bootstraps' Mbp5 and Mbn5, and P1EB, P2 and P2B reach only the sampler and PL only the latch. P1B still runs from the sampler to preamplifier 2. The table gives each line's total capacitance in one comparator, summed from the netlist of `signoff extract signoff/comparator.toml comparator` before (commit 665755d) and after (commit f70c51f).

| Net | Before | After |
|---|---|---|
| P1E | 33.15 fF | 0.19 fF |
| P1EB | 34.92 fF | 6.20 fF |
| P1 | 45.94 fF | 6.74 fF |
| P1B | 45.51 fF | 42.83 fF |
| P2 | 36.30 fF | 10.86 fF |
| P2B | 45.25 fF | 14.54 fF |
| PL | 32.16 fF | 13.57 fF |
| VAZ | 54.08 fF | 41.26 fF |
| VBN | 43.72 fF | 22.90 fF |

The seven phase lines fell from 273.2 to 94.9 fF a comparator. P1B's coupling to VINP and VINN fell from 3.7 to 1.3 fF with the smaller input pfets, and its coupling to VAZ rose from 2.2 to 3.2 fF with the 8 um auto-zero pfets. The comparator covers 4797 um2 against 5642 um2 before (comparator.area_um2, `signoff run signoff/comparator.toml` on each commit).

Four faults were met while drawing it.

- The first redrawn sampler shorted VDD to VSS, which `signoff extract` refused. One metal1 block that joined a row's tap rings also covered the upper gate contacts of Mbp7 and Mbn7, whose gates are tied to VDD. The rings are now joined on a metal1 band between the two rows, clear of every gate row.
- Magic found 42 capm.11 errors (a MIM must clear unrelated metal3 by 1.34 um) and met3.3d errors under each boot capacitor, from the via that drops its top plate to BTP and Mbp5's metal3 riser to P1. The capacitor now sits 1.36 um above both.
- The tie from an input pfet's ring to its pin landed 0.01 um from a VINP via on metal2. It is now placed 0.42 um outside the pfet's last strip.
- With fixed row heights, a 3 um latch pair left 410 Magic DRC errors. Every row is now placed from the device sizes, and wider transistors, longer load segments and other sampler capacitors drew clean in scratch copies of the script. A larger preamplifier coupling capacitor still needs the two capacitors placed anew.

## 28. Gain lost at the plates

The offset bench's window-end trials now print the gain from the source to the plates (`gain_plate`), to preamplifier 1's output (`gain_stage1`) and to the latch input at PL (`gain_at_pl`). With the 1.3 times longer loads and the bootstrapped sampler (commit 06e5c35, schematic comparator, `signoff sim build/dev/schematic.toml offset --corner ss_hot_lowrc --samples 4` on a development copy of the configuration without the comparator's layout) they read 0.63, 1.77 and 4.6 to 4.9. Scratch decks with the latch held split the loss into the plate divider (0.63), the coupling divider onto stage 2 (0.85), the divider onto the latch (0.91, 0.88 as it fires) and stage 2 settled to 0.89 at PL, with stage gains of 3.38 and 3.30. The transfer from A1 A2 to the latch was 0.47. The largest loss was at the plates, where the 34 fF input capacitor drove about 19 fF, a third of it preamplifier 1's gate-drain capacitance multiplied by the stage gain.

Each preamplifier now has a 6/0.15 nfet a side with its drain and source on the opposite drain and its gate on its own input (Mnp, Mnn). It is off at the common mode, and its two overlaps cancel the input pair's Miller capacitance. The auto-zero pfets went back from 8 to 4 um, which took about 2 fF off each stage input. The coupling capacitors went from 7x7 to 6x6 um, which brought the auto-zero time constant at ss_hot with high passives from 1.15 to 0.98 ns, measured by injecting an AC current into one stage's drains at a time with its input held. Transient fits of each stage's decay in track had given 0.7 and 1.07 ns, because each decay carries the one ahead of it. The latch's input pair went from 4/0.3 to 4/0.6 and its cross-coupled nfets from 4/0.3 to 8/0.3, which took the lone latch's offset at ss_hot_lowrc from 7.4 to 4.7 mV (40 seeds, scratch deck). A 4/0.6 cross-coupled pair, tried first, slowed the decision at ss_hot_lowrc from 0.70 to 1.27 ns.

On the schematic comparator at ss_hot_lowrc (30 samples each) the plate gain rose to 0.72, the stage-1 gain to 2.14 and the gain at PL from a mean of 5.23 to 5.93 (5.08 to 6.60), and the offset sigma fell from 1.36 to 1.01 mV. The stage gains are 3.36 and 3.31 there, the transfer 0.534 against the plan's 0.56, the dividers 0.88 to 0.93 against 0.9, and the amplify time constants 0.18 and 0.16 ns at ss_hot. The two misses are set by the auto-zero time constant and the 34 fF input capacitor, and the gain at PL still clears the plan's 4.3 by a third.

The VAZ replica first held only the load and the sink of half a tail. The sink's channel-length modulation at its high drain voltage left VAZ 30 mV below the preamplifiers' output common mode at ss_cold. A 6/0.15 diode-connected device now holds the sink at a tail's voltage, which makes the replica a true half circuit, and VAZ sits within 6 mV of the outputs. With VAZ at the output common mode the 1.3 times longer loads leave the tails 0.46 V at ss_cold in track (0.48 and 0.45 V in amplify), against the plan's 0.5 V. Shorter loads would give the headroom back at stage gains near 2.95, so the loads were kept and the tails' headroom is left at 0.46 V. No row bounds it, and the offset, decision and overload rows hold at ss_cold.

The offset bench now runs comparator 4 with the other six comparators present as their samplers, with stand-in loads for their preamplifier inputs and wiring (`benches/include/offset_top.spice`), which cut a sample from 43 to 8.6 s of CPU on the schematic. With every stand-in's wiring lumped to VSS the gain was 7 % lower than in the whole converter, because VBN no longer rose by about 6 mV in amplify through its couplings to P1B and P1EB. The stand-ins keep the couplings of 0.3 fF or more between ports. On the old drawn comparator (commit 665755d, scratch copy) the stand-in top matched the whole converter's gain at PL within 0.4 % at ss_hot and ss_hot_lowrc and 2.3 % at ss_cold, and PL within 18 ps.

A scratch copy of a bench's run deck gave a different trip point from signoff's run, because signoff's start-up file sets `ngbehavior=hsa`. Scratch runs now point `SPICE_USERINIT_DIR` at a copy of that file.

## 29. Neutralizing devices and the retuned latch drawn

The neutralizing nfets of section 28 are drawn as a second row of pair units directly above each input pair, with the same dummies and the same common-centroid order, so their overlaps track the pair's gate-drain capacitance. The drain wires are half-turn images of each other. In one extracted comparator (`signoff extract signoff/comparator.toml comparator` at commit 81fbc09) the wiring from each drain to its own pair gate is 2.30 fF against 1.29 fF to the neutralizing gate, so the wiring leaves about 1.0 fF of Miller capacitance a side. DP and DN differ by 0.22 fF to VSS, against 0.002 fF before the row was added. Its cause was not found. GP and GN (16.50 and 16.46 fF), A1P and A1N, A2P and A2N, and the latch's ON and OP (21.21 and 21.22 fF) stay even. The comparator covers 4977 um2.

Two faults were met. Magic's MIM cell is not centred on its top plate, so at 6x6 um Ccp's top plate stopped 0.23 um short of its output strip and LVS found it unconnected. The capacitors are now placed from the capacitor size. The planted layout fault still applied to the restructured script without error, but its context lines then matched the cross-coupled pair's code, so it would have planted a different fault. It was rewritten against the new script and again crosses the input pairs' drains, which LVS catches.

## 30. Taps bypassed and the input gates bootstrapped

Each tap is bypassed to VSS by five 30x30 um MIM capacitors, about 9.1 pF, so the ladder's slowest mode is about 6.6 x 328 Ohm x 9 pF, or 20 ns. With 60/15 reference gates, 3.6 pF a tap still left the taps 23 mV low at PL at tt, and a single-gate deck showed each 60/15 gate putting 52 to 65 fC on its tap at the P2 rise. A 50/30 gate puts 29 fC there, because the wider nfet returns part of the pfet's charge, and still measures 3.18 kOhm at ss_cold against the 4 kOhm of tg_reference_resistance. A 40/40 gate cancelled the tap charge but left the plates 150 to 230 mV below their taps at turn-off and raised the pin dip at ff_cold to 228 mV, and 45/35 raised it by 32 mV. The gates are 50/30 with five capacitors a tap, 5.9 mV at PL at the worst corner against 7.1 mV with four. The tap at PL is read at the eleventh PL rise, after ten conversions, against its value at time zero, where the clock rests in track and the reference gates are off.

The first bootstrap (commit 06e5c35) gave a pin dip of 254 mV at tt and 348 mV at ff_cold. In a scratch deck with a meter on each bottom plate, each comparator's plate drew 8 to 11 fC from its pin in about 0.1 ns, with 82 uA peaks, because the boot gate shared the capacitor's charge while the bottom plate floated, which pulled the plate to -0.24 V before the pin refilled it through Mbp6. The P1B edge also coupled 33 uA a comparator into the pin through the 4 um input pfets. The boot gate is now precharged from VDD by an nfet on P1 (Mbp9), Mbp3 is 0.42/0.5 so that the gate rises in 0.33 ns at ff_cold and 1.15 ns at ss_cold, the input pfets are 1 um and the boot capacitor 3.5x3.5 um. With Mbp3 at 0.42/1 the input memory was 4.31 mV at ss_cold, and at 0.42/0.5 it is 1.31 mV.

With those sizes, VDD less the top plate reached 655 mV at ff_cold at the end of track, because KBP stayed tied to the floating bottom plate while P1 fell, and the capacitor island sank when the gate discharged. The gate now discharges on P1EB, 0.25 ns before P1B rises, Mbp10 lifts KBP when P1E falls, Mbp4 holds KBP from VDD, and Mbp1 grounds the bottom plate on P1B, after the gate is low. A P1E-gated pull-up alone had kicked KBP 65 to 85 mV above VDD at the P1E rise, which Mbp4 now holds. A 5x5 um capacitor with the precharge lifted the gate to VIN + 1.41 V at ss_cold, where the cascode Mbp7 held 1.76 V from drain to source against the 1.62 V supply, so the capacitor is 3.5x3.5 um and the boost is 1.28 V at ss_cold.

The bootstrap's own voltages stay inside the supply in steady state, but terminal pairs that sit at exactly the supply in amplify are pushed 40 to 44 mV past it by the phase edges, so boot_stress_margin misses at every corner. The three attempts are kept in the records titled boot_stress_margin. The input gate measures 1.75 kOhm at ss_cold in the tg_resistance bench, which drives it at the smallest boost that its own bootstrap reaches over 0.75 to 1.05 V in a transient of one comparator.

Every figure in this note is from single-corner runs of the project's benches on the schematic comparator, through a development copy of signoff/wolvane.toml without the comparator's layout keys, or from scratch decks where the note says so. Two bench faults were found on the way. After the ladder's capacitor rows were moved, tap 1's capacitors lost their labels, which the new bench caught as a 172 mV tap swing and a 0.28 mA REFN peak at tt. A deck that instantiates the sampler alone got an empty cells file from signoff, which includes only listed cells, so tg_resistance instantiates the comparator.

## 31. Retuned sampler drawn

The sampler was redrawn for the ten-transistor bootstraps, the 3.5x3.5 um boot capacitors, the 1/0.15 input pfets and the 30/0.15 and 50/0.15 reference gates. Each bootstrap has four rows. Mbp2 and Mbp3 sit in the top plate's n-well, and Mbp10 and Mbp4 in an n-well of their own on VDD, 1.27 um further out. The two bootstraps are mirror images and match within 0.001 fF in one extracted comparator, and XP and XN within 0.003 fF. P1EB and P1B now reach the first row, so a VSS line runs between them, and P1E runs between the wells and the fourth row, shielded from P1. Mbp8 at 0.42 um would have brought its source via's metal1 onto its gate row at the old offset, so each source via is placed from its device's width. No DRC or LVS error was met. The table gives each line's total capacitance in one comparator, summed from the netlist of `signoff extract signoff/comparator.toml comparator` at commit 8e912cf, against section 27.

| Net | Section 27 | Retuned sampler |
|---|---|---|
| P1E | 0.19 fF | 8.92 fF |
| P1EB | 6.20 fF | 19.86 fF |
| P1 | 6.74 fF | 6.00 fF |
| P1B | 42.83 fF | 41.01 fF |
| P2 | 10.86 fF | 10.41 fF |
| P2B | 14.54 fF | 13.52 fF |
| PL | 13.57 fF | 13.92 fF |

The comparator covers 5047 um2.

## 32. Bootstrap weakened by the drawn wiring

On the extracted comparator the bootstrap of section 30 barely worked at ss_cold. Its top plate carries 8 fF of wiring and well, and the boot gate 7.8 fF, against the 27 fF of the 3.5x3.5 um capacitor. When P1E rose, the charge that the top plate shared with the precharged gate left the gate too low to turn Mbp6 on, so the bottom plate sank with the top plate and the gate crept up over the whole track phase. The tg_resistance bench read a boost of 0.40 V and 625 kOhm at ss_cold (`signoff sim signoff/wolvane.toml tg_resistance --corner ss_cold`). With 5x5 um capacitors the boost was 1.07 V and the input gate 4.5 kOhm there, but the gate still rose too slowly through the 0.42/0.5 Mbp3: the overload bench lost two decisions at ss_cold with a 10.5 mV memory, and the ramp at ss_cold lost 21.7 % of its gain through the source, with a transition error of 30 mV.

Mbp3's length trades the pin dip at ff_cold, where the gate rises fastest, against the tracking at ss_cold. The table gives the extracted figures with 5x5 um capacitors (`signoff sim signoff/wolvane.toml overload --corner ss_cold,ss_hot_lowrc` and `pin_disturbance --corner ff_cold,ss_cold`, one scratch copy of the project for each length).

| Mbp3 | Memory at ss_cold | Wrong decisions at ss_cold | Pin dip at ff_cold | Pin dip at ss_cold |
|---|---|---|---|---|
| 0.42/0.5 | 10.5 mV | 2 | 169 mV | 72 mV |
| 0.42/0.3 | 2.44 mV | 0 | 203 mV | 103 mV |
| 0.42/0.15 | 0.56 mV | 0 | 250 mV | 151 mV |

Mbp3 is 0.42/0.3, which meets both rows, the memory with 19 % and the dip with 10 % to spare. The boost is then 1.22 V at ss_cold and the input gate 2.08 kOhm. The ramp at ss_cold loses 9.5 % of its gain through the source and places its transitions within 8 mV of ideal.

## 33. Operating points through source stepping

The whole run at commit 717e42f took 197.6 CPU minutes, against 137.6 at 665755d. Every transient of the whole converter at ss_cold and ff_cold began with an operating point that Newton could not find, so ngspice went through gmin and source stepping, about 3.5 s of CPU each, and the searches run one transient a trial (32 in ref_settling, 10 in each model_mc sample). Scratch copies of a ref_settling trial's deck at ss_cold showed that nodesets on the bootstrap's nodes did not help, while nodesets on the phase generator's inner nodes and the bias replica's two inner nodes, at their track-state levels, let Newton converge at once: the transient's start took 3.0 s in all against 6.2 s. These nodesets are now in `benches/include/phase_start.spice`, which the fixture and the offset bench include, and in the model's block deck.

The same run showed the ramp at about 500 s of wall-clock time a corner with eight benches beside it, against 164 s of CPU for the same deck run alone at tt. Eight copies of a 300 ns slice of it run together took 30 s each against 28 s alone, so the machine's sharing costs about 10 % and does not explain the run's figure, which had other simulations of this session beside it. A largest step of 200 ps cut the ramp at tt to 141 s only, so the step stays at 100 ps.

model_mc now searches every comparator on its own input in one search of three steps (+-1.5 mV), where the model bench searches the halves with their partners in five. With four steps and a 1 mV overdrive in the decision test, two samples of 60 stopped because a comparator made no decision, since a trip point resolved to +-0.375 mV or worse can sit on the wrong side of 1 mV. The decision test of a coarser search uses 3 mV. In single-corner runs with three samples each, a sample took 29 to 38 s of CPU at ss_cold and ss_hot_lowrc against 38 to 55 s in the whole run at 717e42f. ref_settling searches in four steps (+-0.75 mV) against six, since its row allows 15 mV.

## 34. Crossings of the quiet front end

`make crossings` at commit f0d30ff (doc/crossings.md) met every row at the ten crossings of the ranges except three, besides phase_amplify at the fast crossings (section 17). At ss, 1.62 V, -20 C with low passives the decision time at 1 mV read 3.13 ns against 2.5 ns and the input memory 3.56 mV against 3 mV, and at fs, 1.62 V, 85 C the input gate measured 11.5 kOhm against 6 kOhm, with a boost of only 0.86 V. The first two follow the low gain at low passives and the boot gate's slow rise through the 0.42/0.3 Mbp3 (section 32), and the third the slow pfets of the bootstrap against its fast nfets. None was mended in this round, and all three are listed in signoff/pending. With REFP and REFN through 0 and 10 Ohm exchanged, the transitions moved by at most 0.75 mV at tt and ss_cold.

## 35. Bench faults met with the drawn sampler

- The pin_disturbance bench probed the bootstrap and plate nets by their schematic names (`xsampler.xp`), which the extracted comparator does not have, and stopped on its first run with the drawn sampler. Magic's extraction names them `xsampler_xp`, and the pin_disturbance, tg_resistance and noise benches now use those names. The noise bench's voltage-controlled sources had given the same figures with either name at tt, and with a name that exists in neither netlist their sampled term changed, so its earlier figures were read on the real nets.
- With the taps bypassed the kickback bench read 0.055 mV, and signoff took so small a figure for one printed in volts and failed the row (whole run at 717e42f). The bench now marks tap_kick_mv as printed in mV.
- The tg_resistance bench first read the boost on one comparator driven by ideal phases with 100 ps edges and its pins straight from a source. It gave 1.22 V and 2.08 kOhm at ss_cold, and the converter's own bootstrap reached about the same. It now reads the boost on comparator 4 of the whole converter in its fixture, with its phase generator, the clock through a kit inverter and the pins through 1 kOhm, which gives 1.21 V and 2.14 kOhm at ss_cold (`signoff sim signoff/wolvane.toml tg_resistance --corner ss_cold` at commit 3542c87) and costs 27 s of CPU against 3 s.
- The gain helper's kickback runs on the schematic before the taps were bypassed read 11.8 mV at ff_cold against 10 mV, because P1 rose 1 to 4 ps later in the run with LATCH_EN low while the taps slewed 2 to 10 mV/ps. With the bypass the taps barely slew, and the same bench reads at most 0.055 mV.

## 36. Fingers joined into wider width bins

The benches take Magic's extraction with parallel fingers summed into one device (section 18), and the kit's nfet_01v8 and pfet_01v8 models are binned by width: at l = 0.5 um the 2.5 um fingers of a preamplifier tail fall in the 2 to 3 um bin, and the joined 15 um tail in the 7 um and wider one. The joined netlist therefore carries more tail current than the drawn one. In single-bench runs on a copy at commit 2a9f5d7 with the unjoined netlist, the 14 tails take 1.324 mW at tt against 1.604 mW joined (power_split), the gain at PL at ss_hot_lowrc is 1.87 to 2.40 against 2.69 to 3.47, and the decision at 1 mV takes 2.09 ns against 1.97 ns. The offset sigma reads 1.72 to 2.84 mV drawn against 1.90 to 2.32 mV joined over two seed sets and two corners (datasheet, section 4). No fix is in yet: the documents state which netlist each figure comes from, and the crossing's figure is listed in signoff/pending. Joining the fingers as one device with m set to their count, each of the drawn width, would keep their bin, but it has not been tried.
