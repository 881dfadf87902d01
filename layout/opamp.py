#!/usr/bin/env python3
# gridtrim-pga op amp core on the kit's PCells, written to build/gds/opamp.gds

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT_GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/opamp.gds"

LAYER = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# Wiring. Every pin gets a vertical Metal2 stub to its net's horizontal
# Metal3 track in the channel above or below its row, and a net that reaches
# more than one channel is joined by a vertical Metal4 trunk.
WIRE = 0.2
SPACE = 0.21
VIA = 0.19
TRACK_PITCH = 0.52    # two stubs that end on adjacent tracks keep 0.21 apart
CHANNEL_MARGIN = 0.5
ROW_MARGIN = 0.6
GAP = 1.2             # clears pSD, TGO and the ntap's buried layer between devices

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("opamp")


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYER[name])).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut(cell, lower, x, y, pads=True):
    # one cut; the pads are 0.05 beyond it on every side, which covers the end rules
    index = METALS.index(lower)
    h = VIA / 2
    box(cell, CUTS[index], x - h, y - h, x + h, y + h)
    if pads:
        for metal in METALS[index:index + 2]:
            # Metal3 and Metal4 pads alone must reach 0.144 um2
            pad = 0.2 if metal in ("Metal3", "Metal4") else h + 0.05
            box(cell, metal, x - pad, y - pad, x + pad, y + pad)


def via_pad(cell, x, y, lower_width=0.21):
    # Metal1 to Metal2 at a pin; Metal2 only 0.2 wide so stubs can pass 0.44 away
    box(cell, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box(cell, "Metal1", x - lower_width / 2, y - 0.145, x + lower_width / 2, y + 0.145)
    box(cell, "Metal2", x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"PCell {name} not found in SG13_dev")
    return cell


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[name]))).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()),
                  key=lambda b: (b.left, b.bottom))


class Device:
    """A wrapper cell around one PCell: the device, its access wiring and its pins."""

    def __init__(self, name, row, kind):
        self.name = name
        self.row = row
        self.cell = layout.create_cell(name)
        self.device = pcell(kind[0], kind[1])
        self.cell.insert(db.DCellInstArray(self.device.cell_index(), kind[2] if len(kind) > 2 else db.DTrans()))
        self.pins = []  # net, x, y, side ("u" or "d"), in the wrapper's frame
        self.trans = db.DTrans()
        self.rise = 0.0

    def bbox(self):
        return self.cell.dbbox()

    def placed_bbox(self):
        return self.cell.dbbox().transformed(self.trans)

    def place(self, x, y, flip=False):
        # flip mirrors the device about its own x axis, so its pins face down
        self.trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def placed_pins(self):
        for net, x, y, side in self.pins:
            p = self.trans * db.DPoint(x, y)
            if self.trans.is_mirror():
                side = {"u": "d", "d": "u"}[side]
            yield net, p.x, p.y, side


