#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
from dac_array import TERM_UM, UNIT_UM  # noqa: E402  the schematic's sizes, drawn as they are

# gds layers of the kit
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PIN = {METAL4: (50, 2), METAL5: (67, 2), TOPMETAL2: (134, 2)}
TEXT = {METAL4: (50, 25), METAL5: (67, 25), TOPMETAL2: (134, 25)}

# all lengths in nm
UNIT = round(UNIT_UM * 1000)
TERMINATION = round(TERM_UM[0] * 1000)
PITCH = 8400
COLUMNS = 16
ROWS = 16

# Rows of the halves, bottom to top. Each half's rows have their centroid on the array's centre,
# and no row lies beside another of its own half: a strip beside its own half couples to nothing,
# which would leave that half with less top-plate capacitance than the others.
ROW_HALVES = ("ap", "an", "bn", "bp", "bn", "bp", "an", "bp",
              "ap", "an", "ap", "bn", "ap", "bn", "an", "bp")

# columns of the S1 elements (whole columns); the rest carry S2, S3 and the termination
S1_COLUMNS = {"10": (0, 7, 8, 15), "11": (1, 4, 11, 14), "12": (2, 3, 12, 13)}
SMALL_COLUMNS = (5, 6, 9, 10)

# top-plate spines over the column gaps (gap g lies between columns g and g + 1)
SPINE_GAPS = {"ap": 5, "an": 6, "bn": 8, "bp": 9}

TRACK_WIDTH = 200
TRACK_SPAN = 5500
TRACK_PITCH_MAX = 1800
BUS_WIDTH = 300
BUS_PITCH = 1000
SPINE_WIDTH = 2000
STRIP_MARGIN = 20


def rows_of(half):
    return [row for row, name in enumerate(ROW_HALVES) if name == half]


def placement():
    """(half, row, column) -> element name ('10' ... '32', or 'T' for the termination)."""
    slots = {}
    for half in ("ap", "an", "bp", "bn"):
        r0, r1, r2, r3 = rows_of(half)
        for element, columns in S1_COLUMNS.items():
            for row in (r0, r1, r2, r3):
                for column in columns:
                    slots[half, row, column] = element
        s0, s1, s2, s3 = SMALL_COLUMNS
        # an S2 element takes one unit in each of the half's rows, alternating between two mirrored columns
        small = {
            (r0, s0): "20", (r1, s3): "20", (r2, s0): "20", (r3, s3): "20",
            (r0, s3): "22", (r1, s0): "22", (r2, s3): "22", (r3, s0): "22",
            (r0, s1): "21", (r1, s2): "21", (r2, s1): "21", (r3, s2): "21",
            (r0, s2): "30", (r1, s1): "31", (r2, s2): "32", (r3, s1): "T",
        }
        for (row, column), element in small.items():
            if half[0] == "b":
                column = COLUMNS - 1 - column
            slots[half, row, column] = element
    return slots


def net_of(half, element):
    return "vcm" if element == "T" else f"b{half}{element}"


def centre(row, column):
    return column * PITCH, row * PITCH


def box(shapes, layout, layer, left, bottom, right, top):
    shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def mim_vias(side):
    """Via positions of the kit's cmim PCell for a square plate of this side, from its lower left."""
    over, spacing, size = 360, 840, 420
    count = (side - 2 * over + spacing) // (size + spacing)
    used = count * (size + spacing) - spacing + 2 * over
    offset = (side - used) // 2 // 5 * 5
    first = over + offset
    return [first + i * (size + spacing) for i in range(count)]


def mim_cap(top, layout, x, y, side):
    """The kit's cmim PCell geometry, centred on (x, y)."""
    half = side // 2
    left, bottom = x - half, y - half
    shapes = top.shapes
    box(shapes, layout, MIM, left, bottom, left + side, bottom + side)
    box(shapes, layout, METAL5, left - 600, bottom - 600, left + side + 600, bottom + side + 600)
    positions = mim_vias(side)
    for vx in positions:
        for vy in positions:
            box(shapes, layout, VMIM, left + vx, bottom + vy, left + vx + 420, bottom + vy + 420)
    low = positions[0] - 420
    high = positions[-1] + 420 + 420
    box(shapes, layout, TOPMETAL1, left + low, bottom + low, left + high, bottom + high)


