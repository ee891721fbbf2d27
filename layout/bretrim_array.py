#!/usr/bin/env python3
"""Draws the unit array of bretrim from the placement map that also writes its schematic."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.gen_array import CASCODE_WIDTH, SIZE, placement  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

# UNIT CELL
# The gate runs along y: every unit is a 1.5 um wide island under a poly band
# that is shared by the whole row, with its source at one end and drain at the other.
UNIT_W, UNIT_L, END = 1.5, 8.0, 0.29
UNIT_H = UNIT_L + 2 * END
COLUMN = UNIT_W + 0.7          # the gap takes a gate contact 0.265 from each island
SOURCE_GAP, DRAIN_GAP = 1.01, 0.4
TRACK, TRACK_W, FIRST_TRACK = 0.42, 0.28, 0.64
TRUNK = 0.8

# CASCODES
FINGER_W = 4.0
CASCODE_L = 0.5
GROUPS = list(CASCODE_WIDTH)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        grid = [round(value / 0.005) * 5 for value in (x1, y1, x2, y2)]
        self.cell.shapes(self.index[layer]).insert(
            db.Box(min(grid[0], grid[2]), min(grid[1], grid[3]), max(grid[0], grid[2]), max(grid[1], grid[3])))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, x, y))

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.square("li", x, y, 0.33)

    def stack(self, x, y):
        """li up to met2 on one spot."""
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.32)
        self.square("via", x, y, 0.15)

    def bbox(self):
        return self.cell.dbbox()


def column_x(col):
    return (col + 1) * COLUMN


def row_y(row):
    steps = row + 1
    return steps * UNIT_H + (steps + 1) // 2 * SOURCE_GAP + steps // 2 * DRAIN_GAP


def source_below(row):
    return row % 2 == 0


def local(row, start, stop):
    """Absolute y range of a range measured from the row's source end."""
    base = row_y(row)
    if source_below(row):
        return base + start, base + stop
    return base + UNIT_H - stop, base + UNIT_H - start


def row_tracks(grid, row):
    present = {grid[row, col] for col in range(SIZE)}
    names = [name for name in GROUPS if name in present] + ["VBP"]
    return {name: local(row, FIRST_TRACK + TRACK * index, FIRST_TRACK + TRACK * index)[0]
            for index, name in enumerate(names)}


def trunk_x(name):
    return column_x(-1) - 1.4 - TRUNK * (GROUPS + ["VBP"]).index(name)


