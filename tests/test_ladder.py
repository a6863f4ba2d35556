# Resistor ladder parameters, geometry and unit value

import os
import random
from fractions import Fraction

import pytest

from tutbrick import tech
from tutbrick.cells import ladder_cells
from tutbrick.design import Design
from tutbrick.geometry import Rect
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
    ({"groups": (("rf_a", 2, 1, 1),)}, ["groups entry ('rf_a', 2, 1, 1) (tuple)", "(name, count, strings)"]),
    ({"groups": (("rf_a",),)}, ["groups entry ('rf_a',) (tuple)", "(name, count) pairs"]),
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


STRINGS = dict(groups=(("rin_a", 4, 2), ("rin_b", 4, 2), ("rf_a", 10), ("rf_b", 10)),
               twins=(("rin_a", "rin_b"), ("rf_a", "rf_b")))


def strung(**change):
    values = dict(name="lad", w=1410, l=42190, dummies=2, **STRINGS)
    values.update(change)
    return Ladder(**values)


def pair(first, second):
    return dict(groups=(first, second), twins=((first[0], second[0]),))


@pytest.mark.parametrize("change, words", [
    (pair(("ra", 4, 0), ("rb", 4, 0)), ["strings of group ra = 0", "from 1 to 4, the count of group ra"]),
    (pair(("ra", 4, 5), ("rb", 4, 5)), ["strings of group ra = 5", "from 1 to 4, the count of group ra"]),
    (pair(("ra", 1, 2), ("rb", 1, 2)), ["strings of group ra = 2", "from 1 to 1, the count of group ra"]),
    (pair(("ra", 4, 3), ("rb", 4, 3)), ["strings of group ra = 3", "4 units do not split into 3", "one of 1, 2, 4"]),
    (pair(("ra", 6, 4), ("rb", 6, 4)), ["strings of group ra = 4", "6 units do not split into 4", "one of 1, 2, 3, 6"]),
    (pair(("ra", 4, 2.0), ("rb", 4, 2)), ["strings of group ra = 2.0 (float)", "give an int"]),
    (pair(("ra", 4, "2"), ("rb", 4, 2)), ["strings of group ra = '2' (str)", "give an int"]),
    (pair(("ra", 4, True), ("rb", 4, 2)), ["strings of group ra = True (bool)", "give an int"]),
    (pair(("ra", 4, None), ("rb", 4, 2)), ["strings of group ra = None (NoneType)", "give an int"]),
    (pair(("ra", 3, 3), ("rb", 3, 3)), ["count of group ra = 3", "1 or an even number from 2 to 128"]),
    (pair(("ra", 3, 1), ("rb", 3, 1)), ["count of group ra = 3", "1 or an even number from 2 to 128"]),
    (pair(("ra", 4, 2), ("rb", 4, 1)), ["twins 'ra' and 'rb' have 2 and 1 strings", "equal strings"]),
    (pair(("ra", 4), ("rb", 4, 2)), ["twins 'ra' and 'rb' have 1 and 2 strings", "equal strings"]),
    (pair(("ra", 4, 4), ("rb", 4, 2)), ["twins 'ra' and 'rb' have 4 and 2 strings", "equal strings"]),
    ({"groups": (("x", 4, 2), ("y", 4, 2), ("X_s1", 2), ("z", 2)), "twins": (("x", "y"), ("X_s1", "z"))},
     ["group names 'x' and 'X_s1' both give the inner node 'X_s1_n1'"]),
])
def test_strings_refused(refused, change, words):
    refused(make, change, words)


def test_inner_nodes_apart_when_names_differ():
    ladder = make(groups=(("x", 4, 2), ("y", 4, 2), ("x_s", 2), ("z", 2)), twins=(("x", "y"), ("x_s", "z")))
    nodes = [node for device in ladder.devices() for node in device[2:4]]
    assert "x_s1_n1" in nodes and "x_s_n1" in nodes


