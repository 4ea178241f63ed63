#!/usr/bin/env python3
"""Writes the trip sweeps' operating-point aid for the benches: benches/sweep_aid_{harness,top}.spice,
included by the decks, and benches/sweep_aid_{harness,top}.ngspice, sourced by their control
sections before trip_sweeps.ngspice.

    python3 benches/make_sweep_aid.py

Each node of the list hangs on sweep_aid_r (1e15 Ohm) to a node of its own, whose nodeset is
sweep_ns<k>. trip_sweeps.ngspice sets each sweep_ns<k> to its node's value at the last point of a
sweep and sweep_aid_r to 1 Ohm, so the next sweep, which starts at the same input, solves its
first point from nearly its own solution instead of by gmin stepping; afterwards it puts
sweep_aid_r back. Once the nodesets are released the far nodes hold nothing but the fixture's
1 TOhm shunt, so the resistors carry no current. The list holds the nets of the comparator and the
bench reference, named as the schematic and the extracted cells both name them: with only the
top-level nets the nominal circuit at ss, 125 C, 2.2 V still fell back to gmin stepping, and with
all but the bias cell's own nets it did not. A listed net that a netlist lacks stops the run.

At ss, 125 C, 2.2 V, 0 V (extracted cells) the fine sweep took 1835 to 2631 Newton iterations
with the aid against 7810 without, and a trip run 12.6 s against 23.9 s."""

from pathlib import Path

BENCHES = Path(__file__).resolve().parent

# nets of each cell instance of ninecornercomp, ports left out; of the bias only those that the
# plain-diode bias of make compare (compare/bias_diode.spice) has too, since the decks are shared
CELL_NETS = {
    "xbias": ["cgp", "nfeed_vbp", "nfeed_vbpc", "pfeed_vbn", "pfeed_vbnc", "rep_nsink", "rep_psrc", "vcn0"],
    "xpreamp": ["foldn", "foldp", "tail", "tsrc"],
    "xhysteresis": ["decn", "decp", "hold_1", "hold_2", "hold_3", "hold_4", "hold_5", "hold_6",
                    "hold_7", "hold_8", "hold_9", "hold_10", "hold_11", "pgate", "tail"],
    "xbuffer": ["mid"],
}
TOP_NETS = ["hold", "hout", "ioutn", "ioutp", "iref", "trimn", "trimp", "vbn", "vbnc", "vbp", "vbpc"]
REFERENCE_NETS = ["ga", "gb", "mid", "mida"]

# where the comparator and the reference sit in each kind of deck
LAYOUTS = {"harness": "xbench.", "top": ""}


def nodes(prefix):
    names = ["ibias", "out"] + [f"{prefix}xdut.{net}" for net in TOP_NETS]
    names += [f"{prefix}xdut.{cell}.{net}" for cell, nets in CELL_NETS.items() for net in nets]
    return names + [f"{prefix}xref.{net}" for net in REFERENCE_NETS]


def spice(names):
    lines = [f"* Written by benches/make_sweep_aid.py: the trip sweeps' operating-point aid, {len(names)} nodes",
             ".param sweep_aid_r=1e15"]
    lines += [".param " + " ".join(f"sweep_ns{k}=0" for k in range(start, min(start + 10, len(names))))
              for start in range(0, len(names), 10)]
    for k, name in enumerate(names):
        lines += [f"raid{k} {name} aid_held{k} {{sweep_aid_r}}", f".nodeset v(aid_held{k})={{sweep_ns{k}}}"]
    lines += [".save " + " ".join(f"v({name})" for name in names[start:start + 6])
              for start in range(0, len(names), 6)]
    return "\n".join(lines) + "\n"


def script(names):
    lines = ["*ng_script", "* Written by benches/make_sweep_aid.py: the nodes of the trip sweeps' operating-point aid,",
             "* in the order of their sweep_ns parameters", "set sweep_aid = ( " + " ".join(names) + " )"]
    return "\n".join(lines) + "\n"


def files():
    written = {}
    for layout, prefix in LAYOUTS.items():
        names = nodes(prefix)
        written[BENCHES / f"sweep_aid_{layout}.spice"] = spice(names)
        written[BENCHES / f"sweep_aid_{layout}.ngspice"] = script(names)
    return written


if __name__ == "__main__":
    for path, text in files().items():
        path.write_text(text)
        print(f"wrote {path.name}")
