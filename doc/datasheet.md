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

The figures below are read from the last `signoff run` of each configuration: `signoff/watdrive.toml` (commit 0522baf, 2026-12-22 20:06 UTC, clean tree, verdict OPEN) and `signoff/core.toml` (commit 0522baf, 2026-12-22 19:42 UTC, clean tree, verdict PASS). The date is the time stamp of each run's report.json.

Each figure is tagged with what its bench simulated. A block with a layout in its configuration is simulated from its extracted netlist in every bench that holds it, and the rest are schematics. The tag is derived from the blocks that each bench's deck (with its includes) or command instantiates. The rtl bench runs in Icarus, and in the cal and top benches the logic runs in Icarus through d_cosim. A corner value is the worst of the values printed there, and the mismatch column gives the worst sample or the statistic of the row. Worst means nearest to a limit, or furthest outside it.

### Rows of the specification

The rows of signoff/watdrive.limits.toml, then those of signoff/core.toml (drawn core alone).

| Row | Limit | typical | slow_cold | fast_hot | Mismatch | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Vertical eye opening of the VCSEL junction current at 5 Gb/s PRBS7, as a share of Imod (`eye_5g`) | at least 70 % | 96.04 | 95.01 | 96.46 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% rise time at the VCSEL junction (`rise_time`) | 1 to 70 ps | 31.09 | 35.62 | 34.65 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% fall time at the VCSEL junction (`fall_time`) | 1 to 70 ps | 58.6 | 61.21 | 58.44 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod rise from 0 to 70 C after calibration (2.0 mA +-15%) (`imod_rise`) | 1.7 to 2.3 mA | 2.016 | 1.827 | 2.057 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod rise from 0 to 70 C after calibration, in mismatch (`imod_rise_mismatch`) | 1.7 to 2.3 mA |  |  |  | 1.875 (worst of 20) | **extracted** core, **schematic** loops, bias and comparator | met |
| TFCS output current after calibration, error against the reference current (`tfcs_trim`) | -3 to 3 % | 0.02711 | 0.03644 | -0.552 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| TFCS output current after calibration, error against the reference current, in mismatch (`tfcs_trim_mismatch`) | -3 to 3 % |  |  |  | -1.112 (worst of 20) | **extracted** core, **schematic** loops, bias and comparator | met |
| Ibias peak-to-peak ripple from a 30 mV (peak), 1 MHz tone on the 1.2 V rail, as a share of Ibias (`ibias_ripple`) | 0 to 2 % | 0.04662 | 0.07399 | 0.3058 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 40 us after a 1 us supply ramp from 0 V, over the temperature law at mid code; a stalled PTAT or TFCS loop falls outside (`startup_law`) | 0.8 to 1.2 | 0.9864 | 0.8904 | 1.108 |  | **extracted** sink, **schematic** loops and bias | met |
| Time from the start of a 1 us supply ramp until Imod stays within 2% of its final value (`startup_time`) | 0.5 to 20 us | 2.334 | 3.2 | 1.917 |  | **extracted** sink, **schematic** loops and bias | met |
| Power from both rails with PRBS7 data, VCSEL current included (`power`) | 1 to 80 mW | 41.01 |  |  |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Whole circuit after start-up and calibration: Imod at 30 C (`main_typical`) | 5.7 to 6.3 mA | 6.033 |  |  |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Whole circuit after start-up and calibration: Imod against 8.7 mA x T/303.15 K - 2.7 mA at the corner temperature (`main_law`) | -10 to 10 % | 0.5581 | -0.4203 | 1.417 |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Whole circuit: Imod over Ibias (one sixth) (`bias_ratio`) | 5.7 to 6.3 | 6.01 | 6.074 | 5.89 |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Phase margin of the PTAT loop amplifier (`ptat_loop_margin`) | at least 45 deg | 56.42 | 58.25 | 54.76 |  | **extracted** sink, **schematic** loops and bias | met |
| Phase margin of the TFCS loop amplifier (`tfcs_loop_margin`) | at least 45 deg | 74.19 | 73.57 | 75.42 |  | **extracted** sink, **schematic** loops and bias | met |
| Peaking of the input buffer, loaded by the current switch (damping factor near 0.707) (`buffer_peaking`) | 0 to 1 dB | 0 | 0 | 0 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Largest error of the model's Imod at 0, 30 and 70 C against the transistors (`model_agreement`) | 0 to 5 % | 0.1704 | 1.593 | 0.271 |  | **model** against **extracted** core | met |
| Imod rise from 0 to 70 C after calibration, from the model (`model_imod_rise`) | 1.7 to 2.3 mA | 2.034 | 1.97 | 2.087 |  | **model** | met |
| Failed checks of the self-checking bench around the calibration logic (`rtl_bench`) | at most 0 | 0 |  |  |  | Icarus | met |
| Outputs unknown after reset in Icarus (`rtl_reset`) | at most 0 | 0 |  |  |  | Icarus | met |
| Routing violations after the stock OpenROAD flow (`flow_routed`) | at most 0 | 0 |  |  |  | OpenROAD | met |
| Timing derate applied at both timing corners (`flow_derate`) | at least 5 % | 5 |  |  |  | OpenROAD | met |
| Setup slack at the slow timing corner (`slack_slow_setup`) | at least 0 ns | 8.853 |  |  |  | OpenROAD | met |
| Hold slack at the slow timing corner (`slack_slow_hold`) | at least 0 ns | 0.3774 |  |  |  | OpenROAD | met |
| Setup slack at the fast timing corner (`slack_fast_setup`) | at least 0 ns | 9.403 |  |  |  | OpenROAD | met |
| Hold slack at the fast timing corner (`slack_fast_hold`) | at least 0 ns | 0.1303 |  |  |  | OpenROAD | met |
| Imod 20-80% rise at the VCSEL junction, extracted core at the calibrated Imod of the corner temperature (`core_rise`) | 1 to 70 ps | 31.06 | 35.7 | 34.26 |  | **extracted** core, **schematic** bias | met |
| Imod 20-80% fall at the VCSEL junction, extracted core at the calibrated Imod of the corner temperature (`core_fall`) | 1 to 70 ps | 58.64 | 61.21 | 58.64 |  | **extracted** core, **schematic** bias | met |

