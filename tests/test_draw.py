# Drawing a user's cells

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from tutbrick import build, views
from tutbrick.blocks.assembly import pair_in_ring
from tutbrick.primitives.diffpair import DiffPair
from tutbrick.primitives.mosfet import Mosfet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAMES = ("my_pair", "my_ladder")


def command(args, cwd, env=None, timeout=120):
    """Run python3 -m tutbrick with this checkout first on the path, and print what it said."""
    environment = {**os.environ, "PYTHONPATH": str(ROOT), **(env or {})}
    print(f"running python3 -m tutbrick {' '.join(args)} in {cwd}", flush=True)
    result = subprocess.run([sys.executable, "-m", "tutbrick", *args], cwd=cwd, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    print(result.stdout + result.stderr)
    return result


def quick_start():
    """The README's quick start: its Python file and its shell lines."""
    text = (ROOT / "README.md").read_text()
    section = text[text.index("## Quick start"):]
    section = section[:section.index("\n## ", 1)]
    python = re.findall(r"```python\n(.*?)```", section, re.DOTALL)
    shell = re.findall(r"```sh\n(.*?)```", section, re.DOTALL)
    return python, shell


def differences(first, second, cell):
    """Layers on which two GDS files of one cell differ, compared with KLayout one layer at a time."""
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    assert layouts[0].dbu == layouts[1].dbu
    layers = sorted({(info.layer, info.datatype) for layout in layouts
                     for info in (layout.get_info(index) for index in layout.layer_indexes())})

    # compare the shapes by XOR and the labels as text
    found = {}
    for layer, datatype in layers:
        regions, labels = [], []
        for layout in layouts:
            index = layout.find_layer(layer, datatype)
            if index is None:
                regions.append(db.Region())
                labels.append([])
                continue
            top = layout.cell(cell)
            regions.append(db.Region(top.begin_shapes_rec(index)))
            labels.append(sorted((text.string, text.x, text.y) for text in db.Texts(top.begin_shapes_rec(index)).each()))
        xor = regions[0] ^ regions[1]
        print(f"{cell} layer {layer}/{datatype}: {regions[0].count()} and {regions[1].count()} polygons, "
              f"XOR area {xor.area()}, {len(labels[0])} and {len(labels[1])} labels")
        if not xor.is_empty() or labels[0] != labels[1]:
            found[(layer, datatype)] = xor.area()
    assert len(layers) > 5, f"{first} and {second} hold only {len(layers)} layers"
    return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The README's quick start, run in an empty folder with an empty HOME."""
    folder = tmp_path_factory.mktemp("quick_start")
    home = tmp_path_factory.mktemp("home")
    python, shell = quick_start()
    assert len(python) == 1 and shell, "the README's quick start holds no Python file or no shell lines"
    (folder / "my_cells.py").write_text(python[0])

    print(f"running the quick start's shell lines in {folder}", flush=True)
    started = time.monotonic()
    result = subprocess.run(["bash", "-e", "-c", "\n".join(shell)], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "PYTHONPATH": str(ROOT), "HOME": str(home)})
    print(result.stdout + result.stderr)
    print(f"quick start took {time.monotonic() - started:.1f} s")
    assert result.returncode == 0, "the README's quick start failed"
    return folder


def test_readme_quick_start_is_the_case_file():
    print("comparing the README's quick start with tests/cases/my_cells.py")
    python, shell = quick_start()
    assert python == [(CASES / "my_cells.py").read_text()]
    assert any("python3 -m tutbrick draw my_cells:cells --out out" in block for block in shell)


