# Primitive parameters and views

import random

import pytest

from tutbrick import magic, tech
from tutbrick.blocks.assembly import pair_in_ring
from tutbrick.cells import (all_cells, clkgen_cell, ladder_cells, logic_abutment_cell, logic_abutment_lvt_cell,
                            logic_cells, logic_corner_cell, mimcap_cells, mirror_cells, tgate_cells)
from tutbrick.geometry import Rect, Shapes, contact, square
from tutbrick.primitives import diffpair
from tutbrick.primitives.base import ParameterError, Pin, PinError
from tutbrick.primitives.diffpair import ACTIVE_MIN, ROW_MAX, DiffPair, w_max
from tutbrick.primitives.guardring import GuardRing

GATES = {"nmos", "nmoslvt", "pmos", "pmoslvt"}


def pair(**change):
    values = dict(name="dp", flavour="nfet_01v8_lvt", w=5000, l=1000, fingers=8, pattern="abba")
    values.update(change)
    return DiffPair(**values)


@pytest.mark.parametrize("change, words", [
    ({"fingers": 7}, ["fingers = 7", "multiple of 4", "4 to 400"]),
    ({"fingers": 6}, ["fingers = 6", "multiple of 4"]),
    ({"fingers": 0}, ["fingers = 0"]),
    ({"fingers": 404}, ["fingers = 404", "multiple of 4 from 4 to 400"]),
    ({"fingers": "8"}, ["fingers = '8' (str)", "give an int", "multiple of 4 from 4 to 400"]),
    ({"flavour": "pfet_01v8_lvt", "l": 300}, ["l = 300 nm", "0.350 um to 100.000 um"]),
    ({"l": 145}, ["l = 145 nm", "0.150 um"]),
    ({"w": 5002}, ["w = 5002 nm", "off the 5 nm grid"]),
    ({"w": 1495}, ["w = 1495 nm", "1.500 um to"]),
    ({"w": 100005}, ["w = 100005 nm", "out of range"]),
    ({"w": 5.0}, ["w = 5.0 (float)", "whole nanometres"]),
    ({"w": True}, ["w = True (bool)", "whole nanometres"]),
    ({"flavour": "nokit_nfet"}, ["flavour = 'nokit_nfet'", "nfet_01v8_lvt"]),
    ({"flavour": None}, ["flavour = None (NoneType)", "nfet_01v8_lvt"]),
    ({"pattern": "abab"}, ["pattern = 'abab'", "abba, quad"]),
    ({"dummies": 0}, ["dummies = 0", "from 1 to 4"]),
    ({"dummies": 5}, ["dummies = 5", "from 1 to 4"]),
    ({"dummies": True}, ["dummies = True (bool)", "give an int", "from 1 to 4"]),
    ({"dummies": 1.0}, ["dummies = 1.0 (float)", "give an int"]),
])
def test_pair_refuses(refused, change, words):
    refused(pair, change, words)


def test_pair_too_narrow_for_columns():
    with pytest.raises(ParameterError) as caught:
        pair(l=150, w=1500, fingers=4, pattern="quad")
    print(caught.value)
    for word in ("fingers = 4", "l = 0.150 um", "active row 1.440 um", f"at least {ACTIVE_MIN / 1000:.3f} um"):
        assert word in str(caught.value)


def test_routing_edge_draws_or_refuses():
    # step l by one grid across the columns' edge, where only a quad of 4 fingers has one
    pattern, fingers = "quad", 4
    tried = 0
    for l in range(150, 1500, tech.GRID):
        active = diffpair.active_length(pattern, fingers, l)
        if abs(active - ACTIVE_MIN) > 100:
            continue
        tried += 1
        if active >= ACTIVE_MIN:
            pair(flavour="nfet_01v8", w=1500, l=l, fingers=fingers, pattern=pattern)
        else:
            with pytest.raises(ParameterError, match="five routing columns"):
                pair(flavour="nfet_01v8", w=1500, l=l, fingers=fingers, pattern=pattern)
    print(f"{pattern} {fingers}: {tried} lengths at the edge")
    assert tried >= 2


