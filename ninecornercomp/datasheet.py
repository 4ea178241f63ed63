"""make datasheet: doc/datasheet.md and its plots, from the last signoff run and the recorded runs."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ninecornercomp import measure, modes

GENERATOR = "python -m ninecornercomp.datasheet"
CONFIG = "signoff/ninecornercomp.toml"
CELLS = ("enable", "bias", "trim", "preamp", "hysteresis", "buffer")
SIGNOFF_RUN = "signoff run signoff/ninecornercomp.toml"
TYPICAL_RUN = "signoff sim signoff/ninecornercomp.toml comparator --corner tt --at vdd=3.3 --at temp=27 --at vcm=0.4"
SLOWEST_RUN = ("signoff sim signoff/ninecornercomp.toml comparator --corner ss_cold "
               "--at vdd=2.2 --at temp=125 --at vcm=0.0")

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MC_COLUMNS = ["corner", "temp", "vcm", "sample", "hysteresis_mv", "offset_mv"]
MODEL_COLUMNS = ["corner", "figure", "model", "transistors", "unit", "transistors_from"]
MODEL_DELAY_COLUMNS = ["corner", "overdrive_mv", "model_ns"]
COMPARE_COLUMNS = ["design", "point", "figure", "value", "unit"]
MODEL_FIGURES = ["delay_5mv_ns", "delay_10mv_ns", "delay_50mv_ns", "hysteresis_mv", "offset_sigma_mv",
                 "offset_yield_pct", "noise_uvrms"]
DESIGNS = ["triode", "diode"]
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


class DatasheetError(Exception):
    pass


# small readers

def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path} line {line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path} line {line}: {text} is not finite")
    return value


def read_csv(path, columns, numeric, may_be_empty=(), marker=None):
    """Rows of a CSV file whose header is exactly columns, with the numeric columns as floats.
    Comment lines (#) may precede the header; a numeric field may hold the marker text instead."""
    lines = read_text(path).splitlines()
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    rows = list(csv.reader(lines[skipped:]))
    if not rows or rows[0] != columns:
        raise DatasheetError(f"{path}: the header is not {','.join(columns)}")
    entries = []
    for line, fields in enumerate(rows[1:], skipped + 2):
        if not fields:
            continue
        if len(fields) != len(columns):
            raise DatasheetError(f"{path} line {line}: {len(fields)} fields, the header has {len(columns)}")
        entry = dict(zip(columns, fields))
        for column in numeric:
            if entry[column] == "" and column in may_be_empty:
                entry[column] = None
            elif marker is not None and entry[column] == marker:
                continue
            else:
                entry[column] = number(entry[column], path, line)
        entries.append(entry)
    if not entries:
        raise DatasheetError(f"{path}: no rows")
    return entries


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def read_post_log(path):
    """The 'name = number' lines of a bench's post.log."""
    figures = {}
    for line, text in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(text.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), path, line)
    if not figures:
        raise DatasheetError(f"{path}: no line 'name = number'")
    return figures


def figure_list(text, path, line):
    """'a=1, b=2' (with an optional ' and N more') as a dictionary."""
    text = re.sub(r" and \d+ more$", "", text)
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise DatasheetError(f"{path} line {line}: cannot read {item!r}")
        figures[name] = number(value, path, line)
    return figures


def parse_where(where):
    """'ss_cold temp=125 vcm=0.0 vdd=2.2' or 'tt vcm=0.0 sample 7' or 'tt, sigma of 30 samples'."""
    head, _, statistic = where.partition(", ")
    words = head.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"cannot read the point {where!r}")
    point = {"corner": words[0]}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            point["sample"] = int(rest.pop(0))
            continue
        name, equals, value = word.partition("=")
        try:
            point[name] = float(value)
        except ValueError:
            raise DatasheetError(f"cannot read the point {where!r}") from None
        if not equals:
            raise DatasheetError(f"cannot read the point {where!r}")
    if statistic:
        point["statistic"] = statistic
    return point


def describe(where):
    """A point for a reader: 'ss_cold, 2.2 V, 125 C, vcm 0.8 V'."""
    point = parse_where(where) if isinstance(where, str) else where
    parts = [point["corner"]]
    if "vdd" in point:
        parts.append(f"{point['vdd']:g} V")
    if "temp" in point:
        parts.append(f"{point['temp']:g} C")
    if "vcm" in point:
        parts.append(f"vcm {point['vcm']:g} V")
    if "sample" in point:
        parts.append(f"sample {point['sample']}")
    if "statistic" in point:
        parts.append(point["statistic"])
    return ", ".join(parts)


# worst and least

def greatest(entries):
    """The (value, where) entry of greatest value; the first one on a tie."""
    if not entries:
        raise DatasheetError("no values to choose from")
    chosen = entries[0]
    for entry in entries[1:]:
        if entry[0] > chosen[0]:
            chosen = entry
    return chosen


def least(entries):
    if not entries:
        raise DatasheetError("no values to choose from")
    chosen = entries[0]
    for entry in entries[1:]:
        if entry[0] < chosen[0]:
            chosen = entry
    return chosen


# signoff's configuration and tables

def read_config(path):
    """Each row's name mapped to its about text, limits and stretch flag; the goals; the drawn cells."""
    merged = {"spec": [], "goal": [], "corner": [], "cell": []}
    parts = [path]
    while parts:
        part = parts.pop(0)
        try:
            config = tomllib.loads(read_text(part))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{part}: cannot read ({error})") from None
        for key in merged:
            merged[key] += config.get(key, [])
        if "include" in config:
            parts.append(config["include"])
    rows = {}
    for spec in merged["spec"]:
        rows[spec["name"]] = {"about": spec.get("about", spec["name"]), "min": spec.get("min"),
                              "max": spec.get("max"), "stretch": spec.get("stretch", False),
                              "at": spec.get("at", {}), "unit": spec.get("unit", "")}
    corners = {corner["name"]: corner for corner in merged["corner"]}
    drawn = [cell["name"] for cell in merged["cell"] if "layout" in cell]
    return {"rows": rows, "goals": merged["goal"], "corners": corners, "drawn": drawn}


