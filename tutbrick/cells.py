# Signed-off cells

from . import design as designs
from .blocks.assembly import alone, device_in_ring, ladder_in_ring, mirror_in_ring, pair_in_ring
from .blocks.chopper import chopper_row
from .blocks.ota_layout import ota_cell
from .blocks.rows import clkgen_row, routed_row
from .design import DesignError
from .primitives.diffpair import DiffPair, w_max
from .primitives.ladder import Ladder
from .primitives.logic import Logic
from .primitives.mimcap import MimCap
from .primitives.mirror import Mirror
from .primitives.mosfet import Mosfet
from .primitives.tgate import TGate


def mirror_cells(design=None):
    """The bias mirror at the size of the design file's [ota.bias_mirror] table, and the mirror at its smallest legal sizes."""
    table = (design or designs.load()).table("ota.bias_mirror")
    bias = Mirror(name="mirror_cm", flavour=table.text("flavour"), w_mirror=table.length("w_mirror"),
                  l_mirror=table.length("l_mirror"), w_cascode=table.length("w_cascode"),
                  l_cascode=table.length("l_cascode"), ratios=table.counts("ratios"), dummies=1)
    smallest = Mirror(name="mirror_min_cm", flavour="pfet_01v8", w_mirror=420, l_mirror=150,
                      w_cascode=420, l_cascode=150, ratios=(1, 1), dummies=1)
    return [
        mirror_in_ring("mirror", bias, "ptap"),
        mirror_in_ring("mirror_min", smallest, "ntap"),
    ]


def gain_ladder(design=None):
    """The gain ladder at the unit size of the design file's [ladder] table."""
    # Rin is two strings of two units, one unit's value with an even count.
    table = (design or designs.load()).table("ladder")
    units = Ladder(name="ladder_units", w=table.length("w"), l=table.length("l"),
                   groups=(("rin_a", 4, 2), ("rin_b", 4, 2), ("rf_a", 10), ("rf_b", 10)),
                   twins=(("rin_a", "rin_b"), ("rf_a", "rf_b")), dummies=2)
    return ladder_in_ring("ladder", units)


def ladder_cells(design=None):
    """The gain ladder, the ladder at its smallest legal sizes, and one of the widest units."""
    smallest = Ladder(name="ladder_min_units", w=350, l=350,
                      groups=(("ra", 1), ("rb", 1)), twins=(("ra", "rb"),), dummies=1)

    # the size sweep's smallest case of wide metal-1 heads (met1.3b)
    wide = Ladder(name="ladder_wide_units", w=5730, l=1000,
                  groups=(("ra", 4, 2), ("rb", 4, 2)), twins=(("ra", "rb"),), dummies=1)
    return [gain_ladder(design), ladder_in_ring("ladder_min", smallest), ladder_in_ring("ladder_wide", wide)]


def mimcap_cells(design=None):
    """The Miller capacitors at the size of the design file's [ota.cc] table, and the capacitor at its smallest legal sizes."""
    table = (design or designs.load()).table("ota.cc")
    units = table.count("units")
    miller = MimCap(name="mimcap_mc", w=table.length("w"), l=table.length("l"), groups={"ca": units, "cb": units})
    smallest = MimCap(name="mimcap_min_mc", w=2000, l=2000, groups={"ca": 1, "cb": 1})
    return [alone("mimcap", miller), alone("mimcap_min", smallest)]


def chopper_cell(design=None):
    """The chopper at the switch size of the design file's [chopper] table."""
    design = design or designs.load()
    table = design.table("chopper")
    n_flavour, p_flavour = table.text("n_flavour"), table.text("p_flavour")
    if not (n_flavour.startswith("nfet_") and p_flavour == "pfet_" + n_flavour[5:]):
        raise DesignError(f"{design.path}: chopper.n_flavour = {n_flavour!r} and chopper.p_flavour = {p_flavour!r} "
                          "are not an nfet and a pfet of one flavour, which the transmission gate needs")
    fingers = table.count("n_fingers")
    if table.count("p_fingers") != fingers:
        raise DesignError(f"{design.path}: chopper.n_fingers = {fingers} and chopper.p_fingers = "
                          f"{table.count('p_fingers')} differ; the transmission gate takes one count for both")
    switch = TGate(name="chopper_tg", flavour=n_flavour[5:], w_n=table.length("n_w"), w_p=table.length("p_w"),
                   l_n=table.length("n_l"), l_p=table.length("p_l"), fingers=fingers)
    return chopper_row("chopper", switch)


def tgate_cells(design=None):
    """A one-finger trial switch, the smallest legal switch and the chopper."""
    trial = TGate(name="tgate_tg", flavour="01v8_lvt", w_n=1000, w_p=2000, l_n=150, l_p=350, fingers=1)
    smallest = TGate(name="tgate_min_tg", flavour="01v8", w_n=420, w_p=420, l_n=150, l_p=150, fingers=1)
    return [alone("tgate", trial), alone("tgate_min", smallest), chopper_cell(design)]


