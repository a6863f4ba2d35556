# Resistor ladder parameters, geometry and unit value

import os
import random

import pytest

from tutbrick import tech
from tutbrick.cells import ladder_cells
from tutbrick.primitives import ladder
from tutbrick.primitives.ladder import Ladder

GAIN = dict(groups=(("rin_a", 1), ("rin_b", 1), ("rf_a", 10), ("rf_b", 10)),
            twins=(("rin_a", "rin_b"), ("rf_a", "rf_b")))


def make(**change):
    values = dict(name="lad", w=1410, l=42190, dummies=1, **GAIN)
    values.update(change)
    return Ladder(**values)


@pytest.mark.parametrize("change, words", [
    ({"w": 1000}, ["w = 1000 nm", "0.350, 0.690, 1.410, 2.850, 5.730 um"]),
    ({"w": 1410.0}, ["w = 1410.0 (float)", "whole nanometres", "1.410"]),
    ({"w": "nokit"}, ["w = 'nokit' (str)", "whole nanometres"]),
    ({"w": True}, ["w = True (bool)", "whole nanometres"]),
    ({"l": 345}, ["l = 345 nm", "0.350 um to 100.000 um"]),
    ({"l": 100005}, ["l = 100005 nm", "out of range", "0.350 um to 100.000 um"]),
    ({"l": 42192}, ["l = 42192 nm", "off the 5 nm grid"]),
    ({"l": 42190.0}, ["l = 42190.0 (float)", "whole nanometres"]),
    ({"l": None}, ["l = None (NoneType)", "whole nanometres"]),
    ({"dummies": 0}, ["dummies = 0", "from 1 to 4"]),
    ({"dummies": 5}, ["dummies = 5", "from 1 to 4"]),
    ({"dummies": True}, ["dummies = True (bool)", "give an int"]),
    ({"groups": "rf_a"}, ["groups = 'rf_a' (str)", "(name, count) pairs"]),
    ({"groups": ()}, ["groups = () (tuple) must not be empty", "(name, count) pairs"]),
    ({"groups": (("rf_a", 2, 1),)}, ["groups entry ('rf_a', 2, 1) (tuple)", "(name, count) pairs"]),
    ({"groups": (("9a", 1), ("rb", 1)), "twins": (("9a", "rb"),)}, ["group name = '9a' (str)", "letters, digits"]),
    ({"groups": ((None, 1), ("rb", 1))}, ["group name = None (NoneType)"]),
    ({"groups": (("ra", 1), ("ra", 1)), "twins": (("ra", "ra"),)}, ["group name 'ra' is repeated"]),
    ({"groups": (("ra", 0), ("rb", 0)), "twins": (("ra", "rb"),)}, ["count of group ra = 0", "from 1 to 128"]),
    ({"groups": (("ra", 130), ("rb", 130)), "twins": (("ra", "rb"),)}, ["count of group ra = 130", "from 1 to 128"]),
    ({"groups": (("ra", 3), ("rb", 3)), "twins": (("ra", "rb"),)},
     ["count of group ra = 3", "1 or an even number from 2 to 128"]),
    ({"groups": (("ra", "2"), ("rb", 2)), "twins": (("ra", "rb"),)}, ["count of group ra = '2' (str)", "give an int"]),
    ({"groups": (("ra", 2.0), ("rb", 2)), "twins": (("ra", "rb"),)}, ["count of group ra = 2.0 (float)"]),
    ({"groups": (("ra", 2), ("rb", 4)), "twins": (("ra", "rb"),)}, ["twins 'ra' and 'rb' have 2 and 4 units", "equal counts"]),
    ({"twins": (("rin_a", "nokit"), ("rf_a", "rf_b"))}, ["twins name 'nokit' (str) is not a group", "rin_a, rin_b, rf_a, rf_b"]),
    ({"twins": (("rin_a", "rin_b"), ("rf_a", "rin_a"))}, ["twins name 'rin_a' is repeated"]),
    ({"twins": (("rin_a", "rin_b"),)}, ["groups rf_a, rf_b have no twin"]),
    ({"twins": ()}, ["twins = () (tuple) must not be empty", "(name, name) pairs"]),
    ({"twins": (("rin_a", "rin_b", "rf_a"),)}, ["twins entry ('rin_a', 'rin_b', 'rf_a') (tuple)"]),
    ({"groups": (("ra", 1), ("rb", 1), ("rc", 1), ("rd", 1)), "twins": (("ra", "rb"), ("rc", "rd"))},
     ["ra/rb, rc/rd are all of one unit", "at most one pair of one unit each"]),
    ({"groups": (("ra", 128), ("rb", 128)), "twins": (("ra", "rb"),)}, ["258 units", "up to 256"]),
])
def test_ladder_refuses(refused, change, words):
    refused(make, change, words)


