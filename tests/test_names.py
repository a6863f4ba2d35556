# Names, lists and ranges of every primitive

import random

import pytest

from tutbrick import tech
from tutbrick.blocks.assembly import in_ring, ladder_in_ring, mirror_in_ring, pair_in_ring
from tutbrick.cells import all_cells
from tutbrick.primitives import diffpair, mirror as mirror_module, tgate as tgate_module
from tutbrick.primitives.base import IDENTIFIER_FORM, ParameterError
from tutbrick.primitives.diffpair import RING_GAP, ROW_MAX, DiffPair, w_max
from tutbrick.primitives.guardring import INNER_MAX, GuardRing
from tutbrick.primitives.ladder import Ladder
from tutbrick.primitives.logic import Logic
from tutbrick.primitives.mimcap import MimCap
from tutbrick.primitives.mirror import Mirror
from tutbrick.primitives.mosfet import Mosfet
from tutbrick.primitives.tgate import TGate

HUGE = 10**30
HUGE_SHOWN = "1000000000000000000000000000000"


def builder(primitive, **defaults):
    def build(**change):
        return primitive(**{**defaults, **change})
    return build


PRIMITIVES = {
    "pair": builder(DiffPair, name="dp", flavour="nfet_01v8", w=1500, l=150, fingers=8, dummies=2, pattern="quad"),
    "ring": builder(GuardRing, name="ring", kind="ptap", inner=(0, 0, 5000, 4000)),
    "mirror": builder(Mirror, name="cm", flavour="pfet_01v8", w_mirror=420, l_mirror=150, w_cascode=420,
                      l_cascode=150, ratios=(1, 1), dummies=1),
    "ladder": builder(Ladder, name="lad", w=350, l=350, groups=(("ra", 1), ("rb", 1)), twins=(("ra", "rb"),),
                      dummies=1),
    "mimcap": builder(MimCap, name="mc", w=2000, l=2000, groups={"ca": 1, "cb": 1}),
    "tgate": builder(TGate, name="tg", flavour="01v8", w_n=420, w_p=420, l_n=150, l_p=150, fingers=1),
    "logic": builder(Logic, name="lg", gate="nand2", w_n=420, w_p=420),
    "mosfet": builder(Mosfet, name="fet", flavour="nfet_01v8", w=420, l=150, fingers=1),
}


def nets_and_devices(primitive):
    """Every net name (pins and device terminals) and every device name of a primitive."""
    nets = set(primitive.pins)
    names = []
    for device in primitive.devices():
        names.append(device[0])
        terminals = 4 if len(device) == 9 else 3 if device[1].startswith("res_high_po") else 2
        nets.update(device[2:2 + terminals])
    return nets, names


def clashes(names):
    """Groups of names that are one name when case is ignored."""
    groups = {}
    for name in names:
        groups.setdefault(name.lower(), []).append(name)
    return [group for group in groups.values() if len(group) > 1]


# Cell names

@pytest.mark.parametrize("kind", PRIMITIVES)
@pytest.mark.parametrize("name", ["rä", "r-a", "1ra", "", "r a", "ra\n", "ｒa", None, 7])
def test_name_refused(refused, kind, name):
    refused(PRIMITIVES[kind], {"name": name}, [f"name = {name!r} ({type(name).__name__}) is not legal",
                                               IDENTIFIER_FORM])


@pytest.mark.parametrize("kind", PRIMITIVES)
@pytest.mark.parametrize("name", ["_", "r", "R_1a", "ra_", "A" * 64])
def test_name_accepted(kind, name):
    print(f"drawing {kind} named {name!r}")
    assert PRIMITIVES[kind](name=name).name == name


# Nets and group names

@pytest.mark.parametrize("net", ["vä", "v-dd", "1v", "v dd", None, 0])
def test_ring_net_refused(refused, net):
    refused(PRIMITIVES["ring"], {"net": net}, [f"net = {net!r} ({type(net).__name__}) is not legal", IDENTIFIER_FORM])


