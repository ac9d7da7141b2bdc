# Wolvane

Wolvane is a 3-bit differential flash ADC hard macro on SKY130 for a low-IF receiver baseband. It converts at 100 MS/s from 1.62 to 1.98 V and -20 to 85 C, with a full scale of 400 mVpp differential around a 0.9 V common mode (one LSB is 50 mV). Each of its seven comparators is an auto-zeroed preamplifier-plus-latch comparator in the manner of high-speed read-channel flash converters: two resistively loaded preamplifiers store their output offsets on MIM coupling capacitors, so no amplifier closes a loop, and a dynamic latch with an SR stage makes the decision. The switches are transmission gates whose pfets sit in n-wells tied to the driven side, because plain gates barely conduct at 0.8 to 1.0 V at the slow, cold corner.

Only SIGNOFF PASS from the `signoff` tool is signed off. Every analog block is built at transistor level, the comparator is drawn in Magic and its extracted netlist is simulated in every bench, and every transistor row of the specification has its bench. The model, the encoder and the datasheet are not built yet, and two rows are missed on the drawn comparator, so the verdict is SIGNOFF OPEN with those parts and rows listed in `signoff/pending`.

## 1. Block diagram

```
  VINP, VINN (1 kOhm) ───────────────┐
  REFP ─┐                            ▼
        ladder ── TAP1..TAP7 ──► sampler ──► preamp 1 ──► preamp 2 ──► latch + SR ──► Tk
  REFN ─┘  8 x 328 Ohm           34 fF, TGs    100 fF, TGs   100 fF, TGs              k = 1..7
  IBIAS ── bias ── VBN, VAZ ─────────┘──────────────┘────────────┘
  CLK, LATCH_EN ── phase_gen ── P1E P1EB P1 P1B P2 P2B PL ──► all seven comparators
```

Comparator k compares tap k with tap 8-k, so its threshold is (k-4) x 50 mV and Tk is high when VINP - VINN exceeds it. In the high half of CLK (P1E, P1) the input capacitors track the input while every stage input is held at VAZ, so each coupling capacitor stores its stage's output offset. P1E falls first for bottom-plate sampling. In the low half (P2) the input capacitors switch to their taps, and PL fires the latch 1.4 ns later at tt. LATCH_EN low holds the latches in reset and the outputs hold.

The blocks are listed in the table below. Leaf cells are xschem schematics under `xschem/`, and the two levels above them are hand-written SPICE under `netlist/`.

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

## 2. Results

