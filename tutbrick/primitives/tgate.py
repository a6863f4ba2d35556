# Transmission gate

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes, contact, square
from .base import Primitive, check_choice, check_count, check_length, check_name
from .diffpair import BAR, BAR_GAP, CONTACT_INSET, LATCHUP_RULE, STRIP, STRIP_METAL

FLAVOURS = ("01v8", "01v8_lvt")
FINGERS_MAX = 16

# Rails and tap strips, the same at both long edges
RAIL = 480  # metal-1 rail height
TAP_INSET = tech.NWELL_ENCLOSE_NTAP  # cell edge to the tap strip, so the well holds the N tap
TAP = tech.LICON + 2 * tech.DIFF_ENCLOSE_LICON_END  # tap strip height
TAP_CONTACT_EDGE = TAP_INSET + TAP - tech.DIFF_ENCLOSE_LICON_END  # cell edge to the inner edge of the tap contact

# Metal-2 tracks, and the gate straps with room for two of them
TRACK = 300
TRACK_PITCH = TRACK + tech.M2_SPACE
STRAP = TRACK + TRACK_PITCH
BAND = max(2 * TRACK + tech.M2_SPACE, tech.NDIFF_NWELL_SPACE + tech.NWELL_ENCLOSE_PDIFF)  # nfet to pfet
DEVICE_EDGE = RAIL + tech.M1_SPACE + STRAP + tech.M1_SPACE  # cell edge to the nearer diffusion edge
BAR_CENTER = RAIL + tech.M1_SPACE + STRAP // 2  # cell edge to the gate bar's centre

