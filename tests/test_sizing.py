import math
import subprocess
import sys
from pathlib import Path

import pytest

from ninecornercomp import sizing

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sizing.toml"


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


# command line

def run(capsys, path):
    code = sizing.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_design_report(capsys):
    code, out, err = run(capsys, DESIGN)
    assert code == 0 and err == ""
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert figures["n_vds6_margin_v"] == pytest.approx(0.12, abs=1e-3)
    assert figures["p_vds6_margin_v"] == pytest.approx(0.12, abs=1e-3)
    assert 0 < figures["n_m"] <= 1 and 0 < figures["p_m"] <= 1
    assert figures["n_m6_wl"] == pytest.approx(figures["n_m7_wl"] / figures["n_m"], rel=1e-3)
    parts = [figures[f"offset_{part}_mv"] for part in ("pair", "sink", "load", "decision", "decision_load")]
    assert figures["offset_sigma_mv"] == pytest.approx(math.sqrt(sum(part**2 for part in parts)), rel=1e-3)
    assert 0 < figures["offset_yield_pct"] < 100
    assert figures["hysteresis_mv"] > 0


def test_command_line_module():
    result = subprocess.run([sys.executable, "-m", "ninecornercomp.sizing", str(DESIGN)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "offset_sigma_mv = " in result.stdout


def broken(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "broken.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("kp_n_ua_v2 = 105.0\n", "", "missing key kit.kp_n_ua_v2"),
    ("kp_p_ua_v2 = 26.0", 'kp_p_ua_v2 = "26"', "kit.kp_p_ua_v2 must be a number"),
    ("margin_v = 0.12", "margin_v = true", "targets.margin_v must be a number"),
    ("nmos_sink = { w = 7.2", "nmos_sink = { w = -7.2", "units.nmos_sink.w must be a positive number"),
    ("load = { w = 3.6", "load = { w = 0", "hysteresis.load.w must be a positive number"),
    ("pair = { w = 120.0, l = 1.5 }", "pair = 120.0", "missing key preamp.pair.w"),
    ("diode = { w = 1.2, l = 1.8 }\n", "", "missing key hysteresis.diode.w"),
    ("alpha = 1.5", "alpha = 0.9", "hysteresis.alpha must exceed 1"),
    ("n_ut_v = 0.034", "n_ut_v = 0", "kit.n_ut_v must be a positive number"),
    ("alpha = 1.5", "alpha = 1.5 +", "not valid TOML"),
    ("margin_v = 0.12", "margin_v = 0.6", "outside 0 < m <= 1"),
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
