# Signed-off cells

from dataclasses import dataclass, field

from . import design as designs, tech, xschem
from .design import DesignError
from .geometry import Rect, Shapes
from .primitives.base import ParameterError
from .primitives.diffpair import LATCHUP_RULE, RING_GAP, RING_WIDTH, DiffPair, w_max
from .primitives.guardring import GuardRing
from .primitives.ladder import Ladder
from .primitives import logic, mosfet, tgate
from .primitives.logic import Logic
from .primitives.mimcap import MimCap
from .primitives.mirror import Mirror
from .primitives.mosfet import Mosfet
from .primitives.tgate import FINGERS_MAX, TRACK, TRACK_END, TRACK_PITCH, TGate


@dataclass
class Cell:
    """A top cell for sign-off: flat shapes, pins, and the views it needs."""

    name: str
    pins: tuple
    shapes: Shapes
    blocks: list = field(default_factory=list)  # (instance, primitive, {pin: net})
    primitives: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    placed: list = field(default_factory=list)  # logic gates of a row, as Placed

    def schematic(self):
        blocks = [(instance, f"{primitive.name}.sym", primitive.pins, nets)
                  for instance, primitive, nets in self.blocks]
        return xschem.schematic(self.pins, self.devices, blocks, "tutbrick.cells")

    def symbol(self):
        return xschem.symbol(self.pins, "tutbrick.cells")


def in_ring(name, primitive, kind, gap=RING_GAP, dropped=(), width=RING_WIDTH):
    """A primitive inside a guard ring, its dummy ties run out to the ring.

    Labels named in dropped are left out, because their nets join the ring's.
    Returns the shapes, the ring and the box inside the ring.
    """
    shapes = Shapes()
    shapes.add(primitive.shapes, labels=False)
    shapes.labels += [label for label in primitive.shapes.labels if label.text not in dropped]
    inner = primitive.shapes.bbox().grown(gap)
    ring = GuardRing(name=f"{name}_ring", kind=kind, inner=inner, width=width)
    shapes.add(ring.shapes)

    # tie the dummies to the ring in metal 1
    reach = ring.width // 2
    for side, metal in primitive.ties:
        if side == "left":
            shapes.paint("metal1", Rect(inner.x0 - reach, metal.y0, metal.x1, metal.y1))
        else:
            shapes.paint("metal1", Rect(metal.x0, metal.y0, inner.x1 + reach, metal.y1))
    return shapes, ring, inner


def pair_in_ring(name, pair, kind):
    """A differential pair inside its guard ring, dummy gates tied to the ring."""
    shapes, ring, _ = in_ring(name, pair, kind)
    pins = ("da", "db", "ga", "gb", "s", ring.net)
    nets = {pin: pin for pin in pair.pins}
    nets["b"] = ring.net
    return Cell(name, pins, shapes, blocks=[("x1", pair, nets)], primitives=[pair, ring])


def device_in_ring(name, device, ring_width=RING_WIDTH):
    """One MOSFET inside a guard ring of its polarity, its bulk on the ring's net."""
    # A wider ring sets its contacts further out, so it lowers the widest finger.
    widest = mosfet.w_max(ring_width)
    if device.w > widest:
        raise ParameterError(
            f"w = {device.w} nm of {device.name} is too wide for a ring {ring_width / 1000:.3f} um wide; "
            f"legal: up to {widest / 1000:.3f} um, so that the ring's taps reach every diffusion point within "
            f"15 um ({LATCHUP_RULE[device.polarity]})")

    kind = "ptap" if device.polarity == "n" else "ntap"
    shapes, ring, _ = in_ring(name, device, kind, width=ring_width)
    pins = ("d", "g", "s", ring.net)
    nets = {"d": "d", "g": "g", "s": "s", "b": ring.net}
    return Cell(name, pins, shapes, blocks=[("x1", device, nets)], primitives=[device, ring])


