"""Delay, hysteresis and current-source margins of the triode-biased and diode-biased comparators."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from ninecornercomp.figures import read_figures as read_log_figures

DESIGNS = ("triode", "diode")
CORNERS = ("tt", "ss_cold", "ff_hot")
ENDS = (("vdd", ("2.2", "3.6")), ("temp", ("-40", "125")), ("vcm", ("0.0", "0.8")))
TYPICAL = ("tt", {"vdd": "3.3", "temp": "27", "vcm": "0.4"})
STATES = ("balance", "steer_down", "steer_up")

# figure: bench, unit
FIGURES = {
    "delay_10mv_ns": ("comparator", "ns"),
    "hysteresis_mv": ("comparator", "mV"),
    "tail_source_margin_mv": ("margins", "mV"),
    "fold_sink_margin_mv": ("margins", "mV"),
    "fold_cascode_margin_mv": ("margins", "mV"),
}

# margin figure: the preamp devices whose least V_DS - V_Dsat over every state it takes
MARGINS = {
    "tail_source_margin_mv": ("tail",),
    "fold_sink_margin_mv": ("sinkp", "sinkn"),
    "fold_cascode_margin_mv": ("casp", "casn"),
}

# the log that holds a bench's figures: the post script's for the comparator, ngspice's for margins
LOGS = {"comparator": "post.log", "margins": "run.log"}

FAILED = "failed"
COMMAND = "make compare"


class CompareError(Exception):
    pass


def point_label(corner, values):
    return f"{corner} " + " ".join(f"{key}={values[key]}" for key, _ in ENDS)


def expected_points():
    """Labels of every point, tt's own point first."""
    points = [point_label(*TYPICAL)]
    for corner in CORNERS:
        for vdd in ENDS[0][1]:
            for temp in ENDS[1][1]:
                for vcm in ENDS[2][1]:
                    points.append(point_label(corner, {"vdd": vdd, "temp": temp, "vcm": vcm}))
    return points


def folder_point(name):
    """Label of a run folder: CORNER for the corner's own point, else CORNER_temp_T_vcm_V_vdd_D."""
    if name == TYPICAL[0]:
        return point_label(*TYPICAL)
    match = re.fullmatch(r"(?P<corner>\w+?)_temp_(?P<temp>[^_]+)_vcm_(?P<vcm>[^_]+)_vdd_(?P<vdd>[^_]+)", name)
    if not match:
        raise CompareError(f"{name}: not a run folder name")
    try:
        found = (match["corner"],) + tuple(float(match[key]) for key, _ in ENDS)
    except ValueError:
        raise CompareError(f"{name}: a point value is not a number") from None
    for point in expected_points():
        corner, *values = point.split()
        values = dict(value.split("=") for value in values)
        if found == (corner,) + tuple(float(values[key]) for key, _ in ENDS):
            return point
    raise CompareError(f"{name}: not one of the compared points")


def read_figures(log):
    """Figures NAME = VALUE of one log."""
    return read_log_figures(log, CompareError)


def margin_figures(figures):
    """Least margin of each device group over balance and both full-steer states."""
    result = {}
    for name, devices in MARGINS.items():
        keys = [f"{state}_preamp_{device}" for state in STATES for device in devices]
        missing = [key for key in keys if key not in figures]
        if missing:
            raise CompareError(f"{name}: {', '.join(missing)} not printed")
        result[name] = min(figures[key] for key in keys)
    return result


def comparator_figures(figures):
    result = {}
    for name, (bench, _) in FIGURES.items():
        if bench != "comparator":
            continue
        if name not in figures:
            raise CompareError(f"{name} not printed")
        result[name] = figures[name]
    return result


def bench_runs(root, design, bench):
    """Run folders of one design and bench, by point label."""
    runs = {}
    for folder in sorted(Path(root, design).glob(f"{bench}-*/spec/{bench}/*")):
        if not folder.is_dir():
            continue
        point = folder_point(folder.name)
        if point in runs:
            raise CompareError(f"{point} was run twice ({runs[point]} and {folder})")
        runs[point] = folder
    return runs


