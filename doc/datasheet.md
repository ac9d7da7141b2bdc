# Wolvane datasheet

3-bit differential flash ADC hard macro, SKY130, 100 MS/s, 1.62 to 1.98 V, -20 to 85 C

## 1. Description

Wolvane converts a differential input of 400 mVpp around a 0.9 V common mode into a 3-bit code at 100 MS/s. One LSB is 50 mV, and the seven transitions lie at -150, -100, -50, 0, 50, 100 and 150 mV. Seven comparators compare the input with the taps of a resistor ladder between REFP and REFN, and an encoder turns their thermometer code into binary with bubble correction.

Each comparator is an auto-zeroed preamplifier-plus-latch comparator. In the high half of CLK the input capacitors track the input while every stage input is held at VAZ, so each MIM coupling capacitor stores its stage's output offset. P1E falls first for bottom-plate sampling. In the low half the input capacitors switch to their taps, two resistively loaded preamplifiers amplify the difference, and PL fires a dynamic latch, whose SR stage holds the decision Tk until the next one. The switches are transmission gates whose pfets sit in n-wells tied to the driven side.

```
  VINP, VINN ────────────────────────┐
  REFP ─┐                            ▼
        ladder ── TAP1..TAP7 ──► sampler ──► preamp 1 ──► preamp 2 ──► latch + SR ──► Tk
  REFN ─┘  8 x 328 Ohm           34 fF, TGs    100 fF, TGs   100 fF, TGs              k = 1..7
  IBIAS ── bias ── VBN, VAZ ─────────┘──────────────┘────────────┘
  CLK, LATCH_EN ── phase_gen ── P1E P1EB P1 P1B P2 P2B PL ──► all seven comparators
  T1..T7 ── wolvane_encoder (sky130_fd_sc_hd) ── D[2:0]
```

Comparator k compares tap k with tap 8-k, so Tk is high when VINP - VINN exceeds (k-4) x 50 mV. The analog macro is built at transistor level in nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The comparator is drawn in Magic and every figure below that involves it is simulated on its extracted netlist, while the ladder, the bias and the phase generator are simulated from their schematics with estimated wire loads. The encoder is synthesisable SystemVerilog taken through the kit's OpenROAD flow on sky130_fd_sc_hd.

Every figure in this datasheet comes from the whole sign-off run at commit 6968536 (`.ci/run` in a clean clone, which runs `make test`), unless it names another run. Transition levels are referred to the source voltage behind the benches' 1 kOhm input resistors, never to the pins.

## 2. Pins

The analog macro has the pins listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | input | differential input, driven through 1 kOhm per side in every bench |
| REFP, REFN | input | ladder ends, 1.000 and 0.800 V through at most 10 Ohm |
| IBIAS | input | 20 uA bias current into a diode-connected nfet |
| CLK | input | sampling clock, 50 % duty; the input is sampled at its falling edge |
| LATCH_EN | input | high for conversion; low holds PL low, the latches in reset and T1..T7 as they are |
| T1..T7 | output | thermometer code, each loaded by one sky130_fd_sc_hd gate input |
| VDD, VSS | supply | 1.62 to 1.98 V |

The encoder is a separate digital block with the pins in the following table.

| Pin | Direction | Function |
|---|---|---|
| clk | input | the converter's CLK; the code is registered on its falling edge |
| rst_n | input | asynchronous reset, active low, to code 0 |
| therm[6:0] | input | T7..T1, with therm[0] = T1 |
| code[2:0] | output | D[2:0], the binary code |

## 3. Operating conditions

The converter is specified and signed off over the conditions in the following table.

| Parameter | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Sample rate | 100 MS/s (125 MS/s is a goal at the slow corner) |
| Input | 400 mVpp differential around 0.9 V, each pin within 0.75 to 1.05 V |
| Source impedance | 1 kOhm per side, as in every bench |
| References | REFP 1.000 V, REFN 0.800 V, each through at most 10 Ohm |
| Bias | 20 uA into IBIAS |
| Process corners | tt; ss at 1.62 V, 85 C with high and with low passives; ss at 1.62 V, -20 C; ff at 1.98 V, -20 C with low passives |

## 4. Electrical characteristics