@pytest.mark.parametrize("change", [
    *({"w": width} for width in tech.RES_MODELS),
    {"w": 350, "l": 350, "groups": (("ra", 1), ("rb", 1)), "twins": (("ra", "rb"),)},
    {"l": 100000},
    {"dummies": 4},
    {"groups": (("ra", 126), ("rb", 126)), "twins": (("ra", "rb"),), "dummies": 2},
    {"groups": (("ra", 2), ("rb", 2)), "twins": (("ra", "rb"),)},
])
def test_ladder_accepts_edges(change):
    print(f"drawing {change}")
    dut = make(**change)
    bodies = [rect for layer, rect in dut.shapes.paints if layer == "xhrpoly"]
    assert len(bodies) == sum(dut.counts.values()) + 2 * dut.dummies
    assert all(body.width == dut.w and body.height == dut.l for body in bodies)


def random_sets(count, seed=20261222):
    chooser = random.Random(seed)
    for _ in range(count):
        pairs = chooser.randint(1, 3)
        single = chooser.random() < 0.5
        groups, twins = [], []
        for index in range(pairs):
            units = 1 if single and index == 0 else 2 * chooser.randint(1, 6)
            first, second = f"g{index}a", f"g{index}b"
            groups += [(first, units), (second, units)]
            twins.append((first, second))
        yield dict(name="lad", w=chooser.choice(sorted(tech.RES_MODELS)),
                   l=tech.GRID * chooser.randint(70, 4000), groups=tuple(groups), twins=tuple(twins),
                   dummies=chooser.randint(1, 4))


def test_random_legal_sets_on_grid():
    drawn = 0
    for values in random_sets(60):
        dut = Ladder(**values)
        for layer, rect in dut.shapes.paints:
            assert all(tech.on_grid(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1)), (values, layer, rect)
        drawn += 1
    print(f"{drawn} random sets drawn on the {tech.GRID} nm grid")


def body_sums(dut):
    """Per group: number of bodies and the sums of x0 + x1 and y0 + y1 of its painted xhrpoly."""
    owner = {body: group for group, body in dut.placement}
    sums = {}
    for layer, rect in dut.shapes.paints:
        if layer != "xhrpoly":
            continue
        group = owner[rect]
        count, x, y = sums.get(group, (0, 0, 0))
        sums[group] = (count + 1, x + rect.x0 + rect.x1, y + rect.y0 + rect.y1)
    return sums


def even_twins(dut):
    return [(first, second) for first, second in dut.twins if dut.counts[first] > 1]


def test_even_twins_share_centroid():
    sets = list(random_sets(40)) + [dict(name="lad", w=1410, l=42190, dummies=2, **GAIN)]
    checked = 0
    for values in sets:
        dut = Ladder(**values)
        sums = body_sums(dut)
        for first, second in even_twins(dut):
            print(f"{values['groups']}: {first} {sums[first]}, {second} {sums[second]}")
            assert sums[first] == sums[second]
            checked += 1
    assert checked > 40


def test_single_twins_sit_side_by_side_at_centre():
    dut = make()
    sums = body_sums(dut)
    ends = dut.placement[0][1].x0 + dut.placement[-1][1].x1
    print(f"rin_a {sums['rin_a']}, rin_b {sums['rin_b']}, row centre {ends / 2} nm")
    assert sums["rin_b"][1] - sums["rin_a"][1] == 2 * dut.pitch
    assert sums["rin_a"][1] + sums["rin_b"][1] == 2 * ends


