import math
from pathlib import Path

import numpy as np
import pytest

from ninecornercomp import model_bench
from ninecornercomp.model import (BOLTZMANN, ELECTRON, Comparator, ModelError, NoisePair, band_rms, input_noise,
                                  integrated_noise, offset_drift, pair_noise, pair_term, power_fit,
                                  proportional_drift, residual_sigma, root_sum, single_pole_crossing, step_fit,
                                  tanh_fit, thermal_gamma, trim_shifts, trimmed_residuals, yield_within)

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
    deck = "title\nxhysteresis vdd 0 ioutp ioutn vbp 0 hout hysteresis\nxbuffer vdd 0 hout out buffer\n"
    text = model_bench.schematic_copy(tmp_path, "hysteresis", deck)
    assert "xhysteresis vdd 0 ioutp ioutn vbp 0 hout hysteresis_schematic\n" in text
    assert f".include {tmp_path / 'hysteresis_schematic.spice'}\n" in text
    copy = (tmp_path / "hysteresis_schematic.spice").read_text()
    assert ".subckt hysteresis_schematic vdd vss ioutp ioutn vbp hold hout" in copy
    assert ".ends hysteresis_schematic" in copy and "xdecp decp ioutp tail tail" in copy


def test_noise_probe_takes_the_trim_and_preamp_schematics(tmp_path):
    deck = model_bench.NOISE_PROBE
    for cell in ("trim", "preamp"):
        deck = model_bench.schematic_copy(tmp_path, cell, deck)
    assert "xtrim vdd 0 vbp vbpc vbn vbnc 0 0 0 0 0 0 0 trimp trimn trim_schematic\n" in deck
    assert "xpreamp vdd 0 inp inn ioutp ioutn vbp vbpc vbn vbnc trimp trimn preamp_schematic\n" in deck
    assert ".ends trim_schematic" in (tmp_path / "trim_schematic.spice").read_text()


def test_decision_probe_without_a_hysteresis_instance_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.schematic_copy(tmp_path, "hysteresis", "title\nxbuffer vdd 0 hout out buffer\n")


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


# noise equation

ROOM = 27.0
KT = BOLTZMANN * 300.15
THERMAL_VOLTAGE = KT / ELECTRON


def device(gm, charge, width=10.0, length=1.0, body=0.0):
    """A pair whose devices sit at inversion charge q: I_D = g_ms U_T (1 + q)."""
    gms = gm * (1 + body)
    return NoisePair(gm, gms, gms * THERMAL_VOLTAGE * (1 + charge), width, length)


def test_gamma_runs_from_weak_to_strong_inversion():
    assert thermal_gamma(1e-6 * THERMAL_VOLTAGE, 1e-6, ROOM) == pytest.approx(0.5)
    assert thermal_gamma(2e-6 * THERMAL_VOLTAGE, 1e-6, ROOM) == pytest.approx(7 / 12)
    assert thermal_gamma(1e4 * THERMAL_VOLTAGE, 1e-6, ROOM) == pytest.approx(2 / 3, rel=1e-3)


def test_one_pair_gives_4kt_gamma_over_gm_over_the_band():
    gm = 100e-6
    terms, total = input_noise({"input_pair": device(gm, 1.0)}, gm, ROOM, flicker=0.0)
    # two devices, each 4 k T gamma / gm at the input, gamma 7/12 at q = 1
    expected = math.sqrt(2 * 4 * KT * 7 / 12 / gm * (1e7 - 1e3))
    assert total == pytest.approx(expected, rel=0.01)
    assert terms["input_pair"] == pytest.approx(total)


def test_band_integral_matches_the_spectrum():
    gm = 80e-6
    pairs = {"input_pair": device(gm, 0.7, 60, 1.5), "fold_sinks": device(140e-6, 1.5, 86.4, 6)}
    white = sum(pair_noise(pair, gm, ROOM)[0] for pair in pairs.values())
    one_over_f = sum(pair_noise(pair, gm, ROOM)[1] for pair in pairs.values())
    frequency = np.logspace(3, 7, 4001)
    density = np.sqrt(white + one_over_f / frequency)
    assert input_noise(pairs, gm, ROOM)[1] == pytest.approx(integrated_noise(frequency, density), rel=0.01)


def test_each_pair_is_referred_through_its_gm_over_the_input_pairs():
    gm = 50e-6
    white_in, flicker_in = pair_noise(device(gm, 2.0), gm, ROOM, flicker=1e-9)
    white_sink, flicker_sink = pair_noise(device(2 * gm, 2.0), gm, ROOM, flicker=1e-9)
    assert white_sink == pytest.approx(2 * white_in)
    assert flicker_sink == pytest.approx(4 * flicker_in)
    # K_F / (W L f) of each of two devices of 10 um2
    assert flicker_in == pytest.approx(2 * 1e-9 / 10)
    assert pair_noise(device(gm, 2.0, width=20), gm, ROOM, flicker=1e-9)[1] == pytest.approx(flicker_in / 2)