def read_table_md(path):
    """Rows of signoff's spec/table.md keyed by their Row text."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|") or not set(lines[1]) <= set("|-: "):
        raise DatasheetError(f"{path}: not a table with a header line")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for needed in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if needed not in header:
            raise DatasheetError(f"{path}: no column {needed}")
    rows = {}
    for line, text in enumerate(lines[2:], 3):
        if not (text.startswith("|") and text.endswith("|")):
            raise DatasheetError(f"{path} line {line}: not a table line")
        cells = [cell.strip() for cell in text[1:-1].split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path} line {line}: {len(cells)} cells, the header has {len(header)}")
        row = dict(zip(header, cells))
        rows[row["Row"]] = row
    return rows


def read_values(path):
    entries = read_csv(path, VALUES_COLUMNS, ["value"])
    for line, entry in enumerate(entries, 2):
        try:
            entry["point"] = parse_where(entry["where"])
        except DatasheetError as error:
            raise DatasheetError(f"{path} line {line}: {error}") from None
    return entries


# recorded runs in doc/

def read_residual(path):
    """Sample count and each figure's sigma from make residual's record."""
    lines = read_text(path).splitlines()
    found = re.match(r"# Written by .*: (\d+) samples", lines[0]) if lines else None
    if not found:
        raise DatasheetError(f"{path}: no header line with the sample count")
    sigma = {}
    for line, text in enumerate(lines[2:], 3):
        fields = text.split()
        if fields and fields[0].endswith("_mv"):
            if len(fields) != 5:
                raise DatasheetError(f"{path} line {line}: not a figure and four numbers")
            sigma[fields[0]] = number(fields[2], path, line)
    if not any(name.startswith("residual_") for name in sigma):
        raise DatasheetError(f"{path}: no residual figures")
    return {"samples": int(found.group(1)), "sigma": sigma}


def read_corners(path):
    """Bench lines of make corners' record: (group, bench, point, figures), figures None for a failed run."""
    entries, group = [], None
    for line, text in enumerate(read_text(path).splitlines(), 1):
        if text.startswith("== "):
            group = text.split()[1]
            continue
        match = re.match(r"^(comparator|supply|tail|noise|trip) (\S+(?: \w+=\S+)*): (.*)$", text)
        if not match:
            continue
        bench, where, rest = match.groups()
        if group is None:
            raise DatasheetError(f"{path} line {line}: a bench line before the first '==' line")
        try:
            point = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path} line {line}: {error}") from None
        # a failed run is recorded with signoff's message in place of the figures
        figures = figure_list(rest, path, line) if re.match(r"^\w+=", rest) else None
        entries.append((group, bench, point, figures))
    if not any(bench == "comparator" and figures for _, bench, _, figures in entries):
        raise DatasheetError(f"{path}: no comparator line with figures")
    return entries


def read_extract(path):
    """make extract's record: comparator figures per netlist and point, and each drawn cell's area and wiring.
    A schematic run without figures is counted in points["schematic_failed"]; an extracted one is an error,
    since the datasheet's figures come from the extracted runs."""
    points = {"extracted": [], "schematic": []}
    areas, wiring = {}, {}
    schematic_failed = 0
    for line, text in enumerate(read_text(path).splitlines(), 1):
        match = re.match(r"^(extracted|schematic) comparator (\S+(?: \w+=\S+)*): (.*)$", text)
        if match:
            netlist, where, rest = match.groups()
            if not re.match(r"^\w+=", rest):
                if netlist == "schematic":
                    schematic_failed += 1
                    continue
                raise DatasheetError(f"{path} line {line}: the {netlist} run at {where} gave no figures")
            points[netlist].append((parse_where(where), figure_list(rest, path, line)))
            continue
        match = re.match(r"^(\w+): area (\S+) um2$", text)
        if match:
            areas[match.group(1)] = number(match.group(2), path, line)
            continue
        match = re.match(r"^(\w+): wiring (\S+) fF in all", text)
        if match:
            wiring[match.group(1)] = number(match.group(2), path, line)
    for netlist, found in points.items():
        if not found:
            raise DatasheetError(f"{path}: no {netlist} comparator line")
    if not areas:
        raise DatasheetError(f"{path}: no cell area line")
    points["schematic_failed"] = schematic_failed
    return points, areas, wiring


MC_LINE = re.compile(r"^(\S+(?: \w+=\S+)*): hysteresis (\S+) to (\S+) mV over (\d+) samples, "
                     r"offset sigma (\S+) mV, mean (\S+) mV$")


def read_mc(path):
    """make mc's summary lines: point, least and greatest hysteresis, samples, offset sigma and mean."""
    points = []
    for line, text in enumerate(read_text(path).splitlines(), 1):
        if ": hysteresis " not in text or text.startswith("row "):
            continue
        match = MC_LINE.match(text)
        if not match:
            raise DatasheetError(f"{path} line {line}: cannot read the summary line")
        where, low, high, samples, sigma, mean = match.groups()
        points.append({"point": parse_where(where), "hysteresis_least": number(low, path, line),
                       "hysteresis_greatest": number(high, path, line), "samples": int(samples),
                       "sigma": number(sigma, path, line), "mean": number(mean, path, line)})
    if not points:
        raise DatasheetError(f"{path}: no summary line of a point")
    return points


def read_mc_samples(path):
    entries = read_csv(path, MC_COLUMNS, ["temp", "vcm", "sample", "hysteresis_mv", "offset_mv"])
    seen = set()
    for line, entry in enumerate(entries, 2):
        key = (entry["corner"], entry["temp"], entry["vcm"], entry["sample"])
        if key in seen:
            raise DatasheetError(f"{path} line {line}: sample {entry['sample']:g} appears twice at its point")
        seen.add(key)
    return entries


def read_model(path):
    entries = read_csv(path, MODEL_COLUMNS, ["model", "transistors"], may_be_empty=["transistors"])
    for line, entry in enumerate(entries, 2):
        if entry["figure"] not in MODEL_FIGURES:
            raise DatasheetError(f"{path} line {line}: unknown figure {entry['figure']!r}")
        # make mc can lack a corner's point (a failed sample leaves it without a sigma), and
        # the model report then gives no transistor figure for that corner's offset
        if entry["transistors"] is None and entry["figure"] not in ("offset_yield_pct", "offset_sigma_mv"):
            raise DatasheetError(f"{path} line {line}: {entry['figure']} has no transistor figure")
    return entries


def read_model_delay(path):
    entries = read_csv(path, MODEL_DELAY_COLUMNS, ["overdrive_mv", "model_ns"])
    for line, entry in enumerate(entries, 2):
        if entry["overdrive_mv"] <= 0 or entry["model_ns"] <= 0:
            raise DatasheetError(f"{path} line {line}: overdrive and delay must be positive")
    return entries


def read_compare(path):
    entries = read_csv(path, COMPARE_COLUMNS, ["value"], marker="failed")
    for line, entry in enumerate(entries, 2):
        if entry["design"] not in DESIGNS:
            raise DatasheetError(f"{path} line {line}: design {entry['design']!r} is neither triode nor diode")
    return entries


def run_folder(out):
    """The one point folder of a signoff sim run of the comparator bench."""
    folders = sorted(path for path in (Path(out) / "spec" / "comparator").glob("*") if path.is_dir())
    if len(folders) != 1:
        raise DatasheetError(f"{out}: expected one comparator run folder under spec/comparator, found {len(folders)}")
    return folders[0]


def trip_sweeps(folder):
    """The upward and downward sweeps of a comparator run, and its trip points in mV."""
    try:
        ups, downs = measure.sweep_legs(folder)
        upper = max(measure.trip_point(table, +1) for table in ups)
        lower = min(measure.trip_point(table, -1) for table in downs)
    except measure.MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    return ups, downs, upper, lower


def step_run(folder, overdrive):
    """The steps table of a comparator run, its trip points in mV, the rise and fall delays in ns
    of one overdrive and the span (s) of that overdrive's pair of steps in the table."""
    _, _, upper, lower = trip_sweeps(folder)
    try:
        table = measure.read_table(folder / "steps.txt")
        pair = measure.OVERDRIVES_MV.index(overdrive)
        rise, fall = measure.pair_delays(table, upper, lower, pair)
        phase = measure.pattern_phase(table)
    except measure.MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    return table, upper, lower, rise, fall, (4 * pair * phase, 4 * (pair + 1) * phase)


# inputs

