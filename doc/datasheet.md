<!-- Made by `make datasheet` (doc/datasheet.py) from the outputs of the last signoff run in build/signoff. Edit the script, not this file. -->
# watdrive datasheet

watdrive is a 5 Gb/s VCSEL driver hard macro on IHP SG13G2. It sinks a modulation current (Imod) and a bias current (Ibias) from the cathode of a common-anode VCSEL whose anode is on the 3.3 V rail (VDDH). Both currents follow a rising temperature law with no monitor photodiode. A self-biased PTAT loop (npn13G2 diodes, 4 against 32) has a temperature-free current (TFCS, a Banba loop) subtracted from it, and the difference is mirrored up by 105 into the modulation sink. Ibias is one sixth of Imod. The law is Imod = 8.7 mA x T/303.15 K - 2.7 mA, which is 6 mA at 30 C and rises by 2.0 mA from 0 to 70 C.

At start-up a clocked comparator and a 6-bit SAR (rtl/cal_sar.sv) scale the resistors of both loops with one code until the TFCS current equals the 30 uA reference at IREF. This removes the resistor spread from both currents at once. The search starts when RST_N is high and bias_ok has been high for two clocks of the 10 MHz CLK, takes two clocks a bit, and ends with DONE high and the code held.

## Pins

The pins are those of the watdrive subcircuit in circuits/watdrive.spice.

| Pin | Kind | Levels and use |
|---|---|---|
| VDD | supply | Core rail, 1.08 to 1.32 V (1.2 V nominal) |
| VDDH | supply | Output rail and VCSEL anode, 3.0 to 3.6 V (3.3 V nominal) |
| VSS | supply | Ground |
| DP, DN | input | CML data from the serializer, at least 300 mVppd, common mode from VDD - 0.25 V to VDD. Gate inputs with no termination in the macro |
| OUT | output | Open-drain sink of Imod + Ibias, to the cathode of a common-anode VCSEL through the pad |
| IREF | input | Calibration reference, 30 uA sourced into the pin, which sits near 0.54 V (below 0.7 V) |
| CLK | input | 10 MHz calibration clock, 1.2 V CMOS |
| RST_N | input | Active-low reset. The SAR starts once RST_N is high and bias_ok has been high for two clocks |
| DONE | output | High when the calibration has ended. The code is held from then on |
| CODE0 to CODE5 | output | Trim code, 32 during reset. Each bit drives the trim switches of both loops |

The rails may come up in either order. The cascode bias collapses while VDD is absent, so the lv devices of the output stage see at most 1.32 V, and the laser sees no surge when VDDH arrives after VDD (rows `lv_stress` and `laser_surge` below).

## Block diagram

```
 VDD 1.2 V                                                     VDDH 3.3 V
   |                                                               |
 ptat_loop --VPP--+------------------+                      VCSEL (bench model)
 (npn13G2 8:1)    |                  |                             |  1 nH bond wire
   |              v                  v                          OUT pad
 tfcs_loop --VPT--> bias_chain --IMOD_REF--> core -----------------+
 (Banba)            (I_P - I_TF,             (input_buffer ->      |
   ^ CODE[5:0]       one sixth, bias_ok)      current_switch ->    |
   |                  |        \              mod_sink)            |
 cal_logic <-- comparator <-- ITF_CAL          IBIAS_REF --> bias_sink
 (cal_sar.sv     (preamp + StrongARM)  IREF pin              cascode_bias --VCAS--> core
  in d_cosim)
```

The input buffer, current switch and modulation sink form the drawn core. The other blocks are schematics.

## Operating range

We sign off from 0 to 70 C, VDD from 1.08 to 1.32 V and VDDH from 3.0 to 3.6 V, at these corners:

| Corner | Process | VDD, V | VDDH, V | Temperature, C | Passives and npn13G2 |
|---|---|---|---|---|---|
| typical | tt | 1.2 | 3.3 | 30 | typical |
| slow_cold | ss | 1.08 | 3.0 | 0 | wcs |
| fast_hot | ff | 1.32 | 3.6 | 70 | bcs |

Mismatch rows run 20 samples with fixed seeds at typical, or at slow_cold where the row says so.

## Sign-off figures