def label(top, layout, layer, name, left, bottom, right, top_edge):
    box(top.shapes, layout, PIN[layer], left, bottom, right, top_edge)
    text = db.Text(name, db.Trans(db.Point((left + right) // 2, (bottom + top_edge) // 2)))
    top.shapes(layout.layer(*TEXT[layer])).insert(text)


def tracks(slots):
    """Bottom-plate tracks on Metal4 under each column: {(half, element, column): x}."""
    positions = {}
    by_column = {}
    for (half, row, column), element in slots.items():
        by_column.setdefault(column, set()).add((half, element))
    order = {"ap": 0, "bp": 1, "an": 2, "bn": 3}
    for column in range(COLUMNS // 2):
        keys = sorted(by_column[column], key=lambda key: (order[key[0]], key[1]))
        pitch = min(TRACK_SPAN // (len(keys) - 1) // 10 * 10, TRACK_PITCH_MAX)
        for index, (half, element) in enumerate(keys):
            offset = (2 * index - (len(keys) - 1)) * pitch // 2
            x = column * PITCH + offset
            positions[half, element, column] = x
            # B mirrors A about the vertical centre line
            mirror = COLUMNS - 1 - column
            partner = {"a": "b", "b": "a"}[half[0]] + half[1]
            positions[partner, element, mirror] = mirror * PITCH - offset
    return positions


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac_array")
    slots = placement()

    # active units and their top-plate strips
    for (half, row, column), element in slots.items():
        x, y = centre(row, column)
        mim_cap(top, layout, x, y, TERMINATION if element == "T" else UNIT)
    strip = UNIT // 2 + STRIP_MARGIN
    for row in range(ROWS):
        _, y = centre(row, 0)
        box(top.shapes, layout, TOPMETAL1, -strip, y - strip, (COLUMNS - 1) * PITCH + strip, y + strip)

    # dummy ring, both plates on vss
    ring = [(row, column) for row in (-1, ROWS) for column in range(-1, COLUMNS + 1)]
    ring += [(row, column) for column in (-1, COLUMNS) for row in range(ROWS)]
    for row, column in ring:
        x, y = centre(row, column)
        mim_cap(top, layout, x, y, UNIT)
    plate = UNIT // 2 + 600
    low, high = -PITCH, COLUMNS * PITCH
    for edge in (-PITCH, ROWS * PITCH):
        box(top.shapes, layout, TOPMETAL1, low - strip, edge - strip, high + strip, edge + strip)
        box(top.shapes, layout, METAL5, low - plate, edge - plate, high + plate, edge + plate)
    for edge in (-PITCH, COLUMNS * PITCH):
        box(top.shapes, layout, TOPMETAL1, edge - strip, low - strip, edge + strip, high + strip)
        box(top.shapes, layout, METAL5, edge - plate, low - plate, edge + plate, high + plate)

    # dummy top plates tied to their bottom plates in the ring's gaps
    for x in (-PITCH // 2, COLUMNS * PITCH - PITCH // 2):
        for y in (-PITCH, ROWS * PITCH):
            for dx in (-420, 420):
                for dy in (-420, 420):
                    cx, cy = x + dx, y + dy
                    box(top.shapes, layout, TOPVIA1, cx - 210, cy - 210, cx + 210, cy + 210)
    label(top, layout, METAL5, "vss", low - plate, -PITCH - plate, low - plate + 2000, -PITCH - plate + 2000)

    # bottom-plate tracks down to the bus field
    positions = tracks(slots)
    bus_top = -PITCH - plate - 1000
    nets = sorted({net_of(half, element) for half, element, _ in positions})
    columns_of = {}
    for (half, element, column), x in positions.items():
        columns_of.setdefault(net_of(half, element), []).append(x)
    bused = [net for net in nets if len(columns_of[net]) > 1]
    bus_y = {net: bus_top - index * BUS_PITCH for index, net in enumerate(bused)}
    bottom_edge = bus_top - len(bused) * BUS_PITCH - 1000
    exits = {}
    for net, xs in columns_of.items():
        exits[net] = min(xs) if net.startswith("ba") or net == "vcm" else max(xs)

    for (half, element, column), x in positions.items():
        net = net_of(half, element)
        rows = [row for (h, row, c), e in slots.items() if h == half and c == column and e == element]
        y_high = centre(max(rows), column)[1] - (TERMINATION if element == "T" else UNIT) // 2 - 850
        y_low = bottom_edge if x == exits[net] else bus_y[net] - 200
        box(top.shapes, layout, METAL4, x - TRACK_WIDTH // 2, y_low, x + TRACK_WIDTH // 2, y_high)
        # Via4 keeps 0.81 um from the MIM (Magic's rule MIM.i), so each unit reaches its track
        # through a Metal5 tab below its plate.
        for row in rows:
            edge = centre(row, column)[1] - (TERMINATION if element == "T" else UNIT) // 2
            box(top.shapes, layout, METAL5, x - 150, edge - 1650, x + 150, edge - 600)
            for y in (edge - 1000, edge - 1500):
                box(top.shapes, layout, VIA4, x - 95, y - 95, x + 95, y + 95)
        if net in bus_y:
            y = bus_y[net]
            box(top.shapes, layout, VIA3, x - 95, y - 95, x + 95, y + 95)
    for net in bused:
        xs = columns_of[net]
        y = bus_y[net]
        box(top.shapes, layout, METAL3, min(xs) - 250, y - BUS_WIDTH // 2, max(xs) + 250, y + BUS_WIDTH // 2)
    for net, x in exits.items():
        label(top, layout, METAL4, net, x - TRACK_WIDTH // 2, bottom_edge, x + TRACK_WIDTH // 2, bottom_edge + 500)

    # top-plate spines on TopMetal2
    top_edge = ROWS * PITCH + plate + 1000
    for half, gap in SPINE_GAPS.items():
        x = gap * PITCH + PITCH // 2
        _, y_low = centre(0, 0)
        box(top.shapes, layout, TOPMETAL2, x - SPINE_WIDTH // 2, y_low - strip, x + SPINE_WIDTH // 2, top_edge)
        for row in rows_of(half):
            _, y = centre(row, 0)
            for dy in (-1000, 1000):
                box(top.shapes, layout, TOPVIA2, x - 450, y + dy - 450, x + 450, y + dy + 450)
        label(top, layout, TOPMETAL2, f"t{half}", x - SPINE_WIDTH // 2, top_edge - 2000, x + SPINE_WIDTH // 2, top_edge)

    return layout


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else Path("build/layout/dac_array.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    draw().write(str(target))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