def test_body_effect_and_temperature_raise_the_thermal_noise():
    gm = 50e-6
    white = pair_noise(device(gm, 2.0), gm, ROOM, flicker=0)[0]
    assert pair_noise(device(gm, 2.0, body=0.5), gm, ROOM, flicker=0)[0] == pytest.approx(1.5 * white)
    hot = NoisePair(gm, gm, gm * BOLTZMANN * 400.15 / ELECTRON * 3.0, 10.0, 1.0)
    assert pair_noise(hot, gm, 127.0, flicker=0)[0] == pytest.approx(white * 400.15 / 300.15)


def test_source_resistance_adds_its_4ktr():
    gm = 100e-6
    alone = input_noise({"input_pair": device(gm, 1.0)}, gm, ROOM, flicker=0.0)[1]
    terms, total = input_noise({"input_pair": device(gm, 1.0)}, gm, ROOM, resistance=2e3, flicker=0.0)
    assert terms["source"] == pytest.approx(math.sqrt(4 * KT * 2e3 * (1e7 - 1e3)))
    assert total == pytest.approx(math.hypot(alone, terms["source"]))


def test_garbled_noise_inputs_fail():
    with pytest.raises(ModelError):
        NoisePair(-1e-6, 1e-6, 1e-6, 1.0, 1.0)
    with pytest.raises(ModelError):
        NoisePair(1e-6, float("nan"), 1e-6, 1.0, 1.0)
    with pytest.raises(ModelError):
        NoisePair(1e-6, 1e-6, 1e-6, 0.0, 1.0)
    # g_ms U_T above the drain current is beyond weak inversion
    with pytest.raises(ModelError):
        thermal_gamma(0.5e-6 * THERMAL_VOLTAGE, 1e-6, ROOM)
    with pytest.raises(ModelError):
        pair_noise(device(1e-6, 1.0), 0.0, ROOM)
    with pytest.raises(ModelError):
        band_rms(1e-16, 0.0, 1e7, 1e3)


# trim

def test_trim_shifts_invert_code_zeros_transfer():
    # a tanh transconductor, each code adding -code x 0.2 mV at the input
    x = np.linspace(-0.03, 0.03, 601)
    current = 2e-6 * np.tanh(x / 0.04)
    codes = np.arange(-63, 64)
    shifts = trim_shifts(2e-6 * np.tanh(-codes * 0.2e-3 / 0.04), x, current)
    assert shifts == pytest.approx(codes * 0.2e-3, abs=1e-7)
    # the opposite sign comes back opposite
    assert trim_shifts(2e-6 * np.tanh(codes * 0.2e-3 / 0.04), x, current)[-1] == pytest.approx(-63 * 0.2e-3, abs=1e-7)


def test_trim_beyond_the_sweep_or_a_folded_transfer_fails():
    x = np.linspace(-0.01, 0.01, 201)
    with pytest.raises(ModelError):
        trim_shifts([3e-6], x, 1e-4 * x)
    with pytest.raises(ModelError):
        trim_shifts([0.0], x, 1e-4 * x**2)


def samples(count, sigma, ratio, spread, seed=7):
    random = np.random.default_rng(seed)
    cold = random.normal(0, sigma, count)
    return cold, ratio * cold + random.normal(0, spread, count)


def test_offset_drift_recovers_ratio_and_spread():
    cold, hot = samples(3000, 1.5, 1.14, 0.2)
    ratio, spread, correlation, sigma_cold, _ = offset_drift(cold, hot)
    assert ratio == pytest.approx(1.14, abs=0.005)
    assert spread == pytest.approx(0.2, rel=0.05)
    assert correlation > 0.99 and sigma_cold == pytest.approx(1.5, rel=0.05)


def test_proportional_drift_is_linear_in_temperature():
    cold, hot = proportional_drift(1.14)
    assert hot / cold == pytest.approx(1.14)
    assert (hot - 1) / (125 - 27) == pytest.approx((1 - cold) / (27 + 40))
    assert proportional_drift(1.0) == pytest.approx((1.0, 1.0))