def mirror_in_ring(name, mirror, kind):
    """A cascoded mirror inside its guard ring, with rail, bulk and dummy gates on the ring."""
    shapes, ring, inner = in_ring(name, mirror, kind, dropped=("rail", "b"))

    # run the rail bus out to both sides of the ring in metal 2
    bus = mirror.rail_bus
    half = tech.VIA // 2
    for center in (inner.x0 - ring.width // 2, inner.x1 + ring.width // 2):
        shapes.paint("via1", Rect(center - half, bus.center_y - half, center + half, bus.center_y + half))
        end = tech.M2_ENCLOSE_VIA_END + half
        shapes.paint("metal2", Rect(min(center - end, bus.x0), bus.y0, max(center + end, bus.x1), bus.y1))

    pins = tuple(mirror.branches) + ("gm", "gc", ring.net)
    nets = {pin: pin for pin in mirror.pins}
    nets["rail"] = ring.net
    nets["b"] = ring.net
    return Cell(name, pins, shapes, blocks=[("x1", mirror, nets)], primitives=[mirror, ring])


def mirror_cells():
    """The bias mirror and the mirror at its smallest legal sizes."""
    # A trial of the primitive at 10 uA per unit and about 0.2 V overdrive at tt; the OTA's
    # own bias mirror takes its size from design/chopamp.toml.
    bias = Mirror(name="mirror_cm", flavour="nfet_01v8", w_mirror=2200, l_mirror=2000,
                  w_cascode=900, l_cascode=1000, ratios=(1, 2, 4), dummies=1)
    smallest = Mirror(name="mirror_min_cm", flavour="pfet_01v8", w_mirror=420, l_mirror=150,
                      w_cascode=420, l_cascode=150, ratios=(1, 1), dummies=1)
    return [
        mirror_in_ring("mirror", bias, "ptap"),
        mirror_in_ring("mirror_min", smallest, "ntap"),
    ]


def ladder_in_ring(name, ladder):
    """A resistor ladder inside a ptap guard ring, its dummies and body tied to the ring."""
    # ring it clear of the resistors by poly.9
    shapes, ring, _ = in_ring(name, ladder, "ptap", gap=max(RING_GAP, tech.RES_DIFF_SPACE), dropped=("b",))

    pins = ladder.pins[:-1] + (ring.net,)
    nets = {pin: pin for pin in ladder.pins}
    nets["b"] = ring.net
    return Cell(name, pins, shapes, blocks=[("x1", ladder, nets)], primitives=[ladder, ring])


def gain_ladder(design=None):
    """The gain ladder at the unit size of the design file's [ladder] table."""
    # Rin is two strings of two units, one unit's value with an even count.
    table = (design or designs.load()).table("ladder")
    units = Ladder(name="ladder_units", w=table.length("w"), l=table.length("l"),
                   groups=(("rin_a", 4, 2), ("rin_b", 4, 2), ("rf_a", 10), ("rf_b", 10)),
                   twins=(("rin_a", "rin_b"), ("rf_a", "rf_b")), dummies=2)
    return ladder_in_ring("ladder", units)


def ladder_cells(design=None):
    """The gain ladder and the ladder at its smallest legal sizes."""
    smallest = Ladder(name="ladder_min_units", w=350, l=350,
                      groups=(("ra", 1), ("rb", 1)), twins=(("ra", "rb"),), dummies=1)
    return [gain_ladder(design), ladder_in_ring("ladder_min", smallest)]


def mim_alone(name, mim):
    """A MIM array on its own, its pins as the cell's."""
    shapes = Shapes()
    shapes.add(mim.shapes)
    return Cell(name, mim.pins, shapes, blocks=[("x1", mim, {pin: pin for pin in mim.pins})], primitives=[mim])


def mimcap_cells():
    """The Miller capacitors and the capacitor at its smallest legal sizes."""
    # Four 11 um units give 0.997 pF a side at tt.
    miller = MimCap(name="mimcap_mc", w=11000, l=11000, groups={"ca": 4, "cb": 4})
    smallest = MimCap(name="mimcap_min_mc", w=2000, l=2000, groups={"ca": 1, "cb": 1})
    return [mim_alone("mimcap", miller), mim_alone("mimcap_min", smallest)]


def tgate_alone(name, switch):
    """A transmission gate on its own, its pins as the cell's."""
    shapes = Shapes()
    shapes.add(switch.shapes)
    return Cell(name, switch.pins, shapes, blocks=[("x1", switch, {pin: pin for pin in switch.pins})],
                primitives=[switch])


# Chopper switches left to right: instance, nets of a, b, g and gb, drawn mirrored
CHOPPER_SWITCHES = (
    ("xs1", "ia", "oa", "ph1", "ph1b", False),
    ("xs3", "ia", "ob", "ph2", "ph2b", False),
    ("xs4", "ib", "oa", "ph2", "ph2b", True),
    ("xs2", "ib", "ob", "ph1", "ph1b", True),
)
CHOPPER_PINS = ("ia", "ib", "oa", "ob", "ph1", "ph1b", "ph2", "ph2b", "vdd", "vss")

# The output tracks cross at the row's centre, where ob jogs in metal 2 and
# oa steps over it in metal 3 between two via2 cuts this far either side.
CROSS = tech.M2_WIDTH // 2 + tech.M2_SPACE + tech.VIA2 // 2 + tech.M2_ENCLOSE_VIA2_END
OUTPUT_TRACKS = 2 * TRACK + tech.M2_SPACE


def placed(rect, x0, width, mirrored):
    """A rectangle of a cell placed at x0, mirrored about the cell's centre if asked."""
    if mirrored:
        return Rect(x0 + width - rect.x1, rect.y0, x0 + width - rect.x0, rect.y1)
    return rect.moved(x0, 0)


def square(x, y, side):
    return Rect(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def chopper_row(name, switch):
    """Four transmission gates abutted as S1 S3 S4 S2, the right pair mirrored.

    S1 and S2 close on ph1, S3 and S4 on ph2. The a tracks of each half join
    into ia and ib. The clock tracks run over the gate straps, one in each
    slot, and each switch takes its phase through a via1 in its slot. The
    outputs run over the pfets on two tracks that swap heights at the centre,
    so that oa and ob are mirror images except for the crossing.
    """
    if switch.w_p < OUTPUT_TRACKS + 2 * tech.M2_SPACE:
        raise ParameterError(
            f"w_p = {switch.w_p / 1000:.3f} um leaves no room for the chopper's two output tracks over the pfet; "
            f"legal: at least {(OUTPUT_TRACKS + 2 * tech.M2_SPACE) / 1000:.3f} um")
    shapes = Shapes()
    paint = shapes.paint
    width, height = switch.width, switch.height
    row = 4 * width
    center = 2 * width
    via_x = tech.snap_down(width // 2)

    # place the switches, each taking its phases from its strap slots
    blocks = []
    a_tracks = {}
    b_strips = {}
    for index, (instance, a, b, g, gb, mirrored) in enumerate(CHOPPER_SWITCHES):
        x0 = index * width
        for layer, rect in switch.shapes.paints:
            paint(layer, placed(rect, x0, width, mirrored))
        a_tracks.setdefault(a, []).append(placed(switch.tracks["a"], x0, width, mirrored))
        b_strips[instance] = [placed(strip, x0, width, mirrored).center_x
                              for net, strip in switch.strips if net == "b"]
        for pin, phase in (("g", g), ("gb", gb)):
            outer, inner = switch.slots(pin)
            y = outer if phase in ("ph1", "ph1b") else inner
            paint("via1", placed(square(via_x, y, tech.VIA), x0, width, mirrored))
        nets = {"a": a, "b": b, "g": g, "gb": gb, "vdd": "vdd", "vss": "vss"}
        blocks.append((instance, switch, nets))

    # Land the outputs only on b strips clear of the crossing, and rely on the
    # switch's own b track for the rest. One finger leaves no such strip in S3 and S4.
    clear = CROSS - tech.VIA2 // 2 - tech.M2_ENCLOSE_VIA2_END + TRACK_END
    for instance in b_strips:
        b_strips[instance] = [x for x in b_strips[instance] if abs(x - center) >= clear]
        if not b_strips[instance]:
            raise ParameterError(
                f"fingers = {switch.fingers} puts every b strip of {instance} within {clear / 1000:.3f} um of the "
                f"output crossing at the row's centre; legal: 2 to {FINGERS_MAX} fingers")

    # clock tracks across the row
    tracks = {}
    for pin, phases in (("g", ("ph1", "ph2")), ("gb", ("ph1b", "ph2b"))):
        for phase, y in zip(phases, switch.slots(pin)):
            tracks[phase] = paint("metal2", Rect(tech.M2_SPACE // 2, y - TRACK // 2,
                                                 row - tech.M2_SPACE // 2, y + TRACK // 2))

    # join the a tracks of each half
    for net, rects in a_tracks.items():
        tracks[net] = paint("metal2", Rect(min(rect.x0 for rect in rects), rects[0].y0,
                                           max(rect.x1 for rect in rects), rects[0].y1))

    # output tracks over the pfets, lower and upper
    low = switch.pfet_y[0] + tech.snap_down((switch.w_p - OUTPUT_TRACKS) // 2)
    high = low + TRACK_PITCH
    low_y, high_y = low + TRACK // 2, high + TRACK // 2
    left, right = center - CROSS, center + CROSS
    via2_end = tech.VIA2 // 2 + tech.M2_ENCLOSE_VIA2_END
    for instance, y in (("xs1", low_y), ("xs3", high_y), ("xs4", high_y), ("xs2", low_y)):
        for x in b_strips[instance]:
            paint("via1", square(x, y, tech.VIA))
    tracks["oa"] = paint("metal2", Rect(min(b_strips["xs1"]) - TRACK_END, low, left + via2_end, low + TRACK))
    paint("metal2", Rect(right - via2_end, high, max(b_strips["xs4"]) + TRACK_END, high + TRACK))
    tracks["ob"] = paint("metal2", Rect(min(b_strips["xs3"]) - TRACK_END, high,
                                        center + tech.M2_WIDTH // 2, high + TRACK))
    paint("metal2", Rect(center - tech.M2_WIDTH // 2, low, center + tech.M2_WIDTH // 2, high + TRACK))
    paint("metal2", Rect(center - tech.M2_WIDTH // 2, low, max(b_strips["xs2"]) + TRACK_END, low + TRACK))

    # step oa over the jog in metal 3
    paint("via2", square(left, low_y, tech.VIA2))
    paint("via2", square(right, high_y, tech.VIA2))
    side = tech.VIA2 // 2 + tech.M3_ENCLOSE_VIA2
    end = tech.VIA2 // 2 + tech.M3_ENCLOSE_VIA2_END
    paint("metal3", Rect(left - side, low_y - end, left + side, high_y + side))
    paint("metal3", Rect(left - side, high_y - side, right + end, high_y + side))

    # ports
    for net in CHOPPER_PINS[:8]:
        shapes.label(net, "metal2", tracks[net])
    shapes.label("vdd", "metal1", Rect(0, height - tgate.RAIL, row, height))
    shapes.label("vss", "metal1", Rect(0, 0, row, tgate.RAIL))
    return Cell(name, CHOPPER_PINS, shapes, blocks=blocks, primitives=[switch])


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
    return [tgate_alone("tgate", trial), tgate_alone("tgate_min", smallest), chopper_cell(design)]


def mirrored(shapes, width):
    """Shapes flipped left for right inside a cell width wide."""
    flipped = Shapes()
    for layer, rect in shapes.paints:
        flipped.paint(layer, Rect(width - rect.x1, rect.y0, width - rect.x0, rect.y1))
    for label in shapes.labels:
        rect = label.rect
        flipped.label(label.text, label.layer, Rect(width - rect.x1, rect.y0, width - rect.x0, rect.y1), label.port)
    return flipped


@dataclass
class Placed:
    """One logic gate in a row: its instance name, primitive, nets, x and side."""

    instance: str
    gate: Logic
    nets: dict
    x: int = 0
    flipped: bool = False

    def column(self, pin):
        """The gate's metal-1 pin column where it stands in the row."""
        rect = self.gate.columns[pin]
        if self.flipped:
            rect = Rect(self.gate.width - rect.x1, rect.y0, self.gate.width - rect.x0, rect.y1)
        return rect.moved(self.x, 0)


def logic_row(placements):
    """Abut logic gates left to right in one row, each (instance, gate, nets, flipped).

    Returns the row's shapes, without the gates' labels, and the placed gates.
    """
    shapes = Shapes()
    placed = []
    x = 0
    for instance, gate, nets, flipped in placements:
        drawn = mirrored(gate.shapes, gate.width) if flipped else gate.shapes
        shapes.add(drawn, dx=x, labels=False)
        placed.append(Placed(instance, gate, nets, x, flipped))
        x += gate.width
    return shapes, placed


# Metal-2 tracks over a row of logic gates, with a via1 onto each pin column
ROW_TRACK = tech.VIA + 2 * tech.M2_ENCLOSE_VIA
ROW_TRACK_PITCH = ROW_TRACK + tech.M2_SPACE
TRACK_VIA_Y0 = logic.COLUMN_Y0 + tech.M1_ENCLOSE_VIA_END + tech.VIA // 2  # centre of the lowest via
TRACK_LEVELS = (logic.COLUMN_Y1 - tech.M1_ENCLOSE_VIA_END - tech.VIA // 2 - TRACK_VIA_Y0) // ROW_TRACK_PITCH + 1
MIDDLE_LEVEL = TRACK_LEVELS // 2


def track_y(level):
    """Centre of a track level's vias."""
    return TRACK_VIA_Y0 + level * ROW_TRACK_PITCH


def net_pins(placed):
    """Pin column centres of every signal net in a row, in row order."""
    pins = {}
    for item in placed:
        for pin, net in item.nets.items():
            if pin not in ("vdd", "vss"):
                pins.setdefault(net, []).append(item.column(pin).center_x)
    return pins


def track_span(xs):
    reach = tech.VIA // 2 + tech.M2_ENCLOSE_VIA_END
    return min(xs) - reach, max(xs) + reach


def assign_tracks(pins, pairs=()):
    """A track level for every net, with each pair of twin nets placed mirror-wise.

    A level's tracks seen mirrored left for right match the mirror level's,
    2 * MIDDLE_LEVEL - level, only if twins share the middle level or sit on
    a level and its mirror. So a pair shares the middle level where both
    fit, or else takes the nearest pair of mirror levels, the left net of
    the pair below. Other nets take the free level nearest the middle.
    """
    taken = {level: [] for level in range(TRACK_LEVELS)}
    levels = {}

    def free(level, span):
        x0, x1 = span
        return all(x1 + tech.M2_SPACE <= other0 or other1 + tech.M2_SPACE <= x0 for other0, other1 in taken[level])

    def place(net, level):
        levels[net] = level
        taken[level].append(track_span(pins[net]))

    # twins first, from the middle out
    for left, right in pairs:
        spans = [track_span(pins[left]), track_span(pins[right])]
        if spans[0][0] > spans[1][0]:
            left, right = right, left
            spans.reverse()
        middle_free = free(MIDDLE_LEVEL, spans[0]) and free(MIDDLE_LEVEL, spans[1])
        if middle_free and (spans[0][1] + tech.M2_SPACE <= spans[1][0]):
            place(left, MIDDLE_LEVEL)
            place(right, MIDDLE_LEVEL)
            continue
        for distance in range(1, MIDDLE_LEVEL + 1):
            low, high = MIDDLE_LEVEL - distance, MIDDLE_LEVEL + distance
            if high < TRACK_LEVELS and free(low, spans[0]) and free(high, spans[1]):
                place(left, low)
                place(right, high)
                break
        else:
            raise ValueError(f"no pair of mirror levels is free for nets {left} and {right}")

    # the rest nearest the middle
    order = sorted(range(TRACK_LEVELS), key=lambda level: (abs(level - MIDDLE_LEVEL), level))
    for net in pins:
        if net in levels:
            continue
        level = next((level for level in order if free(level, track_span(pins[net]))), None)
        if level is None:
            raise ValueError(f"no track level is free for net {net}")
        place(net, level)
    return levels


def route_row(shapes, placed, ports, pairs=()):
    """Join each signal net's pin columns along one metal-2 track and label it."""
    pins = net_pins(placed)
    levels = assign_tracks(pins, pairs)
    half = tech.VIA // 2
    tracks = {}
    for net, xs in pins.items():
        y = track_y(levels[net])
        x0, x1 = track_span(xs)
        tracks[net] = shapes.paint("metal2", Rect(x0, y - ROW_TRACK // 2, x1, y + ROW_TRACK // 2))
        for x in xs:
            shapes.paint("via1", Rect(x - half, y - half, x + half, y + half))
        shapes.label(net, "metal2", tracks[net], port=net in ports)
    return tracks


def routed_row(name, pins, placements, pairs=()):
    """A cell of logic gates abutted in one row and routed on metal-2 tracks."""
    shapes, placed = logic_row(placements)
    route_row(shapes, placed, pins, pairs)
    width = placed[-1].x + placed[-1].gate.width
    shapes.label("vss", "metal1", Rect(0, 0, width, logic.RAIL))
    shapes.label("vdd", "metal1", Rect(0, logic.HEIGHT - logic.RAIL, width, logic.HEIGHT))
    primitives = list({item.gate.name: item.gate for item in placed}.values())
    return Cell(name, pins, shapes, blocks=[(item.instance, item.gate, item.nets) for item in placed],
                primitives=primitives, placed=placed)


def logic_alone(name, gate):
    """A logic gate on its own, its pins as the cell's."""
    shapes = Shapes()
    shapes.add(gate.shapes)
    return Cell(name, gate.pins, shapes, blocks=[("x1", gate, {pin: pin for pin in gate.pins})], primitives=[gate])


def logic_cells():
    """The inverter and the NAND2 as cells of their own."""
    inverter = Logic(name="logic_inv_lg", gate="inv", flavour="01v8", w_n=650, w_p=1300)
    nand = Logic(name="logic_nand2_lg", gate="nand2", flavour="01v8", w_n=840, w_p=1000)
    return [logic_alone("logic_inv", inverter), logic_alone("logic_nand2", nand)]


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
CLKGEN_PINS = ("clk", "ph1", "ph1b", "ph2", "ph2b", "vdd", "vss")

# The phase 1 half runs leftward from the middle, mirrored, and the phase 2
# half rightward, so the halves are mirror images about the input inverter.
# That inverter is mirrored too, so that its input faces xnand2, the other
# gate on clk, and its output faces xnand1.
CLKGEN_ROW = ("xbar1", "xdrive1", "xdelay1b", "xdelay1a", "xnand1", "xclkb",
              "xnand2", "xdelay2a", "xdelay2b", "xdrive2", "xbar2")
CLKGEN_FLIPPED = ("xbar1", "xdrive1", "xdelay1b", "xdelay1a", "xnand1", "xclkb")


def clkgen_nets(row):
    """{pin: net} of one row of CLKGEN_GATES."""
    _, gate, _, _, _, _, a, b, y = row
    nets = {"a": a, "y": y, "vdd": "vdd", "vss": "vss"}
    if gate == "nand2":
        nets["b"] = b
    return nets


def twin(name):
    """The phase 2 name of a phase 1 name and back, or None."""
    swapped = name.translate(str.maketrans("12", "21"))
    return swapped if swapped != name else None


def clkgen_cell():
    """The non-overlapping clock generator: one row of logic gates routed in metal 2."""
    # one primitive for each set of sizes
    primitives = {}
    gates = {}
    for row in CLKGEN_GATES:
        instance, gate, w_n, w_p, l_n, l_p = row[:6]
        key = (gate, w_n, w_p, l_n, l_p)
        if key not in primitives:
            count = sum(1 for other in primitives if other[0] == gate) + 1
            primitives[key] = Logic(name=f"clkgen_{gate}_{count}", gate=gate, w_n=w_n, w_p=w_p, l_n=l_n, l_p=l_p)
        gates[instance] = (primitives[key], clkgen_nets(row))

    # Pair each phase 1 net with its phase 2 twin, and the clock with its
    # complement, as the two feed the NANDs from the middle.
    pairs = [(row[8], twin(row[8])) for row in CLKGEN_GATES if twin(row[8]) and "1" in row[8]]
    pairs.append(("clkb", "clk"))
    placements = [(instance, *gates[instance], instance in CLKGEN_FLIPPED) for instance in CLKGEN_ROW]
    return routed_row("clkgen", CLKGEN_PINS, placements, pairs)


def all_cells(design=None):
    """Every cell that signoff/chopamp.toml lists as drawn."""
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
    ] + mirror_cells() + ladder_cells(design) + mimcap_cells() + tgate_cells(design) + logic_cells() + [
        clkgen_cell(), logic_abutment_cell(), logic_abutment_lvt_cell(), logic_corner_cell()]
