# Transmission gate and chopper

import random
import re

import pytest

from drawing import corners, rects

from tutbrick import tech
from tutbrick.blocks.assembly import alone, placed
from tutbrick.blocks.chopper import CHOPPER_PINS, chopper_row
from tutbrick.cells import all_cells, tgate_cells
from tutbrick.geometry import Rect, Shapes
from tutbrick.primitives.base import ParameterError
from tutbrick.primitives.tgate import FINGERS_MAX, RAIL, SIDE, TRACK_PITCH, W_MAX, TGate

METALS = {"metal1", "metal2"}


def tgate(**change):
    values = dict(name="tg", flavour="01v8_lvt", w_n=1000, w_p=2000, l_n=150, l_p=350, fingers=1)
    values.update(change)
    return TGate(**values)


# Refused parameters

LATCHUP_LIMIT = f"0.420 um to {W_MAX / 1000:.3f} um"


@pytest.mark.parametrize("change, words", [
    ({"flavour": "nokit"}, ["flavour = 'nokit' (str)", "choose one of 01v8, 01v8_lvt"]),
    ({"flavour": "nfet_01v8"}, ["flavour = 'nfet_01v8' (str)", "01v8, 01v8_lvt"]),
    ({"flavour": None}, ["flavour = None (NoneType)", "01v8, 01v8_lvt"]),
    ({"name": ""}, ["name = '' (str)", "letters, digits and underscores"]),
    ({"name": 7}, ["name = 7 (int)"]),
    ({"w_n": 1000.0}, ["w_n = 1000.0 (float)", "whole nanometres", LATCHUP_LIMIT]),
    ({"w_n": True}, ["w_n = True (bool)", "whole nanometres"]),
    ({"w_n": 1002}, ["w_n = 1002 nm", "off the 5 nm grid", LATCHUP_LIMIT]),
    ({"w_n": 415}, ["w_n = 415 nm", "out of range", LATCHUP_LIMIT, "LU.2"]),
    ({"w_p": "2000"}, ["w_p = '2000' (str)", "whole nanometres", LATCHUP_LIMIT]),
    ({"w_p": 0}, ["w_p = 0 nm", "out of range", "LU.3"]),
    ({"w_p": 2003}, ["w_p = 2003 nm", "off the 5 nm grid"]),
    ({"l_n": 145}, ["l_n = 145 nm", "0.150 um to 100.000 um", "nfet_01v8_lvt"]),
    ({"l_n": 100005}, ["l_n = 100005 nm", "out of range", "0.150 um to 100.000 um"]),
    ({"l_n": 150.0}, ["l_n = 150.0 (float)", "whole nanometres"]),
    ({"l_p": 345}, ["l_p = 345 nm", "0.350 um to 100.000 um", "pfet_01v8_lvt"]),
    ({"l_p": 352}, ["l_p = 352 nm", "off the 5 nm grid"]),
    ({"flavour": "01v8", "l_p": 145}, ["l_p = 145 nm", "0.150 um to 100.000 um", "pfet_01v8"]),
    ({"fingers": 0}, ["fingers = 0 is not legal", "from 1 to 16 for each device"]),
    ({"fingers": FINGERS_MAX + 1}, ["fingers = 17 is not legal", "from 1 to 16"]),
    ({"fingers": 2.0}, ["fingers = 2.0 (float)", "give an int", "from 1 to 16"]),
    ({"fingers": "2"}, ["fingers = '2' (str)", "give an int"]),
    ({"fingers": True}, ["fingers = True (bool)", "give an int"]),
])
def test_tgate_refuses(refused, change, words):
    refused(tgate, change, words)


@pytest.mark.parametrize("flavour, l_n, l_p", [("01v8_lvt", 150, 350), ("01v8", 150, 150)])
def test_lengths_default_to_kit_minimum(flavour, l_n, l_p):
    dut = TGate(name="tg", flavour=flavour)
    print(f"{flavour}: l_n {dut.l_n} nm, l_p {dut.l_p} nm")
    assert (dut.l_n, dut.l_p) == (l_n, l_p)
    assert [device[1] for device in dut.devices()] == [f"nfet_{flavour}", f"pfet_{flavour}"]


# Latch-up edge

