# Cascoded mirror parameters and layout

import os
import random

import pytest

from drawing import corners

from tutbrick import tech
from tutbrick.blocks.assembly import mirror_in_ring
from tutbrick.cells import all_cells, mirror_cells
from tutbrick.primitives.base import ParameterError
from tutbrick.primitives.diffpair import STRIP_METAL
from tutbrick.primitives.mirror import BRANCHES_MAX, TRACK_PITCH, W_MAX, Mirror, step_units, unit_order

GATES = {"nmos", "nmoslvt", "pmos", "pmoslvt"}


def mirror(**change):
    values = dict(name="cm", flavour="nfet_01v8", w_mirror=2200, l_mirror=2000, w_cascode=900, l_cascode=1000,
                  ratios=(1, 2, 4), dummies=1)
    values.update(change)
    return Mirror(**values)


# Refused parameters

@pytest.mark.parametrize("change, words", [
    ({"flavour": "nokit_nfet"}, ["flavour = 'nokit_nfet' (str)", "nfet_01v8, nfet_01v8_lvt, pfet_01v8"]),
    ({"flavour": 1}, ["flavour = 1 (int)"]),
    ({"w_mirror": 2200.0}, ["w_mirror = 2200.0 (float)", "whole nanometres", "0.420 um to 13.585 um"]),
    ({"w_mirror": True}, ["w_mirror = True (bool)", "whole nanometres"]),
    ({"w_mirror": 2202}, ["w_mirror = 2202 nm", "off the 5 nm grid", "0.420 um to 13.585 um"]),
    ({"w_mirror": 415}, ["w_mirror = 415 nm", "out of range", "0.420 um to 13.585 um"]),
    ({"w_cascode": "900"}, ["w_cascode = '900' (str)", "whole nanometres"]),
    ({"w_cascode": 901}, ["w_cascode = 901 nm", "off the 5 nm grid"]),
    ({"w_cascode": 0}, ["w_cascode = 0 nm", "0.420 um to 13.585 um"]),
    ({"l_mirror": 145}, ["l_mirror = 145 nm", "0.150 um to 100.000 um"]),
    ({"l_mirror": 100005}, ["l_mirror = 100005 nm", "out of range", "0.150 um to 100.000 um"]),
    ({"l_mirror": 2000.5}, ["l_mirror = 2000.5 (float)", "whole nanometres"]),
    ({"l_cascode": 147}, ["l_cascode = 147 nm", "off the 5 nm grid"]),
    ({"flavour": "pfet_01v8_lvt", "l_cascode": 345}, ["l_cascode = 345 nm", "0.350 um to 100.000 um"]),
    ({"ratios": ()}, ["ratios = () (tuple) must not be empty", "2 to 8", "1 to 16"]),
    ({"ratios": (1,)}, ["ratios = (1,) gives 1 branch", "2 to 8", "one reference and 1 to 7 outputs"]),
    ({"ratios": (1,) * (BRANCHES_MAX + 1)}, ["gives 9 branches", "2 to 8"]),
    ({"ratios": (0, 1)}, ["ratios[0] = 0 is not legal", "from 1 to 16", "(0, 1)"]),
    ({"ratios": (1, 17)}, ["ratios[1] = 17 is not legal", "from 1 to 16"]),
    ({"ratios": (1, 2.0)}, ["ratios[1] = 2.0 (float)", "give an int", "from 1 to 16"]),
    ({"ratios": (1, True)}, ["ratios[1] = True (bool)", "give an int"]),
    ({"ratios": "12"}, ["ratios = '12' (str)", "a tuple of 2 to 8 ints"]),
    ({"ratios": None}, ["ratios = None (NoneType)", "a tuple of 2 to 8 ints"]),
    ({"dummies": 0}, ["dummies = 0", "from 1 to 4 per row end"]),
    ({"dummies": 5}, ["dummies = 5", "from 1 to 4"]),
    ({"dummies": 1.0}, ["dummies = 1.0 (float)", "give an int"]),
])
def test_mirror_refuses(refused, change, words):
    refused(mirror, change, words)


