#!/usr/bin/env python3
"""make corners: every bench over the process corners and range ends, the crossings and the guard band."""

import argparse
import datetime
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

CONFIG = "corners/ninecornercomp.toml"
PROCESS_CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = ["2.2", "3.6"]
TEMPERATURES = ["-40", "125"]
COMMON_MODES = ["0.0", "0.8"]
# one point inside the ranges at each corner
INSIDE = {"vdd": "2.9", "temp": "27", "vcm": "0.4"}
ALL_BENCHES = ["comparator", "overload", "trip", "tail", "noise", "supply", "function", "margins"]

# shortest bench of each block
BLOCK_BENCHES = {"bias": "tail", "preamp": "noise", "hysteresis": "trip", "buffer": "supply"}

GROUPS = ["matrix", "crossings", "guard"]


@dataclass
class Point:
    group: str
    corner: str
    benches: list
    at: dict = field(default_factory=dict)

    @property
    def label(self):
        return "_".join([self.corner] + [f"{name}{value}" for name, value in self.at.items()])

    @property
    def where(self):
        return " ".join([self.corner] + [f"{name}={value}" for name, value in self.at.items()])


@dataclass
class Outcome:
    point: Point
    command: list
    status: int
    wall: float
    lines: list
    rows: list
    problems: list


class SummaryError(Exception):
    pass


# points

def matrix_points(corners):
    points = []
    for corner in corners:
        points += [Point("matrix", corner, ALL_BENCHES, {"vdd": vdd, "temp": temp, "vcm": vcm})
                   for vdd, temp, vcm in product(SUPPLIES, TEMPERATURES, COMMON_MODES)]
        points.append(Point("matrix", corner, ALL_BENCHES, dict(INSIDE)))
    return points


def crossing_points():
    benches = list(BLOCK_BENCHES.values())
    points = []
    for vcm in ("0.0", "0.8"):
        points.append(Point("crossings", "ss", benches, {"vdd": "2.2", "temp": "-40", "vcm": vcm}))
        points.append(Point("crossings", "ff", benches, {"vdd": "2.2", "temp": "125", "vcm": vcm}))
        points.append(Point("crossings", "ss_capbcs", benches, {"vdd": "2.2", "temp": "-40", "vcm": vcm}))
        points.append(Point("crossings", "ff_capwcs", benches, {"vdd": "3.6", "temp": "125", "vcm": vcm}))
    return points


def guard_points(corners):
    # at the low supply, where the common mode has the least headroom
    return [Point("guard", corner, ["comparator"], {"vdd": "2.2", "temp": temp, "vcm": vcm})
            for corner, temp, vcm in product(corners, ("-40", "125"), ("-0.05", "0.85"))]


# signoff's tables

def read_table_md(path):
    """Rows of a spec/table.md as dictionaries keyed by its header."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path}: cannot read ({error})") from None
    if len(lines) < 2 or not lines[0].startswith("|") or not set(lines[1]) <= set("|-: "):
        raise SummaryError(f"{path}: not a table with a header line")
    header = split_cells(lines[0])
    for needed in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if needed not in header:
            raise SummaryError(f"{path}: no column {needed}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if len(cells) != len(header):
            raise SummaryError(f"{path} line {number}: {len(cells)} cells, the header has {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise SummaryError(f"not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def verdict(status):
    """met, missed or failed, from signoff's status text."""
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    return "failed"


def row_limits(config):
    """Each row's about text (as table.md names it) mapped to its name, figure, min and max."""
    rows = {}
    for spec in config.get("spec", []):
        about = spec.get("about", spec["name"])
        rows[about] = {"name": spec["name"], "figure": spec["figure"],
                       "min": spec.get("min"), "max": spec.get("max")}
    return rows


