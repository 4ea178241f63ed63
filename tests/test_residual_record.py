import pytest

from ninecornercomp import residual_record


def write_sample(root, number, residual=0.1, drop=None):
    folder = root / f"tt_sample_{number}"
    folder.mkdir()
    figures = {"untrimmed_offset_mv": 1.0 * number, "step_mv": 0.19, "code": -number}
    figures.update({f"residual_{name}_mv": residual * (1 if number % 2 else -1) for name, _, _ in residual_record.ENDS})
    figures.pop(drop, None)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_known_sigma(tmp_path):
    for number in (1, 2, 3, 4):
        write_sample(tmp_path, number)
    samples, failed = residual_record.read_samples(tmp_path)
    assert failed == [] and sorted(samples) == [1, 2, 3, 4]
    text = residual_record.summary(samples, failed, "test")
    line = next(line for line in text.splitlines() if line.startswith("residual_hot_low_mv"))
    # +0.1, -0.1, +0.1, -0.1: sample sigma 0.1155
    assert float(line.split()[2]) == pytest.approx(0.11547, abs=1e-4)


def test_sample_without_a_figure_is_listed(tmp_path):
    write_sample(tmp_path, 1)
    write_sample(tmp_path, 2, drop="residual_cold_low_mv")
    samples, failed = residual_record.read_samples(tmp_path)
    assert failed == [2] and list(samples) == [1]


def test_garbled_figure_is_listed(tmp_path):
    write_sample(tmp_path, 1)
    write_sample(tmp_path, 2)
    (tmp_path / "tt_sample_2" / "post.log").write_text("residual_hot_low_mv = nan\n")
    _, failed = residual_record.read_samples(tmp_path)
    assert failed == [2]


def test_no_runs_fail(tmp_path):
    with pytest.raises(residual_record.RecordError):
        residual_record.read_samples(tmp_path)
