#!/usr/bin/env python3
import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import damping_fit  # noqa: E402
import eye_measure  # noqa: E402

COMMAND = "make datasheet"
CORNERS = ("typical", "slow_cold", "fast_hot")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CORE = {"input_buffer", "current_switch", "mod_sink"}
HIERARCHY = {"core", "watdrive"}
README_BEGIN = "<!-- datasheet table: begin, written by make datasheet -->"
README_END = "<!-- datasheet table: end -->"
PLOT_BYTES = 60_000

# NETLISTS OF THE BENCHES THAT RUN NO SPICE
# The model bench compares its model with the cal bench, which holds the extracted core.
OTHER_TOOLS = {"rtl": "Icarus", "flow": "OpenROAD", "model": "model"}
FIGURE_TAGS = {"model.imod_rise_ma": "**model**", "model.imod_error_pct": "**model** against **extracted** core"}

SCHEMATIC_GROUPS = (
    ("loops", {"ptat_loop", "tfcs_loop"}),
    ("bias", {"bias_chain", "bias_sink", "cascode_bias"}),
    ("comparator", {"comparator"}),
)
DRAWN_NAMES = {"input_buffer": "buffer", "current_switch": "switch", "mod_sink": "sink"}

# PINS
PINS = [
    ("VDD", "supply", "Core rail, 1.08 to 1.32 V (1.2 V nominal)"),
    ("VDDH", "supply", "Output rail and VCSEL anode, 3.0 to 3.6 V (3.3 V nominal)"),
    ("VSS", "supply", "Ground"),
    ("DP, DN", "input", "CML data from the serializer, at least 300 mVppd, common mode from VDD - 0.25 V to VDD. Gate inputs with no termination in the macro"),
    ("OUT", "output", "Open-drain sink of Imod + Ibias, to the cathode of a common-anode VCSEL through the pad"),
    ("IREF", "input", "Calibration reference, 30 uA sourced into the pin, which sits near 0.54 V (below 0.7 V)"),
    ("CLK", "input", "10 MHz calibration clock, 1.2 V CMOS"),
    ("RST_N", "input", "Active-low reset. The SAR starts once RST_N is high and bias_ok has been high for two clocks"),
    ("DONE", "output", "High when the calibration has ended. The code is held from then on"),
    ("CODE0 to CODE5", "output", "Trim code, 32 during reset. Each bit drives the trim switches of both loops"),
]


class DatasheetError(Exception):
    pass


class PlotMissing(Exception):
    pass


# CONFIGURATION
def read_config(path, root=ROOT):
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    for spec in config.get("spec", []):
        spec["source"] = path.relative_to(root).as_posix() if path.is_relative_to(root) else str(path)
    if "include" in config:
        included = read_config(root / config["include"], root)
        for key in ("spec", "corner", "bench", "cell"):
            config[key] = included.get(key, []) + config.get(key, [])
        for key, value in included.items():
            config.setdefault(key, value)
    return config


def configuration_name(path):
    return tomllib.loads(path.read_text()).get("name", path.stem)


# VALUES
def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, _netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {value!r} is no number") from None
        if not math.isfinite(number_value) or not row or not where:
            raise DatasheetError(f"{path}, line {number}: empty row, empty place or a value that is not finite")
        values.append({"row": row, "value": number_value, "unit": unit, **parse_where(where)})
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def parse_where(where):
    """'typical', 'typical sample 3', 'fast_hot vdd=1.08 vdd33=3.0', 'typical, sigma of 20 samples'."""
    place, _, statistic = where.partition(",")
    words = place.split()
    if not words:
        raise DatasheetError(f"no corner in {where!r}")
    sample = None
    if len(words) >= 3 and words[1] == "sample":
        try:
            sample = int(words[2])
        except ValueError:
            raise DatasheetError(f"unreadable sample number in {where!r}") from None
        words = [words[0]] + words[3:]
    if any("=" not in word for word in words[1:]):
        raise DatasheetError(f"unreadable place {where!r}")
    return {"corner": words[0], "sample": sample, "at": " ".join(words[1:]), "statistic": statistic.strip()}


