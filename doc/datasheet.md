# Wolvane datasheet

3-bit differential flash ADC hard macro, SKY130, 100 MS/s, 1.62 to 1.98 V, -20 to 85 C

## 1. Description

Wolvane converts a differential input of 400 mVpp around a 0.9 V common mode into a 3-bit code at 100 MS/s. One LSB is 50 mV, and the seven transitions lie at -150, -100, -50, 0, 50, 100 and 150 mV. Seven comparators compare the input with the taps of a resistor ladder between REFP and REFN, and an encoder turns their thermometer code into binary with bubble correction.

Each comparator is an auto-zeroed preamplifier-plus-latch comparator. In the high half of CLK the input capacitors track the input while every stage input is held at VAZ, so each MIM coupling capacitor stores its stage's output offset. P1E falls first for bottom-plate sampling. In the low half the input capacitors switch to their taps, two resistively loaded preamplifiers amplify the difference, and PL fires a dynamic latch, whose SR stage holds the decision Tk until the next one. The switches are transmission gates whose pfets sit in n-wells tied to the driven side. Each input gate's nfet is bootstrapped from a MIM capacitor, so its gate rides about 1.2 to 1.4 V above the input in track, and each ladder tap is bypassed to VSS by about 9 pF of MIM capacitance, so the taps stay within a few millivolts of their DC values while the reference gates switch.

```
  VINP, VINN ────────────────────────┐
  REFP ─┐                            ▼
        ladder ── TAP1..TAP7 ──► sampler ──► preamp 1 ──► preamp 2 ──► latch + SR ──► Tk
  REFN ─┘  8 x 328 Ohm, 9 pF     34 fF, TGs,   76 fF, TGs    76 fF, TGs               k = 1..7
           a tap to VSS           bootstrap
  IBIAS ── bias ── VBN, VAZ ─────────┘──────────────┘────────────┘
  CLK, LATCH_EN ── phase_gen ── P1E P1EB P1 P1B P2 P2B PL ──► all seven comparators
  T1..T7 ── wolvane_encoder (sky130_fd_sc_hd) ── D[2:0]
```

Comparator k compares tap k with tap 8-k, so Tk is high when VINP - VINN exceeds (k-4) x 50 mV. The analog macro is built at transistor level in nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The comparator is drawn in Magic and every figure below that involves it is simulated on its extracted netlist with its parallel fingers joined into one device each, while the ladder, the bias and the phase generator are simulated from their schematics with estimated wire loads. The kit's models are binned by device width, so each joined device is simulated as a single wide transistor, and the figures read more tail current and gain and a faster decision than the drawn fingers give (section 4). The encoder is synthesisable SystemVerilog taken through the kit's OpenROAD flow on sky130_fd_sc_hd.

Every figure in this datasheet comes from the whole sign-off run at commit f0d30ff (`.ci/run` in a clean clone, which runs `make test`), unless it names another run. Transition levels are referred to the source voltage behind the benches' 1 kOhm input resistors, never to the pins.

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

