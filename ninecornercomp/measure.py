"""Post scripts of the ninecornercomp benches: read the wrdata tables of a run, print its figures."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Missing(MeasureError):
    """A file or an edge that is not there."""


# wrdata tables

class Table:
    def __init__(self, name, columns, data):
        self.name = name
        self.columns = columns
        self.data = data

    def __getitem__(self, column):
        count = self.columns.count(column)
        if count != 1:
            problem = "no column" if count == 0 else f"{count} columns named"
            raise MeasureError(f"{self.name}: {problem} {column}")
        return self.data[:, self.columns.index(column)]


def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise Missing(f"{path.name}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name}: cannot read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path.name}: empty file")
    columns = rows[0][1]
    if all(is_number(field) for field in columns):
        raise MeasureError(f"{path.name}: no header line of column names")

    data = []
    for number, fields in rows[1:]:
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns):
            raise MeasureError(f"{path.name} line {number}: not a row of {len(columns)} numbers")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number}: NaN or infinite value")
        data.append(values)
    if not data:
        raise MeasureError(f"{path.name}: no rows")
    return Table(path.name, columns, np.array(data))


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def increasing(table, column):
    values = table[column]
    if np.any(np.diff(values) < 0):
        raise MeasureError(f"{table.name}: {column} goes backwards")
    return values


# crossings and integrals

def crossings(values, level):
    """Fractional sample positions where values cross level, and the direction (+1 up, -1 down) of each."""
    distance = values - level
    above = distance >= 0
    up = ~above[:-1] & above[1:]
    down = above[:-1] & ~above[1:]
    index = np.nonzero(up | down)[0]
    position = index + distance[index] / (distance[index] - distance[index + 1])
    return position, np.where(up[index], 1, -1)


def at(position, values):
    return np.interp(position, np.arange(len(values)), values)


def first_after(positions, start, end=math.inf):
    later = positions[(positions > start) & (positions < end)]
    return later[0] if len(later) else None


def trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def window(scale, start, stop):
    """Sample points of scale inside start..stop, with both ends added."""
    inside = (scale > start) & (scale < stop)
    return np.concatenate(([start], scale[inside], [stop]))


# output

def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


# benches

# A sweep point that ngspice solves again by a transient operating point takes each source at
# its t = 0 value, which can be another input than the sweep's; such a point is no point of it.
SWEEP_TOLERANCE = 1e-3

# A trip point counts only where the sweep steps at most this far (V), inside a fine window.
FINE_STEP = 1.5e-4


def trip_point(table, direction):
    """Input at the first crossing of vdd/2 in one leg, in mV, interpolated between the two points
    around it, which must be fine-sweep points solved at their own input."""
    vid, out, vdd, target = table["vid"], table["out"], table["vdd"], table["target"]
    kept = np.abs(vid - target) <= SWEEP_TOLERANCE
    if not np.all(kept):
        dropped = ", ".join(f"{1000 * value:.4g}" for value in target[~kept])
        note(f"{table.name}: points at {dropped} mV were solved at another input and are dropped")
        vid, out, vdd, target = vid[kept], out[kept], vdd[kept], target[kept]
    position, sense = crossings(out, vdd / 2)
    if len(position) == 0:
        raise Missing(f"{table.name}: out never crosses vdd/2")
    if sense[0] != direction:
        way = "upward" if direction > 0 else "downward"
        raise MeasureError(f"{table.name}: out first crosses vdd/2 the wrong way (expected {way})")
    index = int(position[0])
    step = abs(target[index + 1] - target[index])
    if step > FINE_STEP:
        raise MeasureError(f"{table.name}: out crosses vdd/2 between points {1000 * step:.3g} mV apart, "
                           "outside the fine window")
    return 1000 * at(position[0], vid)


def sweep_legs(folder):
    """The upward and downward legs of the fine trip sweep in trip_fine.txt, split where its target
    input turns. The legs alternate, upward first, and come in pairs."""
    table = read_table(folder / "trip_fine.txt")
    step = np.sign(np.diff(table["target"]))
    if len(step) == 0 or np.any(step == 0):
        raise MeasureError(f"{table.name}: the target input stalls between two points")
    turns = np.nonzero(step[1:] != step[:-1])[0] + 1
    bounds = [0, *turns, len(step)]
    ups, downs = [], []
    for number, (first, last) in enumerate(zip(bounds[:-1], bounds[1:]), 1):
        leg = Table(f"{table.name} leg {number}", table.columns, table.data[first:last + 1])
        (ups if step[first] > 0 else downs).append(leg)
    if step[0] < 0 or len(ups) != len(downs):
        raise MeasureError(f"{table.name}: {len(ups)} upward and {len(downs)} downward legs, "
                           "not pairs starting upward")
    return ups, downs


def trip_points(folder):
    """Trip points from the fine legs of the trip sweep. A leg can leave a branch of the bistable
    circuit early (a Newton step that lands on the other branch) but never late, since the branch
    ends at the trip point: the upper trip point is the latest upward crossing, the lower the latest
    downward one."""
    ups, downs = sweep_legs(folder)
    uppers = [trip_point(table, +1) for table in ups]
    lowers = [trip_point(table, -1) for table in downs]
    upper, lower = max(uppers), min(lowers)
    for way, values in (("upward", uppers), ("downward", lowers)):
        if max(values) - min(values) > 0.2:
            listed = ", ".join(f"{value:.4g}" for value in values)
            note(f"{way} legs disagree ({listed} mV); the latest crossing is taken")
    return upper, lower


def trip_figures(folder):
    upper, lower = trip_points(folder)
    figure("trip_upper_mv", upper)
    figure("trip_lower_mv", lower)
    figure("hysteresis_mv", upper - lower)
    figure("offset_mv", (upper + lower) / 2)
    return upper, lower


def trip(folder, options):
    trip_figures(folder)


# The comparator bench's steps.txt holds a pair of steps for each overdrive, in this order.
OVERDRIVES_MV = (5, 10, 50)


def pattern_phase(table):
    """The phase of a pattern table, which the deck writes as a column of one value (seconds)."""
    phase = table["phase"]
    if not (np.all(phase == phase[0]) and phase[0] > 0):
        raise MeasureError(f"{table.name}: the phase column is not one positive value")
    return phase[0]


def phase_delay(table, upper, lower, step):
    """Delay in ns of one step of a pattern that moves at fixed times, one a phase: the input
    holds for a phase, and step k (from 0) starts at 2k + 1 phases and holds for one phase, a rise
    through the upper trip point (mV) for even k and a fall through the lower one for odd k. The
    input must cross its trip point within the step's phase and the output must follow before that
    phase ends; a later output edge is no delay of this step."""
    time = increasing(table, "time")
    phase = pattern_phase(table)
    vid, out, vdd = table["vid"], table["out"], table["vdd"]
    sense = 1 if step % 2 == 0 else -1
    edge = "rise" if sense > 0 else "fall"
    begin, finish = (2 * step + 1) * phase, (2 * step + 2) * phase
    if time[-1] < finish:
        raise MeasureError(f"{table.name}: ends at {1e9 * time[-1]:.4g} ns, before step {step + 1} "
                           f"ends at {1e9 * finish:.4g} ns")
    start, end = np.interp([begin, finish], time, np.arange(len(time)))
    trip = upper if sense > 0 else lower
    position, way = crossings(vid, trip / 1000)
    edge_in = first_after(position[way == sense], start, end)
    if edge_in is None:
        raise MeasureError(f"{table.name}: vid does not {edge} through the trip point {trip:.4g} mV "
                           f"between {1e9 * begin:.4g} and {1e9 * finish:.4g} ns")
    position, way = crossings(out, vdd / 2)
    edge_out = first_after(position[way == sense], edge_in, end)
    if edge_out is None:
        raise Missing(f"{table.name}: no {edge} of out between the input edge at "
                      f"{1e9 * at(edge_in, time):.4g} ns and {1e9 * finish:.4g} ns")
    return 1e9 * (at(edge_out, time) - at(edge_in, time))


def pair_delays(table, upper, lower, pair):
    """Rise and fall delays in ns of the pair-th pair of steps (from 0) of a phase pattern."""
    return tuple(phase_delay(table, upper, lower, 2 * pair + edge) for edge in (0, 1))


def comparator(folder, options):
    upper, lower = trip_figures(folder)
    table = read_table(folder / "steps.txt")
    for pair, overdrive in enumerate(OVERDRIVES_MV):
        try:
            rise, fall = pair_delays(table, upper, lower, pair)
        except Missing as error:
            if overdrive != 5:
                raise
            note(f"delay_5mv not measured ({error})")
            continue
        figure(f"delay_{overdrive}mv_rise_ns", rise)
        figure(f"delay_{overdrive}mv_fall_ns", fall)
        figure(f"delay_{overdrive}mv_ns", max(rise, fall))


def overload_step(table, trip_mv, sense, level):
    """Delay in ns of the one step of an overload run. The run starts at the operating point with
    vid at -sense * level, the settled overload, and vid must stay beyond 90 % of it until it
    steps through the trip point; a deck that never reached the overload would pass for a normal
    step otherwise."""
    time = increasing(table, "time")
    vid, out, vdd = table["vid"], table["out"], table["vdd"]
    held = -sense * 0.9 * level
    if -sense * (vid[0] - held) < 0:
        raise MeasureError(f"{table.name}: vid starts at {vid[0]:.4g} V, not beyond {held:.4g} V")
    position, way = crossings(vid, trip_mv / 1000)
    step = first_after(position[way == sense], -1)
    if step is None:
        raise Missing(f"{table.name}: vid never steps through the trip point {trip_mv:.4g} mV")
    # The pins settle through the drive's 1 kOhm and the pair's gate charge, a few ns for 0.5 V.
    leave = first_after(crossings(vid, held)[0], -1)
    if leave is None or at(step, time) - at(leave, time) > 10e-9:
        raise MeasureError(f"{table.name}: vid leaves {held:.4g} V more than 10 ns before it steps "
                           "through the trip point")
    edges, way = crossings(out, vdd / 2)
    found = first_after(edges[way == sense], step)
    if found is None:
        edge = "rise" if sense > 0 else "fall"
        raise Missing(f"{table.name}: no {edge} of out after the step at {1e9 * at(step, time):.4g} ns")
    return 1e9 * (at(found, time) - at(step, time))


def overload(folder, options):
    upper, lower = trip_points(folder)
    note(f"trip points {upper:.4g} and {lower:.4g} mV")
    rise, fall = pair_delays(read_table(folder / "overload_normal.txt"), upper, lower, 0)
    overload_rise = overload_step(read_table(folder / "overload_rise.txt"), upper, +1, options.level)
    overload_fall = overload_step(read_table(folder / "overload_fall.txt"), lower, -1, options.level)
    figure("delay_10mv_rise_ns", rise)
    figure("delay_10mv_fall_ns", fall)
    figure("delay_10mv_ns", max(rise, fall))
    figure("overload_delay_10mv_rise_ns", overload_rise)
    figure("overload_delay_10mv_fall_ns", overload_fall)
    figure("overload_delay_10mv_ns", max(overload_rise, overload_fall))


def tail(folder, options):
    table = read_table(folder / "tail.txt")
    vdd, current = table["vdd"], table["itail"]
    if np.any(current <= 0):
        raise MeasureError(f"{table.name}: itail is not positive everywhere")
    inside = (vdd >= 2.2 - 1e-6) & (vdd <= 3.6 + 1e-6)
    if not inside.any() or vdd[inside].min() > 2.2 + 1e-3 or vdd[inside].max() < 3.6 - 1e-3:
        raise MeasureError(f"{table.name}: the sweep does not reach both 2.2 V and 3.6 V")
    vdd, current = vdd[inside], 1e6 * current[inside]
    figure("tail_change_pct", 100 * (current.max() - current.min()) / current.min())
    figure("tail_low_vdd_ua", current[np.argmin(vdd)])
    figure("tail_high_vdd_ua", current[np.argmax(vdd)])


def noise(folder, options):
    table = read_table(folder / "noise.txt")
    frequency = increasing(table, "frequency")
    density = table["inoise"]
    low, high = 1e3, 1e7
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"{table.name}: the data do not span 1 kHz to 10 MHz")
    band = window(frequency, low, high)
    power = np.interp(band, frequency, density**2)
    figure("vn_in_uvrms", 1e6 * math.sqrt(trapezoid(band, power)))
    note("vn_in_uvrms is an estimate from .noise")


def supply(folder, options):
    table = read_table(folder / "supply.txt")
    time = increasing(table, "time")
    idd, out, vdd, vbias = (table[name] for name in ("idd", "out", "vdd", "vbias"))
    averages, lowest = {}, []
    for state, (start, stop) in (("high", options.high), ("low", options.low)):
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"{table.name}: the {state} window {start:g}:{stop:g} s is outside the run")
        points = window(time, start, stop)
        out_now, vdd_now = np.interp(points, time, out), np.interp(points, time, vdd)
        forced = out_now > 0.9 * vdd_now if state == "high" else out_now < 0.1 * vdd_now
        if not forced.all():
            raise MeasureError(f"{table.name}: out is not {state} throughout {start:g}:{stop:g} s")
        averages[state] = 1e6 * trapezoid(points, np.interp(points, time, idd)) / (stop - start)
        lowest.append(np.interp(points, time, vbias).min())
    figure("idd_high_ua", averages["high"])
    figure("idd_low_ua", averages["low"])
    figure("idd_ua", max(averages.values()))
    figure("ibias_pin_v", min(lowest))


class Case:
    def __init__(self, name):
        self.name = name
        self.checkpoints, self.windows, self.edges, self.holds = [], [], [], []


def read_checks(path):
    """Sections 'case NAME', each with lines 'TIME LEVEL', 'low FROM TO', 'hold FROM TO' and one
    'edges AFTER COUNT'."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"checks file {path}: cannot read ({error})") from None
    cases = []
    for number, line in enumerate(lines, 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) == 2 and fields[0] == "case" and fields[1].isidentifier():
            cases.append(Case(fields[1]))
            continue
        if not cases:
            raise MeasureError(f"checks file {path} line {number}: a check before the first 'case NAME'")
        case = cases[-1]
        if len(fields) == 3 and fields[0] == "edges" and is_number(fields[1]) and fields[2].isdecimal():
            case.edges.append((float(fields[1]), int(fields[2])))
        elif len(fields) == 3 and fields[0] == "low" and is_number(fields[1]) and is_number(fields[2]):
            case.windows.append((float(fields[1]), float(fields[2])))
        elif len(fields) == 3 and fields[0] == "hold" and is_number(fields[1]) and is_number(fields[2]):
            case.holds.append((float(fields[1]), float(fields[2])))
        elif len(fields) == 2 and is_number(fields[0]) and fields[1] in ("0", "1"):
            case.checkpoints.append((float(fields[0]), int(fields[1])))
        else:
            raise MeasureError(f"checks file {path} line {number}: not 'case NAME', 'TIME LEVEL', "
                               "'low FROM TO', 'hold FROM TO' or 'edges AFTER COUNT'")
    if not cases:
        raise MeasureError(f"checks file {path}: no 'case NAME' line")
    for case in cases:
        if len(case.edges) != 1:
            raise MeasureError(f"checks file {path}: case {case.name} needs exactly one "
                               f"'edges AFTER COUNT' line, has {len(case.edges)}")
        times = [time for time, _ in case.checkpoints + case.edges]
        times += [t for window in case.windows + case.holds for t in window]
        if not all(math.isfinite(time) for time in times):
            raise MeasureError(f"checks file {path}: a time in case {case.name} is not finite")
        if any(start >= stop for start, stop in case.windows + case.holds):
            raise MeasureError(f"checks file {path}: a window of case {case.name} does not run forward")
    return cases


