#!/usr/bin/env python3
# ------------------------------------------------------------------------
# gds_extblock.py   EXTBlock over the rppd resistors of Magic's GDS
# ------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------
GATPOLY  = (5, 0)
NSD      = (7, 0)
PSD      = (14, 0)
RES      = (24, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

KIT_LIBRARY  = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
KIT_CELL     = "rppd"
CELL_PREFIX  = "rppd_"
RHIGH_PREFIX = "rhigh_"


class ExtBlockError(Exception):
    pass


# ------------------------------------------------------------------------
# Kit's own margins
# ------------------------------------------------------------------------
def region(cell, layout, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def head_axis(body, heads):
    """Axis (0 for x, 1 for y) along which the heads extend the body."""
    outline = body.bbox()
    whole = (heads + body).bbox()
    if whole.bottom < outline.bottom or whole.top > outline.top:
        if whole.left < outline.left or whole.right > outline.right:
            raise ExtBlockError("heads on more than one axis of the body at %s" % outline)
        return 1
    if whole.left < outline.left or whole.right > outline.right:
        return 0
    raise ExtBlockError("no poly head beside the body at %s" % outline)


def kit_margins(path):
    """EXTBlock beyond the poly (body and heads) of the kit's rppd cell, in
    database units of that file: (across the body, along it)."""
    if not os.path.isfile(path):
        raise ExtBlockError("no kit library %s" % path)
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(KIT_CELL):
        raise ExtBlockError("no cell %s in %s" % (KIT_CELL, path))
    cell = layout.cell(KIT_CELL)
    body = region(cell, layout, POLYRES).merged()
    heads = region(cell, layout, GATPOLY).interacting(body)
    block = region(cell, layout, EXTBLOCK).merged()
    if body.count() != 1 or block.count() != 1:
        raise ExtBlockError("the kit's %s cell has %d bodies and %d EXTBlock shapes, not one of each"
                            % (KIT_CELL, body.count(), block.count()))
    poly = (body + heads).bbox()
    outline = block.bbox()
    axis = head_axis(body, heads)
    spans = [(poly.left - outline.left, outline.right - poly.right),
             (poly.bottom - outline.bottom, outline.top - poly.top)]
    for low, high in spans:
        if low != high:
            raise ExtBlockError("the kit's EXTBlock is not centred on its resistor")
    across = spans[1 - axis][0] * layout.dbu
    along = spans[axis][0] * layout.dbu
    return across, along


# ------------------------------------------------------------------------
# Bodies
# ------------------------------------------------------------------------
def rppd_bodies(layout, cell):
    """rppd bodies drawn in the cell itself: PolyRes under pSD and
    SalBlock, with no nSD (the kit's rhigh) and no RES (rsil). Magic's
    rhigh also lacks nSD, so it is told apart by its cell's name only."""
    body = region(cell, layout, POLYRES).merged()
    body = body.inside(region(cell, layout, PSD).merged())
    body = body.interacting(region(cell, layout, SALBLOCK))
    body = body.not_interacting(region(cell, layout, NSD))
    body = body.not_interacting(region(cell, layout, RES))
    return body


def block_of(body, heads, across, along):
    """EXTBlock of one body: the bounding box of the body and its heads,
    grown by the kit's margins."""
    if not body.is_box():
        raise ExtBlockError("the rppd body at %s is not a rectangle" % body.bbox())
    single = db.Region(body)
    own_heads = heads.interacting(single)
    if own_heads.count() != 2:
        raise ExtBlockError("the rppd body at %s has %d poly heads, not 2"
                            % (body.bbox(), own_heads.count()))
    poly = (single + own_heads).bbox()
    if head_axis(single, own_heads) == 1:
        return poly.enlarged(across, along)
    return poly.enlarged(along, across)


def add_blocks(layout, margins):
    """Adds EXTBlock in every cell that draws an rppd body. Returns a list
    of (cell name, bodies)."""
    across = int(round(margins[0] / layout.dbu))
    along = int(round(margins[1] / layout.dbu))
    target = layout.layer(*EXTBLOCK)
    added = []
    for cell in layout.each_cell():
        if cell.name.startswith(RHIGH_PREFIX):
            raise ExtBlockError("cell %s is Magic's rhigh, which needs nSD as well as EXTBlock" % cell.name)
        bodies = rppd_bodies(layout, cell)
        if cell.name.startswith(CELL_PREFIX) and bodies.is_empty():
            raise ExtBlockError("cell %s holds no rppd body" % cell.name)
        if bodies.is_empty():
            continue
        heads = region(cell, layout, GATPOLY)
        blocks = db.Region()
        for body in bodies.each():
            blocks.insert(block_of(body, heads, across, along))
        blocks = (blocks + region(cell, layout, EXTBLOCK)).merged()
        cell.shapes(target).clear()
        cell.shapes(target).insert(blocks)
        added.append((cell.name, bodies.count()))
    return added


def uncovered(layout):
    """rppd bodies of the flattened top cells that EXTBlock does not cover."""
    missing = []
    for top in layout.top_cells():
        flat = db.Layout()
        flat.dbu = layout.dbu
        copy = flat.create_cell(top.name)
        copy.copy_tree(top)
        copy.flatten(True)
        bodies = rppd_bodies(flat, copy)
        missing += [str(shape.bbox()) for shape in bodies.not_inside(region(copy, flat, EXTBLOCK)).each()]
    return missing


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def run(source, target, kit):
    if not os.path.isfile(source):
        raise ExtBlockError("no GDS %s" % source)
    margins = kit_margins(kit)
    layout = db.Layout()
    layout.read(source)
    added = add_blocks(layout, margins)
    if not added:
        raise ExtBlockError("no rppd body in %s" % source)
    missing = uncovered(layout)
    if missing:
        raise ExtBlockError("rppd bodies without EXTBlock after the edit: %s" % ", ".join(missing))
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
    return added


def main(arguments):
    parser = argparse.ArgumentParser(description="Adds EXTBlock (111/0) over every rppd of a GDS")
    parser.add_argument("source", nargs="?", default=os.path.join(ROOT, "build/layout/div2_cml.gds"))
    parser.add_argument("target", nargs="?", default=os.path.join(ROOT, "build/gds/div2_cml.gds"))
    parser.add_argument("--kit", default=None, help="the kit's sg13g2_pr.gds")
    options = parser.parse_args(arguments)

    kit = options.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            print("gds_extblock: PDK_ROOT is not set", file=sys.stderr)
            return 1
        kit = os.path.join(os.environ["PDK_ROOT"], KIT_LIBRARY)
    try:
        added = run(options.source, options.target, kit)
    except (ExtBlockError, RuntimeError) as error:
        print("gds_extblock: %s" % error, file=sys.stderr)
        return 1
    bodies = sum(count for _, count in added)
    print("gds_extblock: %d rppd bodies in %d cells, EXTBlock written to %s"
          % (bodies, len(added), options.target))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
