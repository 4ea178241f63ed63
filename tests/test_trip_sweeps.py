import math
import shutil
import subprocess

import pytest

from ninecornercomp import measure

from test_measure import ROOT, CASES

GAIN = 88.80666
FEEDBACK = 2.0


def half_band_mv():
    """x = tanh(a u + b x) folds at x = sqrt(1 - 1/b), where a u = b x - atanh(x)."""
    fold = math.sqrt(1 - 1 / FEEDBACK)
    return 1000 * (FEEDBACK * fold - math.atanh(fold)) / GAIN


def sweep(folder, offset_mv):
    """Run the trip sweeps on the bistable test deck with its band centred on offset_mv."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = (CASES / "trip" / "band.sp").read_text().replace("$ROOT", str(ROOT))
    deck = deck.replace("offset=0", f"offset={offset_mv * 1e-3}")
    (folder / "band.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "band.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def measured(folder, capsys):
    code = measure.main(["trip", "--dir", str(folder)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures


def test_half_band_of_the_test_deck():
    assert half_band_mv() == pytest.approx(6.0, abs=1e-4)


# The band, 12 mV, is four times the fine window, so a window placed inside it would start
# on either branch.
@pytest.mark.parametrize("offset", [1.3, -2.45])
def test_band_wider_than_the_fine_window(tmp_path, capsys, offset):
    code, log = sweep(tmp_path, offset)
    assert code == 0, log
    code, figures = measured(tmp_path, capsys)
    assert code == 0
    assert figures["trip_upper_mv"] == pytest.approx(offset + half_band_mv(), abs=0.06)
    assert figures["trip_lower_mv"] == pytest.approx(offset - half_band_mv(), abs=0.06)
    assert figures["hysteresis_mv"] == pytest.approx(2 * half_band_mv(), abs=0.1)


def test_trip_point_on_a_coarse_grid_point(tmp_path, capsys):
    # +6 and -6 mV are points of the coarse sweep's 1 mV grid from -20 mV
    code, log = sweep(tmp_path, 0.0)
    assert code == 0, log
    code, figures = measured(tmp_path, capsys)
    assert code == 0
    assert figures["trip_upper_mv"] == pytest.approx(6.0, abs=0.06)
    assert figures["trip_lower_mv"] == pytest.approx(-6.0, abs=0.06)
    assert "trip points 0.006" in log


def test_sweep_without_a_crossing_fails(tmp_path, capsys):
    # the upper trip point at 22 mV lies beyond the sweep range
    code, log = sweep(tmp_path, 16.0)
    assert code != 0 and "does not cross" in log
    code, figures = measured(tmp_path, capsys)
    assert code != 0 and figures == {}


def test_trip_point_near_the_range_end_fails(tmp_path, capsys):
    code, log = sweep(tmp_path, 13.0)
    assert code != 0 and "too near the end" in log
    code, figures = measured(tmp_path, capsys)
    assert code != 0 and figures == {}
