"""Device sizes of the netlists against the valid range of the kit's sg13_hv models."""

import sys
from pathlib import Path

# From the header of the kit's MOS corner library for sg13_hv; W is a finger's width
LENGTH_UM = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
FINGER_WIDTH_UM = (0.30, 10.0)


class SizeError(Exception):
    pass


def microns(text, line):
    if not text.endswith("u"):
        raise SizeError(f"can't read the size '{text}' in '{line}'")
    try:
        return float(text[:-1])
    except ValueError:
        raise SizeError(f"can't read the size '{text}' in '{line}'") from None


def out_of_range(text):
    """Lines of a netlist whose sg13_hv device lies outside the model's range, with the reason."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or words[0].startswith("*") or words[5] not in LENGTH_UM:
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in values or "l" not in values:
            raise SizeError(f"no w or l in '{line}'")
        length = microns(values["l"], line)
        fingers = int(values.get("ng", "1"))
        width = microns(values["w"], line) / fingers
        low, high = LENGTH_UM[words[5]]
        if not low <= length <= high:
            found.append(f"{words[0]}: L = {length} um outside {low} to {high} um")
        if not FINGER_WIDTH_UM[0] <= width <= FINGER_WIDTH_UM[1]:
            found.append(f"{words[0]}: finger W = {width:g} um outside {FINGER_WIDTH_UM[0]} to "
                         f"{FINGER_WIDTH_UM[1]} um")
    return found


def main(paths):
    if not paths:
        print("usage: python -m ninecornercomp.lengths NETLIST ...", file=sys.stderr)
        return 2
    problems = []
    for path in paths:
        try:
            problems += [f"{path}: {item}" for item in out_of_range(Path(path).read_text())]
        except (OSError, SizeError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 1
    print("\n".join(problems) if problems else f"every sg13_hv device of {len(paths)} netlists is in range")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