def margin(value, spec):
    """Distance to the nearer limit, negative outside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return min(distances)


def worst(values, spec):
    if not values:
        raise DatasheetError(f"no values for row {spec['name']}")
    return min(values, key=lambda value: margin(value, spec))


def figure_text(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{figure_text(low)} to {figure_text(high)}{unit}"
    if low is not None:
        return f"at least {figure_text(low)}{unit}"
    return f"at most {figure_text(high)}{unit}"


def row_figures(spec, values):
    """Worst value at each corner and the mismatch entry of one row."""
    mine = [value for value in values if value["row"] == spec["name"]]
    for value in mine:
        if value["corner"] not in CORNERS:
            raise DatasheetError(f"row {spec['name']} has a value at {value['corner']}, which the table has no column for")
        if value["unit"] != spec.get("unit", ""):
            raise DatasheetError(f"row {spec['name']} is in {spec.get('unit')!r} but its value is in {value['unit']!r}")
    corners, mismatch = {}, ""
    for corner in CORNERS:
        found = [value["value"] for value in mine if value["corner"] == corner and value["sample"] is None
                 and not value["statistic"]]
        if found:
            corners[corner] = figure_text(worst(found, spec))
    samples = [value for value in mine if value["sample"] is not None]
    statistics = [value for value in mine if value["statistic"]]
    if statistics:
        mismatch = "; ".join(f"{figure_text(value['value'])} ({value['statistic']})" for value in statistics)
    elif samples:
        count = len({(value["corner"], value["sample"]) for value in samples})
        place = {value["corner"] for value in samples}
        where = "" if place == {"typical"} else f" at {', '.join(sorted(place))}"
        mismatch = f"{figure_text(worst([value['value'] for value in samples], spec))} (worst of {count}{where})"
    return corners, mismatch


# REPORTS
def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        report["spec_items"] = {item["name"]: item for item in spec["items"]}
        report["spec_notes"] = spec.get("notes", [])
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} has no readable spec check: {error}") from error
    return report


def row_status(spec, report):
    name = spec["name"]
    if name in report["spec_items"]:
        item = report["spec_items"][name]
        if item["status"] == "pass":
            return "met", ""
        if re.match(r"there is no \[\[bench\]\]", item["text"]):
            return "not run", item["text"]
        if re.search(r"runs? gave no value", item["text"]):
            return "no value", item["text"]
        return "missed", ""
    for note in report["spec_notes"]:
        found = re.match(rf"stretch row {re.escape(name)}, (met|missed)\b", note)
        if found:
            return found.group(1), ""
    raise DatasheetError(f"the report says nothing of row {name}")


def read_pending(path):
    reasons = {}
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


# RUN
def run_root(folder):
    """The project folder that the run worked in, taken from a command line that it logged."""
    for command in sorted(folder.glob("spec/*/*/run.log.cmd")):
        found = re.search(r"cd (\S+?)/build/signoff/", command.read_text())
        if found:
            return Path(found.group(1))
    raise DatasheetError(f"no run.log.cmd under {folder / 'spec'} names the folder of the run")


def git(root, *arguments):
    done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed in {root}: {done.stderr.decode().strip()}")
    return done.stdout


def describe_run(folder, report):
    """Commit, date and state of the tree of one signoff run."""
    root = run_root(folder)
    if not (root / ".git").exists():
        raise DatasheetError(f"the run was made in {root}, which is no git tree, so its commit is unknown")
    commit = git(root, "rev-parse", "--short", "HEAD").decode().strip()
    tracked = set(git(root, "ls-files").decode().splitlines())
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = os.path.normpath(name)
        if path in tracked and hashlib.sha256(git(root, "show", f"HEAD:{path}")).hexdigest() != digest:
            changed.append(path)
    for line in git(root, "status", "--porcelain", "--untracked-files=no").decode().splitlines():
        changed.append(line[3:])
    when = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    return {"commit": commit, "date": when.strftime("%Y-%m-%d %H:%M UTC"), "changed": sorted(set(changed))}


def run_text(run):
    text = f"commit {run['commit']}, {run['date']}"
    if run["changed"]:
        return text + f", dirty tree ({', '.join(run['changed'])} differ from the commit)"
    return text + ", clean tree"


# NETLIST OF EACH BENCH
def spice_lines(path, title=False):
    lines, in_control = [], False
    for raw in path.read_text().splitlines()[1 if title else 0:]:
        line = raw.split(" $")[0].strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        elif in_control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_spice(path, definitions, seen, title=False):
    """Top-level instances of a deck, and every subcircuit of it and its includes into definitions.

    An include that is not found is left for ngspice's source path (the kit's cells), and listed in seen.
    """
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        return []
    top, current = [], None
    for line in spice_lines(path, title):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include" and len(words) > 1:
            top += parse_spice((path.parent / words[1].strip("'\"")).resolve(), definitions, seen)
        elif keyword == ".subckt":
            current = words[1].lower()
            definitions[current] = (path, [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            (definitions[current][1] if current else top).append(model)
    return top


def held_blocks(deck, circuits):
    """Subcircuits of the circuits folder that a deck instantiates, at any depth."""
    definitions, seen = {}, set()
    if not deck.is_file():
        raise DatasheetError(f"{deck} is missing")
    pending = list(parse_spice(deck.resolve(), definitions, seen, title=True))
    lost = [path for path in seen if not path.is_file() and path.is_relative_to(circuits.resolve())]
    if lost:
        raise DatasheetError(f"{deck} includes {lost[0]}, which is missing")
    held = set()
    while pending:
        name = pending.pop()
        if name in definitions and name not in held:
            held.add(name)
            pending += definitions[name][1]
    return {name for name in held if definitions[name][0].is_relative_to(circuits.resolve())}


def netlist_tag(held, drawn):
    extracted = held & drawn
    schematic = held - drawn
    parts = []
    if extracted:
        if CORE <= extracted:
            names = ["core"] + sorted(DRAWN_NAMES.get(cell, cell) for cell in extracted - CORE)
        else:
            names = sorted(DRAWN_NAMES.get(cell, cell) for cell in extracted)
        parts.append("**extracted** " + " and ".join(names))
    groups = [word for word, cells in SCHEMATIC_GROUPS if schematic & cells]
    if CORE <= schematic:
        groups.append("core")
    else:
        groups += sorted(DRAWN_NAMES[cell] for cell in schematic & CORE)
    grouped = set().union(CORE, HIERARCHY, {"cal_logic"}, *(cells for _, cells in SCHEMATIC_GROUPS))
    groups += sorted(schematic - grouped)
    if groups:
        named = groups[0] if len(groups) == 1 else ", ".join(groups[:-1]) + " and " + groups[-1]
        parts.append(f"**schematic** {named}")
    if "cal_logic" in held:
        parts.append("logic in Icarus")
    if not parts:
        raise DatasheetError("the bench holds none of the project's blocks")
    return ", ".join(parts)


def bench_tags(config, root=ROOT):
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    library = config.get("library", {})
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    tags = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if "deck" in bench:
            held = held_blocks(root / bench["deck"], root / "circuits")
        elif bench.get("cell"):
            cells = bench["cell"]
            held = set([cells] if isinstance(cells, str) else cells)
        elif name in OTHER_TOOLS:
            tags[name] = OTHER_TOOLS[name]
            continue
        else:
            raise DatasheetError(f"bench {name} has no deck and lists no cell, so its netlist is unknown")
        tags[name] = netlist_tag(held, drawn)
    for name, tool in OTHER_TOOLS.items():
        tags.setdefault(name, tool)
    return tags


def figure_tag(spec, tags):
    if spec["figure"] in FIGURE_TAGS:
        return FIGURE_TAGS[spec["figure"]]
    bench = spec["figure"].split(".")[0]
    if bench not in tags:
        raise DatasheetError(f"row {spec['name']} reads bench {bench}, which no configuration names")
    return tags[bench]


# TABLES
def table_rows(specs, values, reports, tags):
    rows = []
    for spec in specs:
        corners, mismatch = row_figures(spec, values)
        status, why = row_status(spec, reports[spec["config"]])
        if status == "not run":
            tag = f"{figure_tag(spec, tags)}, not built"
        else:
            tag = figure_tag(spec, tags)
        rows.append({"spec": spec, "corners": corners, "mismatch": mismatch, "tag": tag, "status": status, "why": why})
    return rows


def markdown_table(rows):
    lines = ["| Row | Limit | typical | slow_cold | fast_hot | Mismatch | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        spec = row["spec"]
        cells = [f"{spec['about']} (`{spec['name']}`)", limit_text(spec)]
        cells += [row["corners"].get(corner, "") for corner in CORNERS]
        cells += [row["mismatch"], row["tag"], row["status"]]
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    return "\n".join(lines)


def misses(rows, pending):
    items = []
    for row in rows:
        if row["status"] == "met":
            continue
        spec = row["spec"]
        key = f"{spec['config']}:spec:{spec['name']}"
        reason = pending.get(key)
        if reason is None:
            reason = next((text for name, text in pending.items()
                           if ":" not in name and re.search(rf"\brow {spec['name']}\b", text)), None)
        text = f"- `{spec['name']}` ({row['status']})"
        if row["why"]:
            text += f": {row['why']}"
        text += f". Pending: {reason}" if reason else ". It is not on the pending list."
        items.append(text)
    return items


def missed_stretch(rows):
    """A sentence for each stretch row that is not met, with its figures at the corners."""
    sentences = []
    for row in rows:
        if row["status"] == "met":
            continue
        spec = row["spec"]
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        if unit == " %":
            unit = "%"
        read = [f"{row['corners'][corner]}{unit} at {corner}" for corner in CORNERS if corner in row["corners"]]
        figures = f"it reads {', '.join(read[:-1])} and {read[-1]}" if len(read) > 1 else \
            f"it reads {read[0]}" if read else "it gave no figure"
        sentences.append(f"Row `{spec['name']}` is {row['status']}: {figures}, against {limit_text(spec).replace(' %', '%')}. "
                         f"Its cause is under Misses below.")
    return " ".join(sentences)


# PLOTS
def plot_library():
    try:
        import matplotlib
    except ImportError:
        return None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(figure, pyplot, path):
    import io

    from PIL import Image

    # A palette of 64 colours keeps a plot of many overlaid traces small.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=90, format="png")
    pyplot.close(figure)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)
    if path.stat().st_size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {PLOT_BYTES}")


def run_folders(spec_folder, bench):
    folder = spec_folder / bench
    if not folder.is_dir():
        raise PlotMissing(f"the run holds no folder of the {bench} bench")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def run_name(folder):
    """'fast_hot_vdd_1.08_vdd33_3.0' as 'fast_hot vdd=1.08 vdd33=3.0'."""
    corner = next((corner for corner in CORNERS if folder.name.startswith(corner)), None)
    if corner is None:
        return folder.name
    pairs = re.findall(r"([a-z][a-z0-9_]*?)_(-?[0-9][0-9.e+-]*)", folder.name[len(corner):])
    return " ".join([corner] + [f"{key}={float(value):g}" for key, value in pairs])


def printed_figure(path, name):
    if not path.is_file():
        raise PlotMissing(f"{path.name} is missing in {path.parent.name}")
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", path.read_text())
    if not found:
        raise DatasheetError(f"{path} prints no {name}")
    return float(found[-1])


def worst_eyes(spec_folder):
    """{bit rate: (opening, run folder)} with the lowest opening among the eye runs at each rate."""
    eyes = {}
    for folder in run_folders(spec_folder, "eye"):
        if "sample" in folder.name:
            continue
        opening = printed_figure(folder / "post.log", "opening_pct")
        _time, _current, bitrate, _start = load_eye(folder)
        if bitrate not in eyes or opening < eyes[bitrate][0]:
            eyes[bitrate] = (opening, folder)
    if not eyes:
        raise PlotMissing("no eye run folder")
    return eyes


def load_eye(folder):
    try:
        return eye_measure.load(folder)
    except eye_measure.MeasureError as error:
        raise DatasheetError(f"eye run {folder.name}: {error}") from error


def fold_eye(time, current, bitrate, start):
    unit = 1 / bitrate
    keep = time >= start + eye_measure.SKIP_BITS * unit
    phase = ((time[keep] - start) % (2 * unit)) / unit
    traces = np.concatenate([[0], np.nonzero(np.diff(phase) < 0)[0] + 1, [len(phase)]])
    return [(phase[a:b], current[keep][a:b]) for a, b in zip(traces[:-1], traces[1:]) if b - a > 1]


def plot_eyes(pyplot, spec_folder, out):
    eyes = worst_eyes(spec_folder)
    rates = sorted(eyes)
    figure, axes = pyplot.subplots(1, len(rates), figsize=(7.2, 2.6), squeeze=False)
    for axis, rate in zip(axes[0], rates):
        opening, folder = eyes[rate]
        for phase, current in fold_eye(*load_eye(folder)):
            axis.plot(phase * 1e12 / rate, current * 1e3, color="tab:blue", linewidth=0.4, alpha=0.25)
        axis.set_title(f"{rate / 1e9:g} Gb/s, {run_name(folder).split()[0]}, {opening:.1f}% open", fontsize=8)
        axis.set_xlabel("time, ps")
        axis.set_ylabel("junction current, mA")
    figure.tight_layout()
    save(figure, pyplot, out)
    return ", ".join(f"{rate / 1e9:g} Gb/s at {run_name(eyes[rate][1])} ({eyes[rate][0]:.1f}%)" for rate in rates), []


LAW_HEADER = "# celsius imod_model_ma ibias_model_ma imod_transistor_ma ibias_transistor_ma"
LAW_TRANSISTOR_POINTS = (0, 30, 70)


def read_model_law(path):
    if not path.is_file():
        raise PlotMissing(f"{path.parent.name} holds no model_law.txt")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != LAW_HEADER.split():
        raise DatasheetError(f"{path} does not begin with '{LAW_HEADER}'")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 5:
        raise DatasheetError(f"{path} needs five columns in every row")
    if not np.array_equal(data[:, 0], np.arange(0, 75, 5)):
        raise DatasheetError(f"{path} must run from 0 to 70 C in 5 C steps")
    if not np.all(np.isfinite(data[:, 1:3])):
        raise DatasheetError(f"{path} has a model current that is not finite")
    points = np.isin(data[:, 0], LAW_TRANSISTOR_POINTS)
    if not np.all(np.isfinite(data[points, 3:])) or np.any(np.isfinite(data[~points, 3:])):
        raise DatasheetError(f"{path} must give transistor currents at 0, 30 and 70 C and nan elsewhere")
    return data


def plot_law(pyplot, spec_folder, out):
    laws, missing = per_corner(spec_folder, "model", lambda folder: read_model_law(folder / "model_law.txt"))
    figure, axes = pyplot.subplots(1, 2, figsize=(7.2, 2.6))
    for (corner, data), color in zip(sorted(laws.items()), ("tab:blue", "tab:orange", "tab:red")):
        points = np.isin(data[:, 0], LAW_TRANSISTOR_POINTS)
        for axis, column, label in ((axes[0], 1, "Imod"), (axes[1], 2, "Ibias")):
            axis.plot(data[:, 0], data[:, column], color=color, label=f"{corner}, model")
            axis.plot(data[points, 0], data[points, column + 2], "o", color=color, label=f"{corner}, transistors")
            axis.set_title(f"{label} after calibration", fontsize=8)
            axis.set_xlabel("temperature, C")
            axis.set_ylabel(f"{label}, mA")
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    save(figure, pyplot, out)
    return ", ".join(sorted(laws)), missing


def law_ma(celsius):
    """The specified law, 8.7 mA x T/303.15 K - 2.7 mA."""
    return 8.7 * (np.asarray(celsius) + 273.15) / 303.15 - 2.7


def mismatch_law(spec_folder, corner="slow_cold"):
    """[(Imod at 0 C, Imod at 70 C)] of the cal bench's mismatch samples at a corner, in mA."""
    samples = [folder for folder in run_folders(spec_folder, "cal") if re.fullmatch(rf"{corner}_sample_\d+", folder.name)]
    if not samples:
        raise PlotMissing(f"the cal bench has no mismatch samples at {corner}")
    pairs = []
    for folder in samples:
        log = folder / "command.log"
        pairs.append((printed_figure(log, "imod_0c_ma"), printed_figure(log, "imod_70c_ma")))
    return pairs


