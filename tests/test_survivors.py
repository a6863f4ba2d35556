# Survivors of the size sweep

import subprocess
import sys

import klayout.db as db
import pytest

from tutbrick import magic, tech
from tutbrick.blocks.assembly import device_in_ring, mirror_in_ring, pair_in_ring
from tutbrick.geometry import Shapes
from tutbrick.primitives import mosfet as mosfet_module
from tutbrick.primitives.base import COORDINATE_MAX, NAME_MAX, ParameterError
from tutbrick.primitives.diffpair import DiffPair
from tutbrick.primitives.guardring import WIDTH_MAX as RING_WIDTH_MAX, WIDTH_MIN as RING_WIDTH_MIN, GuardRing
from tutbrick.primitives.mirror import Mirror
from tutbrick.primitives.mosfet import Mosfet

HUGE = 10**30
SIDE = 2000


def ring_at(x0, y0):
    return GuardRing(name="ring", kind="ptap", inner=(x0, y0, x0 + SIDE, y0 + SIDE))


# ring far from the origin
@pytest.mark.parametrize("x0, y0", [
    (HUGE, 0),
    (0, -HUGE),
    (2_147_483_650, 0),
    (COORDINATE_MAX - SIDE + tech.GRID, 0),
    (0, -COORDINATE_MAX - tech.GRID),
])
def test_ring_far_from_the_origin_refused(refused, x0, y0):
    refused(ring_at, {"x0": x0, "y0": y0}, ["too far from the origin", "each corner within 10 mm of the origin"])


@pytest.mark.parametrize("x0, y0", [(COORDINATE_MAX - SIDE, 0), (0, -COORDINATE_MAX), (-COORDINATE_MAX, 0)])
def test_ring_at_the_bound_accepted(x0, y0):
    ring = ring_at(x0, y0)
    print(f"ring at ({x0}, {y0}): outer {ring.outer}")
    assert ring.inner.x0 == x0


# names
def test_name_of_the_longest_length_accepted():
    device = Mosfet(name="m" * NAME_MAX)
    print(f"name of {len(device.name)} characters accepted")


@pytest.mark.parametrize("length", [NAME_MAX + 1, 300])
def test_long_name_refused(refused, length):
    refused(Mosfet, {"name": "m" * length}, [f"is {length} characters long", f"at most {NAME_MAX} characters"])


def test_long_ring_net_refused(refused):
    refused(GuardRing, {"name": "ring", "inner": (0, 0, SIDE, SIDE), "net": "n" * (NAME_MAX + 1)},
            ["net = ", f"at most {NAME_MAX} characters"])


# ring kind against the devices
NFET_PAIR = dict(name="dp", flavour="nfet_01v8", w=1500, l=150, fingers=4, dummies=1, pattern="abba")
PFET_PAIR = dict(NFET_PAIR, flavour="pfet_01v8")
MIRROR = dict(name="cm", w_mirror=420, l_mirror=150, w_cascode=420, l_cascode=150, ratios=(1, 1), dummies=1)


@pytest.mark.parametrize("pair, kind, legal", [(NFET_PAIR, "ntap", "ptap"), (PFET_PAIR, "ptap", "ntap")])
def test_pair_in_a_ring_of_the_wrong_kind_refused(refused, pair, kind, legal):
    refused(lambda: pair_in_ring("wrong", DiffPair(**pair), kind), {},
            [f"kind = {kind!r}", f"legal: {legal!r}"])


@pytest.mark.parametrize("flavour, kind, legal", [("nfet_01v8", "ntap", "ptap"), ("pfet_01v8", "ptap", "ntap")])
def test_mirror_in_a_ring_of_the_wrong_kind_refused(refused, flavour, kind, legal):
    refused(lambda: mirror_in_ring("wrong", Mirror(flavour=flavour, **MIRROR), kind), {},
            [f"kind = {kind!r}", f"legal: {legal!r}"])


@pytest.mark.parametrize("pair, kind", [(NFET_PAIR, "ptap"), (PFET_PAIR, "ntap")])
def test_pair_in_a_ring_of_its_kind_accepted(pair, kind):
    cell = pair_in_ring("right", DiffPair(**pair), kind)
    print(f"{pair['flavour']} pair in a {kind} ring: {cell.name}")


# ring width of a single device
@pytest.mark.parametrize("ring_width", [HUGE, -HUGE, RING_WIDTH_MAX + tech.GRID, RING_WIDTH_MIN - tech.GRID])
def test_ring_width_out_of_range_named(refused, ring_width):
    device = Mosfet(name="bad_fet", w=1000)
    refused(lambda: device_in_ring("cell", device, ring_width=ring_width), {},
            [f"ring_width = {ring_width} nm is out of range",
             f"legal: {RING_WIDTH_MIN / 1000:.3f} um to {RING_WIDTH_MAX / 1000:.3f} um"])


def test_ring_width_just_past_a_wide_device_refused(refused):
    # the widest finger for a ring one grid step wider than the narrowest
    wider = RING_WIDTH_MIN + 5 * tech.GRID
    device = Mosfet(name="wide_fet", w=mosfet_module.w_max(wider))
    device_in_ring("cell", device, ring_width=wider)
    widest = max(width for width in range(RING_WIDTH_MIN, RING_WIDTH_MAX + 1, tech.GRID)
                 if mosfet_module.w_max(width) >= device.w)
    print(f"w = {device.w} nm: widest ring {widest} nm")
    refused(lambda: device_in_ring("cell", device, ring_width=widest + tech.GRID), {},
            [f"ring_width = {widest + tech.GRID} nm is too wide", f"{widest / 1000:.3f} um for this device"])


# GDS with an empty top cell
def write_gds(path, name, shapes=True):
    layout = db.Layout()
    top = layout.create_cell(name)
    if shapes:
        top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))


def test_gds_with_shapes_passes(tmp_path):
    write_gds(tmp_path / "cell.gds", "cell")
    magic.check_gds(str(tmp_path / "cell.gds"), "cell")


@pytest.mark.parametrize("case, words", [
    ("empty", "top cell cell is empty"),
    ("missing", "wrote no GDS"),
    ("zero", "wrote no GDS"),
    ("garbled", "cannot read"),
    ("other", "no cell cell"),
])
def test_gds_without_the_cell_fails(tmp_path, case, words):
    path = tmp_path / "cell.gds"
    if case == "empty":
        write_gds(path, "cell", shapes=False)
    elif case == "zero":
        path.write_bytes(b"")
    elif case == "garbled":
        path.write_bytes(b"not a gds stream at all")
    elif case == "other":
        write_gds(path, "another")
    with pytest.raises(magic.GdsError, match=words) as caught:
        magic.check_gds(str(path), "cell")
    print(caught.value)


def test_layout_step_fails_on_an_empty_top_cell(tmp_path):
    # a Magic script that draws nothing writes a GDS whose top cell is empty
    (tmp_path / "mag").mkdir()
    (tmp_path / "mag" / "empty.tcl").write_text(magic.script("empty", Shapes(), "tests", ".", "../gds/empty.gds"))
    result = subprocess.run([sys.executable, "-m", "tutbrick", "layout", "empty", "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "the top cell empty is empty" in result.stderr
    assert not (tmp_path / "gds" / "empty.gds").exists()