@pytest.mark.parametrize("change", [
    *({"w": width} for width in tech.RES_MODELS),
    {"w": 350, "l": 350, "groups": (("ra", 1), ("rb", 1)), "twins": (("ra", "rb"),)},
    {"l": 100000},
    {"dummies": 4},
    {"groups": (("ra", 126), ("rb", 126)), "twins": (("ra", "rb"),), "dummies": 2},
    {"groups": (("ra", 2), ("rb", 2)), "twins": (("ra", "rb"),)},
    {"groups": (("ra", 1, 1), ("rb", 1, 1)), "twins": (("ra", "rb"),)},
    {"groups": (("ra", 4, 4), ("rb", 4, 4)), "twins": (("ra", "rb"),)},
    {"groups": (("ra", 6, 3), ("rb", 6, 3)), "twins": (("ra", "rb"),)},
    {"groups": (("ra", 126, 126), ("rb", 126, 126)), "twins": (("ra", "rb"),), "dummies": 2},
    {"w": 350, "l": 350, **STRINGS},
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
            strings = chooser.choice([number for number in range(1, units + 1) if units % number == 0])
            first, second = f"g{index}a", f"g{index}b"
            if strings == 1:
                groups += [(first, units), (second, units)]
            else:
                groups += [(first, units, strings), (second, units, strings)]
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
    sets = list(random_sets(40)) + [dict(name="lad", w=1410, l=42190, dummies=2, **GAIN),
                                    dict(name="lad", w=1410, l=42190, dummies=2, **STRINGS)]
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
    sets = list(random_sets(20)) + [dict(name="lad", w=1410, l=42190, dummies=2, **GAIN),
                                    dict(name="lad", w=1410, l=42190, dummies=2, **STRINGS)]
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


def covered(square, pieces):
    """True when the rectangles together cover the square."""
    inside = [Rect(max(r.x0, square.x0), max(r.y0, square.y0), min(r.x1, square.x1), min(r.y1, square.y1))
              for r in pieces if r.x0 < square.x1 and square.x0 < r.x1 and r.y0 < square.y1 and square.y0 < r.y1]
    xs = sorted({square.x0, square.x1} | {r.x0 for r in inside} | {r.x1 for r in inside})
    ys = sorted({square.y0, square.y1} | {r.y0 for r in inside} | {r.y1 for r in inside})
    return all(any(r.x0 <= x0 and x1 <= r.x1 and r.y0 <= y0 and y1 <= r.y1 for r in inside)
               for x0, x1 in zip(xs, xs[1:]) for y0, y1 in zip(ys, ys[1:]))


def holds_wide_square(pieces):
    """True when the rectangles hold a square wider than the wide-metal threshold.

    A square that fits can slide left and down until it meets a left and a
    bottom edge, so those edges are the only corners to try.
    """
    side = tech.M1_WIDE + tech.GRID
    return any(covered(Rect(x, y, x + side, y + side), pieces)
               for x in {r.x0 for r in pieces} for y in {r.y0 for r in pieces})


def gap(a, b):
    dx = max(0, a.x0 - b.x1, b.x0 - a.x1)
    dy = max(0, a.y0 - b.y1, b.y0 - a.y1)
    return (dx * dx + dy * dy) ** 0.5


def metal1_pieces(dut):
    """The ladder's metal 1 as lists of touching rectangles."""
    metal = [rect for layer, rect in dut.shapes.paints if layer == "metal1"]
    pieces = []
    for rect in metal:
        joined = [piece for piece in pieces if any(touching(rect, other) for other in piece)]
        pieces = [piece for piece in pieces if piece not in joined] + [[rect] + [r for piece in joined for r in piece]]
    return pieces


def test_wide_square_edges():
    head = Rect(0, 0, 5730, 2160)
    for neck, wide in ((ladder.NECK, False), (tech.M1_WIDE, False), (tech.M1_WIDE + 2 * tech.GRID, True)):
        rise = Rect(2865 - neck // 2, 0, 2865 + neck // 2, 3720)
        print(f"neck {neck} nm on a 5730 nm head: wide {holds_wide_square([head, rise])}")
        assert holds_wide_square([head, rise]) == wide
    assert holds_wide_square([head, Rect(0, 2160, 5730, 3320)])
    assert not holds_wide_square([head, Rect(0, 2165, 5730, 3320)])


# The size sweep's smallest failing set takes four metal-2 tracks a side, and a head that reaches
# the third rises more than 3 um. On 5.73 um units such heads were wide metal
# 0.21 um from the next head; on 2.85 um units they are narrower than that.
WIDE_SETS = [
    dict(name="lad", w=5730, l=1000, dummies=1, groups=(("ra", 4, 2), ("rb", 4, 2)), twins=(("ra", "rb"),)),
    dict(name="lad", w=2850, l=1000, dummies=1, groups=(("ra", 4, 2), ("rb", 4, 2)), twins=(("ra", "rb"),)),
    dict(name="lad", w=5730, l=1000, dummies=4,
         groups=(("ra", 2), ("rb", 2), ("rc", 4), ("rd", 4), ("re", 8), ("rf", 8)),
         twins=(("ra", "rb"), ("rc", "rd"), ("re", "rf"))),
]


@pytest.mark.parametrize("values", WIDE_SETS, ids=["twostring_5p73", "twostring_2p85", "single_5p73"])
def test_wide_metal1_keeps_its_space(values):
    dut = Ladder(**values)
    metal = [rect for layer, rect in dut.shapes.paints if layer == "metal1"]
    tallest = max(rect.height for rect in metal)
    pieces = metal1_pieces(dut)
    wide = [piece for piece in pieces if holds_wide_square(piece)]
    print(f"w = {dut.w}: {len(pieces)} pieces of metal 1, tallest {tallest} nm, {len(wide)} wide")
    assert tallest > tech.M1_WIDE

    # check met1.3b beside every wide piece
    for piece in wide:
        nearest = min(gap(rect, other) for rect in piece for other in metal if other not in piece)
        print(f"wide piece at {piece[0]}: nearest other metal 1 {nearest:.0f} nm")
        assert nearest >= tech.M1_WIDE_SPACE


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


def test_strings_are_devices_of_their_own():
    dut = strung()
    devices = dut.devices()
    print("\n".join(map(str, devices)))
    assert len(devices) == 28 + 4
    assert len({device[0] for device in devices}) == len(devices)
    for name in ("rin_a", "rin_b"):
        units = [device[:5] for device in devices if device[0].startswith(f"R_{name}_")]
        assert units == [
            (f"R_{name}_1", "res_high_po_1p41", f"{name}_p", f"{name}_s1_n1", "b"),
            (f"R_{name}_2", "res_high_po_1p41", f"{name}_s1_n1", f"{name}_m", "b"),
            (f"R_{name}_3", "res_high_po_1p41", f"{name}_p", f"{name}_s2_n1", "b"),
            (f"R_{name}_4", "res_high_po_1p41", f"{name}_s2_n1", f"{name}_m", "b"),
        ]
    rf_a = [device[2:4] for device in devices if device[0].startswith("R_rf_a_")]
    assert rf_a == [("rf_a_p", "rf_a_n1")] + [(f"rf_a_n{k}", f"rf_a_n{k + 1}") for k in range(1, 9)] + [
        ("rf_a_n9", "rf_a_m")]


def test_strings_nodes_for_three_strings():
    dut = make(groups=(("ra", 6, 3), ("rb", 6, 3)), twins=(("ra", "rb"),))
    ra = [device[2:4] for device in dut.devices() if device[0].startswith("R_ra_")]
    print(ra)
    assert ra == [("ra_p", "ra_s1_n1"), ("ra_s1_n1", "ra_m"), ("ra_p", "ra_s2_n1"), ("ra_s2_n1", "ra_m"),
                  ("ra_p", "ra_s3_n1"), ("ra_s3_n1", "ra_m")]
    whole = make(groups=(("ra", 4, 4), ("rb", 4, 4)), twins=(("ra", "rb"),))
    assert [device[2:4] for device in whole.devices() if device[0].startswith("R_ra_")] == [("ra_p", "ra_m")] * 4


def resistance(devices, start, stop):
    """Resistance between two nodes of unit resistors, by exact nodal analysis."""
    nodes = sorted({node for device in devices for node in device[2:4]} - {stop})
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[Fraction(0)] * (size + 1) for _ in range(size)]
    for device in devices:
        p, m = device[2:4]
        for here, there in ((p, m), (m, p)):
            if here == stop:
                continue
            matrix[index[here]][index[here]] += 1
            if there != stop:
                matrix[index[here]][index[there]] -= 1
    matrix[index[start]][size] = Fraction(1)

    # solve for the node voltages with one unit of current into start
    for column in range(size):
        pivot = next(row for row in range(column, size) if matrix[row][column] != 0)
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column] != 0:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    return matrix[index[start]][size] / matrix[index[start]][index[start]]


def test_equivalent_resistance_in_units():
    checked = 0
    for values in list(random_sets(30)) + [dict(name="lad", w=1410, l=42190, dummies=2, **STRINGS)]:
        dut = Ladder(**values)
        devices = dut.devices()
        for name, count in dut.counts.items():
            strings = dut.strings[name]
            group = [device for device in devices if device[2].startswith(f"{name}_")]
            value = resistance(group, f"{name}_p", f"{name}_m")
            print(f"{name}: {count} units as {strings} strings, {value} units")
            assert value == Fraction(count, strings * strings)
            checked += 1
    assert resistance(strung().devices()[:4], "rin_a_p", "rin_a_m") == 1
    assert resistance(make().devices()[2:12], "rf_a_p", "rf_a_m") == 10
    print(f"{checked} groups checked")


def mirrored(dut):
    """The painted shapes reflected about the row's centre."""
    ends = dut.placement[0][1].x0 + dut.placement[-1][1].x1
    return {(layer, ends - rect.x1, rect.y0, ends - rect.x0, rect.y1) for layer, rect in dut.shapes.paints}


def test_even_strings_draw_a_mirror_image():
    sets = [values for values in random_sets(60)
            if all(len(entry) == 2 or entry[2] % 2 == 0 for entry in values["groups"])]
    sets += [dict(name="lad", w=1410, l=42190, dummies=2, **GAIN), dict(name="lad", w=1410, l=42190, dummies=2, **STRINGS)]
    for values in sets:
        dut = Ladder(**values)
        painted = {(layer, rect.x0, rect.y0, rect.x1, rect.y1) for layer, rect in dut.shapes.paints}
        print(f"{values['groups']}: {len(painted)} shapes")
        assert painted == mirrored(dut)
    assert len(sets) > 30


def test_strings_share_the_row_centroid():
    dut = strung()
    sums = body_sums(dut)
    ends = dut.placement[0][1].x0 + dut.placement[-1][1].x1
    for name, (count, x, y) in sums.items():
        print(f"{name}: {count} bodies, x sum {x} nm, y sum {y} nm, row ends {ends} nm")
    assert sums["rin_a"][0] == sums["rin_b"][0] == 4 and sums["rf_a"][0] == sums["rf_b"][0] == 10
    for name in ("rin_a", "rin_b", "rf_a", "rf_b"):
        count, x, y = sums[name]
        assert x == count * ends
        assert y * sums["rf_a"][0] == sums["rf_a"][2] * count


def drawn_nets(dut):
    """Each head's drawn net, as one representative metal rectangle per connected piece."""
    metal1 = [rect for layer, rect in dut.shapes.paints if layer == "metal1"]
    metal2 = [rect for layer, rect in dut.shapes.paints if layer == "metal2"]
    vias = [rect for layer, rect in dut.shapes.paints if layer == "via1"]
    pieces = [("metal1", rect) for rect in metal1] + [("metal2", rect) for rect in metal2]
    parent = list(range(len(pieces)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    def join(a, b):
        parent[root(a)] = root(b)

    # join touching metal on one layer, and metal 1 to metal 2 through each via
    for a in range(len(pieces)):
        for b in range(a + 1, len(pieces)):
            if pieces[a][0] == pieces[b][0] and touching(pieces[a][1], pieces[b][1]):
                join(a, b)
    for via in vias:
        below = [k for k, (layer, rect) in enumerate(pieces) if layer == "metal1" and touching(rect, via)]
        above = [k for k, (layer, rect) in enumerate(pieces) if layer == "metal2" and touching(rect, via)]
        assert below and above, via
        for k in below + above:
            join(k, below[0])

    nets = []
    for heads in dut.heads:
        nets.append({side: {root(k) for k, (layer, rect) in enumerate(pieces)
                            if layer == "metal1" and touching(rect, head)} for side, head in heads.items()})
    return nets


def test_drawn_wiring_follows_the_devices():
    for values in list(random_sets(12)) + [dict(name="lad", w=1410, l=42190, dummies=2, **STRINGS),
                                           dict(name="lad", w=350, l=350, dummies=1, **GAIN)]:
        dut = Ladder(**values)
        nets = drawn_nets(dut)
        assert all(len(piece) == 1 for heads in nets for piece in heads.values())
        devices = {device[0]: device for device in dut.devices()}

        # map each schematic node to the drawn net of the heads it reaches
        drawn = {}
        for name in dut.counts:
            number = 0
            for string in dut.string_columns(name):
                for k, column in enumerate(string):
                    number += 1
                    entry, exit = ("top", "bottom") if k % 2 == 0 else ("bottom", "top")
                    device = devices[f"R_{name}_{number}"]
                    for node, side in ((device[2], entry), (device[3], exit)):
                        drawn.setdefault(node, set()).update(nets[column][side])
        print(f"{values['groups']}: {len(drawn)} nodes on {len(set().union(*drawn.values()))} drawn nets")
        assert all(len(piece) == 1 for piece in drawn.values())
        assert len(set().union(*drawn.values())) == len(drawn)

        # find each end label on the drawn net of its node
        labelled = 0
        for label in dut.shapes.labels:
            if label.text == "b":
                continue
            heads = [nets[column][side] for column, pair in enumerate(dut.heads)
                     for side, head in pair.items() if head == label.rect]
            assert heads == [drawn[label.text]], label
            labelled += 1
        assert labelled == 2 * len(dut.counts)


def test_ladder_cells():
    cells = {cell.name: cell for cell in ladder_cells()}
    print(f"cells: {sorted(cells)}")
    assert sorted(cells) == ["ladder", "ladder_min", "ladder_wide"]
    for cell in cells.values():
        texts = [label.text for label in cell.shapes.labels]
        assert "b" not in texts and "vss" in texts
        assert cell.pins[-1] == "vss"
    smallest = cells["ladder_min"].primitives[0]
    assert (smallest.w, smallest.l, smallest.dummies) == (350, 350, 1)
    assert list(smallest.counts.values()) == [1, 1]
    assert smallest.columns == [None, "ra", "rb", None]

    # check the gain row: Rf outside, Rin at the centre, mirrored
    gain = cells["ladder"].primitives[0]
    print(f"ladder row: {gain.columns}")
    unit = Design().table("ladder")
    assert (gain.w, gain.l, gain.dummies) == (unit.length("w"), unit.length("l"), 2)
    assert gain.counts == {"rin_a": 4, "rin_b": 4, "rf_a": 10, "rf_b": 10}
    assert gain.strings == {"rin_a": 2, "rin_b": 2, "rf_a": 1, "rf_b": 1}
    half = [None, None] + ["rf_a", "rf_b"] * 5 + ["rin_a", "rin_b"] * 2
    assert gain.columns == half + half[::-1]
    assert gain.string_columns("rin_a") == [[12, 14], [19, 17]]
    assert gain.string_columns("rin_b") == [[13, 15], [18, 16]]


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
    from_model = RCON_1P41 + RSHEET_1P41 * device[5] / 1000
    print(f"from the model's sheet and end resistance: {from_model:.1f} ohm")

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
    assert abs(simulated - from_model) <= 0.01 * from_model
    assert abs(simulated - 10000) <= 0.01 * 10000


def test_gain_rin_reads_one_unit(tmp_path, ngspice):
    gain = next(cell for cell in ladder_cells() if cell.name == "ladder").primitives[0]
    rin = [device for device in gain.devices() if device[0].startswith("R_rin_a_")]
    unit = rin[0]
    print(f"rin_a: {len(rin)} devices, {gain.strings['rin_a']} strings")
    assert len(rin) == 4

    # simulate one unit and the four-unit Rin side by side on one thread
    library = os.path.join(tech.pdk_root(), "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    lines = ["* one ladder unit against rin_a", f".lib {library} tt", ".temp 27",
             "I1 0 unit 10u", f"XR0 unit 0 0 sky130_fd_pr__{unit[1]} L={unit[5] / 1000} mult=1 m=1",
             "I2 0 rin_a_p 10u"]
    for name, kind, p, m, _, length in rin:
        nodes = [0 if node == "rin_a_m" else node for node in (p, m)]
        lines.append(f"X{name} {nodes[0]} {nodes[1]} 0 sky130_fd_pr__{kind} L={length / 1000} mult=1 m=1")
    lines += [".control", "set num_threads=1", "op", "let r_unit = v(unit)/10u", "let r_rin = v(rin_a_p)/10u",
              "print r_unit r_rin", ".endc", ".end"]
    deck = tmp_path / "rin.spice"
    deck.write_text("\n".join(lines) + "\n")
    printed, output = ngspice(deck)
    assert "r_unit" in printed and "r_rin" in printed, output
    print(f"ngspice: unit {printed['r_unit']:.1f} ohm, rin_a {printed['r_rin']:.1f} ohm")
    assert abs(printed["r_rin"] - printed["r_unit"]) <= 0.001 * printed["r_unit"]