def touching(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def test_each_unit_has_its_own_heads_with_metal():
    sets = list(random_sets(20)) + [dict(name="lad", w=1410, l=42190, dummies=2, **GAIN)]
    for values in sets:
        dut = Ladder(**values)
        print(f"heads of {values['groups']}, w = {values['w']}")
        bodies = [rect for layer, rect in dut.shapes.paints if layer == "xhrpoly"]
        heads = [rect for layer, rect in dut.shapes.paints if layer == "xpolycontact"]
        metal = [rect for layer, rect in dut.shapes.paints if layer == "metal1"]
        assert len(heads) == 2 * len(bodies) == len(set(heads))

        # find each head on one body end and each body between two heads
        for head in heads:
            assert sum(touching(head, body) for body in bodies) == 1
        for body in bodies:
            ends = [head for head in heads if touching(head, body)]
            assert sorted((head.y0, head.y1) for head in ends) == [(body.y0 - tech.RES_HEAD, body.y0),
                                                                    (body.y1, body.y1 + tech.RES_HEAD)]
            assert all(head.x0 == body.x0 and head.x1 == body.x1 for head in ends)

        # check that metal 1 covers every head and touches no other unit's head
        active = {body for group, body in dut.placement if group is not None}
        for body in bodies:
            for head in (head for head in heads if touching(head, body)):
                covering = [rect for rect in metal if touching(rect, head)]
                assert any(rect.x0 <= head.x0 and head.x1 <= rect.x1 and rect.y0 <= head.y0 and head.y1 <= rect.y1
                           for rect in covering)
                if body in active:
                    others = [other for other in heads if other != head and any(touching(rect, other) for rect in covering)]
                    assert others == []


def test_devices_follow_the_groups():
    dut = make(dummies=2)
    devices = dut.devices()
    print("\n".join(map(str, devices)))
    assert len(devices) == 22 + 4
    assert all(device[1] == "res_high_po_1p41" and device[5] == 42190 + 160 for device in devices)
    rf_a = [device for device in devices if device[0].startswith("R_rf_a_")]
    assert [device[2:4] for device in rf_a] == [("rf_a_p", "rf_a_n1")] + [
        (f"rf_a_n{k}", f"rf_a_n{k + 1}") for k in range(1, 9)] + [("rf_a_n9", "rf_a_m")]
    assert [device[2:5] for device in devices if device[0].startswith("R_dummy")] == [("b", "b", "b")] * 4


def test_ladder_cells():
    cells = {cell.name: cell for cell in ladder_cells()}
    print(f"cells: {sorted(cells)}")
    assert sorted(cells) == ["ladder", "ladder_min"]
    for cell in cells.values():
        texts = [label.text for label in cell.shapes.labels]
        assert "b" not in texts and "vss" in texts
        assert cell.pins[-1] == "vss"
    smallest = cells["ladder_min"].primitives[0]
    assert (smallest.w, smallest.l, smallest.dummies) == (350, 350, 1)
    assert list(smallest.counts.values()) == [1, 1]


# Unit value: sheet and end resistance of sky130_fd_pr__res_high_po_1p41.model.spice at tt
RSHEET_1P41 = 230.05  # ohm per um of L
RCON_1P41 = 254.77  # both ends, ohm


def test_gain_unit_is_ten_kilohm(tmp_path, ngspice):
    gain = next(cell for cell in ladder_cells() if cell.name == "ladder").primitives[0]
    group, body = next((group, body) for group, body in gain.placement if group == "rf_a")
    device = next(device for device in gain.devices() if device[0] == "R_rf_a_1")
    print(f"drawn body {body.width} x {body.height} nm, schematic L {device[5]} nm, model {device[1]}")
    assert body.width == 1410 and device[1] == "res_high_po_1p41"
    assert device[5] == body.height + 160
    by_hand = RCON_1P41 + RSHEET_1P41 * device[5] / 1000
    print(f"by hand: {by_hand:.1f} ohm")

    # simulate the unit's operating point in ngspice on one thread
    library = os.path.join(tech.pdk_root(), "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    deck = tmp_path / "unit.spice"
    deck.write_text(
        "* one ladder unit\n"
        f".lib {library} tt\n"
        ".temp 27\n"
        "I1 0 p 10u\n"
        f"XR1 p 0 0 sky130_fd_pr__{device[1]} L={device[5] / 1000} mult=1 m=1\n"
        ".control\nset num_threads=1\nop\nlet r = v(p)/10u\nprint r\n.endc\n.end\n")
    printed, output = ngspice(deck)
    assert "r" in printed, output
    simulated = printed["r"]
    print(f"ngspice: {simulated:.1f} ohm")
    assert abs(simulated - by_hand) <= 0.01 * by_hand
    assert abs(simulated - 10000) <= 0.01 * 10000
