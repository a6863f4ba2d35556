# Chopper amplifier layout

from dataclasses import dataclass

from .. import design as designs, tech
from ..geometry import Rect, Shapes, square
from ..primitives.base import ParameterError
from .assembly import Cell
from .chopamp import PINS, chopamp, loops_block
from .ota_layout import Group, groups_of, label_inner, label_terminals, place
from .route import WIRE, Pin, Router, reach_all

MARGIN = 4000  # routing room above and below the rows
SIDE = 16000  # room beside the rows for the side straps, the Rf returns, the links and the routing
SIDE_STRAP = 2500  # vertical supply straps, metal 4, under the 3 um of wide metal
SIDE_STRAP_GAP = 1000
STRAP_END_GAP = 2000  # between a side strap and the strap of the other supply
LINK_INSET = 4000  # from the rows to the middle of a common-mode link
STRAP = 4000  # supply straps, metal 4
RETURN = 600  # metal-3 width of the Rf returns
RETURN_INSET = 2000  # from the block's side to the Rf return's centre
TAB = 6000  # length of the clock generator's own piece of the left vss strap
LINK = 2000  # between the two pads of a loop link
LINK_PAD = 600  # metal-2 pads of a loop link
EXIT_NEAR = 1500  # phase pads beyond the clock generator's row ends
EXIT_FAR = 3000
ACCESS_ATTEMPTS = 40
ROUTE_STEPS = 300
HISTORY_COST = 2  # added to each node near a terminal that a net missed
SPREAD = 1  # a terminal keeps more than this many grid nodes from a terminal of another net

# Rows from the top down: the group on the axis, the groups to its left (outward), to its right.
# The tail sits beside the input chopper, not below the input pair, so that the chopper
# can stand just below the pair and keep ga and gb short.
ROWS = (
    ("clkgen", (), ("bias_mirror",)),
    ("cc", ("rz",), ()),
    ("stage2", ("cmfb1_sense",), ("cmfb2_load", "cmfb2_diode")),
    ("sink", (), ("cmfb2_pair", "cmfb2_tail")),
    ("pload", ("cmfb1_diode",), ("replica_load", "replica_cascode")),
    ("pcascode", ("bias_diode", "tail_source"), ("shift_source",)),
    ("chop_out", ("cmfb1_mirror",), ()),
    ("ncascode", (), ()),
    ("input_pair", ("tail_diode",), ("shift_sink",)),
    ("chop_in", ("tail",), ()),
    ("ladder", ("cmfb2_sense",), ("shift",)),
)

# room below the rows of the first stage and the choppers, where most nets meet
ROW_GAPS = {name: 4200 for name in ("pcascode", "chop_out", "ncascode", "input_pair", "chop_in")}

# Drawn cells of the block and their rings, innermost first
CELL_RINGS = {
    "xchop_in": ("chop_in", (("ptap", "full"),)),
    "xchop_out": ("chop_out", (("ptap", "full"),)),
    "xclkgen": ("clkgen", (("ptap", "full"), ("ntap", "ring"))),
}

# The clock generator's supplies are routed as nets of their own to their own strap pieces.
OWN_SUPPLIES = {"vdd": "vdd_clk", "vss": "vss_clk"}
SUPPLIES = ("vdd", "vss", "vdd_clk", "vss_clk")
PHASES = ("ph1", "ph1b", "ph2", "ph2b")
# nets reached and routed first, in this order: the gates, which must stay short, then the phases
FIRST = ("ga", "gb") + PHASES

# Loop links: the two routed nets that a metal-2 link joins in chopamp and that
# chopamp_loops leaves apart as ports, the side of the block and the row at whose height they sit
LINKS = (
    ("cm1o", "cm1i", "left", "pload"),
    ("cm2o", "cm2i", "right", "sink"),
)
# Rf returns: the OTA's output, the ladder's end that it feeds, and the side it runs down
RETURNS = (("outn", "fbn", "left"), ("outp", "fbp", "right"))
# ports on pads above and below the rows: name, edge and x
PORT_PADS = (("clk", "top", 0), ("ibias", "top", None), ("inp", "bottom", -4200), ("inn", "bottom", 4200),
             ("vcm", "bottom", 0))
