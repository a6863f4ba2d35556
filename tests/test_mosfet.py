# Single MOSFET and the ring cells

import random

import pytest

from drawing import corners, rects

from tutbrick import tech
from tutbrick.blocks.assembly import device_in_ring
from tutbrick.cells import all_cells
from tutbrick.geometry import Rect, Shapes
from tutbrick.primitives.base import ParameterError
from tutbrick.primitives.diffpair import ROW_MAX, STRIP_METAL
from tutbrick.primitives.mirror import island_length
from tutbrick.primitives.mosfet import ABOVE, BAR_MIN, BELOW, FINGERS_MAX, Mosfet, w_max

W_MAX = w_max()
GATES = {"nmos", "nmoslvt", "pmos", "pmoslvt"}
M1_AREA_MIN = 83000  # m1.6, nm2


def mosfet(**change):
    values = dict(name="fet", flavour="nfet_01v8", w=1000, l=150, fingers=2)
    values.update(change)
    return Mosfet(**values)


# Refused parameters

LATCHUP_LIMIT = f"0.420 um to {W_MAX / 1000:.3f} um"


@pytest.mark.parametrize("change, words", [
    ({"name": ""}, ["name = '' (str)", "letters, digits and underscores"]),
    ({"name": "a b"}, ["name = 'a b' (str)"]),
    ({"name": 7}, ["name = 7 (int)"]),
    ({"flavour": "nokit_nfet"}, ["flavour = 'nokit_nfet' (str)", "nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt"]),
    ({"flavour": "01v8"}, ["flavour = '01v8' (str)", "nfet_01v8"]),
    ({"flavour": None}, ["flavour = None (NoneType)"]),
    ({"w": 415}, ["w = 415 nm", "out of range", LATCHUP_LIMIT, "nfet_01v8"]),
    ({"w": W_MAX + tech.GRID}, [f"w = {W_MAX + tech.GRID} nm", "out of range", LATCHUP_LIMIT, "LU.2"]),
    ({"flavour": "pfet_01v8", "w": W_MAX + tech.GRID}, ["out of range", LATCHUP_LIMIT, "LU.3"]),
    ({"w": 1002}, ["w = 1002 nm", "off the 5 nm grid", LATCHUP_LIMIT]),
    ({"w": 1000.0}, ["w = 1000.0 (float)", "whole nanometres"]),
    ({"w": True}, ["w = True (bool)", "whole nanometres"]),
    ({"w": "1000"}, ["w = '1000' (str)", "whole nanometres"]),
    ({"l": 145}, ["l = 145 nm", "out of range", "0.150 um to 100.000 um", "nfet_01v8"]),
    ({"flavour": "pfet_01v8_lvt", "l": 345}, ["l = 345 nm", "0.350 um to 100.000 um", "pfet_01v8_lvt"]),
    ({"l": 100005}, ["l = 100005 nm", "out of range", "0.150 um to 100.000 um"]),
    ({"l": 152}, ["l = 152 nm", "off the 5 nm grid"]),
    ({"l": 150.0}, ["l = 150.0 (float)", "whole nanometres"]),
    ({"fingers": 0}, ["fingers = 0 is not legal", "from 1 to 400"]),
    ({"fingers": FINGERS_MAX + 1}, ["fingers = 401 is not legal", "from 1 to 400"]),
    ({"fingers": 2.0}, ["fingers = 2.0 (float)", "give an int", "from 1 to 400"]),
    ({"fingers": "2"}, ["fingers = '2' (str)", "give an int"]),
    ({"fingers": True}, ["fingers = True (bool)", "give an int"]),
])
def test_mosfet_refuses(refused, change, words):
    refused(mosfet, change, words)


def test_refuses_rows_past_the_limit():
    # the longest gate that 400 fingers take, and one grid step more
    longest = max(l for l in range(150, 10000, tech.GRID) if island_length(FINGERS_MAX, l) <= ROW_MAX)
    print(f"{FINGERS_MAX} fingers: longest gate {longest} nm")
    dut = mosfet(fingers=FINGERS_MAX, l=longest, w=420)
    assert dut.shapes.bbox(["ndiff"]).width <= ROW_MAX
    with pytest.raises(ParameterError) as caught:
        mosfet(fingers=FINGERS_MAX, l=longest + tech.GRID, w=420)
    print(caught.value)
    for word in ("fingers = 400", f"l = {(longest + tech.GRID) / 1000:.3f} um", "up to 2.000 mm", "fewer fingers"):
        assert word in str(caught.value)


