# Layout picture

import argparse
import math
import struct
import sys
import zlib
from pathlib import Path

PROGRAM = "python3 -m tutbrick.render"

# sky130 drawing layers from the top down, as drawn: name, GDS layer and
# datatype, colour and the index of a built-in KLayout stipple (0 is solid)
LAYERS = [
    ("via4", 71, 44, 0xffff60, 0),
    ("met5", 72, 20, 0xffb000, 7),
    ("via3", 70, 44, 0x20b090, 0),
    ("met4", 71, 20, 0xc0c0c0, 11),
    ("capm", 89, 44, 0x8fb0d0, 15),
    ("via2", 69, 44, 0xff8c00, 0),
    ("met3", 70, 20, 0x00e0e0, 13),
    ("via", 68, 44, 0x8060ff, 0),
    ("met2", 69, 20, 0xff40ff, 4),
    ("mcon", 67, 44, 0xb0b0c8, 0),
    ("met1", 68, 20, 0x4f86ff, 8),
    ("licon", 66, 44, 0xffffc0, 0),
    ("li1", 67, 20, 0xffc080, 5),
    ("poly", 66, 20, 0xff2a2a, 6),
    ("tap", 65, 44, 0xe6d200, 9),
    ("diff", 65, 20, 0x00dd00, 9),
    ("nwell", 64, 20, 0x3cb371, 3),
]

