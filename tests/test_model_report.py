from pathlib import Path

import pytest

from ninecornercomp import model_report
from ninecornercomp.model_report import ReportError

CASES = Path(__file__).parent / "cases" / "model_report"


def test_figures_are_read_and_other_lines_passed_over():
    figures = model_report.read_figures(CASES / "command.log")
    assert figures["model_delay_10mv_ns"] == pytest.approx(36.4)
    assert figures["transistor_hysteresis_mv"] == pytest.approx(11.39)
    assert "note:" not in figures


def test_garbled_or_missing_log_fails():
    with pytest.raises(ReportError):
        model_report.read_figures(CASES / "garbled.log")
    with pytest.raises(ReportError):
        model_report.read_figures(CASES / "no_such.log")


def test_mc_points_by_corner():
    points = model_report.read_mc(CASES / "mc.txt")
    assert [sigma for _, sigma, _, _ in points["ss_cold"]] == [1.922, 1.667]
    assert [temp for _, _, _, temp in points["ss_cold"]] == [125.0, -40.0]
    assert points["ff_hot"][0][2] == 300


def test_mc_without_points_fails():
    with pytest.raises(ReportError):
        model_report.read_mc(CASES / "command.log")


def test_offset_is_held_against_the_worst_mc_point_in_either_order():
    fit = model_report.read_figures(CASES / "command.log")
    for order in ([("a", 1.667, 300, -40.0), ("b", 1.922, 300, 125.0), ("c", 1.6, 300, -40.0)],
                  [("b", 1.922, 300, 125.0), ("c", 1.6, 300, -40.0), ("a", 1.667, 300, -40.0)]):
        rows = model_report.compare("ss_cold", fit, 120.0, {"ss_cold": order})
        offset = [row for row in rows if row[1] == "offset_sigma_mv"][0]
        assert offset[3] == pytest.approx(1.667)
        assert "(a)" in offset[5]
        rows = model_report.compare("tt", fit, 120.0, {"tt": order})
        offset = [row for row in rows if row[1] == "offset_sigma_mv"][0]
        assert offset[3] == pytest.approx(1.922)
        assert "no point at this temperature" in offset[5]


def test_missing_transistor_delay_is_left_empty_not_zero():
    fit = model_report.read_figures(CASES / "command.log")
    rows = model_report.compare("tt", fit, 120.0, {})
    five = [row for row in rows if row[1] == "delay_5mv_ns"][0]
    assert five[3] is None
    offset = [row for row in rows if row[1] == "offset_sigma_mv"][0]
    assert offset[3] is None and "no point" in offset[5]


def test_missing_model_figure_fails():
    with pytest.raises(ReportError):
        model_report.compare("tt", {"model_delay_5mv_ns": 1.0}, 120.0, {})


def test_curve_is_read_and_a_garbled_one_fails():
    assert model_report.read_curve(CASES / "curve.csv")[1] == (10.0, 36.4)
    with pytest.raises(ReportError):
        model_report.read_curve(CASES / "curve_garbled.csv")


def test_csv_quotes_a_source_with_commas(tmp_path):
    import csv
    path = tmp_path / "model.csv"
    model_report.write_csv(path, [("tt", "offset_sigma_mv", 1.7, 1.9, "mV", "make mc, worst of 2 points (125 C, 0 V)")])
    rows = list(csv.reader(path.read_text().splitlines()[1:]))
    assert rows[1] == ["tt", "offset_sigma_mv", "1.7", "1.9", "mV", "make mc, worst of 2 points (125 C, 0 V)"]