@dataclass
class Inputs:
    config: dict
    table: dict
    values: list
    supply: dict
    typical: dict
    typical_folder: Path
    slowest_folder: Path
    corners: list
    extract: tuple
    mc: list
    mc_samples: list
    model: list
    model_delay: list
    compare: list
    paths: dict
    trim_folder: Path
    residual: dict


def read_inputs(options):
    spec = Path(options.spec)
    config = read_config(options.config)
    paths = {"compare_plot": Path(options.compare_plot),
             "residual_plot": Path(options.doc) / "datasheet_residual.png"}
    paths.update({f"layout_{cell}": Path(options.doc) / f"layout_{cell}.png" for cell in config["drawn"]})
    for path in paths.values():
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
    typical_folder = run_folder(options.typical)
    slowest_folder = run_folder(options.slowest)
    return Inputs(
        config=config,
        table=read_table_md(spec / "table.md"),
        values=read_values(spec / "values.csv"),
        supply=read_post_log(spec / "supply" / "tt" / "post.log"),
        typical=read_post_log(typical_folder / "post.log"),
        typical_folder=typical_folder,
        slowest_folder=slowest_folder,
        corners=read_corners(Path(options.doc) / "corners.txt"),
        extract=read_extract(Path(options.doc) / "extract.txt"),
        mc=read_mc(Path(options.doc) / "mc.txt"),
        mc_samples=read_mc_samples(options.mc_samples),
        model=read_model(options.model),
        model_delay=read_model_delay(options.model_delay),
        compare=read_compare(options.compare),
        paths=paths,
        trim_folder=spec / "trim" / "tt",
        residual=read_residual(Path(options.doc) / "residual.txt"))


# figures from the inputs

def row_values(inputs, row):
    entries = [(entry["value"], entry["where"]) for entry in inputs.values if entry["row"] == row]
    if not entries:
        raise DatasheetError(f"values.csv: no value of the row {row}")
    return entries


def row_result(inputs, row):
    """signoff's table line of a row, found by the row's about text."""
    rows = inputs.config["rows"]
    if row not in rows:
        raise DatasheetError(f"{CONFIG}: no row named {row}")
    about = rows[row]["about"]
    if about not in inputs.table:
        raise DatasheetError(f"table.md: no line for the row {row} ({about})")
    return inputs.table[about]


def status_text(inputs, row, worst=None, unit=""):
    """'met', or 'unmet (stretch), 65.6 ns against at most 50' from signoff's status of a row."""
    result = row_result(inputs, row)
    status = result["Status"]
    stretch = " (stretch)" if inputs.config["rows"][row]["stretch"] else ""
    if status.startswith("met"):
        return "met" + stretch
    if status.startswith("missed"):
        figure = f"{worst:.3g} {unit}".strip() if worst is not None else result["Worst"]
        return f"unmet{stretch}, {figure} against {result['Limit']}"
    return status


def limit_text(inputs, row):
    limits = inputs.config["rows"][row]
    parts = []
    if limits["min"] is not None:
        parts.append(f"at least {limits['min']:g}")
    if limits["max"] is not None:
        parts.append(f"at most {limits['max']:g}")
    return ", ".join(parts) + (f" {limits['unit']}" if parts and limits["unit"] else "")


def judged(value, low=None, high=None):
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "met" if inside else "unmet"


def fmt(value, digits=3):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    return f"{value:.{digits}g}"


def netlists_sentence(inputs):
    """Which cells the sign-off run simulates extracted, and which from their netlists."""
    drawn = inputs.config["drawn"]
    netlist = [cell for cell in CELLS if cell not in drawn]
    if not netlist:
        return f"That run simulates all {len(CELLS)} cells as extracted from their layouts (wiring capacitance)."
    return (f"That run simulates {' and '.join(drawn)} as extracted from their layouts (wiring capacitance) "
            f"and {' and '.join(netlist)} from their netlists, which is why its own table says \"on the schematic\".")


def extracted_label(inputs):
    drawn = inputs.config["drawn"]
    if set(drawn) == set(CELLS):
        return f"all {len(CELLS)} cells extracted"
    return f"extracted {' and '.join(drawn)}" if drawn else "schematic"


@dataclass
class Line:
    figure: str
    minimum: float = None
    typical: float = None
    maximum: float = None
    unit: str = ""
    conditions: str = ""
    limit: str = ""
    status: str = ""
    source: str = ""
    digits: int = 3


