# watdrive

watdrive is a 5 Gb/s VCSEL driver hard macro on IHP SG13G2. It sinks a modulation current (Imod) and a bias current (Ibias) from the cathode of a common-anode VCSEL on the 3.3 V rail, and it makes both follow a rising temperature law without a monitor photodiode. A self-biased PTAT loop with npn13G2 diodes in an 8:1 ratio has a temperature-free current (TFCS, a Banba loop) subtracted from it, and the difference is mirrored up by 105 into the modulation sink. Ibias is one sixth of Imod. At start-up a clocked comparator and a 6-bit SAR scale the resistors of both loops with one code until the TFCS current equals a reference current at the IREF pin, which removes the resistor spread from both currents at once.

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

## Results

The figures come from the last run of `.ci/run` on a clean clone of commit d906cb8 with an empty HOME and a copy of the shared specification beside it on 2026-12-24 (`make`, then `make check`, which runs `signoff run` on both configurations side by side). The input buffer, current switch and modulation sink are simulated from their extracted layout in every bench that holds them (tagged extracted); the other blocks are schematics. Corners are typical (tt, 1.2 and 3.3 V, 30 C), slow_cold (ss, 1.08 and 3.0 V, 0 C, passives wcs) and fast_hot (ff, 1.32 and 3.6 V, 70 C, passives bcs). Mismatch runs 20 seeded samples at typical unless a row says slow_cold or fast_hot.

That run ended SIGNOFF PASS on `signoff/core.toml` and SIGNOFF OPEN on `signoff/watdrive.toml` (exit 0): 64 of its 67 specification items passed, the three that failed (buffer_damping, imod_spread_cold and imod_spread_hot) are on the pending list, and the three planted faults of that configuration were caught. `make` and `make check` took 2007 s (33.5 minutes on 8 cores, with the layout built and extracted); the specification rows of `signoff/watdrive.toml` took 1796 s of it and its fault runs 183 s. The commits after d906cb8 change only documents (the pending reasons, the notes, this file and the datasheet written from that run).

The table below is written by `make datasheet` from the outputs of the last signoff run in `build/signoff`, and the datasheet names that run. The datasheet, [doc/datasheet.md](doc/datasheet.md), adds the stretch rows, the rows of our own, the plots and what was not run.

<!-- datasheet table: begin, written by make datasheet -->
Read from the signoff runs of commit d906cb8, 2026-12-24 18:30 UTC, clean tree (signoff/watdrive.toml) and commit d906cb8, 2026-12-24 18:00 UTC, clean tree (signoff/core.toml).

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
<!-- datasheet table: end -->

The layout of the core (`layout/core.py`, pictures in `doc/`) passes DRC and LVS. Every part of its N+ active in PWell lies within 11.5, 13.5 and 16.0 um of a substrate tie in the input buffer, current switch and modulation sink (`make ties` in the same run, against 20 um of rule LU.b), which the kit's deck run by signoff reads only on whole shapes. The core's own rows (`signoff/core.toml`, extracted core, 20-80% edges into the VCSEL model from a kit-device reference mirror, same run) read 28.5, 32.2 and 32.4 ps rise and 61.6, 65.3 and 61.0 ps fall, each the worst edge with three equal bits on both sides. The planted missing via on the sink gate is caught by LVS. Everything missed or not built is listed in `signoff/pending`, and the crossing runs are in `doc/crossings.md` (`make crossings` on the schematics, outside CI, on 2026-12-24, with the circuits as on 2026-12-23 and the eye measured over the bits sent; every bench ran at every crossing, the eye bench at 5 Gb/s only, and its one miss is buffer_damping, a listed row). In the eye, buffer, ripple, sink loop and law benches some operating points converge only by ngspice's transient fallback, which signoff notes in its report.

## Changes from the plan

