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

All figures come from the transistor schematic (no drawn layout yet) in `signoff run signoff/watdrive.toml`, run on 2026-12-21. The typical corner is tt, 1.2 and 3.3 V, 30 C.

RESULTS_TABLE

## Use

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45 with the XSPICE d_cosim code model and ivlng, Icarus Verilog, Python 3 with numpy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

| Command | Does |
|---|---|
| `make` | builds the calibration logic and runs the whole-circuit bench at the typical corner |
| `make check` | runs the tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make check` is the test command that CI runs. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE with the reason for each size beside the device |
| `rtl/` | `cal_sar.sv`, the calibration logic, and its make fragment |
| `benches/` | ngspice benches, the VCSEL bench model, the PRBS7 and CML source models, measurement scripts |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `tests/` | pytest for the measurement scripts and the VCSEL model, and the Icarus bench of the logic |
| `doc/` | design review table and design notes |
