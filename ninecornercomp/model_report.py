"""make model: the model against the transistors at each corner, into doc/model.rst and two CSV files."""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

from ninecornercomp.figures import read_figures as read_log_figures

CELLS = Path(__file__).resolve().parent.parent / "cells"
CORNERS = ("tt", "ss_cold", "ff_hot")
# each corner's own temperature, where the model bench runs
TEMPERATURES = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0}

# figure, model's name, transistors' name, unit
COMPARED = (
    ("delay_5mv_ns", "model_delay_5mv_ns", "transistor_delay_5mv_ns", "ns"),
    ("delay_10mv_ns", "model_delay_10mv_ns", "transistor_delay_10mv_ns", "ns"),
    ("delay_50mv_ns", "model_delay_50mv_ns", "transistor_delay_50mv_ns", "ns"),
    ("hysteresis_mv", "model_hysteresis_mv", "transistor_hysteresis_mv", "mV"),
)

# the residual bench's figures at each temperature end, one for each supply end
RESIDUAL_FIGURES = {
    "cold": ("residual_cold_low_mv", "residual_cold_high_mv"),
    "hot": ("residual_hot_low_mv", "residual_hot_high_mv"),
}
# where make model looks for a run of the residual bench, the first that holds one
RESIDUAL_RUNS = (Path("build/residual"), Path("build/signoff/ninecornercomp"))

PARAMETERS = (
    ("preamp_gm_us", "input pair gm", "uS"),
    ("sink_gm_us", "fold sink gm", "uS"),
    ("diode_load_gm_us", "diode load gm", "uS"),
    ("preamp_gain", "gain to the diode nodes", ""),
    ("diode_swing_mv", "diode-node swing (tanh saturation)", "mV"),
    ("diode_lag_ns", "diode-node step lag", "ns"),
    ("diode_tau_ns", "diode-node time constant, step", "ns"),
    ("diode_ac_tau_ns", "diode-node time constant, -3 dB", "ns"),
    ("decision_trip_up_mv", "decision stage upper trip point", "mV"),
    ("decision_trip_down_mv", "decision stage lower trip point", "mV"),
    ("regeneration_rise_t0_ns", "regeneration t_0, rise", "ns"),
    ("regeneration_rise_at_10mv_ns", "regeneration k at 10 mV drive, rise", "ns"),
    ("regeneration_rise_power", "regeneration power p, rise", ""),
    ("regeneration_fall_t0_ns", "regeneration t_0, fall", "ns"),
    ("regeneration_fall_at_10mv_ns", "regeneration k at 10 mV drive, fall", "ns"),
    ("regeneration_fall_power", "regeneration power p, fall", ""),
    ("hout_slew_ns", "hout 0 to vdd at 10 mV overdrive", "ns"),
    ("buffer_rise_ns", "buffer delay, rise", "ns"),
    ("buffer_fall_ns", "buffer delay, fall", "ns"),
    ("offset_input_pair_mv", "offset term, input pair", "mV"),
    ("offset_fold_sinks_mv", "offset term, fold sinks", "mV"),
    ("offset_diode_loads_mv", "offset term, diode loads", "mV"),
    ("offset_decision_pair_mv", "offset term, decision pair", "mV"),
    ("offset_decision_loads_mv", "offset term, decision diodes and cross pair", "mV"),
    ("offset_trim_pair_mv", "offset term, trim pair", "mV"),
    ("trim_gm_us", "trim pair gm", "uS"),
    ("noise_input_pair_uvrms", "noise term, input pair", "uV"),
    ("noise_fold_sinks_uvrms", "noise term, fold sinks", "uV"),
    ("noise_diode_loads_uvrms", "noise term, diode loads", "uV"),
    ("noise_trim_pair_uvrms", "noise term, trim pair", "uV"),
    ("noise_source_uvrms", "noise term, 2 kOhm source", "uV"),
    ("trim_step_cold_mv", "trim step at -40 C", "mV"),
    ("trim_step_hot_mv", "trim step at 125 C", "mV"),
    ("trim_smallest_step_mv", "smallest single step, any temperature", "mV"),
    ("trim_largest_step_mv", "largest single step, any temperature", "mV"),
    ("trim_ladder_unit_mv", "ladder unit at the trim pair's gates", "mV"),
    ("trim_step_from_gm_mv", "ladder unit times trim gm over input gm", "mV"),
    ("offset_drift_ratio", "offset at 125 C over offset at -40 C", ""),
    ("offset_drift_spread_mv", "offset spread about that ratio", "mV"),
    ("offset_sigma_at_trim_mv", "offset sigma at 27 C, inferred", "mV"),
)

