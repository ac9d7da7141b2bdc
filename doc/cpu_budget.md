# Wolvane CPU budget

## 1. Whole run

The whole specification is budgeted at 150 CPU minutes, so that CI ends within 120 minutes on a machine of 2 cores. The times below are from the whole sign-off run at commit 6968536, the first with the model, model_mc, the encoder, its flow and all four planted faults. It ran as `.ci/run` in a clean clone on 8 cores, under `/usr/bin/time -v`, which gave 8648 s of user time and 97 s of system time for the whole of CI (build, layout, extraction, the pytest suite and `signoff run` on both configurations), 145.7 CPU minutes, in 30 min 3 s of wall-clock time.

Each bench's time in the following table is the span between its deck and the last write of its run folder, so it is the wall-clock time of one single-threaded run with seven others beside it, and includes the post script. The budget column is the plan's.

| Bench | Runs | Slowest run (s) | Mean a run (s) | Budget a run | Seconds in all |
|---|---|---|---|---|---|
| model_mc | 60 | 57 (ss_cold) | 39.3 | 30 s | 2359 |
| offset | 90 | 27 (ss_cold) | 18.7 | 12 s | 1683 |
| ramp, with the encoder through d_cosim | 5 | 268 (ff_cold) | 249 | 180 s | 1246 |
| model | 5 | 232 (ff_cold) | 127 | 180 s | 636 |
| overload | 5 | 271 (ff_cold) | 126 | 18 to 90 s | 628 |
| ramp_fast | 2 | 204 (ss_hot) | 200 | 180 s | 400 |
| phase_timing | 5 | 32 (ss_cold) | 30 | not budgeted | 151 |
| kickback | 5 | 26 (ff_cold) | 18 | 18 to 90 s | 92 |
| pin_disturbance | 5 | 24 (ff_cold) | 18 | not budgeted | 89 |
| decision | 3 | 25 (ss_cold) | 24 | 18 to 90 s | 72 |
| ref_settling | 1 | 67 (ss_cold) | 67 | not budgeted | 67 |
| encoder_flow (2 threads) | 1 | 62 | 62 | with the encoder | 62 |
| noise, encoder, tg_resistance | 11 | 2 | 1 | | 10 |

The spec runs add up to 7495 s. The planted faults took 1232 s more: the exchanged reference pair reran the model bench at five corners in 1152 s (382 s at ff_cold, where every search widened to 250 mV), the short amplify delay reran phase_timing at two corners in 61 s, and the encoder's padding fault its bench in 2 s. The comparator's own configuration (DRC, LVS, extraction, its row at three corners and its layout fault) took 17 s of wall-clock time.

## 2. What made it fit

The searches share one method (design notes, sections 15 and 20): sources are altered rather than the circuit reset, the clock starts 4 ns early, and each trial is read at the capture edge. model_mc searches seven comparators in lockstep with one phase generator, five steps from a 12 mV window, and the model bench searches the whole converter's seven transitions in one sequence of eight conversions a trial. The extracted comparator is simulated with its parallel fingers joined (section 18). The encoder's bridges would have slowed the ramp by 70 % through ngspice's tighter transient tolerance, which the ramp deck sets back (section 22).

After this run, `gminsteps=10` in the simulator options cut the operating point at ff_cold, where Newton fails, to a third (section 25). In single-corner runs the model bench at ff_cold took 132 s of CPU against 232 s, and the overload and model benches at ff_cold together finished in 140 s of wall-clock time against 271 s for the overload bench alone, with the same figures. The whole of CI at commit e0de8e7, the first run with the option, took 8273 s of user time and 93 s of system time, 139.4 CPU minutes, in 28 min 19 s on 8 cores (`.ci/run` in a clean clone under `/usr/bin/time -v`). Every figure of the specification's rows was the same as at 6968536, and the faults check took 691 s of wall-clock time against 768 s. The same CI at commit 2c72da2, which changed only documents and the reasons in signoff/pending, took 136.4 CPU minutes (8090 s user, 93 s system) in 27 min 23 s.

## 3. Open

The offset bench (18.7 s against 12 s a sample), model_mc (39 s against 30 s) and the ramp (249 s against 180 s) are over the plan's figures per run, and the whole run is within 150 CPU minutes by 10 minutes (139.4 at e0de8e7). `signoff/pending` lists this. The cheapest further cuts are fewer steps in model_mc's searches, whose 0.375 mV resolution is fine against the transitions row's 25 mV, and a model fault that moves a transition by less than 50 mV, which would spare the searches their widening.