# Sets that a random sweep found crashing off the grid
@pytest.mark.parametrize("values, refused", [
    (dict(flavour="nfet_01v8", pattern="quad", w=1855, l=195, fingers=28, dummies=3), None),
    (dict(flavour="pfet_01v8", pattern="quad", w=9460, l=245, fingers=4, dummies=3), "five routing columns"),
    (dict(flavour="nfet_01v8_lvt", pattern="quad", w=4235, l=4595, fingers=28, dummies=3), None),
    (dict(flavour="nfet_01v8", pattern="abba", w=91470, l=53085, fingers=24, dummies=3), "LU.2"),
])
def test_sweep_crash_sets(values, refused):
    print(f"drawing {values}")
    if refused:
        with pytest.raises(ParameterError, match=refused):
            DiffPair(name="dp", **values)
        return
    dut = DiffPair(name="dp", **values)
    assert all(tech.on_grid(value) for _, rect in dut.shapes.paints
               for value in (rect.x0, rect.y0, rect.x1, rect.y1))

    # every dummy-pad contact inside its pad by licon.8a on both sides
    pads = [rect for layer, rect in dut.shapes.paints if layer == "poly" and rect.height == diffpair.PAD]
    cuts = [rect for layer, rect in dut.shapes.paints if layer == "polycont" and rect.width == tech.LICON]
    assert len(pads) == 4
    for pad in pads:
        inside = [cut for cut in cuts if pad.x0 <= cut.x0 and cut.x1 <= pad.x1 and pad.y0 <= cut.y0 <= pad.y1]
        assert len(inside) == 1
        assert min(inside[0].x0 - pad.x0, pad.x1 - inside[0].x1) >= tech.POLY_ENCLOSE_LICON_END


def test_random_legal_sets_draw_or_refuse_clearly():
    chooser = random.Random(20261221)
    drawn = 0
    for _ in range(400):
        values = dict(flavour=chooser.choice(sorted(tech.FLAVOURS)), pattern=chooser.choice(diffpair.PATTERNS),
                      w=tech.GRID * chooser.randint(300, 6000), l=tech.GRID * chooser.randint(30, 4000),
                      fingers=4 * chooser.randint(1, 40), dummies=chooser.randint(1, 4))
        try:
            DiffPair(name="dp", **values)
            drawn += 1
        except ParameterError as caught:
            assert "legal" in str(caught), (values, str(caught))
    print(f"{drawn} of 400 drawn")
    assert drawn > 100


# Latch-up edge

@pytest.mark.parametrize("flavour, rule", [("nfet_01v8", "LU.2"), ("pfet_01v8_lvt", "LU.3")])
@pytest.mark.parametrize("pattern", diffpair.PATTERNS)
def test_pair_refuses_fingers_past_tap_reach(pattern, flavour, rule):
    edge = w_max(pattern)
    pair(flavour=flavour, pattern=pattern, w=edge, fingers=24)
    with pytest.raises(ParameterError) as caught:
        pair(flavour=flavour, pattern=pattern, w=edge + tech.GRID, fingers=24)
    print(caught.value)
    for word in (f"w = {edge + tech.GRID} nm", f"to {edge / 1000:.3f} um", rule, f"pattern {pattern}"):
        assert word in str(caught.value)


def test_widest_finger_by_hand():
    # 15 um from the contact centre, less half the contact, the pad margin, the ring gap and the ring's inset
    reach = 15000 - 85 - (340 + 270 + 210 + 330) - 600 - 120
    print(f"reach past the diffusion edge: {reach} nm")
    assert w_max("quad") == reach == 13045
    assert w_max("abba") == 2 * reach


@pytest.mark.parametrize("pattern, flavour, kind", [("abba", "nfet_01v8", "ptap"), ("quad", "pfet_01v8", "ntap")])
def test_tap_reach_edge_is_tight(pattern, flavour, kind, farthest_from_taps):
    # a row long enough that only the ring's long sides reach its middle
    dut = pair(flavour=flavour, pattern=pattern, w=w_max(pattern), fingers=24, l=1000)
    worst = farthest_from_taps(pair_in_ring("edge", dut, kind).shapes)
    print(f"{pattern}: farthest diffusion {worst} nm from a tap contact, reach {tech.TAP_REACH} nm")
    assert tech.TAP_REACH - tech.GRID < worst <= tech.TAP_REACH


def test_pair_refuses_long_rows():
    with pytest.raises(ParameterError) as caught:
        pair(flavour="pfet_01v8", pattern="abba", w=20000, l=98940, fingers=40, dummies=3)
    print(caught.value)
    for word in ("fingers = 40", "l = 98.940 um", "8.5", f"up to {ROW_MAX / 1e6:.3f} mm", "quad"):
        assert word in str(caught.value)
    longest = pair(flavour="nfet_01v8", pattern="abba", w=26090, l=20000, fingers=48)
    assert longest.shapes.bbox(["ndiff"]).width <= ROW_MAX


# Guard ring

