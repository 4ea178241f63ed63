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


def collect(builds):
    rows = []
    for build in builds:
        folders = sorted(Path(build).glob("*/spec/trip/*_sample_*"))
        if not folders:
            raise SampleError(f"{build}: no mismatch sample runs")
        rows += [read_run(folder) for folder in folders]
    keys = [row[:4] for row in rows]
    if len(set(keys)) != len(keys):
        raise SampleError("a sample appears in more than one build folder")
    return sorted(rows)


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("builds", nargs="+", type=Path, help="build folders of corners/mc.py")
    options.add_argument("--out", type=Path, default=Path("doc/mc_samples.csv"))
    arguments = options.parse_args(argv)
    try:
        rows = collect(arguments.builds)
    except SampleError as error:
        print(f"mc samples: {error}", file=sys.stderr)
        return 1
    with arguments.out.open("w") as stream:
        stream.write("# Written by corners/mc_samples.py from the make mc run folders; do not edit\n")
        stream.write(HEADER + "\n")
        for corner, temp, vcm, sample, hysteresis, offset in rows:
            stream.write(f"{corner},{temp:g},{vcm:g},{sample},{hysteresis:g},{offset:g}\n")
    print(f"{len(rows)} samples into {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
