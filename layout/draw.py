# Draws the enable, bias, trim, preamp, hysteresis and buffer cells from the kit's PCells, with sizes read
# from cells/*.spice.
#   layout/draw.sh [cells=bias], which runs KLayout in a temporary folder of its own

import collections
import fnmatch
import os
import re

import pya

GATPOLY = (5, 0)
PSD = (14, 0)
SALICIDE_BLOCK = (28, 0)
EXTRACTION_BLOCK = (111, 0)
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
# whose small first inverter drives mid beside in. The enable and trim cells' nets move only with their pins.
TRACK_PITCH = {"enable": 0.6, "bias": 0.6, "trim": 0.6, "preamp": 1.0, "buffer": 1.0}
TRACK_WIDTH = 0.3
TRUNK_PITCH = {"enable": 0.7, "bias": 0.7, "trim": 0.7, "preamp": 1.0, "buffer": 1.0}
# Compact cells: their rows end at the trunks, so that a narrow row's tracks stay short; a unit's
# terminals on the row's rail join the tie strip below it, which is joined at its right end, so that
# the rail takes no track along the row; and matched nets' tracks are mirrored about the others.
COMPACT = {"buffer"}
TRUNK_WIDTH = 0.26
ROW_GAP = 2.0

# Every unit is a single-finger PCell, so columns and gate sit at fixed offsets from its left edge.
COLUMN = 0.07
COLUMN_WIDTH = 0.16
GATE_START = 0.34
# Devices drawn as units of two fingers on one shared drain, which halves the drain diffusion on their
# output node.
PAIRED = {"preamp": {"xcasp", "xcasn"}}
# Fingers of one unit stand at this pitch beyond their length.
FINGER_GAP = 0.38
# A MIM capacitor's bottom plate (Metal5) overlaps its MIM by this much on each side, and its top
# plate's TopMetal1 tab reaches this far above the bottom plate.
PLATE_MARGIN = 0.6
CAP_RISE = 2.02
# Resistor units stand this far apart. The kit's rppd draws each head's Metal1 from 0.13 to 0.43 um
# beyond the body, and its pSD and EXTBlock 0.61 um beyond.
RESISTOR_GAP = 0.5
HEAD_METAL = (0.13, 0.43)
HEAD_IMPLANT = 0.61


# The hysteresis cell is placed by hand about its decision core.
# A gate contact stands this far beyond its active, and two strips that share the M1 bar between
# them, with contacts from both sides, stand this far apart.
CONTACT_RISE = 0.26
BAR_GAP = 0.77
# NWell beyond P+ Activ, and NWell to N+ Activ and to a substrate tie (NW.c1, NW.d1, NW.f1); NWell to
# NWell on another net (NW.b1); and the nBuLay that every ntap1 draws 0.24 um beyond itself, to an NWell
# on another net (NBL.d).
WELL_MARGIN = 0.62
WELL_GAP = 1.8
BURIED_MARGIN = 0.24
BURIED_GAP = 2.2
# The decision loads fill three strips of ten equal fingers, from the bottom, and the M1 bars below,
# between and above the strips carry decn and decp in turn, so every drain and gate of a load meets its
# node beside it. Each side has the other's fingers in the places turned by 180 degrees, so both nodes
# see the same wiring. The outer fingers of the middle strip are the preset and its match, and the
# other strips end in dummies.
LOAD_STRIPS = [
    [None, "xdiodep", "xdiodep", "xcrossn", "xcrossn", "xcrossn", "xcrossn", "xdiodep", "xdiodep", None],
    ["xhold_preset", "xdiodep", "xcrossp", "xcrossn", "xcrossn", "xcrossp", "xcrossp", "xcrossn", "xdioden",
     "xhold_match"],
    [None, "xdioden", "xdioden", "xcrossp", "xcrossp", "xcrossp", "xcrossp", "xdioden", "xdioden", None],
]
LOAD_BARS = ["decn", "decp", "decn", "decp"]

Row = collections.namedtuple("Row", "columns gates bottom top")