### Stretch rows

Stretch rows are printed and gate nothing.

| Row | Limit | typical | slow_cold | fast_hot | Mismatch | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Vertical eye opening at 10 Gb/s PRBS7, as a share of Imod (`eye_10g`) | at least 40 % | 68.54 | 71.16 | 77.95 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Calibration done after reset release, 10 MHz clock (`cal_time`) | 0.1 to 2 us | 1.951 | 2.051 | 1.85 |  | **extracted** core, **schematic** loops, bias and comparator | missed |

### Rows of our own

These rows are in signoff/watdrive.toml, beside the specification's.

| Row | Limit | typical | slow_cold | fast_hot | Mismatch | Netlist | Status |
|---|---|---|---|---|---|---|---|
| TFCS current 140 ns after a 16-code step, share of the step still to settle (`tf_step_residual`) | 0 to 0.1 % | 0.04792 | 0.001828 | 0.06207 |  | **extracted** sink, **schematic** loops and bias | met |
| Largest voltage across an lv device of the output stage while either rail rises alone (`lv_stress`) | 0.1 to 1.32 V | 1.093 | 1.053 | 1.085 |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Peak VCSEL junction current when VDDH arrives after VDD and after a 4 us VDDH dropout, over its settled value. At most 1.2, because a larger overshoot ages the laser and can exceed its eye-safety power. (`laser_surge`) | 0.9 to 1.2 | 1.028 | 1 | 1.06 |  | **extracted** core, **schematic** loops, bias and comparator, logic in Icarus | met |
| Peaking of the input buffer at the lowest input common mode, VDD - 0.25 V (`buffer_peaking_low_cm`) | 0 to 1 dB | 0 | 0 | 0 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Eye opening at 5 Gb/s with ff transistors at 70 C, VDD 1.08 V and VDDH 3.0 V (`eye_5g_low_supply`) | at least 70 % |  |  | 95.51 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% rise time with ff transistors at 70 C, VDD 1.08 V and VDDH 3.0 V (`rise_time_low_supply`) | 1 to 70 ps |  |  | 45.27 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Imod 20-80% fall time with ff transistors at 70 C, VDD 1.08 V and VDDH 3.0 V (`fall_time_low_supply`) | 1 to 70 ps |  |  | 64.64 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| Damping factor of a two-pole fit to the input buffer's response at the lowest input common mode, loaded by the current switch (`buffer_damping`) | 0.6 to 0.85 | 0.9562 | 0.9525 | 0.9531 |  | **extracted** core, **schematic** loops, bias and comparator | missed |
| Imod 40 us after a 1 us supply ramp over the temperature law, in mismatch (`startup_law_mismatch`) | 0.8 to 1.2 |  |  |  | 0.8855 (worst of 20) | **extracted** sink, **schematic** loops and bias | met |
| PTAT current 40 us after a 1 us supply ramp, over the same loops forced into their running state (`startup_ip`) | 0.97 to 1.03 | 1 | 1 | 1 |  | **extracted** sink, **schematic** loops and bias | met |
| TFCS current 40 us after a 1 us supply ramp, over the same loops forced into their running state (`startup_itf`) | 0.97 to 1.03 | 1 | 1 | 1 |  | **extracted** sink, **schematic** loops and bias | met |
| PTAT current 40 us after a 1 us supply ramp, over the same loops forced into their running state, in mismatch (`startup_ip_mismatch`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20) | **extracted** sink, **schematic** loops and bias | met |
| TFCS current 40 us after a 1 us supply ramp, over the same loops forced into their running state, in mismatch (`startup_itf_mismatch`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20) | **extracted** sink, **schematic** loops and bias | met |
| Comparator input-referred offset, one sigma (`comparator_offset`) | at most 3 mV |  |  |  | 1.477 (sigma of 20 samples) | **schematic** comparator | met |
| Phase margin of the amplifier that holds the modulation reference drain at the sink drain (`sink_loop_margin`) | at least 45 deg | 86.09 | 86.82 | 87.53 |  | **extracted** core, **schematic** loops, bias and comparator | met |
| TFCS current at the supply where bias_ok rises against that at the corner supply, the error a slow ramp leaves in the trim (`supply_trim_error`) | -0.8 to 0.8 % | 0.3197 | -0.4399 | 0.6671 |  | **extracted** sink, **schematic** loops and bias | met |
| VDD at which bias_ok rises in a slow supply sweep (`bias_ok_level`) | 0.95 to 1.07 V | 1.043 | 1.035 | 1.05 |  | **extracted** sink, **schematic** loops and bias | met |
| VDD at which bias_ok rises in a slow supply sweep, in mismatch (`bias_ok_level_mismatch`) | 0.95 to 1.07 V |  |  |  | 1.094 (worst of 20) | **extracted** sink, **schematic** loops and bias | missed |
| PTAT current at the corner supply after a DC sweep of VDD up from 0.8 V, over the same loops forced into their running state (`slow_sweep_ip`) | 0.97 to 1.03 | 1 | 1 | 1 |  | **extracted** sink, **schematic** loops and bias | met |
| TFCS current at the corner supply after a DC sweep of VDD up from 0.8 V, over the same loops forced into their running state (`slow_sweep_itf`) | 0.97 to 1.03 | 1 | 1 | 1 |  | **extracted** sink, **schematic** loops and bias | met |
| PTAT current at the corner supply after a DC sweep of VDD up from 0.8 V, over the same loops forced into their running state, in mismatch (`slow_sweep_ip_mismatch`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20) | **extracted** sink, **schematic** loops and bias | met |
| TFCS current at the corner supply after a DC sweep of VDD up from 0.8 V, over the same loops forced into their running state, in mismatch (`slow_sweep_itf_mismatch`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20) | **extracted** sink, **schematic** loops and bias | met |
| PTAT current at the corner supply after a DC sweep of VDD up from 0.8 V, over the same loops forced into their running state, in mismatch at slow_cold (`slow_sweep_ip_mismatch_cold`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20 at slow_cold) | **extracted** sink, **schematic** loops and bias | met |
| TFCS current at the corner supply after a DC sweep of VDD up from 0.8 V, over the same loops forced into their running state, in mismatch at slow_cold (`slow_sweep_itf_mismatch_cold`) | 0.97 to 1.03 |  |  |  | 1 (worst of 20 at slow_cold) | **extracted** sink, **schematic** loops and bias | met |
| VDD at which bias_ok rises in a slow supply sweep, in mismatch at ss and 0 C (`bias_ok_level_mismatch_cold`) | 0.95 to 1.07 V |  |  |  | 1.089 (worst of 20 at slow_cold) | **extracted** sink, **schematic** loops and bias | missed |

