"""Wiring capacitance of an extracted cell: the total, and the share on each port."""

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


def wiring(text):
    """Cell name, ports, total wiring capacitance in fF and each port's capacitance in fF."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [words for words in lines if words[0].lower() == ".subckt"]
    if len(heads) != 1 or len(heads[0]) < 2:
        raise WiringError("expected exactly one .subckt")
    name, ports = heads[0][1], heads[0][2:]
    total, on_port = 0.0, {port: 0.0 for port in ports}
    for words in lines:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"can't read '{' '.join(words)}'")
        value = farads(words[3]) * 1e15
        total += value
        for node in set(words[1:3]):
            if node in on_port:
                on_port[node] += value
    return name, ports, total, on_port


def main(paths):
    if not paths:
        print("usage: python -m ninecornercomp.wiring EXTRACTED_NETLIST ...", file=sys.stderr)
        return 2
    for path in paths:
        try:
            name, ports, total, on_port = wiring(Path(path).read_text())
        except (OSError, WiringError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 1
        shares = ", ".join(f"{port} {on_port[port]:.1f}" for port in ports)
        print(f"{name}: wiring {total:.1f} fF in all; on each port, fF: {shares}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
