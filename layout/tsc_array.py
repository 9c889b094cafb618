#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tsc_array.py   common-centroid layout of the capacitor array
# ------------------------------------------------------------------------------
"""Write build/gds/tsc_array.gds with KLayout's Python module.

Half P is drawn in rows beside its own trunks and spines on the right; half N
is the same drawing turned by 180 degrees about the array centre, so every
capacitor of one half has its partner of the other half at the mirrored point.
Each MIM sits on its own Metal5 bottom plate, whose tab drops through Via4 to a
Metal4 track under the row and on to a Metal3 trunk beside the array. The top
plates of a row join one TopMetal1 strip, which crosses a grounded Metal5
shield over the trunks to a TopMetal2 spine. Inside a row the bottom plates lie
between the strip and the tracks, except in the gaps between slots.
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
SPINES = ("TOP", "X1", "X2")          # inner to outer; X1 keeps TOP and X2 apart

# ==============================================================================
# Kit layers (GDS layer, datatype)
# ==============================================================================

LAYERS = {
    "Metal3":    (30, 0),  "Metal3.pin":    (30, 2),  "Metal3.text":    (30, 25),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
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
COLUMNS     = 16      # slots per row inside the dummy ring
MIM_M5      = 0.6     # Metal5 around MIM (MIM.c)
VIA_MIM     = 0.36    # MIM around Vmim (MIM.d)
VIA_TOP     = 0.42    # Vmim and TopVia1, and TopMetal1 around them
VIA_SPACE   = 0.84
TAB_VIA     = 0.9     # MIM edge to the vias in the tab; Magic's deck keeps Via4 0.81 from MIM
TAB_HALF    = 3.15
VIA4        = 0.19
TV2         = 0.9     # TopVia2, 0.5 of TopMetal1 and TopMetal2 around it
PAD         = 1.9
STRIP       = (-2.61, -0.97)   # row strip on TopMetal1, about the row centre
STRIP_PAD   = (-2.9, -1.0)     # strip end over its TopVia2
UPPER       = (0.75, 2.65)     # pads clear of the strip: dummies and bridges
UPPER_VIA   = 1.49             # their Vmim and TopVia1
LINE        = (0.7, 2.7)       # bridge line on TopMetal2
TRACK_WIDTH = 0.2
TRACK_SLOTS = [round(2.82 - 0.44 * k, 3) for k in range(13)]   # highest first, VSSA lowest
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.6
SPINE_WIDTH = 3.0
SPINE_PITCH = 7.0
TM2_SPACE   = 2.0
RING_GAP    = 1.5     # ring slot edge to the shield
SHIELD_GAP  = 2.0     # shield to the first spine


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
    """One place on the pitch: a unit, one or two trim cells of one bit, or a dummy.

    A slot whose plates are both floating nodes is a bridge. In the rows of its
    bottom node ("down") the bottom plate joins the row strip and the top plate
    leaves on TopMetal2; in the rows of its top node ("up") it is the reverse.
    """

    def __init__(self, name, top, bottom, size, cells=1):
        self.name, self.top, self.bottom, self.size, self.cells = name, top, bottom, size, cells
        self.row_node = top
        if bottom in FLOATING:
            self.row_node = top if bottom == "TOP" else bottom
        self.bridge = "" if bottom not in FLOATING else ("up" if self.row_node == top else "down")

    @property
    def dummy(self):
        return self.top == "VSSA"

    @property
    def line(self):
        """Node that the bridge takes to its spine on TopMetal2."""
        return {"up": self.bottom, "down": self.top}.get(self.bridge, "")


def dummy():
    return Slot("dummy", "VSSA", "VSSA", UNIT_SIDE)


def groups_by_node():
    """Slot groups of the rows of each floating node, each group a list of equal slots."""
    found = {}
    for name, count, top, bottom, _ in UNIT_GROUPS:
        slots = [Slot(name, top, bottom, UNIT_SIDE) for _ in range(count)]
        found.setdefault(slots[0].row_node, []).append(slots)
    for name, top, bottom, size, _ in BANKS:
        for bit in range(5):
            cells = 1 << bit
            slots = [Slot(f"{name}{bit}", top, f"{bottom}{bit}", side(size), 2) for _ in range(cells // 2)]
            slots += [Slot(f"{name}{bit}", top, f"{bottom}{bit}", side(size), 1)] * (cells % 2)
            found.setdefault(top, []).append(slots)
    return found


def spread(quads, groups):
    """Share the quads among the groups so that every group runs from the centre outwards."""
    needs = [len(group) // 4 for group in groups]
    given = [0] * len(groups)
    placed = {}
    for quad in quads:
        waiting = [k for k in range(len(groups)) if given[k] < needs[k]]
        if not waiting:
            break
        pick = min(waiting, key=lambda k: ((given[k] + 0.5) / needs[k], k))
        placed[quad] = groups[pick][4 * given[pick]]
        given[pick] += 1
    return placed


def floor_plan():
    """Rows of half P as {row: (row node, [slot per column], flipped)}, and the row count of one half.

    The P rows come in pairs of neighbours, alternating with the N pairs. The
    lower row of a pair is flipped, so the two strips of a pair face each other
    and a P strip never lies beside an N strip. A couple is one row of each of
    two pairs, chosen so that its mean height is that of all P rows. A quad is a
    mirrored pair of slots in both rows of a couple, so a group of quads is
    centred in x and balanced in y. Groups that are not whole quads leave pairs
    and single slots, which take the innermost quads.
    """
    order = ("X1", "X2", "TOP")
    groups = groups_by_node()
    if set(groups) != set(order):
        raise ValueError(f"row nodes {sorted(groups)} are not {order}")
    leftovers, whole, couples_of = {}, {}, {}
    for top in order:
        singles = [group[-1] for group in groups[top] if len(group) % 2]
        if len(singles) % 2:
            singles.append(dummy())
        pairs = [(singles[k], singles[k + 1]) for k in range(0, len(singles), 2)]
        pairs += [(group[0], group[0]) for group in groups[top] if len(group) // 2 % 2]
        leftovers[top] = pairs
        whole[top] = [group for group in groups[top] if len(group) >= 4]
        quads = math.ceil(len(pairs) / 2) + sum(len(group) // 4 for group in whole[top])
        couples_of[top] = math.ceil(quads / (COLUMNS // 2))
    couples_of["TOP"] += sum(couples_of.values()) % 2
    half_rows = 2 * sum(couples_of.values())

    # row pairs by distance from the centre: just above, below, above ...
    base = half_rows
    pairs = [(base + 2 * j, base + 2 * j + 1) if j % 2 == 0 else (base - 2 * j - 2, base - 2 * j - 1)
             for j in range(half_rows // 2)]
    couples = []
    for j in range(0, len(pairs), 2):
        couples += [(pairs[j][0], pairs[j + 1][1]), (pairs[j][1], pairs[j + 1][0])]
    flipped = {pair[0] for pair in pairs}

    plan = {}
    start = 0
    for top in order:
        mine = couples[start:start + couples_of[top]]
        start += couples_of[top]
        quads = [(level, mine[(k + level) % len(mine)])
                 for level in range(COLUMNS // 2) for k in range(len(mine))]
        spots = [(row, level) for level, couple in quads for row in couple]
        rows = [row for couple in mine for row in couple]
        grid = {row: [dummy()] * COLUMNS for row in rows}

        def put(spot, first, second):
            row, level = spot
            grid[row][COLUMNS // 2 - 1 - level], grid[row][COLUMNS // 2 + level] = first, second

        for spot, pair in zip(spots, leftovers[top]):
            put(spot, *pair)
        used = math.ceil(len(leftovers[top]) / 2)
        for (level, couple), slot in spread(quads[used:], whole[top]).items():
            for row in couple:
                put((row, level), slot, slot)
        for row in rows:
            plan[row] = (top, grid[row], row in flipped)
    return plan, half_rows


def row_y(row, half_rows):
    return (row - (2 * half_rows - 1) / 2) * PITCH_Y


def column_x(column):
    return (column - (COLUMNS - 1) / 2) * PITCH_X


# ==============================================================================
# Drawing
# ==============================================================================

class Canvas:
    """Shapes of one half; half N is turned by 180 degrees about the origin.

    Row shapes are given as offsets from the row centre, and a flipped row
    mirrors them, so that two rows of a pair face each other with their strips.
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
    """Draw one slot of the current row; returns the x of its TopVia2 for a bridge, else None."""
    size = slot.size
    left, bottom = x - UNIT_SIDE / 2, -UNIT_SIDE / 2
    mims = [left + k * (size + MIM_M5) for k in range(slot.cells)]
    right = mims[-1] + size
    for mx in mims:
        canvas.rbox("MIM", mx, bottom, mx + size, bottom + size)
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
        for mx in mims:
            count = max(1, int((size - 2 * VIA_MIM + VIA_SPACE) // (VIA_TOP + VIA_SPACE)))
            span = count * VIA_TOP + (count - 1) * VIA_SPACE
            start = mx + round((size - span) / 2 / 0.005) * 0.005
            for k in range(count):
                vx = start + k * (VIA_TOP + VIA_SPACE)
                canvas.rbox("Vmim", vx, vy, vx + VIA_TOP, vy + VIA_TOP)

    # bottom plate of a bridge: TopVia1 in the tab, to the strip or to its own pad
    if slot.bridge == "down":
        middle = (STRIP[0] + STRIP[1]) / 2
        canvas.rbox("TopVia1", via_x, middle - VIA_TOP / 2, via_x + VIA_TOP, middle + VIA_TOP / 2)
        canvas.rsquare("TopVia2", x, pad_middle, TV2)
        return x
    if slot.bridge == "up":
        canvas.rbox("TopVia1", via_x, upper[0], via_x + VIA_TOP, upper[1])
        canvas.rbox("TopMetal1", right - VIA_MIM - 1.42, UPPER[0], via_x + 2 * VIA_TOP, UPPER[1])
        canvas.rsquare("TopVia2", x + 2.0, pad_middle, TV2)
        return x + 2.0
    return None


def row_tracks(slots, top):
    """Track offset of every bottom-plate line of a row, VSSA lowest."""
    nets = []
    for slot in slots:
        if slot.bottom not in nets and slot.bottom not in FLOATING and slot.bottom != "VSSA":
            nets.append(slot.bottom)
    if len(nets) + 1 > len(TRACK_SLOTS):
        raise ValueError(f"a {top} row needs {len(nets) + 1} bottom-plate tracks, {len(TRACK_SLOTS)} fit")
    tracks = {net: TRACK_SLOTS[k] for k, net in enumerate(nets)}
    tracks["VSSA"] = TRACK_SLOTS[-1]
    return tracks


def draw_half(canvas, plan, half_rows):
    trunks = ["VSSA"] + [name.replace("_P", "{h}") for name in ports()
                         if name.startswith("B") and "_P" in name]

    ring_right = column_x(COLUMNS) + PITCH_X / 2
    trunk_x0 = ring_right + RING_GAP + 0.5
    trunk_x = {net: trunk_x0 + k * TRUNK_PITCH for k, net in enumerate(trunks)}
    shield = (ring_right + RING_GAP, trunk_x0 + len(trunks) * TRUNK_PITCH)
    spine_x0 = shield[1] + SHIELD_GAP + SPINE_WIDTH / 2
    spine_x = {net: spine_x0 + k * SPINE_PITCH for k, net in enumerate(SPINES)}
    # a bridge line to an outer spine drops to TopMetal1 before the first one
    drop_x = spine_x0 - SPINE_WIDTH / 2 - TM2_SPACE - PAD / 2

    bottom_ring = -1
    ring_y = row_y(bottom_ring, half_rows)
    pin_y = ring_y - PITCH_Y / 2 - 1.5
    reach = {net: [] for net in trunks + list(SPINES)}
    reach["VSSA"].append(-(ring_y + TRACK_SLOTS[-1]))   # the other half's ring track

    rows = dict(plan)
    rows[bottom_ring] = ("", [dummy() for _ in range(COLUMNS)], False)
    for row, (top, slots, flipped) in sorted(rows.items()):
        canvas.row(row_y(row, half_rows), flipped)
        full = [dummy()] + slots + [dummy()]
        tracks = row_tracks(full, top)
        first, bridges = {}, []
        for column, slot in zip(range(-1, COLUMNS + 1), full):
            x = column_x(column)
            via = draw_slot(canvas, slot, x, tracks)
            if via is not None:
                bridges.append((via, slot.line))
            right = x - UNIT_SIDE / 2 + (slot.cells - 1) * (slot.size + MIM_M5) + slot.size
            first.setdefault(slot.bottom, right + TAB_VIA - 0.05)

        # bottom-plate tracks on Metal4 to their trunks
        for net, offset in tracks.items():
            start = first[net]
            if net == "VSSA" and row == bottom_ring:
                start = -trunk_x["VSSA"] - TRUNK_WIDTH / 2
                canvas.rsquare("Via3", -trunk_x["VSSA"], offset, VIA4)
            end = trunk_x[net]
            canvas.rbox("Metal4", start, offset - TRACK_WIDTH / 2, end + TRUNK_WIDTH / 2, offset + TRACK_WIDTH / 2)
            canvas.rsquare("Via3", end, offset, VIA4)
            reach[net].append(canvas.y(offset))
        canvas.rsquare("Via4", trunk_x["VSSA"], tracks["VSSA"], VIA4)

        # top plates: one strip a row on TopMetal1, over the shield to its spine
        if top:
            canvas.rbox("TopMetal1", column_x(0) - UNIT_SIDE / 2 - 0.06, STRIP[0], spine_x[top], STRIP[1])
            canvas.rbox("TopMetal1", spine_x[top] - PAD / 2, STRIP_PAD[0], spine_x[top] + PAD / 2, STRIP_PAD[1])
            mid = (STRIP_PAD[0] + STRIP_PAD[1]) / 2
            canvas.rsquare("TopVia2", spine_x[top], mid, TV2)
            reach[top].append(canvas.y(mid))

        # bridges: one line a row on TopMetal2 to the spine of the other node
        if bridges:
            line = {net for _, net in bridges}
            if len(line) != 1:
                raise ValueError(f"row {row} has bridges to {sorted(line)}, one spine a row fits")
            line = line.pop()
            start = min(via for via, _ in bridges) - PAD / 2
            mid = (LINE[0] + LINE[1]) / 2
            if line == SPINES[0]:
                canvas.rbox("TopMetal2", start, LINE[0], spine_x[line], LINE[1])
            else:
                canvas.rbox("TopMetal2", start, LINE[0], drop_x + PAD / 2, LINE[1])
                canvas.rsquare("TopVia2", drop_x, mid, TV2)
                canvas.rbox("TopMetal1", drop_x - PAD / 2, UPPER[0], spine_x[line] + PAD / 2, UPPER[1])
                canvas.rsquare("TopVia2", spine_x[line], mid, TV2)
            reach[line].append(canvas.y(mid))

    # trunks down to the pins below the ring; VSSA also reaches the other half's ring track
    for net in trunks:
        x = trunk_x[net]
        canvas.box("Metal3", x - TRUNK_WIDTH / 2, pin_y, x + TRUNK_WIDTH / 2, max(reach[net]) + 0.2)
        canvas.box("Metal3.pin", x - TRUNK_WIDTH / 2, pin_y, x + TRUNK_WIDTH / 2, pin_y + 0.6)
        canvas.label("Metal3", canvas.net(net), x, pin_y + 0.3)
    canvas.box("Metal5", shield[0], pin_y + 1.0, shield[1], -(pin_y + 1.0))

    for net in SPINES:
        x = spine_x[net]
        low, high = min(reach[net]) - PAD / 2, max(reach[net]) + PAD / 2
        canvas.box("TopMetal2", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
        canvas.box("TopMetal2.pin", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, low + SPINE_WIDTH)
        canvas.label("TopMetal2", canvas.net(net), x, low + SPINE_WIDTH / 2)


def build(path=OUTPUT):
    plan, half_rows = floor_plan()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for half in ("P", "N"):
        draw_half(Canvas(layout, cell, half), plan, half_rows)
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
