import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"


def load(name):
    spec = importlib.util.spec_from_file_location(f"corners_{name}", ROOT / "corners" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run = load("run")
mc = load("mc")

ROWS = {
    "propagation delay at 10 mV overdrive, worse edge":
        {"name": "delay_10mv", "figure": "comparator.delay_10mv_ns", "min": None, "max": 50},
    "hysteresis, upper minus lower trip point":
        {"name": "hysteresis", "figure": "comparator.hysteresis_mv", "min": 5, "max": 20},
    "propagation delay at 5 mV overdrive, worse edge":
        {"name": "delay_5mv", "figure": "comparator.delay_5mv_ns", "min": None, "max": 50},
}


# signoff's table.md

def test_table_rows_and_verdicts():
    rows = run.read_table_md(CASES / "table.md")
    assert [row["Worst"] for row in rows] == ["35.175", "4.2", ""]
    assert [run.verdict(row["Status"]) for row in rows] == ["met", "missed", "failed"]
    assert rows[1]["Where"] == "ss temp=-40.0 vcm=0.8 vdd=2.2"


@pytest.mark.parametrize("case", ["table_short_line.md", "table_no_status.md", "no_such_table.md",
                                  "values.csv"])
def test_table_garbled_or_missing_fails(case):
    with pytest.raises(run.SummaryError):
        run.read_table_md(CASES / case)


# worst over points

def test_worst_of_a_maximum_in_both_orders():
    assert run.worst([(30.0, "a"), (45.0, "b")], None, 50) == (45.0, "b")
    assert run.worst([(45.0, "b"), (30.0, "a")], None, 50) == (45.0, "b")


def test_worst_of_a_minimum_in_both_orders():
    assert run.worst([(2.0, "a"), (1.0, "b")], 0, None) == (1.0, "b")
    assert run.worst([(1.0, "b"), (2.0, "a")], 0, None) == (1.0, "b")


def test_worst_of_a_band_takes_the_nearer_limit():
    # 8 mV is 3 above 5; 16 mV is 4 below 20
    assert run.worst([(16.0, "high"), (8.0, "low")], 5, 20) == (8.0, "low")
    assert run.worst([(8.0, "low"), (18.0, "high")], 5, 20) == (18.0, "high")
    assert run.worst([(12.0, "inside"), (21.0, "above")], 5, 20) == (21.0, "above")


def test_margin_is_negative_outside():
    assert run.margin(60.0, None, 50) == pytest.approx(-10.0)
    assert run.margin(4.0, 5, 20) == pytest.approx(-1.0)
    with pytest.raises(run.SummaryError):
        run.margin(1.0, None, None)


def test_summary_counts_missed_and_unmeasured_points():
    table = run.read_table_md(CASES / "table.md")
    met_everywhere = [dict(row, Status="met on the schematic", Worst=worst)
                      for row, worst in zip(table, ("41.5", "9.5", "44.0"))]
    outcomes = [
        run.Outcome(run.Point("matrix", "tt", ["comparator"], {"vdd": "3.6"}), [], 1, 1.0, [], table, []),
        run.Outcome(run.Point("matrix", "ff", ["comparator"], {"vdd": "2.2"}), [], 0, 1.0, [], met_everywhere, []),
    ]
    summary = run.summarise(outcomes, ROWS)

    delay = summary["propagation delay at 10 mV overdrive, worse edge"]
    assert delay["worst"] == (41.5, "ff vdd=2.2")
    assert delay["outside"] == []

    hysteresis = summary["hysteresis, upper minus lower trip point"]
    assert hysteresis["worst"] == (4.2, "tt vdd=3.6")
    assert hysteresis["outside"] == [("tt vdd=3.6", "missed", "4.2")]

    slow = summary["propagation delay at 5 mV overdrive, worse edge"]
    assert slow["outside"] == [("tt vdd=3.6", "not measured", "")]
    assert slow["worst"] == (44.0, "ff vdd=2.2")


def test_summary_refuses_an_unknown_row():
    table = run.read_table_md(CASES / "table.md")
    outcome = run.Outcome(run.Point("matrix", "tt", ["comparator"]), [], 0, 1.0, [], table, [])
    with pytest.raises(run.SummaryError):
        run.summarise([outcome], {})


# margins log

def test_log_figures():
    figures = run.log_figures(CASES / "margins_run.log")
    assert figures == {"balance_preamp_tail": 137.297, "balance_bias_m6p": -146.6, "tail_cascode_mv": 1087.68}


@pytest.mark.parametrize("case", ["margins_nan.log", "no_such.log", "values_no_header.csv"])
def test_log_figures_garbled_or_missing_fails(case):
    with pytest.raises(run.SummaryError):
        run.log_figures(CASES / case)


# mismatch record

def test_values_per_point():
    points = mc.read_values(CASES / "values.csv")
    assert list(points) == ["tt temp=-40 vcm=0.0", "tt temp=125 vcm=0.8"]
    cold = points["tt temp=-40 vcm=0.0"]
    assert cold["hysteresis"] == {1: 8.5, 2: 6.25, 3: 12.5}
    assert (cold["sigma"], cold["mean"]) == (1.25, -0.4)
    lines, problems = mc.point_lines(points, 3)
    assert problems == []
    assert lines[0] == ("tt temp=-40 vcm=0.0: hysteresis 6.25 to 12.5 mV over 3 samples, "
                        "offset sigma 1.25 mV, mean -0.4 mV")
    assert lines[1].startswith("tt temp=125 vcm=0.8: hysteresis 17 to 21 mV")


def test_a_missing_sample_or_statistic_is_a_problem(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    kept = [line for line in lines if "125 vcm=0.8 sample 2" not in line and "mean of" not in line]
    (tmp_path / "values.csv").write_text("\n".join(kept) + "\n")
    _, problems = mc.point_lines(mc.read_values(tmp_path / "values.csv"), 3)
    assert "tt temp=125 vcm=0.8: hysteresis of 2 samples, expected 3" in problems
    assert "tt temp=-40 vcm=0.0: no offset mean" in problems


@pytest.mark.parametrize("case", ["values_garbled.csv", "values_no_header.csv", "no_such.csv", "table.md"])
def test_values_garbled_or_missing_fails(case):
    with pytest.raises(mc.RecordError):
        mc.read_values(CASES / case)


# a summary written again from an earlier run's record

RECORD = """# Written by corners/run.py -j 2: signoff sim output of every point, schematic.
== matrix tt vdd=2.2 temp=-40 vcm=0.0: signoff sim corners/ninecornercomp.toml comparator --corner tt
comparator tt temp=-40.0 vcm=0.0 vdd=2.2: delay_10mv_ns=35.2
exit status 0, 12 s
== guard ss vdd=2.2 temp=125 vcm=0.85: signoff sim corners/ninecornercomp.toml comparator --corner ss
exit status 1, 30 s
problem: a row was not judged
"""


def test_record_read_again(tmp_path):
    (tmp_path / "corners.txt").write_text(RECORD)
    folder = tmp_path / "build" / "matrix" / "tt_vdd2.2_temp-40_vcm0.0" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text((CASES / "table.md").read_text())
    outcomes = run.read_record(tmp_path / "corners.txt", tmp_path / "build")
    assert [outcome.point.group for outcome in outcomes] == ["matrix", "guard"]
    assert [outcome.status for outcome in outcomes] == [0, 1]
    assert outcomes[0].point.at == {"vdd": "2.2", "temp": "-40", "vcm": "0.0"} and outcomes[0].problems == []
    assert len(outcomes[0].rows) == 3
    # the guard point has no table.md, which joins its recorded problem
    assert outcomes[1].problems[0] == "a row was not judged" and len(outcomes[1].problems) == 2


@pytest.mark.parametrize("text", ["== nogroup tt: signoff sim\nexit status 0, 1 s\n",
                                  "== matrix tt vdd=2.2: signoff sim\n",
                                  "== matrix tt vdd=2.2: signoff sim\nexit status zero\n", ""])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "corners.txt").write_text(text)
    with pytest.raises(run.SummaryError):
        run.read_record(tmp_path / "corners.txt", tmp_path)


def test_margins_run_without_figures_is_listed_not_fatal(tmp_path):
    good = run.Point("matrix", "tt", ["margins"], {"vdd": "2.2"})
    bad = run.Point("matrix", "fs", ["margins"], {"vdd": "2.2"})
    for point, log in ((good, "margins_run.log"), (bad, "margins_nan.log")):
        folder = tmp_path / "matrix" / point.label / "spec" / "margins" / "one"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text((CASES / log).read_text())
    outcomes = [run.Outcome(point, [], 0, 1.0, [], [], []) for point in (good, bad)]
    least, failed = run.margins_summary(outcomes, tmp_path)
    assert least and [where for where, _ in failed] == ["fs vdd=2.2"]
