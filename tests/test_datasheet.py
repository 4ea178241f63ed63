import shutil
from pathlib import Path

import numpy as np
import pytest

from ninecornercomp import datasheet
from ninecornercomp.datasheet import DatasheetError

CASES = Path("tests/cases/datasheet")
GARBLED = CASES / "garbled"
TYPICAL = CASES / "typical/spec/comparator/tt_temp_27.0_vcm_0.4_vdd_3.3"
SLOWEST = CASES / "slowest/spec/comparator/ss_cold_temp_125.0_vcm_0.0_vdd_2.2"

READERS = {
    "values.csv": (datasheet.read_values, CASES / "spec"),
    "table.md": (datasheet.read_table_md, CASES / "spec"),
    "post.log": (datasheet.read_post_log, SLOWEST),
    "corners.txt": (datasheet.read_corners, CASES / "doc"),
    "extract.txt": (datasheet.read_extract, CASES / "doc"),
    "mc.txt": (datasheet.read_mc, CASES / "doc"),
    "mc_samples.csv": (datasheet.read_mc_samples, CASES),
    "model.csv": (datasheet.read_model, CASES),
    "model_delay.csv": (datasheet.read_model_delay, CASES),
    "compare.csv": (datasheet.read_compare, CASES),
}


# readers on known inputs

def test_values():
    values = datasheet.read_values(CASES / "spec/values.csv")
    sigma = [entry for entry in values if entry["row"] == "offset_sigma"]
    assert [entry["value"] for entry in sigma] == [2.04, 1.89, 2.22]
    assert sigma[2]["point"] == {"corner": "ff_hot", "statistic": "sigma of 30 samples"}
    delay = next(entry for entry in values if entry["row"] == "delay_10mv")
    assert delay["point"] == {"corner": "tt", "temp": -40.0, "vcm": 0.0, "vdd": 2.2}


def test_table_md():
    rows = datasheet.read_table_md(CASES / "spec/table.md")
    row = rows["propagation delay at 5 mV overdrive, worse edge"]
    assert row["Worst"] == "65.583"
    assert row["Status"] == "missed on the schematic (stretch)"


def test_post_log():
    assert datasheet.read_post_log(TYPICAL / "post.log")["delay_10mv_ns"] == 38


def test_corners():
    entries = datasheet.read_corners(CASES / "doc/corners.txt")
    supplies = [(point["corner"], figures["idd_ua"]) for _, bench, point, figures in entries if bench == "supply"]
    assert supplies == [("tt", 49.2), ("ss", 54.2)]
    failed = [(group, point["vcm"]) for group, bench, point, figures in entries if figures is None]
    assert failed == [("guard", 0.85)]


def test_extract():
    points, areas, wiring = datasheet.read_extract(CASES / "doc/extract.txt")
    assert [figures["delay_50mv_ns"] for _, figures in points["extracted"]] == [18.8, 25.7]
    assert points["schematic"][0][1]["delay_10mv_ns"] == 29.7
    assert areas == {"enable": 1868.6, "trim": 6068.9, "bias": 6007.2525, "preamp": 9853.8495, "hysteresis": 1470.512,
                     "buffer": 167.6675}
    assert wiring == {"enable": 50.1, "trim": 120.4, "bias": 401.8, "preamp": 503.7, "hysteresis": 86.6, "buffer": 9.8}


def test_mc():
    points = datasheet.read_mc(CASES / "doc/mc.txt")
    assert [(point["point"]["temp"], point["sigma"], point["hysteresis_least"]) for point in points] == [
        (125.0, 1.922, 11.74), (-40.0, 1.667, 6.75)]


def test_mc_samples_model_compare():
    samples = datasheet.read_mc_samples(CASES / "mc_samples.csv")
    assert [entry["offset_mv"] for entry in samples[:2]] == [1.5, -2.0]
    model = datasheet.read_model(CASES / "model.csv")
    assert model[3]["figure"] == "offset_yield_pct" and model[3]["transistors"] is None
    assert datasheet.read_model_delay(CASES / "model_delay.csv")[1]["model_ns"] == 36
    assert {entry["design"] for entry in datasheet.read_compare(CASES / "compare.csv")} == {"triode", "diode"}


def test_compare_summary():
    entries = datasheet.read_compare(CASES / "compare.csv")
    assert entries[5]["value"] == "failed"
    rows = datasheet.compare_summary(entries)["rows"]
    assert rows[0] == ["delay_10mv_ns", "ns", "38", "45", "32 to 48", "45 to 60 (1 failed)"]
    assert rows[1][4:] == ["8.7 to 15", "7.9 to 19"]