def characteristics(inputs):
    extracted = extracted_label(inputs)
    signoff_from = f"{extracted}, `{SIGNOFF_RUN}`"
    typical_from = "typ from make datasheet's own run, extracted"
    lines = []

    # delay rows
    for overdrive in (5, 10):
        row = f"delay_{overdrive}mv"
        entries = row_values(inputs, row)
        high, low = greatest(entries), least(entries)
        lines.append(Line(f"Delay, {overdrive} mV overdrive, worse edge", low[0],
                          inputs.typical[f"delay_{overdrive}mv_ns"], high[0], "ns",
                          f"max at {describe(high[1])}", limit_text(inputs, row),
                          status_text(inputs, row, high[0], "ns"), f"{signoff_from}; {typical_from}"))
    points, _, _ = inputs.extract
    entries = [(figures["delay_50mv_ns"], point) for point, figures in points["extracted"]
               if "delay_50mv_ns" in figures]
    if not entries:
        raise DatasheetError("extract.txt: no delay_50mv_ns on the extracted cells")
    high, low = greatest(entries), least(entries)
    lines.append(Line("Delay, 50 mV overdrive, worse edge", low[0], inputs.typical["delay_50mv_ns"], high[0],
                      "ns", f"max at {describe(high[1])}", "none", "",
                      f"{extracted}, `make extract`; {typical_from}"))

    # spread of the 10 mV delay
    slowest = greatest(row_values(inputs, "delay_10mv"))
    fastest = least(row_values(inputs, "delay_10mv_fastest"))
    spread = slowest[0] / fastest[0]
    goal = next((goal for goal in inputs.config["goals"] if goal["figure"] == "delay_spread_10mv"), None)
    if goal is None:
        raise DatasheetError(f"{CONFIG}: no goal delay_spread_10mv")
    lines.append(Line("Delay spread at 10 mV, slowest over fastest", maximum=spread,
                      conditions=f"{slowest[0]:.3g} ns at {describe(slowest[1])} over {fastest[0]:.3g} ns "
                                 f"at {describe(fastest[1])}",
                      limit=f"at most {goal['max']:g}", status=judged(spread, high=goal["max"]),
                      source=signoff_from))

    # hysteresis
    entries = row_values(inputs, "hysteresis")
    high, low = greatest(entries), least(entries)
    lines.append(Line("Hysteresis", low[0], inputs.typical["hysteresis_mv"], high[0], "mV",
                      f"min at {describe(low[1])}, max at {describe(high[1])}", limit_text(inputs, "hysteresis"),
                      status_text(inputs, "hysteresis"), f"{signoff_from}; {typical_from}"))
    entries = row_values(inputs, "hysteresis_samples") + row_values(inputs, "hysteresis_samples_ends")
    high, low = greatest(entries), least(entries)
    lines.append(Line("Hysteresis of each mismatch sample, 30 samples a point", low[0], None, high[0], "mV",
                      f"tt, both temperature and common-mode ends; min at {describe(low[1])}",
                      limit_text(inputs, "hysteresis_samples"), status_text(inputs, "hysteresis_samples_ends"),
                      signoff_from))
    low = min(point["hysteresis_least"] for point in inputs.mc)
    high = max(point["hysteresis_greatest"] for point in inputs.mc)
    limits = inputs.config["rows"]["hysteresis_samples"]
    inside = judged(low, limits["min"], limits["max"]) == judged(high, limits["min"], limits["max"]) == "met"
    lines.append(Line(f"Hysteresis of each mismatch sample, {mc_samples_text(inputs.mc)}", low, None, high, "mV",
                      mc_points_text(inputs.mc), limit_text(inputs, "hysteresis_samples"),
                      "met" if inside else "unmet", "schematic, `make mc`"))

    # offset
    entries = row_values(inputs, "offset_sigma")
    high, low = greatest(entries), least(entries)
    typical = next((value for value, where in entries if parse_where(where)["corner"] == "tt"), None)
    lines.append(Line("Untrimmed offset sigma, 30 samples a corner", low[0], typical, high[0], "mV",
                      f"tt, ss_cold and ff_hot; max at {describe(high[1])}", limit_text(inputs, "offset_sigma"),
                      status_text(inputs, "offset_sigma"), signoff_from))
    high = greatest(row_values(inputs, "offset_sigma_ends"))
    lines.append(Line("Untrimmed offset sigma at the range ends, 30 samples a point", maximum=high[0], unit="mV",
                      conditions=f"tt, -40 and 125 C, vcm 0 and 0.8 V; max at {describe(high[1])}",
                      limit=limit_text(inputs, "offset_sigma_ends"), status=status_text(inputs, "offset_sigma_ends"),
                      source=signoff_from))
    stretch = greatest(row_values(inputs, "offset_sigma_typical"))
    lines.append(Line("Untrimmed offset sigma at typical, 30 samples", typical=stretch[0], unit="mV",
                      conditions="tt", limit=limit_text(inputs, "offset_sigma_typical"),
                      status=status_text(inputs, "offset_sigma_typical", stretch[0], "mV"), source=signoff_from))
    sigmas = [(point["sigma"], point["point"]) for point in inputs.mc]
    high, low = greatest(sigmas), least(sigmas)
    lines.append(Line(f"Untrimmed offset sigma, {mc_samples_text(inputs.mc)}", low[0], None, high[0], "mV",
                      mc_points_text(inputs.mc), limit_text(inputs, "offset_sigma"),
                      judged(high[0], high=inputs.config["rows"]["offset_sigma"]["max"]), "schematic, `make mc`"))
    mean = greatest(row_values(inputs, "offset_mean_samples"))
    lines.append(Line("Mean offset of the mismatch samples", typical=mean[0], unit="mV", conditions="tt, 30 samples",
                      limit=limit_text(inputs, "offset_mean_samples"), status=status_text(inputs, "offset_mean_samples"),
                      source=signoff_from))
    yields = [(entry["model"], entry["corner"]) for entry in inputs.model if entry["figure"] == "offset_yield_pct"]
    if yields:
        high, low = greatest(yields), least(yields)
        lines.append(Line("Offset yield against the 3 mV sigma limit", low[0], None, high[0], "%",
                          f"least at {low[1]}", "none", "", "model, `make model`", digits=4))

    # tail, noise, supply
    high = greatest(row_values(inputs, "tail_supply"))
    lines.append(Line("Tail current change, 2.2 to 3.6 V", maximum=high[0], unit="%",
                      conditions=f"max at {describe(high[1])}", limit=limit_text(inputs, "tail_supply"),
                      status=status_text(inputs, "tail_supply"), source=signoff_from))
    entries = row_values(inputs, "noise")
    high, low = greatest(entries), least(entries)
    lines.append(Line("Input-referred noise, 1 kHz to 10 MHz (.noise estimate)", low[0], None, high[0], "uVrms",
                      f"max at {describe(high[1])}", limit_text(inputs, "noise"), status_text(inputs, "noise"),
                      signoff_from))
    typical = greatest(row_values(inputs, "supply_current"))
    supplies = [(figures["idd_ua"], point) for _, bench, point, figures in inputs.corners
                if bench == "supply" and figures and "idd_ua" in figures]
    if not supplies:
        raise DatasheetError("corners.txt: no supply line with idd_ua")
    failed = sum(1 for _, bench, _, figures in inputs.corners if bench == "supply" and figures is None)
    unmeasured = f", {failed} gave no figure" if failed else ""
    high = greatest(supplies)
    lines.append(Line("Supply current, worse output state", None, typical[0], high[0], "uA",
                      f"typ at tt, 3.3 V, 27 C; max over {len(supplies)} points of make corners{unmeasured}, "
                      f"at {describe(high[1])}",
                      limit_text(inputs, "supply_current") + " at typical", status_text(inputs, "supply_current"),
                      f"typ {signoff_from}; max schematic, `make corners`"))

    # enable
    for row, figure, unit in (("enable_off_current", "Current with en low, from vdd and into ibias", "nA"),
                              ("enable_out_low", "en falling to out low", "ns"),
                              ("enable_wake", "en rising to a valid output", "us")):
        entries = row_values(inputs, row)
        high, low = greatest(entries), least(entries)
        lines.append(Line(figure, low[0], None, high[0], unit, f"max at {describe(high[1])}", limit_text(inputs, row),
                          status_text(inputs, row), signoff_from))
    edges = [row_values(inputs, row) for row in ("enable_edges", "enable_edges_slow_hot", "enable_edges_fast_cold")]
    worst = greatest([entry for entries in edges for entry in entries])
    lines.append(Line("Wrong edges of out across en steps", maximum=worst[0],
                      conditions="input 2 mV either side of the band's centre in both output states and 10 mV past "
                                 "each trip point; CI corners, ss at 125 C and ff at -40 C",
                      limit=limit_text(inputs, "enable_edges"), status=status_text(inputs, "enable_edges_slow_hot"),
                      source=signoff_from, digits=2))

    # trim
    for row, figure, unit in (("trim_range_up", "Trim range, code 0 to +63", "mV"),
                              ("trim_range_down", "Trim range, code 0 to -63", "mV"),
                              ("trim_step", "Trim step, largest between neighbouring codes", "mV"),
                              ("trim_monotonic", "Trim step, least between neighbouring codes", "mV"),
                              ("trim_step_drift", "Trim step at 125 C over the step at -40 C", "")):
        entries = row_values(inputs, row)
        high, low = greatest(entries), least(entries)
        lines.append(Line(figure, low[0], None, high[0], unit, "tt, ss_cold and ff_hot at their own supply",
                          limit_text(inputs, row), status_text(inputs, row), signoff_from))
    residuals = [(greatest(row_values(inputs, row))[0], row) for row in
                 ("residual_cold_low", "residual_cold_high", "residual_hot_low", "residual_hot_high")]
    worst = greatest(residuals)
    lines.append(Line("Offset sigma after one trim at 27 C, 3.3 V, 20 samples", least(residuals)[0], None, worst[0],
                      "mV", "tt, at -40 and 125 C and 2.2 and 3.6 V; max at the row " + worst[1],
                      limit_text(inputs, worst[1]), status_text(inputs, worst[1]), signoff_from))
    if inputs.residual:
        sigmas = [value for name, value in inputs.residual["sigma"].items() if name.startswith("residual_")]
        lines.append(Line(f"Offset sigma after one trim, {inputs.residual['samples']} samples", min(sigmas), None,
                          max(sigmas), "mV", "tt, at -40 and 125 C and 2.2 and 3.6 V", limit_text(inputs, worst[1]),
                          judged(max(sigmas), high=inputs.config["rows"][worst[1]]["max"]), "schematic, `make residual`"))

    # model against transistors
    errors = model_errors(inputs.model, "delay_10mv_ns")
    worst = greatest([(abs(error), corner) for error, corner in errors])
    signed = next(error for error, corner in errors if corner == worst[1])
    bound = inputs.config["rows"]["model_delay"]["max"]
    ci = row_result(inputs, "model_delay")["Status"]
    lines.append(Line("Model against transistors, 10 mV delay", maximum=signed, unit="%",
                      conditions=f"worst at {worst[1]}; the signoff run's row: {ci}",
                      limit=limit_text(inputs, "model_delay"), status=judged(worst[0], high=bound),
                      source="model against the transistor figure each line of `make model` names"))
    return lines