The following table gives every row of the specification with its limit, the figure at the worst corner and its source. Every binding row is met, and of the two goals the noise is missed. "Extracted" means that the comparator is its extracted netlist and the other blocks their schematics.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Codes on the slow ramp, typical | at least 8 | 8 | tt | transistors, extracted |
| Codes on the slow ramp, every corner | at least 8 | 8 | every corner | transistors, extracted |
| DNL, 200-conversion ramp at 100 MS/s | within +-0.5 LSB | 0.143 LSB | ss_cold | transistors, extracted |
| Residual offset after auto-zero, sigma of 30 runs | at most 3 mV | 2.87 mV | ss_hot_lowrc | transistors, extracted, comparator 4 in the whole converter |
| Transition error, 30 runs of comparator and ladder mismatch | within +-25 mV | 13.0 mV | ss_cold | model, with block runs on the extracted comparator |
| Decision time at 1 mV overdrive | at most 2.5 ns | 1.77 ns | ss_cold | transistors, extracted |
| Overload recovery, 5 mV after 200 mV opposite | no wrong decision | 0 errors | every corner | transistors, extracted |
| Latch kickback on the taps | at most 10 mV | 0.71 mV | ss_hot | transistors, extracted |
| Power at 100 MS/s, 1.8 V, 27 C | at most 3.6 mW | 3.546 mW | tt | transistors, extracted |
| Model against transistor transition levels | within 5 mV | 3.19 mV | ss_cold | model against the whole converter, extracted |
| Encoder bench around the model, with the reset test | no failure | 0 | one run | Icarus |
| Encoder setup slack, slow and fast, 5 % derate | at least 0 | 2.41 ns | slow library corner | OpenROAD, routed |
| Encoder hold slack, slow and fast, 5 % derate | at least 0 | 0.35 ns | slow library corner | OpenROAD, routed |
| Encoder routing, DRC and antenna violations | 0 | 0 | one run | OpenROAD, routed |
| 125 MS/s DNL (goal) | within +-0.5 LSB | 0.153 LSB | ss_cold | transistors, extracted |
| Input-referred noise (goal) | at most 1 mV rms | 1.15 mV, missed | ss_hot_lowrc | estimate from .noise, extracted |

Three of the rows above are close to their limits: the offset sigma (2.87 against 3 mV), power (3.546 against 3.6 mW) and, among the project's own rows below, the latch window at ss_hot_lowrc (2.10 against 2.0 ns). Power and offset trade against each other through the preamplifier tail current of 60 uA (design notes, section 19).

The ramp at each corner gives the figures in the following table. The transitions are read from the code density of 200 conversions on a 2 mV grid, so each carries up to 1 mV of the grid.

| Corner | DNL (LSB) | Largest transition error (mV) | Power (mW) |
|---|---|---|---|
| tt | 0.040 | 2.01 | 3.546 |
| ss_hot | 0.026 | 2.01 | 2.977 |
| ss_hot_lowrc | 0.026 | 2.01 | 3.001 |
| ss_cold | 0.143 | 6.01 | 2.989 |
| ff_cold | 0.054 | 3.99 | 4.178 |

The transfer curve and the transition errors at tt are plotted below, from the ramp, from the model bench's search of the whole converter and from the model.

![Transfer curve and transition errors at tt](transfer_tt.png)

The 30 offset samples of comparator 4 at each slow corner are plotted below.

![Offset histogram](offset_histogram.png)

The project adds rows of its own for the switches, the outer trip points, the memory of the previous sample, the phase generator and the input pins, listed in the following table.

| Row | Bound | Figure | Worst corner |
|---|---|---|---|
| Input-gate resistance over 0.75 to 1.05 V | at most 6 kOhm | 5.49 kOhm | ss_cold |
| Reference-gate resistance over 0.8 to 1.0 V | at most 4 kOhm | 3.65 kOhm | ss_cold |
| Trip error of comparators 1 and 7 at 0.85 and 0.95 V common mode | at most 15 mV | 10.69 mV | ss_cold |
| Trip shift after a 200 mV overdrive | at most 3 mV | 2.81 mV | ss_cold |
| P1 high | at least 4.0 ns | 4.62 ns | ss_hot |
| P2 rise to PL rise | at least 2.0 ns | 2.28 ns | ss_hot |
| PL high | at least 2.0 ns | 2.10 ns | ss_hot_lowrc |
| P1 fall to P2 rise | at least 0.08 ns | 0.23 ns | ff_cold |
| P2 fall to P1E rise | at least 0.08 ns | 0.23 ns | ff_cold |
| P1E fall to P1 fall | at least 0.08 ns | 0.28 ns | ff_cold |
| PL fall to P2 fall | at least 0.05 ns | 0.060 ns | ff_cold |
| Input pin dip below its source | at most 225 mV | 379 mV, missed | ss_cold |

