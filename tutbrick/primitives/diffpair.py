# Common-centroid differential pair

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes, contact, square
from .base import Primitive, check_choice, check_count, check_length, check_name, ParameterError
from .guardring import WIDTH_MIN as RING_WIDTH, contact_inset

# Strip and bar geometry, from the rules in tech
STRIP = tech.LICON + 2 * tech.LICON_GATE_SPACE  # diffusion between two gates
END = tech.DIFF_ENCLOSE_LICON_END + tech.LICON + tech.LICON_GATE_SPACE  # outer strip
CONTACT_INSET = tech.DIFF_ENCLOSE_LICON_END  # contact to diffusion edge, along the finger
STRIP_METAL = tech.VIA + 2 * tech.M1_ENCLOSE_VIA  # metal-1 strip on each contact
BAR_GAP = tech.POLY_ENDCAP + tech.POLY_SPACE  # diffusion edge to gate bar
BAR = tech.LICON + 2 * tech.POLY_ENCLOSE_LICON  # gate bar height
PAD = tech.LICON + 2 * tech.LI_ENCLOSE_LICON_END  # dummy gate pad
MIDDLE_GAP = 300  # between the two inner bars of a quad
BUS = 300  # metal-2 bus height
ROUTING_WMIN = 1500  # three buses over the finger
COLUMN = tech.VIA2 + 2 * tech.M3_ENCLOSE_VIA2  # metal-3 column width
COLUMN_PITCH = COLUMN + tech.M3_SPACE
COLUMN_MIN = 800  # m3.6 minimum area
VIA1_OFFSET = 400  # via1 beside via2 on a gate patch
PATTERNS = ("abba", "quad")

# The pair's only taps are the guard ring that blocks.assembly.pair_in_ring draws
# RING_GAP outside it, so the ring's contacts set the largest finger width.
RING_GAP = 600
PAD_MARGIN = BAR_GAP + BAR + tech.POLY_SPACE + PAD  # diffusion edge to the pair's outer edge
LATCHUP_RULE = {"n": "LU.2, N-diff to P-tap", "p": "LU.3, P-diff to N-tap"}

# Magic's extraction overflowed its 8 MB stack on rows of 5.2 mm and more and
# passed at 4.3 mm, so rows are held well below that.
ROW_MAX = 2_000_000


def check_row(length, given, advice):
    """Refuse a row longer than ROW_MAX, naming the parameters that gave it."""
    if length > ROW_MAX:
        raise ParameterError(
            f"{given} give a row {length / 1e6:.3f} mm long; legal: rows up to {ROW_MAX / 1e6:.3f} mm, "
            f"because Magic's extraction crashes on rows near 5 mm. {advice}")


def w_max(pattern):
    """Largest finger width whose diffusion lies within tap reach of the ring.

    A single row is reached from above and below, so its middle is the far
    point. Each quad row is reached from its outer side only.
    """
    reach = tech.TAP_REACH - PAD_MARGIN - RING_GAP - contact_inset(RING_WIDTH)
    return tech.snap_down(2 * reach if pattern == "abba" else reach)


# The outer gate columns land a via1 VIA1_OFFSET inward on the gate bar's
# metal, which starts M1_ENCLOSE_MCON_END - POLY_ENCLOSE_LICON_END inside the row.
COLUMN_REACH = (2 * COLUMN_PITCH - VIA1_OFFSET + tech.VIA // 2 + tech.M1_ENCLOSE_VIA_END
                + tech.POLY_ENCLOSE_LICON_END - tech.M1_ENCLOSE_MCON_END)
ACTIVE_MIN = 2 * COLUMN_REACH + tech.GRID


def row_gates(pattern, fingers):
    return 2 * fingers if pattern == "abba" else fingers


def active_length(pattern, fingers, l):
    gates = row_gates(pattern, fingers)
    return gates * l + (gates - 1) * STRIP


def row_length(pattern, fingers, l, dummies):
    gates = 2 * dummies + row_gates(pattern, fingers)
    return 2 * END + gates * l + (gates - 1) * STRIP


