import pytest

from ninecornercomp.figures import read_figures


class LogError(Exception):
    pass


def test_figures_in_order_and_other_lines_passed_over(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nupper = 5.5\nnote: a = b c\nlower = -5.25\n")
    assert list(read_figures(log, LogError).items()) == [("upper", 5.5), ("lower", -5.25)]


def test_garbled_empty_or_missing_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("upper = five\n")
    with pytest.raises(LogError):
        read_figures(log, LogError)
    log.write_text("upper = nan\n")
    with pytest.raises(LogError):
        read_figures(log, LogError)
    log.write_text("nothing\n")
    with pytest.raises(LogError):
        read_figures(log, LogError)
    with pytest.raises(LogError):
        read_figures(tmp_path / "missing.log", LogError)