# Magic writes label text on xx/5; the xx/16 port boxes repeat the metal
LABEL_LAYERS = [(64, 5), (65, 5), (66, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]

GDS_HEADER = b"\x00\x06\x00\x02"
BACKGROUND = 0x000000
TEXT = 0xffffff
LEGEND_TEXT = "tutbrick_legend_text"
LEGEND_BAR = "tutbrick_legend_bar"

# pixel sizes of the frame and legend; the default font is about 8 px a character
PAD = 16
ROW = 24
SWATCH = (16, 12)
CHARACTER = 8


class RenderError(Exception):
    """The picture could not be drawn."""


def klayout_modules():
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as exc:
        raise RenderError(f"the klayout Python module is missing ({exc}), install it with "
                          f"'python3 -m pip install klayout'") from exc
    return db, lay


def read_cell(db, gds, cell_name):
    gds = Path(gds)
    if not gds.is_file():
        raise RenderError(f"GDS {gds} not found")

    # Refuse other formats, which KLayout would read as readily
    with gds.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RenderError(f"{gds} is not a GDS file (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise RenderError(f"GDS {gds} cannot be read: {exc}") from exc
    cell = layout.cell(cell_name)
    if cell is None:
        raise RenderError(f"cell {cell_name} not found in {gds}")
    return layout, cell


def drawn_layers(layout, cell):
    """Drawing layers with shapes in the cell or below it, top first."""
    used = []
    for name, number, datatype, colour, stipple in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is not None and not cell.dbbox_per_layer(index).empty():
            used.append((name, number, datatype, colour, stipple))
    return used


def scale_bar(span):
    """Bar length in um from the 1-2-5 series, at most a fifth of the span."""
    limit = span / 5
    decade = 10 ** math.floor(math.log10(limit))
    return max(step * decade for step in (1, 2, 5) if step * decade <= limit)


def um_text(length):
    return f"{length:g} um" if length >= 0.01 else f"{length * 1000:g} nm"


def legend_items(layers, bar_um, scale):
    """Legend entries as (kind, payload, width in px), the scale bar first."""
    bar_px = bar_um * scale
    items = [("bar", bar_um, bar_px + 8 + CHARACTER * len(um_text(bar_um)) + 2 * PAD)]
    for layer in reversed(layers):
        items.append(("layer", layer, SWATCH[0] + 6 + CHARACTER * len(layer[0]) + PAD))
    return items


def place(items, width):
    """Lay the items out in rows across the picture, and give their positions and the row count."""
    placed = []
    x, row = PAD, 0
    for item in items:
        if x > PAD and x + item[2] > width - PAD:
            x, row = PAD, row + 1
        placed.append((item, x, row))
        x += item[2]
    return placed, row + 1


def draw_legend(db, layout, cell, placed, origin, scale, row_top):
    """Add the legend to the cell in memory, below the drawing."""
    left, top = origin
    text_layer = layout.layer(db.LayerInfo(LEGEND_TEXT))
    bar_layer = layout.layer(db.LayerInfo(LEGEND_BAR))

    def point(x, y):
        return db.DPoint(left + x / scale, top - y / scale)

    def label(x, y, text):
        shape = db.DText(text, db.DTrans(point(x, y) - db.DPoint()))
        shape.valign = db.VAlign.VAlignCenter
        cell.shapes(text_layer).insert(shape)

    for (kind, payload, _), x, row in placed:
        middle = row_top + row * ROW + ROW / 2
        if kind == "bar":
            bar_px = payload * scale
            cell.shapes(bar_layer).insert(db.DBox(point(x, middle + 2), point(x + bar_px, middle - 2)))
            label(x + bar_px + 8, middle, um_text(payload))
        else:
            name, number, datatype = payload[:3]
            target = layout.layer(number, datatype)
            cell.shapes(target).insert(db.DBox(point(x, middle + SWATCH[1] / 2),
                                               point(x + SWATCH[0], middle - SWATCH[1] / 2)))
            label(x + SWATCH[0] + 6, middle, name)


def layer_node(lay, source, colour, stipple, frame=None):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.fill_color = colour
    node.frame_color = colour if frame is None else frame
    node.dither_pattern = stipple
    return node


def draw(gds, cell_name, width=1200, log=print):
    """Draw the cell and give the PNG bytes."""
    if width < 200:
        raise RenderError(f"width {width} px is below 200 px")
    db, lay = klayout_modules()
    layout, cell = read_cell(db, gds, cell_name)
    layers = drawn_layers(layout, cell)
    if not layers:
        raise RenderError(f"cell {cell_name} has no shapes on the sky130 drawing layers")
    box = cell.dbbox()
    if box.width() <= 0 or box.height() <= 0:
        raise RenderError(f"cell {cell_name} has no area ({box})")
    log(f"drawing {cell_name} ({box.width():g} um x {box.height():g} um, {len(layers)} layers)")

    # Fit the cell into a square of the width at most
    room = width - 2 * PAD
    scale = min(room / box.width(), room / box.height())
    drawing_height = round(box.height() * scale) + 2 * PAD

    # Lay out the legend strip below the drawing
    bar_um = scale_bar(room / scale)
    placed, rows = place(legend_items(layers, bar_um, scale), width)
    height = drawing_height + rows * ROW + PAD
    left = box.center().x - width / 2 / scale
    top = box.top + PAD / scale
    draw_legend(db, layout, cell, placed, (left, top), scale, drawing_height)
    target = db.DBox(left, top - height / scale, left + width / scale, top)

    # Set up a view with fixed colours and one drawing thread
    view = lay.LayoutView()
    for name, value in (("background-color", f"#{BACKGROUND:06x}"), ("text-color", f"#{TEXT:06x}"),
                        ("grid-visible", "false"), ("text-visible", "true"), ("text-font", "0"),
                        ("drawing-workers", "1"), ("bitmap-oversampling", "1")):
        view.set_config(name, value)
    index = view.show_layout(layout, False)
    view.cellview(index).cell_name = cell_name
    view.clear_layers()

    # Hide the dot that KLayout puts at each text origin in the frame colour
    view.insert_layer(view.end_layers(), layer_node(lay, LEGEND_TEXT, TEXT, 1, BACKGROUND))
    for number, datatype in LABEL_LAYERS:
        view.insert_layer(view.end_layers(), layer_node(lay, f"{number}/{datatype}@1", TEXT, 1, BACKGROUND))
    view.insert_layer(view.end_layers(), layer_node(lay, LEGEND_BAR, TEXT, 0))
    for name, number, datatype, colour, stipple in LAYERS:
        view.insert_layer(view.end_layers(), layer_node(lay, f"{number}/{datatype}@1", colour, stipple))
    view.max_hier()

    # Render
    log(f"rendering {width} x {height} px at {scale:.4g} px/um, scale bar {um_text(bar_um)}")
    pixels = view.get_pixels_with_options(width, height, 1, 1, 1.0, target)
    png = bytes(pixels.to_png_data())
    view._destroy()
    return add_text(png, {"Software": PROGRAM, "Comment": f"layout of cell {cell_name} from {Path(gds).name}"})


def add_text(png, texts):
    """Put tEXt chunks right after the IHDR chunk of a PNG."""
    if png[:8] != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        raise RenderError("KLayout gave no PNG data")
    end = 8 + 12 + struct.unpack(">I", png[8:12])[0]
    chunks = b""
    for key, text in texts.items():
        data = key.encode("latin-1") + b"\0" + text.encode("latin-1")
        chunks += struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))
    return png[:end] + chunks + png[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Draw one cell of a GDS file as a PNG picture.")
    parser.add_argument("--gds", required=True, type=Path, help="GDS file")
    parser.add_argument("--cell", required=True, help="cell to draw")
    parser.add_argument("--out", required=True, type=Path, help="PNG file to write")
    parser.add_argument("--width", type=int, default=1200, help="picture width in px (default 1200)")
    args = parser.parse_args(argv)

    try:
        png = draw(args.gds, args.cell, args.width, log=lambda line: print(line, flush=True))
    except RenderError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2

    # Write the picture
    try:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_bytes(png)
    except OSError as exc:
        print(f"error: cannot write {args.out}: {exc}", file=sys.stderr)
        return 2
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