def collect(root):
    """Rows (design, point, figure, value, unit), with FAILED for every figure of a run that failed,
    and the list of failures with their reasons."""
    rows, failures = [], []
    for design in DESIGNS:
        results = {}
        for bench, log_name in LOGS.items():
            runs = bench_runs(root, design, bench)
            for point in expected_points():
                try:
                    if point not in runs:
                        raise CompareError("no run folder")
                    log = runs[point] / log_name
                    figures = read_figures(log)
                    if bench == "margins":
                        figures = margin_figures(figures)
                    else:
                        figures = comparator_figures(figures)
                except CompareError as error:
                    failures.append(f"{design} {bench} {point}: {error}")
                    figures = {}
                results.setdefault(point, {}).update(
                    {name: figures.get(name, FAILED) for name, (owner, _) in FIGURES.items() if owner == bench})
        for point in expected_points():
            for name, (_, unit) in FIGURES.items():
                rows.append((design, point, name, results[point][name], unit))
    return rows, failures


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by {COMMAND} (python3 -m ninecornercomp.compare): "
                     "comparator and margins benches on the schematic, both cascode biases.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("design", "point", "figure", "value", "unit"))
        for design, point, figure, value, unit in rows:
            writer.writerow((design, point, figure, value if value == FAILED else f"{value:.5g}", unit))


def summary(rows):
    """For each figure and design: value at tt's own point, least, where, largest, where."""
    typical = point_label(*TYPICAL)
    lines = []
    for name in FIGURES:
        for design in DESIGNS:
            values = [(value, point) for row_design, point, figure, value, _ in rows
                      if row_design == design and figure == name and value != FAILED]
            at_typical = [value for value, point in values if point == typical]
            if not values:
                lines.append((name, design, None, None, "", None, ""))
                continue
            least, largest = min(values), max(values)
            lines.append((name, design, at_typical[0] if at_typical else None,
                          least[0], least[1], largest[0], largest[1]))
    return lines


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    points = expected_points()
    short = [point.replace("vdd=", "").replace("temp=", "").replace("vcm=", "") for point in points]
    figure, axes = pyplot.subplots(len(FIGURES), 1, figsize=(8, 10), sharex=True)
    for axis, (name, (_, unit)) in zip(axes, FIGURES.items()):
        for design, marker in zip(DESIGNS, ("o", "s")):
            values = {point: value for row_design, point, figure_name, value, _ in rows
                      if row_design == design and figure_name == name}
            series = [math.nan if values[point] == FAILED else values[point] for point in points]
            lines = axis.plot(range(len(points)), series, marker=marker, markersize=4, linewidth=1, label=design)
            failed = [index for index, value in enumerate(series) if math.isnan(value)]
            if failed:
                axis.plot(failed, [0] * len(failed), linestyle="none", marker="x", color=lines[0].get_color(),
                          transform=axis.get_xaxis_transform(), clip_on=False, label=f"{design} failed")
        axis.set_ylabel(f"{name.removesuffix('_' + unit.lower())}\n[{unit}]", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=8)
    axes[0].set_title(f"{COMMAND}: schematic, triode-referenced against diode cascode bias", fontsize=9)
    axes[-1].set_xticks(range(len(points)))
    axes[-1].set_xticklabels(short, rotation=90, fontsize=7)
    axes[-1].set_xlabel("corner, vdd (V), temp (C), vcm (V)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=72, pil_kwargs={"optimize": True})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ninecornercomp.compare")
    parser.add_argument("root", type=Path, help="make compare's run folder, with triode/ and diode/")
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    options = parser.parse_args(argv)
    if not options.root.is_dir():
        print(f"compare: {options.root}: no such folder", file=sys.stderr)
        return 1
    try:
        rows, failures = collect(options.root)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    write_csv(rows, options.csv)
    plot(rows, options.plot)

    print(f"{'figure':<24} {'design':<7} {'tt':>8} {'least':>8}  {'largest':>8}  least at / largest at")
    for name, design, typical, least, where_least, largest, where_largest in summary(rows):
        if least is None:
            print(f"{name:<24} {design:<7} every run failed")
            continue
        shown = "failed" if typical is None else f"{typical:.1f}"
        print(f"{name:<24} {design:<7} {shown:>8} {least:8.1f}  {largest:8.1f}  {where_least} / {where_largest}")
    for failure in failures:
        print(f"compare: failed: {failure}", file=sys.stderr)
    if failures:
        print(f"compare: {len(failures)} runs failed; recorded as failed in {options.csv}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
