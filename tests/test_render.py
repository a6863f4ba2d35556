# Layout picture tests

import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from tutbrick import render

REPO = Path(__file__).resolve().parents[1]
COLOURS = {name: colour for name, _, _, colour, _ in render.LAYERS}
WIDTH = 400

# two blocks side by side, licon (solid) on the left and met1 (hatched) on the right
LICON = db.DBox(0, 0, 4, 4)
MET1 = db.DBox(6, 0, 10, 4)


@pytest.fixture
def blocks(tmp_path):
    """Write a GDS holding the cell "blocks" and give its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("blocks")
    cell.shapes(layout.layer(66, 44)).insert(LICON)
    cell.shapes(layout.layer(68, 20)).insert(MET1)
    path = tmp_path / "blocks.gds"
    layout.write(str(path))
    return path


def run(*args):
    command = [sys.executable, "-m", "tutbrick.render", *map(str, args)]
    print(f"\n--- {' '.join(command[1:])}")
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def to_pixel(x, y):
    """Pixel of a point of "blocks", placed as the renderer places it."""
    scale = (WIDTH - 2 * render.PAD) / 10
    return round(WIDTH / 2 + (x - 5) * scale), round(render.PAD + (4 - y) * scale)


def colour(pixels, x, y):
    return pixels.pixel(*to_pixel(x, y)) & 0xffffff


def text_chunks(png):
    texts, position = {}, 8
    while position < len(png):
        length, kind = struct.unpack(">I4s", png[position:position + 8])
        data = png[position + 8:position + 8 + length]
        assert struct.unpack(">I", png[position + 8 + length:position + 12 + length])[0] == zlib.crc32(kind + data)
        if kind == b"tEXt":
            key, text = data.split(b"\0", 1)
            texts[key.decode()] = text.decode("latin-1")
        position += 12 + length
    return texts


# Picture

def test_picture(blocks, tmp_path):
    out = tmp_path / "images" / "blocks.png"
    result = run("--gds", blocks, "--cell", "blocks", "--out", out, "--width", WIDTH)
    assert result.returncode == 0
    pixels = lay.PixelBuffer.read_png(str(out))
    print(f"picture {pixels.width()} x {pixels.height()} px")
    assert pixels.width() == WIDTH

    # solid licon at its centre and near a corner
    for x, y in ((2, 2), (0.5, 3.5)):
        assert colour(pixels, x, y) == COLOURS["licon"], (x, y)

    # hatched met1: its colour or the background, and both present
    seen = set()
    centre_x, centre_y = to_pixel(8, 2)
    for dx in range(-6, 7):
        for dy in range(-6, 7):
            seen.add(pixels.pixel(centre_x + dx, centre_y + dy) & 0xffffff)
    print(f"met1 window colours {sorted(f'{c:06x}' for c in seen)}")
    assert seen == {COLOURS["met1"], render.BACKGROUND}

    # background between the blocks and in the corner
    assert colour(pixels, 5, 2) == render.BACKGROUND
    assert pixels.pixel(2, 2) & 0xffffff == render.BACKGROUND


def test_picture_names_its_generator(blocks, tmp_path):
    out = tmp_path / "blocks.png"
    assert run("--gds", blocks, "--cell", "blocks", "--out", out, "--width", WIDTH).returncode == 0
    texts = text_chunks(out.read_bytes())
    print(texts)
    assert texts["Software"] == "python3 -m tutbrick.render"
    assert texts["Comment"] == "layout of cell blocks from blocks.gds"


def test_same_gds_gives_same_bytes(blocks, tmp_path):
    pictures = [tmp_path / "first.png", tmp_path / "second.png"]
    for out in pictures:
        assert run("--gds", blocks, "--cell", "blocks", "--out", out, "--width", WIDTH).returncode == 0
    assert pictures[0].read_bytes() == pictures[1].read_bytes()


def test_scale_bar_steps():
    for span, bar in ((9.99, 1), (10, 2), (25, 5), (49.9, 5), (50, 10), (0.5, 0.1)):
        print(f"span {span} um, bar {render.scale_bar(span)} um")
        assert render.scale_bar(span) == pytest.approx(bar)


# Refusals

def refused(result, out, words):
    assert result.returncode != 0
    assert words in result.stderr
    assert not out.exists()


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "none.png"
    refused(run("--gds", tmp_path / "none.gds", "--cell", "blocks", "--out", out), out, "not found")


def test_missing_cell_fails(blocks, tmp_path):
    out = tmp_path / "chopper.png"
    refused(run("--gds", blocks, "--cell", "chopper", "--out", out), out, "cell chopper not found")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no layout\n")
    out = tmp_path / "garbled.png"
    refused(run("--gds", garbled, "--cell", "blocks", "--out", out), out, "is not a GDS file")


def test_cut_gds_fails(blocks, tmp_path):
    cut = tmp_path / "cut.gds"
    cut.write_bytes(blocks.read_bytes()[:-40])
    out = tmp_path / "cut.png"
    refused(run("--gds", cut, "--cell", "blocks", "--out", out), out, "cannot be read")


def test_cell_without_drawing_layers_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("boundary").shapes(layout.layer(236, 0)).insert(db.DBox(0, 0, 4, 4))
    gds = tmp_path / "boundary.gds"
    layout.write(str(gds))
    out = tmp_path / "boundary.png"
    refused(run("--gds", gds, "--cell", "boundary", "--out", out), out, "no shapes on the sky130 drawing layers")


def test_missing_klayout_fails(blocks, tmp_path):
    out = tmp_path / "blocks.png"
    hide = ("import sys; sys.modules['klayout'] = None; from tutbrick import render; "
            f"sys.exit(render.main(['--gds', '{blocks}', '--cell', 'blocks', '--out', '{out}']))")
    result = subprocess.run([sys.executable, "-c", hide], cwd=REPO, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    refused(result, out, "klayout Python module is missing")


def test_narrow_width_fails(blocks, tmp_path):
    out = tmp_path / "narrow.png"
    refused(run("--gds", blocks, "--cell", "blocks", "--out", out, "--width", 199), out, "below 200 px")
