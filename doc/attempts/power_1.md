# power, attempt 1: preamplifier tails at 60 uA

## 1. Change

The bench diode of the bias cell was widened from 4/0.5 to 5/0.5 um, so the fourteen 15/0.5 preamplifier tails mirror 60 uA from the 20 uA bench current in place of 75 uA. The VAZ replica (7.5/0.5) follows at half a tail, so VAZ still sits at the preamplifier output common mode. The phase generator was left as it is.

The generator was not the first choice because its drivers spend little on short-circuit current. In a scratch copy of the phase_timing deck at tt, each final driver had a supply source of its own. The seven final stages drew 1.40 of the generator's 1.61 mW, and the charge that flowed through the pfet and the nfet of a stage at once was 0.2 to 2.9% of that stage's supply charge. Their power is the charge of the lines and the switch gates, which the drawn comparator sets. A scratch copy of the ramp deck cut to 40 conversions (power over conversions 11 to 40) gave 4.018, 3.546 and 3.411 mW at tt with a 4, 5 and 5.4 um diode. The 5 um diode is the smallest change that meets the row.

## 2. Result

Power meets the row at tt and every row that was run still meets its limit, so the change was kept. The figures are from single-corner runs on 82f3e4f with the diode changed as above, which is the tree committed with this record. The before column was run on 82f3e4f itself.

The converter's figures are given in the following table.

| Figure | Corner | Before | 5/0.5 diode | Limit |
|---|---|---|---|---|
| power_mw (ramp) | tt | 4.018 mW | 3.546 mW | at most 3.6 |
| dnl_lsb (ramp) | tt | 0.04 | 0.04 | at most 0.5 |
| codes (ramp) | tt | 8 | 8 | at least 8 |
| decision_ns | ss_cold | | 1.772 ns | at most 2.5 |
| decision_ns | ss_hot_lowrc | | 1.655 ns | at most 2.5 |
| offset_mv, sigma of 10 samples | ss_hot_lowrc | 1.46 mV | 1.97 mV | at most 3 |
| gain_at_pl, 10 samples | ss_hot_lowrc | 3.03 to 3.37 | 2.26 to 2.53 | |
| errors (overload) | ss_cold | | 0 | at most 0 |
| memory_mv (overload) | ss_cold | | 2.81 mV | at most 3 |

The offset samples are the same ten seeds in both columns, and the sigma grew by a factor of 1.35 as the gain at PL fell by a quarter. Scaled by that factor, the 2.08 mV of the 30-sample row in the whole run at 6b3b452 becomes about 2.8 mV. This is an estimate, and the offset_sigma row with its 30 samples was not run here.

The phase generator is unchanged, and its figures are given in the following table (times in ns, power in mW).

| Corner | p1_high | amplify | pl_high | gap_p1_p2 | gap_p2_p1e | p1e_lead | pl_end | power |
|---|---|---|---|---|---|---|---|---|
| tt | 4.767 | 1.403 | 3.111 | 0.311 | 0.311 | 0.393 | 0.088 | 1.608 |
| ss_hot | 4.622 | 2.280 | 2.100 | 0.429 | 0.430 | 0.533 | 0.125 | 1.295 |
| ss_hot_lowrc | 4.622 | 2.280 | 2.100 | 0.429 | 0.430 | 0.533 | 0.125 | 1.297 |
| ss_cold | 4.625 | 2.140 | 2.150 | 0.480 | 0.468 | 0.515 | 0.122 | 1.259 |
| ff_cold | 4.838 | 0.915 | 3.726 | 0.228 | 0.229 | 0.280 | 0.060 | 1.969 |

The amplify row binds at ss_hot and ss_hot_lowrc only. No further attempt was made.

## 3. Commands

    signoff sim signoff/wolvane.toml ramp --corner tt
    signoff sim signoff/wolvane.toml phase_timing --corner tt,ss_hot,ss_hot_lowrc,ss_cold,ff_cold -j 1
    signoff sim signoff/wolvane.toml decision --corner ss_cold,ss_hot_lowrc -j 1
    signoff sim signoff/wolvane.toml offset --corner ss_hot_lowrc --samples 10 -j 1
    signoff sim signoff/wolvane.toml overload --corner ss_cold -j 1

The before column came from these commands on 82f3e4f, whose phase_timing run at tt gave the same figures as the tt row above.

    signoff sim signoff/wolvane.toml ramp --corner tt
    signoff sim signoff/wolvane.toml phase_timing --corner tt
    signoff sim signoff/wolvane.toml offset --corner ss_hot_lowrc --samples 10
