# MIM capacitor array

import math
import os
import random
import re
import shutil
import subprocess

import pytest

from tutbrick import tech, xschem
from tutbrick.cells import mimcap_cells
from tutbrick.primitives import mimcap
from tutbrick.primitives.base import ParameterError
from tutbrick.primitives.mimcap import MimCap


def array(**change):
    values = dict(name="mc", w=5000, l=5000, groups={"ca": 2, "cb": 2})
    values.update(change)
    return MimCap(**values)


# Refusals

@pytest.mark.parametrize("change, words", [
    ({"w": 1995}, ["w = 1995 nm", "out of range", "2.000 um to 30.000 um", "capm.1"]),
    ({"w": 30005}, ["w = 30005 nm", "2.000 um to 30.000 um"]),
    ({"w": 5002}, ["w = 5002 nm", "off the 5 nm grid"]),
    ({"w": 5.0}, ["w = 5.0 (float)", "whole nanometres"]),
    ({"w": True}, ["w = True (bool)", "whole nanometres"]),
    ({"l": 1000}, ["l = 1000 nm", "2.000 um to 30.000 um"]),
    ({"l": "5000"}, ["l = '5000' (str)", "whole nanometres"]),
    ({"l": 30500}, ["l = 30500 nm", "out of range"]),
    ({"model": "nokit_cap_mim"}, ["model = 'nokit_cap_mim' (str)", "cap_mim_m3_1"]),
    ({"model": None}, ["model = None (NoneType)", "cap_mim_m3_1"]),
    ({"groups": {"ca": 0, "cb": 0}}, ["groups['ca'] = 0", "from 1 to 32"]),
    ({"groups": {"ca": 3, "cb": 3}}, ["groups['ca'] = 3", "even count from 2 to 32", "centre"]),
    ({"groups": {"ca": 34, "cb": 34}}, ["groups['ca'] = 34", "from 1 to 32"]),
    ({"groups": {"ca": "4", "cb": "4"}}, ["groups['ca'] = '4' (str)", "give an int"]),
    ({"groups": {"ca": 2.0, "cb": 2.0}}, ["groups['ca'] = 2.0 (float)", "give an int"]),
    ({"groups": {"ca": 4, "cb": 2}}, ["twins 'ca' and 'cb' have 4 and 2 units", "equal counts"]),
    ({"groups": {"a": 2, "b": 2, "c": 2, "d": 4}}, ["twins 'c' and 'd' have 2 and 4 units"]),
    ({"groups": [("ca", 2), ("ca", 2)]}, ["group name 'ca' is repeated", "each name once"]),
    ({"groups": {"Ca": 2, "cb": 2}}, ["group name = 'Ca' (str)", "lower-case"]),
    ({"groups": {"1a": 2, "cb": 2}}, ["group name = '1a' (str)", "starting with a letter"]),
    ({"groups": {"c-a": 2, "cb": 2}}, ["group name = 'c-a' (str)"]),
    ({"groups": {"": 2, "cb": 2}}, ["group name = '' (str)"]),
    ({"groups": {"a" * 17: 2, "cb": 2}}, ["group name = 'aaaaaaaaaaaaaaaaa' (str)", "1 to 16"]),
    ({"groups": [(None, 2), ("cb", 2)]}, ["group name = None (NoneType)"]),
    ({"groups": {"ca": 2}}, ["has 1 groups", "2 to 8 groups in twin pairs"]),
    ({"groups": {"a": 2, "b": 2, "c": 2}}, ["has 3 groups", "twin pairs"]),
    ({"groups": {f"g{index}": 1 for index in range(10)}}, ["has 10 groups", "2 to 8"]),
    ({"groups": "ca cb"}, ["groups = 'ca cb' (str)", "dict of group name to unit count"]),
    ({"groups": ["ca", "cb"]}, ["groups = ['ca', 'cb'] (list)", "(name, count) pairs"]),
    ({"groups": None}, ["groups = None (NoneType)"]),
    ({"groups": {"a": 20, "b": 20, "c": 14, "d": 14}}, ["give 68 units", "at most 64 in all"]),
])
def test_refuses(refused, change, words):
    refused(array, change, words)


