# Logic gates, their cells and the clock generator

import os
import random
import re

import pytest

from drawing import corners

from tutbrick import tech
from tutbrick.blocks.rows import CLKGEN_PINS, clkgen_nets, track_levels, twin
from tutbrick.cells import (CLKGEN_GATES, all_cells, clkgen_cell, logic_abutment_cell, logic_abutment_lvt_cell,
                            logic_cells, logic_corner_cell)
from tutbrick.primitives.logic import (COLUMN_Y0, COLUMN_Y1, HEIGHT, L_MAX, NWELL_Y0, PITCH, RAIL, W_N_MAX, W_P_MAX,
                                       Logic)


def logic(**change):
    values = dict(name="lg", gate="inv", flavour="01v8", w_n=650, w_p=1300)
    values.update(change)
    return Logic(**values)


# Refused parameters

@pytest.mark.parametrize("change, words", [
    ({"gate": "nor2"}, ["gate = 'nor2' (str)", "inv, nand2"]),
    ({"gate": None}, ["gate = None (NoneType)", "inv, nand2"]),
    ({"flavour": "nokit"}, ["flavour = 'nokit' (str)", "01v8, 01v8_lvt"]),
    ({"flavour": "nfet_01v8"}, ["flavour = 'nfet_01v8' (str)", "01v8, 01v8_lvt"]),
    ({"flavour": 1.8}, ["flavour = 1.8 (float)"]),
    ({"w_n": 650.0}, ["w_n = 650.0 (float)", "whole nanometres", "0.420 um to 2.000 um"]),
    ({"w_n": "650"}, ["w_n = '650' (str)", "whole nanometres"]),
    ({"w_n": True}, ["w_n = True (bool)", "whole nanometres"]),
    ({"w_n": 652}, ["w_n = 652 nm", "off the 5 nm grid", "0.420 um to 2.000 um"]),
    ({"w_n": 415}, ["w_n = 415 nm", "out of range", "0.420 um to 2.000 um"]),
    ({"w_n": W_N_MAX + tech.GRID}, ["w_n = 2005 nm", "out of range", f"cell {HEIGHT / 1000:.3f} um high"]),
    ({"w_p": 4005}, ["w_p = 4005 nm", "out of range", "0.420 um to 4.000 um"]),
    ({"w_p": 0}, ["w_p = 0 nm", "0.420 um to 4.000 um"]),
    ({"w_p": 1301}, ["w_p = 1301 nm", "off the 5 nm grid"]),
    ({"w_p": None}, ["w_p = None (NoneType)", "whole nanometres"]),
    ({"l_n": 145}, ["l_n = 145 nm", "0.150 um to 8.000 um", "nfet_01v8"]),
    ({"l_n": L_MAX + tech.GRID}, ["l_n = 8005 nm", "out of range", "0.150 um to 8.000 um"]),
    ({"l_n": 151}, ["l_n = 151 nm", "off the 5 nm grid"]),
    ({"l_n": 1e3}, ["l_n = 1000.0 (float)", "whole nanometres"]),
    ({"l_p": 8005}, ["l_p = 8005 nm", "0.150 um to 8.000 um", "pfet_01v8"]),
    ({"flavour": "01v8_lvt", "l_p": 345}, ["l_p = 345 nm", "0.350 um to 8.000 um", "pfet_01v8_lvt"]),
    ({"flavour": "01v8_lvt", "l_n": 145}, ["l_n = 145 nm", "0.150 um to 8.000 um", "nfet_01v8_lvt"]),
])
def test_logic_refuses(refused, change, words):
    refused(logic, change, words)


def test_defaults_take_the_kit_minimum():
    for flavour in ("01v8", "01v8_lvt"):
        dut = logic(flavour=flavour)
        print(f"{flavour}: l_n {dut.l_n} nm, l_p {dut.l_p} nm")
        assert dut.l_n == tech.FLAVOURS[f"nfet_{flavour}"]["lmin"]
        assert dut.l_p == tech.FLAVOURS[f"pfet_{flavour}"]["lmin"]


# Sweep of legal sets

