import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("mc_samples", Path(__file__).parent.parent / "corners" / "mc_samples.py")
mc_samples = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mc_samples)


def sample(build, name, text):
    folder = build / "tt" / "spec" / "trip" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return folder


def test_samples_are_read_with_their_point(tmp_path):
    sample(tmp_path, "tt_temp_125.0_vcm_0.0_sample_2", "trip_upper_mv = 7.7\nhysteresis_mv = 15.23\noffset_mv = 0.06\n")
    sample(tmp_path, "tt_temp_-40.0_vcm_0.8_sample_10", "hysteresis_mv = 9.5\noffset_mv = -1.5\n")
    rows, failed = mc_samples.collect([tmp_path])
    assert failed == []
    assert rows == [("tt", -40.0, 0.8, 10, 9.5, -1.5), ("tt", 125.0, 0.0, 2, 15.23, 0.06)]


def test_corner_names_with_underscores(tmp_path):
    folder = sample(tmp_path, "ss_cold_temp_-40.0_vcm_0.8_sample_3", "hysteresis_mv = 9.5\noffset_mv = 1\n")
    assert mc_samples.read_run(folder)[:4] == ("ss_cold", -40.0, 0.8, 3)


def test_missing_or_garbled_figure_fails(tmp_path):
    folder = sample(tmp_path, "tt_temp_27.0_vcm_0.4_sample_1", "hysteresis_mv = 9.5\n")
    with pytest.raises(mc_samples.SampleError):
        mc_samples.read_run(folder)
    folder = sample(tmp_path, "tt_temp_27.0_vcm_0.4_sample_2", "hysteresis_mv = 9.5\noffset_mv = x\n")
    with pytest.raises(mc_samples.SampleError):
        mc_samples.read_run(folder)


def test_empty_build_fails(tmp_path):
    with pytest.raises(mc_samples.SampleError):
        mc_samples.collect([tmp_path])


def test_a_sample_in_two_builds_fails(tmp_path):
    for build in ("one", "two"):
        sample(tmp_path / build, "tt_temp_27.0_vcm_0.4_sample_1", "hysteresis_mv = 9.5\noffset_mv = 0\n")
    with pytest.raises(mc_samples.SampleError):
        mc_samples.collect([tmp_path / "one", tmp_path / "two"])


def test_a_failed_run_is_listed_not_dropped(tmp_path):
    sample(tmp_path, "tt_temp_27.0_vcm_0.4_sample_1", "hysteresis_mv = 9.5\noffset_mv = 0\n")
    folder = tmp_path / "tt" / "spec" / "trip" / "tt_temp_27.0_vcm_0.4_sample_2"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Note: x\nError: Transient op failed, timestep too small\n")
    rows, failed = mc_samples.collect([tmp_path])
    assert len(rows) == 1
    assert failed == [("tt_temp_27.0_vcm_0.4_sample_2", "Error: Transient op failed, timestep too small")]


def test_a_run_without_post_log_or_error_fails(tmp_path):
    folder = tmp_path / "tt" / "spec" / "trip" / "tt_temp_27.0_vcm_0.4_sample_2"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Note: all fine\n")
    with pytest.raises(mc_samples.SampleError):
        mc_samples.collect([tmp_path])
