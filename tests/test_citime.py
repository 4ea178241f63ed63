import shutil
from pathlib import Path

import pytest

from ninecornercomp import citime
from ninecornercomp.citime import CITimeError

CASES = Path(__file__).parent / "cases" / "citime"
TREE = CASES / "tree"
RUNS = TREE / "signoff" / "buffer" / "spec" / "buffer_delay"


def arguments(time="ci_time.txt", build=TREE, pending="pending"):
    return ["--build", str(build), "--time", str(CASES / time), "--signoff", str(CASES / "signoff"),
            "--pending", str(CASES / pending)]


def test_two_runs_sum_to_their_total():
    checks, benches = citime.configuration_times(TREE, "buffer")
    assert benches == [("spec", "buffer_delay", 2, pytest.approx(4.0)),
                       ("faults", "buffer_delay", 1, pytest.approx(0.75))]
    assert ("drc", "pass", 20.9) in checks
    assert ("lock", "n/a", 0.0) in checks


def test_unequal_runs_in_either_order(tmp_path):
    for first, second in (("tt", "ss_cold"), ("ss_cold", "tt")):
        spec = tmp_path / first / "spec"
        for folder, source in (("a", first), ("b", second)):
            (spec / "buffer_delay" / folder).mkdir(parents=True)
            shutil.copy(RUNS / source / "run.log", spec / "buffer_delay" / folder)
        assert citime.bench_times(tmp_path / first) == [("spec", "buffer_delay", 2, pytest.approx(4.0))]
        assert citime.run_seconds(spec / "buffer_delay" / "a") == (1.5 if first == "tt" else 2.5)


def test_user_and_system_in_either_order(tmp_path):
    text = (CASES / "ci_time.txt").read_text()
    swapped = tmp_path / "ci_time.txt"
    swapped.write_text(text.replace("User time (seconds): 5400.25", "User time (seconds): 1299.75")
                       .replace("System time (seconds): 1299.75", "System time (seconds): 5400.25"))
    for path, user, system in ((CASES / "ci_time.txt", 5400.25, 1299.75), (swapped, 1299.75, 5400.25)):
        record = citime.read_ci_time(path)
        assert (record["user"], record["system"]) == (user, system)
        assert record["wall"] == pytest.approx(27 * 60 + 3.5)
        assert record["command"] == "make test"
        table, over = citime.table(record, [])
        assert f"| CI | user CPU | | {user:.1f} |" in table
        assert f"| CI | system CPU | | {system:.1f} |" in table
        assert "| CI | user + system CPU | | 6700.0 | within the limit of 9000 s |" in table
        assert not over


def test_command_bench_sums_its_decks_logs():
    assert citime.run_seconds(CASES / "model" / "tt") == pytest.approx(2.0)


def test_table_of_a_run(capsys):
    assert citime.main(arguments()) == 0
    table = capsys.readouterr().out
    assert "| CI | `make test` wall | | 1623.5 | exit status 0 |" in table
    assert "| buffer | check spec | | 23.7 | pass, signoff's time |" in table
    assert "| buffer | bench buffer_delay, spec runs | 2 | 4.0 | simulation time |" in table
    assert "| buffer | bench buffer_delay, faults runs | 1 | 0.8 | simulation time |" in table
    assert "check lock" not in table


def test_cpu_over_the_limit_is_reported(capsys):
    assert citime.main(arguments("ci_time_over.txt")) == citime.OVER
    output = capsys.readouterr()
    assert "| CI | user + system CPU | | 9200.5 | over the limit of 9000 s |" in output.out
    assert "| CI | `make test` wall | | 7510.0 | exit status 2 |" in output.out
    assert "9200.5 CPU seconds, over the limit of 9000 s" in output.err


def test_cpu_over_the_limit_listed_as_pending_passes(capsys):
    assert citime.main(arguments("ci_time_over.txt", pending="pending_ci_time")) == 0
    output = capsys.readouterr()
    assert "| CI | user + system CPU | | 9200.5 | over the limit of 9000 s |" in output.out
    assert "listed as ci_time" in output.err


def test_missing_pending_list_fails(capsys):
    assert citime.main(arguments(pending="no_such_pending")) == citime.UNREADABLE


def test_missing_files_fail(tmp_path, capsys):
    with pytest.raises(CITimeError, match="cannot read"):
        citime.read_ci_time(CASES / "absent.txt")
    with pytest.raises(CITimeError, match="report.json: cannot read"):
        citime.configuration_times(tmp_path, "buffer")
    assert citime.main(arguments(build=tmp_path)) == citime.UNREADABLE
    assert "report.json: cannot read" in capsys.readouterr().err


def test_report_without_checks_fails(tmp_path):
    folder = tmp_path / "signoff" / "buffer"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "report_no_checks.json", folder / "report.json")
    with pytest.raises(CITimeError, match="no checks section"):
        citime.configuration_times(tmp_path, "buffer")


def test_garbled_time_lines_fail():
    with pytest.raises(CITimeError, match="system time is not a number"):
        citime.read_ci_time(CASES / "ci_time_garbled.txt")
    with pytest.raises(CITimeError, match="no 'Elapsed"):
        citime.read_ci_time(CASES / "ci_time_no_wall.txt")
    with pytest.raises(CITimeError, match="unreadable time line"):
        citime.run_seconds(CASES / "bench_garbled" / "tt")


def test_log_without_a_time_line_fails():
    with pytest.raises(CITimeError, match="without a time line"):
        citime.run_seconds(CASES / "bench_untimed" / "tt")


def test_limits_files_are_not_configurations():
    assert citime.configuration_names(CASES / "signoff") == ["buffer"]
