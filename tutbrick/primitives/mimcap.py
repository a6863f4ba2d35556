# MIM capacitor array

import math
import re
from dataclasses import dataclass, field

from .. import magic, tech
from ..geometry import Rect, Shapes
from .base import ParameterError, Primitive, check_choice, check_count, check_length, check_name, shown

MODELS = ("cap_mim_m3_1",)

# Magic's device table for cap_mim_m3_1 (sky130A.tcl) offers units from 2 um
# to 30 um a side, inside the 1 um floor of capm.1.
UNIT_MIN = 2000
UNIT_MAX = 30000

GROUPS_MAX = 8
COUNT_MAX = 32
UNITS_MAX = 64
NAME = re.compile(r"[a-z][a-z0-9_]{0,15}")
NAME_FORM = ("1 to 16 lower-case ASCII letters, digits and underscores, starting with a letter, as the pins are "
             "named GROUP_top and GROUP_bot")

# Bottom plate: metal 3 around the capm, with a strip of via2 cuts on one side
PLATE_MARGIN = tech.M3_ENCLOSE_CAPM
CUT_GAP = tech.CAPM_VIA2_SPACE + magic.VIA_BORDER["via2"]  # via2 cut to capm
TAB = CUT_GAP + tech.VIA2 + tech.M3_ENCLOSE_VIA2_END  # capm to the plate's edge on the strip side
STRIP_END = tech.M2_ENCLOSE_VIA2_END

# Each plate keeps capm.11 to every other plate, which also holds capm.2b.
PLATE_GAP = max(tech.CAPM_PLATE_SPACE, tech.CAPM_M3_SPACE - PLATE_MARGIN)

# Tracks in metal 2 and metal 4 and trunks in metal 3, wide enough for a
# centred via2 or via3 cut with every enclosure, and spaced as wide metal 4.
TRACK = 400
TRACK_PITCH = TRACK + tech.M4_WIDE_SPACE
TRUNK_MIN = 800  # m3.6 minimum area


def channel_height(top_tracks, bottom_tracks):
    """Capm to capm across a channel holding this many metal-4 and metal-2 tracks."""
    tops = tech.M4_WIDE_SPACE + top_tracks * TRACK_PITCH
    bottoms = 2 * TAB + tech.M4_WIDE_SPACE + bottom_tracks * TRACK_PITCH
    plates = 2 * TAB + PLATE_GAP
    return max(tops, bottoms, plates)


def column_pitch(w):
    return w + 2 * PLATE_MARGIN + PLATE_GAP


def array_shape(units):
    """Rows and columns of a full array, as square as the count allows."""
    rows = max(divisor for divisor in range(1, math.isqrt(units) + 1) if units % divisor == 0)
    return rows, units // rows


