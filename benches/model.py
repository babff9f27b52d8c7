#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal  # noqa: E402
import damping_fit  # noqa: E402

IREF = 30e-6
CODES = (0, 32, 63)
CELSIUS = (0, 30, 70)
BOLTZMANN_OVER_Q = 8.617333e-5
KELVIN = 273.15
REFERENCE_CELSIUS = 30.0
# the TFCS loop's 128 diodes against eight
TFCS_LN_RATIO = math.log(16)
# laser cathode about 1.9 V below VDDH with Imod and Ibias flowing
CATHODE_DROP = 1.9

# operating-point probes of the loops and the bias chain
PROBES = {
    "i_p": "@n.xptat.xmpb.nsg13_lv_pmos[ids]",
    "i_tf": "@n.xtfcs.xmtb.nsg13_lv_pmos[ids]",
    "copy_p": "@n.xchain.xmns.nsg13_lv_nmos[ids]",
    "copy_tf": "@n.xchain.xmtd.nsg13_lv_pmos[ids]",
    "difference": "@n.xchain.xmdd.nsg13_lv_pmos[ids]",
}
VOLTAGES = {"v_rp": "v(xptat.e8)", "v_be": "v(xtfcs.va)", "v_cal": "v(itf_pin)", "v_ref": "v(iref_pin)"}
CURRENTS = {"imod_ref": "i(vimod)", "i_cal": "i(vcal)", "imod": "i(vout)", "ibias": "i(vout_bias)"}
COLUMNS = list(PROBES) + list(VOLTAGES) + list(CURRENTS)
MODEL_FILES = ("watdrive_model.sv", "model_bench.sv")
LAW_STEP = 5


class BenchError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + KELVIN)


# BLOCK RUNS
def code_sources():
    lines = []
    for bit in range(6):
        lines.append(f"vt{bit} t{bit}_src 0 {{vdd*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))}}")
        lines.append(f"rt{bit} t{bit}_src t{bit} 1k")
    return "\n".join(lines)


def blocks_deck(root, header, netlist, corner):
    vectors = list(PROBES.values()) + list(VOLTAGES.values()) + list(CURRENTS.values())
    lets = [f"let column{index} = abs({vector})" for index, vector in enumerate(vectors)]
    line = " ".join(f"$&column{index}" for index in range(len(vectors)))
    points = []
    for code in CODES:
        points += [f"alterparam code = {code}", "reset", f"foreach celsius {' '.join(map(str, CELSIUS))}",
                   "option temp=$celsius", "op", *lets, f'echo "point {code} $celsius {line}"', "end"]
    body = "\n".join(points)
    return f"""watdrive model block runs
.include {header}
.include {netlist}
{cal.core_subcircuit((root / 'circuits' / 'core.spice').read_text())}
* 1 TOhm from every node to ground, as in the buffer bench, for the extracted sink's rppd segments
.option rshunt=1e12
.param code=32 steer=1

* SUPPLIES AND CODE
vdd vdd 0 {{vdd}}
vddh vddh 0 {{vdd33}}
{code_sources()}

* LOOPS, BIAS CHAIN AND COMPARATOR
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xchain vdd 0 vpp vpt imod_chain ibias_ref itf_cal bias_ok bias_chain
vimod imod_chain imod_ref 0
vcal itf_cal itf_pin 0
iref 0 iref_pin 30u
xcomparator vdd 0 itf_pin iref_pin 0 cmp comparator

* DATA HIGH, OR BALANCED FOR THE BUFFER RESPONSE
* 50 Ohm a side at the CML source's levels
vsourcep sourcep 0 dc {{vdd - 0.075*(1 - steer)}} ac 0.5
vsourcen sourcen 0 dc {{vdd - 0.15*steer - 0.075*(1 - steer)}} ac 0.5 180
rsourcep sourcep dp 50
rsourcen sourcen dn 50
cdrivep dp 0 30f
cdriven dn 0 30f

* OUTPUT STAGE INTO THE CATHODE LEVEL
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
xbias vddh 0 ibias_ref out_bias bias_sink
vout out 0 {{vdd33 - {CATHODE_DROP}}}
vout_bias out_bias 0 {{vdd33 - {CATHODE_DROP}}}

.control
{body}
alterparam code = 32
alterparam steer = 0
reset
option temp={corner:g}
op
ac dec 50 10meg 50g
let response = v(xcore.gatep) - v(xcore.gaten)
wrdata buffer_response.txt response

* TRIM OF THE TRANSISTORS
* The SAR's rule at the operating point: each bit stays while the preamplifier still finds the
* compared copy above IREF.
alterparam steer = 1
setplot const
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  alterparam code = $&trial
  reset
  option temp={corner:g}
  op
  if v(xcomparator.pre_p) gt v(xcomparator.pre_n)
    set code = $&trial
  end
end
echo "transistor_code = $code"
.endc
.end
"""