The following table gives every row of the specification with its limit, the figure at the worst corner and its source. Every binding row is met. Of the two goals, the noise is missed at ss_hot_lowrc. "Extracted" means that the comparator is its extracted netlist and the other blocks their schematics.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Codes on the slow ramp, typical | at least 8 | 8 | tt | transistors, extracted |
| Codes on the slow ramp, every corner | at least 8 | 8 | every corner | transistors, extracted |
| DNL, 200-conversion ramp at 100 MS/s | within +-0.5 LSB | 0.038 LSB | ss_hot | transistors, extracted |
| Residual offset after auto-zero, sigma of 30 runs | at most 3 mV | 1.90 mV | ss_hot_lowrc | transistors, extracted, comparator 4 among six samplers |
| Transition error, 30 runs of comparator and ladder mismatch | within +-25 mV | 16.8 mV | ss_cold | model, with block runs on the extracted comparator |
| Decision time at 1 mV overdrive | at most 2.5 ns | 1.98 ns | ss_hot_lowrc | transistors, extracted |
| Overload recovery, 5 mV after 200 mV opposite | no wrong decision | 0 errors | every corner | transistors, extracted |
| Latch kickback on the taps | at most 10 mV | 0.055 mV | ff_cold | transistors, extracted |
| Power at 100 MS/s, 1.8 V, 27 C | at most 3.6 mW | 3.102 mW | tt | transistors, extracted |
| Model against transistor transition levels | within 5 mV | 0.94 mV | ss_hot | model against the whole converter, extracted |
| Encoder bench around the model, with the reset test | no failure | 0 | one run | Icarus |
| Encoder setup slack, slow and fast, 5 % derate | at least 0 | 0.87 ns | slow library corner | OpenROAD, routed |
| Encoder hold slack, slow and fast, 5 % derate | at least 0 | 0.69 ns | slow library corner | OpenROAD, routed |
| Encoder routing, DRC and antenna violations | 0 | 0 | one run | OpenROAD, routed |
| 125 MS/s DNL (goal) | within +-0.5 LSB | 0.024 LSB | ss_hot | transistors, extracted |
| Input-referred noise (goal) | at most 1 mV rms | 1.024 mV, missed | ss_hot_lowrc | estimate from .noise, extracted |

The offset sigma meets its row, at 1.90 and 2.32 mV on two seed sets of 30 samples at ss_hot_lowrc on the joined netlist (the second from `make offset-seeds` at commit 18db336, in the record Wolvane offset on a second seed set). The gain from the input to the latch at PL is 2.8 to 3.3 at ss_hot_lowrc, 5.4 to 6.3 at ss_hot and 6.5 to 8.1 at ss_cold (offset bench, 30 samples each). At ss_hot_lowrc the extracted wiring on the plates and the stage inputs takes the plate divider to 0.50 and each coupling divider to about 0.75, where the schematic gives 5.1 to 6.6 (design notes, sections 28 and 32).

The drawn fingers give less current and gain than the joined netlist. The following table compares the two in single-bench runs on a copy of the project at commit 2a9f5d7: "Joined" with the configuration as committed, "Drawn" with the comparator's `extracted` key set to Magic's netlist as written, every finger its own device. The offset and gain rows use the project's two seed sets, the CI seeds and seed 1 (`signoff sim signoff/wolvane.toml offset --corner ss_hot_lowrc`, with `--samples 30 --seed 1` for the second, and `crossings/crossings.toml` for ss, 1.62 V, -20 C with low passives); the tails come from power_split and the decision time from the decision bench. The joined runs repeat the whole run's 1.90 mV and the second seed set's 2.32 mV.

| Figure | Corner | Joined | Drawn |
|---|---|---|---|
| Preamplifier tails, 14 (mW) | tt | 1.604 | 1.324 |
| Gain at PL, 60 samples | ss_hot_lowrc | 2.69 to 3.47 | 1.87 to 2.40 |
| Offset sigma, two seed sets (mV) | ss_hot_lowrc | 1.90, 2.32 | 2.06, 1.99 |
| Offset sigma, two seed sets (mV) | ss, 1.62 V, -20 C, low passives | 1.99, 2.19 | 1.72, 2.84 |
| Decision time at 1 mV (ns) | ss_hot_lowrc | 1.97 | 2.09 |

A run outside the project, on the whole converter with other seeds, whose output the project does not keep, read an offset sigma of 2.95 mV at ss_hot_lowrc and 3.19 mV at ss, 1.62 V, -20 C with low passives on the fingers as drawn. The row is met on both netlists at the project's corners, but the drawn fingers' sigma reaches 2.84 mV at that crossing on the project's seeds and 2.95 to 3.19 mV in the outside run, so the drawn comparator's margin is smaller than the joined figures show.

The ramp at each corner gives the figures in the following table. The transitions are read from the code density of 200 conversions on a 2 mV grid, so each carries up to 1 mV of the grid, and they are referred to the source, so they carry the gain lost through the source's 1 kOhm (section 6).

