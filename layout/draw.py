# Draws the bias, preamp, hysteresis and buffer cells from the kit's PCells, with sizes read from cells/*.spice.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py [-rd cells=bias]

import fnmatch
import os
import re

import pya

GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)

UNIT_GAP = 0.5
TAP_GAP = 1.0
# The bias lines are quiet, so the preamp spreads its tracks against coupling, and the buffer too,
# whose small first inverter drives mid beside in. The decision nodes' capacitance sets the
# decision stage's speed, so the hysteresis cell keeps the least pitch.
TRACK_PITCH = {"bias": 0.6, "preamp": 1.0, "hysteresis": 0.6, "buffer": 1.0}
TRACK_WIDTH = 0.3
TRUNK_PITCH = {"bias": 0.7, "preamp": 1.0, "hysteresis": 0.7, "buffer": 1.0}
# Compact cells: their rows end at the trunks, so that a narrow row's tracks stay short; a unit's
# terminals on the row's rail join the tie strip below it, which is joined at its right end, so that
# the rail takes no track along the row; and matched nets' tracks are mirrored about the others.
COMPACT = {"hysteresis", "buffer"}
TRUNK_WIDTH = 0.26
ROW_GAP = 2.0

# Every unit is a single-finger PCell, so columns and gate sit at fixed offsets from its left edge.
COLUMN = 0.07
COLUMN_WIDTH = 0.16
GATE_START = 0.34
# Devices drawn as units of two fingers on one shared drain, which halves the drain diffusion on their
# output node. (The hysteresis cell's one-finger diode loads, drawn as two fingers of half their width,
# lost on their longer row's wiring what they gained in diffusion.)
PAIRED = {"preamp": {"xcasp", "xcasn"}}
# Fingers of one unit stand at this pitch beyond their length.
FINGER_GAP = 0.38
# A MIM capacitor's bottom plate (Metal5) overlaps its MIM by this much on each side, and its top
# plate's TopMetal1 tab reaches this far above the bottom plate.
PLATE_MARGIN = 0.6
CAP_RISE = 2.02


def micron(text):
    found = re.fullmatch(r"([0-9.]+)u", text)
    if not found:
        raise ValueError(f"can't read the size '{text}'")
    return float(found.group(1))


