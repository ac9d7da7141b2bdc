# Wolvane

Wolvane is a 3-bit differential flash ADC hard macro on SKY130 for a low-IF receiver baseband. It converts at 100 MS/s from 1.62 to 1.98 V and -20 to 85 C, with a full scale of 400 mVpp differential around a 0.9 V common mode (one LSB is 50 mV). Each of its seven comparators is an auto-zeroed preamplifier-plus-latch comparator in the manner of high-speed read-channel flash converters: two resistively loaded preamplifiers store their output offsets on MIM coupling capacitors, so no amplifier closes a loop, and a dynamic latch with an SR stage makes the decision. The switches are transmission gates whose pfets sit in n-wells tied to the driven side, because plain gates barely conduct at 0.8 to 1.0 V at the slow, cold corner. Each input gate's nfet is bootstrapped from a MIM capacitor, and each ladder tap is bypassed by about 9 pF of MIM capacitance, so the input pins and the taps stay quiet while the switches move.

Only SIGNOFF PASS from the `signoff` tool is signed off. Every analog block is built at transistor level, the comparator is drawn in Magic and its extracted netlist is simulated in every bench, the thermometer-to-binary encoder runs in the transistor ramp through d_cosim and goes through the kit's OpenROAD flow, and a real-number model carries the mismatch case of the transitions row. Every row of the specification is met. The project's own row on the bootstrap's voltage stress is missed by 50 to 57 mV and listed in `signoff/pending` with three recorded attempts, so the verdict is SIGNOFF OPEN. The datasheet is `doc/datasheet.md`.

## 1. Block diagram

```
  VINP, VINN (1 kOhm) ───────────────┐
  REFP ─┐                            ▼
        ladder ── TAP1..TAP7 ──► sampler ──► preamp 1 ──► preamp 2 ──► latch + SR ──► Tk
  REFN ─┘  8 x 328 Ohm, 9 pF     34 fF, TGs,   76 fF, TGs    76 fF, TGs               k = 1..7
           a tap to VSS           bootstrap
  IBIAS ── bias ── VBN, VAZ ─────────┘──────────────┘────────────┘
  CLK, LATCH_EN ── phase_gen ── P1E P1EB P1 P1B P2 P2B PL ──► all seven comparators
  T1..T7 ── wolvane_encoder (sky130_fd_sc_hd) ── D[2:0]
```

Comparator k compares tap k with tap 8-k, so its threshold is (k-4) x 50 mV and Tk is high when VINP - VINN exceeds it. In the high half of CLK (P1E, P1) the input capacitors track the input through gates whose nfets' gates are lifted about 1.2 to 1.4 V above the input, while every stage input is held at VAZ, so each coupling capacitor stores its stage's output offset. P1E falls first for bottom-plate sampling. In the low half (P2) the input capacitors switch to their taps, and PL fires the latch 1.4 ns later at tt. LATCH_EN low holds the latches in reset and the outputs hold.

The blocks are listed in the table below. Leaf cells are xschem schematics under `xschem/`, the two levels above them are hand-written SPICE under `netlist/`, the encoder is SystemVerilog under `rtl/` and the model under `model/`.

| Cell | Source | Ports |
|---|---|---|
| ladder | xschem/ladder.sch | REFP REFN TAP1..TAP7 VSS |
| bias | xschem/bias.sch | IBIAS VBN VAZ VDD VSS |
| sampler | xschem/sampler.sch | VINP VINN VRP VRN VAZ P1E P1EB P1 P1B P2 P2B GP GN VDD VSS |
| preamp | xschem/preamp.sch | INP INN VBN VAZ P1 P1B OUTP OUTN VDD VSS |
| latch | xschem/latch.sch | INP INN PL Q QB VDD VSS |
| phase_gen | xschem/phase_gen.sch, written by xschem/phase_gen.py | CLK LATCH_EN P1E P1EB P1 P1B P2 P2B PL VDD VSS |
| comparator | netlist/comparator.spice | VINP VINN VRP VRN VAZ VBN P1E P1EB P1 P1B P2 P2B PL OUT OUTB VDD VSS |
| wolvane | netlist/wolvane.spice | VINP VINN REFP REFN IBIAS CLK LATCH_EN T1..T7 VDD VSS |
| wolvane_encoder | rtl/encoder.sv | clk rst_n therm[6:0] code[2:0] (therm[0] is T1, code is D[2:0]) |
| wolvane_model | model/wolvane.sv | vinp vinn (real) clk latch_en therm[6:0] |

