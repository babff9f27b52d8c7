#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

TEMPERATURES = list(range(0, 71, 10))
CONTROL = """.control
save i(vout_probe) @n.xchain.xmtd.nsg13_lv_pmos[ids]
dc vdata 0 1 1 temp 0 70 10
wrdata points.txt i(vout_probe) @n.xchain.xmtd.nsg13_lv_pmos[ids]
.endc
"""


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


def held_deck(deck, code):
    """The deck with the code held and the search replaced by the DC sweep."""
    if deck.count(".control") != 1 or deck.count(".endc") != 1:
        raise BenchError("the calibration deck has no single .control block")
    held = " ".join(f"held{bit}={code >> bit & 1}" for bit in range(6))
    body = re.sub(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n", "", deck)
    for supply, level in (("vdd", "vdd"), ("vddh", "vdd33")):
        body, count = re.subn(rf"(?mi)^{supply} {supply} 0 pwl\(.*$", f"{supply} {supply} 0 {{{level}}}", body)
        if count != 1:
            raise BenchError(f"the calibration deck has no single ramped supply {supply}")
    # The logic's bridges and latches alternate with the analog solution while gmin steps, so allow more passes.
    body, ends = re.subn(r"(?mi)^\.end\s*$", f".option maxopalter=100 maxevtiter=100\n.param hold=1 {held}\n{CONTROL}.end", body)
    if ends != 1:
        raise BenchError("the calibration deck has no single .end")
    return body


def sweep_figures(rows, temperature):
    """Figures from the rows (vdata, i_out, vdata, i_tf) of the data and temperature sweep."""
    if len(rows) != 2 * len(TEMPERATURES):
        raise BenchError(f"the sweep gave {len(rows)} rows, not {2 * len(TEMPERATURES)}")
    imod, itf = {}, {}
    for index, temp in enumerate(TEMPERATURES):
        low, high = rows[2 * index], rows[2 * index + 1]
        if len(low) != 4 or len(high) != 4 or abs(low[0]) > 1e-9 or abs(high[0] - 1) > 1e-9:
            raise BenchError(f"the sweep rows at {temp} C are not data low then data high")
        imod[temp] = high[1] - low[1]
        itf[temp] = abs(high[3])
    if temperature not in itf:
        raise BenchError(f"the corner temperature {temperature} C is not in the sweep")
    return {
        "imod_0c_ma": imod[0] * 1e3,
        "imod_70c_ma": imod[70] * 1e3,
        "imod_rise_ma": (imod[70] - imod[0]) * 1e3,
        "itf_held_ua": itf[temperature] * 1e6,
    }


def read_rows(text):
    rows = []
    for line in text.strip().split("\n"):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise BenchError(f"unreadable sweep line: {line[:80]!r}") from None
    return rows


# The co-simulated SAR cannot take a second analysis in one ngspice session, so the DC points run
# as a second session of the same deck, same models and same mismatch seed, with the code held.
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    code = found_code((folder / "run.log").read_text())
    (folder / "points.sp").write_text(held_deck((folder / "run.sp").read_text(), code))

    done = subprocess.run(["ngspice", "-b", "points.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "points.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|aborted|Timestep too small", done.stdout + done.stderr):
        raise BenchError(f"the held-code sweep failed, see {folder / 'points.log'}")
    if not (folder / "points.txt").exists():
        raise BenchError("the held-code sweep wrote no points.txt")

    figures = sweep_figures(read_rows((folder / "points.txt").read_text()), round(temperature))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"cal_points: {error}", file=sys.stderr)
        sys.exit(1)