# Strips and gates along the row
SIDE = max(tech.DIFF_SPACE // 2, tech.NWELL_ENCLOSE_PDIFF)  # cell side to diffusion, inside the well at the side
STRIP_CENTER = CONTACT_INSET + tech.LICON // 2  # diffusion edge to the end strip's centre
GATE_OFFSET = tech.LICON // 2 + tech.LICON_GATE_SPACE  # strip centre to the longer gate

# Each device is reached from its own rail's tap contact only, across the
# strap, so this sets the widest finger of either device.
W_MAX = tech.snap_down(tech.TAP_REACH - (DEVICE_EDGE - TAP_CONTACT_EDGE))

if BAR_CENTER + BAR // 2 > DEVICE_EDGE - BAR_GAP:
    raise AssertionError("the gate bar is too near its device")


@dataclass
class TGate(Primitive):
    """An nfet and a pfet in parallel between a and b, as a tapped cell.

    The vss rail runs along the bottom edge over a P tap and the vdd rail
    along the top edge over an N tap, in an N-well that reaches both sides
    of the cell. The nfet sits above the vss rail and the pfet below the vdd
    rail, each with its gate bar between it and its rail. Metal-1 strips
    run from the nfet's contacts up to the pfet's, alternately a and b, and
    metal-2 tracks between the devices join the strips of each net. The gate
    straps are tall enough for two metal-2 tracks, so that a row of gates
    can pick one of two clock tracks for each strap.
    """

    name: str
    flavour: str = "01v8_lvt"
    w_n: int = 1000  # per finger, nm
    w_p: int = 2000  # per finger, nm
    l_n: int = None  # nm, the nfet's kit minimum when None
    l_p: int = None  # nm, the pfet's kit minimum when None
    fingers: int = 1

    pins = ("a", "b", "g", "gb", "vdd", "vss")

    def __post_init__(self):
        check_name("name", self.name)
        check_choice("flavour", self.flavour, FLAVOURS)
        self.nfet = f"nfet_{self.flavour}"
        self.pfet = f"pfet_{self.flavour}"
        nfet, pfet = tech.FLAVOURS[self.nfet], tech.FLAVOURS[self.pfet]
        if self.l_n is None:
            self.l_n = nfet["lmin"]
        if self.l_p is None:
            self.l_p = pfet["lmin"]
        check_length("l_n", self.l_n, nfet["lmin"], tech.LMAX, f" for {self.nfet}")
        check_length("l_p", self.l_p, pfet["lmin"], tech.LMAX, f" for {self.pfet}")
        for name, value, polarity in (("w_n", self.w_n, "n"), ("w_p", self.w_p, "p")):
            check_length(name, value, tech.FLAVOURS[f"{polarity}fet_{self.flavour}"]["wmin"], min(tech.WMAX, W_MAX),
                         f", so that the rail's tap contact reaches every diffusion point within 15 um "
                         f"({LATCHUP_RULE[polarity]})")
        check_count("fingers", self.fingers, 1, FINGERS_MAX, what=" for each device")
        self.shapes = Shapes()
        self._draw()

    # strip centres and their nets, left to right
    def strip_plan(self):
        pitch = max(self.l_n, self.l_p) + STRIP
        return [(SIDE + STRIP_CENTER + index * pitch, "a" if index % 2 == 0 else "b")
                for index in range(self.fingers + 1)]

    def _device(self, diff, contact_layer, gate_layer, y0, w, l, bar):
        paint = self.shapes.paint
        strips = self.strip_plan()
        paint(diff, Rect(SIDE, y0, self.width - SIDE, y0 + w))

        # The shorter device's gates sit centred between the same strips.
        shift = tech.snap_down((max(self.l_n, self.l_p) - l) // 2)
        for x, _ in strips[:-1]:
            left = x + GATE_OFFSET + shift
            if bar.y1 < y0:
                low, high = bar.y0, y0 + w + tech.POLY_ENDCAP
            else:
                low, high = y0 - tech.POLY_ENDCAP, bar.y1
            paint("poly", Rect(left, low, left + l, high))
            paint(gate_layer, Rect(left, y0, left + l, y0 + w))

        # contact, li and mcon on each strip
        for x, _ in strips:
            contact(self.shapes, contact_layer,
                    Rect(x - tech.LICON // 2, y0 + CONTACT_INSET, x + tech.LICON // 2, y0 + w - CONTACT_INSET))

    def _bar(self, center_y):
        paint = self.shapes.paint
        bar = paint("poly", Rect(SIDE, center_y - BAR // 2, self.width - SIDE, center_y + BAR // 2))
        cut = Rect(bar.x0 + tech.POLY_ENCLOSE_LICON_END, bar.y0 + tech.POLY_ENCLOSE_LICON,
                   bar.x1 - tech.POLY_ENCLOSE_LICON_END, bar.y1 - tech.POLY_ENCLOSE_LICON)
        strap = contact(self.shapes, "polycont", cut, li=Rect(bar.x0, cut.y0, bar.x1, cut.y1),
                        metal=Rect(cut.x0 - tech.M1_ENCLOSE_MCON_END, center_y - STRAP // 2,
                                   cut.x1 + tech.M1_ENCLOSE_MCON_END, center_y + STRAP // 2))
        return bar, strap

    def _rail(self, y0, tap_layer, contact_layer):
        paint = self.shapes.paint
        tap_y = TAP_INSET if y0 == 0 else self.height - TAP_INSET - TAP
        tap = paint(tap_layer, Rect(TAP_INSET, tap_y, self.width - TAP_INSET, tap_y + TAP))
        cut = Rect(tap.x0 + tech.TAP_ENCLOSE_LICON, tap.y0 + tech.DIFF_ENCLOSE_LICON_END,
                   tap.x1 - tech.TAP_ENCLOSE_LICON, tap.y1 - tech.DIFF_ENCLOSE_LICON_END)
        return contact(self.shapes, contact_layer, cut, li=tap, metal=Rect(0, y0, self.width, y0 + RAIL))

    def _draw(self):
        paint = self.shapes.paint
        label = self.shapes.label
        strips = self.strip_plan()
        self.width = strips[-1][0] + STRIP_CENTER + SIDE

        # device spans, kept as a row of gates runs its own tracks over them
        self.nfet_y = (DEVICE_EDGE, DEVICE_EDGE + self.w_n)
        self.pfet_y = (self.nfet_y[1] + BAND, self.nfet_y[1] + BAND + self.w_p)
        self.height = self.pfet_y[1] + DEVICE_EDGE

        # rails over their taps, and the well from the pfet to the top edge
        vss_rail = self._rail(0, "psubdiff", "psubdiffcont")
        vdd_rail = self._rail(self.height - RAIL, "nsubdiff", "nsubdiffcont")
        paint("nwell", Rect(0, self.pfet_y[0] - tech.NWELL_ENCLOSE_PDIFF, self.width, self.height))

        # gate bars and their straps
        n_bar, g_strap = self._bar(BAR_CENTER)
        p_bar, gb_strap = self._bar(self.height - BAR_CENTER)

        # the two devices
        self._device("ndiff", "ndiffc", tech.FLAVOURS[self.nfet]["magic"], self.nfet_y[0], self.w_n, self.l_n, n_bar)
        self._device("pdiff", "pdiffc", tech.FLAVOURS[self.pfet]["magic"], self.pfet_y[0], self.w_p, self.l_p, p_bar)

        # Metal-1 strips from the nfet to the pfet. They are not pins, but a
        # row of gates lands its own tracks on them, so they are kept.
        self.strips = []
        for x, net in strips:
            strip = paint("metal1", Rect(x - STRIP_METAL // 2, self.nfet_y[0], x + STRIP_METAL // 2, self.pfet_y[1]))
            self.strips.append((net, strip))

        # join each net's strips on a track between the devices
        tracks = {}
        for net, y0 in (("a", self.nfet_y[1]), ("b", self.pfet_y[0] - TRACK)):
            centers = [x for x, strip_net in strips if strip_net == net]
            track = paint("metal2", Rect(centers[0] - tech.VIA_TO_M2_END, y0, centers[-1] + tech.VIA_TO_M2_END,
                                         y0 + TRACK))
            for x in centers:
                paint("via1", square(x, track.center_y, tech.VIA))
            tracks[net] = track

        # pins
        for net in ("a", "b"):
            label(net, "metal2", tracks[net])
        label("g", "metal1", g_strap)
        label("gb", "metal1", gb_strap)
        label("vdd", "metal1", vdd_rail)
        label("vss", "metal1", vss_rail)

    # views
    def devices(self):
        """Schematic devices: (name, flavour, d, g, s, b, w_total, l, nf)."""
        return [
            ("MN", self.nfet, "a", "g", "b", "vss", self.w_n * self.fingers, self.l_n, self.fingers),
            ("MP", self.pfet, "a", "gb", "b", "vdd", self.w_p * self.fingers, self.l_p, self.fingers),
        ]
