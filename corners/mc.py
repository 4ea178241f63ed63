#!/usr/bin/env python3
"""make mc: fixed-seed mismatch runs of the trip bench at both common-mode and temperature ends."""

import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
import time
import os
from pathlib import Path

CONFIG = "signoff/ninecornercomp.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
AT = {"vcm": "0.0,0.8", "temp": "-40,125"}

# rows of the sign-off configuration that the record reads
HYSTERESIS = "hysteresis_samples"
SIGMA = "offset_sigma"
MEAN = "offset_mean_samples"

SAMPLE = re.compile(r"^(.*) sample (\d+)$")
STATISTIC = re.compile(r"^(.*), (sigma|mean) of (\d+) samples$")


class RecordError(Exception):
    pass


def read_values(path):
    """Per point of values.csv: the hysteresis of each sample, and the offset sigma and mean."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RecordError(f"{path.name}: no header with row, where and value")
            lines = list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise RecordError(f"{path.name}: cannot read ({error})") from None

    points = {}
    for number, line in enumerate(lines, 2):
        row, where, text = line["row"], line["where"] or "", line["value"] or ""
        if row not in (HYSTERESIS, SIGMA, MEAN):
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path.name} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path.name} line {number}: {text} is not finite")
        pattern = SAMPLE if row == HYSTERESIS else STATISTIC
        match = pattern.match(where)
        if not match:
            raise RecordError(f"{path.name} line {number}: cannot read the point of {where!r}")
        point = points.setdefault(match.group(1), {"hysteresis": {}, "sigma": None, "mean": None})
        if row == HYSTERESIS:
            point["hysteresis"][int(match.group(2))] = value
        else:
            point["sigma" if row == SIGMA else "mean"] = value
    if not points:
        raise RecordError(f"{path.name}: no value of {HYSTERESIS}, {SIGMA} or {MEAN}")
    return points


def point_lines(points, samples):
    """One line a point, and the problems found (a missing statistic or sample)."""
    lines, problems = [], []
    for where, point in points.items():
        hysteresis = point["hysteresis"]
        if sorted(hysteresis) != list(range(1, samples + 1)):
            problems.append(f"{where}: hysteresis of {len(hysteresis)} samples, expected {samples}")
        for name in ("sigma", "mean"):
            if point[name] is None:
                problems.append(f"{where}: no offset {name}")
        if not hysteresis or point["sigma"] is None or point["mean"] is None:
            continue
        lines.append(f"{where}: hysteresis {min(hysteresis.values()):.4g} to {max(hysteresis.values()):.4g} mV "
                     f"over {len(hysteresis)} samples, offset sigma {point['sigma']:.4g} mV, "
                     f"mean {point['mean']:.4g} mV")
    return lines, problems


def run_corner(corner, samples, jobs, build, at=None):
    out = build / corner
    line = ["signoff", "sim", CONFIG, "trip", "--corner", corner, "--schematic",
            "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    for name, values in (at or AT).items():
        line += ["--at", f"{name}={values}"]
    start = time.monotonic()
    result = subprocess.run(line, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    minutes = (time.monotonic() - start) / 60

    record = [f"== {corner}: {shlex.join(line)}"]
    record += [text for text in result.stdout.splitlines() if text.startswith(("trip", "row"))]
    problems = []
    try:
        lines, problems = point_lines(read_values(out / "spec" / "values.csv"), samples)
        record += lines
    except RecordError as error:
        problems.append(str(error))
    if result.returncode not in (0, 1):
        problems.append(f"signoff sim exited with {result.returncode}")
    record.append(f"exit status of signoff sim at {corner}: {result.returncode}, {minutes:.1f} minutes")
    record += [f"problem: {problem}" for problem in problems]
    return record, problems


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    options = argparse.ArgumentParser(prog="corners/mc.py")
    options.add_argument("--samples", type=int, default=300)
    options.add_argument("-j", "--jobs", type=int, default=3)
    options.add_argument("--corners", default=",".join(CORNERS))
    options.add_argument("--build", type=Path, default=Path("build/mc"))
    options.add_argument("--record", type=Path, default=Path("doc/mc.txt"))
    options.add_argument("--at", action="append", default=[], metavar="NAME=VALUES",
                         help="replaces the default points for that name, e.g. --at temp=125")
    options = options.parse_args(arguments)
    corners = options.corners.split(",")
    at = dict(AT)
    for item in options.at:
        name, _, values = item.partition("=")
        if name not in AT or not values:
            print(f"corners/mc.py: --at takes one of {', '.join(AT)} with values, not {item!r}", file=sys.stderr)
            return 2
        at[name] = values
    if options.samples < 2 or options.jobs < 1 or any(corner not in CORNERS for corner in corners):
        print("corners/mc.py: needs --samples of 2 or more, --jobs of 1 or more and corners of "
              + ", ".join(CORNERS), file=sys.stderr)
        return 2

    # post scripts need this interpreter's packages
    os.environ["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
    text = [f"# Written by {shlex.join(['corners/mc.py', *arguments])}: trip bench, {options.samples} "
            "fixed-seed mismatch samples at each point, schematic."]
    failed = []
    for corner in corners:
        record, problems = run_corner(corner, options.samples, options.jobs, options.build, at)
        text += record
        failed += [f"{corner}: {problem}" for problem in problems]
        options.record.parent.mkdir(parents=True, exist_ok=True)
        options.record.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    for problem in failed:
        print(f"corners/mc.py: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