@pytest.mark.parametrize("net", ["gnd", "GND", "Gnd"])
def test_ring_net_gnd_refused(refused, net):
    refused(PRIMITIVES["ring"], {"net": net}, [f"net = {net!r} is not legal", "ground"])


@pytest.mark.parametrize("net", ["VDD", "_", "vdd_1a", "gnd_a", "agnd"])
def test_ring_net_accepted(net):
    ring = PRIMITIVES["ring"](net=net)
    print(f"ring on {net}: pins {ring.pins}")
    assert ring.pins == (net,) and ring.shapes.labels[0].text == net


def ladder_pair(first, second, **change):
    return dict(groups=((first, 1), (second, 1)), twins=((first, second),), **change)


@pytest.mark.parametrize("change, words", [
    (ladder_pair("rä", "rb"), ["group name = 'rä' (str) is not legal", IDENTIFIER_FORM]),
    (ladder_pair("r-a", "rb"), ["group name = 'r-a' (str)", IDENTIFIER_FORM]),
    (ladder_pair("9a", "rb"), ["group name = '9a' (str)", IDENTIFIER_FORM]),
    (ladder_pair("ra", "RA"), ["group name 'RA' differs from 'ra' only in case", "LVS compares names without case"]),
    (ladder_pair("RA", "ra"), ["group name 'ra' differs from 'RA' only in case"]),
    (dict(groups=(("ra", 2), ("rb", 2), ("Rb", 2), ("rc", 2)), twins=(("ra", "rb"), ("Rb", "rc"))),
     ["group name 'Rb' differs from 'rb' only in case"]),
    (ladder_pair("dummy", "rb"), ["group name 'dummy' is taken by the dummy units' devices"]),
    (ladder_pair("ra", "Dummy"), ["group name 'Dummy' is taken by the dummy units' devices"]),
    (dict(groups=(("ra", 1), ("rb", 1)), twins=(("ra", "rä"),)), ["twins name = 'rä' (str) is not legal"]),
    (dict(groups=(("ra", 1), ("rb", 1)), twins=(("ra", ["rb"]),)), ["twins name = ['rb'] (list) is not legal"]),
    (dict(groups=(("ra", 1), ("rb", 1)), twins=(("ra", "RB"),)), ["twins name 'RB' (str) is not a group", "ra, rb"]),
])
def test_ladder_names_refused(refused, change, words):
    refused(PRIMITIVES["ladder"], change, words)


@pytest.mark.parametrize("change", [
    ladder_pair("ra", "Rb"),
    ladder_pair("ra", "ra_"),
    ladder_pair("dummy_a", "dummya"),
    ladder_pair("_", "b"),
])
def test_ladder_names_accepted(change):
    dut = PRIMITIVES["ladder"](**change)
    nets, devices = nets_and_devices(dut)
    print(f"pins {dut.pins}, devices {devices}")
    assert not clashes(nets) and not clashes(devices)


@pytest.mark.parametrize("groups, words", [
    ({"cä": 1, "cb": 1}, ["group name = 'cä' (str) is not legal", "lower-case ASCII letters"]),
    ({"c-a": 1, "cb": 1}, ["group name = 'c-a' (str)", "lower-case ASCII letters"]),
    ({"1a": 1, "cb": 1}, ["group name = '1a' (str)", "starting with a letter"]),
    ({"ca": 1, "CA": 1}, ["group name = 'CA' (str)", "lower-case"]),
    ({"CA": 1, "ca": 1}, ["group name = 'CA' (str)", "lower-case"]),
])
def test_mimcap_names_refused(refused, groups, words):
    refused(PRIMITIVES["mimcap"], {"groups": groups}, words)


@pytest.mark.parametrize("groups", [{"c": 1, "c_": 1}, {"a" * 16: 1, "b" * 16: 1}, {"ca_top": 1, "ca": 1}])
def test_mimcap_names_accepted(groups):
    dut = PRIMITIVES["mimcap"](groups=groups)
    nets, devices = nets_and_devices(dut)
    print(f"pins {dut.pins}")
    assert not clashes(nets) and not clashes(devices)