def test_widest_finger_by_hand():
    # 15 um from the tap contact's centre, less half the contact, the contact's
    # inner margin in the tap, the rail, the strap and two metal-1 spaces
    contact_edge = 180 + 290 - 60
    device_edge = 480 + 140 + 740 + 140
    reach = 15000 - 85 - (device_edge - contact_edge)
    print(f"widest finger: {reach} nm, generator {W_MAX} nm")
    assert W_MAX == reach == 13825


@pytest.mark.parametrize("width, rule", [("w_n", "LU.2"), ("w_p", "LU.3")])
def test_refuses_widths_past_tap_reach(width, rule):
    print(f"{width} at {W_MAX} and {W_MAX + tech.GRID} nm")
    dut = tgate(**{width: W_MAX})
    assert all(tech.on_grid(value) for value in corners(dut.shapes))
    with pytest.raises(ParameterError) as caught:
        tgate(**{width: W_MAX + tech.GRID})
    print(caught.value)
    for word in (f"{width} = {W_MAX + tech.GRID} nm", f"to {W_MAX / 1000:.3f} um", rule):
        assert word in str(caught.value)


@pytest.mark.parametrize("fingers", [1, 5])
def test_tap_reach_edge_is_tight(fingers, farthest_from_taps):
    dut = tgate(w_n=W_MAX, w_p=W_MAX, fingers=fingers)
    for diffusion in ("ndiff", "pdiff"):
        alone = Shapes()
        alone.paints = [(layer, rect) for layer, rect in dut.shapes.paints if layer != diffusion]
        worst = farthest_from_taps(alone)
        print(f"{fingers} fingers: the other device's diffusion at most {worst} nm from its tap, "
              f"reach {tech.TAP_REACH} nm")
        assert tech.TAP_REACH - tech.GRID < worst <= tech.TAP_REACH


# Drawn on the grid