def sweep():
    """Both gates and flavours at the corners of the range, and random sets between."""
    sets = []
    for gate in ("inv", "nand2"):
        for flavour in ("01v8", "01v8_lvt"):
            lmin_n = tech.FLAVOURS[f"nfet_{flavour}"]["lmin"]
            lmin_p = tech.FLAVOURS[f"pfet_{flavour}"]["lmin"]
            for w_n, w_p in ((420, 420), (W_N_MAX, W_P_MAX)):
                for l_n, l_p in ((lmin_n, lmin_p), (L_MAX, L_MAX), (lmin_n, L_MAX), (L_MAX, lmin_p)):
                    sets.append(dict(gate=gate, flavour=flavour, w_n=w_n, w_p=w_p, l_n=l_n, l_p=l_p))
    chooser = random.Random(20261222)
    for _ in range(24):
        flavour = chooser.choice(("01v8", "01v8_lvt"))
        lmin_n = tech.FLAVOURS[f"nfet_{flavour}"]["lmin"]
        lmin_p = tech.FLAVOURS[f"pfet_{flavour}"]["lmin"]
        sets.append(dict(gate=chooser.choice(("inv", "nand2")), flavour=flavour,
                         w_n=tech.GRID * chooser.randint(84, W_N_MAX // tech.GRID),
                         w_p=tech.GRID * chooser.randint(84, W_P_MAX // tech.GRID),
                         l_n=tech.GRID * chooser.randint(lmin_n // tech.GRID, 600),
                         l_p=tech.GRID * chooser.randint(lmin_p // tech.GRID, 600)))
    return sets


SWEEP = sweep()


def test_sweep_draws_on_grid_in_a_fixed_frame():
    for values in SWEEP:
        dut = Logic(name="lg", **values)
        box = dut.shapes.bbox()
        print(f"{values}: {dut.width} nm wide")
        assert all(tech.whole(value) and tech.on_grid(value) for value in corners(dut.shapes))
        assert dut.width % PITCH == 0
        assert (box.x0, box.y0, box.x1, box.y1) == (0, 0, dut.width, HEIGHT)


def test_sweep_keeps_rails_wells_and_columns_in_place():
    for values in SWEEP:
        dut = Logic(name="lg", **values)
        width = dut.width
        metal = {rect for layer, rect in dut.shapes.paints if layer == "metal1"}
        wells = [rect for layer, rect in dut.shapes.paints if layer == "nwell"]
        columns = [record for record in dut.pin_records() if record.name not in ("vdd", "vss")]
        print(f"{values}: rails, well and {[record.name for record in columns]} columns")
        assert any((rect.x0, rect.y0, rect.x1, rect.y1) == (0, 0, width, RAIL) for rect in metal)
        assert any((rect.x0, rect.y0, rect.x1, rect.y1) == (0, HEIGHT - RAIL, width, HEIGHT) for rect in metal)
        assert [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in wells] == [(0, NWELL_Y0, width, HEIGHT)]
        assert [record.name for record in columns] == [pin for pin in dut.pins if pin not in ("vdd", "vss")]
        for record in columns:
            assert (record.layer, record.rect.y0, record.rect.y1) == ("metal1", COLUMN_Y0, COLUMN_Y1)


def test_sweep_keeps_diffusion_off_the_side_edges():
    # the n-well must enclose the pdiff by 180 nm in a cell on its own
    for values in SWEEP:
        dut = Logic(name="lg", **values)
        for layer, rect in dut.shapes.paints:
            if layer in ("ndiff", "pdiff", "nsubdiff"):
                assert rect.x0 >= tech.NWELL_ENCLOSE_PDIFF and rect.x1 <= dut.width - tech.NWELL_ENCLOSE_PDIFF


def test_taps_reach_every_diffusion(farthest_from_taps):
    worst = max(farthest_from_taps(Logic(name="lg", **values).shapes) for values in SWEEP)
    print(f"farthest diffusion corner {worst} nm from a tap contact, reach {tech.TAP_REACH} nm")
    assert worst < tech.TAP_REACH


def test_long_inverter_width_by_hand():
    # a column, source strip and gate start, an 8 um gate, drain contact and the edge, in whole pitches
    dut = logic(l_n=8000, l_p=8000)
    print(f"long inverter {dut.width} nm wide")
    assert dut.plan()["gate_left"] == 765
    assert dut.width == 9660 == 21 * PITCH


# Views

def test_pins_and_devices():
    inverter = logic()
    nand = logic(gate="nand2", w_n=840, w_p=1000, flavour="01v8_lvt")
    print(f"pins {inverter.pins} and {nand.pins}")
    assert inverter.pins == ("a", "y", "vdd", "vss")
    assert nand.pins == ("a", "b", "y", "vdd", "vss")
    assert inverter.devices() == [("MN", "nfet_01v8", "y", "a", "vss", "vss", 650, 150, 1),
                                  ("MP", "pfet_01v8", "y", "a", "vdd", "vdd", 1300, 150, 1)]
    assert nand.devices() == [("MNA", "nfet_01v8_lvt", "y", "a", "stack", "vss", 840, 150, 1),
                              ("MNB", "nfet_01v8_lvt", "stack", "b", "vss", "vss", 840, 150, 1),
                              ("MPA", "pfet_01v8_lvt", "y", "a", "vdd", "vdd", 1000, 350, 1),
                              ("MPB", "pfet_01v8_lvt", "y", "b", "vdd", "vdd", 1000, 350, 1)]
    ports = {label.text for label in nand.shapes.labels if label.port}
    assert ports == set(nand.pins)


def subcircuit_pins(text, name):
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)
    assert found, f"no subcircuit {name}"
    return found.group(1).split()


def test_cells_netlist_in_pin_order(netlist_cell):
    for cell in logic_cells():
        text = netlist_cell(cell)
        gate = cell.primitives[0]
        assert subcircuit_pins(text, cell.name) == list(gate.pins)
        assert subcircuit_pins(text, gate.name) == list(gate.pins)
        assert f"x1 {' '.join(gate.pins)} {gate.name}" in text
        assert text.count("sky130_fd_pr__nfet_01v8 ") == text.count("sky130_fd_pr__pfet_01v8 ") == len(gate.devices()) // 2


@pytest.mark.parametrize("build", [logic_abutment_cell, logic_abutment_lvt_cell, logic_corner_cell])
def test_abutment_trials_share_one_frame(build):
    cell = build()
    wells = sorted((rect.x0, rect.x1) for layer, rect in cell.shapes.paints if layer == "nwell")
    print(f"{cell.name}: wells {wells}")
    assert all(tech.on_grid(value) for value in corners(cell.shapes))
    assert cell.shapes.bbox().height == HEIGHT
    assert wells[0][0] == 0 and all(left[1] == right[0] for left, right in zip(wells, wells[1:]))


# Logic levels in ngspice

def test_logic_levels(tmp_path, netlist_cell, ngspice):
    cells = {cell.name: cell for cell in logic_cells()}
    vectors = {"logic_inv": [(0,), (1,)], "logic_nand2": [(0, 0), (0, 1), (1, 0), (1, 1)]}
    expected = {"logic_inv": [1, 0], "logic_nand2": [1, 1, 1, 0]}

    # one instance for each input vector, all in one operating point
    lines = []
    for name, cell in cells.items():
        (tmp_path / f"{name}.spice").write_text(netlist_cell(cell))
        lines.append(f".include {tmp_path / f'{name}.spice'}")
        inputs = [pin for pin in cell.pins if pin not in ("y", "vdd", "vss")]
        for index, vector in enumerate(vectors[name]):
            nets = {pin: f"{pin}_{name}_{index}" for pin in inputs}
            nets.update(y=f"y_{name}_{index}", vdd="vdd", vss="0")
            lines += [f"V{nets[pin]} {nets[pin]} 0 {1.8 * bit}" for pin, bit in zip(inputs, vector)]
            lines.append(f"X{name}_{index} {' '.join(nets[pin] for pin in cell.pins)} {name}")
    library = os.path.join(tech.pdk_root(), "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    deck = tmp_path / "levels.spice"
    deck.write_text("* logic levels\n" f".lib {library} tt\n.temp 27\nVdd vdd 0 1.8\n" + "\n".join(lines) +
                    "\n.control\nset num_threads=1\nop\nprint all\n.endc\n.end\n")
    print("at tt, 27 C and 1.8 V")
    printed, output = ngspice(deck)

    for name in cells:
        for index, vector in enumerate(vectors[name]):
            assert f"y_{name}_{index}" in printed, output
            level = printed[f"y_{name}_{index}"]
            print(f"ngspice: {name} inputs {vector} give y = {level:.4f} V")
            if expected[name][index]:
                assert level > 1.79
            else:
                assert level < 0.01


# Clock generator

def test_clkgen_netlist_follows_the_table(netlist_cell):
    cell = clkgen_cell()
    text = netlist_cell(cell)
    assert subcircuit_pins(text, "clkgen") == list(CLKGEN_PINS)
    instances = {line.split()[0]: line.split()[1:] for line in text.split(".ends")[0].splitlines()
                 if line.startswith("x")}
    assert sorted(instances) == sorted(row[0] for row in CLKGEN_GATES)
    for row in CLKGEN_GATES:
        instance, gate, w_n, w_p, l_n, l_p = row[:6]
        nets = clkgen_nets(row)
        *connected, symbol = instances[instance]
        pins = subcircuit_pins(text, symbol)
        print(f"{instance}: {dict(zip(pins, connected))} on {symbol}")
        assert dict(zip(pins, connected)) == nets
        primitive = next(primitive for primitive in cell.primitives if primitive.name == symbol)
        assert (primitive.gate, primitive.w_n, primitive.w_p, primitive.l_n, primitive.l_p) == (gate, w_n, w_p, l_n, l_p)
    assert " m=" not in text.split(".ends")[0]


def test_clkgen_table_closes_the_loop():
    outputs = {row[8]: row[0] for row in CLKGEN_GATES}
    inputs = {net for row in CLKGEN_GATES for net in row[6:8] if net}
    print(f"outputs {sorted(outputs)}, inputs {sorted(inputs)}")
    assert len(outputs) == len(CLKGEN_GATES)
    assert inputs - set(outputs) == {"clk"}
    assert {"ph1", "ph1b", "ph2", "ph2b"} <= set(outputs)


def test_clkgen_halves_are_mirror_images():
    cell = clkgen_cell()
    width = cell.shapes.bbox().x1
    places = {item.instance: (item.x, item.x + item.gate.width, item.flipped) for item in cell.placed}
    for instance, (x0, x1, flipped) in places.items():
        other = twin(instance)
        if other is None:
            print(f"{instance} at {x0} to {x1}, in the middle")
            assert x0 + x1 == width
            continue
        print(f"{instance} at {x0} to {x1}, its twin {other} at {places[other][:2]}")
        assert (width - x1, width - x0) == places[other][:2]
        assert flipped != places[other][2]

    # twin nets run mirrored, and on one level unless they cross the middle
    levels = track_levels(cell.placed)
    middle = levels[len(levels) // 2]
    tracks = {label.text: label.rect for label in cell.shapes.labels if label.layer == "metal2"}
    for net, rect in tracks.items():
        other = twin(net)
        if other is None:
            continue
        mirrored = tracks[other]
        print(f"{net} {rect.x0}..{rect.x1} at {rect.y0}, {other} {mirrored.x0}..{mirrored.x1} at {mirrored.y0}")
        assert (width - rect.x1, width - rect.x0) == (mirrored.x0, mirrored.x1)
        if rect.x1 < width // 2 or rect.x0 > width // 2:
            assert rect.y0 == mirrored.y0
        else:
            assert rect.center_y + mirrored.center_y == 2 * middle


def test_clkgen_ports_on_metal():
    cell = clkgen_cell()
    ports = {label.text: label.layer for label in cell.shapes.labels if label.port}
    print(f"ports {ports}")
    assert set(ports) == set(CLKGEN_PINS)
    assert all(layer.startswith("metal") for layer in ports.values())
    assert all(tech.on_grid(value) for value in corners(cell.shapes))
    assert "clkgen" in {cell.name for cell in all_cells()}
