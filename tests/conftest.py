# Shared test helpers

import os

import pytest

from tutbrick import xschem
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
