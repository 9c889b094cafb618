#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tsc_array.py   common-centroid layout of the capacitor array
# ------------------------------------------------------------------------------
"""Write build/gds/tsc_array.gds with KLayout's Python module.

Half P is drawn in rows with its trunks, spines and trim banks on the right;
half N is the same drawing turned by 180 degrees about the array centre, so
every capacitor of one half has its partner of the other half at the mirrored
point. The unit rows come in pairs of one node and one half, which share one
TopMetal1 strip over their facing edges. Pairs meet back to back with a
grounded Metal5 line between them. Each unit's Metal5 bottom plate drops
through Via4 to a Metal4 track under its row and on to a Metal3 trunk beside
the array. A bridge unit (Ca1, Ca2) reaches the strip of the neighbouring pair
through a short TopMetal2 jumper, and each strip leaves for its spine on
TopMetal2. The trim cells sit outside the dummy ring, one compact cluster for
each bank bit under its node's spine, with the cluster's Metal5 plate on the
array edge as its pin. A substrate tie under the VSSA trunk grounds the
substrate in the extraction.
Run from the repository root: $PYTHON_EXE layout/tsc_array.py [output.gds]
"""
import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from gen_tsc_array import BANKS, UNIT, UNIT_GROUPS, node, ports  # noqa: E402

CELL = "tsc_array"
OUTPUT = ROOT / "build" / "gds" / f"{CELL}.gds"
FLOATING = ("TOP", "X1", "X2")

# ==============================================================================
# Kit layers (GDS layer, datatype)
# ==============================================================================

LAYERS = {
    "Activ":     (1, 0),   "pSD":           (14, 0),  "Cont":           (6, 0),
    "Metal1":    (8, 0),   "Via1":          (19, 0),  "Metal2":         (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),  "Metal3.pin":    (30, 2),  "Metal3.text":    (30, 25),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),  "Metal5.pin":    (67, 2),  "Metal5.text":    (67, 25),
    "MIM":       (36, 0),
    "Vmim":      (129, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25),
}

# ==============================================================================
# Pitches and rule distances (um)
# ==============================================================================

PITCH_X     = 7.7     # slot pitch along a row
PITCH_Y     = 7.5     # row pitch
COLUMNS     = 17      # slots per row inside the dummy ring; column 8 is the centre
UNIT_ROWS   = 16      # rows of both halves inside the dummy ring
MIM_M5      = 0.6     # Metal5 around MIM (Mim_c), also MIM to MIM (Mim_b)
VIA_MIM     = 0.36    # MIM around Vmim (Mim_d)
VIA_TOP     = 0.42    # Vmim and TopVia1, and TopMetal1 around them
VIA_SPACE   = 0.84
TAB_VIA     = 0.9     # MIM edge to the vias in the tab; Magic's deck keeps Via4 0.81 from MIM
TAB_HALF    = 3.15
VIA4        = 0.19
TV2         = 0.9     # TopVia2, 0.5 of TopMetal1 and TopMetal2 around it
PAD         = 1.9
STRIP       = 2.4     # half width of a pair's strip on TopMetal1, about the pair middle
STRIP_END   = 1.24    # strip beyond the outer units' MIMs, half the space between two MIMs
STRIP_TV1   = -2.39   # TopVia1 of a bridge's bottom plate under the strip, about the row centre
UPPER       = (0.75, 2.65)     # pads clear of the strip: dummies and bridges
UPPER_VIA   = 1.49             # their Vmim and TopVia1
JUMPER      = 2.0              # TopMetal2 jumper of a bridge
GAP_LINE    = 0.2              # grounded Metal5 line between pairs
TRACK_WIDTH = 0.2
TRACK_SLOTS = [round(2.82 - 0.44 * k, 3) for k in range(13)]   # from the row's back
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.6
SPINE_WIDTH = 2.0
RING_GAP    = 1.5     # ring slot edge to the trunk shield
SHIELD_GAP  = 2.0     # trunk shield to the TOP spine
HALO        = 8.0     # Magic's side halo: nothing couples further apart
BANK_GAP    = 4.0     # between the clusters of two bank bits
TIE         = 0.6     # substrate tie, Activ and metal squares