def micron(text):
    found = re.fullmatch(r"([0-9.]+)(u|e-6)", text)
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
        if len(words) == 7 and words[4] == "rppd":
            name, plus, minus, body, model = words[:5]
            values = dict(word.split("=") for word in words[5:])
            devices[name] = dict(model=model, nets=(plus, minus), body=body,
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


# A row is (kind, rail, order) or (kind, rail, order, "plain") for a row of unmatched units without
# dummies. A row of kind rppd is a resistor chain in the order given.
ROWS = {
    "enable": [
        ("nmos", "vss", lambda d: line(d, "xwait_sink", "xhold_sense", "xok_sink")),
        ("nmos", "vss", lambda d: line(d, "xpin", "xoff_iref", "xoff_vbn", "xoff_vbnc", "xhold_switch",
                                       "xinv_n", "xwaitinv_n"), "plain"),
        ("pmos", "vdd", lambda d: line(d, "xwait_source", "xok_diode", "xoff_vbp", "xoff_vbpc", "xwait_off",
                                       "xhold_off", "xhold_wait", "xinv_p", "xwaitinv_p")),
    ],
    "trim": [
        ("rppd", "vss", lambda d: line(d, "xr*")),
        ("nmos", "vss", lambda d: line(d, "xsw*", "xzero", "xbase_*")),
        ("nmos", "vss", lambda d: line(d, "xinv*_n", "xsign_*"), "plain"),
        ("pmos", "vdd", lambda d: line(d, "xladder_*", "xzero_*", "xinv*_p")),
    ],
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
        ("pmos", "trimtail", lambda d: centroid(d, "xtrimp", "xtrimn", False)
                                       + centroid(d, "xtrimp", "xtrimn", True)),
        ("pmos", "vdd", lambda d: spread(d, "xtail", "xtailc", "xtrimtail", "xtrimtailc")),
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
        self.placed = collections.Counter()  # fingers placed of each device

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
        for pad in (METAL1, METAL2, METAL3, METAL4):
            self.box(pad, x - 0.22, y - 0.22, x + 0.22, y + 0.22)

    def contact(self, x, y):
        self.place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}, x, y)

    def gate_via(self, x, y, side):
        """A gate contact with a via up to M2 beside it, away from the active (side: 1 above it, -1
        below), on an M1 pad of M1's least area. Returns the via's height."""
        self.contact(x, y)
        self.box(METAL1, x - 0.13, min(y - 0.08, y + side * 0.3), x + 0.13, max(y + 0.08, y + side * 0.3))
        self.via(x, y + side * 0.11)
        return y + side * 0.11

    def wire(self, layer, width, *points):
        """A path through the points, each leg a box of the given width."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            half = width / 2
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def pin(self, net, x1, y1, x2, y2):
        """A port's pin on an M2 box."""
        self.box(METAL2, x1, y1, x2, y2)
        self.box(METAL2_PIN, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*METAL2_TEXT)).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))

    def fingers(self, devices, names, rail, x, y, flip=False, series=False):
        """Fingers of one size on one diffusion, named from the left (None for a dummy on the rail), the
        active's lower left corner at (x, y). Drains and sources take turns along the row, the first drain
        on the left (flip: on the right); in series every finger has its drain on the same side. Returns
        the columns and gates as (x, net) and the active's bottom and top."""
        sizes = {(devices[name]["model"], devices[name]["w"], devices[name]["l"]) for name in names if name}
        assert len(sizes) == 1, f"{names} differ in size"
        (model, w, l), = sizes
        self.place("nmosHV" if model.endswith("nmos") else "pmosHV",
                   {"w": f"{round(w * len(names), 4):g}u", "l": f"{l:g}u", "ng": f"{len(names)}"}, x, y)
        pitch = l + FINGER_GAP
        nets, gates = [None] * (len(names) + 1), []
        for index, name in enumerate(names):
            if name:
                assert devices[name]["body"] == rail, f"{name} has its body off {rail}"
                self.placed[name] += 1
            source, gate, drain = devices[name]["nets"] if name else (rail,) * 3
            ends = (source, drain) if (index * (not series) + flip) % 2 else (drain, source)
            for column, net in zip((index, index + 1), ends):
                assert nets[column] in (None, net), f"{name} meets {nets[column]} on its {net}"
                nets[column] = net
            gates.append((x + GATE_START + l / 2 + index * pitch, gate))
        columns = [(x + COLUMN + COLUMN_WIDTH / 2 + index * pitch, net) for index, net in enumerate(nets)]
        return Row(columns, gates, y, y + w)

    def capacitor(self, w, l, x, y):
        """A cmim with its bottom plate's left edge at x, and a tab above it for each plate, which ends in
        vias down to Metal1. Returns the top plate's and the bottom plate's points on Metal1."""
        left, top = x + PLATE_MARGIN, y + l + PLATE_MARGIN  # top: the bottom plate's upper edge
        self.place("cmim", {"w": f"{w}u", "l": f"{l}u"}, left, y)
        # bottom plate: a Metal5 tab above its left corner
        self.box(METAL5, x, top - 0.1, left + 0.4, top + 1.2)
        self.stack(left - 0.1, top + 0.8, "Metal5")
        # top plate: a TopMetal1 tab from its middle up past the bottom plate
        middle = left + w / 2
        self.box(TOP_METAL1, middle - 0.82, top - 2.0, middle + 0.82, top + CAP_RISE)
        self.stack(middle, top + 1.2, "TopMetal1")
        return (middle, top + 1.2), (left - 0.1, top + 0.8)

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

    def ladder(self, row, units, taps, x, y):
        """A resistor chain as one row of equal units, all the same way up, each joined to the next at its
        bottom and its top in turn, with a dummy at each end. Nets in taps go up to their tracks from the
        top heads. Each dummy joins the chain's end beside it and is shorted by a strap round its outer
        side, so the end node can leave from the dummy's top. Returns the row's right edge."""
        sizes = {(model, w, l) for model, _, w, l, _ in units}
        assert len(sizes) == 1, "the resistor units differ in size"
        (model, w, l), = sizes
        chain = [nets for _, nets, _, _, _ in units]
        first = chain[0][0] if chain[0][0] not in chain[1] else chain[0][1]
        nodes = [first]
        for nets in chain:
            assert nodes[-1] in nets, f"the resistor chain breaks at {nodes[-1]}"
            nodes.append(nets[1] if nets[0] == nodes[-1] else nets[0])

        pitch = w + RESISTOR_GAP
        lefts = [x + pitch * index for index in range(len(units) + 2)]
        for left in lefts:
            self.place(model, {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0", "ps": "0.18u"}, left, y)
        heads = {"top": (y + l + HEAD_METAL[0], y + l + HEAD_METAL[1]),
                 "bottom": (y - HEAD_METAL[1], y - HEAD_METAL[0])}
        # The units' implant and blocking layers would leave gaps under their spacing rules between
        # units (pSD.b, Sal.b, EXTB.b), so one box of each covers the row.
        ends = (y - HEAD_IMPLANT, y + l + HEAD_IMPLANT)
        for layer, (low, high) in ((PSD, ends), (EXTRACTION_BLOCK, ends), (SALICIDE_BLOCK, (y, y + l))):
            self.box(layer, lefts[0] - 0.2, low, lefts[-1] + w + 0.2, high)

        # node k joins units k - 1 and k (the dummies' places at both ends), on the top for an even k
        for index, net in enumerate(nodes):
            side = "top" if index % 2 == 0 else "bottom"
            low, high = heads[side]
            self.box(METAL1, lefts[index] + 0.02, low, lefts[index + 1] + w - 0.02, high)
            if net in taps:
                column = lefts[index + 1 if index == len(units) else index] + w / 2
                assert side == "top" or index == len(units), f"tap {net} falls on the bottom of the chain"
                self.stubs.append((row, net, column, heads["top"][1]))

        # dummies' straps
        for dummy, outer in ((lefts[0], lefts[0] - 0.5), (lefts[-1], lefts[-1] + w + 0.2)):
            self.box(METAL1, outer, heads["bottom"][0], outer + 0.3, heads["top"][1])
            for low, high in heads.values():
                self.box(METAL1, min(outer, dummy + 0.02), low, max(outer + 0.3, dummy + w - 0.02), high)
        return lefts[-1] + w + 0.5


def symmetric(nets):
    """Tracks of matched nets (NAMEp, NAMEn) mirrored about the others, so that both halves see the
    same neighbours."""
    pairs = [net for net in nets if net.endswith("p") and net[:-1] + "n" in nets]
    others = [net for net in nets if net not in pairs and net[:-1] + "p" not in pairs]
    return pairs + others + [net[:-1] + "n" for net in reversed(pairs)]


def width(kind, units):
    """Width of a row from its left edge to the end of its tie strip."""
    x = UNIT_GAP + 0.5
    if kind == "rppd":
        w = units[0][2]
        return x + (w + RESISTOR_GAP) * (len(units) + 1) + w + 0.5 + UNIT_GAP
    for _, _, _, l, fingers in units:
        x = x + GATE_START + l + 0.34 + (fingers - 1) * (l + FINGER_GAP) + UNIT_GAP
    return x


def draw(cell):
    ports, devices = read_cell(cell)
    drawing = Drawing(cell)
    if cell == "hysteresis":
        labelled = draw_hysteresis(drawing, devices)
    else:
        labelled = draw_rows(drawing, cell, ports, devices)
    assert labelled == set(ports), f"ports without metal: {set(ports) - labelled}"

    os.makedirs("build/gds", exist_ok=True)
    drawing.layout.write(f"build/gds/{cell}.gds")
    return f"build/gds/{cell}.gds"


def draw_rows(drawing, cell, ports, devices):
    """Rows of units with an M2 track a net above each row, joined by M1 trunks at the right. Returns
    the ports labelled."""
    placed = {name: 0 for name in devices}
    rows = []

    for row, (kind, rail, order, *plain) in enumerate(ROWS[cell]):
        units = []
        for name in order(devices):
            device = devices[name]
            assert device["model"].endswith(kind) and device["body"] == rail, f"{name} is out of row {row}"
            placed[name] += 1
            units.append((device["model"], device["nets"], device["w"], device["l"], device["fingers"]))
        # dummies at both ends, shorted to the rail so that LVS drops them; a resistor row draws its own
        if kind != "rppd" and not plain:
            dummy = (f"sg13_hv_{kind}", (rail,) * 3)
            units = [dummy + units[0][2:]] + units + [dummy + units[-1][2:]]
        rows.append((kind, rail, units))

    missing = [name for name in devices if placed[name] != devices[name]["units"]]
    assert not missing, f"units placed and netlist differ for {missing}"

    tracks, y = [], 0.0
    right = max(width(kind, units) for kind, _, units in rows)
    for row, (kind, rail, units) in enumerate(rows):
        left = right - width(kind, units) if cell in COMPACT else 0.0
        if kind == "rppd":
            # A resistor chain has no diffusion to tie and takes no thick oxide. Its nets that meet
            # other devices or a pin leave it for their tracks.
            taps = set(ports) | {net for device in devices.values() if device["model"] != "rppd"
                                 for net in device["nets"]}
            base = y + 1.0
            drawing.ladder(row, units, taps, left + UNIT_GAP + 0.5, base)
            tallest = units[0][3]
        else:
            # tie strip under the row, joined at its left end (a compact cell's at its right end)
            # An ntap1 narrower than 1 um draws an nBuLay under NBL.a's width.
            tap_height = 1.0 if kind == "pmos" else 0.6
            base = y + tap_height + TAP_GAP
            x = left + UNIT_GAP + 0.5
            tie = (y + 0.1, rail) if cell in COMPACT else None
            for model, nets, w, l, fingers in units:
                x = drawing.unit(row, model, nets, w, l, fingers, x, base, tie) + UNIT_GAP
            drawing.place("ntap1" if kind == "pmos" else "ptap1",
                          {"w": f"{x - left:.2f}u", "l": f"{tap_height}u"}, left, y)
            end = x - 0.42 if cell in COMPACT else left
            drawing.box(METAL1, end + 0.08, y + 0.1, end + 0.34, base)
            drawing.stubs.append((row, rail, end + 0.21, base))

            tallest = max(w for _, _, w, _, _ in units)
            if kind == "pmos":
                drawing.box(PSD, left + 0.5 + UNIT_GAP - 0.2, base - 0.4, x - UNIT_GAP + 0.2,
                            base + tallest + 0.4)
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
    return labelled


def span(count, l):
    """Width of the active of count fingers of length l."""
    return count * (l + FINGER_GAP) + 2 * COLUMN + COLUMN_WIDTH


def draw_hysteresis(drawing, devices):
    """The decision loads in the middle, the decision pair above them, the diode loads beside the pair
    and the tail above it, the push-pull below, and the bias-valid clamp below that. Returns the ports
    labelled."""
    half = COLUMN_WIDTH / 2
    vss_vias = collections.defaultdict(list)  # x of an M2 line down the cell: the y of its vias

    def column(x, y1, y2, width=COLUMN_WIDTH):
        drawing.box(METAL1, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def hook(gate, contact_y, columns):
        """A tied gate's contact joined to the columns beside it."""
        drawing.contact(gate, contact_y)
        xs = [gate - 0.13, gate + 0.13] + [x + side for x in columns for side in (-half, half)]
        drawing.box(METAL1, min(xs), contact_y - 0.08, max(xs), contact_y + 0.08)

    # decision loads
    load = devices["xdiodep"]
    pitch = load["l"] + FINGER_GAP
    step = load["w"] + BAR_GAP
    top = (len(LOAD_STRIPS) - 1) * step + load["w"]
    bars = [(-CONTACT_RISE - 0.08, -CONTACT_RISE + 0.08)]
    bars += [(index * step - BAR_GAP / 2 - 0.08, index * step - BAR_GAP / 2 + 0.08)
             for index in range(1, len(LOAD_STRIPS))]
    bars += [(top + CONTACT_RISE - 0.08, top + CONTACT_RISE + 0.08)]
    reach = [[] for _ in bars]
    contacts = set()
    strips = []
    for index, order in enumerate(LOAD_STRIPS):
        row = drawing.fingers(devices, order, "vss", -span(len(order), load["l"]) / 2, index * step)
        strips.append(row)
        for bar, edge, rise in ((index, row.bottom, -CONTACT_RISE), (index + 1, row.top, CONTACT_RISE)):
            net, (low, high) = LOAD_BARS[bar], bars[bar]
            for x, on in row.columns:
                if on == net:
                    column(x, min(low, edge), max(high, edge))
                    reach[bar] += [x - half, x + half]
            for x, gate in row.gates:
                if gate == net:
                    # A finger of the strip across the bar may have its contact here already; the
                    # two poly pads then overlap, and a second contact would sit too close.
                    if (bar, round(x, 3)) in contacts:
                        drawing.box(GATPOLY, x - load["l"] / 2, edge - BAR_GAP, x + load["l"] / 2, edge)
                    else:
                        drawing.contact(x, edge + rise)
                        contacts.add((bar, round(x, 3)))
                        drawing.box(METAL1, x - 0.13, min(edge + rise, low), x + 0.13, max(edge + rise, high))
                    reach[bar] += [x - 0.13, x + 0.13]

        # dummies and the match tied at the strip's outer side (the middle strip's bottom); the preset's
        # gate contact above
        tie_y = row.top + CONTACT_RISE if index == len(LOAD_STRIPS) - 1 else row.bottom - CONTACT_RISE
        for finger, (x, gate) in enumerate(row.gates):
            if gate == "vss":
                ends = [end for end, net in row.columns[finger:finger + 2] if net == "vss"]
                for end in ends:
                    column(end, tie_y, row.bottom if tie_y < row.bottom else row.top)
                hook(x, tie_y, ends)
            elif gate == "hold":
                drawing.contact(x, row.top + CONTACT_RISE)
                preset = (x, row.top + CONTACT_RISE)
        for finger, (x, net) in enumerate(row.columns):
            if net == "vss" and finger % 2:
                drawing.box(METAL1, x - 0.13, row.bottom, x + 0.13, row.top)
                drawing.via(x, row.bottom + load["w"] / 2)
                vss_vias[round(x, 3)].append(row.bottom + load["w"] / 2)

    # decision pair, a common centroid on one diffusion with a dummy at each end
    decision = devices["xdecp"]
    count = decision["units"]
    assert devices["xdecn"]["units"] == count and count % 2 == 0, "the decision pair's halves differ"
    order = [None] + ["xdecn"] * (count // 2) + ["xdecp"] * count + ["xdecn"] * (count // 2) + [None]
    pair = drawing.fingers(devices, order, "tail", -span(len(order), decision["l"]) / 2, top + 2 * WELL_MARGIN)

    # its drains straight down on M1: decp's in the middle to the top bar, and decn's beside them past
    # that bar's ends, and over fingers of the top strip whose gates are on decn, to the next bar
    above, beneath = LOAD_BARS[-1], LOAD_BARS[-2]
    for x, net in pair.columns:
        if net in (above, beneath):
            bar = len(bars) - 1 if net == above else len(bars) - 2
            column(x, bars[bar][0], pair.bottom)
            reach[bar] += [x - half, x + half]
        if net == beneath:
            # M1 fills the gap to a contact of the same node beside it
            contact_y = strips[-1].bottom - CONTACT_RISE
            for gate_x, gate in strips[-1].gates:
                if gate == net and abs(gate_x - x) < pitch / 2:
                    drawing.box(METAL1, min(x - half, gate_x - 0.13), contact_y - 0.08,
                                max(x + half, gate_x + 0.13), contact_y + 0.08)
    for (low, high), xs in zip(bars, reach):
        drawing.box(METAL1, min(xs), low, max(xs), high)

    # one M2 drop on each node, under the pair's inner drains, decp's on the left and decn's on the
    # right, meets the node's other bar and its push-pull gate below the strips
    inner = [x for x, net in pair.columns if net == above]
    drops = {}
    for x, net in ((min(inner), above), (max(inner), beneath)):
        levels = [sum(bar) / 2 for bar, name in zip(bars, LOAD_BARS) if name == net]
        for y in levels:
            drawing.via(x, y)
        drops[x] = [net, min(levels), max(levels)]

    # its gates, each pair of fingers joined by poly over their drain; the outer fingers' node on M2 at
    # the contacts, the inner fingers' node on M2 above it
    gate_y = pair.top + CONTACT_RISE
    outer = next(gate for x, gate in pair.gates if gate != "tail")
    level = {"ioutp": gate_y + 0.91, "ioutn": gate_y + 0.91, outer: gate_y + 0.11}
    iout = {"ioutp": [], "ioutn": []}
    for finger, (x, net) in enumerate(pair.columns):
        gate = pair.gates[finger - 1][1] if finger else None
        if net in ("decp", "decn"):
            drawing.box(GATPOLY, x - 0.3, pair.top + 0.11, x + 0.3, pair.top + 0.41)
            if gate == outer:
                drawing.gate_via(x, gate_y, 1)
            else:
                drawing.contact(x, gate_y)
                column(x, gate_y, level[gate])
                drawing.via(x, level[gate])
            iout[gate].append(x)
    for finger, (x, gate) in enumerate(pair.gates):
        if gate == "tail":
            ends = [end for end, _ in pair.columns[finger:finger + 2]]
            column(ends[0] if finger == 0 else ends[1], pair.top, gate_y)
            hook(x, gate_y, ends)

    # the pair's well tie on tail in the middle, above its gate lines, and a bar to its sources
    tap_bottom = max(level.values()) + 0.145 + 0.3
    pair_left = pair.columns[0][0] - COLUMN - half
    pair_width = span(len(order), decision["l"])
    sources = [x for x, net in pair.columns[1:-1] if net == "tail"]
    drawing.place("ntap1", {"w": "1u", "l": "1u"}, -0.5, tap_bottom)
    tap_top = tap_bottom + 1.0
    for x in sources:
        column(x, pair.top, tap_bottom + 0.36)
    drawing.box(METAL1, min(sources) - half, tap_bottom + 0.2, max(sources) + half, tap_bottom + 0.36)
    tail_well = (pair_left - WELL_MARGIN, pair.bottom - WELL_MARGIN,
                 pair_left + pair_width + WELL_MARGIN, tap_top + WELL_MARGIN)
    drawing.box(NWELL, *tail_well)

    # tail above, its drains joined by a bar under it, which drops to the pair's tie in the middle, its
    # sources up to its own tie
    source = devices["xtail"]
    count = source["units"]
    order = [None] + ["xtail"] * count + [None]
    tail_bottom = max(tail_well[3] + WELL_GAP, tap_top + BURIED_MARGIN + BURIED_GAP) + WELL_MARGIN
    tail = drawing.fingers(devices, order, "vdd", -span(len(order), source["l"]) / 2, tail_bottom)
    drains = [x for x, net in tail.columns if net == "tail"]
    drain_bar = (tail.bottom - 0.96, tail.bottom - 0.8)
    for x in drains:
        column(x, tail.bottom, drain_bar[0])
    drawing.box(METAL1, min(drains) - half, drain_bar[0], max(drains) + half, drain_bar[1])
    column(0.0, drain_bar[1], tap_top - 0.3)
    bias_y = tail.top + CONTACT_RISE
    drawing.box(GATPOLY, tail.gates[1][0] - source["l"] / 2, tail.top + 0.11,
                tail.gates[-2][0] + source["l"] / 2, tail.top + 0.41)
    for x in drains:
        bias_m2 = drawing.gate_via(x, bias_y, 1)
    drawing.box(METAL2, min(drains) - 0.1, bias_m2 - 0.1, max(drains) + 0.1, bias_m2 + 0.1)
    drawing.pin("vbp", min(drains) - 0.1, bias_m2 - 0.1, min(drains) + 1.0, bias_m2 + 0.1)
    supply_bottom = bias_m2 + 0.145 + 0.3
    tail_left = tail.columns[0][0] - COLUMN - half
    tail_width = span(len(order), source["l"])
    drawing.place("ntap1", {"w": f"{tail_width:.2f}u", "l": "1u"}, tail_left, supply_bottom)
    supply_y = supply_bottom + 0.5
    for x, net in tail.columns[1:-1]:
        if net == "vdd":
            column(x, tail.top, supply_bottom + 0.2)
    for finger, (x, gate) in enumerate(tail.gates):
        if gate == "vdd":
            ends = [end for end, _ in tail.columns[finger:finger + 2]]
            column(ends[0] if finger == 0 else ends[1], tail.top, bias_y)
            hook(x, bias_y, ends)
    drawing.via(0.0, supply_y)
    drawing.pin("vdd", -0.2, supply_y - 0.2, 0.2, supply_y + 0.2)
    supply_well = [tail_left - WELL_MARGIN, tail.bottom - WELL_MARGIN,
                   tail_left + tail_width + WELL_MARGIN, supply_bottom + 1.0 + WELL_MARGIN]

    # diode loads beside the pair, each with its drain and gate towards it
    diode = devices["xloadp"]
    load_x = max(tail_well[2] + WELL_GAP, 0.5 + BURIED_MARGIN + BURIED_GAP) + WELL_MARGIN
    diode_width = span(1, diode["l"])
    for name, sign in (("xloadp", -1), ("xloadn", 1)):
        x0 = -load_x - diode_width if sign < 0 else load_x
        row = drawing.fingers(devices, [name], "vdd", x0, pair.top - diode["w"], flip=sign < 0)
        (drain, net), (source_x, _) = row.columns[::sign]
        gate = row.gates[0][0] - sign * (diode["l"] / 2 - 0.15)
        y = level[net]
        drawing.contact(gate, gate_y)
        drawing.box(METAL1, min(gate, drain) - 0.13, gate_y - 0.08, max(gate, drain) + 0.13, gate_y + 0.08)
        column(drain, row.top, y)
        drawing.via(drain, y)
        iout[net].append(drain)
        drawing.wire(METAL1, 0.3, (source_x, row.bottom), (source_x, supply_y),
                     (sign * (tail_width / 2 - 0.3), supply_y))
        trunk = (source_x, row.bottom)
        well_x = (x0 - WELL_MARGIN, x0 + diode_width + WELL_MARGIN)
        drawing.box(NWELL, well_x[0], row.bottom - WELL_MARGIN, well_x[1], supply_well[1] + 0.1)
        supply_well[0 if sign < 0 else 2] = well_x[0 if sign < 0 else 1]
    drawing.box(NWELL, *supply_well)
    for net, xs in iout.items():
        y = level[net]
        drawing.box(METAL2, min(xs) - 0.1, y - 0.1, max(xs) + 0.1, y + 0.1)
        end = min(xs) if net == "ioutp" else max(xs)
        drawing.pin(net, end - 0.45, y - 0.1, end + 0.45, y + 0.1)

    # push-pull: its NMOS below the decision loads, gates on the drops below the strip
    mirror = devices["xmirror"]
    count = mirror["units"]
    order = [None] + ["xmirror"] * count + ["xpulldown"] * count + [None]
    driver = drawing.fingers(devices, order, "vss", -span(len(order), mirror["l"]) / 2,
                             -BAR_GAP - mirror["w"])
    driver_y = driver.bottom - CONTACT_RISE
    for finger, (x, net) in enumerate(driver.columns):
        if net in ("pgate", "hout"):
            gate, node = min(driver.gates[finger - 1:finger + 1], key=lambda gate: abs(gate[0]))
            drawing.box(GATPOLY, min(x - 0.5, gate - 0.15), driver.bottom - 0.41, max(x + 0.5, gate + 0.15),
                        driver.bottom - 0.11)
            drawing.contact(gate, driver_y)
            drop = min((x for x, (net, _, _) in drops.items() if net == node), key=lambda drop: abs(drop - gate))
            drops[drop][1] = driver_y
            drawing.via(drop, driver_y)
            drawing.box(METAL1, min(drop - 0.105, gate - 0.13), driver_y - 0.25,
                        max(drop + 0.105, gate + 0.13), driver_y + 0.08)
        elif net == "vss" and finger % 2:
            drawing.box(METAL1, x - 0.13, driver.bottom, x + 0.13, driver.top)
            drawing.via(x, driver.bottom + mirror["w"] / 2)
            vss_vias[round(x, 3)].append(driver.bottom + mirror["w"] / 2)
    for x, (net, low, high) in drops.items():
        drawing.box(METAL2, x - 0.1, low - 0.145, x + 0.1, high + 0.145)

    # substrate ties beside it; the dummies' hooks reach them
    driver_right = driver.columns[-1][0] + COLUMN + half
    strip_right = strips[0].columns[-1][0] + COLUMN + half
    tie_bottom, tie_top = driver.bottom - 0.6, driver.top + 0.1
    for sign in (-1, 1):
        x1, x2 = sorted((sign * (driver_right + 0.31), sign * strip_right))
        drawing.place("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{tie_top - tie_bottom:.2f}u"}, x1, tie_bottom)
    for finger, (x, gate) in enumerate(driver.gates):
        if gate == "vss":
            ends = [end for end, _ in driver.columns[finger:finger + 2]]
            for end in ends:
                column(end, driver_y, driver.bottom)
            reach_x = driver_right + 0.6
            hook(x, driver_y, ends + [reach_x if x > 0 else -reach_x])
    for x in sorted(vss_vias):
        if abs(x) > driver_right:
            drawing.via(x, (tie_bottom + tie_top) / 2)
            vss_vias[x].append((tie_bottom + tie_top) / 2)

    # push-pull PMOS under its NMOS, the clamp beside it
    pmos = devices["xpdiode"]
    push_top = driver.bottom - 2 * WELL_MARGIN
    push = drawing.fingers(devices, ["xpdiode", "xpullup"], "vdd", -span(2, pmos["l"]) / 2, push_top - pmos["w"])
    push_y = push.top + CONTACT_RISE
    out_y = push_y + 0.05
    drawing.box(GATPOLY, push.gates[0][0] - pmos["l"] / 2, push.top + 0.11,
                push.gates[1][0] + pmos["l"] / 2, push.top + 0.41)
    drawing.contact(push.gates[0][0], push_y)
    (pgate_x, _), (supply_x, _), (out_x, _) = push.columns
    driver_pgate = [x for x, net in driver.columns if net == "pgate"][0]
    driver_out = [x for x, net in driver.columns if net == "hout"][0]
    drawing.wire(METAL1, COLUMN_WIDTH, (driver_pgate, driver.bottom), (driver_pgate, push_y),
                 (push.gates[0][0], push_y))
    column(pgate_x, push.top, push_y)
    column(out_x, push.top, out_y)
    column(driver_out, driver.bottom, out_y)

    clamp = devices["xhold_clamp"]
    push_well = (push.columns[0][0] - COLUMN - half - WELL_MARGIN,
                 push.columns[-1][0] + COLUMN + half + WELL_MARGIN)
    holder = drawing.fingers(devices, ["xhold_clamp"] * clamp["units"], "vss", push_well[1] + WELL_MARGIN,
                             push.bottom, flip=True)
    (left_x, _), (clamp_out, _), (right_x, _) = holder.columns
    drawing.wire(METAL1, COLUMN_WIDTH, (out_x, out_y), (clamp_out, out_y))
    column(clamp_out, holder.top, out_y)
    pin_x = (driver_out + left_x) / 2
    drawing.pin("hout", pin_x - 0.2, out_y - 0.2, pin_x + 0.2, out_y + 0.2)
    drawing.via(pin_x, out_y)
    drawing.box(GATPOLY, holder.gates[0][0] - clamp["l"] / 2, holder.bottom - 0.41,
                holder.gates[1][0] + clamp["l"] / 2, holder.bottom - 0.11)
    clamp_gate = (holder.gates[1][0], holder.bottom - CONTACT_RISE)
    drawing.contact(*clamp_gate)
    bar_y = push.bottom - 0.3
    for x in (left_x, right_x):
        drawing.via(x, holder.bottom + clamp["w"] / 2)
        drawing.box(METAL2, x - 0.1, bar_y - 0.1, x + 0.1, holder.bottom + clamp["w"] / 2 + 0.145)
    for x in vss_vias:
        vss_vias[x].append(bar_y)
    drawing.box(METAL2, min(vss_vias) - 0.1, bar_y - 0.1, max(vss_vias) + 0.1, bar_y + 0.1)

    # the push-pull's well tie
    supply_tap = (push.bottom - 1.6, push.bottom - 0.6)
    drawing.place("ntap1", {"w": "2u", "l": "1u"}, -1.0, supply_tap[0])
    column(supply_x, push.bottom, supply_tap[0] + 0.2)
    push_well_bottom = supply_tap[0] - WELL_MARGIN
    drawing.box(NWELL, push_well[0], push_well_bottom, push_well[1], push.top + WELL_MARGIN)

    # vdd comes down the right side on M2 from the right diode load's source, to this tie, the string's
    # and the MIM capacitor's top plate
    drawing.via(*trunk)
    drawing.via(supply_x + 0.6, sum(supply_tap) / 2)
    drawing.wire(METAL2, 0.2, (trunk[0], sum(supply_tap) / 2), (supply_x + 0.6, sum(supply_tap) / 2))

    # bias-valid clamp: the string of pull-ups below, in rows of two fingers that run in turn left and
    # right, each row's gates on vss by a contact in its middle
    pull = devices["xhold_pull1"]
    string_width = span(2, pull["l"])
    # The string's well stands 0.62 um (NW.b) apart from the push-pull's: joined, the nBuLay that the kit
    # derives under a wide well would meet the tie's own nBuLay in a notch (NBL.b).
    string_top = push_well_bottom - 2 * WELL_MARGIN
    hold_y = push_well_bottom - 0.3
    hold_x = -string_width / 2 - 0.8
    drawing.wire(METAL1, COLUMN_WIDTH, preset, (hold_x, preset[1]), (hold_x, hold_y))
    drawing.wire(METAL1, COLUMN_WIDTH, clamp_gate, (holder.columns[-1][0] + 0.5, clamp_gate[1]),
                 (holder.columns[-1][0] + 0.5, hold_y), (hold_x, hold_y))
    chain = sorted(names(devices, "xhold_pull*"), key=lambda name: int(re.sub(r"\D", "", name)))
    row_top = string_top
    string = []
    for index in range(0, len(chain), 2):
        flip = index // 2 % 2 == 1
        order = chain[index:index + 2][::-1] if flip else chain[index:index + 2]
        row = drawing.fingers(devices, order, "vdd", -string_width / 2, row_top - pull["w"], flip=flip,
                              series=True)
        middle = row.columns[1][0]
        drawing.box(METAL1, middle - 0.13, row.bottom, middle + 0.13, row.top)
        drawing.box(GATPOLY, middle - 0.5, row.top + 0.11, middle + 0.5, row.top + 0.41)
        vss_vias[round(middle, 3)].append(drawing.gate_via(middle, row.top + CONTACT_RISE, 1))
        if string:
            for (x, net), (_, above) in zip(row.columns, string[-1].columns):
                if net == above:
                    column(x, row.top, string[-1].bottom)
        string.append(row)
        row_top = row.bottom - BAR_GAP
    column(string[0].columns[0][0], string[0].top, hold_y)
    assert string[0].columns[0][1] == "hold" and string[-1].columns[0][1] == "vdd"
    string_tap = string[-1].bottom - 0.4 - 0.3 - 1.0
    drawing.place("ntap1", {"w": f"{string_width:.2f}u", "l": "1u"}, -string_width / 2, string_tap)
    column(string[-1].columns[0][0], string[-1].bottom, string_tap + 0.5)
    drawing.via(string_width / 2 - 0.4, string_tap + 0.5)
    drawing.wire(METAL2, 0.2, (trunk[0], string_tap + 0.5), (string_width / 2 - 0.4, string_tap + 0.5))
    string_well = (-string_width / 2 - WELL_MARGIN, string_tap - WELL_MARGIN,
                   string_width / 2 + WELL_MARGIN, string_top + WELL_MARGIN)
    drawing.box(NWELL, *string_well)

    # hold's pin on the line beside the string
    drawing.via(hold_x, hold_y)
    drawing.pin("hold", hold_x - 0.2, hold_y - 0.2, hold_x + 0.2, hold_y + 0.2)

    # MIM capacitor from vdd to hold at the bottom
    couple = devices["xhold_couple"]
    plate_top = string_well[1] - 2.0
    plus, minus = drawing.capacitor(couple["w"], couple["l"], -couple["w"] / 2 - PLATE_MARGIN,
                                    plate_top - couple["l"] - PLATE_MARGIN)
    drawing.placed["xhold_couple"] += 1
    drawing.wire(METAL1, COLUMN_WIDTH, minus, (hold_x, minus[1]), (hold_x, hold_y))
    drawing.wire(METAL2, 0.3, plus, (trunk[0], plus[1]), trunk)

    # vss down the cell on M2
    for x, levels in vss_vias.items():
        drawing.box(METAL2, x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145)
    drawing.pin("vss", -0.1, string[-1].top + CONTACT_RISE - 0.5, 0.1, string[-1].top + CONTACT_RISE)

    # thick oxide over every device
    box = drawing.top.dbbox()
    drawing.box(THICK_OXIDE, box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)
    missing = [name for name, device in devices.items() if drawing.placed[name] != device["units"]]
    assert not missing, f"fingers placed and netlist differ for {missing}"
    return {"vdd", "vss", "ioutp", "ioutn", "vbp", "hold", "hout"}


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 480, 480)


for cell in globals().get("cells", "enable,bias,trim,preamp,hysteresis,buffer").split(","):
    picture(draw(cell), f"doc/layout_{cell}.png")
    print(f"wrote build/gds/{cell}.gds and doc/layout_{cell}.png")