def model_errors(model, figure):
    """Model error in % of the transistor figure, at each corner."""
    errors = [(100 * (entry["model"] - entry["transistors"]) / entry["transistors"], entry["corner"])
              for entry in model if entry["figure"] == figure]
    if not errors:
        raise DatasheetError(f"model.csv: no line of {figure}")
    return errors


def count_text(counts):
    counts = sorted(set(counts))
    return str(counts[0]) if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"


def mc_samples_text(points):
    return f"{count_text(point['samples'] for point in points)} samples a point"


def mc_points_text(points):
    return f"{len(points)} points: " + "; ".join(describe(point["point"]) for point in points)


# markdown

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def link(path, out):
    return os.path.relpath(Path(path).resolve(), Path(out).resolve())


def ranges(config):
    """Least and greatest of vdd, temp and vcm over the corners and the rows' points, and the typical corner."""
    values = {"vdd": [], "temp": [], "vcm": []}
    for corner in config["corners"].values():
        values["vdd"].append(corner["vdd"])
        values["temp"].append(corner["temp"])
        values["vcm"].append(corner.get("params", {}).get("vcm"))
    for row in config["rows"].values():
        for name, listed in row["at"].items():
            if name in values:
                values[name] += listed if isinstance(listed, list) else [listed]
    typical = config["corners"].get("tt")
    if typical is None:
        raise DatasheetError(f"{CONFIG}: no corner tt")
    found = {name: (min(v for v in listed if v is not None), max(v for v in listed if v is not None))
             for name, listed in values.items()}
    found["typical"] = {"vdd": typical["vdd"], "temp": typical["temp"], "vcm": typical["params"]["vcm"]}
    return found


def document(inputs, plots, out):
    bounds = ranges(inputs.config)
    typical = bounds["typical"]
    (vdd_low, vdd_high), (temp_low, temp_high), (vcm_low, vcm_high) = bounds["vdd"], bounds["temp"], bounds["vcm"]
    pins = [figures["ibias_pin_v"] for _, bench, _, figures in inputs.corners
            if bench == "supply" and figures and "ibias_pin_v" in figures]
    if not pins:
        raise DatasheetError("corners.txt: no supply line with ibias_pin_v")
    if "ibias_pin_v" not in inputs.supply:
        raise DatasheetError("supply/tt/post.log: no ibias_pin_v")
    supply_current = greatest(row_values(inputs, "supply_current"))[0]
    extracted = extracted_label(inputs)
    points, areas, wiring = inputs.extract
    for cell in inputs.config["drawn"]:
        if cell not in areas or cell not in wiring:
            raise DatasheetError(f"extract.txt: no area or wiring line of {cell}")

    text = [f"<!-- Generated by {GENERATOR} (make datasheet); edit the generator, not this file. -->", "",
            "# ninecornercomp", ""]

    text += ["ninecornercomp is a continuous-time comparator with hysteresis for the zero-crossing and "
             "overcurrent detectors of a buck converter, built in IHP SG13G2 with sg13_hv devices only. "
             "`out` goes high when `inp` exceeds `inn` by the upper trip point and low again once it falls "
             "below the lower one. A PMOS folded-cascode preamp drives diode loads, a decision pair with "
             "cross-coupled loads sets the hysteresis, and two inverters drive `out`. Every current source "
             "of the preamp is cascoded from a triode-referenced high-swing bias, so its delay and hysteresis "
             "change little from slow and cold to fast and hot and over the supply range. "
             "`out` is held low while the reference current is absent or settling.", "",
             f"![Symbol]({link(plots['symbol'], out)})", ""]

    text += ["## Pins", "",
             table(["Pin", "Direction", "Range", "Load or drive"], [
                 ["vdd", "supply", f"{vdd_low:g} to {vdd_high:g} V", f"{supply_current:.3g} uA typical"],
                 ["vss", "ground", "0 V", ""],
                 ["inp", "input", f"common mode {vcm_low:g} to {vcm_high:g} V",
                  "driven through 1 kOhm in the testbenches"],
                 ["inn", "input", f"common mode {vcm_low:g} to {vcm_high:g} V",
                  "driven through 1 kOhm in the testbenches"],
                 ["ibias", "current input", f"10 uA into the pin, at {inputs.supply['ibias_pin_v']:.3g} V typical "
                  f"({min(pins):.3g} to {max(pins):.3g} V over make corners)", "a cascoded PMOS mirror in the testbenches"],
                 ["out", "output", "0 V to vdd, high for inp > inn, low while en is low",
                  "sg13_hv inverter (NMOS 1.0/0.6 um, PMOS 2.0/0.5 um) and 50 fF"],
                 ["en", "input", "CMOS level, high to run", "one inverter's gate and four small switches"],
                 ["trim0 to trim5", "input", "CMOS levels, code magnitude, trim0 the least bit", "one inverter's gate each"],
                 ["trimsign", "input", "CMOS level, high for a negative code", "one inverter's gate"]]), "",
             "With every trim bit low and `en` high the macro is the comparator that every row of the specification "
             "judges. With `en` low every branch is off, `out` is low, and `ibias` is opened from the bias cell, so the "
             "reference's mirror saturates and passes no current into the pin; the pin then sits near the "
             "reference's own supply. A positive code moves both trip points up by about 0.19 mV a code and a "
             "negative code moves them down, 63 codes each way. The step is a copy of the reference current "
             "through the ladder, so it scales with the reference.", "",
             f"The pin voltage of `ibias` comes from the supply testbench: {inputs.supply['ibias_pin_v']:.3g} V at "
             f"tt, {typical['vdd']:g} V, {typical['temp']:g} C in `{SIGNOFF_RUN}` ({extracted}), and "
             f"{min(pins):.3g} to {max(pins):.3g} V over every point of `make corners` (schematic).", ""]

    text += ["## Operating conditions", "",
             table(["Condition", "Min", "Typ", "Max", "Unit"], [
                 ["Supply, vdd", f"{vdd_low:g}", f"{typical['vdd']:g}", f"{vdd_high:g}", "V"],
                 ["Temperature", f"{temp_low:g}", f"{typical['temp']:g}", f"{temp_high:g}", "C"],
                 ["Input common mode", f"{vcm_low:g}", f"{typical['vcm']:g}", f"{vcm_high:g}", "V"],
                 ["Reference current into ibias", "", "10", "", "uA"],
                 ["Load on out", "", "inverter and 50 fF", "", ""]]), "",
             f"Note that {vdd_high:g} V is above the 3.3 V rating of the sg13_hv devices. It is the "
             "specification's own condition, and the devices that see the full supply are drawn at or above "
             "the rated length.", "",
             f"The process corners are tt, ss_cold (slow, {inputs.config['corners']['ss_cold']['temp']:g} C "
             f"corner, worst-case passives) and ff_hot (fast, best-case passives), each run at both ends of "
             f"the supply, temperature and common-mode ranges. `make corners` adds sf and fs on the schematic.", ""]

    lines = characteristics(inputs)
    text += ["## Electrical characteristics", "",
             f"Min and max are over the points of `{SIGNOFF_RUN}` unless the row says otherwise: corners tt, "
             f"ss_cold and ff_hot at {vdd_low:g} and {vdd_high:g} V, {temp_low:g} and {temp_high:g} C and "
             f"{vcm_low:g} and {vcm_high:g} V common mode. {netlists_sentence(inputs)} "
             f"Typ is tt, {typical['vdd']:g} V, {typical['temp']:g} C, {typical['vcm']:g} V common mode from "
             f"make datasheet's own run (`{TYPICAL_RUN}`) on the same netlists. Mismatch rows use fixed-seed samples.",
             "",
             table(["Figure", "Min", "Typ", "Max", "Unit", "Conditions", "Limit", "Status", "From"],
                   [[line.figure, fmt(line.minimum, line.digits), fmt(line.typical, line.digits),
                     fmt(line.maximum, line.digits), line.unit, line.conditions, line.limit, line.status,
                     line.source] for line in lines]), ""]

    text += ["### Model against transistors", "",
             "Each figure of `make model`'s Python model beside the transistor figure it was fitted to or "
             "checked against.", "",
             table(["Corner", "Figure", "Model", "Transistors", "Unit", "Error", "Transistors from"],
                   [[entry["corner"], entry["figure"], fmt(entry["model"], 4), fmt(entry["transistors"], 4),
                     entry["unit"],
                     "" if entry["transistors"] is None or entry["transistors"] == 0 else
                     f"{100 * (entry['model'] - entry['transistors']) / entry['transistors']:+.1f} %",
                     entry["transistors_from"]] for entry in inputs.model]), ""]

    text += plots_section(inputs, plots, out)

    text += ["## Layout", "",
             f"The {' and '.join(inputs.config['drawn'])} cells are drawn from the kit's PCells (`make layout`). "
             "Their areas and wiring capacitance are from `make extract`" +
             (f", whose schematic half lost {points['schematic_failed']} of its runs (`doc/extract.txt`)."
              if points["schematic_failed"] else "."), "",
             table(["Cell", "Area", "Wiring capacitance"],
                   [[cell, f"{areas[cell]:.0f} um2", f"{wiring[cell]:.0f} fF"] for cell in inputs.config["drawn"]]), ""]
    for cell in inputs.config["drawn"]:
        text += [f"![{cell} layout]({link(inputs.paths[f'layout_{cell}'], out)})", ""]
    return "\n".join(text)