def random_values(chooser):
    flavour = chooser.choice(["01v8", "01v8_lvt"])
    lmin_p = tech.FLAVOURS[f"pfet_{flavour}"]["lmin"]
    return dict(flavour=flavour,
                w_n=tech.GRID * chooser.randint(84, W_MAX // tech.GRID),
                w_p=tech.GRID * chooser.randint(84, W_MAX // tech.GRID),
                l_n=tech.GRID * chooser.randint(30, 400),
                l_p=tech.GRID * chooser.randint(lmin_p // tech.GRID, 400),
                fingers=chooser.randint(1, FINGERS_MAX))


def test_random_legal_sets_on_grid():
    chooser = random.Random(20261221)
    for index in range(30):
        values = random_values(chooser)
        print(f"drawing {values}")
        dut = TGate(name=f"tg{index}", **values)
        shapes = [dut.shapes]
        if dut.w_p >= 1020 and dut.fingers > 1:
            shapes.append(chopper_row("row", dut).shapes)
        for drawn in shapes:
            assert all(tech.whole(value) and tech.on_grid(value) for value in corners(drawn))


@pytest.mark.parametrize("values", [
    dict(flavour="01v8", w_n=420, w_p=420, l_n=150, l_p=150, fingers=1),
    dict(flavour="01v8_lvt", w_n=1000, w_p=2000, l_n=150, l_p=355, fingers=3),
    dict(flavour="01v8", w_n=2005, w_p=615, l_n=1005, l_p=150, fingers=16),
])
def test_cell_edges(values):
    dut = TGate(name="tg", **values)
    print(f"{values}: {dut.width} x {dut.height} nm")
    box = dut.shapes.bbox()
    assert (box.x0, box.y0, box.x1, box.y1) == (0, 0, dut.width, dut.height)

    # rails of fixed width along the long edges, the well out to both sides
    assert dut.pin("vss").rect == Rect(0, 0, dut.width, RAIL)
    assert dut.pin("vdd").rect == Rect(0, dut.height - RAIL, dut.width, dut.height)
    well = rects(dut.shapes, "nwell")
    assert len(well) == 1 and (well[0].x0, well[0].x1, well[0].y1) == (0, dut.width, dut.height)

    # diffusion inside the well and clear of it, and abutted diffusion apart
    for rect in rects(dut.shapes, "pdiff", "nsubdiff"):
        assert rect.grown(tech.NWELL_ENCLOSE_PDIFF).y0 >= well[0].y0
        assert rect.x0 >= tech.NWELL_ENCLOSE_PDIFF and rect.x1 <= dut.width - tech.NWELL_ENCLOSE_PDIFF
    for rect in rects(dut.shapes, "ndiff"):
        assert well[0].y0 - rect.y1 >= tech.NDIFF_NWELL_SPACE
    assert 2 * SIDE >= tech.DIFF_SPACE


def test_strips_alternate_and_join():
    dut = tgate(fingers=4)
    nets = [net for net, _ in dut.strips]
    print(f"strips {nets}")
    assert nets == ["a", "b", "a", "b", "a"]
    vias = rects(dut.shapes, "via1")
    for net in ("a", "b"):
        track = dut.pin(net).rect
        joined = [strip for strip_net, strip in dut.strips if strip_net == net]
        landed = [via for via in vias if track.y0 <= via.y0 and via.y1 <= track.y1]
        assert sorted(via.center_x for via in landed) == [strip.center_x for strip in joined]


# Views

def test_devices_and_pins():
    dut = tgate(fingers=2)
    print(dut.devices())
    assert dut.pins == ("a", "b", "g", "gb", "vdd", "vss")
    assert dut.devices() == [
        ("MN", "nfet_01v8_lvt", "a", "g", "b", "vss", 2000, 150, 2),
        ("MP", "pfet_01v8_lvt", "a", "gb", "b", "vdd", 4000, 350, 2),
    ]
    labels = {(label.text, label.layer) for label in dut.shapes.labels}
    assert labels == {("a", "metal2"), ("b", "metal2"), ("g", "metal1"), ("gb", "metal1"),
                      ("vdd", "metal1"), ("vss", "metal1")}


def subcircuits(text):
    """Port list and instance lines of each subcircuit."""
    found = {}
    for block in re.findall(r"^\.subckt (.*?)^\.ends", text, re.M | re.S):
        header, *lines = block.strip().splitlines()
        name, *ports = header.split()
        found[name] = (ports, [line.split() for line in lines if re.match(r"[xX]\w* ", line)])
    return found


def test_tgate_schematic_netlists(netlist_cell):
    cell = next(cell for cell in tgate_cells() if cell.name == "tgate")
    blocks = subcircuits(netlist_cell(cell))
    assert blocks["tgate"] == (list(cell.pins), [["x1", "a", "b", "g", "gb", "vdd", "vss", "tgate_tg"]])
    ports, devices = blocks["tgate_tg"]
    assert ports == ["a", "b", "g", "gb", "vdd", "vss"]
    assert [device[:6] for device in devices] == [
        ["XMN", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8_lvt"],
        ["XMP", "a", "gb", "b", "vdd", "sky130_fd_pr__pfet_01v8_lvt"],
    ]
    assert "W=1" in devices[0] and "L=0.15" in devices[0] and "W=2" in devices[1] and "L=0.35" in devices[1]


# Chopper

CONNECTIONS = {
    "S1": ({"ia", "oa"}, "ph1", "ph1b"),
    "S2": ({"ib", "ob"}, "ph1", "ph1b"),
    "S3": ({"ia", "ob"}, "ph2", "ph2b"),
    "S4": ({"ib", "oa"}, "ph2", "ph2b"),
}


def test_chopper_connections(netlist_cell):
    cell = next(cell for cell in tgate_cells() if cell.name == "chopper")
    blocks = subcircuits(netlist_cell(cell))
    ports, instances = blocks["chopper"]
    assert ports == list(CHOPPER_PINS)
    pins = blocks["chopper_tg"][0]
    assert len(instances) == 4
    found = {}
    for line in instances:
        assert line[-1] == "chopper_tg" and not any(field.startswith("m=") for field in line)
        nets = dict(zip(pins, line[1:-1]))
        print(f"{line[0]}: {nets}")
        assert (nets["vdd"], nets["vss"]) == ("vdd", "vss")
        found[line[0].upper().replace("XS", "S")] = ({nets["a"], nets["b"]}, nets["g"], nets["gb"])
    assert found == CONNECTIONS


def test_chopper_row_is_mirrored():
    cell = next(cell for cell in tgate_cells() if cell.name == "chopper")
    switch = cell.primitives[0]
    row = 4 * switch.width
    print(f"row {row} nm wide, switch {switch.width} nm")
    assert [block[0] for block in cell.blocks] == ["xs1", "xs3", "xs4", "xs2"]

    # Everything but the output crossing is its own mirror image.
    fixed = {(layer, rect) for layer, rect in cell.shapes.paints if layer not in ("metal2", "via2", "metal3")}
    assert {(layer, placed(rect, 0, row, True)) for layer, rect in fixed} == fixed
    tracks = {label.text: label.rect for label in cell.shapes.labels}
    assert placed(tracks["ia"], 0, row, True) == tracks["ib"]
    for phase in ("ph1", "ph1b", "ph2", "ph2b"):
        assert placed(tracks[phase], 0, row, True) == tracks[phase]


def test_chopper_outputs_have_equal_runs():
    cell = next(cell for cell in tgate_cells() if cell.name == "chopper")
    switch = cell.primitives[0]
    strips = {}
    for index, (instance, *_) in enumerate(cell.blocks):
        mirrored = index >= 2
        strips[instance] = [placed(strip, index * switch.width, switch.width, mirrored).center_x
                            for net, strip in switch.strips if net == "b"]
    vias = {via.center_x: via.center_y for via in rects(cell.shapes, "via1")
            if via.center_y > switch.pfet_y[0] and via.center_y < switch.pfet_y[1]}
    ends = {instance: (strips[instance][0], vias[strips[instance][0]]) for instance in strips}
    print(f"output via ends {ends}")

    # Each output runs the same distance along the row and changes track once.
    oa = (ends["xs1"], ends["xs4"])
    ob = (ends["xs3"], ends["xs2"])
    assert abs(oa[1][0] - oa[0][0]) == abs(ob[1][0] - ob[0][0])
    assert abs(oa[1][1] - oa[0][1]) == abs(ob[1][1] - ob[0][1]) == TRACK_PITCH
    assert oa[0][1] == ob[1][1] and oa[1][1] == ob[0][1]


def test_chopper_ports_on_metal():
    cell = next(cell for cell in tgate_cells() if cell.name == "chopper")
    labels = [label for label in cell.shapes.labels if label.port]
    assert sorted(label.text for label in labels) == sorted(CHOPPER_PINS)
    for label in labels:
        assert label.layer in METALS
        x, y = label.rect.center_x, label.rect.center_y
        assert any(rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1
                   for rect in rects(cell.shapes, label.layer)), label.text


def test_chopper_refuses_narrow_pfets():
    narrow = tgate(w_p=1015, fingers=2)
    print("drawing a chopper of 1.015 um pfets")
    with pytest.raises(ParameterError) as caught:
        chopper_row("row", narrow)
    print(caught.value)
    assert "w_p = 1.015 um" in str(caught.value) and "at least 1.020 um" in str(caught.value)
    chopper_row("row", tgate(w_p=1020, fingers=2))


@pytest.mark.parametrize("fingers", [2, 3])
def test_chopper_refuses_one_finger(fingers):
    print("drawing a chopper of one-finger switches")
    with pytest.raises(ParameterError) as caught:
        chopper_row("row", tgate(fingers=1))
    print(caught.value)
    assert "fingers = 1" in str(caught.value) and "legal: 2 to 16 fingers" in str(caught.value)
    print(f"drawing a chopper of {fingers}-finger switches")
    cell = chopper_row("row", tgate(fingers=fingers))
    assert all(tech.on_grid(value) for value in corners(cell.shapes))


def test_cells():
    cells = {cell.name: cell for cell in all_cells()}
    for name, pins in (("tgate", TGate.pins), ("tgate_min", TGate.pins), ("chopper", CHOPPER_PINS)):
        print(f"{name}: {cells[name].pins}")
        assert cells[name].pins == pins
        assert all(tech.on_grid(value) for value in corners(cells[name].shapes))
    smallest = cells["tgate_min"].primitives[0]
    assert (smallest.flavour, smallest.w_n, smallest.w_p, smallest.l_n, smallest.l_p, smallest.fingers) == \
        ("01v8", 420, 420, 150, 150, 1)
    assert alone("copy", smallest).shapes.paints == cells["tgate_min"].shapes.paints


def test_chopper_and_trial_sizes():
    cells = {cell.name: cell for cell in all_cells()}
    sizes = {}
    for name in ("tgate", "chopper"):
        switch = cells[name].primitives[0]
        sizes[name] = (switch.flavour, switch.w_n, switch.w_p, switch.l_n, switch.l_p, switch.fingers)
        print(f"{name}: {sizes[name]}")

    # check the chopper's switch and the one-finger trial
    assert sizes["chopper"] == ("01v8_lvt", 3750, 2500, 150, 350, 2)
    assert sizes["tgate"] == ("01v8_lvt", 1000, 2000, 150, 350, 1)