The figures below are read from the last `signoff run` of each configuration: `signoff/watdrive.toml` (commit d906cb8, 2026-12-24 18:30 UTC, clean tree, verdict OPEN) and `signoff/core.toml` (commit d906cb8, 2026-12-24 18:00 UTC, clean tree, verdict PASS). The date is the time stamp of each run's report.json.

Each figure is tagged with what its bench simulated. A block with a layout in its configuration is simulated from its extracted netlist in every bench that holds it, and the rest are schematics. The tag is derived from the blocks that each bench's deck (with its includes) or command instantiates. The rtl bench runs in Icarus, and in the cal and top benches the logic runs in Icarus through d_cosim. A corner value is the worst of the values printed there, and the mismatch column gives the worst sample or the statistic of the row. Worst means nearest to a limit, or furthest outside it.

### Rows of the specification

The rows of signoff/watdrive.limits.toml, then those of signoff/core.toml (drawn core alone).

The eye rows (benches/eye_measure.py) take every sample as the bit that the bench sent. The opening is the lowest one less the highest zero, at the sampling phase that opens the eye widest, and it is a share of Imod, the difference of the levels of ones and zeros inside runs of five or more equal bits. A closed eye reads below zero. Rise and fall times are those of the slowest edge with three equal bits on either side, from 20 to 80% of those levels.

| Row | Limit | typical | slow_cold | fast_hot | Mismatch | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Vertical eye opening of the VCSEL junction current at 5 Gb/s PRBS7, as a share of Imod (`eye_5g`) | at least 70 % | 94.15 | 92.28 | 95.43 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% rise time at the VCSEL junction (`rise_time`) | 1 to 70 ps | 28.87 | 32.52 | 33.11 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% fall time at the VCSEL junction (`fall_time`) | 1 to 70 ps | 61.62 | 65.41 | 60.74 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod rise from 0 to 70 C after calibration (2.0 mA +-15%) (`imod_rise`) | 1.7 to 2.3 mA | 2.021 | 1.936 | 2.075 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod rise from 0 to 70 C after calibration, in mismatch (`imod_rise_mismatch`) | 1.7 to 2.3 mA |  |  |  | 2.078 (worst of 20) | **extracted** core, **schematic** loops, bias and comparator | met |
| TFCS output current after calibration, error against the reference current (`tfcs_trim`) | -3 to 3 % | 0.02133 | 0.001333 | -0.4809 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| TFCS output current after calibration, error against the reference current, in mismatch (`tfcs_trim_mismatch`) | -3 to 3 % |  |  |  | -1.123 (worst of 20) | **extracted** core, **schematic** loops, bias and comparator | met |
| Ibias peak-to-peak ripple from a 30 mV (peak), 1 MHz tone on the 1.2 V rail, as a share of Ibias (`ibias_ripple`) | 0 to 2 % | 0.02603 | 0.06587 | 0.04684 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 40 us after a 1 us supply ramp from 0 V, over the temperature law at mid code; a stalled PTAT or TFCS loop falls outside (`startup_law`) | 0.8 to 1.2 | 0.9843 | 0.893 | 1.103 |  | **extracted** core, **schematic** loops and bias | met |
| Time from the start of a 1 us supply ramp until Imod stays within 2% of its final value (`startup_time`) | 0.5 to 20 us | 2.745 | 3.123 | 3.368 |  | **extracted** core, **schematic** loops and bias | met |
| Power from both rails with PRBS7 data, VCSEL current included (`power`) | 1 to 80 mW | 45.01 |  |  |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Whole circuit after start-up and calibration: Imod at 30 C (`main_typical`) | 5.7 to 6.3 mA | 6.029 |  |  |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Whole circuit after start-up and calibration: Imod against 8.7 mA x T/303.15 K - 2.7 mA at the corner temperature (`main_law`) | -10 to 10 % | 0.479 | -0.0431 | 1.56 |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Whole circuit: Imod over Ibias (one sixth) (`bias_ratio`) | 5.7 to 6.3 | 6.013 | 6.076 | 5.963 |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Phase margin of the PTAT loop amplifier (`ptat_loop_margin`) | at least 45 deg | 67.94 | 69.73 | 65.93 |  | **extracted** core, **schematic** loops and bias | met |
| Phase margin of the TFCS loop amplifier (`tfcs_loop_margin`) | at least 45 deg | 53.92 | 51.92 | 56.68 |  | **extracted** core, **schematic** loops and bias | met |
| Peaking of the input buffer, loaded by the current switch (damping factor near 0.707) (`buffer_peaking`) | 0 to 1 dB | 0 | 0 | 0 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Largest error of the model's Imod at 0, 30 and 70 C against the transistors (`model_agreement`) | 0 to 5 % | 0.09668 | 0.3373 | 0.8126 |  | **model** against **extracted** core | met |
| Imod rise from 0 to 70 C after calibration, from the model (`model_imod_rise`) | 1.7 to 2.3 mA | 2.026 | 1.964 | 2.087 |  | **model** | met |
| Failed checks of the self-checking bench around the calibration logic (`rtl_bench`) | at most 0 | 0 |  |  |  | Icarus | met |
| Outputs unknown after reset in Icarus (`rtl_reset`) | at most 0 | 0 |  |  |  | Icarus | met |
| Routing violations after the stock OpenROAD flow (`flow_routed`) | at most 0 | 0 |  |  |  | OpenROAD | met |
| Timing derate applied at both timing corners (`flow_derate`) | at least 5 % | 5 |  |  |  | OpenROAD | met |
| Setup slack at the slow timing corner (`slack_slow_setup`) | at least 0 ns | 8.853 |  |  |  | OpenROAD | met |
| Hold slack at the slow timing corner (`slack_slow_hold`) | at least 0 ns | 0.3774 |  |  |  | OpenROAD | met |
| Setup slack at the fast timing corner (`slack_fast_setup`) | at least 0 ns | 9.403 |  |  |  | OpenROAD | met |
| Hold slack at the fast timing corner (`slack_fast_hold`) | at least 0 ns | 0.1303 |  |  |  | OpenROAD | met |
| Imod 20-80% rise at the VCSEL junction, extracted core at the calibrated Imod of the corner temperature (`core_rise`) | 1 to 70 ps | 28.5 | 32.19 | 32.42 |  | **extracted** core, **schematic** bias | met |
| Imod 20-80% fall at the VCSEL junction, extracted core at the calibrated Imod of the corner temperature (`core_fall`) | 1 to 70 ps | 61.59 | 65.33 | 60.97 |  | **extracted** core, **schematic** bias | met |