| Corner | DNL (LSB) | Largest transition error (mV) | Power, net (mW) | Power, delivered (mW) |
|---|---|---|---|---|
| tt | 0.027 | 2.01 | 3.102 | 3.164 |
| ss_hot | 0.038 | 6.02 | 2.624 | 2.675 |
| ss_hot_lowrc | 0.025 | 8.02 | 2.647 | 2.715 |
| ss_cold | 0.025 | 8.02 | 2.622 | 2.678 |
| ff_cold | 0.027 | 4.01 | 3.635 | 3.710 |

The transfer curve and the transition errors at tt are plotted below, from the ramp, from the model bench's search of the whole converter and from the model.

![Transfer curve and transition errors at tt](transfer_tt.png)

The 30 offset samples of comparator 4 at each slow corner are plotted below.

![Offset histogram](offset_histogram.png)

The project adds rows of its own for the switches, the outer trip points, the memory of the previous sample, the phase generator, the input pins, the taps, the junctions, the bootstrap's voltages and the delivered power, listed in the following table. Stretch rows are printed and gate nothing. The input gate's boost was read on one comparator with ideal phases in that run, and from commit 3542c87 in the whole converter (`signoff sim signoff/wolvane.toml tg_resistance --corner ss_cold`).

| Row | Bound | Figure | Worst corner |
|---|---|---|---|
| Input-gate resistance over 0.75 to 1.05 V, at its bootstrap's boost | at most 6 kOhm | 2.08 kOhm (2.14 kOhm at commit 3542c87) | ss_cold |
| Reference-gate resistance over 0.8 to 1.0 V | at most 4 kOhm | 3.18 kOhm | ss_cold |
| Trip error of comparators 1 and 7 at 0.85 and 0.95 V common mode | at most 15 mV | 8.25 mV | ss_cold |
| Trip shift after a 200 mV overdrive | at most 3 mV | 2.44 mV | ss_cold |
| P1 high | at least 4.0 ns | 4.43 ns | ss_hot |
| P2 rise to PL rise | at least 2.0 ns | 2.21 ns | ss_hot |
| PL high | at least 2.0 ns | 2.50 ns | ss_hot |
| P1 fall to P2 rise | at least 0.08 ns | 0.19 ns | ff_cold |
| P2 fall to P1E rise | at least 0.08 ns | 0.18 ns | ff_cold |
| P1E fall to P1 fall | at least 0.08 ns | 0.16 ns | ff_cold |
| PL fall to P2 fall | at least 0.05 ns | 0.092 ns | ff_cold |
| Input pin dip below its source | at most 225 mV | 202.8 mV | ff_cold |
| Largest tap error at PL after ten conversions | at most 10 mV | 7.77 mV | ss_hot_lowrc |
| Largest forward bias of an own-well pfet junction | at most 400 mV | 314 mV | ss_hot_lowrc |
| Supply less the largest voltage across a bootstrap device | at least 0 mV | -56.6 mV, missed | ff_cold |
| Power delivered at tt | at most 3.25 mW | 3.164 mW | tt |
| Power delivered at tt (stretch) | at most 3.0 mW | 3.164 mW, missed | tt |
| Offset sigma at ss_hot_lowrc (stretch) | at most 2.0 mV | 1.90 mV | ss_hot_lowrc |
| Gain at PL, every sample (stretch) | at least 4.3 | 2.77, missed | ss_hot_lowrc |

The bootstrap's terminal pairs that sit at exactly the supply in amplify, such as KBP at VDD against the boot gate at 0, are pushed 50 to 57 mV past it for 60 to 80 ps by the phase edges. The boosted levels stay inside the supply. Three attempts are recorded and the row stays open (design notes, section 30).

## 5. Timing

The phases come from the 50 % CLK through the phase generator, as the following table gives at tt and at the corners that bound them (phase_timing bench, seven extracted comparators as load).