The figures below come from the whole sign-off run at commit 6b3b452 (`signoff run signoff/wolvane.toml -j 8` in a clean clone, 12 min 14 s on 8 cores, 81 CPU minutes with the layout's own configuration). Every bench ran the drawn comparator, extracted by Magic through `signoff extract` with its parallel fingers joined, while the ladder, the bias and the phase generator are still schematics with estimated wire loads at the top level. signoff prints these rows as "met on the schematic" and notes that the ladder, the bias, the phase generator and the kit cells of the benches were simulated with no layout extracted. The worst corner is given. Benches drive the inputs through 1 kOhm, the references through 10 Ohm and CLK through a kit inverter, and load T1..T7 with a kit inverter input. Transition levels are referred to the source voltage behind the 1 kOhm.

| Row | Figure | Limit | Worst corner | Source |
|---|---|---|---|---|
| codes_typical | 8 codes | at least 8 | tt | extracted comparator |
| codes | 8 codes | at least 8 | every corner | extracted comparator |
| dnl | 0.148 LSB | at most 0.5 | ss_cold | extracted comparator |
| offset_sigma | 2.08 mV | at most 3 | ss_hot_lowrc, 30 samples | extracted comparator |
| transitions | not built | at most 25 mV | | model (pending) |
| decision_time | 1.63 ns | at most 2.5 | ss_cold | extracted comparator |
| overload_recovery | 0 errors | 0 | every corner | extracted comparator |
| kickback | 0.72 mV | at most 10 | ss_hot | extracted comparator |
| power | 4.02 mW, missed | at most 3.6 | tt | extracted comparator |
| model_agreement | not built | at most 5 mV | | model (pending) |
| encoder rows | not built | | | pending |
| speed_125 (stretch) | 0.153 LSB | at most 0.5 | ss_cold | extracted comparator |
| noise (stretch) | 1.070 mV, missed | at most 1 | ss_hot_lowrc | .noise estimate, extracted comparator |

The project adds rows of its own, listed in the next table, for the switches, the outer trip points, the memory of the previous sample, the phase generator's timing and the disturbance at the input pins.

| Row | Figure | Bound | Worst corner |
|---|---|---|---|
| tg_input_resistance | 5.49 kOhm | at most 6 | ss_cold |
| tg_reference_resistance | 3.65 kOhm | at most 4 | ss_cold |
| outer_trip_common_mode | 11.06 mV | at most 15 | ss_cold |
| input_memory | 2.81 mV | at most 3 | ss_cold |
| phase_p1_high | 4.62 ns | at least 4.0 | ss_hot |
| phase_amplify | 2.28 ns | at least 2.0 | ss_hot |
| phase_latch_window | 2.10 ns | at least 2.0 | ss_hot_lowrc |
| phase_p1_p2_gap | 0.23 ns | at least 0.08 | ff_cold |
| phase_p2_p1e_gap | 0.23 ns | at least 0.08 | ff_cold |
| phase_p1e_lead | 0.28 ns | at least 0.08 | ff_cold |
| phase_pl_end | 0.060 ns | at least 0.05 | ff_cold |
| pin_dip | 381 mV, missed | at most 225 | ss_cold |

The same run printed the figures in the next table, which no row bounds. The input's gain loss through the source and its equivalent differential input resistance are fitted from the pins against the source at the sampling edges of the ramp.

| Figure | tt | Worst |
|---|---|---|
| Input gain loss through 1 kOhm | 2.87 % | 5.62 % at ss_cold |
| Equivalent differential input resistance | 67.7 kOhm | 33.6 kOhm at ss_cold |
| Pin excursion below and above the source | 327 and 415 mV | 381 mV below (ss_cold), 487 mV above (ff_cold) |
| Residue at the sampling instant, common mode and differential | 1.4 and 4.6 mV | 8.1 mV (ss_cold) and 5.3 mV (ss_hot) |
| Input-pfet drain junction forward bias | 507 mV | 520 mV at ff_cold |
| Trip shift after a 400 mV overdrive | 1.31 mV | 6.64 mV at ss_cold |

With +75 mV at the input, the first conversion after power-up and the first after LATCH_EN rises carry the right code at tt and ss_cold, and T1..T7 hold it from 8.2 ns and 9.6 ns after time zero, and from 7.2 ns and 8.6 ns after LATCH_EN rises (`signoff sim signoff/wolvane.toml first_valid --corner tt,ss_cold`, at the same commit).

The drawn comparator passes `signoff run signoff/comparator.toml` (SIGNOFF PASS at commit 6b3b452): DRC in Magic and in the kit's KLayout deck, LVS in netgen, extraction, its own row of eight +/-2 mV decisions at tt, ss_cold and ff_cold, and the planted layout fault. It covers 5642 um2. The plot below is made by `make layout-plot` and reads from the sampler on the left to the latch on the right.

![Comparator layout](doc/comparator_layout.png)

The typical ramp below was made by `make ramp` at commit a779217 (extracted comparator, tt, 1.8 V, 27 C, 100 MS/s). Every code holds 24 to 26 of the 200 conversions.

![Ramp at tt](doc/ramp_tt.png)

`make crossings` runs the short benches at the crossings of the specification's ranges, outside CI, and `doc/crossings.md` holds what it printed, naming its commit.

## 3. Use

The project needs ngspice, xschem, Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which judges every figure against the specification. The measurement package needs numpy alone so far, so scipy, which the specification names, is not installed. The commands are listed in the table below.

| Command | What it does |
|---|---|
| `make layout` | draws the comparator with `layout/comparator.tcl` into `build/layout/comparator.gds` |
| `make extract` | extracts it through `signoff extract` and joins its parallel fingers for the benches |
| `make ramp` | netlists the leaves, converts the ramp at tt and prints the codes, and writes `doc/ramp_tt.png` |
| `make layout-plot` | writes `doc/comparator_layout.png` (needs a Python with the klayout module, `PYTHON_EXE`) |
| `make crossings` | runs the short benches at the crossings of the ranges and writes `doc/crossings.md`, outside CI |
| `make offset-compare` | runs the previous and the present trip search on the same samples, outside CI |
| `make test` | the test command: netlists, layout and extraction, the pytest suite, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make test` in a clean clone. A whole run takes about 13 minutes on 8 cores.

## 4. Sign-off

`signoff/wolvane.toml` lists the leaf cells, the benches, the project's own rows and the planted circuit fault, and includes `signoff/wolvane.limits.toml`, the specification's locked limits, which only the specification's owner edits. `signoff/pending` lists every row not met and every part not built yet, each with its reason, and CI prints it. `signoff/comparator.toml` signs off the drawn comparator alone, with its layout checks, its own row and the planted layout fault. Each planted fault is a patch under `tests/faults/` that signoff applies to a copy of the project. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on that list.

## 5. Files

The tree is laid out as the table shows.

| Path | Content |
|---|---|
| xschem/ | leaf schematics, and the script that writes the phase generator's |
| netlist/ | hand-written comparator and top level |
| layout/ | Magic Tcl script of the comparator, the finger-joining script and the layout plot |
| benches/ | ngspice testbenches; `benches/include/` holds the shared fixture and the trip-point search |
| wolvane/ | Python measurement package run as the benches' post scripts, and the ramp plot |
| tests/ | pytest suite of the measurement package, the build's kit check and the resistor noise check, with its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| crossings/ | configuration of the crossing runs |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table, design notes, CPU budget, crossing runs, attempts at missed rows and plots |