PORT_PAD = 800

# nets of the closed loops, labelled on their links in chopamp
JOINED = {"cm1o": "cm1", "cm2o": "cm2"}

# internal nets labelled for the own checks
LABELLED = ("sa", "sb", "ga", "gb", "o1a", "o1b", "g2a", "g2b", "ph1", "ph1b", "ph2", "ph2b")


@dataclass
class Drawn:
    """The routed block before its links: shapes, the link pieces and where the ports are."""

    shapes: Shapes
    links: list  # (driving net, driven net, driving pad, driven pad, link)
    ports: dict  # net: (layer, rect)
    lengths: dict  # net: routed wire length on metal 3 and metal 4, nm


def layout_groups(design):
    """Every group of the block: the OTA's groups with their nets renamed, and the drawn cells."""
    from ..cells import chopper_cell, clkgen_cell, gain_ladder

    # the nets of the block with its loops cut, which the links join in chopamp
    block = loops_block(design)
    ota_nets = dict(block.blocks[0][2])
    amplifier = block.part("xota")

    members = {}
    for key, entries in groups_of(amplifier).items():
        members[key] = [(instance, part, {pin: ota_nets.get(net, f"xota_{net}") for pin, net in nets.items()})
                        for instance, part, nets in entries]

    # drawn cells keep the block's nets
    chopper = mirrored_output(chopper_cell(design))
    parts = {"xchop_in": chopper, "xchop_out": chopper,
             "xclkgen": phase_exits(clkgen_cell())}
    rings = {}
    for instance, _, nets in block.blocks[1:]:
        if instance in CELL_RINGS:
            key, ring_list = CELL_RINGS[instance]
            if instance == "xclkgen":
                nets = {pin: OWN_SUPPLIES.get(net, net) for pin, net in nets.items()}
            members[key] = [(instance, parts[instance], nets)]
            rings[key] = ring_list

    # the ladder as its primitive, ringed as the ladder cell is
    ladder = gain_ladder(design)
    units = ladder.blocks[0][1]
    ladder_nets = dict(block.blocks[-1][2])
    members["ladder"] = [("xladder", units, {pin: ladder_nets.get(pin, "vss") for pin in units.pins})]

    groups = {}
    for key, entries in members.items():
        groups[key] = Group(key, entries, prefix="chopamp", rings=rings.get(key, ()))
        if key == "clkgen":
            groups[key].pins = [(OWN_SUPPLIES.get(net, net), layer, rect, name)
                                for net, layer, rect, name in groups[key].pins]
    placed = [name for centre, left, right in ROWS for name in (centre,) + left + right]
    missing = [name for name in placed if name not in groups]
    extra = [name for name in groups if name not in placed]
    if missing or extra:
        raise ParameterError(f"chopamp layout rows and groups differ: missing {missing}, not placed {extra}")
    return groups


def mirrored_output(cell):
    """The chopper with its ob pin on the mirror image of oa's track, which a via stack fits on.

    The chopper labels ob on the short piece that steps over at the row's
    centre. The row's right half mirrors its left half, so ob's own track there
    is where oa's is on the left.
    """
    box = cell.shapes.bbox()
    oa = next(label.rect for label in cell.shapes.labels if label.text == "oa")
    track = Rect(box.x0 + box.x1 - oa.x1, oa.y0, box.x0 + box.x1 - oa.x0, oa.y1)
    if ("metal2", track) not in cell.shapes.paints and not any(
            layer == "metal2" and rect.x0 <= track.x0 and rect.x1 >= track.x1 and rect.y0 <= track.y0
            and rect.y1 >= track.y1 for layer, rect in cell.shapes.paints):
        raise ParameterError(f"{cell.name}: no metal-2 track of ob mirrors oa's at {track}")
    shapes = Shapes()
    shapes.add(cell.shapes, labels=False)
    shapes.labels = [label for label in cell.shapes.labels if label.text != "ob"]
    shapes.label("ob", "metal2", track)
    return Cell(cell.name, cell.pins, shapes, blocks=cell.blocks, primitives=cell.primitives)