| Interval | tt | Bound corner |
|---|---|---|
| P1 high (track and auto-zero) | 4.62 ns | 4.43 ns at ss_hot |
| P1E fall to P1 fall | 0.22 ns | 0.16 ns at ff_cold |
| P1 fall to P2 rise | 0.25 ns | 0.19 ns at ff_cold |
| P2 rise to PL rise (amplify) | 1.35 ns | 2.21 ns at ss_hot (at least 2.0) |
| PL high (latch window) | 3.41 ns | 2.50 ns at ss_hot |
| PL fall to P2 fall | 0.13 ns | 0.092 ns at ff_cold |
| P2 fall to P1E rise | 0.24 ns | 0.18 ns at ff_cold |

The phases at tt are plotted below.

![Clock phases at tt](phases_tt.png)

The input is sampled when P1E falls, 0.32 ns after CLK falls at tt and 0.44 ns at ss_cold (the model bench's block runs). The boot gate of each input nfet rises with P1 and falls with P1E, 0.25 ns before P1B rises. PL rises 2.14 ns after CLK falls at tt and 3.17 ns at ss_cold, and T settles within the decision time after it. The encoder registers T on the next falling CLK edge, so D[2:0] carries conversion n after falling edge n + 1, one cycle of latency. The ramp bench runs the encoder through d_cosim at every corner and reads the codes from D[2:0]. Its least margins of T to the capture edge are given in the following table, setup being the time from the last crossing of any T to the edge and hold the time from the edge to the next crossing.

| Corner | Setup margin (ns) | Hold margin (ns) |
|---|---|---|
| tt | 6.44 | 3.11 |
| ss_hot | 4.37 | 4.69 |
| ss_hot_lowrc | 4.36 | 4.91 |
| ss_cold | 4.65 | 4.72 |
| ff_cold | 7.73 | 2.15 |

The first conversion is valid. With +75 mV at the input, T1..T7 carry the right code from 7.9 ns after power-up at tt and 9.3 ns at ss_cold, and from 6.9 and 8.3 ns after LATCH_EN rises, so the conversion sampled at the first falling CLK edge after either is good. The SR stages start from a low output. With the supply, the references and the bias current rising from zero over 10 ns, the taps' bypass capacitors charge with the references, and conversion 4 at tt and conversion 5 at ss_cold are the first of an unbroken run of right codes, read 55 and 65 ns after the supplies start, with T1..T7 right from 48.6 and 60.0 ns (`signoff sim signoff/wolvane.toml first_valid --corner tt,ss_cold` at commit f0d30ff). The wake-up time is therefore about 65 ns, six conversions.

The decision time against overdrive, from the model bench's block runs, is plotted below with the exponential fit that the model uses. The decision bench reads 1.46 ns at ss_hot, 1.98 ns at ss_hot_lowrc and 1.89 ns at ss_cold at 1 mV.

![Decision time against overdrive](decision_time.png)

## 6. Input

The switched input draws charge through the source resistance, so the sampled difference is smaller than the source difference and the transitions, referred to the source, lie slightly outside the ideal levels. The ramp fits the pins' difference against the source's at the sampling edges, with the results in the following table. The equivalent differential input resistance is that of a resistor across the pins that would give the same loss through 2 x 1 kOhm.

| Corner | Gain loss through 1 kOhm | Equivalent differential input resistance |
|---|---|---|
| tt | 2.05 % | 95.7 kOhm |
| ss_hot | 6.86 % | 27.2 kOhm |
| ss_hot_lowrc | 7.68 % | 24.0 kOhm |
| ss_cold | 9.48 % | 19.1 kOhm |
| ff_cold | 0.77 % | 258.6 kOhm |

The loss is larger than before the bootstrap at the slow corners, because the boot gate rises through Mbp3 over about a nanosecond there, so the plates start to track later. Mbp3's length trades this against the pin dip at ff_cold (design notes, section 32). At 125 MS/s the shorter track phase takes the loss to 16 % at ss_hot and 24 % at ss_cold (ramp_fast), and the outer transitions lie 20 and 36 mV outside ideal there, while the DNL stays at 0.024 LSB.

The input pins take switching kicks from the gates' and the bootstraps' charge at every phase edge, which a driver sees. With a steady input of -200, 0 and +200 mV through 1 kOhm the pins and taps move as the following table gives (pin_disturbance bench, ten conversions before each reading). The residue at the sampling instant is what is left of the kicks on the pins' difference when P1E falls.

| Corner | Pin dip (mV) | Pin swing, peak to peak (mV) | Residue at sampling, differential (mV) | Junction forward bias (mV) | Tap error at PL (mV) | Tap swing (mV) | REFP, REFN peak (mA) |
|---|---|---|---|---|---|---|---|
| tt | 158.7 | 202.3 | 2.3 | 282.8 | 6.66 | 14.1 | 0.101, 0.094 |
| ss_hot | 89.9 | 124.6 | 8.4 | 271.2 | 7.30 | 11.3 | 0.086, 0.075 |
| ss_hot_lowrc | 73.9 | 108.9 | 9.2 | 314.4 | 7.77 | 14.7 | 0.118, 0.104 |
| ss_cold | 102.7 | 129.2 | 11.6 | 254.8 | 4.91 | 11.0 | 0.085, 0.083 |
| ff_cold | 202.8 | 262.1 | 0.3 | 308.7 | 6.65 | 18.3 | 0.127, 0.117 |

Before the rework the pins dipped by up to 379 mV (whole run at 6968536), and tap 4 swung between 0.43 and 1.41 V at tt while REFP and REFN took peaks of 0.9 to 1.3 mA (the design review of commit 665755d). The taps now hold each comparator's reference difference on their own, and with REFP and REFN through 0 and 10 Ohm exchanged the transitions move by at most 0.75 mV at tt and ss_cold (crossing runs, doc/crossings.md).

## 7. Input range and overload

Each input pin is specified from 0.75 to 1.05 V, the range over which the input gates are sized and judged (2.08 kOhm at most at ss_cold, and 2.14 kOhm with the boost read in the whole converter at commit 3542c87). A 200 mV overdrive is recovered in one cycle at every corner: the 5 mV decisions after it are all right, and the next trip point moves by at most 2.44 mV (ss_cold). After a 400 mV step the next trip point moves by 0.94 mV at tt and 6.64 mV at ss_cold (overload bench, shift_400_mv), so 5 mV decisions right after a 400 mV step at the cold corner can be wrong. Inputs beyond the pins' range are outside the specification.

## 8. Power

The specification's power row takes the net power of every source over whole cycles of the ramp at tt, in which REFN, which takes the ladder current, counts negative. The project's own row takes the power delivered, in which a source that absorbs power counts zero. At tt the net power is 3.102 mW and the delivered power 3.164 mW, against 3.546 and 3.608 mW before the rework. The following table gives where it goes, from the power_split bench, which gives each block its own supply at 0 mV input (`signoff sim signoff/wolvane.toml power_split --corner tt` at commit f0d30ff).

| Consumer | Power at tt (mW) |
|---|---|
| Phase generator: phase lines, switch gates and drivers | 1.007 |
| Preamplifier tails (14) | 1.604 |
| Bootstraps, recharging the boot capacitors from VDD | 0.145 |
| Latches and SR stages | 0.280 |
| Bias | 0.054 |
| VDD in all | 3.090 |
| REFP | 0.079 |
| REFN | -0.061 |
| IBIAS source | 0.036 |
| Net | 3.145 |

The tails are the comparators' current at the operating point, the bootstraps what the comparators draw beyond it with LATCH_EN low, and the latches the rest. The phase generator's share is mostly the charge of the lines and the switch gates, of which the 14 reference pfets of 50 um on P2B are the largest.

VAZ ripples by 93 mVpp at tt. Every stage input on both sides is held at the same VAZ and released by one clock line, so the ripple is stored alike on both sides.

## 9. Encoder

The encoder replaces each thermometer bit by the majority of itself and its two neighbours (a one below T1 and a zero above T7), counts the ones and registers the count on the falling CLK edge. A single bubble never moves the code by more than one LSB. Two adjacent bubbles one place from the edge can move it by up to three, which no three-input majority removes.

Its self-checking bench in Icarus drives it from the model with rising and falling ramps from -225 to +225 mV at 0.5 mV a conversion and five sines, 5864 judged conversions, and injects 267 single and 24 double bubbles, both kinds at every position. Its reference is written from the function, not from the RTL. The reset test asserts rst_n 201 times, asynchronously and on clock edges, with unknown inputs and states, and fails on any unknown output after reset. Both report no failure. The stock OpenROAD flow on sky130_fd_sc_hd builds it in a 45 by 45 um die with 44 cells, timed at the ss 100 C 1.60 V and ff -40 C 1.95 V libraries with a 5 % derate. The inputs are constrained to the window that the transistor ramps give, with 0.5 ns of margin: T changes at the latest 5.64 ns after the previous falling edge (ss_hot_lowrc) and at the earliest 2.15 ns after the capturing one (ff_cold), so the input delay is 6.15 ns at most and 1.65 ns at least. D carries 2 ns of output delay into 5 fF.

## 10. Model

`model/wolvane.sv` is a real-number SystemVerilog model of the converter. The ladder's taps follow from its segment resistances and the 10 Ohm reference sources. Each comparator trips where the sampled difference reaches its tap difference plus its offset. The sample is the source difference times the input gain through the shared source resistance, pulled towards the previous sample by the memory. The latch decides after t_1mv + tau ln(1 mV / overdrive), a decision slower than the latch window is lost, and the SR stage holds T until the next decision. The phases set the sampling instant, PL and the latch window from the CLK edges.

Its parameters come from block runs at the same corner, in one deck of the ladder, the bias, the phase generator and seven extracted comparators, each on its own input through 7 kOhm. The taps come from the ladder's operating point. The trip points are searched in lockstep, each half of the comparators with its partner comparator on the same input so that the taps carry the converter's charge. The gain is comparator 7's trip point on its own pins over its trip point with the pins joined into the converter's shared pins, and the memory comes from a search after a level 200 mV lower, the overdrive of the overload bench. The model bench then searches the whole converter's seven transitions and compares. The following table gives the gap and the model's parameters at each corner. The block searches resolve a trip point to +-0.375 mV, so the memory is resolved to 0.19 % of the 200 mV step.

| Corner | Gap to the transistors (mV) | Input gain | Memory (%) | tau (ps) |
|---|---|---|---|---|
| tt | 0.56 | 0.980 | 0.00 | 101 |
| ss_hot | 0.94 | 0.937 | -0.19 | 163 |
| ss_hot_lowrc | 0.56 | 0.938 | 0.75 | 187 |
| ss_cold | 0.56 | 0.900 | 1.03 | 268 |
| ff_cold | 0.56 | 0.995 | 0.19 | 60 |

model_mc runs the same block deck with 30 fixed-seed samples of comparator and ladder mismatch at ss_hot_lowrc and ss_cold, with every comparator searched on its own input in one search to +-1.5 mV, which the bypassed taps allow within about a millivolt. With them the model's largest transition error from ideal was 16.8 mV at ss_cold (mean of the samples' largest errors 9.8 mV) and 13.1 mV at ss_hot_lowrc (mean 9.2 mV), against the specification's 25 mV. The errors carry the search's +-1.5 mV and the input gain through the shared source, 0.88 to 0.94 at ss_cold.

