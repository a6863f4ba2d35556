# Guard ring

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes, loop
from .base import ParameterError, Primitive, check_box, check_choice, check_length, check_name

KINDS = {
    "ptap": {"tap": "psubdiff", "contact": "psubdiffcont", "net": "vss"},
    "ntap": {"tap": "nsubdiff", "contact": "nsubdiffcont", "net": "vdd"},
}
WIDTH_MIN = tech.LICON + 2 * tech.TAP_ENCLOSE_LICON
WELLS = ("full", "ring")
RING_WELL_WIDTH_MIN = tech.snap_up(tech.NWELL_WIDTH - 2 * tech.NWELL_ENCLOSE_NTAP)  # 480, the well 840 wide (nwell.1)
WIDTH_MAX = 5000
INNER_MIN = 2 * tech.DIFF_SPACE
CORNER_CLEAR = 100  # contact strips stop short of the corners

# A ring is drawn 0.6 um clear of a primitive, so its box is held to the
# largest that a legal primitive needs with that gap on each side. The widest
# is a pair row at the 2 mm row limit with its bus ends, 2000.030 um, and the
# tallest a MIM array of eight rows of 30 um units, 302.600 um.
INNER_MAX = (2_000_030 + 2 * 600, 302_600 + 2 * 600)


def contact_offset(width):
    """Outer edge of a ring of this width to its contact strip, on the grid."""
    return tech.snap_down((width - tech.LICON) // 2)


def contact_inset(width):
    """Inner edge of a ring of this width to its contact strip."""
    return width - contact_offset(width) - tech.LICON


@dataclass
class GuardRing(Primitive):
    """A closed ring of tap, licon, li, mcon and metal 1 around an inner box.

    inner is the clear box inside the ring, a Rect or (x0, y0, x1, y1) in nm.
    An N+ ring sits in an N-well that covers the ring and everything inside it,
    or, with well "ring", in an N-well that covers the ring alone, so that it
    can stand outside a P+ ring as the second ring of a double guard ring.
    """

    name: str
    kind: str = "ptap"
    inner: Rect = None
    width: int = WIDTH_MIN
    net: str = ""
    well: str = "full"

    def __post_init__(self):
        check_name("name", self.name)
        check_choice("kind", self.kind, KINDS)
        check_length("width", self.width, WIDTH_MIN, WIDTH_MAX)
        check_choice("well", self.well, WELLS)
        if self.well == "ring":
            if self.kind != "ntap":
                raise ParameterError(f"well = 'ring' is not legal for kind = {self.kind!r}; legal: well = 'ring' "
                                     "only with kind = 'ntap', since a P+ ring has no well")
            if self.width < RING_WELL_WIDTH_MIN:
                raise ParameterError(
                    f"width = {self.width} nm is too narrow for a ring-shaped N-well; legal: {RING_WELL_WIDTH_MIN} "
                    f"to {WIDTH_MAX} nm with well = 'ring', so that the well is {tech.NWELL_WIDTH} nm wide (nwell.1)")
        self.inner = check_box("inner", self.inner, INNER_MIN, INNER_MAX)
        if self.net == "":
            self.net = KINDS[self.kind]["net"]
        check_name("net", self.net)

        # ngspice joins a node named gnd to its ground, even a subcircuit's port
        if self.net.lower() == "gnd":
            raise ParameterError(f"net = {self.net!r} is not legal: ngspice joins a net of that name to its ground; "
                                 "legal: any other name")
        self.pins = (self.net,)
        self.shapes = Shapes()
        self._draw()

    def _draw(self):
        kind = KINDS[self.kind]
        paint = self.shapes.paint
        outer = self.inner.grown(self.width)
        for rect in loop(outer, self.width):
            paint(kind["tap"], rect)
            paint("locali", rect)
            paint("metal1", rect)

        # contact strips along each side, clear of the corners
        offset = contact_offset(self.width)
        start = self.width + CORNER_CLEAR
        sides = [
            Rect(outer.x0 + start, outer.y0 + offset, outer.x1 - start, outer.y0 + offset + tech.LICON),
            Rect(outer.x0 + start, outer.y1 - offset - tech.LICON, outer.x1 - start, outer.y1 - offset),
            Rect(outer.x0 + offset, outer.y0 + start, outer.x0 + offset + tech.LICON, outer.y1 - start),
            Rect(outer.x1 - offset - tech.LICON, outer.y0 + start, outer.x1 - offset, outer.y1 - start),
        ]
        for rect in sides:
            paint(kind["contact"], rect)
            paint("viali", rect)

        if self.kind == "ntap" and self.well == "full":
            paint("nwell", outer.grown(tech.NWELL_ENCLOSE_NTAP))
        elif self.kind == "ntap":
            for rect in loop(outer.grown(tech.NWELL_ENCLOSE_NTAP), self.width + 2 * tech.NWELL_ENCLOSE_NTAP):
                paint("nwell", rect)
        self.shapes.label(self.net, "metal1", Rect(outer.x0, outer.y0, outer.x0 + self.width, outer.y0 + self.width))

    @property
    def outer(self):
        return self.inner.grown(self.width)
