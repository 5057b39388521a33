"""Tests of the array's drawing script: placement, the unit against the kit's PCell, port labels."""
import importlib.util
import os
import re
import sys
import unittest
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dac_array_layout", ROOT / "layout" / "dac_array.py")
layout_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_script)

HALVES = ("ap", "an", "bp", "bn")
UNITS = {"10": 16, "11": 16, "12": 16, "20": 4, "21": 4, "22": 4, "30": 1, "31": 1, "32": 1, "T": 1}


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted((box.left, box.bottom, box.right, box.top) for box in
                  (shape.bbox() for shape in cell.shapes(index).each()))


class Placement(unittest.TestCase):
    def setUp(self):
        self.slots = layout_script.placement()

    def test_each_half_has_its_units(self):
        for half in HALVES:
            counts = Counter(element for (h, _, _), element in self.slots.items() if h == half)
            self.assertEqual(counts, Counter(UNITS))
        self.assertEqual(len(self.slots), 4 * 64)
        self.assertEqual(len({(row, column) for _, row, column in self.slots}), 4 * 64)

    def test_elements_are_common_centroid(self):
        centre = (layout_script.ROWS - 1) / 2
        for half in HALVES:
            for element, units in UNITS.items():
                if units < 4:
                    continue
                places = [(row, column) for (h, row, column), e in self.slots.items() if h == half and e == element]
                self.assertAlmostEqual(sum(row for row, _ in places) / units, centre, msg=(half, element))
                self.assertAlmostEqual(sum(column for _, column in places) / units, centre, msg=(half, element))

    def test_b_mirrors_a(self):
        last = layout_script.COLUMNS - 1
        for (half, row, column), element in self.slots.items():
            if half[0] == "a":
                partner = "b" + half[1]
                mirrored = [e for (h, _, c), e in self.slots.items()
                            if h == partner and c == last - column and e == element]
                self.assertTrue(mirrored, (half, row, column, element))

    def test_rows_belong_to_one_half_and_never_touch_their_own(self):
        for row in range(layout_script.ROWS):
            owners = {half for (half, r, _) in self.slots if r == row}
            self.assertEqual(owners, {layout_script.ROW_HALVES[row]})
        for below, above in zip(layout_script.ROW_HALVES, layout_script.ROW_HALVES[1:]):
            self.assertNotEqual(below, above)

    def test_every_unit_has_a_track(self):
        positions = layout_script.tracks(self.slots)
        needed = {(half, element, column) for (half, _, column), element in self.slots.items()}
        self.assertEqual(set(positions), needed)
        for column in range(layout_script.COLUMNS):
            xs = sorted(x for (_, _, c), x in positions.items() if c == column)
            self.assertTrue(all(b - a >= layout_script.TRACK_WIDTH + 210 for a, b in zip(xs, xs[1:])), column)


class UnitAgainstKit(unittest.TestCase):
    def test_unit_and_termination_equal_the_pcell(self):
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
        import sg13g2_pycell_lib  # noqa: F401  registers the kit's library SG13_dev
        layers = (layout_script.MIM, layout_script.METAL5, layout_script.VMIM, layout_script.TOPMETAL1)
        for side in (5000, 6750, 1140, 7000):
            kit_layout = db.Layout()
            pcell = kit_layout.create_cell("cmim", "SG13_dev", {"w": f"{side / 1000:g}u", "l": f"{side / 1000:g}u"})
            self.assertIsNotNone(pcell, "the kit's cmim PCell was not found")
            own_layout = db.Layout()
            own = own_layout.create_cell("unit")
            layout_script.mim_cap(own, own_layout, side // 2, side // 2, side)
            for layer in layers:
                self.assertEqual(shapes_of(own_layout, own, layer), shapes_of(kit_layout, pcell, layer), (side, layer))
            self.assertTrue(shapes_of(kit_layout, pcell, layout_script.VMIM))


class Ports(unittest.TestCase):
    def test_every_schematic_port_is_labelled_once_on_metal(self):
        text = (ROOT / "cells" / "dac_array.sp").read_text()
        header = re.search(r"(?ms)^\.subckt dac_array(.*?)^[^+]", text).group(1)
        ports = header.replace("+", " ").split()
        layout = layout_script.draw()
        top = layout.top_cell()
        labels = []
        for metal, text_layer in layout_script.TEXT.items():
            index = layout.find_layer(*text_layer)
            metal_region = db.Region(top.begin_shapes_rec(layout.find_layer(*metal)))
            for shape in top.shapes(index).each():
                point = shape.text.trans.disp
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                self.assertFalse((probe & metal_region).is_empty(), shape.text.string)
                labels.append(shape.text.string)
        self.assertEqual(sorted(labels), sorted(ports))


if __name__ == "__main__":
    unittest.main()