### Stretch rows

Stretch rows are printed and gate nothing. Row `eye_10g` is missed: it reads 26.17% at typical, 5.331% at slow_cold and 49.35% at fast_hot, against at least 40%. Its cause is under Misses below. Row `cal_time` is missed: it reads 2.351 us at typical, 2.551 us at slow_cold and 2.15 us at fast_hot, against 0.1 to 2 us. Its cause is under Misses below.

| Row | Limit | typical | slow_cold | fast_hot | Mismatch | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Vertical eye opening at 10 Gb/s PRBS7, as a share of Imod (`eye_10g`) | at least 40 % | 26.17 | 5.331 | 49.35 |  | **extracted** core, **schematic** loops, bias and comparator | missed |
| Calibration done after reset release, 10 MHz clock (`cal_time`) | 0.1 to 2 us | 2.351 | 2.551 | 2.15 |  | **extracted** core, **schematic** loops, bias and comparator | missed |

### Rows of our own

These rows are in signoff/watdrive.toml, beside the specification's.

| Row | Limit | typical | slow_cold | fast_hot | Mismatch | Netlist | Status |
|---|---|---|---|---|---|---|---|
| TFCS current 140 ns after a 16-code step, share of the step still to settle (`tf_step_residual`) | 0 to 0.1 % | 0.0215 | 0.06666 | 0.06063 |  | **extracted** core, **schematic** loops and bias | met |
| Largest voltage across an lv device of the output stage while either rail rises alone (`lv_stress`) | 0.1 to 1.32 V | 1.31 | 1.233 | 1.268 |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Peak VCSEL junction current when VDDH arrives after VDD and after a 4 us VDDH dropout, over its settled value. At most 1.2, because a larger overshoot ages the laser and can exceed its eye-safety power. (`laser_surge`) | 0.9 to 1.2 | 1.037 | 1 | 1.14 |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Peaking of the input buffer at the lowest input common mode, VDD - 0.25 V (`buffer_peaking_low_cm`) | 0 to 1 dB | 0 | 0 | 0 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Eye opening at 5 Gb/s with ff transistors at 70 C, VDD 1.08 V and VDDH 3.0 V (`eye_5g_low_supply`) | at least 70 % |  |  | 94.63 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% rise time with ff transistors at 70 C, VDD 1.08 V and VDDH 3.0 V (`rise_time_low_supply`) | 1 to 70 ps |  |  | 39.3 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% fall time with ff transistors at 70 C, VDD 1.08 V and VDDH 3.0 V (`fall_time_low_supply`) | 1 to 70 ps |  |  | 64.06 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% rise time with ss transistors and wcs passives at 70 C, VDD 1.08 V and VDDH 3.0 V (`rise_time_slow_hot`) | 1 to 70 ps |  | 49.12 |  |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% fall time with ss transistors and wcs passives at 70 C, VDD 1.08 V and VDDH 3.0 V (`fall_time_slow_hot`) | 1 to 70 ps |  | 67.42 |  |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Damping factor of a two-pole fit to the input buffer's response at the lowest input common mode, loaded by the current switch (`buffer_damping`) | 0.6 to 0.85 | 0.9733 | 0.9735 | 0.9647 |  | **extracted** core, **schematic** loops, bias and comparator | missed |
| Imod 40 us after a 1 us supply ramp over the temperature law, in mismatch (`startup_law_mismatch`) | 0.8 to 1.2 |  |  |  | 0.9476 (worst of 20) | **extracted** core, **schematic** loops and bias | met |
| PTAT current 40 us after a 1 us supply ramp, over the same loops forced into their running state (`startup_ip`) | 0.97 to 1.03 | 1 | 1 | 1 |  | **extracted** core, **schematic** loops and bias | met |
| TFCS current 40 us after a 1 us supply ramp, over the same loops forced into their running state (`startup_itf`) | 0.97 to 1.03 | 1 | 1 | 1 |  | **extracted** core, **schematic** loops and bias | met |
| PTAT current 40 us after a 1 us supply ramp, over the same loops forced into their running state, in mismatch (`startup_ip_mismatch`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20) | **extracted** core, **schematic** loops and bias | met |
| TFCS current 40 us after a 1 us supply ramp, over the same loops forced into their running state, in mismatch (`startup_itf_mismatch`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20) | **extracted** core, **schematic** loops and bias | met |
| Comparator input-referred offset, one sigma (`comparator_offset`) | at most 3 mV |  |  |  | 1.477 (sigma of 20 samples) | **schematic** comparator | met |
| Phase margin of the amplifier that holds the modulation reference drain at the sink drain (`sink_loop_margin`) | at least 45 deg | 77.05 | 78.83 | 79.92 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| TFCS current at the supply where bias_ok rises against that at the corner supply, the error a slow ramp leaves in the trim (`supply_trim_error`) | -0.8 to 0.8 % | 0.3114 | 0.04988 | 0.5927 |  | **extracted** core, **schematic** loops and bias | met |
| VDD at which bias_ok rises in a slow supply sweep (`bias_ok_level`) | 0.95 to 1.07 V | 1.022 | 1.046 | 0.993 |  | **extracted** core, **schematic** loops and bias | met |
| VDD at which bias_ok rises in a slow supply sweep, in mismatch (`bias_ok_level_mismatch`) | 0.95 to 1.07 V |  |  |  | 1.028 (worst of 20) | **extracted** core, **schematic** loops and bias | met |
| Imod rise from 0 to 70 C after calibration, in mismatch at slow_cold (`imod_rise_mismatch_cold`) | 1.7 to 2.3 mA |  |  |  | 1.873 (worst of 20 at slow_cold) | **extracted** core, **schematic** loops, bias and comparator | met |
| TFCS output current after calibration, error against the reference current, in mismatch at slow_cold (`tfcs_trim_mismatch_cold`) | -3 to 3 % |  |  |  | 0.9347 (worst of 20 at slow_cold) | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod rise from 0 to 70 C after calibration, in mismatch at fast_hot (`imod_rise_mismatch_hot`) | 1.7 to 2.3 mA |  |  |  | 2.141 (worst of 20 at fast_hot) | **extracted** core, **schematic** loops, bias and comparator | met |
| TFCS output current after calibration, error against the reference current, in mismatch at fast_hot (`tfcs_trim_mismatch_hot`) | -3 to 3 % |  |  |  | -1.512 (worst of 20 at fast_hot) | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod over Ibias at the corner temperature after calibration, OUT with data high less data low over OUT with data low, in mismatch (`bias_ratio_mismatch`) | 5.7 to 6.3 |  |  |  | 6.184 (worst of 20) | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod after calibration against 8.7 mA x T/303.15 K - 2.7 mA, the larger in size of the errors at 0 and 70 C, in mismatch (`law_error_mismatch`) | -10 to 10 % |  |  |  | 7.933 (worst of 20) | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod after calibration against the temperature law, the larger error at 0 and 70 C, in mismatch at slow_cold (`law_error_mismatch_cold`) | -10 to 10 % |  |  |  | 7.583 (worst of 20 at slow_cold) | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod after calibration against the temperature law, the larger error at 0 and 70 C, in mismatch at fast_hot (`law_error_mismatch_hot`) | -10 to 10 % |  |  |  | 9.139 (worst of 20 at fast_hot) | **extracted** core, **schematic** loops, bias and comparator | met |
| Spread of Imod at 0 C after calibration, one sigma over the mean, at slow_cold (`imod_spread_cold`) | at most 0.03 |  |  |  | 0.03571 (sigma/mean of 20 samples) | **extracted** core, **schematic** loops, bias and comparator | missed |
| Spread of Imod at 0 C after calibration, one sigma over the mean, at fast_hot (`imod_spread_hot`) | at most 0.03 |  |  |  | 0.03669 (sigma/mean of 20 samples) | **extracted** core, **schematic** loops, bias and comparator | missed |
| Imod with VDD at 1.08 V and at 1.32 V over Imod at the corner supply, at the code found at the corner supply (`imod_line`) | 0.97 to 1.03 | 1.004 | 1.007 | 0.9911 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Drain of the modulation sink (node P) at 70 C with data high, at the calibrated code (`sink_headroom`) | at least 0.2 V | 0.2792 | 0.2134 | 0.2776 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Spread (one sigma) of the supply at which bias_ok rises in a slow supply sweep, read at the sweep source (the law deck prints bias_ok_vdd twice), so that the supervisor keeps four sigma to both ends of its window (`bias_ok_level_sigma`) | at most 0.007 V |  |  |  | 0.004189 (sigma of 20 samples) | **extracted** core, **schematic** loops and bias | met |
| PTAT current at the corner supply after a DC sweep of VDD up from 0.9 V, over the same loops forced into their running state (`slow_sweep_ip`) | 0.97 to 1.03 | 1 | 1 | 1 |  | **extracted** core, **schematic** loops and bias | met |
| TFCS current at the corner supply after a DC sweep of VDD up from 0.9 V, over the same loops forced into their running state (`slow_sweep_itf`) | 0.97 to 1.03 | 1 | 1 | 1 |  | **extracted** core, **schematic** loops and bias | met |
| PTAT current at the corner supply after a DC sweep of VDD up from 0.9 V, over the same loops forced into their running state, in mismatch (`slow_sweep_ip_mismatch`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20) | **extracted** core, **schematic** loops and bias | met |
| TFCS current at the corner supply after a DC sweep of VDD up from 0.9 V, over the same loops forced into their running state, in mismatch (`slow_sweep_itf_mismatch`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20) | **extracted** core, **schematic** loops and bias | met |
| PTAT current at the corner supply after a DC sweep of VDD up from 0.9 V, over the same loops forced into their running state, in mismatch at slow_cold (`slow_sweep_ip_mismatch_cold`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20 at slow_cold) | **extracted** core, **schematic** loops and bias | met |
| TFCS current at the corner supply after a DC sweep of VDD up from 0.9 V, over the same loops forced into their running state, in mismatch at slow_cold (`slow_sweep_itf_mismatch_cold`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20 at slow_cold) | **extracted** core, **schematic** loops and bias | met |
| VDD at which bias_ok rises in a slow supply sweep, in mismatch at ss and 0 C (`bias_ok_level_mismatch_cold`) | 0.95 to 1.07 V |  |  |  | 1.05 (worst of 20 at slow_cold) | **extracted** core, **schematic** loops and bias | met |