def margin(value, low, high):
    """Distance to the nearer limit, negative outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise SummaryError("a row without a limit")
    return min(distances)


def worst(entries, low, high):
    """The entry (value, where) nearest to or furthest beyond a limit; the first one on a tie."""
    if not entries:
        raise SummaryError("no values")
    chosen = entries[0]
    for entry in entries[1:]:
        if margin(entry[0], low, high) < margin(chosen[0], low, high):
            chosen = entry
    return chosen


# run log figures

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def log_figures(path):
    """name = number lines of an ngspice log, as signoff reads them."""
    figures = {}
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path}: cannot read ({error})") from None
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise SummaryError(f"{path}: {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    if not figures:
        raise SummaryError(f"{path}: no line 'name = number'")
    return figures


# running

def command(point, out, jobs):
    line = ["signoff", "sim", CONFIG, *point.benches, "--corner", point.corner, "--schematic",
            "--samples", "0", "-j", str(jobs), "--out", str(out)]
    for name, value in point.at.items():
        line += ["--at", f"{name}={value}"]
    return line


def run_point(point, build):
    out = build / point.group / point.label
    line = command(point, out, 1)
    start = time.monotonic()
    result = subprocess.run(line, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.monotonic() - start
    lines = [text for text in result.stdout.splitlines() if text.strip()]
    rows, problems = [], []
    try:
        rows = read_table_md(out / "spec" / "table.md")
    except SummaryError as error:
        problems.append(str(error))
    if any(verdict(row["Status"]) == "failed" for row in rows):
        problems.append("a row was not judged")
    if result.returncode not in (0, 1):
        problems.append(f"signoff sim exited with {result.returncode}")
    elif result.returncode == 1 and not any(verdict(row["Status"]) == "missed" for row in rows):
        problems.append("signoff sim exited with 1 and no row was missed")
    return Outcome(point, line, result.returncode, wall, lines, rows, problems)


# records

def raw_record(outcomes, invocation):
    text = [f"# Written by {invocation}: signoff sim output of every point, schematic."]
    for outcome in outcomes:
        text.append(f"== {outcome.point.group} {outcome.point.where}: {shlex.join(outcome.command)}")
        text += outcome.lines
        text.append(f"exit status {outcome.status}, {outcome.wall:.0f} s")
        text += [f"problem: {problem}" for problem in outcome.problems]
    return "\n".join(text) + "\n"


def summarise(outcomes, rows):
    """Per row of a group: points, worst value and where, and the points not met."""
    summary = {}
    for outcome in outcomes:
        for row in outcome.rows:
            about = row["Row"]
            if about not in rows:
                raise SummaryError(f"table.md row {about!r} is not a row of {CONFIG}")
            entry = summary.setdefault(about, {"limit": row["Limit"], "unit": row["Unit"],
                                               "values": [], "outside": [], "stretch": False})
            entry["stretch"] |= "stretch" in row["Status"]
            state = verdict(row["Status"])
            if state == "failed":
                entry["outside"].append((outcome.point.where, "not measured", ""))
                continue
            value = float(row["Worst"])
            entry["values"].append((value, outcome.point.where))
            if state == "missed":
                entry["outside"].append((outcome.point.where, "missed", row["Worst"]))
    for about, entry in summary.items():
        limits = rows[about]
        entry["worst"] = worst(entry["values"], limits["min"], limits["max"]) if entry["values"] else None
    return summary


def margins_summary(outcomes, build):
    """Least value of each margin over the points, and the points whose margins run gave none."""
    least, failed = {}, []
    for outcome in outcomes:
        if "margins" not in outcome.point.benches:
            continue
        logs = sorted((build / outcome.point.group / outcome.point.label / "spec" / "margins").glob("*/run.log"))
        try:
            if len(logs) != 1:
                raise SummaryError(f"{len(logs)} margins logs, expected one")
            figures = log_figures(logs[0])
        except SummaryError as error:
            failed.append((outcome.point.where, str(error)))
            continue
        for name, value in figures.items():
            if name not in least or value < least[name][0]:
                least[name] = (value, outcome.point.where)
    return least, failed


def rst_table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return lines


def group_section(outcomes, rows):
    summary = summarise(outcomes, rows)
    body, outside = [], []
    for about, entry in summary.items():
        figure = rows[about]["figure"]
        bench, name = figure.split(".", 1)
        points = len(entry["values"]) + sum(1 for _, state, _ in entry["outside"] if state == "not measured")
        missed = len(entry["outside"])
        if entry["worst"] is None:
            value, where = "none", "-"
        else:
            value, where = f"{entry['worst'][0]:.4g} {entry['unit']}".strip(), entry["worst"][1]
        status = "met" if not missed else f"missed at {missed} of {points}"
        if entry["stretch"]:
            status += " (stretch)"
        body.append((bench, name, entry["limit"], value, where, status))
        outside += [(bench, name, point, state, reading) for point, state, reading in entry["outside"]]
    lines = rst_table(("Bench", "Figure", "Limit", "Worst", "Where", "Status"), body)
    if outside:
        lines += ["", "Points where a row is not met:", ""]
        lines += rst_table(("Bench", "Figure", "Point", "Status", "Value"), outside)
    return lines


def document(outcomes, build, rows, invocation, timing):
    grouped = {group: [outcome for outcome in outcomes if outcome.point.group == group] for group in GROUPS}
    text = [
        "Corners beyond CI",
        "=================",
        "",
        "CI judges the macro at the three corners of the locked limits. Here we run every testbench on",
        "the schematic at the five process corners tt, ss, ff, sf and fs, each at the ends of the ranges",
        "(2.2 and 3.6 V, -40 and 125 C, an input common mode of 0 and 0.8 V) and at one point inside them",
        "(2.9 V, 27 C, 0.4 V). Passives follow the transistors",
        "at ss (wcs) and ff (bcs) and are typical at sf and fs. The rows and limits are the",
        "specification's, restated in ``corners/ninecornercomp.toml``, and signoff judges them at each",
        "point on its own. Nothing here gates CI. The supply current limit is stated at typical, 3.3 V",
        "and 27 C only, so a miss elsewhere is information. The tail testbench sweeps its own supply",
        "from 2.2 to 3.6 V, so its figures do not depend on the point's supply.",
        "",
        f"These records were made by ``{invocation}`` on {datetime.date.today().isoformat()}. {timing}",
        "Every signoff line is in ``doc/corners.txt``.",
        "",
    ]
    sections = {
        "matrix": ("Process, supply, temperature and common mode", [
            "Each figure is the worst over every point run, with the point where it occurs."]),
        "crossings": ("Crossings", [
            "Each block's shortest testbench (bias: tail, preamp: noise, hysteresis: trip, buffer: supply)",
            "runs at the crossings that the ranges allow: slow and cold (ss, -40 C, 2.2 V), fast and hot at",
            "low supply (ff, 125 C, 2.2 V), and passives against transistors (ss with the capacitor corner",
            "bcs at -40 C and 2.2 V, ff with wcs at 125 C and 3.6 V), each at both common-mode ends."]),
        "guard": ("Common-mode guard band", [
            "The comparator testbench runs 50 mV beyond each common-mode end (vcm = -0.05 and 0.85 V) at",
            "every process corner, 2.2 V, -40 and 125 C. None of these points is a requirement.",
            "The table below the summary lists each point where a figure leaves its limit."]),
    }
    for group in GROUPS:
        if not grouped[group]:
            continue
        title, words = sections[group]
        text += [title, "-" * len(title), ""] + words + [""] + group_section(grouped[group], rows) + [""]

    least, margins_failed = margins_summary(grouped["matrix"], build)
    if least:
        title = "Current source margins"
        text += [title, "-" * len(title), "",
                 "The margins testbench prints V_DS - V_Dsat in mV for each current source and has no row.",
                 "The least value of each over the points above:", ""]
        text += rst_table(("Figure", "Least (mV)", "Where"),
                          [(name, f"{value:.4g}", where) for name, (value, where) in sorted(least.items())])
        text.append("")

    failures = [(outcome.point.group, outcome.point.where, "; ".join(outcome.problems))
                for outcome in outcomes if outcome.problems]
    failures += [("matrix", where, f"margins: {problem}") for where, problem in margins_failed]
    title = "Runs that failed"
    text += [title, "-" * len(title), ""]
    if failures:
        text += rst_table(("Group", "Point", "Problem"), failures)
    else:
        text.append("Every point ran and every row was judged.")
    return "\n".join(text) + "\n"


def read_record(path, build):
    """The outcomes of an earlier run, from its raw record and its build folder."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path}: cannot read ({error})") from None
    outcomes, current = [], None
    for number, line in enumerate(lines, 1):
        if line.startswith("== "):
            head, _, command = line[3:].partition(": ")
            words = head.split()
            if len(words) < 2 or words[0] not in GROUPS or not command:
                raise SummaryError(f"{path} line {number}: not a point heading")
            at = dict(word.split("=", 1) for word in words[2:])
            benches = {"matrix": ALL_BENCHES, "crossings": list(BLOCK_BENCHES.values()),
                       "guard": ["comparator"]}[words[0]]
            current = {"point": Point(words[0], words[1], benches, at), "command": shlex.split(command),
                       "lines": [], "problems": [], "status": None, "wall": 0.0}
            outcomes.append(current)
        elif current is None:
            continue
        elif line.startswith("exit status "):
            match = re.fullmatch(r"exit status (-?\d+), (\d+) s", line)
            if not match:
                raise SummaryError(f"{path} line {number}: can't read {line!r}")
            current["status"], current["wall"] = int(match.group(1)), float(match.group(2))
        elif line.startswith("problem: "):
            current["problems"].append(line[len("problem: "):])
        else:
            current["lines"].append(line)
    if not outcomes or any(entry["status"] is None for entry in outcomes):
        raise SummaryError(f"{path}: no points, or a point without its exit status")
    result = []
    for entry in outcomes:
        rows, problems = [], list(entry["problems"])
        try:
            rows = read_table_md(build / entry["point"].group / entry["point"].label / "spec" / "table.md")
        except SummaryError as error:
            if str(error) not in problems:
                problems.append(str(error))
        result.append(Outcome(entry["point"], entry["command"], entry["status"], entry["wall"],
                              entry["lines"], rows, problems))
    return result


