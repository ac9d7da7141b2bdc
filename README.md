# Wolvane

Wolvane is a 3-bit differential flash ADC hard macro on SKY130 for a low-IF receiver baseband. It converts at 100 MS/s from 1.62 to 1.98 V and -20 to 85 C, with a full scale of 400 mVpp differential around a 0.9 V common mode (one LSB is 50 mV). Each of its seven comparators is an auto-zeroed preamplifier-plus-latch comparator in the manner of high-speed read-channel flash converters: two resistively loaded preamplifiers store their output offsets on MIM coupling capacitors, so no amplifier closes a loop, and a dynamic latch with an SR stage makes the decision. The switches are transmission gates whose pfets sit in n-wells tied to the driven side, because plain gates barely conduct at 0.8 to 1.0 V at the slow, cold corner.

Only SIGNOFF PASS from the `signoff` tool is signed off. This is a first cut: every analog block is built at transistor level and every transistor row of the specification has its bench, but the layout, the model, the encoder and the planted faults are not built yet, so the verdict is SIGNOFF OPEN with those parts listed in `signoff/pending`.

## 1. Block diagram

```
  VINP, VINN (1 kOhm) ───────────────┐
  REFP ─┐                            ▼
        ladder ── TAP1..TAP7 ──► sampler ──► preamp 1 ──► preamp 2 ──► latch + SR ──► Tk
  REFN ─┘  8 x 328 Ohm           34 fF, TGs    100 fF, TGs   100 fF, TGs              k = 1..7
  IBIAS ── bias ── VBN, VAZ ─────────┘──────────────┘────────────┘
  CLK, LATCH_EN ── phase_gen ── P1E P1EB P1 P1B P2 P2B PL ──► all seven comparators
```

Comparator k compares tap k with tap 8-k, so its threshold is (k-4) x 50 mV and Tk is high when VINP - VINN exceeds it. In the high half of CLK (P1E, P1) the input capacitors track the input while every stage input is held at VAZ, so each coupling capacitor stores its stage's output offset. P1E falls first for bottom-plate sampling. In the low half (P2) the input capacitors switch to their taps, and PL fires the latch 1.3 ns later. LATCH_EN low holds the latches in reset and the outputs hold.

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

The figures below come from the sign-off run that `.ci/run` made in a clean clone at commit 5129dc0 (`make test`, whose spec check took 798 s on 8 cores), on the schematic with estimated wire loads. No figure is from an extracted layout yet, although several rows name extracted comparators. The worst corner is given. Benches drive the inputs through 1 kOhm, the references through 10 Ohm and CLK through a kit inverter, and load T1..T7 with a kit inverter input.

| Row | Figure | Limit | Worst corner | Source |
|---|---|---|---|---|
| codes_typical | 8 codes | at least 8 | tt | schematic |
| codes | 8 codes | at least 8 | every corner | schematic |
| dnl | 0.027 LSB | at most 0.5 | ff_cold | schematic |
| offset_sigma | 1.51 mV | at most 3 | ss_hot_lowrc, 30 samples | schematic |
| transitions | not built | at most 25 mV | | model (pending) |
| decision_time | 0.78 ns | at most 2.5 | ss_cold | schematic |
| overload_recovery | 0 errors | 0 | every corner | schematic |
| kickback | 1.28 mV | at most 10 | ss_hot | schematic |
| power | 2.98 mW | at most 3.6 | tt | schematic |
| model_agreement | not built | at most 5 mV | | model (pending) |
| encoder rows | not built | | | pending |
| speed_125 (stretch) | 0.025 LSB | at most 0.5 | ss_cold | schematic |
| noise (stretch) | 1.08 mV | at most 1 | ss_hot_lowrc, missed | .noise estimate on the schematic |

The project adds rows of its own, listed in the next table, for the input gates, the memory of the previous sample and the phase generator's timing.

| Row | Figure | Bound | Worst corner |
|---|---|---|---|
| tg_input_resistance | 5.49 kOhm | at most 6 | ss_cold |
| input_memory | 2.44 mV | at most 3 | ss_cold |
| phase_p1_high | 4.28 ns | at least 4.0 | ss_hot |
| phase_amplify | 2.17 ns | at least 2.0 | ss_hot |
| phase_latch_window | 2.45 ns | at least 2.0 | ss_hot |
| phase_p1_p2_gap | 0.19 ns | at least 0.08 | ff_cold |
| phase_p2_p1e_gap | 0.19 ns | at least 0.08 | ff_cold |
| phase_p1e_lead | 0.20 ns | at least 0.08 | ff_cold |
| phase_pl_end | 0.11 ns | at least 0.05 | ff_cold |

The typical ramp below was made by `make ramp` (schematic, tt, 1.8 V, 27 C, 100 MS/s). Every code holds 25 of the 200 conversions.

![Ramp at tt](doc/ramp_tt.png)

## 3. Use

The project needs ngspice, xschem, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which judges every figure against the specification. The measurement package needs numpy alone so far, so scipy, which the specification names, is not installed. Two commands do the work:

| Command | What it does |
|---|---|
| `make ramp` | netlists the leaves, converts the ramp at tt and prints the codes, and writes `doc/ramp_tt.png` |
| `make test` | the test command: netlists, runs the pytest suite, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make test` in a clean clone. A whole run takes about 15 minutes on 8 cores.

## 4. Sign-off

`signoff/wolvane.toml` lists the leaf cells, the benches and the project's own rows, and includes `signoff/wolvane.limits.toml`, the specification's locked limits, which only the specification's owner edits. `signoff/pending` lists every row not met and every part not built yet, each with its reason, and CI prints it. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on that list.

## 5. Files

The tree is laid out as the table shows.

| Path | Content |
|---|---|
| xschem/ | leaf schematics, and the script that writes the phase generator's |
| netlist/ | hand-written comparator and top level |
| benches/ | ngspice testbenches; `benches/include/` holds the shared fixture and the trip-point search |
| wolvane/ | Python measurement package run as the benches' post scripts, and the ramp plot |
| tests/ | pytest suite of the measurement package and of the build's kit check, with its inputs in `tests/cases/` |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table, design notes, CPU budget and plots |