def read_cell(cell):
    text = open(f"cells/{cell}.spice").read()
    found = re.search(rf"^\.subckt {cell} ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    ports, devices = found.group(1).split(), {}
    for line in found.group(2).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) == 6 and words[3] == "cap_cmim":
            name, plus, minus, model = words[:4]
            values = dict(word.split("=") for word in words[4:])
            devices[name] = dict(model=model, nets=(plus, minus), body=None,
                                 w=micron(values["w"]), l=micron(values["l"]), units=1, fingers=1)
            continue
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        if (len(words) < 6 or words[5] not in ("sg13_hv_nmos", "sg13_hv_pmos")
                or len(values) != len(words) - 6 or not {"w", "l"} <= set(values) <= {"w", "l", "ng"}):
            raise ValueError(f"cells/{cell}.spice: can't draw '{line}'")
        name, drain, gate, source, body, model = words[:6]
        fingers = int(values.get("ng", "1"))
        paired = name in PAIRED.get(cell, ())
        width = round(micron(values["w"]) / fingers, 4)
        if abs(width * 100 - round(width * 100)) > 1e-6:
            raise ValueError(f"{name}: finger width {width} um is no multiple of 10 nm")
        if paired and fingers % 2:
            raise ValueError(f"{name}: {fingers} fingers don't make pairs")
        devices[name] = dict(model=model, nets=(source, gate, drain), body=body, w=width, l=micron(values["l"]),
                             units=fingers // 2 if paired else fingers, fingers=2 if paired else 1)
    return ports, devices


# Unit orders

def names(devices, *patterns):
    return [name for pattern in patterns for name in devices if fnmatch.fnmatchcase(name, pattern)]


def line(devices, *patterns):
    return [name for name in names(devices, *patterns) for _ in range(devices[name]["units"])]


def spread(devices, *patterns):
    units = [((index + 0.5) / devices[name]["units"], order, name)
             for order, name in enumerate(names(devices, *patterns)) for index in range(devices[name]["units"])]
    return [name for _, _, name in sorted(units)]


def around(devices, outer, inner):
    """The units of outer split about inner (a pattern, or a list of units)."""
    ring = line(devices, outer)
    inner = line(devices, inner) if isinstance(inner, str) else inner
    return ring[:len(ring) // 2] + inner + ring[len(ring) // 2:]


def centroid(devices, first, second, flip):
    """One of two rows of ABBA (flip: BAAB), which together hold both devices' units."""
    count = devices[first]["units"]
    assert devices[second]["units"] == count, f"{first} and {second} differ in units"
    pair = (second, first) if flip else (first, second)
    return [pair[0] if index % 4 in (0, 3) else pair[1] for index in range(count)]


def interleave(devices, *pairs):
    """Matched pairs spread along one row, each pair's units in turn AB, BA, AB, ..., so that both
    halves of a pair share their centroid, within a third of a unit where a half has an odd count."""
    for first, second in pairs:
        assert devices[first]["units"] == devices[second]["units"], f"{first} and {second} differ in units"
    partner, turns, order = dict(pairs), {}, []
    for first in spread(devices, *partner):
        turns[first] = turns.get(first, -1) + 1
        order += [partner[first], first] if turns[first] % 2 else [first, partner[first]]
    return order


def chain(devices, pattern):
    """Units of a series string, from the top of the string down (by the number in their names)."""
    return sorted(line(devices, pattern), key=lambda name: -int(re.sub(r"\D", "", name)))


# A row is (kind, rail, order) or (kind, rail, order, "plain") for a row of unmatched units without
# dummies; kind "cmim" is a row of MIM capacitors.
ROWS = {
    "bias": [
        ("nmos", "vss", lambda d: spread(d, "xmn0", "xcg_sink", "xsink_*")),
        ("nmos", "vss", lambda d: line(d, "xcg_ref", "xcasc_*", "xm5n", "xrep_ncasc", "xrep_sink")),
        ("nmos", "vss", lambda d: around(d, "xm7n_*", "xm6n_*")),
        ("pmos", "vdd", lambda d: line(d, "xpcasc_vbn", "xsource_vbn", "xsource_m7n", "xsource_vbnc",
                                       "xpcasc_m7n", "xpcasc_vbnc")),
        ("pmos", "vdd", lambda d: line(d, "xcg_diode", "xcg_copy", "xrep_source", "xrep_pcasc",
                                       "xm7p", "xm6p", "xm5p")),
    ],
    "preamp": [
        ("nmos", "vss", lambda d: centroid(d, "xsinkp", "xsinkn", False)),
        ("nmos", "vss", lambda d: centroid(d, "xsinkp", "xsinkn", True)),
        ("nmos", "vss", lambda d: spread(d, "xcasp", "xcasn")),
        ("pmos", "tail", lambda d: centroid(d, "xinp", "xinn", False)),
        ("pmos", "tail", lambda d: centroid(d, "xinp", "xinn", True)),
        ("pmos", "vdd", lambda d: spread(d, "xtail", "xtailc")),
    ],
    # The decision nodes decp and decn, and the diode nodes ioutp and ioutn, each span two
    # neighbouring rows: the decision loads with the push-pull's mirrors and the bias-valid preset,
    # the decision pair, and the tail with the diode loads.
    "hysteresis": [
        ("nmos", "vss", lambda d: line(d, "xhold_switch", "xhold_sense", "xok_sink"), "plain"),
        ("pmos", "vdd", lambda d: interleave(d, ("xpdiode", "xpullup"))),
        ("nmos", "vss", lambda d: interleave(d, ("xcrossp", "xcrossn"), ("xdiodep", "xdioden"))
         + interleave(d, ("xhold_preset", "xhold_match"), ("xmirror", "xpulldown")) + line(d, "xhold_clamp")),
        ("pmos", "tail", lambda d: interleave(d, ("xdecp", "xdecn"))),
        ("pmos", "vdd", lambda d: around(d, "xtail", "xload[pn]")),
        ("pmos", "vdd", lambda d: chain(d, "xhold_pull*")[:6], "plain"),
        ("pmos", "vdd", lambda d: chain(d, "xhold_pull*")[6:] + line(d, "xok_diode"), "plain"),
        ("cmim", None, lambda d: line(d, "xhold_couple")),
    ],
    "buffer": [
        ("nmos", "vss", lambda d: line(d, "xinvn2", "xinvn1"), "plain"),
        ("pmos", "vdd", lambda d: line(d, "xinvp2", "xinvp1"), "plain"),
    ],
}


class Drawing:
    def __init__(self, cell):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(cell)
        self.stubs = []  # row, net, x, y where an M1 stub starts

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))

    def place(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))

    def via(self, x, y):
        self.place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}, x, y, 90)

    def stack(self, x, y, layer):
        """Vias from Metal1 up to layer, with the inner metals' pads grown to their least area."""
        self.place("via_stack", {"b_layer": "Metal1", "t_layer": layer, "vn_columns": 1, "vn_rows": 1}, x, y)
        for pad in (METAL2, METAL3, METAL4):
            self.box(pad, x - 0.22, y - 0.22, x + 0.22, y + 0.22)

    def capacitor(self, row, nets, w, l, x, y):
        """A cmim, its top plate (the first net) and bottom plate each on a tab and an M1 stub above it."""
        left, top = x + PLATE_MARGIN, y + l + PLATE_MARGIN  # top: the bottom plate's upper edge
        self.place("cmim", {"w": f"{w}u", "l": f"{l}u"}, left, y)
        # bottom plate: a Metal5 tab above its left corner
        self.box(METAL5, x, top - 0.1, left + 0.4, top + 1.2)
        self.stack(left - 0.1, top + 0.8, "Metal5")
        # top plate: a TopMetal1 tab from its middle up past the bottom plate
        middle = left + w / 2
        self.box(TOP_METAL1, middle - 0.82, top - 2.0, middle + 0.82, top + CAP_RISE)
        self.stack(middle, top + 1.2, "TopMetal1")
        self.stubs += [(row, nets[0], middle, top + 1.2), (row, nets[1], left - 0.1, top + 0.8)]
        return x + w + 2 * PLATE_MARGIN

    def unit(self, row, model, nets, w, l, fingers, x, y, tie=None):
        """One transistor of one finger, or of two on a shared drain (source, drain, source), each
        terminal on an M1 stub up to its track; with tie (the tie strip's height and net), a source on
        the tie's net joins the strip below instead, and a gate and then a drain on it join the source
        by a bar across the unit's top."""
        self.place("nmosHV" if model.endswith("nmos") else "pmosHV",
                   {"w": f"{w * fingers}u", "l": f"{l}u", "ng": f"{fingers}"}, x, y)

        # gate contact above the active, the fingers' gates joined by a poly bar clear of the drain
        pitch = l + FINGER_GAP
        gate = x + GATE_START + l / 2
        for finger in range(fingers):
            start = x + GATE_START + finger * pitch
            self.box(GATPOLY, start, y + w, start + l, y + w + 0.45)
        if fingers > 1:
            self.box(GATPOLY, gate, y + w + 0.15, gate + pitch, y + w + 0.45)
        self.place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1},
                   gate, y + w + 0.3, 90)

        source, drain = x + COLUMN + COLUMN_WIDTH / 2, x + GATE_START + l + 0.11 + COLUMN_WIDTH / 2
        sources = [source] + [drain + pitch] * (fingers > 1)
        stubs = [(row, nets[0], source, y + w), (row, nets[1], gate, y + w + 0.3), (row, nets[2], drain, y + w)]
        stubs += [(row, nets[0], column, y + w) for column in sources[1:]]
        if tie and nets[0] == tie[1]:
            for column in sources:
                self.box(METAL1, column - COLUMN_WIDTH / 2, tie[0], column + COLUMN_WIDTH / 2, y + 0.1)
            joined = 1 + (nets[1] == tie[1]) + (nets[1] == nets[2] == tie[1])
            if joined > 1:
                end = (gate + 0.105, max(sources + [drain]) + COLUMN_WIDTH / 2)[joined - 2]
                self.box(METAL1, x + COLUMN, y + w - 0.1, end, y + w + 0.45)
            stubs = [stub for stub in stubs[joined:] if stub[1] != tie[1] or stub[2] not in sources]
        self.stubs += stubs
        return x + GATE_START + l + 0.34 + (fingers - 1) * pitch


