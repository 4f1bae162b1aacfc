"""Oscillator core layout"""

import argparse
import os
import struct
import sys
import zlib

# Device sizes in um, equal to the block netlists
SIZES = {
    # sustain
    "m1": ("nmos", 160, 0.13, 32),
    "c1": ("cmim", 25.77, 25.77),
    "c2": ("cmim", 25.77, 25.77),
    # csrc
    "tail": ("nmos", 8, 2, 1),
    "control": ("nmos", 10, 0.5, 1),
    "dump": ("nmos", 10, 0.5, 1),
    "input": ("pmos", 6, 0.2, 1),
    "inputcascode": ("pmos", 4, 0.13, 1),
    "unit": ("pmos", 6, 0.2, 1),
    "cascode": ("pmos", 4, 0.13, 1),
    "keep": ("pmos", 10, 1, 1),
    # pkdet
    "sourcebias": ("pmos", 10, 1, 1),
    "bias": ("rppd", 0.5, 40),
    "biascap": ("cmim", 25.77, 25.77),
    "couple": ("cmim", 12, 12),
    "gatebias": ("rppd", 0.5, 19),
    "detector": ("pmos", 20, 0.15, 8),
    "sourcedet": ("pmos", 10, 1, 1),
    "holddet": ("cmim", 14, 14),
    "offset": ("rppd", 2, 11),
    "replica": ("pmos", 20, 0.15, 8),
    "sourcerep": ("pmos", 10, 1, 1),
    "holdrep": ("cmim", 14, 14),
    # ota
    "otatail": ("nmos", 8, 2, 1),
    "inputp": ("nmos", 4, 8, 2),
    "inputm": ("nmos", 4, 8, 2),
    "loadp": ("pmos", 24, 1, 4),
    "loadm": ("pmos", 24, 1, 4),
    "degen": ("rppd", 0.5, 77),
    "cc": ("cmim", 27.1, 27.1),
}
UNITS = 32
REPLICAS = 3
REPLICA_SOURCES = 2
TAILS = 4
DUMPS = 2

OUT = "build/layout/osc_core.gds"

# Load the kit's PCell library
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = ["V1", "V2", "V3", "V4", "TV1"]

layout = pya.Layout()
layout.dbu = 0.001
technology = pya.Technology()
technology.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
pya.Technology.register_technology(technology)
layout.technology_name = "sg13g2"
pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
        if pcells[key] is None:
            sys.exit(f"no PCell {kind} in SG13_dev")
    return pcells[key]


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(cell, layer, x, y, wx, wy):
    x, y = snap(x), snap(y)
    box(cell, layer, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)


def via(cell, x, y, low, high, m1="h"):
    """Stack of single cuts from metal low to metal high at (x, y)."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last):
        cut = CUTS[level]
        if cut == "TV1":
            pad(cell, "TV1", x, y, 0.42, 0.42)
            pad(cell, "M5", x, y, 0.62, 0.62)
            pad(cell, "TM1", x, y, 1.64, 1.64)
            continue
        pad(cell, cut, x, y, 0.19, 0.19)
        for metal in (METALS[level], METALS[level + 1]):
            if metal == "M1":
                pad(cell, "M1", x, y, *((0.29, 0.21) if m1 == "h" else (0.21, 0.29)))
            elif metal != "TM1" and not (metal == "M5" and high == "TM1"):
                pad(cell, metal, x, y, 0.39, 0.39)


def via_row(cell, x1, x2, y, low, high, pitch=0.6, m1="h"):
    count = max(1, int((x2 - x1) / pitch) + 1)
    step = (x2 - x1) / (count - 1) if count > 1 else 0
    for k in range(count):
        via(cell, x1 + k * step, y, low, high, m1)


def via_column(cell, x, y1, y2, low, high, pitch=0.6):
    count = max(1, int((y2 - y1) / pitch) + 1)
    step = (y2 - y1) / (count - 1) if count > 1 else 0
    for k in range(count):
        via(cell, x, y1 + k * step, low, high, "v")


def label(cell, layer, net, x, y):
    number = LAYERS[layer][0]
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(net, x, y))
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


class Mos:
    """One MOS PCell with its active area's lower left corner at (x, y)."""

    def __init__(self, cell, name, x, y, finger=False):
        kind, w, l, ng = SIZES[name]
        if finger:
            w, ng = w / ng, 1
        self.cell, self.x, self.y = cell, x, y
        self.finger = w / ng
        device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
        metal = layout.layer(*LAYERS["M1"])
        poly = layout.layer(*LAYERS["GatPoly"])
        self.strips = sorted({round((s.dbbox().left + s.dbbox().right) / 2, 3) + x
                              for s in device.shapes(metal).each()})
        self.gates = sorted({(round(s.dbbox().left, 3) + x, round(s.dbbox().right, 3) + x)
                             for s in device.shapes(poly).each()})
        self.top = y + self.finger
        self.left = x
        self.right = self.strips[-1] + 0.15

    def head(self, side="top", reach=0.0):
        """Poly bar with contacts and Metal1 over every gate, reach um beyond the poly end."""
        gates = self.gates
        if side == "top":
            y1, y2 = self.top + 0.18 + reach, self.top + 0.50 + reach
        else:
            y1, y2 = self.y - 0.50 - reach, self.y - 0.18 - reach
        for gate in gates:
            if reach:
                box(self.cell, "GatPoly", gate[0], min(y1, self.y), gate[1], max(y2, self.top))
        x1 = min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.15)
        x2 = max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.15)
        box(self.cell, "GatPoly", x1, y1, x2, y2)
        ym = (y1 + y2) / 2
        for gate in gates:
            centre, length = (gate[0] + gate[1]) / 2, gate[1] - gate[0]
            count = max(1, int((length - 0.16) / 0.4) + 1) if length > 0.5 else 1
            step = (length - 0.3) / (count - 1) if count > 1 else 0
            for k in range(count):
                cx = centre - (length - 0.3) / 2 + k * step if count > 1 else centre
                pad(self.cell, "Cont", cx, ym, 0.16, 0.16)
        head = (x1 - 0.02, ym - 0.145, x2 + 0.02, ym + 0.145)
        box(self.cell, "M1", *head)
        return head

    def tap(self, strips, y1, y2, low="M1", high="M2", pitch=0.6):
        for k in strips:
            via_column(self.cell, self.strips[k], y1, y2, low, high, pitch)

    def source_strips(self):
        return range(0, len(self.strips), 2)

    def drain_strips(self):
        return range(1, len(self.strips), 2)


