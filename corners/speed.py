#!/usr/bin/env python3
"""make speed: 10 mV delay against offset sigma for each sizing of the decision path tried."""

import argparse
import csv
import io
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/ninecornercomp.toml")
SIZINGS = Path("design/speed.toml")
CELLS = ("bias", "preamp", "hysteresis", "buffer", "ninecornercomp")
RESIZABLE = ("preamp", "hysteresis")
SAMPLES = 30
COMMAND = "make speed"

# signoff sim arguments of each run, after the configuration
RUNS = {
    "overload": ["overload", "--corner", "ss_cold", "--samples", "0",
                 "--at", "vdd=2.2", "--at", "temp=125", "--at", "vcm=0.0"],
    "trip_samples": ["trip", "--corner", "tt", "--samples", str(SAMPLES),
                     "--at", "vdd=3.3", "--at", "temp=27", "--at", "vcm=0.4"],
    "trip_band": ["trip", "--corner", "ff_hot,ss_cold", "--samples", "0",
                  "--at", "temp=-40,125", "--at", "vdd=2.2,3.6", "--at", "vcm=0.8"],
    "model": ["model", "--corner", "tt"],
}
# points of the trip_band run
BAND_POINTS = 8

# CSV column: run, unit
FIGURES = {
    "delay_10mv_ns": ("overload", "ns"),
    "overload_delay_10mv_ns": ("overload", "ns"),
    "offset_sigma_mv": ("trip_samples", "mV"),
    "sample_hysteresis_least_mv": ("trip_samples", "mV"),
    "sample_hysteresis_largest_mv": ("trip_samples", "mV"),
    "nominal_hysteresis_least_mv": ("trip_band", "mV"),
    "nominal_hysteresis_largest_mv": ("trip_band", "mV"),
    "model_offset_sigma_mv": ("model", "mV"),
    "model_delay_10mv_tt_ns": ("model", "ns"),
    "transistor_delay_10mv_tt_ns": ("model", "ns"),
}
# model bench figure of each model column
MODEL_FIGURES = {"model_offset_sigma_mv": "model_offset_sigma_mv",
                 "model_delay_10mv_tt_ns": "model_delay_10mv_ns",
                 "transistor_delay_10mv_tt_ns": "transistor_delay_10mv_ns"}

FAILED = "failed"
SIZE = re.compile(r"(\d+(?:\.\d*)?|\.\d+)u")
NAME = re.compile(r"[a-z][a-z0-9_]*")


class SpeedError(Exception):
    pass


@dataclass
class Sizing:
    name: str
    about: str
    changes: dict = field(default_factory=dict)


@dataclass
class Run:
    sizing: str
    kind: str
    command: list
    status: int
    minutes: float


# sizings

def read_sizings(path):
    """The sizings of design/speed.toml and the name of the chosen one."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpeedError(f"{path}: cannot read ({error})") from None
    entries = data.get("sizing")
    if not isinstance(entries, list) or not entries:
        raise SpeedError(f"{path}: no [[sizing]]")
    sizings = []
    for entry in entries:
        name, about = entry.get("name"), entry.get("about")
        if not isinstance(name, str) or not NAME.fullmatch(name) or not isinstance(about, str) or not about:
            raise SpeedError(f"{path}: a sizing needs a name of lower-case words and an about line ({entry})")
        if name in (sizing.name for sizing in sizings):
            raise SpeedError(f"{path}: sizing {name} appears twice")
        changes = {}
        for cell, devices in entry.items():
            if cell in ("name", "about"):
                continue
            if cell not in RESIZABLE or not isinstance(devices, dict) or not devices:
                raise SpeedError(f"{path}: {name}: {cell} is not a cell with devices to resize")
            changes[cell] = {device: device_size(size, f"{path}: {name}: {cell}.{device}")
                             for device, size in devices.items()}
        sizings.append(Sizing(name, about, changes))
    chosen = data.get("chosen")
    matching = [sizing for sizing in sizings if sizing.name == chosen]
    if not matching:
        raise SpeedError(f"{path}: the chosen sizing {chosen!r} is not one of the sizings")
    if matching[0].changes:
        raise SpeedError(f"{path}: the chosen sizing is the cells as they stand and resizes nothing")
    return sizings, chosen


def device_size(size, where):
    """(w, l, ng) of one device's entry, W and L in um."""
    if not isinstance(size, dict) or set(size) != {"w", "l", "ng"}:
        raise SpeedError(f"{where}: needs w, l and ng, and nothing else")
    w, l, ng = size["w"], size["l"], size["ng"]
    for value in (w, l):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1000:
            raise SpeedError(f"{where}: {value!r} is not a size in um")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise SpeedError(f"{where}: ng {ng!r} is not a whole number of fingers")
    return float(w), float(l), ng