## 11. Design at 1.8 V

The comparators follow the auto-zeroed preamplifier-plus-latch comparators of read-channel flash converters (EECS 240 Analog Integrated Circuits, Topic 15: Comparators, sections Latch with Preamp and Comparator with Auto-Zero, and the paper by Mehr and Singer that they cite). Four things changed on the way to SKY130 at 1.8 V.

1. Latch offset calls for a total preamplifier gain near 8. The latch pairs are 4/0.6 with 8/0.3 cross-coupled nfets, and the preamplifiers' Miller capacitance is neutralized by an nfet a side whose overlaps face the opposite drain. On the schematic the gain from the input to the latch at PL is 5.1 to 6.6 at ss_hot_lowrc, and the extracted comparator's wiring takes it to 2.8 to 3.3 there and 5.4 to 8.1 at the other slow corners (section 4).
2. The optimum number of stages is about 1.2 ln A (same notes, section Optimum Number of Stages), which for a gain of 8 is 2.5. It is rounded down to two resistively loaded stages, because the optimum is shallow and a third stage costs a tail current, a coupling capacitor and its auto-zero switches.
3. The switches are transmission gates whose pfets sit in their own n-wells tied to the driven side. Between 0.8 and 1.0 V at the slow, cold corner a plain 5/0.15 nfet measured 460 kOhm and a pfet with its well at VDD 160 kOhm in the plan review, while a pfet with its well on its source measured 21 kOhm. The input gates' nfets are bootstrapped, which takes a 1/0.15 nfet with a 1/0.15 pfet to 2.1 kOhm at ss_cold with a charge on the pin of a few fC, where the 40/0.15 own-well pfets of the first version put about 55 fC each on the pin. The reference gates (50/0.15, 30/0.15) measure 3.18 kOhm at ss_cold. The auto-zero gates at VAZ, one load drop below VDD, are pfets alone.
4. The storage capacitors are MIM (cap_mim_m3_1): 34 fF at the input, 76 fF for each coupling capacitor and 52 fF for each boot capacitor, so the dividers and the boost do not depend on the voltage that they hold. The taps' bypass is MIM as well, five 30x30 um capacitors a tap.

