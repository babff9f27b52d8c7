# Crossings

Each block's shortest bench was run once on the schematics at the crossings of the specification's
ranges by `make crossings` (`crossings/run.sh`) on 2026-12-22. These runs are outside CI.
The lines under each run are signoff's own, copied unchanged, misses and errors included.

## ff, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
law fast_hot vdd=1.08 vdd33=3.0: bias_ok_src=1.0509, bias_ok_vdd=1.0505..1.0505, itf_ok=25.025, itf_corner=25.004, itf_supply_pct=0.081506, itf_corner_ua=25.004, ip_30c=10.848, imod_0c=5.72, imod_30c=6.6924, imod_70c=7.9986, ip_30c_ua=10.848, idiff_imod_0c_ma=5.72, idiff_imod_30c_ma=6.6924, idiff_imod_70c_ma=7.9986, idiff_imod_rise_ma=2.2787
row supply_trim_error, met on the schematic: 0.0815059 % (at least -0.8, at most 0.8) at fast_hot vdd=1.08 vdd33=3.0
row bias_ok_level, met on the schematic: 1.050473 V (at least 0.95, at most 1.07) at fast_hot vdd=1.08 vdd33=3.0; 2 values from 1.0505 to 1.0505
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
loop fast_hot vdd=1.08 vdd33=3.0: ptat_fc=7.7475e+06, ptat_ph=-129.99, ptat_pm_deg=50.012, tf_fc=1.5728e+07, tf_ph=-104.74, tf_pm_deg=75.26, itf_before=3.3338e-05, itf_140ns=3.0652e-05, itf_final=3.0653e-05, tf_step_residual_pct=0.0074473
row ptat_loop_margin, met on the schematic: 50.0121 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tfcs_loop_margin, met on the schematic: 75.2604 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tf_step_residual, met on the schematic: 0.00744729 % (at least 0, at most 0.1) at fast_hot vdd=1.08 vdd33=3.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner fast_hot --at vdd=1.08   --samples 0 --schematic -j 1
compare fast_hot vdd=1.08: supply=1.08, pin_v=0.48988..0.48988, supply_current=-2.4446e-05, t_clk_up=4.004e-07, t_out_up=4.0125e-07, t_clk_dn=6.004e-07, t_out_dn=6.0135e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3018e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3018e-06, t_first_dn=1.7802e-05, vd_up=-5.4854e-05, vd_dn=-0.0001975, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=24.446, resolve_ns=0.9491, resolve_trip_ns=1.77, outp_lead_ns=-1.42, offset_mv=-0.12618, hysteresis_mv=0.14264, trip_pct=-0.30002
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
startup fast_hot vdd=1.08 vdd33=3.0: ip_op=1.2334e-05, itf_op=3.2953e-05, law_op=0.0071479, imod_40=0.0078172, ip_41=1.2334e-05, itf_41=3.2953e-05, settle_time=2.3116e-06, law_ratio=1.0936, settle_us=2.3116, ip_ratio=1, itf_ratio=1, imod_ma=7.8171
row startup_law, met on the schematic: 1.09362 (at least 0.8, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
row startup_time, met on the schematic: 2.31163 us (at least 0.5, at most 20) at fast_hot vdd=1.08 vdd33=3.0
row startup_ip, met on the schematic: 0.999999 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
row startup_itf, met on the schematic: 0.999999 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
buffer fast_hot vdd=1.08 vdd33=3.0: code=48, gain_db=11.873..11.873, gain_max=11.873, bandwidth=4.0982e+09, peaking_db=0, bw_ghz=4.0982, damping=0.892, natural_ghz=5.4004, fit_gain_db=11.876
buffer fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0: code=48, gain_db=12.711..12.712, gain_max=12.712, bandwidth=3.9932e+09, peaking_db=0, bw_ghz=3.9932, damping=0.8996, natural_ghz=5.3414, fit_gain_db=12.715
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot vdd=1.08 vdd33=3.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
row buffer_damping, missed on the schematic: 0.8996 (at least 0.6, at most 0.85) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner fast_hot --at vdd=1.08 --at vdd33=3.0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0: code=48, vcas_max=1.5029, vcas_min=1.4968, vcas_pp_mv=6.048, out_cap_ff=324.72, opening_pct=97.799, rise_ps=37.135, fall_ps=46.34, imod_ma=6.939
row eye_5g, met on the schematic: 97.799 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time, met on the schematic: 37.135 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time, met on the schematic: 46.34 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_10g, met on the schematic: 97.799 % (at least 40) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_5g_low_supply, met on the schematic: 97.799 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 37.135 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 46.34 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sink_loop fast_hot vdd=1.08 vdd33=3.0: code=48, sink_fc=1.8256e+05, sink_ph=-88.495, sink_dc_gain=145.43, sink_pm_deg=91.505, sink_gain_db=43.253, sink_fc_mhz=0.18256
row sink_loop_margin, met on the schematic: 91.5051 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
ripple fast_hot vdd=1.08 vdd33=3.0: code=48, ibias_max=0.001244, ibias_min=0.0012327, ibias_mean=0.0012381, ibias_pct=0.90673, ibias_ma=1.2381
row ibias_ripple, met on the schematic: 0.906731 % (at least 0, at most 2) at fast_hot vdd=1.08 vdd33=3.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sequence fast_hot vdd=1.08 vdd33=3.0: vcas_vddh_only_v=0.022618, stress_vddh_only_v=0.0015475, stress_vdd_only_v=0.96055, lv_stress_v=0.96057, laser_arrival_peak=0.01012, laser_arrival_settled=0.010119, laser_return_peak=0.010115, laser_return_settled=0.010113, laser_arrival_ratio=1.0001, laser_return_ratio=1.0002, laser_peak_ratio=1.0002, laser_settled_ma=10.119, ibias_final=0.001505, ibias_restart_last=7.3212e-05, ibias_restart_settle_us=11.212
row lv_stress, met on the schematic: 0.960567 V (at least 0.1, at most 1.32) at fast_hot vdd=1.08 vdd33=3.0
row laser_surge, met on the schematic: 1.00018 (at least 0.9, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
```

## ss, 0 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
law ss_bcs temp=0.0: bias_ok_src=1.021, bias_ok_vdd=1.0206..1.0206, itf_ok=24.467, itf_corner=24.831, itf_supply_pct=-1.4673, itf_corner_ua=24.831, ip_30c=8.8403, imod_0c=3.9802, imod_30c=5.0158, imod_70c=14.654, ip_30c_ua=8.8403, idiff_imod_0c_ma=3.9802, idiff_imod_30c_ma=5.0158, idiff_imod_70c_ma=14.654, idiff_imod_rise_ma=10.674
row supply_trim_error, missed on the schematic: -1.46734 % (at least -0.8, at most 0.8) at ss_bcs temp=0.0
row bias_ok_level, met on the schematic: 1.02064 V (at least 0.95, at most 1.07) at ss_bcs temp=0.0; 2 values from 1.0206 to 1.0206
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
loop ss_bcs temp=0.0: ptat_fc=7.4632e+06, ptat_ph=-126.63, ptat_pm_deg=53.369, tf_fc=1.7193e+07, tf_ph=-105.62, tf_pm_deg=74.378, itf_before=3.3103e-05, itf_140ns=3.0479e-05, itf_final=3.0479e-05, tf_step_residual_pct=0.0015243
row ptat_loop_margin, met on the schematic: 53.3689 deg (at least 45) at ss_bcs temp=0.0
row tfcs_loop_margin, met on the schematic: 74.3776 deg (at least 45) at ss_bcs temp=0.0
row tf_step_residual, met on the schematic: 0.00152428 % (at least 0, at most 0.1) at ss_bcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
compare ss_bcs temp=0.0: supply=1.08, pin_v=0.48396..0.48396, supply_current=-1.6226e-05, t_clk_up=4.0048e-07, t_out_up=4.0167e-07, t_clk_dn=6.0048e-07, t_out_dn=6.0181e-07, t_trip_up=6.3506e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3005e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3025e-06, t_out_trip_dn=1.7803e-05, t_first_up=6.3025e-06, t_first_dn=1.7803e-05, vd_up=-6.6199e-05, vd_dn=-0.00020932, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=16.226, resolve_ns=1.3324, resolve_trip_ns=2.06, outp_lead_ns=-2.028, offset_mv=-0.13776, hysteresis_mv=0.14312, trip_pct=-0.3
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
startup ss_bcs temp=0.0: ip_op=9.8578e-06, itf_op=3.3086e-05, law_op=0.005139, imod_40=0.0055741, ip_41=9.8578e-06, itf_41=3.3086e-05, settle_time=2.5335e-06, law_ratio=1.0846, settle_us=2.5335, ip_ratio=1, itf_ratio=1, imod_ma=5.5741
row startup_law, met on the schematic: 1.08465 (at least 0.8, at most 1.2) at ss_bcs temp=0.0
row startup_time, met on the schematic: 2.53347 us (at least 0.5, at most 20) at ss_bcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
buffer ss_bcs temp=0.0: code=47, gain_db=12.683..12.683, gain_max=12.683, bandwidth=4.0262e+09, peaking_db=0, bw_ghz=4.0262, damping=0.899, natural_ghz=5.3752, fit_gain_db=12.686
buffer ss_bcs cm_drop=0.25 temp=0.0: code=47, gain_db=12.619..12.619, gain_max=12.619, bandwidth=4.0205e+09, peaking_db=0, bw_ghz=4.0205, damping=0.903, natural_ghz=5.4018, fit_gain_db=12.622
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=0.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=0.0
row buffer_damping, missed on the schematic: 0.903 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=0.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=0.0: code=47, vcas_max=1.7236, vcas_min=1.7145, vcas_pp_mv=9.093, out_cap_ff=321.47, opening_pct=97.776, rise_ps=26.385, fall_ps=46.275, imod_ma=5.1377
eye ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.7236, vcas_min=1.7145, vcas_pp_mv=9.093, out_cap_ff=321.47, opening_pct=97.776, rise_ps=26.385, fall_ps=46.275, imod_ma=5.1377
row eye_5g, met on the schematic: 97.776 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row rise_time, met on the schematic: 26.385 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row fall_time, met on the schematic: 46.275 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_10g, met on the schematic: 97.776 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_5g_low_supply, met on the schematic: 97.776 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 26.385 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 46.275 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=0.0: code=47, sink_fc=1.6009e+06, sink_ph=-92.065, sink_dc_gain=1565.4, sink_pm_deg=87.935, sink_gain_db=63.892, sink_fc_mhz=1.6009
row sink_loop_margin, met on the schematic: 87.9347 deg (at least 45) at ss_bcs temp=0.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
ripple ss_bcs temp=0.0: code=47, ibias_max=0.00084986, ibias_min=0.00084925, ibias_mean=0.00084956, ibias_pct=0.072543, ibias_ma=0.84956
row ibias_ripple, met on the schematic: 0.0725434 % (at least 0, at most 2) at ss_bcs temp=0.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sequence ss_bcs temp=0.0: vcas_vddh_only_v=0.020653, stress_vddh_only_v=0.0064007, stress_vdd_only_v=1.045, lv_stress_v=1.045, laser_arrival_peak=0.0077994, laser_arrival_settled=0.0077994, laser_return_peak=0.0077987, laser_return_settled=0.0077984, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=7.7994, ibias_final=0.001087, ibias_restart_last=7.3418e-05, ibias_restart_settle_us=11.418
row lv_stress, met on the schematic: 1.04501 V (at least 0.1, at most 1.32) at ss_bcs temp=0.0
row laser_surge, met on the schematic: 1.00003 (at least 0.9, at most 1.2) at ss_bcs temp=0.0
```

## ss, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
law ss_bcs temp=70.0: bias_ok_src=1.035, bias_ok_vdd=1.0345..1.0345, itf_ok=24.817, itf_corner=24.833, itf_supply_pct=-0.062539, itf_corner_ua=24.833, ip_30c=10.799, imod_0c=5.6997, imod_30c=6.6469, imod_70c=7.8952, ip_30c_ua=10.799, idiff_imod_0c_ma=5.6997, idiff_imod_30c_ma=6.6469, idiff_imod_70c_ma=7.8952, idiff_imod_rise_ma=2.1955
row supply_trim_error, met on the schematic: -0.0625388 % (at least -0.8, at most 0.8) at ss_bcs temp=70.0
row bias_ok_level, met on the schematic: 1.034532 V (at least 0.95, at most 1.07) at ss_bcs temp=70.0; 2 values from 1.0345 to 1.0345
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
loop ss_bcs temp=70.0: ptat_fc=7.2068e+06, ptat_ph=-126.9, ptat_pm_deg=53.102, tf_fc=1.5095e+07, tf_ph=-104.59, tf_pm_deg=75.407, itf_before=3.3102e-05, itf_140ns=3.044e-05, itf_final=3.0442e-05, tf_step_residual_pct=0.063526
row ptat_loop_margin, met on the schematic: 53.1019 deg (at least 45) at ss_bcs temp=70.0
row tfcs_loop_margin, met on the schematic: 75.407 deg (at least 45) at ss_bcs temp=70.0
row tf_step_residual, met on the schematic: 0.0635262 % (at least 0, at most 0.1) at ss_bcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
compare ss_bcs temp=70.0: supply=1.08, pin_v=0.48988..0.48988, supply_current=-1.9534e-05, t_clk_up=4.0047e-07, t_out_up=4.0174e-07, t_clk_dn=6.0047e-07, t_out_dn=6.0189e-07, t_trip_up=6.3506e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3005e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3026e-06, t_out_trip_dn=1.7803e-05, t_first_up=6.3026e-06, t_first_dn=1.7803e-05, vd_up=-6.4783e-05, vd_dn=-0.00020934, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=19.534, resolve_ns=1.4129, resolve_trip_ns=2.25, outp_lead_ns=-2.105, offset_mv=-0.13706, hysteresis_mv=0.14455, trip_pct=-0.3
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
startup ss_bcs temp=70.0: ip_op=1.2265e-05, itf_op=3.284e-05, law_op=0.0071479, imod_40=0.0077173, ip_41=1.2265e-05, itf_41=3.284e-05, settle_time=2.6397e-06, law_ratio=1.0796, settle_us=2.6397, ip_ratio=1, itf_ratio=1, imod_ma=7.7173
row startup_law, met on the schematic: 1.07965 (at least 0.8, at most 1.2) at ss_bcs temp=70.0
row startup_time, met on the schematic: 2.63972 us (at least 0.5, at most 20) at ss_bcs temp=70.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
buffer ss_bcs temp=70.0: code=47, gain_db=10.939..10.939, gain_max=10.939, bandwidth=4.1322e+09, peaking_db=0, bw_ghz=4.1322, damping=0.8892, natural_ghz=5.4152, fit_gain_db=10.943
buffer ss_bcs cm_drop=0.25 temp=70.0: code=47, gain_db=10.74..10.74, gain_max=10.74, bandwidth=4.1242e+09, peaking_db=0, bw_ghz=4.1242, damping=0.8921, natural_ghz=5.43, fit_gain_db=10.744
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=70.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=70.0
row buffer_damping, missed on the schematic: 0.8921 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=70.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=70.0: code=47, vcas_max=1.7119, vcas_min=1.7053, vcas_pp_mv=6.611, out_cap_ff=325.65, opening_pct=97.548, rise_ps=40.102, fall_ps=48.849, imod_ma=6.8724
eye ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.7119, vcas_min=1.7053, vcas_pp_mv=6.611, out_cap_ff=325.65, opening_pct=97.548, rise_ps=40.102, fall_ps=48.849, imod_ma=6.8724
row eye_5g, met on the schematic: 97.548 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row rise_time, met on the schematic: 40.102 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row fall_time, met on the schematic: 48.849 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_10g, met on the schematic: 97.548 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_5g_low_supply, met on the schematic: 97.548 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 40.102 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 48.849 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=70.0: code=47, sink_fc=79837, sink_ph=-89.045, sink_dc_gain=79.434, sink_pm_deg=90.955, sink_gain_db=38, sink_fc_mhz=0.079837
row sink_loop_margin, met on the schematic: 90.9554 deg (at least 45) at ss_bcs temp=70.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
ripple ss_bcs temp=70.0: code=47, ibias_max=0.0012318, ibias_min=0.0011996, ibias_mean=0.0012144, ibias_pct=2.6504, ibias_ma=1.2144
row ibias_ripple, missed on the schematic: 2.65041 % (at least 0, at most 2) at ss_bcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sequence ss_bcs temp=70.0: vcas_vddh_only_v=0.021447, stress_vddh_only_v=0.0058025, stress_vdd_only_v=1.0219, lv_stress_v=1.0219, laser_arrival_peak=0.0097701, laser_arrival_settled=0.0097656, laser_return_peak=0.0097524, laser_return_settled=0.0097461, laser_arrival_ratio=1.0005, laser_return_ratio=1.0006, laser_peak_ratio=1.0006, laser_settled_ma=9.7656, ibias_final=0.0014237, ibias_restart_last=7.3315e-05, ibias_restart_settle_us=11.315
row lv_stress, met on the schematic: 1.0219 V (at least 0.1, at most 1.32) at ss_bcs temp=70.0
row laser_surge, met on the schematic: 1.00064 (at least 0.9, at most 1.2) at ss_bcs temp=70.0
```

## ff, 0 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
law ff_wcs temp=0.0: the measure bias_ok_src, bias_ok_vdd, itf_ok found nothing, and other figures rest on it; see build/crossings/law.3/spec/law/ff_wcs_temp_0.0/run.log
row supply_trim_error, not measured: 1 of 1 runs gave no value: at ff_wcs temp=0.0, the measure bias_ok_src, bias_ok_vdd, itf_ok found nothing, and other figures rest on it; see build/crossings/law.3/spec/law/ff_wcs_temp_0.0/run.log
row bias_ok_level, not measured: 1 of 1 runs gave no value: at ff_wcs temp=0.0, the measure bias_ok_src, bias_ok_vdd, itf_ok found nothing, and other figures rest on it; see build/crossings/law.3/spec/law/ff_wcs_temp_0.0/run.log
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
loop ff_wcs temp=0.0: ptat_fc=7.6485e+06, ptat_ph=-129.28, ptat_pm_deg=50.716, tf_fc=1.8303e+07, tf_ph=-106.99, tf_pm_deg=73.011, itf_before=2.7413e-05, itf_140ns=2.5202e-05, itf_final=2.5203e-05, tf_step_residual_pct=0.029412
row ptat_loop_margin, met on the schematic: 50.7164 deg (at least 45) at ff_wcs temp=0.0
row tfcs_loop_margin, met on the schematic: 73.0115 deg (at least 45) at ff_wcs temp=0.0
row tf_step_residual, met on the schematic: 0.029412 % (at least 0, at most 0.1) at ff_wcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
compare ff_wcs temp=0.0: supply=1.32, pin_v=0.59124..0.59124, supply_current=-2.3798e-05, t_clk_up=4.0037e-07, t_out_up=4.009e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0096e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3013e-06, t_out_trip_dn=1.7801e-05, t_first_up=6.3013e-06, t_first_dn=1.7801e-05, vd_up=-2.8718e-05, vd_dn=-0.00019319, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=23.798, resolve_ns=0.5898, resolve_trip_ns=0.95, outp_lead_ns=-0.935, offset_mv=-0.11095, hysteresis_mv=0.16447, trip_pct=-0.3
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
startup ff_wcs temp=0.0: ip_op=8.1284e-06, itf_op=2.7326e-05, law_op=0.005139, imod_40=0.004639, ip_41=8.1284e-06, itf_41=2.7326e-05, settle_time=2.0742e-06, law_ratio=0.9027, settle_us=2.0742, ip_ratio=1, itf_ratio=1, imod_ma=4.639
row startup_law, met on the schematic: 0.902696 (at least 0.8, at most 1.2) at ff_wcs temp=0.0
row startup_time, met on the schematic: 2.07418 us (at least 0.5, at most 20) at ff_wcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
buffer ff_wcs temp=0.0: code=12, gain_db=14.258..14.258, gain_max=14.258, bandwidth=3.8333e+09, peaking_db=0, bw_ghz=3.8333, damping=0.9287, natural_ghz=5.3604, fit_gain_db=14.261
buffer ff_wcs cm_drop=0.25 temp=0.0: code=12, gain_db=18.848..18.848, gain_max=18.848, bandwidth=3.3502e+09, peaking_db=0, bw_ghz=3.3502, damping=0.9545, natural_ghz=4.8722, fit_gain_db=18.849
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs temp=0.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs cm_drop=0.25 temp=0.0
row buffer_damping, missed on the schematic: 0.9545 (at least 0.6, at most 0.85) at ff_wcs cm_drop=0.25 temp=0.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ff_wcs --at temp=0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ff_wcs bitrate=5000000000.0 temp=0.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 17 more; see build/crossings/eye.3/spec/eye/ff_wcs_bitrate_5000000000.0_temp_0.0/run.log
eye ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.4521, vcas_min=1.444, vcas_pp_mv=8.035, out_cap_ff=322.97, opening_pct=97.792, rise_ps=25.46, fall_ps=43.509, imod_ma=5.061
row eye_5g, not measured: 1 of 1 runs gave no value: at ff_wcs bitrate=5000000000.0 temp=0.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 17 more; see build/crossings/eye.3/spec/eye/ff_wcs_bitrate_5000000000.0_temp_0.0/run.log
row rise_time, not measured: 1 of 1 runs gave no value: at ff_wcs bitrate=5000000000.0 temp=0.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 17 more; see build/crossings/eye.3/spec/eye/ff_wcs_bitrate_5000000000.0_temp_0.0/run.log
row fall_time, not measured: 1 of 1 runs gave no value: at ff_wcs bitrate=5000000000.0 temp=0.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 17 more; see build/crossings/eye.3/spec/eye/ff_wcs_bitrate_5000000000.0_temp_0.0/run.log
row eye_10g, not measured: 1 of 1 runs gave no value: at ff_wcs bitrate=5000000000.0 temp=0.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 17 more; see build/crossings/eye.3/spec/eye/ff_wcs_bitrate_5000000000.0_temp_0.0/run.log
row eye_5g_low_supply, met on the schematic: 97.792 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 25.46 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 43.509 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
sink_loop ff_wcs temp=0.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/sink_loop.3/spec/sink_loop/ff_wcs_temp_0.0/run.log
row sink_loop_margin, not measured: 1 of 1 runs gave no value: at ff_wcs temp=0.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/sink_loop.3/spec/sink_loop/ff_wcs_temp_0.0/run.log
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
ripple ff_wcs temp=0.0: code=12, ibias_max=0.00086918, ibias_min=0.00086876, ibias_mean=0.00086897, ibias_pct=0.048621, ibias_ma=0.86897
row ibias_ripple, met on the schematic: 0.0486206 % (at least 0, at most 2) at ff_wcs temp=0.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
sequence ff_wcs temp=0.0: vcas_vddh_only_v=0.02149, stress_vddh_only_v=0.005454, stress_vdd_only_v=1.1164, lv_stress_v=1.1164, laser_arrival_peak=0.0065249, laser_arrival_settled=0.0065248, laser_return_peak=0.0065245, laser_return_settled=0.0065244, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.5248, ibias_final=0.00092957, ibias_restart_last=7.5959e-05, ibias_restart_settle_us=13.959
row lv_stress, met on the schematic: 1.11636 V (at least 0.1, at most 1.32) at ff_wcs temp=0.0
row laser_surge, met on the schematic: 1.00001 (at least 0.9, at most 1.2) at ff_wcs temp=0.0
```

## ff, 70 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
law ff_wcs temp=70.0: bias_ok_src=1.0651, bias_ok_vdd=1.0647..1.0647, itf_ok=20.733, itf_corner=20.588, itf_supply_pct=0.70731, itf_corner_ua=20.588, ip_30c=8.9941, imod_0c=4.7296, imod_30c=5.5406, imod_70c=6.6338, ip_30c_ua=8.9941, idiff_imod_0c_ma=4.7296, idiff_imod_30c_ma=5.5406, idiff_imod_70c_ma=6.6338, idiff_imod_rise_ma=1.9042
row supply_trim_error, met on the schematic: 0.707313 % (at least -0.8, at most 0.8) at ff_wcs temp=70.0
row bias_ok_level, met on the schematic: 1.06474 V (at least 0.95, at most 1.07) at ff_wcs temp=70.0; 2 values from 1.0647 to 1.0647
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
loop ff_wcs temp=70.0: ptat_fc=7.3198e+06, ptat_ph=-129.79, ptat_pm_deg=50.215, tf_fc=1.5777e+07, tf_ph=-106.11, tf_pm_deg=73.889, itf_before=2.7498e-05, itf_140ns=2.526e-05, itf_final=2.5263e-05, tf_step_residual_pct=0.12526
row ptat_loop_margin, met on the schematic: 50.2145 deg (at least 45) at ff_wcs temp=70.0
row tfcs_loop_margin, met on the schematic: 73.8892 deg (at least 45) at ff_wcs temp=70.0
row tf_step_residual, missed on the schematic: 0.125262 % (at least 0, at most 0.1) at ff_wcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
compare ff_wcs temp=70.0: supply=1.32, pin_v=0.59849..0.59849, supply_current=-2.6566e-05, t_clk_up=4.0037e-07, t_out_up=4.0098e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0105e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3014e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3014e-06, t_first_dn=1.7802e-05, vd_up=-2.1968e-05, vd_dn=-0.00018897, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=26.566, resolve_ns=0.6796, resolve_trip_ns=1.17, outp_lead_ns=-1.076, offset_mv=-0.10547, hysteresis_mv=0.167, trip_pct=-0.3
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
startup ff_wcs temp=70.0: ip_op=1.0149e-05, itf_op=2.7206e-05, law_op=0.0071479, imod_40=0.0065004, ip_41=1.0149e-05, itf_41=2.7206e-05, settle_time=2.1619e-06, law_ratio=0.90941, settle_us=2.1619, ip_ratio=1, itf_ratio=1, imod_ma=6.5004
row startup_law, met on the schematic: 0.909414 (at least 0.8, at most 1.2) at ff_wcs temp=70.0
row startup_time, met on the schematic: 2.16187 us (at least 0.5, at most 20) at ff_wcs temp=70.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
buffer ff_wcs temp=70.0: code=12, gain_db=11.926..11.926, gain_max=11.926, bandwidth=3.9891e+09, peaking_db=0, bw_ghz=3.9891, damping=0.9132, natural_ghz=5.4491, fit_gain_db=11.93
buffer ff_wcs cm_drop=0.25 temp=70.0: code=12, gain_db=16.908..16.908, gain_max=16.908, bandwidth=3.474e+09, peaking_db=0, bw_ghz=3.474, damping=0.9378, natural_ghz=4.9299, fit_gain_db=16.909
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs temp=70.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs cm_drop=0.25 temp=70.0
row buffer_damping, missed on the schematic: 0.9378 (at least 0.6, at most 0.85) at ff_wcs cm_drop=0.25 temp=70.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ff_wcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ff_wcs bitrate=5000000000.0 temp=70.0: code=12, vcas_max=1.5571, vcas_min=1.5497, vcas_pp_mv=7.433, out_cap_ff=315.65, opening_pct=98.143, rise_ps=30.574, fall_ps=42.489, imod_ma=7.2013
eye ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.4603, vcas_min=1.454, vcas_pp_mv=6.266, out_cap_ff=325.74, opening_pct=97.816, rise_ps=37.911, fall_ps=46.006, imod_ma=6.9075
row eye_5g, met on the schematic: 98.143 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row rise_time, met on the schematic: 30.574 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row fall_time, met on the schematic: 42.489 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row eye_10g, met on the schematic: 98.143 % (at least 40) at ff_wcs bitrate=5000000000.0 temp=70.0
row eye_5g_low_supply, met on the schematic: 97.816 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 37.911 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 46.006 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ff_wcs temp=70.0: code=12, sink_fc=1.0792e+06, sink_ph=-89.376, sink_dc_gain=720.87, sink_pm_deg=90.624, sink_gain_db=57.157, sink_fc_mhz=1.0792
row sink_loop_margin, met on the schematic: 90.6245 deg (at least 45) at ff_wcs temp=70.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
ripple ff_wcs temp=70.0: code=12, ibias_max=0.0012245, ibias_min=0.0012203, ibias_mean=0.0012222, ibias_pct=0.33799, ibias_ma=1.2222
row ibias_ripple, met on the schematic: 0.337986 % (at least 0, at most 2) at ff_wcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sequence ff_wcs temp=70.0: vcas_vddh_only_v=0.022229, stress_vddh_only_v=0.0017385, stress_vdd_only_v=1.0633, lv_stress_v=1.0633, laser_arrival_peak=0.0097124, laser_arrival_settled=0.0090733, laser_return_peak=0.0098811, laser_return_settled=0.0090718, laser_arrival_ratio=1.0704, laser_return_ratio=1.0892, laser_peak_ratio=1.0892, laser_settled_ma=9.0733, ibias_final=0.0012933, ibias_restart_last=7.5952e-05, ibias_restart_settle_us=13.952
row lv_stress, met on the schematic: 1.06327 V (at least 0.1, at most 1.32) at ff_wcs temp=70.0
row laser_surge, met on the schematic: 1.08921 (at least 0.9, at most 1.2) at ff_wcs temp=70.0
```

## ss, 0 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
law slow_cold vdd=1.32 vdd33=3.6: bias_ok_src=1.037, bias_ok_vdd=1.0367..1.0367, itf_ok=20.48, itf_corner=20.461, itf_supply_pct=0.092029, itf_corner_ua=20.461, ip_30c=8.9713, imod_0c=4.7383, imod_30c=5.5316, imod_70c=6.5917, ip_30c_ua=8.9713, idiff_imod_0c_ma=4.7383, idiff_imod_30c_ma=5.5316, idiff_imod_70c_ma=6.5917, idiff_imod_rise_ma=1.8534
row supply_trim_error, met on the schematic: 0.0920291 % (at least -0.8, at most 0.8) at slow_cold vdd=1.32 vdd33=3.6
row bias_ok_level, met on the schematic: 1.0367 V (at least 0.95, at most 1.07) at slow_cold vdd=1.32 vdd33=3.6; 2 values from 1.0367 to 1.0367
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
loop slow_cold vdd=1.32 vdd33=3.6: ptat_fc=7.2707e+06, ptat_ph=-127.1, ptat_pm_deg=52.9, tf_fc=1.7354e+07, tf_ph=-105.42, tf_pm_deg=74.585, itf_before=2.7288e-05, itf_140ns=2.5086e-05, itf_final=2.5088e-05, tf_step_residual_pct=0.07635
row ptat_loop_margin, met on the schematic: 52.9001 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tfcs_loop_margin, met on the schematic: 74.5847 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tf_step_residual, met on the schematic: 0.0763504 % (at least 0, at most 0.1) at slow_cold vdd=1.32 vdd33=3.6
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner slow_cold --at vdd=1.32   --samples 0 --schematic -j 1
compare slow_cold vdd=1.32: supply=1.32, pin_v=0.59125, supply_current=-1.9469e-05, t_clk_up=4.0042e-07, t_out_up=4.0114e-07, t_clk_dn=6.0042e-07, t_out_dn=6.0122e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3017e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3017e-06, t_first_dn=1.7802e-05, vd_up=-4.2825e-05, vd_dn=-0.00021037, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=19.469, resolve_ns=0.8075, resolve_trip_ns=1.276, outp_lead_ns=-1.22, offset_mv=-0.1266, hysteresis_mv=0.16755, trip_pct=-0.3
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
startup slow_cold vdd=1.32 vdd33=3.6: ip_op=8.1049e-06, itf_op=2.7284e-05, law_op=0.005139, imod_40=0.0046382, ip_41=8.1049e-06, itf_41=2.7284e-05, settle_time=2.4929e-06, law_ratio=0.90254, settle_us=2.4929, ip_ratio=1, itf_ratio=1, imod_ma=4.6382
row startup_law, met on the schematic: 0.902539 (at least 0.8, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
row startup_time, met on the schematic: 2.49291 us (at least 0.5, at most 20) at slow_cold vdd=1.32 vdd33=3.6
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
row startup_itf, met on the schematic: 0.999999 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
buffer slow_cold vdd=1.32 vdd33=3.6: code=11, gain_db=17.247..17.247, gain_max=17.247, bandwidth=3.4946e+09, peaking_db=0, bw_ghz=3.4947, damping=0.9399, natural_ghz=4.9725, fit_gain_db=17.249
buffer slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6: code=11, gain_db=17.94..17.94, gain_max=17.94, bandwidth=3.4197e+09, peaking_db=0, bw_ghz=3.4197, damping=0.9473, natural_ghz=4.9282, fit_gain_db=17.942
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at slow_cold vdd=1.32 vdd33=3.6
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
row buffer_damping, missed on the schematic: 0.9473 (at least 0.6, at most 0.85) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner slow_cold --at vdd=1.32 --at vdd33=3.6 --at bitrate=5e9 --samples 0 --schematic -j 1
eye slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6: code=11, vcas_max=1.7866, vcas_min=1.7766, vcas_pp_mv=10.061, out_cap_ff=316.65, opening_pct=97.764, rise_ps=22.05, fall_ps=41.602, imod_ma=5.1932
row eye_5g, met on the schematic: 97.764 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time, met on the schematic: 22.05 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time, met on the schematic: 41.602 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_10g, met on the schematic: 97.764 % (at least 40) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_5g_low_supply, met on the schematic: 97.764 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time_low_supply, met on the schematic: 22.05 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time_low_supply, met on the schematic: 41.602 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
sink_loop slow_cold vdd=1.32 vdd33=3.6: code=11, sink_fc=2.379e+06, sink_ph=-94.656, sink_dc_gain=2283.1, sink_pm_deg=85.344, sink_gain_db=67.171, sink_fc_mhz=2.379
row sink_loop_margin, met on the schematic: 85.3441 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
ripple slow_cold vdd=1.32 vdd33=3.6: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 14 more; see build/crossings/ripple.5/spec/ripple/slow_cold_vdd_1.32_vdd33_3.6/run.log
row ibias_ripple, not measured: 1 of 1 runs gave no value: at slow_cold vdd=1.32 vdd33=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 14 more; see build/crossings/ripple.5/spec/ripple/slow_cold_vdd_1.32_vdd33_3.6/run.log
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
sequence slow_cold vdd=1.32 vdd33=3.6: vcas_vddh_only_v=0.020457, stress_vddh_only_v=0.0063542, stress_vdd_only_v=1.2251, lv_stress_v=1.2662, laser_arrival_peak=0.0065253, laser_arrival_settled=0.0065253, laser_return_peak=0.0065246, laser_return_settled=0.0065245, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.5253, ibias_final=0.00092548, ibias_restart_last=7.6047e-05, ibias_restart_settle_us=14.047
row lv_stress, met on the schematic: 1.26623 V (at least 0.1, at most 1.32) at slow_cold vdd=1.32 vdd33=3.6
row laser_surge, met on the schematic: 1.00002 (at least 0.9, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
```