### Misses and rows not run

Every row below failed or gave no figure in the run. The reason is that of signoff/pending.

- `cal_time` (missed). Pending: stretch row cal_time reads 2.05 us at slow_cold against at most 2 us (1.95 at typical, 1.85 at fast_hot; cal bench, extracted core, clean-clone run of 2026-12-22). Traced on the slow_cold search deck of that run: bias_ok rises at 1.023 us, when the 1 us ramp has brought VDD to 1.08 V and passed the supply detector's 1.04 V at 0.963 us, so the synchroniser takes it on the clock edge at 1.05 us, the search starts at 1.35 us and DONE rises at 2.55 us, 2.05 us after RST_N. DONE within 2 us needs bias_ok before the 0.95 us edge, where VDD is 1.026 V, below the detector that keeps the trim off a low supply (own rows supply_trim_error and bias_ok_level). It is reached only by fewer synchroniser clocks in cal_sar, which the plan fixes at two, so no attempt has been made
- `buffer_damping` (missed). Pending: 0.953 to 0.956 at the three corners (buffer bench, two-pole fit, lowest input common mode, extracted core, clean-clone run of 2026-12-22), against 0.6 to 0.85. Three attempts are in doc/notes.md; the best met the row (0.77 to 0.82) but let the off switch conduct at 70 C, and was taken back.
- `bias_ok_level_mismatch` (missed). Pending: bias_ok rises between 0.985 and 1.095 V in 20 typical samples, 5 of them above 1.07 V (law bench, sweep from 0.8 V; loops and bias chain on their schematics, sink extracted; clean-clone run of 2026-12-22). The fine detector spreads with I_TF at code 28 (one sigma about 2.5%, 26 mV), and the TFCS loop loses regulation below about 1.045 V at ss and 0 C, so the threshold cannot move lower.
- `bias_ok_level_mismatch_cold` (missed). Pending: bias_ok rises between 1.027 and 1.089 V in all 20 slow_cold samples, 3 of them above 1.07 V (samples 13, 9 and 17 at 1.089, 1.075 and 1.075 V; law bench, sweep from 0.8 V, schematics, single run of `signoff sim` at slow_cold on 2026-12-22 with the PTAT detector at 5 uA). The fine detector follows I_TF at the corner's code, as at typical, and cannot sit lower (see bias_ok_level_mismatch).

