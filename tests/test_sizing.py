import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ninecornercomp import netlist, sizing
from ninecornercomp.lengths import SizeError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sizing.toml"
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"


# known answers

def test_deep_triode_halves_vds_when_wl_doubles():
    kp, wl, vov = 105.0, 2.0, 1.0
    current = 0.001 * sizing.saturation_current(kp, wl, vov)
    ratio = sizing.triode_vds(current, kp, 2 * wl, vov) / sizing.triode_vds(current, kp, wl, vov)
    assert ratio == pytest.approx(0.5, rel=0.01)


def test_triode_vds_solves_the_triode_equation():
    vds = sizing.triode_vds(1.25, 26.0, 0.4, 0.6)
    assert sizing.triode_current(26.0, 0.4, 0.6, vds) == pytest.approx(1.25, rel=1e-9)


def test_current_mismatch():
    assert sizing.current_sigma(0.01, 0.003, 0.3) == pytest.approx(0.02236, abs=1e-5)


def test_yield_at_two_sigma():
    assert sizing.yield_within(2.0, 1.0) == pytest.approx(0.9545, abs=1e-4)
    assert sizing.yield_within(6.0, 3.0) == pytest.approx(0.9545, abs=1e-4)


def test_lecture_example_of_high_swing_bias_4():
    assert sizing.triode_drop(1.0, 0.5) == pytest.approx(0.293, abs=1e-3)
    assert sizing.triode_drop(0.6, 0.5) == pytest.approx(0.293 * 0.6, abs=1e-3)


def test_reference_ratio_inverts_triode_drop():
    assert sizing.reference_ratio(sizing.triode_drop(0.6, 0.68), 0.6) == pytest.approx(0.68)


def test_triode_device_at_ratio_m_drops_the_lecture_voltage():
    kp, vov7, current = 105.0, 0.6, 1.25
    wl7 = sizing.aspect_ratio(current, kp, vov7)
    for m in (0.3, 0.5, 0.9):
        vds6 = sizing.triode_vds(current, kp, wl7 / m, vov7)
        assert vds6 == pytest.approx(sizing.triode_drop(vov7, m), rel=1e-9)


def test_square_law_and_its_inverses():
    assert sizing.aspect_ratio(1.25, 105.0, 0.14) == pytest.approx(1.215, abs=1e-3)
    assert sizing.overdrive(1.25, 26.0, 5.0) == pytest.approx(0.1387, abs=1e-4)
    vov = sizing.overdrive(1.25, 105.0, 1.2)
    assert sizing.saturation_current(105.0, 1.2, vov) == pytest.approx(1.25)
    assert sizing.transconductance(1.25, 105.0, 1.2) == pytest.approx(2 * 1.25 / vov)


def test_moderate_inversion_gm():
    # where V_ov / 2 equals n U_T, gm is half of the weak-inversion I / (n U_T)
    current, kp, n_ut = 5.0, 26.0, 0.034
    wl = 2 * current / (kp * (2 * n_ut) ** 2)
    assert sizing.moderate_transconductance(current, kp, wl, n_ut) == pytest.approx(current / (2 * n_ut))
    # very wide: weak inversion, I / (n U_T)
    assert sizing.moderate_transconductance(current, kp, 1e8, n_ut) == pytest.approx(current / n_ut, rel=1e-3)
    # narrow, V_ov far above n U_T: square law, 2 I / V_ov
    vov = sizing.overdrive(current, kp, 0.01)
    assert sizing.moderate_transconductance(current, kp, 0.01, n_ut) == pytest.approx(2 * current / vov, rel=0.02)
    # never above the square-law gm
    assert sizing.moderate_transconductance(current, kp, 40.0, n_ut) < sizing.transconductance(current, kp, 40.0)


def test_hysteresis_at_the_input():
    # 10 uA decision tail, alpha 1.5, 100 uS, gain 4: 40 mV at the pair, 10 mV at the input
    assert sizing.input_hysteresis(10.0, 1.5, 100.0, 4.0) == pytest.approx(0.010)
    assert sizing.input_hysteresis(10.0, 1.5, 100.0, 1.0) == pytest.approx(0.040)


def test_threshold_sigma():
    assert sizing.threshold_sigma(4.5, 40.0, 1.0) == pytest.approx(0.7115, abs=1e-4)


# equations out of range

def test_current_above_saturation_is_an_error():
    with pytest.raises(ValueError):
        sizing.triode_vds(2.0, 10.0, 1.0, 0.5)


@pytest.mark.parametrize("m", [0.0, -0.2, 1.01])
def test_ratio_outside_range_is_an_error(m):
    with pytest.raises(ValueError):
        sizing.triode_drop(0.6, m)


@pytest.mark.parametrize("vds6", [0.0, -0.1, 0.7, 1.1])
def test_drop_outside_range_is_an_error(vds6):
    with pytest.raises(ValueError):
        sizing.reference_ratio(vds6, 0.6)