# netlist copies

def microns(value):
    return f"{value:g}u"


def resize_line(line, size):
    """A device line with w, l and ng set to size; each must be on the line already with a
    readable value."""
    words = line.split()
    found = {}
    for index, word in enumerate(words[1:], 1):
        key, equals, value = word.partition("=")
        if equals and key in ("w", "l", "ng"):
            if key in found:
                raise SpeedError(f"{key} appears twice in '{line}'")
            valid = value.isdigit() if key == "ng" else SIZE.fullmatch(value)
            if not valid:
                raise SpeedError(f"can't read {word} in '{line}'")
            found[key] = index
    if set(found) != {"w", "l", "ng"}:
        raise SpeedError(f"no w, l or ng in '{line}'")
    w, l, ng = size
    words[found["w"]], words[found["l"]], words[found["ng"]] = f"w={microns(w)}", f"l={microns(l)}", f"ng={ng}"
    return " ".join(words)


def device_count(text):
    return sum(1 for line in text.splitlines() if line[:1].lower() in ("x", "m"))


def resize(text, cell, sizes):
    """Netlist text with the named devices of subcircuit cell resized. A device that is not there,
    or is there twice, fails, and so does a copy with another number of devices."""
    lines = text.splitlines()
    inside, seen, copied = False, {}, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and words and words[0] in sizes:
            if words[0] in seen:
                raise SpeedError(f"{cell}: device {words[0]} appears twice")
            seen[words[0]] = True
            line = resize_line(line, sizes[words[0]])
        copied.append(line)
    missing = [device for device in sizes if device not in seen]
    if missing:
        raise SpeedError(f"{cell}: no device {', '.join(missing)}")
    result = "\n".join(copied) + "\n"
    if device_count(result) != device_count(text):
        raise SpeedError(f"{cell}: the copy has {device_count(result)} devices, the cell {device_count(text)}")
    return result


def write_design(sizing, folder, cells=Path("cells"), config=CONFIG):
    """Copies of the cells, resized, and a configuration that simulates them, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = (cells / f"{cell}.spice").read_text()
        if cell in sizing.changes:
            text = resize(text, cell, sizing.changes[cell])
        (folder / f"{cell}.spice").write_text(text)
    settings = config.read_text()
    schematic = re.compile(r'^schematic = ".*"$', re.MULTILINE)
    if len(schematic.findall(settings)) != 1:
        raise SpeedError(f"{config}: not exactly one schematic line")
    target = folder / "ninecornercomp.toml"
    target.write_text(schematic.sub(f'schematic = "{folder.as_posix()}/{{cell}}.spice"', settings))
    return target


# running

def command(kind, config, out):
    return ["signoff", "sim", str(config), *RUNS[kind], "--schematic", "-j", "1", "--out", str(out)]


def run(sizing, kind, folder):
    out = folder / kind
    line = command(kind, folder / "ninecornercomp.toml", out)
    start = time.monotonic()
    with (folder / f"{kind}.log").open("w") as log:
        result = subprocess.run(line, stdout=log, stderr=subprocess.STDOUT)
    record = Run(sizing, kind, line, result.returncode, (time.monotonic() - start) / 60)
    (folder / f"{kind}.status").write_text(json.dumps(record.__dict__) + "\n")
    return record


def read_run(folder, kind):
    try:
        return Run(**json.loads((folder / f"{kind}.status").read_text()))
    except (OSError, ValueError, TypeError) as error:
        raise SpeedError(f"{folder / kind}: no record of the run ({error})") from None


# figures

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def log_figures(path):
    """NAME = VALUE lines of one log; a value that is not a finite number fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpeedError(f"{path}: cannot read ({error})") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SpeedError(f"{path}: {match[1]} is not a number ({match[2]})") from None
        if not math.isfinite(value):
            raise SpeedError(f"{path}: {match[1]} is {match[2]}")
        figures[match[1]] = value
    return figures