def plot_law_mismatch(pyplot, spec_folder, out, corner="slow_cold"):
    pairs = mismatch_law(spec_folder, corner)
    figure, axis = pyplot.subplots(figsize=(4.2, 2.8))
    celsius = np.array([0.0, 70.0])
    for low, high in pairs:
        axis.plot(celsius, [low, high], color="tab:blue", alpha=0.5, linewidth=0.8)
    axis.plot(celsius, law_ma(celsius), color="black", label="law")
    axis.fill_between(celsius, 0.9 * law_ma(celsius), 1.1 * law_ma(celsius), color="0.85", label="law +-10%")
    axis.set_title(f"Imod after calibration, {len(pairs)} samples at {corner}", fontsize=8)
    axis.set_xlabel("temperature, C")
    axis.set_ylabel("Imod, mA")
    axis.legend(fontsize=6)
    figure.tight_layout()
    save(figure, pyplot, out)
    return f"{corner} samples 1 to {len(pairs)}", []


def read_columns(path, count, name):
    """wrdata output: count pairs of time and value."""
    if not path.is_file():
        raise PlotMissing(f"{path.parent.name} holds no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} is not {count} {name} columns of finite numbers")
    return data[:, 0], data[:, 1::2]


def per_corner(spec_folder, bench, read):
    """read(folder) at each corner, and the reason for each corner that gave nothing."""
    folders = {folder.name: folder for folder in run_folders(spec_folder, bench) if folder.name in CORNERS}
    found, missing = {}, []
    for corner in CORNERS:
        if corner not in folders:
            missing.append(f"the {bench} bench has no run folder at {corner}")
            continue
        try:
            found[corner] = read(folders[corner])
        except PlotMissing as reason:
            missing.append(str(reason))
    if not found:
        raise PlotMissing("; ".join(missing))
    return found, missing