## 5. Timing

The phases come from the 50 % CLK through the phase generator, as the following table gives at tt and at the corners that bound them (phase_timing bench, seven extracted comparators as load).

| Interval | tt | Bound corner |
|---|---|---|
| P1 high (track and auto-zero) | 4.77 ns | 4.62 ns at ss_hot |
| P1E fall to P1 fall | 0.39 ns | 0.28 ns at ff_cold |
| P1 fall to P2 rise | 0.31 ns | 0.23 ns at ff_cold |
| P2 rise to PL rise (amplify) | 1.40 ns | 2.28 ns at ss_hot (at least 2.0) |
| PL high (latch window) | 3.11 ns | 2.10 ns at ss_hot_lowrc |
| PL fall to P2 fall | 0.088 ns | 0.060 ns at ff_cold |
| P2 fall to P1E rise | 0.31 ns | 0.23 ns at ff_cold |

The phases at tt are plotted below.

![Clock phases at tt](phases_tt.png)

The input is sampled when P1E falls, 0.37 ns after CLK falls at tt. PL rises 2.5 ns after CLK falls at tt and 3.66 ns at ss_cold (the model bench's block runs), and T settles within the decision time after it. The encoder registers T on the next falling CLK edge, so D[2:0] carries conversion n after falling edge n + 1, one cycle of latency. The ramp bench runs the encoder through d_cosim at every corner and reads the codes from D[2:0]. Its least margins of T to the capture edge are given in the following table, setup being the time from the last crossing of any T to the edge and hold the time from the edge to the next crossing.

| Corner | Setup margin (ns) | Hold margin (ns) |
|---|---|---|
| tt | 5.99 | 3.31 |
| ss_hot | 4.60 | 4.93 |
| ss_hot_lowrc | 4.20 | 5.11 |
| ss_cold | 3.77 | 4.94 |
| ff_cold | 7.53 | 2.30 |

The first conversion is valid. With +75 mV at the input, T1..T7 carry the right code from 8.2 ns after power-up at tt and 9.6 ns at ss_cold, and from 7.2 and 8.6 ns after LATCH_EN rises, so the conversion sampled at the first falling CLK edge after either is good (`signoff sim signoff/wolvane.toml first_valid --corner tt,ss_cold` at commit 6968536). The SR stages start from a low output.

The decision time against overdrive, from the model bench's block runs, is plotted below with the exponential fit that the model uses. Each overdrive carries the search's resolution of +-0.375 mV, which shows at 1 mV. The decision bench reads 1.29 ns at ss_hot, 1.66 ns at ss_hot_lowrc and 1.77 ns at ss_cold at 1 mV.

![Decision time against overdrive](decision_time.png)

## 6. Input

The switched input draws charge through the source resistance, so the sampled difference is smaller than the source difference and the transitions, referred to the source, lie slightly outside the ideal levels. The ramp fits the pins' difference against the source's at the sampling edges, with the results in the following table. The equivalent differential input resistance is that of a resistor across the pins that would give the same loss through 2 x 1 kOhm.

| Corner | Gain loss through 1 kOhm | Equivalent differential input resistance |
|---|---|---|
| tt | 2.86 % | 67.9 kOhm |
| ss_hot | 4.10 % | 46.7 kOhm |
| ss_hot_lowrc | 3.57 % | 54.0 kOhm |
| ss_cold | 5.62 % | 33.6 kOhm |
| ff_cold | 2.09 % | 93.6 kOhm |

The pins at the clock edge are not quite what the input capacitors keep. The model takes its gain from comparator 7's trip point on the converter's shared pins (section 9), which gives a loss of 2.5 % at tt and 6.3 % at ss_cold, and that is the loss that the transition levels carry.

The input pins take switching kicks from the input gates' charge at every phase edge, which a driver sees. With a steady input through 1 kOhm the pins move as the following table gives (pin_disturbance bench). The dip misses the project's own bound of 225 mV at every corner, and the input pfets' drain junctions, whose n-wells the pins tie, reach up to 516 mV forward. The residue at the sampling instant is what is left of the kicks when P1E falls.

| Corner | Dip below the source (mV) | Rise above (mV) | Residue at sampling, common mode and differential (mV) | Junction forward bias (mV) |
|---|---|---|---|---|
| tt | 325 | 414 | 1.3, 4.6 | 502 |
| ss_hot | 304 | 328 | 0.8, 5.2 | 473 |
| ss_hot_lowrc | 306 | 327 | 0.4, 4.4 | 473 |
| ss_cold | 379 | 306 | 7.6, 4.7 | 490 |
| ff_cold | 354 | 486 | 2.8, 4.0 | 516 |

## 7. Input range and overload

Each input pin is specified from 0.75 to 1.05 V, the range over which the input gates are sized and judged (5.49 kOhm at most at ss_cold). A 200 mV overdrive is recovered in one cycle at every corner: the 5 mV decisions after it are all right, and the next trip point moves by at most 2.81 mV (ss_cold). After a 400 mV step the next trip point moves by 1.31 mV at tt and 6.64 mV at ss_cold (overload bench, shift_400_mv), so 5 mV decisions right after a 400 mV step at the cold corner can be wrong. The plan review measured inputs at the rails (1.8 and 0 V sources at 1.62 V) on the first cut, which moved the next trip point by 19.5 mV and the taps by up to 209 mV, because the reference pfets' drain junctions forward-bias against their tap-tied wells. Inputs beyond the pins' range are outside the specification.

## 8. Encoder

The encoder replaces each thermometer bit by the majority of itself and its two neighbours (a one below T1 and a zero above T7), counts the ones and registers the count on the falling CLK edge. A single bubble never moves the code by more than one LSB. Two adjacent bubbles one place from the edge can move it by up to three, which no three-input majority removes.

Its self-checking bench in Icarus drives it from the model with rising and falling ramps from -225 to +225 mV at 0.5 mV a conversion and five sines, 5864 judged conversions, and injects 267 single and 24 double bubbles, both kinds at every position. Its reference is written from the function, not from the RTL. The reset test asserts rst_n 201 times, asynchronously and on clock edges, with unknown inputs and states, and fails on any unknown output after reset. Both report no failure. The stock OpenROAD flow on sky130_fd_sc_hd builds it in a 45 by 45 um die with 44 cells, timed at the ss 100 C 1.60 V and ff -40 C 1.95 V libraries with a 5 % derate. The inputs are constrained to the window in which T is stable at the clock pin (4.5 ns after the previous falling edge to 1.3 ns after the capturing one) and D carries 2 ns of output delay into 5 fF.

## 9. Model

`model/wolvane.sv` is a real-number SystemVerilog model of the converter. The ladder's taps follow from its segment resistances and the 10 Ohm reference sources. Each comparator trips where the sampled difference reaches its tap difference plus its offset. The sample is the source difference times the input gain through the shared source resistance, pulled towards the previous sample by the memory. The latch decides after t_1mv + tau ln(1 mV / overdrive), a decision slower than the latch window is lost, and the SR stage holds T until the next decision. The phases set the sampling instant, PL and the latch window from the CLK edges.

Its parameters come from block runs at the same corner, in one deck of the ladder, the bias, the phase generator and seven extracted comparators, each on its own input through 7 kOhm. The taps come from the ladder's operating point. The trip points are searched in lockstep, each half of the comparators with its partner comparator on the same input so that the taps carry the converter's charge. The gain is comparator 7's trip point on its own pins over its trip point with the pins joined into the converter's shared pins, and the memory comes from a search after a level 50 mV lower. The model bench then searches the whole converter's seven transitions and compares. The following table gives the gap and the model's parameters at each corner. The searches resolve a trip point to +-0.375 mV, so the memory is resolved to 0.75 % of the 50 mV step, and it reads 0 where the shift is smaller than that. The input memory row of the overload bench measures it after 200 mV directly.

| Corner | Gap to the transistors (mV) | Input gain | Memory (%) | tau (ps) |
|---|---|---|---|---|
| tt | 0.56 | 0.975 | 0.0 | 91 |
| ss_hot | 0.56 | 0.961 | 0.0 | 153 |
| ss_hot_lowrc | 0.94 | 0.970 | 0.0 | 167 |
| ss_cold | 3.19 | 0.937 | 1.5 | 256 |
| ff_cold | 0.56 | 0.985 | 0.0 | 50 |

With 30 fixed-seed samples of comparator and ladder mismatch, the model's largest transition error from ideal was 13.0 mV at ss_cold (mean of the samples' largest errors 8.4 mV) and 10.3 mV at ss_hot_lowrc (mean 5.9 mV), against the specification's 25 mV.

