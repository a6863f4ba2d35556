# Layouts against the base of the assembly's move

import os
import subprocess
import tarfile
from pathlib import Path

import klayout.db as db
import pytest

from tutbrick import magic

ROOT = Path(__file__).resolve().parent.parent

# Moving the assembly out of tutbrick/cells.py into tutbrick/blocks must leave
# every drawn cell as it was at this commit. Move BASE on to the commit before
# a change that is meant to alter a layout.
BASE = "e7800fd"


def layer_indexes(layout):
    return {(layout.get_info(index).layer, layout.get_info(index).datatype): index
            for index in layout.layer_indexes()}


def read_cell(path, cell):
    """A GDS file's layout and its cell of this name; a missing file, garbled file or cell raises."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path} has no cell {cell}")
    return layout, top


def gds_differences(before, after, cell):
    """Each GDS layer of cell whose shapes (XOR not empty) or texts differ between two files."""
    found = []
    read = [read_cell(path, cell) for path in (before, after)]
    if read[0][0].dbu != read[1][0].dbu:
        return [f"database unit {read[0][0].dbu} against {read[1][0].dbu}"]
    indexes = [layer_indexes(layout) for layout, _ in read]
    for key in sorted(set(indexes[0]) | set(indexes[1])):
        regions, texts = [], []
        for (layout, top), index in zip(read, (indexes[0].get(key), indexes[1].get(key))):
            if index is None:
                regions.append(db.Region())
                texts.append(set())
                continue
            regions.append(db.Region(top.begin_shapes_rec(index)))
            texts.append({(text.string, text.x, text.y) for text in db.Texts(top.begin_shapes_rec(index)).each()})
        xor = regions[0] ^ regions[1]
        if not xor.is_empty():
            found.append(f"layer {key[0]}/{key[1]}: XOR of {xor.area()} dbu2")
        if texts[0] != texts[1]:
            found.append(f"layer {key[0]}/{key[1]}: texts {sorted(texts[0] ^ texts[1])}")
    return found


def draw(cells, path):
    """Write a GDS file of cells, each {(layer, datatype): [box or (text, x, y)]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, layers in cells.items():
        cell = layout.create_cell(name)
        for (layer, datatype), shapes in layers.items():
            index = layout.layer(layer, datatype)
            for shape in shapes:
                if isinstance(shape[0], str):
                    cell.shapes(index).insert(db.Text(shape[0], db.Trans(shape[1], shape[2])))
                else:
                    cell.shapes(index).insert(db.Box(*shape))
    layout.write(str(path))
    return path


# The comparison on hand-made files

PLAIN = {(68, 20): [(0, 0, 1000, 500), (2000, 0, 2500, 500)], (68, 5): [("a", 250, 250)]}


def test_same_files_compare_equal(tmp_path):
    before = draw({"top": PLAIN}, tmp_path / "before.gds")
    after = draw({"top": dict(PLAIN)}, tmp_path / "after.gds")
    found = gds_differences(before, after, "top")
    print(f"differences: {found}")
    assert found == []


def test_split_box_compares_equal(tmp_path):
    before = draw({"top": PLAIN}, tmp_path / "before.gds")
    split = {(68, 20): [(0, 0, 500, 500), (500, 0, 1000, 500), (2000, 0, 2500, 500)], (68, 5): [("a", 250, 250)]}
    after = draw({"top": split}, tmp_path / "after.gds")
    assert gds_differences(before, after, "top") == []


@pytest.mark.parametrize("changed, words", [
    ({(68, 20): [(0, 0, 1005, 500), (2000, 0, 2500, 500)], (68, 5): [("a", 250, 250)]}, ["68/20", "XOR of 2500"]),
    ({(68, 20): [(0, 0, 1000, 500)], (68, 5): [("a", 250, 250)]}, ["68/20", "XOR of 250000"]),
    ({(68, 20): PLAIN[(68, 20)], (68, 5): [("a", 255, 250)]}, ["68/5", "texts"]),
    ({(68, 20): PLAIN[(68, 20)], (68, 5): [("b", 250, 250)]}, ["68/5", "texts"]),
    ({(68, 20): PLAIN[(68, 20)], (68, 5): [("a", 250, 250)], (69, 20): [(0, 0, 300, 300)]}, ["69/20"]),
])
def test_changes_are_found_both_ways(tmp_path, changed, words):
    plain = draw({"top": PLAIN}, tmp_path / "plain.gds")
    other = draw({"top": changed}, tmp_path / "changed.gds")
    for before, after in ((plain, other), (other, plain)):
        found = gds_differences(before, after, "top")
        print(f"{before.name} against {after.name}: {found}")
        assert len(found) == 1
        assert all(word in found[0] for word in words)


def test_missing_or_garbled_input_raises(tmp_path):
    plain = draw({"top": PLAIN}, tmp_path / "plain.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream\n")
    with pytest.raises(FileNotFoundError):
        gds_differences(plain, tmp_path / "absent.gds", "top")
    with pytest.raises(RuntimeError):
        gds_differences(garbled, plain, "top")
    with pytest.raises(ValueError, match="no cell other"):
        gds_differences(plain, plain, "other")


# Every drawn cell against the base

def views(source, out):
    """Write every view with the sources under source, and draw every cell's GDS with Magic."""
    subprocess.run(["python3", "-m", "tutbrick.build", "views", "--out", str(out)], cwd=source, check=True,
                   stdout=subprocess.DEVNULL, env={key: value for key, value in os.environ.items()
                                                   if key != "PYTHONPATH"})
    (out / "gds").mkdir()
    scripts = sorted((out / "mag").glob("*.tcl"))
    for script in scripts:
        magic.run(script.name, str(out / "mag"), str(out / f"magic_{script.stem}.log"))
    return [script.stem for script in scripts]


def comparable(path):
    """A view's text without its generator's name."""
    return [line for line in path.read_text().splitlines() if "Generated by" not in line]


def test_layouts_match_base(tmp_path):
    source = tmp_path / "base"
    source.mkdir()
    archive = subprocess.run(["git", "archive", BASE, "tutbrick", "design"], cwd=ROOT, capture_output=True)
    assert archive.returncode == 0, f"git archive {BASE} failed: {archive.stderr.decode()}"
    (tmp_path / "base.tar").write_bytes(archive.stdout)
    with tarfile.open(tmp_path / "base.tar") as tar:
        tar.extractall(source, filter="data")

    print(f"drawing every cell at {BASE} and now")
    before = views(source, tmp_path / "before")
    after = views(ROOT, tmp_path / "after")
    assert before == after

    # the Magic scripts exactly, the schematics and symbols but for their generators
    for folder, pattern in (("mag", "*.tcl"), ("primitives", "*.tcl"), ("xschem", "*.s*")):
        names = sorted(path.name for path in (tmp_path / "before" / folder).glob(pattern))
        assert names == sorted(path.name for path in (tmp_path / "after" / folder).glob(pattern))
        for name in names:
            old, new = tmp_path / "before" / folder / name, tmp_path / "after" / folder / name
            if folder == "xschem":
                assert comparable(old) == comparable(new), f"{folder}/{name} differs"
            else:
                assert old.read_text() == new.read_text(), f"{folder}/{name} differs"
        print(f"{folder}: {len(names)} files the same")

    # every layer of every cell's GDS
    for cell in after:
        found = gds_differences(tmp_path / "before" / "gds" / f"{cell}.gds", tmp_path / "after" / "gds" / f"{cell}.gds",
                                cell)
        print(f"{cell}: {'; '.join(found) or 'every layer the same'}")
        assert found == []