def logic_cells():
    """The inverter and the NAND2 as cells of their own."""
    inverter = Logic(name="logic_inv_lg", gate="inv", flavour="01v8", w_n=650, w_p=1300)
    nand = Logic(name="logic_nand2_lg", gate="nand2", flavour="01v8", w_n=840, w_p=1000)
    return [alone("logic_inv", inverter), alone("logic_nand2", nand)]


def logic_abutment_cell():
    """An inverter, a NAND2 and a mirrored long-gate inverter abutted, as a trial of the cell edges."""
    inverter = Logic(name="abut_inv_lg", gate="inv", w_n=420, w_p=420)
    nand = Logic(name="abut_nand2_lg", gate="nand2", w_n=2000, w_p=4000)
    delay = Logic(name="abut_delay_lg", gate="inv", w_n=420, w_p=420, l_n=8000, l_p=8000)
    return routed_row("logic_abutment", ("in", "out", "vdd", "vss"), [
        ("x1", inverter, {"a": "in", "y": "n1", "vdd": "vdd", "vss": "vss"}, False),
        ("x2", nand, {"a": "n1", "b": "in", "y": "n2", "vdd": "vdd", "vss": "vss"}, False),
        ("x3", delay, {"a": "n2", "y": "out", "vdd": "vdd", "vss": "vss"}, True),
    ])


def logic_abutment_lvt_cell():
    """Low-Vt gates abutted with each other and a regular one, as a trial of the implant edges."""
    inverter = Logic(name="abut_lvt_inv_lg", gate="inv", flavour="01v8_lvt", w_n=420, w_p=420)
    nand = Logic(name="abut_lvt_nand2_lg", gate="nand2", flavour="01v8_lvt", w_n=420, w_p=420)
    regular = Logic(name="abut_regular_inv_lg", gate="inv", w_n=420, w_p=420)
    return routed_row("logic_abutment_lvt", ("in", "out", "vdd", "vss"), [
        ("x1", inverter, {"a": "in", "y": "n1", "vdd": "vdd", "vss": "vss"}, True),
        ("x2", nand, {"a": "n1", "b": "in", "y": "n2", "vdd": "vdd", "vss": "vss"}, True),
        ("x3", regular, {"a": "n2", "y": "out", "vdd": "vdd", "vss": "vss"}, False),
    ])


# corners of the logic range for the trial row: gate, flavour, w_n, w_p, l_n, l_p
LOGIC_CORNERS = (
    ("inv", "01v8", 2000, 4000, 150, 8000),
    ("inv", "01v8", 420, 4000, 8000, 150),
    ("nand2", "01v8", 420, 420, 8000, 8000),
    ("nand2", "01v8", 2000, 4000, 150, 8000),
    ("nand2", "01v8_lvt", 2000, 4000, 8000, 350),
    ("inv", "01v8_lvt", 2000, 4000, 150, 350),
    ("nand2", "01v8", 425, 1995, 155, 195),
    ("inv", "01v8_lvt", 425, 425, 8000, 8000),
)


def logic_corner_cell():
    """The corners of the logic range abutted in one routed row, every other one mirrored, as a trial."""
    placements = []
    net = "in"
    for index, (gate, flavour, w_n, w_p, l_n, l_p) in enumerate(LOGIC_CORNERS):
        primitive = Logic(name=f"corner_{index}_lg", gate=gate, flavour=flavour, w_n=w_n, w_p=w_p, l_n=l_n, l_p=l_p)
        output = "out" if index == len(LOGIC_CORNERS) - 1 else f"n{index}"
        nets = {"a": net, "y": output, "vdd": "vdd", "vss": "vss"}
        if gate == "nand2":
            nets["b"] = "in"
        placements.append((f"x{index}", primitive, nets, index % 2 == 1))
        net = output
    return routed_row("logic_corners", ("in", "out", "vdd", "vss"), placements)


# The clock generator's gates: instance, gate, w_n, w_p, l_n, l_p (nm),
# input a, input b and output.
CLKGEN_GATES = (
    ("xclkb", "inv", 420, 840, 150, 150, "clk", None, "clkb"),
    ("xnand1", "nand2", 840, 840, 150, 150, "clkb", "ph2b", "n1"),
    ("xdelay1a", "inv", 420, 420, 2500, 2500, "n1", None, "d1a"),
    ("xdelay1b", "inv", 420, 420, 2500, 2500, "d1a", None, "d1b"),
    ("xdrive1", "inv", 1000, 2000, 150, 150, "d1b", None, "ph1"),
    ("xbar1", "inv", 1000, 2000, 150, 150, "ph1", None, "ph1b"),
    ("xnand2", "nand2", 840, 840, 150, 150, "clk", "ph1b", "n2"),
    ("xdelay2a", "inv", 420, 420, 2500, 2500, "n2", None, "d2a"),
    ("xdelay2b", "inv", 420, 420, 2500, 2500, "d2a", None, "d2b"),
    ("xdrive2", "inv", 1000, 2000, 150, 150, "d2b", None, "ph2"),
    ("xbar2", "inv", 1000, 2000, 150, 150, "ph2", None, "ph2b"),
)


