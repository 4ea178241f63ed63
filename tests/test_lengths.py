import glob

import pytest

from ninecornercomp.lengths import SizeError, main, out_of_range


def test_cells_in_range():
    assert main(sorted(glob.glob("cells/*.spice")) + ["benches/fixture.spice"]) == 0


def test_long_nmos_flagged():
    found = out_of_range("xm7n a b c d sg13_hv_nmos w=1u l=24u ng=1\n")
    assert found == ["xm7n: L = 24.0 um outside 0.45 to 10.0 um"]


@pytest.mark.parametrize("model, length, flagged", [
    ("sg13_hv_nmos", "0.45u", False), ("sg13_hv_nmos", "0.4u", True),
    ("sg13_hv_pmos", "0.4u", False), ("sg13_hv_pmos", "10u", False), ("sg13_hv_pmos", "10.5u", True),
])
def test_length_limits_per_model(model, length, flagged):
    assert bool(out_of_range(f"x1 a b c d {model} w=1u l={length}\n")) == flagged


def test_finger_width_is_total_over_fingers():
    assert out_of_range("x1 a b c d sg13_hv_nmos w=86.4u l=6u ng=12\n") == []
    assert out_of_range("x1 a b c d sg13_hv_nmos w=86.4u l=6u ng=8\n") == [
        "x1: finger W = 10.8 um outside 0.3 to 10.0 um"]


def test_comments_and_other_devices_ignored():
    assert out_of_range("* x1 a b c d sg13_hv_nmos w=1u l=24u\nxc a b cparasitic c=5f\n") == []


@pytest.mark.parametrize("line", [
    "x1 a b c d sg13_hv_nmos w=1u l=24\n", "x1 a b c d sg13_hv_nmos w=1u\n", "x1 a b c d sg13_hv_nmos w=1u l=xu\n"])
def test_garbled_size_fails(line):
    with pytest.raises(SizeError):
        out_of_range(line)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice")]) == 1
