#!/usr/bin/env python3
# ------------------------------------------------------------------------
# layout_png.py   Picture of the divider's GDS for the documents
# ------------------------------------------------------------------------
import argparse
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

WIDTH      = 1200
MAX_HEIGHT = 1200
MARGIN_PX  = 20
LEGEND_PX  = 110
FOOTER_PX  = 80
SWATCH_PX  = 12
ROW_PX     = 18
MAX_BYTES  = 300_000
BACKGROUND = 0xFFFFFF

# ------------------------------------------------------------------------
# Layers shown, bottom first: name, layer, datatype, colour, pattern
# ------------------------------------------------------------------------
# Patterns are KLayout's dither indices (0 solid, 1 hollow, 5 and 9
# hatches). Implants and wells are drawn hollow, so they frame the
# devices without hiding them.
LAYERS = [
    ("NWell",       31, 0, 0x8C8C8C, 1),
    ("pSD",         14, 0, 0xD9A300, 1),
    ("Activ",        1, 0, 0x2E9E3A, 5),
    ("GatPoly",      5, 0, 0xD62728, 0),
    ("PolyRes",    128, 0, 0xFF7F0E, 9),
    ("EXTBlock",   111, 0, 0x8C564B, 1),
    ("EmWind",      33, 0, 0xE377C2, 0),
    ("MIM",         36, 0, 0x17BECF, 9),
    ("Metal1",       8, 0, 0x1F3FBF, 5),
    ("Metal2",      10, 0, 0x9467BD, 9),
    ("Metal3",      30, 0, 0xBCBD22, 9),
    ("Metal4",      50, 0, 0x2CA02C, 9),
    ("Metal5",      67, 0, 0xE000E0, 9),
    ("TopMetal1",  126, 0, 0x404040, 9),
    ("TopMetal2",  134, 0, 0x000000, 9),
    ("Cont",         6, 0, 0x000000, 0),
    ("Via1",        19, 0, 0x4B0082, 0),
    ("Via2",        29, 0, 0x556B2F, 0),
    ("Via3",        49, 0, 0x006400, 0),
    ("Via4",        66, 0, 0x5C2E00, 0),
]


class PictureError(Exception):
    pass


# ------------------------------------------------------------------------
# Scale bar
# ------------------------------------------------------------------------
def bar_length(width_um):
    """Round length near a fifth of the width: 1, 2 or 5 times a power of ten."""
    target = width_um / 5.0
    power = 10.0 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * power <= target:
            return step * power
    return power


def annotation(view, start, stop, text, style, align=lay.Annotation.AlignLeft):
    ruler = lay.Annotation()
    ruler.p1 = start
    ruler.p2 = stop
    ruler.fmt = text
    ruler.style = style
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.main_position = lay.Annotation.PositionCenter
    ruler.main_xalign = align
    ruler.main_yalign = lay.Annotation.AlignBottom
    view.insert_annotation(ruler)


# ------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------
def render(source, target, caption_source):
    if not os.path.isfile(source):
        raise PictureError("no GDS %s" % source)
    view = lay.LayoutView()
    view.set_config("background-color", "#%06X" % BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    index = view.load_layout(source, False)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError("%s has %d top cells, not one" % (source, len(tops)))
    top = tops[0]
    view.select_cell(top.cell_index(), index)
    box = top.dbbox()
    if box.empty():
        raise PictureError("top cell %s of %s is empty" % (top.name, source))

    # pixels a um, from the width, or from the height for a tall cell
    scale = (WIDTH - LEGEND_PX - 2 * MARGIN_PX) / box.width()
    if box.height() * scale > MAX_HEIGHT - FOOTER_PX - 2 * MARGIN_PX:
        scale = (MAX_HEIGHT - FOOTER_PX - 2 * MARGIN_PX) / box.height()
    pixel = 1.0 / scale

    # legend swatches, drawn in the layers' own styles right of the cell
    column = box.right + MARGIN_PX * pixel
    view.clear_layers()
    for place, (name, number, datatype, colour, pattern) in enumerate(LAYERS):
        layer = layout.layer(number, datatype)
        y = box.top - (place + 1) * ROW_PX * pixel
        top.shapes(layer).insert(db.DBox(column, y, column + SWATCH_PX * pixel, y + SWATCH_PX * pixel))
        properties = lay.LayerProperties()
        properties.source = "%d/%d@%d" % (number, datatype, index + 1)
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
        label = db.DPoint(column + (SWATCH_PX + 4) * pixel, y)
        annotation(view, label, label, name, lay.Annotation.StyleLine)
    legend_bottom = box.top - (len(LAYERS) + 1) * ROW_PX * pixel

    # scale bar and caption under the cell, or under the legend
    length = bar_length(box.width())
    below = min(box.bottom, legend_bottom) - 30 * pixel
    annotation(view, db.DPoint(box.left, below), db.DPoint(box.left + length, below),
               "%g um" % length, lay.Annotation.StyleRuler, lay.Annotation.AlignCenter)
    caption = "%s, %.1f x %.1f um, drawn by scripts/layout_png.py from %s" % (
        top.name, box.width(), box.height(), caption_source)
    line = db.DPoint(box.left, below - 40 * pixel)
    annotation(view, line, line, caption, lay.Annotation.StyleLine)

    framed = db.DBox(box.left - MARGIN_PX * pixel, below - 50 * pixel,
                     box.right + (LEGEND_PX + MARGIN_PX) * pixel, box.top + MARGIN_PX * pixel)
    width = int(round(framed.width() * scale))
    height = int(round(framed.height() * scale))
    view.zoom_box(framed)
    view.max_hier()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    view.save_image_with_options(target, width, height, 0, 0, 0, framed, False)
    size = os.path.getsize(target)
    if size > MAX_BYTES:
        raise PictureError("%s is %d bytes, over %d" % (target, size, MAX_BYTES))
    return top.name, box, size


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(description="Draws a GDS to a PNG with a legend and a scale bar")
    parser.add_argument("source", nargs="?", default=os.path.join(ROOT, "build/gds/div2_cml.gds"))
    parser.add_argument("target", nargs="?", default=os.path.join(ROOT, "doc/div2_cml_layout.png"))
    options = parser.parse_args(arguments)
    shown_source = os.path.relpath(os.path.abspath(options.source), ROOT)
    if shown_source.startswith(".."):
        shown_source = os.path.basename(options.source)
    try:
        name, box, size = render(options.source, options.target, shown_source)
    except (PictureError, RuntimeError) as error:
        print("layout_png: %s" % error, file=sys.stderr)
        return 1
    print("layout_png: %s, %.1f x %.1f um, %d bytes in %s" % (name, box.width(), box.height(), size, options.target))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
