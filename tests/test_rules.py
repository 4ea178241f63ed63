import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

# a tie and a Metal1 scrap far from everything, so each drawing has the layers every cell must have
BASE = [(ACTIV, (-200, -200, -199, -199)), (PSD, (-200.5, -200.5, -198.5, -198.5)),
        (METAL1, (-200, -195, -199.8, -194.8))]


def draw(path, shapes, base=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in (BASE if base else []) + shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


@pytest.fixture
def run(tmp_path, capsys):
    def run(shapes, base=True):
        path = draw(tmp_path / "cell.gds", shapes, base)
        code = rules.main([str(path)])
        captured = capsys.readouterr()
        lines = {line.split()[0]: line for line in captured.out.splitlines()[1:]}
        return code, lines, captured.err
    return run


def figure(line, label):
    return float(re.search(label + r" ([0-9.]+)", line).group(1))


def violations(line):
    return int(re.search(r"(\d+) violations?,", line).group(1))


# LU.b

@pytest.mark.parametrize("distance, code, verdict", [(19.5, 0, "pass"), (20.5, 1, "fail")])
def test_tie_distance_at_limit(run, distance, code, verdict):
    status, lines, _ = run(tie(0, 0, 1, 10) + nplus(1 + distance - 0.5, 0, 1 + distance, 10))
    assert status == code
    assert figure(lines["LU.b"], "tie") == pytest.approx(distance, abs=0.011)
    assert lines["LU.b"].endswith(verdict)


def test_tie_distance_is_euclidean(run):
    # far corner (5, 6) against tie corner (1, 1): 6.40, where Chebyshev gives 5 and Manhattan 9
    status, lines, _ = run(tie(0, 0, 1, 1) + nplus(4, 5, 5, 6))
    assert status == 0
    assert figure(lines["LU.b"], "tie") == pytest.approx(41 ** 0.5, abs=0.011)


def test_tie_ring_around_nplus(run):
    # The centre of the ring's 28 um opening is 14 um from every side.
    ring = tie(0, 0, 30, 1) + tie(0, 29, 30, 30) + tie(0, 0, 1, 30) + tie(29, 0, 30, 30)
    status, lines, _ = run(ring + nplus(10, 10, 20, 20))
    assert status == 0
    assert figure(lines["LU.b"], "tie") == pytest.approx(14.0, abs=0.011)


@pytest.mark.parametrize("near, far", [(8, 12), (12, 8)])
def test_tie_distance_takes_worst_area(run, near, far):
    shapes = tie(0, 0, 1, 10) + nplus(-near, 0, 0.5 - near, 10) + nplus(1 + far - 0.5, 0, 1 + far, 10)
    status, lines, _ = run(shapes)
    assert status == 0
    assert figure(lines["LU.b"], "tie") == pytest.approx(max(near, far), abs=0.011)


def test_nplus_in_nwell_and_tie_in_nwell_ignored(run):
    shapes = (tie(0, 0, 1, 10) + nplus(5, 0, 6, 10)
              + nplus(60, 0, 61, 10) + [(NWELL, (55, -5, 70, 15))]
              + tie(8, 0, 9, 10) + [(NWELL, (7, -5, 10, 15))])
    status, lines, _ = run(shapes)
    assert status == 0
    assert figure(lines["LU.b"], "tie") == pytest.approx(5.0, abs=0.011)


def test_no_nplus_said_plainly(run):
    status, lines, _ = run(tie(0, 0, 1, 1))
    assert status == 0
    assert "no N+ Activ outside NWell" in lines["LU.b"]


def test_nplus_without_tie_fails(run):
    shapes = [(ACTIV, (0, 0, 1, 1)), (METAL1, (0, 0, 1, 1)), (PSD, (50, 50, 51, 51))]
    status, lines, _ = run(shapes, base=False)
    assert status == 1
    assert "no substrate tie" in lines["LU.b"]


# Wide-metal spacing

def pair(layer, width, space, run_length, offset=0.0, other_width=0.16):
    """A wide line and a neighbour beside it, overlapping by run_length."""
    return [(layer, (0, 0, width, run_length)),
            (layer, (width + space, offset, width + space + other_width, offset + run_length))]


@pytest.mark.parametrize("space, code, count", [(0.21, 1, 1), (0.23, 0, 0)])
def test_metal1_wide_space(run, space, code, count):
    status, lines, _ = run(pair(METAL1, 0.31, space, 1.5))
    assert status == code
    assert violations(lines["M1.e"]) == count
    assert figure(lines["M1.e"], "least space") == pytest.approx(space, abs=0.0011)


def test_metal1_narrow_line_not_wide(run):
    status, lines, _ = run(pair(METAL1, 0.29, 0.21, 1.5))
    assert status == 0
    assert lines["M1.e"].endswith("no such line, rule does not apply")


def test_metal1_short_run_not_under_rule(run):
    status, lines, _ = run(pair(METAL1, 0.31, 0.21, 1.5, offset=0.6))
    assert status == 0
    assert "0 violations" in lines["M1.e"]


def test_wide_stretch_shorter_than_run(run):
    # One straight edge 1.5 um long, but only 0.8 um of it bounds the 0.31 um wide part.
    shapes = [(METAL1, (0, 0, 0.31, 0.8)), (METAL1, (0.15, 0, 0.31, 1.5)), (METAL1, (0.52, 0, 0.68, 1.5))]
    status, lines, _ = run(shapes)
    assert status == 0
    assert "0 violations" in lines["M1.e"]


def test_two_wide_lines_one_violation(run):
    status, lines, _ = run(pair(METAL1, 0.31, 0.21, 1.5, other_width=0.31))
    assert status == 1
    assert violations(lines["M1.e"]) == 1


def test_violations_counted_apart(run):
    shapes = pair(METAL1, 0.31, 0.21, 1.5) + [(METAL1, (-0.2 - 0.16, 0, -0.2, 1.5))]
    status, lines, _ = run(shapes)
    assert status == 1
    assert violations(lines["M1.e"]) == 2
    assert figure(lines["M1.e"], "least space") == pytest.approx(0.20, abs=0.0011)


@pytest.mark.parametrize("space, code, count", [(0.23, 1, 1), (0.25, 0, 0)])
def test_metal2_wide_space(run, space, code, count):
    status, lines, _ = run(pair(METAL2, 0.4, space, 1.5))
    assert status == code
    assert violations(lines["M2.e"]) == count
    assert figure(lines["M2.e"], "least space") == pytest.approx(space, abs=0.0011)
    assert lines["M1.e"].endswith("no such line, rule does not apply")


def test_width_threshold_per_metal(run):
    # 0.35 um is wide on Metal1 and not on Metal2
    status, lines, _ = run(pair(METAL1, 0.35, 0.23, 1.5) + pair(METAL2, 0.35, 0.23, 1.5))
    assert status == 0
    assert "0 violations" in lines["M1.e"]
    assert lines["M2.e"].endswith("no such line, rule does not apply")


@pytest.mark.parametrize("layer, name", [(METAL1, "M1"), (METAL3, "M3")])
@pytest.mark.parametrize("space, code, count", [(0.55, 1, 1), (0.65, 0, 0)])
def test_very_wide_space(run, layer, name, space, code, count):
    status, lines, _ = run(pair(layer, 10.5, space, 10.5))
    assert status == code
    assert violations(lines[f"{name}.f"]) == count
    assert figure(lines[f"{name}.f"], "least space") == pytest.approx(space, abs=0.0011)
    assert "0 violations" in lines[f"{name}.e"]


def test_very_wide_short_run_not_under_rule(run):
    status, lines, _ = run(pair(METAL1, 10.5, 0.55, 10.5, offset=1.0))
    assert status == 0
    assert "0 violations" in lines["M1.f"]


def test_very_wide_narrow_line_not_under_rule(run):
    status, lines, _ = run(pair(METAL1, 9.5, 0.55, 10.5))
    assert status == 0
    assert lines["M1.f"].endswith("no such line, rule does not apply")


@pytest.mark.parametrize("space, code, count", [(4.9, 1, 1), (5.1, 0, 0)])
def test_topmetal2_space(run, space, code, count):
    status, lines, _ = run(pair(TOPMETAL2, 5.5, space, 55, other_width=2.0))
    assert status == code
    assert violations(lines["TM2.bR"]) == count
    assert figure(lines["TM2.bR"], "least space") == pytest.approx(space, abs=0.0011)


def test_topmetal2_narrow_line_not_under_rule(run):
    status, lines, _ = run(pair(TOPMETAL2, 4.5, 4.9, 55, other_width=2.0))
    assert status == 0
    assert lines["TM2.bR"].endswith("no such line, rule does not apply")


def test_topmetal2_short_run_not_under_rule(run):
    status, lines, _ = run(pair(TOPMETAL2, 5.5, 4.9, 55, offset=10, other_width=2.0))
    assert status == 0
    assert "0 violations" in lines["TM2.bR"]


# Inputs

def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert rules.main([str(path)]) == 2
    assert "unreadable" in capsys.readouterr().err


def test_no_top_cell(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert rules.main([str(path)]) == 2
    assert "no top cell" in capsys.readouterr().err


def test_missing_layer_named(tmp_path, capsys):
    path = draw(tmp_path / "metal.gds", [(METAL1, (0, 0, 1, 1))], base=False)
    assert rules.main([str(path)]) == 2
    error = capsys.readouterr().err
    assert "Activ (1/0)" in error and "pSD (14/0)" in error and "Metal1" not in error


def test_command_line_fails_on_any_bad_file(tmp_path):
    good = draw(tmp_path / "good.gds", tie(0, 0, 1, 10) + nplus(5, 0, 6, 10))
    result = subprocess.run([sys.executable, str(SCRIPT), str(good), str(tmp_path / "absent.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "LU.b    worst N+ to substrate tie 5.00" in result.stdout
    assert "absent.gds: no such file" in result.stderr