def cap(cell, name, x, y):
    """MIM capacitor with its MIM lower left corner at (x, y); returns the MIM box."""
    _, w, l = SIZES[name]
    device = pcell("cmim", w=f"{w}u", l=f"{l}u")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return (x, y, x + w, y + l)


def resistor(cell, name, x, y):
    """Horizontal rppd running left from (x, y); returns its two contact centres."""
    _, w, l = SIZES[name]
    device = pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y)) * pya.DTrans.R90))
    return (x + 0.28, y + w / 2), (x - l - 0.28, y + w / 2)


def standing(cell, name, x, y):
    """Vertical rppd with its body's lower left corner at (x, y); returns its lower and upper contact centres."""
    _, w, l = SIZES[name]
    device = pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def tie(cell, kind, x, y, w, l):
    device = pcell(kind, w=f"{w}u", l=f"{l}u")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))


def outline(name):
    """Strip centres of a MOS PCell placed at the origin."""
    kind, w, l, ng = SIZES[name]
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    metal = layout.layer(*LAYERS["M1"])
    return sorted({round((s.dbbox().left + s.dbbox().right) / 2, 3) for s in device.shapes(metal).each()})


def draw_sustain(cell):
    """M1 between C1 and C2, with the gate strap to C1 and the drain strap to C2."""
    c1 = cap(cell, "c1", 0, 0)
    _, w, _, ng = SIZES["m1"]
    finger = w / ng
    xm, ym = c1[2] + 5.2, round((c1[3] - finger) / 2, 2)
    m1 = Mos(cell, "m1", xm, ym)
    right = m1.right
    c2 = cap(cell, "c2", right + 5.4, 0)

    # tie sources to the substrate and to the C1 and C2 plates
    for k in m1.source_strips():
        box(cell, "M1", m1.strips[k] - 0.08, ym - 0.7, m1.strips[k] + 0.08, ym)
    box(cell, "M1", xm, ym - 2.25, right, ym - 0.6)
    tie(cell, "ptap1", xm, ym - 2.3, round(right - xm, 2), 0.78)
    box(cell, "M5", c1[2] + 0.6, ym - 2.25, c2[0] - 0.6, ym - 0.6)
    for y in (ym - 1.85, ym - 1.0):
        via_row(cell, xm + 0.4, right - 0.4, y, "M1", "M5", pitch=1.0)

    # strap the gate to the C1 plate
    head = m1.head("top")
    gy = (head[1] + head[3]) / 2
    for k in range(1, len(m1.strips) - 1):
        via(cell, m1.strips[k], gy, "M1", "M2")
    box(cell, "M2", xm - 3.2, gy - 0.2, right, gy + 1.6)
    via(cell, xm - 2.7, gy + 0.7, "M2", "TM1")
    box(cell, "TM1", c1[0] - 0.02, c1[1] - 0.02, xm - 2.7 + 0.82, c1[3] + 0.02)

    # strap the drain to the C2 plate
    box(cell, "M2", xm, ym + 0.4, right + 3.2, ym + finger - 0.4)
    m1.tap(m1.drain_strips(), ym + 0.7, ym + finger - 0.7, pitch=0.55)
    dy = ym + finger / 2
    via(cell, right + 2.8, dy, "M2", "TM1")
    box(cell, "TM1", right + 1.98, c2[1] - 0.02, c2[2] + 0.02, c2[3] + 0.02)
    return {"c1": c1, "c2": c2, "gate": (xm - 3.2, gy - 0.2, right, gy + 1.6),
            "drain": (xm, ym + 0.4, right + 3.2, ym + finger - 0.4),
            "vss": (xm, ym - 2.25, right, ym - 0.6)}