def read_points(log):
    """{code: {celsius: {column: value}}} from the lines that the block runs echo."""
    sweeps = {}
    for line in re.findall(r"(?m)^point .*$", log):
        words = line.split()
        try:
            code, celsius = int(words[1]), round(float(words[2]))
            values = [float(word) for word in words[3:]]
        except (IndexError, ValueError):
            raise BenchError(f"unreadable point line: {line[:80]!r}") from None
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise BenchError(f"point line with {len(values)} values, not {len(COLUMNS)}: {line[:80]!r}")
        sweeps.setdefault(code, {})[celsius] = dict(zip(COLUMNS, values))
    for code in CODES:
        for celsius in CELSIUS:
            if celsius not in sweeps.get(code, {}):
                raise BenchError(f"the block runs gave no operating point at code {code} and {celsius} C")
    return sweeps


def fit_parameters(sweeps):
    """The model's parameters from the block runs, {code: {celsius: {column: value}}}."""
    points = [(code, celsius, sweeps[code][celsius]) for code in CODES for celsius in CELSIUS]
    parameters = {}

    # trimmed resistance, R(code, T) = (R0 + code R_STEP)(1 + TC1 dT + TC2 dT^2)
    r_p = {(code, celsius): point["v_rp"] / point["i_p"] for code, celsius, point in points}
    at_reference = [r_p[code, REFERENCE_CELSIUS] for code in CODES]
    step, fixed = np.polyfit(CODES, at_reference, 1)
    parameters["R_P_FIXED"], parameters["R_P_STEP"] = fixed, step
    ratios = [(celsius - REFERENCE_CELSIUS, r_p[code, celsius] / (fixed + step * code)) for code, celsius, _ in points]
    offsets = np.array([dt for dt, _ in ratios])
    tc2, tc1, _ = np.polyfit(offsets, [ratio for _, ratio in ratios], 2)
    parameters["TC1"], parameters["TC2"] = tc1, tc2

    def resistance(code, celsius):
        dt = celsius - REFERENCE_CELSIUS
        return (fixed + step * code) * (1 + tc1 * dt + tc2 * dt * dt)

    # PTAT loop, I_P = (V_T ln(N) + V_OS) / R_P, the offset standing for the amplifier and the Early effect
    rows = [[thermal_voltage(celsius), 1.0] for _, celsius, _ in points]
    target = [point["i_p"] * resistance(code, celsius) for code, celsius, point in points]
    (ln_ratio, offset), *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    parameters["PTAT_LN_RATIO"], parameters["PTAT_OFFSET"] = ln_ratio, offset

    # base-emitter voltage of the TFCS loop's single diode at code 32, quadratic in temperature
    middle = sweeps[32]
    vbe = [middle[celsius]["v_be"] for celsius in CELSIUS]
    vbe_c, vbe_b, vbe_a = np.polyfit([celsius - REFERENCE_CELSIUS for celsius in CELSIUS], vbe, 2)
    parameters["VBE_0"], parameters["VBE_1"], parameters["VBE_2"] = vbe_a, vbe_b, vbe_c

    # TFCS loop, I_TF = V_BE / R_A + V_T ln16 / R_B, with R_A and R_B fixed multiples of R_P
    rows = [[point["v_be"], thermal_voltage(celsius) * TFCS_LN_RATIO] for code, celsius, point in points]
    target = [point["i_tf"] * resistance(code, celsius) for code, celsius, point in points]
    (inverse_a, inverse_b), *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    if inverse_a <= 0 or inverse_b <= 0:
        raise BenchError("the TFCS fit gave a resistance ratio that is not positive")
    parameters["R_A_RATIO"], parameters["R_B_RATIO"] = 1 / inverse_a, 1 / inverse_b

    # mirror gains into the difference, the modulation sink and the bias sink
    mean = lambda values: float(np.mean(values))  # noqa: E731
    gain_tc, gain = np.polyfit([celsius - REFERENCE_CELSIUS for _, celsius, _ in points],
                               [point["copy_p"] / point["i_p"] for _, _, point in points], 1)
    parameters["GAIN_P"], parameters["GAIN_P_TC"] = gain, gain_tc / gain
    parameters["GAIN_TF"] = mean([point["copy_tf"] / point["i_tf"] for _, _, point in points])
    parameters["GAIN_CAL"] = mean([point["i_cal"] / point["i_tf"] for _, _, point in points])
    parameters["GAIN_MOD"] = mean([point["imod"] / point["difference"] for _, _, point in points])
    parameters["BIAS_RATIO"] = mean([point["imod"] / point["ibias"] for _, _, point in points])
    parameters["COMPARE_LOAD"] = mean([point["v_ref"] / IREF for _, _, point in points])
    parameters["LOAD_RATIO"] = mean([(point["v_cal"] / point["i_cal"]) / (point["v_ref"] / IREF) for _, _, point in points])
    return parameters