# netlist reader

def test_stack_of_series_units_is_one_device():
    stack = netlist.device(CASES / "sizing_stack.spice", "bias", "xgood")
    assert (stack.w, stack.l, stack.ratio) == pytest.approx((1.0, 7.5, 1 / 7.5))
    assert (stack.drain, stack.gate, stack.source) == ("top", "g", "vss")


def test_fingers_add_to_the_drawn_width():
    device = netlist.device(CASES / "sizing_stack.spice", "bias", "xfingers")
    assert (device.w, device.l, device.fingers) == (2.4, 1.8, 4)


@pytest.mark.parametrize("name, words", [
    ("xwide", "xwide_2 differs from xwide_1"),
    ("xopen", "xopen_1 source mid4 is not xopen_2 drain mid5"),
    ("xgap", "numbered [1, 3]"),
    ("xnone", "no device xnone or xnone_1 in bias"),
])
def test_bad_stack_fails(name, words):
    with pytest.raises(SizeError, match=re.escape(words)):
        netlist.device(CASES / "sizing_stack.spice", "bias", name)


def test_garbled_netlist_fails():
    with pytest.raises(SizeError, match="can't read the size '9'"):
        netlist.device(CASES / "sizing_garbled" / "bias.spice", "bias", "xm7p")


def test_missing_subcircuit_fails():
    with pytest.raises(SizeError, match="no subcircuit preamp"):
        netlist.device(CASES / "sizing_stack.spice", "preamp", "xgood")


# design file against the cells

# each sized device of design/sizing.toml, with its drawn instance and the other half of its pair
DRAWN = {
    "units.pmos_source": ("bias", "xrep_source", None),
    "units.pmos_cascode": ("bias", "xrep_pcasc", None),
    "units.nmos_sink": ("bias", "xrep_sink", None),
    "units.nmos_cascode": ("bias", "xrep_ncasc", None),
    "preamp.pair": ("preamp", "xinp", "xinn"),
    "preamp.sink": ("preamp", "xsinkp", "xsinkn"),
    "hysteresis.load": ("hysteresis", "xloadp", "xloadn"),
    "hysteresis.decision_pair": ("hysteresis", "xdecp", "xdecn"),
    "hysteresis.diode": ("hysteresis", "xdiodep", "xdioden"),
    "hysteresis.cross": ("hysteresis", "xcrossp", "xcrossn"),
}

# each current, with the drawn device that carries it and the unit it is made of
CURRENTS = {
    "preamp.tail_ua": ("preamp", "xtail", "units.pmos_source"),
    "preamp.sink_ua": ("preamp", "xsinkp", "units.nmos_sink"),
    "hysteresis.decision_tail_ua": ("hysteresis", "xtail", "units.pmos_source"),
}


def design():
    with DESIGN.open("rb") as file:
        return tomllib.load(file)


def drawn(cell, name):
    return netlist.device(CELLS / f"{cell}.spice", cell, name)


def sized(config, key):
    section, name = key.split(".")
    return config[section][name]


def test_every_size_and_current_is_checked():
    config = design()
    devices = {f"{section}.{name}" for section, table in config.items() if isinstance(table, dict)
               for name, value in table.items() if isinstance(value, dict) and "w" in value}
    currents = {f"{section}.{name}" for section, table in config.items() if isinstance(table, dict)
                for name in table if name.endswith("_ua")}
    assert devices == set(DRAWN)
    assert currents == set(CURRENTS)


@pytest.mark.parametrize("key", DRAWN)
def test_sizes_are_the_drawn_ones(key):
    cell, name, other = DRAWN[key]
    size = sized(design(), key)
    device = drawn(cell, name)
    assert (size["w"], size["l"]) == pytest.approx((device.w, device.l), rel=1e-9)
    if other:
        assert (drawn(cell, other).w, drawn(cell, other).l) == (device.w, device.l)


@pytest.mark.parametrize("key", CURRENTS)
def test_currents_are_the_drawn_ones(key):
    cell, name, unit = CURRENTS[key]
    config = design()
    unit_ratio = sized(config, unit)["w"] / sized(config, unit)["l"]
    copied = config["unit_current_ua"] * drawn(cell, name).ratio / unit_ratio
    assert sized(config, key) == pytest.approx(copied, rel=1e-9)


def test_drawn_reference_devices():
    # M7n ten units of 1/2.5, M6n two of 1/9, M7p 1/4, M6p 1/3.5
    assert drawn("bias", "xm7n").ratio == pytest.approx(1 / 25)
    assert drawn("bias", "xm6n").ratio == pytest.approx(1 / 18)
    assert drawn("bias", "xm7p").ratio == pytest.approx(1 / 4)
    assert drawn("bias", "xm6p").ratio == pytest.approx(1 / 3.5)


# command line

