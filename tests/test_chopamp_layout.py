# Block layout: floorplan, loop links and the clock generator's exits

import pytest

from tutbrick import design as designs
from tutbrick.blocks import chopamp_layout as layout
from tutbrick.blocks.chopamp import LOOP_PINS, PINS, loops_block
from tutbrick.cells import chopamp_c_cell, chopamp_cell, chopamp_loops_cell, chopper_cell, clkgen_cell
from tutbrick.geometry import Rect, Shapes
from tutbrick.primitives.base import ParameterError

GATE_LIMIT = 30000  # nm of routed wire on ga and on gb


@pytest.fixture(scope="module")
def drawn():
    print("routing chopamp once for the module")
    return layout.routed(designs.load())


@pytest.fixture(scope="module")
def placed():
    groups = layout.layout_groups(designs.load())
    positions = layout.place(groups, layout.ROWS, layout.ROW_GAPS)
    boxes = {key: Rect(x, y, x + groups[key].width, y + groups[key].height) for key, (x, y) in positions.items()}
    return boxes


def test_closed_and_open_cells_differ_only_by_their_links(drawn):
    closed, opened = chopamp_cell(), chopamp_loops_cell()
    links = [("metal2", link) for _, _, _, _, link in drawn.links]
    print(f"{len(links)} links: {[(a, b) for a, b, _, _, _ in drawn.links]}")
    assert sorted(closed.shapes.paints, key=repr) == sorted(opened.shapes.paints + links, key=repr)
    assert closed.pins == PINS and opened.pins == PINS + LOOP_PINS
    ports = {label.text for label in opened.shapes.labels if label.port}
    assert ports == set(PINS + LOOP_PINS)


def test_capacitance_twin_is_the_same_layout(drawn):
    block, twin = chopamp_cell(), chopamp_c_cell()
    print(f"{block.name}: {len(block.shapes.paints)} shapes, {twin.name}: {len(twin.shapes.paints)} shapes")
    assert twin.name == "chopamp_c"
    assert twin.shapes.paints == block.shapes.paints and twin.shapes.labels == block.shapes.labels
    assert twin.pins == block.pins and twin.blocks == block.blocks


def test_every_cut_of_the_testbench_has_a_link(drawn):
    cuts = {(driving, driven) for driving, driven, _, _, _ in drawn.links}
    print(f"cuts {sorted(cuts)}")
    assert cuts == {("outn", "fbn"), ("outp", "fbp"), ("cm1o", "cm1i"), ("cm2o", "cm2i")}
    nets = {instance: nets for instance, _, nets in loops_block().blocks}
    assert nets["xladder"]["rf_a_p"] == "fbn" and nets["xladder"]["rf_b_p"] == "fbp"
    assert nets["xota"]["cm1i"] == "cm1i" and nets["xota"]["cm2o"] == "cm2o"


def test_floorplan_order_on_the_axis(placed):
    order = ["clkgen", "cc", "stage2", "pload", "pcascode", "chop_out", "ncascode", "input_pair", "chop_in", "ladder"]
    tops = [placed[key].y1 for key in order]
    print("tops from the top down:", ", ".join(f"{key} {top / 1000:.2f}" for key, top in zip(order, tops)))
    assert tops == sorted(tops, reverse=True)
    for key in order:
        assert abs(placed[key].x0 + placed[key].x1) <= 10, f"{key} is off the axis"

    # the tail beside the input chopper, below the pair
    assert placed["tail"].x1 < placed["chop_in"].x0 and placed["tail"].y1 < placed["input_pair"].y0


def test_gate_nets_are_short(drawn):
    for net in ("ga", "gb"):
        print(f"{net}: {drawn.lengths[net] / 1000:.2f} um routed")
        assert 0 < drawn.lengths[net] < GATE_LIMIT


def test_rf_returns_run_outside_the_rows(drawn, placed):
    rows = Rect(min(box.x0 for box in placed.values()), min(box.y0 for box in placed.values()),
                max(box.x1 for box in placed.values()), max(box.y1 for box in placed.values()))
    for net in ("outp", "outn"):
        layer, line = drawn.ports[net]
        print(f"{net} return on {layer} at x {line.x0 / 1000:.2f} to {line.x1 / 1000:.2f} um")
        assert layer == "metal3" and (line.x1 < rows.x0 or line.x0 > rows.x1)
        assert line.height > rows.height // 2


def test_phase_pads_leave_the_clock_generator():
    cell = clkgen_cell()
    box = cell.shapes.bbox()
    exits = layout.phase_exits(cell)
    pads = {label.text: label.rect for label in exits.shapes.labels if label.text in layout.PHASES + ("clk",)}
    print({net: (rect.x0, rect.y0) for net, rect in pads.items()})
    assert set(pads) == set(layout.PHASES) | {"clk"}
    assert pads["ph1"].x1 < box.x0 and pads["ph1b"].x1 < box.x0
    assert pads["ph2"].x0 > box.x1 and pads["ph2b"].x0 > box.x1
    for net, pad in pads.items():
        assert ("metal2", pad) in exits.shapes.paints


def test_phase_exits_refuse_a_third_track():
    cell = clkgen_cell()
    shapes = Shapes()
    shapes.add(cell.shapes)
    track = next(label.rect for label in cell.shapes.labels if label.text == "ph1")
    shapes.label("ph2", "metal2", track)
    with pytest.raises(ParameterError, match="3 phase tracks leave the row's left end"):
        layout.phase_exits(type(cell)(cell.name, cell.pins, shapes))


def test_chopper_output_pin_mirrors_oa():
    cell = chopper_cell()
    moved = layout.mirrored_output(cell)
    box = cell.shapes.bbox()
    oa = next(label.rect for label in moved.shapes.labels if label.text == "oa")
    ob = next(label.rect for label in moved.shapes.labels if label.text == "ob")
    print(f"oa {oa}, ob {ob}")
    assert (ob.x0 - box.x0, ob.y0) == (box.x1 - oa.x1, oa.y0)


def test_chopper_output_pin_needs_its_track():
    cell = chopper_cell()
    shapes = Shapes()
    shapes.add(cell.shapes)
    shapes.paints = [(layer, rect) for layer, rect in shapes.paints if layer != "metal2"]
    with pytest.raises(ParameterError, match="no metal-2 track of ob mirrors oa's"):
        layout.mirrored_output(type(cell)(cell.name, cell.pins, shapes))