def test_built_cells_have_no_clashing_names():
    checked = 0
    for cell in all_cells():
        assert not clashes(cell.pins), cell.name
        for primitive in cell.primitives:
            nets, devices = nets_and_devices(primitive)
            assert not clashes(nets) and not clashes(devices), primitive.name
            checked += 1
    print(f"{checked} primitives without clashing names")


def test_random_ladders_have_no_clashing_names():
    chooser = random.Random(20261223)
    letters = ["r", "R", "a", "A", "_", "1", "n", "p", "m"]
    drawn = 0
    for _ in range(200):
        names = ["".join(chooser.choice(letters) for _ in range(chooser.randint(1, 4))) for _ in range(4)]
        counts = [chooser.choice([1, 2, 4])] * 2 + [chooser.choice([2, 4])] * 2
        try:
            dut = Ladder(name="lad", w=350, l=350, groups=tuple(zip(names, counts)),
                         twins=((names[0], names[1]), (names[2], names[3])))
        except ParameterError as caught:
            assert "legal" in str(caught)
            continue
        drawn += 1
        nets, devices = nets_and_devices(dut)
        assert not clashes(nets) and not clashes(devices), names
    print(f"{drawn} of 200 drawn")
    assert drawn > 20


# Empty lists

@pytest.mark.parametrize("kind, change, words", [
    ("ladder", {"groups": ()}, ["groups = () (tuple) must not be empty"]),
    ("ladder", {"groups": []}, ["groups = [] (list) must not be empty"]),
    ("ladder", {"twins": ()}, ["twins = () (tuple) must not be empty"]),
    ("ladder", {"twins": []}, ["twins = [] (list) must not be empty"]),
    ("mimcap", {"groups": {}}, ["groups = {} (dict) must not be empty"]),
    ("mimcap", {"groups": ()}, ["groups = () (tuple) must not be empty"]),
    ("mimcap", {"groups": []}, ["groups = [] (list) must not be empty"]),
    ("mirror", {"ratios": ()}, ["ratios = () (tuple) must not be empty"]),
    ("mirror", {"ratios": []}, ["ratios = [] (list) must not be empty"]),
])
def test_empty_list_refused(refused, kind, change, words):
    refused(PRIMITIVES[kind], change, words + ["legal"])


@pytest.mark.parametrize("kind, change", [
    ("ladder", {"groups": [("ra", 1), ("rb", 1)], "twins": [("ra", "rb")]}),
    ("mimcap", {"groups": [("ca", 1), ("cb", 1)]}),
    ("mirror", {"ratios": [1, 1]}),
])
def test_shortest_list_accepted(kind, change):
    print(f"drawing {kind} with {change}")
    PRIMITIVES[kind](**change)


# Values out of range, as given

LARGEST = [
    ("pair", "w", w_max("quad")), ("pair", "l", tech.LMAX), ("pair", "fingers", 400), ("pair", "dummies", 4),
    ("ring", "width", 5000),
    ("mirror", "w_mirror", mirror_module.W_MAX), ("mirror", "l_cascode", tech.LMAX), ("mirror", "dummies", 4),
    ("ladder", "w", 5730), ("ladder", "l", 100000), ("ladder", "dummies", 4),
    ("mimcap", "w", 30000), ("mimcap", "l", 30000),
    ("tgate", "w_n", tgate_module.W_MAX), ("tgate", "l_p", tech.LMAX), ("tgate", "fingers", 16),
    ("logic", "w_p", 4000), ("logic", "l_n", 8000),
]
COUNTS = {"fingers", "dummies"}