These were made while designing, and each has its entry in `doc/notes.md`. The changes up to the first cut were reviewed with it (`doc/design_review.rst`, cases 12 to 18), and those made after that review, marked below, were reviewed in turn (cases 19 to 25). Two faults of that review are still open and listed in `signoff/pending`. A review of the drawn core, model and flow added cases 26 to 31; the changes marked "after the third review" answer cases 26, 27 and 31, and a review of them added cases 32 to 37, whose open faults are listed in `signoff/pending`.

- The PTAT loop uses four diodes against 32, because one npn13G2 against eight gave 4.2% of I_P in mismatch. Since the third review its va branch runs at four units, so V_T ln32 stands across R_PTAT.
- The modulation sink holds its reference drain at the level of node P with a small amplifier, because node P moves from 0.19 to 0.44 V over the corners and the sink gains about 3% per 100 mV.
- VCAS sits at 1.55 to 1.85 V rather than 1.45 V, so node C is near 0.45 V and the on switch leaves deep triode at the smallest input swing.
- The bias sink's 180 kOhm, 10 pF gate filter is bypassed by a switch for the first 4 to 6.6 us after power-up, so Ibias settles within 0.4% 8 us after the ramp.
- The self-heating of the loop diodes is off, because each runs at 10 uW or less and its thermal node stalled the operating point.
- After the review: the TFCS start-up releases on the loop's own diode current through a replica npn13G2, in place of PTAT injection. Since the third review its pull on VPT is continuous, a PTAT threshold less half that diode current, so it has no decision that can toggle at a low supply.
- After the review: the modulation sink holds its reference as a diode until VCAS passes two hv thresholds, so the laser sees no surge when VDDH arrives after VDD.
- After the review: every copy of the difference in the bias chain is cascoded to one drain voltage, and the delivered TFCS copy is three quarters of a loop branch, which sets the rise from 0 to 70 C near 2 mA. A coarse supply guard compared a fraction of VDD with eight npn13G2 in common centroid until the third review replaced it.
- After the review: the output cascodes are 160 um instead of 250 um, for a fall time under 50 ps on the schematic.
- After the second review: the PTAT detector of bias_ok compares the PTAT unit with 5 uA instead of 7.5 uA, because it sat balanced at 0 C and held bias_ok low at 1.32 V, and the PTAT loop's compensation capacitor is 24 um square instead of 16 um, because the balanced detector had been adding to it.
- After the review: the sink mirror is drawn in 20 um fingers (105 and a reference of two) with IMOD_REF twice the difference current, and the buffer's tails in 6 um fingers, which halves the extracted devices of the sink and with them the run time of every bench that holds it.

- After the third review: the cascode bias replica takes four PTAT units from VPP, so it runs at the output cascode's current density over temperature and process, and its clamp diodes are long so that they take no part of that current. The current switch is 120 um instead of 100 um, which keeps node P at 0.2 V or more at ss and 70 C.
- After the third review: the drain-matching amplifier of the sink has a 12u/3u pair over 4u/4u loads in place of 4u/1u over 2u/2u.
- After the third review: the PTAT start-up is continuous, a threshold current less the loop's own diode current, so it never cycles at a low supply; its input pair is 32u/2u and its capacitor 70 um square, which holds the TFCS step residual under 0.1% at ff, wcs passives and 70 C.
- After the third review: the TFCS loop has eight diodes against 128 (V_T ln16) and a 24u/3u pair, which lowers its regulation floor at ss and 0 C to about 0.985 V and the spread of I_TF from 2.5 to 0.9%.
- After the third review: the fine supply detector and the V_BE guard of bias_ok are replaced by a supply supervisor, a Brokaw cell of 16 against 64 npn13G2 on a fraction of VDD, whose trip rests on npn13G2 matching and a resistor ratio.
- For the fall time at ss, 70 C and the low supplies: the buffer's first tail is mirrored 21:1 over a 130u pair with 100 Ohm loads, and the second 49:1 over a 70u pair, so the low switch gate falls to about 0.3 V there and the on switch lets go early in the gate edge. The eye bench now reads the worst settled edge, with three equal bits on both sides.