def write_summary(outcomes, options, rows, invocation, timing):
    """corners.rst from the outcomes; False, with the reason printed, where it can't be written."""
    try:
        summary = document(outcomes, options.build, rows, invocation, timing)
    except SummaryError as error:
        print(f"corners/run.py: {error}", file=sys.stderr)
        return False
    (options.doc / "corners.rst").write_text(summary)
    return True


def parser():
    options = argparse.ArgumentParser(prog="corners/run.py")
    options.add_argument("-j", "--jobs", type=int, default=3, help="signoff runs at a time, one core each")
    options.add_argument("--only", default=",".join(GROUPS), help="groups, with commas: " + ",".join(GROUPS))
    options.add_argument("--corners", default=",".join(PROCESS_CORNERS),
                         help="process corners of the matrix and the guard band")
    options.add_argument("--build", type=Path, default=Path("build/corners"))
    options.add_argument("--doc", type=Path, default=Path("doc"), help="folder of corners.txt and corners.rst")
    options.add_argument("--summarise", action="store_true",
                         help="write corners.rst again from corners.txt and the build folder, running nothing")
    return options


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    options = parser().parse_args(arguments)
    groups = options.only.split(",")
    corners = options.corners.split(",")
    unknown = [group for group in groups if group not in GROUPS] + \
              [corner for corner in corners if corner not in PROCESS_CORNERS]
    if unknown or options.jobs < 1:
        print(f"corners/run.py: unknown group or corner {', '.join(unknown)}" if unknown
              else "corners/run.py: --jobs must be at least 1", file=sys.stderr)
        return 2

    rows = row_limits(tomllib.loads(Path(CONFIG).read_text()))
    if options.summarise:
        try:
            outcomes = read_record(options.doc / "corners.txt", options.build)
            first = (options.doc / "corners.txt").read_text().splitlines()[0]
            invocation = re.sub(r"^# Written by (.*): signoff sim output.*$", r"\1", first)
            walls = sum(outcome.wall for outcome in outcomes) / 3600
            timing = (f"The points' wall times add up to {walls:.2f} hours; this summary was written "
                      "again from that record by ``corners/run.py --summarise``.")
        except SummaryError as error:
            print(f"corners/run.py: {error}", file=sys.stderr)
            return 1
        if not write_summary(outcomes, options, rows, invocation, timing):
            return 1
        failed = [outcome for outcome in outcomes if outcome.problems]
        print(f"{len(outcomes)} points read again, {len(failed)} failed")
        return 1 if failed else 0
    points = []
    if "matrix" in groups:
        points += matrix_points(corners)
    if "crossings" in groups:
        points += crossing_points()
    if "guard" in groups:
        points += guard_points(corners)

    # post scripts need this interpreter's packages
    os.environ["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        outcomes = list(pool.map(lambda point: run_point(point, options.build), points))
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    invocation = shlex.join(["corners/run.py", *arguments])
    options.doc.mkdir(parents=True, exist_ok=True)
    (options.doc / "corners.txt").write_text(raw_record(outcomes, invocation))
    timing = (f"The runs took {cpu / 3600:.2f} CPU hours and {wall / 60:.0f} minutes with "
              f"{options.jobs} parallel signoff runs.")
    if not write_summary(outcomes, options, rows, invocation, timing):
        return 1

    failed = [outcome for outcome in outcomes if outcome.problems]
    for outcome in failed:
        print(f"corners/run.py: {outcome.point.group} {outcome.point.where}: {'; '.join(outcome.problems)}",
              file=sys.stderr)
    print(f"{len(outcomes)} points, {len(failed)} failed, {cpu / 3600:.2f} CPU hours, {wall / 60:.1f} minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