@pytest.mark.parametrize("flavour, l", [("nfet_01v8", 150), ("nfet_01v8_lvt", 150), ("pfet_01v8", 150),
                                        ("pfet_01v8_lvt", 350)])
def test_length_defaults_to_kit_minimum(flavour, l):
    dut = Mosfet(name="fet", flavour=flavour)
    print(f"{flavour}: l {dut.l} nm")
    assert dut.l == l


# Latch-up edge

def test_widest_finger_by_hand():
    # 15 um from the contact centre of each long side, less half the contact, the
    # ring gap and the ring's inset, then the gate bar below and the endcaps above
    reach = 15000 - 85 - 600 - 120
    widest = 2 * reach - (340 + 270) - 130
    print(f"widest finger: {widest} nm, generator {W_MAX} nm")
    assert W_MAX == widest == 27650
    assert w_max(415) == widest - 10


def split_at(shapes, diffusion, y):
    """The shapes with each diffusion rectangle cut in two at height y."""
    split = Shapes()
    for layer, rect in shapes.paints:
        if layer == diffusion and rect.y0 < y < rect.y1:
            split.paint(layer, Rect(rect.x0, rect.y0, rect.x1, y))
            split.paint(layer, Rect(rect.x0, y, rect.x1, rect.y1))
        else:
            split.paint(layer, rect)
    return split


@pytest.mark.parametrize("flavour, ring_width", [("nfet_01v8", 410), ("pfet_01v8_lvt", 410), ("nfet_01v8", 415)])
def test_tap_reach_edge_is_tight(flavour, ring_width, farthest_from_taps):
    # a row about 31 um long, so only the ring's long sides reach its middle
    widest = w_max(ring_width)
    dut = mosfet(flavour=flavour, w=widest, l=1000, fingers=24)
    cell = device_in_ring("edge", dut, ring_width=ring_width)

    # Sample the height where both long sides are equally far, which is off
    # the row's centre because the bar below is wider than the endcaps above.
    balance = (widest + ABOVE - BELOW) // 2
    diffusion = "ndiff" if dut.polarity == "n" else "pdiff"
    worst = farthest_from_taps(split_at(cell.shapes, diffusion, balance))
    print(f"{flavour} in a {ring_width} nm ring: farthest diffusion {worst} nm from a tap contact, "
          f"reach {tech.TAP_REACH} nm")
    assert tech.TAP_REACH - tech.GRID < worst <= tech.TAP_REACH


def test_ring_refuses_fingers_past_its_reach():
    widest = w_max(415)
    device_in_ring("edge", mosfet(w=widest), ring_width=415)
    with pytest.raises(ParameterError) as caught:
        device_in_ring("edge", mosfet(w=widest + tech.GRID), ring_width=415)
    print(caught.value)
    for word in ("ring_width = 415 nm is too wide", f"w = {widest + tech.GRID} nm", "legal: 0.410 um to 0.410 um",
                 "LU.2"):
        assert word in str(caught.value)


# Drawn on the grid

@pytest.mark.parametrize("flavour", sorted(tech.FLAVOURS))
@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_gate_area_and_grid(flavour, fingers):
    limits = tech.FLAVOURS[flavour]
    dut = mosfet(flavour=flavour, w=limits["wmin"], l=limits["lmin"], fingers=fingers)
    gates = rects(dut.shapes, *GATES)
    area = sum(rect.width * rect.height for rect in gates)
    _, _, _, _, _, _, total, l, nf = dut.devices()[0]
    print(f"{flavour} {fingers} fingers: gate area {area} nm2, schematic W {total} nm L {l} nm nf {nf}")
    assert len(gates) == nf == fingers
    assert area == total * l == limits["wmin"] * limits["lmin"] * fingers
    assert all(tech.whole(value) and tech.on_grid(value) for value in corners(dut.shapes))

    # bar and strap long enough for licon.8a and m1.6 at the smallest sizes
    bar = max(rects(dut.shapes, "poly"), key=lambda rect: rect.width)
    assert bar.width >= BAR_MIN
    assert dut.strap.width * dut.strap.height >= M1_AREA_MIN
    assert dut.strap.height == STRIP_METAL