def case_errors(folder, case):
    """Errors of one run: checkpoints at the wrong level (below 10 % or above 90 % of vdd), low windows
    where out ever rises past vdd/2 (and 0.1 V), hold windows where the output clamp's hold falls under
    vdd/2, and the difference from the expected count of output edges."""
    table = read_table(folder / f"function_{case.name}.txt")
    time = increasing(table, "time")
    out, vdd = table["out"], table["vdd"]

    errors = 0
    for moment, level in case.checkpoints:
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"{table.name}: checkpoint {moment:g} s is outside the run")
        value, supply_now = np.interp(moment, time, out), np.interp(moment, time, vdd)
        if (value > 0.9 * supply_now) if level else (value < 0.1 * supply_now):
            continue
        errors += 1
        print(f"function {case.name}: out is {value:.3g} V at {moment:g} s, expected "
              f"{'high' if level else 'low'}", file=sys.stderr)

    for start, stop in case.windows:
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"{table.name}: low window {start:g}:{stop:g} s is outside the run")
        points = window(time, start, stop)
        # a floor of 0.1 V, since out and vdd both start at zero
        limit = np.maximum(np.interp(points, time, vdd) / 2, 0.1)
        over = np.interp(points, time, out) - limit
        if over.max() > 0:
            errors += 1
            print(f"function {case.name}: out rises past vdd/2 at {points[np.argmax(over > 0)]:g} s "
                  f"inside the low window {start:g}:{stop:g} s", file=sys.stderr)

    # the output clamp engaged: hold at least half the supply over each hold window, once the supply
    # is above 0.2 V
    if case.holds:
        hold = table["hold"]
    for start, stop in case.holds:
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"{table.name}: hold window {start:g}:{stop:g} s is outside the run")
        points = window(time, start, stop)
        supply_now = np.interp(points, time, vdd)
        under = np.where(supply_now > 0.2, supply_now / 2 - np.interp(points, time, hold), -1.0)
        if under.max() > 0:
            errors += 1
            print(f"function {case.name}: the clamp lets go (hold under vdd/2) at {points[np.argmax(under > 0)]:g} s "
                  f"inside the hold window {start:g}:{stop:g} s", file=sys.stderr)

    # edges through vdd/2 with the low window's floor of 0.1 V: at t = 0 both are zero, and out
    # at 1e-20 V above a supply of 0 V is no edge
    after, count = case.edges[0]
    position, _ = crossings(out - np.maximum(vdd / 2, 0.1), 0.0)
    edges = int(np.sum(at(position, time) > after))
    if edges != count:
        print(f"function {case.name}: {edges} output edges after {after:g} s, expected {count}",
              file=sys.stderr)
    return errors + abs(edges - count), edges