def test_residual_of_a_perfect_trim_is_the_rounding():
    assert residual_sigma(1.5, 1.08, 1.08, 0.0, 0.2) == pytest.approx(1.08 * 0.2 / math.sqrt(12))
    rounding = 1.08 * 0.2 / math.sqrt(12)
    assert residual_sigma(1.5, 1.10, 1.08, 0.0, 0.2) == pytest.approx(math.hypot(1.5 * 0.02, rounding))
    with pytest.raises(ModelError):
        residual_sigma(1.5, 1.08, 1.08, 0.0, 0.0)


def test_residual_prediction_matches_a_trimmed_population():
    # offsets linear in temperature, trimmed at 27 C with the nearest code of a drifting step
    random = np.random.default_rng(3)
    count, sigma, slope, spread_per_degree = 40000, 1.6, 8e-4, 1.2e-3
    at_trim = random.normal(0, sigma, count)
    extra = random.normal(0, spread_per_degree, count)
    offset = {t: at_trim * (1 + slope * (t - 27)) + extra * (t - 27) for t in (-40, 27, 125)}
    steps = {-40: 0.17, 27: 0.19, 125: 0.215}
    code = np.rint(-offset[27] / steps[27])
    left = {t: np.std(offset[t] + code * steps[t]) for t in (-40, 125)}
    predicted = trimmed_residuals(offset[-40], offset[125], (steps[-40], steps[27], steps[125]))
    assert predicted["cold"] == pytest.approx(left[-40], rel=0.03)
    assert predicted["hot"] == pytest.approx(left[125], rel=0.03)
    assert predicted["sigma"] == pytest.approx(sigma, rel=0.03)


def test_residual_needs_samples_and_positive_steps():
    cold, hot = samples(300, 1.5, 1.14, 0.2)
    with pytest.raises(ModelError):
        trimmed_residuals(cold[:5], hot[:5], (0.17, 0.19, 0.21))
    with pytest.raises(ModelError):
        trimmed_residuals(cold, hot, (0.17, -0.19, 0.21))
    with pytest.raises(ModelError):
        trimmed_residuals(cold, hot[:-1], (0.17, 0.19, 0.21))


# trim sweeps and the offset record read by the bench

def code_sweep(path, codes, below=()):
    """A code sweep's table, each point's bits set from its code, or from the code below it in
    magnitude for the codes in below."""
    rows = []
    for code in codes:
        shown = code - (1 if code > 0 else -1) if code in below else code
        bits = [(abs(shown) >> bit) & 1 for bit in range(6)] + [int(shown < 0)]
        rows.append(" ".join(f"{value:.6e}" for value in
                             [code, code, 1e-8 * code, 1e-3 * code, *(3.3 * bit for bit in bits), 3.3]))
    path.write_text("v-sweep code di ladder b0 b1 b2 b3 b4 b5 bsign vdd\n" + "\n".join(rows) + "\n")


def test_code_sweep_is_read_with_its_bits_checked(tmp_path):
    code_sweep(tmp_path / "trim_code_27.txt", range(-63, 64))
    codes, currents, ladders = model_bench.code_currents(tmp_path, 27.0)
    assert list(codes) == list(range(-63, 64))
    assert currents[36 + 63] == pytest.approx(36e-8)
    assert ladders[-1] == pytest.approx(63e-3) and ladders[0] == pytest.approx(-63e-3)
    code_sweep(tmp_path / "trim_code_-40.txt", range(-63, 64), below=(-32,))
    assert model_bench.decoded_codes(model_bench.table(tmp_path, "trim_code_-40.txt"))[31] == -31


def test_a_code_with_the_bits_of_another_or_a_short_sweep_fails(tmp_path):
    code_sweep(tmp_path / "trim_code_27.txt", range(-63, 64), below=(-32,))
    with pytest.raises(model_bench.BenchError):
        model_bench.code_currents(tmp_path, 27.0)
    code_sweep(tmp_path / "trim_code_125.txt", range(-63, 63))
    with pytest.raises(model_bench.BenchError):
        model_bench.code_currents(tmp_path, 125.0)


def test_recorded_offsets_pair_each_sample_at_both_ends():
    record = model_bench.recorded_offsets(CASES / "mc_samples.csv", "tt")
    cold, hot = record[0.0]
    assert list(cold) == [1.0, -2.0] and list(hot) == [1.2, -2.3]
    assert set(record) == {0.0, 0.8}


def test_missing_or_garbled_offset_record_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.recorded_offsets(CASES / "mc_samples.csv", "nokit")
    with pytest.raises(model_bench.BenchError):
        model_bench.recorded_offsets(CASES / "mc_samples_garbled.csv", "tt")
    with pytest.raises(model_bench.BenchError):
        model_bench.recorded_offsets(CASES / "no_such_record.csv", "tt")
