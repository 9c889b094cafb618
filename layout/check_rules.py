#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# check_rules.py   latch-up and wide-metal spacing on a GDS
# ------------------------------------------------------------------------------
"""Measure two of the kit's rules on the flattened top cell of a GDS.

LU.b: every part of an N+ area outside an NWell lies within 20 um of a
substrate tie (p+ Activ outside an NWell, under a contact).
Wide-metal spacing: the space beside a line wider than the width limit, over a
parallel run above the run limit, is at least the space limit.
Run: python3 layout/check_rules.py build/gds/tsc_array.gds
"""
import math
import os
import pathlib
import re
import sys

import klayout.db as db

LAYER_FILE = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc")
KIT_NAMES = {"activ": "activ_drw", "psd": "psd_drw", "nsd_block": "nsd_block", "nwell": "nwell_drw",
             "cont": "cont_drw", "metal1": "metal1_drw", "metal2": "metal2_drw", "metal3": "metal3_drw",
             "metal4": "metal4_drw", "metal5": "metal5_drw", "topmetal2": "topmetal2_drw"}

TIE_REACH = 20.0     # um, LU.b

# layer, space, line wider than, parallel run above (um)
SPACING = [
    ("metal1", 0.22, 0.3, 1.0), ("metal1", 0.6, 10.0, 10.0),
    ("metal2", 0.24, 0.39, 1.0), ("metal2", 0.6, 10.0, 10.0),
    ("metal3", 0.24, 0.39, 1.0), ("metal3", 0.6, 10.0, 10.0),
    ("metal4", 0.24, 0.39, 1.0), ("metal4", 0.6, 10.0, 10.0),
    ("metal5", 0.24, 0.39, 1.0), ("metal5", 0.6, 10.0, 10.0),
    ("topmetal2", 5.0, 5.0, 50.0),
]


class RuleError(RuntimeError):
    pass


# ==============================================================================
# Kit layers and the layout
# ==============================================================================

def kit_layers(pdk_root=None):
    """GDS layer and datatype of each layer used here, from the kit's KLayout layer definitions."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer numbers cannot be read")
    path = pathlib.Path(root).joinpath(*LAYER_FILE)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer definitions: {error}") from None
    found = {name: (int(layer), int(datatype)) for name, layer, datatype
             in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}
    missing = [name for name in KIT_NAMES.values() if name not in found]
    if missing:
        raise RuleError(f"{path} does not define {', '.join(missing)}")
    return {own: found[kit] for own, kit in KIT_NAMES.items()}


def load(path):
    """Layout and its single top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


# ==============================================================================
# Rules
# ==============================================================================

def disc(radius, dbu, sides=64):
    """Polygon inside a circle of the radius: growing by it never reaches further than the radius."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def latchup(layers, dbu, reach=TIE_REACH):
    """Parts of N+ Activ outside NWell that lie further than reach from every substrate tie."""
    outside = layers["activ"] - layers["nwell"]
    nplus = outside - layers["psd"] - layers["nsd_block"]
    ties = (outside & layers["psd"]).interacting(layers["cont"])
    if nplus.is_empty():
        return []
    covered = ties.minkowski_sum(disc(reach, dbu)) if not ties.is_empty() else db.Region()
    return [polygon.bbox() for polygon in (nplus - covered).each_merged()]


def wide_spacing(metal, space, width, run, dbu):
    """Edge pairs closer than space where one side is a line wider than width over a run above run."""
    half = int(round(width / dbu / 2))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    border = wide.edges() & metal.edges()
    limit = int(round(run / dbu))
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None, limit + 1, None)
    found = []
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            beside = db.Edges([near]) & border
            if any(projection(edge, far) > limit for edge in beside.each()):
                found.append(pair)
                break
    return found


def projection(edge, other):
    """Length of edge projected onto the line of other, within other's extent."""
    direction = db.DVector(other.p2 - other.p1)
    length = math.hypot(direction.x, direction.y)
    if length == 0:
        return 0
    ux, uy = direction.x / length, direction.y / length

    def along(point):
        return (point.x - other.p1.x) * ux + (point.y - other.p1.y) * uy

    low, high = sorted((along(edge.p1), along(edge.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def check(path, pdk_root=None):
    """{rule: [places in um]} for the rules that fail; an empty dict is a pass."""
    numbers = kit_layers(pdk_root)
    layout, cell = load(path)
    dbu = layout.dbu
    layers = {name: region(layout, cell, layer) for name, layer in numbers.items()}
    failures = {}
    lu = latchup(layers, dbu)
    if lu:
        failures["LU.b"] = [box.to_dtype(dbu) for box in lu]
    for name, space, width, run in SPACING:
        pairs = wide_spacing(layers[name], space, width, run, dbu)
        if pairs:
            failures[f"{name} {space} um beside lines over {width} um"] = [pair.bbox().to_dtype(dbu) for pair in pairs]
    return failures


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: check_rules.py LAYOUT.gds")
    try:
        failures = check(sys.argv[1])
    except RuleError as error:
        sys.exit(f"check_rules: {error}")
    for rule, places in failures.items():
        shown = ", ".join(f"({box.center().x:.3f}, {box.center().y:.3f})" for box in places[:5])
        print(f"FAIL {rule}: {len(places)} at {shown}")
    if failures:
        sys.exit(1)
    print(f"PASS LU.b and wide-metal spacing on {sys.argv[1]}")


if __name__ == "__main__":
    main()
