#!/usr/bin/env python3
# ------------------------------------------------------------------------
# test_layout_gds.py   EXTBlock edit, latch-up rule and layout picture
# ------------------------------------------------------------------------
import os
import struct
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import gds_extblock  # noqa: E402
import latchup  # noqa: E402
import layout_png  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), gds_extblock.KIT_LIBRARY)


# ------------------------------------------------------------------------
# Layouts of the tests
# ------------------------------------------------------------------------
def box(cell, layout, pair, left, bottom, right, top):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(left, bottom, right, top))


def resistor(cell, layout, width, length, upright=True, rhigh=False):
    """An rppd as Magic draws it with bar 0 and no guard ring: body at the
    origin, heads of 0.43 um, pSD 0.18 um and SalBlock 0.2 um around."""
    def place(left, bottom, right, top, pair):
        if upright:
            box(cell, layout, pair, left, bottom, right, top)
        else:
            box(cell, layout, pair, bottom, left, top, right)
    place(0, 0, width, length, gds_extblock.POLYRES)
    place(0, -0.43, width, 0, gds_extblock.GATPOLY)
    place(0, length, width, length + 0.43, gds_extblock.GATPOLY)
    place(-0.18, -0.61, width + 0.18, length + 0.61, gds_extblock.PSD)
    place(-0.2, 0, width + 0.2, length, gds_extblock.SALBLOCK)
    if rhigh:
        place(-0.18, -0.61, width + 0.18, length + 0.61, gds_extblock.NSD)


FOLDER = tempfile.TemporaryDirectory(prefix="test_layout_gds_")


def written(layout):
    stream = tempfile.NamedTemporaryFile(suffix=".gds", dir=FOLDER.name, delete=False)
    stream.close()
    layout.write(stream.name)
    return stream.name


def blocks(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    index = layout.find_layer(*gds_extblock.EXTBLOCK)
    if index is None:
        return []
    region = db.Region(cell.shapes(index)).merged()
    return sorted(str(polygon.bbox().to_dtype(layout.dbu)) for polygon in region.each())


def edited(layout):
    source = written(layout)
    target = source + ".out.gds"
    code = gds_extblock.main([source, target, "--kit", KIT])
    return code, target


# ------------------------------------------------------------------------
# EXTBlock
# ------------------------------------------------------------------------
class ExtBlockTest(unittest.TestCase):
    def test_kit_margins(self):
        across, along = gds_extblock.kit_margins(KIT)
        self.assertAlmostEqual(across, 0.2, places=6)
        self.assertAlmostEqual(along, 0.18, places=6)

    def test_cell_of_magic_rotated_instance(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("div2_cml")
        device = layout.create_cell("rppd_TEST")
        resistor(device, layout, 2.0, 10.0)
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0, 0))))
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(50, 0))))
        code, target = edited(layout)
        self.assertEqual(code, 0)
        self.assertEqual(blocks(target, "rppd_TEST"), ["(-0.2,-0.61;2.2,10.61)"])
        self.assertEqual(blocks(target, "div2_cml"), [])

    def test_body_across_the_page(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("div2_cml")
        device = layout.create_cell("rppd_WIDE")
        resistor(device, layout, 1.0, 20.0, upright=False)
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        code, target = edited(layout)
        self.assertEqual(code, 0)
        self.assertEqual(blocks(target, "rppd_WIDE"), ["(-0.61,-0.2;20.61,1.2)"])

    def test_flattened_layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("div2_cml")
        resistor(top, layout, 0.5, 0.5)
        code, target = edited(layout)
        self.assertEqual(code, 0)
        self.assertEqual(blocks(target, "div2_cml"), ["(-0.2,-0.61;0.7,1.11)"])

    def test_rhigh_is_left_alone(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("div2_cml")
        resistor(top, layout, 0.5, 4.0, rhigh=True)
        device = layout.create_cell("rppd_TEST")
        resistor(device, layout, 0.5, 4.0)
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(10, 0))))
        code, target = edited(layout)
        self.assertEqual(code, 0)
        self.assertEqual(blocks(target, "div2_cml"), [])
        self.assertEqual(blocks(target, "rppd_TEST"), ["(-0.2,-0.61;0.7,4.61)"])

    def test_no_rppd_fails(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("div2_cml")
        resistor(top, layout, 0.5, 4.0, rhigh=True)
        code, target = edited(layout)
        self.assertEqual(code, 1)
        self.assertFalse(os.path.exists(target))

    def test_rppd_cell_without_body_fails(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("div2_cml")
        resistor(top, layout, 0.5, 4.0)
        device = layout.create_cell("rppd_EMPTY")
        box(device, layout, gds_extblock.GATPOLY, 0, 0, 1, 1)
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(10, 0))))
        code, _ = edited(layout)
        self.assertEqual(code, 1)

    def test_magic_rhigh_fails(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("div2_cml")
        resistor(top, layout, 0.5, 4.0)
        device = layout.create_cell("rhigh_TEST")
        resistor(device, layout, 0.5, 4.0)
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(10, 0))))
        code, _ = edited(layout)
        self.assertEqual(code, 1)

    def test_missing_input_fails(self):
        target = os.path.join(FOLDER.name, "missing.gds")
        self.assertEqual(gds_extblock.main(["/nonexistent/div2_cml.gds", target, "--kit", KIT]), 1)
        self.assertFalse(os.path.exists(target))


