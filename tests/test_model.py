import math
from pathlib import Path

import numpy as np
import pytest

from ninecornercomp import model_bench
from ninecornercomp.model import (Comparator, ModelError, integrated_noise, pair_term, power_fit, root_sum,
                                  single_pole_crossing, step_fit, tanh_fit, yield_within)

CASES = Path(__file__).parent / "cases" / "model"


# single pole

def test_step_crosses_where_its_exponential_says():
    assert single_pole_crossing(0.0, 1.0, 0.5, 2e-9) == pytest.approx(2e-9 * math.log(2))
    assert single_pole_crossing(0.0, 1.0, 0.75, 2e-9) == pytest.approx(2e-9 * math.log(4))


def test_falling_step_crosses_too():
    assert single_pole_crossing(1.0, -1.0, 0.0, 1e-9) == pytest.approx(1e-9 * math.log(2))


def test_threshold_outside_the_swing_fails():
    with pytest.raises(ModelError):
        single_pole_crossing(0.0, 1.0, 1.5, 1e-9)
    with pytest.raises(ModelError):
        single_pole_crossing(0.0, 1.0, 0.5, 0.0)


def test_step_fit_finds_lag_and_time_constant():
    time = np.linspace(0, 50e-9, 2001)
    response = np.where(time > 3e-9, 1 - np.exp(-(time - 3e-9) / 5e-9), 0.0)
    lag, tau = step_fit(time, response)
    assert tau == pytest.approx(5e-9, rel=1e-3)
    assert lag == pytest.approx(3e-9, rel=1e-2)


def test_step_fit_without_a_step_fails():
    with pytest.raises(ModelError):
        step_fit(np.linspace(0, 1, 10), np.zeros(10))


# preamp transfer and regeneration

def test_tanh_fit_recovers_gain_and_swing():
    x = np.linspace(-0.3, 0.3, 151)
    gain, saturation = tanh_fit(x, 0.5 * np.tanh(4 * x / 0.5))
    assert gain == pytest.approx(4, rel=2e-3)
    assert saturation == pytest.approx(0.5, rel=2e-2)


def test_tanh_fit_rejects_an_inverted_curve():
    x = np.linspace(-0.3, 0.3, 151)
    with pytest.raises(ModelError):
        tanh_fit(x, -np.tanh(x))


def test_power_fit_recovers_its_law():
    drive = np.array([0.005, 0.01, 0.02, 0.05, 0.1, 0.2])
    start, k, power = power_fit(drive, 3e-9 + 2e-9 * drive**-0.6)
    assert power == pytest.approx(0.6, abs=0.011)
    assert start + k * 0.01**-power == pytest.approx(3e-9 + 2e-9 * 0.01**-0.6, rel=1e-3)


def test_power_fit_needs_three_drives():
    with pytest.raises(ModelError):
        power_fit([0.01, 0.02], [1e-9, 2e-9])
    with pytest.raises(ModelError):
        power_fit([0.01, -0.02, 0.03], [1e-9, 2e-9, 3e-9])


# offset, yield, noise

def test_root_sum_of_unequal_terms_in_either_order():
    assert root_sum([3.0, 4.0]) == pytest.approx(5.0)
    assert root_sum([4.0, 3.0]) == pytest.approx(5.0)
    assert root_sum([1.0, 2.0, 2.0]) == pytest.approx(3.0)


def test_root_sum_rejects_a_bad_term():
    with pytest.raises(ModelError):
        root_sum([])
    with pytest.raises(ModelError):
        root_sum([1.0, float("nan")])


def test_pair_term_is_sqrt_two_sigma_over_the_gain_in_front():
    # A_VT 4 mV um on 4 um2 is 2 mV a device, sqrt(2) 2 mV for the pair
    assert pair_term(4.0, 2.0, 2.0, 1.0, 1.0) == pytest.approx(2 * math.sqrt(2))
    assert pair_term(4.0, 2.0, 2.0, 1.0, 2.0) == pytest.approx(math.sqrt(2))
    assert pair_term(4.0, 8.0, 2.0, 1.0, 1.0) == pytest.approx(math.sqrt(2))


def test_two_sigma_gives_the_known_yield():
    assert 100 * yield_within(3.0, 1.5) == pytest.approx(95.45, abs=0.01)
    assert 100 * yield_within(3.0, 1.0) == pytest.approx(99.73, abs=0.01)


def test_white_noise_integrates_to_its_bandwidth():
    frequency = np.logspace(2, 8, 121)
    rms = integrated_noise(frequency, np.full_like(frequency, 1e-7))
    assert rms == pytest.approx(1e-7 * math.sqrt(1e7 - 1e3), rel=1e-6)


def test_noise_short_of_the_band_fails():
    with pytest.raises(ModelError):
        integrated_noise(np.logspace(4, 8, 11), np.ones(11))


# the whole model

def symmetric(**changes):
    values = dict(gain=4.0, saturation=0.5, lag=0.0, tau=5e-9, trip_up=0.02, trip_down=-0.02,
                  rise=(2e-9, 0.0, 1.0), fall=(2e-9, 0.0, 1.0), buffer_rise=1e-9, buffer_fall=1e-9)
    values.update(changes)
    return Comparator(**values)


def test_hysteresis_is_the_decision_band_through_the_preamp():
    model = symmetric()
    upper, lower = model.trip_points()
    assert upper == pytest.approx(0.5 / 4 * math.atanh(0.04))
    assert lower == pytest.approx(-upper)
    assert model.hysteresis() == pytest.approx(2 * upper)


