#!/usr/bin/env python3
# ------------------------------------------------------------------------
# latchup.py   Latch-up rule LU.b on every part of the N+Activ of a GDS
# ------------------------------------------------------------------------
# LU.b: the largest space from any portion of N+Activ inside PWell to a
# pSD-PWell tie is 20 um. The kit's KLayout deck flags only a diffusion
# shape that nowhere meets the tie grown by that space, so a shape that
# reaches past it with one part passes there. This reads the rule for
# each part: N+Activ, less the tie grown by the rule's space as a disc,
# must be empty. The derivations are the kit deck's:
#   pwell = extent - PWell:block - NWell
#   N+Activ = Activ - (pSD + nSD:block), inside pwell
#   tie     = Activ and pSD, inside pwell
# The space is read from the kit deck's own rule values.
#
#   latchup.py GDS [--top CELL] [--kit PDK_ROOT]
# Exit 0 when every part is within the space, 1 when some part is not or
# when the check can't run (missing file, cell, layer or rule value).
import argparse
import json
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------
# Layers and the kit's rule values
# ------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RULE  = "LU_b"

# Sides of the polygon that stands for the disc. It lies inside the
# circle, so a part is never taken as nearer than it is.
SIDES = 64


class LatchupError(Exception):
    pass


def rule_space(kit):
    path = os.path.join(kit, RULES)
    if not os.path.isfile(path):
        raise LatchupError("no rule values at %s" % path)
    with open(path) as stream:
        rules = json.load(stream).get("drc_rules", {})
    if RULE not in rules:
        raise LatchupError("%s holds no %s" % (path, RULE))
    return float(rules[RULE])


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


# ------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------
def out_of_reach(layout, cell, space):
    """Parts of N+Activ inside PWell farther than space (um) from every
    tie, as (region of parts, count of N+Activ shapes, count of ties)."""
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LatchupError("cell %s holds no Activ" % cell.name)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nactiv = ((activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()
    reach = ties.minkowski_sum(disc(space / layout.dbu))
    return (nactiv - reach).merged(), nactiv.count(), ties.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the layout's one top cell)")
    parser.add_argument("--kit", default=os.environ.get("PDK_ROOT", ""))
    options = parser.parse_args(argv)
    try:
        space = rule_space(options.kit)
        if not os.path.isfile(options.gds):
            raise LatchupError("no GDS at %s" % options.gds)
        layout = db.Layout()
        layout.read(options.gds)
        if options.top:
            cell = layout.cell(options.top)
            if cell is None:
                raise LatchupError("no cell %s in %s" % (options.top, options.gds))
        else:
            tops = layout.top_cells()
            if len(tops) != 1:
                raise LatchupError("%s has %d top cells; name one with --top" % (options.gds, len(tops)))
            cell = tops[0]
        parts, shapes, ties = out_of_reach(layout, cell, space)
    except (LatchupError, RuntimeError, OSError, ValueError) as error:
        print("latchup: %s" % error, file=sys.stderr)
        return 1
    name = "LU.b, %s: %d N+Activ shapes, %d ties, space %.2f um" % (cell.name, shapes, ties, space)
    if parts.is_empty():
        print("latchup: %s: every part within reach" % name)
        return 0
    print("latchup: %s: parts out of reach: %d" % (name, parts.count()))
    for polygon in parts.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print("latchup:   %.2f x %.2f um at (%.3f, %.3f)" % (box.width(), box.height(),
                                                       box.center().x, box.center().y))
    return 1


if __name__ == "__main__":
    sys.exit(main())