def test_model_error_sign():
    model = datasheet.read_model(CASES / "model.csv")
    errors = dict((corner, error) for error, corner in datasheet.model_errors(model, "delay_10mv_ns"))
    assert errors["tt"] == pytest.approx(-10.0)
    assert errors["ss_cold"] == pytest.approx(-100 / 48)


def test_trip_sweeps_and_step():
    _, _, upper, lower = datasheet.trip_sweeps(TYPICAL)
    assert (upper, lower) == pytest.approx((5.0, -5.0))
    _, upper, lower, rise, fall, span = datasheet.step_run(SLOWEST, 10)
    assert (upper, lower) == pytest.approx((7.0, -7.0))
    # the 10 mV pair: input crosses 7 mV at 750.919 ns and -7 mV at 1050.919 ns; out crosses
    # vdd/2 at 790.5 and 1110.5 ns
    assert rise == pytest.approx(39.581, abs=1e-3)
    assert fall == pytest.approx(59.581, abs=1e-3)
    assert span == pytest.approx((600e-9, 1200e-9))
    # the 5 mV pair: 196.5 - 150.958 and 496.5 - 450.958 ns
    _, _, _, rise, fall, span = datasheet.step_run(SLOWEST, 5)
    assert (rise, fall) == pytest.approx((45.542, 45.542), abs=1e-3)
    assert span == pytest.approx((0.0, 600e-9))


# missing and garbled inputs

@pytest.mark.parametrize("name", list(READERS))
def test_missing_file_fails(name, tmp_path):
    reader, _ = READERS[name]
    with pytest.raises(DatasheetError, match=f"{name}: no such file"):
        reader(tmp_path / name)


@pytest.mark.parametrize("name", list(READERS))
def test_garbled_line_fails(name):
    reader, folder = READERS[name]
    reader(folder / name)
    with pytest.raises(DatasheetError, match=name):
        reader(GARBLED / name)


def test_failed_extract_point_fails():
    with pytest.raises(DatasheetError, match="line 3: the extracted run at ss_cold .* gave no figures"):
        datasheet.read_extract(GARBLED / "extract_failed.txt")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\ndelay_10mv,tt,1,ns\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


def test_run_folder_needs_exactly_one_point(tmp_path):
    with pytest.raises(DatasheetError, match="found 0"):
        datasheet.run_folder(tmp_path)
    assert datasheet.run_folder(CASES / "typical") == TYPICAL


# worst and least

@pytest.mark.parametrize("entries", [[(48.4, "slow"), (32.6, "fast")], [(32.6, "fast"), (48.4, "slow")]])
def test_greatest_and_least_in_both_orders(entries):
    assert datasheet.greatest(entries) == (48.4, "slow")
    assert datasheet.least(entries) == (32.6, "fast")


def test_worst_from_values_in_both_orders(tmp_path):
    lines = ["delay_10mv,ss_cold temp=125 vcm=0.0 vdd=2.2,48.4,ns,schematic",
             "delay_10mv,ff_hot temp=-40 vcm=0.0 vdd=3.6,32.6,ns,schematic"]
    for order in (lines, lines[::-1]):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n" + "\n".join(order) + "\n")
        entries = [(entry["value"], entry["where"]) for entry in datasheet.read_values(path)]
        assert datasheet.describe(datasheet.greatest(entries)[1]) == "ss_cold, 2.2 V, 125 C, vcm 0 V"
        assert datasheet.least(entries)[0] == 32.6


# whole datasheet

def trim_run(folder):
    """A trim bench run folder: a ladder of 1 mV a code and triangles whose trip points move 0.2 mV a code."""
    folder.mkdir(parents=True)
    code = np.arange(-63, 64)
    lines = ["code ladder"] + [f"{value} {1e-3 * value}" for value in code]
    (folder / "trim_ladder.txt").write_text("\n".join(lines) + "\n")
    time = np.linspace(0, 10.5e-6, 2101)
    for end in (-63, 0, 63):
        centre = 0.2e-3 * end
        vd = np.interp(time, [0, 0.5e-6, 5.5e-6, 10.5e-6], [centre - 0.02, centre - 0.02, centre + 0.02, centre - 0.02])
        rising = np.argmax((time > 0.5e-6) & (vd > centre + 0.005))
        falling = np.argmax((time > 5.5e-6) & (vd < centre - 0.005))
        out = np.where((np.arange(len(time)) >= rising) & (np.arange(len(time)) < falling), 3.3, 0.0)
        rows = ["time vd out vdd"] + [f"{t:.6e} {v:.6e} {o} 3.3" for t, v, o in zip(time, vd, out)]
        (folder / f"trim_code_{end}.txt").write_text("\n".join(rows) + "\n")