def test_quick_start_draws_gds_symbols_and_netlists(drawn):
    for name in NAMES:
        for path in (f"gds/{name}.gds", f"mag/{name}.mag", f"xschem/{name}.sym", f"xschem/{name}.sch",
                     f"netlist/{name}.spice"):
            print(f"looking for out/{path}")
            assert (drawn / "out" / path).stat().st_size > 0, path
        netlist = (drawn / "out" / "netlist" / f"{name}.spice").read_text()
        assert f".subckt {name} " in netlist and "sky130_fd_pr__" in netlist

    # the user's own schematic, with the pair placed in it
    top = (drawn / "out" / "netlist" / "top.spice").read_text()
    print(top)
    assert re.search(r"^x1 \S+ \S+ \S+ \S+ \S+ \S+ my_pair$", top, re.MULTILINE)
    assert ".subckt my_pair_dp " in top and "sky130_fd_pr__nfet_01v8_lvt" in top


def test_command_gds_equals_the_makefile_gds(drawn, tmp_path):
    """Draw the quick start's cells through the Makefile's rules in a copy of the project, and compare."""
    copy = tmp_path / "project"
    print(f"copying the project's build inputs to {copy}", flush=True)
    ignored = shutil.ignore_patterns("__pycache__", "*.pyc")
    for folder in ("tutbrick", "design", "xschem", "scripts"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=ignored)
    shutil.copy2(ROOT / "Makefile", copy / "Makefile")

    # write the views as the Makefile's views rule does, for these two cells
    sys.path.insert(0, str(CASES))
    try:
        import my_cells
    finally:
        sys.path.remove(str(CASES))
    build.views(str(copy / "build"), my_cells.cells())
    (copy / "build" / "views.stamp").touch()

    targets = [f"build/gds/{name}.gds" for name in NAMES] + [f"build/netlist/{name}.spice" for name in NAMES]
    print(f"running make {' '.join(targets)}", flush=True)
    result = subprocess.run(["make", *targets], cwd=copy, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "PYTHONPATH": str(copy)})
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "make failed on the copy"
    assert "tutbrick.build views" not in result.stdout, "make rewrote every view"

    for name in NAMES:
        assert differences(drawn / "out" / "gds" / f"{name}.gds", copy / "build" / "gds" / f"{name}.gds", name) == {}

        # the netlists, without the comments that name their folders
        texts = [[line for line in path.read_text().splitlines() if not line.startswith("**")]
                 for path in (drawn / "out" / "netlist" / f"{name}.spice", copy / "build" / "netlist" / f"{name}.spice")]
        assert texts[0] == texts[1], name


