import statistics
from pathlib import Path

import pytest

from ninecornercomp import model_report
from ninecornercomp.model_report import ReportError

CASES = Path(__file__).parent / "cases" / "model_report"
PREAMP = Path(__file__).parent.parent / "cells" / "preamp.spice"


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
        rows = model_report.compare("ss_cold", fit, {"ss_cold": order}, "extracted")
        offset = [row for row in rows if row[1] == "offset_sigma_mv"][0]
        assert offset[3] == pytest.approx(1.667)
        assert "(a)" in offset[5]
        rows = model_report.compare("tt", fit, {"tt": order}, "extracted")
        offset = [row for row in rows if row[1] == "offset_sigma_mv"][0]
        assert offset[3] == pytest.approx(1.922)
        assert "no point at this temperature" in offset[5]


def test_missing_transistor_delay_is_left_empty_not_zero():
    fit = model_report.read_figures(CASES / "command.log")
    rows = model_report.compare("tt", fit, {}, "extracted")
    five = [row for row in rows if row[1] == "delay_5mv_ns"][0]
    assert five[3] is None
    offset = [row for row in rows if row[1] == "offset_sigma_mv"][0]
    assert offset[3] is None and "no point" in offset[5]


def test_missing_model_figure_fails():
    with pytest.raises(ReportError):
        model_report.compare("tt", {"model_delay_5mv_ns": 1.0}, {}, "extracted")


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


def test_noise_is_held_against_the_noise_benchs_deck():
    fit = model_report.read_figures(CASES / "command.log")
    rows = model_report.compare("tt", fit, {}, "schematic")
    noise = [row for row in rows if row[1] == "noise_uvrms"][0]
    assert noise[2:4] == (pytest.approx(135.6), pytest.approx(138.1))
    assert noise[5] == "model bench, the noise bench's deck, schematic"
    del fit["transistor_noise_uvrms"]
    with pytest.raises(ReportError):
        model_report.compare("tt", fit, {}, "schematic")


def test_netlist_of_each_corner_is_read():
    assert model_report.read_netlists(CASES / "values.csv") == {"tt": "schematic", "ss_cold": "extracted"}
    with pytest.raises(ReportError):
        model_report.read_netlists(CASES / "command.log")


def residual_run(folder, corner, cold, hot):
    """A residual bench run, one sample for each cold and hot residual."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for sample, (low, high) in enumerate(zip(cold, hot), 1):
        run = folder / "spec" / "residual" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        # signoff copies a schematic without its comments and blank lines
        bare = [line for line in PREAMP.read_text().splitlines() if line.strip() and not line.startswith("*")]
        run.joinpath("cells.spice").write_text("* The cells of bench residual\n* preamp\n" + "\n".join(bare) + "\n")
        run.joinpath("post.log").write_text(
            f"step_mv = 0.19\nresidual_cold_low_mv = {low}\nresidual_cold_high_mv = {low / 2}\n"
            f"residual_hot_low_mv = {high / 2}\nresidual_hot_high_mv = {high}\n")


def test_residual_sigma_takes_the_worse_supply_end(tmp_path):
    cold, hot = [0.1 * (k % 5 - 2) for k in range(12)], [0.3 * (k % 3 - 1) for k in range(12)]
    residual_run(tmp_path, "tt", cold, hot)
    result = model_report.read_residual(tmp_path)
    assert result["tt"]["cold"] == pytest.approx(statistics.stdev(cold))
    assert result["tt"]["hot"] == pytest.approx(statistics.stdev(hot))
    assert result["tt"]["samples"] == 12 and result["tt"]["netlist"] == "schematic"
    rows = model_report.compare_trim("tt", model_report.read_figures(CASES / "command.log"), result, "schematic")
    hot_row = [row for row in rows if row[1] == "residual_hot_mv"][0]
    assert hot_row[2:4] == (pytest.approx(0.128), pytest.approx(statistics.stdev(hot)))


def test_residual_not_run_is_said_and_never_a_figure(tmp_path):
    assert model_report.read_residual(tmp_path / "nothing") is None
    reason = model_report.find_residual([tmp_path / "nothing"])
    assert "not run" in reason
    rows = model_report.compare_trim("tt", model_report.read_figures(CASES / "command.log"), reason, "schematic")
    residuals = [row for row in rows if row[1].startswith("residual")]
    assert len(residuals) == 2 and all(row[3] is None and "not run" in row[5] for row in residuals)


def test_residual_with_few_samples_or_a_missing_figure_fails(tmp_path):
    residual_run(tmp_path / "few", "tt", [0.1, -0.1, 0.2], [0.1, 0.0, -0.1])
    with pytest.raises(ReportError):
        model_report.read_residual(tmp_path / "few")
    residual_run(tmp_path / "short", "tt", [0.1] * 12, [0.2] * 12)
    (tmp_path / "short" / "spec" / "residual" / "tt_sample_4" / "post.log").write_text("step_mv = 0.19\n")
    with pytest.raises(ReportError):
        model_report.read_residual(tmp_path / "short")
    residual_run(tmp_path / "garbled", "tt", [0.1] * 12, [0.2] * 12)
    (tmp_path / "garbled" / "spec" / "residual" / "tt_sample_5" / "post.log").write_text("residual_hot_low_mv = x\n")
    with pytest.raises(ReportError):
        model_report.read_residual(tmp_path / "garbled")


def test_a_failed_residual_sample_is_named_not_hidden(tmp_path):
    cold, hot = [0.1 * (k % 5 - 2) for k in range(12)], [0.3 * (k % 3 - 1) for k in range(12)]
    residual_run(tmp_path, "tt", cold, hot)
    (tmp_path / "spec" / "residual" / "tt_sample_3" / "post.log").unlink()
    result = model_report.read_residual(tmp_path)
    assert result["tt"]["samples"] == 11 and result["tt"]["failed"] == ["tt_sample_3"]
    assert result["tt"]["cold"] == pytest.approx(statistics.stdev(cold[:2] + cold[3:]))
    rows = model_report.compare_trim("tt", model_report.read_figures(CASES / "command.log"), result, "schematic")
    assert all("1 failed (tt_sample_3)" in row[5] for row in rows if row[1].startswith("residual"))


def test_a_netlist_that_differs_from_the_schematic_is_extracted(tmp_path):
    extracted = PREAMP.read_text().replace(".ends preamp", "cpar1 foldp vss 2.1f\n.ends preamp")
    assert extracted != PREAMP.read_text()
    (tmp_path / "cells.spice").write_text(extracted)
    assert model_report.netlist_kind(tmp_path / "cells.spice").startswith("extracted where drawn")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(ReportError):
        model_report.netlist_kind(tmp_path / "empty.spice")
