#!/usr/bin/env python3
import itertools
import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "cal_sar" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0, "1us": 1e3}


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read it ({error.strerror})") from None


# ROUTING
def route_violations(drc_path, metrics_path):
    # An empty report is the detailed router's answer for a clean design, so the count is
    # compared with the router's own figure in the step's metrics.
    count = 0
    for number, line in enumerate(read_text(drc_path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0] in " \t" and count):
            raise ReportError(f"{drc_path}:{number}: unexpected line {line.strip()!r}")

    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: not JSON ({error.msg})") from None
    errors = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(errors) is not int or errors < 0:
        raise ReportError(f"{metrics_path}: no count under detailedroute__route__drc_errors")
    if errors != count:
        raise ReportError(f"{drc_path} lists {count} violations, {metrics_path} gives {errors}")
    return count


# DERATE
def derate_pct(sdc_path):
    text = read_text(sdc_path).replace("\\\n", " ")
    scopes = {
        "side": ("early", "late"),
        "kind": ("cell_delay", "net_delay"),
        "edge": ("rise", "fall"),
        "path": ("data", "clock"),
    }
    factors = {}
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        found = True
        chosen = {name: [] for name in scopes}
        factor = None
        on_objects = cell_check = False
        for word in words[1:]:
            option = word.lstrip("-")
            named = [name for name, values in scopes.items() if word.startswith("-") and option in values]
            if named:
                chosen[named[0]].append(option)
            elif word == "-cell_check":
                cell_check = True
            elif re.fullmatch(NUMBER, word):
                if factor is not None:
                    raise ReportError(f"{sdc_path}:{number}: two factors in {line.strip()!r}")
                factor = float(word)
            elif word.startswith("-"):
                raise ReportError(f"{sdc_path}:{number}: unknown option {word} in {line.strip()!r}")
            else:
                on_objects = True
        if factor is None:
            raise ReportError(f"{sdc_path}:{number}: no factor in {line.strip()!r}")
        # Derates on named cells or instances only add to the global ones.
        if on_objects or (cell_check and not chosen["kind"]):
            continue
        lists = [chosen[name] or list(values) for name, values in scopes.items()]
        for key in itertools.product(*lists):
            factors[key] = factor

    if not found:
        raise ReportError(f"{sdc_path}: no set_timing_derate")
    margins = []
    for key in itertools.product(*scopes.values()):
        factor = factors.get(key, 1.0)
        margins.append((1.0 - factor if key[0] == "early" else factor - 1.0) * 100)
    return round(min(margins), 6)


# SLACK
def corner_slack(path, corner):
    text = read_text(path)

    names = re.findall(r"^corner (\S+)$", text, re.M)
    if names != [corner]:
        raise ReportError(f"{path}: names corner {names or 'none'}, expected {corner}")
    libraries = re.findall(r"^liberty (\S+)$", text, re.M)
    others = [other for other in CORNERS if other != corner]
    if len(libraries) != 1 or f"_{corner}_" not in libraries[0] \
            or any(f"_{other}_" in libraries[0] for other in others):
        raise ReportError(f"{path}: Liberty {libraries or 'none'} is not the {corner} corner's")
    units = re.findall(r"^\s*time (\S+)$", text, re.M)
    if len(units) != 1 or units[0] not in TIME_UNITS:
        raise ReportError(f"{path}: time unit {units or 'none'} not understood")
    scale = TIME_UNITS[units[0]]
    if not re.search(r"^check_setup clean$", text, re.M):
        raise ReportError(f"{path}: no 'check_setup clean' line, so the constraints were not checked or not clean")

    slacks = {}
    for check, side in (("setup", "max"), ("hold", "min")):
        values = []
        for line in re.findall(rf"^worst slack {side}\b.*$", text, re.M):
            match = re.fullmatch(rf"worst slack {side} ({NUMBER})", line.strip())
            if not match:
                raise ReportError(f"{path}: cannot read {line.strip()!r}")
            values.append(float(match.group(1)) * scale)
        if not values:
            raise ReportError(f"{path}: no 'worst slack {side}' line")
        worst = min(values)
        if not math.isfinite(worst):
            raise ReportError(f"{path}: {check} slack is not finite")
        slacks[check] = worst
    return slacks


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    found = {
        "route_violations": route_violations(reports / "5_route_drc.rpt",
                                             work / "logs" / STAGE / "5_2_route.json"),
        "derate_pct": derate_pct(work / "results" / STAGE / "6_final.sdc"),
    }
    for corner in CORNERS:
        slacks = corner_slack(reports / f"7_timing_{corner}.rpt", corner)
        found[f"{corner}_setup_slack_ns"] = slacks["setup"]
        found[f"{corner}_hold_slack_ns"] = slacks["hold"]
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: report.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if name != "route_violations" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
