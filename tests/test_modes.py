import numpy as np
import pytest

from ninecornercomp import modes
from ninecornercomp.measure import MeasureError, Table


def triangle(upper, lower, half=0.02, points=4001, vdd=3.3):
    """A triangle from -half to +half and back, with an ideal comparator of trip points upper and lower."""
    time = np.linspace(0, 20e-6, points)
    vd = np.where(time < 10e-6, -half + 2 * half * time / 10e-6, half - 2 * half * (time - 10e-6) / 10e-6)
    out = np.zeros_like(time)
    state = 0.0
    for index, value in enumerate(vd):
        if value > upper:
            state = vdd
        elif value < lower:
            state = 0.0
        out[index] = state
    return Table("triangle", ["time", "vd", "out", "vdd"], np.column_stack([time, vd, out, np.full_like(time, vdd)]))


def test_triangle_known_trip_points():
    upper, lower = modes.triangle_trip_points(triangle(0.006, -0.002))
    assert upper == pytest.approx(0.006, abs=2e-5)
    assert lower == pytest.approx(-0.002, abs=2e-5)
    assert modes.triangle_offset(triangle(0.006, -0.002)) == pytest.approx(0.002, abs=2e-5)
    assert modes.triangle_offset(triangle(0.002, -0.006)) == pytest.approx(-0.002, abs=2e-5)


def test_triangle_without_edges_fails():
    with pytest.raises(MeasureError):
        modes.triangle_trip_points(triangle(0.03, 0.025))


def test_triangle_falling_first_fails():
    table = triangle(0.006, -0.002)
    table.data[:, 2] = 3.3 - table.data[:, 2]
    with pytest.raises(MeasureError):
        modes.triangle_trip_points(table)


def test_triangle_missing_column_fails():
    table = triangle(0.006, -0.002)
    table.columns = ["time", "input", "out", "vdd"]
    with pytest.raises(MeasureError):
        modes.triangle_trip_points(table)


def ladder(unit=1e-3, carry=1.0):
    code = np.arange(-63, 64)
    steps = np.full(126, unit)
    steps[63 + 31] = carry * unit
    gates = np.concatenate([[0.0], np.cumsum(steps)]) - 63 * unit
    return Table("ladder", ["code", "ladder"], np.column_stack([code, gates]))


def test_trim_figures_known_answer():
    _, steps = modes.ladder_steps(ladder(carry=1.5))
    offsets = {-63: -0.0126, 0: 0.0002, 63: 0.0130}
    drift = {-40: {-63: -0.012, 63: 0.012}, 125: {-63: -0.0138, 63: 0.0138}}
    figures = modes.trim_figures(offsets, steps, drift)
    assert figures["range_up_mv"] == pytest.approx(12.8)
    assert figures["range_down_mv"] == pytest.approx(12.8)
    assert figures["step_mv"] == pytest.approx(25.6 / 126)
    gain = 0.0256 / 126.5e-3
    assert figures["step_least_mv"] == pytest.approx(1e3 * gain * 1e-3)
    assert figures["step_largest_mv"] == pytest.approx(1e3 * gain * 1.5e-3)
    assert figures["step_drift"] == pytest.approx(1.15)


def test_trim_sign_swapped_gives_negative_range():
    _, steps = modes.ladder_steps(ladder())
    figures = modes.trim_figures({-63: 0.0126, 0: 0.0, 63: -0.0126}, steps)
    assert figures["range_up_mv"] < 0 and figures["range_down_mv"] < 0


def test_ladder_out_of_order_fails():
    table = ladder()
    table.data = table.data[::-1]
    with pytest.raises(MeasureError):
        modes.ladder_steps(table)


def test_trim_code_both_signs():
    assert modes.trim_code(0.001, -32, 0.001 - 32 * 0.0002)[0] == -5
    assert modes.trim_code(-0.001, 32, -0.001 + 32 * 0.0002)[0] == 5
    assert modes.trim_code(-0.0011, 32, -0.0011 + 32 * 0.0002)[0] == 6
    assert modes.trim_code(0.02, -32, 0.02 - 32 * 0.0002)[0] == -63