def draw_csrc(cell):
    """Output array with the mirror input in its middle, then the control stage."""
    pitch, gap = 1.7, 1.2
    cascode_height = SIZES["cascode"][1] / SIZES["cascode"][3]
    base = cascode_height + gap
    order = ["dummy"] + ["unit"] * (UNITS // 2) + ["input"] + ["unit"] * (UNITS - UNITS // 2) + ["dummy"]
    shift = outline("cascode")[-1] - outline("unit")[-1]
    vdd_rail = (base + 0.8, base + 2.8)
    drain_rail = (1.7, 2.3)
    units, cascodes = [], []

    # place the columns
    for column, kind in enumerate(order):
        x = column * pitch
        cascode = Mos(cell, "inputcascode" if kind == "input" else "cascode", x, 0)
        unit = Mos(cell, "input" if kind == "input" else "unit", x + shift, base)
        units.append(unit)
        cascodes.append(cascode)
        middle = unit.strips[-1]
        box(cell, "M1", middle - 0.08, cascode_height, middle + 0.08, base)
        unit.tap([0], vdd_rail[0] + 0.3, vdd_rail[1] - 0.3)
        if kind == "dummy":
            box(cell, "M1", unit.strips[0] - 0.08, cascode_height, middle + 0.08, base)
            top = unit.head("top")
            box(cell, "M1", unit.strips[0] - 0.08, unit.top - 0.3, unit.strips[0] + 0.08, top[3])
            box(cell, "M1", unit.strips[0] - 0.08, top[1], top[2], top[3])
            bottom = cascode.head("bottom")
            box(cell, "M1", cascode.strips[0] - 0.08, bottom[1], cascode.strips[0] + 0.08, 0.3)
            box(cell, "M1", cascode.strips[0] - 0.08, bottom[1], bottom[2], bottom[3])
        elif kind == "unit":
            cascode.tap([0], sum(drain_rail) / 2, sum(drain_rail) / 2)
            unit.head("top")
            cascode.head("bottom")
        else:
            unit.head("top")
            source = cascode.head("bottom", reach=1.0)
            input_column = (cascode, source)

    # join the mirror gates
    first, last = units[1].gates[0][0] - 0.2, units[-2].gates[-1][1] + 0.2
    top = units[1].top + 0.34
    box(cell, "M1", first, top - 0.145, last, top + 0.145)
    for unit in units[2:-1:4]:
        via(cell, unit.strips[0] + 0.3, top, "M1", "M2")
    # join the cascode gates
    bottom = -0.34
    box(cell, "M1", cascodes[1].gates[0][0] - 0.2, bottom - 0.145, cascodes[-2].gates[-1][1] + 0.2, bottom + 0.145)
    box(cell, "M2", -2.0, bottom - 0.25, cascodes[-2].gates[-1][1] + 0.2, bottom + 0.25)
    for cascode in cascodes[1:-1:4]:
        via(cell, cascode.strips[0] + 0.3, bottom, "M1", "M2")

    # close the mirror input, bring out vcascon
    cascode, source = input_column
    via(cell, cascode.strips[0], cascode_height - 0.5, "M1", "M3", m1="v")
    box(cell, "M3", cascode.strips[0] - 0.2, cascode_height - 0.7, cascode.strips[0] + 0.2, top + 0.2)
    via(cell, cascode.strips[0], top, "M1", "M3")
    vcascon = ((source[0] + source[2]) / 2, (source[1] + source[3]) / 2)
    via(cell, *vcascon, "M1", "M2")
    box(cell, "M2", vcascon[0] - 0.2, vcascon[1] + 0.2, vcascon[0] + 0.2, vcascon[1] - 2.0)

    # add the keep-alive beside the array
    keep = Mos(cell, "keep", len(order) * pitch + 0.6, 0.6)
    keep.tap([0], sum(drain_rail) / 2, sum(drain_rail) / 2)
    keep.tap([1], vdd_rail[0] + 0.3, vdd_rail[1] - 0.3)
    keep_gate = keep.head("bottom", reach=0.6)
    vbp = ((keep_gate[0] + keep_gate[2]) / 2, (keep_gate[1] + keep_gate[3]) / 2)
    via(cell, *vbp, "M1", "M2")
    array_right = keep.right + 0.6
    box(cell, "M2", 0, drain_rail[0], keep.right, drain_rail[1])

    # tie the well to the supply
    well_top = top + 2.2
    tie(cell, "ntap1", -1.0, top + 0.7, round(array_right + 0.5, 2), 1.0)
    box(cell, "NWell", -1.6, -0.9, array_right + 1.1, well_top)
    box(cell, "M2", -2.0, top + 0.75, array_right, top + 1.65)
    via_row(cell, -0.6, array_right - 1.2, top + 1.2, "M1", "M2", pitch=1.2)
    box(cell, "M2", -2.0, vdd_rail[0], -1.0, top + 1.65)

    # place the control stage
    x = array_right + 4.0
    tails = []
    for _ in range(TAILS):
        tails.append(Mos(cell, "tail", x, 0))
        x = tails[-1].right + 0.6
    control = Mos(cell, "control", x + 0.4, 0)
    x = control.right + 1.0
    dumps = []
    for _ in range(DUMPS):
        dumps.append(Mos(cell, "dump", x, 0))
        x = dumps[-1].right + 0.6
    stage_right = x

    # join the tail node
    box(cell, "M2", tails[0].left, 1.0, dumps[-1].right, 2.0)
    for tail in tails:
        tail.tap([1], 1.25, 1.75)
    control.tap([0], 1.25, 1.75)
    for dump in dumps:
        dump.tap([0], 1.25, 1.75)

    # tie the tail sources to the substrate
    tail_height = SIZES["tail"][1] / SIZES["tail"][3]
    for tail in tails:
        box(cell, "M1", tail.strips[0] - 0.08, tail_height - 0.2, tail.strips[0] + 0.08, tail_height + 0.7)
    box(cell, "M1", tails[0].left, tail_height + 0.6, tails[-1].right, tail_height + 1.45)
    tie(cell, "ptap1", tails[0].left, tail_height + 0.64, round(tails[-1].right - tails[0].left, 2), 0.78)
    vss = (tails[-1].right - 0.5, tail_height + 1.0)

    # bring out the gates
    vbn_bar = [tail.head("bottom") for tail in tails]
    box(cell, "M1", vbn_bar[0][0], vbn_bar[0][1], vbn_bar[-1][2], vbn_bar[0][3])
    vctl = control.head("bottom")
    vref_bar = [dump.head("bottom") for dump in dumps]
    box(cell, "M1", vref_bar[0][0], vref_bar[0][1], vref_bar[-1][2], vref_bar[0][3])
    vbn = (vbn_bar[0][0] + 0.3, bottom)
    vref = (vref_bar[0][0] + 0.3, bottom)
    vctl = ((vctl[0] + vctl[2]) / 2, bottom)
    for point in (vbn, vref, vctl):
        via(cell, *point, "M1", "M2")

    # run the supply to the dumps and the mirror to the control drain
    box(cell, "M2", -2.0, vdd_rail[0], stage_right, vdd_rail[1])
    for dump in dumps:
        dump.tap([1], vdd_rail[0] + 0.3, vdd_rail[1] - 0.3)
    box(cell, "M1", control.strips[1] - 0.08, control.top - 0.2, control.strips[1] + 0.08, top + 0.145)
    box(cell, "M2", first, top - 0.2, control.strips[1] + 0.2, top + 0.2)
    via(cell, control.strips[1], top, "M1", "M2", m1="v")
    return {"vdd": (-2.0, top + 0.75, array_right, top + 1.65), "vcasc": (-1.5, bottom),
            "vcascon": (vcascon[0], vcascon[1] - 1.8), "vbp": vbp, "coil_d": drain_rail,
            "vbn": vbn, "vref": vref, "vctl": vctl, "vss": vss, "right": stage_right}


def well(cell, x1, y1, x2, y2):
    """NWell box with a tie row of ntap1 along its lower edge."""
    box(cell, "NWell", x1, y1, x2, y2)
    tie(cell, "ntap1", x1 + 0.8, y1 + 0.8, round(x2 - x1 - 1.6, 2), 1.0)
    return (x1 + 0.8, y1 + 0.8, x2 - 0.8, y1 + 1.8)


def draw_pkdet(cell):
    """Detector and replicas in one row with their bias units, offset resistor beside the detector."""
    couple = cap(cell, "couple", 0, 0)
    row = 2.4
    detector = Mos(cell, "detector", couple[2] + 7.5, row)
    x = detector.right + 3.9
    replicas = []
    for _ in range(REPLICAS):
        replicas.append(Mos(cell, "replica", x, row))
        x = replicas[-1].right + 0.8
    height = detector.top - row

    # tie each well to its own source
    detector_tie = well(cell, detector.left - 1.0, row - 2.4, detector.right + 0.6, detector.top + 0.6)
    replica_tie = well(cell, replicas[0].left - 0.8, row - 2.4, replicas[-1].right + 0.8, detector.top + 0.6)

    # join sources and drains on two lines
    lines = {"source": (row + 0.25, row + 0.75), "vss": (row + height - 0.75, row + height - 0.25)}
    box(cell, "M2", detector.left - 0.3, lines["vss"][0], replicas[-1].right + 0.3, lines["vss"][1])
    box(cell, "M2", replicas[0].left - 0.3, lines["source"][0], replicas[-1].right + 0.3, lines["source"][1])
    for mos in [detector] + replicas:
        for k in mos.source_strips():
            via(cell, mos.strips[k], row + 0.5, "M1", "M2", m1="v")
        for k in mos.drain_strips():
            via(cell, mos.strips[k], row + height - 0.5, "M1", "M2", m1="v")
    for tie_row, mos in ((detector_tie, detector), (replica_tie, replicas[0])):
        tx = mos.strips[0] + 0.3
        via(cell, tx, (tie_row[1] + tie_row[3]) / 2, "M1", "M2")
        box(cell, "M2", tx - 0.2, (tie_row[1] + tie_row[3]) / 2, tx + 0.2, lines["source"][1])

    # stand the offset resistor left of the detector, its lower end on the detector source
    follower, vdet = standing(cell, "offset", couple[2] + 2.8, row + 0.78)
    box(cell, "M2", follower[0] - 0.2, lines["source"][0], detector.right + 0.3, lines["source"][1])
    via(cell, *follower, "M1", "M2")

    # bring out the gates
    gate = detector.head("top")
    bias = [mos.head("top") for mos in replicas]
    box(cell, "M1", bias[0][0], bias[0][1], bias[-1][2], bias[0][3])

    # join the couple plate to the detector gate
    gy = (gate[1] + gate[3]) / 2
    gx = detector.left - 0.8
    box(cell, "M5", couple[2], gy - 0.8, gx + 0.31, gy + 0.8)
    via(cell, gx, gy, "M1", "M5")
    box(cell, "M1", gx - 0.2, gate[1], gate[2], gate[3])

    # place the bias units
    base = detector.top + 5.0
    places = [("sourcedet", detector.left)]
    places += [("sourcerep", mos.left + 1.0) for mos in replicas[:REPLICA_SOURCES]]
    places += [("sourcebias", replicas[-1].right - 1.7)]
    units = [Mos(cell, name, x, base) for name, x in places]
    unit_top = units[0].top
    supply_tie = well(cell, detector.left - 1.0, base - 2.4, replicas[-1].right + 0.8, unit_top + 1.4)
    box(cell, "M2", supply_tie[0], base - 1.3, supply_tie[2], base + 1.0)
    via_row(cell, supply_tie[0] + 0.4, supply_tie[2] - 0.4, (supply_tie[1] + supply_tie[3]) / 2, "M1", "M2", pitch=1.2)
    for unit in units:
        unit.tap([0], base + 0.3, base + 0.7)
    vbp = [unit.head("top") for unit in units]
    box(cell, "M1", vbp[0][0], vbp[0][1], vbp[-1][2], vbp[0][3])

    # place the resistors
    ry = unit_top + 3.0
    right_end, left_end = resistor(cell, "gatebias", 1.0 + SIZES["gatebias"][2] + 0.56, ry)
    box(cell, "M5", 0.4, couple[3], 2.0, left_end[1] + 0.4)
    via(cell, left_end[0], left_end[1], "M1", "M5")
    bias_right, bias_left = resistor(cell, "bias", right_end[0] + SIZES["bias"][2] + 0.28, ry + 3.0)
    box(cell, "M1", right_end[0] - 0.25, right_end[1] - 0.15, right_end[0] + 0.25, bias_left[1] + 0.15)
    line_y = ry + 1.5
    via(cell, right_end[0], line_y, "M1", "M4")

    # place the hold and bias capacitors
    hold_y = ry + 6.0
    x = detector.left
    plates = {}
    for name in ("holddet", "holdrep", "biascap"):
        plates[name] = cap(cell, name, x, hold_y)
        x = plates[name][2] + 3.0
    box(cell, "M5", plates["holddet"][0] - 0.6, hold_y + 0.5, plates["biascap"][2] + 0.6, hold_y + 2.0)
    via(cell, bias_right[0], bias_right[1], "M1", "M5")
    box(cell, "M5", bias_right[0] - 0.31, bias_right[1], bias_right[0] + 0.31, hold_y)

    # lift a node from its source line to a hold plate
    def hold(x, plate):
        plate = plates[plate]
        hx = plate[0] + 1.5
        box(cell, "M3", x - 0.2, lines["source"][0], x + 0.2, hold_y - 2.3)
        box(cell, "M3", min(x, hx) - 0.2, hold_y - 2.7, max(x, hx) + 0.2, hold_y - 2.3)
        box(cell, "TM1", plate[0] - 0.02, hold_y - 3.32, hx + 0.82, plate[3] + 0.02)
        via(cell, hx, hold_y - 2.5, "M3", "TM1")

    # join the detector source to its hold plate
    fx = detector.strips[6]
    via(cell, fx, sum(lines["source"]) / 2, "M2", "M3")
    hold(fx, "holddet")

    # bring the unit drains up to Metal3
    drains = [unit.strips[1] for unit in units]
    for ux in drains:
        via(cell, ux, unit_top - 1.0, "M1", "M3", m1="v")

    # run the detector unit drain to the resistor top
    box(cell, "M3", drains[0] - 0.2, vdet[1] - 0.2, drains[0] + 0.2, unit_top - 1.0)
    box(cell, "M3", vdet[0] - 0.2, vdet[1] - 0.2, drains[0] + 0.2, vdet[1] + 0.2)
    via(cell, *vdet, "M1", "M3")

    # run the replica unit drains to the replica sources, the first on to its hold plate
    ty = sum(lines["source"]) / 2
    for ux, mos in zip(drains[1:-1], replicas):
        tx = mos.strips[-3]
        box(cell, "M3", ux - 0.2, ty, ux + 0.2, unit_top - 1.0)
        box(cell, "M3", min(ux, tx) - 0.2, ty - 0.2, max(ux, tx) + 0.2, ty + 0.2)
        via(cell, tx, ty, "M2", "M3")
    hold(drains[1], "holdrep")

    # run the last unit drain to the replica gates
    ux, tx = drains[-1], replicas[-1].strips[-1] - 1.0
    ty = bias[-1][3] + 0.6
    box(cell, "M3", ux - 0.2, ty - 0.2, ux + 0.2, unit_top - 1.0)
    box(cell, "M3", min(ux, tx) - 0.2, ty - 0.2, max(ux, tx) + 0.2, ty + 0.2)
    via(cell, tx, ty, "M1", "M3")
    box(cell, "M1", tx - 0.145, bias[-1][1], tx + 0.145, ty + 0.145)
    bias_node = (tx, ty)

    # join the bias node
    bias_cap = plates["biascap"]
    cap_x = bias_cap[0] + 1.5
    box(cell, "TM1", bias_cap[0] - 0.02, hold_y - 3.32, cap_x + 0.82, bias_cap[3] + 0.02)
    via(cell, cap_x, hold_y - 2.5, "M3", "TM1")
    box(cell, "M3", cap_x - 0.2, line_y - 0.2, cap_x + 0.2, hold_y - 2.5)
    via(cell, cap_x, line_y, "M3", "M4")
    box(cell, "M4", min(bias_node[0], right_end[0]) - 0.2, line_y - 0.2, cap_x + 0.2, line_y + 0.2)
    via(cell, bias_node[0], line_y, "M3", "M4")
    box(cell, "M3", bias_node[0] - 0.2, bias_node[1], bias_node[0] + 0.2, line_y)
    return {"vss": lines["vss"], "hold_y": hold_y, "vbp": vbp[0], "holddet": plates["holddet"],
            "vdd": supply_tie, "couple": couple, "vdet": vdet,
            "vrep": (replicas[0].left + 1.56, sum(lines["source"]) / 2),
            "left": detector.left - 1.0, "right": replicas[-1].right + 0.8}


def draw_ota(cell):
    """Input pair beside its tail with the loads above and their degeneration below."""
    row = 3.0
    fingers = SIZES["inputp"][3]
    pattern = ["inputp", "inputm"] if fingers == 1 else ["inputp", "inputm", "inputm", "inputp"] * (fingers // 2)
    pair, x = [], 0.0
    for name in pattern:
        pair.append(Mos(cell, name, x, row, finger=True))
        x = pair[-1].right + 0.8
    tail = Mos(cell, "otatail", x + 0.7, row)
    pair_top = pair[0].top
    drain_y = pair_top - 0.5

    # join the shared strips
    # Fingers alternate drain-tail and tail-drain, so a strip is shared with the neighbour.
    drains = {"inputp": [], "inputm": []}
    tails = [tail.strips[0]]
    for k, mos in enumerate(pair):
        bridged = k + 1 < len(pair) and (k % 2 == 0 or pattern[k + 1] == pattern[k])
        if k % 2 == 0:
            drains[pattern[k]].append(mos.strips[0])
        elif not bridged:
            drains[pattern[k]].append(mos.strips[-1])
        if bridged:
            box(cell, "M1", mos.strips[-1] - 0.08, row + 0.3, pair[k + 1].strips[0] + 0.08, pair_top - 0.3)
            if k % 2 == 0:
                tails.append(mos.strips[-1])
    box(cell, "M2", min(tails) - 0.2, row + 0.3, max(tails) + 0.2, row + 0.7)
    for strip in tails:
        via(cell, strip, row + 0.5, "M1", "M2", m1="v")

    # tie the tail source to the substrate
    tie(cell, "ptap1", 0, row - 2.4, round(tail.right, 2), 0.78)
    box(cell, "M1", 0, row - 2.35, tail.right, row - 1.5)
    box(cell, "M1", tail.strips[1] - 0.08, row - 1.6, tail.strips[1] + 0.08, row)
    vss = (1.0, row - 1.925)
    via(cell, *vss, "M1", "M5")

    # bring out the gates
    heads = {"inputp": [], "inputm": []}
    for name, mos in zip(pattern, pair):
        heads[name].append(mos.head("top" if name == "inputp" else "bottom"))
    for group in heads.values():
        box(cell, "M1", group[0][0], group[0][1], group[-1][2], group[0][3])
    vbnota = tail.head("top")
    vbnota = ((vbnota[0] + vbnota[2]) / 2, (vbnota[1] + vbnota[3]) / 2)
    via(cell, *vbnota, "M1", "M2")
    box(cell, "M2", vbnota[0] - 0.2, vbnota[1] - 0.2, vbnota[0] + 3.0, vbnota[1] + 0.2)

    # place the loads
    base = pair_top + 5.0
    loadp = Mos(cell, "loadp", 0, base)
    loadm = Mos(cell, "loadm", loadp.right + 1.8, base)
    tie_row = well(cell, -1.2, base - 2.6, loadm.right + 1.0, loadm.top + 1.0)
    load_heads = [load.head("bottom") for load in (loadp, loadm)]
    bar_y = (load_heads[0][1] + load_heads[0][3]) / 2
    box(cell, "M1", min(load_heads[0][0], min(drains["inputp"]) - 0.2), load_heads[0][1],
        max(load_heads[1][2], max(drains["inputp"]) + 0.2), load_heads[0][3])
    lines = (base + 1.0, base + 2.0)
    sources = (loadp.top - 1.9, loadp.top - 0.3)
    for load in (loadp, loadm):
        box(cell, "M2", load.left - 0.2, lines[0], load.right + 0.2, lines[1])
        box(cell, "M2", load.left - 0.2, sources[0], load.right + 0.2, sources[1])
        load.tap(load.drain_strips(), lines[0] + 0.25, lines[1] - 0.25)
        load.tap(load.source_strips(), sources[0] + 0.4, sources[1] - 0.4)
    mx = loadp.strips[1]
    via(cell, mx, bar_y, "M1", "M2")
    box(cell, "M2", mx - 0.2, bar_y, mx + 0.2, lines[0])

    # tie the well to the supply
    box(cell, "M2", -1.1, tie_row[1] + 0.2, -0.5, tie_row[3] + 1.0)
    box(cell, "M2", -1.1, tie_row[1] + 0.2, tie_row[2], tie_row[3] - 0.2)
    via_row(cell, tie_row[0] + 0.4, tie_row[2] - 0.4, (tie_row[1] + tie_row[3]) / 2, "M1", "M2", pitch=1.2)

    # join the inputp drains to the mirror
    for strip in drains["inputp"]:
        via(cell, strip, drain_y, "M1", "M3", m1="v")
        box(cell, "M3", strip - 0.2, drain_y, strip + 0.2, bar_y)
        via(cell, strip, bar_y, "M1", "M3")

    # join the output
    out_y = loadm.top + 3.0
    outs = drains["inputm"] + [loadm.strips[1]]
    for strip in drains["inputm"]:
        via(cell, strip, drain_y, "M1", "M3", m1="v")
    via(cell, loadm.strips[1], (lines[0] + lines[1]) / 2, "M2", "M3")
    for strip in outs:
        low = drain_y if strip in drains["inputm"] else (lines[0] + lines[1]) / 2
        box(cell, "M3", strip - 0.2, low, strip + 0.2, out_y)
        via(cell, strip, out_y, "M3", "M4")
    box(cell, "M4", min(outs) - 0.2, out_y - 0.2, max(outs) + 0.2, out_y + 0.2)

    # place the degeneration resistors
    ends = []
    for k, load in enumerate((loadp, loadm)):
        ry = row - 5.0 - 1.6 * k
        right, left = resistor(cell, "degen", load.strips[2] + SIZES["degen"][2] + 0.28, ry)
        ends.append(right)
        via(cell, left[0], left[1], "M1", "M3")
        box(cell, "M3", left[0] - 0.2, left[1], left[0] + 0.2, sources[1] - 0.2)
        via(cell, left[0], (sources[0] + sources[1]) / 2, "M2", "M3")
    supply_y = row - 5.0 - 3.4
    box(cell, "M4", -1.0, supply_y - 0.3, max(end[0] for end in ends) + 0.3, supply_y + 0.3)
    for end in ends:
        via(cell, end[0], end[1], "M1", "M3")
        box(cell, "M3", end[0] - 0.2, supply_y, end[0] + 0.2, end[1])
        via(cell, end[0], supply_y, "M3", "M4")
    return {"vdd": (-0.8, tie_row[3] + 0.5), "supply_y": supply_y, "vss": vss,
            "vdet": ((pair[0].gates[0][0] + pair[0].gates[0][1]) / 2,
                     (heads["inputp"][0][1] + heads["inputp"][0][3]) / 2),
            "vrep": ((pair[1].gates[0][0] + pair[1].gates[0][1]) / 2,
                     (heads["inputm"][0][1] + heads["inputm"][0][3]) / 2),
            "vbnota": (vbnota[0] + 2.8, vbnota[1]), "out_y": out_y, "out_x": min(outs),
            "right": max(tail.right, loadm.right + 1.0)}


def shift(point, dx, dy):
    return (point[0] + dx, point[1] + dy)


def drop(cell, x, y1, y2, low1, low2):
    """Vertical Metal3 from (x, y1) to (x, y2), with stacks to the metals there."""
    box(cell, "M3", x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)
    for y, low in ((y1, low1), (y2, low2)):
        if low != "M3":
            via(cell, x, y, *sorted((low, "M3"), key=METALS.index))


def picture(path):
    """Draw the written GDS into a PNG with the kit's layer colours."""
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 760)

    # mark the picture as generated, in a text chunk after the header
    text = b"Comment\0generated by layout/osc_core.py --png from the drawn osc_core"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])
    print(f"wrote {path}")


