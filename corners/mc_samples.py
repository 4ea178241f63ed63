#!/usr/bin/env python3
"""Hysteresis and offset of every make mc sample, from the trip bench's run folders, into one CSV."""

import argparse
import math
import re
import sys
from pathlib import Path

RUN = re.compile(r"^(\w+?)_temp_(-?[\d.]+)_vcm_(-?[\d.]+)_sample_(\d+)$")
HEADER = "corner,temp,vcm,sample,hysteresis_mv,offset_mv"


class SampleError(Exception):
    pass


def read_run(folder):
    """Corner, temperature, common mode, sample number, hysteresis and offset of one run folder."""
    match = RUN.match(folder.name)
    if not match:
        raise SampleError(f"{folder}: not a mismatch sample's run folder")
    corner, temp, vcm, sample = match.groups()
    figures = {}
    log = folder / "post.log"
    try:
        lines = log.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SampleError(f"{log}: cannot read ({error})") from None
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("hysteresis_mv", "offset_mv"):
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise SampleError(f"{log}: {words[0]} is not a number ({words[2]})") from None
    for name in ("hysteresis_mv", "offset_mv"):
        if name not in figures or not math.isfinite(figures[name]):
            raise SampleError(f"{log}: no finite {name}")
    return corner, float(temp), float(vcm), int(sample), figures["hysteresis_mv"], figures["offset_mv"]


def failed_run(folder):
    """A sample whose ngspice run stopped with an error: it has a run log with the error and no
    post script log. The error line, or None for a run that did not fail that way."""
    if (folder / "post.log").exists() or not (folder / "run.log").exists():
        return None
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if line.startswith(("Error", "doAnalyses")):
            return line.strip()
    return None


def collect(builds):
    """Rows of every sample, and the samples whose run failed with the error that stopped it."""
    rows, failed = [], []
    for build in builds:
        folders = sorted(Path(build).glob("*/spec/trip/*_sample_*"))
        if not folders:
            raise SampleError(f"{build}: no mismatch sample runs")
        for folder in folders:
            error = failed_run(folder)
            if error is None:
                rows.append(read_run(folder))
            else:
                failed.append((folder.name, error))
    keys = [row[:4] for row in rows]
    if len(set(keys)) != len(keys):
        raise SampleError("a sample appears in more than one build folder")
    return sorted(rows), failed


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("builds", nargs="+", type=Path, help="build folders of corners/mc.py")
    options.add_argument("--out", type=Path, default=Path("doc/mc_samples.csv"))
    arguments = options.parse_args(argv)
    try:
        rows, failed = collect(arguments.builds)
    except SampleError as error:
        print(f"mc samples: {error}", file=sys.stderr)
        return 1
    with arguments.out.open("w") as stream:
        stream.write("# Written by corners/mc_samples.py from the make mc run folders; do not edit\n")
        for name, error in failed:
            stream.write(f"# failed run, no figures: {name}: {error}\n")
        stream.write(HEADER + "\n")
        for corner, temp, vcm, sample, hysteresis, offset in rows:
            stream.write(f"{corner},{temp:g},{vcm:g},{sample},{hysteresis:g},{offset:g}\n")
    print(f"{len(rows)} samples into {arguments.out}, {len(failed)} failed runs listed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
