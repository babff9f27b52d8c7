# Crossings

Each block's shortest bench was run once on the schematics at the crossings of the specification's
ranges by `make crossings` (`crossings/run.sh`) on 2026-12-24. These runs are outside CI.
The lines under each run are signoff's own, copied unchanged, misses and errors included.
The eye bench runs at 5 Gb/s only, so its lines for row eye_10g give the 5 Gb/s opening, not the 10 Gb/s one.

## ff, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
law fast_hot vdd=1.08 vdd33=3.0: bias_ok_src=1.001, bias_ok_vdd=0.99298..0.99298, itf_ok=25.026, itf_corner=24.992, itf_supply_pct=0.13969, itf_corner_ua=24.991, ip_30c=10.864, imod_0c=5.7467, imod_30c=6.7131, imod_70c=8.0163, ip_30c_ua=10.864, idiff_imod_0c_ma=5.7467, idiff_imod_30c_ma=6.7131, idiff_imod_70c_ma=8.0163, idiff_imod_rise_ma=2.2696
row supply_trim_error, met on the schematic: 0.139687 % (at least -0.8, at most 0.8) at fast_hot vdd=1.08 vdd33=3.0
row bias_ok_level, met on the schematic: 0.992982 V (at least 0.95, at most 1.07) at fast_hot vdd=1.08 vdd33=3.0; 2 values from 0.99298 to 0.99298
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
loop fast_hot vdd=1.08 vdd33=3.0: ptat_fc=4.9557e+06, ptat_ph=-113.85, ptat_pm_deg=66.152, tf_fc=1.4616e+07, tf_ph=-122.76, tf_pm_deg=57.239, itf_before=3.3319e-05, itf_140ns=3.0642e-05, itf_final=3.064e-05, tf_step_residual_pct=0.067567
row ptat_loop_margin, met on the schematic: 66.1517 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tfcs_loop_margin, met on the schematic: 57.2395 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tf_step_residual, met on the schematic: 0.0675671 % (at least 0, at most 0.1) at fast_hot vdd=1.08 vdd33=3.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner fast_hot --at vdd=1.08   --samples 0 --schematic -j 1
compare fast_hot vdd=1.08: supply=1.08, pin_v=0.48988..0.48988, supply_current=-2.4446e-05, t_clk_up=4.004e-07, t_out_up=4.0125e-07, t_clk_dn=6.004e-07, t_out_dn=6.0135e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3018e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3018e-06, t_first_dn=1.7802e-05, vd_up=-5.4854e-05, vd_dn=-0.0001975, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=24.446, resolve_ns=0.9491, resolve_trip_ns=1.77, outp_lead_ns=-1.42, offset_mv=-0.12618, hysteresis_mv=0.14264, trip_pct=-0.30002, noise_uv=186.03
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
startup fast_hot vdd=1.08 vdd33=3.0: ip_op=1.2345e-05, itf_op=3.2937e-05, law_op=0.0071479, imod_40=0.007798, ip_41=1.2345e-05, itf_41=3.2937e-05, settle_time=4.8619e-06, law_ratio=1.091, settle_us=4.8619, ip_ratio=1, itf_ratio=1, imod_ma=7.798
row startup_law, met on the schematic: 1.09095 (at least 0.8, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
row startup_time, met on the schematic: 4.86186 us (at least 0.5, at most 20) at fast_hot vdd=1.08 vdd33=3.0
row startup_ip, met on the schematic: 0.999998 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
buffer fast_hot vdd=1.08 vdd33=3.0: code=48, gain_db=14.71..14.71, gain_max=14.71, bandwidth=3.2893e+09, peaking_db=0, bw_ghz=3.2893, damping=0.9122, natural_ghz=4.4914, fit_gain_db=14.712
buffer fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0: code=48, gain_db=15.859..15.859, gain_max=15.859, bandwidth=3.1959e+09, peaking_db=0, bw_ghz=3.1959, damping=0.9283, natural_ghz=4.4665, fit_gain_db=15.861
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot vdd=1.08 vdd33=3.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
row buffer_damping, missed on the schematic: 0.9283 (at least 0.6, at most 0.85) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner fast_hot --at vdd=1.08 --at vdd33=3.0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0: code=48, vcas_max=1.6472, vcas_min=1.6426, vcas_pp_mv=4.575, out_cap_ff=323.41, opening_pct=97.568, rise_ps=30.68, fall_ps=47.024, imod_ma=7.1515
eye fast_hot bitrate=5000000000.0 temp=70 vdd=1.08 vdd33=3.0: code=48, vcas_max=1.6472, vcas_min=1.6426, vcas_pp_mv=4.575, out_cap_ff=323.41, opening_pct=97.568, rise_ps=30.68, fall_ps=47.024, imod_ma=7.1515
row eye_5g, met on the schematic: 97.568 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time, met on the schematic: 30.68 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time, met on the schematic: 47.024 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_10g, met on the schematic: 97.568 % (at least 40) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_5g_low_supply, met on the schematic: 97.568 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 30.68 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 47.024 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time_slow_hot, met on the schematic: 30.68 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 temp=70 vdd=1.08 vdd33=3.0
row fall_time_slow_hot, met on the schematic: 47.024 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 temp=70 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sink_loop fast_hot vdd=1.08 vdd33=3.0: code=48, sink_fc=7.4036e+05, sink_ph=-93.595, sink_dc_gain=542.35, sink_pm_deg=86.405, sink_gain_db=54.686, sink_fc_mhz=0.74036
row sink_loop_margin, met on the schematic: 86.405 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
ripple fast_hot vdd=1.08 vdd33=3.0: code=48, ibias_max=0.0011924, ibias_min=0.0011921, ibias_mean=0.0011922, ibias_pct=0.023905, ibias_ma=1.1922
row ibias_ripple, met on the schematic: 0.0239048 % (at least 0, at most 2) at fast_hot vdd=1.08 vdd33=3.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sequence fast_hot vdd=1.08 vdd33=3.0: vcas_vddh_only_v=0.0087472, stress_vddh_only_v=0.00072061, stress_vdd_only_v=0.91975, lv_stress_v=1.1671, laser_arrival_peak=0.011569, laser_arrival_settled=0.010825, laser_return_peak=0.011635, laser_return_settled=0.010824, laser_arrival_ratio=1.0688, laser_return_ratio=1.075, laser_peak_ratio=1.075, laser_settled_ma=10.825, ibias_final=0.0014984, ibias_restart_last=7.3555e-05, ibias_restart_settle_us=11.555
row lv_stress, met on the schematic: 1.16706 V (at least 0.1, at most 1.32) at fast_hot vdd=1.08 vdd33=3.0
row laser_surge, met on the schematic: 1.07495 (at least 0.9, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
```

## ss, 0 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
law ss_bcs temp=0.0: bias_ok_src=1.043, bias_ok_vdd=1.0356..1.0356, itf_ok=24.839, itf_corner=24.85, itf_supply_pct=-0.045352, itf_corner_ua=24.85, ip_30c=10.825, imod_0c=5.7336, imod_30c=6.6772, imod_70c=7.9253, ip_30c_ua=10.825, idiff_imod_0c_ma=5.7336, idiff_imod_30c_ma=6.6772, idiff_imod_70c_ma=7.9253, idiff_imod_rise_ma=2.1917
row supply_trim_error, met on the schematic: -0.0453525 % (at least -0.8, at most 0.8) at ss_bcs temp=0.0
row bias_ok_level, met on the schematic: 1.03558 V (at least 0.95, at most 1.07) at ss_bcs temp=0.0; 2 values from 1.0356 to 1.0356
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
loop ss_bcs temp=0.0: ptat_fc=4.7696e+06, ptat_ph=-111.99, ptat_pm_deg=68.015, tf_fc=1.6204e+07, tf_ph=-124.38, tf_pm_deg=55.622, itf_before=3.3128e-05, itf_140ns=3.0492e-05, itf_final=3.0492e-05, tf_step_residual_pct=0.015935
row ptat_loop_margin, met on the schematic: 68.0147 deg (at least 45) at ss_bcs temp=0.0
row tfcs_loop_margin, met on the schematic: 55.6222 deg (at least 45) at ss_bcs temp=0.0
row tf_step_residual, met on the schematic: 0.0159349 % (at least 0, at most 0.1) at ss_bcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
compare ss_bcs temp=0.0: supply=1.08, pin_v=0.48396..0.48396, supply_current=-1.6226e-05, t_clk_up=4.0048e-07, t_out_up=4.0167e-07, t_clk_dn=6.0048e-07, t_out_dn=6.0181e-07, t_trip_up=6.3506e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3005e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3025e-06, t_out_trip_dn=1.7803e-05, t_first_up=6.3025e-06, t_first_dn=1.7803e-05, vd_up=-6.6199e-05, vd_dn=-0.00020932, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=16.226, resolve_ns=1.3324, resolve_trip_ns=2.06, outp_lead_ns=-2.028, offset_mv=-0.13776, hysteresis_mv=0.14312, trip_pct=-0.3, noise_uv=170.59
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
startup ss_bcs temp=0.0: ip_op=9.8919e-06, itf_op=3.3109e-05, law_op=0.005139, imod_40=0.0055996, ip_41=9.8919e-06, itf_41=3.3109e-05, settle_time=2.4466e-06, law_ratio=1.0896, settle_us=2.4466, ip_ratio=1, itf_ratio=1, imod_ma=5.5996
row startup_law, met on the schematic: 1.08961 (at least 0.8, at most 1.2) at ss_bcs temp=0.0
row startup_time, met on the schematic: 2.44659 us (at least 0.5, at most 20) at ss_bcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
buffer ss_bcs temp=0.0: code=47, gain_db=16.079..16.079, gain_max=16.079, bandwidth=3.1339e+09, peaking_db=0, bw_ghz=3.1339, damping=0.9241, natural_ghz=4.3596, fit_gain_db=16.081
buffer ss_bcs cm_drop=0.25 temp=0.0: code=47, gain_db=16.205..16.205, gain_max=16.205, bandwidth=3.1388e+09, peaking_db=0, bw_ghz=3.1388, damping=0.9326, natural_ghz=4.4223, fit_gain_db=16.208
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=0.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=0.0
row buffer_damping, missed on the schematic: 0.9326 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=0.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=0.0: code=47, vcas_max=1.7552, vcas_min=1.751, vcas_pp_mv=4.232, out_cap_ff=321.74, opening_pct=96.927, rise_ps=24.013, fall_ps=47.885, imod_ma=5.1812
eye ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.7552, vcas_min=1.751, vcas_pp_mv=4.232, out_cap_ff=321.74, opening_pct=96.927, rise_ps=24.013, fall_ps=47.885, imod_ma=5.1812
row eye_5g, met on the schematic: 96.927 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row rise_time, met on the schematic: 24.013 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row fall_time, met on the schematic: 47.885 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_10g, met on the schematic: 96.927 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_5g_low_supply, met on the schematic: 96.927 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 24.013 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 47.885 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_slow_hot, met on the schematic: 24.013 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row fall_time_slow_hot, met on the schematic: 47.885 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=0.0: code=47, sink_fc=1.6734e+06, sink_ph=-100.93, sink_dc_gain=1691.2, sink_pm_deg=79.072, sink_gain_db=64.564, sink_fc_mhz=1.6734
row sink_loop_margin, met on the schematic: 79.0715 deg (at least 45) at ss_bcs temp=0.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
ripple ss_bcs temp=0.0: code=47, ibias_max=0.00085346, ibias_min=0.00085281, ibias_mean=0.00085315, ibias_pct=0.076282, ibias_ma=0.85315
row ibias_ripple, met on the schematic: 0.0762817 % (at least 0, at most 2) at ss_bcs temp=0.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sequence ss_bcs temp=0.0: vcas_vddh_only_v=0.0077683, stress_vddh_only_v=0.0021848, stress_vdd_only_v=1.0245, lv_stress_v=1.2916, laser_arrival_peak=0.0078394, laser_arrival_settled=0.0078394, laser_return_peak=0.0078386, laser_return_settled=0.0078383, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=7.8393, ibias_final=0.0010914, ibias_restart_last=7.3803e-05, ibias_restart_settle_us=11.803
row lv_stress, met on the schematic: 1.29162 V (at least 0.1, at most 1.32) at ss_bcs temp=0.0
row laser_surge, met on the schematic: 1.00003 (at least 0.9, at most 1.2) at ss_bcs temp=0.0
```

## ss, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
law ss_bcs temp=70.0: bias_ok_src=0.97503, bias_ok_vdd=0.96841..0.96841, itf_ok=24.72, itf_corner=24.826, itf_supply_pct=-0.42662, itf_corner_ua=24.826, ip_30c=10.825, imod_0c=5.7336, imod_30c=6.6772, imod_70c=7.9253, ip_30c_ua=10.825, idiff_imod_0c_ma=5.7336, idiff_imod_30c_ma=6.6772, idiff_imod_70c_ma=7.9253, idiff_imod_rise_ma=2.1917
row supply_trim_error, met on the schematic: -0.426616 % (at least -0.8, at most 0.8) at ss_bcs temp=70.0
row bias_ok_level, met on the schematic: 0.9684057 V (at least 0.95, at most 1.07) at ss_bcs temp=70.0; 2 values from 0.96841 to 0.96841
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
loop ss_bcs temp=70.0: ptat_fc=4.6289e+06, ptat_ph=-112.09, ptat_pm_deg=67.907, tf_fc=1.3892e+07, tf_ph=-122.58, tf_pm_deg=57.421, itf_before=3.3092e-05, itf_140ns=3.0439e-05, itf_final=3.0437e-05, tf_step_residual_pct=0.046339
row ptat_loop_margin, met on the schematic: 67.9069 deg (at least 45) at ss_bcs temp=70.0
row tfcs_loop_margin, met on the schematic: 57.4214 deg (at least 45) at ss_bcs temp=70.0
row tf_step_residual, met on the schematic: 0.0463387 % (at least 0, at most 0.1) at ss_bcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
compare ss_bcs temp=70.0: supply=1.08, pin_v=0.48988..0.48988, supply_current=-1.9534e-05, t_clk_up=4.0047e-07, t_out_up=4.0174e-07, t_clk_dn=6.0047e-07, t_out_dn=6.0189e-07, t_trip_up=6.3506e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3005e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3026e-06, t_out_trip_dn=1.7803e-05, t_first_up=6.3026e-06, t_first_dn=1.7803e-05, vd_up=-6.4783e-05, vd_dn=-0.00020934, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=19.534, resolve_ns=1.4129, resolve_trip_ns=2.25, outp_lead_ns=-2.105, offset_mv=-0.13706, hysteresis_mv=0.14455, trip_pct=-0.3, noise_uv=197.97
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
startup ss_bcs temp=70.0: ip_op=1.2287e-05, itf_op=3.2833e-05, law_op=0.0071479, imod_40=0.0076788, ip_41=1.2287e-05, itf_41=3.2833e-05, settle_time=4.8224e-06, law_ratio=1.0743, settle_us=4.8224, ip_ratio=1, itf_ratio=1, imod_ma=7.6788
row startup_law, met on the schematic: 1.07426 (at least 0.8, at most 1.2) at ss_bcs temp=70.0
row startup_time, met on the schematic: 4.82242 us (at least 0.5, at most 20) at ss_bcs temp=70.0
row startup_ip, met on the schematic: 0.999998 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
row startup_itf, met on the schematic: 0.999998 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
buffer ss_bcs temp=70.0: code=47, gain_db=14.338..14.338, gain_max=14.338, bandwidth=3.2604e+09, peaking_db=0, bw_ghz=3.2604, damping=0.9167, natural_ghz=4.4674, fit_gain_db=14.34
buffer ss_bcs cm_drop=0.25 temp=70.0: code=47, gain_db=14.279..14.279, gain_max=14.279, bandwidth=3.2752e+09, peaking_db=0, bw_ghz=3.2752, damping=0.9232, natural_ghz=4.5492, fit_gain_db=14.282
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=70.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=70.0
row buffer_damping, missed on the schematic: 0.9232 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=70.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=70.0: code=47, vcas_max=1.8623, vcas_min=1.8577, vcas_pp_mv=4.558, out_cap_ff=324.12, opening_pct=97.468, rise_ps=34.189, fall_ps=48.569, imod_ma=7.1133
eye ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.8623, vcas_min=1.8577, vcas_pp_mv=4.558, out_cap_ff=324.12, opening_pct=97.468, rise_ps=34.189, fall_ps=48.569, imod_ma=7.1133
row eye_5g, met on the schematic: 97.468 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row rise_time, met on the schematic: 34.189 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row fall_time, met on the schematic: 48.569 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_10g, met on the schematic: 97.468 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_5g_low_supply, met on the schematic: 97.468 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 34.189 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 48.569 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_slow_hot, met on the schematic: 34.189 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row fall_time_slow_hot, met on the schematic: 48.569 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=70.0: code=47, sink_fc=3.2389e+05, sink_ph=-90.817, sink_dc_gain=321.44, sink_pm_deg=89.183, sink_gain_db=50.142, sink_fc_mhz=0.32389
row sink_loop_margin, met on the schematic: 89.1833 deg (at least 45) at ss_bcs temp=70.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
ripple ss_bcs temp=70.0: code=47, ibias_max=0.0011645, ibias_min=0.0011629, ibias_mean=0.0011637, ibias_pct=0.13251, ibias_ma=1.1637
row ibias_ripple, met on the schematic: 0.132507 % (at least 0, at most 2) at ss_bcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sequence ss_bcs temp=70.0: vcas_vddh_only_v=0.0082481, stress_vddh_only_v=0.0020199, stress_vdd_only_v=0.9838, lv_stress_v=1.2528, laser_arrival_peak=0.010601, laser_arrival_settled=0.010523, laser_return_peak=0.010545, laser_return_settled=0.010524, laser_arrival_ratio=1.0073, laser_return_ratio=1.0019, laser_peak_ratio=1.0073, laser_settled_ma=10.523, ibias_final=0.0014191, ibias_restart_last=7.3842e-05, ibias_restart_settle_us=11.842
row lv_stress, met on the schematic: 1.25282 V (at least 0.1, at most 1.32) at ss_bcs temp=70.0
row laser_surge, met on the schematic: 1.00735 (at least 0.9, at most 1.2) at ss_bcs temp=70.0
```

## ff, 0 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
law ff_wcs temp=0.0: bias_ok_src=1.057, bias_ok_vdd=1.0493..1.0493, itf_ok=20.696, itf_corner=20.537, itf_supply_pct=0.77303, itf_corner_ua=20.537, ip_30c=8.9668, imod_0c=4.7122, imod_30c=5.518, imod_70c=6.6095, ip_30c_ua=8.9668, idiff_imod_0c_ma=4.7122, idiff_imod_30c_ma=5.518, idiff_imod_70c_ma=6.6095, idiff_imod_rise_ma=1.8973
row supply_trim_error, met on the schematic: 0.773032 % (at least -0.8, at most 0.8) at ff_wcs temp=0.0
row bias_ok_level, met on the schematic: 1.04927 V (at least 0.95, at most 1.07) at ff_wcs temp=0.0; 2 values from 1.0493 to 1.0493
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
loop ff_wcs temp=0.0: ptat_fc=4.306e+06, ptat_ph=-111.97, ptat_pm_deg=68.027, tf_fc=1.5689e+07, tf_ph=-130.6, tf_pm_deg=49.402, itf_before=2.7409e-05, itf_140ns=2.5201e-05, itf_final=2.5202e-05, tf_step_residual_pct=0.018573
row ptat_loop_margin, met on the schematic: 68.0274 deg (at least 45) at ff_wcs temp=0.0
row tfcs_loop_margin, met on the schematic: 49.4022 deg (at least 45) at ff_wcs temp=0.0
row tf_step_residual, met on the schematic: 0.0185734 % (at least 0, at most 0.1) at ff_wcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
compare ff_wcs temp=0.0: supply=1.32, pin_v=0.59124..0.59124, supply_current=-2.3798e-05, t_clk_up=4.0037e-07, t_out_up=4.009e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0096e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3013e-06, t_out_trip_dn=1.7801e-05, t_first_up=6.3013e-06, t_first_dn=1.7801e-05, vd_up=-2.8718e-05, vd_dn=-0.00019319, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=23.798, resolve_ns=0.5898, resolve_trip_ns=0.95, outp_lead_ns=-0.935, offset_mv=-0.11095, hysteresis_mv=0.16447, trip_pct=-0.3, noise_uv=139.66
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
startup ff_wcs temp=0.0: ip_op=8.1086e-06, itf_op=2.7323e-05, law_op=0.005139, imod_40=0.0046084, ip_41=8.1086e-06, itf_41=2.7323e-05, settle_time=2.5987e-06, law_ratio=0.89675, settle_us=2.5987, ip_ratio=1, itf_ratio=1, imod_ma=4.6084
row startup_law, met on the schematic: 0.896747 (at least 0.8, at most 1.2) at ff_wcs temp=0.0
row startup_time, met on the schematic: 2.59867 us (at least 0.5, at most 20) at ff_wcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
buffer ff_wcs temp=0.0: code=12, gain_db=14.72..14.72, gain_max=14.72, bandwidth=3.2906e+09, peaking_db=0, bw_ghz=3.2906, damping=0.932, natural_ghz=4.6303, fit_gain_db=14.722
buffer ff_wcs cm_drop=0.25 temp=0.0: code=12, gain_db=21.514..21.514, gain_max=21.514, bandwidth=2.6781e+09, peaking_db=0, bw_ghz=2.6781, damping=0.9776, natural_ghz=4.0292, fit_gain_db=21.514
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs temp=0.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs cm_drop=0.25 temp=0.0
row buffer_damping, missed on the schematic: 0.9776 (at least 0.6, at most 0.85) at ff_wcs cm_drop=0.25 temp=0.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ff_wcs --at temp=0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ff_wcs bitrate=5000000000.0 temp=0.0: code=12, vcas_max=1.5398, vcas_min=1.5362, vcas_pp_mv=3.567, out_cap_ff=315.2, opening_pct=97.402, rise_ps=22.071, fall_ps=45.809, imod_ma=5.1459
eye ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.5123, vcas_min=1.5086, vcas_pp_mv=3.653, out_cap_ff=323.37, opening_pct=97.097, rise_ps=23.403, fall_ps=46.846, imod_ma=5.0948
row eye_5g, met on the schematic: 97.402 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row rise_time, met on the schematic: 22.071 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row fall_time, met on the schematic: 45.809 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row eye_10g, met on the schematic: 97.402 % (at least 40) at ff_wcs bitrate=5000000000.0 temp=0.0
row eye_5g_low_supply, met on the schematic: 97.097 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 23.403 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 46.846 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_slow_hot, met on the schematic: 22.071 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row fall_time_slow_hot, met on the schematic: 45.809 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
sink_loop ff_wcs temp=0.0: code=12, sink_fc=2.2137e+06, sink_ph=-104.03, sink_dc_gain=2026, sink_pm_deg=75.968, sink_gain_db=66.133, sink_fc_mhz=2.2137
row sink_loop_margin, met on the schematic: 75.9683 deg (at least 45) at ff_wcs temp=0.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
ripple ff_wcs temp=0.0: code=12, ibias_max=0.00086654, ibias_min=0.00086634, ibias_mean=0.00086644, ibias_pct=0.022921, ibias_ma=0.86644
row ibias_ripple, met on the schematic: 0.0229213 % (at least 0, at most 2) at ff_wcs temp=0.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
sequence ff_wcs temp=0.0: vcas_vddh_only_v=0.0081749, stress_vddh_only_v=0.0017756, stress_vdd_only_v=1.0136, lv_stress_v=1.1655, laser_arrival_peak=0.006509, laser_arrival_settled=0.006509, laser_return_peak=0.0065086, laser_return_settled=0.0065086, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.509, ibias_final=0.00092684, ibias_restart_last=7.6195e-05, ibias_restart_settle_us=14.195
row lv_stress, met on the schematic: 1.16551 V (at least 0.1, at most 1.32) at ff_wcs temp=0.0
row laser_surge, met on the schematic: 1.00001 (at least 0.9, at most 1.2) at ff_wcs temp=0.0
```

## ff, 70 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
law ff_wcs temp=70.0: bias_ok_src=1.0149, bias_ok_vdd=1.0075..1.0075, itf_ok=20.734, itf_corner=20.591, itf_supply_pct=0.69545, itf_corner_ua=20.591, ip_30c=8.9668, imod_0c=4.7122, imod_30c=5.518, imod_70c=6.6095, ip_30c_ua=8.9668, idiff_imod_0c_ma=4.7122, idiff_imod_30c_ma=5.518, idiff_imod_70c_ma=6.6095, idiff_imod_rise_ma=1.8973
row supply_trim_error, met on the schematic: 0.695449 % (at least -0.8, at most 0.8) at ff_wcs temp=70.0
row bias_ok_level, met on the schematic: 1.007508 V (at least 0.95, at most 1.07) at ff_wcs temp=70.0; 2 values from 1.0075 to 1.0075
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
loop ff_wcs temp=70.0: ptat_fc=4.2103e+06, ptat_ph=-112.23, ptat_pm_deg=67.769, tf_fc=1.3673e+07, tf_ph=-127.08, tf_pm_deg=52.915, itf_before=2.7501e-05, itf_140ns=2.5272e-05, itf_final=2.527e-05, tf_step_residual_pct=0.084718
row ptat_loop_margin, met on the schematic: 67.7692 deg (at least 45) at ff_wcs temp=70.0
row tfcs_loop_margin, met on the schematic: 52.9151 deg (at least 45) at ff_wcs temp=70.0
row tf_step_residual, met on the schematic: 0.0847184 % (at least 0, at most 0.1) at ff_wcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
compare ff_wcs temp=70.0: supply=1.32, pin_v=0.59849..0.59849, supply_current=-2.6566e-05, t_clk_up=4.0037e-07, t_out_up=4.0098e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0105e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3014e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3014e-06, t_first_dn=1.7802e-05, vd_up=-2.1968e-05, vd_dn=-0.00018897, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=26.566, resolve_ns=0.6796, resolve_trip_ns=1.17, outp_lead_ns=-1.076, offset_mv=-0.10547, hysteresis_mv=0.167, trip_pct=-0.3, noise_uv=164.76
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
startup ff_wcs temp=70.0: ip_op=1.0123e-05, itf_op=2.7209e-05, law_op=0.0071479, imod_40=0.0064553, ip_41=1.0123e-05, itf_41=2.7209e-05, settle_time=3.6264e-06, law_ratio=0.9031, settle_us=3.6264, ip_ratio=1, itf_ratio=1, imod_ma=6.4553
row startup_law, met on the schematic: 0.903099 (at least 0.8, at most 1.2) at ff_wcs temp=70.0
row startup_time, met on the schematic: 3.6264 us (at least 0.5, at most 20) at ff_wcs temp=70.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
buffer ff_wcs temp=70.0: code=12, gain_db=12.088..12.088, gain_max=12.088, bandwidth=3.5289e+09, peaking_db=0, bw_ghz=3.5289, damping=0.9154, natural_ghz=4.8298, fit_gain_db=12.091
buffer ff_wcs cm_drop=0.25 temp=70.0: code=12, gain_db=19.048..19.048, gain_max=19.048, bandwidth=2.8921e+09, peaking_db=0, bw_ghz=2.8921, damping=0.9589, natural_ghz=4.2367, fit_gain_db=19.049
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs temp=70.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs cm_drop=0.25 temp=70.0
row buffer_damping, missed on the schematic: 0.9589 (at least 0.6, at most 0.85) at ff_wcs cm_drop=0.25 temp=70.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ff_wcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ff_wcs bitrate=5000000000.0 temp=70.0: code=12, vcas_max=1.6935, vcas_min=1.6891, vcas_pp_mv=4.365, out_cap_ff=316.15, opening_pct=97.55, rise_ps=29.238, fall_ps=45.45, imod_ma=7.2126
eye ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.6445, vcas_min=1.6401, vcas_pp_mv=4.42, out_cap_ff=325.52, opening_pct=97.598, rise_ps=32.071, fall_ps=47.068, imod_ma=7.0875
row eye_5g, met on the schematic: 97.55 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row rise_time, met on the schematic: 29.238 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row fall_time, met on the schematic: 45.45 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row eye_10g, met on the schematic: 97.55 % (at least 40) at ff_wcs bitrate=5000000000.0 temp=70.0
row eye_5g_low_supply, met on the schematic: 97.598 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 32.071 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 47.068 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_slow_hot, met on the schematic: 29.238 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
row fall_time_slow_hot, met on the schematic: 45.45 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ff_wcs temp=70.0: code=12, sink_fc=9.7614e+05, sink_ph=-95.133, sink_dc_gain=691.79, sink_pm_deg=84.867, sink_gain_db=56.799, sink_fc_mhz=0.97614
row sink_loop_margin, met on the schematic: 84.8671 deg (at least 45) at ff_wcs temp=70.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
ripple ff_wcs temp=70.0: code=12, ibias_max=0.0012106, ibias_min=0.00121, ibias_mean=0.0012103, ibias_pct=0.05288, ibias_ma=1.2103
row ibias_ripple, met on the schematic: 0.0528798 % (at least 0, at most 2) at ff_wcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sequence ff_wcs temp=70.0: vcas_vddh_only_v=0.0085754, stress_vddh_only_v=0.00084799, stress_vdd_only_v=0.93017, lv_stress_v=1.2206, laser_arrival_peak=0.0099742, laser_arrival_settled=0.0090728, laser_return_peak=0.010214, laser_return_settled=0.0090713, laser_arrival_ratio=1.0994, laser_return_ratio=1.126, laser_peak_ratio=1.126, laser_settled_ma=9.0728, ibias_final=0.0012893, ibias_restart_last=7.6259e-05, ibias_restart_settle_us=14.259
row lv_stress, met on the schematic: 1.22059 V (at least 0.1, at most 1.32) at ff_wcs temp=70.0
row laser_surge, met on the schematic: 1.12598 (at least 0.9, at most 1.2) at ff_wcs temp=70.0
```

## ss, 0 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
law slow_cold vdd=1.32 vdd33=3.6: bias_ok_src=1.053, bias_ok_vdd=1.0461, itf_ok=20.56, itf_corner=20.464, itf_supply_pct=0.46554, itf_corner_ua=20.464, ip_30c=8.9477, imod_0c=4.7255, imod_30c=5.5121, imod_70c=6.5647, ip_30c_ua=8.9477, idiff_imod_0c_ma=4.7255, idiff_imod_30c_ma=5.5121, idiff_imod_70c_ma=6.5647, idiff_imod_rise_ma=1.8392
row supply_trim_error, met on the schematic: 0.465542 % (at least -0.8, at most 0.8) at slow_cold vdd=1.32 vdd33=3.6
row bias_ok_level, met on the schematic: 1.04611 V (at least 0.95, at most 1.07) at slow_cold vdd=1.32 vdd33=3.6
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
loop slow_cold vdd=1.32 vdd33=3.6: ptat_fc=4.0467e+06, ptat_ph=-110.43, ptat_pm_deg=69.57, tf_fc=1.5137e+07, tf_ph=-128.97, tf_pm_deg=51.025, itf_before=2.7293e-05, itf_140ns=2.5093e-05, itf_final=2.5094e-05, tf_step_residual_pct=0.065044
row ptat_loop_margin, met on the schematic: 69.5696 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tfcs_loop_margin, met on the schematic: 51.0254 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tf_step_residual, met on the schematic: 0.0650435 % (at least 0, at most 0.1) at slow_cold vdd=1.32 vdd33=3.6
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner slow_cold --at vdd=1.32   --samples 0 --schematic -j 1
compare slow_cold vdd=1.32: supply=1.32, pin_v=0.59125, supply_current=-1.9469e-05, t_clk_up=4.0042e-07, t_out_up=4.0114e-07, t_clk_dn=6.0042e-07, t_out_dn=6.0122e-07, t_trip_up=6.3505e-06, t_trip_dn=1.7851e-05, t_clk_trip_up=6.3004e-06, t_clk_trip_dn=1.78e-05, t_out_trip_up=6.3017e-06, t_out_trip_dn=1.7802e-05, t_first_up=6.3017e-06, t_first_dn=1.7802e-05, vd_up=-4.2825e-05, vd_dn=-0.00021037, i_up=2.9915e-05, i_dn=2.9905e-05, supply_ua=19.469, resolve_ns=0.8075, resolve_trip_ns=1.276, outp_lead_ns=-1.22, offset_mv=-0.1266, hysteresis_mv=0.16755, trip_pct=-0.3, noise_uv=146.64
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
startup slow_cold vdd=1.32 vdd33=3.6: ip_op=8.091e-06, itf_op=2.729e-05, law_op=0.005139, imod_40=0.0046218, ip_41=8.091e-06, itf_41=2.729e-05, settle_time=2.6877e-06, law_ratio=0.89936, settle_us=2.6877, ip_ratio=1, itf_ratio=1, imod_ma=4.6218
row startup_law, met on the schematic: 0.899355 (at least 0.8, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
row startup_time, met on the schematic: 2.68767 us (at least 0.5, at most 20) at slow_cold vdd=1.32 vdd33=3.6
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
buffer slow_cold vdd=1.32 vdd33=3.6: code=11, gain_db=20.247..20.247, gain_max=20.247, bandwidth=2.7522e+09, peaking_db=0, bw_ghz=2.7522, damping=0.9617, natural_ghz=4.0495, fit_gain_db=20.248
buffer slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6: code=11, gain_db=21.179..21.179, gain_max=21.179, bandwidth=2.6766e+09, peaking_db=0, bw_ghz=2.6766, damping=0.9771, natural_ghz=4.0241, fit_gain_db=21.18
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at slow_cold vdd=1.32 vdd33=3.6
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
row buffer_damping, missed on the schematic: 0.9771 (at least 0.6, at most 0.85) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner slow_cold --at vdd=1.32 --at vdd33=3.6 --at bitrate=5e9 --samples 0 --schematic -j 1
eye slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6: code=11, vcas_max=1.7903, vcas_min=1.7863, vcas_pp_mv=3.998, out_cap_ff=316.78, opening_pct=97.137, rise_ps=21.295, fall_ps=46.054, imod_ma=5.1909
eye slow_cold bitrate=5000000000.0 temp=70 vdd=1.32 vdd33=3.6: code=12, vcas_max=1.9402, vcas_min=1.9352, vcas_pp_mv=5.078, out_cap_ff=317.59, opening_pct=97.396, rise_ps=25.048, fall_ps=45.407, imod_ma=7.1828
row eye_5g, met on the schematic: 97.137 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time, met on the schematic: 21.295 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time, met on the schematic: 46.054 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_10g, met on the schematic: 97.137 % (at least 40) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_5g_low_supply, met on the schematic: 97.137 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time_low_supply, met on the schematic: 21.295 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time_low_supply, met on the schematic: 46.054 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time_slow_hot, met on the schematic: 25.048 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 temp=70 vdd=1.32 vdd33=3.6
row fall_time_slow_hot, met on the schematic: 45.407 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 temp=70 vdd=1.32 vdd33=3.6
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
sink_loop slow_cold vdd=1.32 vdd33=3.6: code=11, sink_fc=2.28e+06, sink_ph=-104.95, sink_dc_gain=2306.7, sink_pm_deg=75.053, sink_gain_db=67.26, sink_fc_mhz=2.28
row sink_loop_margin, met on the schematic: 75.0535 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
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
sequence slow_cold vdd=1.32 vdd33=3.6: vcas_vddh_only_v=0.0077454, stress_vddh_only_v=0.0021873, stress_vdd_only_v=1.1916, lv_stress_v=1.312, laser_arrival_peak=0.0065159, laser_arrival_settled=0.0065159, laser_return_peak=0.0065152, laser_return_settled=0.006515, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.5159, ibias_final=0.00092345, ibias_restart_last=7.6374e-05, ibias_restart_settle_us=14.373
row lv_stress, met on the schematic: 1.312 V (at least 0.1, at most 1.32) at slow_cold vdd=1.32 vdd33=3.6
row laser_surge, met on the schematic: 1.00002 (at least 0.9, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
```