def test_mirror_refuses_long_rows():
    print("drawing eight branches of 16 units at l_mirror = 20 um")
    with pytest.raises(ParameterError) as caught:
        mirror(ratios=(16,) * 8, l_mirror=20000)
    print(caught.value)
    for word in ("ratios = (16, 16, 16, 16, 16, 16, 16, 16) (128 units)", "l_mirror = 20.000 um", "5.305 mm",
                 "up to 2.000 mm"):
        assert word in str(caught.value)


# Latch-up edge

def test_widest_finger_by_hand():
    # 15 um from the contact centre, less half the contact, the gate bar, the ring gap and the ring's inset
    reach = 15000 - 85 - (340 + 270) - 600 - 120
    print(f"widest finger: {reach} nm, generator {W_MAX} nm")
    assert W_MAX == reach == 13585


@pytest.mark.parametrize("flavour, rule", [("nfet_01v8", "LU.2"), ("pfet_01v8_lvt", "LU.3")])
@pytest.mark.parametrize("width", ["w_mirror", "w_cascode"])
def test_refuses_widths_past_tap_reach(width, flavour, rule):
    print(f"{flavour} {width} at {W_MAX} and {W_MAX + tech.GRID} nm")
    dut = mirror(flavour=flavour, **{width: W_MAX})
    assert all(tech.on_grid(value) for value in corners(dut.shapes))
    with pytest.raises(ParameterError) as caught:
        mirror(flavour=flavour, **{width: W_MAX + tech.GRID})
    print(caught.value)
    for word in (f"{width} = {W_MAX + tech.GRID} nm", f"to {W_MAX / 1000:.3f} um", rule):
        assert word in str(caught.value)


@pytest.mark.parametrize("flavour, kind", [("nfet_01v8", "ptap"), ("pfet_01v8", "ntap")])
def test_tap_reach_edge_is_tight(flavour, kind, farthest_from_taps):
    # rows about 40 um long, so only the ring's long sides reach their middle
    dut = mirror(flavour=flavour, w_mirror=W_MAX, w_cascode=W_MAX)
    worst = farthest_from_taps(mirror_in_ring("edge", dut, kind).shapes)
    print(f"{flavour}: farthest diffusion {worst} nm from a tap contact, reach {tech.TAP_REACH} nm")
    assert tech.TAP_REACH - tech.GRID < worst <= tech.TAP_REACH


# Drawn on the grid

@pytest.mark.parametrize("flavour", sorted(tech.FLAVOURS))
def test_smallest_sizes_draw(flavour):
    lmin, wmin = tech.FLAVOURS[flavour]["lmin"], tech.FLAVOURS[flavour]["wmin"]
    print(f"{flavour} at w {wmin} nm, l {lmin} nm")
    dut = mirror(flavour=flavour, w_mirror=wmin, l_mirror=lmin, w_cascode=wmin, l_cascode=lmin, ratios=(1, 1))
    assert all(tech.on_grid(value) for value in corners(dut.shapes))