def test_trim_code_against_sign_fails():
    with pytest.raises(MeasureError):
        modes.trim_code(0.001, -32, 0.001 + 32 * 0.0002)


def test_deck_code(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("something\nresidual: code -7\nmore\n")
    assert modes.deck_code(log) == -7
    log.write_text("residual: code -7\nresidual: code 3\n")
    with pytest.raises(MeasureError):
        modes.deck_code(log)
    log.write_text("residual: code x\n")
    with pytest.raises(MeasureError):
        modes.deck_code(log)
    with pytest.raises(MeasureError):
        modes.deck_code(tmp_path / "missing.log")


def enable_run(state, level, wake=2e-6, pulse=False, vdd=3.3):
    """One enable case: out follows the state, falls 5 ns after en starts to fall, and after en rises
    goes high wake later when the level calls for high."""
    time = np.linspace(0, 12e-6, 12001)
    enable = np.interp(time, [0, 1.5e-6, 1.51e-6, 5.5e-6, 5.51e-6, 12e-6], [vdd, vdd, 0, 0, vdd, vdd])
    out = np.full_like(time, vdd if state == "high" else 0.0)
    out[time > 1.505e-6] = 0.0
    if level == "high":
        out[time > 5.5e-6 + wake] = vdd
    if pulse:
        out[(time > 2e-6) & (time < 2.1e-6)] = vdd
    vd = np.full_like(time, 0.002)
    supply = np.where((time > 1.6e-6) & (time < 5.5e-6), 5e-9, 50e-6)
    columns = ["time", "vd", "out", "vdd", "en", "supply", "pin"]
    data = np.column_stack([time, vd, out, np.full_like(time, vdd), enable, supply, np.full_like(time, 1e-12)])
    return Table("enable", columns, data)


def test_enable_case_known_answer():
    wrong, low, wake, off = modes.enable_case(enable_run("high", "high"), "high", "upper", 0.0, (0.002, -0.004))
    assert wrong == 0
    assert low == pytest.approx(5e-9 + 1e-9, abs=1.5e-9)
    assert wake == pytest.approx(2e-6 + 5e-9, abs=2e-8)
    assert off == pytest.approx(5e-9 + 1e-12)


def test_enable_case_counts_a_pulse():
    wrong, _, _, _ = modes.enable_case(enable_run("high", "low", pulse=True), "high", "centre", 0.003,
                                       (0.002, -0.004))
    assert wrong >= 1


def test_enable_case_missing_wake_counts():
    wrong, _, _, _ = modes.enable_case(enable_run("low", "low"), "low", "centre", 0.003, (0.002, -0.004))
    assert wrong == 0
    with pytest.raises(MeasureError):
        modes.enable_case(enable_run("low", "low"), "low", "upper", 0.0, (0.002, -0.004))


def test_enable_case_wrong_level_fails():
    with pytest.raises(MeasureError):
        modes.enable_case(enable_run("high", "high"), "high", "upper", 0.0, (0.01, -0.004))


def code_run(state, pulses=0, vdd=3.3):
    time = np.linspace(0, 4.5e-6, 4501)
    code = np.where((time > 1.5e-6) & (time < 3e-6), 32.0, 31.0)
    out = np.full_like(time, vdd if state == "high" else 0.0)
    for number in range(pulses):
        start = 2e-6 + number * 0.4e-6
        out[(time > start) & (time < start + 0.1e-6)] = 0.0 if state == "high" else vdd
    columns = ["time", "vd", "out", "vdd", "code"]
    return Table("code", columns, np.column_stack([time, np.zeros_like(time), out, np.full_like(time, vdd), code]))


def test_code_step_edges():
    assert modes.code_step_edges(code_run("low"), "low") == ((0, 0), True)
    assert modes.code_step_edges(code_run("low", pulses=2), "low") == ((4, 0), True)
    with pytest.raises(MeasureError):
        modes.code_step_edges(code_run("low"), "high")
    table = code_run("high")
    table.data[:, 4] = 31.0
    with pytest.raises(MeasureError):
        modes.code_step_edges(table, "high")