MC_LINE = re.compile(r"^(\w+) temp=(\S+) vcm=(\S+): hysteresis (\S+) to (\S+) mV over (\d+) samples, "
                     r"offset sigma (\S+) mV")


class ReportError(Exception):
    pass


def read_figures(path):
    """NAME = VALUE lines of a command's or post script's log."""
    return read_log_figures(path, ReportError)


def read_mc(path):
    """Offset sigma of each make mc point, by corner."""
    points = {}
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None
    for line in lines:
        match = MC_LINE.match(line)
        if match:
            corner, temp, vcm, _, _, samples, sigma = match.groups()
            points.setdefault(corner, []).append((f"{float(temp):g} C, {float(vcm):g} V", float(sigma),
                                                  int(samples), float(temp)))
    if not points:
        raise ReportError(f"{path}: no point summaries")
    return points


def read_curve(path):
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0] != "overdrive_mv,model_ns":
        raise ReportError(f"{path}: no header overdrive_mv,model_ns")
    for number, line in enumerate(lines[1:], 2):
        try:
            overdrive, delay = (float(field) for field in line.split(","))
        except ValueError:
            raise ReportError(f"{path} line {number}: cannot read '{line}'") from None
        rows.append((overdrive, delay))
    if not rows:
        raise ReportError(f"{path}: no rows")
    return rows


def read_netlists(path):
    """The netlist each corner's model bench ran on, from the values.csv of its run."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None
    rows = csv.DictReader(lines)
    if rows.fieldnames is None or not {"row", "where", "netlist"} <= set(rows.fieldnames):
        raise ReportError(f"{path}: no header with row, where and netlist")
    netlists = {}
    for row in rows:
        if row["row"].startswith("model") and row["netlist"]:
            netlists.setdefault(row["where"].split()[0], row["netlist"])
    return netlists


def read_residual(folder):
    """Sigma over the mismatch samples of the residual bench at each temperature end, the worse
    of its two supply ends, by corner; None when the folder holds no run of it."""
    spec = Path(folder) / "spec"
    runs = sorted(path for path in (spec / "residual").glob("*_sample_*") if path.is_dir())
    if not (spec / "values.csv").is_file() or not runs:
        return None
    samples, failed = {}, {}
    for run in runs:
        point = run.name.split("_sample_")[0]
        corner = next((name for name in CORNERS if point == name or point.startswith(name + "_")), None)
        if corner is None:
            raise ReportError(f"{run}: no corner of the model in the run's name")
        # signoff runs no post script after a failed simulation, so the sample is counted as failed
        if not (run / "post.log").exists():
            failed.setdefault(corner, []).append(run.name)
            continue
        figures = read_figures(run / "post.log")
        missing = [name for names in RESIDUAL_FIGURES.values() for name in names if name not in figures]
        if missing:
            raise ReportError(f"{run / 'post.log'}: no {', '.join(missing)}")
        samples.setdefault(corner, []).append(figures)
    results = {}
    for corner in sorted(set(samples) | set(failed)):
        figures = samples.get(corner, [])
        if len(figures) < 10:
            raise ReportError(f"{spec}: {len(figures)} residual samples at {corner}, too few for a sigma")
        results[corner] = {end: max(statistics.stdev(sample[name] for sample in figures) for name in names)
                           for end, names in RESIDUAL_FIGURES.items()}
        results[corner]["samples"] = len(figures)
        results[corner]["failed"] = failed.get(corner, [])
    netlist = netlist_kind(runs[0] / "cells.spice")
    for result in results.values():
        result["netlist"] = netlist
    return results


def netlist_kind(path):
    """Whether a run's cells are all their schematics, line for line without comments, or some
    are extracted."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if not names:
        raise ReportError(f"{path}: no subcircuit")
    netlist = spice_lines(text)
    for name in names:
        schematic = CELLS / f"{name}.spice"
        if not schematic.is_file() or spice_lines(schematic.read_text()) not in netlist:
            return "extracted where drawn, or older schematics"
    return "schematic"