The encoder replaces each thermometer bit by the majority of itself and its neighbours, counts the ones and registers the count on the falling edge of CLK, so D[2:0] carries conversion n after falling edge n + 1. rst_n resets it asynchronously to code 0.

## 2. Results

The figures below come from the whole sign-off run at commit f0d30ff (`.ci/run` in a clean clone, which runs `make test` and `signoff run` on every configuration, on 8 cores). Every bench ran the drawn comparator, extracted by Magic through `signoff extract` with its parallel fingers joined, while the ladder, the bias and the phase generator are schematics with estimated wire loads at the top level. The kit's models are binned by device width, so each joined device is simulated as a single wide transistor, and the figures read more tail current and gain and a faster decision than the drawn fingers give (datasheet, section 4, with runs on the fingers as drawn). signoff prints these rows as "met on the schematic" and notes that the ladder, the bias, the phase generator and the kit cells of the benches were simulated with no layout extracted. The worst corner is given. Benches drive the inputs through 1 kOhm, the references through 10 Ohm and CLK through a kit inverter, and load T1..T7 with a kit inverter input. Transition levels are referred to the source voltage behind the 1 kOhm.

| Row | Figure | Limit | Worst corner | Source |
|---|---|---|---|---|
| codes_typical | 8 codes | at least 8 | tt | ramp, extracted comparator, codes from the encoder's D[2:0] |
| codes | 8 codes | at least 8 | every corner | same |
| dnl | 0.038 LSB | at most 0.5 | ss_hot | same |
| offset_sigma | 1.90 mV | at most 3 | ss_hot_lowrc, 30 samples | offset bench, extracted comparator 4 among six samplers |
| transitions | 16.8 mV | at most 25 | ss_cold, 30 samples | model_mc: model with block runs on the extracted comparator |
| decision_time | 1.98 ns | at most 2.5 | ss_hot_lowrc | decision bench, extracted comparator |
| overload_recovery | 0 errors | 0 | every corner | overload bench, extracted comparator |
| kickback | 0.055 mV | at most 10 | ff_cold | kickback bench, extracted comparators |
| power | 3.102 mW | at most 3.6 | tt | ramp, extracted comparators, net of every source |
| model_agreement | 0.94 mV | at most 5 | ss_hot | model bench: model against the whole converter |
| encoder_bench | 0 failures | 0 | one run | encoder bench and reset test, Icarus |
| encoder_setup | 0.87 ns | at least 0 | slow library corner | OpenROAD flow, routed, window from the transistor ramps |
| encoder_hold | 0.69 ns | at least 0 | slow library corner | OpenROAD flow, routed |
| encoder_routing | 0 | 0 | one run | OpenROAD flow, routed |
| speed_125 (stretch) | 0.024 LSB | at most 0.5 | ss_hot | ramp_fast, extracted comparator |
| noise (stretch) | 1.024 mV, missed | at most 1 | ss_hot_lowrc | .noise estimate, extracted comparator |

The project adds rows of its own, listed in the next table, for the switches, the outer trip points, the memory of the previous sample, the phase generator's timing, the input pins, the taps, the own-well junctions, the bootstrap's voltages and the delivered power. Stretch rows are printed and gate nothing.

| Row | Figure | Bound | Worst corner |
|---|---|---|---|
| tg_input_resistance | 2.08 kOhm, 2.14 kOhm at 3542c87 | at most 6 | ss_cold |
| tg_reference_resistance | 3.18 kOhm | at most 4 | ss_cold |
| outer_trip_common_mode | 8.25 mV | at most 15 | ss_cold |
| input_memory | 2.44 mV | at most 3 | ss_cold |
| phase_p1_high | 4.43 ns | at least 4.0 | ss_hot |
| phase_amplify | 2.21 ns | at least 2.0 | ss_hot |
| phase_latch_window | 2.50 ns | at least 2.0 | ss_hot |
| phase_p1_p2_gap | 0.19 ns | at least 0.08 | ff_cold |
| phase_p2_p1e_gap | 0.18 ns | at least 0.08 | ff_cold |
| phase_p1e_lead | 0.16 ns | at least 0.08 | ff_cold |
| phase_pl_end | 0.092 ns | at least 0.05 | ff_cold |
| pin_dip | 202.8 mV | at most 225 | ff_cold |
| tap_error_pl | 7.77 mV | at most 10 | ss_hot_lowrc |
| junction_forward | 314 mV | at most 400 | ss_hot_lowrc |
| boot_stress_margin | -56.6 mV, missed | at least 0 | ff_cold |
| power_delivered | 3.164 mW | at most 3.25 | tt |
| power_delivered_stretch (stretch) | 3.164 mW, missed | at most 3.0 | tt |
| offset_sigma_stretch (stretch) | 1.90 mV | at most 2.0 | ss_hot_lowrc, 30 samples |
| gain_at_pl_stretch (stretch) | 2.77, missed | at least 4.3 | ss_hot_lowrc, every one of 30 samples |