def symmetric(nets):
    """Tracks of matched nets (NAMEp, NAMEn) mirrored about the others, so that both halves see the
    same neighbours."""
    pairs = [net for net in nets if net.endswith("p") and net[:-1] + "n" in nets]
    others = [net for net in nets if net not in pairs and net[:-1] + "p" not in pairs]
    return pairs + others + [net[:-1] + "n" for net in reversed(pairs)]


def width(kind, units):
    """Width of a row from its left edge to the end of its tie strip."""
    if kind == "cmim":
        return sum(w + 2 * PLATE_MARGIN + UNIT_GAP for _, _, w, _, _ in units) + UNIT_GAP
    x = UNIT_GAP + 0.5
    for _, _, _, l, fingers in units:
        x = x + GATE_START + l + 0.34 + (fingers - 1) * (l + FINGER_GAP) + UNIT_GAP
    return x


def draw(cell):
    ports, devices = read_cell(cell)
    drawing = Drawing(cell)
    placed = {name: 0 for name in devices}
    rows = []

    for row, (kind, rail, order, *plain) in enumerate(ROWS[cell]):
        if kind == "cmim":
            capacitors = order(devices)
            placed.update(dict.fromkeys(capacitors, 1))
            rows.append((kind, rail, [tuple(devices[name][key] for key in ("model", "nets", "w", "l", "fingers"))
                                      for name in capacitors]))
            continue
        units = []
        for name in order(devices):
            device = devices[name]
            assert device["model"] == f"sg13_hv_{kind}" and device["body"] == rail, f"{name} is out of row {row}"
            placed[name] += 1
            units.append((device["model"], device["nets"], device["w"], device["l"], device["fingers"]))
        # dummies at both ends, shorted to the rail so that LVS drops them
        dummy = (f"sg13_hv_{kind}", (rail,) * 3)
        units = [dummy + units[0][2:]] + units + [dummy + units[-1][2:]]
        rows.append((kind, rail, units[1:-1] if plain else units))

    missing = [name for name in devices if placed[name] != devices[name]["units"]]
    assert not missing, f"units placed and netlist differ for {missing}"

    tracks, y = [], 0.0
    right = max(width(kind, units) for kind, _, units in rows)
    for row, (kind, rail, units) in enumerate(rows):
        left = right - width(kind, units) if cell in COMPACT else 0.0
        if kind == "cmim":
            base, x = y, left + UNIT_GAP
            for _, nets, w, l, _ in units:
                x = drawing.capacitor(row, nets, w, l, x, base) + UNIT_GAP
            tallest = max(l for _, _, _, l, _ in units) + PLATE_MARGIN + CAP_RISE
        else:
            # tie strip under the row, joined at its left end (a compact cell's at its right end)
            # An ntap1 narrower than 1 um draws an nBuLay under NBL.a's width.
            tap_height = 1.0 if kind == "pmos" else 0.6
            base = y + tap_height + TAP_GAP
            x = left + UNIT_GAP + 0.5
            tie = (y + 0.1, rail) if cell in COMPACT else None
            for model, nets, w, l, fingers in units:
                x = drawing.unit(row, model, nets, w, l, fingers, x, base, tie) + UNIT_GAP
            drawing.place("ntap1" if kind == "pmos" else "ptap1", {"w": f"{x - left:.2f}u", "l": f"{tap_height}u"},
                          left, y)
            end = x - 0.42 if cell in COMPACT else left
            drawing.box(METAL1, end + 0.08, y + 0.1, end + 0.34, base)
            drawing.stubs.append((row, rail, end + 0.21, base))

            tallest = max(w for _, _, w, _, _ in units)
            if kind == "pmos":
                drawing.box(PSD, left + 0.5 + UNIT_GAP - 0.2, base - 0.4, x - UNIT_GAP + 0.2, base + tallest + 0.4)
                drawing.box(NWELL, left - 1.0, y - 1.0, x + 1.0, base + tallest + 1.0)
            drawing.box(THICK_OXIDE, left - 1.0, y - 1.0, x + 1.0, base + tallest + 1.0)

        # one M2 track a net above the row
        channel = base + tallest + 1.0
        nets = list(dict.fromkeys(net for stub_row, net, _, _ in drawing.stubs if stub_row == row))
        if cell in COMPACT:
            nets = symmetric(nets)
        for index, net in enumerate(nets):
            tracks.append((row, net, channel + TRACK_PITCH[cell] * (index + 0.5)))
        y = channel + TRACK_PITCH[cell] * len(nets) + ROW_GAP

    # stubs up to their tracks
    level = {(row, net): track_y for row, net, track_y in tracks}
    for row, net, x, start in drawing.stubs:
        drawing.box(METAL1, x - COLUMN_WIDTH / 2, start, x + COLUMN_WIDTH / 2, level[row, net] + 0.145)
        drawing.via(x, level[row, net])

    # M1 trunks at the right join the tracks of a net that spans rows
    rows_of = {}
    for row, net, track_y in tracks:
        rows_of.setdefault(net, []).append(track_y)
    trunks = [net for net, levels in rows_of.items() if len(levels) > 1]
    if cell in COMPACT:  # the shortest trunks nearest the rows, the supplies outermost
        trunks.sort(key=lambda net: max(rows_of[net]) - min(rows_of[net]))
    trunk_x = {net: right + 1.0 + TRUNK_PITCH[cell] * index for index, net in enumerate(trunks)}
    for net in trunks:
        low, high = min(rows_of[net]), max(rows_of[net])
        x = trunk_x[net]
        drawing.box(METAL1, x - TRUNK_WIDTH / 2, low - 0.145, x + TRUNK_WIDTH / 2, high + 0.145)
        for track_y in rows_of[net]:
            drawing.via(x, track_y)

    # tracks, and a pin on each port's first one
    labelled = set()
    for row, net, track_y in tracks:
        xs = [x for stub_row, stub_net, x, _ in drawing.stubs if (stub_row, stub_net) == (row, net)]
        x1, x2 = min(xs) - 0.15, max(xs + [trunk_x.get(net, 0)]) + 0.15
        x2 = max(x2, x1 + 0.5)  # M2.d's least area
        drawing.box(METAL2, x1, track_y - TRACK_WIDTH / 2, x2, track_y + TRACK_WIDTH / 2)
        if net in ports and net not in labelled:
            labelled.add(net)
            drawing.box(METAL2_PIN, x1, track_y - TRACK_WIDTH / 2, x2, track_y + TRACK_WIDTH / 2)
            drawing.top.shapes(drawing.layout.layer(*METAL2_TEXT)).insert(pya.DText(net, (x1 + x2) / 2, track_y))
    assert labelled == set(ports), f"ports without metal: {set(ports) - labelled}"

    os.makedirs("build/gds", exist_ok=True)
    drawing.layout.write(f"build/gds/{cell}.gds")
    return f"build/gds/{cell}.gds"


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 480, 480)


for cell in globals().get("cells", "bias,preamp,hysteresis,buffer").split(","):
    picture(draw(cell), f"doc/layout_{cell}.png")
    print(f"wrote build/gds/{cell}.gds and doc/layout_{cell}.png")
