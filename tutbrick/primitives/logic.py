# Inverter and NAND2 cells

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes, contact
from .base import Primitive, check_choice, check_length, check_name

GATES = {"inv": ("a", "y", "vdd", "vss"), "nand2": ("a", "b", "y", "vdd", "vss")}
FLAVOURS = ("01v8", "01v8_lvt")

# Size limits, in nm
W_N_MAX = 2000
W_P_MAX = 4000
L_MAX = 8000

# Metal widths
COLUMN = tech.VIA + 2 * tech.M1_ENCLOSE_VIA  # pin column, takes a via1 anywhere along it
STRIP = tech.MCON + 2 * tech.M1_ENCLOSE_MCON  # source strip
RAIL = 560  # covers the ntap contacts with room, though they sit 180 nm under the top edge
TAP = tech.LICON + 2 * tech.TAP_ENCLOSE_LICON
PITCH = 460  # cell widths are whole pitches, a tap contact on each inner pitch line
EDGE = tech.NWELL_ENCLOSE_PDIFF  # diffusion and the ntap strip to a side edge

# Rows from the bottom edge. The ptap strip touches the edge, so that a row
# flipped below merges with it; the ntap strip stays NWELL_ENCLOSE_NTAP under
# the top edge, so that the n-well ends on the edge.
PTAP_Y1 = TAP
N_BOTTOM = PTAP_Y1 + tech.DIFF_SPACE + 20  # leaves the drain contact's mcon 60 nm inside the pin column
N_TOP = N_BOTTOM + W_N_MAX
GAP = 620  # nfet to pfet: the gate bars, their contacts and the y jog
P_BOTTOM = N_TOP + GAP
P_TOP = P_BOTTOM + W_P_MAX
NTAP_Y0 = P_TOP + tech.DIFF_SPACE
HEIGHT = NTAP_Y0 + TAP + tech.NWELL_ENCLOSE_NTAP
NWELL_Y0 = N_TOP + 380  # 340 nm from ndiff (difftap.9), 240 nm under pdiff
COLUMN_Y0 = RAIL + tech.M1_SPACE
COLUMN_Y1 = HEIGHT - RAIL - tech.M1_SPACE

# Gate bars in the gap, POLY_ENCLOSE_LICON_END above and below their
# contacts and POLY_ENCLOSE_LICON to the sides. Each bar starts a gate
# endcap above the ndiff, and its cut stays licon.14's 235 nm under the pdiff.
BAR_Y0 = N_TOP + tech.POLY_ENDCAP
CUT_Y0 = BAR_Y0 + tech.POLY_ENCLOSE_LICON_END
BAR_Y1 = CUT_Y0 + tech.LICON + tech.POLY_ENCLOSE_LICON_END
JOG_Y0 = N_TOP + 140  # the NAND2's y jog ends 220 nm under the pfet source strips (m1.2 asks 140)
JOG_Y1 = JOG_Y0 + COLUMN

# Columns from the left edge: the left input, then the source strip and the first gate
PAD_HALF = tech.LICON // 2 + tech.POLY_ENCLOSE_LICON
LEFT_INPUT = tech.POLY_SPACE // 2 + PAD_HALF
SOURCE_CENTER = LEFT_INPUT + COLUMN // 2 + tech.M1_SPACE + STRIP // 2
CONTACT_TO_GATE = tech.LICON // 2 + tech.LICON_GATE_SPACE
DIFF_PAST_CONTACT = tech.LICON // 2 + tech.DIFF_ENCLOSE_LICON_END
CONTACT_PITCH = tech.LICON + 2 * tech.LICON_GATE_SPACE  # gate edge to the next gate edge across a contact


