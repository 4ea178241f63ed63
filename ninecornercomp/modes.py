"""Post scripts of the enable, trim and residual benches: read the wrdata tables of a run, print its figures."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from ninecornercomp.measure import (MeasureError, at, crossings, figure, increasing, read_table, run_post,
                                    trip_points)

# the trim's code range, sign and magnitude
LARGEST_CODE = 63


# triangles

def triangle_trip_points(table):
    """Trip points (V) of one triangle run: the differential input where out crosses vdd/2 rising,
    then falling. A run must give exactly one edge each way, rising first."""
    time = increasing(table, "time")
    position, sense = crossings(table["out"] - table["vdd"] / 2, 0.0)
    if len(position) != 2 or sense[0] != 1 or sense[1] != -1:
        edges = ", ".join(("up" if step > 0 else "down") + f" at {at(place, time):.4g} s"
                          for place, step in zip(position, sense)) or "none"
        raise MeasureError(f"{table.name}: expected one rising then one falling edge of out, found {edges}")
    input_voltage = table["vd"]
    return float(at(position[0], input_voltage)), float(at(position[1], input_voltage))


def triangle_offset(table):
    upper, lower = triangle_trip_points(table)
    return (upper + lower) / 2


# trim bench

def ladder_steps(table):
    """Codes and the ladder's step between each pair of neighbouring codes (V), from a sweep of
    every code."""
    code = table["code"]
    if np.any(np.abs(code - np.round(code)) > 1e-6):
        raise MeasureError(f"{table.name}: codes are not integers")
    code = np.round(code).astype(int)
    if list(code) != list(range(-LARGEST_CODE, LARGEST_CODE + 1)):
        raise MeasureError(f"{table.name}: codes are not -{LARGEST_CODE} to {LARGEST_CODE} in order")
    return code, np.diff(table["ladder"])


def trim_figures(offsets, ladder, drift_offsets=None):
    """Figures of the trim from the offsets (V) at codes -63, 0 and 63, the ladder's step per code
    (V at the trim pair's gates) and, optionally, the offsets at -63 and 63 at both temperature ends."""
    low, zero, high = offsets[-LARGEST_CODE], offsets[0], offsets[LARGEST_CODE]
    mean_step = (high - low) / (2 * LARGEST_CODE)
    # the pair turns the ladder voltage into input volts at one gain, so each code's step is the
    # ladder's step scaled by the gain that the two largest codes measure
    gain = (high - low) / float(np.sum(ladder))
    steps = gain * ladder
    figures = {
        "range_up_mv": 1e3 * (high - zero),
        "range_down_mv": 1e3 * (zero - low),
        "step_mv": 1e3 * mean_step,
        "step_largest_mv": 1e3 * float(steps.max()),
        "step_least_mv": 1e3 * float(steps.min()),
        "trim_gain": gain,
    }
    if drift_offsets is not None:
        steps_at = {temperature: (pair[LARGEST_CODE] - pair[-LARGEST_CODE]) / (2 * LARGEST_CODE)
                    for temperature, pair in drift_offsets.items()}
        if steps_at[-40] <= 0:
            raise MeasureError(f"the step at -40 C is {1e3 * steps_at[-40]:.4g} mV, no drift ratio")
        figures["step_cold_mv"] = 1e3 * steps_at[-40]
        figures["step_hot_mv"] = 1e3 * steps_at[125]
        figures["step_drift"] = steps_at[125] / steps_at[-40]
    return figures


# code-step cases: the state that out starts in, and whether the input sits inside the band
TRIM_EDGE_CASES = {"high_above": "high", "high_below": "high", "low_above": "low", "low_below": "low",
                   "steer_high": "high", "steer_low": "low"}
# the input has moved to its level by CODE_SETTLED; the code steps at CODE_STEP and back at CODE_BACK
CODE_SETTLED, CODE_STEP, CODE_BACK = 1.2e-6, 1.5e-6, 3e-6


def code_step_edges(table, state):
    """Edges of out after each of the two code steps, once the input has settled, in a run where only
    the code moves, and whether out ends at a rail. A case whose out is not in its starting state
    before the code steps is no case."""
    time = increasing(table, "time")
    out, vdd, code = table["out"], table["vdd"], table["code"]
    before = float(np.interp(CODE_STEP - 0.1e-6, time, out / vdd))
    if (before > 0.9) != (state == "high") or 0.1 < before < 0.9:
        raise MeasureError(f"{table.name}: out is at {before:.2f} of vdd before the code steps, the case starts {state}")
    if np.ptp(code[time > CODE_STEP]) < 0.5:
        raise MeasureError(f"{table.name}: the code does not step")
    edge_time, _ = edge_times(time, out, vdd / 2)
    final = out[-1] / vdd[-1]
    first = int(np.sum((edge_time > CODE_SETTLED) & (edge_time < CODE_BACK)))
    second = int(np.sum(edge_time >= CODE_BACK))
    return (first, second), not 0.1 < final < 0.9


def trim(folder, options):
    _, ladder = ladder_steps(read_table(folder / "trim_ladder.txt"))
    offsets = {code: triangle_offset(read_table(folder / f"trim_code_{code}.txt"))
               for code in (-LARGEST_CODE, 0, LARGEST_CODE)}
    drift = {temperature: {code: triangle_offset(read_table(folder / f"trim_temp_{temperature}_code_{code}.txt"))
                           for code in (-LARGEST_CODE, LARGEST_CODE)}
             for temperature in (-40, 125)}
    for name, value in trim_figures(offsets, ladder, drift).items():
        figure(name, value)
    # Inside the band either state is right, so out may make one edge after each code step and
    # settle; past the band it makes none.
    wrong = 0
    for case, state in TRIM_EDGE_CASES.items():
        edges, settled = code_step_edges(read_table(folder / f"trim_edges_{case}.txt"), state)
        allowed = 0 if case.startswith("steer") else 1
        figure(f"edges_{case}", sum(edges))
        wrong += sum(max(0, count - allowed) for count in edges) + (0 if settled else 1)
    figure("wrong_edges", wrong)


# enable bench

# case: (state before en falls, input level as (trip point or centre, offset in V))
ENABLE_CASES = {
    "high_above": ("high", "centre", 0.002),
    "high_below": ("high", "centre", -0.002),
    "low_above": ("low", "centre", 0.002),
    "low_below": ("low", "centre", -0.002),
    "upper": ("high", "upper", 0.01),
    "lower": ("low", "lower", -0.01),
}
# en falls at EN_FALL and rises at EN_RISE (s); the input has moved to its level by SETTLED
SETTLED, EN_FALL, EN_RISE = 1.2e-6, 1.5e-6, 5.5e-6
LEVEL_TOLERANCE = 3e-4
OFF_WINDOW = (4.8e-6, 5.4e-6)


def edge_times(time, values, level):
    """Times where values cross level, with the direction of each (+1 up, -1 down)."""
    position, sense = crossings(values - level, 0.0)
    return at(position, time), sense


def enable_case(table, state, reference, offset, trips):
    """Figures of one case: wrong edges, the time from en leaving its high level to out low (s, when
    out starts high), the time from en rising to a valid high out (s, when the input calls for high) and the
    off current (A, both pins)."""
    time = increasing(table, "time")
    out, vdd, enable = table["out"], table["vdd"], table["en"]
    upper, lower = trips
    target = {"centre": (upper + lower) / 2, "upper": upper, "lower": lower}[reference] + offset
    moved = time > SETTLED
    level = float(np.median(table["vd"][moved]))
    if abs(level - target) > LEVEL_TOLERANCE:
        raise MeasureError(f"{table.name}: input at {1e3 * level:.3f} mV, the case asks for {1e3 * target:.3f} mV")

    before = float(np.interp(EN_FALL - 0.1e-6, time, out / vdd))
    if (before > 0.9) != (state == "high") or 0.1 < before < 0.9:
        raise MeasureError(f"{table.name}: out is at {before:.2f} of vdd before en falls, the case starts {state}")

    en_times, en_sense = edge_times(time, enable, vdd / 2)
    if list(en_sense) != [-1, 1]:
        raise MeasureError(f"{table.name}: en does not fall once and then rise once")
    en_fall, en_rise = en_times

    out_times, out_sense = edge_times(time, out, vdd / 2)
    falling_window = (out_times > en_fall - 0.1e-6) & (out_times < en_rise)
    rising_window = out_times > en_rise
    wrong = 0
    expected_off = [-1] if state == "high" else []
    if list(out_sense[falling_window]) != expected_off:
        wrong += abs(int(np.sum(falling_window)) - len(expected_off)) or 1
    after = list(out_sense[rising_window])
    if reference == "centre":
        wrong += max(0, len(after) - 1)
    else:
        expected_on = [1] if reference == "upper" else []
        if after != expected_on:
            wrong += abs(len(after) - len(expected_on)) or 1
    final = out[-1] / vdd[-1]
    if 0.1 < final < 0.9:
        wrong += 1

    # from en leaving its high level, since the clamp pulls out low before en is half way down
    low_time = None
    if state == "high":
        leaving = edge_times(time, enable, 0.9 * vdd)[0]
        leaving = leaving[(leaving > en_fall - 0.1e-6) & (leaving <= en_fall)]
        low = edge_times(time, out, 0.1 * vdd)[0]
        low = low[low > leaving[0]] if len(leaving) else low[:0]
        if len(leaving) == 0 or len(low) == 0:
            raise MeasureError(f"{table.name}: out never falls below a tenth of vdd after en falls")
        low_time = low[0] - leaving[0]
    wake_time = None
    if reference == "upper":
        valid = edge_times(time, out, 0.9 * vdd)[0]
        valid = valid[valid > en_rise]
        if len(valid) == 0:
            raise MeasureError(f"{table.name}: out never reaches 0.9 of vdd after en rises")
        wake_time = valid[-1] - en_rise

    off = (time > OFF_WINDOW[0]) & (time < OFF_WINDOW[1])
    if not np.any(off):
        raise MeasureError(f"{table.name}: no samples in the off window")
    off_current = float(np.mean(table["supply"][off] + table["pin"][off]))
    return wrong, low_time, wake_time, off_current


def enable(folder, options):
    trips = triangle_trip_points(read_table(folder / "enable_triangle.txt"))
    wrong_total, low_times, wake_times, off_currents = 0, [], [], []
    for case, (state, reference, offset) in ENABLE_CASES.items():
        wrong, low_time, wake_time, off_current = enable_case(
            read_table(folder / f"enable_{case}.txt"), state, reference, offset, trips)
        figure(f"wrong_edges_{case}", wrong)
        wrong_total += wrong
        low_times += [low_time] if low_time is not None else []
        wake_times += [wake_time] if wake_time is not None else []
        off_currents.append(off_current)
    figure("wrong_edges", wrong_total)
    figure("out_low_ns", 1e9 * max(low_times))
    figure("wake_us", 1e6 * max(wake_times))
    figure("off_current_na", 1e9 * max(off_currents))


# residual bench

RESIDUAL_ENDS = [(-40, "2.2"), (-40, "3.6"), (125, "2.2"), (125, "3.6")]
RESIDUAL_NAMES = {(-40, "2.2"): "cold_low", (-40, "3.6"): "cold_high", (125, "2.2"): "hot_low",
                  (125, "3.6"): "hot_high"}


def trim_code(offset, probe_code, probe_offset):
    """The code that cancels offset (V), from the step that a probe code measured: rounded half
    away from zero and held inside the code range."""
    if probe_code == 0:
        raise MeasureError("the probe code is zero, no step")
    step = (probe_offset - offset) / probe_code
    if step <= 0:
        raise MeasureError(f"the probe code {probe_code} moved the offset by {1e3 * (probe_offset - offset):.4g} mV, "
                           "against the trim's sign")
    ideal = -offset / step
    code = math.copysign(math.floor(abs(ideal) + 0.5), ideal)
    return int(max(-LARGEST_CODE, min(LARGEST_CODE, code))), step


def deck_code(log):
    """The code that the deck set, from its line 'residual: code N' in the run's log."""
    try:
        lines = [line for line in Path(log).read_text(errors="replace").splitlines()
                 if line.startswith("residual: code ")]
    except FileNotFoundError:
        raise MeasureError(f"{Path(log).name}: no such file") from None
    if len(lines) != 1:
        raise MeasureError(f"{Path(log).name}: {len(lines)} lines giving the code, expected one")
    try:
        value = float(lines[0].split()[-1])
    except ValueError:
        raise MeasureError(f"{Path(log).name}: no code in {lines[0]!r}") from None
    if value != round(value):
        raise MeasureError(f"{Path(log).name}: code {value} is no integer")
    return int(round(value))


def residual(folder, options):
    offset = triangle_offset(read_table(folder / "residual_untrimmed.txt"))
    probe_code = 32 if offset <= 0 else -32
    probe_offset = triangle_offset(read_table(folder / "residual_probe.txt"))
    code, step = trim_code(offset, probe_code, probe_offset)
    used = deck_code(folder / "run.log")
    # the deck's meas and the post's interpolation can round an offset on a half step either way
    if abs(used - code) > 1:
        raise MeasureError(f"the deck set code {used}, the offset and step give {code}")
    figure("untrimmed_offset_mv", 1e3 * offset)
    figure("step_mv", 1e3 * step)
    figure("code", used)
    for end in RESIDUAL_ENDS:
        temperature, supply = end
        value = triangle_offset(read_table(folder / f"residual_{temperature}_{supply}.txt"))
        figure(f"residual_{RESIDUAL_NAMES[end]}_mv", 1e3 * value)


# triangle check bench

def triangle_check(folder, options):
    upper, lower = trip_points(folder)
    static = (upper + lower) / 2
    rising, falling = triangle_trip_points(read_table(folder / "triangle.txt"))
    figure("static_offset_mv", static)
    figure("triangle_offset_mv", 1e3 * (rising + falling) / 2)
    figure("offset_error_mv", 1e3 * (rising + falling) / 2 - static)
    figure("band_excess_mv", 1e3 * (rising - falling) - (upper - lower))


BENCHES = {"trim": trim, "enable": enable, "residual": residual,
           "triangle_check": triangle_check}


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    top = argparse.ArgumentParser(prog="python3 -m ninecornercomp.modes")
    benches = top.add_subparsers(dest="bench", required=True)
    for name in BENCHES:
        benches.add_parser(name, parents=[common])
    return top


def main(argv=None):
    return run_post("modes", BENCHES, parser().parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