@pytest.mark.parametrize("kind, parameter, largest", LARGEST)
def test_huge_value_shown_as_given(refused, kind, parameter, largest):
    unit = "" if parameter in COUNTS else " nm"
    words = [f"{parameter} = {HUGE_SHOWN}{unit} is", "legal: "]
    refused(PRIMITIVES[kind], {parameter: HUGE}, words)
    refused(PRIMITIVES[kind], {parameter: -HUGE}, [f"{parameter} = -{HUGE_SHOWN}{unit} is"])
    refused(PRIMITIVES[kind], {parameter: 1e30}, [f"{parameter} = 1e+30 (float) is not legal"])
    print(f"drawing {kind} at {parameter} = {largest}")
    PRIMITIVES[kind](**{parameter: largest})


@pytest.mark.parametrize("kind, change, words, largest", [
    ("mirror", {"ratios": (1, HUGE)}, [f"ratios[1] = {HUGE_SHOWN} is not legal"], {"ratios": (1, 16)}),
    ("ladder", ladder_pair("ra", "rb") | {"groups": (("ra", HUGE), ("rb", HUGE))},
     [f"count of group ra = {HUGE_SHOWN} is not legal"],
     ladder_pair("ra", "rb") | {"groups": (("ra", 126), ("rb", 126))}),
    ("mimcap", {"groups": {"ca": HUGE, "cb": HUGE}}, [f"groups['ca'] = {HUGE_SHOWN} is not legal"],
     {"groups": {"ca": 32, "cb": 32}}),
    ("ring", {"inner": (0, 0, HUGE, 4000)}, [f"inner = (0, 0, {HUGE_SHOWN}, 4000)", f"the box is {HUGE_SHOWN} nm x 4000 nm"],
     {"inner": (0, 0, INNER_MAX[0], 4000)}),
])
def test_huge_entry_shown_as_given(refused, kind, change, words, largest):
    refused(PRIMITIVES[kind], change, words)
    print(f"drawing {kind} with {largest}")
    PRIMITIVES[kind](**largest)


# Guard ring box

def test_ring_takes_its_largest_box():
    ring = GuardRing(name="ring", kind="ntap", inner=(0, 0, *INNER_MAX))
    print(f"largest box {INNER_MAX} nm, ring outer {ring.outer}")
    assert (ring.inner.width, ring.inner.height) == INNER_MAX


@pytest.mark.parametrize("width, height", [
    (INNER_MAX[0] + tech.GRID, INNER_MAX[1]),
    (INNER_MAX[0], INNER_MAX[1] + tech.GRID),
    (INNER_MAX[1] + tech.GRID, INNER_MAX[0]),
])
def test_ring_refuses_a_box_past_its_largest(refused, width, height):
    refused(PRIMITIVES["ring"], {"inner": (0, 0, width, height)},
            [f"the box is {width} nm x {height} nm", f"at most {INNER_MAX[0] / 1000:.3f} um wide and "
             f"{INNER_MAX[1] / 1000:.3f} um high"])


def test_widest_pair_sets_the_ring_width():
    # 34 gates of 58.535 um make a row of exactly 2 mm
    pair = DiffPair(name="dp", flavour="nfet_01v8", w=1500, l=58535, fingers=16, dummies=1, pattern="abba")
    assert diffpair.row_length("abba", 16, 58535, 1) == ROW_MAX
    cell = pair_in_ring("widest", pair, "ptap")
    ring = cell.primitives[1]
    print(f"widest pair: box {ring.inner.width} nm x {ring.inner.height} nm")
    assert ring.inner.width == INNER_MAX[0]
    with pytest.raises(ParameterError, match="row"):
        DiffPair(name="dp", flavour="nfet_01v8", w=1500, l=58540, fingers=16, dummies=1, pattern="abba")


def test_tallest_mimcap_sets_the_ring_height():
    # the tallest of every legal list of counts, drawn at 30 um units
    tallest = MimCap(name="mc", w=30000, l=30000, groups=[("a", 1), ("b", 1), ("c", 30), ("d", 30), ("e", 1), ("f", 1)])
    box = tallest.shapes.bbox().grown(RING_GAP)
    ring = GuardRing(name="ring", kind="ptap", inner=box)
    print(f"tallest MIM array: box {box.width} nm x {box.height} nm")
    assert ring.inner.height == INNER_MAX[1]


