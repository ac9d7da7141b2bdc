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

## 7. Slow P2B edges after the reference gates grew

P2B was driven by one 6/14 inverter from p2_req, sized for 280 um of reference pfet gate. With the reference gates at 60/0.15 it drives 840 um, and its edges were 0.83 and 0.72 ns (rise and fall) at ss_hot and 0.85 and 0.55 ns at ss_cold, against 0.23 to 0.36 ns for P1B. A larger single stage (12/28 or 15/35) fixed the edges but loaded p2_req, which delayed the fall of P2 and with it the whole track phase, so P1 lost up to 75 ps at ss_cold. P2B now has a chain of its own from p2_req (1/2, 4/9, 15/35), which loads p2_req less than the old stage did. Its edges are 0.34 and 0.30 ns at ss_hot and 0.35 and 0.23 ns at ss_cold, and P1 gained about 45 ps at every slow corner (4.31 ns at ss_hot). The generator's power in the phase timing bench rose from 1.04 to 1.07 mW at tt. The trip error of the outer comparators at ss_cold (ref_settling) stayed at 13.48 mV.

## 8. Input pin dip at the start of track

With P1 driven ahead of P1B, the largest fall of an input pin below its source was 237 mV at tt, 269 mV at ss_hot and ss_hot_lowrc, 327 mV at ss_cold and 291 mV at ff_cold, against the 225 mV of the project's row pin_dip. The dip comes at the fall of P1B, when the seven 40/0.15 input pfets on each pin draw their gate charge from the pin through their pin-tied wells. The input nfets cancel part of it only where they turn on, and at ss, 1.62 V and -20 C they barely conduct at 0.9 V, so the dip is largest there. By estimate the pin loses the charge through its 1 kOhm with a time constant near 0.5 ns, so an edge must be about that slow before it helps.

A slower P1B fall raises the input memory at ss_cold, which was already 3.56 mV against the 3 mV of the row input_memory before this change. Starting the track 0.1 ns earlier lowered the memory to 3.19 mV, and ending it 0.11 ns later as well (P1E falling later) left it at 3.19 mV (scratch copies), so the memory is set near the start of track rather than by its length. A slower P1 rise (36 to 12 um pfet, scratch copy) let P1B lead and raised the dip to 405 mV at tt. Delaying P1B by 0.1 ns without slowing it (scratch copy) left the dip unchanged. The table gives the three attempts kept as records, each run with the project's benches at every corner.

| Generator | tt | ss_hot | ss_hot_lowrc | ss_cold | ff_cold | Memory at ss_cold |
|---|---|---|---|---|---|---|
| before this note (12 um P1B pull-down) | 237.5 | 269.1 | 269.4 | 326.5 | 291.2 | 3.56 mV |
| 2 um P1B pull-down | 173.3 | 138.0 | 137.0 | 182.6 | 234.6 | 6.64 mV, 2 errors |
| P1B pre-ramp by an own-well clamp from CLK rise | 205.4 | 161.0 | 163.1 | 242.6 | 242.3 | 4.31 mV |
| short clock delay stages, 6 um P1B pull-down | 219.0 | 218.6 | 219.6 | 275.8 | 286.3 | 3.56 mV |

The dips are in mV. The pre-ramp also raised the input-pfet drain junction's forward bias from 376 to 515 mV at ff_cold, because the pins dip while the reference gates still hold the drains at the taps. The generator keeps the last row, which meets pin_dip at tt, ss_hot and ss_hot_lowrc and leaves the input memory where it was. The row stays missed at ss_cold and ff_cold, and the fix has to come from the sampler. A scratch copy of the sampler with a 20/0.15 pfet beside each input pfet, source and drain on the pin in the same well and gate on P1, gave dips of 91, 139 and 113 mV at tt, ss_cold and ff_cold with the 12 um P1B pull-down, and an input memory of 3.94 mV at ss_cold. It also adds 280 um of pfet gate to the P1 line.