def test_strips_alternate_and_join():
    dut = mosfet(fingers=4)
    nets = [net for net, _ in dut.strips]
    print(f"strips {nets}")
    assert nets == ["s", "d", "s", "d", "s"]
    vias = rects(dut.shapes, "via1")
    assert len(vias) == len(nets)
    for net, track in dut.tracks.items():
        joined = [strip for strip_net, strip in dut.strips if strip_net == net]
        landed = [via for via in vias if track.y0 <= via.y0 and via.y1 <= track.y1]
        assert sorted(via.center_x for via in landed) == [strip.center_x for strip in joined]
    assert dut.tracks["s"].y0 - dut.tracks["d"].y1 >= tech.M2_SPACE


def random_values(chooser):
    flavour = chooser.choice(sorted(tech.FLAVOURS))
    lmin, wmin = tech.FLAVOURS[flavour]["lmin"], tech.FLAVOURS[flavour]["wmin"]
    return dict(flavour=flavour,
                w=tech.GRID * chooser.randint(wmin // tech.GRID, W_MAX // tech.GRID),
                l=tech.GRID * chooser.randint(lmin // tech.GRID, 2000),
                fingers=chooser.randint(1, 40))


def test_random_legal_sets_on_grid():
    chooser = random.Random(20261221)
    for index in range(40):
        values = random_values(chooser)
        print(f"drawing {values}")
        dut = Mosfet(name=f"fet{index}", **values)
        cell = device_in_ring("sweep", dut)
        for shapes in (dut.shapes, cell.shapes):
            assert all(tech.whole(value) and tech.on_grid(value) for value in corners(shapes))
        area = sum(rect.width * rect.height for rect in rects(dut.shapes, *GATES))
        assert area == values["w"] * values["l"] * values["fingers"]


# Views and cells

def test_devices_and_pins():
    dut = mosfet(flavour="pfet_01v8_lvt", w=2000, l=500, fingers=3)
    print(dut.devices())
    assert dut.pins == ("d", "g", "s", "b")
    assert dut.devices() == [("M1", "pfet_01v8_lvt", "d", "g", "s", "b", 6000, 500, 3)]
    labels = {(label.text, label.layer) for label in dut.shapes.labels}
    assert labels == {("d", "metal2"), ("s", "metal2"), ("g", "metal1")}
    text = dut.schematic()
    assert "sky130_fd_pr/pfet_01v8_lvt.sym" in text and "W=6\n" in text and "L=0.5\n" in text and "nf=3\n" in text


@pytest.mark.parametrize("name, flavour, net, well", [("ptap_ring", "nfet_01v8", "vss", False),
                                                      ("ntap_ring", "pfet_01v8_lvt", "vdd", True)])
def test_ring_cells(name, flavour, net, well):
    cells = {cell.name: cell for cell in all_cells()}
    cell = cells[name]
    device, ring = cell.primitives
    print(f"{name}: pins {cell.pins}, {device.flavour} {device.fingers} x {device.w} nm / {device.l} nm, "
          f"ring {ring.width} nm")
    assert cell.pins == ("d", "g", "s", net)
    assert device.flavour == flavour and ring.net == net
    assert cell.blocks == [("x1", device, {"d": "d", "g": "g", "s": "s", "b": net})]
    assert any(layer == "nwell" for layer, _ in cell.shapes.paints) == well
    assert all(tech.on_grid(value) for value in corners(cell.shapes))

    # the ring clear of the device by the gap, all round
    inside = device.shapes.bbox()
    assert ring.inner == inside.grown(600)


def test_ptap_ring_keeps_its_odd_width():
    cell = next(cell for cell in all_cells() if cell.name == "ptap_ring")
    ring = cell.primitives[1]
    tap = cell.shapes.bbox(["psubdiff"])
    print(f"ptap_ring: ring {ring.width} nm, tap {tap.width} nm x {tap.height} nm")
    assert ring.width == 415 and (ring.width // tech.GRID) % 2 == 1
    assert tap.width == ring.inner.width + 2 * 415


def test_ring_cell_schematic_netlists(netlist_cell):
    cell = next(cell for cell in all_cells() if cell.name == "ntap_ring")
    text = netlist_cell(cell)
    lines = [line.split() for line in text.splitlines()]
    instance = next(line for line in lines if line and line[0] == "x1")
    device = next(line for line in lines if line and line[0] == "XM1")
    assert instance == ["x1", "d", "g", "s", "vdd", "ntap_ring_fet"]
    assert device[:6] == ["XM1", "d", "g", "s", "b", "sky130_fd_pr__pfet_01v8_lvt"]
    assert "W=3" in device and "L=0.35" in device and "nf=3" in device
