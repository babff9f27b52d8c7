#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROBE = "@n.xchain.xmtd.nsg13_lv_pmos[ids]"
# ngspice lowercases the paths in a netlist, so the logic's image is copied into the run folder
LOGIC_IMAGE = "cal_sar.vvp"
IREF = 30e-6
# the delivered TFCS copy is three quarters of a loop branch
DELIVERED_SHARE = 0.75
# The held deck must see the same mismatch draw as the search, so the copy it delivers at the
# found code must match the one at the end of the search.
DRAW_AGREEMENT_PCT = 0.2
# The search reads the code and the delivered copy from 3.45 us on, 2.95 us after reset, so DONE must
# have risen 0.1 us before that with the copy settled.
LATEST_DONE_US = 2.85
# data low to high in eight steps of the CML source's level
DATA_STEP = 0.125
DATA_POINTS = 9
# the specified range of VDD
SUPPLY_RANGE = (1.08, 1.32)


class BenchError(Exception):
    pass


def core_subcircuit(text):
    """The core subcircuit alone, without the includes of its leaves, which the sign-off netlist holds."""
    match = re.search(r"(?ms)^\.subckt core\b.*?^\.ends core\b[^\n]*$", text)
    if not match:
        raise BenchError("circuits/core.spice has no core subcircuit")
    return match.group(0)


def includes(root, header, netlist, stdcells, output_stage=False):
    lines = [f".include {header}", f".include {netlist}"]
    if output_stage:
        lines.append(core_subcircuit((root / "circuits" / "core.spice").read_text()))
    lines += [f".include {root / 'circuits' / 'cal_logic.spice'}", f".include {stdcells}"]
    if output_stage:
        lines += [f".include {root / 'benches' / name}" for name in ("vcsel.spice", "cml_source.spice")]
    lines.append(f".include {root / 'benches' / 'cal_circuit.spice'}")
    if output_stage:
        lines.append(f".include {root / 'benches' / 'cal_output.spice'}")
    return "\n".join(lines)


def search_deck(root, header, netlist, stdcells):
    return f"""watdrive calibration search
{includes(root, header, netlist, stdcells)}
.param hold=0 held0=0 held1=0 held2=0 held3=0 held4=0 held5=0

* The search only has to find the code, whose operating points the held deck then solves. At 1e-3
* it takes half the Newton iterations and found the same code and delivered copy in the samples compared.
.option reltol=1e-3

* REFERENCE SIDE OF THE OUTPUT STAGE
* The search reads the compared copy alone and the copies of the difference are cascoded, so the
* output stage loads the chain here by its static levels only. The held deck carries all of it.
xmref imod_ref imod_ref 0 0 sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=6.8p ps=41.36u pd=0.68u
xbias vddh 0 ibias_ref bout bias_sink
xrbload vddh bout 0 rppd w=2u l=7.7u

* SUPPLIES, 1 US RAMP, RESET RELEASED DURING THE RAMP
vdd vdd 0 pwl(0 0 1u {{vdd}})
vddh vddh 0 pwl(0 0 1u {{vdd33}})
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u 1)
brst rst_level 0 v = v(rst_src) * v(vdd)
xrstbuf rst_n rst_level vdd 0 sg13g2_buf_1

* 10 MHZ CLOCK THROUGH A KIT CELL
* 33 periods, to 3.35 us, by when DONE must have risen. The read window after it is then quiet.
vclk clk_src 0 pulse(0 1 50n 0.3n 0.3n 49.7n 100n 33)
bclk clk_level 0 v = v(clk_src) * v(vdd)
xclkbuf clk clk_level vdd 0 sg13g2_buf_2

* CALIBRATION LOGIC
xlogic vdd 0 clk rst_n bias_ok cmp clkc done c0 c1 c2 c3 c4 c5 cal_logic
.model cal_sar d_cosim simulation="ivlng" sim_args=["./{LOGIC_IMAGE}"] delay=100p

.control
save v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) {PROBE}
tran 1n 3.6u 0 10n
meas tran done_at when v(done)=0.6 rise=1
let done_us = (done_at - 0.5e-6) * 1e6
meas tran bit0 find v(t0) at=3.55e-6
meas tran bit1 find v(t1) at=3.55e-6
meas tran bit2 find v(t2) at=3.55e-6
meas tran bit3 find v(t3) at=3.55e-6
meas tran bit4 find v(t4) at=3.55e-6
meas tran bit5 find v(t5) at=3.55e-6
let code = (bit0 gt 0.6) + 2 * (bit1 gt 0.6) + 4 * (bit2 gt 0.6) + 8 * (bit3 gt 0.6) + 16 * (bit4 gt 0.6) + 32 * (bit5 gt 0.6)
meas tran itf avg {PROBE} from=3.45e-6 to=3.6e-6
let itf_ua = abs(itf) * 1e6
wrdata search_code.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(done)
echo "done_us = $&done_us"
echo "code = $&code"
echo "itf_ua = $&itf_ua"
.endc
.end
"""


