# View writer for the build

import argparse
import os
import sys
import tomllib

from . import design as designs, views as drawing
from .blocks.chopamp import blocks
from .cells import DRAWN_BLOCKS, all_cells


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def views(out, cells=None):
    """Write every cell's Magic Tcl, symbol and schematic, and the views of its parts.

    The cells go through the same writer as a user's cells. The schematic-only
    cells get a schematic and a symbol, and so do their parts. A test may give
    its own cells in place of the signed-off ones.
    """
    design = designs.load()
    cells = all_cells(design) if cells is None else cells
    drawing.write(cells, out, generator="tutbrick.build")
    written = {cell.name for cell in cells} | {part.name for cell in cells for part in drawing.parts(cell)}

    for block in blocks(design):
        print(f"views: {block.name}, schematic only", flush=True)
        for note in block.notes:
            print(f"note: {note}", flush=True)
        for part in [block] + block.primitives:
            if part.name not in written:
                write(os.path.join(out, "xschem", f"{part.name}.sch"), part.schematic())
                write(os.path.join(out, "xschem", f"{part.name}.sym"), part.symbol())
                written.add(part.name)


def listed(path):
    """Cells named in an own check's list, in order, once each."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    cells = [entry["cell"] for entries in data.values() for entry in entries]
    if not cells:
        raise SystemExit(f"{path} lists no cell")
    return list(dict.fromkeys(cells))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tutbrick.build")
    parser.add_argument("action", choices=["views", "list", "schematics", "listed"])
    parser.add_argument("--out", default="build")
    parser.add_argument("--file", help="with listed: the own check's list")
    args = parser.parse_args(argv)
    if args.action == "list":
        print(" ".join([cell.name for cell in all_cells(blocks=False)] + [name for name, _ in DRAWN_BLOCKS]))
    elif args.action == "schematics":
        print(" ".join(block.name for block in blocks()))
    elif args.action == "listed":
        print(" ".join(listed(args.file)))
    else:
        views(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