## 10. Design at 1.8 V

The comparators follow the auto-zeroed preamplifier-plus-latch comparators of read-channel flash converters (EECS 240 Analog Integrated Circuits, Topic 15: Comparators, sections Latch with Preamp and Comparator with Auto-Zero, and the paper by Mehr and Singer that they cite). Four things changed on the way to SKY130 at 1.8 V.

1. Latch offset calls for a total preamplifier gain near 8. The latch pairs at 4/0.3 are budgeted at 8 mV of offset, and the specification's 3 mV of residual offset needs that divided by about 4 to 5 at the latch instant, after the capacitive dividers and the settling at PL have taken their share. With the 60 uA tails that power allows, the gain from the input to the latch at PL is 2.1 to 2.7 at ss_hot_lowrc and 5.2 to 6.7 at ss_cold (offset bench, 30 samples each), and the offset sigma meets its row at 2.87 mV.
2. The optimum number of stages is about 1.2 ln A (same notes, section Optimum Number of Stages), which for a gain of 8 is 2.5. It is rounded down to two resistively loaded stages, because the optimum is shallow and a third stage costs a tail current, a coupling capacitor and its auto-zero switches.
3. The switches are transmission gates whose pfets sit in their own n-wells tied to the driven side. Between 0.8 and 1.0 V at the slow, cold corner a plain 5/0.15 nfet measured 460 kOhm and a pfet with its well at VDD 160 kOhm in the plan review, while a pfet with its well on its source measured 21 kOhm. The input gates (40/0.15 pfet, 10/0.15 nfet) measure at most 5.49 kOhm and the reference gates (60/0.15, 15/0.15) 3.65 kOhm at ss_cold.
4. The storage capacitors are MIM (cap_mim_m3_1): 34 fF at the input and 100 fF for each coupling capacitor, so the dividers do not depend on the voltage that they hold.