def temperatures(corner):
    return sorted({0, round(corner), 70})


def held_deck(root, header, netlist, stdcells, code, corner, celsius_points=None, supplies=()):
    """Operating points at the held code: each temperature, then each of `supplies` at the corner temperature."""
    bits = [code >> bit & 1 for bit in range(6)]
    held = " ".join(f"held{bit}={value}" for bit, value in enumerate(bits))

    # Each temperature and supply is found from nothing. At fast_hot a point found from the one before
    # failed through every fallback in 2 of 11 samples, while the same point found afresh converged.
    # reset keeps the sample's draw but takes back every alter and the temperature, so they follow it.
    # Data high is then reached by a DC sweep from data low, which costs a few Newton steps where a
    # second operating point from nothing took as long as the first.
    def both_levels(tag, where, celsius, volts=None):
        lines = ["reset", f"option temp={celsius}"]
        if volts is not None:
            lines += [f"alter vdd dc = {volts}", f"alter vhold dc = {volts}"]
            lines += [f"alter vheld{bit} dc = {value * volts}" for bit, value in enumerate(bits)]
        lines += [f"dc vdata 0 1 {DATA_STEP}", "let out_current = i(vout_probe)", "let node_p = v(xcore.p)",
                  f"let held_copy = {PROBE}"]
        # The kit's OSDI devices keep the parameters of the sweep's last point only, so the chain's copy
        # is read at data high and stands for both levels. The data level does not reach it.
        for level, index in ((0, 0), (1, DATA_POINTS - 1)):
            lines += [f"let out_level = out_current[{index}]", f"let p_level = node_p[{index}]",
                      f'echo "{tag} {where} {level} $&out_level $&held_copy $&p_level"']
        return "\n".join(lines)

    # The code sources follow the supply, as the logic's outputs would.
    supply_body = "\n".join(both_levels("supply", volts, round(corner), volts) for volts in supplies)
    return f"""watdrive calibration at the held code
{includes(root, header, netlist, stdcells, output_stage=True)}
.param hold=1 {held}

* Operating points converge far inside the tolerance, and at 1e-3 they took a third less time with
* every printed digit the same.
.option reltol=1e-3

* STEADY SUPPLIES, LOGIC OUTPUTS TIED LOW
vdd vdd 0 {{vdd}}
vddh vddh 0 {{vdd33}}
rclkc clkc 0 1k
""" + "".join(f"rc{bit} c{bit} 0 1k\n" for bit in range(6)) + f"""
.control
save i(vout_probe) v(xcore.p) {PROBE}
foreach celsius {' '.join(map(str, celsius_points or temperatures(corner)))}
{both_levels("point", "$celsius", "$celsius")}
end
{supply_body}
.endc
.end
"""