def contacts_across(width):
    count = max(1, int((width - 0.12 + 0.17) // 0.34))
    start = (width - (0.34 * count - 0.17)) / 2
    return [start + 0.34 * index + 0.085 for index in range(count)]


def span(drawing, layer, x1, x2, y_range):
    """A box over an x range and a y range from local()."""
    drawing.box(layer, x1, y_range[0], x2, y_range[1])


def draw_units(drawing, grid, tracks):
    first, last = column_x(-1), column_x(SIZE) + UNIT_W
    for row in range(-1, SIZE + 1):
        dummy_row = row in (-1, SIZE)
        for col in range(-1, SIZE + 1):
            x = column_x(col)
            span(drawing, "diff", x, x + UNIT_W, local(row, 0, UNIT_H))
            span(drawing, "psdm", x - 0.125, x + UNIT_W + 0.125, local(row, -0.125, UNIT_H + DRAIN_GAP / 2))
            for centre in contacts_across(UNIT_W):
                span(drawing, "licon", x + centre - 0.085, x + centre + 0.085, local(row, 0.06, 0.23))
                span(drawing, "licon", x + centre - 0.085, x + centre + 0.085, local(row, UNIT_H - 0.23, UNIT_H - 0.06))
            span(drawing, "li", x + 0.075, x + UNIT_W - 0.075, local(row, -0.5, 0.23))
            drain = local(row, UNIT_H - 0.23, UNIT_H - 0.06)

            # dummy drains on the VDD frame
            if dummy_row:
                span(drawing, "li", x + 0.075, x + UNIT_W - 0.075, local(row, UNIT_H - 0.23, UNIT_H + 0.73))
                continue
            if col == -1:
                span(drawing, "li", x - 0.585, x + UNIT_W - 0.075, drain)
                continue
            if col == SIZE:
                span(drawing, "li", x + 0.075, x + UNIT_W + 0.585, drain)
                continue

            # drain to its group's track
            group = grid[row, col]
            centre = x + UNIT_W / 2
            track = tracks[row][group]
            span(drawing, "li", x + 0.075, x + UNIT_W - 0.075, drain)
            span(drawing, "mcon", centre - 0.085, centre + 0.085, drain)
            stub = local(row, UNIT_H - 0.06, UNIT_H)
            if source_below(row):
                span(drawing, "met1", centre - 0.145, centre + 0.145, (track - 0.16, stub[1]))
            else:
                span(drawing, "met1", centre - 0.145, centre + 0.145, (stub[0], track + 0.16))
            drawing.square("via", centre, track, 0.15)

        # GATES
        # Active rows break the band beside the dummy columns, whose gates go to VDD.
        gate = local(row, END, END + UNIT_L)
        middle = (gate[0] + gate[1]) / 2
        if dummy_row:
            span(drawing, "poly", first - 0.505, last + 0.505, gate)
        else:
            span(drawing, "poly", first - 0.505, first + UNIT_W + 0.13, gate)
            span(drawing, "poly", column_x(0) - 0.13, column_x(SIZE - 1) + UNIT_W + 0.13, gate)
            span(drawing, "poly", last - UNIT_W - 0.13, last + 0.505, gate)
            vbp = tracks[row]["VBP"]
            for col in range(SIZE - 1):
                centre = column_x(col) + UNIT_W + 0.35
                drawing.poly_contact(centre, vbp)
                drawing.stack(centre, vbp)
        drawing.poly_contact(first - 0.34, middle)
        drawing.poly_contact(last + 0.34, middle)


def steps(start, stop, pitch=0.5):
    """Contact centres on the grid from start to stop."""
    count = int((stop - start - 0.17) // pitch)
    return [snap(start + 0.085 + pitch * index) for index in range(count + 1)]


def snap(value):
    return round(value / 0.005) * 0.005


def array_span():
    return column_x(-1), column_x(SIZE) + UNIT_W


def feeder_y(name):
    return row_y(-1) - 1.5 - TRACK * GROUPS.index(name)


def cascode_top():
    return feeder_y(GROUPS[-1]) - 1.4


def vdd_trunk():
    right = trunk_x("VBP") - 0.8
    return right - 1.2, right


def strip(drawing, x1, x2, y, body, implant):
    """A 0.41 um tap strip from x1 to x2 with its bottom at y, contacted to li and met1."""
    drawing.box("tap", x1, y, x2, y + 0.41)
    drawing.box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    drawing.box("li", x1, y, x2, y + 0.41)
    for x in steps(x1 + 0.12, x2 - 0.12):
        drawing.square("licon", x, y + 0.205, 0.17)
        drawing.square("mcon", x, y + 0.205, 0.17)
    drawing.box("met1", body[0], y, body[1], y + 0.41)


def draw_straps(drawing):
    first, last = array_span()
    left = vdd_trunk()[0]
    for row in range(-1, SIZE, 2):
        bottom = row_y(row) + UNIT_H + 0.3
        strip(drawing, first, last, bottom, (left, last + 0.585), "nsdm")
        drawing.box("li", first - 0.585, bottom, last + 0.585, bottom + 0.41)

    # VDD frame for the dummy ring
    low, high = row_y(-1) - 0.73, row_y(SIZE) + UNIT_H + 0.73
    drawing.box("li", first - 0.585, low, first - 0.19, high)
    drawing.box("li", last + 0.19, low, last + 0.585, high)
    drawing.box("li", first - 0.585, low, last + 0.585, low + 0.33)
    drawing.box("li", first - 0.585, high - 0.33, last + 0.585, high)


def draw_tracks(drawing, tracks):
    right = column_x(SIZE - 1) + UNIT_W + 0.3
    reach = {}
    for row in range(SIZE):
        for name, y in tracks[row].items():
            x = trunk_x(name)
            drawing.box("met2", x - 0.3, y - TRACK_W / 2, right, y + TRACK_W / 2)
            drawing.square("via2", x, y, 0.2)
            reach.setdefault(name, []).append(y)

    # TRUNKS
    for name in GROUPS + ["VBP"]:
        x = trunk_x(name)
        low = min(reach[name]) if name == "VBP" else feeder_y(name)
        high = max(reach[name])
        drawing.box("met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        drawing.label("met3", name if name == "VBP" else f"N{name}", x, high)


def cascode_places():
    """{group: (left x, fingers)} along the row under the array, in the cascodes' order."""
    places, x = {}, array_span()[0]
    for name, width in CASCODE_WIDTH.items():
        fingers = max(1, round(width / FINGER_W))
        places[name] = (x, fingers)
        x = snap(x + 0.295 + fingers * 0.78 + 1.0)
    return places


def draw_cascodes(drawing):
    top = cascode_top()
    places = cascode_places()
    for name, (x, fingers) in places.items():
        width = CASCODE_WIDTH[name] / fingers
        columns = [x + 0.06] + [snap(x + 0.845 + 0.78 * index) for index in range(fingers)]
        right = columns[-1] + 0.23
        drawing.box("diff", x, top - width, right, top)
        drawing.box("psdm", x - 0.125, top - width - 0.125, right + 0.125, top + 0.125)
        for finger in range(fingers):
            gate = snap(x + 0.29 + 0.78 * finger)
            drawing.box("poly", gate, top - width - 0.13, gate + CASCODE_L, top + 0.46)
        drawing.box("poly", x - 0.505, top + 0.13, gate + CASCODE_L, top + 0.46)
        drawing.poly_contact(x - 0.34, top + 0.295)
        drawing.stack(x - 0.34, top + 0.295)

        # SOURCE AND DRAIN COLUMNS
        contacts = contacts_across(width)
        for index, column in enumerate(columns):
            for centre in contacts:
                drawing.box("licon", column, top - width + centre - 0.085, column + 0.17, top - width + centre + 0.085)
            bottom, upper = top - width + contacts[0] - 0.165, top - width + contacts[-1] + 0.165
            if index % 2 == 0:
                drawing.box("li", column, bottom, column + 0.17, top + 0.83)
                drawing.box("mcon", column, top + 0.66, column + 0.17, top + 0.83)
            else:
                drawing.box("li", column, top - FINGER_W - 0.67, column + 0.17, upper)
                drawing.box("mcon", column, top - FINGER_W - 0.67, column + 0.17, top - FINGER_W - 0.5)
        sources, drains = columns[0::2], columns[1::2]
        drawing.box("li", sources[0], top + 0.66, sources[-1] + 0.17, top + 0.83)
        drawing.box("met1", sources[0] - 0.06, top + 0.6, sources[-1] + 0.23, top + 0.89)
        drawing.box("li", drains[0], top - FINGER_W - 0.67, drains[-1] + 0.17, top - FINGER_W - 0.5)
        drawing.box("met1", drains[0] - 0.06, top - FINGER_W - 0.73, drains[-1] + 0.23, top - FINGER_W - 0.44)
        drawing.label("met1", name, snap((drains[0] + drains[-1]) / 2 + 0.085), top - FINGER_W - 0.585)

        # source to the group's feeder
        source = snap((sources[0] + sources[-1]) / 2 + 0.085)
        level = feeder_y(name)
        drawing.box("met1", source - 0.145, top + 0.6, source + 0.145, level + 0.16)
        drawing.square("via", source, level, 0.15)
        drawing.box("met2", trunk_x(name) - 0.3, level - TRACK_W / 2, source + 0.3, level + TRACK_W / 2)
        drawing.square("via2", trunk_x(name), level, 0.2)

    # GATE LINE, IMPLANT AND BODY TAP
    first = array_span()[0]
    drawing.box("met2", trunk_x("VBP") - 0.3, top + 0.155, right + 0.3, top + 0.435)
    drawing.label("met2", "VCP", trunk_x("VBP"), top + 0.295)
    drawing.box("lvtn", first - 0.18, top - FINGER_W - 0.18, right + 0.18, top + 0.18)
    strip(drawing, first - 0.3, right + 0.3, top - FINGER_W - 1.5, (vdd_trunk()[0], right + 0.3), "nsdm")

    left, edge = vdd_trunk()
    drawing.box("met1", left, top - FINGER_W - 1.5, edge, row_y(SIZE) - SOURCE_GAP + 0.71)
    drawing.label("met1", "VDD", (left + edge) / 2, row_y(0))


def draw_wells(drawing):
    box = drawing.bbox().enlarged(1.0, 1.0)
    drawing.box("nwell", box.left, box.bottom, box.right, box.top)

    # SUBSTRATE RING
    inner = box.enlarged(0.6, 0.6)
    x1, y1, x2, y2 = inner.left - 0.41, inner.bottom - 0.41, inner.right + 0.41, inner.top + 0.41
    for side in ((x1, y1, x2, inner.bottom), (x1, inner.top, x2, y2),
                 (x1, inner.bottom, inner.left, inner.top), (inner.right, inner.bottom, x2, inner.top)):
        drawing.box("tap", *side)
        drawing.box("li", *side)
        drawing.box("met1", *side)
        drawing.box("psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    along = [(x, y) for x in steps(x1 + 0.12, x2 - 0.12) for y in (y1 + 0.205, y2 - 0.205)]
    along += [(x, y) for y in steps(inner.bottom + 0.3, inner.top - 0.3) for x in (x1 + 0.205, x2 - 0.205)]
    for x, y in along:
        drawing.square("licon", x, y, 0.17)
        drawing.square("mcon", x, y, 0.17)
    drawing.label("met1", "VSS", x1 + 0.205, (y1 + y2) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/layout/bretrim_array.gds")
    args = parser.parse_args(argv)
    grid = placement()
    drawing = Drawing("bretrim_array")
    tracks = {row: row_tracks(grid, row) for row in range(SIZE)}
    draw_units(drawing, grid, tracks)
    draw_straps(drawing)
    draw_tracks(drawing, tracks)
    draw_cascodes(drawing)
    draw_wells(drawing)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