def random_values(chooser):
    flavour = chooser.choice(sorted(tech.FLAVOURS))
    lmin, wmin = tech.FLAVOURS[flavour]["lmin"], tech.FLAVOURS[flavour]["wmin"]
    return dict(flavour=flavour,
                w_mirror=tech.GRID * chooser.randint(wmin // tech.GRID, W_MAX // tech.GRID),
                l_mirror=tech.GRID * chooser.randint(lmin // tech.GRID, 2000),
                w_cascode=tech.GRID * chooser.randint(wmin // tech.GRID, W_MAX // tech.GRID),
                l_cascode=tech.GRID * chooser.randint(lmin // tech.GRID, 2000),
                ratios=tuple(chooser.randint(1, 8) for _ in range(chooser.randint(2, 5))),
                dummies=chooser.randint(1, 4))


def test_random_legal_sets_on_grid():
    chooser = random.Random(20261221)
    for _ in range(40):
        values = random_values(chooser)
        print(f"drawing {values}")
        dut = Mirror(name="cm", **values)
        cell = mirror_in_ring("sweep", dut, "ptap" if dut.polarity == "n" else "ntap")
        for shapes in (dut.shapes, cell.shapes):
            assert all(tech.whole(value) and tech.on_grid(value) for value in corners(shapes))


# Centroids and areas from the painted gates

def branch_gates(dut):
    """Painted gate rectangles by (row, branch), the branch found from the geometry.

    Each gate lies on a diffusion island. A unit's island is centred under
    its channel plate, and the via on that plate lands on the track of its
    branch. Islands with no plate above are dummies.
    """
    islands = [rect for layer, rect in dut.shapes.paints if layer in ("ndiff", "pdiff")]
    vias = [rect for layer, rect in dut.shapes.paints if layer == "via1"]
    plate_y0 = dut.w_mirror + tech.M1_SPACE
    plates = [rect for layer, rect in dut.shapes.paints
              if layer == "metal1" and rect.y0 == plate_y0 and rect.width > STRIP_METAL]
    branch_at = {}
    for plate in plates:
        inside = [via for via in vias if plate.x0 <= via.x0 and via.x1 <= plate.x1 and plate.y0 <= via.y0
                  and via.y1 <= plate.y1]
        assert len(inside) == 1
        branch_at[plate.center_x] = (inside[0].y0 - plate.y0) // TRACK_PITCH
    groups = {}
    for layer, gate in dut.shapes.paints:
        if layer not in GATES:
            continue
        island = next(rect for rect in islands if rect.x0 <= gate.x0 and gate.x1 <= rect.x1 and rect.y0 == gate.y0)
        row = "mirror" if gate.y0 == 0 else "cascode"
        branch = branch_at.get(island.center_x, "dummy")
        groups.setdefault((row, branch), []).append(gate)
    return groups


def moments(rects):
    area = sum(rect.width * rect.height for rect in rects)
    mx2 = sum(rect.width * rect.height * (rect.x0 + rect.x1) for rect in rects)
    my2 = sum(rect.width * rect.height * (rect.y0 + rect.y1) for rect in rects)
    return area, mx2, my2


@pytest.mark.parametrize("ratios", [(1, 1), (1, 2, 4), (1, 3), (2, 3, 5), (3, 1, 4, 1, 5), (1, 1, 1, 1, 1, 1, 1, 16)])
def test_centroids_coincide_in_each_row(ratios):
    dut = mirror(ratios=ratios, dummies=2)
    groups = branch_gates(dut)
    print(f"{ratios}: order {dut.order}, {dut.step} unit(s) per step")
    assert len(groups[("mirror", "dummy")]) == len(groups[("cascode", "dummy")]) == 2 * dut.dummies
    for row in ("mirror", "cascode"):
        found = {branch: moments(groups[(row, branch)]) for branch in range(len(ratios))}
        reference = found[0]
        for branch, (area, mx2, my2) in found.items():
            print(f"  {row} {dut.branches[branch]}: area {area} nm2, moments {mx2} {my2}")
            assert area * ratios[0] == reference[0] * ratios[branch]
            assert mx2 * reference[0] == reference[1] * area
            assert my2 * reference[0] == reference[2] * area


def test_one_branch_area_by_hand():
    # out2 of (1, 2, 4): four units of two fingers, each 2.2 um x 2 um in the mirror and 0.9 um x 1 um in the cascode
    dut = mirror()
    groups = branch_gates(dut)
    mirror_area = sum(rect.width * rect.height for rect in groups[("mirror", 2)])
    cascode_area = sum(rect.width * rect.height for rect in groups[("cascode", 2)])
    print(f"out2: mirror {mirror_area / 1e6} um2, cascode {cascode_area / 1e6} um2")
    assert mirror_area == 4 * 2 * 2200 * 2000 == 35_200_000
    assert cascode_area == 4 * 2 * 900 * 1000 == 7_200_000
    devices = {device[0]: device for device in dut.devices()}
    assert devices["MM_out2"][6] * devices["MM_out2"][7] == mirror_area
    assert devices["MC_out2"][6] * devices["MC_out2"][7] == cascode_area
    assert devices["MM_out2"][2:6] == ("out2_x", "gm", "rail", "b")
    assert devices["MC_out2"][2:6] == ("out2", "gc", "out2_x", "b")


# Unit order

@pytest.mark.parametrize("ratios, step", [((1, 1), 2), ((1, 2, 4), 1), ((1, 3), 2), ((2, 4), 1), ((2, 3, 6), 1)])
def test_order_is_a_palindrome(ratios, step):
    units = [ratio * step_units(ratios) for ratio in ratios]
    order = unit_order(units)
    print(f"{ratios}: {order}")
    assert step_units(ratios) == step
    assert order == order[::-1]
    assert [order.count(branch) for branch in range(len(ratios))] == units


def test_order_refuses_two_odd_counts():
    with pytest.raises(ValueError, match="more than one odd"):
        unit_order([1, 3])


# Views and cells

def test_pins_labels_and_schematic():
    dut = mirror()
    print(f"pins {dut.pins}")
    assert dut.pins == ("iref", "out1", "out2", "gm", "gc", "rail", "b")
    ports = {label.text for label in dut.shapes.labels if label.port}
    plain = {(label.text, label.layer) for label in dut.shapes.labels if not label.port}
    assert ports == set(dut.pins)
    assert plain == {("iref_x", "metal1"), ("out1_x", "metal1"), ("out2_x", "metal1")}
    text = dut.schematic()
    assert text.count("sky130_fd_pr/nfet_01v8.sym") == 8
    assert "W=17.6\n" in text and "nf=8\n" in text


def test_cells():
    cells = {cell.name: cell for cell in all_cells()}
    print(f"mirror pins {cells['mirror'].pins}, mirror_min pins {cells['mirror_min'].pins}")
    assert cells["mirror"].pins == ("iref", "out1", "out2", "gm", "gc", "vss")
    assert cells["mirror_min"].pins == ("iref", "out1", "gm", "gc", "vdd")
    for name in ("mirror", "mirror_min"):
        labels = {label.text for label in cells[name].shapes.labels}
        assert not labels & {"rail", "b"}
        assert all(tech.on_grid(value) for value in corners(cells[name].shapes))
    assert any(layer == "nwell" for layer, _ in cells["mirror_min"].shapes.paints)
    assert not any(layer == "nwell" for layer, _ in cells["mirror"].shapes.paints)


def test_bias_mirror_overdrive(tmp_path, ngspice):
    bias = next(cell for cell in mirror_cells() if cell.name == "mirror").primitives[0]
    name, flavour, _, _, _, _, width, length, fingers = next(
        device for device in bias.devices() if device[0] == "MM_iref")
    print(f"reference mirror device {flavour} W={width} nm L={length} nm nf={fingers}")

    # simulate the diode-connected reference device at 10 uA on one thread
    library = os.path.join(tech.pdk_root(), "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    model = f"sky130_fd_pr__{flavour}"
    deck = tmp_path / "reference.spice"
    deck.write_text(
        "* bias mirror reference device\n"
        f".lib {library} tt\n"
        ".temp 27\n"
        "I1 0 g 10u\n"
        f"XM1 g g 0 0 {model} W={width / 1000} L={length / 1000} nf={fingers} mult=1 m=1\n"
        ".control\nset num_threads=1\nop\n"
        f"let vov = v(g) - @m.xm1.m{model}[vth]\nprint vov\n.endc\n.end\n")
    printed, output = ngspice(deck)
    assert "vov" in printed, output
    overdrive = printed["vov"]
    print(f"ngspice: overdrive {overdrive:.3f} V at 10 uA, tt, 27 C")
    assert 0.15 <= overdrive <= 0.25