def phase_exits(cell):
    """The clock generator with each phase track run out of the row's end to a pad that a via stack fits on.

    The row's tracks are too narrow and too close for a via2, so the two tracks
    that leave each end are extended in metal 2. The one that starts nearer the
    end runs farther out, past the other's pad, which grows away from it.
    """
    shapes = Shapes()
    shapes.add(cell.shapes, labels=False)
    # the supplies are reached at the rails, whatever else of theirs is labelled
    shapes.labels = [label for label in cell.shapes.labels if label.text not in PHASES + ("clk",)
                     and not (label.text in OWN_SUPPLIES and label.layer != "metal1")]
    box = cell.shapes.bbox()

    # clk is the row's top track, so its pad grows upward
    clk = next(label.rect for label in cell.shapes.labels if label.text == "clk")
    middle = tech.snap_down(clk.center_x)
    pad = Rect(middle - LINK_PAD // 2, clk.y0, middle + LINK_PAD // 2, clk.y0 + LINK_PAD)
    if any(layer == "metal2" and rect.y1 > clk.y1 for layer, rect in cell.shapes.paints):
        raise ParameterError(f"{cell.name}: metal 2 above the clk track leaves its pad no room")
    shapes.paint("metal2", pad)
    shapes.label("clk", "metal2", pad)
    tracks = {label.text: label.rect for label in cell.shapes.labels if label.text in PHASES}
    for side in (-1, 1):
        nets = [net for net, rect in tracks.items() if (rect.center_x < box.center_x) == (side < 0)]
        if len(nets) != 2:
            raise ParameterError(f"{cell.name}: {len(nets)} phase tracks leave the row's {'left' if side < 0 else 'right'} "
                                 "end; the exits take exactly two a side")
        far, near = sorted(nets, key=lambda net: tracks[net].x0 if side < 0 else -tracks[net].x1)
        edge = box.x0 if side < 0 else box.x1
        for net, reach in ((far, EXIT_FAR), (near, EXIT_NEAR)):
            track = tracks[net]
            x = edge + side * reach
            if net == far:
                pad = square(x, track.center_y, LINK_PAD)
            elif tracks[far].center_y < track.center_y:
                pad = Rect(x - LINK_PAD // 2, track.y0, x + LINK_PAD // 2, track.y0 + LINK_PAD)
            else:
                pad = Rect(x - LINK_PAD // 2, track.y1 - LINK_PAD, x + LINK_PAD // 2, track.y1)
            run = Rect(min(pad.x0, track.x0), track.y0, max(pad.x1, track.x1), track.y1)
            shapes.paint("metal2", run)
            shapes.paint("metal2", pad)
            shapes.label(net, "metal2", pad)
    return Cell(cell.name, cell.pins, shapes, blocks=cell.blocks, primitives=cell.primitives, placed=cell.placed)


def row_of(name):
    return next(index for index, (centre, left, right) in enumerate(ROWS) if name in (centre,) + left + right)


def route(design, log=None):
    """Place and route the block once, with each loop link left open."""
    groups = layout_groups(design)
    positions = place(groups, ROWS, ROW_GAPS)

    shapes = Shapes()
    pins = []
    for key, group in groups.items():
        dx, dy = positions[key]
        shapes.add(group.shapes, dx, dy, labels=False)
        for net, layer, rect, name in group.pins:
            pins.append(Pin(net, layer, rect.moved(dx, dy), name))
    box = shapes.bbox()

    # heights of each row's middle
    def row_middle(name):
        index = row_of(name)
        members = [key for key in groups if row_of(key) == index]
        return tech.snap_down(sum(positions[key][1] * 2 + groups[key].height for key in members) // (2 * len(members)))

    outer = Rect(box.x0 - SIDE, box.y0 - MARGIN - STRAP, box.x1 + SIDE, box.y1 + MARGIN + STRAP)
    top = Rect(outer.x0, outer.y1 - STRAP, outer.x1, outer.y1)
    bottom = Rect(outer.x0, outer.y0, outer.x1, outer.y0 + STRAP)

    # side straps, vdd outside vss, each joined to its own strap across the top or the bottom
    side_straps = {"vdd": [], "vss": []}
    for side in (-1, 1):
        for net, depth in (("vdd", 0), ("vss", 1)):
            offset = depth * (SIDE_STRAP + SIDE_STRAP_GAP)
            x0 = outer.x0 + offset if side < 0 else outer.x1 - offset - SIDE_STRAP
            y0 = bottom.y1 if net == "vss" else bottom.y1 + STRAP_END_GAP
            y1 = top.y0 if net == "vdd" else top.y0 - STRAP_END_GAP
            side_straps[net].append(Rect(x0, y0, x0 + SIDE_STRAP, y1))
    inside = (outer.x0 + 2 * SIDE_STRAP + SIDE_STRAP_GAP, outer.x1 - 2 * SIDE_STRAP - SIDE_STRAP_GAP)

    # Rf returns down the block's sides, each ending at a link pad beside the ladder
    links = []
    returns = {}
    ladder_top = positions["ladder"][1] + groups["ladder"].height
    stage2_middle = row_middle("stage2")
    for driving, driven, side in RETURNS:
        x = inside[0] + RETURN_INSET if side == "left" else inside[1] - RETURN_INSET
        inward = 1 if side == "left" else -1
        line = Rect(x - RETURN // 2, ladder_top - LINK_PAD // 2, x + RETURN // 2, stage2_middle)
        shapes.paint("metal3", line)
        returns[driving] = ("metal3", line)
        pins.append(Pin(driving, "metal3", Rect(line.x0, line.y1 - 2000, line.x1, line.y1), f"{driving} return"))
        pad_a = square(x, ladder_top, LINK_PAD)
        pad_b = square(x + inward * LINK, ladder_top, LINK_PAD)
        shapes.paint("metal2", pad_a)
        shapes.paint("via2", square(x, ladder_top, tech.VIA2))
        shapes.paint("metal2", pad_b)
        pins.append(Pin(driven, "metal2", pad_b, f"{driven} link"))
        links.append((driving, driven, pad_a, pad_b, link_between(pad_a, pad_b)))

    # common-mode loop links in the side margins
    for driving, driven, side, row in LINKS:
        y = row_middle(row)
        x = box.x0 - LINK_INSET if side == "left" else box.x1 + LINK_INSET
        pad_a = square(x - LINK // 2, y, LINK_PAD)
        pad_b = square(x + LINK // 2, y, LINK_PAD)
        for net, pad in ((driving, pad_a), (driven, pad_b)):
            shapes.paint("metal2", pad)
            pins.append(Pin(net, "metal2", pad, f"{net} link"))
        links.append((driving, driven, pad_a, pad_b, link_between(pad_a, pad_b)))

    # port pads above and below the rows
    ports = {}
    for net, edge, x in PORT_PADS:
        if x is None:
            x = tech.snap_down(positions["bias_mirror"][0] + groups["bias_mirror"].width // 2)
        y = box.y1 + MARGIN // 2 if edge == "top" else box.y0 - MARGIN // 2
        pad = square(x, y, PORT_PAD)
        shapes.paint("metal4", pad)
        pins.append(Pin(net, "metal4", pad, f"{net} port"))
        ports[net] = ("metal4", pad)

    # Straps, each with a piece for the clock generator alone: the lower half of the
    # top strap above it for vdd, and the top of the left side strap for vss.
    clkgen_x0 = positions["clkgen"][0]
    clkgen_x1 = clkgen_x0 + groups["clkgen"].width
    vdd_tab = Rect(clkgen_x0, top.y0, clkgen_x1, top.y0 + STRAP // 2)
    vdd_rects = [Rect(top.x0, top.y0, clkgen_x0, top.y1), Rect(clkgen_x0, top.y0 + STRAP // 2, clkgen_x1, top.y1),
                 Rect(clkgen_x1, top.y0, top.x1, top.y1)] + side_straps["vdd"]
    left_vss = side_straps["vss"][0]
    vss_tab = Rect(left_vss.x0, left_vss.y1 - TAB, left_vss.x1, left_vss.y1)
    vss_rects = [bottom, Rect(left_vss.x0, left_vss.y0, left_vss.x1, vss_tab.y0)] + side_straps["vss"][1:]
    def make_router():
        router = Router(outer, shapes.paints, history_cost=HISTORY_COST, spread=SPREAD)
        router.strap("vdd", *vdd_rects)
        router.strap("vss", *vss_rects)
        router.strap("vdd_clk", vdd_tab)
        router.strap("vss_clk", vss_tab)
        return router

    order = sorted(pins, key=lambda pin: (pin.net in SUPPLIES, FIRST.index(pin.net) if pin.net in FIRST else len(FIRST),
                                          abs(pin.rect.center_x)))
    router, order = reach_all(make_router, order, ACCESS_ATTEMPTS, log)

    nets = [net for net in dict.fromkeys(pin.net for pin in order if pin.net not in SUPPLIES)] + list(SUPPLIES)
    router.route_all(nets, ROUTE_STEPS, log)
    router.fix_vias()
    router.fill_overlaps()
    router.fill_notches()
    shapes.add(router.shapes)

    ports["vdd"] = ("metal4", vdd_rects[0])
    ports["vss"] = ("metal4", bottom)
    ports.update(returns)
    label_terminals(shapes, router, LABELLED)

    # the bias mirror's inner nodes, for the layout check
    label_inner(shapes, groups, positions)

    # routed length of each net, its wires and jogs end to end
    lengths = {}
    for layer in ("metal3", "metal4"):
        for net, rect in router.drawn[layer]:
            if min(rect.width, rect.height) == WIRE:
                lengths[net] = lengths.get(net, 0) + max(rect.width, rect.height) - WIRE
    return Drawn(shapes, links, ports, lengths)


def link_between(pad_a, pad_b):
    """The metal-2 strip that joins two link pads side by side."""
    half = tech.M2_WIDTH
    return Rect(min(pad_a.x0, pad_b.x0), pad_a.center_y - half, max(pad_a.x1, pad_b.x1), pad_a.center_y + half)


_routed = {}


def routed(design=None, log=None):
    """The routed block of a design, routed once."""
    design = design or designs.load()
    key = (str(design.path), repr(design.data))
    if key not in _routed:
        _routed[key] = route(design, log)
    return _routed[key]


def chopamp_cell(design=None, log=None, name="chopamp"):
    """The block with every loop closed by its link."""
    design = design or designs.load()
    drawn = routed(design, log)
    shapes = Shapes()
    shapes.add(drawn.shapes)
    for driving, _, _, _, link in drawn.links:
        shapes.paint("metal2", link)
        if driving in JOINED:
            shapes.label(JOINED[driving], "metal2", link, port=False)
    for net in PINS:
        layer, rect = drawn.ports[net]
        shapes.label(net, layer, rect)
    block = chopamp(design)
    return Cell(name, PINS, shapes, blocks=block.blocks)


def chopamp_loops_cell(design=None, log=None):
    """The block with its loop links left out, each side of a cut a port, for the stability testbench."""
    design = design or designs.load()
    drawn = routed(design, log)
    block = loops_block(design)
    shapes = Shapes()
    shapes.add(drawn.shapes)
    for driving, driven, pad_a, pad_b, _ in drawn.links:
        if driving not in drawn.ports:
            shapes.label(driving, "metal2", pad_a)
        shapes.label(driven, "metal2", pad_b)
    for net in PINS:
        layer, rect = drawn.ports[net]
        shapes.label(net, layer, rect)
    return Cell("chopamp_loops", block.pins, shapes, blocks=block.blocks)
