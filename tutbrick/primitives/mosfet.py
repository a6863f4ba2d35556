# Single MOSFET

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes, contact, square
from .base import Primitive, check_choice, check_count, check_length, check_name
from .diffpair import BAR, BAR_GAP, CONTACT_INSET, END, LATCHUP_RULE, RING_GAP, STRIP, STRIP_METAL, check_row
from .guardring import WIDTH_MIN as RING_WIDTH, contact_inset
from .mirror import OUTPUT_OFFSET, STRIP_CENTER, TRACK, TRACK_PITCH, island_length

FINGERS_MAX = 400

# The gate strap must meet m1.6's 0.083 um2 at STRIP_METAL high, so a
# narrow gate span gets a bar longer than the span.
STRAP_MIN = 320
BAR_MIN = STRAP_MIN - 2 * tech.M1_ENCLOSE_MCON_END + 2 * tech.POLY_ENCLOSE_LICON_END

# Drain and source tracks over the row, from its lower edge
DRAIN_Y0 = OUTPUT_OFFSET
SOURCE_Y0 = DRAIN_Y0 + TRACK_PITCH

# The device's only taps are the guard ring that blocks.assembly.device_in_ring draws
# RING_GAP outside it. The row is reached from both long sides, across the
# gate bar below and the gate endcaps above, so the two margins differ.
BELOW = BAR_GAP + BAR
ABOVE = tech.POLY_ENDCAP


def w_max(ring_width=RING_WIDTH):
    """Widest finger whose diffusion lies within tap reach of a ring this wide."""
    outside = RING_GAP + contact_inset(ring_width)
    return tech.snap_down(2 * (tech.TAP_REACH - outside) - BELOW - ABOVE)


@dataclass
class Mosfet(Primitive):
    """One nfet or pfet of one or more fingers in a single row.

    The contact strips alternate source and drain from the left, source
    first. Every gate runs down to one poly bar below the row, strapped in
    li and metal 1. A metal-1 strip rises from each contact to its net's
    metal-2 track over the row, the drain track lower and the source track
    above it. The bulk has no shape of its own: the device relies on a
    guard ring around it, and a pfet on that ring's N-well.
    """

    name: str
    flavour: str = "nfet_01v8"
    w: int = 1000  # per finger, nm
    l: int = None  # nm, the flavour's kit minimum when None
    fingers: int = 1

    pins = ("d", "g", "s", "b")
    ties = ()  # no dummies to run out to a ring

    def __post_init__(self):
        check_name("name", self.name)
        check_choice("flavour", self.flavour, tech.FLAVOURS)
        limits = tech.FLAVOURS[self.flavour]
        self.polarity = limits["polarity"]
        if self.l is None:
            self.l = limits["lmin"]
        check_length("l", self.l, limits["lmin"], tech.LMAX, f" for {self.flavour}")
        check_length("w", self.w, limits["wmin"], min(tech.WMAX, w_max()),
                     f" for {self.flavour}, so that the guard ring's taps reach every diffusion point "
                     f"within 15 um ({LATCHUP_RULE[self.polarity]})")
        check_count("fingers", self.fingers, 1, FINGERS_MAX)
        self.length = island_length(self.fingers, self.l)
        check_row(self.length, f"fingers = {self.fingers} with l = {self.l / 1000:.3f} um",
                  "Use fewer fingers or a shorter l")
        self.shapes = Shapes()
        self._draw()

    def strip_plan(self):
        """Centre x and net of every contact strip, left to right."""
        pitch = self.l + STRIP
        return [(STRIP_CENTER + index * pitch, "s" if index % 2 == 0 else "d") for index in range(self.fingers + 1)]

    def _draw(self):
        paint = self.shapes.paint
        label = self.shapes.label
        w, l = self.w, self.l
        diff, diff_contact = ("ndiff", "ndiffc") if self.polarity == "n" else ("pdiff", "pdiffc")
        gate_layer = tech.FLAVOURS[self.flavour]["magic"]
        strips = self.strip_plan()

        # diffusion, and every gate run down to the bar
        paint(diff, Rect(0, 0, self.length, w))
        lefts = [END + index * (l + STRIP) for index in range(self.fingers)]
        bar_y0 = -BAR_GAP - BAR
        for left in lefts:
            paint("poly", Rect(left, bar_y0, left + l, w + tech.POLY_ENDCAP))
            paint(gate_layer, Rect(left, 0, left + l, w))

        # gate bar with contact, li and metal-1 strap
        x0, x1 = lefts[0], lefts[-1] + l
        middle = tech.snap_down((x0 + x1) // 2)
        bar = paint("poly", Rect(min(x0, middle - BAR_MIN // 2), bar_y0, max(x1, middle + BAR_MIN // 2), bar_y0 + BAR))
        cut = Rect(bar.x0 + tech.POLY_ENCLOSE_LICON_END, bar.y0 + tech.POLY_ENCLOSE_LICON,
                   bar.x1 - tech.POLY_ENCLOSE_LICON_END, bar.y1 - tech.POLY_ENCLOSE_LICON)
        self.strap = contact(self.shapes, "polycont", cut, li=Rect(bar.x0, cut.y0, bar.x1, cut.y1),
                             metal=Rect(cut.x0 - tech.M1_ENCLOSE_MCON_END, cut.center_y - STRIP_METAL // 2,
                                        cut.x1 + tech.M1_ENCLOSE_MCON_END, cut.center_y + STRIP_METAL // 2))

        # contact strips, each rising in metal 1 to a via1 on its track
        track_y0 = {"d": DRAIN_Y0, "s": SOURCE_Y0}
        self.strips = []
        for x, net in strips:
            via_y = track_y0[net] + TRACK // 2
            top = max(w, via_y + tech.VIA // 2 + tech.M1_ENCLOSE_VIA_END)
            strip = contact(self.shapes, diff_contact,
                            Rect(x - tech.LICON // 2, CONTACT_INSET, x + tech.LICON // 2, w - CONTACT_INSET),
                            metal=Rect(x - STRIP_METAL // 2, 0, x + STRIP_METAL // 2, top))
            self.strips.append((net, strip))
            paint("via1", square(x, via_y, tech.VIA))

        # drain and source tracks
        self.tracks = {}
        for net, y0 in track_y0.items():
            centers = [x for x, strip_net in strips if strip_net == net]
            self.tracks[net] = paint("metal2", Rect(centers[0] - tech.VIA_TO_M2_END, y0,
                                                  centers[-1] + tech.VIA_TO_M2_END, y0 + TRACK))

        # pins
        label("d", "metal2", self.tracks["d"])
        label("s", "metal2", self.tracks["s"])
        label("g", "metal1", self.strap)

    # views
    def devices(self):
        """Schematic devices: (name, flavour, d, g, s, b, w_total, l, nf)."""
        return [("M1", self.flavour, "d", "g", "s", "b", self.w * self.fingers, self.l, self.fingers)]
