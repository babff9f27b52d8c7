# Crossings

Each block's shortest bench was run once on the schematics at the crossings of the specification's
ranges by `make crossings` (`crossings/run.sh`) on 2026-12-22. These runs are outside CI.
The lines under each run are signoff's own, copied unchanged, misses and errors included.

## ff, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
law fast_hot vdd=1.08 vdd33=3.0: bias_ok_src=1.0509, bias_ok_vdd=1.0505..1.0505, itf_ok=25.025, itf_corner=25.004, itf_supply_pct=0.081546, itf_corner_ua=25.004, ip_30c=10.848, imod_0c=5.7199, imod_30c=6.6924, imod_70c=7.9986, ip_30c_ua=10.848, idiff_imod_0c_ma=5.7199, idiff_imod_30c_ma=6.6924, idiff_imod_70c_ma=7.9986, idiff_imod_rise_ma=2.2787
row supply_trim_error, met on the schematic: 0.081546 % (at least -0.8, at most 0.8) at fast_hot vdd=1.08 vdd33=3.0
row bias_ok_level, met on the schematic: 1.0505 V (at least 0.95, at most 1.07) at fast_hot vdd=1.08 vdd33=3.0; 2 values from 1.0505 to 1.0505
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
loop fast_hot vdd=1.08 vdd33=3.0: ptat_fc=8.0502e+06, ptat_ph=-131.32, ptat_pm_deg=48.677, tf_fc=1.5723e+07, tf_ph=-104.82, tf_pm_deg=75.176, itf_before=3.3338e-05, itf_140ns=3.0654e-05, itf_final=3.0653e-05, tf_step_residual_pct=0.043194
row ptat_loop_margin, met on the schematic: 48.6768 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tfcs_loop_margin, met on the schematic: 75.1756 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
row tf_step_residual, met on the schematic: 0.0431941 % (at least 0, at most 0.1) at fast_hot vdd=1.08 vdd33=3.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner fast_hot --at vdd=1.08   --samples 0 --schematic -j 1
compare fast_hot vdd=1.08: supply=1.08, pin_v=0.48988..0.48988, supply_current=-2.4446e-05, t_clk_up=4.004e-07, t_out_up=4.0125e-07, t_clk_dn=6.004e-07, t_out_dn=6.0135e-07, t_trip_up=1.0551e-05, t_trip_dn=3.3651e-05, t_clk_trip_up=1.05e-05, t_clk_trip_dn=3.36e-05, t_out_trip_up=1.0502e-05, t_out_trip_dn=3.3602e-05, t_first_up=1.0502e-05, t_first_dn=3.3602e-05, vd_up=-0.00013942, vd_dn=-0.00021049, i_up=2.9909e-05, i_dn=2.9905e-05, supply_ua=24.446, resolve_ns=0.9491, resolve_trip_ns=1.73, outp_lead_ns=-1.54, offset_mv=-0.17496, hysteresis_mv=0.071071, trip_pct=-0.31
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
startup fast_hot vdd=1.08 vdd33=3.0: ip_op=1.2334e-05, itf_op=3.2953e-05, law_op=0.0071479, imod_40=0.007814, ip_41=1.2334e-05, itf_41=3.2953e-05, settle_time=2.443e-06, law_ratio=1.0932, settle_us=2.443, ip_ratio=1, itf_ratio=1, imod_ma=7.814
row startup_law, met on the schematic: 1.09317 (at least 0.8, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
row startup_time, met on the schematic: 2.44301 us (at least 0.5, at most 20) at fast_hot vdd=1.08 vdd33=3.0
row startup_ip, met on the schematic: 0.999999 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at fast_hot vdd=1.08 vdd33=3.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
buffer fast_hot vdd=1.08 vdd33=3.0: code=48, gain_db=11.867..11.868, gain_max=11.868, bandwidth=4.0963e+09, peaking_db=0, bw_ghz=4.0963, damping=0.892, natural_ghz=5.3981, fit_gain_db=11.871
buffer fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0: code=48, gain_db=12.672..12.672, gain_max=12.672, bandwidth=3.9943e+09, peaking_db=0, bw_ghz=3.9943, damping=0.8995, natural_ghz=5.3417, fit_gain_db=12.675
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot vdd=1.08 vdd33=3.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
row buffer_damping, missed on the schematic: 0.8995 (at least 0.6, at most 0.85) at fast_hot cm_drop=0.25 vdd=1.08 vdd33=3.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner fast_hot --at vdd=1.08 --at vdd33=3.0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0: code=48, vcas_max=1.5029, vcas_min=1.4968, vcas_pp_mv=6.055, out_cap_ff=324.74, opening_pct=97.819, rise_ps=37.103, fall_ps=46.311, imod_ma=6.9299
row eye_5g, met on the schematic: 97.819 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time, met on the schematic: 37.103 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time, met on the schematic: 46.311 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_10g, met on the schematic: 97.819 % (at least 40) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row eye_5g_low_supply, met on the schematic: 97.819 % (at least 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 37.103 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 46.311 ps (at least 1, at most 70) at fast_hot bitrate=5000000000.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sink_loop fast_hot vdd=1.08 vdd33=3.0: code=48, sink_fc=1.9052e+05, sink_ph=-88.504, sink_dc_gain=144.63, sink_pm_deg=91.496, sink_gain_db=43.205, sink_fc_mhz=0.19052
row sink_loop_margin, met on the schematic: 91.4963 deg (at least 45) at fast_hot vdd=1.08 vdd33=3.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
ripple fast_hot vdd=1.08 vdd33=3.0: code=48, ibias_max=0.0012448, ibias_min=0.0012331, ibias_mean=0.0012387, ibias_pct=0.94318, ibias_ma=1.2387
row ibias_ripple, met on the schematic: 0.943177 % (at least 0, at most 2) at fast_hot vdd=1.08 vdd33=3.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner fast_hot --at vdd=1.08 --at vdd33=3.0  --samples 0 --schematic -j 1
sequence fast_hot vdd=1.08 vdd33=3.0: vcas_vddh_only_v=0.022618, stress_vddh_only_v=0.0015517, stress_vdd_only_v=0.96031, lv_stress_v=0.96033, laser_arrival_peak=0.01008, laser_arrival_settled=0.010079, laser_return_peak=0.010078, laser_return_settled=0.010077, laser_arrival_ratio=1.0001, laser_return_ratio=1.0001, laser_peak_ratio=1.0001, laser_settled_ma=10.079, ibias_final=0.0015055, ibias_restart_last=7.3222e-05, ibias_restart_settle_us=11.222
row lv_stress, met on the schematic: 0.960327 V (at least 0.1, at most 1.32) at fast_hot vdd=1.08 vdd33=3.0
row laser_surge, met on the schematic: 1.00009 (at least 0.9, at most 1.2) at fast_hot vdd=1.08 vdd33=3.0
```

## ss, 0 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
law ss_bcs temp=0.0: bias_ok_src=1.021, bias_ok_vdd=1.0207..1.0207, itf_ok=24.467, itf_corner=24.831, itf_supply_pct=-1.4657, itf_corner_ua=24.831, ip_30c=8.7995, imod_0c=3.9442, imod_30c=4.9818, imod_70c=14.555, ip_30c_ua=8.7995, idiff_imod_0c_ma=3.9442, idiff_imod_30c_ma=4.9818, idiff_imod_70c_ma=14.555, idiff_imod_rise_ma=10.611
row supply_trim_error, missed on the schematic: -1.46573 % (at least -0.8, at most 0.8) at ss_bcs temp=0.0
row bias_ok_level, met on the schematic: 1.02067 V (at least 0.95, at most 1.07) at ss_bcs temp=0.0; 2 values from 1.0207 to 1.0207
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
loop ss_bcs temp=0.0: ptat_fc=7.7621e+06, ptat_ph=-127.87, ptat_pm_deg=52.125, tf_fc=1.7166e+07, tf_ph=-105.73, tf_pm_deg=74.274, itf_before=3.3103e-05, itf_140ns=3.048e-05, itf_final=3.0479e-05, tf_step_residual_pct=0.027437
row ptat_loop_margin, met on the schematic: 52.1252 deg (at least 45) at ss_bcs temp=0.0
row tfcs_loop_margin, met on the schematic: 74.2744 deg (at least 45) at ss_bcs temp=0.0
row tf_step_residual, met on the schematic: 0.0274368 % (at least 0, at most 0.1) at ss_bcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
compare ss_bcs temp=0.0: supply=1.08, pin_v=0.48396..0.48396, supply_current=-1.6226e-05, t_clk_up=4.0048e-07, t_out_up=4.0167e-07, t_clk_dn=6.0048e-07, t_out_dn=6.0181e-07, t_trip_up=1.0651e-05, t_trip_dn=3.3551e-05, t_clk_trip_up=1.06e-05, t_clk_trip_dn=3.35e-05, t_out_trip_up=1.0603e-05, t_out_trip_dn=3.3503e-05, t_first_up=1.0603e-05, t_first_dn=3.3503e-05, vd_up=-5.3286e-05, vd_dn=-0.00012501, i_up=2.9915e-05, i_dn=2.9911e-05, supply_ua=16.226, resolve_ns=1.3324, resolve_trip_ns=2.38, outp_lead_ns=-2.02, offset_mv=-0.08915, hysteresis_mv=0.071727, trip_pct=-0.29002
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
startup ss_bcs temp=0.0: ip_op=9.8578e-06, itf_op=3.3086e-05, law_op=0.005139, imod_40=0.005573, ip_41=9.8578e-06, itf_41=3.3086e-05, settle_time=2.5389e-06, law_ratio=1.0844, settle_us=2.5389, ip_ratio=1, itf_ratio=1, imod_ma=5.573
row startup_law, met on the schematic: 1.08445 (at least 0.8, at most 1.2) at ss_bcs temp=0.0
row startup_time, met on the schematic: 2.53895 us (at least 0.5, at most 20) at ss_bcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=0.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
buffer ss_bcs temp=0.0: code=47, gain_db=12.667..12.667, gain_max=12.667, bandwidth=4.0265e+09, peaking_db=0, bw_ghz=4.0265, damping=0.899, natural_ghz=5.3751, fit_gain_db=12.671
buffer ss_bcs cm_drop=0.25 temp=0.0: code=47, gain_db=12.596..12.596, gain_max=12.596, bandwidth=4.0212e+09, peaking_db=0, bw_ghz=4.0212, damping=0.903, natural_ghz=5.4022, fit_gain_db=12.599
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=0.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=0.0
row buffer_damping, missed on the schematic: 0.903 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=0.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=0.0: code=47, vcas_max=1.7236, vcas_min=1.7145, vcas_pp_mv=9.087, out_cap_ff=321.47, opening_pct=97.78, rise_ps=26.31, fall_ps=46.218, imod_ma=5.1357
eye ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.7236, vcas_min=1.7145, vcas_pp_mv=9.087, out_cap_ff=321.47, opening_pct=97.78, rise_ps=26.31, fall_ps=46.218, imod_ma=5.1357
row eye_5g, met on the schematic: 97.78 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row rise_time, met on the schematic: 26.31 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row fall_time, met on the schematic: 46.218 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_10g, met on the schematic: 97.78 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=0.0
row eye_5g_low_supply, met on the schematic: 97.78 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 26.31 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 46.218 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=0.0: code=47, sink_fc=1.5994e+06, sink_ph=-92.746, sink_dc_gain=1565.9, sink_pm_deg=87.254, sink_gain_db=63.895, sink_fc_mhz=1.5994
row sink_loop_margin, met on the schematic: 87.2535 deg (at least 45) at ss_bcs temp=0.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
ripple ss_bcs temp=0.0: code=47, ibias_max=0.00084986, ibias_min=0.00084926, ibias_mean=0.00084957, ibias_pct=0.070412, ibias_ma=0.84957
row ibias_ripple, met on the schematic: 0.0704122 % (at least 0, at most 2) at ss_bcs temp=0.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=0  --samples 0 --schematic -j 1
sequence ss_bcs temp=0.0: vcas_vddh_only_v=0.020653, stress_vddh_only_v=0.0064007, stress_vdd_only_v=1.0216, lv_stress_v=1.0216, laser_arrival_peak=0.0077964, laser_arrival_settled=0.0077964, laser_return_peak=0.0077956, laser_return_settled=0.0077954, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=7.7964, ibias_final=0.001087, ibias_restart_last=7.3414e-05, ibias_restart_settle_us=11.414
row lv_stress, met on the schematic: 1.02165 V (at least 0.1, at most 1.32) at ss_bcs temp=0.0
row laser_surge, met on the schematic: 1.00003 (at least 0.9, at most 1.2) at ss_bcs temp=0.0
```

## ss, 70 C, 1.08 and 3.0 V, passives bcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
law ss_bcs temp=70.0: bias_ok_src=1.035, bias_ok_vdd=1.0346..1.0346, itf_ok=24.817, itf_corner=24.833, itf_supply_pct=-0.062458, itf_corner_ua=24.833, ip_30c=10.799, imod_0c=5.6997, imod_30c=6.6469, imod_70c=7.8952, ip_30c_ua=10.799, idiff_imod_0c_ma=5.6997, idiff_imod_30c_ma=6.6469, idiff_imod_70c_ma=7.8952, idiff_imod_rise_ma=2.1955
row supply_trim_error, met on the schematic: -0.0624583 % (at least -0.8, at most 0.8) at ss_bcs temp=70.0
row bias_ok_level, met on the schematic: 1.03456 V (at least 0.95, at most 1.07) at ss_bcs temp=70.0; 2 values from 1.0346 to 1.0346
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
loop ss_bcs temp=70.0: ptat_fc=7.486e+06, ptat_ph=-128.14, ptat_pm_deg=51.857, tf_fc=1.5092e+07, tf_ph=-104.66, tf_pm_deg=75.34, itf_before=3.3102e-05, itf_140ns=3.044e-05, itf_final=3.0442e-05, tf_step_residual_pct=0.045107
row ptat_loop_margin, met on the schematic: 51.8569 deg (at least 45) at ss_bcs temp=70.0
row tfcs_loop_margin, met on the schematic: 75.3399 deg (at least 45) at ss_bcs temp=70.0
row tf_step_residual, met on the schematic: 0.045107 % (at least 0, at most 0.1) at ss_bcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
compare ss_bcs temp=70.0: supply=1.08, pin_v=0.48988..0.48988, supply_current=-1.9534e-05, t_clk_up=4.0047e-07, t_out_up=4.0174e-07, t_clk_dn=6.0047e-07, t_out_dn=6.0189e-07, t_trip_up=1.0551e-05, t_trip_dn=3.3651e-05, t_clk_trip_up=1.05e-05, t_clk_trip_dn=3.36e-05, t_out_trip_up=1.0503e-05, t_out_trip_dn=3.3603e-05, t_first_up=1.0503e-05, t_first_dn=3.3603e-05, vd_up=-0.00015008, vd_dn=-0.00022192, i_up=2.9909e-05, i_dn=2.9905e-05, supply_ua=19.534, resolve_ns=1.4129, resolve_trip_ns=2.66, outp_lead_ns=-2.24, offset_mv=-0.186, hysteresis_mv=0.07184, trip_pct=-0.30998
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
startup ss_bcs temp=70.0: ip_op=1.2265e-05, itf_op=3.284e-05, law_op=0.0071479, imod_40=0.0077159, ip_41=1.2265e-05, itf_41=3.284e-05, settle_time=2.6567e-06, law_ratio=1.0795, settle_us=2.6567, ip_ratio=1, itf_ratio=1, imod_ma=7.7159
row startup_law, met on the schematic: 1.07946 (at least 0.8, at most 1.2) at ss_bcs temp=70.0
row startup_time, met on the schematic: 2.65666 us (at least 0.5, at most 20) at ss_bcs temp=70.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ss_bcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
buffer ss_bcs temp=70.0: code=47, gain_db=10.906, gain_max=10.906, bandwidth=4.1331e+09, peaking_db=0, bw_ghz=4.1331, damping=0.8892, natural_ghz=5.416, fit_gain_db=10.91
buffer ss_bcs cm_drop=0.25 temp=70.0: code=47, gain_db=10.695..10.695, gain_max=10.695, bandwidth=4.1258e+09, peaking_db=0, bw_ghz=4.1258, damping=0.8921, natural_ghz=5.4318, fit_gain_db=10.699
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs temp=70.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ss_bcs cm_drop=0.25 temp=70.0
row buffer_damping, missed on the schematic: 0.8921 (at least 0.6, at most 0.85) at ss_bcs cm_drop=0.25 temp=70.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ss_bcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ss_bcs bitrate=5000000000.0 temp=70.0: code=47, vcas_max=1.7119, vcas_min=1.7053, vcas_pp_mv=6.586, out_cap_ff=325.69, opening_pct=97.551, rise_ps=40.139, fall_ps=48.857, imod_ma=6.8577
eye ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=47, vcas_max=1.7119, vcas_min=1.7053, vcas_pp_mv=6.586, out_cap_ff=325.69, opening_pct=97.551, rise_ps=40.139, fall_ps=48.857, imod_ma=6.8577
row eye_5g, met on the schematic: 97.551 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row rise_time, met on the schematic: 40.139 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row fall_time, met on the schematic: 48.857 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_10g, met on the schematic: 97.551 % (at least 40) at ss_bcs bitrate=5000000000.0 temp=70.0
row eye_5g_low_supply, met on the schematic: 97.551 % (at least 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 40.139 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 48.857 ps (at least 1, at most 70) at ss_bcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ss_bcs temp=70.0: code=47, sink_fc=83293, sink_ph=-89.045, sink_dc_gain=82.743, sink_pm_deg=90.955, sink_gain_db=38.355, sink_fc_mhz=0.083293
row sink_loop_margin, met on the schematic: 90.9553 deg (at least 45) at ss_bcs temp=70.0
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
ripple ss_bcs temp=70.0: code=47, ibias_max=0.001234, ibias_min=0.0012006, ibias_mean=0.001216, ibias_pct=2.7424, ibias_ma=1.216
row ibias_ripple, missed on the schematic: 2.74245 % (at least 0, at most 2) at ss_bcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ss_bcs --at temp=70  --samples 0 --schematic -j 1
sequence ss_bcs temp=70.0: vcas_vddh_only_v=0.021447, stress_vddh_only_v=0.0058028, stress_vdd_only_v=1.002, lv_stress_v=1.002, laser_arrival_peak=0.0097214, laser_arrival_settled=0.0097183, laser_return_peak=0.0097085, laser_return_settled=0.0097038, laser_arrival_ratio=1.0003, laser_return_ratio=1.0005, laser_peak_ratio=1.0005, laser_settled_ma=9.7183, ibias_final=0.0014243, ibias_restart_last=7.3339e-05, ibias_restart_settle_us=11.339
row lv_stress, met on the schematic: 1.00203 V (at least 0.1, at most 1.32) at ss_bcs temp=70.0
row laser_surge, met on the schematic: 1.00048 (at least 0.9, at most 1.2) at ss_bcs temp=70.0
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
loop ff_wcs temp=0.0: ptat_fc=8.0074e+06, ptat_ph=-130.84, ptat_pm_deg=49.165, tf_fc=1.8263e+07, tf_ph=-106.96, tf_pm_deg=73.042, itf_before=2.7413e-05, itf_140ns=2.5204e-05, itf_final=2.5203e-05, tf_step_residual_pct=0.035747
row ptat_loop_margin, met on the schematic: 49.165 deg (at least 45) at ff_wcs temp=0.0
row tfcs_loop_margin, met on the schematic: 73.0424 deg (at least 45) at ff_wcs temp=0.0
row tf_step_residual, met on the schematic: 0.0357469 % (at least 0, at most 0.1) at ff_wcs temp=0.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
compare ff_wcs temp=0.0: supply=1.32, pin_v=0.59124..0.59124, supply_current=-2.3798e-05, t_clk_up=4.0037e-07, t_out_up=4.009e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0096e-07, t_trip_up=1.0651e-05, t_trip_dn=3.355e-05, t_clk_trip_up=1.06e-05, t_clk_trip_dn=3.35e-05, t_out_trip_up=1.0601e-05, t_out_trip_dn=3.3502e-05, t_first_up=1.0601e-05, t_first_dn=3.3502e-05, vd_up=-1.0555e-05, vd_dn=-9.2774e-05, i_up=2.9915e-05, i_dn=2.9911e-05, supply_ua=23.798, resolve_ns=0.5898, resolve_trip_ns=1.21, outp_lead_ns=-0.93, offset_mv=-0.051665, hysteresis_mv=0.08222, trip_pct=-0.29
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
startup ff_wcs temp=0.0: ip_op=8.1284e-06, itf_op=2.7326e-05, law_op=0.005139, imod_40=0.0046213, ip_41=8.1284e-06, itf_41=2.7326e-05, settle_time=2.1143e-06, law_ratio=0.89924, settle_us=2.1143, ip_ratio=1, itf_ratio=1, imod_ma=4.6212
row startup_law, met on the schematic: 0.899244 (at least 0.8, at most 1.2) at ff_wcs temp=0.0
row startup_time, met on the schematic: 2.11427 us (at least 0.5, at most 20) at ff_wcs temp=0.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=0.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
buffer ff_wcs temp=0.0: code=12, gain_db=14.201..14.201, gain_max=14.201, bandwidth=3.8381e+09, peaking_db=0, bw_ghz=3.8381, damping=0.9287, natural_ghz=5.3661, fit_gain_db=14.204
buffer ff_wcs cm_drop=0.25 temp=0.0: code=12, gain_db=18.848..18.848, gain_max=18.848, bandwidth=3.3501e+09, peaking_db=0, bw_ghz=3.3501, damping=0.9544, natural_ghz=4.8714, fit_gain_db=18.849
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs temp=0.0
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs cm_drop=0.25 temp=0.0
row buffer_damping, missed on the schematic: 0.9544 (at least 0.6, at most 0.85) at ff_wcs cm_drop=0.25 temp=0.0
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ff_wcs --at temp=0 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ff_wcs bitrate=5000000000.0 temp=0.0: code=12, vcas_max=1.5359, vcas_min=1.5275, vcas_pp_mv=8.359, out_cap_ff=315.05, opening_pct=98.036, rise_ps=23.126, fall_ps=41.086, imod_ma=5.1422
eye ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.452, vcas_min=1.444, vcas_pp_mv=8.028, out_cap_ff=322.97, opening_pct=97.796, rise_ps=25.374, fall_ps=43.443, imod_ma=5.0589
row eye_5g, met on the schematic: 98.036 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row rise_time, met on the schematic: 23.126 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row fall_time, met on the schematic: 41.086 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0
row eye_10g, met on the schematic: 98.036 % (at least 40) at ff_wcs bitrate=5000000000.0 temp=0.0
row eye_5g_low_supply, met on the schematic: 97.796 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 25.374 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 43.443 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=0.0 vdd=1.08 vdd33=3.0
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
ripple ff_wcs temp=0.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 10 more; see build/crossings/ripple.3/spec/ripple/ff_wcs_temp_0.0/run.log
row ibias_ripple, not measured: 1 of 1 runs gave no value: at ff_wcs temp=0.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 10 more; see build/crossings/ripple.3/spec/ripple/ff_wcs_temp_0.0/run.log
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=0  --samples 0 --schematic -j 1
sequence ff_wcs temp=0.0: vcas_vddh_only_v=0.02149, stress_vddh_only_v=0.005457, stress_vdd_only_v=1.1172, lv_stress_v=1.1172, laser_arrival_peak=0.0065235, laser_arrival_settled=0.0065234, laser_return_peak=0.0065231, laser_return_settled=0.006523, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.5234, ibias_final=0.00092958, ibias_restart_last=7.5958e-05, ibias_restart_settle_us=13.958
row lv_stress, met on the schematic: 1.11718 V (at least 0.1, at most 1.32) at ff_wcs temp=0.0
row laser_surge, met on the schematic: 1.00001 (at least 0.9, at most 1.2) at ff_wcs temp=0.0
```

## ff, 70 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
law ff_wcs temp=70.0: bias_ok_src=1.0651, bias_ok_vdd=1.0647..1.0648, itf_ok=20.733, itf_corner=20.588, itf_supply_pct=0.70736, itf_corner_ua=20.588, ip_30c=8.9941, imod_0c=4.7296, imod_30c=5.5406, imod_70c=6.6338, ip_30c_ua=8.9941, idiff_imod_0c_ma=4.7296, idiff_imod_30c_ma=5.5406, idiff_imod_70c_ma=6.6338, idiff_imod_rise_ma=1.9042
row supply_trim_error, met on the schematic: 0.707362 % (at least -0.8, at most 0.8) at ff_wcs temp=70.0
row bias_ok_level, met on the schematic: 1.06475 V (at least 0.95, at most 1.07) at ff_wcs temp=70.0; 2 values from 1.0647 to 1.0648
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
loop ff_wcs temp=70.0: ptat_fc=7.6603e+06, ptat_ph=-131.35, ptat_pm_deg=48.655, tf_fc=1.576e+07, tf_ph=-106.22, tf_pm_deg=73.783, itf_before=2.7498e-05, itf_140ns=2.5261e-05, itf_final=2.5263e-05, tf_step_residual_pct=0.079184
row ptat_loop_margin, met on the schematic: 48.6549 deg (at least 45) at ff_wcs temp=70.0
row tfcs_loop_margin, met on the schematic: 73.7834 deg (at least 45) at ff_wcs temp=70.0
row tf_step_residual, met on the schematic: 0.0791836 % (at least 0, at most 0.1) at ff_wcs temp=70.0
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
compare ff_wcs temp=70.0: supply=1.32, pin_v=0.59849..0.59849, supply_current=-2.6566e-05, t_clk_up=4.0037e-07, t_out_up=4.0098e-07, t_clk_dn=6.0037e-07, t_out_dn=6.0105e-07, t_trip_up=1.0551e-05, t_trip_dn=3.365e-05, t_clk_trip_up=1.05e-05, t_clk_trip_dn=3.36e-05, t_out_trip_up=1.0502e-05, t_out_trip_dn=3.3602e-05, t_first_up=1.0502e-05, t_first_dn=3.3602e-05, vd_up=-0.00012375, vd_dn=-0.00020724, i_up=2.9909e-05, i_dn=2.9905e-05, supply_ua=26.566, resolve_ns=0.6796, resolve_trip_ns=1.27, outp_lead_ns=-1.16, offset_mv=-0.1655, hysteresis_mv=0.083494, trip_pct=-0.31
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
startup ff_wcs temp=70.0: ip_op=1.0149e-05, itf_op=2.7206e-05, law_op=0.0071479, imod_40=0.0064854, ip_41=1.0149e-05, itf_41=2.7206e-05, settle_time=2.2198e-06, law_ratio=0.90731, settle_us=2.2198, ip_ratio=1, itf_ratio=1, imod_ma=6.4854
row startup_law, met on the schematic: 0.90731 (at least 0.8, at most 1.2) at ff_wcs temp=70.0
row startup_time, met on the schematic: 2.21981 us (at least 0.5, at most 20) at ff_wcs temp=70.0
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
row startup_itf, met on the schematic: 1 (at least 0.97, at most 1.03) at ff_wcs temp=70.0
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
buffer ff_wcs temp=70.0: code=12, gain_db=11.96..11.96, gain_max=11.96, bandwidth=3.985e+09, peaking_db=0, bw_ghz=3.985, damping=0.9132, natural_ghz=5.444, fit_gain_db=11.964
buffer ff_wcs cm_drop=0.25 temp=70.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/buffer.4/spec/buffer/ff_wcs_cm_drop_0.25_temp_70.0/run.log
row buffer_peaking, met on the schematic: 0 dB (at least 0, at most 1) at ff_wcs temp=70.0
row buffer_peaking_low_cm, not measured: 1 of 1 runs gave no value: at ff_wcs cm_drop=0.25 temp=70.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/buffer.4/spec/buffer/ff_wcs_cm_drop_0.25_temp_70.0/run.log
row buffer_damping, not measured: 1 of 1 runs gave no value: at ff_wcs cm_drop=0.25 temp=70.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/buffer.4/spec/buffer/ff_wcs_cm_drop_0.25_temp_70.0/run.log
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner ff_wcs --at temp=70 --at bitrate=5e9 --samples 0 --schematic -j 1
eye ff_wcs bitrate=5000000000.0 temp=70.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/eye.4/spec/eye/ff_wcs_bitrate_5000000000.0_temp_70.0/run.log
eye ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0: code=13, vcas_max=1.4603, vcas_min=1.454, vcas_pp_mv=6.274, out_cap_ff=325.75, opening_pct=97.819, rise_ps=37.88, fall_ps=45.971, imod_ma=6.8966
row eye_5g, not measured: 1 of 1 runs gave no value: at ff_wcs bitrate=5000000000.0 temp=70.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/eye.4/spec/eye/ff_wcs_bitrate_5000000000.0_temp_70.0/run.log
row rise_time, not measured: 1 of 1 runs gave no value: at ff_wcs bitrate=5000000000.0 temp=70.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/eye.4/spec/eye/ff_wcs_bitrate_5000000000.0_temp_70.0/run.log
row fall_time, not measured: 1 of 1 runs gave no value: at ff_wcs bitrate=5000000000.0 temp=70.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/eye.4/spec/eye/ff_wcs_bitrate_5000000000.0_temp_70.0/run.log
row eye_10g, not measured: 1 of 1 runs gave no value: at ff_wcs bitrate=5000000000.0 temp=70.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/eye.4/spec/eye/ff_wcs_bitrate_5000000000.0_temp_70.0/run.log
row eye_5g_low_supply, met on the schematic: 97.819 % (at least 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row rise_time_low_supply, met on the schematic: 37.88 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
row fall_time_low_supply, met on the schematic: 45.971 ps (at least 1, at most 70) at ff_wcs bitrate=5000000000.0 temp=70.0 vdd=1.08 vdd33=3.0
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sink_loop ff_wcs temp=70.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/sink_loop.4/spec/sink_loop/ff_wcs_temp_70.0/run.log
row sink_loop_margin, not measured: 1 of 1 runs gave no value: at ff_wcs temp=70.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/sink_loop.4/spec/sink_loop/ff_wcs_temp_70.0/run.log
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
ripple ff_wcs temp=70.0: code=12, ibias_max=0.0012245, ibias_min=0.0012203, ibias_mean=0.0012222, ibias_pct=0.33668, ibias_ma=1.2222
row ibias_ripple, met on the schematic: 0.336681 % (at least 0, at most 2) at ff_wcs temp=70.0
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner ff_wcs --at temp=70  --samples 0 --schematic -j 1
sequence ff_wcs temp=70.0: vcas_vddh_only_v=0.022229, stress_vddh_only_v=0.001743, stress_vdd_only_v=1.064, lv_stress_v=1.064, laser_arrival_peak=0.0098153, laser_arrival_settled=0.0090698, laser_return_peak=0.009988, laser_return_settled=0.0090683, laser_arrival_ratio=1.0822, laser_return_ratio=1.1014, laser_peak_ratio=1.1014, laser_settled_ma=9.0698, ibias_final=0.0012934, ibias_restart_last=7.5948e-05, ibias_restart_settle_us=13.948
row lv_stress, met on the schematic: 1.06398 V (at least 0.1, at most 1.32) at ff_wcs temp=70.0
row laser_surge, met on the schematic: 1.10142 (at least 0.9, at most 1.2) at ff_wcs temp=70.0
```

## ss, 0 C, 1.32 and 3.6 V, passives wcs

### law

```
$ signoff sim crossings/crossings.toml law --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
law slow_cold vdd=1.32 vdd33=3.6: bias_ok_src=1.037, bias_ok_vdd=1.0367..1.0367, itf_ok=20.48, itf_corner=20.461, itf_supply_pct=0.092713, itf_corner_ua=20.461, ip_30c=8.9713, imod_0c=4.7383, imod_30c=5.5315, imod_70c=6.5917, ip_30c_ua=8.9713, idiff_imod_0c_ma=4.7383, idiff_imod_30c_ma=5.5315, idiff_imod_70c_ma=6.5917, idiff_imod_rise_ma=1.8534
row supply_trim_error, met on the schematic: 0.0927134 % (at least -0.8, at most 0.8) at slow_cold vdd=1.32 vdd33=3.6
row bias_ok_level, met on the schematic: 1.036721 V (at least 0.95, at most 1.07) at slow_cold vdd=1.32 vdd33=3.6; 2 values from 1.0367 to 1.0367
```

### loop

```
$ signoff sim crossings/crossings.toml loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
loop slow_cold vdd=1.32 vdd33=3.6: ptat_fc=7.6273e+06, ptat_ph=-128.67, ptat_pm_deg=51.326, tf_fc=1.7321e+07, tf_ph=-105.4, tf_pm_deg=74.601, itf_before=2.7288e-05, itf_140ns=2.5087e-05, itf_final=2.5088e-05, tf_step_residual_pct=0.031358
row ptat_loop_margin, met on the schematic: 51.3256 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tfcs_loop_margin, met on the schematic: 74.601 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
row tf_step_residual, met on the schematic: 0.0313581 % (at least 0, at most 0.1) at slow_cold vdd=1.32 vdd33=3.6
```

### compare

```
$ signoff sim crossings/crossings.toml compare --corner slow_cold --at vdd=1.32   --samples 0 --schematic -j 1
compare slow_cold vdd=1.32: supply=1.32, pin_v=0.59125, supply_current=-1.9469e-05, t_clk_up=4.0042e-07, t_out_up=4.0114e-07, t_clk_dn=6.0042e-07, t_out_dn=6.0122e-07, t_trip_up=1.0651e-05, t_trip_dn=3.355e-05, t_clk_trip_up=1.06e-05, t_clk_trip_dn=3.35e-05, t_out_trip_up=1.0602e-05, t_out_trip_dn=3.3502e-05, t_first_up=1.0602e-05, t_first_dn=3.3502e-05, vd_up=-2.5425e-05, vd_dn=-0.00010919, i_up=2.9915e-05, i_dn=2.9911e-05, supply_ua=19.469, resolve_ns=0.8075, resolve_trip_ns=1.35, outp_lead_ns=-1.26, offset_mv=-0.067305, hysteresis_mv=0.083761, trip_pct=-0.29
```

### startup

```
$ signoff sim crossings/crossings.toml startup --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
startup slow_cold vdd=1.32 vdd33=3.6: ip_op=8.1049e-06, itf_op=2.7284e-05, law_op=0.005139, imod_40=0.0046356, ip_41=8.1049e-06, itf_41=2.7284e-05, settle_time=2.4987e-06, law_ratio=0.90204, settle_us=2.4987, ip_ratio=1, itf_ratio=1, imod_ma=4.6356
row startup_law, met on the schematic: 0.902038 (at least 0.8, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
row startup_time, met on the schematic: 2.49871 us (at least 0.5, at most 20) at slow_cold vdd=1.32 vdd33=3.6
row startup_ip, met on the schematic: 1 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
row startup_itf, met on the schematic: 0.999999 (at least 0.97, at most 1.03) at slow_cold vdd=1.32 vdd33=3.6
```

### buffer

```
$ signoff sim crossings/crossings.toml buffer --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
buffer slow_cold vdd=1.32 vdd33=3.6: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/buffer.5/spec/buffer/slow_cold_vdd_1.32_vdd33_3.6/run.log
buffer slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6: code=11, gain_db=17.953..17.953, gain_max=17.953, bandwidth=3.4194e+09, peaking_db=0, bw_ghz=3.4194, damping=0.9472, natural_ghz=4.9276, fit_gain_db=17.955
row buffer_peaking, not measured: 1 of 1 runs gave no value: at slow_cold vdd=1.32 vdd33=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/buffer.5/spec/buffer/slow_cold_vdd_1.32_vdd33_3.6/run.log
row buffer_peaking_low_cm, met on the schematic: 0 dB (at least 0, at most 1) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
row buffer_damping, missed on the schematic: 0.9472 (at least 0.6, at most 0.85) at slow_cold cm_drop=0.25 vdd=1.32 vdd33=3.6
```

### eye

```
$ signoff sim crossings/crossings.toml eye --corner slow_cold --at vdd=1.32 --at vdd33=3.6 --at bitrate=5e9 --samples 0 --schematic -j 1
eye slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6: code=11, vcas_max=1.7866, vcas_min=1.7766, vcas_pp_mv=10.046, out_cap_ff=316.65, opening_pct=97.787, rise_ps=21.954, fall_ps=41.522, imod_ma=5.1911
row eye_5g, met on the schematic: 97.787 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time, met on the schematic: 21.954 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time, met on the schematic: 41.522 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_10g, met on the schematic: 97.787 % (at least 40) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row eye_5g_low_supply, met on the schematic: 97.787 % (at least 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row rise_time_low_supply, met on the schematic: 21.954 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
row fall_time_low_supply, met on the schematic: 41.522 ps (at least 1, at most 70) at slow_cold bitrate=5000000000.0 vdd=1.32 vdd33=3.6
```

### sink_loop

```
$ signoff sim crossings/crossings.toml sink_loop --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
sink_loop slow_cold vdd=1.32 vdd33=3.6: code=11, sink_fc=2.3702e+06, sink_ph=-96.012, sink_dc_gain=2283.2, sink_pm_deg=83.988, sink_gain_db=67.171, sink_fc_mhz=2.3702
row sink_loop_margin, met on the schematic: 83.9878 deg (at least 45) at slow_cold vdd=1.32 vdd33=3.6
```

### ripple

```
$ signoff sim crossings/crossings.toml ripple --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
ripple slow_cold vdd=1.32 vdd33=3.6: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/ripple.5/spec/ripple/slow_cold_vdd_1.32_vdd33_3.6/run.log
row ibias_ripple, not measured: 1 of 1 runs gave no value: at slow_cold vdd=1.32 vdd33=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/ripple.5/spec/ripple/slow_cold_vdd_1.32_vdd33_3.6/run.log
```

### sequence

```
$ signoff sim crossings/crossings.toml sequence --corner slow_cold --at vdd=1.32 --at vdd33=3.6  --samples 0 --schematic -j 1
sequence slow_cold vdd=1.32 vdd33=3.6: vcas_vddh_only_v=0.020457, stress_vddh_only_v=0.0063542, stress_vdd_only_v=1.2262, lv_stress_v=1.2661, laser_arrival_peak=0.006524, laser_arrival_settled=0.006524, laser_return_peak=0.0065233, laser_return_settled=0.0065232, laser_arrival_ratio=1, laser_return_ratio=1, laser_peak_ratio=1, laser_settled_ma=6.524, ibias_final=0.00092549, ibias_restart_last=7.6044e-05, ibias_restart_settle_us=14.044
row lv_stress, met on the schematic: 1.26613 V (at least 0.1, at most 1.32) at slow_cold vdd=1.32 vdd33=3.6
row laser_surge, met on the schematic: 1.00002 (at least 0.9, at most 1.2) at slow_cold vdd=1.32 vdd33=3.6
```

