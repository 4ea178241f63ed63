"""make model: the model against the transistors at each corner, into doc/model.rst and two CSV files."""

import argparse
import csv
import re
import sys
from pathlib import Path

from ninecornercomp.figures import read_figures as read_log_figures

CORNERS = ("tt", "ss_cold", "ff_hot")
# each corner's own temperature, where the model bench runs
TEMPERATURES = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0}

# figure, model's name, transistors' name, unit, where the transistors' figure comes from
COMPARED = (
    ("delay_5mv_ns", "model_delay_5mv_ns", "transistor_delay_5mv_ns", "ns"),
    ("delay_10mv_ns", "model_delay_10mv_ns", "transistor_delay_10mv_ns", "ns"),
    ("delay_50mv_ns", "model_delay_50mv_ns", "transistor_delay_50mv_ns", "ns"),
    ("hysteresis_mv", "model_hysteresis_mv", "transistor_hysteresis_mv", "mV"),
)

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


def compare(corner, fit, noise, mc):
    """Rows corner, figure, model, transistors, unit, source for one corner."""
    rows = []
    for name, model_name, transistor_name, unit in COMPARED:
        if model_name not in fit:
            raise ReportError(f"{corner}: the model bench printed no {model_name}")
        transistors = fit.get(transistor_name)
        source = "model bench, whole comparator on the extracted cells" if transistors is not None else \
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
    rows.append((corner, "noise_uvrms", fit["model_noise_uvrms"], noise, "uV",
                 "noise bench at the same point, extracted cells"))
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

* The preamp with the hysteresis stage as load gives the diode nodes' transfer
  v(x) = V_s tanh(A x / V_s) from a DC sweep of the input, their step response (a lag and one
  time constant) from -150 to +20 mV, the input noise from ``.noise`` over 1 kHz to 10 MHz, and
  the gm of the input pair, fold sinks (a 1 mV step in their gate line) and diode loads.
* The decision stage, driven at its own inputs by ideal sources around the diode nodes' balanced
  common mode, gives its trip points (DC sweeps each way) and the gm of its devices just below
  the upper trip point. The hysteresis is the decision stage's band referred through v(x).
* The same decision stage, driven by the single-pole diode-node waveform of the comparator
  bench's input pattern at six overdrives, gives the time from the crossing of its trip point to
  hout at vdd/2, fitted as t_0 + k (drive / 1 V)^-p against the drive past the trip point.
* The buffer, driven from a ramp at the push-pull's slew into the specified load, gives the rest.

The delay of an edge is the diode nodes' crossing time, lag + tau ln((v_f - v_0) / (v_f - v_T)),
plus the regeneration time at the drive v_f - v_T, plus the buffer, for a step from 100 mV beyond
the opposite trip point to the overdrive past this one, the worse of the two edges. The offset is
the root sum of each device pair's Pelgrom term, sqrt(2) A_VT / sqrt(W L) times the pair's gm,
divided by the transconductance in front of it (A_VT from ``design/sizing.toml``, sizes from the
cells), and the yield is erf(k / sqrt(2)) with k = 3 mV / sigma. The model's noise and the noise
bench's are the same ``.noise`` analysis of the same preamp and load, so they agree by
construction; the noise row shows only that the two decks are alike.
"""


def report(folder, mc_path, command):
    fits, noises, curves, rows = {}, {}, {}, []
    mc = read_mc(mc_path)
    for corner in CORNERS:
        fits[corner] = read_figures(folder / "fit" / "spec" / "model" / corner / "command.log")
        logs = sorted((folder / f"noise_{corner}" / "spec" / "noise").glob("*/post.log"))
        if len(logs) != 1:
            raise ReportError(f"{folder}/noise_{corner}: expected one noise run, found {len(logs)}")
        noises[corner] = read_figures(logs[0]).get("vn_in_uvrms")
        if noises[corner] is None:
            raise ReportError(f"{logs[0]}: no vn_in_uvrms")
        curves[corner] = read_curve(folder / "fit" / "spec" / "model" / corner / "model_curve.csv")
        rows += compare(corner, fits[corner], noises[corner], mc)
    return fits, curves, rows


def document(fits, rows, command):
    lines = [f".. {GENERATED}.", "", PREAMBLE, "Against the transistors", "-----------------------", "",
             f"Made by ``{command}`` (the model bench at each corner's own supply, temperature and",
             "0.4 V common mode, then the noise bench at the same points). The error column is the",
             "model's against the transistors. The locked row holds the 10 mV delay error to 15 %.", ""]
    header = ("Corner", "Figure", "Model", "Transistors", "Unit", "Error", "Transistors from")
    body = []
    for corner, name, model, transistors, unit, source in rows:
        error = "" if transistors in (None, 0) else f"{100 * (model - transistors) / transistors:+.1f} %"
        body.append((corner, name, number(model), number(transistors), unit, error, source))
    lines += table(header, body)
    lines += ["", "Fitted parameters", "-----------------", ""]
    header = ("Parameter", "Unit") + CORNERS
    body = [(label, unit) + tuple(number(fits[corner].get(key)) for corner in CORNERS)
            for key, label, unit in PARAMETERS]
    lines += table(header, body)
    return "\n".join(lines) + "\n"


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("folder", type=Path, help="build folder of make model")
    options.add_argument("--mc", type=Path, default=Path("doc/mc.txt"))
    options.add_argument("--rst", type=Path, default=Path("doc/model.rst"))
    options.add_argument("--csv", type=Path, default=Path("doc/model.csv"))
    options.add_argument("--curve", type=Path, default=Path("doc/model_delay.csv"))
    options.add_argument("--command", default="make model")
    arguments = options.parse_args(argv)
    try:
        fits, curves, rows = report(arguments.folder, arguments.mc, arguments.command)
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
    text = document(fits, rows, arguments.command)
    arguments.rst.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