def plots_section(inputs, plots, out):
    transfer, delay, temperature, mc, step = (plots[name] for name in ("transfer", "delay", "temperature", "mc", "step"))
    extracted = extracted_label(inputs)
    text = ["## Plots", "",
            "### Transfer curve", "",
            f"The DC transfer curve at tt, 3.3 V, 27 C from the trip sweeps of `{TYPICAL_RUN}` "
            f"({extracted}). Trip points {transfer['upper']:+.2f} and {transfer['lower']:+.2f} mV, "
            f"so the hysteresis is {transfer['upper'] - transfer['lower']:.2f} mV.", "",
            f"![Transfer curve]({link(transfer['path'], out)})", "",
            "### Delay against overdrive", "",
            "The points are the transistor figures and the curves the model's delay, both from `make model`, "
            "which names the run of each transistor figure in its model table above.", "",
            f"![Delay against overdrive]({link(delay['path'], out)})", "",
            "### Delay and hysteresis against temperature", "",
            f"The 10 mV delay and the hysteresis at each corner at {temperature['vdd']}, from `{SIGNOFF_RUN}` "
            f"({extracted}), at a common mode of 0 V. At 0.8 V the delay differs by at most "
            f"{temperature['delay_gap']:.2f} ns and the hysteresis by {temperature['hysteresis_gap']:.2f} mV.", "",
            f"![Temperature]({link(temperature['path'], out)})", "",
            "### Offset and hysteresis under mismatch", "",
            f"{mc['samples']} fixed-seed mismatch samples a point of `make mc` (schematic) at {mc['points']} "
            f"points ({mc['where']}). "
            f"The dashed curve is a normal distribution of the specification's {mc['sigma_limit']:g} mV sigma "
            f"limit, and the lines mark the hysteresis limits of {mc['low']:g} and {mc['high']:g} mV. "
            f"Offset sigma {mc['sigma_least']:.2f} to {mc['sigma_greatest']:.2f} mV a point; hysteresis "
            f"{mc['hysteresis_least']:.2f} to {mc['hysteresis_greatest']:.2f} mV.", "",
            f"![Mismatch]({link(mc['path'], out)})", "",
            "### 10 mV step at the slowest corner", "",
            f"The 10 mV overdrive step at ss_cold, 2.2 V, 125 C, 0 V common mode, from `{SLOWEST_RUN}` "
            f"({extracted}). The rising output follows {step['rise']:.1f} ns after the input "
            f"crosses the upper trip point and the falling output {step['fall']:.1f} ns after it crosses the lower one.",
            "", f"![10 mV step]({link(step['path'], out)})", "",
            "### Trip points against the trim code", "",
            f"The trip points at tt, 3.3 V, 27 C from the trim bench of `{SIGNOFF_RUN}` ({extracted}): triangles "
            f"at codes -63, 0 and +63 (points) and the ladder's voltage at every code, scaled by the gain that the "
            f"two end codes measure (lines). The step is {plots['trim']['step']:.3f} mV on average.", "",
            f"![Trip points against the trim code]({link(plots['trim']['path'], out)})", "",
            "### Offset after trim against temperature", "",
            f"{inputs.residual['samples']} fixed-seed mismatch samples at tt (schematic, `make residual`), each "
            "trimmed once at 27 C and 3.3 V from one offset measurement and its own measured step, then measured at "
            "both temperature and supply ends.", "",
            f"![Offset after trim]({link(inputs.paths['residual_plot'], out)})", "",
            "### Against a plain diode bias", "",
            "`make compare` runs the comparator and margins testbenches on the schematic twice, once with the "
            "triode-referenced bias and once with every cascode gate biased from a plain diode.", "",
            f"![Triode-referenced against diode bias]({link(inputs.paths['compare_plot'], out)})", ""]

    first = inputs.compare[0]["point"]
    summary = compare_summary(inputs.compare)
    text += [f"Each figure at {first} and its range over all {summary['points']} points, "
             "a failed run counted apart.", "",
             table(["Figure", "Unit", f"Triode-referenced, {first}", f"Diode, {first}",
                    "Triode-referenced, range", "Diode, range"], summary["rows"]), ""]
    return text