## Use

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45 with the XSPICE d_cosim code model and ivlng, Icarus Verilog, KLayout, Magic and netgen, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy and pytest (matplotlib for `make datasheet`), and the IHP SG13G2 PDK under `$PDK_ROOT`.

| Command | Does |
|---|---|
| `make` | builds the calibration logic and draws the core, the views that every bench takes |
| `make top` | runs the whole-circuit bench at the typical corner |
| `make layout` | draws the core (`layout/core.py` in KLayout) into `build/layout/` |
| `make layout-png` | redraws the pictures of the core in `doc/` |
| `make ties` | holds every part of N+ active in PWell of the core to 20 um from a substrate tie (rule LU.b, `layout/ties.py`) |
| `make check` | runs the tests, draws the core, runs `make ties` and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings` | runs each block's shortest bench once at the crossings of the supply, temperature and process ranges (outside CI) and writes `doc/crossings.md` |
| `make model-parameters` | runs the model bench at typical and copies its parameters to `model/model_parameters.svh`, which the RTL bench and the records use |
| `make cal-records` | calibrates the real-number model over 1000 seeded draws of resistor spread and offsets at 0, 30 and 70 C, and sets its Imod(T) beside the transistors' at typical, in `doc/records.md` (outside CI) |
| `make flow` | runs the kit's stock OpenROAD flow on `cal_sar` (`flow/run.sh`, 10 MHz clock, 5% derate, slow and fast Liberty) into `build/flow/`, then times the routed block one corner at a time and prints violations, derate and slack |
| `make datasheet` | writes `doc/datasheet.md`, its plots and the table above from the last sign-off run in `build/signoff` |

`make` is the main command and `make check` the test command, and CI runs both in that order. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

The last run of `.ci/run` on a clean clone (commit d906cb8) took 2007 s (33.5 minutes) of wall time on 8 cores and was green (SIGNOFF PASS and SIGNOFF OPEN, exit 0). Runs of 78d637d, 8766ea5 and 01b4b82, with the same circuits but for the buffer's second pair-row tie strip, took 1566 s, 1477 s and 1704 s, and one of b4d90b2, before the larger input buffer and the eye run at ss and 70 C, 1361 s. Every bench that holds the core now simulates the larger extracted buffer, and the steps that brought the run time down before (the relative tolerance of the search-heavy benches, DC sweeps in place of operating points found from nothing, and coarser steps where a bench is idle) are in `doc/notes.md` under "Bench run time, second pass". The wall time has moved by up to 28% from run to run on this machine, so a run can pass 30 minutes. The tie strip did not slow the benches: the eye bench at typical took 225.6 s on d906cb8 and 232.4 s on its parent, run side by side (`signoff sim signoff/watdrive.toml eye --corner typical`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE with the reason for each size beside the device |
| `rtl/` | `cal_sar.sv`, the calibration logic, and its make fragment |
| `model/` | the real-number model `watdrive_model.sv`, its parameters at typical, the bench that calibrates it, the records bench and their make fragment |
| `benches/` | ngspice benches, the VCSEL bench model, the PRBS7 and CML source models, measurement scripts |
| `layout/` | `core.py`, the klayout.db script that draws the input buffer, current switch and modulation sink, and `ties.py`, which measures their distance from N+ active to a substrate tie |
| `signoff/` | the configurations (`watdrive.toml` of kind models, `core.toml` of kind analog for the drawn core), the locked limits copy and the pending list |
| `flow/` | the OpenROAD configuration, SDC and scripts of the calibration logic, and the reader of the flow's reports |
| `crossings/` | the configuration and script of the crossing runs |
| `tests/` | pytest for the measurement scripts and the VCSEL model, the Icarus bench of the logic, and the planted faults |
| `doc/` | datasheet and its generator, design review table, design notes, calibration records, crossing runs and pictures of the drawn core |