def test_delay_adds_growth_regeneration_and_buffer():
    model = symmetric()
    edge = model.edge(0.01, +1)
    upper, lower = model.trip_points()
    start, final = model.diode_nodes(lower - 0.1), model.diode_nodes(upper + 0.01)
    assert edge["grow"] == pytest.approx(5e-9 * math.log((final - start) / (final - 0.02)))
    assert edge["delay"] == pytest.approx(edge["grow"] + 2e-9 + 1e-9)


def test_delay_takes_the_worse_edge_in_either_order():
    slow_fall = symmetric(buffer_fall=4e-9)
    slow_rise = symmetric(buffer_rise=4e-9)
    assert slow_fall.delay(0.01) == pytest.approx(slow_fall.edge(0.01, -1)["delay"])
    assert slow_rise.delay(0.01) == pytest.approx(slow_rise.edge(0.01, +1)["delay"])
    assert slow_fall.delay(0.01) == pytest.approx(slow_rise.delay(0.01))


def test_smaller_overdrive_is_slower():
    model = symmetric(rise=(2e-9, 1e-10, 0.6), fall=(2e-9, 1e-10, 0.6))
    assert model.delay(0.005) > model.delay(0.01) > model.delay(0.05)


def test_trip_point_beyond_the_preamp_swing_fails():
    with pytest.raises(ModelError):
        symmetric(trip_up=0.6).trip_points()


# block results read by the bench

def test_echoed_figure_is_read():
    assert model_bench.echoed("x\nbalance_common = 2.01468\n", "balance_common") == pytest.approx(2.01468)


def test_missing_or_garbled_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("nothing here\n", "balance_common")
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("balance_common = nan\n", "balance_common")


def test_decision_trip_takes_the_latest_crossing(tmp_path):
    vd = np.linspace(-0.05, 0.05, 101)
    out = np.where(vd > 0.0203, 3.3, 0.0)
    out[40] = 3.3
    rows = "\n".join(f"{a:.6e} {a:.6e} {b:.6e} 3.3" for a, b in zip(vd, out))
    (tmp_path / "up.txt").write_text("v-sweep vd out vdd\n" + rows + "\n")
    assert model_bench.decision_trip(tmp_path, "up.txt", +1) == pytest.approx(0.0205, abs=6e-4)


def test_decision_sweep_without_a_trip_fails(tmp_path):
    rows = "\n".join(f"{a:.6e} {a:.6e} 0 3.3" for a in np.linspace(-0.05, 0.05, 11))
    (tmp_path / "up.txt").write_text("v-sweep vd out vdd\n" + rows + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.decision_trip(tmp_path, "up.txt", +1)


def test_garbled_block_table_fails():
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.table(CASES, "garbled_dc.txt")
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.table(CASES, "no_such_file.txt")



def test_diode_load_conductance_is_taken_at_balance():
    # a square-law diode load, 20 uS at its 10 uA of balance, 27 uS at the end of the sweep where
    # its voltage is lowest
    x = np.linspace(-0.3, 0.3, 151)
    current = 10e-6 + 8e-6 * np.tanh(x / 0.1)
    voltage = 2.6 - np.sqrt(current / 1e-5)
    assert model_bench.conductance_at_balance(x, voltage, current) == pytest.approx(20e-6, rel=1e-2)
    assert model_bench.conductance_at_balance(x[::-1], voltage[::-1], current[::-1]) == pytest.approx(20e-6, rel=1e-2)


def test_decision_probe_takes_the_hysteresis_schematic(tmp_path):
    deck = "title\nxhysteresis vdd 0 ioutp ioutn vbp vbn hout hysteresis\nxbuffer vdd 0 hout out buffer\n"
    text = model_bench.schematic_hysteresis(tmp_path, deck)
    assert "xhysteresis vdd 0 ioutp ioutn vbp vbn hout hysteresis_schematic\n" in text
    assert f".include {tmp_path / 'hysteresis_schematic.spice'}\n" in text
    copy = (tmp_path / "hysteresis_schematic.spice").read_text()
    assert ".subckt hysteresis_schematic vdd vss ioutp ioutn vbp vbn hout" in copy
    assert ".ends hysteresis_schematic" in copy and "xdecp decp ioutp tail tail" in copy


def test_decision_probe_without_a_hysteresis_instance_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.schematic_hysteresis(tmp_path, "title\nxbuffer vdd 0 hout out buffer\n")


# device sizes of the offset terms

def test_sizes_come_from_the_simulated_schematic():
    netlist = CASES / "resized_cells.spice"
    assert model_bench.device_sizes(netlist, "preamp", ("xinp", "xsinkp")) == {"xinp": (60.0, 3.0),
                                                                              "xsinkp": (86.4, 6.0)}
    assert model_bench.device_sizes(netlist, "hysteresis", ("xdecp",)) == {"xdecp": (20.0, 0.5)}


def test_an_extracted_cell_takes_its_sizes_from_cells():
    drawn = model_bench.netlist_devices(model_bench.ROOT / "cells" / "preamp.spice", "preamp")
    sizes = model_bench.device_sizes(CASES / "extracted_preamp.spice", "preamp", ("xinp",))
    assert sizes == {"xinp": (drawn["xinp"].w, drawn["xinp"].l)}


def test_missing_devices_or_cell_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.device_sizes(CASES / "half_named_preamp.spice", "preamp", ("xinp", "xsinkp"))
    with pytest.raises(model_bench.BenchError):
        model_bench.device_sizes(CASES / "resized_cells.spice", "hysteresis", ("xdecp", "xloadp"))
    with pytest.raises(model_bench.BenchError):
        model_bench.device_sizes(CASES / "extracted_preamp.spice", "hysteresis", ("xdecp",))
    with pytest.raises(model_bench.BenchError):
        model_bench.device_sizes(CASES / "no_such_netlist.spice", "preamp", ("xinp",))