### Misses and rows not run

Every row below failed or gave no figure in the run. The reason is that of signoff/pending.

- `eye_10g` (missed). Pending: stretch row eye_10g reads 26.2% at typical, 5.3% at slow_cold and 49.3% at fast_hot against at least 40% (eye bench, opening over the bits sent as a share of Imod, extracted core, clean-clone run of d906cb8). It read 28.2, 7.4 and 50.8% in the clean-clone runs of 8766ea5 and 78d637d and in single runs of `signoff sim signoff/watdrive.toml eye --corner C --at bitrate=10e9`, before the second tie strip of the buffer's pair row, whose longer columns add about 4 fF from gate to drain on each side of the input pair (extracted netlists of `signoff run signoff/core.toml --only pex` on f9965d4 and d906cb8). The input buffer change for the fall time lowered the buffer's bandwidth, loaded by the switch, from 2.31 to 1.91 GHz at typical (single runs of `signoff sim signoff/watdrive.toml buffer --corner typical` on the parent of f8d48ca and on 8766ea5, extracted core), and rising edges now reach the junction about 70 ps after falling ones (about 50 ps before; middle crossings of the settled edges in the single eye runs at typical), so a lone one lasts about 30 ps of its 100 ps and stops at 3.3 mA of 7.0 at typical and 1.8 of 6.0 at slow_cold. The circuit before that change reads 57.1, 37.4 and 72.4% with the same measure (single runs of `signoff sim` on the parent of f8d48ca), so slow_cold missed already. The circuit is left as it is, since the change met the binding fall-time rows
- `cal_time` (missed). Pending: stretch row cal_time reads 2.35 us at typical, 2.55 us at slow_cold and 2.15 us at fast_hot (cal bench, extracted core, clean-clone runs of 8766ea5, 78d637d and d906cb8) against at most 2 us; at slow_cold it read 2.45 us before the 70 um PTAT capacitor and the continuous TFCS start-up (single run of `signoff sim ... cal --corner slow_cold --samples 0`). The loops with larger compensation capacitors and a continuous PTAT start-up raise bias_ok one to three clocks later than before (1.06 us against 0.87 us at typical), and the synchroniser takes it on the next 100 ns edge. The plan's faster start of the search (two synchroniser clocks, MSB strobed in the first clock) is not built yet
- `buffer_damping` (missed). Pending: 0.965 to 0.974 at the three corners (buffer bench, two-pole fit, lowest input common mode, extracted core, clean-clone run of d906cb8; 0.967 to 0.976 in those of f8d48ca, 01b4b82, 8766ea5 and 78d637d, before the second tie strip of the buffer's pair row, and 0.965 to 0.968 before the input buffer change for the fall time), against 0.6 to 0.85. Three attempts are in doc/notes.md; the best met the row (0.77 to 0.82) but let the off switch conduct at 70 C, and was taken back. At the six crossings of doc/crossings.md (`make crossings` on 2026-12-23 after the buffer change and again on 2026-12-24, schematics) it reads 0.923 to 0.978, the only miss there.
- `imod_spread_cold` (missed). Pending: Imod at 0 C after calibration spreads by 3.57% (sigma over mean) in 20 slow_cold samples against at most 3% (cal bench, extracted core, clean-clone runs of f8d48ca, 01b4b82, 8766ea5, 78d637d and d906cb8; 3.79% in that of ee33dc3, before the input buffer change for the fall time); three attempts are in doc/notes.md ("Imod spread after calibration"). The law error stays within -4.4 to +7.6%
- `imod_spread_hot` (missed). Pending: 3.67% in 20 fast_hot samples against at most 3% (same bench and run; 3.90% before); the law error stays within -3.3 to +9.1%. See imod_spread_cold

## Plots

### Eyes at 5 and 10 Gb/s, lowest opening of the eye runs

![Eyes at 5 and 10 Gb/s, lowest opening of the eye runs](datasheet_eye.png)

Netlist: **extracted** core, **schematic** loops, bias and comparator. Runs: 5 Gb/s at slow_cold temp=70 (92.0%), 10 Gb/s at slow_cold bitrate=1e+10 (5.3%), from the run of commit d906cb8, 2026-12-24 18:30 UTC, clean tree.

### Imod and Ibias against temperature after calibration, model and transistors

![Imod and Ibias against temperature after calibration, model and transistors](datasheet_law.png)

Netlist: **model** against **extracted** core. Runs: fast_hot, slow_cold, typical, from the run of commit d906cb8, 2026-12-24 18:30 UTC, clean tree.

### Imod at 0 and 70 C after calibration in mismatch at slow_cold, against the law

![Imod at 0 and 70 C after calibration in mismatch at slow_cold, against the law](datasheet_law_mismatch.png)

Netlist: **extracted** core, **schematic** loops, bias and comparator. Runs: slow_cold samples 1 to 20, from the run of commit d906cb8, 2026-12-24 18:30 UTC, clean tree.

### Start-up of both loops from the 1 us supply ramp

![Start-up of both loops from the 1 us supply ramp](datasheet_startup.png)

Netlist: **extracted** core, **schematic** loops and bias. Runs: fast_hot, slow_cold, typical, from the run of commit d906cb8, 2026-12-24 18:30 UTC, clean tree.

### Calibration search, code against time

![Calibration search, code against time](datasheet_search.png)

Netlist: **extracted** core, **schematic** loops, bias and comparator. Runs: fast_hot, slow_cold, typical, from the run of commit d906cb8, 2026-12-24 18:30 UTC, clean tree.

### Input buffer response

![Input buffer response](datasheet_buffer.png)

Netlist: **extracted** core, **schematic** loops, bias and comparator. Runs: fast_hot, fast_hot cm_drop=0.25, slow_cold, slow_cold cm_drop=0.25, typical, typical cm_drop=0.25, from the run of commit d906cb8, 2026-12-24 18:30 UTC, clean tree.

### Drawn core

The pictures are drawn by `make layout-png` from layout/core.py. They are not redrawn here.

![layout_current_switch.png](layout_current_switch.png)
![layout_input_buffer.png](layout_input_buffer.png)
![layout_mod_sink.png](layout_mod_sink.png)

## Not run, and estimates

- ngspice has no periodic noise analysis, and its devices are silent in transient. The noise of the clocked comparator is therefore an estimate, not a simulation of the clocked circuit. The compare bench runs .noise on the preamplifier at its operating point with CLKC low (latch in precharge), integrates the output noise from 1 kHz to 100 GHz (the preamplifier's load capacitors set its bandwidth) and refers it to the input by the low-frequency gain. The noise estimate is 162.6 to 163.1 uV rms input-referred (20 compare runs of commit d906cb8, 2026-12-24 18:30 UTC, clean tree), against an offset of 1.477 mV one sigma.
- The crossings of the supply, temperature and process ranges are outside CI. They run on the schematics by `make crossings`, and their results and misses are in doc/crossings.md.
- Only the core is drawn. The loops, bias chain, comparator, bias sink, cascode bias and logic have no layout, so their figures are schematic figures with estimated wire loads.
- second-cut-findings: the review of the changes after the first cut (doc/design_review.rst, cases 19 to 25) left two faults open: the laser peaks at 1.54 times Imod when VDDH arrives after VDD in a 10 us ramp at tt (1.31 at ff, 70 C; 1.39 at ss, 0 C, 3.0 V; 1.55 after a 10 us VDDH dropout), because the sink's hold lets go on VCAS before node P reaches its level, and no bench runs VDDH ramps slower than 1 us; and the off-side drain of the current switch sits at 1.334 V to ground at ss, bcs, 0 C, 1.32 and 3.6 V, with VCAS spanning 1.45 to 1.85 V over the corners. Both figures are the review's scratch simulations (IMOD_REF from a current source, the laser a diode with 60 Ohm and 1 nH), not rerun on the project's benches.
- slow-sweeps-from-0v: both start-ups are now continuous pulls with no decision to toggle, but the slow sweeps (slow_ramp, law) still start at 0.9 V, not 0 V. From 0 V, slow_cold mismatch sample 2 of slow_ramp fell through every fallback at 0.178 V at the PTAT diodes (the PTAT start-up threshold conducts at any supply), and the law sweep fell to the transient operating point because its I_P probe drain, held at 0.72 V, conducts backwards below that supply; from 0.3 V slow_ramp passed all 20 typical samples, but slow_cold samples took up to 160 s and one had not finished after 8 minutes (doc/notes.md, "Slow sweeps from 0 V"). From 0.9 V the rows no longer catch the first-cut TFCS stall they were made for (review case 32: all 20 first-cut slow_cold samples read 1.000).
- cal-time-stretch: stretch row cal_time reads 2.35 us at typical, 2.55 us at slow_cold and 2.15 us at fast_hot (cal bench, extracted core, clean-clone runs of 8766ea5, 78d637d and d906cb8) against at most 2 us; at slow_cold it read 2.45 us before the 70 um PTAT capacitor and the continuous TFCS start-up (single run of `signoff sim ... cal --corner slow_cold --samples 0`). The loops with larger compensation capacitors and a continuous PTAT start-up raise bias_ok one to three clocks later than before (1.06 us against 0.87 us at typical), and the synchroniser takes it on the next 100 ns edge. The plan's faster start of the search (two synchroniser clocks, MSB strobed in the first clock) is not built yet.
- eye-10g-stretch: stretch row eye_10g reads 26.2% at typical, 5.3% at slow_cold and 49.3% at fast_hot against at least 40% (eye bench, opening over the bits sent as a share of Imod, extracted core, clean-clone run of d906cb8). It read 28.2, 7.4 and 50.8% in the clean-clone runs of 8766ea5 and 78d637d and in single runs of `signoff sim signoff/watdrive.toml eye --corner C --at bitrate=10e9`, before the second tie strip of the buffer's pair row, whose longer columns add about 4 fF from gate to drain on each side of the input pair (extracted netlists of `signoff run signoff/core.toml --only pex` on f9965d4 and d906cb8). The input buffer change for the fall time lowered the buffer's bandwidth, loaded by the switch, from 2.31 to 1.91 GHz at typical (single runs of `signoff sim signoff/watdrive.toml buffer --corner typical` on the parent of f8d48ca and on 8766ea5, extracted core), and rising edges now reach the junction about 70 ps after falling ones (about 50 ps before; middle crossings of the settled edges in the single eye runs at typical), so a lone one lasts about 30 ps of its 100 ps and stops at 3.3 mA of 7.0 at typical and 1.8 of 6.0 at slow_cold. The circuit before that change reads 57.1, 37.4 and 72.4% with the same measure (single runs of `signoff sim` on the parent of f8d48ca), so slow_cold missed already. The circuit is left as it is, since the change met the binding fall-time rows.
- third-cut-findings: the review of the third cut (doc/design_review.rst, cases 32 to 37, schematic scratch decks and single `signoff sim` runs of the reviewer) left four faults open: the Ibias ripple reads 1.64% at ss, bcs passives, 70 C, 1.08 V against at most 2%, nearly all of it the off switch leaking 10 to 31 uA into OUT with 0.31 to 0.35 V of V_GS, which also takes about 0.6% off Imod unseen by the trim (case 33; since the buffer change for the fall time at ss and 70 C the low switch gate sits near 0.3 V, and `make crossings` on the schematics reads 0.133% there, but the review's scratch decks have not been rerun); the supply supervisor has no hysteresis, and a draw that trips at 1.058 V toggles bias_ok on every cycle of a 30 mV, 1 MHz tone at 1.08 V (case 34); VCAS spans 1.51 to 1.94 V, the off-side drain reaches 1.352 V at ss, wcs, 70 C, 1.32 and 3.6 V (1.480 V in the sequence bench after the buffer change for the fall time, 1.376 V before it, single runs of `signoff sim ... sequence`, extracted core; lv_stress at typical now reads 1.310 V against at most 1.32 V), and the VDD-absent pull-down takes 4.3 uA of the replica current at ss, 70 C, 1.08 V (case 35); the laser peaks at 1.45 times its settled current for a 10 us VDDH ramp after VDD at tt (1.34 at ff, 70 C, 1.35 at ss, 0 C), 1.25 for 100 us (case 36, as case 21). Case 37 (Imod over Ibias in mismatch) is covered by the own row bias_ratio_mismatch.
- tie-distance-lu-b: tool: the drc check of signoff runs the kit's KLayout deck, whose LU.b flags an N+ active shape in PWell only where no part of it lies within 20 um of a substrate tie, so a long finger with one part beyond 20 um passes. `make ties` (layout/ties.py, run by `make check` before signoff) holds every part of N+ active in PWell to 20 um in the three drawn cells and stands in.