@pytest.mark.parametrize("change, words", [
    ({"kind": "nokit"}, ["kind = 'nokit'", "ntap, ptap"]),
    ({"width": 400}, ["width = 400 nm", "0.410 um"]),
    ({"width": 410.0}, ["width = 410.0 (float)", "whole nanometres"]),
    ({"inner": Rect(0, 0, 500, 5000)}, ["inner = ", "500 nm x 5000 nm", "at least 0.540 um"]),
    ({"inner": (0, 0, 0, 5000)}, ["inner = (0, 0, 0, 5000)", "0 nm x 5000 nm", "at least 0.540 um"]),
    ({"inner": (0, 0, 5000.0, 5000)}, ["inner = ", "5000.0 (float) is not whole nanometres"]),
    ({"inner": (0, 0, 5002, 5000)}, ["inner = ", "5002 nm is off the 5 nm grid"]),
    ({"inner": (0, 0, 5000)}, ["inner = (0, 0, 5000) (tuple)", "(x0, y0, x1, y1)"]),
    ({"inner": None}, ["inner = None (NoneType)", "(x0, y0, x1, y1)"]),
    ({"net": "v dd"}, ["net = 'v dd' (str)", "ASCII letters, digits and underscores"]),
    ({"well": "nokit"}, ["well = 'nokit'", "full, ring"]),
    ({"well": "ring"}, ["well = 'ring' is not legal for kind = 'ptap'", "only with kind = 'ntap'"]),
    ({"well": "ring", "kind": "ntap", "width": 475}, ["width = 475 nm", "legal: 480 to 5000 nm", "nwell.1"]),
])
def test_ring_refuses(change, words):
    values = dict(name="ring", kind="ptap", inner=Rect(0, 0, 5000, 5000))
    values.update(change)
    with pytest.raises(ParameterError) as caught:
        GuardRing(**values)
    print(caught.value)
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("width", [410, 415, 1005, 4995])
def test_ring_widths_draw_on_grid(width):
    ring = GuardRing(name="ring", kind="ntap", inner=(0, 0, 5000, 4000), width=width)
    contacts = [rect for layer, rect in ring.shapes.paints if layer == "nsubdiffcont"]
    bottom = min(contacts, key=lambda rect: rect.y0)
    print(f"width {width}: bottom contacts {bottom}")
    assert bottom.y0 - ring.outer.y0 >= tech.TAP_ENCLOSE_LICON
    assert ring.inner.y0 - bottom.y1 >= tech.TAP_ENCLOSE_LICON


def test_ring_shaped_well_leaves_the_inside_bare():
    ring = GuardRing(name="ring", kind="ntap", inner=(0, 0, 5000, 4000), width=480, well="ring")
    wells = [rect for layer, rect in ring.shapes.paints if layer == "nwell"]
    print(f"wells {wells}")
    outer = ring.outer.grown(tech.NWELL_ENCLOSE_NTAP)
    assert min(rect.x0 for rect in wells) == outer.x0 and max(rect.y1 for rect in wells) == outer.y1
    assert all(min(rect.width, rect.height) == tech.NWELL_WIDTH for rect in wells)

    # the well reaches into the enclosed box only by its enclosure of the tap
    bare = ring.inner.grown(-tech.NWELL_ENCLOSE_NTAP)
    assert not any(rect.x0 < bare.x1 and bare.x0 < rect.x1 and rect.y0 < bare.y1 and bare.y0 < rect.y1
                   for rect in wells)


def test_ring_keeps_whole_nanometres():
    ring = GuardRing(name="ring", kind="ptap", inner=(0, 0, 1005, 8000))
    assert ring.shapes.bbox(["psubdiff"]).width == 1005 + 2 * 410


# Layout and views

@pytest.mark.parametrize("pattern, fingers", [("abba", 8), ("abba", 16), ("quad", 8), ("quad", 24)])
def test_pair_gate_count_and_centroid(pattern, fingers):
    dut = pair(pattern=pattern, fingers=fingers)
    gates = [rect for layer, rect in dut.shapes.paints if layer in GATES]
    rows = 1 if pattern == "abba" else 2
    assert len(gates) == 2 * fingers + 2 * dut.dummies * rows

    # gates of each side from the plan, centroids compared exactly
    moments = {}
    for row_index, units in enumerate(dut.rows()):
        fingers_in_row, _, lefts = dut.row_plan(units)
        for owner, left in zip(fingers_in_row, lefts):
            if owner == "D":
                continue
            area, mx, my = moments.get(owner, (0, 0, 0))
            moments[owner] = (area + 1, mx + left, my + row_index)
    print(f"{pattern} {fingers}: {moments}")
    assert moments["A"] == moments["B"]


def test_pair_schematic_sizes():
    dut = pair(fingers=24, pattern="quad")
    text = dut.schematic()
    assert "sky130_fd_pr/nfet_01v8_lvt.sym" in text
    assert "W=120\n" in text and "nf=24\n" in text and "L=1\n" in text
    symbol = dut.symbol()
    for pin in dut.pins:
        assert f"name={pin} dir=inout" in symbol


