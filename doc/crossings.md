# Crossings

Each block's shortest bench was run once on the schematics at the crossings of the specification's
ranges by `make crossings` (`crossings/run.sh`) on 2026-12-23. These runs are outside CI.
The lines under each run are signoff's own, copied unchanged, misses and errors included.

## ff, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
law fast_hot vdd=1.08 vdd33=3.0: bias_ok_src=0.999, bias_ok_vdd=0.99248..0.99248, itf_ok=25.027, itf_corner=24.991, itf_supply_pct=0.14341, itf_corner_ua=24.991, ip_30c=10.864, imod_0c=5.7466, imod_30c=6.7131, imod_70c=8.0162, ip_30c_ua=10.864, idiff_imod_0c_ma=5.7466, idiff_imod_30c_ma=6.713, idiff_imod_70c_ma=8.0162, idiff_imod_rise_ma=2.2696
row supply_trim_error, met on the schematic: 0.143413 % (at least -0.8, at most 0.8) at fast_hot vdd=1.08 vdd33=3.0
row bias_ok_level, met on the schematic: 0.9924808 V (at least 0.95, at most 1.07) at fast_hot vdd=1.08 vdd33=3.0; 2 values from 0.99248 to 0.99248
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
loop fast_hot vdd=1.08 vdd33=3.0: ptat_fc=4.957e+06, ptat_ph=-113.85, ptat_pm_deg=66.149, tf_fc=1.462e+07, tf_ph=-122.77, tf_pm_deg=57.231, itf_before=3.3318e-05, itf_140ns=3.0641e-05, itf_final=3.0639e-05, tf_step_residual_pct=0.067561
row ptat_loop_margin, met on the schematic: 66.1492 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tfcs_loop_margin, met on the schematic: 57.2309 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tf_step_residual, met on the schematic: 0.067561 % (at least 0, at most 0.1) at fast_hot vdd=1.08 vdd33=3.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner fast_hot --at vdd=1.08   --samples 0 --schematic -j 1
compare fast_hot vdd=1.08: supply=1.08, pin_v=0.48988..0.48988, supply_current=-2.4446e-05, t_clk_up=4.004e-07, t_out_up=4.0125e-07, t_clk_dn=6.004e-07, t_out_dn=6.0135e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3018e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3018e-06, t_first_dn=1.7802e-05, vd_up=-5.4854e-05, vd_dn=-0.0001975, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=24.446, resolve_ns=0.9491, resolve_trip_ns=1.77, outp_lead_ns=-1.42, offset_mv=-0.12618, hysteresis_mv=0.14264, trip_pct=-0.30002, noise_uv=186.03
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
startup fast_hot vdd=1.08 vdd33=3.0: ip_op=1.2345e-05, itf_op=3.2936e-05, law_op=0.0071479, imod_40=0.0077945, ip_41=1.2345e-05, itf_41=3.2936e-05, settle_time=4.2069e-06, law_ratio=1.0904, settle_us=4.2069, ip_ratio=1, itf_ratio=1, imod_ma=7.7945
row startup_law, met on the schematic: 1.09045 (at least 0.8, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
row startup_time, met on the schematic: 4.20692 us (at least 0.5, at most 20) at fast_hot vdd=1.08 vdd33=3.0
row startup_ip, met on the schematic: 0.999997 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
buffer fast_hot vdd=1.08 vdd33=3.0: code=48, gain_db=11.873..11.873, gain_max=11.873, bandwidth=3.7787e+09, peaking_db=0, bw_ghz=3.7787, damping=0.9064, natural_ghz=5.1124, fit_gain_db=11.876
buffer fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0: code=48, gain_db=12.711..12.712, gain_max=12.712, bandwidth=3.7036e+09, peaking_db=0, bw_ghz=3.7036, damping=0.9136, natural_ghz=5.0546, fit_gain_db=12.714
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot vdd=1.08 vdd33=3.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
row buffer_damping, missed on the schematic: 0.9136 (at least 0.6, at most 0.85) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner fast_hot --at vdd=1.08 --at vdd33=3.0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0: code=48, vcas_max=1.6461, vcas_min=1.6429, vcas_pp_mv=3.18, out_cap_ff=323.79, opening_pct=97.467, rise_ps=32.615, fall_ps=48.583, imod_ma=7.1245
row eye_5g, met on the schematic: 97.467 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time, met on the schematic: 32.615 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time, met on the schematic: 48.583 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_10g, met on the schematic: 97.467 % (at least 40) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_5g_low_supply, met on the schematic: 97.467 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 32.615 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 48.583 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sink_loop fast_hot vdd=1.08 vdd33=3.0: code=48, sink_fc=1.044e+06, sink_ph=-96.065, sink_dc_gain=702.35, sink_pm_deg=83.934, sink_gain_db=56.931, sink_fc_mhz=1.044
row sink_loop_margin, met on the schematic: 83.9345 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
ripple fast_hot vdd=1.08 vdd33=3.0: code=48, ibias_max=0.0012053, ibias_min=0.0011997, ibias_mean=0.0012022, ibias_pct=0.46739, ibias_ma=1.2022
row ibias_ripple, met on the schematic: 0.46739 % (at least 0, at most 2) at fast_hot vdd=1.08 vdd33=3.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sequence fast_hot vdd=1.08 vdd33=3.0: vcas_vddh_only_v=0.0087472, stress_vddh_only_v=0.00072061, stress_vdd_only_v=0.96057, lv_stress_v=1.0636, laser_arrival_peak=0.011747, laser_arrival_settled=0.010837, laser_return_peak=0.011851, laser_return_settled=0.010835, laser_arrival_ratio=1.0841, laser_return_ratio=1.0938, laser_peak_ratio=1.0938, laser_settled_ma=10.836, ibias_final=0.0014983, ibias_restart_last=7.3558e-05, ibias_restart_settle_us=11.558
row lv_stress, met on the schematic: 1.06362 V (at least 0.1, at most 1.32) at fast_hot vdd=1.08 vdd33=3.0
row laser_surge, met on the schematic: 1.09375 (at least 0.9, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
```

## ss, 0 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
law ss_bcs temp=0.0: bias_ok_src=1.041, bias_ok_vdd=1.035..1.035, itf_ok=24.838, itf_corner=24.849, itf_supply_pct=-0.047084, itf_corner_ua=24.849, ip_30c=10.825, imod_0c=5.7343, imod_30c=6.6779, imod_70c=7.9265, ip_30c_ua=10.825, idiff_imod_0c_ma=5.7343, idiff_imod_30c_ma=6.6779, idiff_imod_70c_ma=7.9265, idiff_imod_rise_ma=2.1921
row supply_trim_error, met on the schematic: -0.0470836 % (at least -0.8, at most 0.8) at ss_bcs temp=0.0
row bias_ok_level, met on the schematic: 1.03503 V (at least 0.95, at most 1.07) at ss_bcs temp=0.0; 2 values from 1.035 to 1.035
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
loop ss_bcs temp=0.0: ptat_fc=4.7704e+06, ptat_ph=-111.99, ptat_pm_deg=68.012, tf_fc=1.6209e+07, tf_ph=-124.39, tf_pm_deg=55.608, itf_before=3.3127e-05, itf_140ns=3.0492e-05, itf_final=3.0491e-05, tf_step_residual_pct=0.015933
row ptat_loop_margin, met on the schematic: 68.0123 deg (at least 45) at ss_bcs temp=0.0
row tfcs_loop_margin, met on the schematic: 55.6084 deg (at least 45) at ss_bcs temp=0.0
row tf_step_residual, met on the schematic: 0.0159327 % (at least 0, at most 0.1) at ss_bcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
compare ss_bcs temp=0.0: supply=1.08, pin_v=0.48396..0.48396, supply_current=-1.6226e-05, t_clk_up=4.0048e-07, t_out_up=4.0167e-07, t_clk_dn=6.0048e-07, t_out_dn=6.0181e-07, t_trip_up=6.3506e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3005e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3025e-06, t_out_trip_dn=1.7803e-05, t_first_up=6.3025e-06, t_first_dn=1.7803e-05, vd_up=-6.6199e-05, vd_dn=-0.00020932, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=16.226, resolve_ns=1.3324, resolve_trip_ns=2.06, outp_lead_ns=-2.028, offset_mv=-0.13776, hysteresis_mv=0.14312, trip_pct=-0.3, noise_uv=170.59
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
startup ss_bcs temp=0.0: ip_op=9.8917e-06, itf_op=3.3107e-05, law_op=0.005139, imod_40=0.0056, ip_41=9.8917e-06, itf_41=3.3107e-05, settle_time=2.4463e-06, law_ratio=1.0897, settle_us=2.4463, ip_ratio=1, itf_ratio=1, imod_ma=5.5999
row startup_law, met on the schematic: 1.08969 (at least 0.8, at most 1.2) at ss_bcs temp=0.0
row startup_time, met on the schematic: 2.44629 us (at least 0.5, at most 20) at ss_bcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
row startup_itf, met on the schematic: 0.999998 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
buffer ss_bcs temp=0.0: code=47, gain_db=12.682..12.683, gain_max=12.683, bandwidth=3.7157e+09, peaking_db=0, bw_ghz=3.7157, damping=0.9147, natural_ghz=5.0782, fit_gain_db=12.685
buffer ss_bcs cm_drop=0.25 temp=0.0: code=47, gain_db=12.619..12.619, gain_max=12.619, bandwidth=3.7199e+09, peaking_db=0, bw_ghz=3.7199, damping=0.9177, natural_ghz=5.1063, fit_gain_db=12.622
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=0.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=0.0
row buffer_damping, missed on the schematic: 0.9177 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=0.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=0.0: code=47, vcas_max=1.7547, vcas_min=1.7515, vcas_pp_mv=3.281, out_cap_ff=321.74, opening_pct=97.538, rise_ps=26.031, fall_ps=47.762, imod_ma=5.161
eye ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.7547, vcas_min=1.7515, vcas_pp_mv=3.281, out_cap_ff=321.74, opening_pct=97.538, rise_ps=26.031, fall_ps=47.762, imod_ma=5.161
row eye_5g, met on the schematic: 97.538 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row rise_time, met on the schematic: 26.031 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row fall_time, met on the schematic: 47.762 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_10g, met on the schematic: 97.538 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_5g_low_supply, met on the schematic: 97.538 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 26.031 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 47.762 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=0.0: code=47, sink_fc=1.667e+06, sink_ph=-100.87, sink_dc_gain=1684.3, sink_pm_deg=79.128, sink_gain_db=64.528, sink_fc_mhz=1.6669
row sink_loop_margin, met on the schematic: 79.1277 deg (at least 45) at ss_bcs temp=0.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
ripple ss_bcs temp=0.0: code=47, ibias_max=0.00085349, ibias_min=0.00085297, ibias_mean=0.00085325, ibias_pct=0.061236, ibias_ma=0.85325
row ibias_ripple, met on the schematic: 0.0612362 % (at least 0, at most 2) at ss_bcs temp=0.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sequence ss_bcs temp=0.0: vcas_vddh_only_v=0.0077683, stress_vddh_only_v=0.0021848, stress_vdd_only_v=1.0216, lv_stress_v=1.1194, laser_arrival_peak=0.007839, laser_arrival_settled=0.007839, laser_return_peak=0.0078382, laser_return_settled=0.007838, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=7.839, ibias_final=0.0010914, ibias_restart_last=7.3803e-05, ibias_restart_settle_us=11.803
row lv_stress, met on the schematic: 1.11935 V (at least 0.1, at most 1.32) at ss_bcs temp=0.0
row laser_surge, met on the schematic: 1.00003 (at least 0.9, at most 1.2) at ss_bcs temp=0.0
```

## ss, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
law ss_bcs temp=70.0: bias_ok_src=0.975, bias_ok_vdd=0.96962, itf_ok=24.724, itf_corner=24.826, itf_supply_pct=-0.408, itf_corner_ua=24.826, ip_30c=10.825, imod_0c=5.7343, imod_30c=6.6779, imod_70c=7.9265, ip_30c_ua=10.825, idiff_imod_0c_ma=5.7343, idiff_imod_30c_ma=6.6779, idiff_imod_70c_ma=7.9265, idiff_imod_rise_ma=2.1921
row supply_trim_error, met on the schematic: -0.408003 % (at least -0.8, at most 0.8) at ss_bcs temp=70.0
row bias_ok_level, met on the schematic: 0.969625 V (at least 0.95, at most 1.07) at ss_bcs temp=70.0
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
loop ss_bcs temp=70.0: ptat_fc=4.63e+06, ptat_ph=-112.1, ptat_pm_deg=67.904, tf_fc=1.3896e+07, tf_ph=-122.58, tf_pm_deg=57.415, itf_before=3.3092e-05, itf_140ns=3.0439e-05, itf_final=3.0438e-05, tf_step_residual_pct=0.045957
row ptat_loop_margin, met on the schematic: 67.9041 deg (at least 45) at ss_bcs temp=70.0
row tfcs_loop_margin, met on the schematic: 57.4151 deg (at least 45) at ss_bcs temp=70.0
row tf_step_residual, met on the schematic: 0.0459567 % (at least 0, at most 0.1) at ss_bcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
compare ss_bcs temp=70.0: supply=1.08, pin_v=0.48988..0.48988, supply_current=-1.9534e-05, t_clk_up=4.0047e-07, t_out_up=4.0174e-07, t_clk_dn=6.0047e-07, t_out_dn=6.0189e-07, t_trip_up=6.3506e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3005e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3026e-06, t_out_trip_dn=1.7803e-05, t_first_up=6.3026e-06, t_first_dn=1.7803e-05, vd_up=-6.4783e-05, vd_dn=-0.00020934, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=19.534, resolve_ns=1.4129, resolve_trip_ns=2.25, outp_lead_ns=-2.105, offset_mv=-0.13706, hysteresis_mv=0.14455, trip_pct=-0.3, noise_uv=197.97
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
startup ss_bcs temp=70.0: ip_op=1.2287e-05, itf_op=3.2833e-05, law_op=0.0071479, imod_40=0.0076614, ip_41=1.2287e-05, itf_41=3.2833e-05, settle_time=4.5469e-06, law_ratio=1.0718, settle_us=4.5469, ip_ratio=1, itf_ratio=1, imod_ma=7.6614
row startup_law, met on the schematic: 1.07183 (at least 0.8, at most 1.2) at ss_bcs temp=70.0
row startup_time, met on the schematic: 4.54693 us (at least 0.5, at most 20) at ss_bcs temp=70.0
row startup_ip, met on the schematic: 0.999998 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
row startup_itf, met on the schematic: 0.999999 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
buffer ss_bcs temp=70.0: code=47, gain_db=10.939..10.939, gain_max=10.939, bandwidth=3.8007e+09, peaking_db=0, bw_ghz=3.8007, damping=0.9045, natural_ghz=5.1234, fit_gain_db=10.942
buffer ss_bcs cm_drop=0.25 temp=70.0: code=47, gain_db=10.74..10.74, gain_max=10.74, bandwidth=3.8021e+09, peaking_db=0, bw_ghz=3.8021, damping=0.906, natural_ghz=5.1368, fit_gain_db=10.744
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=70.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=70.0
row buffer_damping, missed on the schematic: 0.906 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=70.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=70.0: code=47, vcas_max=1.8611, vcas_min=1.8581, vcas_pp_mv=3.051, out_cap_ff=324.92, opening_pct=97.133, rise_ps=38.022, fall_ps=50.608, imod_ma=7.0751
eye ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.8611, vcas_min=1.8581, vcas_pp_mv=3.051, out_cap_ff=324.92, opening_pct=97.133, rise_ps=38.022, fall_ps=50.608, imod_ma=7.0751
row eye_5g, met on the schematic: 97.133 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row rise_time, met on the schematic: 38.022 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row fall_time, met on the schematic: 50.608 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_10g, met on the schematic: 97.133 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_5g_low_supply, met on the schematic: 97.133 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 38.022 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 50.608 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=70.0: code=47, sink_fc=4.1414e+05, sink_ph=-91.447, sink_dc_gain=410.86, sink_pm_deg=88.553, sink_gain_db=52.274, sink_fc_mhz=0.41414
row sink_loop_margin, met on the schematic: 88.5532 deg (at least 45) at ss_bcs temp=70.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
ripple ss_bcs temp=70.0: code=47, ibias_max=0.0011937, ibias_min=0.0011743, ibias_mean=0.0011828, ibias_pct=1.6398, ibias_ma=1.1828
row ibias_ripple, met on the schematic: 1.63976 % (at least 0, at most 2) at ss_bcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sequence ss_bcs temp=70.0: vcas_vddh_only_v=0.0082481, stress_vddh_only_v=0.0020199, stress_vdd_only_v=0.99497, lv_stress_v=1.0905, laser_arrival_peak=0.010628, laser_arrival_settled=0.010488, laser_return_peak=0.010554, laser_return_settled=0.010488, laser_arrival_ratio=1.0134, laser_return_ratio=1.0063, laser_peak_ratio=1.0134, laser_settled_ma=10.488, ibias_final=0.0014196, ibias_restart_last=7.3838e-05, ibias_restart_settle_us=11.838
row lv_stress, met on the schematic: 1.09054 V (at least 0.1, at most 1.32) at ss_bcs temp=70.0
row laser_surge, met on the schematic: 1.01337 (at least 0.9, at most 1.2) at ss_bcs temp=70.0
```

## ff, 0 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
law ff_wcs temp=0.0: bias_ok_src=1.055, bias_ok_vdd=1.0486..1.0486, itf_ok=20.697, itf_corner=20.536, itf_supply_pct=0.78042, itf_corner_ua=20.537, ip_30c=8.9669, imod_0c=4.7123, imod_30c=5.518, imod_70c=6.6094, ip_30c_ua=8.9669, idiff_imod_0c_ma=4.7123, idiff_imod_30c_ma=5.518, idiff_imod_70c_ma=6.6094, idiff_imod_rise_ma=1.8972
row supply_trim_error, met on the schematic: 0.780417 % (at least -0.8, at most 0.8) at ff_wcs temp=0.0
row bias_ok_level, met on the schematic: 1.04858 V (at least 0.95, at most 1.07) at ff_wcs temp=0.0; 2 values from 1.0486 to 1.0486
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
loop ff_wcs temp=0.0: ptat_fc=4.3068e+06, ptat_ph=-111.97, ptat_pm_deg=68.027, tf_fc=1.5691e+07, tf_ph=-130.6, tf_pm_deg=49.399, itf_before=2.7408e-05, itf_140ns=2.5201e-05, itf_final=2.5201e-05, tf_step_residual_pct=0.018574
row ptat_loop_margin, met on the schematic: 68.027 deg (at least 45) at ff_wcs temp=0.0
row tfcs_loop_margin, met on the schematic: 49.3989 deg (at least 45) at ff_wcs temp=0.0
row tf_step_residual, met on the schematic: 0.0185736 % (at least 0, at most 0.1) at ff_wcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
compare ff_wcs temp=0.0: supply=1.32, pin_v=0.59124..0.59124, supply_current=-2.3798e-05, t_clk_up=4.0037e-07, t_out_up=4.009e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0096e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3013e-06, t_out_trip_dn=1.7801e-05, t_first_up=6.3013e-06, t_first_dn=1.7801e-05, vd_up=-2.8718e-05, vd_dn=-0.00019319, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=23.798, resolve_ns=0.5898, resolve_trip_ns=0.95, outp_lead_ns=-0.935, offset_mv=-0.11095, hysteresis_mv=0.16447, trip_pct=-0.3, noise_uv=139.66
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
startup ff_wcs temp=0.0: ip_op=8.1082e-06, itf_op=2.7322e-05, law_op=0.005139, imod_40=0.0046089, ip_41=8.1082e-06, itf_41=2.7322e-05, settle_time=2.6399e-06, law_ratio=0.89683, settle_us=2.6399, ip_ratio=1, itf_ratio=1, imod_ma=4.6089
row startup_law, met on the schematic: 0.896833 (at least 0.8, at most 1.2) at ff_wcs temp=0.0
row startup_time, met on the schematic: 2.63992 us (at least 0.5, at most 20) at ff_wcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
buffer ff_wcs temp=0.0: code=12, gain_db=14.258..14.258, gain_max=14.258, bandwidth=3.5004e+09, peaking_db=0, bw_ghz=3.5004, damping=0.951, natural_ghz=5.0623, fit_gain_db=14.261
buffer ff_wcs cm_drop=0.25 temp=0.0: code=12, gain_db=18.848..18.848, gain_max=18.848, bandwidth=3.1246e+09, peaking_db=0, bw_ghz=3.1246, damping=0.9622, natural_ghz=4.6035, fit_gain_db=18.849
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs temp=0.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs cm_drop=0.25 temp=0.0
row buffer_damping, missed on the schematic: 0.9622 (at least 0.6, at most 0.85) at ff_wcs cm_drop=0.25 temp=0.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ff_wcs --at temp=0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ff_wcs bitrate=5000000000.0 temp=0.0: code=12, vcas_max=1.5394, vcas_min=1.5366, vcas_pp_mv=2.857, out_cap_ff=315.2, opening_pct=97.857, rise_ps=23.594, fall_ps=41.82, imod_ma=5.1205
eye ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.5119, vcas_min=1.5089, vcas_pp_mv=3.025, out_cap_ff=323.37, opening_pct=97.515, rise_ps=24.856, fall_ps=45.101, imod_ma=5.0721
row eye_5g, met on the schematic: 97.857 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row rise_time, met on the schematic: 23.594 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row fall_time, met on the schematic: 41.82 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row eye_10g, met on the schematic: 97.857 % (at least 40) at ff_wcs bitrate=5000000000.0 temp=0.0
row eye_5g_low_supply, met on the schematic: 97.515 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 24.856 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 45.101 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
sink_loop ff_wcs temp=0.0: code=12, sink_fc=2.3423e+06, sink_ph=-105.07, sink_dc_gain=1270.2, sink_pm_deg=74.935, sink_gain_db=62.077, sink_fc_mhz=2.3423
row sink_loop_margin, met on the schematic: 74.9348 deg (at least 45) at ff_wcs temp=0.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
ripple ff_wcs temp=0.0: code=12, ibias_max=0.00086655, ibias_min=0.00086635, ibias_mean=0.00086645, ibias_pct=0.022875, ibias_ma=0.86645
row ibias_ripple, met on the schematic: 0.022875 % (at least 0, at most 2) at ff_wcs temp=0.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
sequence ff_wcs temp=0.0: vcas_vddh_only_v=0.0081749, stress_vddh_only_v=0.0017756, stress_vdd_only_v=1.1165, lv_stress_v=1.1178, laser_arrival_peak=0.0065094, laser_arrival_settled=0.0065093, laser_return_peak=0.006509, laser_return_settled=0.0065089, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.5094, ibias_final=0.00092684, ibias_restart_last=7.6194e-05, ibias_restart_settle_us=14.194
row lv_stress, met on the schematic: 1.11784 V (at least 0.1, at most 1.32) at ff_wcs temp=0.0
row laser_surge, met on the schematic: 1.00001 (at least 0.9, at most 1.2) at ff_wcs temp=0.0
```

## ff, 70 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
law ff_wcs temp=70.0: bias_ok_src=1.013, bias_ok_vdd=1.0069..1.0069, itf_ok=20.735, itf_corner=20.59, itf_supply_pct=0.70135, itf_corner_ua=20.59, ip_30c=8.9669, imod_0c=4.7123, imod_30c=5.518, imod_70c=6.6094, ip_30c_ua=8.9669, idiff_imod_0c_ma=4.7123, idiff_imod_30c_ma=5.518, idiff_imod_70c_ma=6.6094, idiff_imod_rise_ma=1.8972
row supply_trim_error, met on the schematic: 0.701354 % (at least -0.8, at most 0.8) at ff_wcs temp=70.0
row bias_ok_level, met on the schematic: 1.00691 V (at least 0.95, at most 1.07) at ff_wcs temp=70.0; 2 values from 1.0069 to 1.0069
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
loop ff_wcs temp=70.0: ptat_fc=4.211e+06, ptat_ph=-112.23, ptat_pm_deg=67.769, tf_fc=1.3675e+07, tf_ph=-127.09, tf_pm_deg=52.913, itf_before=2.75e-05, itf_140ns=2.5271e-05, itf_final=2.5269e-05, tf_step_residual_pct=0.085167
row ptat_loop_margin, met on the schematic: 67.7691 deg (at least 45) at ff_wcs temp=70.0
row tfcs_loop_margin, met on the schematic: 52.9128 deg (at least 45) at ff_wcs temp=70.0
row tf_step_residual, met on the schematic: 0.085167 % (at least 0, at most 0.1) at ff_wcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
compare ff_wcs temp=70.0: supply=1.32, pin_v=0.59849..0.59849, supply_current=-2.6566e-05, t_clk_up=4.0037e-07, t_out_up=4.0098e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0105e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3014e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3014e-06, t_first_dn=1.7802e-05, vd_up=-2.1968e-05, vd_dn=-0.00018897, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=26.566, resolve_ns=0.6796, resolve_trip_ns=1.17, outp_lead_ns=-1.076, offset_mv=-0.10547, hysteresis_mv=0.167, trip_pct=-0.3, noise_uv=164.76
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
startup ff_wcs temp=70.0: ip_op=1.0123e-05, itf_op=2.7209e-05, law_op=0.0071479, imod_40=0.0064585, ip_41=1.0123e-05, itf_41=2.7209e-05, settle_time=3.2278e-06, law_ratio=0.90355, settle_us=3.2278, ip_ratio=1, itf_ratio=1, imod_ma=6.4585
row startup_law, met on the schematic: 0.903552 (at least 0.8, at most 1.2) at ff_wcs temp=70.0
row startup_time, met on the schematic: 3.2278 us (at least 0.5, at most 20) at ff_wcs temp=70.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
buffer ff_wcs temp=70.0: code=12, gain_db=11.926..11.926, gain_max=11.926, bandwidth=3.6356e+09, peaking_db=0, bw_ghz=3.6356, damping=0.9373, natural_ghz=5.153, fit_gain_db=11.929
buffer ff_wcs cm_drop=0.25 temp=70.0: code=12, gain_db=16.908..16.908, gain_max=16.908, bandwidth=3.2353e+09, peaking_db=0, bw_ghz=3.2353, damping=0.949, natural_ghz=4.663, fit_gain_db=16.909
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs temp=70.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs cm_drop=0.25 temp=70.0
row buffer_damping, missed on the schematic: 0.949 (at least 0.6, at most 0.85) at ff_wcs cm_drop=0.25 temp=70.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ff_wcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ff_wcs bitrate=5000000000.0 temp=70.0: code=12, vcas_max=1.6927, vcas_min=1.6893, vcas_pp_mv=3.381, out_cap_ff=316.16, opening_pct=97.919, rise_ps=27.002, fall_ps=45.3, imod_ma=7.1997
eye ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.6436, vcas_min=1.6402, vcas_pp_mv=3.396, out_cap_ff=325.58, opening_pct=97.419, rise_ps=32.673, fall_ps=47.852, imod_ma=7.081
row eye_5g, met on the schematic: 97.919 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row rise_time, met on the schematic: 27.002 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row fall_time, met on the schematic: 45.3 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row eye_10g, met on the schematic: 97.919 % (at least 40) at ff_wcs bitrate=5000000000.0 temp=70.0
row eye_5g_low_supply, met on the schematic: 97.419 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 32.673 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 47.852 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ff_wcs temp=70.0: code=12, sink_fc=1.6643e+06, sink_ph=-100.77, sink_dc_gain=435.5, sink_pm_deg=79.233, sink_gain_db=52.78, sink_fc_mhz=1.6643
row sink_loop_margin, met on the schematic: 79.2327 deg (at least 45) at ff_wcs temp=70.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
ripple ff_wcs temp=70.0: code=12, ibias_max=0.0012114, ibias_min=0.0012107, ibias_mean=0.0012111, ibias_pct=0.057057, ibias_ma=1.2111
row ibias_ripple, met on the schematic: 0.0570571 % (at least 0, at most 2) at ff_wcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sequence ff_wcs temp=70.0: vcas_vddh_only_v=0.0085754, stress_vddh_only_v=0.00084799, stress_vdd_only_v=1.0634, lv_stress_v=1.1724, laser_arrival_peak=0.010346, laser_arrival_settled=0.0090857, laser_return_peak=0.010666, laser_return_settled=0.0090841, laser_arrival_ratio=1.1387, laser_return_ratio=1.1741, laser_peak_ratio=1.1741, laser_settled_ma=9.0856, ibias_final=0.0012893, ibias_restart_last=7.6259e-05, ibias_restart_settle_us=14.259
row lv_stress, met on the schematic: 1.17238 V (at least 0.1, at most 1.32) at ff_wcs temp=70.0
row laser_surge, met on the schematic: 1.17412 (at least 0.9, at most 1.2) at ff_wcs temp=70.0
```

## ss, 0 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
law slow_cold vdd=1.32 vdd33=3.6: bias_ok_src=1.051, bias_ok_vdd=1.0454..1.0454, itf_ok=20.56, itf_corner=20.464, itf_supply_pct=0.4679, itf_corner_ua=20.464, ip_30c=8.9478, imod_0c=4.7257, imod_30c=5.5122, imod_70c=6.5648, ip_30c_ua=8.9479, idiff_imod_0c_ma=4.7257, idiff_imod_30c_ma=5.5122, idiff_imod_70c_ma=6.5648, idiff_imod_rise_ma=1.8392
row supply_trim_error, met on the schematic: 0.467896 % (at least -0.8, at most 0.8) at slow_cold vdd=1.32 vdd33=3.6
row bias_ok_level, met on the schematic: 1.0454 V (at least 0.95, at most 1.07) at slow_cold vdd=1.32 vdd33=3.6; 2 values from 1.0454 to 1.0454
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
loop slow_cold vdd=1.32 vdd33=3.6: ptat_fc=4.0474e+06, ptat_ph=-110.43, ptat_pm_deg=69.569, tf_fc=1.5139e+07, tf_ph=-128.98, tf_pm_deg=51.022, itf_before=2.7292e-05, itf_140ns=2.5092e-05, itf_final=2.5094e-05, tf_step_residual_pct=0.065043
row ptat_loop_margin, met on the schematic: 69.5689 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tfcs_loop_margin, met on the schematic: 51.0221 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tf_step_residual, met on the schematic: 0.0650426 % (at least 0, at most 0.1) at slow_cold vdd=1.32 vdd33=3.6
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner slow_cold --at vdd=1.32   --samples 0 --schematic -j 1
compare slow_cold vdd=1.32: supply=1.32, pin_v=0.59125, supply_current=-1.9469e-05, t_clk_up=4.0042e-07, t_out_up=4.0114e-07, t_clk_dn=6.0042e-07, t_out_dn=6.0122e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3017e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3017e-06, t_first_dn=1.7802e-05, vd_up=-4.2825e-05, vd_dn=-0.00021037, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=19.469, resolve_ns=0.8075, resolve_trip_ns=1.276, outp_lead_ns=-1.22, offset_mv=-0.1266, hysteresis_mv=0.16755, trip_pct=-0.3, noise_uv=146.64
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
startup slow_cold vdd=1.32 vdd33=3.6: ip_op=8.0908e-06, itf_op=2.7289e-05, law_op=0.005139, imod_40=0.0046221, ip_41=8.0908e-06, itf_41=2.7289e-05, settle_time=2.9983e-06, law_ratio=0.89941, settle_us=2.9983, ip_ratio=1, itf_ratio=1, imod_ma=4.6221
row startup_law, met on the schematic: 0.899412 (at least 0.8, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
row startup_time, met on the schematic: 2.99834 us (at least 0.5, at most 20) at slow_cold vdd=1.32 vdd33=3.6
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
row startup_itf, met on the schematic: 0.999999 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
buffer slow_cold vdd=1.32 vdd33=3.6: code=11, gain_db=17.247..17.247, gain_max=17.247, bandwidth=3.2338e+09, peaking_db=0, bw_ghz=3.2338, damping=0.9536, natural_ghz=4.6927, fit_gain_db=17.249
buffer slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6: code=11, gain_db=17.94..17.94, gain_max=17.94, bandwidth=3.1781e+09, peaking_db=0, bw_ghz=3.1781, damping=0.9585, natural_ghz=4.6517, fit_gain_db=17.942
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at slow_cold vdd=1.32 vdd33=3.6
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
row buffer_damping, missed on the schematic: 0.9585 (at least 0.6, at most 0.85) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner slow_cold --at vdd=1.32 --at vdd33=3.6 --at bitrate=5e9 --samples 0 --schematic -j 1
eye slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6: code=11, vcas_max=1.7899, vcas_min=1.7864, vcas_pp_mv=3.454, out_cap_ff=316.78, opening_pct=97.532, rise_ps=22.384, fall_ps=42.516, imod_ma=5.1733
row eye_5g, met on the schematic: 97.532 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time, met on the schematic: 22.384 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time, met on the schematic: 42.516 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_10g, met on the schematic: 97.532 % (at least 40) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_5g_low_supply, met on the schematic: 97.532 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time_low_supply, met on the schematic: 22.384 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time_low_supply, met on the schematic: 42.516 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
sink_loop slow_cold vdd=1.32 vdd33=3.6: code=11, sink_fc=2.3191e+06, sink_ph=-105.28, sink_dc_gain=2342.3, sink_pm_deg=74.715, sink_gain_db=67.393, sink_fc_mhz=2.3191
row sink_loop_margin, met on the schematic: 74.715 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
ripple slow_cold vdd=1.32 vdd33=3.6: code=11, ibias_max=0.00086936, ibias_min=0.00086914, ibias_mean=0.00086925, ibias_pct=0.025321, ibias_ma=0.86925
row ibias_ripple, met on the schematic: 0.0253207 % (at least 0, at most 2) at slow_cold vdd=1.32 vdd33=3.6
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
sequence slow_cold vdd=1.32 vdd33=3.6: vcas_vddh_only_v=0.0077454, stress_vddh_only_v=0.0021873, stress_vdd_only_v=1.2252, lv_stress_v=1.2999, laser_arrival_peak=0.0065159, laser_arrival_settled=0.0065159, laser_return_peak=0.0065152, laser_return_settled=0.0065151, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.5159, ibias_final=0.00092345, ibias_restart_last=7.6374e-05, ibias_restart_settle_us=14.374
row lv_stress, met on the schematic: 1.29994 V (at least 0.1, at most 1.32) at slow_cold vdd=1.32 vdd33=3.6
row laser_surge, met on the schematic: 1.00002 (at least 0.9, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
```