# ------------------------------------------------------------------------
# Latch-up rule LU.b
# ------------------------------------------------------------------------
def tie(cell, layout, left, bottom, right, top):
    box(cell, layout, latchup.ACTIV, left, bottom, right, top)
    box(cell, layout, latchup.PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


def checked(layout):
    return latchup.main([written(layout), "--kit", os.environ.get("PDK_ROOT", "")])


def latchup_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("div2_cml")
    tie(top, layout, 0, 0, 1, 1)
    return layout, top


class LatchupTest(unittest.TestCase):
    def test_kit_space(self):
        self.assertAlmostEqual(latchup.rule_space(os.environ.get("PDK_ROOT", "")), 20.0, places=6)

    def test_diffusion_within_reach(self):
        layout, top = latchup_layout()
        box(top, layout, latchup.ACTIV, 15, 0, 19, 1)
        self.assertEqual(checked(layout), 0)

    def test_part_beyond_reach(self):
        # One strip from 15 to 30 um: its near end meets the grown tie, so
        # the kit deck's shape-by-shape reading passes it, and its far part
        # breaks the rule
        layout, top = latchup_layout()
        box(top, layout, latchup.ACTIV, 15, 0, 30, 1)
        parts, shapes, ties = latchup.out_of_reach(layout, top, 20.0)
        self.assertEqual((parts.count(), shapes, ties), (1, 1, 1))
        self.assertEqual(str(parts.bbox().to_dtype(layout.dbu)), "(21,0;30,1)")
        self.assertEqual(checked(layout), 1)

    def test_reach_is_a_disc(self):
        # 14.5 um beyond the tie's corner on each axis is 20.5 um away
        layout, top = latchup_layout()
        box(top, layout, latchup.ACTIV, 15.5, 15.5, 16.5, 16.5)
        self.assertEqual(checked(layout), 1)
        layout, top = latchup_layout()
        box(top, layout, latchup.ACTIV, 14.0, 14.0, 15.0, 15.0)
        self.assertEqual(checked(layout), 0)

    def test_nwell_and_p_diffusion_are_left_out(self):
        layout, top = latchup_layout()
        box(top, layout, latchup.ACTIV, 40, 0, 44, 1)
        box(top, layout, latchup.NWELL, 39, -1, 45, 2)
        box(top, layout, latchup.ACTIV, 0, 40, 4, 41)
        box(top, layout, latchup.PSD, -1, 39, 5, 42)
        box(top, layout, latchup.ACTIV, 40, 40, 44, 41)
        box(top, layout, latchup.PWELL_BLOCK, 39, 39, 45, 42)
        self.assertEqual(checked(layout), 0)

    def test_tie_in_nwell_does_not_count(self):
        layout, top = latchup_layout()
        box(top, layout, latchup.NWELL, -1, -1, 2, 2)
        box(top, layout, latchup.ACTIV, 5, 0, 6, 1)
        self.assertEqual(checked(layout), 1)

    def test_missing_input_fails(self):
        self.assertEqual(latchup.main(["/nonexistent/div2_cml.gds"]), 1)

    def test_missing_rule_values_fail(self):
        layout, top = latchup_layout()
        box(top, layout, latchup.ACTIV, 5, 0, 6, 1)
        self.assertEqual(latchup.main([written(layout), "--kit", "/nonexistent"]), 1)

    def test_cell_without_activ_fails(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("div2_cml")
        box(top, layout, (8, 0), 0, 0, 1, 1)
        self.assertEqual(checked(layout), 1)


# ------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------
def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError("no PNG")
    return struct.unpack(">II", head[16:24])


class PictureTest(unittest.TestCase):
    def test_picture_of_a_cell(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("div2_cml")
        resistor(top, layout, 2.0, 10.0)
        box(top, layout, (8, 0), -5, -5, 40, -3)
        box(top, layout, (10, 0), 30, -5, 32, 20)
        source = written(layout)
        target = source + ".png"
        self.assertEqual(layout_png.main([source, target]), 0)
        width, height = png_size(target)
        self.assertEqual(width, layout_png.WIDTH)
        self.assertTrue(100 < height <= layout_png.MAX_HEIGHT)
        self.assertLess(os.path.getsize(target), layout_png.MAX_BYTES)

    def test_bar_length(self):
        self.assertEqual(layout_png.bar_length(153.3), 20)
        self.assertEqual(layout_png.bar_length(75.3), 10)
        self.assertEqual(layout_png.bar_length(26.0), 5)

    def test_missing_input_fails(self):
        target = os.path.join(FOLDER.name, "missing.png")
        self.assertEqual(layout_png.main(["/nonexistent/div2_cml.gds", target]), 1)
        self.assertFalse(os.path.exists(target))


if __name__ == "__main__":
    if not os.path.isfile(KIT):
        print("test_layout_gds: no kit library %s (PDK_ROOT)" % KIT, file=sys.stderr)
        sys.exit(1)
    unittest.main()
