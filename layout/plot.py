# Layout plot for the datasheet

import argparse
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

# source, name, colour and stipple, bottom first; the kit's colours, darkened where pale on white
LAYERS = [
    ("64/18", "dnwell", "#8c8c8c", 1),
    ("64/20", "nwell", "#00cc66", 1),
    ("65/20", "diff", "#00c800", 9),
    ("66/20", "poly", "#ff0000", 5),
    ("67/20", "li1", "#d9a066", 13),
    ("68/20", "met1", "#0000ff", 9),
    ("69/20", "met2", "#ff00ff", 5),
    ("70/20", "met3", "#00b4b4", 9),
    ("71/20", "met4", "#5e00e6", 5),
    ("89/44", "capm", "#5a6478", 13),
]

WIDTH_PX = 1000
MARGIN = 0.05


def fail(message):
    print(f"plot.py: {message}", file=sys.stderr)
    sys.exit(1)


def scale_length(span_um):
    """Return 1, 2 or 5 times a power of ten, at most a fifth of span_um."""
    target = span_um / 5
    power = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * power <= target:
            return step * power
    return power


def has_shapes(layout, cell, source):
    layer, datatype = (int(part) for part in source.split("/"))
    index = layout.find_layer(layer, datatype)
    return index is not None and not cell.bbox(index).empty()


def main():
    parser = argparse.ArgumentParser(description="Render a GDS top cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH_PX, help="image width in pixels")
    args = parser.parse_args()

    # read the layout
    if not os.path.isfile(args.gds):
        fail(f"no file {args.gds}")
    print(f"reading {args.gds}")
    view = lay.LayoutView()
    try:
        index = view.load_layout(args.gds, False)
    except RuntimeError as error:
        fail(f"can't read {args.gds}: {error}")
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        fail(f"no cell {args.cell} in {args.gds}")
    bbox = cell.dbbox()
    if bbox.empty():
        fail(f"cell {args.cell} is empty")

    # show the cell, flat, with the layer table alone
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for source, name, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@{index + 1}"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    drawn = [name for source, name, _, _ in LAYERS if has_shapes(layout, cell, source)]
    if not drawn:
        fail(f"cell {args.cell} has no shapes on the plotted layers")
    print(f"cell {args.cell}: {bbox.width():.2f} x {bbox.height():.2f} um, layers {' '.join(drawn)}")

    # frame the cell with a strip below for the scale bar
    margin = MARGIN * max(bbox.width(), bbox.height())
    strip = 0.12 * bbox.width() + margin
    frame = db.DBox(bbox.left - margin, bbox.bottom - strip, bbox.right + margin, bbox.top + margin)
    height_px = max(1, round(args.width * frame.height() / frame.width()))

    # add the scale bar
    length = scale_length(bbox.width())
    y = bbox.bottom - strip / 2
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(bbox.left, y)
    ruler.p2 = db.DPoint(bbox.left + length, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)
    view.set_config("ruler-color", "#000000")

    # write the image
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image_with_options(args.png, args.width, height_px, 0, 1, 0, frame, False)
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        fail(f"no image written to {args.png}")
    print(f"wrote {args.png}: {args.width} x {height_px} px, {os.path.getsize(args.png)} bytes, scale bar {length:g} um")


if __name__ == "__main__":
    main()
