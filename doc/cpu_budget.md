# Wolvane CPU budget

## 1. Extracted run

The times below are from the whole sign-off run of `signoff/wolvane.toml` at commit 6b3b452, the first with the drawn comparator extracted into every bench and with every bench's reading fixed. It ran in a clean clone on 8 cores (`signoff run signoff/wolvane.toml -j 8`, one ngspice thread a run). Each run's time is the span between its deck and the last write of its log, taken from the run folders, so it is wall-clock time of a single-threaded run and includes the post script and some contention. The budget column is the plan's.

| Bench | Runs | Slowest run (s) | Budget a run | Seconds in all |
|---|---|---|---|---|
| ramp | 5 | 293 (ff_cold) | 180 | 1352 |
| ramp_fast | 2 | 213 (ss_cold) | 180 | 416 |
| offset | 90 | 22, 19 on average | 12 | 1731 |
| overload | 5 | 304 (ff_cold) | 18 to 90 | 716 |
| phase_timing | 5 | 44 (ss_hot_lowrc) | not budgeted | 207 |
| pin_disturbance | 5 | 34 (ff_cold) | not budgeted | 116 |
| kickback | 5 | 26 (ff_cold) | 18 to 90 | 92 |
| decision | 3 | 27 (ss_hot) | 18 to 90 | 78 |
| ref_settling | 1 | 78 (ss_cold) | not budgeted | 78 |
| noise | 5 | 2 | 18 to 90 | 8 |
| tg_resistance | 1 | 1 | not budgeted | 1 |

The runs add up to 4795 s. `/usr/bin/time` gave 4823 s of user time for the whole command, which includes the planted circuit fault (phase_timing again at ss_hot and ss_hot_lowrc) and the comparator's extraction, and 12 min 14 s of wall-clock time. `signoff run signoff/comparator.toml` (DRC, LVS, extraction, the lone comparator bench at three corners and the layout fault) took 13 s of wall-clock and 34 s of user time when it was timed during the layout work. The whole sign-off of this issue is therefore about 81 CPU minutes, one over the 80 that the plan leaves before the model and the encoder, and within the 150 of the whole specification. first_valid has no row and is not run by `signoff run`.

## 2. What made it fit

Magic extracts every finger as its own transistor, 114 against the schematic's 42, which made a 200 ns ramp at tt take 53 s against 22 s with the fingers joined. The benches take the extracted netlist with parallel fingers joined by `layout/merge_fingers.py`, which keeps every capacitor and drops only the shorted dummies. One joined device of the total width takes one mismatch draw of that area, as the fingers' draws average to.

The trip search alters the sources instead of resetting the circuit for each trial, starts the clock 4 ns earlier, takes six steps and takes the gain from its own window ends. `make offset-compare` (outside CI, about 20 CPU minutes, on the schematic comparator, run at commit 9eebe2e) runs the previous and the present search on the same 10 samples at ss_hot_lowrc and 4 at ss_cold. Every trip point agreed within one step of the present search (0.094 mV), and the two searches run at ten steps agreed within 0.023 mV.

## 3. Open

The offset bench takes 19 s a sample against the plan's 12 s, because each sample runs the whole converter so that the phase lines and the input carry the load of all seven comparators, and because the searches now read each trial at the falling CLK edge where the encoder captures it, 5 ns later than before. The ramp and overload benches are over their budgets as well. The plan prices the model, model_mc, the model fault, the encoder and its flow at about 70 CPU minutes more, which would bring the whole run to about 150. The offset bench stays listed in `signoff/pending` until a lighter fixture with the same loading is shown to give the same trip points.