def plot_startup(pyplot, spec_folder, out):
    curves, missing = per_corner(spec_folder, "startup",
                                 lambda folder: read_columns(folder / "startup_currents.txt", 2, "loop current"))
    figure, axes = pyplot.subplots(1, 2, figsize=(7.2, 2.6), sharex=True)
    for corner, (time, columns) in sorted(curves.items()):
        axes[0].plot(time * 1e6, columns[:, 0] * 1e6, label=corner, linewidth=0.9)
        axes[1].plot(time * 1e6, columns[:, 1] * 1e6, label=corner, linewidth=0.9)
    axes[0].set_title("I_P, one PTAT unit copy", fontsize=8)
    axes[1].set_title("I_TF, one TFCS branch copy", fontsize=8)
    for axis in axes:
        axis.set_xlabel("time from the start of the ramp, us")
        axis.set_ylabel("current, uA")
        axis.set_xlim(0, 10)
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    save(figure, pyplot, out)
    return ", ".join(sorted(curves)), missing


def code_against_time(time, bits, threshold=0.6):
    """Code from the bit voltages t0 to t5 (columns in that order) and the time DONE first rises."""
    levels = bits > threshold
    code = (levels[:, :6] * (1 << np.arange(6))).sum(axis=1)
    done = np.nonzero(levels[:, 6])[0]
    return code, (time[done[0]] if len(done) else None)