def function(folder, options):
    total = 0
    for case in read_checks(options.checks):
        errors, edges = case_errors(folder, case)
        total += errors
        figure(f"errors_{case.name}", errors)
        figure(f"edges_{case.name}", edges)
    figure("errors", total)


BENCHES = {"trip": trip, "comparator": comparator, "overload": overload, "tail": tail, "noise": noise,
           "supply": supply, "function": function}


def span(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not T0:T1 in seconds") from None
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise argparse.ArgumentTypeError(f"{text!r} needs finite T0 < T1")
    return start, stop


def positive(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    top = argparse.ArgumentParser(prog="python3 -m ninecornercomp.measure")
    benches = top.add_subparsers(dest="bench", required=True)
    for name in ("trip", "comparator", "tail", "noise"):
        benches.add_parser(name, parents=[common])
    states = benches.add_parser("supply", parents=[common])
    for state in ("high", "low"):
        states.add_argument(f"--{state}", type=span, required=True, metavar="T0:T1",
                            help=f"window in seconds where out is {state}")
    overload = benches.add_parser("overload", parents=[common])
    overload.add_argument("--level", type=positive, required=True, metavar="VOLTS",
                          help="differential overload before the overload steps")
    pattern = benches.add_parser("function", parents=[common])
    pattern.add_argument("--checks", type=Path, required=True, metavar="FILE",
                         help="sections 'case NAME' of 'TIME LEVEL', 'low FROM TO' and one 'edges AFTER COUNT'")
    return top


def run_post(program, benches, options):
    """Runs one bench's post script on the run folder of --dir or $SIGNOFF_DIR: 0, 1 on a measurement
    error and 2 without a folder."""
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program} {options.bench}: no run folder (set SIGNOFF_DIR or pass --dir)", file=sys.stderr)
        return 2
    try:
        benches[options.bench](Path(folder), options)
    except MeasureError as error:
        print(f"{program} {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return run_post("measure", BENCHES, parser().parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
