import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "speed"

spec = importlib.util.spec_from_file_location("corners_speed", ROOT / "corners" / "speed.py")
speed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(speed)

PAIR = "xinp foldp inp tail tail sg13_hv_pmos w=60u l=3u ng=12"


# resizing a device line

def test_line_takes_the_new_size():
    assert speed.resize_line(PAIR, (60.0, 1.5, 12)) == "xinp foldp inp tail tail sg13_hv_pmos w=60u l=1.5u ng=12"
    assert speed.resize_line(PAIR, (13.2, 0.5, 4)) == "xinp foldp inp tail tail sg13_hv_pmos w=13.2u l=0.5u ng=4"


@pytest.mark.parametrize("line", [
    "xinp foldp inp tail tail sg13_hv_pmos w=60x l=3u ng=12",
    "xinp foldp inp tail tail sg13_hv_pmos w=60u l= ng=12",
    "xinp foldp inp tail tail sg13_hv_pmos w=60u l=3u ng=two",
    "xinp foldp inp tail tail sg13_hv_pmos w=60u l=3u",
    "xinp foldp inp tail tail sg13_hv_pmos w=60u w=60u l=3u ng=12",
])
def test_garbled_or_incomplete_line_fails(line):
    with pytest.raises(speed.SpeedError):
        speed.resize_line(line, (60.0, 1.5, 12))


def test_only_the_named_cells_device_is_resized():
    text = (CASES / "cells.spice").read_text()
    copy = speed.resize(text, "hysteresis", {"xtail": (60.0, 1.0, 12)})
    assert "xtail tail vbp vdd vdd sg13_hv_pmos w=60u l=1u ng=12" in copy
    assert "xtail tsrc vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8" in copy
    assert copy.count("w=60u l=1u ng=12") == 1


def test_missing_device_fails():
    text = (CASES / "cells.spice").read_text()
    with pytest.raises(speed.SpeedError, match="xdecp"):
        speed.resize(text, "hysteresis", {"xtail": (60.0, 1.0, 12), "xdecp": (20.0, 0.5, 4)})
    with pytest.raises(speed.SpeedError):
        speed.resize(text, "hysteresis", {"xinp": (60.0, 1.0, 12)})


def test_device_twice_fails():
    text = (CASES / "cells.spice").read_text().replace("xinn foldn", "xinp foldn")
    with pytest.raises(speed.SpeedError):
        speed.resize(text, "preamp", {"xinp": (60.0, 1.0, 12)})


def test_copy_with_another_device_count_fails(monkeypatch):
    monkeypatch.setattr(speed, "resize_line", lambda line, size: "* " + line)
    with pytest.raises(speed.SpeedError, match="devices"):
        speed.resize((CASES / "cells.spice").read_text(), "preamp", {"xinp": (60.0, 1.0, 12)})


def test_design_copy_and_its_configuration(tmp_path):
    sizing = speed.Sizing("wide_pair", "input pair at 120/1.5", {"preamp": {"xinp": (120.0, 1.5, 24),
                                                                            "xinn": (120.0, 1.5, 24)}})
    config = speed.write_design(sizing, tmp_path / "wide_pair")
    preamp = (tmp_path / "wide_pair" / "preamp.spice").read_text()
    assert "xinp foldp inp tail tail sg13_hv_pmos w=120u l=1.5u ng=24" in preamp
    assert sorted(path.name for path in (tmp_path / "wide_pair").glob("*.spice")) == sorted(
        f"{cell}.spice" for cell in speed.CELLS)
    assert (tmp_path / "wide_pair" / "hysteresis.spice").read_text() == (ROOT / "cells" / "hysteresis.spice").read_text()
    lines = [line for line in config.read_text().splitlines() if line.startswith("schematic")]
    assert lines == [f'schematic = "{(tmp_path / "wide_pair").as_posix()}/{{cell}}.spice"']


# the sizings file

def test_sizings_and_the_chosen_one():
    sizings, chosen = speed.read_sizings(CASES / "sizings.toml")
    assert [sizing.name for sizing in sizings] == ["wide_pair", "chosen"]
    assert chosen == "chosen"
    assert sizings[0].changes == {"preamp": {"xinp": (120.0, 1.5, 24), "xinn": (120.0, 1.5, 24)}}


def test_the_projects_sizings_resize_the_cells(tmp_path):
    sizings, chosen = speed.read_sizings(ROOT / "design" / "speed.toml")
    assert chosen in [sizing.name for sizing in sizings]
    for sizing in sizings:
        speed.write_design(sizing, tmp_path / sizing.name)


@pytest.mark.parametrize("change", [
    ('w = 120', 'w = "120u"'),
    ('ng = 24 }\nxinn', 'ng = 2.5 }\nxinn'),
    ('l = 1.5, ng = 24 }\nxinn', 'l = -1.5, ng = 24 }\nxinn'),
    ('ng = 24 }\nxinn', 'ng = 24, m = 2 }\nxinn'),
    ('[sizing.preamp]', '[sizing.bias]'),
    ('chosen = "chosen"', 'chosen = "nothing"'),
    ('about = "the cells as they stand"', 'about = "the cells as they stand"\n[sizing.preamp]\nxinp = { w = 1, l = 1, ng = 1 }'),
    ('name = "chosen"', 'name = "wide_pair"'),
])
def test_garbled_sizings_fail(tmp_path, change):
    text = (CASES / "sizings.toml").read_text()
    assert change[0] in text
    path = tmp_path / "sizings.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(speed.SpeedError):
        speed.read_sizings(path)


# runs and their figures