def plot_search(pyplot, spec_folder, out):
    curves, missing = per_corner(spec_folder, "cal",
                                 lambda folder: read_columns(folder / "search_code.txt", 7, "code and done"))
    figure, axis = pyplot.subplots(figsize=(5.0, 2.6))
    for corner, (time, bits) in sorted(curves.items()):
        code, done = code_against_time(time, bits)
        line, = axis.step(time * 1e6, code, where="post", label=corner, linewidth=0.9)
        if done is not None:
            axis.axvline(done * 1e6, color=line.get_color(), linestyle=":", linewidth=0.8)
    axis.set_xlabel("time from the start of the supply ramp, us (dotted: DONE)")
    axis.set_ylabel("code")
    axis.set_ylim(-1, 64)
    axis.legend(fontsize=6)
    figure.tight_layout()
    save(figure, pyplot, out)
    return ", ".join(sorted(curves)), missing


def plot_buffer(pyplot, spec_folder, out):
    figure, axis = pyplot.subplots(figsize=(5.0, 2.6))
    names = []
    for folder in run_folders(spec_folder, "buffer"):
        try:
            frequency, response = damping_fit.load(folder / "buffer_response.txt")
            damping, _natural, _gain = damping_fit.fit_two_pole(frequency, response)
        except damping_fit.FitError as error:
            raise DatasheetError(f"buffer run {folder.name}: {error}") from error
        gain = 20 * np.log10(np.abs(response) / np.abs(response[0]))
        axis.semilogx(frequency, gain, linewidth=0.9, label=f"{run_name(folder)}, zeta {damping:.2f}")
        names.append(run_name(folder))
    if not names:
        raise PlotMissing("the buffer bench has no run folder")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("gain over its low-frequency value, dB")
    axis.legend(fontsize=6)
    figure.tight_layout()
    save(figure, pyplot, out)
    return ", ".join(names), []


