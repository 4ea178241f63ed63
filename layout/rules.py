"""Latch-up tie distance (LU.b) and wide-metal spacing (M1.e/f, Mn.e/f, TM2.bR) of drawn cells."""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
LAYER_NAMES = {ACTIV: "Activ", PSD: "pSD", **{layer: name for name, layer in METALS.items()}}

# A cell drawn from the kit's transistor PCells always has these, so their absence means a broken file.
REQUIRED = (ACTIV, PSD, METALS["Metal1"])

LU_B_LIMIT = 20.0

# name, metal, width and run the line must exceed, least space
SPACING_RULES = (
    [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
    + [rule for n in range(2, 6) for rule in ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                                              (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60))]
    + [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)])

# Spaces up to this many times the rule value are searched, to report the smallest one that passes.
SEARCH_FACTOR = 3

CIRCLE_POINTS = 128


class InputError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: no top cell")
    if len(tops) > 1:
        raise InputError(f"{path}: several top cells ({', '.join(cell.name for cell in tops)})")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    # The vertices lie on the circle with one on each axis. The sum is then exact along x and y and
    # a hair short elsewhere, so the distance found errs towards the larger value.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def uncovered(nplus, ties, distance):
    if distance <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(distance))


def tie_distance(nplus, ties, dbu):
    """Largest distance in um from a point of nplus to the nearest tie, and where it is."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    if uncovered(nplus, ties, 0).is_empty():
        return 0.0, nplus.bbox().center()
    while high - low > max(1, round(0.005 / dbu)):
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    where = uncovered(nplus, ties, low).bbox().center()
    return high * dbu, where


def check_latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    outside_wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK) - outside_wells).merged()
    ties = (activ & psd) - outside_wells

    if nplus.is_empty():
        return "LU.b    no N+ Activ outside NWell, rule does not apply", True
    if ties.is_empty():
        return ("LU.b    N+ Activ outside NWell but no substrate tie (Activ and pSD outside NWell): "
                "fail"), False
    distance, where = tie_distance(nplus, ties, dbu)
    passed = distance <= LU_B_LIMIT
    return (f"LU.b    worst N+ to substrate tie {distance:.3f} um at ({where.x * dbu:.2f}, "
            f"{where.y * dbu:.2f}), limit {LU_B_LIMIT:.2f} um: {'pass' if passed else 'fail'}"), passed


def projection(edge, onto):
    """Length of edge projected onto the line of onto, within onto's extent."""
    direction = onto.d()
    length = direction.abs()
    along = [((point - onto.p1).x * direction.x + (point - onto.p1).y * direction.y) / length
             for point in (edge.p1, edge.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def beside_wide(pair, boundary, run):
    # Only the stretch of an edge that bounds a wide part counts towards the parallel run.
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges([edge]) & boundary).each():
            if projection(part, other) > run:
                return True
    return False


def check_spacing(layout, top, rule):
    name, metal, width, run, space = rule
    dbu = layout.dbu
    lines = region(layout, top, METALS[metal])
    label = f"{name:<7} {metal} wider than {width:.2f} um, run over {run:.2f} um"

    # Opening by half the width keeps only the parts wider than it.
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return f"{label}: no such line, rule does not apply", True

    search = round(SEARCH_FACTOR * space / dbu)
    boundary = wide.edges()
    pairs = [pair for pair in lines.space_check(search, min_projection=round(run / dbu) + 1).each()
             if beside_wide(pair, boundary, run / dbu)]
    if not pairs:
        return f"{label}: 0 violations, no space under {SEARCH_FACTOR * space:.2f} um: pass", True
    least = min(pair.distance() for pair in pairs) * dbu
    limit = round(space / dbu)
    markers = db.Region()
    for pair in pairs:
        if pair.distance() < limit:
            markers.insert(pair.polygon(1))
    violations = markers.merged().count()
    passed = violations == 0
    plural = "" if violations == 1 else "s"
    return (f"{label}: {violations} violation{plural}, least space {least:.3f} um, "
            f"limit {space:.2f} um: {'pass' if passed else 'fail'}"), passed


def check(path):
    layout, top = load(path)
    missing = [f"{LAYER_NAMES[layer]} ({layer[0]}/{layer[1]})" for layer in REQUIRED
               if region(layout, top, layer).is_empty()]
    if missing:
        raise InputError(f"{path}: no shapes on {', '.join(missing)}")
    print(f"{path} (top cell {top.name})")
    passed = True
    results = [check_latchup(layout, top)] + [check_spacing(layout, top, rule) for rule in SPACING_RULES]
    for line, ok in results:
        print(f"  {line}")
        passed = passed and ok
    return passed


def main(paths):
    if not paths:
        print("usage: rules.py GDS...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            if not check(path):
                status = max(status, 1)
        except InputError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