## 12. Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise figure is an estimate from .noise. It adds the kT/C noise sampled on the input capacitors, the noise stored on the two coupling capacitors at the end of auto-zero, and the amplifying chain's noise in the amplify phase, all referred to the input by the measured gains. It leaves out the latch's own noise and the finite amplify time. The estimate is given in the following table. The goal of 1 mV rms is missed at ss_hot_lowrc, where the gain is least.

| Corner | tt | ss_hot | ss_hot_lowrc | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Input-referred noise (mV rms) | 0.84 | 0.79 | 1.02 | 0.70 | 0.91 |

## 13. Layout

The comparator covers 5091 um2 (`layout/comparator.tcl`, drawn by Magic). Its halves are mirrored, including the two bootstraps, the input pairs and the neutralizing devices are common-centroid, the latch and the loads are interdigitated, and the phase and bias trunks on metal 3 are shielded by supply lines between them and run only beside the devices that they drive. It is clean in Magic's DRC and the kit's KLayout deck and matches its schematic in netgen. The plot reads from the sampler on the left to the latch on the right.

![Comparator layout](comparator_layout.png)

## 14. Known limitations

- The bootstrap's rail-level terminal pairs exceed the supply by 50 to 57 mV for 60 to 80 ps at the phase edges, against the project's own bound of 0 mV (section 4).
- The gain at PL at ss_hot_lowrc is 2.8 to 3.3 on the extracted comparator with its fingers joined, and 1.9 to 2.4 on the fingers as drawn (section 4), against the plan's 4.3, and the offset sigma there is 1.90 mV on the CI seeds and 2.32 mV on the second seed set.
- The input loses up to 9.5 % of its gain through a 1 kOhm source at the slow corners at 100 MS/s, and 24 % at 125 MS/s at ss_cold (section 6).
- The noise goal is missed at ss_hot_lowrc (section 12).
- At the crossings of the ranges (doc/crossings.md), the decision time at 1 mV is 3.13 ns and the input memory 3.56 mV at ss, 1.62 V, -20 C with low passives, and the input gate measures 11.5 kOhm at fs, 1.62 V, 85 C, where its bootstrap lifts the gate by only 0.86 V. At ss, 1.62 V, -20 C with low passives the offset sigma of the comparator as drawn, with every finger its own device, reads 1.72 and 2.84 mV on the project's two seed sets, and a run outside the project on other seeds read 3.19 mV, above the specification's 3 mV (section 4).
- The taps' bypass takes 35 MIM capacitors of 30x30 um, about 31,500 um2, which the ladder's layout must hold.
- Only the comparator is drawn. The ladder, the bias and the phase generator are simulated with estimated wire loads.