PLOTS = [
    ("eye", "eye", "Eyes at 5 and 10 Gb/s, lowest opening of the eye runs", plot_eyes),
    ("law", "model", "Imod and Ibias against temperature after calibration, model and transistors", plot_law),
    ("law_mismatch", "cal", "Imod at 0 and 70 C after calibration in mismatch at slow_cold, against the law", plot_law_mismatch),
    ("startup", "startup", "Start-up of both loops from the 1 us supply ramp", plot_startup),
    ("search", "cal", "Calibration search, code against time", plot_search),
    ("buffer", "buffer", "Input buffer response", plot_buffer),
]


def make_plots(spec_folder, doc, pyplot):
    made = {}
    for name, bench, title, draw in PLOTS:
        out = doc / f"datasheet_{name}.png"
        if pyplot is None:
            out.unlink(missing_ok=True)
            made[name] = {"title": title, "missing": "matplotlib is not installed"}
            continue
        try:
            runs, missing = draw(pyplot, spec_folder, out)
            made[name] = {"title": title, "file": out.name, "runs": runs, "left_out": missing, "bench": bench}
        except PlotMissing as missing:
            out.unlink(missing_ok=True)
            made[name] = {"title": title, "missing": str(missing)}
    return made


# COMPARATOR NOISE
def noise_estimate(spec_folder):
    values = []
    for folder in run_folders(spec_folder, "compare"):
        log = folder / "run.log"
        if log.is_file():
            for value in re.findall(r"(?m)^noise_uv = (\S+)\s*$", log.read_text()):
                try:
                    values.append(float(value))
                except ValueError:
                    raise DatasheetError(f"{log} prints noise_uv = {value}, which is no number") from None
    return values


# DOCUMENT
def block_diagram(readme):
    found = re.search(r"(?s)```\n(.*?)```", readme)
    if not found:
        raise DatasheetError("README.md holds no block diagram")
    return found.group(1).rstrip()


def top_pins(path):
    found = re.search(r"(?mi)^\.subckt watdrive (.*)$", path.read_text())
    if not found:
        raise DatasheetError(f"{path} has no watdrive subcircuit")
    return found.group(1).split()


def pin_table(netlist):
    listed = []
    for names, _, _ in PINS:
        if " to " in names:
            first, last = names.split(" to ")
            prefix = first.rstrip("0123456789")
            listed += [f"{prefix}{bit}" for bit in range(int(first[len(prefix):]), int(last[len(prefix):]) + 1)]
        else:
            listed += [name.strip() for name in names.split(",")]
    pins = top_pins(netlist)
    if sorted(listed) != sorted(pins):
        raise DatasheetError(f"the pin table names {sorted(listed)} but the watdrive subcircuit has {sorted(pins)}")
    lines = ["| Pin | Kind | Levels and use |", "|---|---|---|"]
    lines += [f"| {names} | {kind} | {use} |" for names, kind, use in PINS]
    return "\n".join(lines)


def corner_table(config):
    lines = ["| Corner | Process | VDD, V | VDDH, V | Temperature, C | Passives and npn13G2 |", "|---|---|---|---|---|---|"]
    for corner in config["corner"]:
        kinds = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
        passives = kinds.pop() if len(kinds) == 1 else ", ".join(f"{key} {corner.get(key, 'typical')}" for key in ("res", "cap", "hbt"))
        supplies = " | ".join(f"{level:.2f}".rstrip("0").rstrip(".") if level % 1 else f"{level:.1f}"
                              for level in (corner["vdd"], corner["params"]["vdd33"]))
        lines.append(f"| {corner['name']} | {corner['process']} | {supplies} | {corner['temp']:g} | {passives} |")
    return "\n".join(lines)


def plot_section(made, runs, tags):
    lines = []
    for name, plot in made.items():
        lines.append(f"### {plot['title']}")
        lines.append("")
        if "file" in plot:
            lines.append(f"![{plot['title']}]({plot['file']})")
            lines.append("")
            tag = FIGURE_TAGS["model.imod_error_pct"] if plot["bench"] == "model" else tags[plot["bench"]]
            lines.append(f"Netlist: {tag}. Runs: {plot['runs']}, from the run of {runs['watdrive']}.")
            if plot["left_out"]:
                lines.append(f"Not plotted: {', '.join(plot['left_out'])}.")
        else:
            lines.append(f"This plot was not made: {plot['missing']}.")
        lines.append("")
    return lines


