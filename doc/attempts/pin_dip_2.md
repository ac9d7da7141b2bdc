# pin_dip, attempt 2: P1B pre-ramp from CLK rise

## 1. Change

The P1B driver's pull-up was gated by a NAND of p1_req_b and an inverted buffered clock, so it lets go when CLK rises. A 10/0.15 pfet with its n-well tied to P1B, its drain on VSS and its gate on that inverted clock then pulls P1B down towards its threshold until the track starts, and the 12 um pull-down takes it the rest of the way. The aim was to move the accumulation charge of the input pfets before the track, while their gates stay off.

## 2. Result

The clamp took P1B only to about 1.06 V by the start of track at ss_cold, so the fast final edge still carried most of the dip. The table gives the figures.

| Corner | pin_dip_mv | pin_rise_mv | junction_forward_mv |
|---|---|---|---|
| tt | 205.40 | 383.45 | 465.11 |
| ss_hot | 161.00 | 313.96 | 412.23 |
| ss_hot_lowrc | 163.10 | 312.94 | 407.00 |
| ss_cold | 242.55 | 300.66 | 381.95 |
| ff_cold | 242.27 | 446.27 | 515.45 |

The input memory at ss_cold was 4.31 mV. The junction forward bias rose at every corner, because the pins dip while the reference gates still hold the input-pfet drains at the taps, which defeats the purpose of the row. The change was not kept.

## 3. Commands

    signoff sim signoff/wolvane.toml pin_disturbance --corner tt,ss_hot,ss_hot_lowrc,ss_cold,ff_cold -j 2
    signoff sim signoff/wolvane.toml overload --corner ss_cold