The input gate's figure was taken with the boost read on one comparator with ideal phases. From commit 3542c87 the tg_resistance bench reads the boost in the whole converter, with its phase generator and the pins through 1 kOhm, and gives 2.14 kOhm at ss_cold (`signoff sim signoff/wolvane.toml tg_resistance --corner ss_cold`).

The same run printed the figures in the next table, which no row bounds. The input's gain loss through the source and its equivalent differential input resistance are fitted from the pins against the source at the sampling edges of the ramp, and the margins of T are taken to the encoder's capture edge.

| Figure | tt | Worst |
|---|---|---|
| Input gain loss through 1 kOhm | 2.05 % | 9.48 % at ss_cold |
| Equivalent differential input resistance | 95.7 kOhm | 19.1 kOhm at ss_cold |
| Pins' swing, peak to peak | 202 mV | 262 mV at ff_cold |
| Taps' swing, peak to peak | 14.1 mV | 18.3 mV at ff_cold |
| REFP and REFN peak current | 0.101 and 0.094 mA | 0.127 and 0.117 mA at ff_cold |
| Residue at the sampling instant, differential | 2.3 mV | 11.6 mV at ss_cold |
| Gain at PL, 30 samples | | 2.77 to 3.26 at ss_hot_lowrc |
| Trip shift after a 400 mV overdrive | 0.94 mV | 6.64 mV at ss_cold |
| Setup and hold margin of T at the encoder's capture edge | 6.44 and 3.11 ns | 4.36 ns (ss_hot_lowrc) and 2.15 ns (ff_cold) |
| Model against the whole converter | 0.56 mV | 0.94 mV at ss_hot |

With +75 mV at the input, the first conversion after power-up and the first after LATCH_EN rises carry the right code at tt and ss_cold, and T1..T7 hold it from 7.9 ns and 9.3 ns after time zero, and from 6.9 ns and 8.3 ns after LATCH_EN rises. With the supply, the references and the bias rising from zero over 10 ns, the codes are right from conversion 4 at tt and conversion 5 at ss_cold, read 55 and 65 ns after the supplies start (`signoff sim signoff/wolvane.toml first_valid --corner tt,ss_cold`, at commit f0d30ff).

The drawn comparator passes `signoff run signoff/comparator.toml` (SIGNOFF PASS in the same run): DRC in Magic and in the kit's KLayout deck, LVS in netgen, extraction, its own row of eight +/-2 mV decisions at tt, ss_cold and ff_cold, and the planted layout fault. It covers 5091 um2. The plot below is made by `make layout-plot` and reads from the sampler on the left to the latch on the right.

![Comparator layout](doc/comparator_layout.png)

The transfer curve and transition errors at tt below were made by `make plots` from the run at commit f0d30ff (extracted comparator, tt, 1.8 V, 27 C, 100 MS/s), with the ramp's levels, the model bench's search of the whole converter and the model's levels. The datasheet holds the other plots.

![Transfer curve at tt](doc/transfer_tt.png)

`make crossings` runs the short benches at the crossings of the specification's ranges, outside CI, with sf and fs at 1.62 V and both temperatures and with REFP and REFN through 0 and 10 Ohm exchanged, and `doc/crossings.md` holds what it printed, naming its commit. At commit f0d30ff every row held at the ten crossings except four. The decision time at 1 mV read 3.13 ns at ss_cold_lowrc against 2.5 ns, the input memory 3.56 mV there against 3 mV, and the input gate 11.5 kOhm at fs_hot_1v62 against 6 kOhm, where its bootstrap reached only 0.86 V of boost. The first three are listed in `signoff/pending`. phase_amplify read 1.04 to 2.05 ns at the fast crossings, which its row leaves out, because the amplify delay is made of long devices that slow down with the preamplifiers (design notes, section 17). With REFP and REFN through 0 and 10 Ohm exchanged, the whole converter's transitions moved by at most 0.75 mV at tt and ss_cold, against the 1.4 mV that the review measured on comparator 1's reference difference before the taps were bypassed.

