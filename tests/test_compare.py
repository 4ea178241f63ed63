import shutil
from pathlib import Path

import pytest

from ninecornercomp import compare

CASES = Path(__file__).parent / "cases" / "compare"


def full_margins(value=500.0):
    return {f"{state}_preamp_{device}": value for state in compare.STATES
            for device in ("tail", "sinkp", "sinkn", "casp", "casn")}


def place(root, design, bench, folder, case):
    run = root / design / f"{bench}-ends" / "spec" / bench / folder
    run.mkdir(parents=True)
    shutil.copy(CASES / case, run / compare.LOGS[bench])


def test_worse_of_two_margins_in_either_order():
    for balance, steer in ((95.0, 120.0), (120.0, 95.0)):
        figures = full_margins()
        figures["balance_preamp_tail"] = balance
        figures["steer_up_preamp_tail"] = steer
        figures["balance_preamp_sinkp"] = balance
        figures["steer_down_preamp_sinkn"] = steer
        result = compare.margin_figures(figures)
        assert result["tail_source_margin_mv"] == 95.0
        assert result["fold_sink_margin_mv"] == 95.0
        assert result["fold_cascode_margin_mv"] == 500.0


def test_margins_from_a_log():
    result = compare.margin_figures(compare.read_figures(CASES / "margins_run.log"))
    assert result == {"tail_source_margin_mv": 98.25, "fold_sink_margin_mv": 115,
                      "fold_cascode_margin_mv": -12.5}


def test_a_margin_not_printed_fails():
    figures = full_margins()
    del figures["steer_down_preamp_casp"]
    with pytest.raises(compare.CompareError, match="steer_down_preamp_casp"):
        compare.margin_figures(figures)


def test_missing_log_fails():
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.read_figures(CASES / "absent.log")


def test_garbled_log_fails():
    with pytest.raises(compare.CompareError, match="balance_preamp_sinkp is not a number"):
        compare.read_figures(CASES / "garbled.log")


def test_delay_not_printed_fails():
    with pytest.raises(compare.CompareError, match="delay_10mv_ns not printed"):
        compare.comparator_figures(compare.read_figures(CASES / "comparator_no_delay.log"))


@pytest.mark.parametrize("folder, label", [
    ("ss_cold_temp_125.0_vcm_0.0_vdd_2.2", "ss_cold vdd=2.2 temp=125 vcm=0.0"),
    ("ff_hot_temp_-40_vcm_0.8_vdd_3.6", "ff_hot vdd=3.6 temp=-40 vcm=0.8"),
    ("tt", "tt vdd=3.3 temp=27 vcm=0.4"),
    ("tt_temp_27_vcm_0.4_vdd_3.3", "tt vdd=3.3 temp=27 vcm=0.4"),
])
def test_point_labels(folder, label):
    assert compare.folder_point(folder) == label


@pytest.mark.parametrize("folder", ["ss_cold_temp_27_vcm_0.4_vdd_3.3", "ss_cold_vdd_2.2",
                                    "ss_cold_temp_hot_vcm_0_vdd_2.2", "sf_temp_125_vcm_0.0_vdd_2.2"])
def test_unknown_folder_fails(folder):
    with pytest.raises(compare.CompareError):
        compare.folder_point(folder)


def test_points_are_the_ci_ends_and_typical():
    points = compare.expected_points()
    assert len(points) == 25 == len(set(points))
    assert points[0] == "tt vdd=3.3 temp=27 vcm=0.4"
    assert "ff_hot vdd=2.2 temp=125 vcm=0.8" in points


def test_failed_runs_are_recorded_not_dropped(tmp_path):
    place(tmp_path, "diode", "margins", "ss_cold_temp_125.0_vcm_0.0_vdd_2.2", "margins_run.log")
    place(tmp_path, "diode", "margins", "ss_cold_temp_-40.0_vcm_0.0_vdd_2.2", "garbled.log")
    place(tmp_path, "diode", "comparator", "ss_cold_temp_125.0_vcm_0.0_vdd_2.2", "comparator_post.log")
    rows, failures = compare.collect(tmp_path)
    assert len(rows) == 2 * 25 * len(compare.FIGURES)
    values = {(design, point, figure): value for design, point, figure, value, _ in rows}
    assert values[("diode", "ss_cold vdd=2.2 temp=125 vcm=0.0", "fold_cascode_margin_mv")] == -12.5
    assert values[("diode", "ss_cold vdd=2.2 temp=125 vcm=0.0", "delay_10mv_ns")] == 34.5339
    assert values[("diode", "ss_cold vdd=2.2 temp=-40 vcm=0.0", "tail_source_margin_mv")] == compare.FAILED
    assert values[("triode", "tt vdd=3.3 temp=27 vcm=0.4", "hysteresis_mv")] == compare.FAILED
    assert any("temp=-40" in failure and "is not a number" in failure for failure in failures)
    assert len(failures) == 2 * 2 * 25 - 2


def test_a_point_run_twice_fails(tmp_path):
    place(tmp_path, "triode", "comparator", "tt_temp_125_vcm_0.0_vdd_2.2", "comparator_post.log")
    run = tmp_path / "triode" / "comparator-typical" / "spec" / "comparator" / "tt_temp_125.0_vcm_0.0_vdd_2.2"
    run.mkdir(parents=True)
    shutil.copy(CASES / "comparator_post.log", run / "post.log")
    with pytest.raises(compare.CompareError, match="run twice"):
        compare.collect(tmp_path)


def test_csv_layout(tmp_path):
    rows = [("triode", "tt vdd=3.3 temp=27 vcm=0.4", "delay_10mv_ns", 31.25, "ns"),
            ("diode", "tt vdd=3.3 temp=27 vcm=0.4", "delay_10mv_ns", compare.FAILED, "ns")]
    path = tmp_path / "compare.csv"
    compare.write_csv(rows, path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Written by make compare")
    assert lines[1:] == ["design,point,figure,value,unit",
                         "triode,tt vdd=3.3 temp=27 vcm=0.4,delay_10mv_ns,31.25,ns",
                         "diode,tt vdd=3.3 temp=27 vcm=0.4,delay_10mv_ns,failed,ns"]


def test_missing_run_folder_fails(tmp_path):
    assert compare.main([str(tmp_path / "absent"), "--csv", str(tmp_path / "c.csv"),
                         "--plot", str(tmp_path / "c.png")]) == 1
    assert not (tmp_path / "c.csv").exists()