def test_magic_script():
    shapes = Shapes()
    shapes.paint("metal1", Rect(0, 0, 1000, 1000))
    shapes.paint("via1", Rect(100, 100, 250, 250))
    shapes.label("a", "metal1", Rect(0, 0, 1000, 1000))
    text = magic.script("cell", shapes, "test", ".", "cell.gds")
    assert text.startswith("# Generated by test")
    assert "box 0.045um 0.045um 0.305um 0.305um\npaint via1" in text
    assert "port make 1" in text and "gds write cell.gds" in text
    shapes.paint("nokit_layer", Rect(0, 0, 5, 5))
    with pytest.raises(ValueError, match="nokit_layer"):
        magic.script("cell", shapes, "test", ".")


def test_rect_grid():
    with pytest.raises(ValueError, match="grid"):
        Rect(0, 0, 1002, 1000)
    with pytest.raises(ValueError, match="empty"):
        Rect(0, 0, 0, 1000)
    with pytest.raises(ValueError, match="not whole nanometres"):
        Rect(0, 0, 1000.0, 1000)


def test_cells_build():
    names = [cell.name for cell in all_cells()]
    print(f"cells: {names}")
    assert names[:9] == ["input_pair", "pfet_pair", "ptap_ring", "ntap_ring", "pair_nfet_min", "pair_pfet_min",
                         "pair_abba_wmax", "pair_quad_wmax", "pair_odd_grid"]
    added = mirror_cells() + ladder_cells() + mimcap_cells() + tgate_cells() + logic_cells() + [clkgen_cell()] + [
        logic_abutment_cell(), logic_abutment_lvt_cell(), logic_corner_cell()]
    assert names[9:] == [cell.name for cell in added] + ["ota", "chopamp", "chopamp_c", "chopamp_loops"]
    assert {"mimcap", "mimcap_min"} <= set(names)


# Pin records

def test_pin_records_match_the_port_labels():
    primitives = {primitive.name: primitive for cell in all_cells() for primitive in cell.primitives}
    for primitive in primitives.values():
        records = primitive.pin_records()
        ports = [label for label in primitive.shapes.labels if label.port]
        print(f"{primitive.name}: {[record.name for record in records]}")
        assert sorted((label.text, label.layer, label.rect) for label in ports) == sorted(
            (record.name, record.layer, record.rect) for record in records)
        assert [record.name for record in records] == [pin for pin in primitive.pins
                                                       if any(label.text == pin for label in ports)]
        assert all(primitive.pin(record.name) == record for record in records)


def test_pin_record_of_a_pair():
    dut = pair()
    record = dut.pin("ga")
    print(record)
    assert isinstance(record, Pin) and record.layer == "metal3"
    assert [record.name for record in dut.pin_records()] == ["da", "db", "ga", "gb", "s"]


@pytest.mark.parametrize("name, words", [
    ("nokit", ["has no pin 'nokit'", "da, db, ga, gb, s, b"]),
    ("GA", ["has no pin 'GA'"]),
    ("b", ["pin 'b' of dp has no shape of its own", "drawn pins: da, db, ga, gb, s"]),
])
def test_unknown_or_undrawn_pin_is_refused(name, words):
    with pytest.raises(PinError) as caught:
        pair().pin(name)
    print(caught.value)
    assert all(word in str(caught.value) for word in words)


def test_pin_labelled_twice_is_refused():
    dut = pair()
    dut.shapes.label("ga", "metal1", Rect(0, 0, 100, 100))
    with pytest.raises(PinError, match="labelled 2 times"):
        dut.pin("ga")
    with pytest.raises(PinError, match="labelled 2 times"):
        dut.pin_records()


def test_plain_label_is_no_pin():
    dut = pair()
    dut.shapes.label("da", "metal1", Rect(0, 0, 100, 100), port=False)
    assert dut.pin("da").layer == "metal3"


# Contact stack

def test_contact_stack():
    shapes = Shapes()
    cut = square(1000, 1000, tech.LICON)
    assert contact(shapes, "ndiffc", cut) is None
    metal = Rect(900, 800, 1100, 1200)
    assert contact(shapes, "polycont", cut, li=cut.grown(tech.LI_ENCLOSE_LICON_END), metal=metal) == metal
    print(shapes.paints)
    assert shapes.paints == [
        ("ndiffc", cut), ("locali", Rect(915, 835, 1085, 1165)), ("viali", cut),
        ("polycont", cut), ("locali", Rect(835, 835, 1165, 1165)), ("viali", cut), ("metal1", metal)]