@dataclass
class DiffPair(Primitive):
    """Two matched devices A and B with a shared source, in a common-centroid layout.

    Each unit is two fingers around one drain. The row order is ABBA repeated,
    or, for the quad, AB.. over BA.., in two rows.
    Dummy fingers at both row ends have their gates on the bulk pin b and
    their diffusion on the source.
    """

    name: str
    flavour: str = "nfet_01v8_lvt"
    w: int = 5000  # per finger, nm
    l: int = 1000  # nm
    fingers: int = 8  # per side
    dummies: int = 1  # per row end
    pattern: str = "abba"

    pins = ("da", "db", "ga", "gb", "s", "b")

    def __post_init__(self):
        check_name("name", self.name)
        check_choice("flavour", self.flavour, tech.FLAVOURS)
        limits = tech.FLAVOURS[self.flavour]
        self.polarity = limits["polarity"]
        check_choice("pattern", self.pattern, PATTERNS)
        check_length("l", self.l, limits["lmin"], tech.LMAX)
        check_count("fingers", self.fingers, 4, 400, step=4,
                    what=" per side (two-finger units in a centroid order)")
        check_count("dummies", self.dummies, 1, 4, what=" per row end")
        check_length("w", self.w, max(limits["wmin"], ROUTING_WMIN), min(tech.WMAX, w_max(self.pattern)),
                     f" for pattern {self.pattern}, so that the guard ring's taps reach every diffusion "
                     f"point within 15 um ({LATCHUP_RULE[self.polarity]})")
        active = active_length(self.pattern, self.fingers, self.l)
        if active < ACTIVE_MIN:
            raise ParameterError(
                f"fingers = {self.fingers} with l = {self.l / 1000:.3f} um give a {self.pattern} active row "
                f"{active / 1000:.3f} um long, too narrow for the five routing columns; legal: at least "
                f"{ACTIVE_MIN / 1000:.3f} um. Use more fingers or a longer l")
        check_row(row_length(self.pattern, self.fingers, self.l, self.dummies),
                  f"pattern {self.pattern} with fingers = {self.fingers}, l = {self.l / 1000:.3f} um and "
                  f"dummies = {self.dummies}", "Use fewer fingers, a shorter l or the quad")
        self.shapes = Shapes()
        self.ties = []  # (side, metal) of the dummy gate pads, not pins: the ring's net reaches them
        self._draw()

    # rows of units
    def rows(self):
        units = self.fingers // 2
        if self.pattern == "abba":
            return [list("ABBA" * (units // 2))]
        first = ["A" if index % 2 == 0 else "B" for index in range(units)]
        second = ["B" if unit == "A" else "A" for unit in first]
        return [first, second]

    # gate left edges and strip nets of one row
    def row_plan(self, units):
        fingers = ["D"] * self.dummies + [unit for unit in units for _ in range(2)] + ["D"] * self.dummies
        strips = ["s"] * (self.dummies + 1)
        for unit in units:
            strips += ["d" + unit.lower(), "s"]
        strips += ["s"] * self.dummies
        pitch = self.l + STRIP
        gates = [END + index * pitch for index in range(len(fingers))]
        return fingers, strips, gates

    def _draw(self):
        rows = self.rows()
        diff = "ndiff" if self.polarity == "n" else "pdiff"
        diff_contact = "ndiffc" if self.polarity == "n" else "pdiffc"
        gate_layer = tech.FLAVOURS[self.flavour]["magic"]
        paint = self.shapes.paint
        w = self.w

        # Place the rows. Both quad rows have A below and B above, so each gate
        # net gets one outer and one inner bar and the same wiring around it.
        row_y = [0]
        if len(rows) == 2:
            row_y.append(w + 2 * BAR_GAP + 2 * BAR + MIDDLE_GAP)
        row_bars_all = [{"bottom": "b", "top": "a"}] if len(rows) == 1 else [{"bottom": "a", "top": "b"}] * 2
        bus_order = ["da", "s", "db"]

        # dummy pads: outward in a quad, on opposite sides in a single row
        if len(rows) == 1:
            pad_sides_all = [{"left": "top", "right": "bottom"}]
        else:
            pad_sides_all = [{"left": "bottom", "right": "bottom"}, {"left": "top", "right": "top"}]

        bus_rects = {}  # net -> list of bus rects
        bar_rects = []  # (net, metal rect)
        active_x = None
        for row_index, units in enumerate(rows):
            y0 = row_y[row_index]
            fingers, strips, gates = self.row_plan(units)
            x1 = gates[-1] + self.l + END
            paint(diff, Rect(0, y0, x1, y0 + w))
            first_active = gates[self.dummies]
            last_active = gates[-self.dummies - 1] + self.l
            active_x = (first_active, last_active)

            # strips: contact, li, mcon, metal 1
            centers = []
            for index in range(len(strips)):
                left = CONTACT_INSET if index == 0 else gates[index - 1] + self.l + tech.LICON_GATE_SPACE
                center = left + tech.LICON // 2
                cut = Rect(left, y0 + CONTACT_INSET, left + tech.LICON, y0 + w - CONTACT_INSET)
                contact(self.shapes, diff_contact, cut,
                        metal=Rect(center - STRIP_METAL // 2, y0, center + STRIP_METAL // 2, y0 + w))
                centers.append(center)

            # metal-2 buses over the fingers, vias on their own strips
            for slot, net in enumerate(bus_order):
                middle = y0 + tech.snap_down(w * (2 * slot + 1) // 6)
                bus = Rect(centers[0] - STRIP_METAL // 2 - 30, middle - BUS // 2,
                           centers[-1] + STRIP_METAL // 2 + 30, middle + BUS // 2)
                paint("metal2", bus)
                bus_rects.setdefault(net, []).append(bus)
                for center, strip_net in zip(centers, strips):
                    if strip_net == net:
                        paint("via1", square(center, middle, tech.VIA))

            # gate fingers, to their bar or to the dummy pad
            row_bars = row_bars_all[row_index]
            pad_sides = pad_sides_all[row_index]
            top_y = y0 + w + BAR_GAP
            bottom_y = y0 - BAR_GAP
            pad_y = {"bottom": bottom_y - BAR - tech.POLY_SPACE - PAD, "top": top_y + BAR + tech.POLY_SPACE}
            dummy_side = ["left"] * self.dummies + [None] * (len(fingers) - 2 * self.dummies) + ["right"] * self.dummies
            for finger, gate, end in zip(fingers, gates, dummy_side):
                low, high = y0 - tech.POLY_ENDCAP, y0 + w + tech.POLY_ENDCAP
                if finger == "D":
                    if pad_sides[end] == "bottom":
                        low = pad_y["bottom"]
                    else:
                        high = pad_y["top"] + PAD
                elif row_bars["top"] == finger.lower():
                    high = top_y + BAR
                elif row_bars["bottom"] == finger.lower():
                    low = bottom_y - BAR
                else:
                    raise AssertionError("finger without a bar")
                paint("poly", Rect(gate, low, gate + self.l, high))
                paint(gate_layer, Rect(gate, y0, gate + self.l, y0 + w))

            # gate bars with contacts, li and metal 1
            for side, net in row_bars.items():
                bar_y = top_y if side == "top" else bottom_y - BAR
                bar = Rect(first_active, bar_y, last_active, bar_y + BAR)
                paint("poly", bar)
                cut = Rect(bar.x0 + tech.POLY_ENCLOSE_LICON_END, bar.y0 + tech.POLY_ENCLOSE_LICON,
                           bar.x1 - tech.POLY_ENCLOSE_LICON_END, bar.y1 - tech.POLY_ENCLOSE_LICON)
                metal = contact(self.shapes, "polycont", cut, li=Rect(bar.x0, cut.y0, bar.x1, cut.y1),
                                metal=Rect(cut.x0 - tech.M1_ENCLOSE_MCON_END, cut.center_y - STRIP_METAL // 2,
                                           cut.x1 + tech.M1_ENCLOSE_MCON_END, cut.center_y + STRIP_METAL // 2))
                bar_rects.append(("g" + net, metal))

            # dummy pads, one merged pad for each row end
            dummy_gates = [gate for finger, gate in zip(fingers, gates) if finger == "D"]
            for side, group in (("left", dummy_gates[:self.dummies]), ("right", dummy_gates[self.dummies:])):
                x_low, x_high = group[0], group[-1] + self.l
                if x_high - x_low < PAD:
                    middle = tech.snap_down((x_low + x_high) // 2)
                    x_low, x_high = middle - PAD // 2, middle + PAD // 2
                pad = Rect(x_low, pad_y[pad_sides[side]], x_high, pad_y[pad_sides[side]] + PAD)
                paint("poly", pad)

                # Centre the contact on the grid. A group an odd number of grid
                # steps wide puts it half a step off, still inside licon.8a.
                center_x = tech.snap_down(pad.center_x)
                cut = square(center_x, pad.center_y, tech.LICON)
                metal = contact(self.shapes, "polycont", cut, li=cut.grown(tech.LI_ENCLOSE_LICON_END),
                                metal=cut.grown(tech.M1_ENCLOSE_MCON_END))
                self.ties.append((side, metal))

        self._columns(bus_rects, bar_rects, active_x)

    # metal-3 columns, one per net, centred on the array
    def _columns(self, bus_rects, bar_rects, active_x):
        paint = self.shapes.paint
        nets = ["ga", "da", "s", "db", "gb"]
        middle = tech.snap_down((active_x[0] + active_x[1]) // 2)
        half = tech.VIA2 // 2
        for slot, net in enumerate(nets):
            center = middle + (slot - 2) * COLUMN_PITCH
            vias = []

            # vias onto the buses
            for bus in bus_rects.get(net, []):
                vias.append(square(center, bus.center_y, tech.VIA2))

            # patches onto the gate bars
            side = 1 if slot < 2 else -1
            for bar_net, metal in bar_rects:
                if bar_net != net:
                    continue
                via1_x = center + side * VIA1_OFFSET
                if not (metal.x0 + tech.M1_ENCLOSE_VIA_END + tech.VIA // 2 <= via1_x
                        <= metal.x1 - tech.M1_ENCLOSE_VIA_END - tech.VIA // 2):
                    raise AssertionError(f"gate column of {net} misses its bar; ACTIVE_MIN is too small")
                y = metal.center_y
                left = min(center - half, via1_x - tech.VIA // 2) - tech.M2_ENCLOSE_VIA_END
                right = max(center + half, via1_x + tech.VIA // 2) + tech.M2_ENCLOSE_VIA_END
                paint("metal2", Rect(left, y - BUS // 2, right, y + BUS // 2))
                paint("via1", square(via1_x, y, tech.VIA))
                vias.append(square(center, y, tech.VIA2))

            for via in vias:
                if not (min(b.x0 for b in bus_rects["s"]) + tech.M2_ENCLOSE_VIA2_END <= via.x0):
                    raise AssertionError(f"column of {net} misses the source bus; ACTIVE_MIN is too small")
                paint("via2", via)
            low = min(via.y0 for via in vias) - tech.M3_ENCLOSE_VIA2_END
            high = max(via.y1 for via in vias) + tech.M3_ENCLOSE_VIA2_END
            if high - low < COLUMN_MIN:
                low = tech.snap_down((low + high - COLUMN_MIN) // 2)
                high = low + COLUMN_MIN
            column = paint("metal3", Rect(center - COLUMN // 2, low, center + COLUMN // 2, high))
            self.shapes.label(net, "metal3", column)

    # views
    def devices(self):
        """Schematic devices: (name, flavour, d, g, s, b, w_total, l, nf)."""
        total = self.w * self.fingers
        dummy_count = 2 * self.dummies * len(self.rows())
        return [
            ("MA", self.flavour, "da", "ga", "s", "b", total, self.l, self.fingers),
            ("MB", self.flavour, "db", "gb", "s", "b", total, self.l, self.fingers),
            ("MD", self.flavour, "s", "b", "s", "b", self.w * dummy_count, self.l, dummy_count),
        ]