def clkgen_cell():
    """The non-overlapping clock generator at the sizes of CLKGEN_GATES."""
    return clkgen_row("clkgen", CLKGEN_GATES)


def chopamp_cell(design=None):
    """The block drawn and routed whole, every loop closed."""
    # imported here, because the block's schematic reads the cells of this module
    from .blocks.chopamp_layout import chopamp_cell as draw
    return draw(design)


def chopamp_c_cell(design=None):
    """The same layout under its own name, which signoff extracts without wire resistance."""
    from .blocks.chopamp_layout import chopamp_cell as draw
    return draw(design, name="chopamp_c")


def chopamp_loops_cell(design=None):
    """The same layout with its loop links left out, for the stability testbench."""
    from .blocks.chopamp_layout import chopamp_loops_cell as draw
    return draw(design)


# blocks drawn from the design file, slow to route, so that a listing can name them without drawing
DRAWN_BLOCKS = (("ota", ota_cell), ("chopamp", chopamp_cell), ("chopamp_c", chopamp_c_cell),
                ("chopamp_loops", chopamp_loops_cell))


def all_cells(design=None, blocks=True):
    """Every cell that signoff/chopamp.toml lists as drawn; with blocks false, the blocks are left out."""
    design = design or designs.load()
    input_pair = DiffPair(name="input_pair_dp", flavour="nfet_01v8_lvt", w=5000, l=1000,
                          fingers=24, dummies=1, pattern="quad")
    pfet_pair = DiffPair(name="pfet_pair_dp", flavour="pfet_01v8_lvt", w=4000, l=1000,
                         fingers=8, dummies=1, pattern="abba")

    # smallest legal sizes of the two regular-Vt flavours, to hold the generator to its range
    nfet_min = DiffPair(name="pair_nfet_min_dp", flavour="nfet_01v8", w=1500, l=150,
                        fingers=8, dummies=2, pattern="quad")
    pfet_min = DiffPair(name="pair_pfet_min_dp", flavour="pfet_01v8", w=1500, l=150,
                        fingers=4, dummies=3, pattern="abba")

    # Widest fingers each pattern accepts, on rows long enough that only the
    # ring's long sides reach their middle, so the latch-up edge is held.
    abba_wmax = DiffPair(name="pair_abba_wmax_dp", flavour="nfet_01v8", w=w_max("abba"), l=1000,
                         fingers=12, dummies=1, pattern="abba")
    quad_wmax = DiffPair(name="pair_quad_wmax_dp", flavour="pfet_01v8", w=w_max("quad"), l=1000,
                         fingers=24, dummies=1, pattern="quad")

    # dummy groups an odd number of grid steps wide
    odd_grid = DiffPair(name="pair_odd_grid_dp", flavour="nfet_01v8", w=1855, l=195,
                        fingers=28, dummies=3, pattern="quad")

    # One device in each ring, so that LVS holds the ring as its bulk. The
    # P+ ring is 0.415 um wide, an odd number of grid steps.
    ptap_device = Mosfet(name="ptap_ring_fet", flavour="nfet_01v8", w=420, l=150, fingers=1)
    ntap_device = Mosfet(name="ntap_ring_fet", flavour="pfet_01v8_lvt", w=1000, l=350, fingers=3)
    return [
        pair_in_ring("input_pair", input_pair, "ptap"),
        pair_in_ring("pfet_pair", pfet_pair, "ntap"),
        device_in_ring("ptap_ring", ptap_device, ring_width=415),
        device_in_ring("ntap_ring", ntap_device),
        pair_in_ring("pair_nfet_min", nfet_min, "ptap"),
        pair_in_ring("pair_pfet_min", pfet_min, "ntap"),
        pair_in_ring("pair_abba_wmax", abba_wmax, "ptap"),
        pair_in_ring("pair_quad_wmax", quad_wmax, "ntap"),
        pair_in_ring("pair_odd_grid", odd_grid, "ptap"),
    ] + mirror_cells(design) + ladder_cells(design) + mimcap_cells(design) + tgate_cells(design) + logic_cells() + [
        clkgen_cell(), logic_abutment_cell(), logic_abutment_lvt_cell(), logic_corner_cell()] + (
        [draw(design) for _, draw in DRAWN_BLOCKS] if blocks else [])