@dataclass
class MimCap(Primitive):
    """Matched cap_mim_m3_1 units in named groups, interleaved about one centre.

    groups maps each name to its unit count, in order, as a dict or as
    (name, count) pairs. The first and second group are twins, the third and
    fourth, and so on. Twins have equal counts. A group of two units or more
    places each unit opposite another of its own about the array's centre, so
    every such group's centroid is the centre. Twins of one unit each sit
    opposite each other.

    The first twin of each pair takes its top plate up and its bottom plate
    down, the second the other way, so each channel between rows carries
    a band of each twin rather than alternating tracks.
    """

    name: str
    w: int = 11000  # unit capm width along x, nm
    l: int = 11000  # unit capm length along y, nm
    groups: dict = field(default_factory=lambda: {"ca": 4, "cb": 4})
    model: str = "cap_mim_m3_1"

    def __post_init__(self):
        check_name("name", self.name)
        check_choice("model", self.model, MODELS)
        unit_range = " (capm.1, and the kit's cap_mim_m3_1 device table)"
        check_length("w", self.w, UNIT_MIN, UNIT_MAX, unit_range)
        check_length("l", self.l, UNIT_MIN, UNIT_MAX, unit_range)
        self.groups = self._checked_groups(self.groups)
        self.upward = {group for group, _ in self.groups[0::2]}
        self.pins = tuple(f"{group}_{plate}" for group, _ in self.groups for plate in ("top", "bot"))
        self.plan = self._plan()
        self.channel = self._channel()
        self.shapes = Shapes()
        self._draw()

    def _checked_groups(self, groups):
        legal = (f"legal: a dict of group name to unit count, or (name, count) pairs, with 2 to {GROUPS_MAX} "
                 "groups in twin pairs")
        if isinstance(groups, dict):
            pairs = list(groups.items())
        elif isinstance(groups, (list, tuple)) and all(isinstance(pair, (list, tuple)) and len(pair) == 2
                                                       for pair in groups):
            pairs = [tuple(pair) for pair in groups]
        else:
            raise ParameterError(f"groups = {shown(groups)} is not legal; {legal}")
        if not pairs:
            raise ParameterError(f"groups = {shown(groups)} must not be empty; {legal}")
        if not 2 <= len(pairs) <= GROUPS_MAX or len(pairs) % 2:
            raise ParameterError(f"groups = {groups!r} has {len(pairs)} groups; {legal}")

        # names
        seen = set()
        for group, _ in pairs:
            check_name("group name", group, NAME, NAME_FORM)
            if group in seen:
                raise ParameterError(f"group name {group!r} is repeated in groups = {groups!r}; "
                                     "legal: each name once")
            seen.add(group)

        # counts
        for group, count in pairs:
            check_count(f"groups[{group!r}]", count, 1, COUNT_MAX, what=" units")
            if count > 1 and count % 2:
                raise ParameterError(
                    f"groups[{group!r}] = {count} is not legal; legal: 1, or an even count from 2 to "
                    f"{COUNT_MAX}, so that the group's units pair about the array's centre")
        for (first, first_count), (second, second_count) in zip(pairs[0::2], pairs[1::2]):
            if first_count != second_count:
                raise ParameterError(
                    f"twins {first!r} and {second!r} have {first_count} and {second_count} units; "
                    "legal: twins (groups 1 and 2, 3 and 4, ...) have equal counts")
        units = sum(count for _, count in pairs)
        if units > UNITS_MAX:
            raise ParameterError(f"groups = {groups!r} give {units} units; legal: at most {UNITS_MAX} in all")
        return tuple(pairs)

    # the group of each array position
    def _plan(self):
        """Group names by row and column.

        Positions k and units - 1 - k in row order are mirror images about the
        centre. Each pair of positions goes to one group of two or more, or
        to a pair of single-unit twins, taken in turn so that the groups
        interleave.
        """
        units = sum(count for _, count in self.groups)
        rows, columns = array_shape(units)
        queues = []
        for index in range(0, len(self.groups), 2):
            (first, count), (second, _) = self.groups[index], self.groups[index + 1]
            if count == 1:
                queues.append([(first, second)])
            else:
                queues.append([(first, first)] * (count // 2))
                queues.append([(second, second)] * (count // 2))
        order = []
        while any(queues):
            for queue in queues:
                if queue:
                    order.append(queue.pop())
        flat = [None] * units
        for position, (near, far) in enumerate(order):
            flat[position] = near
            flat[units - 1 - position] = far
        return [flat[row * columns:(row + 1) * columns] for row in range(rows)]

    # one channel height for all, from the fullest channel
    def _channel(self):
        up = [sum(group in self.upward for group in names) for names in self.plan]
        down = [len(names) - count for names, count in zip(self.plan, up)]
        heights = []
        for below in range(-1, len(self.plan)):
            above = below + 1
            top_tracks = (up[below] if below >= 0 else 0) + (down[above] if above < len(self.plan) else 0)
            bottom_tracks = (down[below] if below >= 0 else 0) + (up[above] if above < len(self.plan) else 0)
            heights.append(channel_height(top_tracks, bottom_tracks))
        return max(heights)

    def _draw(self):
        paint = self.shapes.paint
        pitch_x = column_pitch(self.w)
        pitch_y = self.l + self.channel
        stub_offset = tech.snap_down((self.w - TRACK) // 2)
        cuts = (self.w + tech.VIA2_SPACE) // (tech.VIA2 + tech.VIA2_SPACE)
        span = cuts * tech.VIA2 + (cuts - 1) * tech.VIA2_SPACE
        self.units = []
        tracks = {}  # net -> tracks in metal 4 (tops) or metal 2 (bottoms)

        for row, names in enumerate(self.plan):
            y0 = self.channel + row * pitch_y

            # Number the stubs from the right, once for each direction, so
            # that no stub crosses a track of the same band.
            levels = {}
            for column in reversed(range(len(names))):
                upward = names[column] in self.upward
                levels[column] = sum(1 for other in range(column + 1, len(names))
                                     if (names[other] in self.upward) == upward)

            for column, group in enumerate(names):
                x0 = column * pitch_x
                capm = Rect(x0, y0, x0 + self.w, y0 + self.l)
                self.units.append((group, capm))
                upward = group in self.upward
                level = levels[column]

                # capm, its contact to the metal-4 top plate, and the metal-3 bottom plate
                paint("mimcap", capm)
                paint("mimcapcontact", capm.grown(-tech.CAPM_ENCLOSE_VIA3))
                paint("metal4", capm)
                if upward:
                    plate = Rect(capm.x0 - PLATE_MARGIN, capm.y0 - TAB, capm.x1 + PLATE_MARGIN, capm.y1 + PLATE_MARGIN)
                else:
                    plate = Rect(capm.x0 - PLATE_MARGIN, capm.y0 - PLATE_MARGIN, capm.x1 + PLATE_MARGIN, capm.y1 + TAB)
                paint("metal3", plate)

                # via2 cuts on the tab, clear of the capm, on a metal-2 strip
                cut_x = capm.x0 + tech.snap_down((self.w - span) // 2)
                cut_y = capm.y0 - CUT_GAP - tech.VIA2 if upward else capm.y1 + CUT_GAP
                for index in range(cuts):
                    left = cut_x + index * (tech.VIA2 + tech.VIA2_SPACE)
                    paint("via2", Rect(left, cut_y, left + tech.VIA2, cut_y + tech.VIA2))
                strip = paint("metal2", Rect(cut_x - STRIP_END, cut_y - STRIP_END,
                                             cut_x + span + STRIP_END, cut_y + tech.VIA2 + STRIP_END))

                # top stub in metal 4 and bottom stub in metal 2, to opposite channels
                stub_x = capm.x0 + stub_offset
                offset = tech.M4_WIDE_SPACE + level * TRACK_PITCH
                if upward:
                    top = Rect(stub_x, capm.y1 + offset, stub_x + TRACK, capm.y1 + offset + TRACK)
                    paint("metal4", Rect(stub_x, capm.y1, stub_x + TRACK, top.y1))
                    bottom = Rect(stub_x, strip.y0 - offset - TRACK, stub_x + TRACK, strip.y0 - offset)
                    paint("metal2", Rect(stub_x, bottom.y0, stub_x + TRACK, strip.y0))
                else:
                    top = Rect(stub_x, capm.y0 - offset - TRACK, stub_x + TRACK, capm.y0 - offset)
                    paint("metal4", Rect(stub_x, top.y0, stub_x + TRACK, capm.y0))
                    bottom = Rect(stub_x, strip.y1 + offset, stub_x + TRACK, strip.y1 + offset + TRACK)
                    paint("metal2", Rect(stub_x, strip.y1, stub_x + TRACK, bottom.y1))
                tracks.setdefault(f"{group}_top", []).append(top)
                tracks.setdefault(f"{group}_bot", []).append(bottom)

        self._trunks(tracks, (len(self.plan[0]) - 1) * pitch_x + self.w)

    # metal-3 trunks right of the array, one per pin
    def _trunks(self, tracks, array_right):
        paint = self.shapes.paint

        # Twins' top trunks stand apart, their bottom trunks side by side.
        order = []
        for first, second in zip(self.groups[0::2], self.groups[1::2]):
            order += [f"{first[0]}_top", f"{first[0]}_bot", f"{second[0]}_bot", f"{second[0]}_top"]

        start = array_right + tech.CAPM_M3_SPACE
        for slot, net in enumerate(order):
            x0 = start + slot * TRACK_PITCH
            top = net.endswith("_top")
            ends = []
            for stub in tracks[net]:
                paint("metal4" if top else "metal2", Rect(stub.x0, stub.y0, x0 + TRACK, stub.y1))
                end = Rect(x0, stub.y0, x0 + TRACK, stub.y1)
                cut = tech.VIA3 if top else tech.VIA2
                paint("via3" if top else "via2", end.grown(-((TRACK - cut) // 2)))
                ends.append(end)
            low, high = min(end.y0 for end in ends), max(end.y1 for end in ends)
            if high - low < TRUNK_MIN:
                low = tech.snap_down((low + high - TRUNK_MIN) // 2)
                high = low + TRUNK_MIN
            trunk = paint("metal3", Rect(x0, low, x0 + TRACK, high))
            if top:
                self.shapes.label(net, "metal4", ends[0])
            else:
                self.shapes.label(net, "metal3", trunk)

    # views
    def devices(self):
        """Schematic devices: (name, model, top, bottom, w, l), one per unit, top plate first."""
        return [(f"C{index + 1}", self.model, f"{group}_top", f"{group}_bot", self.w, self.l)
                for index, (group, _) in enumerate(self.units)]