# half P's pairs of rows by node; half N holds the turned pairs 7 - k
PAIR_NODES = {0: "TOP", 4: "X2", 5: "X1", 6: "TOP"}


def snap(value):
    """Nearest place on the 5 nm grid."""
    return round(value / 0.005) * 0.005


def side(size):
    """Side in um of a square cap_cmim from 'w=5.1u l=5.1u'."""
    values = dict(re.findall(r"(\w+)=([\d.]+)u", size))
    if "w" not in values or values.get("w") != values.get("l"):
        raise ValueError(f"cap_cmim '{size}' is not square")
    return float(values["w"])


UNIT_SIDE = side(UNIT)


# ==============================================================================
# Floor plan of half P
# ==============================================================================

class Slot:
    """One place on the pitch: a unit or a dummy.

    A slot whose plates are both floating nodes is a bridge. In a "down"
    bridge the bottom plate joins the row strip and the top plate jumps to the
    neighbouring pair; in an "up" bridge it is the reverse.
    """

    def __init__(self, name, top, bottom, row_node):
        self.name, self.top, self.bottom, self.row_node = name, top, bottom, row_node
        self.bridge = ""
        if bottom in FLOATING:
            self.bridge = "down" if row_node == bottom else "up"

    @property
    def dummy(self):
        return self.top == "VSSA"

    @property
    def jump(self):
        """Node that the bridge's jumper reaches in the neighbouring pair."""
        return {"up": self.bottom, "down": self.top}.get(self.bridge, "")


def dummy():
    return Slot("dummy", "VSSA", "VSSA", "")


def pair_of(row):
    return row // 2


def half_rows():
    """Rows of half P, lowest first."""
    return sorted(row for pair in PAIR_NODES for row in (2 * pair, 2 * pair + 1))


