# Cascoded current mirror

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes, contact, square
from .base import ParameterError, Primitive, check_choice, check_count, check_length, check_name, shown
from .diffpair import BAR, BAR_GAP, CONTACT_INSET, END, LATCHUP_RULE, RING_GAP, STRIP, STRIP_METAL, check_row
from .guardring import WIDTH_MIN as RING_WIDTH, contact_inset

# Island and track geometry, from the rules in tech
STRIP_CENTER = CONTACT_INSET + tech.LICON // 2  # island edge to its end contact's centre
TRACK = 300  # metal-2 track height
TRACK_PITCH = TRACK + tech.M2_SPACE
VIA_IN_TRACK = (TRACK - tech.VIA) // 2
CHANNEL_GAP = tech.M1_SPACE  # row diffusion edge to the channel plates
OUTPUT_OFFSET = tech.M1_ENCLOSE_VIA_END - VIA_IN_TRACK  # cascode diffusion to the first output track
PATCH_ENCLOSE = (tech.M1_ENCLOSE_MCON_END + 40, tech.M1_ENCLOSE_MCON)  # 0.37 um x 0.23 um, for m1.6's area
BRANCHES_MAX = 8
RATIO_MAX = 16

# The ring's taps must reach each row from that row's own side, as in the
# quad pair. Below the mirror row the gate bar is the outermost shape. Above
# the cascode row the output tracks can rise past the bar, but eight of them
# end 3.4 um above the row's lower edge, far inside the reach.
MARGIN = BAR_GAP + BAR  # row diffusion edge to the mirror's outer edge
W_MAX = tech.snap_down(tech.TAP_REACH - MARGIN - RING_GAP - contact_inset(RING_WIDTH))


def island_length(gates, l):
    return 2 * END + gates * l + (gates - 1) * STRIP


def unit_pitch(l_mirror, l_cascode):
    return island_length(2, max(l_mirror, l_cascode)) + tech.DIFF_SPACE


def step_units(ratios):
    """Units per ratio step: two where more than one ratio is odd, else one.

    A row of units is a palindrome, which holds each branch's centroid at the
    row's middle, and a palindrome has room for one odd count only.
    """
    return 2 if sum(ratio % 2 for ratio in ratios) > 1 else 1