def main():
    top = layout.create_cell("osc_core")
    blocks = {name: layout.create_cell(name) for name in ("sustain", "csrc", "pkdet", "ota")}
    sustain = draw_sustain(blocks["sustain"])
    csrc = draw_csrc(blocks["csrc"])
    pkdet = draw_pkdet(blocks["pkdet"])
    ota = draw_ota(blocks["ota"])
    origins = {"sustain": (0, 0), "pkdet": (0, 32), "csrc": (50, 34), "ota": (sustain["c2"][2] + 4.0, 0)}
    for name, cell in blocks.items():
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(*origins[name]))))
    px, py = origins["pkdet"]
    cx, cy = origins["csrc"]
    ox, oy = origins["ota"]
    cc = cap(top, "cc", max(cx + csrc["right"], ox + ota["right"]) + 4.0, 0)

    # route between the tank row and the upper row
    tracks = {"vss": (27.2, 28.2), "vbp": (28.7, 29.0), "vdet": (29.5, 29.8), "vrep": (30.3, 30.6)}
    mid = {net: (y1 + y2) / 2 for net, (y1, y2) in tracks.items()}

    # join coil_g to the couple plate
    box(top, "TM1", 2.0, sustain["c1"][3] - 6.0, 10.0, py + pkdet["couple"][1] + 6.0)

    # join coil_d to the array
    drain_x = sustain["drain"][2] - 0.4
    drain_y = (sustain["drain"][1] + sustain["drain"][3]) / 2
    drop(top, drain_x, drain_y, cy + sum(csrc["coil_d"]) / 2, "M3", "M2")

    # route vss
    tails = (cx + csrc["vss"][0], cy + csrc["vss"][1])
    vss_x = 13.8
    box(top, "M4", vss_x - 0.2, tracks["vss"][0], tails[0] + 0.4, tracks["vss"][1])
    box(top, "M2", vss_x - 0.2, py + pkdet["vss"][0], px + pkdet["left"] + 1.5, py + pkdet["vss"][1])
    hold_y = py + pkdet["hold_y"] + 1.0
    box(top, "M5", vss_x - 0.2, hold_y - 0.6, px + pkdet["holddet"][0] + 1.0, hold_y + 0.6)
    drop(top, vss_x, mid["vss"], hold_y, "M4", "M5")
    via(top, vss_x, py + sum(pkdet["vss"]) / 2, "M2", "M3")
    drop(top, sustain["vss"][0] + 0.4, sustain["vss"][1] + 0.4, mid["vss"], "M3", "M4")
    drop(top, tails[0], tails[1], mid["vss"], "M1", "M4")

    # join the C2 plate, the OTA tie and the loop capacitor
    ota_vss = shift(ota["vss"], ox, oy)
    box(top, "M5", sustain["c2"][2] + 0.5, ota_vss[1] - 0.5, cc[0] - 0.5, ota_vss[1] + 0.5)

    # route vbp
    vbp_x = 13.0
    bar = pkdet["vbp"]
    vbp_y = py + (bar[1] + bar[3]) / 2
    box(top, "M1", vbp_x - 0.2, py + bar[1], px + bar[0] + 0.3, py + bar[3])
    drop(top, vbp_x, vbp_y, mid["vbp"], "M1", "M4")
    keep = shift(csrc["vbp"], cx, cy)
    drop(top, keep[0], keep[1], mid["vbp"], "M2", "M4")
    box(top, "M4", vbp_x - 0.2, tracks["vbp"][0], keep[0] + 0.2, tracks["vbp"][1])

    # route vdet and vrep
    for net, low in (("vdet", "M3"), ("vrep", "M2")):
        source = shift(pkdet[net], px, py)
        target = shift(ota[net], ox, oy)
        drop(top, source[0], source[1], mid[net], low, "M4")
        drop(top, target[0], target[1], mid[net], "M1", "M4")
        box(top, "M4", source[0] - 0.2, tracks[net][0], target[0] + 0.2, tracks[net][1])

    # route vctl
    out_y = oy + ota["out_y"]
    vctl = shift(csrc["vctl"], cx, cy)
    drop(top, vctl[0], vctl[1], out_y, "M2", "M4")
    box(top, "TM1", cc[0] - 2.72, out_y - 0.82, cc[0] + 4.0, out_y + 3.0)
    via(top, cc[0] - 1.9, out_y, "M4", "TM1")
    box(top, "M4", ox + ota["out_x"] - 0.2, out_y - 0.2, cc[0] - 1.9, out_y + 0.2)

    # route vdd
    supply = pkdet["vdd"]
    box(top, "M2", px + supply[2] - 1.0, py + supply[1] - 0.4, cx - 1.0, py + supply[1] + 1.4)
    ota_vdd = shift(ota["vdd"], ox, oy)
    drop(top, ota_vdd[0], ota_vdd[1], cy + 7.0, "M2", "M2")
    drop(top, ota_vdd[0], oy + ota["supply_y"], ota_vdd[1], "M4", "M2")

    # label the ports
    label(top, "M2", "coil_g", sustain["gate"][0] + 1.0, sustain["gate"][1] + 0.8)
    label(top, "M2", "coil_d", sustain["drain"][0] + 1.0, (sustain["drain"][1] + sustain["drain"][3]) / 2)
    label(top, "M4", "vss", 16.0, mid["vss"])
    label(top, "M4", "vbp", vbp_x + 1.0, mid["vbp"])
    label(top, "M2", "vdd", cx + csrc["vdd"][0] + 0.5, cy + (csrc["vdd"][1] + csrc["vdd"][3]) / 2)
    label(top, "M4", "vctl", cc[0] - 4.0, out_y)
    label(top, "M2", "vbnota", ox + ota["vbnota"][0], oy + ota["vbnota"][1])
    for net in ("vref", "vbn", "vcascon", "vcasc"):
        label(top, "M2", net, *shift(csrc[net], cx, cy))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="draw the oscillator core")
    parser.add_argument("--png", help="also draw the layout into this PNG (doc/osc_core_layout.png)")
    args = parser.parse_args()
    main()
    if args.png:
        picture(args.png)