def spread(quads, groups):
    """Share the quads among the groups so that every group runs from the centre outwards."""
    needs = [count // 4 for _, count in groups]
    given = [0] * len(groups)
    placed = {}
    for quad in quads:
        waiting = [k for k in range(len(groups)) if given[k] < needs[k]]
        if not waiting:
            break
        pick = min(waiting, key=lambda k: ((given[k] + 0.5) / needs[k], k))
        placed[quad] = groups[pick][0]
        given[pick] += 1
    if any(given[k] < needs[k] for k in range(len(groups))):
        raise ValueError("too few quads for the groups")
    return placed


def placement():
    """{(row, column): group name} of half P.

    The H groups fill quads, a mirrored pair of columns in both rows of a
    couple, one row of each TOP pair. H1 takes the centre column of one
    couple, H0 the other. Ca1 sits in the X1 row next to the TOP pair, under
    three dummies of the TOP row that its jumpers cross, and over Cd2 and two
    dummies, so that no M bit faces a TOP plate. Ca2 sits in the X2 row next
    to the X1 pair.
    """
    centre = COLUMNS // 2
    spots = {
        (0, centre): "H1", (13, centre): "H1", (1, centre): "H0",
        (1, centre - 1): "dummy", (1, centre + 1): "dummy",
        (12, centre - 1): "dummy", (12, centre): "dummy", (12, centre + 1): "dummy",
        # X1 pair, rows 10 and 11
        (11, centre - 1): "CA1", (11, centre): "CA1", (11, centre + 1): "CA1",
        (10, centre - 2): "M1", (10, centre + 2): "M1", (10, centre - 3): "M0", (10, centre): "CD2",
        # X2 pair, rows 8 and 9
        (9, centre - 2): "CA2", (9, centre - 1): "CA2", (9, centre + 1): "CA2", (9, centre + 2): "CA2",
        (8, centre): "L1", (9, centre): "L1", (8, centre - 1): "L0", (8, centre + 1): "CAL",
        (8, centre - 3): "CD3", (8, centre - 2): "CD3", (8, centre + 2): "CD3", (8, centre + 3): "CD3",
    }
    # each group's quads are shared between the couples, so that no group keeps to two rows
    couples = [(0, 13), (1, 12)]
    quads = {couple: [level for level in range(1, centre + 1) if (couple[1], centre - level) not in spots]
             for couple in couples}
    groups = [(name, count // 4) for name, count, top, _, _ in UNIT_GROUPS if top == "TOP" and count >= 4]
    shares = {couple: [] for couple in couples}
    room = {couple: len(levels) for couple, levels in quads.items()}
    for name, count in groups:
        roomier = max(couples, key=lambda couple: room[couple])
        for couple in couples:
            part = count // 2 + (count % 2 if couple == roomier else 0)
            if part:
                shares[couple].append((name, 4 * part))
                room[couple] -= part
    for couple in couples:
        for level, name in spread(quads[couple], shares[couple]).items():
            for row in couple:
                spots[(row, centre - level)] = spots[(row, centre + level)] = name
    return spots


def floor_plan():
    """Rows of half P as {row: (row node, [slot per column], flipped)}.

    The lower row of a pair is flipped, so that the two rows of a pair face
    each other under their strip and a row turns its back to every other pair.
    """
    spots = placement()
    groups = {name: (count, top, bottom) for name, count, top, bottom, _ in UNIT_GROUPS}
    found = {}
    for name in spots.values():
        found[name] = found.get(name, 0) + 1
    for name, (count, _, _) in groups.items():
        if found.get(name, 0) != count:
            raise ValueError(f"{name} has {found.get(name, 0)} slots, {count} units")
    plan = {}
    for row in half_rows():
        row_node = PAIR_NODES[pair_of(row)]
        slots = []
        for column in range(COLUMNS):
            name = spots.get((row, column), "dummy")
            if name == "dummy":
                slots.append(dummy())
                continue
            _, top, bottom = groups[name]
            if row_node not in (top, bottom):
                raise ValueError(f"{name} in a {row_node} row")
            slots.append(Slot(name, top, bottom, row_node))
        plan[row] = (row_node, slots, row % 2 == 0)
    return plan


def centroids():
    """{group: (row, column)} mean place of each group of half P."""
    sums = {}
    for (row, column), name in placement().items():
        entry = sums.setdefault(name, [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += row
        entry[2] += column
    return {name: (rows / count, columns / count) for name, (count, rows, columns) in sums.items()}


def row_y(row):
    return (row - (UNIT_ROWS - 1) / 2) * PITCH_Y


def column_x(column):
    return (column - (COLUMNS - 1) / 2) * PITCH_X


# ==============================================================================
# Trim banks
# ==============================================================================

def cluster_shape(cells):
    """Columns and rows of a bank bit's cluster, as square as the count allows."""
    across = 2 ** math.ceil(math.log2(cells) / 2)
    return across, cells // across


def bank_clusters(size):
    """(bit, columns, rows, width, height) of each bit of a bank, bit 0 first."""
    found = []
    for bit in range(5):
        columns, rows = cluster_shape(1 << bit)
        width = columns * size + (columns - 1) * MIM_M5 + 2 * MIM_M5
        height = rows * size + (rows - 1) * MIM_M5 + 2 * MIM_M5
        found.append((bit, columns, rows, width, height))
    return found


# ==============================================================================
# Drawing
# ==============================================================================

class Canvas:
    """Shapes of one half; half N is turned by 180 degrees about the origin.

    Row shapes are given as offsets from the row centre, and a flipped row
    mirrors them, so that the two rows of a pair face each other with their
    top-plate vias.
    """

    def __init__(self, layout, cell, half):
        self.layout, self.cell, self.half = layout, cell, half
        self.turn = half == "N"
        self.centre, self.flip = 0.0, 1

    def net(self, template):
        return node(template, self.half)

    def row(self, centre, flipped):
        self.centre, self.flip = centre, -1 if flipped else 1

    def y(self, offset):
        return self.centre + self.flip * offset

    def box(self, layer, x1, y1, x2, y2):
        if self.turn:
            x1, y1, x2, y2 = -x2, -y2, -x1, -y1
        coords = [round(v * 1000) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
        if any(v % 5 for v in coords):
            raise ValueError(f"{layer} box {x1, y1, x2, y2} is off the 5 nm grid")
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(*coords))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def rbox(self, layer, x1, offset1, x2, offset2):
        self.box(layer, x1, self.y(offset1), x2, self.y(offset2))

    def rsquare(self, layer, x, offset, size):
        self.square(layer, x, self.y(offset), size)

    def label(self, metal, text, x, y):
        """Pin label for Magic and text label for the kit's KLayout decks."""
        if self.turn:
            x, y = -x, -y
        for kind in ("pin", "text"):
            index = self.layout.layer(*LAYERS[f"{metal}.{kind}"])
            self.cell.shapes(index).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def draw_slot(canvas, slot, x, tracks):
    """Draw one slot of the current row; returns the x of a bridge's jumper, else None."""
    size = UNIT_SIDE
    left, bottom = x - size / 2, -size / 2
    right = left + size
    canvas.rbox("MIM", left, bottom, right, bottom + size)
    canvas.rbox("Metal5", left - MIM_M5, bottom - MIM_M5, right + MIM_M5, bottom + size + MIM_M5)
    wide = slot.dummy or slot.bridge
    tab_end = right + TAB_VIA + (VIA_TOP if wide else VIA4) + 0.1
    canvas.rbox("Metal5", right + MIM_M5 - 0.1, -TAB_HALF, tab_end, TAB_HALF)
    via_x = right + TAB_VIA
    if slot.bottom not in FLOATING:
        track = tracks[slot.bottom]
        canvas.rbox("Via4", via_x, track - VIA4 / 2, via_x + VIA4, track + VIA4 / 2)

    # top plate: Vmim under the row strip, or up to a pad clear of it
    upper = (UPPER_VIA, UPPER_VIA + VIA_TOP)
    pad_middle = (UPPER[0] + UPPER[1]) / 2
    if slot.dummy or slot.bridge == "down":
        if slot.dummy:
            pad = (right - VIA_MIM - 1.42, via_x + 2 * VIA_TOP)
            canvas.rbox("TopVia1", via_x, upper[0], via_x + VIA_TOP, upper[1])
            vx = right - VIA_MIM - 1.0
        else:
            pad = (x - PAD / 2, x + PAD / 2)
            vx = x - VIA_TOP / 2
        canvas.rbox("Vmim", vx, upper[0], vx + VIA_TOP, upper[1])
        canvas.rbox("TopMetal1", pad[0], UPPER[0], pad[1], UPPER[1])
    else:
        vy = bottom + VIA_MIM
        count = max(1, int((size - 2 * VIA_MIM + VIA_SPACE) // (VIA_TOP + VIA_SPACE)))
        span = count * VIA_TOP + (count - 1) * VIA_SPACE
        start = left + round((size - span) / 2 / 0.005) * 0.005
        for k in range(count):
            vx = start + k * (VIA_TOP + VIA_SPACE)
            canvas.rbox("Vmim", vx, vy, vx + VIA_TOP, vy + VIA_TOP)

    # bottom plate of a bridge: TopVia1 in the tab, to the strip or to its own pad
    if slot.bridge == "down":
        canvas.rbox("TopVia1", via_x, STRIP_TV1 - VIA_TOP / 2, via_x + VIA_TOP, STRIP_TV1 + VIA_TOP / 2)
        canvas.rsquare("TopVia2", x, pad_middle, TV2)
        return x
    if slot.bridge == "up":
        canvas.rbox("TopVia1", via_x, upper[0], via_x + VIA_TOP, upper[1])
        canvas.rbox("TopMetal1", right - VIA_MIM - 1.42, UPPER[0], via_x + 2 * VIA_TOP, UPPER[1])
        canvas.rsquare("TopVia2", x + 2.0, pad_middle, TV2)
        return x + 2.0
    return None


def row_tracks(slots, top):
    """Track offset of every bottom-plate line of a row, from the row's back towards its strip."""
    nets = []
    for slot in slots:
        if slot.bottom not in nets and slot.bottom not in FLOATING and slot.bottom != "VSSA":
            nets.append(slot.bottom)
    if len(nets) + 1 > len(TRACK_SLOTS):
        raise ValueError(f"a {top} row needs {len(nets) + 1} bottom-plate tracks, {len(TRACK_SLOTS)} fit")
    tracks = {net: TRACK_SLOTS[k] for k, net in enumerate(nets)}
    # VSSA runs next on the strip's side, where it keeps the strip's fringe off the bit lines
    tracks["VSSA"] = TRACK_SLOTS[len(nets)]
    return tracks


class Frame:
    """x places of half P's side of the array, and the extent of its banks."""

    def __init__(self, trunks):
        self.ring_right = column_x(COLUMNS) + PITCH_X / 2
        self.trunk_x0 = self.ring_right + RING_GAP + 0.5
        self.trunk_x = {net: self.trunk_x0 + k * TRUNK_PITCH for k, net in enumerate(trunks)}
        self.shield = (self.ring_right + RING_GAP, self.trunk_x0 + len(trunks) * TRUNK_PITCH)
        self.top_x = self.shield[1] + SHIELD_GAP + SPINE_WIDTH / 2
        widest = max(width for _, _, _, size, _ in BANKS
                     for _, _, _, width, _ in bank_clusters(side(size)))
        # the TOP spine stays out of the banks' halo
        self.edge = self.top_x + SPINE_WIDTH / 2 + HALO + 1.0 + widest
        self.spine_x = self.edge - SPINE_WIDTH / 2
        ring_y = row_y(-1)
        self.pin_y = ring_y - PITCH_Y / 2 - 1.5


def draw_rows(canvas, plan, frame):
    """Units, dummy ring and tracks of one half.

    Returns the trunks' reach, each row's span of units on its strip, and the bridges' jumpers.
    """
    reach = {net: [] for net in frame.trunk_x}
    strips = {}
    jumpers = []
    rows = dict(plan)
    rows[-1] = ("", [dummy() for _ in range(COLUMNS)], False)
    for row, (top, slots, flipped) in sorted(rows.items()):
        canvas.row(row_y(row), flipped)
        full = [dummy()] + slots + [dummy()]
        tracks = row_tracks(full, top)
        first, users = {}, []
        for column, slot in zip(range(-1, COLUMNS + 1), full):
            x = column_x(column)
            via = draw_slot(canvas, slot, x, tracks)
            if via is not None:
                jumpers.append((row, via, slot.jump))
            if slot.top == top or slot.bridge == "down":
                users.append(x)
            right = x - UNIT_SIDE / 2 + UNIT_SIDE
            first.setdefault(slot.bottom, right + TAB_VIA - 0.05)

        # bottom-plate tracks on Metal4 to their trunks
        for net, offset in tracks.items():
            start = first[net]
            if net == "VSSA" and row == -1:
                start = -frame.trunk_x["VSSA"] - TRUNK_WIDTH / 2
                canvas.rsquare("Via3", -frame.trunk_x["VSSA"], offset, VIA4)
            end = frame.trunk_x[net]
            canvas.rbox("Metal4", start, offset - TRACK_WIDTH / 2, end + TRUNK_WIDTH / 2, offset + TRACK_WIDTH / 2)
            canvas.rsquare("Via3", end, offset, VIA4)
            reach[net].append(canvas.y(offset))
        canvas.rsquare("Via4", frame.trunk_x["VSSA"], tracks["VSSA"], VIA4)
        if top:
            strips[row] = (min(users) - UNIT_SIDE / 2, max(users) + UNIT_SIDE / 2)
    return reach, strips, jumpers


def pair_middle(pair):
    return row_y(2 * pair) + PITCH_Y / 2


def draw_strips(canvas, strips, jumpers, frame):
    """One strip a pair over the Vmims of both rows, and on TopMetal2 from its right end to the spine.

    Returns {node: [y of each pair's line to its spine]}.
    """
    landing = {node: [] for node in FLOATING}
    lands = {}
    for row, x, target in jumpers:
        step = 1 if PAIR_NODES.get(pair_of(row + 1)) == target else -1
        if PAIR_NODES.get(pair_of(row + step)) != target or (row % 2 == 0) != (step < 0):
            raise ValueError(f"the bridge at row {row} does not face a {target} pair with its back")
        lands.setdefault(pair_of(row + step), []).append(x)
        canvas.row(row_y(row), row % 2 == 0)
        start = canvas.y((UPPER[0] + UPPER[1]) / 2)
        # land on the near side of the strip, clear of the far row's units
        stop = pair_middle(pair_of(row + step)) - step * (STRIP - TV2 / 2 - 0.5)
        canvas.box("TopMetal2", x - JUMPER / 2, min(start, stop) - TV2 / 2 - 0.5,
                   x + JUMPER / 2, max(start, stop) + TV2 / 2 + 0.5)
        canvas.square("TopVia2", x, stop, TV2)

    for pair, top in PAIR_NODES.items():
        ends = [strips[2 * pair], strips[2 * pair + 1]]
        xs = lands.get(pair, [])
        # half the space between two units beyond the outer ones, so that they see what inner ones see
        start = min([low for low, _ in ends] + [x - PAD / 2 for x in xs]) - STRIP_END
        runs = max([high for _, high in ends] + [x + PAD / 2 for x in xs]) + STRIP_END
        if top == "TOP":
            runs += PAD
        middle = pair_middle(pair)
        canvas.box("TopMetal1", start, middle - STRIP, runs, middle + STRIP)

        # on TopMetal2 from the strip's right end, or from a jumper that lands near it
        line = (middle - JUMPER / 2, middle + JUMPER / 2)
        if xs and max(xs) + JUMPER / 2 + JUMPER > runs - PAD:
            start = max(xs) - JUMPER / 2
        else:
            canvas.square("TopVia2", runs - PAD / 2, middle, TV2)
            start = runs - PAD
        if top == "TOP":
            canvas.box("TopMetal2", start, line[0], frame.top_x, line[1])
        else:
            # under the TOP spine on TopMetal1, then on to the node's spine on the edge
            before = frame.top_x - SPINE_WIDTH / 2 - JUMPER
            after = frame.top_x + SPINE_WIDTH / 2 + JUMPER
            canvas.box("TopMetal2", start, line[0], before, line[1])
            canvas.box("TopMetal1", before - PAD, middle - PAD / 2, after + PAD, middle + PAD / 2)
            canvas.square("TopVia2", before - PAD / 2, middle, TV2)
            canvas.square("TopVia2", after + PAD / 2, middle, TV2)
            canvas.box("TopMetal2", after, line[0], frame.edge, line[1])
        landing[top].append(middle)
    return landing


def draw_gap_lines(canvas, frame):
    """Grounded Metal5 line in every gap where two pairs turn their backs, ring rows included.

    The lines run from shield to shield; the turned half draws the same lines again.
    """
    for row in range(0, UNIT_ROWS + 1, 2):
        y = row_y(row) - PITCH_Y / 2
        canvas.box("Metal5", -frame.shield[0] - 0.5, y - GAP_LINE / 2, frame.shield[0] + 0.5, y + GAP_LINE / 2)


def draw_bank(canvas, bottom, size, frame, start, direction):
    """Clusters of one bank on the array edge, stacked from start in direction (+1 up, -1 down).

    Returns the span of y that the bank's node spine must cover.
    """
    y = start
    spans = []
    for bit, columns, rows, width, height in bank_clusters(size):
        low = y if direction > 0 else y - height
        high = low + height
        left = frame.edge - width
        canvas.box("Metal5", left, low, frame.edge, high)
        for column in range(columns):
            for row in range(rows):
                mx = left + MIM_M5 + column * (size + MIM_M5)
                my = low + MIM_M5 + row * (size + MIM_M5)
                canvas.box("MIM", mx, my, mx + size, my + size)
                count = max(1, int((size - 2 * VIA_MIM + VIA_SPACE) // (VIA_TOP + VIA_SPACE)))
                span = count * VIA_TOP + (count - 1) * VIA_SPACE
                offset = snap((size - span) / 2)
                for kx in range(count):
                    for ky in range(count):
                        vx = mx + offset + kx * (VIA_TOP + VIA_SPACE)
                        vy = my + offset + ky * (VIA_TOP + VIA_SPACE)
                        canvas.box("Vmim", vx, vy, vx + VIA_TOP, vy + VIA_TOP)
        # top plates: TopMetal1 over the cells, under the node spine on the edge
        middle = snap((low + high) / 2)
        cover = 2 * snap(max(high - low - 2 * MIM_M5, PAD + 0.2) / 2)
        canvas.box("TopMetal1", left + MIM_M5, middle - cover / 2, frame.edge, middle + cover / 2)
        canvas.square("TopVia2", frame.spine_x, middle, TV2)
        # bottom plate: the cluster's own Metal5 on the edge is its pin
        net = canvas.net(f"{bottom}{bit}")
        canvas.box("Metal5.pin", frame.edge - 0.4, middle - 0.4, frame.edge, middle + 0.4)
        canvas.label("Metal5", net, frame.edge - 0.2, middle)
        spans.append((low, high))
        y = high + BANK_GAP if direction > 0 else low - BANK_GAP
    return min(low for low, _ in spans), max(high for _, high in spans)


def draw_half(canvas, plan):
    trunks = ["VSSA"] + [name.replace("_P", "{h}") for name in ports()
                         if name.startswith("B") and "_P" in name and not name.startswith("BT")]
    frame = Frame(trunks)
    reach, strips, jumpers = draw_rows(canvas, plan, frame)
    landing = draw_strips(canvas, strips, jumpers, frame)
    draw_gap_lines(canvas, frame)

    # trunks down to the pins below the ring; VSSA also reaches the other half's ring track
    reach["VSSA"].append(-(row_y(-1) + row_tracks([dummy()], "")["VSSA"]))
    for net, x in frame.trunk_x.items():
        canvas.box("Metal3", x - TRUNK_WIDTH / 2, frame.pin_y, x + TRUNK_WIDTH / 2, max(reach[net]) + 0.2)
        canvas.box("Metal3.pin", x - TRUNK_WIDTH / 2, frame.pin_y, x + TRUNK_WIDTH / 2, frame.pin_y + 0.6)
        canvas.label("Metal3", canvas.net(net), x, frame.pin_y + 0.3)
    canvas.box("Metal5", frame.shield[0], frame.pin_y + 1.0, frame.shield[1], -(frame.pin_y + 1.0))

    # substrate tie under the VSSA trunk, so that the extraction grounds the substrate
    x, y = frame.trunk_x["VSSA"], frame.pin_y + 2.0
    canvas.square("Activ", x, y, TIE)
    canvas.square("pSD", x, y, TIE + 0.36)
    canvas.square("Cont", x, y, 0.16)
    canvas.square("Metal1", x, y, TIE)
    canvas.square("Via1", x, y, VIA4)
    canvas.square("Metal2", x, y, TIE)
    canvas.square("Via2", x, y, VIA4)

    # TOP spine, its pin below the ring
    x = frame.top_x
    low, high = frame.pin_y, max(landing["TOP"]) + JUMPER / 2
    canvas.box("TopMetal2", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
    canvas.box("TopMetal2.pin", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, low + SPINE_WIDTH)
    canvas.label("TopMetal2", canvas.net("TOP"), x, low + SPINE_WIDTH / 2)

    # banks on the edge: H-M above the X1 pair, M-L below the X2 pair, each under its node's spine
    for _, top, bottom, size, _ in BANKS:
        line = landing[top][0]
        if top == "X1":
            low, high = draw_bank(canvas, bottom, side(size), frame, line + JUMPER / 2 + 1.64, +1)
            low = line - JUMPER / 2
        else:
            low, high = draw_bank(canvas, bottom, side(size), frame, line - JUMPER / 2 - 1.64, -1)
            high = line + JUMPER / 2
        x = frame.spine_x
        canvas.box("TopMetal2", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
        pin = (high - SPINE_WIDTH, high) if top == "X1" else (low, low + SPINE_WIDTH)
        canvas.box("TopMetal2.pin", x - SPINE_WIDTH / 2, pin[0], x + SPINE_WIDTH / 2, pin[1])
        canvas.label("TopMetal2", canvas.net(top), x, (pin[0] + pin[1]) / 2)


def build(path=OUTPUT):
    plan = floor_plan()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for half in ("P", "N"):
        draw_half(Canvas(layout, cell, half), plan)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout, cell


def main():
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    _, cell = build(path)
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
