#!/usr/bin/env python3
# gridtrim-pga op amp core on the kit's PCells, written to build/gds/opamp.gds

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

OUT_GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/opamp.gds"

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "prBoundary": (189, 4),
}

# Wire grid. Stubs run vertically on Metal2 from a device pin to its net's
# track, tracks run horizontally on Metal3 in the channels between rows, and
# a net that reaches more than one channel is joined by a Metal4 trunk.
WIRE = 0.2
VIA = 0.19
TRACK_PITCH = 0.52
CHANNEL_MARGIN = 0.5
ROW_MARGIN = 0.6
GAP = 1.2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("opamp")


def layer(name):
    return layout.layer(*LAYER[name])


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cell, lower, x, y):
    # one cut with pads on both sides; 0.05 on every side covers the end rules
    cut = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}[lower]
    upper = {"Metal1": "Metal2", "Metal2": "Metal3", "Metal3": "Metal4", "Metal4": "Metal5"}[lower]
    h = VIA / 2
    box(cell, cut, x - h, y - h, x + h, y + h)
    for metal in (lower, upper):
        pad = 0.2 if metal in ("Metal3", "Metal4") else h + 0.05
        box(cell, metal, x - pad, y - pad, x + pad, y + pad)


def stack(cell, lower, upper, x, y):
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for metal in order[order.index(lower):order.index(upper)]:
        via(cell, metal, x, y)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"PCell {name} not found in SG13_dev")
    return cell


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name)))
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.merged().each()),
                  key=lambda b: (b.left, b.bottom))


class Device:
    """A placed wrapper cell: the PCell, its access wiring and its pins."""

    def __init__(self, name, row):
        self.name = name
        self.row = row
        self.cell = layout.create_cell(name)
        self.pins = []  # (net, x, y, side) in the wrapper's frame
        self.trans = db.DTrans()
        self.flip = False

    def bbox(self):
        return self.cell.dbbox()

    def place(self, x, y, flip=False):
        # flip mirrors the device about its own x axis, so its pins face down
        self.flip = flip
        self.trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def global_pins(self):
        for net, x, y, side in self.pins:
            p = self.trans * db.DPoint(x, y)
            if self.flip:
                side = {"u": "d", "d": "u"}[side]
            yield net, p.x, p.y, side