def unit_order(counts):
    """Branch index of every unit slot, spread evenly and mirrored about the middle."""
    halves = [count // 2 for count in counts]
    total = sum(halves)
    placed = [0] * len(counts)
    half = []
    for position in range(total):
        branch = max(range(len(counts)), key=lambda k: ((position + 1) * halves[k] - total * placed[k], -k))
        placed[branch] += 1
        half.append(branch)
    middle = [k for k, count in enumerate(counts) if count % 2]
    if len(middle) > 1:
        raise ValueError(f"unit counts {counts} have more than one odd count")
    return half + middle + half[::-1]


def check_ratios(value):
    legal = (f"legal: a tuple of 2 to {BRANCHES_MAX} ints from 1 to {RATIO_MAX}, the reference first, "
             "for example (1, 2, 4)")
    if not isinstance(value, (tuple, list)):
        raise ParameterError(f"ratios = {shown(value)} is not legal; {legal}")
    if not value:
        raise ParameterError(f"ratios = {shown(value)} must not be empty; {legal}")
    if not 2 <= len(value) <= BRANCHES_MAX:
        count = f"{len(value)} {'branch' if len(value) == 1 else 'branches'}"
        raise ParameterError(
            f"ratios = {tuple(value)!r} gives {count}; {legal} (one reference and 1 to {BRANCHES_MAX - 1} outputs)")
    for index, ratio in enumerate(value):
        check_count(f"ratios[{index}]", ratio, 1, RATIO_MAX, what=f" (ratios = {tuple(value)!r})")


@dataclass
class Mirror(Primitive):
    """A cascoded current mirror: a reference branch and one or more outputs.

    Each branch is a mirror device in series with its cascode. A unit is two
    fingers around one drain on a diffusion island of its own, so no two
    branches share a strip. Branch k has ratios[k] units in the mirror row
    and as many in the cascode row above it, or twice that where more than
    one ratio is odd (step_units). Both rows hold the same order, a
    palindrome at one pitch, and each cascode unit stands over the mirror
    unit it is joined to, so every branch's centroid is the middle of its
    row. A dummy island of `dummies` fingers closes each row end at the same
    spacing. Dummy gates and diffusion are on the bulk pin b.

    The mirror gate bar gm runs below the mirror row and the cascode gate
    bar gc above the cascode row. The rail is a metal-2 bus over the mirror
    row. Between the rows each unit has a metal-1 plate that joins its mirror
    drain to its cascode sources, and metal-2 tracks join the plates of a
    branch. The cascode drains rise over the gc bar onto one metal-2 track
    per branch.
    """

    name: str
    flavour: str = "nfet_01v8"
    w_mirror: int = 2000  # per finger, nm
    l_mirror: int = 2000  # nm
    w_cascode: int = 1000  # per finger, nm
    l_cascode: int = 1000  # nm
    ratios: tuple = (1, 1)
    dummies: int = 1  # fingers per row end

    def __post_init__(self):
        check_name("name", self.name)
        check_choice("flavour", self.flavour, tech.FLAVOURS)
        limits = tech.FLAVOURS[self.flavour]
        self.polarity = limits["polarity"]
        check_length("l_mirror", self.l_mirror, limits["lmin"], tech.LMAX)
        check_length("l_cascode", self.l_cascode, limits["lmin"], tech.LMAX)
        latchup = (" so that the guard ring's taps reach every diffusion point of the row from its own side "
                   f"within 15 um ({LATCHUP_RULE[self.polarity]})")
        check_length("w_mirror", self.w_mirror, limits["wmin"], min(tech.WMAX, W_MAX), latchup)
        check_length("w_cascode", self.w_cascode, limits["wmin"], min(tech.WMAX, W_MAX), latchup)
        check_ratios(self.ratios)
        self.ratios = tuple(self.ratios)
        check_count("dummies", self.dummies, 1, 4, what=" per row end")

        self.branches = ["iref"] + [f"out{index}" for index in range(1, len(self.ratios))]
        self.pins = tuple(self.branches) + ("gm", "gc", "rail", "b")
        self.step = step_units(self.ratios)
        self.units = [ratio * self.step for ratio in self.ratios]
        self.order = unit_order(self.units)
        self.pitch = unit_pitch(self.l_mirror, self.l_cascode)
        check_row(self.row_length(),
                  f"ratios = {self.ratios!r} ({len(self.order)} units) with l_mirror = {self.l_mirror / 1000:.3f} um, "
                  f"l_cascode = {self.l_cascode / 1000:.3f} um and dummies = {self.dummies}",
                  "Use smaller ratios or shorter gates")
        self.shapes = Shapes()
        self.ties = []  # (side, metal) of the dummy gate straps, not pins: the ring's net reaches them
        self._draw()

    # rows
    def row_lengths(self):
        """(l, unit island, gap between islands, dummy island) of the mirror and cascode rows."""
        rows = []
        for l in (self.l_mirror, self.l_cascode):
            unit = island_length(2, l)
            rows.append((l, unit, self.pitch - unit, island_length(self.dummies, l)))
        return rows

    def row_length(self):
        span = (len(self.order) - 1) * self.pitch
        return max(span + unit + 2 * (gap + dummy) for _, unit, gap, dummy in self.row_lengths())

    def unit_centers(self):
        first = max(gap + dummy + unit // 2 for _, unit, gap, dummy in self.row_lengths())
        return [first + slot * self.pitch for slot in range(len(self.order))]

    # paint a contact strip with its metal 1 from low to high
    def _strip(self, center, y0, w, low, high):
        cut = Rect(center - tech.LICON // 2, y0 + CONTACT_INSET, center + tech.LICON // 2, y0 + w - CONTACT_INSET)
        return contact(self.shapes, "ndiffc" if self.polarity == "n" else "pdiffc", cut,
                       metal=Rect(center - STRIP_METAL // 2, low, center + STRIP_METAL // 2, high))

    # paint an island with its gates run out to the bar and its strips
    def _island(self, x0, y0, w, l, gates, bar_side, reaches):
        paint = self.shapes.paint
        diff = "ndiff" if self.polarity == "n" else "pdiff"
        gate_layer = tech.FLAVOURS[self.flavour]["magic"]
        paint(diff, Rect(x0, y0, x0 + island_length(gates, l), y0 + w))
        lefts = [x0 + END + index * (l + STRIP) for index in range(gates)]
        for left in lefts:
            if bar_side == "below":
                low, high = y0 - BAR_GAP - BAR, y0 + w + tech.POLY_ENDCAP
            else:
                low, high = y0 - tech.POLY_ENDCAP, y0 + w + BAR_GAP + BAR
            paint("poly", Rect(left, low, left + l, high))
            paint(gate_layer, Rect(left, y0, left + l, y0 + w))
        strips = []
        for index, (low, high) in enumerate(reaches):
            strips.append(self._strip(x0 + STRIP_CENTER + index * (l + STRIP), y0, w, low, high))
        return lefts, strips

    # paint a poly bar with contact and li along it
    def _bar(self, x0, x1, bar_y):
        paint = self.shapes.paint
        bar = paint("poly", Rect(x0, bar_y, x1, bar_y + BAR))
        cut = Rect(bar.x0 + tech.POLY_ENCLOSE_LICON_END, bar.y0 + tech.POLY_ENCLOSE_LICON,
                   bar.x1 - tech.POLY_ENCLOSE_LICON_END, bar.y1 - tech.POLY_ENCLOSE_LICON)
        paint("polycont", cut)
        paint("locali", Rect(bar.x0, cut.y0, bar.x1, cut.y1))
        return cut

    def _draw(self):
        paint = self.shapes.paint
        label = self.shapes.label
        branches = len(self.ratios)
        (l_m, unit_m, gap_m, dummy_m), (l_c, unit_c, gap_c, dummy_c) = self.row_lengths()
        centers = self.unit_centers()
        w_m, w_c = self.w_mirror, self.w_cascode

        # stack the rows, channel and tracks from the bottom
        mirror_y = 0
        plate_y0 = mirror_y + w_m + CHANNEL_GAP
        plate_y1 = plate_y0 + branches * TRACK_PITCH - tech.M2_SPACE
        cascode_y = plate_y1 + CHANNEL_GAP
        channel_tracks = [plate_y0 + index * TRACK_PITCH for index in range(branches)]
        output_tracks = [cascode_y + OUTPUT_OFFSET + index * TRACK_PITCH for index in range(branches)]
        track_x0 = centers[0] - tech.VIA_TO_M2_END
        track_x1 = centers[-1] + tech.VIA_TO_M2_END
        rail_y = mirror_y + tech.snap_down(w_m // 2)

        def via1(x, y):
            paint("via1", square(x, y, tech.VIA))

        # draw the mirror units, rail strips at the ends and the drain up to the plate
        mirror_gates = []
        rail_strips = []
        rail_reach = (mirror_y, mirror_y + w_m)
        for center in centers:
            reaches = [rail_reach, (mirror_y, plate_y1), rail_reach]
            lefts, strips = self._island(center - unit_m // 2, mirror_y, w_m, l_m, 2, "below", reaches)
            mirror_gates += lefts
            rail_strips += [strips[0], strips[2]]

        # draw the cascode units, sources down to the plate and the drain up to its track
        cascode_gates = []
        source_reach = (plate_y0, cascode_y + w_c)
        for slot, center in enumerate(centers):
            via_y = output_tracks[self.order[slot]] + TRACK // 2
            drain_reach = (cascode_y, max(cascode_y + w_c, via_y + tech.VIA // 2 + tech.M1_ENCLOSE_VIA_END))
            reaches = [source_reach, drain_reach, source_reach]
            lefts, _ = self._island(center - unit_c // 2, cascode_y, w_c, l_c, 2, "above", reaches)
            cascode_gates += lefts

        # join each unit's mirror drain to its cascode sources with a plate
        plate_half = l_c + STRIP // 2 + tech.LICON_GATE_SPACE + tech.LICON // 2 + STRIP_METAL // 2
        labelled = set()
        for slot, center in enumerate(centers):
            branch = self.order[slot]
            plate = paint("metal1", Rect(center - plate_half, plate_y0, center + plate_half, plate_y1))
            via1(center, channel_tracks[branch] + TRACK // 2)
            if branch not in labelled:
                label(f"{self.branches[branch]}_x", "metal1", plate, port=False)
                labelled.add(branch)

        # run the internal nodes in the channel and the drains above the cascodes
        for branch in range(branches):
            paint("metal2", Rect(track_x0, channel_tracks[branch], track_x1, channel_tracks[branch] + TRACK))
            track = paint("metal2", Rect(track_x0, output_tracks[branch], track_x1, output_tracks[branch] + TRACK))
            label(self.branches[branch], "metal2", track)
        for slot, center in enumerate(centers):
            via1(center, output_tracks[self.order[slot]] + TRACK // 2)

        # collect the rail over the mirror row
        rail_bus = paint("metal2", Rect(rail_strips[0].center_x - tech.VIA_TO_M2_END, rail_y - TRACK // 2,
                                        rail_strips[-1].center_x + tech.VIA_TO_M2_END, rail_y + TRACK // 2))
        for strip in rail_strips:
            via1(strip.center_x, rail_y)
        label("rail", "metal2", rail_bus)

        # strap the gm bar in metal 1 along its length
        cut = self._bar(min(mirror_gates), max(mirror_gates) + l_m, mirror_y - BAR_GAP - BAR)
        paint("viali", cut)
        metal = paint("metal1", Rect(cut.x0 - tech.M1_ENCLOSE_MCON_END, cut.center_y - STRIP_METAL // 2,
                                     cut.x1 + tech.M1_ENCLOSE_MCON_END, cut.center_y + STRIP_METAL // 2))
        label("gm", "metal1", metal)

        # Strap the gc bar at both ends only, beside the outer drains, because
        # every drain crosses it in metal 1 on the way to its track.
        patch_start = STRIP_METAL // 2 + tech.M1_SPACE + PATCH_ENCLOSE[0]
        mcons = []
        for center, side in ((centers[0], -1), (centers[-1], 1)):
            near = center + side * patch_start
            far = near + side * tech.LICON
            mcons.append((min(near, far), max(near, far)))
        bar_x0 = min(min(cascode_gates), mcons[0][0] - tech.POLY_ENCLOSE_LICON_END)
        bar_x1 = max(max(cascode_gates) + l_c, mcons[1][1] + tech.POLY_ENCLOSE_LICON_END)
        cut = self._bar(bar_x0, bar_x1, cascode_y + w_c + BAR_GAP)
        for x0, x1 in mcons:
            mcon = paint("viali", Rect(x0, cut.y0, x1, cut.y1))
            patch = paint("metal1", mcon.grown(*PATCH_ENCLOSE))
        label("gc", "metal1", patch)

        # close both row ends with dummy islands, gates and diffusion on b
        rows = ((mirror_y, w_m, l_m, unit_m, gap_m, dummy_m, "below"),
                (cascode_y, w_c, l_c, unit_c, gap_c, dummy_c, "above"))
        for y0, w, l, unit, gap, dummy, bar_side in rows:
            bar_y = y0 - BAR_GAP - BAR if bar_side == "below" else y0 + w + BAR_GAP
            metal_y0 = bar_y + BAR // 2 - STRIP_METAL // 2
            metal_y1 = metal_y0 + STRIP_METAL
            reach = (metal_y0, y0 + w) if bar_side == "below" else (y0, metal_y1)
            for side, x0 in (("left", centers[0] - unit // 2 - gap - dummy), ("right", centers[-1] + unit // 2 + gap)):
                self._island(x0, y0, w, l, self.dummies, bar_side, [reach] * (self.dummies + 1))
                cut = self._bar(x0, x0 + dummy, bar_y)
                paint("viali", cut)
                edge = STRIP_CENTER - STRIP_METAL // 2
                metal = paint("metal1", Rect(x0 + edge, metal_y0, x0 + dummy - edge, metal_y1))
                self.ties.append((side, metal))
                if bar_side == "above" and side == "left":
                    label("b", "metal1", metal)

    # views
    def devices(self):
        """Schematic devices: (name, flavour, d, g, s, b, w_total, l, nf)."""
        devices = []
        for branch, units in zip(self.branches, self.units):
            fingers = 2 * units
            inner = f"{branch}_x"
            devices.append((f"MM_{branch}", self.flavour, inner, "gm", "rail", "b",
                            self.w_mirror * fingers, self.l_mirror, fingers))
            devices.append((f"MC_{branch}", self.flavour, branch, "gc", inner, "b",
                            self.w_cascode * fingers, self.l_cascode, fingers))
        dummies = 2 * self.dummies
        devices.append(("MD_mirror", self.flavour, "b", "b", "b", "b", self.w_mirror * dummies, self.l_mirror, dummies))
        devices.append(("MD_cascode", self.flavour, "b", "b", "b", "b", self.w_cascode * dummies, self.l_cascode,
                        dummies))
        return devices
