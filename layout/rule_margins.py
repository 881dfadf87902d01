#!/usr/bin/env python3
"""Margins of the latch-up tie distance and the wide-metal spacing rules on a GDS.

Prints one line per rule as "NAME = margin in um", positive inside the rule,
or "NAME = none" where no shape of the layout falls under it. Exits 1 when a
margin is negative and 2 when the layout cannot be measured.
"""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import numpy as np

LU_B_DISTANCE = 20.0

# name, layer, line wider than (um), parallel run longer than (um), space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _n in range(2, 6):
    WIDE_RULES += [(f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24),
                   (f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

LAYERS_USED = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4",
               "Metal5", "TopMetal2"]


class MeasureError(Exception):
    pass


def kit_layers(path=None):
    """Layer and datatype of each drawing layer, from the kit's KLayout layer table."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MeasureError("PDK_ROOT is not set, so the kit's layer table cannot be found")
        path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise MeasureError(f"cannot read the layer table {path}: {error}")
    table = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table[name[:-len(".drawing")]] = (int(layer), int(datatype))
    missing = [n for n in LAYERS_USED if n not in table]
    if missing:
        raise MeasureError(f"layer table {path} lacks {', '.join(missing)}")
    return table


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise MeasureError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise MeasureError(f"{path} has {len(tops)} top cells; name the one to measure")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b_margin(layout, cell, layers):
    """20 um less the largest distance from any point of N+ active outside NWell to a substrate tie."""
    activ = region(layout, cell, layers, "Activ")
    psd = region(layout, cell, layers, "pSD")
    nwell = region(layout, cell, layers, "NWell")
    cont = region(layout, cell, layers, "Cont")
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return -math.inf

    # bisection on the radius that makes the ties cover every N+ point
    def covered(radius_um):
        r = max(1, round(radius_um / layout.dbu))
        disk = db.Polygon.ellipse(db.Box(-r, -r, r, r), 256)
        return (nplus - ties.minkowski_sum(disk)).is_empty()

    low, high = 0.0, max(1.0, cell.dbbox().width() + cell.dbbox().height())
    if covered(low):
        return LU_B_DISTANCE
    while high - low > 0.001:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return LU_B_DISTANCE - high


def boundary_edges(edges, layout, layer_name):
    """Edges as arrays: orientation, fixed coordinate, span start and end, outward sign."""
    rows = []
    for edge in edges.each():
        e = edge.to_dtype(layout.dbu)
        if e.dy() == 0:
            # interior lies right of each edge, so an edge running +x faces +y
            rows.append((0, e.y1, min(e.x1, e.x2), max(e.x1, e.x2), 1 if e.dx() > 0 else -1))
        elif e.dx() == 0:
            rows.append((1, e.x1, min(e.y1, e.y2), max(e.y1, e.y2), -1 if e.dy() > 0 else 1))
        else:
            raise MeasureError(f"{layer_name} has an edge that is not horizontal or vertical "
                               f"at ({e.x1:.3f}, {e.y1:.3f}); only Manhattan shapes are measured")
    return np.array(rows, dtype=float).reshape(-1, 5)


def wide_margin(layout, cell, layers, layer_name, width, run, space):
    """Smallest space less the rule between a line wider than width and facing metal over more than run."""
    if layer_name not in layers:
        raise MeasureError(f"layer table lacks {layer_name}")
    metal = region(layout, cell, layers, layer_name)
    if metal.is_empty():
        return None
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None

    # only the wide parts' edges that are real metal boundary
    outer = boundary_edges(wide.edges() & metal.edges(), layout, layer_name)
    every = boundary_edges(metal.edges(), layout, layer_name)
    worst = None
    for orientation, position, start, end, facing in outer:
        others = every[(every[:, 0] == orientation) & (every[:, 4] == -facing)]
        gap = (others[:, 1] - position) * facing
        overlap = np.minimum(end, others[:, 3]) - np.maximum(start, others[:, 2])
        chosen = gap[(gap > 1e-9) & (overlap > run + 1e-9)]
        if chosen.size:
            margin = float(chosen.min()) - space
            worst = margin if worst is None else min(worst, margin)
    return worst


def measure(path, cell_name=None, layer_table=None):
    layers = kit_layers(layer_table)
    layout, cell = load(path, cell_name)
    if cell.dbbox().empty():
        raise MeasureError(f"cell {cell.name} in {path} is empty")
    figures = [("LU.b", lu_b_margin(layout, cell, layers))]
    for name, layer_name, width, run, space in WIDE_RULES:
        figures.append((name, wide_margin(layout, cell, layers, layer_name, width, run, space)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--layers", help="the kit's .lyp layer table (default: from PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.cell, args.layers)
    except MeasureError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 2
    for name, margin in figures:
        print(f"{name} = none" if margin is None else f"{name} = {margin:.3f}")
    return 1 if any(m is not None and m < 0 for _, m in figures) else 0


if __name__ == "__main__":
    sys.exit(main())
