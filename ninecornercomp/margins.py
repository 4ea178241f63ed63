"""Collect the margins bench's figures from its run folders and summarise them per device."""

import argparse
import sys
from pathlib import Path

from ninecornercomp.figures import read_figures


class MarginsError(Exception):
    pass


def read_run(log):
    """Figures NAME = VALUE of one run's log, in the order printed."""
    return read_figures(log, MarginsError)


def read_runs(folder):
    runs = {}
    for log in sorted(Path(folder).glob("*/run.log")):
        runs[log.parent.name] = read_run(log)
    if not runs:
        raise MarginsError(f"{folder}: no run folders with a run.log")
    names = set(next(iter(runs.values())))
    for point, figures in runs.items():
        if set(figures) != names:
            missing = sorted(names ^ set(figures))
            raise MarginsError(f"{point}: figures differ from the other runs ({', '.join(missing[:5])})")
    return runs


def summary(runs):
    """For each figure: least value, where, and largest value."""
    rows = []
    for name in next(iter(runs.values())):
        values = [(figures[name], point) for point, figures in runs.items()]
        least, where = min(values)
        rows.append((name, least, where, max(values)[0]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ninecornercomp.margins")
    parser.add_argument("folders", nargs="+", type=Path, help="signoff's spec/margins folders")
    parser.add_argument("--raw", type=Path, required=True, help="file for one line of figures a run")
    options = parser.parse_args(argv)
    try:
        runs = {}
        for folder in options.folders:
            runs.update(read_runs(folder))
        names = set(next(iter(runs.values())))
        if any(set(figures) != names for figures in runs.values()):
            raise MarginsError("the folders print different figures")
    except MarginsError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    with options.raw.open("w") as raw:
        raw.write("# Written by make margins: V_DS - V_Dsat in mV from the margins bench, schematic.\n")
        for point, figures in runs.items():
            raw.write(f"{point}: " + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()) + "\n")
    print(f"{'figure':<34} {'least':>8}  {'largest':>8}  least at")
    for name, least, where, largest in summary(runs):
        print(f"{name:<34} {least:8.1f}  {largest:8.1f}  {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