def datasheet(signoff_folder, root=ROOT, doc=None, plots=True):
    doc = doc or root / "doc"
    configs = {"watdrive": root / "signoff" / "watdrive.toml", "core": root / "signoff" / "core.toml"}
    settings = {name: read_config(path, root) for name, path in configs.items()}
    folders = {name: signoff_folder / configuration_name(path) for name, path in configs.items()}
    reports = {name: read_report(folder / "report.json") for name, folder in folders.items()}
    runs = {name: run_text(describe_run(folders[name], reports[name])) for name in configs}
    values = read_values(folders["watdrive"] / "spec" / "values.csv") + read_values(folders["core"] / "spec" / "values.csv")
    pending = read_pending(root / "signoff" / "pending")

    tags = {}
    for name, config in settings.items():
        tags.update(bench_tags(config, root))
    for name, config in settings.items():
        for spec in config.get("spec", []):
            spec["config"] = name
    limits = [spec for spec in settings["watdrive"]["spec"] if spec["source"].endswith(".limits.toml")]
    own = [spec for spec in settings["watdrive"]["spec"] if not spec["source"].endswith(".limits.toml")]
    core = settings["core"]["spec"]
    named = {spec["name"] for spec in limits + own + core}
    if strays := sorted({value["row"] for value in values} - named):
        raise DatasheetError(f"values.csv holds rows that no configuration has: {', '.join(strays)}")
    main = table_rows([spec for spec in limits + core if not spec.get("stretch")], values, reports, tags)
    stretch = table_rows([spec for spec in limits + core + own if spec.get("stretch")], values, reports, tags)
    mine = table_rows([spec for spec in own if not spec.get("stretch")], values, reports, tags)

    spec_folder = folders["watdrive"] / "spec"
    pyplot = plot_library() if plots else None
    made = make_plots(spec_folder, doc, pyplot) if plots else {}
    try:
        noise = noise_estimate(spec_folder)
    except PlotMissing:
        noise = []
    offset = [value for value in values if value["row"] == "comparator_offset" and value["statistic"]]
    readme = (root / "README.md").read_text()
    layouts = sorted(path.name for path in (root / "doc").glob("layout_*.png"))
    if not layouts:
        raise DatasheetError(f"no layout pictures in {root / 'doc'}")

    text = [
        f"<!-- Made by `{COMMAND}` (doc/datasheet.py) from the outputs of the last signoff run in build/signoff. Edit the script, not this file. -->",
        "# watdrive datasheet",
        "",
        "watdrive is a 5 Gb/s VCSEL driver hard macro on IHP SG13G2. It sinks a modulation current (Imod) and a bias "
        "current (Ibias) from the cathode of a common-anode VCSEL whose anode is on the 3.3 V rail (VDDH). Both currents "
        "follow a rising temperature law with no monitor photodiode. A self-biased PTAT loop (npn13G2 diodes, 4 against 32) "
        "has a temperature-free current (TFCS, a Banba loop) subtracted from it, and the difference is mirrored up by 105 "
        "into the modulation sink. Ibias is one sixth of Imod. The law is Imod = 8.7 mA x T/303.15 K - 2.7 mA, which is "
        "6 mA at 30 C and rises by 2.0 mA from 0 to 70 C.",
        "",
        "At start-up a clocked comparator and a 6-bit SAR (rtl/cal_sar.sv) scale the resistors of both loops with one code "
        "until the TFCS current equals the 30 uA reference at IREF. This removes the resistor spread from both currents at "
        "once. The search starts when RST_N is high and bias_ok has been high for two clocks of the 10 MHz CLK, takes two "
        "clocks a bit, and ends with DONE high and the code held.",
        "",
        "## Pins",
        "",
        "The pins are those of the watdrive subcircuit in circuits/watdrive.spice.",
        "",
        pin_table(root / "circuits" / "watdrive.spice"),
        "",
        "The rails may come up in either order. The cascode bias collapses while VDD is absent, so the lv devices of the "
        "output stage see at most 1.32 V, and the laser sees no surge when VDDH arrives after VDD (rows `lv_stress` and "
        "`laser_surge` below).",
        "",
        "## Block diagram",
        "",
        "```",
        block_diagram(readme),
        "```",
        "",
        "The input buffer, current switch and modulation sink form the drawn core. The other blocks are schematics.",
        "",
        "## Operating range",
        "",
        "We sign off from 0 to 70 C, VDD from 1.08 to 1.32 V and VDDH from 3.0 to 3.6 V, at these corners:",
        "",
        corner_table(settings["watdrive"]),
        "",
        "Mismatch rows run 20 samples with fixed seeds at typical, or at slow_cold where the row says so.",
        "",
        "## Sign-off figures",
        "",
        f"The figures below are read from the last `signoff run` of each configuration: `signoff/watdrive.toml` "
        f"({runs['watdrive']}, verdict {reports['watdrive']['verdict']}) and `signoff/core.toml` ({runs['core']}, "
        f"verdict {reports['core']['verdict']}). The date is the time stamp of each run's report.json.",
        "",
        "Each figure is tagged with what its bench simulated. A block with a layout in its configuration is simulated "
        "from its extracted netlist in every bench that holds it, and the rest are schematics. The tag is derived from "
        "the blocks that each bench's deck (with its includes) or command instantiates. The rtl bench runs in Icarus, "
        "and in the cal and top benches the logic runs in Icarus through d_cosim. A corner value is the worst of the "
        "values printed there, and the mismatch column gives the worst sample or the statistic of the row. Worst means "
        "nearest to a limit, or furthest outside it.",
        "",
        "### Rows of the specification",
        "",
        "The rows of signoff/watdrive.limits.toml, then those of signoff/core.toml (drawn core alone).",
        "",
        "The eye rows (benches/eye_measure.py) take every sample as the bit that the bench sent. The opening is the "
        "lowest one less the highest zero, at the sampling phase that opens the eye widest, and it is a share of Imod, "
        "the difference of the levels of ones and zeros inside runs of five or more equal bits. A closed eye reads "
        "below zero. Rise and fall times are those of the slowest edge with three equal bits on either side, from 20 to "
        "80% of those levels.",
        "",
        markdown_table(main),
        "",
        "### Stretch rows",
        "",
        " ".join(["Stretch rows are printed and gate nothing.", missed_stretch(stretch)]).strip(),
        "",
        markdown_table(stretch),
        "",
        "### Rows of our own",
        "",
        "These rows are in signoff/watdrive.toml, beside the specification's.",
        "",
        markdown_table(mine),
        "",
        "### Misses and rows not run",
        "",
        "Every row below failed or gave no figure in the run. The reason is that of signoff/pending.",
        "",
        *misses(main + stretch + mine, pending),
        "",
        "## Plots",
        "",
    ]
    if plots:
        text += plot_section(made, runs, tags)
    else:
        text += ["No plots were made (the script ran with --no-plots).", ""]
    text += [
        "### Drawn core",
        "",
        "The pictures are drawn by `make layout-png` from layout/core.py. They are not redrawn here.",
        "",
        *[f"![{name}]({name})" for name in layouts],
        "",
        "## Not run, and estimates",
        "",
    ]
    text += comparator_lines(offset, noise, runs)
    text += [
        "- The crossings of the supply, temperature and process ranges are outside CI. They run on the schematics by "
        "`make crossings`, and their results and misses are in doc/crossings.md.",
        "- Only the core is drawn. The loops, bias chain, comparator, bias sink, cascode bias and logic have no layout, "
        "so their figures are schematic figures with estimated wire loads.",
    ]
    text += [f"- {note[0].upper()}{note[1:]}." for note in reports["watdrive"]["spec_notes"] if note.startswith("bench ")]
    # the datasheet's own entry is answered by this file
    text += [f"- {key}: {reason}." for key, reason in pending.items() if ":" not in key and key != "datasheet"]
    text.append("")
    caption = (f"Read from the signoff runs of {runs['watdrive']} (signoff/watdrive.toml) and {runs['core']} "
               "(signoff/core.toml).")
    return "\n".join(text), caption + "\n\n" + markdown_table(main)