def test_exit_status_and_rows():
    missed = ["row offset_sigma_typical, missed on the schematic: 1.6 mV (at most 1.5)"]
    met = ["row offset_sigma, met on the schematic: 1.6 mV (at most 3)"]
    assert speed.status_problem(0, met) is None
    assert speed.status_problem(1, met + missed) is None
    assert speed.status_problem(1, met) is not None
    assert speed.status_problem(2, missed) is not None
    assert speed.status_problem(0, ["row offset_sigma, failed: no value"]) is not None


def test_log_figures_known_and_garbled(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: trip points 7.4 and -7.4 mV\ndelay_10mv_ns = 45.2\n")
    assert speed.log_figures(log) == {"delay_10mv_ns": 45.2}
    for text in ("delay_10mv_ns = nan\n", "delay_10mv_ns = fast\n"):
        log.write_text(text)
        with pytest.raises(speed.SpeedError):
            speed.log_figures(log)
    with pytest.raises(speed.SpeedError):
        speed.log_figures(tmp_path / "missing.log")


@pytest.fixture
def rows():
    sizings, _ = speed.read_sizings(CASES / "sizings.toml")
    return speed.gather(sizings, CASES / "runs")


def test_figures_of_runs_that_counted(rows):
    figures = rows[0]["figures"]
    assert figures["delay_10mv_ns"] == pytest.approx(45.2)
    assert figures["overload_delay_10mv_ns"] == pytest.approx(51.2)
    assert figures["offset_sigma_mv"] == pytest.approx(1.46)
    assert (figures["sample_hysteresis_least_mv"], figures["sample_hysteresis_largest_mv"]) == (8.5, 14.25)
    assert (figures["nominal_hysteresis_least_mv"], figures["nominal_hysteresis_largest_mv"]) == (9.1, 15.7)
    assert figures["model_offset_sigma_mv"] == pytest.approx(1.63)
    assert figures["model_delay_10mv_tt_ns"] == pytest.approx(25.1)
    assert figures["transistor_delay_10mv_tt_ns"] == pytest.approx(26.9)
    assert rows[0]["problems"] == {}


def test_failed_runs_and_missing_figures_are_failed(rows):
    figures, problems = rows[1]["figures"], rows[1]["problems"]
    # exit status 1 without a missed row, 29 samples of 30, a band point without its figure
    assert set(problems) == {"overload", "trip_samples", "trip_band"}
    assert "exited with 1" in problems["overload"]
    assert figures["delay_10mv_ns"] == speed.FAILED
    assert figures["offset_sigma_mv"] == speed.FAILED
    assert figures["nominal_hysteresis_largest_mv"] == speed.FAILED
    assert figures["model_offset_sigma_mv"] == pytest.approx(1.61)


def test_missing_figure_of_a_run_is_failed(tmp_path):
    shutil.copytree(CASES / "runs" / "wide_pair", tmp_path / "wide_pair")
    log = next((tmp_path / "wide_pair" / "model" / "spec" / "model").glob("*/command.log"))
    log.write_text(log.read_text().replace("transistor_delay_10mv_ns", "transistor_delay_50mv_ns"))
    (tmp_path / "wide_pair" / "overload.status").unlink()
    sizing = speed.Sizing("wide_pair", "input pair at 120/1.5", {})
    [row] = speed.gather([sizing], tmp_path)
    assert row["figures"]["model_offset_sigma_mv"] == speed.FAILED
    assert row["figures"]["delay_10mv_ns"] == speed.FAILED
    assert set(row["problems"]) == {"model", "overload"}
    assert "overload" not in row["runs"]


# records

def test_csv_of_the_small_case(rows):
    assert speed.csv_text(rows, "chosen") == (CASES / "expected.csv").read_text()


def test_table_marks_the_chosen_sizing_and_the_failures(rows):
    text = speed.document(rows, "chosen", "corners/speed.py -j 2", "They took no time.")
    assert text.splitlines()[0].startswith(".. Written by make speed")
    assert "schematic" in text
    lines = text.splitlines()
    figures = lines[lines.index("Figures"):lines.index("Runs")]
    [wide] = [line for line in figures if line.startswith("wide_pair")]
    [chosen] = [line for line in figures if line.startswith("chosen (chosen)")]
    assert wide.split()[1:5] == ["45.2", "51.2", "1.46", "8.5"]
    assert chosen.split()[2:5] == ["failed", "failed", "failed"]
    assert "overload" in text[text.index("The runs that failed"):]


def test_plot_is_written(rows, tmp_path):
    speed.plot(rows, "chosen", tmp_path / "speed.png")
    assert (tmp_path / "speed.png").stat().st_size > 1000


def test_records_written_again_from_a_build_folder(tmp_path):
    status = speed.main(["--summarise", "--sizings", str(CASES / "sizings.toml"), "--build", str(CASES / "runs"),
                         "--doc", str(tmp_path)])
    assert status == 1
    assert (tmp_path / "speed.csv").read_text() == (CASES / "expected.csv").read_text()
    text = (tmp_path / "speed.rst").read_text()
    assert "``corners/speed.py -j 2``. Its 8 runs of one core each took 16 minutes in all, 8 minutes 2 at a time." in text
    assert (tmp_path / "speed.png").exists()


def test_summarise_without_an_earlier_run_fails(tmp_path):
    status = speed.main(["--summarise", "--sizings", str(CASES / "sizings.toml"), "--build", str(tmp_path),
                         "--doc", str(tmp_path)])
    assert status == 1
    assert not (tmp_path / "speed.csv").exists()