## 3. Use

The project needs ngspice, xschem, Magic, Netgen and KLayout, Icarus Verilog, Verilator with a C++ compiler (for ngspice's vlnggen, which builds the encoder for d_cosim), Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which judges every figure against the specification. Only SIGNOFF PASS from `signoff` is signed off. The measurement package needs numpy alone, so scipy, which the specification names, is not installed. The commands are listed in the table below.

| Command | What it does |
|---|---|
| `make layout` | draws the comparator with `layout/comparator.tcl` into `build/layout/comparator.gds` |
| `make extract` | extracts it through `signoff extract` and joins its parallel fingers for the benches |
| `make ramp` | netlists the leaves, converts the ramp at tt and prints the codes, and writes `build/ramp_tt.png` |
| `make plots` | writes the datasheet's plots into `doc/` from the last whole run (`SIGNOFF_SPEC`, by default `build/signoff/wolvane/spec`) |
| `make flow` | takes the encoder through the stock OpenROAD flow under `build/flow` and prints its slack and violations |
| `make encoder-bench` | runs the encoder's self-checking bench and its reset test in Icarus |
| `make layout-plot` | writes `doc/comparator_layout.png` (needs a Python with the klayout module, `PYTHON_EXE`) |
| `make crossings` | runs the short benches at the crossings of the ranges and writes `doc/crossings.md`, outside CI |
| `make offset-compare` | runs the previous and the present trip search on the same samples, outside CI |
| `make offset-seeds` | runs the offset bench on a second set of 30 seeds (10001 to 10030) at ss_hot_lowrc and writes `doc/offset_seeds.md`, outside CI |
| `make test` | the test command: netlists, layout and extraction, the pytest suite, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make test` in a clean clone. The whole run at commit f0d30ff took 174.9 CPU minutes in 31 min 44 s on 8 cores, over the 150 CPU minutes of its budget (`doc/cpu_budget.md`).

## 4. Sign-off

`signoff/wolvane.toml` lists the leaf cells, the benches, the project's own rows and the planted faults, and includes `signoff/wolvane.limits.toml`, the specification's locked limits, which only the specification's owner edits. `signoff/pending` lists every row not met and every part not built yet, each with its reason, and CI prints it. `signoff/comparator.toml` signs off the drawn comparator alone, with its layout checks, its own row and the planted layout fault. Each planted fault is a patch under `tests/faults/` that signoff applies to a copy of the project, and the following table lists them.

| Patch | Slip | Caught by |
|---|---|---|
| amplify_delay_short.patch | the phase generator's amplify delay made of short devices | phase_amplify at ss_hot and ss_hot_lowrc |
| reference_tap_slip.patch | comparator 2's VRN on tap 5 in place of tap 6 in the top level | model_agreement at every corner |
| encoder_padding_order.patch | the bubble correction's padding in the wrong order | encoder_bench |
| pair_drain_sign.patch | the comparator's input pair drains crossed in the layout | LVS of signoff/comparator.toml |

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on that list.

## 5. Files

The tree is laid out as the table shows.

| Path | Content |
|---|---|
| xschem/ | leaf schematics, and the script that writes the phase generator's |
| netlist/ | hand-written comparator and top level |
| rtl/ | the encoder, its d_cosim wrapper and its two Icarus benches |
| model/ | the real-number model and its transition search |
| flow/ | the encoder's OpenROAD flow script, configuration and constraints |
| layout/ | Magic Tcl script of the comparator, the finger-joining script and the layout plot |
| benches/ | ngspice testbenches; `benches/include/` holds the shared fixture and the trip-point search, `benches/model/` the model's block-run deck and lockstep search |
| wolvane/ | Python measurement package run as the benches' post scripts and commands (model benches, encoder bench, flow reports), and the plots |
| tests/ | pytest suite of the measurement package, the build's kit check and the resistor noise check, with its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| crossings/ | configuration of the crossing runs |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, CPU budget, crossing runs, attempts at missed rows and plots |
