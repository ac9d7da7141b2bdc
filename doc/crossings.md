# Wolvane crossing runs

Written by `make crossings` on 2026-12-25 at commit b8852a9 (clean tree).
The runs below printed what follows, unedited.

```
signoff sim crossings/crossings.toml tg_resistance phase_timing kickback decision overload --corner ss_cold_lowrc,ff_hot_1v62_lowrc,ff_hot_1v62_highrc,ff_hot_1v98_highrc,sf_cold_1v62,sf_hot_1v62,fs_cold_1v62,fs_hot_1v62,tt_1v62,tt_1v98 -j 6 ; signoff sim crossings/crossings.toml ref_settling --corner ss_cold,ss_cold_lowrc -j 6

decision ss_cold_lowrc: decision_ns=1.8419, decision_1_ns=1.8419, decision_2_ns=1.802
decision ff_hot_1v62_lowrc: decision_ns=1.1826, decision_1_ns=1.1826, decision_2_ns=0.69345
decision ff_hot_1v62_highrc: decision_ns=1.0812, decision_1_ns=1.0812, decision_2_ns=0.69639
decision ff_hot_1v98_highrc: decision_ns=0.58609, decision_1_ns=0.58609, decision_2_ns=0.44606
decision sf_cold_1v62: decision_ns=1.5907, decision_1_ns=1.5907, decision_2_ns=1.2953
decision sf_hot_1v62: decision_ns=1.1852, decision_1_ns=1.1852, decision_2_ns=0.9116
decision fs_cold_1v62: decision_ns=1.4843, decision_1_ns=1.4843, decision_2_ns=1.0342
decision fs_hot_1v62: decision_ns=1.2393, decision_1_ns=1.2393, decision_2_ns=0.83121
decision tt_1v62: decision_ns=1.4009, decision_1_ns=1.4009, decision_2_ns=0.97761
decision tt_1v98: decision_ns=0.67349, decision_1_ns=0.67349, decision_2_ns=0.51507
overload ss_cold_lowrc: trip_mv=-0.09375, errors=0, residue_pos_mv=-2.0625, residue_neg_mv=1.6875, memory_mv=2.0625, shift_400_pos_mv=-3.9375, shift_400_neg_mv=3.5625, shift_400_mv=3.9375
overload ff_hot_1v62_lowrc: trip_mv=-0.46875, errors=0, residue_pos_mv=-0.5625, residue_neg_mv=0.5625, memory_mv=0.5625, shift_400_pos_mv=-0.9375, shift_400_neg_mv=0.9375, shift_400_mv=0.9375
overload ff_hot_1v62_highrc: trip_mv=-0.46875, errors=0, residue_pos_mv=-0.5625, residue_neg_mv=0.5625, memory_mv=0.5625, shift_400_pos_mv=-1.3125, shift_400_neg_mv=1.6875, shift_400_mv=1.6875
overload ff_hot_1v98_highrc: trip_mv=-0.65625, errors=0, residue_pos_mv=-0.5625, residue_neg_mv=0.5625, memory_mv=0.5625, shift_400_pos_mv=-1.3125, shift_400_neg_mv=1.3125, shift_400_mv=1.3125
overload sf_cold_1v62: trip_mv=-0.28125, errors=0, residue_pos_mv=-0.9375, residue_neg_mv=0.9375, memory_mv=0.9375, shift_400_pos_mv=-2.4375, shift_400_neg_mv=2.4375, shift_400_mv=2.4375
overload sf_hot_1v62: trip_mv=-0.28125, errors=0, residue_pos_mv=-0.5625, residue_neg_mv=0.5625, memory_mv=0.5625, shift_400_pos_mv=-1.6875, shift_400_neg_mv=1.6875, shift_400_mv=1.6875
overload fs_cold_1v62: trip_mv=-0.28125, errors=0, residue_pos_mv=-0.9375, residue_neg_mv=0.9375, memory_mv=0.9375, shift_400_pos_mv=-2.4375, shift_400_neg_mv=2.4375, shift_400_mv=2.4375
overload fs_hot_1v62: trip_mv=-0.28125, errors=0, residue_pos_mv=-0.5625, residue_neg_mv=0.5625, memory_mv=0.5625, shift_400_pos_mv=-1.6875, shift_400_neg_mv=1.6875, shift_400_mv=1.6875
overload tt_1v62: trip_mv=-0.28125, errors=0, residue_pos_mv=-0.9375, residue_neg_mv=0.9375, memory_mv=0.9375, shift_400_pos_mv=-1.6875, shift_400_neg_mv=1.6875, shift_400_mv=1.6875
overload tt_1v98: trip_mv=-0.65625, errors=0, residue_pos_mv=-0.5625, residue_neg_mv=0.5625, memory_mv=0.5625, shift_400_pos_mv=-1.3125, shift_400_neg_mv=1.3125, shift_400_mv=1.3125
kickback ss_cold_lowrc: tap_kick_mv=0.54075
kickback ff_hot_1v62_lowrc: tap_kick_mv=0.53683
kickback ff_hot_1v62_highrc: tap_kick_mv=0.54515
kickback ff_hot_1v98_highrc: tap_kick_mv=0.6492
kickback sf_cold_1v62: tap_kick_mv=5.042
kickback sf_hot_1v62: tap_kick_mv=3.6309
kickback fs_cold_1v62: tap_kick_mv=1.0663
kickback fs_hot_1v62: tap_kick_mv=1.018
kickback tt_1v62: tap_kick_mv=0.57563
kickback tt_1v98: tap_kick_mv=0.60631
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
phase_timing ss_cold_lowrc: t_clk_rise=3.0108e-08, t_p2_fall=3.0981e-08, t_p1e_rise=3.145e-08, t_p1_rise=3.1464e-08, t_p2b_rise=3.1123e-08, t_p1b_fall=3.1501e-08, t_p1e_fall=3.5574e-08, t_p1_fall=3.6089e-08, t_p2_rise=3.6569e-08, t_pl_rise=3.871e-08, t_pl_fall=4.086e-08, t_p2_end=4.0981e-08, p1_high_ns=4.625, p1e_lead_ns=0.51525, gap_p1_p2_ns=0.48041, gap_p2_p1e_ns=0.46835, amplify_ns=2.1405, pl_high_ns=2.1498, pl_end_ns=0.12165, gap_p2_p1_ns=0.48259, gap_p2b_p1b_ns=0.37863, p1_lead_ns=0.03756, t_p1b_rise=3.6014e-08, t_p2b_fall=3.6622e-08, gap_p1b_p2b_ns=0.60802, i_avg=-0.00077883, power_mw=1.2617, t_up=2.4816e-10..4.4556e-10, t_down=1.7241e-10..3.5153e-10, rise_p1e=0.32308 and 14 more
phase_timing ff_hot_1v62_lowrc: t_clk_rise=3.0086e-08, t_p2_fall=3.0769e-08, t_p1e_rise=3.1092e-08, t_p1_rise=3.1103e-08, t_p2b_rise=3.0874e-08, t_p1b_fall=3.1165e-08, t_p1e_fall=3.5456e-08, t_p1_fall=3.5875e-08, t_p2_rise=3.6188e-08, t_pl_rise=3.7782e-08, t_pl_fall=4.0688e-08, t_p2_end=4.0769e-08, p1_high_ns=4.7719, p1e_lead_ns=0.4186, gap_p1_p2_ns=0.31317, gap_p2_p1e_ns=0.32273, amplify_ns=1.5936, pl_high_ns=2.9062, pl_end_ns=0.08136, gap_p2_p1_ns=0.33369, gap_p2b_p1b_ns=0.29003, p1_lead_ns=0.06135, t_p1b_rise=3.5783e-08, t_p2b_fall=3.6256e-08, gap_p1b_p2b_ns=0.47261, i_avg=-0.00082632, power_mw=1.3386, t_up=1.8033e-10..3.4462e-10, t_down=1.6858e-10..3.5684e-10, rise_p1e=0.23503 and 14 more
phase_timing ff_hot_1v62_highrc: t_clk_rise=3.0086e-08, t_p2_fall=3.0769e-08, t_p1e_rise=3.1092e-08, t_p1_rise=3.1103e-08, t_p2b_rise=3.0875e-08, t_p1b_fall=3.1164e-08, t_p1e_fall=3.5456e-08, t_p1_fall=3.5875e-08, t_p2_rise=3.6188e-08, t_pl_rise=3.7782e-08, t_pl_fall=4.0688e-08, t_p2_end=4.0769e-08, p1_high_ns=4.772, p1e_lead_ns=0.41862, gap_p1_p2_ns=0.31314, gap_p2_p1e_ns=0.32271, amplify_ns=1.5936, pl_high_ns=2.9063, pl_end_ns=0.08135, gap_p2_p1_ns=0.33368, gap_p2b_p1b_ns=0.28917, p1_lead_ns=0.06054, t_p1b_rise=3.5782e-08, t_p2b_fall=3.6255e-08, gap_p1b_p2b_ns=0.47373, i_avg=-0.0008246, power_mw=1.3359, t_up=1.8034e-10..3.4222e-10, t_down=1.6855e-10..3.5672e-10, rise_p1e=0.23505 and 14 more
phase_timing ff_hot_1v98_highrc: t_clk_rise=3.0078e-08, t_p2_fall=3.0617e-08, t_p1e_rise=3.0855e-08, t_p1_rise=3.0863e-08, t_p2b_rise=3.0682e-08, t_p1b_fall=3.0924e-08, t_p1e_fall=3.5366e-08, t_p1_fall=3.5706e-08, t_p2_rise=3.5936e-08, t_pl_rise=3.702e-08, t_pl_fall=4.055e-08, t_p2_end=4.0617e-08, p1_high_ns=4.8428, p1e_lead_ns=0.33933, gap_p1_p2_ns=0.23013, gap_p2_p1e_ns=0.23804, amplify_ns=1.0843, pl_high_ns=3.5296, pl_end_ns=0.06751, gap_p2_p1_ns=0.24566, gap_p2b_p1b_ns=0.24171, p1_lead_ns=0.06108, t_p1b_rise=3.561e-08, t_p2b_fall=3.5997e-08, gap_p1b_p2b_ns=0.38748, i_avg=-0.001027, power_mw=2.0335, t_up=1.4286e-10..2.7018e-10, t_down=1.4367e-10..3.0516e-10, rise_p1e=0.18657 and 14 more
phase_timing sf_cold_1v62: t_clk_rise=3.0108e-08, t_p2_fall=3.0856e-08, t_p1e_rise=3.1291e-08, t_p1_rise=3.1303e-08, t_p2b_rise=3.1004e-08, t_p1b_fall=3.132e-08, t_p1e_fall=3.5524e-08, t_p1_fall=3.5975e-08, t_p2_rise=3.642e-08, t_pl_rise=3.8289e-08, t_pl_fall=4.0759e-08, t_p2_end=4.0856e-08, p1_high_ns=4.6716, p1e_lead_ns=0.45067, gap_p1_p2_ns=0.44447, gap_p2_p1e_ns=0.43528, amplify_ns=1.8693, pl_high_ns=2.4699, pl_end_ns=0.09711, gap_p2_p1_ns=0.44759, gap_p2b_p1b_ns=0.31623, p1_lead_ns=0.017, t_p1b_rise=3.5936e-08, t_p2b_fall=3.6443e-08, gap_p1b_p2b_ns=0.50664, i_avg=-0.00078036, power_mw=1.2642, t_up=2.4982e-10..4.5537e-10, t_down=1.4785e-10..2.9368e-10, rise_p1e=0.32409 and 14 more
phase_timing sf_hot_1v62: t_clk_rise=3.0098e-08, t_p2_fall=3.0882e-08, t_p1e_rise=3.1275e-08, t_p1_rise=3.1287e-08, t_p2b_rise=3.1007e-08, t_p1b_fall=3.1336e-08, t_p1e_fall=3.5512e-08, t_p1_fall=3.5979e-08, t_p2_rise=3.6371e-08, t_pl_rise=3.8261e-08, t_pl_fall=4.0783e-08, t_p2_end=4.0882e-08, p1_high_ns=4.6918, p1e_lead_ns=0.46691, gap_p1_p2_ns=0.39245, gap_p2_p1e_ns=0.39324, amplify_ns=1.8896, pl_high_ns=2.5226, pl_end_ns=0.09841, gap_p2_p1_ns=0.40523, gap_p2b_p1b_ns=0.32876, p1_lead_ns=0.04906, t_p1b_rise=3.5899e-08, t_p2b_fall=3.6426e-08, gap_p1b_p2b_ns=0.52775, i_avg=-0.00080307, power_mw=1.301, t_up=2.1899e-10..4.0695e-10, t_down=1.7221e-10..3.5328e-10, rise_p1e=0.28521 and 14 more
phase_timing fs_cold_1v62: t_clk_rise=3.0095e-08, t_p2_fall=3.0834e-08, t_p1e_rise=3.1201e-08, t_p1_rise=3.1213e-08, t_p2b_rise=3.0934e-08, t_p1b_fall=3.1266e-08, t_p1e_fall=3.5489e-08, t_p1_fall=3.5934e-08, t_p2_rise=3.6308e-08, t_pl_rise=3.8065e-08, t_pl_fall=4.0727e-08, t_p2_end=4.0834e-08, p1_high_ns=4.7207, p1e_lead_ns=0.44466, gap_p1_p2_ns=0.37415, gap_p2_p1e_ns=0.36744, amplify_ns=1.7573, pl_high_ns=2.6615, pl_end_ns=0.10695, gap_p2_p1_ns=0.37936, gap_p2b_p1b_ns=0.3322, p1_lead_ns=0.05314, t_p1b_rise=3.5838e-08, t_p2b_fall=3.6375e-08, gap_p1b_p2b_ns=0.53744, i_avg=-0.00079076, power_mw=1.281, t_up=1.8838e-10..3.3922e-10, t_down=1.6022e-10..3.304e-10, rise_p1e=0.24531 and 14 more
phase_timing fs_hot_1v62: t_clk_rise=3.0087e-08, t_p2_fall=3.0904e-08, t_p1e_rise=3.1255e-08, t_p1_rise=3.1267e-08, t_p2b_rise=3.0997e-08, t_p1b_fall=3.1349e-08, t_p1e_fall=3.5505e-08, t_p1_fall=3.5982e-08, t_p2_rise=3.6322e-08, t_pl_rise=3.8216e-08, t_pl_fall=4.0793e-08, t_p2_end=4.0904e-08, p1_high_ns=4.7147, p1e_lead_ns=0.47686, gap_p1_p2_ns=0.34011, gap_p2_p1e_ns=0.35079, amplify_ns=1.8943, pl_high_ns=2.5775, pl_end_ns=0.1104, gap_p2_p1_ns=0.36299, gap_p2b_p1b_ns=0.35229, p1_lead_ns=0.08231, t_p1b_rise=3.5852e-08, t_p2b_fall=3.6418e-08, gap_p1b_p2b_ns=0.56675, i_avg=-0.00081956, power_mw=1.3277, t_up=1.7759e-10..3.3999e-10, t_down=1.9029e-10..3.9629e-10, rise_p1e=0.23631 and 14 more
phase_timing tt_1v62: t_clk_rise=3.0097e-08, t_p2_fall=3.0858e-08, t_p1e_rise=3.1242e-08, t_p1_rise=3.1254e-08, t_p2b_rise=3.0971e-08, t_p1b_fall=3.1304e-08, t_p1e_fall=3.5502e-08, t_p1_fall=3.596e-08, t_p2_rise=3.6347e-08, t_pl_rise=3.8182e-08, t_pl_fall=4.0756e-08, t_p2_end=4.0858e-08, p1_high_ns=4.7056, p1e_lead_ns=0.45724, gap_p1_p2_ns=0.38724, gap_p2_p1e_ns=0.38364, amplify_ns=1.8355, pl_high_ns=2.574, pl_end_ns=0.10166, gap_p2_p1_ns=0.39597, gap_p2b_p1b_ns=0.33289, p1_lead_ns=0.05006, t_p1b_rise=3.5872e-08, t_p2b_fall=3.6408e-08, gap_p1b_p2b_ns=0.53548, i_avg=-0.00079553, power_mw=1.2888, t_up=2.0547e-10..3.7499e-10, t_down=1.6574e-10..3.4076e-10, rise_p1e=0.26703 and 14 more
phase_timing tt_1v98: t_clk_rise=3.0084e-08, t_p2_fall=3.0657e-08, t_p1e_rise=3.0922e-08, t_p1_rise=3.093e-08, t_p2b_rise=3.0721e-08, t_p1b_fall=3.0986e-08, t_p1e_fall=3.5385e-08, t_p1_fall=3.5736e-08, t_p2_rise=3.5998e-08, t_pl_rise=3.7143e-08, t_pl_fall=4.0577e-08, t_p2_end=4.0657e-08, p1_high_ns=4.8064, p1e_lead_ns=0.35181, gap_p1_p2_ns=0.2619, gap_p2_p1e_ns=0.2649, amplify_ns=1.1444, pl_high_ns=3.4346, pl_end_ns=0.08004, gap_p2_p1_ns=0.27269, gap_p2b_p1b_ns=0.26584, p1_lead_ns=0.05628, t_p1b_rise=3.5645e-08, t_p2b_fall=3.6061e-08, gap_p1b_p2b_ns=0.41683, i_avg=-0.00099565, power_mw=1.9714, t_up=1.5186e-10..2.8276e-10, t_down=1.3651e-10..2.8306e-10, rise_p1e=0.19761 and 14 more
row decision_time, met on the schematic: 1.841896 ns (at most 2.5) at ss_cold_lowrc; 10 values from 0.58609 to 1.8419
row overload_recovery, met on the schematic: 0 (at most 0) at ss_cold_lowrc; 10 values from 0 to 0
row kickback, met on the schematic: 5.041991 mV (at most 10) at sf_cold_1v62; 10 values from 0.53683 to 5.042
row tg_input_resistance, met: 5.489959 kOhm (at most 6) at ss_cold_lowrc; 10 values from 0.13176 to 5.49
row tg_reference_resistance, met: 3.648896 kOhm (at most 4) at ss_cold_lowrc; 10 values from 0.086545 to 3.6489
row input_memory, met on the schematic: 2.0625 mV (at most 3) at ss_cold_lowrc; 10 values from 0.5625 to 2.0625
row phase_p1_high, met on the schematic: 4.62503 ns (at least 4) at ss_cold_lowrc; 10 values from 4.625 to 4.8428
row phase_amplify, missed on the schematic: 1.0843 ns (at least 2) at ff_hot_1v98_highrc; 10 values from 1.0843 to 2.1405, 9 outside
row phase_latch_window, met on the schematic: 2.14985 ns (at least 2) at ss_cold_lowrc; 10 values from 2.1498 to 3.5296
row phase_p1_p2_gap, met on the schematic: 0.23013 ns (at least 0.08) at ff_hot_1v98_highrc; 10 values from 0.23013 to 0.48041
row phase_p2_p1e_gap, met on the schematic: 0.23804 ns (at least 0.08) at ff_hot_1v98_highrc; 10 values from 0.23804 to 0.46835
row phase_p1e_lead, met on the schematic: 0.33933 ns (at least 0.08) at ff_hot_1v98_highrc; 10 values from 0.33933 to 0.51525
row phase_pl_end, met on the schematic: 0.06751 ns (at least 0.05) at ff_hot_1v98_highrc; 10 values from 0.06751 to 0.12165
Not a sign-off. Schematic of bias, sky130_fd_sc_hd__inv_4, phase_gen, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_1 and 1 more; runs in build/signoff/crossings.sim.tg_resistance+phase_timing+kickback+decision+overload/spec
ref_settling ss_cold: trip_error_mv=11.062
ref_settling ss_cold_lowrc: trip_error_mv=11.062
row outer_trip_common_mode, met on the schematic: 11.062 mV (at most 15) at ss_cold; 2 values from 11.062 to 11.062
Not a sign-off. Schematic of sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_1, ladder, bias and 1 more; runs in build/signoff/crossings.sim.ref_settling/spec
```
