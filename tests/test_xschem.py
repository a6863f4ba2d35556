# Schematic writer

import os
import re

import pytest

from tutbrick import xschem

RCFILE = os.path.join(os.path.dirname(__file__), "..", "xschem", "xschemrc")


def netlisted(tmp_path, devices):
    """Netlist a schematic of kit devices with xschem and return its instance lines."""
    schematic = tmp_path / "probe.sch"
    schematic.write_text(xschem.schematic(("a", "b", "c", "d"), devices, [], "tests.test_xschem"))
    path = xschem.netlist(str(schematic), str(tmp_path), RCFILE, str(tmp_path / "xschem.log"))
    lines = open(path).read().splitlines()
    print("\n".join(lines))
    return {line.split()[0]: line.split() for line in lines if re.match(r"X\w+ ", line)}


@pytest.mark.parametrize("flavour", ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"])
def test_mos_pins_land_on_their_nets(tmp_path, flavour):
    print(f"netlisting one {flavour}")
    lines = netlisted(tmp_path, [("M1", flavour, "a", "b", "c", "d", 2000, 500, 2)])
    assert lines["XM1"][1:6] == ["a", "b", "c", "d", f"sky130_fd_pr__{flavour}"]


def test_resistor_and_capacitor_pins(tmp_path):
    print("netlisting a res_high_po unit and a MIM capacitor")
    lines = netlisted(tmp_path, [("R1", "res_high_po_1p41", "a", "b", "d", 42350),
                                 ("C1", "cap_mim_m3_1", "c", "d", 11000, 11000)])
    assert sorted(lines["XR1"][1:3]) == ["a", "b"] and lines["XR1"][3] == "d"
    assert lines["XR1"][4] == "sky130_fd_pr__res_high_po_1p41" and "L=42.35" in lines["XR1"]
    assert lines["XC1"][1:4] == ["c", "d", "sky130_fd_pr__cap_mim_m3_1"]


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="neither"):
        xschem.kit_instance(("X1", "nokit_res", "a", "b"))