def mos(name, kind, w, l, ng, d, g, s, row, sides="ddd"):
    """hv MOS with a gate strap; sides gives the stub direction of d, g and s."""
    dev = Device(name, row)
    device = pcell(kind, {"w": w, "l": l, "ng": str(ng)})
    dev.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    strips = shapes_of(device, "Metal1")
    fingers = shapes_of(device, "GatPoly")
    height = strips[0].top
    side_d, side_g, side_s = sides

    # gate strap, poly across every finger with one contact each
    up = side_g == "u"
    y0, y1 = (height + 0.18, height + 0.48) if up else (-0.48, -0.18)
    yc = (y0 + y1) / 2
    box(dev.cell, "GatPoly", fingers[0].left, y0, fingers[-1].right, y1)
    centers = [(f.left + f.right) / 2 for f in fingers]
    for x in centers:
        box(dev.cell, "Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
    box(dev.cell, "Metal1", min(centers[0] - 0.13, fingers[0].left + 0.07), yc - 0.08,
        max(centers[-1] + 0.13, fingers[-1].right - 0.07), yc + 0.08)
    xg = centers[len(centers) // 2]
    box(dev.cell, "Via1", xg - VIA / 2, yc - VIA / 2, xg + VIA / 2, yc + VIA / 2)
    box(dev.cell, "Metal1", xg - 0.25, yc - 0.105, xg + 0.25, yc + 0.105)
    box(dev.cell, "Metal2", xg - 0.1, yc - 0.145, xg + 0.1, yc + 0.145)
    dev.pins.append((g, xg, yc, side_g))

    # source and drain strips alternate from the left, source first
    for i, strip in enumerate(strips):
        net, side = (s, side_s) if i % 2 == 0 else (d, side_d)
        x = (strip.left + strip.right) / 2
        y = height - 0.145 if side == "u" else 0.145
        box(dev.cell, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        box(dev.cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        box(dev.cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        dev.pins.append((net, x, y, side))
    return dev


def npn(name, c, b, e, offset):
    """Unit npn13G2, every pin stubbed upward; offset sets the base and collector stubs."""
    dev = Device(name, "pair")
    device = pcell("npn13G2", {})
    dev.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    # base bar extended left and collector bar right, clear of the emitter's Metal2
    box(dev.cell, "Metal1", -offset - 0.145, -1.26, -0.9, -1.02)
    box(dev.cell, "Metal1", 0.9, 1.01, offset + 0.145, 1.25)
    for net, x, y in ((b, -offset, -1.14), (c, offset, 1.13)):
        box(dev.cell, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        box(dev.cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        box(dev.cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        dev.pins.append((net, x, y, "u"))
    dev.pins.append((e, 0.0, 0.0, "u"))
    return dev


def cap(name, plus, minus, row):
    """cap_cmim with both plates brought out below it: Metal5 tab and TopMetal1 tab."""
    dev = Device(name, row)
    device = pcell("cmim", {"w": "31u", "l": "31u"})
    dev.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    tab = 4.2

    # bottom plate (Metal5) tab on the left
    xb = 4.0
    box(dev.cell, "Metal5", xb - 0.5, -tab, xb + 0.5, 0.0)
    stack(dev.cell, "Metal2", "Metal5", xb, -tab + 0.3)
    dev.pins.append((minus, xb, -tab + 0.3, "d"))

    # top plate (TopMetal1) over to a Metal5 island clear of the bottom plate
    xt = 27.0
    box(dev.cell, "TopMetal1", xt - 0.9, -tab, xt + 0.9, 1.0)
    box(dev.cell, "Metal5", xt - 0.82, -tab, xt + 0.82, -tab + 2.4)
    box(dev.cell, "TopVia1", xt - 0.21, -tab + 1.4, xt + 0.21, -tab + 1.82)
    stack(dev.cell, "Metal2", "Metal5", xt, -tab + 0.3)
    dev.pins.append((plus, xt, -tab + 0.3, "d"))
    return dev


def resistor(name, a, b, row, bulk_well=True):
    """rppd lying along x, both heads stubbed downward."""
    dev = Device(name, row)
    device = pcell("rppd", {"w": "0.5u", "l": "38u", "b": "0"})
    dev.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(0, 0))))
    heads = sorted(shapes_of(dev.cell, "Metal1"), key=lambda h: h.left)
    for net, head in zip((b, a), heads):
        x, y = head.center().x, head.center().y
        box(dev.cell, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        box(dev.cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        dev.pins.append((net, x, y, "d"))
    return dev


def tap(name, kind, length, net, row, side):
    """Substrate (ptap1) or well (ntap1) tie as a vertical strip."""
    dev = Device(name, row)
    width = "0.78u" if kind == "ptap1" else "1u"  # ntap1 at 1 um wide for NBL.a
    device = pcell(kind, {"w": width, "l": f"{length}u"})
    dev.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    metal = shapes_of(device, "Metal1")[0]
    x = metal.center().x
    y = metal.top - 0.2 if side == "u" else metal.bottom + 0.2
    box(dev.cell, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box(dev.cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    dev.pins.append((net, x, y, side))
    return dev


# Devices, with the sizes of the schematic. Rows from the bottom: A (tail and
# class-AB NMOS), pair (capacitors, nulling devices and input pair), C
# (cascodes and their bias), D (PMOS in one well) and R (load resistors).
DEVICES = {}


def add(dev):
    DEVICES[dev.name] = dev
    return dev


#   name    kind      w       l      ng drain  gate   source row  sides
MOS = [
    ("XMT",   "nmosHV", "20u",  "2u",   1, "E",    "NB",  "VSS",  "A", "uuu"),
    ("XMGR",  "nmosHV", "2u",   "2u",   1, "E",    "NB",  "VSS",  "A", "uuu"),
    ("XMSN",  "nmosHV", "15u",  "6u",   1, "NG",   "NB",  "VSS",  "A", "uuu"),
    ("XMRK",  "nmosHV", "4u",   "2u",   1, "VBP",  "NB",  "VSS",  "A", "uuu"),
    ("XMRN1", "nmosHV", "2u",   "0.5u", 1, "N1",   "N1",  "VSS",  "A", "uuu"),
    ("XMRN2", "nmosHV", "2u",   "0.5u", 1, "VBN",  "VBN", "N1",   "A", "uuu"),
    ("XMA",   "nmosHV", "1.25u", "0.5u", 1, "TRIML", "VBN", "NG", "A", "uuu"),
    ("XMNO",  "nmosHV", "40u",  "0.5u", 4, "OUT",  "NG",  "VSS",  "A", "uuu"),
    ("XMZN",  "nmosHV", "10u",  "0.5u", 1, "NG",   "VBN", "ZN",   "pair", "ddd"),
    ("XMZP",  "pmosHV", "20u",  "0.5u", 2, "TRIML", "VBP", "ZP",  "pair", "ddd"),
    ("XMBP",  "nmosHV", "1.2u", "4u",   1, "CP",   "NB",  "VSS",  "C", "ddd"),
    ("XMCP",  "nmosHV", "10u",  "1u",   1, "TRIML", "VG", "CP",   "C", "udd"),
    ("XMCN",  "nmosHV", "10u",  "1u",   1, "TRIMR", "VG", "CN",   "C", "udd"),
    ("XMBN",  "nmosHV", "1.2u", "4u",   1, "CN",   "NB",  "VSS",  "C", "ddd"),
    ("XMGB",  "nmosHV", "2u",   "1u",   1, "VG",   "VG",  "Y",    "C", "ddd"),
    ("XMGA",  "nmosHV", "8u",   "1u",   1, "Y",    "Y",   "E",    "C", "ddd"),
    ("XMLN",  "pmosHV", "20u",  "4u",   1, "TRIMR", "TRIMR", "SN", "D", "ddd"),
    ("XMLP",  "pmosHV", "20u",  "4u",   1, "TRIML", "TRIMR", "SP", "D", "ddd"),
    ("XMSP",  "pmosHV", "20u",  "4u",   1, "TRIML", "PB",  "VDDA", "D", "ddd"),
    ("XMGS",  "pmosHV", "4u",   "2u",   1, "VG",   "PB",  "VDDA", "D", "ddd"),
    ("XMRS",  "pmosHV", "8u",   "2u",   1, "VBN",  "PB",  "VDDA", "D", "ddd"),
    ("XMRP1", "pmosHV", "4u",   "0.5u", 1, "P1",   "P1",  "VDDA", "D", "ddd"),
    ("XMRP2", "pmosHV", "4u",   "0.5u", 1, "VBP",  "VBP", "P1",   "D", "ddd"),
    ("XMB",   "pmosHV", "2.5u", "0.5u", 1, "NG",   "VBP", "TRIML", "D", "ddd"),
    ("XMPO",  "pmosHV", "80u",  "0.5u", 8, "OUT",  "TRIML", "VDDA", "D", "ddd"),
]
for name, kind, w, l, ng, d, g, s, row, sides in MOS:
    add(mos(name, kind, w, l, ng, d, g, s, row, sides))

# input pair, ABBA over BAAB; the rows use different stub offsets so that
# stubs from above and below never share an x
PAIR_TOP = ["XQP1", "XQN1", "XQN2", "XQP2"]
PAIR_BOTTOM = ["XQN3", "XQP3", "XQP4", "XQN4"]
for name in PAIR_TOP + PAIR_BOTTOM:
    side = "P" if name.startswith("XQP") else "N"
    offset = 2.25 if name in PAIR_TOP else 1.35
    add(npn(name, "C" + side, "IN" + side, "E", offset))

add(cap("XCCP", "ZP", "OUT", "pair"))
add(cap("XCCN", "ZN", "OUT", "pair"))
add(resistor("XRLN", "VDDA", "SN", "D"))
add(resistor("XRLP", "VDDA", "SP", "D"))

# ties
for name, kind, length, net, row, side in [
    ("TA1", "ptap1", 8, "VSS", "A", "u"), ("TA2", "ptap1", 8, "VSS", "A", "u"),
    ("TA3", "ptap1", 8, "VSS", "A", "u"), ("TA4", "ptap1", 8, "VSS", "A", "u"),
    ("TP1", "ptap1", 14, "VSS", "pair", "u"), ("TP2", "ptap1", 14, "VSS", "pair", "u"),
    ("TP3", "ptap1", 8, "VSS", "pair", "d"), ("TP4", "ptap1", 8, "VSS", "pair", "d"),
    ("TC1", "ptap1", 8, "VSS", "C", "d"), ("TC2", "ptap1", 8, "VSS", "C", "d"),
    ("TC3", "ptap1", 8, "VSS", "C", "d"),
    ("TD1", "ntap1", 10, "VDDA", "D", "d"), ("TD2", "ntap1", 10, "VDDA", "D", "d"),
    ("TD3", "ntap1", 10, "VDDA", "D", "d"), ("TD4", "ntap1", 10, "VDDA", "D", "d"),
    ("TZP", "ntap1", 8, "VDDA", "pair", "d"),
]:
    add(tap(name, kind, length, net, row, side))

# Placement by groups, left to right; a number pins that item's centre to the
# pair's axis plus that offset. A pair of numbers stacks the item above the
# one before it, moved right and up by those amounts.
ROWS = {
    "pair": ["TP3", "XCCP", "XMZP", "TZP", "TP1", ("pair", 0), "TP2", "XMZN", "XCCN", "TP4"],
    "A": ["TA1", "XMSN", "XMRK", "XMRN1", "XMRN2", "TA2", ("XMT", 0), "XMGR", "TA3",
          "XMA", "XMNO", "TA4"],
    "C": ["TC1", "XMGB", "XMGA", ("XMBP", -8.5), ("XMCP", -2.8), ("XMCN", 2.8),
          ("XMBN", 8.5), "TC2", "TC3"],
    "D": ["TD1", "XRLP", ("XRLN", 2.0, 1.6), "TD4", ("XMLP", -4.0), ("XMLN", 4.0), "TD2",
          "XMSP", "XMGS", "XMRS", "XMRP1", "XMRP2", "XMB", "XMPO", "TD3"],
}
BANDS = ["A", "ch1", "pair", "ch2", "C", "ch3", "D"]
PAIR_PITCH = (6.7, 7.5)


def pair_extent():
    width = 4 * PAIR_PITCH[0]
    return width, 2 * PAIR_PITCH[1]


def channel_of(row, side):
    if row == "pair_inner":
        return "pair_inner"
    index = BANDS.index(row) + (1 if side == "u" else -1)
    return BANDS[index]


# x placement of each row
x_of = {}
y_rise = {}
axis = None
for row in ["pair", "A", "C", "D"]:
    cursor = 0.0
    for item in ROWS[row]:
        name, offset, rise = (tuple(item) + (0.0,))[:3] if isinstance(item, tuple) else (item, None, 0.0)
        if rise:
            x_of[name] = x_of[previous] + offset
            y_rise[name] = rise
            bbox = DEVICES[name].bbox()
            cursor = max(cursor, x_of[name] + bbox.right)
            continue
        previous = name
        if name == "pair":
            width = pair_extent()[0]
            left_of_box = 0.0
        else:
            bbox = DEVICES[name].bbox()
            width = bbox.width()
            left_of_box = bbox.left
        left = cursor + GAP
        if offset is not None:
            if name == "pair":
                axis = left + width / 2
                want = left
            else:
                want = axis + offset - width / 2
            if want < left - 1e-6:
                raise SystemExit(f"{name} does not fit left of its place in row {row}")
            left = want
        x_of[name] = left - left_of_box
        cursor = left + width
    if row == "pair":
        pass

# nets and channels
pins_by_channel = {}
for dev in DEVICES.values():
    for net, x, y, side in dev.pins:
        row = "pair_inner" if dev.name.startswith("XQ") else dev.row
        channel = channel_of(row, side)
        nets = pins_by_channel.setdefault(channel, [])
        if net not in nets:
            nets.append(net)

# A net in more than one channel gets a trunk: the pair's own nets on the
# axis, every other on the spine to the right.
LOCAL_TRUNK = {"E": 0.0, "CP": -1.0, "CN": 1.0}
channels_of = {}
for channel, nets in pins_by_channel.items():
    for net in nets:
        channels_of.setdefault(net, []).append(channel)
for net in LOCAL_TRUNK:
    for channel in ("ch1", "ch2"):
        if channel not in channels_of[net]:
            continue


def pin_xs(channel):
    """x of every stub entering a channel, with the side it comes from."""
    found = []
    for dev in DEVICES.values():
        row = "pair_inner" if dev.name.startswith("XQ") else dev.row
        for net, x, _, side in dev.global_pins():
            if channel_of(row, side) == channel:
                found.append((x, net, side))
    return found


def order_tracks(channel):
    # A stub from below that sits within a wire pitch of a stub from above
    # must stop on a lower track than the other's, so those pairs order the
    # tracks; everything else keeps the supplies outermost.
    nets = pins_by_channel[channel]
    below = {n: set() for n in nets}
    entries = pin_xs(channel)
    for x1, n1, s1 in entries:
        for x2, n2, s2 in entries:
            if s1 == "u" and s2 == "d" and n1 != n2 and abs(x1 - x2) < WIRE + 0.21:
                below[n2].add(n1)
    order = []
    while len(order) < len(nets):
        ready = [n for n in nets if n not in order and below[n] <= set(order)]
        if not ready:
            left = set(nets) - set(order)
            pairs = sorted((n, sorted(below[n] - set(order))) for n in left)
            raise SystemExit(f"stubs in {channel} cannot be ordered: {pairs}; "
                             f"{[(round(x, 2), n, s) for x, n, s in entries if n in left]}")
        ready.sort(key=lambda n: (n != "VSS", n == "VDDA", n))
        order.append(ready[0])
    nets[:] = order


# y placement: bands from the bottom
def row_extent(row):
    boxes = [DEVICES[n].bbox().moved(db.DVector(0, y_rise.get(n, 0.0)))
             for n in DEVICES if DEVICES[n].row == row]
    if row == "pair":
        boxes = [b for n, b in ((n, DEVICES[n].bbox()) for n in DEVICES)
                 if DEVICES[n].row == "pair" and not n.startswith("XQ")]
    return min(b.bottom for b in boxes), max(b.top for b in boxes)


y_band = {}
cursor = 0.0
for band in BANDS:
    if band.startswith("ch"):
        height = 2 * CHANNEL_MARGIN + TRACK_PITCH * len(pins_by_channel.get(band, []))
        y_band[band] = (cursor, cursor + height)
        cursor += height
    else:
        low, high = row_extent(band)
        y_band[band] = (cursor, cursor + ROW_MARGIN * 2 + high - low)
        for name, dev in DEVICES.items():
            if dev.row == band and not name.startswith("XQ"):
                y = cursor + ROW_MARGIN - low
                if band == "pair" and name.startswith("T"):
                    y = cursor + ROW_MARGIN - dev.bbox().bottom + (high - low - dev.bbox().height()) / 2
                if band in ("A",):
                    y = cursor + ROW_MARGIN - dev.bbox().bottom
                y += y_rise.get(name, 0.0)
                dev.place(x_of[name], y)
        cursor += ROW_MARGIN * 2 + high - low

for channel in pins_by_channel:
    if channel != "pair_inner":
        order_tracks(channel)

# npn array centred in the pair band
pair_low, pair_high = y_band["pair"]
pair_mid = (pair_low + pair_high) / 2
for column, (upper, lower) in enumerate(zip(PAIR_TOP, PAIR_BOTTOM)):
    x = axis + (column - 1.5) * PAIR_PITCH[0]
    DEVICES[upper].place(x, pair_mid + PAIR_PITCH[1] / 2, flip=True)
    DEVICES[lower].place(x, pair_mid - PAIR_PITCH[1] / 2)
inner_nets = pins_by_channel["pair_inner"]
inner_y0 = pair_mid - TRACK_PITCH * (len(inner_nets) - 1) / 2


def track_y(channel, net):
    nets = pins_by_channel[channel]
    if channel == "pair_inner":
        return inner_y0 + TRACK_PITCH * nets.index(net)
    return y_band[channel][0] + CHANNEL_MARGIN + TRACK_PITCH * (nets.index(net) + 0.5)


# stubs, and the x span each track must cover
span = {}
stubs = {}
vias = {}
for dev in DEVICES.values():
    row = "pair_inner" if dev.name.startswith("XQ") else dev.row
    for net, x, y, side in dev.global_pins():
        channel = channel_of(row, side)
        yt = track_y(channel, net)
        end = yt + (0.145 if yt > y else -0.145)
        box(top, "Metal2", x - WIRE / 2, y, x + WIRE / 2, end)
        # a stub of the same net close by shares that one's cut
        near = [v for v in vias.get((channel, net), []) if abs(v - x) < WIRE + 0.21]
        if near:
            box(top, "Metal2", min(near[0], x) - WIRE / 2, yt - 0.145, max(near[0], x) + WIRE / 2, yt + 0.145)
        else:
            box(top, "Via2", x - VIA / 2, yt - VIA / 2, x + VIA / 2, yt + VIA / 2)
            vias.setdefault((channel, net), []).append(x)
        stubs.setdefault(channel, []).append((x, min(y, end), max(y, end), net))
        low, high = span.get((channel, net), (x, x))
        span[(channel, net)] = (min(low, x), max(high, x))

# stubs of different nets must not meet inside a channel
for channel, items in stubs.items():
    for i, (x1, a1, b1, n1) in enumerate(items):
        for x2, a2, b2, n2 in items[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < WIRE + 0.21 and a1 < b2 + 0.21 and a2 < b1 + 0.21:
                raise SystemExit(f"stubs of {n1} and {n2} meet at x={x1:.2f} in {channel}")

# trunks
right = max(DEVICES[n].trans * DEVICES[n].bbox() for n in DEVICES).right if False else \
    max((DEVICES[n].bbox().transformed(DEVICES[n].trans)).right for n in DEVICES)
spine_x = {}
trunk_x = {}
for net, channels in sorted(channels_of.items()):
    if len(channels) < 2:
        continue
    if net in LOCAL_TRUNK:
        trunk_x[net] = axis + LOCAL_TRUNK[net]
    else:
        spine_x[net] = right + 2.0 + TRACK_PITCH * len(spine_x)
        trunk_x[net] = spine_x[net]
    ys = [track_y(c, net) for c in channels]
    x = trunk_x[net]
    box(top, "Metal4", x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)
    for channel, y in zip(channels, ys):
        box(top, "Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        low, high = span[(channel, net)]
        span[(channel, net)] = (min(low, x), max(high, x))

# tracks
for (channel, net), (low, high) in span.items():
    y = track_y(channel, net)
    box(top, "Metal3", low - 0.2, y - WIRE / 2, high + 0.2, y + WIRE / 2)

# wells and thick oxide over the MOS rows
def row_box(row, layer_name, margin):
    boxes = [DEVICES[n].bbox().transformed(DEVICES[n].trans) for n in DEVICES
             if DEVICES[n].row == row and (n.startswith("XM") or n.startswith("T"))]
    low = min(b.left for b in boxes) - margin
    high = max(b.right for b in boxes) + margin
    return low, min(b.bottom for b in boxes) - margin, high, max(b.top for b in boxes) + margin


for row in ("A", "C", "D"):
    x0, y0, x1, y1 = row_box(row, "ThickGateOx", 0.5)
    box(top, "ThickGateOx", x0, y0, x1, y1)
well = [DEVICES[n].bbox().transformed(DEVICES[n].trans) for n in DEVICES if DEVICES[n].row == "D"]
box(top, "NWell", min(b.left for b in well) - 1.0, min(b.bottom for b in well),
    max(b.right for b in well) + 1.0, max(b.top for b in well))
well = [DEVICES[n].bbox().transformed(DEVICES[n].trans) for n in ("XMZP", "TZP")]
box(top, "NWell", min(b.left for b in well), min(b.bottom for b in well),
    max(b.right for b in well), max(b.top for b in well))

# ports, and labels on the inner nets that benches probe
PORTS = ["INP", "INN", "OUT", "VDDA", "VSS", "NB", "PB", "NC", "PC", "TRIML", "TRIMR"]
PROBED = ["CP", "CN", "E", "NG", "ZP", "ZN", "VG", "VBN", "VBP"]
height = max(hi for _, hi in y_band.values())
spare_x = right + 2.0 + TRACK_PITCH * len(spine_x) + 1.0
for net in PORTS + PROBED:
    placed = [(c, n) for (c, n) in span if n == net]
    if placed:
        channel, _ = placed[0]
        low, high = span[(channel, net)]
        x, y = (low + high) / 2, track_y(channel, net)
    else:
        # a port that no device uses still gets its own labelled pad
        x, y = spare_x, height - 2.0 * (1 + PORTS.index(net) % 4)
        box(top, "Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    text_layer = "Metal3.pin" if net in PORTS else "Metal3.text"
    if net in PORTS:
        box(top, "Metal3.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer(text_layer)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

os.makedirs(os.path.dirname(OUT_GDS) or ".", exist_ok=True)
layout.write(OUT_GDS)
bbox = top.dbbox()
print(f"opamp: {bbox.width():.1f} x {bbox.height():.1f} um, {len(DEVICES)} devices and ties")