def run(capsys, path):
    code = sizing.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse(out):
    hand, drawn_values = {}, {}
    for line in out.splitlines():
        name, rest = line.split(" = ")
        words = rest.split()
        hand[name] = float(words[0])
        if len(words) > 1:
            assert words[1] == "drawn" and len(words) == 3
            drawn_values[name] = float(words[2])
    return hand, drawn_values


def test_design_report(capsys):
    code, out, err = run(capsys, DESIGN)
    assert code == 0 and err == ""
    figures, drawn_values = parse(out)
    assert drawn_values == pytest.approx({"n_m7_wl": 1 / 25, "n_m": 0.72, "n_m6_wl": 1 / 18,
                                          "p_m7_wl": 1 / 4, "p_m": 0.875, "p_m6_wl": 1 / 3.5}, rel=1e-3)
    # the targets land the hand figures on the drawn ones
    for name, value in drawn_values.items():
        assert figures[name] == pytest.approx(value, rel=0.01)
    assert figures["n_vds6_margin_v"] == pytest.approx(0.222, abs=1e-3)
    assert figures["p_vds6_margin_v"] == pytest.approx(0.262, abs=1e-3)
    assert figures["n_m6_wl"] == pytest.approx(figures["n_m7_wl"] / figures["n_m"], rel=1e-3)
    assert figures["alpha"] == pytest.approx(7 / 5, rel=1e-3)
    parts = [figures[f"offset_{part}_mv"] for part in ("pair", "sink", "load", "decision", "decision_load")]
    assert figures["offset_sigma_mv"] == pytest.approx(math.sqrt(sum(part**2 for part in parts)), rel=1e-3)
    assert 0 < figures["offset_yield_pct"] < 100
    assert figures["hysteresis_mv"] > 0


def test_command_line_module():
    result = subprocess.run([sys.executable, "-m", "ninecornercomp.sizing", str(DESIGN)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "offset_sigma_mv = " in result.stdout
    assert "n_m = 0.72" in result.stdout and "drawn 0.72" in result.stdout


def broken(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    text = text.replace(old, new, 1).replace('cells = "../cells"', f'cells = "{CELLS}"')
    path = tmp_path / "broken.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, words", [
    ("kp_n_ua_v2 = 105.0\n", "", "missing key kit.kp_n_ua_v2"),
    ("kp_p_ua_v2 = 26.0", 'kp_p_ua_v2 = "26"', "kit.kp_p_ua_v2 must be a number"),
    ("margin_v = 0.222", "margin_v = true", "targets.n.margin_v must be a number"),
    ("reference_overdrive_v = 0.62\n", "", "missing key targets.p.reference_overdrive_v"),
    ("nmos_sink = { w = 7.2", "nmos_sink = { w = -7.2", "units.nmos_sink.w must be a positive number"),
    ("load = { w = 4.2", "load = { w = 0", "hysteresis.load.w must be a positive number"),
    ("pair = { w = 60.0, l = 1.5 }", "pair = 60.0", "missing key preamp.pair.w"),
    ("diode = { w = 2.0, l = 1.2 }\n", "", "missing key hysteresis.diode.w"),
    ("cross = { w = 2.8", "cross = { w = 1.2", "hysteresis.cross must have a larger W/L"),
    ("n_ut_v = 0.034", "n_ut_v = 0", "kit.n_ut_v must be a positive number"),
    ("cross = { w = 2.8, l = 1.2 }", "cross = { w = 2.8, l = 1.2 } +", "not valid TOML"),
    ("margin_v = 0.262", "margin_v = 0.6", "outside 0 < m <= 1"),
    ('cells = "../cells"\n', "", "missing key drawn.cells"),
    ('n_m6 = "bias/xm6n"', 'n_m6 = "bias/xm6x"', "drawn.n_m6: "),
    ('n_m6 = "bias/xm6n"', 'n_m6 = "bias/xm6x"', "no device xm6x or xm6x_1 in bias"),
    ('p_m7 = "bias/xm7p"', 'p_m7 = "xm7p"', "drawn.p_m7 must read cell/device"),
    ('p_m7 = "bias/xm7p"', "p_m7 = 7", "drawn.p_m7 must be a string"),
    ('n_m7 = "bias/xm7n"', 'n_m7 = "absent/xm7n"', "drawn.n_m7: cannot read"),
    ('cells = "../cells"', f'cells = "{CASES / "sizing_garbled"}"', "can't read the size '9'"),
])
def test_bad_design_file_fails(tmp_path, capsys, old, new, words):
    code, out, err = run(capsys, broken(tmp_path, old, new))
    assert code == 2 and out == ""
    assert words in err and err.startswith("sizing: ") and err.count("\n") == 1


def test_missing_design_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "absent.toml")
    assert code == 2 and out == ""
    assert "cannot read" in err and err.count("\n") == 1


def test_usage(capsys):
    assert sizing.main([]) == 2
    assert "usage" in capsys.readouterr().err