def buffer_parameters(folder):
    try:
        frequency, response = damping_fit.load(folder / "buffer_response.txt")
        damping, natural, _ = damping_fit.fit_two_pole(frequency, response)
    except damping_fit.FitError as error:
        raise BenchError(f"buffer response: {error}") from None
    return {"BUFFER_DAMPING": damping, "BUFFER_NATURAL_HZ": natural}


def transistor_code(log):
    codes = re.findall(r"(?m)^transistor_code = (\d+)\s*$", log)
    if len(codes) != 1 or not 0 <= int(codes[0]) <= 63:
        raise BenchError("the block runs printed no trim code of the transistors")
    return int(codes[0])


def transistor_law(log, celsius_points):
    """{celsius: (Imod, Ibias)} from the held deck, Imod as OUT with data high less data low."""
    points = cal.read_points(log)
    law = {}
    for celsius in celsius_points:
        if (celsius, 0) not in points or (celsius, 1) not in points:
            raise BenchError(f"the held deck gave no operating point at {celsius} C")
        low, high = points[celsius, 0][0], points[celsius, 1][0]
        law[celsius] = (high - low, low)
    if not all(imod > 0 and ibias > 0 for imod, ibias in law.values()):
        raise BenchError(f"the held deck gave a current that is not positive: {law}")
    return law


def held_law(folder, make_deck, arguments, celsius_points):
    """transistor_law of the held deck, and the number of decks run.

    A deck that fails is run once more with the temperatures in the other order, and the bench fails
    if that one fails too. Each point of the held deck is now found afresh, so the second run is kept
    as a guard against a point that converges only in one order."""
    orders = (tuple(celsius_points), tuple(celsius_points)[::-1])
    for attempt, order in enumerate(orders, start=1):
        try:
            log = cal.simulate(folder, f"held_{attempt}", make_deck(*arguments, order))
        except cal.BenchError:
            if attempt == len(orders):
                raise
            continue
        return transistor_law(log, celsius_points), attempt