@dataclass
class Logic(Primitive):
    """An inverter or NAND2 cell for rows of abutted cells.

    Every cell is HEIGHT tall and a whole number of PITCH wide. The vss rail
    runs along the bottom edge over a ptap strip, the vdd rail along the top
    edge over an ntap strip, and the n-well spans the cell's width, so cells
    abut on either side, mirrored or not, with continuous rails and wells.
    The nfet grows down from N_TOP and the pfet up from P_BOTTOM, each one
    finger with its gate running up and down. Between them each gate has a
    poly bar out to its input column. The input and output pins are metal-1
    columns from COLUMN_Y0 to COLUMN_Y1 that take a via1 at any height, so
    metal-2 tracks can cross the cell at any height.

    In the NAND2 the nfets share their middle diffusion, input a drives the
    nfet next to the output and b the nfet next to vss. The b column is on
    the left, y in the middle and a on the right.
    """

    name: str
    gate: str = "inv"
    flavour: str = "01v8"
    w_n: int = 650
    w_p: int = 1300
    l_n: int = None
    l_p: int = None

    def __post_init__(self):
        check_name("name", self.name)
        check_choice("gate", self.gate, GATES)
        check_choice("flavour", self.flavour, FLAVOURS)
        self.nfet = f"nfet_{self.flavour}"
        self.pfet = f"pfet_{self.flavour}"
        limits_n, limits_p = tech.FLAVOURS[self.nfet], tech.FLAVOURS[self.pfet]
        if self.l_n is None:
            self.l_n = limits_n["lmin"]
        if self.l_p is None:
            self.l_p = limits_p["lmin"]
        height = f" in a cell {HEIGHT / 1000:.3f} um high, one finger"
        check_length("w_n", self.w_n, limits_n["wmin"], W_N_MAX, height)
        check_length("w_p", self.w_p, limits_p["wmin"], W_P_MAX, height)
        check_length("l_n", self.l_n, limits_n["lmin"], L_MAX, f" for {self.nfet}")
        check_length("l_p", self.l_p, limits_p["lmin"], L_MAX, f" for {self.pfet}")
        self.pins = GATES[self.gate]
        self.shapes = Shapes()
        self._draw()

    # columns of the gates, contacts and pins
    def plan(self):
        """x of every contact centre, gate left edge and pin column, and the cell width."""
        l = max(self.l_n, self.l_p)
        first = SOURCE_CENTER + CONTACT_TO_GATE
        plan = {"input_left": LEFT_INPUT, "source": SOURCE_CENTER, "gate_left": first}
        if self.gate == "inv":
            plan["drain"] = first + l + CONTACT_TO_GATE
            right = max(plan["drain"] + DIFF_PAST_CONTACT + EDGE,
                        plan["drain"] + COLUMN // 2 + tech.M1_SPACE // 2)
        else:
            plan["middle"] = first + l + CONTACT_TO_GATE
            plan["gate_right"] = first + l + CONTACT_PITCH
            plan["right"] = plan["gate_right"] + l + CONTACT_TO_GATE
            plan["input_right"] = plan["right"] + COLUMN + tech.M1_SPACE
            right = max(plan["input_right"] + PAD_HALF + tech.POLY_SPACE // 2,
                        plan["input_right"] + COLUMN // 2 + tech.M1_SPACE // 2,
                        plan["right"] + DIFF_PAST_CONTACT + EDGE)
        plan["width"] = -(-right // PITCH) * PITCH
        return plan

    @property
    def width(self):
        return self.plan()["width"]

    # paint a diffusion contact strip with li and mcon, and its metal where given
    def _contact(self, center, y0, y1, diff_contact, metal=None):
        cut = Rect(center - tech.LICON // 2, y0 + tech.DIFF_ENCLOSE_LICON_END,
                   center + tech.LICON // 2, y1 - tech.DIFF_ENCLOSE_LICON_END)
        contact(self.shapes, diff_contact, cut,
                metal=Rect(center - STRIP // 2, metal[0], center + STRIP // 2, metal[1]) if metal else None)

    # paint a gate: both fingers, the bar out to its input column and the contact there
    def _gate(self, left, column, net):
        paint = self.shapes.paint
        p_top = P_BOTTOM + self.w_p
        n_bottom = N_TOP - self.w_n
        paint("poly", Rect(left, n_bottom - tech.POLY_ENDCAP, left + self.l_n, BAR_Y0))
        paint("poly", Rect(left, BAR_Y1, left + self.l_p, p_top + tech.POLY_ENDCAP))
        paint(tech.FLAVOURS[self.nfet]["magic"], Rect(left, n_bottom, left + self.l_n, N_TOP))
        paint(tech.FLAVOURS[self.pfet]["magic"], Rect(left, P_BOTTOM, left + self.l_p, p_top))
        right = left + max(self.l_n, self.l_p)
        paint("poly", Rect(min(left, column - PAD_HALF), BAR_Y0, max(right, column + PAD_HALF), BAR_Y1))
        contact(self.shapes, "polycont",
                Rect(column - tech.LICON // 2, CUT_Y0, column + tech.LICON // 2, CUT_Y0 + tech.LICON))
        self._column(net, column)

    # paint a pin column and label it
    def _column(self, net, center):
        metal = self.shapes.paint("metal1", Rect(center - COLUMN // 2, COLUMN_Y0, center + COLUMN // 2, COLUMN_Y1))
        self.shapes.label(net, "metal1", metal)

    def _draw(self):
        paint = self.shapes.paint
        plan = self.plan()
        width = plan["width"]
        n_bottom, p_top = N_TOP - self.w_n, P_BOTTOM + self.w_p

        # Draw the rails over their tap strips, with contacts on the inner
        # pitch lines. The ntap strip stops EDGE short of the side edges, as
        # the n-well must enclose it there in a cell on its own. The ptap's
        # li runs down to the edge to merge with a row flipped below.
        for tap, contact, y0, inset, net in (("psubdiff", "psubdiffcont", 0, 0, "vss"),
                                             ("nsubdiff", "nsubdiffcont", NTAP_Y0, EDGE, "vdd")):
            paint(tap, Rect(inset, y0, width - inset, y0 + TAP))
            cut_y0 = y0 + tech.TAP_ENCLOSE_LICON
            li_y0 = 0 if net == "vss" else cut_y0 - tech.LI_ENCLOSE_LICON_END
            paint("locali", Rect(0, li_y0, width, cut_y0 + tech.LICON + tech.LI_ENCLOSE_LICON_END))
            for line in range(1, width // PITCH):
                center = line * PITCH
                cut = Rect(center - tech.LICON // 2, cut_y0, center + tech.LICON // 2, cut_y0 + tech.LICON)
                paint(contact, cut)
                paint("viali", cut)
            rail_y0 = 0 if net == "vss" else HEIGHT - RAIL
            rail = paint("metal1", Rect(0, rail_y0, width, rail_y0 + RAIL))
            self.shapes.label(net, "metal1", rail)
        paint("nwell", Rect(0, NWELL_Y0, width, HEIGHT))

        # draw both diffusions from the source contact to the last contact
        x0 = plan["source"] - DIFF_PAST_CONTACT
        x1 = plan["drain" if self.gate == "inv" else "right"] + DIFF_PAST_CONTACT
        paint("ndiff", Rect(x0, n_bottom, x1, N_TOP))
        paint("pdiff", Rect(x0, P_BOTTOM, x1, p_top))

        # run the sources into their rails
        self._contact(plan["source"], n_bottom, N_TOP, "ndiffc", (0, N_TOP))
        self._contact(plan["source"], P_BOTTOM, p_top, "pdiffc", (P_BOTTOM, HEIGHT))

        # Draw the gates and the output. In the NAND2, a drives the nfet next
        # to the output and b the nfet next to vss.
        self._gate(plan["gate_left"], plan["input_left"], "a" if self.gate == "inv" else "b")
        if self.gate == "inv":
            self._contact(plan["drain"], n_bottom, N_TOP, "ndiffc")
            self._contact(plan["drain"], P_BOTTOM, p_top, "pdiffc")
            self._column("y", plan["drain"])
        else:
            self._gate(plan["gate_right"], plan["input_right"], "a")

            # The nfets share the middle diffusion with no contact. The y
            # column runs over it from the pfets' shared drain, and a jog in
            # the gap picks up the nfet drain on the right.
            self._contact(plan["middle"], P_BOTTOM, p_top, "pdiffc")
            self._contact(plan["right"], P_BOTTOM, p_top, "pdiffc", (P_BOTTOM, HEIGHT))
            self._contact(plan["right"], n_bottom, N_TOP, "ndiffc")
            paint("metal1", Rect(plan["right"] - COLUMN // 2, COLUMN_Y0, plan["right"] + COLUMN // 2, JOG_Y1))
            paint("metal1", Rect(plan["middle"] - COLUMN // 2, JOG_Y0, plan["right"] + COLUMN // 2, JOG_Y1))
            self._column("y", plan["middle"])

    # views
    def devices(self):
        """Schematic devices: (name, flavour, d, g, s, b, w_total, l, nf)."""
        n, p = self.nfet, self.pfet
        if self.gate == "inv":
            return [("MN", n, "y", "a", "vss", "vss", self.w_n, self.l_n, 1),
                    ("MP", p, "y", "a", "vdd", "vdd", self.w_p, self.l_p, 1)]
        return [("MNA", n, "y", "a", "stack", "vss", self.w_n, self.l_n, 1),
                ("MNB", n, "stack", "b", "vss", "vss", self.w_n, self.l_n, 1),
                ("MPA", p, "y", "a", "vdd", "vdd", self.w_p, self.l_p, 1),
                ("MPB", p, "y", "b", "vdd", "vdd", self.w_p, self.l_p, 1)]