def comparator_lines(offset, noise, runs):
    if not offset:
        raise DatasheetError("values.csv holds no comparator_offset statistic")
    sigma = offset[0]["value"]
    if noise:
        spread = f"{figure_text(min(noise))}" if len(noise) == 1 else f"{figure_text(min(noise))} to {figure_text(max(noise))}"
        estimate = (f"The noise estimate is {spread} uV rms input-referred ({len(noise)} compare runs of {runs['watdrive']}), "
                    f"against an offset of {figure_text(sigma)} mV one sigma.")
    else:
        estimate = (f"The compare runs of this signoff run print no noise_uv, so no estimate is quoted here. "
                    f"The offset is {figure_text(sigma)} mV one sigma.")
    return [
        "- ngspice has no periodic noise analysis, and its devices are silent in transient. The noise of the clocked "
        "comparator is therefore an estimate, not a simulation of the clocked circuit. The compare bench runs .noise on "
        "the preamplifier at its operating point with CLKC low (latch in precharge), integrates the output noise from "
        "1 kHz to 100 GHz (the preamplifier's load capacitors set its bandwidth) and refers it to the input by the "
        "low-frequency gain. " + estimate,
    ]


def write_readme(path, table):
    text = path.read_text()
    block = f"{README_BEGIN}\n{table}\n{README_END}"
    pattern = re.compile(rf"{re.escape(README_BEGIN)}.*?{re.escape(README_END)}", re.S)
    if not pattern.search(text):
        raise DatasheetError(f"{path} has no pair of datasheet markers ({README_BEGIN} ... {README_END})")
    path.write_text(pattern.sub(lambda _: block, text))


def main():
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md from the last signoff run.")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff", help="outputs of signoff run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of datasheet.md and its plots")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--no-plots", action="store_true")
    arguments = parser.parse_args()
    try:
        text, table = datasheet(arguments.signoff, ROOT, arguments.out, not arguments.no_plots)
        (arguments.out / "datasheet.md").write_text(text)
        write_readme(arguments.readme, table)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