def spec_with_trim(root):
    spec = root / "spec"
    shutil.copytree(CASES / "spec", spec)
    trim_run(spec / "trim" / "tt")
    return spec


def arguments(out, **changes):
    options = {"spec": spec_with_trim(out), "typical": CASES / "typical", "slowest": CASES / "slowest",
               "doc": CASES / "doc", "mc-samples": CASES / "mc_samples.csv", "model": CASES / "model.csv",
               "model-delay": CASES / "model_delay.csv", "compare": CASES / "compare.csv",
               "compare-plot": CASES / "doc/compare.png", "out": out}
    options.update(changes)
    return [item for name, value in options.items() for item in (f"--{name}", str(value))]


def test_whole_datasheet(tmp_path):
    assert datasheet.main(arguments(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by python -m ninecornercomp.datasheet")
    for name in ("symbol", "transfer", "delay", "temperature", "mismatch", "step", "trim"):
        assert (tmp_path / f"datasheet_{name}.png").stat().st_size > 1000
    assert "Trip points +5.00 and -5.00 mV, so the hysteresis is 10.00 mV" in text
    assert "follows 39.6 ns after the input crosses the upper trip point and the falling output 59.6 ns" in text
    row = next(line for line in text.splitlines() if line.startswith("| Delay, 10 mV overdrive"))
    assert "| 32 | 38 | 48.4 | ns | max at ss_cold, 2.2 V, 125 C, vcm 0 V |" in row
    row = next(line for line in text.splitlines() if line.startswith("| Delay, 5 mV overdrive"))
    assert "unmet (stretch), 65.6 ns against at most 50" in row
    row = next(line for line in text.splitlines() if line.startswith("| Delay spread"))
    assert "| 1.51 |" in row
    assert "| delay_10mv_ns | ns | 38 | 45 | 32 to 48 | 45 to 60 (1 failed) |" in text
    row = next(line for line in text.splitlines() if line.startswith("| Supply current"))
    assert "| 51.7 | 54.2 | uA |" in row
    assert "The step is 0.200 mV on average." in text
    row = next(line for line in text.splitlines() if line.startswith("| Offset sigma after one trim at 27 C"))
    assert "| 0.11 |  | 0.15 | mV |" in row
    row = next(line for line in text.splitlines() if line.startswith("| Offset sigma after one trim, 300 samples"))
    assert "| 0.11 |  | 0.14 | mV |" in row


def test_missing_input_names_the_file(tmp_path, capsys):
    assert datasheet.main(arguments(tmp_path, model=tmp_path / "model.csv")) == 1
    assert f"{tmp_path / 'model.csv'}: no such file" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()



def test_model_offset_without_a_transistor_figure(tmp_path):
    # a make mc corner without a sigma leaves the model's offset without a transistor figure
    path = tmp_path / "model.csv"
    path.write_text("corner,figure,model,transistors,unit,transistors_from\n"
                    "ff_hot,offset_sigma_mv,1.56,,mV,make mc has no point at this corner\n")
    [entry] = datasheet.read_model(path)
    assert entry["transistors"] is None and entry["model"] == pytest.approx(1.56)


def test_model_delay_without_a_transistor_figure_fails(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("corner,figure,model,transistors,unit,transistors_from\n"
                    "tt,delay_10mv_ns,36,,ns,make extract\n")
    with pytest.raises(DatasheetError, match="delay_10mv_ns has no transistor figure"):
        datasheet.read_model(path)


def test_failed_schematic_extract_runs_are_counted(tmp_path):
    text = (CASES / "doc/extract.txt").read_text().replace(
        "schematic comparator tt temp=-40 vcm=0.0 vdd=2.2: hysteresis_mv=9.3, delay_5mv_ns=40.7, delay_10mv_ns=29.7, "
        "delay_50mv_ns=16.1",
        "schematic comparator tt temp=-40 vcm=0.0 vdd=2.2: hysteresis_mv=9.3, delay_5mv_ns=40.7, delay_10mv_ns=29.7, "
        "delay_50mv_ns=16.1\nschematic comparator ss_cold temp=125 vcm=0.0 vdd=2.2: ngspice: Error: something")
    (tmp_path / "extract.txt").write_text(text)
    points, _, _ = datasheet.read_extract(tmp_path / "extract.txt")
    assert points["schematic_failed"] == 1 and len(points["schematic"]) == 1
