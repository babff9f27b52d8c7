#!/usr/bin/env python3
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import model  # noqa: E402

CALIBRATION_CELSIUS = (0, 30, 70)
LAW_CELSIUS = tuple(range(0, 71, 5))
FIELDS = ("draw", "calibration_celsius", "spread", "ptat_offset_mv", "tfcs_offset_mv", "comparator_offset_mv",
          "code", "tf_error_pct", "imod_rise_ma")
TF_ERROR_LIMIT = 3.0
RISE_LIMITS = (1.7, 2.3)
TYPICAL_RUN = ROOT / "build" / "signoff" / "watdrive.sim.model" / "spec" / "model" / "typical"


class RecordError(Exception):
    pass


def read_records(text):
    """Rows of the model's calibration records, as dicts, from the lines that cal_records prints."""
    rows = []
    for line in re.findall(r"(?m)^record .*$", text):
        words = line.split()[1:]
        if len(words) != len(FIELDS):
            raise RecordError(f"record line with {len(words)} fields: {line[:80]!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"unreadable record line: {line[:80]!r}") from None
        if not all(map(math.isfinite, values)):
            raise RecordError(f"record line that is not finite: {line[:80]!r}")
        rows.append(dict(zip(FIELDS, values)))
    if not rows:
        raise RecordError("no record lines")
    return rows


def summary(values, low, high):
    values = np.asarray(values)
    outside = int(np.sum((values < low) | (values > high)))
    return {"count": len(values), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)) if len(values) > 1 else 0.0,
            "min": float(values.min()), "max": float(values.max()), "outside": outside}


def distribution_table(rows):
    lines = ["| Calibrated at | Draws | TFCS error mean, sigma, % | TFCS error min to max, % | Outside ±3% "
             "| Imod rise mean, sigma, mA | Imod rise min to max, mA | Outside 1.7 to 2.3 mA |",
             "|---|---|---|---|---|---|---|---|"]
    for celsius in CALIBRATION_CELSIUS:
        chosen = [row for row in rows if row["calibration_celsius"] == celsius]
        if not chosen:
            raise RecordError(f"no records calibrated at {celsius} C")
        error = summary([row["tf_error_pct"] for row in chosen], -TF_ERROR_LIMIT, TF_ERROR_LIMIT)
        rise = summary([row["imod_rise_ma"] for row in chosen], *RISE_LIMITS)
        lines.append(f"| {celsius} C | {error['count']} | {error['mean']:.3f}, {error['sigma']:.3f} "
                     f"| {error['min']:.3f} to {error['max']:.3f} | {error['outside']} "
                     f"| {rise['mean']:.4f}, {rise['sigma']:.4f} | {rise['min']:.4f} to {rise['max']:.4f} | {rise['outside']} |")
    return "\n".join(lines)


def read_model_law(path):
    """{celsius: Imod in mA} of the model from the model bench's model_law.txt."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    law = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        try:
            law[int(words[0])] = float(words[1])
        except (IndexError, ValueError):
            raise RecordError(f"unreadable line in {path.name}: {line[:80]!r}") from None
    if set(law) != set(LAW_CELSIUS):
        raise RecordError(f"{path.name} holds {sorted(law)} C, not 0 to 70 C in 5 C steps")
    return law


def transistor_law(run, code):
    """{celsius: Imod in mA} of the transistors at the held code, 0 to 70 C in 5 C steps, simulated here."""
    folder = ROOT / "build" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's OSDI models load from the start-up file that signoff wrote for the run
    startup = run.parents[2] / "spice" / ".spiceinit"
    if not startup.is_file():
        raise RecordError(f"{startup} is missing")
    shutil.copyfile(startup, folder / ".spiceinit")
    stdcells = cal.stdcell_netlist()
    arguments = (ROOT, run / "header.spice", run / "cells.spice", stdcells, code, 30)
    try:
        measured, _ = model.held_law(folder, cal.held_deck, arguments, LAW_CELSIUS)
    except (model.BenchError, cal.BenchError) as error:
        raise RecordError(str(error)) from None
    law = {celsius: imod * 1e3 for celsius, (imod, _) in measured.items()}
    return law


def law_table(model, transistors):
    lines = ["| Temperature, C | Model Imod, mA | Transistor Imod, mA | Model error, % |", "|---|---|---|---|"]
    for celsius in LAW_CELSIUS:
        error = 100 * (model[celsius] - transistors[celsius]) / transistors[celsius]
        lines.append(f"| {celsius} | {model[celsius]:.4f} | {transistors[celsius]:.4f} | {error:+.2f} |")
    return "\n".join(lines)


def transistor_code(run):
    log = (run / "blocks.log").read_text() if (run / "blocks.log").is_file() else ""
    codes = re.findall(r"(?m)^transistor_code = (\d+)\s*$", log)
    if len(codes) != 1:
        raise RecordError(f"{run / 'blocks.log'} gives no trim code of the transistors")
    return int(codes[0])


def main():
    if len(sys.argv) != 3:
        raise RecordError("usage: records.py CAL_RECORDS_LOG OUTPUT_MD")
    log_path, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not log_path.is_file():
        raise RecordError(f"{log_path} is missing")
    rows = read_records(log_path.read_text())
    model = read_model_law(TYPICAL_RUN / "model_law.txt")
    code = transistor_code(TYPICAL_RUN)
    transistors = transistor_law(TYPICAL_RUN, code)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    state = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    draws = len(rows) // len(CALIBRATION_CELSIUS)
    text = f"""<!-- Generated by `make cal-records` (model/records.py); do not edit. -->
# Calibration records

These records come from the real-number model (`model/watdrive_model.sv` with `rtl/cal_sar.sv`), run by `make cal-records` on {state}, with the parameters of the typical corner in `model/model_parameters.svh`. Each of {draws} seeded draws (`model/cal_records.sv`) takes a resistor spread uniform from 0.9 to 1.1 of typical (the kit's bcs to wcs sheet resistance of rppd), offsets of the PTAT and TFCS loops with one sigma of 1.71 and 2.10 mV, and a comparator offset with one sigma of 1.48 mV. The model calibrates at 0, 30 and 70 C with the SAR and holds its code. The TFCS error is the delivered copy over its share against IREF after calibration, and the Imod rise is Imod at 70 C less Imod at 0 C with the code held. The loop offsets come from the transistors' mismatch: the law bench's 20 typical samples at code 28 spread I_P by 1.75% and I_TF by 1.18% (one sigma), each taken as one offset beside V_T ln N of its loop, so every device of a loop is in it. Mismatch of the mirrors and the sink is not drawn, so Imod spreads less here than on the transistors in mismatch (cal bench, 20 samples: the Imod rise 1.89 to 2.01 mA at slow_cold and 2.03 to 2.17 mA at fast_hot, Imod at 0 C 3.8% one sigma at both).

{distribution_table(rows)}

## Imod against temperature at typical

The model calibrated at 30 C (code from the model bench at typical) and the transistors at code {code}, the trim that the model bench finds on the transistors at typical. The transistor column comes from the cal bench's held-code deck (extracted core, schematic loops, VCSEL model), one operating point a temperature and data level, simulated by `make cal-records`.

{law_table(model, transistors)}
"""
    output.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, cal.BenchError, OSError, KeyError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