## Plots

### Eyes at 5 and 10 Gb/s, lowest opening of the eye runs

![Eyes at 5 and 10 Gb/s, lowest opening of the eye runs](datasheet_eye.png)

Netlist: **extracted** core, **schematic** loops, bias and comparator. Runs: 5 Gb/s at slow_cold (95.0%), 10 Gb/s at typical bitrate=1e+10 (68.5%), from the run of commit 0522baf, 2026-12-22 20:06 UTC, clean tree.

### Imod and Ibias against temperature after calibration, model and transistors

![Imod and Ibias against temperature after calibration, model and transistors](datasheet_law.png)

Netlist: **model** against **extracted** core. Runs: fast_hot, slow_cold, typical, from the run of commit 0522baf, 2026-12-22 20:06 UTC, clean tree.

### Start-up of both loops from the 1 us supply ramp

![Start-up of both loops from the 1 us supply ramp](datasheet_startup.png)

Netlist: **extracted** sink, **schematic** loops and bias. Runs: fast_hot, slow_cold, typical, from the run of commit 0522baf, 2026-12-22 20:06 UTC, clean tree.

### Calibration search, code against time

![Calibration search, code against time](datasheet_search.png)

Netlist: **extracted** core, **schematic** loops, bias and comparator. Runs: fast_hot, slow_cold, typical, from the run of commit 0522baf, 2026-12-22 20:06 UTC, clean tree.

### Input buffer response

![Input buffer response](datasheet_buffer.png)

Netlist: **extracted** core, **schematic** loops, bias and comparator. Runs: fast_hot, fast_hot cm_drop=0.25, slow_cold, slow_cold cm_drop=0.25, typical, typical cm_drop=0.25, from the run of commit 0522baf, 2026-12-22 20:06 UTC, clean tree.

### Drawn core

The pictures are drawn by `make layout-png` from layout/core.py. They are not redrawn here.

