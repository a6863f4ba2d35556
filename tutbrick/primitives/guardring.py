# Guard ring

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes, loop
from .base import Primitive, check_choice, check_length, ParameterError

KINDS = {
    "ptap": {"tap": "psubdiff", "contact": "psubdiffcont", "net": "vss"},
    "ntap": {"tap": "nsubdiff", "contact": "nsubdiffcont", "net": "vdd"},
}
WIDTH_MIN = tech.LICON + 2 * tech.TAP_ENCLOSE_LICON
CORNER_CLEAR = 100  # contact strips stop short of the corners


@dataclass
class GuardRing(Primitive):
    """A closed ring of tap, licon, li, mcon and metal 1 around an inner box.

    inner is the clear box inside the ring, in nm. An N+ ring sits in an
    N-well that covers the ring and everything inside it.
    """

    name: str
    kind: str = "ptap"
    inner: Rect = None
    width: int = 410
    net: str = ""

    def __post_init__(self):
        check_choice("kind", self.kind, KINDS)
        check_length("width", self.width, WIDTH_MIN, 5000)
        if not isinstance(self.inner, Rect):
            raise ParameterError("inner must be a Rect (the clear box inside the ring, in nm)")
        if min(self.inner.width, self.inner.height) < 2 * tech.DIFF_SPACE:
            raise ParameterError(
                f"inner box {self.inner.width / 1000:.3f} x {self.inner.height / 1000:.3f} um is too small; "
                f"each side must be at least {2 * tech.DIFF_SPACE / 1000:.3f} um")
        self.net = self.net or KINDS[self.kind]["net"]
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
        offset = (self.width - tech.LICON) // 2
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

        if self.kind == "ntap":
            paint("nwell", outer.grown(tech.NWELL_ENCLOSE_NTAP))
        self.shapes.label(self.net, "metal1", Rect(outer.x0, outer.y0, outer.x0 + self.width, outer.y0 + self.width))

    @property
    def outer(self):
        return self.inner.grown(self.width)