def spice_lines(text):
    lines = (line.strip() for line in text.splitlines())
    return "\n" + "\n".join(line for line in lines if line and not line.startswith("*")) + "\n"


def compare(corner, fit, mc, netlist):
    """Rows corner, figure, model, transistors, unit, source for one corner."""
    rows = []
    for name, model_name, transistor_name, unit in COMPARED:
        if model_name not in fit:
            raise ReportError(f"{corner}: the model bench printed no {model_name}")
        transistors = fit.get(transistor_name)
        source = f"model bench, whole comparator, {netlist}" if transistors is not None else \
            "model bench, not measured by the comparator deck"
        rows.append((corner, name, fit[model_name], transistors, unit, source))
    points = mc.get(corner, [])
    same = [point for point in points if point[3] == TEMPERATURES.get(corner)]
    if same:
        worst = max(same, key=lambda point: point[1])
        source = (f"make mc at the same temperature, worse of {len(same)} points ({worst[0]}), "
                  f"{worst[2]} samples, schematic")
        rows.append((corner, "offset_sigma_mv", fit["model_offset_sigma_mv"], worst[1], "mV", source))
    elif points:
        worst = max(points, key=lambda point: point[1])
        source = (f"make mc has no point at this temperature; worst of {len(points)} points ({worst[0]}), "
                  f"{worst[2]} samples, schematic")
        rows.append((corner, "offset_sigma_mv", fit["model_offset_sigma_mv"], worst[1], "mV", source))
    else:
        rows.append((corner, "offset_sigma_mv", fit["model_offset_sigma_mv"], None, "mV",
                     "make mc has no point at this corner"))
    rows.append((corner, "offset_yield_pct", fit["model_offset_yield_pct"], None, "%",
                 "model only, |offset| below 3 mV"))
    for name in ("model_noise_uvrms", "transistor_noise_uvrms"):
        if name not in fit:
            raise ReportError(f"{corner}: the model bench printed no {name}")
    rows.append((corner, "noise_uvrms", fit["model_noise_uvrms"], fit["transistor_noise_uvrms"], "uV",
                 f"model bench, the noise bench's deck, {netlist}"))
    return rows


def compare_trim(corner, fit, residual, netlist):
    """Rows of the trim and the residual offset after it for one corner; residual is what
    read_residual found, or the reason it found nothing."""
    rows = []
    for name, unit in (("trim_step_mv", "mV"), ("trim_range_mv", "mV")):
        if f"model_{name}" not in fit:
            raise ReportError(f"{corner}: the model bench printed no model_{name}")
        rows.append((corner, name, fit[f"model_{name}"], None, unit,
                     f"model only, trim cell on the preamp at 27 C, {netlist}"))
    for end in RESIDUAL_FIGURES:
        name = f"model_residual_{end}_mv"
        if name not in fit:
            raise ReportError(f"{corner}: the model bench printed no {name}")
        if isinstance(residual, str):
            transistors, source = None, residual
        elif corner not in residual:
            transistors, source = None, "the residual bench has no samples at this corner"
        else:
            point = residual[corner]
            transistors = point[end]
            source = f"residual bench, sigma of {point['samples']} samples, worse supply end, {point['netlist']}"
            if point["failed"]:
                source += f", {len(point['failed'])} failed ({', '.join(point['failed'])})"
        rows.append((corner, f"residual_{end}_mv", fit[name], transistors, "mV", source))
    return rows


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


GENERATED = "Written by make model (python3 -m ninecornercomp.model_report); do not edit"


