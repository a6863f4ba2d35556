# Shared test helpers

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tutbrick import tech, xschem
from tutbrick.primitives.base import ParameterError

RCFILE = os.path.join(os.path.dirname(__file__), "..", "xschem", "xschemrc")


@pytest.fixture
def refused():
    """Build with a changed parameter, expect a refusal and check its words."""
    def check(build, change, words):
        print(f"refusing {change}")
        with pytest.raises(ParameterError) as caught:
            build(**change)
        print(caught.value)
        for word in words:
            assert word in str(caught.value)
    return check


@pytest.fixture
def netlist_cell(tmp_path):
    """Netlist a cell's schematic with xschem, its primitives' views beside it, and return the text."""
    def write(cell):
        for primitive in cell.primitives:
            (tmp_path / f"{primitive.name}.sch").write_text(primitive.schematic())
            (tmp_path / f"{primitive.name}.sym").write_text(primitive.symbol())
        (tmp_path / f"{cell.name}.sch").write_text(cell.schematic())

        # put tmp_path first, ahead of any built symbols of the same name
        rcfile = tmp_path / "xschemrc"
        rcfile.write_text(f"source {os.path.abspath(RCFILE)}\nset XSCHEM_LIBRARY_PATH {tmp_path}:$XSCHEM_LIBRARY_PATH\n")
        path = xschem.netlist(str(tmp_path / f"{cell.name}.sch"), str(tmp_path), str(rcfile),
                              str(tmp_path / "xschem.log"))
        text = open(path).read()
        print(text)
        return text
    return write


@pytest.fixture
def farthest_from_taps():
    """Largest distance from diffusion to a tap contact of the other polarity, in nm.

    Distances are in the square metric of Magic's grow, as LU.2 and LU.3 measure them. Each
    diffusion rectangle is sampled at its edges, its centre and about 40 steps a side.
    """
    pairs = (("ndiff", "psubdiffcont"), ("pdiff", "nsubdiffcont"))

    def samples(low, high):
        step = max(tech.GRID, (high - low) // 40 // tech.GRID * tech.GRID)
        return sorted({*range(low, high, step), tech.snap_down((low + high) // 2), high})

    def measure(shapes):
        worst = 0
        for diffusion, contact in pairs:
            contacts = [rect for layer, rect in shapes.paints if layer == contact]
            for rect in (rect for layer, rect in shapes.paints if layer == diffusion):
                if not contacts:
                    return float("inf")
                for x in samples(rect.x0, rect.x1):
                    for y in samples(rect.y0, rect.y1):
                        worst = max(worst, min(max(tap.x0 - x, x - tap.x1, tap.y0 - y, y - tap.y1, 0)
                                               for tap in contacts))
        return worst
    return measure


@pytest.fixture
def ngspice():
    """Run a deck in batch on one thread, in its own folder, and return its "name = number" lines and output."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on the path"

    def run(deck, timeout=300):
        deck = Path(deck)

        # take the kit's start-up lines, as signoff does, so that nf picks the same model bins
        spinit = Path(tech.pdk_root()) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
        assert spinit.is_file(), f"the kit's ngspice start-up file {spinit} is missing"
        shutil.copyfile(spinit, deck.parent / ".spiceinit")
        print(f"simulating {deck} in ngspice")
        result = subprocess.run([program, "-b", deck.name], capture_output=True, text=True, timeout=timeout,
                                cwd=deck.parent, env={**os.environ, "SPICE_NO_THREADS": "1", "OMP_NUM_THREADS": "1"})
        printed = {name: float(value) for name, value in
                   re.findall(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", result.stdout, re.MULTILINE)}
        return printed, result.stdout + result.stderr
    return run
