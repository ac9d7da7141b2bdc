# pin_dip, attempt 3: short clock delay stages and a 6 um P1B pull-down

## 1. Change

The two L=0.25 inverters after the L=0.9 clock delay stage became minimum inverters, which starts the track about 0.1 ns earlier and lowered the input memory at ss_cold from 3.56 to 3.19 mV. The pull-down nfet of the P1B driver was cut from 12 to 6 um, which spends that gain on a slower P1B fall (0.43 ns at tt, 0.45 ns at ss_cold, 0.30 ns at ff_cold). This is the generator as committed.

## 2. Result

The dip meets the row at tt, ss_hot and ss_hot_lowrc and misses it at ss_cold and ff_cold. The table gives the figures.

| Corner | pin_dip_mv | pin_rise_mv | junction_forward_mv | residue_cm_mv | residue_diff_mv |
|---|---|---|---|---|---|
| tt | 218.95 | 384.55 | 343.37 | 2.65 | 5.15 |
| ss_hot | 218.60 | 314.28 | 352.81 | 0.13 | 5.33 |
| ss_hot_lowrc | 219.61 | 313.66 | 353.65 | 0.32 | 4.67 |
| ss_cold | 275.83 | 302.87 | 332.10 | 7.81 | 4.65 |
| ff_cold | 286.34 | 452.57 | 338.99 | 5.28 | 4.52 |

The input memory is 3.56 mV at ss_cold, as before the change, and 0.94, 1.69, 1.31 and 0.56 mV at tt, ss_hot, ss_hot_lowrc and ff_cold. A stronger pull-down brings back the memory and the dip together (10 um gave 3.19 mV and dips of 230 and 313 mV at tt and ss_cold), and a weaker one raises the memory (4 um gave 4.31 mV).

## 3. Commands

    signoff sim signoff/wolvane.toml pin_disturbance --corner tt,ss_hot,ss_hot_lowrc,ss_cold,ff_cold -j 2
    signoff sim signoff/wolvane.toml overload --corner ss_cold
    signoff sim signoff/wolvane.toml overload --corner tt,ss_hot,ss_hot_lowrc,ff_cold -j 2