def status_problem(status, log):
    """Why a run's exit status or its row lines make it a failed run, or None.
    signoff sim exits with 1 when a row is missed, which is a run that worked."""
    rows = [line for line in log if line.startswith("row ")]
    verdicts = [re.match(r"row \w+, (\w+)", line) for line in rows]
    if any(match is None or match[1] not in ("met", "missed") for match in verdicts):
        return "a row was not judged"
    if status == 0:
        return None
    if status == 1 and any(match[1] == "missed" for match in verdicts):
        return None
    return f"signoff sim exited with {status}"


def point_logs(out, bench, name, count):
    logs = sorted((out / "spec" / bench).glob(f"*/{name}"))
    if len(logs) != count:
        raise SpeedError(f"{out}: {len(logs)} runs with a {name}, expected {count}")
    return logs


def needed(figures, name, path):
    if name not in figures:
        raise SpeedError(f"{path}: no {name}")
    return figures[name]


def overload_figures(out):
    [log] = point_logs(out, "overload", "post.log", 1)
    figures = log_figures(log)
    return {name: needed(figures, name, log) for name in ("delay_10mv_ns", "overload_delay_10mv_ns")}


def read_values(path):
    """Rows of a spec/values.csv as (row, where, value)."""
    try:
        with Path(path).open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise SpeedError(f"{path}: no header with row, where and value")
            lines = list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SpeedError(f"{path}: cannot read ({error})") from None
    values = []
    for number, line in enumerate(lines, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise SpeedError(f"{path} line {number}: {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SpeedError(f"{path} line {number}: {line['value']} is not finite")
        values.append((line["row"], line["where"] or "", value))
    return values


def sample_figures(out):
    path = out / "spec" / "values.csv"
    values = read_values(path)
    sigma = [value for row, where, value in values
             if row == "offset_sigma" and where.endswith(f", sigma of {SAMPLES} samples")]
    samples = {int(match[1]): value for row, where, value in values if row == "hysteresis_samples"
               for match in [re.search(r" sample (\d+)$", where)] if match}
    if len(sigma) != 1:
        raise SpeedError(f"{path}: {len(sigma)} offset sigmas of {SAMPLES} samples, expected one")
    if sorted(samples) != list(range(1, SAMPLES + 1)):
        raise SpeedError(f"{path}: hysteresis of {len(samples)} samples, expected {SAMPLES}")
    return {"offset_sigma_mv": sigma[0], "sample_hysteresis_least_mv": min(samples.values()),
            "sample_hysteresis_largest_mv": max(samples.values())}


def band_figures(out):
    logs = point_logs(out, "trip", "post.log", BAND_POINTS)
    bands = [needed(log_figures(log), "hysteresis_mv", log) for log in logs]
    return {"nominal_hysteresis_least_mv": min(bands), "nominal_hysteresis_largest_mv": max(bands)}


def model_figures(out):
    [log] = point_logs(out, "model", "command.log", 1)
    figures = log_figures(log)
    return {column: needed(figures, name, log) for column, name in MODEL_FIGURES.items()}


READERS = {"overload": overload_figures, "trip_samples": sample_figures, "trip_band": band_figures,
           "model": model_figures}


def run_figures(record, folder):
    """The figures of one run, each a number or FAILED, and the reason of a failure or None."""
    names = [name for name, (kind, _) in FIGURES.items() if kind == record.kind]
    try:
        log = (folder / f"{record.kind}.log").read_text(errors="replace").splitlines()
    except OSError as error:
        log, problem = [], f"no log ({error})"
    else:
        problem = status_problem(record.status, log)
    if problem is None:
        try:
            return READERS[record.kind](folder / record.kind), None
        except SpeedError as error:
            problem = str(error)
    return {name: FAILED for name in names}, problem


# records

def csv_text(rows, chosen):
    """One line a sizing: name, about, chosen, every figure and each run's exit status."""
    lines = [["sizing", "about", "chosen", *FIGURES, *(f"{kind}_exit_status" for kind in RUNS)]]
    for row in rows:
        cells = [row["sizing"].name, row["sizing"].about, "yes" if row["sizing"].name == chosen else "no"]
        cells += [number(row["figures"][name]) for name in FIGURES]
        cells += [str(row["runs"][kind].status) if kind in row["runs"] else FAILED for kind in RUNS]
        lines.append(cells)
    stream = io.StringIO()
    csv.writer(stream, lineterminator="\n").writerows(lines)
    return stream.getvalue()


def number(value, digits=4):
    return value if value == FAILED else f"{value:.{digits}g}"


def rst_table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return lines


def span(low, high):
    if FAILED in (low, high):
        return FAILED
    return f"{low:.3g} to {high:.3g}"


def change_text(before, after, unit):
    return f"from {before:.3g} to {after:.3g} {unit}"


def summary_sentence(rows, chosen):
    """First sizing against the chosen one, where both have the figures."""
    first, last = rows[0], next(row for row in rows if row["sizing"].name == chosen)
    if first is last:
        return []
    names = ("delay_10mv_ns", "overload_delay_10mv_ns", "offset_sigma_mv", "model_offset_sigma_mv")
    if any(FAILED in (first["figures"][name], last["figures"][name]) for name in names):
        return [f"A figure of ``{first['sizing'].name}`` or ``{chosen}`` failed, so the two are not compared here."]
    before, after = first["figures"], last["figures"]
    return [f"From ``{first['sizing'].name}`` to ``{chosen}`` the 10 mV delay went "
            f"{change_text(before['delay_10mv_ns'], after['delay_10mv_ns'], 'ns')}, and "
            f"{change_text(before['overload_delay_10mv_ns'], after['overload_delay_10mv_ns'], 'ns')} after "
            f"overload, while the offset sigma of the 30 samples went "
            f"{change_text(before['offset_sigma_mv'], after['offset_sigma_mv'], 'mV')} and the model's "
            f"{change_text(before['model_offset_sigma_mv'], after['model_offset_sigma_mv'], 'mV')}."]


def run_cell(record, problem):
    if record is None:
        return "not run"
    text = f"exit {record.status}, {record.minutes:.1f} min"
    return f"{text}, failed" if problem else text


def document(rows, chosen, invocation, timing):
    title = "Delay against offset over the sizings tried"
    text = [
        f".. Written by {COMMAND} ({invocation}) from design/speed.toml; do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        "The decision path was resized for speed (DR22 of the design review findings), and each sizing",
        "tried on the way is kept in ``design/speed.toml`` as the devices it changes. Each is simulated as a",
        "resized copy of the cells. The 10 mV delay is the worse edge in the overload testbench at",
        "ss_cold, 125 C, 2.2 V and 0 V common mode, the slowest point of the delay row, once from 100 mV",
        "outside the band and once from a settled 0.5 V overload. The offset sigma and the samples' band",
        f"(least and largest hysteresis) come from the trip testbench over {SAMPLES} fixed-seed mismatch",
        "samples at tt, 3.3 V, 27 C and 0.4 V. Every copy has the same devices in the same order, so a",
        "sample draws the same random numbers in every sizing. The nominal band is the least and",
        "largest hysteresis without mismatch at ff_hot and ss_cold, -40 and 125 C, 2.2 and 3.6 V and",
        "0.8 V. The model is fitted at tt, 3.3 V and 27 C. Its offset sigma is the root sum of each",
        "device pair's Pelgrom term over the gain in front of it, and its 10 mV delay, at tt, stands",
        "beside the transistors' own delay at tt from the same testbench, not beside the slowest point.",
        "",
        f"Every figure here is from {COMMAND} on the schematic: ``{invocation}``. {timing}",
        "The schematic carries no wiring inside the hysteresis cell, which the drawn cell adds",
        "(``doc/extract.txt``), so these delays are those of the sizings alone.",
        "",
    ]
    text += summary_sentence(rows, chosen) + [""]
    text += [".. image:: speed.png", "   :alt: 10 mV delay against offset sigma for each sizing", ""]

    section = "Sizings"
    text += [section, "-" * len(section), ""]
    text += rst_table(("Sizing", "Change"),
                      [(row["sizing"].name + (" (chosen)" if row["sizing"].name == chosen else ""),
                        row["sizing"].about) for row in rows])
    text.append("")

    section = "Figures"
    text += [section, "-" * len(section), "",
             "Delays in ns at ss_cold, 125 C, 2.2 V, 0 V unless marked tt; sigma and hysteresis in mV.", ""]
    body = []
    for row in rows:
        figures = row["figures"]
        body.append((row["sizing"].name + (" (chosen)" if row["sizing"].name == chosen else ""),
                     number(figures["delay_10mv_ns"], 3), number(figures["overload_delay_10mv_ns"], 3),
                     number(figures["offset_sigma_mv"], 3),
                     span(figures["sample_hysteresis_least_mv"], figures["sample_hysteresis_largest_mv"]),
                     span(figures["nominal_hysteresis_least_mv"], figures["nominal_hysteresis_largest_mv"]),
                     number(figures["model_offset_sigma_mv"], 3), number(figures["model_delay_10mv_tt_ns"], 3),
                     number(figures["transistor_delay_10mv_tt_ns"], 3)))
    text += rst_table(("Sizing", "Delay", "After overload", "Sigma", "Samples' band", "Nominal band",
                       "Model sigma", "Model, tt", "Transistors, tt"), body)
    text.append("")

    section = "Runs"
    text += [section, "-" * len(section), "",
             "Each sizing's copy of the cells and its configuration are in ``build/speed/NAME/``, and",
             "each run is ``signoff sim build/speed/NAME/ninecornercomp.toml`` with these arguments,",
             "``--schematic -j 1`` and its own ``--out``:", ""]
    text += [f"* {kind}: ``{shlex.join(arguments)}``" for kind, arguments in RUNS.items()]
    text += ["", "A run counts when signoff sim exits with 0, or with 1 and a missed row. Any other",
             "run, and any figure that a run did not print, is recorded as failed.", ""]
    text += rst_table(("Sizing", *RUNS),
                      [(row["sizing"].name, *(run_cell(row["runs"].get(kind), row["problems"].get(kind))
                                              for kind in RUNS)) for row in rows])
    problems = [(row["sizing"].name, kind, problem) for row in rows for kind, problem in row["problems"].items()]
    text.append("")
    if problems:
        text += ["The runs that failed:", ""]
        text += rst_table(("Sizing", "Run", "Problem"), problems)
    else:
        text.append("Every run counted and printed every figure.")
    return "\n".join(text) + "\n"


# label offsets in points, tried in turn until a label overlaps no other label or marker
LABEL_PLACES = [(5, 1, "left"), (5, -7, "left"), (-5, 1, "right"), (-5, -7, "right"),
                (5, 7, "left"), (5, -13, "left"), (-5, 7, "right"), (-5, -13, "right"),
                (0, 8, "center"), (0, -14, "center"), (5, 13, "left"), (-5, 13, "right")]


def place_labels(figure, axes, labels, markers, segments):
    """Each (x, y, text, bold) label beside its point, inside the axes, at the place that overlaps
    the other labels, the markers and the vertical segments ((x, low, high)) least."""
    from matplotlib.transforms import Bbox

    renderer = figure.canvas.get_renderer()
    frame = axes.get_window_extent(renderer)
    taken = [Bbox.from_bounds(*(axes.transData.transform(point) - 5), 10, 10) for point in markers]
    for x, low, high in segments:
        (left, bottom), (_, top) = axes.transData.transform([(x, low), (x, high)])
        taken.append(Bbox.from_extents(left - 1, bottom, left + 1, top))

    def overlap(box, other):
        width = min(box.x1, other.x1) - max(box.x0, other.x0)
        height = min(box.y1, other.y1) - max(box.y0, other.y0)
        return max(width, 0) * max(height, 0)

    for x, y, text, bold in labels:
        best = None
        for dx, dy, align in LABEL_PLACES:
            label = axes.annotate(text, (x, y), xytext=(dx, dy), textcoords="offset points", fontsize=5.5,
                                  ha=align, fontweight="bold" if bold else "normal", color="0.2")
            box = label.get_window_extent(renderer).padded(1)
            inside = frame.x0 <= box.x0 and box.x1 <= frame.x1 and frame.y0 <= box.y0 and box.y1 <= frame.y1
            cost = sum(overlap(box, other) for other in taken) + (0 if inside else 1e6)
            if best is None or cost < best[0]:
                if best is not None:
                    best[1].remove()
                best = (cost, label, box)
            else:
                label.remove()
            if cost == 0:
                break
        taken.append(best[2])


def plot(rows, chosen, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(5.4, 3.7))
    series = (("delay_10mv_ns", "offset_sigma_mv", "transistors, from 100 mV outside the band", "o", "C0"),
              ("overload_delay_10mv_ns", "offset_sigma_mv", "transistors, after a settled 0.5 V overload", "^", "C1"),
              ("model_delay_10mv_tt_ns", "model_offset_sigma_mv", "model, delay at tt", "s", "C2"))
    labels, markers = [], []
    for delay, sigma, legend, marker, colour in series:
        points = [(row["figures"][sigma], row["figures"][delay], row["sizing"].name) for row in rows
                  if FAILED not in (row["figures"][sigma], row["figures"][delay])]
        if not points:
            continue
        axes.scatter([x for x, _, _ in points], [y for _, y, _ in points], marker=marker, s=16, color=colour,
                     label=legend, zorder=3)
        ringed = [(x, y) for x, y, name in points if name == chosen]
        if ringed:
            axes.scatter(*zip(*ringed), marker=marker, s=70, facecolors="none", edgecolors="black", zorder=4)
        markers += [(x, y) for x, y, _ in points]
        labels += [(x, y, name, name == chosen) for x, y, name in points]

    # one sizing's two transistor delays share their sigma
    segments = []
    for row in rows:
        figures = row["figures"]
        ends = [figures[name] for name in ("offset_sigma_mv", "delay_10mv_ns", "overload_delay_10mv_ns")]
        if FAILED not in ends:
            axes.plot([ends[0], ends[0]], ends[1:], color="0.6", linewidth=0.6, zorder=2)
            segments.append((ends[0], min(ends[1:]), max(ends[1:])))

    axes.set_xlabel("offset sigma at tt, 3.3 V, 27 C (mV)", fontsize=7)
    axes.set_ylabel("10 mV delay (ns)", fontsize=7)
    axes.set_title("Delay at ss_cold, 125 C, 2.2 V, 0 V, schematic; chosen sizing ringed", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=5.5, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=3, frameon=False)
    axes.margins(x=0.2, y=0.08)
    figure.tight_layout()
    place_labels(figure, axes, labels, markers, segments)
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    pyplot.close(figure)


def gather(sizings, build):
    """Figures, run records and problems of each sizing from its folder in build."""
    rows = []
    for sizing in sizings:
        folder = build / sizing.name
        row = {"sizing": sizing, "figures": {}, "runs": {}, "problems": {}}
        for kind in RUNS:
            try:
                record = read_run(folder, kind)
            except SpeedError as error:
                row["problems"][kind] = str(error)
                row["figures"].update({name: FAILED for name, (run_kind, _) in FIGURES.items() if run_kind == kind})
                continue
            row["runs"][kind] = record
            figures, problem = run_figures(record, folder)
            row["figures"].update(figures)
            if problem:
                row["problems"][kind] = problem
        rows.append(row)
    return rows


def timing_text(record):
    return (f"Its {record['runs']} runs of one core each took {record['run_minutes']:.0f} minutes in all, "
            f"{record['wall_minutes']:.0f} minutes {record['jobs']} at a time.")


def write_records(rows, chosen, doc, invocation, timing):
    doc.mkdir(parents=True, exist_ok=True)
    (doc / "speed.csv").write_text(csv_text(rows, chosen))
    (doc / "speed.rst").write_text(document(rows, chosen, invocation, timing))
    plot(rows, chosen, doc / "speed.png")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    options = argparse.ArgumentParser(prog="corners/speed.py")
    options.add_argument("-j", "--jobs", type=int, default=2, help="signoff runs at a time, one core each")
    options.add_argument("--sizings", type=Path, default=SIZINGS)
    options.add_argument("--only", help="sizings to run, with commas; the records list every sizing")
    options.add_argument("--build", type=Path, default=Path("build/speed"))
    options.add_argument("--doc", type=Path, default=Path("doc"))
    options.add_argument("--summarise", action="store_true",
                         help="write the records again from the build folder, running nothing")
    options = options.parse_args(arguments)
    if options.jobs < 1:
        print("corners/speed.py: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        sizings, chosen = read_sizings(options.sizings)
    except SpeedError as error:
        print(f"corners/speed.py: {error}", file=sys.stderr)
        return 2
    selected = sizings
    if options.only:
        names = options.only.split(",")
        unknown = [name for name in names if name not in {sizing.name for sizing in sizings}]
        if unknown:
            print(f"corners/speed.py: no sizing {', '.join(unknown)}", file=sys.stderr)
            return 2
        selected = [sizing for sizing in sizings if sizing.name in names]

    invocation = shlex.join(["corners/speed.py", *arguments])
    run_file = options.build / "run.json"
    if options.summarise:
        try:
            earlier = json.loads(run_file.read_text())
            invocation, timing = earlier["invocation"], timing_text(earlier)
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"corners/speed.py: {run_file}: no record of an earlier run ({error})", file=sys.stderr)
            return 1
        timing += " The records were written again from its build folder by ``corners/speed.py --summarise``."
    else:
        try:
            for sizing in selected:
                write_design(sizing, options.build / sizing.name)
        except (OSError, SpeedError) as error:
            print(f"corners/speed.py: {error}", file=sys.stderr)
            return 1

        # post scripts need this interpreter's packages
        os.environ["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
        # longest runs first, so the last ones to finish are short
        jobs = [(sizing.name, kind) for kind in ("trip_samples", "model", "trip_band", "overload")
                for sizing in selected]
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            records = list(pool.map(lambda job: run(job[0], job[1], options.build / job[0]), jobs))
        wall = (time.monotonic() - start) / 60
        total = sum(record.minutes for record in records)
        earlier = {"invocation": invocation, "runs": len(records), "run_minutes": round(total, 1),
                   "wall_minutes": round(wall, 1), "jobs": options.jobs}
        run_file.write_text(json.dumps(earlier) + "\n")
        timing = timing_text(earlier)

    rows = gather(sizings, options.build)
    write_records(rows, chosen, options.doc, invocation, timing)
    problems = [f"{row['sizing'].name} {kind}: {problem}" for row in rows for kind, problem in row["problems"].items()]
    for problem in problems:
        print(f"corners/speed.py: {problem}", file=sys.stderr)
    print(f"{len(rows)} sizings, {len(problems)} failed runs; doc/speed.csv, doc/speed.png, doc/speed.rst written")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
