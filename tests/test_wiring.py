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


def test_named_inner_net():
    text = ".subckt cell a\nC0 a x 2f\nC1 x 0 1.5f\nC2 a 0 1f\n.ends\n"
    on_net = wiring(text, ["x"])[3]
    assert on_net == pytest.approx({"a": 3.0, "x": 3.5})


def test_named_net_without_a_capacitor_fails():
    with pytest.raises(WiringError, match="no capacitor on the net y"):
        wiring(".subckt cell a\nC0 a 0 2f\n.ends\n", ["y"])


def test_command_line_prints_named_nets(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a\nC0 a decp 2f\nC1 decp 0 1f\n.ends\n")
    assert main([str(path), "--nets", "decp,decn"]) == 0
    assert "a 2.0, decp 3.0" in capsys.readouterr().out


def test_command_line_without_a_netlist_fails():
    with pytest.raises(SystemExit):
        main([])
