import pytest

from ninecornercomp.wiring import WiringError, main, wiring


def test_total_and_ports():
    name, ports, total, on_port = wiring(open("tests/cases/wiring/two_caps.spice").read())
    assert (name, ports) == ("cell", ["a", "b", "vss"])
    assert total == pytest.approx(4.0)
    assert on_port == pytest.approx({"a": 4.0, "b": 1.5, "vss": 2.5})


@pytest.mark.parametrize("value, expected", [("2f", 2.0), ("0.002p", 2.0), ("2e-15", 2.0), ("2000a", 2.0)])
def test_units(value, expected):
    assert wiring(f".subckt c a\nC0 a 0 {value}\n.ends\n")[2] == pytest.approx(expected)


@pytest.mark.parametrize("text", [
    ".subckt c a\nC0 a 0 2x\n.ends\n", ".subckt c a\nC0 a 0\n.ends\n", "C0 a 0 2f\n",
    ".subckt c a\n.ends\n.subckt d a\n.ends\n"])
def test_garbled_fails(text):
    with pytest.raises(WiringError):
        wiring(text)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice")]) == 1