## 11. Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise figure is an estimate from .noise. It adds the kT/C noise sampled on the input capacitors, the noise stored on the two coupling capacitors at the end of auto-zero, and the amplifying chain's noise in the amplify phase, all referred to the input by the measured gains. It leaves out the latch's own noise and the finite amplify time. The estimate is given in the following table. The goal of 1 mV rms is missed at ss_hot_lowrc, where the 60 uA tails give the least gain.

| Corner | tt | ss_hot | ss_hot_lowrc | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Input-referred noise (mV rms) | 0.91 | 0.87 | 1.15 | 0.75 | 0.97 |

## 12. Layout

The comparator covers 5642 um2 (`layout/comparator.tcl`, drawn by Magic). Its halves are mirrored, the input pairs are common-centroid, the latch and the loads are interdigitated, and the phase and bias trunks on metal 3 are shielded by supply lines between them. It is clean in Magic's DRC and the kit's KLayout deck and matches its schematic in netgen. The plot reads from the sampler on the left to the latch on the right.

![Comparator layout](comparator_layout.png)

## 13. Known limitations

- The input pins dip 304 to 379 mV below the source at the phase edges, against the project's own bound of 225 mV (section 6). Three attempts in the phase generator are recorded, and the fix needs dummy devices at the sampler, which is part of the drawn comparator.
- The taps dip by about 250 mV at each P2 rise and are 60 to 80 mV below their DC values when PL rises at tt. The comparators' thresholds hold because the dip is the same at tap k and tap 8-k, so they rest on the symmetry of the ladder and its loads (design notes, section 21). No row bounds the tap error at PL.
- The noise goal is missed at ss_hot_lowrc (section 11).
- Only the comparator is drawn. The ladder, the bias and the phase generator are simulated with estimated wire loads.