![layout_current_switch.png](layout_current_switch.png)
![layout_input_buffer.png](layout_input_buffer.png)
![layout_mod_sink.png](layout_mod_sink.png)

## Not run, and estimates

- ngspice has no periodic noise analysis, and its devices are silent in transient. The noise of the clocked comparator is therefore an estimate, not a simulation of the clocked circuit. The compare bench runs .noise on the preamplifier at its operating point with CLKC low (latch in precharge), integrates the output noise from 1 kHz to 100 GHz (the preamplifier's load capacitors set its bandwidth) and refers it to the input by the low-frequency gain. The noise estimate is 162.6 to 163.1 uV rms input-referred (20 compare runs of commit 0522baf, 2026-12-22 20:06 UTC, clean tree), against an offset of 1.477 mV one sigma.
- The crossings of the supply, temperature and process ranges are outside CI. They run on the schematics by `make crossings`, and their results and misses are in doc/crossings.md.
- Only the core is drawn. The loops, bias chain, comparator, bias sink, cascode bias and logic have no layout, so their figures are schematic figures with estimated wire loads.
- Bench eye: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled.
- Bench ripple: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled.
- Bench buffer: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled.
- Bench startup: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled.
- crossings: run on the schematics (doc/crossings.md, made by `make crossings` on 2026-12-22 with the sink in 20 um fingers) and not yet mended: ibias_ripple 2.65% at ss, bcs passives, 70 C; supply_trim_error -1.47% at ss, bcs, 0 C; tf_step_residual 0.125% at ff, wcs, 70 C; bias_ok never rises in the law bench at ff, wcs, 0 C, 1.32 V (the PTAT detector has been lowered since, and a scratch transient at that case now gives bias_ok high, but the crossing has not been rerun); the operating point is not found in the eye and sink_loop benches at ff, wcs, 0 C and in the ripple bench at ss, 0 C, 1.32 and 3.6 V, so those rows gave no figure there; buffer_damping 0.89 to 0.95 wherever it ran.
- second-cut-findings: the review of the changes after the first cut (doc/design_review.rst, cases 19 to 25) left two faults open: the laser peaks at 1.54 times Imod when VDDH arrives after VDD in a 10 us ramp at tt (1.31 at ff, 70 C; 1.39 at ss, 0 C, 3.0 V; 1.55 after a 10 us VDDH dropout), because the sink's hold lets go on VCAS before node P reaches its level, and no bench runs VDDH ramps slower than 1 us; and the off-side drain of the current switch sits at 1.334 V to ground at ss, bcs, 0 C, 1.32 and 3.6 V, with VCAS spanning 1.45 to 1.85 V over the corners. Both figures are the review's scratch simulations (IMOD_REF from a current source, the laser a diode with 60 Ohm and 1 nH), not rerun on the project's benches.
- bench-loads: the startup, slow_ramp, loop and law benches still load the modulation sink through a 350 um hv device standing in for the 160 um cascode of the core and a resistor standing in for the laser, and core_edge feeds IBIAS_REF from a bench current source with 100 MOhm across it rather than through a kit-device mirror.
- ptat-startup-relaxation: the PTAT start-up relaxes (about 0.6 us a cycle at 0.5 V) while VDD sits between about 0.45 and 0.72 V at slow_cold, where the loop cannot hold itself; harmless once VDD passes the band, but no start-up should cycle at a low supply; the slow sweeps start at 0.8 V because of it.
- cal-time-stretch: stretch row cal_time reads 2.05 us at slow_cold against at most 2 us (1.95 at typical, 1.85 at fast_hot; cal bench, extracted core, clean-clone run of 2026-12-22). Traced on the slow_cold search deck of that run: bias_ok rises at 1.023 us, when the 1 us ramp has brought VDD to 1.08 V and passed the supply detector's 1.04 V at 0.963 us, so the synchroniser takes it on the clock edge at 1.05 us, the search starts at 1.35 us and DONE rises at 2.55 us, 2.05 us after RST_N. DONE within 2 us needs bias_ok before the 0.95 us edge, where VDD is 1.026 V, below the detector that keeps the trim off a low supply (own rows supply_trim_error and bias_ok_level). It is reached only by fewer synchroniser clocks in cal_sar, which the plan fixes at two, so no attempt has been made.