def compare_summary(entries):
    """One row a figure: each design's value at the first point and its range over the points."""
    first = entries[0]["point"]
    figures, points = [], set()
    for entry in entries:
        points.add(entry["point"])
        if (entry["figure"], entry["unit"]) not in figures:
            figures.append((entry["figure"], entry["unit"]))
    rows = []
    for figure, unit in figures:
        cells = {}
        for design in DESIGNS:
            chosen = [entry for entry in entries if entry["figure"] == figure and entry["design"] == design]
            numbers = [entry["value"] for entry in chosen if entry["value"] != "failed"]
            failed = len(chosen) - len(numbers)
            at_first = next((entry["value"] for entry in chosen if entry["point"] == first), None)
            span = f"{min(numbers):.4g} to {max(numbers):.4g}" if numbers else "none"
            cells[design] = (fmt(at_first, 4), span + (f" ({failed} failed)" if failed else ""))
        rows.append([figure, unit, cells["triode"][0], cells["diode"][0], cells["triode"][1], cells["diode"][1]])
    return {"rows": rows, "points": len(points)}


# plots

def plot_trim(folder, path):
    """Trip points against the trim code from one trim bench run."""
    import matplotlib.pyplot as plt

    try:
        code, steps = modes.ladder_steps(measure.read_table(folder / "trim_ladder.txt"))
        trips = {end: modes.triangle_trip_points(measure.read_table(folder / f"trim_code_{end}.txt"))
                 for end in (-63, 0, 63)}
    except measure.MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    ladder = [0.0]
    for step in steps:
        ladder.append(ladder[-1] + step)
    offsets = {end: sum(pair) / 2 for end, pair in trips.items()}
    gain = (offsets[63] - offsets[-63]) / (ladder[-1] - ladder[0])
    zero = ladder[63]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for index, label in ((0, "upper trip point"), (1, "lower trip point")):
        line = [1e3 * (trips[0][index] + gain * (value - zero)) for value in ladder]
        axes.plot(code, line, label=label)
        axes.plot(list(trips), [1e3 * pair[index] for pair in trips.values()], "ko", markersize=4)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point (mV)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return {"path": path, "step": 1e3 * (offsets[63] - offsets[-63]) / 126}


def plot_symbol(path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.2, 2.8))
    axes.plot([1, 1, 3, 1], [0, 2, 1, 0], color="black", linewidth=1.5)
    wires = {"inp": ((0.2, 1.5), (1, 1.5)), "inn": ((0.2, 0.5), (1, 0.5)), "out": ((3, 1), (3.8, 1)),
             "vdd": ((2, 1.5), (2, 2.3)), "vss": ((2, 0.5), (2, -0.3)), "ibias": ((1.5, -0.3), (1.5, 0.25)),
             "en": ((2.5, -0.3), (2.5, 0.75)), "trim": ((1.5, 2.3), (1.5, 1.75))}
    for name, (start, end) in wires.items():
        axes.plot([start[0], end[0]], [start[1], end[1]], color="black", linewidth=1)
    axes.text(0.15, 1.5, "inp", ha="right", va="center")
    axes.text(0.15, 0.5, "inn", ha="right", va="center")
    axes.text(3.85, 1, "out", ha="left", va="center")
    axes.text(2, 2.35, "vdd", ha="center", va="bottom")
    axes.text(2, -0.35, "vss", ha="center", va="top")
    axes.text(1.5, -0.35, "ibias", ha="center", va="top")
    axes.text(2.5, -0.35, "en", ha="center", va="top")
    axes.text(1.5, 2.35, "trim0..5, trimsign", ha="right", va="bottom")
    axes.plot([1.42, 1.58], [2.0, 2.12], color="black", linewidth=1)
    axes.text(1.15, 1.5, "+", ha="left", va="center", fontsize=12)
    axes.text(1.15, 0.5, "\u2212", ha="left", va="center", fontsize=12)
    # hysteresis glyph
    x, y = 1.75, 0.85
    axes.plot([x, x + 0.35, x + 0.35, x + 0.6], [y, y, y + 0.3, y + 0.3], color="black", linewidth=1)
    axes.plot([x + 0.15, x + 0.15, x + 0.45], [y, y + 0.3, y + 0.3], color="black", linewidth=1)
    axes.set_xlim(-0.5, 4.5)
    axes.set_ylim(-0.8, 2.8)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def plot_transfer(folder, path):
    import matplotlib.pyplot as plt

    ups, downs, upper, lower = trip_sweeps(folder)
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.axvspan(lower, upper, color="tab:orange", alpha=0.15, label="hysteresis band")
    for tables, colour, label in ((ups, "tab:blue", "sweep upward"), (downs, "tab:red", "sweep downward")):
        for number, sweep in enumerate(tables):
            axes.plot(1000 * sweep["vid"], sweep["out"], color=colour, linewidth=1,
                      label=label if number == 0 else None)
    axes.set_xlabel("inp - inn (mV)")
    axes.set_ylabel("out (V)")
    axes.set_xlim(-20, 20)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return {"path": path, "upper": upper, "lower": lower}