def write_csv(path, rows):
    with Path(path).open("w") as stream:
        stream.write(f"# {GENERATED}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(("corner", "figure", "model", "transistors", "unit", "transistors_from"))
        for corner, name, model, transistors, unit, source in rows:
            writer.writerow((corner, name, number(model, 5), number(transistors, 5), unit, source))


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


PREAMBLE = """\
The model
=========

The model in ``ninecornercomp/model.py`` takes each of its parameters from a block simulation at
the corner where it is used, never from the whole comparator's figures. The model bench
(``ninecornercomp/model_bench.py``, the ``model`` bench of the sign-off configuration) runs the
blocks through the netlist that signoff hands it, so every drawn cell is the extracted one.

* The preamp, with the trim cell at code zero and the hysteresis stage as load (clamp released),
  gives the diode nodes' transfer v(x) = V_s tanh(A x / V_s) from a DC sweep of the input, their
  step response (a lag and one time constant) from -150 to +20 mV, and the gm of the input pair,
  fold sinks (a 1 mV step in their gate line) and diode loads.
* The same three cells from their schematics give, at balance, each noise pair's gate and source
  transconductance and drain current (operating-point probes).
* The decision stage, driven at its own inputs by ideal sources around the diode nodes' balanced
  common mode, gives its trip points (DC sweeps each way) and the gm of its devices just below
  the upper trip point. The hysteresis is the decision stage's band referred through v(x).
* The same decision stage, driven by the single-pole diode-node waveform of the comparator
  bench's input pattern at six overdrives, gives the time from the crossing of its trip point to
  hout at vdd/2, fitted as t_0 + k (drive / 1 V)^-p against the drive past the trip point.
* The buffer, driven from a ramp at the push-pull's slew into the specified load, gives the rest.
* The trim cell on the preamp gives the trip-point shift of every code at -40, 27 and 125 C.

The delay of an edge is the diode nodes' crossing time, lag + tau ln((v_f - v_0) / (v_f - v_T)),
plus the regeneration time at the drive v_f - v_T, plus the buffer, for a step from 100 mV beyond
the opposite trip point to the overdrive past this one, the worse of the two edges. The offset is
the root sum of each device pair's Pelgrom term, sqrt(2) A_VT / sqrt(W L) times the pair's gm,
divided by the transconductance in front of it (A_VT from ``design/sizing.toml``, sizes from the
cells), and the yield is erf(k / sqrt(2)) with k = 3 mV / sigma.

Noise
-----

The input noise is an equation. Each pair in the signal path adds the drain-current noise of its
two devices, referred to the input through its gm over the input pair's gm::

    S_in(f) = sum of 2 (4 k T gamma g_ms / g_m,in^2 + K_F / (W L f) (g_m / g_m,in)^2) + 4 k T R_s

The pairs are the input pair, the fold sinks, the diode loads and the trim pair, whose drains sit
on the fold nodes. The source transconductance g_ms = g_m + g_mb carries the body effect, and
gamma = (1/2 + 2 q / 3) / (1 + q) comes from the charge-sheet model, with q = I_D / (g_ms U_T) - 1
the inversion charge at the source, so gamma runs from 1/2 in weak inversion to 2/3 in strong
inversion. R_s is the 2 kOhm of the benches' input drive. The flicker coefficient
K_F = 4.0e-10 V^2 um^2 is one value for both device types. It was fitted once to the noise bench
at tt (3.3 V, 27 C, 0.4 V common mode, schematic), from its density at 1 kHz less the equation's
thermal part, and is held at every other corner. The integral over the noise row's band, 1 kHz to
10 MHz, is closed: the white density times the bandwidth plus the flicker part times ln(10^4).
The cascodes are left out, since the sinks' output resistance degenerates them, and so are the
tails and bias lines, whose noise reaches both sides alike. The model bench also runs the noise
bench's deck on the same netlist, and the table below gives the error as it falls.

Trim
----

For each code the model bench finds the input at which code zero's differential output current
equals the code's at zero input, so the trip points move by the opposite of that input. The step
is the shift from -63 to +63 over 126 codes and the range is 63 steps each way. The code's
magnitude can settle a hair below its integer, so both the model bench and the fixture's code
subcircuit take the bits from half a count above it, and the model bench checks every point's bits
against its code.

The residual offset after one trim at 27 C comes from the make mc record: each sample's offset at
125 C against its offset at -40 C, at the corner's supply and both common-mode ends, fitted as a
ratio R through the origin plus a spread. With the offset linear in temperature, its proportional
part at T is offset(27) r(T), with r(T) = 1 + a (T - 27) and a = (R - 1) / (98 + 67 R), and the
spread grows from 27 C to each end with the distance. The code found at 27 C cancels offset(27)
to within half a step, and the step then drifts by s(T) = step(T) / step(27)::

    sigma_res(T)^2 = sigma_27^2 (r(T) - s(T))^2 + spread(T)^2 + s(T)^2 step^2 / 12

The model gives the worse common mode at each end. The record predates the trim pair, so it lacks
the trim pair's own mismatch, and it holds each sample at the corner's own supply. The residual
bench trims at 27 C and 3.3 V and measures at 2.2 and 3.6 V, so its figures also carry the
offset's supply drift, which the model leaves out.
"""


def find_residual(folders):
    for folder in folders:
        results = read_residual(folder)
        if results is not None:
            return results
    return "residual bench not run: no run of it under " + " or ".join(str(folder) for folder in folders)


def report(folder, mc_path, residual_folders):
    fits, curves, rows, trim_rows = {}, {}, [], []
    mc = read_mc(mc_path)
    netlists = read_netlists(folder / "fit" / "spec" / "values.csv")
    residual = find_residual(residual_folders)
    for corner in CORNERS:
        if corner not in netlists:
            raise ReportError(f"{folder}/fit: no model row at {corner} in its values.csv")
        fits[corner] = read_figures(folder / "fit" / "spec" / "model" / corner / "command.log")
        curves[corner] = read_curve(folder / "fit" / "spec" / "model" / corner / "model_curve.csv")
        rows += compare(corner, fits[corner], mc, netlists[corner])
        trim_rows += compare_trim(corner, fits[corner], residual, netlists[corner])
    return fits, curves, rows, trim_rows


def document(fits, rows, trim_rows, command, residual_command):
    lines = [f".. {GENERATED}.", "", PREAMBLE, "Against the transistors", "-----------------------", "",
             f"Made by ``{command}``, the model bench at each corner's own supply, temperature and",
             "0.4 V common mode. The error column is the model's against the transistors. The locked",
             "row holds the 10 mV delay error to 15 %.", ""]
    header = ("Corner", "Figure", "Model", "Transistors", "Unit", "Error", "Transistors from")
    lines += table(header, [row_cells(row) for row in rows])
    lines += ["", "Trim and residual offset", "------------------------", "",
              f"Made by ``{command}``. The residual bench's samples come from {residual_command}.",
              "A sigma over N samples is uncertain by about 1 / sqrt(2 (N - 1)), 13 % for 30 samples.", ""]
    lines += table(header, [row_cells(row) for row in trim_rows])
    lines += ["", "Fitted parameters", "-----------------", ""]
    header = ("Parameter", "Unit") + CORNERS
    body = [(label, unit) + tuple(number(fits[corner].get(key)) for corner in CORNERS)
            for key, label, unit in PARAMETERS]
    lines += table(header, body)
    return "\n".join(lines) + "\n"


def row_cells(row):
    corner, name, model, transistors, unit, source = row
    error = "" if transistors in (None, 0) else f"{100 * (model - transistors) / transistors:+.1f} %"
    return (corner, name, number(model), number(transistors), unit, error, source)


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("folder", type=Path, help="build folder of make model")
    options.add_argument("--mc", type=Path, default=Path("doc/mc.txt"))
    options.add_argument("--rst", type=Path, default=Path("doc/model.rst"))
    options.add_argument("--csv", type=Path, default=Path("doc/model.csv"))
    options.add_argument("--curve", type=Path, default=Path("doc/model_delay.csv"))
    options.add_argument("--residual", type=Path, action="append",
                         help="output folder of a residual bench run, repeatable, the first with a run is read "
                              f"(default: {', '.join(map(str, RESIDUAL_RUNS))})")
    options.add_argument("--command", default="make model")
    options.add_argument("--residual-command", help="the command that made the residual bench's run, for the text")
    arguments = options.parse_args(argv)
    folders = arguments.residual or RESIDUAL_RUNS
    if arguments.residual_command:
        residual_command = f"``{arguments.residual_command}``"
    else:
        residual_command = "the first run of it under " + " or ".join(f"``{folder}``" for folder in folders)
    try:
        fits, curves, rows, trim_rows = report(arguments.folder, arguments.mc, folders)
    except ReportError as error:
        print(f"model report: {error}", file=sys.stderr)
        return 1
    write_csv(arguments.csv, rows)
    with arguments.curve.open("w") as stream:
        stream.write(f"# {GENERATED}\n")
        stream.write("corner,overdrive_mv,model_ns\n")
        for corner, curve in curves.items():
            for overdrive, delay in curve:
                stream.write(f"{corner},{overdrive:.4g},{delay:.5g}\n")
    text = document(fits, rows, trim_rows, arguments.command, residual_command)
    arguments.rst.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
