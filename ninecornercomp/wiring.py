"""Wiring capacitance of an extracted cell: the total, and the share on each port and named net."""

import argparse
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


class WiringError(Exception):
    pass


def farads(text):
    try:
        if text[-1].lower() in SUFFIX:
            return float(text[:-1]) * SUFFIX[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise WiringError(f"can't read the capacitance '{text}'") from None


def wiring(text, nets=()):
    """Cell name, ports, total wiring capacitance in fF and the capacitance in fF on each port and
    on each of the named inner nets, every one of which must be in the netlist."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [words for words in lines if words[0].lower() == ".subckt"]
    if len(heads) != 1 or len(heads[0]) < 2:
        raise WiringError("expected exactly one .subckt")
    name, ports = heads[0][1], heads[0][2:]
    total, on_port = 0.0, {port: 0.0 for port in ports}
    on_port.update({net: 0.0 for net in nets})
    seen = set()
    for words in lines:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"can't read '{' '.join(words)}'")
        value = farads(words[3]) * 1e15
        total += value
        for node in set(words[1:3]):
            seen.add(node)
            if node in on_port:
                on_port[node] += value
    missing = [net for net in nets if net not in seen]
    if missing:
        raise WiringError(f"no capacitor on the net{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    return name, ports, total, on_port


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m ninecornercomp.wiring")
    parser.add_argument("paths", nargs="+", metavar="EXTRACTED_NETLIST")
    parser.add_argument("--nets", default="", metavar="NET,...",
                        help="inner nets whose capacitance is printed too, where a cell has them")
    options = parser.parse_args(argv)
    named = [net for net in options.nets.split(",") if net]
    for path in options.paths:
        try:
            text = Path(path).read_text()
            nets = [net for net in named if net in text.split()]
            name, ports, total, on_port = wiring(text, nets)
        except (OSError, WiringError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 1
        shares = ", ".join(f"{net} {on_port[net]:.1f}" for net in ports + nets)
        print(f"{name}: wiring {total:.1f} fF in all; on each port and named net, fF: {shares}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