def plot_delay(model, model_delay, path):
    import matplotlib.pyplot as plt
    from matplotlib.ticker import NullFormatter, ScalarFormatter

    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    corners = []
    for entry in model + model_delay:
        if entry["corner"] not in corners:
            corners.append(entry["corner"])
    for corner in corners:
        colour = CORNER_COLOURS.get(corner)
        curve = sorted((entry["overdrive_mv"], entry["model_ns"]) for entry in model_delay if entry["corner"] == corner)
        points = [(float(entry["figure"].split("_")[1][:-2]), entry["transistors"]) for entry in model
                  if entry["corner"] == corner and re.fullmatch(r"delay_\d+mv_ns", entry["figure"])]
        if not curve or not points:
            raise DatasheetError(f"corner {corner}: the model's delay curve or its transistor points are missing")
        line, = axes.plot(*zip(*curve), color=colour, linewidth=1.2, label=f"{corner} model")
        axes.plot(*zip(*sorted(points)), "o", color=line.get_color(), label=f"{corner} transistors")
    axes.set_xscale("log")
    overdrives = [entry["overdrive_mv"] for entry in model_delay]
    axes.set_xticks([tick for tick in (1, 2, 5, 10, 20, 50, 100, 200) if min(overdrives) <= tick <= max(overdrives)])
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("delay, worse edge (ns)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return {"path": path}


def plot_temperature(values, path):
    import matplotlib.pyplot as plt

    series, gaps = {}, {"delay_10mv": 0.0, "hysteresis": 0.0}
    for row in gaps:
        at = {}
        for entry in values:
            if entry["row"] != row:
                continue
            point = entry["point"]
            if not {"vdd", "temp", "vcm"} <= set(point):
                raise DatasheetError(f"values.csv: the {row} point {entry['where']!r} lacks vdd, temp or vcm")
            at[(point["corner"], point["vdd"], point["temp"], point["vcm"])] = entry["value"]
        for (corner, vdd, temp, vcm), value in at.items():
            if vcm == 0.0:
                series.setdefault((row, corner, vdd), []).append((temp, value))
                other = at.get((corner, vdd, temp, 0.8))
                if other is not None:
                    gaps[row] = max(gaps[row], abs(other - value))
    supplies = sorted({vdd for _, _, vdd in series})
    if not series:
        raise DatasheetError("values.csv: no delay_10mv or hysteresis value at vcm 0 V")

    figure, (delay_axes, hysteresis_axes) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for (row, corner, vdd), entries in sorted(series.items()):
        axes = delay_axes if row == "delay_10mv" else hysteresis_axes
        style = "-" if vdd == supplies[0] else "--"
        axes.plot(*zip(*sorted(entries)), style, marker="o", color=CORNER_COLOURS.get(corner),
                  label=f"{corner}, {vdd:g} V")
    delay_axes.set_ylabel("delay at 10 mV (ns)")
    hysteresis_axes.set_ylabel("hysteresis (mV)")
    for axes in (delay_axes, hysteresis_axes):
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    hysteresis_axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return {"path": path, "vdd": " and ".join(f"{vdd:g}" for vdd in supplies) + " V",
            "delay_gap": gaps["delay_10mv"], "hysteresis_gap": gaps["hysteresis"]}


def plot_mc(samples, limits, path):
    import matplotlib.pyplot as plt
    import numpy as np

    points = {}
    for entry in samples:
        points.setdefault((entry["corner"], entry["temp"], entry["vcm"]), []).append(entry)
    sigma_limit = limits["offset_sigma"]["max"]
    low, high = limits["hysteresis_samples"]["min"], limits["hysteresis_samples"]["max"]

    # shared bins, so the counts of every point and the limit curve have one scale
    offsets = [entry["offset_mv"] for entry in samples]
    widths = [entry["hysteresis_mv"] for entry in samples]
    reach = max(4 * sigma_limit, max(abs(value) for value in offsets))
    offset_bins = np.linspace(-reach, reach, 41)
    width_bins = np.linspace(min(low, min(widths)) - 1, max(high, max(widths)) + 1, 41)

    figure, (offset_axes, hysteresis_axes) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    sigmas, hysteresis = [], []
    for (corner, temp, vcm), entries in points.items():
        offsets = np.array([entry["offset_mv"] for entry in entries])
        widths = np.array([entry["hysteresis_mv"] for entry in entries])
        if len(entries) < 2:
            raise DatasheetError(f"mc_samples.csv: one sample only at {corner}, {temp:g} C, vcm {vcm:g} V")
        sigmas.append(float(np.std(offsets, ddof=1)))
        hysteresis += list(widths)
        label = f"{corner}, {temp:g} C, {vcm:g} V"
        offset_axes.hist(offsets, bins=offset_bins, histtype="step", label=label)
        hysteresis_axes.hist(widths, bins=width_bins, histtype="step", label=label)
    span = np.linspace(-reach, reach, 200)
    largest = max(len(entries) for entries in points.values())
    bin_width = offset_bins[1] - offset_bins[0]
    offset_axes.plot(span, largest * bin_width * np.exp(-0.5 * (span / sigma_limit) ** 2)
                     / (sigma_limit * math.sqrt(2 * math.pi)), "k--", linewidth=1, label=f"sigma {sigma_limit:g} mV")
    for limit in (low, high):
        hysteresis_axes.axvline(limit, color="black", linestyle="--", linewidth=1)
    offset_axes.set_xlabel("offset (mV)")
    hysteresis_axes.set_xlabel("hysteresis (mV)")
    offset_axes.set_ylabel("samples")
    offset_axes.legend(fontsize=6)
    for axes in (offset_axes, hysteresis_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    counts = [len(entries) for entries in points.values()]
    return {"path": path, "samples": count_text(counts), "points": len(points),
            "where": "; ".join(f"{corner}, {temp:g} C, vcm {vcm:g} V" for corner, temp, vcm in points),
            "sigma_limit": sigma_limit, "low": low, "high": high, "sigma_least": min(sigmas),
            "sigma_greatest": max(sigmas), "hysteresis_least": min(hysteresis),
            "hysteresis_greatest": max(hysteresis)}


def plot_step(folder, path):
    import matplotlib.pyplot as plt

    table, upper, lower, rise, fall, (start, stop) = step_run(folder, 10)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    time = 1e9 * (table["time"][inside] - start)
    figure, (input_axes, output_axes) = plt.subplots(2, 1, figsize=(6, 3.8), sharex=True)
    input_axes.plot(time, 1000 * table["vid"][inside], color="tab:blue", linewidth=1)
    input_axes.axhline(upper, color="gray", linestyle=":", linewidth=1)
    input_axes.axhline(lower, color="gray", linestyle=":", linewidth=1)
    input_axes.set_ylabel("inp - inn (mV)")
    input_axes.set_ylim(lower - 25, upper + 25)
    output_axes.plot(time, table["out"][inside], color="tab:red", linewidth=1)
    output_axes.set_ylabel("out (V)")
    output_axes.set_xlabel("time (ns)")
    output_axes.text(0.02, 0.5, f"rise {rise:.1f} ns, fall {fall:.1f} ns", transform=output_axes.transAxes,
                     fontsize=8)
    for axes in (input_axes, output_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return {"path": path, "rise": rise, "fall": fall}


# command line

def parser():
    doc = Path("doc")
    arguments = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    arguments.add_argument("--spec", default="build/signoff/ninecornercomp/spec",
                           help="spec folder of the last signoff run (values.csv, table.md, supply/tt/post.log)")
    arguments.add_argument("--typical", default="build/datasheet/typical", help="signoff sim run at tt")
    arguments.add_argument("--slowest", default="build/datasheet/slowest", help="signoff sim run at ss_cold, 125 C")
    arguments.add_argument("--config", default=CONFIG)
    arguments.add_argument("--doc", default=str(doc), help="folder of the recorded runs and layout pictures")
    arguments.add_argument("--mc-samples", default=str(doc / "mc_samples.csv"))
    arguments.add_argument("--model", default=str(doc / "model.csv"))
    arguments.add_argument("--model-delay", default=str(doc / "model_delay.csv"))
    arguments.add_argument("--compare", default=str(doc / "compare.csv"))
    arguments.add_argument("--compare-plot", default=str(doc / "compare.png"))
    arguments.add_argument("--out", default=str(doc), help="folder for datasheet.md and datasheet_*.png")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    out = Path(options.out)
    try:
        inputs = read_inputs(options)
        out.mkdir(parents=True, exist_ok=True)
        plots = {"symbol": plot_symbol(out / "datasheet_symbol.png"),
                 "transfer": plot_transfer(inputs.typical_folder, out / "datasheet_transfer.png"),
                 "delay": plot_delay(inputs.model, inputs.model_delay, out / "datasheet_delay.png"),
                 "temperature": plot_temperature(inputs.values, out / "datasheet_temperature.png"),
                 "mc": plot_mc(inputs.mc_samples, inputs.config["rows"], out / "datasheet_mismatch.png"),
                 "step": plot_step(inputs.slowest_folder, out / "datasheet_step.png"),
                 "trim": plot_trim(inputs.trim_folder, out / "datasheet_trim.png")}
        text = document(inputs, plots, out)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    (out / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {out / 'datasheet.md'} and {len(plots)} plots")
    for line in characteristics(inputs):
        print(f"  {line.figure}: {fmt(line.minimum)} / {fmt(line.typical)} / {fmt(line.maximum)} {line.unit} {line.status}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