# Edges

@pytest.mark.parametrize("values", [
    dict(w=2000, l=2000, groups={"ca": 1, "cb": 1}),
    dict(w=30000, l=30000, groups={"ca": 1, "cb": 1}),
    dict(w=2000, l=30000, groups={"ca": 2, "cb": 2}),
    dict(w=2005, l=2995, groups={"ca": 2, "cb": 2}),
    dict(w=2000, l=2000, groups={"ca": 32, "cb": 32}),
    dict(w=3000, l=3000, groups={f"g{index}": 1 for index in range(8)}),
    dict(w=3000, l=3000, groups=[("a" * 16, 2), ("b" * 16, 2)]),
])
def test_edges_draw(values):
    print(f"drawing {values}")
    dut = MimCap(name="mc", **values)
    assert len(dut.devices()) == sum(count for _, count in dut.groups)


# Drawn rules, for a sweep of legal sets

def gap(first, second):
    """Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return math.hypot(dx, dy)


def inside(inner, outer, margin=0):
    return (outer.x0 + margin <= inner.x0 and outer.y0 + margin <= inner.y0
            and inner.x1 <= outer.x1 - margin and inner.y1 <= outer.y1 - margin)


def check_drawn(dut):
    rects = {}
    for layer, rect in dut.shapes.paints:
        assert all(tech.on_grid(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1)), (layer, rect)
        rects.setdefault(layer, []).append(rect)
    capms = rects["mimcap"]

    # capm.3 and capm.11: each capm inside one plate, clear of all other metal 3
    for capm in capms:
        around = [rect for rect in rects["metal3"] if inside(capm, rect, tech.M3_ENCLOSE_CAPM)]
        assert len(around) == 1, capm
        for other in rects["metal3"]:
            if other is not around[0]:
                assert gap(capm, other) >= tech.CAPM_M3_SPACE, (capm, other)

    # capm.2b: plates apart
    plates = [rect for rect in rects["metal3"] if any(inside(capm, rect) for capm in capms)]
    for index, plate in enumerate(plates):
        for other in plates[index + 1:]:
            assert gap(plate, other) >= tech.CAPM_PLATE_SPACE

    # capm.4 and capm.8: contacts inside, via2 outside the capm
    for contact in rects["mimcapcontact"]:
        assert any(inside(contact, capm, tech.CAPM_ENCLOSE_VIA3) for capm in capms)
    for cut in rects["via2"]:
        assert all(gap(cut, capm) >= tech.CAPM_VIA2_SPACE + 40 for capm in capms)


def test_random_legal_sets_draw_on_grid():
    chooser = random.Random(20261221)
    drawn = 0
    for _ in range(60):
        pairs = chooser.randint(1, 4)
        groups = {}
        for pair in range(pairs):
            count = chooser.choice([1, 2, 2, 4, 6, 8])
            groups[f"g{2 * pair}"] = count
            groups[f"g{2 * pair + 1}"] = count
        values = dict(w=tech.GRID * chooser.randint(400, 6000), l=tech.GRID * chooser.randint(400, 6000),
                      groups=groups)
        try:
            dut = MimCap(name="mc", **values)
        except ParameterError as caught:
            assert "legal" in str(caught), (values, str(caught))
            continue
        check_drawn(dut)
        drawn += 1
    print(f"{drawn} of 60 drawn and checked")
    assert drawn > 40


@pytest.mark.parametrize("cell", mimcap_cells(), ids=lambda cell: cell.name)
def test_cells_keep_the_rules(cell):
    print(f"checking {cell.name}")
    check_drawn(cell.primitives[0])


# Centroids

def centroid_sums(dut):
    """Per group, the sums of x0 + x1 and of y0 + y1 over its capm rectangles."""
    sums = {}
    for group, capm in dut.units:
        x, y = sums.get(group, (0, 0))
        sums[group] = (x + capm.x0 + capm.x1, y + capm.y0 + capm.y1)
    return sums


@pytest.mark.parametrize("groups", [
    {"ca": 4, "cb": 4},
    {"ca": 2, "cb": 2},
    {"a": 6, "b": 6, "c": 2, "d": 2},
    {"a": 2, "b": 2, "c": 1, "d": 1},
    {"a": 8, "b": 8, "c": 4, "d": 4, "e": 1, "f": 1, "g": 2, "h": 2},
])
def test_twins_share_a_centroid(groups):
    dut = array(w=3005, l=4000, groups=groups)
    sums = centroid_sums(dut)
    box = [capm for _, capm in dut.units]
    middle_x = min(rect.x0 for rect in box) + max(rect.x1 for rect in box)
    middle_y = min(rect.y0 for rect in box) + max(rect.y1 for rect in box)
    names = [name for name, _ in dut.groups]
    for first, second in zip(names[0::2], names[1::2]):
        count = dict(dut.groups)[first]
        print(f"{first} {sums[first]}, {second} {sums[second]}, {count} units each, centre sum {middle_x, middle_y}")
        if count > 1:
            assert sums[first] == sums[second] == (count * middle_x, count * middle_y)
        else:
            # single units sit opposite each other about the centre
            assert (sums[first][0] + sums[second][0], sums[first][1] + sums[second][1]) == (2 * middle_x, 2 * middle_y)
            assert sums[first] != sums[second]


def test_miller_pair_interleaves():
    dut = mimcap_cells()[0].primitives[0]
    print(dut.plan)
    assert dut.plan == [["ca", "cb", "ca", "cb"], ["cb", "ca", "cb", "ca"]]


# Devices and pins

@pytest.mark.parametrize("groups", [{"ca": 4, "cb": 4}, {"x": 1, "y": 1, "p": 2, "q": 2}])
def test_devices_top_plate_first(groups):
    dut = array(w=6000, l=3000, groups=groups)
    devices = dut.devices()
    for name, model, top, bottom, w, l in devices:
        print(name, model, top, bottom, w, l)
        assert model == "cap_mim_m3_1"
        assert top.endswith("_top") and bottom.endswith("_bot") and top[:-4] == bottom[:-4]
        assert (w, l) == (6000, 3000)
    for group, count in dut.groups:
        assert sum(device[2] == f"{group}_top" for device in devices) == count
    assert len({device[0] for device in devices}) == len(devices)

    # the schematic writes the kit's c0 (top plate) first
    attributes, nets = xschem.kit_instance(devices[0])
    assert "W=6 L=3" in attributes and "m=" not in attributes.replace("MF=1", "")
    assert nets[xschem.CAP_PINS["c0"]] == devices[0][2]


def test_pins_and_labels():
    dut = array(groups={"ca": 2, "cb": 2})
    assert dut.pins == ("ca_top", "ca_bot", "cb_top", "cb_bot")
    layers = {label.text: label.layer for label in dut.shapes.labels}
    print(layers)
    assert layers == {"ca_top": "metal4", "ca_bot": "metal3", "cb_top": "metal4", "cb_bot": "metal3"}


# Capacitance at tt: ngspice against the model by hand

NGSPICE = os.path.join("sky130A", "libs.tech", "ngspice")
FREQUENCY = 1e6


def kit_value(relative, name):
    """A .param value from a kit model file, in SI units."""
    with open(os.path.join(tech.pdk_root(), NGSPICE, relative)) as handle:
        found = re.search(rf"\+\s*{name}\s*=\s*([-0-9.e]+)(u?)", handle.read())
    assert found, f"{name} is not in {relative}"
    return float(found.group(1)) * (1e-6 if found.group(2) else 1)


def hand_capacitance(w, l):
    """cap_mim_m3_1 at tt from its area and perimeter terms, w and l in nm, in farads."""
    area = 2.00e-15  # camimc, F/um2
    perimeter = 0.19e-15  # cpmimc, F/um
    shrink = -0.025  # m3_dw, um; tol_m3 is 0 at tt
    wc, lc = w / 1000 + shrink, l / 1000 + shrink
    return area * wc * lc + perimeter * 2 * (wc + lc)


def test_hand_coefficients_are_the_kits():
    assert kit_value("r+c/res_typical__cap_typical__lin.spice", "camimc") == 2.00e-15
    assert kit_value("r+c/res_typical__cap_typical__lin.spice", "cpmimc") == 0.19e-15
    assert kit_value("sky130_fd_pr__model__r+c.model.spice", "m3_dw") == pytest.approx(-0.025e-6)
    assert kit_value("r+c/res_typical__cap_typical.spice", "tol_m3") == 0.0


def test_hand_capacitance_of_one_unit():
    # 10.975 um a side: 240.90 fF of area and 8.34 fF of edge
    assert hand_capacitance(11000, 11000) == pytest.approx(249.242e-15, rel=1e-5)
    assert hand_capacitance(8000, 20000) == pytest.approx(2.00e-15 * 7.975 * 19.975 + 0.38e-15 * 27.95, rel=1e-9)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Capacitance of each net of the Miller pair, and of a lone oblong unit, from ngspice at tt."""
    engine = shutil.which("ngspice")
    assert engine, "ngspice is not on the path"
    folder = tmp_path_factory.mktemp("mimcap_ac")
    miller = mimcap_cells()[0].primitives[0]
    devices = miller.devices() + [("C99", "cap_mim_m3_1", "oblong_top", "oblong_bot", 8000, 20000)]
    nets = sorted({device[2] for device in devices})

    # write the deck as xschem writes the kit's instances
    library = os.path.join(tech.pdk_root(), NGSPICE, "sky130.lib.spice")
    lines = ["* cap_mim_m3_1 at tt", f'.lib "{library}" tt']
    for name, model, top, bottom, w, l in devices:
        lines.append(f"X{name} {top} {bottom} sky130_fd_pr__{model} W={xschem.um(w)} L={xschem.um(l)} MF=1 m=1")
    for net in nets:
        lines.append(f"V{net} {net} 0 dc 0 ac 1")
        lines.append(f"V{net[:-4]}_bot {net[:-4]}_bot 0 dc 0")
    lines += [".control", "ac lin 1 1e6 1e6"]
    for net in nets:
        lines.append(f"print -imag(i(V{net}))/(2*pi*{FREQUENCY:g})")
    lines += [".endc", ".end"]
    deck = folder / "mim.spice"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    # run one thread in batch
    print(f"running {engine} -b {deck}")
    result = subprocess.run([engine, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {net: float(value) for net, value in
              re.findall(r"^-imag\(i\(v(\w+)\)\)\S* = ([-0-9.e+]+)$", result.stdout, re.M)}
    assert sorted(values) == nets, result.stdout[-2000:]
    return miller, values


def test_ngspice_matches_hand_calculation(simulated):
    miller, values = simulated
    for net, value in values.items():
        if net == "oblong_top":
            expected = hand_capacitance(8000, 20000)
        else:
            expected = sum(hand_capacitance(w, l) for _, _, top, _, w, l in miller.devices() if top == net)
        print(f"{net}: ngspice {value * 1e15:.2f} fF, by hand {expected * 1e15:.2f} fF")
        assert value == pytest.approx(expected, rel=0.01)


def test_miller_capacitors_are_four_shipped_units(simulated):
    # the shipped cell: four 13.33 um x 13.33 um units a group, 1.457 pF at tt
    _, values = simulated
    expected = 4 * hand_capacitance(13330, 13330)
    print(f"ca {values['ca_top'] * 1e12:.4f} pF, cb {values['cb_top'] * 1e12:.4f} pF, by hand {expected * 1e12:.4f} pF")
    # approx allows 1e-12 absolute unless told otherwise, a whole picofarad here
    assert values["ca_top"] == pytest.approx(expected, rel=0.02, abs=0)
    assert values["ca_top"] == pytest.approx(values["cb_top"], rel=1e-6, abs=0)