# MODEL IN ICARUS
def parameter_file(parameters, corner_name):
    pairs = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    return (f"// Generated by benches/model.py from the block runs at the {corner_name} corner; do not edit.\n"
            f"`define MODEL_PARAMETERS {pairs}\n")


def run_model(root, folder, parameters, celsius):
    (folder / "model_parameters.svh").write_text(parameter_file(parameters, os.environ["SIGNOFF_CORNER"]))
    sources = [str(root / "rtl" / "cal_sar.sv")] + [str(root / "model" / name) for name in MODEL_FILES]
    image = folder / "model_bench.vvp"
    for command in (["iverilog", "-g2012", "-I", str(folder), "-s", "model_bench", "-o", str(image), *sources],
                    ["vvp", "-n", str(image), f"+celsius={celsius:g}"]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{Path(command[0]).name}.log").write_text(log)
        if done.returncode != 0 or re.search(r"(?m)^(ERROR|FATAL)|error:", log):
            raise BenchError(f"{command[0]} failed, see {folder / (Path(command[0]).name + '.log')}")
    return log


def model_law(log):
    """{celsius: (Imod, Ibias)} and the code from the model bench's lines."""
    law = {}
    for line in re.findall(r"(?m)^law .*$", log):
        words = line.split()
        try:
            law[int(words[1])] = (float(words[2]), float(words[3]))
        except (IndexError, ValueError):
            raise BenchError(f"unreadable law line: {line[:80]!r}") from None
    expected = set(range(0, 71, LAW_STEP))
    if set(law) != expected:
        raise BenchError(f"the model printed its law at {sorted(law)} C, not 0 to 70 C in {LAW_STEP} C steps")
    codes = re.findall(r"(?m)^code = (\d+)\s*$", log)
    if len(codes) != 1:
        raise BenchError("the model printed no code")
    return law, int(codes[0])


def figures(model, transistors):
    errors = [abs(model[celsius][0] - transistors[celsius][0]) / transistors[celsius][0] for celsius in CELSIUS]
    return {
        "imod_error_pct": 100 * max(errors),
        "imod_rise_ma": (model[70][0] - model[0][0]) * 1e3,
    }


def law_table(model, transistors):
    lines = ["# celsius imod_model_ma ibias_model_ma imod_transistor_ma ibias_transistor_ma"]
    for celsius in sorted(model):
        imod, ibias = model[celsius]
        measured = transistors.get(celsius, (math.nan, math.nan))
        lines.append(f"{celsius} {imod * 1e3:.5f} {ibias * 1e3:.5f} {measured[0] * 1e3:.5f} {measured[1] * 1e3:.5f}")
    return "\n".join(lines) + "\n"


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = float(os.environ["SIGNOFF_TEMP"])
    stdcells = cal.stdcell_netlist()

    log = cal.simulate(folder, "blocks", blocks_deck(root, header, netlist, corner))
    parameters = fit_parameters(read_points(log))
    parameters.update(buffer_parameters(folder))
    code = transistor_code(log)

    transistors, decks = held_law(folder, cal.held_deck, (root, header, netlist, stdcells, code, corner), CELSIUS)

    model, model_code = model_law(run_model(root, folder, parameters, corner))
    (folder / "model_law.txt").write_text(law_table(model, transistors))
    print(f"code_transistors = {code}")
    print(f"held_decks = {decks}")
    print(f"code_model = {model_code}")
    for celsius in CELSIUS:
        print(f"imod_{celsius}c_model_ma = {model[celsius][0] * 1e3:.5g}")
        print(f"imod_{celsius}c_transistors_ma = {transistors[celsius][0] * 1e3:.5g}")
    for name, value in figures(model, transistors).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cal.BenchError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
