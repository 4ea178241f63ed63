import importlib.util
import re

from test_measure import ROOT

spec = importlib.util.spec_from_file_location("make_sweep_aid", ROOT / "benches" / "make_sweep_aid.py")
make_sweep_aid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_sweep_aid)

CELLS = {"xbias": "bias", "xpreamp": "preamp", "xhysteresis": "hysteresis", "xbuffer": "buffer"}


def nets(path, cell):
    """Node names of the devices and instances of one subcircuit of a netlist."""
    text = path.read_text()
    body = re.search(rf"^\.subckt {cell} (.*?)^\.ends", text, re.S | re.M).group(1)
    found = set()
    for line in body.splitlines():
        if line[:1].lower() in ("x", "m", "r", "c"):
            found.update(word for word in line.split()[1:] if "=" not in word)
    return found


def test_committed_files_are_the_generators():
    for path, text in make_sweep_aid.files().items():
        assert path.read_text() == text, f"{path.name} differs from benches/make_sweep_aid.py's output"


def test_every_listed_net_is_in_its_cell():
    for instance, listed in make_sweep_aid.CELL_NETS.items():
        cell = CELLS[instance]
        present = nets(ROOT / "cells" / f"{cell}.spice", cell)
        assert set(listed) <= present, f"{cell}: {sorted(set(listed) - present)} not in cells/{cell}.spice"


def test_bias_nets_are_in_the_compared_bias_too():
    present = nets(ROOT / "compare" / "bias_diode.spice", "bias")
    assert set(make_sweep_aid.CELL_NETS["xbias"]) <= present


def test_nodes_and_parameters_line_up():
    names = make_sweep_aid.nodes("xbench.")
    text = make_sweep_aid.spice(names)
    assert len(names) == len(set(names))
    for k, name in enumerate(names):
        assert f"raid{k} {name} aid_held{k} {{sweep_aid_r}}" in text
        assert f".nodeset v(aid_held{k})={{sweep_ns{k}}}" in text
        assert re.search(rf"\bsweep_ns{k}=0\b", text)
    assert make_sweep_aid.script(names).splitlines()[-1] == "set sweep_aid = ( " + " ".join(names) + " )"
