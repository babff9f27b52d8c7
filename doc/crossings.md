# Crossings

Each block's shortest bench was run once on the schematics at the crossings of the specification's
ranges by `make crossings` (`crossings/run.sh`) on 2026-12-23. These runs are outside CI.
The lines under each run are signoff's own, copied unchanged, misses and errors included.

## ff, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
law fast_hot vdd=1.08 vdd33=3.0: bias_ok_src=0.999, bias_ok_vdd=0.99248..0.99249, itf_ok=25.025, itf_corner=24.989, itf_supply_pct=0.14354, itf_corner_ua=24.989, ip_30c=10.864, imod_0c=5.7467, imod_30c=6.7131, imod_70c=8.0164, ip_30c_ua=10.864, idiff_imod_0c_ma=5.7467, idiff_imod_30c_ma=6.7131, idiff_imod_70c_ma=8.0163, idiff_imod_rise_ma=2.2697
row supply_trim_error, met on the schematic: 0.143542 % (at least -0.8, at most 0.8) at fast_hot vdd=1.08 vdd33=3.0
row bias_ok_level, met on the schematic: 0.992485 V (at least 0.95, at most 1.07) at fast_hot vdd=1.08 vdd33=3.0; 2 values from 0.99248 to 0.99249
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
loop fast_hot vdd=1.08 vdd33=3.0: ptat_fc=5.8118e+06, ptat_ph=-117.8, ptat_pm_deg=62.199, tf_fc=1.4617e+07, tf_ph=-122.79, tf_pm_deg=57.208, itf_before=3.3316e-05, itf_140ns=3.0637e-05, itf_final=3.0637e-05, tf_step_residual_pct=0.012691
row ptat_loop_margin, met on the schematic: 62.1986 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tfcs_loop_margin, met on the schematic: 57.208 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tf_step_residual, met on the schematic: 0.0126914 % (at least 0, at most 0.1) at fast_hot vdd=1.08 vdd33=3.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner fast_hot --at vdd=1.08   --samples 0 --schematic -j 1
compare fast_hot vdd=1.08: supply=1.08, pin_v=0.48988..0.48988, supply_current=-2.4446e-05, t_clk_up=4.004e-07, t_out_up=4.0125e-07, t_clk_dn=6.004e-07, t_out_dn=6.0135e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3018e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3018e-06, t_first_dn=1.7802e-05, vd_up=-5.4854e-05, vd_dn=-0.0001975, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=24.446, resolve_ns=0.9491, resolve_trip_ns=1.77, outp_lead_ns=-1.42, offset_mv=-0.12618, hysteresis_mv=0.14264, trip_pct=-0.30002, noise_uv=186.03
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
startup fast_hot vdd=1.08 vdd33=3.0: ip_op=1.2345e-05, itf_op=3.2933e-05, law_op=0.0071479, imod_40=0.0077946, ip_41=1.2345e-05, itf_41=3.2933e-05, settle_time=4.1515e-06, law_ratio=1.0905, settle_us=4.1514, ip_ratio=1, itf_ratio=1, imod_ma=7.7946
row startup_law, met on the schematic: 1.09047 (at least 0.8, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
row startup_time, met on the schematic: 4.15145 us (at least 0.5, at most 20) at fast_hot vdd=1.08 vdd33=3.0
row startup_ip, met on the schematic: 0.999997 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
row startup_itf, met on the schematic: 0.999998 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
buffer fast_hot vdd=1.08 vdd33=3.0: code=48, gain_db=11.873..11.873, gain_max=11.873, bandwidth=3.7787e+09, peaking_db=0, bw_ghz=3.7787, damping=0.9065, natural_ghz=5.1124, fit_gain_db=11.876
buffer fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0: code=48, gain_db=12.711..12.712, gain_max=12.712, bandwidth=3.7036e+09, peaking_db=0, bw_ghz=3.7036, damping=0.9136, natural_ghz=5.0546, fit_gain_db=12.714
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot vdd=1.08 vdd33=3.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
row buffer_damping, missed on the schematic: 0.9136 (at least 0.6, at most 0.85) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner fast_hot --at vdd=1.08 --at vdd33=3.0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0: code=48, vcas_max=1.65, vcas_min=1.6405, vcas_pp_mv=9.427, out_cap_ff=323.65, opening_pct=97.506, rise_ps=32.516, fall_ps=48.629, imod_ma=7.1285
row eye_5g, met on the schematic: 97.506 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time, met on the schematic: 32.516 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time, met on the schematic: 48.629 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_10g, met on the schematic: 97.506 % (at least 40) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_5g_low_supply, met on the schematic: 97.506 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 32.516 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 48.629 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sink_loop fast_hot vdd=1.08 vdd33=3.0: code=48, sink_fc=1.0438e+06, sink_ph=-96.094, sink_dc_gain=702.32, sink_pm_deg=83.906, sink_gain_db=56.931, sink_fc_mhz=1.0438
row sink_loop_margin, met on the schematic: 83.9062 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
ripple fast_hot vdd=1.08 vdd33=3.0: code=48, ibias_max=0.0012057, ibias_min=0.0011995, ibias_mean=0.0012022, ibias_pct=0.5093, ibias_ma=1.2023
row ibias_ripple, met on the schematic: 0.509297 % (at least 0, at most 2) at fast_hot vdd=1.08 vdd33=3.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sequence fast_hot vdd=1.08 vdd33=3.0: vcas_vddh_only_v=0.0087472, stress_vddh_only_v=0.00072061, stress_vdd_only_v=0.96055, lv_stress_v=1.0636, laser_arrival_peak=0.011748, laser_arrival_settled=0.010837, laser_return_peak=0.011851, laser_return_settled=0.010835, laser_arrival_ratio=1.0841, laser_return_ratio=1.0937, laser_peak_ratio=1.0937, laser_settled_ma=10.837, ibias_final=0.0014983, ibias_restart_last=7.3466e-05, ibias_restart_settle_us=11.466
row lv_stress, met on the schematic: 1.06361 V (at least 0.1, at most 1.32) at fast_hot vdd=1.08 vdd33=3.0
row laser_surge, met on the schematic: 1.09374 (at least 0.9, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
```

## ss, 0 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
law ss_bcs temp=0.0: bias_ok_src=1.041, bias_ok_vdd=1.035..1.035, itf_ok=24.838, itf_corner=24.849, itf_supply_pct=-0.047043, itf_corner_ua=24.849, ip_30c=10.825, imod_0c=5.7343, imod_30c=6.6779, imod_70c=7.9265, ip_30c_ua=10.825, idiff_imod_0c_ma=5.7343, idiff_imod_30c_ma=6.6779, idiff_imod_70c_ma=7.9265, idiff_imod_rise_ma=2.1922
row supply_trim_error, met on the schematic: -0.0470434 % (at least -0.8, at most 0.8) at ss_bcs temp=0.0
row bias_ok_level, met on the schematic: 1.03503 V (at least 0.95, at most 1.07) at ss_bcs temp=0.0; 2 values from 1.035 to 1.035
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
loop ss_bcs temp=0.0: ptat_fc=5.5996e+06, ptat_ph=-115.67, ptat_pm_deg=64.332, tf_fc=1.6206e+07, tf_ph=-124.41, tf_pm_deg=55.592, itf_before=3.3127e-05, itf_140ns=3.0492e-05, itf_final=3.0491e-05, tf_step_residual_pct=0.017071
row ptat_loop_margin, met on the schematic: 64.3325 deg (at least 45) at ss_bcs temp=0.0
row tfcs_loop_margin, met on the schematic: 55.5919 deg (at least 45) at ss_bcs temp=0.0
row tf_step_residual, met on the schematic: 0.0170708 % (at least 0, at most 0.1) at ss_bcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
compare ss_bcs temp=0.0: supply=1.08, pin_v=0.48396..0.48396, supply_current=-1.6226e-05, t_clk_up=4.0048e-07, t_out_up=4.0167e-07, t_clk_dn=6.0048e-07, t_out_dn=6.0181e-07, t_trip_up=6.3506e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3005e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3025e-06, t_out_trip_dn=1.7803e-05, t_first_up=6.3025e-06, t_first_dn=1.7803e-05, vd_up=-6.6199e-05, vd_dn=-0.00020932, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=16.226, resolve_ns=1.3324, resolve_trip_ns=2.06, outp_lead_ns=-2.028, offset_mv=-0.13776, hysteresis_mv=0.14312, trip_pct=-0.3, noise_uv=170.59
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
startup ss_bcs temp=0.0: ip_op=9.8917e-06, itf_op=3.3107e-05, law_op=0.005139, imod_40=0.0056, ip_41=9.8917e-06, itf_41=3.3107e-05, settle_time=2.4044e-06, law_ratio=1.0897, settle_us=2.4044, ip_ratio=1, itf_ratio=1, imod_ma=5.5999
row startup_law, met on the schematic: 1.08969 (at least 0.8, at most 1.2) at ss_bcs temp=0.0
row startup_time, met on the schematic: 2.4044 us (at least 0.5, at most 20) at ss_bcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
buffer ss_bcs temp=0.0: code=47, gain_db=12.682..12.683, gain_max=12.683, bandwidth=3.7157e+09, peaking_db=0, bw_ghz=3.7157, damping=0.9147, natural_ghz=5.0783, fit_gain_db=12.685
buffer ss_bcs cm_drop=0.25 temp=0.0: code=47, gain_db=12.619..12.619, gain_max=12.619, bandwidth=3.7199e+09, peaking_db=0, bw_ghz=3.7199, damping=0.9177, natural_ghz=5.1064, fit_gain_db=12.622
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=0.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=0.0
row buffer_damping, missed on the schematic: 0.9177 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=0.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=0.0: code=47, vcas_max=1.7584, vcas_min=1.7488, vcas_pp_mv=9.625, out_cap_ff=321.59, opening_pct=97.617, rise_ps=25.955, fall_ps=47.779, imod_ma=5.1618
eye ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.7584, vcas_min=1.7488, vcas_pp_mv=9.625, out_cap_ff=321.59, opening_pct=97.617, rise_ps=25.955, fall_ps=47.779, imod_ma=5.1618
row eye_5g, met on the schematic: 97.617 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row rise_time, met on the schematic: 25.955 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row fall_time, met on the schematic: 47.779 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_10g, met on the schematic: 97.617 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_5g_low_supply, met on the schematic: 97.617 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 25.955 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 47.779 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=0.0: code=47, sink_fc=1.6667e+06, sink_ph=-100.88, sink_dc_gain=1684.3, sink_pm_deg=79.121, sink_gain_db=64.528, sink_fc_mhz=1.6667
row sink_loop_margin, met on the schematic: 79.1213 deg (at least 45) at ss_bcs temp=0.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
ripple ss_bcs temp=0.0: code=47, ibias_max=0.00085349, ibias_min=0.00085298, ibias_mean=0.00085325, ibias_pct=0.059713, ibias_ma=0.85325
row ibias_ripple, met on the schematic: 0.0597126 % (at least 0, at most 2) at ss_bcs temp=0.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sequence ss_bcs temp=0.0: vcas_vddh_only_v=0.0077683, stress_vddh_only_v=0.0021848, stress_vdd_only_v=1.0216, lv_stress_v=1.1194, laser_arrival_peak=0.007839, laser_arrival_settled=0.007839, laser_return_peak=0.0078382, laser_return_settled=0.007838, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=7.839, ibias_final=0.0010914, ibias_restart_last=7.371e-05, ibias_restart_settle_us=11.71
row lv_stress, met on the schematic: 1.11935 V (at least 0.1, at most 1.32) at ss_bcs temp=0.0
row laser_surge, met on the schematic: 1.00003 (at least 0.9, at most 1.2) at ss_bcs temp=0.0
```

## ss, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
law ss_bcs temp=70.0: bias_ok_src=0.975, bias_ok_vdd=0.96963..0.96963, itf_ok=24.724, itf_corner=24.826, itf_supply_pct=-0.40793, itf_corner_ua=24.826, ip_30c=10.825, imod_0c=5.7343, imod_30c=6.6779, imod_70c=7.9265, ip_30c_ua=10.825, idiff_imod_0c_ma=5.7343, idiff_imod_30c_ma=6.6779, idiff_imod_70c_ma=7.9265, idiff_imod_rise_ma=2.1922
row supply_trim_error, met on the schematic: -0.407926 % (at least -0.8, at most 0.8) at ss_bcs temp=70.0
row bias_ok_level, met on the schematic: 0.969629 V (at least 0.95, at most 1.07) at ss_bcs temp=70.0; 2 values from 0.96963 to 0.96963
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
loop ss_bcs temp=70.0: ptat_fc=5.4383e+06, ptat_ph=-115.81, ptat_pm_deg=64.187, tf_fc=1.3894e+07, tf_ph=-122.6, tf_pm_deg=57.398, itf_before=3.3092e-05, itf_140ns=3.0439e-05, itf_final=3.0437e-05, tf_step_residual_pct=0.061025
row ptat_loop_margin, met on the schematic: 64.1868 deg (at least 45) at ss_bcs temp=70.0
row tfcs_loop_margin, met on the schematic: 57.3976 deg (at least 45) at ss_bcs temp=70.0
row tf_step_residual, met on the schematic: 0.0610248 % (at least 0, at most 0.1) at ss_bcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
compare ss_bcs temp=70.0: supply=1.08, pin_v=0.48988..0.48988, supply_current=-1.9534e-05, t_clk_up=4.0047e-07, t_out_up=4.0174e-07, t_clk_dn=6.0047e-07, t_out_dn=6.0189e-07, t_trip_up=6.3506e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3005e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3026e-06, t_out_trip_dn=1.7803e-05, t_first_up=6.3026e-06, t_first_dn=1.7803e-05, vd_up=-6.4783e-05, vd_dn=-0.00020934, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=19.534, resolve_ns=1.4129, resolve_trip_ns=2.25, outp_lead_ns=-2.105, offset_mv=-0.13706, hysteresis_mv=0.14455, trip_pct=-0.3, noise_uv=197.97
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
startup ss_bcs temp=70.0: ip_op=1.2287e-05, itf_op=3.2833e-05, law_op=0.0071479, imod_40=0.0076614, ip_41=1.2287e-05, itf_41=3.2833e-05, settle_time=4.4903e-06, law_ratio=1.0718, settle_us=4.4903, ip_ratio=1, itf_ratio=1, imod_ma=7.6615
row startup_law, met on the schematic: 1.07184 (at least 0.8, at most 1.2) at ss_bcs temp=70.0
row startup_time, met on the schematic: 4.49027 us (at least 0.5, at most 20) at ss_bcs temp=70.0
row startup_ip, met on the schematic: 0.999998 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
buffer ss_bcs temp=70.0: code=47, gain_db=10.939..10.939, gain_max=10.939, bandwidth=3.8006e+09, peaking_db=0, bw_ghz=3.8006, damping=0.9045, natural_ghz=5.1234, fit_gain_db=10.942
buffer ss_bcs cm_drop=0.25 temp=70.0: code=47, gain_db=10.74..10.74, gain_max=10.74, bandwidth=3.8021e+09, peaking_db=0, bw_ghz=3.8021, damping=0.906, natural_ghz=5.1369, fit_gain_db=10.744
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=70.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=70.0
row buffer_damping, missed on the schematic: 0.906 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=70.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=70.0: code=47, vcas_max=1.865, vcas_min=1.8559, vcas_pp_mv=9.097, out_cap_ff=324.81, opening_pct=97.18, rise_ps=37.971, fall_ps=50.693, imod_ma=7.0785
eye ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.865, vcas_min=1.8559, vcas_pp_mv=9.097, out_cap_ff=324.81, opening_pct=97.18, rise_ps=37.971, fall_ps=50.693, imod_ma=7.0785
row eye_5g, met on the schematic: 97.18 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row rise_time, met on the schematic: 37.971 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row fall_time, met on the schematic: 50.693 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_10g, met on the schematic: 97.18 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_5g_low_supply, met on the schematic: 97.18 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 37.971 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 50.693 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=70.0: code=47, sink_fc=4.1417e+05, sink_ph=-91.452, sink_dc_gain=410.85, sink_pm_deg=88.548, sink_gain_db=52.274, sink_fc_mhz=0.41417
row sink_loop_margin, met on the schematic: 88.5479 deg (at least 45) at ss_bcs temp=70.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
ripple ss_bcs temp=70.0: code=47, ibias_max=0.001194, ibias_min=0.0011742, ibias_mean=0.0011828, ibias_pct=1.6781, ibias_ma=1.1828
row ibias_ripple, met on the schematic: 1.67811 % (at least 0, at most 2) at ss_bcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sequence ss_bcs temp=70.0: vcas_vddh_only_v=0.0082481, stress_vddh_only_v=0.0020199, stress_vdd_only_v=0.99497, lv_stress_v=1.0905, laser_arrival_peak=0.010628, laser_arrival_settled=0.010488, laser_return_peak=0.010554, laser_return_settled=0.010488, laser_arrival_ratio=1.0134, laser_return_ratio=1.0063, laser_peak_ratio=1.0134, laser_settled_ma=10.488, ibias_final=0.0014197, ibias_restart_last=7.3735e-05, ibias_restart_settle_us=11.735
row lv_stress, met on the schematic: 1.09054 V (at least 0.1, at most 1.32) at ss_bcs temp=70.0
row laser_surge, met on the schematic: 1.01337 (at least 0.9, at most 1.2) at ss_bcs temp=70.0
```

## ff, 0 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
law ff_wcs temp=0.0: bias_ok_src=1.055, bias_ok_vdd=1.0486..1.0486, itf_ok=20.697, itf_corner=20.536, itf_supply_pct=0.78047, itf_corner_ua=20.536, ip_30c=8.9669, imod_0c=4.7123, imod_30c=5.518, imod_70c=6.6096, ip_30c_ua=8.9669, idiff_imod_0c_ma=4.7123, idiff_imod_30c_ma=5.518, idiff_imod_70c_ma=6.6096, idiff_imod_rise_ma=1.8973
row supply_trim_error, met on the schematic: 0.780469 % (at least -0.8, at most 0.8) at ff_wcs temp=0.0
row bias_ok_level, met on the schematic: 1.04858 V (at least 0.95, at most 1.07) at ff_wcs temp=0.0; 2 values from 1.0486 to 1.0486
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
loop ff_wcs temp=0.0: ptat_fc=5.0963e+06, ptat_ph=-115.84, ptat_pm_deg=64.159, tf_fc=1.5687e+07, tf_ph=-130.62, tf_pm_deg=49.383, itf_before=2.7408e-05, itf_140ns=2.5202e-05, itf_final=2.5201e-05, tf_step_residual_pct=0.033523
row ptat_loop_margin, met on the schematic: 64.1585 deg (at least 45) at ff_wcs temp=0.0
row tfcs_loop_margin, met on the schematic: 49.3833 deg (at least 45) at ff_wcs temp=0.0
row tf_step_residual, met on the schematic: 0.0335228 % (at least 0, at most 0.1) at ff_wcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
compare ff_wcs temp=0.0: supply=1.32, pin_v=0.59124..0.59124, supply_current=-2.3798e-05, t_clk_up=4.0037e-07, t_out_up=4.009e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0096e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3013e-06, t_out_trip_dn=1.7801e-05, t_first_up=6.3013e-06, t_first_dn=1.7801e-05, vd_up=-2.8718e-05, vd_dn=-0.00019319, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=23.798, resolve_ns=0.5898, resolve_trip_ns=0.95, outp_lead_ns=-0.935, offset_mv=-0.11095, hysteresis_mv=0.16447, trip_pct=-0.3, noise_uv=139.66
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
startup ff_wcs temp=0.0: ip_op=8.1082e-06, itf_op=2.7322e-05, law_op=0.005139, imod_40=0.0046089, ip_41=8.1082e-06, itf_41=2.7322e-05, settle_time=2.6008e-06, law_ratio=0.89684, settle_us=2.6008, ip_ratio=1, itf_ratio=1, imod_ma=4.6089
row startup_law, met on the schematic: 0.896835 (at least 0.8, at most 1.2) at ff_wcs temp=0.0
row startup_time, met on the schematic: 2.60076 us (at least 0.5, at most 20) at ff_wcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
row startup_itf, met on the schematic: 0.999999 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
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
eye ff_wcs bitrate=5000000000.0 temp=0.0: code=12, vcas_max=1.5429, vcas_min=1.5345, vcas_pp_mv=8.375, out_cap_ff=315.08, opening_pct=97.913, rise_ps=23.516, fall_ps=41.854, imod_ma=5.1229
eye ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.5156, vcas_min=1.5067, vcas_pp_mv=8.875, out_cap_ff=323.24, opening_pct=97.557, rise_ps=24.762, fall_ps=45.164, imod_ma=5.0754
row eye_5g, met on the schematic: 97.913 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row rise_time, met on the schematic: 23.516 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row fall_time, met on the schematic: 41.854 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row eye_10g, met on the schematic: 97.913 % (at least 40) at ff_wcs bitrate=5000000000.0 temp=0.0
row eye_5g_low_supply, met on the schematic: 97.557 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 24.762 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 45.164 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
sink_loop ff_wcs temp=0.0: code=12, sink_fc=2.3411e+06, sink_ph=-105.07, sink_dc_gain=1270.2, sink_pm_deg=74.93, sink_gain_db=62.078, sink_fc_mhz=2.3411
row sink_loop_margin, met on the schematic: 74.9298 deg (at least 45) at ff_wcs temp=0.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
ripple ff_wcs temp=0.0: code=12, ibias_max=0.00086654, ibias_min=0.00086635, ibias_mean=0.00086645, ibias_pct=0.022044, ibias_ma=0.86645
row ibias_ripple, met on the schematic: 0.022044 % (at least 0, at most 2) at ff_wcs temp=0.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
sequence ff_wcs temp=0.0: vcas_vddh_only_v=0.0081749, stress_vddh_only_v=0.0017756, stress_vdd_only_v=1.1165, lv_stress_v=1.1178, laser_arrival_peak=0.0065094, laser_arrival_settled=0.0065094, laser_return_peak=0.006509, laser_return_settled=0.0065089, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.5094, ibias_final=0.00092698, ibias_restart_last=7.6141e-05, ibias_restart_settle_us=14.141
row lv_stress, met on the schematic: 1.11784 V (at least 0.1, at most 1.32) at ff_wcs temp=0.0
row laser_surge, met on the schematic: 1.00001 (at least 0.9, at most 1.2) at ff_wcs temp=0.0
```

## ff, 70 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
law ff_wcs temp=70.0: bias_ok_src=1.013, bias_ok_vdd=1.0069..1.0069, itf_ok=20.733, itf_corner=20.589, itf_supply_pct=0.70174, itf_corner_ua=20.589, ip_30c=8.9669, imod_0c=4.7123, imod_30c=5.518, imod_70c=6.6096, ip_30c_ua=8.9669, idiff_imod_0c_ma=4.7123, idiff_imod_30c_ma=5.518, idiff_imod_70c_ma=6.6096, idiff_imod_rise_ma=1.8973
row supply_trim_error, met on the schematic: 0.701744 % (at least -0.8, at most 0.8) at ff_wcs temp=70.0
row bias_ok_level, met on the schematic: 1.006917 V (at least 0.95, at most 1.07) at ff_wcs temp=70.0; 2 values from 1.0069 to 1.0069
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
loop ff_wcs temp=70.0: ptat_fc=4.9877e+06, ptat_ph=-116.19, ptat_pm_deg=63.815, tf_fc=1.3672e+07, tf_ph=-127.11, tf_pm_deg=52.893, itf_before=2.7498e-05, itf_140ns=2.5271e-05, itf_final=2.5267e-05, tf_step_residual_pct=0.17662
row ptat_loop_margin, met on the schematic: 63.8149 deg (at least 45) at ff_wcs temp=70.0
row tfcs_loop_margin, met on the schematic: 52.8929 deg (at least 45) at ff_wcs temp=70.0
row tf_step_residual, missed on the schematic: 0.176616 % (at least 0, at most 0.1) at ff_wcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
compare ff_wcs temp=70.0: supply=1.32, pin_v=0.59849..0.59849, supply_current=-2.6566e-05, t_clk_up=4.0037e-07, t_out_up=4.0098e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0105e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3014e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3014e-06, t_first_dn=1.7802e-05, vd_up=-2.1968e-05, vd_dn=-0.00018897, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=26.566, resolve_ns=0.6796, resolve_trip_ns=1.17, outp_lead_ns=-1.076, offset_mv=-0.10547, hysteresis_mv=0.167, trip_pct=-0.3, noise_uv=164.76
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
startup ff_wcs temp=70.0: ip_op=1.0123e-05, itf_op=2.7207e-05, law_op=0.0071479, imod_40=0.0064587, ip_41=1.0123e-05, itf_41=2.7207e-05, settle_time=3.1711e-06, law_ratio=0.90357, settle_us=3.1711, ip_ratio=1, itf_ratio=1, imod_ma=6.4587
row startup_law, met on the schematic: 0.903573 (at least 0.8, at most 1.2) at ff_wcs temp=70.0
row startup_time, met on the schematic: 3.17113 us (at least 0.5, at most 20) at ff_wcs temp=70.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
row startup_itf, met on the schematic: 0.999998 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
buffer ff_wcs temp=70.0: code=12, gain_db=11.926..11.926, gain_max=11.926, bandwidth=3.6356e+09, peaking_db=0, bw_ghz=3.6356, damping=0.9373, natural_ghz=5.153, fit_gain_db=11.929
buffer ff_wcs cm_drop=0.25 temp=70.0: code=12, gain_db=16.908..16.908, gain_max=16.908, bandwidth=3.2353e+09, peaking_db=0, bw_ghz=3.2353, damping=0.949, natural_ghz=4.6631, fit_gain_db=16.909
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs temp=70.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs cm_drop=0.25 temp=70.0
row buffer_damping, missed on the schematic: 0.949 (at least 0.6, at most 0.85) at ff_wcs cm_drop=0.25 temp=70.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ff_wcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ff_wcs bitrate=5000000000.0 temp=70.0: code=12, vcas_max=1.6971, vcas_min=1.6871, vcas_pp_mv=9.998, out_cap_ff=316.04, opening_pct=97.966, rise_ps=26.906, fall_ps=45.296, imod_ma=7.203
eye ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.6482, vcas_min=1.638, vcas_pp_mv=10.12, out_cap_ff=325.45, opening_pct=97.495, rise_ps=32.555, fall_ps=47.917, imod_ma=7.0833
row eye_5g, met on the schematic: 97.966 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row rise_time, met on the schematic: 26.906 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row fall_time, met on the schematic: 45.296 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row eye_10g, met on the schematic: 97.966 % (at least 40) at ff_wcs bitrate=5000000000.0 temp=70.0
row eye_5g_low_supply, met on the schematic: 97.495 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 32.555 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 47.917 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ff_wcs temp=70.0: code=12, sink_fc=1.6636e+06, sink_ph=-100.78, sink_dc_gain=435.57, sink_pm_deg=79.222, sink_gain_db=52.781, sink_fc_mhz=1.6636
row sink_loop_margin, met on the schematic: 79.2224 deg (at least 45) at ff_wcs temp=70.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
ripple ff_wcs temp=70.0: code=12, ibias_max=0.0012114, ibias_min=0.0012108, ibias_mean=0.0012111, ibias_pct=0.053505, ibias_ma=1.2111
row ibias_ripple, met on the schematic: 0.0535053 % (at least 0, at most 2) at ff_wcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sequence ff_wcs temp=70.0: vcas_vddh_only_v=0.0085754, stress_vddh_only_v=0.00084799, stress_vdd_only_v=1.0634, lv_stress_v=1.1723, laser_arrival_peak=0.010347, laser_arrival_settled=0.0090858, laser_return_peak=0.010666, laser_return_settled=0.0090843, laser_arrival_ratio=1.1387, laser_return_ratio=1.1741, laser_peak_ratio=1.1741, laser_settled_ma=9.0858, ibias_final=0.0012895, ibias_restart_last=7.6189e-05, ibias_restart_settle_us=14.189
row lv_stress, met on the schematic: 1.17233 V (at least 0.1, at most 1.32) at ff_wcs temp=70.0
row laser_surge, met on the schematic: 1.17412 (at least 0.9, at most 1.2) at ff_wcs temp=70.0
```

## ss, 0 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
law slow_cold vdd=1.32 vdd33=3.6: bias_ok_src=1.051, bias_ok_vdd=1.0454..1.0454, itf_ok=20.56, itf_corner=20.464, itf_supply_pct=0.4679, itf_corner_ua=20.464, ip_30c=8.9478, imod_0c=4.7257, imod_30c=5.5122, imod_70c=6.5648, ip_30c_ua=8.9479, idiff_imod_0c_ma=4.7257, idiff_imod_30c_ma=5.5122, idiff_imod_70c_ma=6.5648, idiff_imod_rise_ma=1.8392
row supply_trim_error, met on the schematic: 0.467896 % (at least -0.8, at most 0.8) at slow_cold vdd=1.32 vdd33=3.6
row bias_ok_level, met on the schematic: 1.045402 V (at least 0.95, at most 1.07) at slow_cold vdd=1.32 vdd33=3.6; 2 values from 1.0454 to 1.0454
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
loop slow_cold vdd=1.32 vdd33=3.6: ptat_fc=4.8003e+06, ptat_ph=-114.09, ptat_pm_deg=65.905, tf_fc=1.5137e+07, tf_ph=-128.99, tf_pm_deg=51.008, itf_before=2.7292e-05, itf_140ns=2.5095e-05, itf_final=2.5094e-05, tf_step_residual_pct=0.049578
row ptat_loop_margin, met on the schematic: 65.9053 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tfcs_loop_margin, met on the schematic: 51.0085 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tf_step_residual, met on the schematic: 0.0495779 % (at least 0, at most 0.1) at slow_cold vdd=1.32 vdd33=3.6
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner slow_cold --at vdd=1.32   --samples 0 --schematic -j 1
compare slow_cold vdd=1.32: supply=1.32, pin_v=0.59125, supply_current=-1.9469e-05, t_clk_up=4.0042e-07, t_out_up=4.0114e-07, t_clk_dn=6.0042e-07, t_out_dn=6.0122e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3017e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3017e-06, t_first_dn=1.7802e-05, vd_up=-4.2825e-05, vd_dn=-0.00021037, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=19.469, resolve_ns=0.8075, resolve_trip_ns=1.276, outp_lead_ns=-1.22, offset_mv=-0.1266, hysteresis_mv=0.16755, trip_pct=-0.3, noise_uv=146.64
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
startup slow_cold vdd=1.32 vdd33=3.6: ip_op=8.0908e-06, itf_op=2.7289e-05, law_op=0.005139, imod_40=0.0046221, ip_41=8.0908e-06, itf_41=2.7289e-05, settle_time=2.9592e-06, law_ratio=0.89941, settle_us=2.9592, ip_ratio=1, itf_ratio=1, imod_ma=4.6221
row startup_law, met on the schematic: 0.899412 (at least 0.8, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
row startup_time, met on the schematic: 2.95921 us (at least 0.5, at most 20) at slow_cold vdd=1.32 vdd33=3.6
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
row startup_itf, met on the schematic: 0.999999 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
buffer slow_cold vdd=1.32 vdd33=3.6: code=11, gain_db=17.247..17.247, gain_max=17.247, bandwidth=3.2338e+09, peaking_db=0, bw_ghz=3.2338, damping=0.9536, natural_ghz=4.6928, fit_gain_db=17.249
buffer slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6: code=11, gain_db=17.94..17.94, gain_max=17.94, bandwidth=3.1781e+09, peaking_db=0, bw_ghz=3.1781, damping=0.9585, natural_ghz=4.6517, fit_gain_db=17.942
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at slow_cold vdd=1.32 vdd33=3.6
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
row buffer_damping, missed on the schematic: 0.9585 (at least 0.6, at most 0.85) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner slow_cold --at vdd=1.32 --at vdd33=3.6 --at bitrate=5e9 --samples 0 --schematic -j 1
eye slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6: code=11, vcas_max=1.7938, vcas_min=1.7836, vcas_pp_mv=10.18, out_cap_ff=316.67, opening_pct=97.594, rise_ps=22.306, fall_ps=42.573, imod_ma=5.1748
row eye_5g, met on the schematic: 97.594 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time, met on the schematic: 22.306 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time, met on the schematic: 42.573 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_10g, met on the schematic: 97.594 % (at least 40) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_5g_low_supply, met on the schematic: 97.594 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time_low_supply, met on the schematic: 22.306 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time_low_supply, met on the schematic: 42.573 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
sink_loop slow_cold vdd=1.32 vdd33=3.6: code=11, sink_fc=2.3182e+06, sink_ph=-105.29, sink_dc_gain=2342.3, sink_pm_deg=74.712, sink_gain_db=67.393, sink_fc_mhz=2.3182
row sink_loop_margin, met on the schematic: 74.7123 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
ripple slow_cold vdd=1.32 vdd33=3.6: code=11, ibias_max=0.00086935, ibias_min=0.00086914, ibias_mean=0.00086925, ibias_pct=0.024481, ibias_ma=0.86925
row ibias_ripple, met on the schematic: 0.0244809 % (at least 0, at most 2) at slow_cold vdd=1.32 vdd33=3.6
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
sequence slow_cold vdd=1.32 vdd33=3.6: vcas_vddh_only_v=0.0077454, stress_vddh_only_v=0.0021873, stress_vdd_only_v=1.2252, lv_stress_v=1.2999, laser_arrival_peak=0.0065159, laser_arrival_settled=0.0065159, laser_return_peak=0.0065152, laser_return_settled=0.0065151, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.5159, ibias_final=0.00092365, ibias_restart_last=7.6295e-05, ibias_restart_settle_us=14.295
row lv_stress, met on the schematic: 1.29994 V (at least 0.1, at most 1.32) at slow_cold vdd=1.32 vdd33=3.6
row laser_surge, met on the schematic: 1.00002 (at least 0.9, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
```

