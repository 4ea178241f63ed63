import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from ninecornercomp import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 3.3


def write(path, columns):
    """Write columns (first is the scale) in the layout of ngspice wrdata with wr_vecnames."""
    length = max(np.size(values) for values in columns.values())
    data = np.column_stack([np.broadcast_to(np.asarray(values, dtype=float), (length,))
                            for values in columns.values()])
    lines = ["".join(f" {name:<15}" for name in columns)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


@dataclass
class Result:
    code: int
    figures: dict
    notes: list
    error: str


@pytest.fixture
def run(capsys):
    def run(bench, folder, *options):
        code = measure.main([bench, "--dir", str(folder), *options])
        captured = capsys.readouterr()
        figures, notes = {}, []
        for line in captured.out.splitlines():
            if line.startswith("note: "):
                notes.append(line[len("note: "):])
            else:
                name, value = line.split(" = ")
                figures[name] = float(value)
        return Result(code, figures, notes, captured.err)
    return run


def failed(result):
    return result.code != 0 and result.error.strip() != ""


# trip points

def trip_leg(way, trip_mv, fine_mv=0.05):
    """One leg of the trip sweep in mV: 1 mV steps from the range's end to a 3 mV window around the
    trip point, fine steps across it and 1 mV steps on to the other end."""
    start, enter = -20 * way, trip_mv - 1.5 * way
    approach = np.arange(start, enter, way * 1.0)
    window = enter + way * fine_mv * np.arange(round(3 / fine_mv) + 1)
    tail = np.arange(window[-1] + way, 20 * way, way * 1.0)
    return np.concatenate([approach, window, tail, [20.0 * way]])


def write_trips(folder, uppers, lowers, up_out=None, target_offset_mv=0.0):
    """The fine trip sweep: one upward and one downward leg for each pair of trip points, out ramping
    over +/-0.1 mV around each, so linear interpolation finds each trip point exactly."""
    legs = []
    for upper, lower in zip(uppers, lowers):
        # each leg after the first starts where the one before ended
        up = trip_leg(+1, upper)[0 if not legs else 1:]
        down = trip_leg(-1, lower)[1:]
        legs.append((up, np.interp(up, [upper - 0.1, upper + 0.1], [0, VDD])))
        legs.append((down, np.interp(down, [lower - 0.1, lower + 0.1], [0, VDD])))
    vid = np.concatenate([values for values, _ in legs]) * 1e-3
    out = np.concatenate([level for _, level in legs])
    if up_out is not None:
        out[:len(legs[0][0])] = up_out(legs[0][0])
    write(folder / "trip_fine.txt", {"index": np.arange(len(vid)), "vid": vid, "out": out, "vdd": VDD,
                                     "target": vid + target_offset_mv * 1e-3})


@pytest.mark.parametrize("upper, lower, offset", [(7.0, -3.0, 2.0), (3.0, -7.0, -2.0)])
def test_trip_points(tmp_path, run, upper, lower, offset):
    write_trips(tmp_path, [upper, upper], [lower, lower])
    result = run("trip", tmp_path)
    assert result.code == 0
    assert result.figures["trip_upper_mv"] == pytest.approx(upper, abs=1e-6)
    assert result.figures["trip_lower_mv"] == pytest.approx(lower, abs=1e-6)
    assert result.figures["hysteresis_mv"] == pytest.approx(10.0, abs=1e-6)
    assert result.figures["offset_mv"] == pytest.approx(offset, abs=1e-6)


def test_trip_points_from_vid_not_from_the_target(tmp_path, run):
    # the target sits 0.3 mV off vid, inside the tolerance, so reading the wrong column shows
    write_trips(tmp_path, [7.0, 7.0], [-3.0, -3.0], target_offset_mv=0.3)
    result = run("trip", tmp_path)
    assert result.code == 0
    assert result.figures == pytest.approx({"trip_upper_mv": 7.0, "trip_lower_mv": -3.0,
                                            "hysteresis_mv": 10.0, "offset_mv": 2.0})


@pytest.mark.parametrize("early_first", [True, False])
def test_trip_takes_the_latest_crossing_of_each_way(tmp_path, run, early_first):
    # one pair of legs left each branch 1 mV early
    uppers, lowers = ([6.0, 7.0], [-2.0, -3.0]) if early_first else ([7.0, 6.0], [-3.0, -2.0])
    write_trips(tmp_path, uppers, lowers)
    result = run("trip", tmp_path)
    assert result.code == 0
    assert result.figures["trip_upper_mv"] == pytest.approx(7.0, abs=1e-6)
    assert result.figures["trip_lower_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert result.figures["hysteresis_mv"] == pytest.approx(10.0, abs=1e-6)
    assert any("upward legs disagree" in text for text in result.notes)
    assert any("downward legs disagree" in text for text in result.notes)


def test_trip_legs_that_agree_print_no_note(tmp_path, run):
    write_trips(tmp_path, [7.0, 7.05], [-3.0, -3.05])
    result = run("trip", tmp_path)
    assert result.code == 0 and result.notes == []
    assert result.figures["trip_upper_mv"] == pytest.approx(7.05, abs=1e-6)


def test_trip_drops_a_point_solved_at_another_input(tmp_path, run):
    # a transient-op fallback solved one point of the downward leg at -105 mV, so out is low
    # there although the leg is still above the lower trip point
    write_trips(tmp_path, [7.0, 7.0], [-3.0, -3.0])
    path = tmp_path / "trip_fine.txt"
    table = measure.read_table(path)
    vid, out = table["vid"].copy(), table["out"].copy()
    target = table["target"]
    bogus = np.nonzero(np.abs(target - 0.0) < 1e-9)[0][1]
    vid[bogus], out[bogus] = -0.105, 0.0
    write(path, {"index": table["index"], "vid": vid, "out": out, "vdd": VDD, "target": target})
    result = run("trip", tmp_path)
    assert result.code == 0
    assert result.figures["trip_lower_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert any("solved at another input" in text for text in result.notes)


def test_trip_crossing_outside_the_fine_window_fails(tmp_path, run):
    # the upward leg crosses at 12 mV, in its 1 mV tail, so its trip point has no fine resolution
    write_trips(tmp_path, [7.0, 7.0], [-3.0, -3.0],
                up_out=lambda vid: np.interp(vid, [11.9, 12.1], [0, VDD]))
    result = run("trip", tmp_path)
    assert failed(result) and "outside the fine window" in result.error and result.figures == {}


def test_trip_with_a_leg_missing_fails(tmp_path, run):
    write_trips(tmp_path, [7.0, 7.0], [-3.0, -3.0])
    path = tmp_path / "trip_fine.txt"
    table = measure.read_table(path)
    # cut at the end of the third leg, as a sweep that ngspice gave up on
    third_end = np.nonzero(np.isclose(table["target"], 0.02))[0][1]
    kept = np.arange(len(table["target"])) <= third_end
    write(path, {name: table[name][kept] for name in ("index", "vid", "out", "vdd", "target")})
    result = run("trip", tmp_path)
    assert failed(result) and "2 upward and 1 downward" in result.error


def test_trip_with_a_stalled_target_fails(tmp_path, run):
    write_trips(tmp_path, [7.0, 7.0], [-3.0, -3.0])
    path = tmp_path / "trip_fine.txt"
    table = measure.read_table(path)
    target = table["target"].copy()
    target[5] = target[4]
    write(path, {"index": table["index"], "vid": table["vid"], "out": table["out"], "vdd": VDD, "target": target})
    result = run("trip", tmp_path)
    assert failed(result) and "stalls" in result.error


def test_trip_without_a_target_column_fails(tmp_path, run):
    write(tmp_path / "trip_fine.txt", {"index": np.arange(3), "vid": [0, 1e-3, 2e-3], "out": [0, 0, VDD],
                                       "vdd": VDD})
    result = run("trip", tmp_path)
    assert failed(result) and "target" in result.error


def test_trip_without_sweeps_fails(tmp_path, run):
    result = run("trip", tmp_path)
    assert failed(result) and "trip_fine.txt" in result.error and result.figures == {}


def test_trip_without_a_crossing_fails(tmp_path, run):
    write_trips(tmp_path, [7.0, 7.0], [-3.0, -3.0], up_out=np.zeros_like)
    result = run("trip", tmp_path)
    assert failed(result) and "never crosses" in result.error and result.figures == {}


def test_trip_crossing_the_wrong_way_fails(tmp_path, run):
    write_trips(tmp_path, [7.0, 7.0], [-3.0, -3.0], up_out=lambda vid: np.interp(vid, [6.0, 8.0], [VDD, 0]))
    result = run("trip", tmp_path)
    assert failed(result) and "wrong way" in result.error
    assert result.figures == {}


# propagation delay

def crossing_time(start, stop, value_start, value_stop, level):
    return start + (level - value_start) / (value_stop - value_start) * (stop - start)


PHASE_NS = 150.0


def step_pattern(overdrives_mv, upper_mv, lower_mv):
    """The input of a phase pattern in mV: 100 mV below the band, then for each overdrive a step
    to it past the upper trip point, 100 mV above the band and a step to it past the lower one,
    a phase each with 1 ns edges. Also the times of the input's trip crossings (ns)."""
    corners, levels, crossings_ns = [0.0], [lower_mv - 100], []
    moves = 0
    for overdrive in overdrives_mv:
        for level, trip in ((upper_mv + overdrive, upper_mv), (upper_mv + 100, None),
                            (lower_mv - overdrive, lower_mv), (lower_mv - 100, None)):
            moves += 1
            moment = moves * PHASE_NS
            if trip is not None:
                crossings_ns.append(crossing_time(moment, moment + 1, levels[-1], level, trip))
            corners += [moment, moment + 1]
            levels += [levels[-1], level]
    # the last hold ends the pattern where the last step's phase ends
    return np.array(corners[:-2] + [moves * PHASE_NS]), np.array(levels[:-2] + [levels[-3]]), crossings_ns


def write_steps(path, delays_ns, upper_mv=7.0, lower_mv=-3.0, overdrives_mv=(5, 10, 50), swapped=False,
                out=None, phase_ns=PHASE_NS, end_ns=None):
    """A phase-pattern table (the comparator bench's steps.txt): out follows each input trip crossing
    by the given rise and fall delays, one pair an overdrive, with 4 ns edges."""
    corners, levels, crossings_ns = step_pattern(overdrives_mv, upper_mv, lower_mv)
    end = corners[-1] if end_ns is None else end_ns
    time_ns = np.arange(0, end + 0.01, 0.5)
    moments, values = [], []
    for index, crossing in enumerate(crossings_ns):
        delay = delays_ns[index // 2][index % 2]
        high = index % 2 == 0
        moments += [crossing + delay - 2, crossing + delay + 2]
        values += [0, VDD] if high else [VDD, 0]
    level = np.interp(time_ns, moments, values, left=0)
    if out is None:
        out = VDD - level if swapped else level
    write(path, {"time": time_ns * 1e-9, "vid": np.interp(time_ns, corners, levels) * 1e-3, "out": out,
                 "vdd": VDD, "phase": phase_ns * 1e-9})
    return time_ns


def write_comparator(folder, rise_ns=12.0, fall_ns=12.0, delays=None, **options):
    write_trips(folder, [7.0, 7.0], [-3.0, -3.0])
    return write_steps(folder / "steps.txt", delays or [(rise_ns, fall_ns)] * 3, **options)


def test_delay_of_a_12_ns_lag(tmp_path, run):
    write_comparator(tmp_path)
    result = run("comparator", tmp_path)
    assert result.code == 0 and result.notes == []
    assert result.figures["hysteresis_mv"] == pytest.approx(10.0)
    for overdrive in (5, 10, 50):
        for edge in ("_rise", "_fall", ""):
            assert result.figures[f"delay_{overdrive}mv{edge}_ns"] == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(10.0, 20.0), (20.0, 10.0)])
def test_delay_is_the_worse_edge(tmp_path, run, rise, fall):
    write_comparator(tmp_path, rise, fall)
    result = run("comparator", tmp_path)
    assert result.code == 0
    assert result.figures["delay_10mv_rise_ns"] == pytest.approx(rise, abs=1e-6)
    assert result.figures["delay_10mv_fall_ns"] == pytest.approx(fall, abs=1e-6)
    assert result.figures["delay_10mv_ns"] == pytest.approx(20.0, abs=1e-6)


def test_each_overdrive_takes_its_own_pair_of_steps(tmp_path, run):
    write_comparator(tmp_path, delays=[(40.0, 44.0), (30.0, 33.0), (15.0, 11.0)])
    result = run("comparator", tmp_path)
    assert result.code == 0
    assert result.figures == pytest.approx({
        "trip_upper_mv": 7.0, "trip_lower_mv": -3.0, "hysteresis_mv": 10.0, "offset_mv": 2.0,
        "delay_5mv_rise_ns": 40.0, "delay_5mv_fall_ns": 44.0, "delay_5mv_ns": 44.0,
        "delay_10mv_rise_ns": 30.0, "delay_10mv_fall_ns": 33.0, "delay_10mv_ns": 33.0,
        "delay_50mv_rise_ns": 15.0, "delay_50mv_fall_ns": 11.0, "delay_50mv_ns": 15.0}, abs=1e-6)


def test_delay_uses_the_measured_trip_points(tmp_path, run):
    write_trips(tmp_path, [3.0, 3.0], [-7.0, -7.0])
    write_steps(tmp_path / "steps.txt", [(15.0, 25.0)] * 3, upper_mv=3.0, lower_mv=-7.0)
    result = run("comparator", tmp_path)
    assert result.code == 0
    assert result.figures["delay_50mv_rise_ns"] == pytest.approx(15.0, abs=1e-6)
    assert result.figures["delay_50mv_fall_ns"] == pytest.approx(25.0, abs=1e-6)


def test_swapped_edge_fails(tmp_path, run):
    write_comparator(tmp_path, swapped=True)
    result = run("comparator", tmp_path)
    assert failed(result)
    assert not any(name.startswith("delay_10mv") or name.startswith("delay_50mv") for name in result.figures)


@pytest.mark.parametrize("rise, fall", [(-5.0, 12.0), (12.0, -50.0)])
def test_output_edge_before_the_input_fails(tmp_path, run, rise, fall):
    write_comparator(tmp_path, delays=[(12.0, 12.0), (rise, fall), (12.0, 12.0)])
    result = run("comparator", tmp_path)
    assert failed(result) and "delay_10mv_ns" not in result.figures


def test_output_edge_after_its_phase_fails(tmp_path, run):
    # the 10 mV rise comes 160 ns after its input edge, in the hold that follows its phase
    write_comparator(tmp_path, delays=[(12.0, 12.0), (160.0, 12.0), (12.0, 12.0)])
    result = run("comparator", tmp_path)
    assert failed(result) and "no rise of out" in result.error
    assert "delay_10mv_ns" not in result.figures


def test_pattern_of_another_phase_fails(tmp_path, run):
    # the table says 100 ns a phase, the input moves every 150 ns
    write_comparator(tmp_path, phase_ns=100.0)
    result = run("comparator", tmp_path)
    assert failed(result) and "does not fall through the trip point -3 mV between 300 and 400 ns" in result.error


@pytest.mark.parametrize("phase", [0.0, -150.0])
def test_phase_that_is_not_positive_fails(tmp_path, run, phase):
    write_comparator(tmp_path, phase_ns=phase)
    result = run("comparator", tmp_path)
    assert failed(result) and "phase column" in result.error


def test_table_that_ends_early_fails(tmp_path, run):
    write_comparator(tmp_path, end_ns=1700.0)
    result = run("comparator", tmp_path)
    assert failed(result) and "before step 6 ends at 1800 ns" in result.error


def test_missing_5mv_edge_is_a_note(tmp_path, run):
    write_comparator(tmp_path, delays=[(200.0, 12.0), (12.0, 12.0), (12.0, 12.0)])
    result = run("comparator", tmp_path)
    assert result.code == 0
    assert len(result.notes) == 1 and result.notes[0].startswith("delay_5mv not measured (")
    assert not any(name.startswith("delay_5mv") for name in result.figures)
    assert result.figures["delay_10mv_ns"] == pytest.approx(12.0, abs=1e-6)
    assert result.figures["delay_50mv_ns"] == pytest.approx(12.0, abs=1e-6)


def test_missing_5mv_fall_prints_no_5mv_figure(tmp_path, run):
    write_comparator(tmp_path, delays=[(12.0, 200.0), (12.0, 12.0), (12.0, 12.0)])
    result = run("comparator", tmp_path)
    assert result.code == 0 and len(result.notes) == 1
    assert not any(name.startswith("delay_5mv") for name in result.figures)


def test_missing_steps_file_fails(tmp_path, run):
    write_comparator(tmp_path)
    (tmp_path / "steps.txt").unlink()
    result = run("comparator", tmp_path)
    assert failed(result) and "steps.txt" in result.error
    assert "delay_10mv_ns" not in result.figures and "delay_50mv_ns" not in result.figures


def test_missing_10mv_edge_fails(tmp_path, run):
    time_ns = write_comparator(tmp_path)
    table = measure.read_table(tmp_path / "steps.txt")
    out = np.where((time_ns > 600) & (time_ns < 1200), 0.0, table["out"])
    write(tmp_path / "steps.txt", {"time": table["time"], "vid": table["vid"], "out": out, "vdd": VDD,
                                    "phase": table["phase"]})
    result = run("comparator", tmp_path)
    assert failed(result) and "delay_10mv_ns" not in result.figures


# delay after overload, on tables made here with the trip points of tests/cases/trip (7 and -3 mV)

LEVEL = ("--level", "0.5")


def write_overload_step(path, sense, delay_ns, start=None, trip_mv=None, out=None):
    """One overload run: vid held at -sense 0.5 V from the operating point, a 1 ns step at 200 ns
    to 10 mV past the trip point, out edge delay_ns after vid crosses it."""
    trip = (7.0 if sense > 0 else -3.0) if trip_mv is None else trip_mv
    start = -sense * 0.5 if start is None else start
    final = (trip + sense * 10) * 1e-3
    time_ns = np.arange(0, 640.01, 0.25)
    vid = np.interp(time_ns, [0, 200, 201, 640], [start, start, final, final])
    crossing = crossing_time(200, 201, start, final, trip * 1e-3)
    low, high = (0, VDD) if sense > 0 else (VDD, 0)
    level = np.interp(time_ns, [crossing + delay_ns - 1, crossing + delay_ns + 1], [low, high])
    write(path, {"time": time_ns * 1e-9, "vid": vid, "out": level if out is None else out, "vdd": VDD})


def overload_folder(folder, normal=(30.0, 20.0), overload=(41.0, 35.0), trips=True, **changes):
    if trips:
        shutil.copy(CASES / "trip" / "trip_fine.txt", folder)
    write_steps(folder / "overload_normal.txt", [normal], overdrives_mv=(10,))
    write_overload_step(folder / "overload_rise.txt", +1, overload[0], **changes.get("rise", {}))
    write_overload_step(folder / "overload_fall.txt", -1, overload[1], **changes.get("fall", {}))
    return folder


@pytest.mark.parametrize("normal, overload", [((30.0, 20.0), (41.0, 35.0)), ((20.0, 30.0), (35.0, 41.0))])
def test_overload_delays(tmp_path, run, normal, overload):
    result = run("overload", overload_folder(tmp_path, normal, overload), *LEVEL)
    assert result.code == 0
    assert result.notes == ["trip points 7 and -3 mV"]
    assert result.figures == pytest.approx({
        "delay_10mv_rise_ns": normal[0],
        "delay_10mv_fall_ns": normal[1],
        "delay_10mv_ns": 30.0,
        "overload_delay_10mv_rise_ns": overload[0],
        "overload_delay_10mv_fall_ns": overload[1],
        "overload_delay_10mv_ns": 41.0,
    }, abs=1e-3)


@pytest.mark.parametrize("name", ["overload_normal.txt", "overload_rise.txt", "overload_fall.txt"])
def test_overload_without_a_table_fails(tmp_path, run, name):
    (overload_folder(tmp_path) / name).unlink()
    result = run("overload", tmp_path, *LEVEL)
    assert failed(result) and name in result.error
    assert result.figures == {}


def test_overload_without_trip_sweeps_fails(tmp_path, run):
    result = run("overload", overload_folder(tmp_path, trips=False), *LEVEL)
    assert failed(result) and "trip_fine.txt" in result.error
    assert result.figures == {}


def test_overload_missing_edge_fails(tmp_path, run):
    result = run("overload", overload_folder(tmp_path, fall={"out": np.zeros(2561)}), *LEVEL)
    assert failed(result) and "no fall of out" in result.error
    assert result.figures == {}


def test_overload_swapped_edge_fails(tmp_path, run):
    # out falls after the rising step
    swapped = VDD - np.interp(np.arange(0, 640.01, 0.25), [240, 242], [0, VDD])
    result = run("overload", overload_folder(tmp_path, rise={"out": swapped}), *LEVEL)
    assert failed(result) and "no rise of out" in result.error
    assert result.figures == {}


def test_overload_garbled_table_fails(tmp_path, run):
    path = overload_folder(tmp_path) / "overload_rise.txt"
    lines = path.read_text().splitlines()
    lines[17] = lines[17].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run("overload", tmp_path, *LEVEL)
    assert failed(result) and "line 18" in result.error
    assert result.figures == {}


@pytest.mark.parametrize("edge, start", [("rise", -0.3), ("fall", 0.3), ("rise", 0.5)])
def test_overload_weaker_than_stated_fails(tmp_path, run, edge, start):
    result = run("overload", overload_folder(tmp_path, **{edge: {"start": start}}), *LEVEL)
    assert failed(result) and "not beyond" in result.error
    assert result.figures == {}


def test_overload_that_leaves_its_level_early_fails(tmp_path, run):
    # vid leaves -0.5 V at 150 ns and ramps to the step, so the step starts from 0.1 V below
    # the trip point, not from the overload
    path = overload_folder(tmp_path) / "overload_rise.txt"
    table = measure.read_table(path)
    time_ns = table["time"] * 1e9
    vid = np.interp(time_ns, [0, 150, 200, 201, 640], [-0.5, -0.5, -0.093, 0.017, 0.017])
    write(path, {"time": table["time"], "vid": vid, "out": table["out"], "vdd": VDD})
    result = run("overload", tmp_path, *LEVEL)
    assert failed(result) and "more than 10 ns before" in result.error
    assert result.figures == {}


def test_overload_stated_higher_than_run_fails(tmp_path, run):
    result = run("overload", overload_folder(tmp_path), "--level", "0.6")
    assert failed(result) and "overload_rise.txt: vid starts at -0.5 V, not beyond -0.54 V" in result.error


@pytest.mark.parametrize("options", [(), ("--level", "-0.5"), ("--level", "nan")])
def test_overload_level_must_be_given_and_positive(tmp_path, run, options):
    with pytest.raises(SystemExit) as exit:
        run("overload", overload_folder(tmp_path), *options)
    assert exit.value.code != 0


# tail current against supply

def test_tail_change_of_a_ramp(tmp_path, run):
    vdd = np.linspace(2.2, 3.6, 15)
    write(tmp_path / "tail.txt", {"v-sweep": vdd, "vdd": vdd, "itail": np.linspace(1.0e-6, 1.02e-6, 15)})
    result = run("tail", tmp_path)
    assert result.code == 0
    assert result.figures["tail_change_pct"] == pytest.approx(2.0, abs=1e-6)
    assert result.figures["tail_low_vdd_ua"] == pytest.approx(1.0)
    assert result.figures["tail_high_vdd_ua"] == pytest.approx(1.02)


def test_tail_change_is_a_magnitude_over_the_range(tmp_path, run):
    vdd = np.linspace(2.0, 3.8, 19)
    current = np.where((vdd > 2.15) & (vdd < 3.65), np.interp(vdd, [2.2, 3.6], [10.2e-6, 10.0e-6]), 5e-6)
    write(tmp_path / "tail.txt", {"v-sweep": vdd, "vdd": vdd, "itail": current})
    result = run("tail", tmp_path)
    assert result.code == 0
    assert result.figures["tail_change_pct"] == pytest.approx(2.0, abs=1e-6)
    assert result.figures["tail_low_vdd_ua"] == pytest.approx(10.2)


def test_tail_sweep_short_of_the_range_fails(tmp_path, run):
    vdd = np.linspace(2.2, 3.5, 14)
    write(tmp_path / "tail.txt", {"v-sweep": vdd, "vdd": vdd, "itail": 10e-6})
    result = run("tail", tmp_path)
    assert failed(result) and result.figures == {}


def test_tail_current_of_the_wrong_sign_fails(tmp_path, run):
    vdd = np.linspace(2.2, 3.6, 15)
    write(tmp_path / "tail.txt", {"v-sweep": vdd, "vdd": vdd, "itail": -10e-6})
    assert failed(run("tail", tmp_path))


# noise

def log_sweep(start, stop, per_decade):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def test_noise_of_a_flat_density(tmp_path, run):
    frequency = log_sweep(100, 1e8, 10)
    write(tmp_path / "noise.txt", {"frequency": frequency, "inoise": 1e-6})
    result = run("noise", tmp_path)
    assert result.code == 0
    assert result.figures["vn_in_uvrms"] == pytest.approx(math.sqrt(9.999e6), rel=1e-6)
    assert result.notes == ["vn_in_uvrms is an estimate from .noise"]


def test_noise_band_ends_are_interpolated(tmp_path, run):
    # density squared rises linearly with frequency, which the trapezoid integrates exactly
    frequency = log_sweep(150, 1.5e8, 7)
    write(tmp_path / "noise.txt", {"frequency": frequency, "inoise": np.sqrt(1e-18 * frequency)})
    result = run("noise", tmp_path)
    expected = math.sqrt(1e-18 / 2 * (1e7**2 - 1e3**2))
    assert result.figures["vn_in_uvrms"] == pytest.approx(1e6 * expected, rel=1e-6)


def test_noise_short_of_the_band_fails(tmp_path, run):
    frequency = log_sweep(2e3, 1e8, 10)
    write(tmp_path / "noise.txt", {"frequency": frequency, "inoise": 1e-6})
    result = run("noise", tmp_path)
    assert failed(result) and "vn_in_uvrms" not in result.figures


# supply current

def write_supply(folder):
    # dense samples where idd ramps, sparse where it is flat, so a plain mean would be wrong
    time = np.unique(np.concatenate([np.linspace(0, 8e-6, 17), np.linspace(8e-6, 9e-6, 101),
                                     np.linspace(9e-6, 12e-6, 4)]))
    idd = np.interp(time, [0, 3e-6, 5e-6, 8e-6, 9e-6, 12e-6], [10e-6, 10e-6, 30e-6, 40e-6, 60e-6, 60e-6])
    out = np.interp(time, [6e-6, 6.5e-6], [0, VDD])
    vbias = np.interp(time, [0, 3.5e-6, 4e-6, 4.5e-6, 12e-6], [0.9, 0.9, 0.85, 0.9, 0.9])
    write(folder / "supply.txt", {"time": time, "idd": idd, "out": out, "vdd": VDD, "vbias": vbias})


def test_supply_current_in_both_states(tmp_path, run):
    write_supply(tmp_path)
    result = run("supply", tmp_path, "--low", "3e-6:5e-6", "--high", "8e-6:10e-6")
    assert result.code == 0
    assert result.figures["idd_low_ua"] == pytest.approx(20.0, abs=1e-6)
    assert result.figures["idd_high_ua"] == pytest.approx(55.0, abs=1e-6)
    assert result.figures["idd_ua"] == pytest.approx(55.0, abs=1e-6)
    assert result.figures["ibias_pin_v"] == pytest.approx(0.85, abs=1e-9)


def test_supply_state_not_forced_fails(tmp_path, run):
    write_supply(tmp_path)
    result = run("supply", tmp_path, "--low", "3e-6:5e-6", "--high", "5e-6:7e-6")
    assert failed(result) and "not high" in result.error
    assert "idd_ua" not in result.figures


def test_supply_window_outside_the_run_fails(tmp_path, run):
    write_supply(tmp_path)
    assert failed(run("supply", tmp_path, "--low", "3e-6:5e-6", "--high", "10e-6:13e-6"))


def test_supply_window_must_be_two_times(tmp_path, run):
    write_supply(tmp_path)
    with pytest.raises(SystemExit) as exit:
        run("supply", tmp_path, "--low", "3e-6", "--high", "8e-6:10e-6")
    assert exit.value.code != 0


# function

def write_function(folder, name="normal"):
    # a power-up glitch before 1 us, then one pulse from 5 to 12 us
    time = np.linspace(0, 20e-6, 2001)
    out = np.interp(time, [0.2e-6, 0.3e-6, 0.5e-6, 0.6e-6, 5e-6, 5.1e-6, 12e-6, 12.1e-6],
                    [0, VDD, VDD, 0, 0, VDD, VDD, 0])
    write(folder / f"function_{name}.txt", {"time": time, "out": out, "vdd": VDD})


def write_quiet(folder, name):
    time = np.linspace(0, 20e-6, 2001)
    write(folder / f"function_{name}.txt", {"time": time, "out": 0.02 * VDD, "vdd": VDD})


def checks(folder, text):
    path = folder / "checks.txt"
    path.write_text(text)
    return str(path)


def test_function_without_errors(tmp_path, run):
    write_function(tmp_path)
    result = run("function", tmp_path, "--checks", str(CASES / "function_checks.txt"))
    assert result.code == 0
    assert result.figures == {"errors_normal": 0, "edges_normal": 2, "errors": 0}


def test_function_counts_wrong_levels_and_edges(tmp_path, run):
    write_function(tmp_path)
    text = "case normal\n7e-6 0\n2e-6 1\n14e-6 0\nedges 0 5\n"
    result = run("function", tmp_path, "--checks", checks(tmp_path, text))
    assert result.code == 0
    assert result.figures["errors"] == 3 and result.figures["edges_normal"] == 4


def test_function_level_between_thresholds_is_an_error(tmp_path, run):
    write_function(tmp_path)
    # 5.05 us is halfway up the edge
    text = "case normal\n5.05e-6 1\n5.05e-6 0\nedges 1e-6 2\n"
    result = run("function", tmp_path, "--checks", checks(tmp_path, text))
    assert result.figures["errors"] == 2


def test_low_window_catches_a_power_up_glitch(tmp_path, run):
    write_function(tmp_path)
    glitch = run("function", tmp_path, "--checks", checks(tmp_path, "case normal\nlow 0 1e-6\nedges 1e-6 2\n"))
    after = run("function", tmp_path, "--checks", checks(tmp_path, "case normal\nlow 1e-6 4e-6\nedges 1e-6 2\n"))
    assert glitch.figures["errors"] == 1
    assert after.figures["errors"] == 0


def write_power_up(folder, name, out_at_start, pulse_v):
    """A supply ramp from 0 V at t = 0 to VDD at 10 us; out starts at out_at_start and pulses to
    pulse_v from 15 to 16 us, else stays at 0 V."""
    time = np.linspace(0, 20e-6, 2001)
    vdd = np.interp(time, [0, 10e-6], [0, VDD])
    out = np.interp(time, [0, 1e-8, 15e-6, 15.01e-6, 16e-6, 16.01e-6], [out_at_start, 0, 0, pulse_v, pulse_v, 0])
    write(folder / f"function_{name}.txt", {"time": time, "out": out, "vdd": vdd})


@pytest.mark.parametrize("start", [5.8e-21, 0.0])
def test_no_edge_counted_where_supply_and_output_are_zero(tmp_path, run, start):
    # out a hair above the zero supply at t = 0, as ngspice's operating point left it
    write_power_up(tmp_path, "none", start, 0.0)
    result = run("function", tmp_path, "--checks", checks(tmp_path, "case none\nlow 0 20e-6\nedges 0 0\n"))
    assert result.code == 0 and result.figures["errors"] == 0 and result.figures["edges_none"] == 0


@pytest.mark.parametrize("pulse, edges", [(VDD, 2), (1.0, 0), (2.0, 2)])
def test_edges_cross_half_the_supply(tmp_path, run, pulse, edges):
    write_power_up(tmp_path, "none", 5.8e-21, pulse)
    result = run("function", tmp_path, "--checks", checks(tmp_path, "case none\nedges 0 0\n"))
    assert result.figures["edges_none"] == edges and result.figures["errors"] == edges


def test_errors_add_up_over_cases_in_either_order(tmp_path, run):
    write_function(tmp_path, "late")
    write_quiet(tmp_path, "none")
    bad_late = "case late\n7e-6 0\nedges 1e-6 2\n"
    good_none = "case none\nlow 0 20e-6\nedges 0 0\n"
    for text in (bad_late + good_none, good_none + bad_late):
        result = run("function", tmp_path, "--checks", checks(tmp_path, text))
        assert result.figures["errors"] == 1
        assert result.figures["errors_late"] == 1 and result.figures["errors_none"] == 0


@pytest.mark.parametrize("name", ["function_checks_garbled.txt", "function_checks_no_edges.txt",
                                  "function_checks_no_case.txt"])
def test_garbled_checks_fail(tmp_path, run, name):
    write_function(tmp_path)
    result = run("function", tmp_path, "--checks", str(CASES / name))
    assert failed(result) and result.figures == {}


def test_checkpoint_outside_the_run_fails(tmp_path, run):
    write_function(tmp_path)
    assert failed(run("function", tmp_path, "--checks", checks(tmp_path, "case normal\n30e-6 0\nedges 1e-6 2\n")))


def test_missing_case_table_fails(tmp_path, run):
    write_function(tmp_path)
    assert failed(run("function", tmp_path, "--checks", checks(tmp_path, "case late\nedges 1e-6 2\n")))


def test_backward_low_window_fails(tmp_path, run):
    write_function(tmp_path)
    assert failed(run("function", tmp_path, "--checks", checks(tmp_path, "case normal\nlow 4e-6 1e-6\nedges 1e-6 2\n")))


# tables that cannot be read

def tail_table(folder, text):
    (folder / "tail.txt").write_text(text)


HEADER = " v-sweep         vdd             itail\n"
ROWS = " 2.20000000e+00  2.20000000e+00  1.00000000e-05\n 3.60000000e+00  3.60000000e+00  1.01000000e-05\n"


def test_well_formed_table_passes(tmp_path, run):
    tail_table(tmp_path, HEADER + ROWS)
    result = run("tail", tmp_path)
    assert result.code == 0 and result.figures["tail_change_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("text, words", [
    (HEADER.replace("itail", "iout") + ROWS, "no column itail"),
    (HEADER + ROWS + " 3.00000000e+00  3.00000000e+00  1.0e-05 junk\n", "line 4"),
    (HEADER + " 2.20000000e+00  2.20000000e+00\n" + ROWS, "line 2"),
    (HEADER + ROWS.replace("1.01000000e-05", "nan"), "NaN"),
    (HEADER, "no rows"),
    ("", "empty"),
    (ROWS, "no header"),
    (" v-sweep         vdd             vdd\n" + ROWS, "2 columns named vdd"),
])
def test_unreadable_table_fails(tmp_path, run, text, words):
    tail_table(tmp_path, text)
    result = run("tail", tmp_path)
    assert failed(result) and words in result.error
    assert result.figures == {}


def test_missing_file_fails(tmp_path, run):
    result = run("tail", tmp_path)
    assert failed(result) and "tail.txt" in result.error


# command line

def test_command_line_reads_signoff_dir():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "trip"))
    result = subprocess.run([sys.executable, "-m", "ninecornercomp.measure", "trip"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert "offset_mv = 2\n" in result.stdout


def test_command_line_without_a_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "ninecornercomp.measure", "tail"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def write_clamp(folder, hold_drop):
    """A supply ramp to VDD at 10 us, out low throughout, hold following the supply and falling to 0 V
    at hold_drop."""
    time = np.linspace(0, 20e-6, 2001)
    vdd = np.interp(time, [0, 10e-6], [0, VDD])
    hold = np.where(time < hold_drop, vdd, 0.0)
    write(folder / "function_none.txt", {"time": time, "out": 0.0 * time, "vdd": vdd, "hold": hold})


@pytest.mark.parametrize("drop, errors", [(30e-6, 0), (12e-6, 1), (2e-6, 1)])
def test_hold_window_catches_a_released_clamp(tmp_path, run, drop, errors):
    write_clamp(tmp_path, drop)
    result = run("function", tmp_path, "--checks", checks(tmp_path, "case none\nhold 0 20e-6\nedges 0 0\n"))
    assert result.code == 0 and result.figures["errors"] == errors


def test_hold_window_needs_the_hold_column(tmp_path, run):
    write_quiet(tmp_path, "none")
    assert failed(run("function", tmp_path, "--checks", checks(tmp_path, "case none\nhold 0 20e-6\nedges 0 0\n")))
