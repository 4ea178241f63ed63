import pytest

from ninecornercomp import margins


def write_run(folder, point, text):
    run = folder / point
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_least_and_largest_in_either_order(tmp_path):
    for first, second in (("a", "b"), ("b", "a")):
        folder = tmp_path / first
        write_run(folder, first, "Doing op\nbalance_sink = 120.5\nsteer_casc = -40\n")
        write_run(folder, second, "balance_sink = 98.25\nsteer_casc = 300\n")
        rows = {name: (least, where, largest) for name, least, where, largest in
                margins.summary(margins.read_runs(folder))}
        assert rows["balance_sink"] == (98.25, second, 120.5)
        assert rows["steer_casc"] == (-40, first, 300)


def test_where_names_the_point_of_the_least(tmp_path):
    write_run(tmp_path, "hot", "sink = 150\n")
    write_run(tmp_path, "cold", "sink = 95\n")
    (name, least, where, largest), = margins.summary(margins.read_runs(tmp_path))
    assert (least, where, largest) == (95, "cold", 150)


@pytest.mark.parametrize("text", ["", "sink = fast\n", "sink = nan\n"])
def test_garbled_log_fails(tmp_path, text):
    write_run(tmp_path, "point", text)
    with pytest.raises(margins.MarginsError):
        margins.read_runs(tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(margins.MarginsError):
        margins.read_runs(tmp_path)


def test_a_figure_missing_in_one_run_fails(tmp_path):
    write_run(tmp_path, "a", "sink = 1\ncasc = 2\n")
    write_run(tmp_path, "b", "sink = 1\n")
    with pytest.raises(margins.MarginsError):
        margins.read_runs(tmp_path)