@pytest.mark.parametrize("kind, values", [
    ("pair", dict(name="dp", flavour="nfet_01v8", w=w_max("abba"), l=58535, fingers=16, dummies=1, pattern="abba")),
    ("pair", dict(name="dp", flavour="nfet_01v8", w=w_max("quad"), l=1000, fingers=24, dummies=1, pattern="quad")),
    ("mirror", dict(name="cm", flavour="nfet_01v8", w_mirror=mirror_module.W_MAX, l_mirror=150,
                    w_cascode=mirror_module.W_MAX, l_cascode=150, ratios=(1,) * 8, dummies=1)),
    ("mirror", dict(name="cm", flavour="nfet_01v8", w_mirror=420, l_mirror=150, w_cascode=420, l_cascode=99480,
                    ratios=(1, 2, 4), dummies=3)),
    ("ladder", dict(name="lad", w=5730, l=100000, groups=tuple((f"g{index}", 2) for index in range(126))
                    + (("sa", 1), ("sb", 1)),
                    twins=(("sa", "sb"),) + tuple((f"g{2 * index}", f"g{2 * index + 1}") for index in range(63)))),
    ("mimcap", dict(name="mc", w=30000, l=30000, groups=[("a", 28), ("b", 28)] + [(f"s{index}", 1) for index in range(6)])),
    ("tgate", dict(name="tg", flavour="01v8", w_n=tgate_module.W_MAX, w_p=tgate_module.W_MAX, l_n=100000,
                   l_p=100000, fingers=16)),
    ("logic", dict(name="lg", gate="nand2", w_n=2000, w_p=4000, l_n=8000, l_p=8000)),
])
def test_largest_primitives_fit_a_ring(kind, values):
    primitive = PRIMITIVES[kind](**values)
    box = primitive.shapes.bbox().grown(RING_GAP)
    print(f"{kind}: box {box.width} nm x {box.height} nm, largest {INNER_MAX}")
    assert box.width <= INNER_MAX[0] and box.height <= INNER_MAX[1]
    if kind == "mirror":
        mirror_in_ring("edge", primitive, "ptap")
    elif kind == "ladder":
        ladder_in_ring("edge", primitive)
    elif kind == "pair":
        in_ring("edge", primitive, "ptap")
    else:
        GuardRing(name="ring", kind="ptap", inner=box)


def test_pair_and_mirror_widths_follow_their_rows():
    chooser = random.Random(20261224)
    pairs = mirrors = 0
    for _ in range(60):
        try:
            pair = DiffPair(name="dp", flavour="nfet_01v8", w=1500, l=tech.GRID * chooser.randint(30, 2000),
                            fingers=4 * chooser.randint(1, 20), dummies=chooser.randint(1, 4),
                            pattern=chooser.choice(diffpair.PATTERNS))
        except ParameterError:
            pass
        else:
            pairs += 1
            assert pair.shapes.bbox().width == diffpair.row_length(pair.pattern, pair.fingers, pair.l, pair.dummies) + 30
        try:
            mirror = Mirror(name="cm", flavour="nfet_01v8", w_mirror=420, l_mirror=tech.GRID * chooser.randint(30, 2000),
                            w_cascode=420, l_cascode=tech.GRID * chooser.randint(30, 2000),
                            ratios=tuple(chooser.randint(1, 8) for _ in range(chooser.randint(2, 5))),
                            dummies=chooser.randint(1, 4))
        except ParameterError:
            pass
        else:
            mirrors += 1
            assert mirror.shapes.bbox().width == mirror.row_length()
    print(f"{pairs} pairs and {mirrors} mirrors as wide as their rows")
    assert pairs > 20 and mirrors > 20
