# Primitives in rings, and on their own

from dataclasses import dataclass, field

from .. import tech, xschem
from ..geometry import Rect, Shapes, square
from ..primitives import mosfet
from ..primitives.base import ParameterError, check_length, shown
from ..primitives.diffpair import LATCHUP_RULE, RING_GAP, RING_WIDTH
from ..primitives.guardring import WIDTH_MAX as RING_WIDTH_MAX, WIDTH_MIN as RING_WIDTH_MIN, GuardRing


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

    # views name the list of signed-off cells as their generator
    generator = "tutbrick.cells"

    def schematic(self):
        blocks = [(instance, f"{primitive.name}.sym", primitive.pins, nets)
                  for instance, primitive, nets in self.blocks]
        return xschem.schematic(self.pins, self.devices, blocks, self.generator)

    def symbol(self):
        return xschem.symbol(self.pins, self.generator)


def placed(rect, x0, width, mirrored):
    """A rectangle of a cell width wide placed at x0, mirrored about the cell's centre if asked."""
    if mirrored:
        return Rect(x0 + width - rect.x1, rect.y0, x0 + width - rect.x0, rect.y1)
    return rect.moved(x0, 0)


def alone(name, primitive):
    """A primitive on its own, its pins as the cell's."""
    shapes = Shapes()
    shapes.add(primitive.shapes)
    return Cell(name, primitive.pins, shapes, blocks=[("x1", primitive, {pin: pin for pin in primitive.pins})],
                primitives=[primitive])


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


RING_KINDS = {"n": "ptap", "p": "ntap"}


def check_ring_kind(kind, primitive):
    """Refuse a ring whose taps do not tie the devices' bulk.

    An ntap ring around nfets puts them in its N-well, and a ptap ring around
    pfets leaves them without one.
    """
    legal = RING_KINDS[primitive.polarity]
    if kind != legal:
        raise ParameterError(
            f"kind = {shown(kind)} is not legal for the {primitive.flavour} devices of {primitive.name}; "
            f"legal: {legal!r}, the ring that ties their bulk")


def pair_in_ring(name, pair, kind):
    """A differential pair inside its guard ring, dummy gates tied to the ring."""
    check_ring_kind(kind, pair)
    shapes, ring, _ = in_ring(name, pair, kind)
    pins = ("da", "db", "ga", "gb", "s", ring.net)
    nets = {pin: pin for pin in pair.pins}
    nets["b"] = ring.net
    return Cell(name, pins, shapes, blocks=[("x1", pair, nets)], primitives=[pair, ring])


def device_in_ring(name, device, ring_width=RING_WIDTH):
    """One MOSFET inside a guard ring of its polarity, its bulk on the ring's net."""
    check_length("ring_width", ring_width, RING_WIDTH_MIN, RING_WIDTH_MAX)

    # A wider ring sets its contacts further out, so it lowers the widest finger.
    if device.w > mosfet.w_max(ring_width):
        widths = range(RING_WIDTH_MIN, RING_WIDTH_MAX + 1, tech.GRID)
        widest = max(width for width in widths if mosfet.w_max(width) >= device.w)
        raise ParameterError(
            f"ring_width = {ring_width} nm is too wide for w = {device.w} nm of {device.name}; legal: "
            f"{RING_WIDTH_MIN / 1000:.3f} um to {widest / 1000:.3f} um for this device, so that the ring's taps "
            f"reach every diffusion point within 15 um ({LATCHUP_RULE[device.polarity]})")

    kind = RING_KINDS[device.polarity]
    shapes, ring, _ = in_ring(name, device, kind, width=ring_width)
    pins = ("d", "g", "s", ring.net)
    nets = {"d": "d", "g": "g", "s": "s", "b": ring.net}
    return Cell(name, pins, shapes, blocks=[("x1", device, nets)], primitives=[device, ring])


def mirror_in_ring(name, mirror, kind):
    """A cascoded mirror inside its guard ring, with rail, bulk and dummy gates on the ring."""
    check_ring_kind(kind, mirror)
    shapes, ring, inner = in_ring(name, mirror, kind, dropped=("rail", "b"))

    # run the rail bus out to both sides of the ring in metal 2
    bus = mirror.pin("rail").rect
    end = tech.VIA_TO_M2_END
    for center in (inner.x0 - ring.width // 2, inner.x1 + ring.width // 2):
        shapes.paint("via1", square(center, bus.center_y, tech.VIA))
        shapes.paint("metal2", Rect(min(center - end, bus.x0), bus.y0, max(center + end, bus.x1), bus.y1))

    pins = tuple(mirror.branches) + ("gm", "gc", ring.net)
    nets = {pin: pin for pin in mirror.pins}
    nets["rail"] = ring.net
    nets["b"] = ring.net
    return Cell(name, pins, shapes, blocks=[("x1", mirror, nets)], primitives=[mirror, ring])


def ladder_in_ring(name, ladder):
    """A resistor ladder inside a ptap guard ring, its dummies and body tied to the ring."""
    # ring it clear of the resistors by poly.9
    shapes, ring, _ = in_ring(name, ladder, "ptap", gap=max(RING_GAP, tech.RES_DIFF_SPACE), dropped=("b",))

    pins = ladder.pins[:-1] + (ring.net,)
    nets = {pin: pin for pin in ladder.pins}
    nets["b"] = ring.net
    return Cell(name, pins, shapes, blocks=[("x1", ladder, nets)], primitives=[ladder, ring])
