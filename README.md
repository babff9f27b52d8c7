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

All figures come from the transistor schematics, in the `signoff run signoff/watdrive.toml` of `.ci/run` on a clean clone on 2026-12-21. Corners are typical (tt, 1.2 and 3.3 V, 30 C), slow_cold (ss, 1.08 and 3.0 V, 0 C, passives wcs) and fast_hot (ff, 1.32 and 3.6 V, 70 C, passives bcs). Mismatch runs 20 seeded samples at typical.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Eye opening at 5 Gb/s PRBS7, % of Imod | at least 70 | 97.2 | 96.2 | 97.5 | met on the schematic |
| Imod 20-80% rise at the junction, ps | 1 to 70 | 29.1 | 29.4 | 35.1 | met on the schematic |
| Imod 20-80% fall at the junction, ps | 1 to 70 | 53.4 | 56.4 | 51.9 | met on the schematic |
| Eye opening at 10 Gb/s (stretch), % | at least 40 | 87.2 | 81.9 | 88.5 | met on the schematic |
| Imod rise from 0 to 70 C after calibration, mA | 1.7 to 2.3 | 2.00 | 1.79 | 2.05 | met; 1.90 to 2.10 in 20 samples |
| TFCS after calibration against IREF, % | -3 to 3 | 0.01 | -0.01 | -0.32 | met; -1.35 to 0.75 in 20 samples |
| Calibration time (stretch), us | at most 2 | 1.95 | 2.05 | 1.85 | missed at slow_cold |
| Ibias ripple from 30 mV at 1 MHz on VDD, % | at most 2 | 0.19 | 0.23 | 0.37 | met |
| Imod after a 1 us ramp over the law at code 32 | 0.8 to 1.2 | 0.95 | 0.81 | 1.09 | met; 0.84 to 1.08 in 20 samples |
| Start-up settling, us | 0.5 to 20 | 3.62 | 4.69 | 2.81 | met |
| Power from both rails with PRBS7, mW | at most 80 | 40.0 | | | met |
| Imod at 30 C after calibration, mA | 5.7 to 6.3 | 5.94 | | | met |
| Imod against the law at the corner temperature, % | -10 to 10 | -1.1 | -7.7 | 3.4 | met |
| Imod over Ibias | 5.7 to 6.3 | 5.94 | 6.45 | 5.58 | missed at slow_cold and fast_hot |
| PTAT and TFCS loop phase margin, deg | at least 45 | 53.2, 73.8 | 55.1, 73.6 | 50.7, 75.1 | met |
| Buffer peaking, dB | 0 to 1 | 0 | 0 | 0 | met, also at the lowest input common mode |
| RTL bench failures and unknown outputs after reset | 0 | 0, 0 | | | met (Icarus) |
| Model agreement, model Imod rise, OpenROAD flow | | | | | not built |

Rows of our own:

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| TFCS residual 140 ns after a 16-code step, % | at most 0.1 | 0.044 | 0.082 | 0.016 | met |
| Largest lv device voltage with one rail up, V | at most 1.32 | 1.12 | 1.04 | 1.13 | met |
| I_P and I_TF after the ramp over their settled values | 0.97 to 1.03 | 1.00 | 1.00 | 1.00 | met, also in 20 samples |
| Comparator offset, one sigma of 20 samples, mV | at most 3 | 1.46 | | | met |
| Modulation sink amplifier phase margin, deg | at least 45 | 86.0 | 86.2 | 87.4 | met |
| I_TF at the bias_ok threshold against the corner supply, % | -0.8 to 0.8 | 0.66 | -0.27 | 1.00 | missed at fast_hot |
| VDD where bias_ok rises, V | 0.95 to 1.07 | 1.043 | 1.037 | 1.051 | met; 0.98 to 1.20 in 20 samples, missed |

The start-up rows come from the final `.ci/run`, after the startup, loop and law benches took the real cascode_bias and bias_sink as loads in place of an ideal VCAS source and an hv diode. The rows that are missed, and the parts not yet built, are listed in `signoff/pending` with their reasons. The core is not drawn yet, so no figure comes from an extracted layout. In the eye, buffer, ripple and sink_loop benches the operating point converged only by ngspice's transient fallback (`optran`), which signoff notes in its report.

## Changes from the plan

These were made while designing, and each has its entry in `doc/notes.md`. The changes up to the first cut were reviewed with it (`doc/design_review.rst`, cases 12 to 18). Those made after that review, marked below, have had no independent review yet.

- The PTAT loop uses four diodes against 32 (still 8:1), because one npn13G2 against eight gave 4.2% of I_P in mismatch.
- The modulation sink holds its reference drain at the level of node P with a small amplifier, because node P moves from 0.19 to 0.44 V over the corners and the sink gains about 3% per 100 mV.
- VCAS sits near 1.65 V rather than 1.45 V, so node C is near 0.42 V and the on switch leaves deep triode at the smallest input swing.
- The bias sink's 180 kOhm, 10 pF gate filter is bypassed by a switch for the first 4 to 6.6 us after power-up, so Ibias settles within 0.4% 8 us after the ramp.
- The self-heating of the loop diodes is off, because each runs at 10 uW or less and its thermal node stalled the operating point.
- After the review: the TFCS start-up releases on the loop's own diode current through a replica npn13G2 with hysteresis, in place of PTAT injection.
- After the review: the modulation sink holds its reference as a diode until VCAS passes two hv thresholds, so the laser sees no surge when VDDH arrives after VDD.
- After the review: every copy of the difference in the bias chain is cascoded to one drain voltage, and the delivered TFCS copy is three quarters of a loop branch, which sets the rise from 0 to 70 C near 2 mA. The coarse supply guard compares a fraction of VDD with eight npn13G2 in common centroid.
- After the review: the output cascodes are 160 um instead of 250 um and the second buffer tail carries 7.2 mA, for a fall time under 50 ps on the schematic.

## Use

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45 with the XSPICE d_cosim code model and ivlng, Icarus Verilog, KLayout, Magic and netgen, Python 3 with numpy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

| Command | Does |
|---|---|
| `make` | builds the calibration logic and runs the whole-circuit bench at the typical corner |
| `make layout` | draws the core (`layout/core.py` in KLayout) into `build/layout/` |
| `make layout-png` | redraws the pictures of the core in `doc/` |
| `make check` | runs the tests, draws the core, and runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings` | runs each block's shortest bench once at the crossings of the supply, temperature and process ranges (outside CI) and writes `doc/crossings.md` |

`make check` is the test command that CI runs. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

The last run of `.ci/run` on a clean clone took 10 min 13 s of wall time on 8 cores, of which `make check` took 610 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE with the reason for each size beside the device |
| `rtl/` | `cal_sar.sv`, the calibration logic, and its make fragment |
| `benches/` | ngspice benches, the VCSEL bench model, the PRBS7 and CML source models, measurement scripts |
| `layout/` | `core.py`, the klayout.db script that draws the input buffer, current switch and modulation sink |
| `signoff/` | the configurations (`watdrive.toml` of kind models, `core.toml` of kind analog for the drawn core), the locked limits copy and the pending list |
| `crossings/` | the configuration and script of the crossing runs |
| `tests/` | pytest for the measurement scripts and the VCSEL model, the Icarus bench of the logic, and the planted faults |
| `doc/` | design review table, design notes, crossing runs and pictures of the drawn core |
