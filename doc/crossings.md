# Wolvane crossing runs

Written by `make crossings` on 2026-12-25 at commit 078cbe2 (clean tree).
The runs below printed what follows, unedited.

```
signoff sim crossings/crossings.toml tg_resistance phase_timing kickback decision overload --corner ss_cold_lowrc,ff_hot_1v62_lowrc,ff_hot_1v62_highrc,ff_hot_1v98_highrc,sf_cold_1v62,sf_hot_1v62,fs_cold_1v62,fs_hot_1v62,tt_1v62,tt_1v98 -j 2 ; signoff sim crossings/crossings.toml ref_settling --corner ss_cold,ss_cold_lowrc -j 2

decision ss_cold_lowrc: decision_ns=1.1621, decision_1_ns=1.1621, decision_2_ns=1.0081
decision ff_hot_1v62_lowrc: decision_ns=0.6027, decision_1_ns=0.6027, decision_2_ns=0.36591
decision ff_hot_1v62_highrc: decision_ns=0.53279, decision_1_ns=0.53279, decision_2_ns=0.37408
decision ff_hot_1v98_highrc: decision_ns=0.30907, decision_1_ns=0.30907, decision_2_ns=0.23556
decision sf_cold_1v62: decision_ns=0.69069, decision_1_ns=0.69069, decision_2_ns=0.6417
decision sf_hot_1v62: decision_ns=0.56652, decision_1_ns=0.56652, decision_2_ns=0.46734
decision fs_cold_1v62: decision_ns=0.76938, decision_1_ns=0.76938, decision_2_ns=0.55454
decision fs_hot_1v62: decision_ns=0.6504, decision_1_ns=0.6504, decision_2_ns=0.44924
decision tt_1v62: decision_ns=0.62568, decision_1_ns=0.62568, decision_2_ns=0.49829
decision tt_1v98: decision_ns=0.34001, decision_1_ns=0.34001, decision_2_ns=0.26877
overload ss_cold_lowrc: trip_mv=0.09375, errors=0, residue_pos_mv=-2.8125, residue_neg_mv=2.8125, memory_mv=2.8125
overload ff_hot_1v62_lowrc: trip_mv=0.09375, errors=0, residue_pos_mv=-0.9375, residue_neg_mv=0.5625, memory_mv=0.9375
overload ff_hot_1v62_highrc: trip_mv=0.09375, errors=0, residue_pos_mv=-1.3125, residue_neg_mv=0.9375, memory_mv=1.3125
overload ff_hot_1v98_highrc: trip_mv=-0.09375, errors=0, residue_pos_mv=-0.9375, residue_neg_mv=1.3125, memory_mv=1.3125
overload sf_cold_1v62: trip_mv=0.09375, errors=0, residue_pos_mv=-2.0625, residue_neg_mv=1.6875, memory_mv=2.0625
overload sf_hot_1v62: trip_mv=0.09375, errors=0, residue_pos_mv=-1.3125, residue_neg_mv=0.9375, memory_mv=1.3125
overload fs_cold_1v62: trip_mv=0.09375, errors=0, residue_pos_mv=-1.3125, residue_neg_mv=1.3125, memory_mv=1.3125
overload fs_hot_1v62: trip_mv=0.09375, errors=0, residue_pos_mv=-1.3125, residue_neg_mv=0.9375, memory_mv=1.3125
overload tt_1v62: trip_mv=0.09375, errors=0, residue_pos_mv=-1.3125, residue_neg_mv=1.3125, memory_mv=1.3125
overload tt_1v98: trip_mv=0.09375, errors=0, residue_pos_mv=-0.9375, residue_neg_mv=0.9375, memory_mv=0.9375
kickback ss_cold_lowrc: tap_kick_mv=0.59162
kickback ff_hot_1v62_lowrc: tap_kick_mv=0.96175
kickback ff_hot_1v62_highrc: tap_kick_mv=0.97988
kickback ff_hot_1v98_highrc: tap_kick_mv=0.96532
kickback sf_cold_1v62: tap_kick_mv=0.84929
kickback sf_hot_1v62: tap_kick_mv=0.44799
kickback fs_cold_1v62: tap_kick_mv=1.4387
kickback fs_hot_1v62: tap_kick_mv=1.7301
kickback tt_1v62: tap_kick_mv=0.87277
kickback tt_1v98: tap_kick_mv=0.95357
tg_resistance ss_cold_lowrc: r_plain_kohm=123.82, r_own_well_kohm=30.206, r_input_kohm=5.49, r_reference_kohm=3.6489
tg_resistance ff_hot_1v62_lowrc: r_plain_kohm=2.6731, r_own_well_kohm=1.9115, r_input_kohm=0.30231, r_reference_kohm=0.20202
tg_resistance ff_hot_1v62_highrc: r_plain_kohm=2.6731, r_own_well_kohm=1.9115, r_input_kohm=0.30231, r_reference_kohm=0.20202
tg_resistance ff_hot_1v98_highrc: r_plain_kohm=0.71141, r_own_well_kohm=0.63575, r_input_kohm=0.13176, r_reference_kohm=0.086545
tg_resistance sf_cold_1v62: r_plain_kohm=72.276, r_own_well_kohm=21.402, r_input_kohm=3.9456, r_reference_kohm=2.6477
tg_resistance sf_hot_1v62: r_plain_kohm=5.2357, r_own_well_kohm=2.9043, r_input_kohm=0.47616, r_reference_kohm=0.31831
tg_resistance fs_cold_1v62: r_plain_kohm=29.085, r_own_well_kohm=9.3739, r_input_kohm=1.9032, r_reference_kohm=1.2477
tg_resistance fs_hot_1v62: r_plain_kohm=3.6198, r_own_well_kohm=2.3012, r_input_kohm=0.36515, r_reference_kohm=0.23717
tg_resistance tt_1v62: r_plain_kohm=11.47, r_own_well_kohm=4.8451, r_input_kohm=0.88073, r_reference_kohm=0.58784
tg_resistance tt_1v98: r_plain_kohm=1.0738, r_own_well_kohm=0.87453, r_input_kohm=0.19664, r_reference_kohm=0.12729
phase_timing ss_cold_lowrc: t_clk_rise=3.0108e-08, t_p2_fall=3.1183e-08, t_p1e_rise=3.1622e-08, t_p1_rise=3.1727e-08, t_p1e_fall=3.5501e-08, t_p1_fall=3.589e-08, t_p2_rise=3.6388e-08, t_pl_rise=3.8539e-08, t_pl_fall=4.0816e-08, t_p2_end=4.1183e-08, p1_high_ns=4.1631, p1e_lead_ns=0.38953, gap_p1_p2_ns=0.49723, gap_p2_p1e_ns=0.4388, amplify_ns=2.1518, pl_high_ns=2.2771, pl_end_ns=0.36633, i_avg=-0.00046388, power_mw=0.75148, t_up=2.4043e-10..8.5092e-10, t_down=1.4666e-10..5.541e-10, edge_ns=0.85092
phase_timing ff_hot_1v62_lowrc: t_clk_rise=3.0086e-08, t_p2_fall=3.0954e-08, t_p1e_rise=3.1243e-08, t_p1_rise=3.1336e-08, t_p1e_fall=3.5403e-08, t_p1_fall=3.5698e-08, t_p2_rise=3.6055e-08, t_pl_rise=3.7649e-08, t_pl_fall=4.0672e-08, t_p2_end=4.0954e-08, p1_high_ns=4.3616, p1e_lead_ns=0.29479, gap_p1_p2_ns=0.35706, gap_p2_p1e_ns=0.28919, amplify_ns=1.5938, pl_high_ns=3.0231, pl_end_ns=0.28179, i_avg=-0.0005199, power_mw=0.84223, t_up=1.8871e-10..7.2913e-10, t_down=1.4185e-10..6.5787e-10, edge_ns=0.72913
phase_timing ff_hot_1v62_highrc: t_clk_rise=3.0086e-08, t_p2_fall=3.0954e-08, t_p1e_rise=3.1243e-08, t_p1_rise=3.1336e-08, t_p1e_fall=3.5403e-08, t_p1_fall=3.5698e-08, t_p2_rise=3.6055e-08, t_pl_rise=3.7649e-08, t_pl_fall=4.0672e-08, t_p2_end=4.0954e-08, p1_high_ns=4.3616, p1e_lead_ns=0.29479, gap_p1_p2_ns=0.35706, gap_p2_p1e_ns=0.28919, amplify_ns=1.5938, pl_high_ns=3.0231, pl_end_ns=0.28179, i_avg=-0.0005199, power_mw=0.84223, t_up=1.8871e-10..7.2913e-10, t_down=1.4185e-10..6.5787e-10, edge_ns=0.72913
phase_timing ff_hot_1v98_highrc: t_clk_rise=3.0078e-08, t_p2_fall=3.0755e-08, t_p1e_rise=3.0967e-08, t_p1_rise=3.1043e-08, t_p1e_fall=3.5324e-08, t_p1_fall=3.5552e-08, t_p2_rise=3.5827e-08, t_pl_rise=3.6907e-08, t_pl_fall=4.0538e-08, t_p2_end=4.0755e-08, p1_high_ns=4.5082, p1e_lead_ns=0.22767, gap_p1_p2_ns=0.27583, gap_p2_p1e_ns=0.21152, amplify_ns=1.0801, pl_high_ns=3.6304, pl_end_ns=0.21741, i_avg=-0.00066007, power_mw=1.3069, t_up=1.5217e-10..6.0485e-10, t_down=1.1899e-10..5.8475e-10, edge_ns=0.60485
phase_timing sf_cold_1v62: t_clk_rise=3.0108e-08, t_p2_fall=3.1049e-08, t_p1e_rise=3.1455e-08, t_p1_rise=3.1559e-08, t_p1e_fall=3.5456e-08, t_p1_fall=3.5799e-08, t_p2_rise=3.6271e-08, t_pl_rise=3.8147e-08, t_pl_fall=4.0731e-08, t_p2_end=4.1049e-08, p1_high_ns=4.24, p1e_lead_ns=0.34297, gap_p1_p2_ns=0.47216, gap_p2_p1e_ns=0.40644, amplify_ns=1.8758, pl_high_ns=2.5838, pl_end_ns=0.31786, i_avg=-0.0004649, power_mw=0.75314, t_up=2.406e-10..8.5238e-10, t_down=1.2733e-10..4.5867e-10, edge_ns=0.85238
phase_timing sf_hot_1v62: t_clk_rise=3.0098e-08, t_p2_fall=3.109e-08, t_p1e_rise=3.1458e-08, t_p1_rise=3.1561e-08, t_p1e_fall=3.5447e-08, t_p1_fall=3.5789e-08, t_p2_rise=3.6225e-08, t_pl_rise=3.8112e-08, t_pl_fall=4.0766e-08, t_p2_end=4.109e-08, p1_high_ns=4.2284, p1e_lead_ns=0.34187, gap_p1_p2_ns=0.43568, gap_p2_p1e_ns=0.36801, amplify_ns=1.8871, pl_high_ns=2.654, pl_end_ns=0.32366, i_avg=-0.00049666, power_mw=0.8046, t_up=2.2365e-10..8.2302e-10, t_down=1.5116e-10..6.1247e-10, edge_ns=0.82302
phase_timing fs_cold_1v62: t_clk_rise=3.0095e-08, t_p2_fall=3.1013e-08, t_p1e_rise=3.1358e-08, t_p1_rise=3.1444e-08, t_p1e_fall=3.5432e-08, t_p1_fall=3.5759e-08, t_p2_rise=3.6146e-08, t_pl_rise=3.7914e-08, t_pl_fall=4.0691e-08, t_p2_end=4.1013e-08, p1_high_ns=4.3158, p1e_lead_ns=0.32767, gap_p1_p2_ns=0.38677, gap_p2_p1e_ns=0.34539, amplify_ns=1.7679, pl_high_ns=2.7765, pl_end_ns=0.32205, i_avg=-0.00048321, power_mw=0.7828, t_up=1.871e-10..6.8577e-10, t_down=1.3894e-10..5.5399e-10, edge_ns=0.68577
phase_timing fs_hot_1v62: t_clk_rise=3.0087e-08, t_p2_fall=3.1109e-08, t_p1e_rise=3.1435e-08, t_p1_rise=3.1525e-08, t_p1e_fall=3.5448e-08, t_p1_fall=3.579e-08, t_p2_rise=3.617e-08, t_pl_rise=3.8066e-08, t_pl_fall=4.0773e-08, t_p2_end=4.1109e-08, p1_high_ns=4.2646, p1e_lead_ns=0.3416, gap_p1_p2_ns=0.38066, gap_p2_p1e_ns=0.3263, amplify_ns=1.8962, pl_high_ns=2.7061, pl_end_ns=0.33651, i_avg=-0.00051548, power_mw=0.83507, t_up=1.9379e-10..7.2165e-10, t_down=1.6856e-10..7.3194e-10, edge_ns=0.73194
phase_timing tt_1v62: t_clk_rise=3.0097e-08, t_p2_fall=3.1052e-08, t_p1e_rise=3.1412e-08, t_p1_rise=3.1506e-08, t_p1e_fall=3.5441e-08, t_p1_fall=3.5777e-08, t_p2_rise=3.6191e-08, t_pl_rise=3.8031e-08, t_pl_fall=4.0729e-08, t_p2_end=4.1052e-08, p1_high_ns=4.271, p1e_lead_ns=0.33644, gap_p1_p2_ns=0.41377, gap_p2_p1e_ns=0.35999, amplify_ns=1.8406, pl_high_ns=2.6973, pl_end_ns=0.32289, i_avg=-0.00048828, power_mw=0.79101, t_up=2.0604e-10..7.5448e-10, t_down=1.436e-10..5.7868e-10, edge_ns=0.75448
phase_timing tt_1v98: t_clk_rise=3.0084e-08, t_p2_fall=3.0797e-08, t_p1e_rise=3.1046e-08, t_p1_rise=3.1118e-08, t_p1e_fall=3.5339e-08, t_p1_fall=3.5585e-08, t_p2_rise=3.5885e-08, t_pl_rise=3.7026e-08, t_pl_fall=4.056e-08, t_p2_end=4.0797e-08, p1_high_ns=4.4673, p1e_lead_ns=0.24666, gap_p1_p2_ns=0.30026, gap_p2_p1e_ns=0.24901, amplify_ns=1.1406, pl_high_ns=3.5339, pl_end_ns=0.2367, i_avg=-0.00062461, power_mw=1.2367, t_up=1.5653e-10..5.9041e-10, t_down=1.1757e-10..5.0787e-10, edge_ns=0.59041
row decision_time, met on the schematic: 1.162113 ns (at most 2.5) at ss_cold_lowrc; 10 values from 0.30907 to 1.1621
row overload_recovery, met on the schematic: 0 (at most 0) at ss_cold_lowrc; 10 values from 0 to 0
row kickback, met on the schematic: 1.730128 mV (at most 10) at fs_hot_1v62; 10 values from 0.44799 to 1.7301
row tg_input_resistance, met: 5.489959 kOhm (at most 6) at ss_cold_lowrc; 10 values from 0.13176 to 5.49
row tg_reference_resistance, met: 3.648896 kOhm (at most 4) at ss_cold_lowrc; 10 values from 0.086545 to 3.6489
row input_memory, met on the schematic: 2.8125 mV (at most 3) at ss_cold_lowrc; 10 values from 0.9375 to 2.8125
row phase_p1_high, met on the schematic: 4.16315 ns (at least 4) at ss_cold_lowrc; 10 values from 4.1631 to 4.5082
row phase_amplify, missed on the schematic: 1.08007 ns (at least 2) at ff_hot_1v98_highrc; 10 values from 1.0801 to 2.1518, 9 outside
row phase_latch_window, met on the schematic: 2.27705 ns (at least 2) at ss_cold_lowrc; 10 values from 2.2771 to 3.6304
row phase_p1_p2_gap, met on the schematic: 0.27583 ns (at least 0.08) at ff_hot_1v98_highrc; 10 values from 0.27583 to 0.49723
row phase_p2_p1e_gap, met on the schematic: 0.21152 ns (at least 0.08) at ff_hot_1v98_highrc; 10 values from 0.21152 to 0.4388
row phase_p1e_lead, met on the schematic: 0.22767 ns (at least 0.08) at ff_hot_1v98_highrc; 10 values from 0.22767 to 0.38953
row phase_pl_end, met on the schematic: 0.21741 ns (at least 0.05) at ff_hot_1v98_highrc; 10 values from 0.21741 to 0.36633
Not a sign-off. Schematic of sky130_fd_sc_hd__inv_4, phase_gen, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_1, ladder and 2 more; runs in build/signoff/crossings.sim.tg_resistance+phase_timing+kickback+decision+overload/spec
ref_settling ss_cold: trip_error_mv=10.687
ref_settling ss_cold_lowrc: trip_error_mv=10.312
row outer_trip_common_mode, met on the schematic: 10.687 mV (at most 15) at ss_cold; 2 values from 10.312 to 10.687
Not a sign-off. Schematic of sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_1, ladder, bias and 2 more; runs in build/signoff/crossings.sim.ref_settling/spec
```