def printed(log, name):
    """The last value printed as 'name = number'."""
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if not values:
        raise BenchError(f"the search printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise BenchError(f"the search printed a {name} that is no number: {values[-1]!r}") from None


def search_done(log):
    """DONE's time after reset, which must leave the read window settled."""
    done_us = printed(log, "done_us")
    if not 0 < done_us <= LATEST_DONE_US:
        raise BenchError(f"DONE rose {done_us:.3g} us after reset, outside the search's read window")
    return done_us


def found_code(log):
    code = printed(log, "code")
    if code != int(code) or not 0 <= code <= 63:
        raise BenchError(f"the search printed code {code:g}, which is no 6-bit code")
    return int(code)


def read_points(log, tag="point"):
    """{(where, data level): (OUT current, delivered TFCS copy, node P)} from the lines that the held deck echoes."""
    points = {}
    for line in re.findall(rf"(?m)^{tag} .*$", log):
        words = line.split()
        try:
            where = float(words[1]) if tag == "supply" else int(words[1])
            level, current, copy = int(words[2]), float(words[3]), float(words[4])
            node_p = float(words[5]) if len(words) > 5 else None
        except (IndexError, ValueError):
            raise BenchError(f"unreadable {tag} line: {line[:80]!r}") from None
        if len(words) > 6:
            raise BenchError(f"unreadable {tag} line: {line[:80]!r}")
        points[where, level] = (current, copy, node_p)
    return points


def law_ma(celsius):
    """The specified law, 8.7 mA x T/303.15 K - 2.7 mA."""
    return 8.7 * (celsius + 273.15) / 303.15 - 2.7


def figures(points, corner, searched_ua):
    wanted = [(celsius, level) for celsius in temperatures(corner) for level in (0, 1)]
    if missing := [point for point in wanted if point not in points]:
        raise BenchError(f"the held deck gave no operating point at {missing[0][0]} C with data {missing[0][1]}")
    imod = {celsius: points[celsius, 1][0] - points[celsius, 0][0] for celsius in temperatures(corner)}
    held_ua = abs(points[round(corner), 1][1]) * 1e6
    if abs(held_ua - searched_ua) > DRAW_AGREEMENT_PCT / 100 * searched_ua:
        raise BenchError(f"the held deck delivers {held_ua:.3f} uA against {searched_ua:.3f} uA after the search,"
                         " so the two decks did not draw the same devices")
    errors = [100 * (imod[celsius] * 1e3 - law_ma(celsius)) / law_ma(celsius) for celsius in (0, 70)]
    # Ibias is what OUT takes with data low, at the corner temperature
    ibias = points[round(corner), 0][0]
    if not ibias > 0:
        raise BenchError(f"the held deck gave an Ibias of {ibias:.4g} A at the corner temperature")
    result = {
        "tf_error_pct": 100 * (searched_ua * 1e-6 / DELIVERED_SHARE - IREF) / IREF,
        "imod_0c_ma": imod[0] * 1e3,
        "imod_70c_ma": imod[70] * 1e3,
        "imod_rise_ma": (imod[70] - imod[0]) * 1e3,
        "law_error_pct": max(errors, key=abs),
        "itf_held_ua": held_ua,
        "bias_ratio": imod[round(corner)] / ibias,
    }
    if points[70, 1][2] is not None:
        result["p_70c_v"] = points[70, 1][2]
    return result


def supply_figures(supply_points, points, corner):
    """Imod at each supply of the supply points over Imod at the corner supply, same code and temperature."""
    at_corner = points[round(corner), 1][0] - points[round(corner), 0][0]
    ratios = []
    for volts in sorted({where for where, _ in supply_points}):
        if (volts, 0) not in supply_points or (volts, 1) not in supply_points:
            raise BenchError(f"the held deck gave no operating point at VDD {volts} V")
        ratios.append((volts, (supply_points[volts, 1][0] - supply_points[volts, 0][0]) / at_corner))
    return ratios


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|aborted|timestep too small|simulation interrupted", log):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return log


def stdcell_netlist():
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise BenchError(f"{stdcells} is missing")
    return stdcells


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = float(os.environ["SIGNOFF_TEMP"])
    stdcells = stdcell_netlist()

    shutil.copyfile(root / "build" / "rtl" / LOGIC_IMAGE, folder / LOGIC_IMAGE)
    log = simulate(folder, "search", search_deck(root, header, netlist, stdcells))
    code = found_code(log)
    searched_ua = printed(log, "itf_ua")
    print(f"done_us = {search_done(log):.6g}")
    print(f"code = {code}")

    # The supply points serve a row without mismatch samples, so a sample's run leaves them out.
    supplies = []
    if not os.environ.get("SIGNOFF_SEED"):
        supplies = [volts for volts in SUPPLY_RANGE if abs(volts - float(os.environ["SIGNOFF_VDD"])) > 1e-6]
    log = simulate(folder, "held", held_deck(root, header, netlist, stdcells, code, corner, supplies=supplies))
    points = read_points(log)
    for name, value in figures(points, corner, searched_ua).items():
        print(f"{name} = {value:.6g}")
    for volts, ratio in supply_figures(read_points(log, "supply"), points, corner):
        print(f"imod_line = {ratio:.6g}")
        print(f"imod_line_{round(volts * 100)} = {ratio:.6g}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
