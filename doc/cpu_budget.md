# Wolvane CPU budget

## 1. Whole run

The whole sign-off run is budgeted at 150 CPU minutes, so that CI ends within 120 minutes on a machine of 2 cores, and the quiet front end was planned at 120. The times below are from the whole run at commit f0d30ff, with the bootstrapped sampler, the bypassed taps, the retuned preamplifiers and latch, and the comparator drawn to them. It ran as `.ci/run` in a clean clone on 8 cores, under `/usr/bin/time -v`, which gave 10385 s of user time and 107 s of system time for the whole of CI (build, layout, extraction, the pytest suite and `signoff run` on both configurations), 174.9 CPU minutes, in 31 min 44 s of wall-clock time. The run is over both figures, by 25 minutes against 150 and 55 against 120, and `signoff/pending` lists it. The same CI on commit 4566bb6, which changed only documents and the pending list, took 179.4 CPU minutes (10652 s user, 114 s system) in 33 min 33 s, and the same on commit 2a9f5d7, which again changed only documents and the pending list, 178.1 CPU minutes (10573 s user and 113 s system from the shell's `time`) in 36 min 57 s. At these figures a 2-core machine needs about 90 minutes for the parallel part, plus the serial build and flow, so CI is expected to end within its 120 minutes there. That has not been run.

Each bench's time in the following table is the span between the first and the last write of its run folder, so it is the wall-clock time of one single-threaded run with seven others beside it, and includes the post script. The last column gives the same bench in the run at 6968536, before the rework.

| Bench | Runs | Slowest run (s) | Mean a run (s) | Seconds in all | Mean a run at 6968536 (s) |
|---|---|---|---|---|---|
| model_mc | 60 | 112 (ss_cold) | 42.3 | 2539 | 39.3 |
| ramp, with the encoder through d_cosim | 5 | 334 (ff_cold) | 300.7 | 1504 | 249 |
| model | 5 | 313 (ff_cold) | 247.2 | 1236 | 127 |
| overload | 5 | 235 (ff_cold) | 198.4 | 992 | 126 |
| offset | 90 | 12 (ss_hot_lowrc) | 9.2 | 826 | 18.7 |
| ramp_fast | 2 | 372 (ss_cold) | 365.4 | 731 | 200 |
| pin_disturbance | 5 | 131 (tt) | 124.6 | 623 | 18 |
| phase_timing | 5 | 89 (ss_hot_lowrc) | 72.8 | 364 | 30 |
| kickback | 5 | 47 (ff_cold) | 36.3 | 182 | 18 |
| decision | 3 | 55 (ss_cold) | 49.4 | 148 | 24 |
| ref_settling | 1 | 125 (ss_cold) | 124.5 | 125 | 67 |
| encoder_flow (2 threads) | 1 | 65 | 64.7 | 65 | 62 |
| noise, encoder, tg_resistance | 11 | 3 | 1.3 | 14 | 1 |

From commit 3542c87 the tg_resistance bench reads the boost in the whole converter, which takes 27 s of CPU at ss_cold against 3 s.

The spec runs add up to 9346 s. The planted faults took about 1110 s more: the one-tap slip reran the model bench at five corners in 1036 s, the short amplify delay reran phase_timing at two corners, and the encoder's padding fault its bench in 1 s.

## 2. What changed

Every transient of the whole converter simulates the seven bootstraps, whose nodes move fast at every phase edge, and the pin_disturbance bench now runs three levels of eleven conversions each, so the transistor benches cost more a run than before. Three changes took the first whole run with the new circuit, at commit 717e42f, from 197.6 to 174.9 CPU minutes (design notes, section 33).

- The phase generator's inner nodes and the bias replica start from nodesets in their track state. Without them every transient at ss_cold and ff_cold began with about 3.5 s of gmin and source stepping.
- model_mc searches every comparator on its own input in one search of three steps, and ref_settling in four steps.
- The offset bench runs comparator 4 among six sampler stand-ins (9.2 s a sample against 18.7 s), and the ramp takes steps of up to 100 ps (164 s of CPU at tt against 230 s at 50 ps, with the same codes, DNL and transitions).

## 3. Open

The cheapest further cuts are in the searches and the model fault. The model fault reruns the model bench at five corners (1036 s), and a fault aimed at a row of fewer corners would cost less. The model bench and the overload bench each spend most of their time in trials whose first conversion starts from the operating point, and a search that reads conversion 0 could shorten each trial where the resolution allows it, as in model_mc. Neither has been tried.
