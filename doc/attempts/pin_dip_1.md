# pin_dip, attempt 1: slow P1B fall

## 1. Change

The pull-down nfet of the P1B driver in the phase generator was cut from 12 to 2 um, with the P2B driver of its own and the short clock delay stages in place. The P1B fall became 1.38 ns (10 to 90%) at ss_cold and 1.00 ns at ff_cold, and its rise stayed as it was.

## 2. Result

The dip met the row at four corners and missed it at ff_cold, and the overload bench lost two decisions at ss_cold. The table gives the figures.

| Corner | pin_dip_mv | pin_rise_mv | junction_forward_mv |
|---|---|---|---|
| tt | 173.32 | 381.78 | 343.38 |
| ss_hot | 138.02 | 311.56 | 344.55 |
| ss_hot_lowrc | 136.97 | 310.39 | 337.41 |
| ss_cold | 182.56 | 300.30 | 283.24 |
| ff_cold | 234.62 | 445.36 | 334.56 |

At ss_cold the input memory was 6.64 mV and overload_recovery counted 2 errors. A 4 um pull-down gave 4.31 mV with the short delay stages. The change was not kept.

## 3. Commands

    signoff sim signoff/wolvane.toml pin_disturbance --corner tt,ss_hot,ss_hot_lowrc,ss_cold,ff_cold -j 2
    signoff sim signoff/wolvane.toml overload --corner ss_cold
