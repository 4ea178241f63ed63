"""Drawn sizes of the sg13_hv devices in the cells' netlists."""

import re
from dataclasses import dataclass
from pathlib import Path

from ninecornercomp.lengths import LENGTH_UM, SizeError, microns


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    w: float
    l: float
    fingers: int

    @property
    def ratio(self):
        return self.w / self.l


def read(path):
    """Every sg13_hv device of a netlist, by subcircuit and then by instance name."""
    cells = {}
    cell = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or words[1] in cells:
                raise SizeError(f"{path}: can't read the subcircuit line '{line}'")
            cell = cells[words[1]] = {}
        elif keyword == ".ends":
            cell = None
        elif len(words) >= 6 and words[5] in LENGTH_UM:
            if cell is None:
                raise SizeError(f"{path}: '{line}' is outside a subcircuit")
            if words[0] in cell:
                raise SizeError(f"{path}: {words[0]} appears twice")
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in values or "l" not in values:
                raise SizeError(f"{path}: no w or l in '{line}'")
            try:
                fingers = int(values.get("ng", "1"))
            except ValueError:
                raise SizeError(f"{path}: can't read ng in '{line}'") from None
            cell[words[0]] = Mos(words[0], words[1], words[2], words[3], words[5],
                                 microns(values["w"], line), microns(values["l"], line), fingers)
    return cells


def stack(units):
    """Series units with one gate, each source on the next unit's drain, as one device of the
    units' W and their summed L."""
    first = units[0]
    for upper, lower in zip(units, units[1:]):
        if (lower.w, lower.fingers, lower.model, lower.gate) != (first.w, first.fingers, first.model, first.gate):
            raise SizeError(f"{lower.name} differs from {first.name} in W, fingers, model or gate")
        if upper.source != lower.drain:
            raise SizeError(f"{upper.name} source {upper.source} is not {lower.name} drain {lower.drain}")
    return Mos(first.name.rsplit("_", 1)[0], first.drain, first.gate, units[-1].source, first.model,
               first.w, sum(unit.l for unit in units), first.fingers)


def device(path, cell, name):
    """Device name of subcircuit cell, or the stack of its series units name_1, name_2, ..."""
    cells = read(path)
    if cell not in cells:
        raise SizeError(f"{path}: no subcircuit {cell}")
    devices = cells[cell]
    if name in devices:
        return devices[name]

    # series units
    pattern = re.compile(re.escape(name) + r"_(\d+)$")
    numbers = sorted(int(match[1]) for match in map(pattern.match, devices) if match)
    if not numbers:
        raise SizeError(f"{path}: no device {name} or {name}_1 in {cell}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise SizeError(f"{path}: the units of {name} are numbered {numbers}, not 1 to {len(numbers)}")
    return stack([devices[f"{name}_{number}"] for number in numbers])