def test_xschemrc_names_the_kit_and_the_folder(tmp_path):
    result = command(["xschemrc", "--out", str(tmp_path / "out")], tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[1] == "source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc"
    assert result.stdout.splitlines()[3] == f"append XSCHEM_LIBRARY_PATH :{tmp_path}/out/xschem"


def test_a_primitive_is_drawn_alone(tmp_path):
    print("drawing a single MOSFET through the Python entry point")
    files = views.draw(Mosfet(name="my_fet_m", w=1000, fingers=2), str(tmp_path))
    assert os.path.getsize(files.gds) > 0
    assert ".subckt my_fet_m d g s b" in open(files.netlist).read()


# bad input to the command: target, words of the message
BAD = {
    "unknown module": ("no_such_cells:cells", "no module no_such_cells found"),
    "file for a module": ("my_cells.py:cells", "name its module without .py, as in my_cells:cells"),
    "no colon": ("my_cells", "is not MODULE:FUNCTION"),
    "unknown function": ("my_cells:no_such_function", "has no function no_such_function; its functions: cells"),
    "not callable": ("bad_cells:not_a_function", "bad_cells:not_a_function is int 7, not a function"),
    "not a cell": ("bad_cells:text", "bad_cells:text returned str 'my_pair', which is not a cell"),
    "not a cell in a list": ("bad_cells:mixed", "int 42 as item 2 of 2, which is not a cell"),
    "empty list": ("bad_cells:empty", "returned an empty list"),
    "two cells of one name": ("bad_cells:twins", "two cells named 'my_fet' (items 1 and 2)"),
    "two parts of one name": ("bad_cells:clashing", "second and first hold two different parts named 'shared_m'"),
    "two parts of one name in a cell": ("bad_cells:clashing_inside", "both holds two different parts named 'shared_m'"),
    "a part named as a cell": ("bad_cells:shadowing", "first holds a part named 'first_m' that differs from the cell first_m"),
    "refused parameter": ("bad_cells:refused", "raised ParameterError: w = 10 nm"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_fails_before_anything_is_written(tmp_path, case):
    target, words = BAD[case]
    result = command(["draw", target, "--out", str(tmp_path / "out")], CASES)
    assert result.returncode == 1
    assert words in result.stderr
    assert result.stderr.startswith("draw: ")
    assert not (tmp_path / "out").exists()


def test_folder_that_cannot_be_written(tmp_path):
    (tmp_path / "taken").write_text("a file where the folder should be\n")
    result = command(["draw", "my_cells:cells", "--out", str(tmp_path / "taken" / "out")], CASES)
    assert result.returncode == 1
    assert f"cannot write into the folder {tmp_path / 'taken' / 'out'}" in result.stderr
    assert not list((tmp_path).glob("**/*.gds"))


def small_cell():
    return pair_in_ring("small_pair", DiffPair(name="small_pair_dp", w=1500, l=150, fingers=4, pattern="abba"), "ptap")


def test_missing_tool_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(views.DrawError, match="magic is not on the path") as caught:
        views.draw(small_cell(), str(tmp_path / "out"))
    print(caught.value)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("root, words", [("", "PDK_ROOT is not set"),
                                         ("empty", "the kit's start-up file for magic")])
def test_missing_kit_is_named(tmp_path, monkeypatch, root, words):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / root) if root else "")
    with pytest.raises(views.DrawError, match=words) as caught:
        views.draw(small_cell(), str(tmp_path / "out"))
    print(caught.value)
    assert not (tmp_path / "out").exists()


def test_magic_error_leaves_no_gds(tmp_path):
    folder = str(tmp_path / "out")
    files = views.draw(small_cell(), folder)
    print("planting a command that Magic does not know before the save")
    text = open(files.tcl).read().replace("select top cell", "no_such_command\nselect top cell")
    open(files.tcl, "w").write(text)
    with pytest.raises(views.DrawError, match='magic stopped on small_pair.tcl: Error parsing "small_pair.tcl"') as caught:
        views.layout("small_pair", folder)
    print(caught.value)
    assert files.magic_log in str(caught.value)
    assert not os.path.exists(files.gds)


def test_xschem_missing_symbol_leaves_no_netlist(tmp_path):
    folder = str(tmp_path / "out")
    files = views.draw(small_cell(), folder)
    print("removing the pair's symbol")
    os.remove(os.path.join(folder, "xschem", "small_pair_dp.sym"))
    with pytest.raises(views.DrawError, match="found no symbol for an instance") as caught:
        views.netlist("small_pair", folder, os.path.join(folder, "xschemrc"))
    print(caught.value)
    assert not os.path.exists(files.netlist)


def test_write_removes_what_the_last_drawing_left(tmp_path):
    folder = str(tmp_path / "out")
    files = views.draw(small_cell(), folder)
    print("writing the views again, without drawing")
    views.write(small_cell(), folder)
    assert os.path.exists(files.tcl)
    assert not os.path.exists(files.gds) and not os.path.exists(files.netlist)


def test_makefile_runs_the_command():
    text = (ROOT / "Makefile").read_text()
    print("reading the Makefile's layout, netlist and bench rules")
    for line in ("$(PYTHON) -m tutbrick layout $* --out build",
                 "$(PYTHON) -m tutbrick netlist $* --out build --rcfile xschem/xschemrc",
                 "$(PYTHON) -m tutbrick bench $< --out build --rcfile xschem/xschemrc"):
        assert f"\t{line}\n" in text
    assert "python -c" not in text and "$(PYTHON) -c \"from tutbrick" not in text and "magic -dnull" not in text