def mos(name, kind, w, l, ng, d, g, s, row, sides):
    """hv MOS with a gate strap; sides gives the stub direction of drain, gate and source."""
    dev = Device(name, row, (kind, {"w": w, "l": l, "ng": str(ng)}))
    strips = shapes_of(dev.device, "Metal1")
    fingers = shapes_of(dev.device, "GatPoly")
    height = strips[0].top
    side_d, side_g, side_s = sides

    # gate strap across every finger, 0.18 clear of the active
    y0, y1 = (height + 0.18, height + 0.48) if side_g == "u" else (-0.48, -0.18)
    yc = (y0 + y1) / 2
    box(dev.cell, "GatPoly", fingers[0].left, y0, fingers[-1].right, y1)
    centers = [(f.left + f.right) / 2 for f in fingers]
    for x in centers:
        box(dev.cell, "Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
    box(dev.cell, "Metal1", min(centers[0] - 0.13, fingers[0].left + 0.07), yc - 0.08,
        max(centers[-1] + 0.13, fingers[-1].right - 0.07), yc + 0.08)
    xg = centers[len(centers) // 2]
    via_pad(dev.cell, xg, yc)
    box(dev.cell, "Metal1", xg - 0.25, yc - 0.105, xg + 0.25, yc + 0.105)
    dev.pins.append((g, xg, yc, side_g))

    # source and drain strips alternate from the left, source first
    for i, strip in enumerate(strips):
        net, side = (s, side_s) if i % 2 == 0 else (d, side_d)
        x = (strip.left + strip.right) / 2
        y = height - 0.145 if side == "u" else 0.145
        via_pad(dev.cell, x, y)
        dev.pins.append((net, x, y, side))
    return dev


def npn(name, c, b, e, offset):
    """Unit npn13G2 with every pin stubbed upward; offset places the base and collector stubs."""
    dev = Device(name, "pair", ("npn13G2", {}))

    # base bar out to the left and collector bar to the right, clear of the emitter's Metal2
    box(dev.cell, "Metal1", -offset - 0.145, -1.26, -0.9, -1.02)
    box(dev.cell, "Metal1", 0.9, 1.01, offset + 0.145, 1.25)
    for net, x, y in ((b, -offset, -1.14), (c, offset, 1.13)):
        via_pad(dev.cell, x, y, lower_width=0.29)
        dev.pins.append((net, x, y, "u"))
    dev.pins.append((e, 0.0, 0.0, "u"))
    return dev


def cap(name, plus, minus, row):
    """cap_cmim with both plates brought out below it."""
    dev = Device(name, row, ("cmim", {"w": "31u", "l": "31u"}))
    tab = 4.2

    # bottom plate, a Metal5 tab
    xb = 4.0
    box(dev.cell, "Metal5", xb - 0.5, -tab, xb + 0.5, 0.0)
    for metal in METALS[1:4]:
        cut(dev.cell, metal, xb, -tab + 0.3)
    dev.pins.append((minus, xb, -tab + 0.3, "d"))

    # top plate, TopMetal1 over to a Metal5 island 1 um clear of the bottom plate
    xt = 27.0
    box(dev.cell, "TopMetal1", xt - 0.9, -tab, xt + 0.9, 1.0)
    box(dev.cell, "Metal5", xt - 0.82, -tab, xt + 0.82, -tab + 2.4)
    box(dev.cell, "TopVia1", xt - 0.21, -tab + 1.4, xt + 0.21, -tab + 1.82)
    for metal in METALS[1:4]:
        cut(dev.cell, metal, xt, -tab + 0.3)
    dev.pins.append((plus, xt, -tab + 0.3, "d"))
    return dev


def resistor(name, a, b, row):
    """rppd lying along x, both heads stubbed downward."""
    dev = Device(name, row, ("rppd", {"w": "0.5u", "l": "38u", "b": "0"}, db.DTrans(db.DTrans.R90, db.DVector(0, 0))))
    heads = sorted(shapes_of(dev.cell, "Metal1"), key=lambda h: h.left)
    for net, head in zip((b, a), heads):
        x, y = head.center().x, head.center().y
        via_pad(dev.cell, x, y, lower_width=0.3)
        dev.pins.append((net, x, y, "d"))
    return dev


def tap(name, kind, length, net, row, side):
    """Substrate (ptap1) or well (ntap1) tie as a vertical strip."""
    width = "0.78u" if kind == "ptap1" else "1u"  # ntap1 1 um wide for NBL.a
    dev = Device(name, row, (kind, {"w": width, "l": f"{length}u"}))
    metal = shapes_of(dev.device, "Metal1")[0]
    x = metal.center().x
    y = metal.top - 0.2 if side == "u" else metal.bottom + 0.2
    via_pad(dev.cell, x, y)
    dev.pins.append((net, x, y, side))
    return dev


# Devices at the schematic's sizes. Rows from the bottom: A (tail and
# class-AB NMOS), pair (Miller capacitors, nulling devices and input pair),
# C (collector cascodes and their bias) and D (PMOS and load resistors, one well).
DEVICES = {}

#   name    kind      w        l      ng drain    gate     source  row     sides
MOS = [
    ("XMT",   "nmosHV", "20u",   "2u",   1, "E",     "NB",    "VSS",  "A",    "uuu"),
    ("XMGR",  "nmosHV", "2u",    "2u",   1, "E",     "NB",    "VSS",  "A",    "uuu"),
    ("XCE",   "nmosHV", "6u",    "10u",  1, "VSS",   "E",     "VSS",  "A",    "uuu"),
    ("XMSN",  "nmosHV", "15u",   "6u",   1, "NG",    "NS",    "VSS",  "A",    "uuu"),
    ("XMSD",  "nmosHV", "15u",   "6u",   1, "NS",    "NS",    "VSS",  "A",    "uuu"),
    ("XMRK",  "nmosHV", "15u",   "6u",   1, "VBP",   "NS",    "VSS",  "A",    "uuu"),
    ("XMRN1", "nmosHV", "4u",    "1u",   1, "N1",    "N1",    "VSS",  "A",    "uuu"),
    ("XMRN2", "nmosHV", "8u",    "2u",   1, "VBN",   "VBN",   "N1",   "A",    "uuu"),
    ("XMA",   "nmosHV", "4u",    "2u",   1, "TRIML", "VBN",   "NG",   "A",    "uuu"),
    ("XMNO",  "nmosHV", "80u",   "1u",   8, "OUT",   "NG",    "VSS",  "A",    "uuu"),
    ("XMZN",  "nmosHV", "20u",   "2u",   2, "NG",    "VBN",   "ZN",   "pair", "ddd"),
    ("XMZP",  "pmosHV", "24u",   "1u",   3, "TRIML", "VBP",   "ZP",   "pair", "ddd"),
    ("XMBP",  "nmosHV", "1.2u",  "4u",   1, "CP",    "NB",    "VSS",  "C",    "ddd"),
    ("XMCP",  "nmosHV", "10u",   "1u",   1, "TRIML", "VG",    "CP",   "C",    "udd"),
    ("XMCN",  "nmosHV", "10u",   "1u",   1, "TRIMR", "VG",    "CN",   "C",    "udd"),
    ("XMBN",  "nmosHV", "1.2u",  "4u",   1, "CN",    "NB",    "VSS",  "C",    "ddd"),
    ("XMGB",  "nmosHV", "2u",    "1u",   1, "VG",    "VG",    "Y",    "C",    "ddd"),
    ("XMGA",  "nmosHV", "8u",    "1u",   1, "Y",     "Y",     "E",    "C",    "ddd"),
    ("XMLN",  "pmosHV", "20u",   "4u",   1, "TRIMR", "TRIMR", "SN",   "D",    "ddd"),
    ("XMLP",  "pmosHV", "20u",   "4u",   1, "TRIML", "TRIMR", "SP",   "D",    "ddd"),
    ("XMSP",  "pmosHV", "20u",   "4u",   1, "TRIML", "PB",    "VDDA", "D",    "ddd"),
    ("XMSR",  "pmosHV", "20u",   "4u",   1, "SR",    "PB",    "VDDA", "D",    "ddd"),
    ("XMSC",  "pmosHV", "8u",    "1u",   1, "NS",    "PC",    "SR",   "D",    "ddd"),
    ("XMGS",  "pmosHV", "4u",    "2u",   1, "VG",    "PB",    "VDDA", "D",    "ddd"),
    ("XMRS",  "pmosHV", "20u",   "4u",   1, "VBN",   "PB",    "VDDA", "D",    "ddd"),
    ("XMRP1", "pmosHV", "4u",    "0.5u", 1, "P1",    "P1",    "VDDA", "D",    "ddd"),
    ("XMRP2", "pmosHV", "8u",    "1u",   1, "VBP",   "VBP",   "P1",   "D",    "ddd"),
    ("XMB",   "pmosHV", "4u",    "1u",   1, "NG",    "VBP",   "TRIML", "D",   "ddd"),
    ("XMPO",  "pmosHV", "80u",   "0.5u", 8, "OUT",   "TRIML", "VDDA", "D",    "ddd"),
]
for entry in MOS:
    DEVICES[entry[0]] = mos(*entry)

# Input pair, ABBA over BAAB. The top row is mirrored so both rows face the
# channel between them, and its base and collector stubs sit further out so
# that no stub from above shares an x with one from below.
PAIR_TOP = ["XQP1", "XQN1", "XQN2", "XQP2"]
PAIR_BOTTOM = ["XQN3", "XQP3", "XQP4", "XQN4"]
PAIR_PITCH = (6.7, 7.5)  # pSD rings overlap, active rings 0.34 apart
for name in PAIR_TOP + PAIR_BOTTOM:
    side = "P" if name.startswith("XQP") else "N"
    DEVICES[name] = npn(name, "C" + side, "IN" + side, "E", 2.25 if name in PAIR_TOP else 1.35)

DEVICES["XCCP"] = cap("XCCP", "ZP", "OUT", "pair")
DEVICES["XCCN"] = cap("XCCN", "ZN", "OUT", "pair")
DEVICES["XRLN"] = resistor("XRLN", "VDDA", "SN", "D")
DEVICES["XRLP"] = resistor("XRLP", "VDDA", "SP", "D")

# ties, at most 20 um from every N+ area (LU.b) and P+ area in the well (LU.a)
TIES = [
    ("TA1", "ptap1", 8, "VSS", "A", "u"), ("TA2", "ptap1", 8, "VSS", "A", "u"),
    ("TA3", "ptap1", 8, "VSS", "A", "u"), ("TA4", "ptap1", 8, "VSS", "A", "u"),
    ("TA5", "ptap1", 8, "VSS", "A", "u"),
    ("TP1", "ptap1", 14, "VSS", "pair", "u"), ("TP2", "ptap1", 14, "VSS", "pair", "u"),
    ("TP3", "ptap1", 8, "VSS", "pair", "d"), ("TP4", "ptap1", 8, "VSS", "pair", "d"),
    ("TC1", "ptap1", 8, "VSS", "C", "d"), ("TC2", "ptap1", 8, "VSS", "C", "d"),
    ("TC3", "ptap1", 8, "VSS", "C", "d"),
    ("TD1", "ntap1", 10, "VDDA", "D", "d"), ("TD2", "ntap1", 10, "VDDA", "D", "d"),
    ("TD3", "ntap1", 10, "VDDA", "D", "d"), ("TD4", "ntap1", 10, "VDDA", "D", "d"),
    ("TD5", "ntap1", 10, "VDDA", "D", "d"),
    ("TZP", "ntap1", 8, "VDDA", "pair", "d"),
]
for entry in TIES:
    DEVICES[entry[0]] = tap(*entry)

# Placement by groups, left to right with GAP between items. A number after a
# name puts that item's centre at the pair's axis plus the number; two numbers
# stack the item on the one before it, moved right and up by those amounts.
ROWS = {
    "pair": ["TP3", "XCCP", "XMZP", "TZP", "TP1", ("PAIR", 0), "TP2", "XMZN", "XCCN", "TP4"],
    "A": ["TA1", "XMRK", "XMSD", "XMSN", "TA2", ("XMT", 0), "XMGR", "TA3", "XCE", "TA5",
          "XMRN2", "XMA", "XMRN1", "XMNO", "TA4"],
    "C": ["TC1", "XMGB", "XMGA", ("TC3", -13.0), ("XMBP", -8.5), ("XMCP", -2.8), ("XMCN", 2.8),
          ("XMBN", 8.5), "TC2"],
    "D": ["TD1", "XRLP", ("XRLN", 2.0, 1.6), "TD4", "XMGS", ("XMLP", -4.0), ("XMLN", 4.0), "TD2",
          "XMRS", "XMSC", "XMSR", "XMSP", "TD5", "XMRP2", "XMB", "XMRP1", "XMPO", "TD3"],
}
BANDS = ["A", "ch1", "pair", "ch2", "C", "ch3", "D"]
TOP_ALIGNED = ["A"]  # every pin of row A goes up
NWELL_ISLANDS = [("XMZP", "TZP")]

# The pair's own nets go straight through the array on Metal4 at these
# offsets from the axis; every other net that needs a trunk gets one on the
# spine at the right.
LOCAL_TRUNK = {"E": 0.0, "CP": -1.0, "CN": 1.0, "INP": -2.0, "INN": 2.0}

PORTS = ["INP", "INN", "OUT", "VDDA", "VSS", "NB", "PB", "NC", "PC", "TRIML", "TRIMR"]
PROBED = ["CP", "CN", "E", "NG", "ZP", "ZN", "VG", "VBN", "VBP"]


def channel_of(dev, side):
    if dev.name in PAIR_TOP + PAIR_BOTTOM:
        return "pair"
    return BANDS[BANDS.index(dev.row) + (1 if side == "u" else -1)]


# x placement
pair_width = 4 * PAIR_PITCH[0]
x_of = {}
axis = None
for row in ["pair", "A", "C", "D"]:
    cursor = 0.0
    previous = None
    for item in ROWS[row]:
        name, *numbers = item if isinstance(item, tuple) else (item,)
        if len(numbers) == 2:
            dev = DEVICES[name]
            x_of[name] = x_of[previous] + numbers[0]
            dev.rise = numbers[1]
            cursor = max(cursor, x_of[name] + dev.bbox().right)
            continue
        previous = name
        width, left_edge = (pair_width, 0.0) if name == "PAIR" else \
            (DEVICES[name].bbox().width(), DEVICES[name].bbox().left)
        left = cursor + GAP
        if numbers:
            if name == "PAIR":
                axis = left + width / 2
            want = axis + numbers[0] - width / 2
            if want < left - 1e-6:
                raise SystemExit(f"{name} does not fit left of its place in row {row}")
            left = want
        x_of[name] = left - left_edge
        cursor = left + width


# y placement, bands from the bottom; channels take one track per net
def row_extent(row):
    boxes = [d.bbox().moved(db.DVector(0, d.rise)) for d in DEVICES.values()
             if d.row == row and d.name not in PAIR_TOP + PAIR_BOTTOM]
    return min(b.bottom for b in boxes), max(b.top for b in boxes)


nets_in = {}
for dev in DEVICES.values():
    for net, _, _, side in dev.pins:
        nets = nets_in.setdefault(channel_of(dev, side), [])
        if net not in nets:
            nets.append(net)

band_y = {}
cursor = 0.0
for band in BANDS:
    if band.startswith("ch"):
        height = 2 * CHANNEL_MARGIN + TRACK_PITCH * len(nets_in.get(band, []))
    else:
        low, high = row_extent(band)
        height = 2 * ROW_MARGIN + high - low
        for dev in DEVICES.values():
            if dev.row != band or dev.name in PAIR_TOP + PAIR_BOTTOM:
                continue
            y = cursor + ROW_MARGIN - low + dev.rise
            if band in TOP_ALIGNED:
                y = cursor + ROW_MARGIN + high - low - dev.bbox().top
            if band == "pair" and dev.name.startswith("T"):
                # ties centred on the pair
                y = cursor + ROW_MARGIN + (high - low - dev.bbox().height()) / 2 - dev.bbox().bottom
            dev.place(x_of[dev.name], y)
    band_y[band] = (cursor, cursor + height)
    cursor += height

pair_mid = sum(band_y["pair"]) / 2
for column, (upper, lower) in enumerate(zip(PAIR_TOP, PAIR_BOTTOM)):
    x = axis + (column - 1.5) * PAIR_PITCH[0]
    DEVICES[upper].place(x, pair_mid + PAIR_PITCH[1] / 2, flip=True)
    DEVICES[lower].place(x, pair_mid - PAIR_PITCH[1] / 2)


def order_tracks(channel):
    # A stub from below that lies within a wire and a space of a stub from
    # above must end on a lower track; those pairs order the tracks, and
    # otherwise VSS comes first and VDDA last.
    entries = [(x, net, side) for dev in DEVICES.values() for net, x, _, side in dev.placed_pins()
               if channel_of(dev, side) == channel]
    nets = nets_in[channel]
    below = {n: set() for n in nets}
    for x1, n1, s1 in entries:
        for x2, n2, s2 in entries:
            if s1 == "u" and s2 == "d" and n1 != n2 and abs(x1 - x2) < WIRE + SPACE:
                below[n2].add(n1)
    order = []
    while len(order) < len(nets):
        ready = sorted((n for n in nets if n not in order and below[n] <= set(order)),
                       key=lambda n: (n != "VSS", n == "VDDA", n))
        if not ready:
            stuck = {n: sorted(below[n] - set(order)) for n in nets if n not in order}
            raise SystemExit(f"stubs in {channel} block each other: {stuck}")
        order.append(ready[0])
    nets[:] = order


for channel in nets_in:
    order_tracks(channel)


def track_y(channel, net):
    index = nets_in[channel].index(net)
    if channel == "pair":
        return pair_mid + TRACK_PITCH * (index - (len(nets_in["pair"]) - 1) / 2)
    return band_y[channel][0] + CHANNEL_MARGIN + TRACK_PITCH * (index + 0.5)


# stubs
span = {}
vias = {}
for dev in DEVICES.values():
    for net, x, y, side in dev.placed_pins():
        channel = channel_of(dev, side)
        yt = track_y(channel, net)
        end = yt + (0.145 if yt > y else -0.145)
        box(top, "Metal2", x - WIRE / 2, y, x + WIRE / 2, end)
        near = [v for v in vias.get((channel, net), []) if abs(v - x) < WIRE + SPACE]
        if near:
            # a stub of the same net close by shares that one's cut
            box(top, "Metal2", min(near[0], x) - WIRE / 2, yt - 0.145,
                max(near[0], x) + WIRE / 2, yt + 0.145)
        else:
            cut(top, "Metal2", x, yt, pads=False)
            vias.setdefault((channel, net), []).append(x)
        low, high = span.get((channel, net), (x, x))
        span[(channel, net)] = (min(low, x), max(high, x))

for (channel, net), xs in vias.items():
    for i, x1 in enumerate(xs):
        for x2 in xs[i + 1:]:
            if abs(x1 - x2) < WIRE + SPACE:
                raise SystemExit(f"cuts of {net} too close at x={x1:.2f} in {channel}")
placed = [(channel_of(dev, side), x, min(y, track_y(channel_of(dev, side), net)),
           max(y, track_y(channel_of(dev, side), net)), net)
          for dev in DEVICES.values() for net, x, y, side in dev.placed_pins()]
for i, (c1, x1, a1, b1, n1) in enumerate(placed):
    for c2, x2, a2, b2, n2 in placed[i + 1:]:
        if c1 == c2 and n1 != n2 and abs(x1 - x2) < WIRE + SPACE \
                and a1 < b2 + 0.145 + SPACE and a2 < b1 + 0.145 + SPACE:
            raise SystemExit(f"stubs of {n1} and {n2} meet at x={x1:.2f} in {c1}")

# trunks
right = max(dev.placed_bbox().right for dev in DEVICES.values())
spine = []
for net in sorted({n for nets in nets_in.values() for n in nets}):
    channels = [c for c in nets_in if net in nets_in[c]]
    if len(channels) < 2:
        continue
    if net in LOCAL_TRUNK:
        x = axis + LOCAL_TRUNK[net]
    else:
        x = right + 2.0 + TRACK_PITCH * len(spine)
        spine.append(net)
    ys = [track_y(c, net) for c in channels]
    box(top, "Metal4", x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)
    for channel, y in zip(channels, ys):
        cut(top, "Metal3", x, y, pads=False)
        low, high = span[(channel, net)]
        span[(channel, net)] = (min(low, x), max(high, x))

# tracks; one that serves a single stub is stretched to Metal3's least area
for (channel, net), (low, high) in span.items():
    y = track_y(channel, net)
    reach = max(0.2, (0.8 - (high - low)) / 2)
    box(top, "Metal3", low - reach, y - WIRE / 2, high + reach, y + WIRE / 2)

# Thick oxide over each MOS row in one piece, 0.5 beyond every device, so no
# gaps narrower than TGO.b are left between neighbours
for row in ("A", "C", "D"):
    boxes = [d.placed_bbox() for d in DEVICES.values() if d.row == row]
    box(top, "ThickGateOx", min(b.left for b in boxes) - 0.5, min(b.bottom for b in boxes) - 0.5,
        max(b.right for b in boxes) + 0.5, max(b.top for b in boxes) + 0.5)

# one well for row D, its resistors included, and one for each nulling PMOS
boxes = [d.placed_bbox() for d in DEVICES.values() if d.row == "D"]
box(top, "NWell", min(b.left for b in boxes) - 1.0, min(b.bottom for b in boxes),
    max(b.right for b in boxes) + 1.0, max(b.top for b in boxes))
for names in NWELL_ISLANDS:
    boxes = [DEVICES[n].placed_bbox() for n in names]
    box(top, "NWell", min(b.left for b in boxes), min(b.bottom for b in boxes),
        max(b.right for b in boxes), max(b.top for b in boxes))

# Ports on their tracks, and text on the inner nets that benches probe. A
# port that no device uses (NC) gets a pad of its own beside the spine.
height = band_y[BANDS[-1]][1]
spare = 0
for net in PORTS + PROBED:
    tracks = [c for (c, n) in span if n == net]
    if tracks:
        low, high = span[(tracks[0], net)]
        x, y = (low + high) / 2, track_y(tracks[0], net)
    else:
        spare += 1
        x, y = right + 3.0 + TRACK_PITCH * len(spine), height - 2.0 * spare
        box(top, "Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    if net in PORTS:
        box(top, "Metal3.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    text = "Metal3.pin" if net in PORTS else "Metal3.text"
    top.shapes(layout.layer(*LAYER[text])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

os.makedirs(os.path.dirname(OUT_GDS) or ".", exist_ok=True)
layout.write(OUT_GDS)
size = top.dbbox()
print(f"opamp: {size.width():.1f} x {size.height():.1f} um, {len(DEVICES)} devices and ties, "
      f"{len(spine)} nets on the spine")
