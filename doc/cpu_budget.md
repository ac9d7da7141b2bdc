# Wolvane CPU budget

The times below are wall-clock seconds of each ngspice run in the first whole sign-off run of the first cut (`signoff run signoff/wolvane.toml`, eight runs in parallel on 8 cores, one thread each). They are taken from the run folders' file times, so they include the post scripts and some contention between runs. The budget column is the plan's.

| Bench | Runs | Seconds a run (slowest corner) | Budget a run | Seconds in all |
|---|---|---|---|---|
| ramp | 5 | 216 (ff_cold) | 240 | 994 |
| ramp_fast | 2 | 160 (ss_cold) | 180 | 319 |
| offset | 90 | 42 (ss_hot), 30 mean | 15 | 2599 |
| decision | 3 | 35 (ss_hot) | 30 to 120 | 93 |
| overload | 5 | 88 (ff_cold) | 30 to 120 | 349 |
| kickback | 5 | 19 (ff_cold) | 30 to 120 | 83 |
| noise | 5 | 7 (ss_cold) | 30 to 120 | 17 |
| phase_timing | 5 | 6 | not budgeted | 29 |
| tg_resistance | 1 | 1 | not budgeted | 1 |

The spec check took 668 s of wall-clock time (714 s, 849 s, 816 s and 798 s in later clean-clone CI runs, after the overload bench gained its memory figure), and the sum of the runs is about 4480 s, or 75 CPU minutes. Not yet built are model_mc, model, the encoder bench and flow, the analog configuration of the drawn comparator and the planted faults, which the plan prices at about 115 CPU minutes more.

The offset bench is over its budget by a factor of two. Each sample runs the whole converter, so that the phase lines and the input carry the load of all seven comparators, and a search takes 9 to 11 transients of 20 ns. It is listed as open until a lighter fixture with the same loading is shown to give the same trip points.
