#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

PROBE = "@n.xchain.xmtd.nsg13_lv_pmos[ids]"


class BenchError(Exception):
    pass


def found_code(log):
    """The trim code that the search printed last."""
    values = re.findall(r"(?m)^code = (\S+)\s*$", log)
    if not values:
        raise BenchError("the calibration run printed no code")
    try:
        code = float(values[-1])
    except ValueError:
        raise BenchError(f"the calibration run printed a code that is no number: {values[-1]!r}") from None
    if code != int(code) or not 0 <= code <= 63:
        raise BenchError(f"the calibration run printed code {values[-1]}, which is no 6-bit code")
    return int(code)


def temperatures(corner):
    return sorted({0, round(corner), 70})


def control(corner):
    lines = [".control", f"save i(vout_probe) {PROBE}", f"foreach celsius {' '.join(map(str, temperatures(corner)))}", "option temp=$celsius"]
    for level in (0, 1):
        lines += [f"alter vdata dc = {level}", "op", "let out_current = i(vout_probe)", f"let held_copy = {PROBE}",
                  f'echo "point $celsius {level} $&out_current $&held_copy"']
    return "\n".join(lines + ["end", ".endc", ""])


def held_deck(deck, code, corner):
    """The deck with the code held, steady supplies, the logic's outputs tied low and operating points in place of the search.

    Operating points are taken one at a time, because a DC sweep carries a failed point into the next.
    The co-simulated SAR is replaced by tied outputs, because it takes one analysis a session. It draws
    no mismatch, so the analog devices keep the draw of the calibration run.
    """
    if deck.count(".control") != 1 or deck.count(".endc") != 1:
        raise BenchError("the calibration deck has no single .control block")
    body = re.sub(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n", "", deck)
    for supply, level in (("vdd", "vdd"), ("vddh", "vdd33")):
        body, count = re.subn(rf"(?mi)^{supply} {supply} 0 pwl\(.*$", f"{supply} {supply} 0 {{{level}}}", body)
        if count != 1:
            raise BenchError(f"the calibration deck has no single ramped supply {supply}")

    models = re.findall(r"(?mi)^\.model\s+(\S+)\s+d_cosim\b.*$", body)
    if len(models) != 1:
        raise BenchError("the calibration deck has no single d_cosim model")
    pattern = rf"(?mi)^a\S*\s+\[[^\]]*\]\s+\[([^\]]*)\]\s+{re.escape(models[0])}\s*$"
    outputs = re.findall(pattern, body)
    if len(outputs) != 1:
        raise BenchError("the calibration deck has no single co-simulated instance")
    tied = "".join(f"aheld_{node} {node} held_low\n" for node in outputs[0].split()) + ".model held_low d_pulldown"
    body = re.sub(pattern, lambda match: tied, body)
    body = re.sub(r"(?mi)^\.model\s+\S+\s+d_cosim\b.*\n", "", body)

    held = " ".join(f"held{bit}={code >> bit & 1}" for bit in range(6))
    # The bridges and latches of the logic alternate with the analog solution while gmin steps, so allow more passes.
    options = ".option maxopalter=100 maxevtiter=100"
    body, ends = re.subn(r"(?mi)^\.end\s*$", lambda match: f"{options}\n.param hold=1 {held}\n{control(corner)}.end", body)
    if ends != 1:
        raise BenchError("the calibration deck has no single .end")
    return body


def read_points(log):
    """{(celsius, data level): (OUT current, delivered TFCS copy)} from the lines that the held deck echoes."""
    points = {}
    for line in re.findall(r"(?m)^point .*$", log):
        words = line.split()
        try:
            celsius, level, current, copy = int(words[1]), int(words[2]), float(words[3]), float(words[4])
        except (IndexError, ValueError):
            raise BenchError(f"unreadable point line: {line[:80]!r}") from None
        points[celsius, level] = (current, copy)
    return points


def figures(points, corner):
    wanted = [(celsius, level) for celsius in temperatures(corner) for level in (0, 1)]
    if missing := [point for point in wanted if point not in points]:
        raise BenchError(f"the held deck gave no operating point at {missing[0][0]} C with data {missing[0][1]}")
    imod = {celsius: points[celsius, 1][0] - points[celsius, 0][0] for celsius in temperatures(corner)}
    return {
        "imod_0c_ma": imod[0] * 1e3,
        "imod_70c_ma": imod[70] * 1e3,
        "imod_rise_ma": (imod[70] - imod[0]) * 1e3,
        "itf_held_ua": abs(points[round(corner), 1][1]) * 1e6,
    }


# The co-simulated SAR cannot take a second analysis in one ngspice session, so the operating points
# at 0 and 70 C run as a second session of the same deck, same models and same mismatch seed.
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = float(os.environ["SIGNOFF_TEMP"])
    code = found_code((folder / "run.log").read_text())
    (folder / "points.sp").write_text(held_deck((folder / "run.sp").read_text(), code, corner))

    done = subprocess.run(["ngspice", "-b", "points.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "points.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|aborted|Timestep too small", log):
        raise BenchError(f"the held-code operating points failed, see {folder / 'points.log'}")

    for name, value in figures(read_points(log), corner).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"cal_points: {error}", file=sys.stderr)
        sys.exit(1)
