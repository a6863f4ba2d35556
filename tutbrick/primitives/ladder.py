# Matched resistor ladder

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes
from .base import ParameterError, Primitive, check_count, check_length, check_name, check_unlike, shown

# Magic's extraction reports l as the body plus RES_CONTACT_LENGTH, so the
# schematic gives each unit L = l + 0.16 um for LVS to match.
BODY_MAX = tech.LMAX  # the kit gives no upper bound, so the transistors' ceiling serves
COUNT_MAX = 128
DUMMIES_MAX = 4

# An array holds at most 256 units, dummies included. The largest tried, 256
# units of 5.73 um by 100 um, passed Magic's extraction in seconds, and its
# 1.5 mm row is below the pair's 2 mm limit for Magic's extraction.
UNITS_MAX = 256

# head metal and the metal-2 link tracks beyond the heads
MCON_INSET = tech.M1_ENCLOSE_MCON_END
TRACK = tech.VIA + 2 * tech.M2_ENCLOSE_VIA
TRACK_PITCH = TRACK + tech.M2_SPACE
TRACK_OFFSET = TRACK_PITCH // 2  # head edge to the first track's centre
TRACK_END = tech.VIA // 2 + tech.M2_ENCLOSE_VIA_END  # via centre to track end


def model(w):
    return tech.RES_MODELS[w]


def schematic_length(l):
    """The unit's L in the schematic and the model, in nm."""
    return l + tech.RES_CONTACT_LENGTH


def check_width(w):
    legal = ("legal: one of " + ", ".join(f"{width / 1000:.3f}" for width in tech.RES_MODELS)
             + " um, the widths of the res_high_po models")
    if not tech.whole(w):
        raise ParameterError(f"w = {shown(w)} is not legal: give whole nanometres as an int; {legal}")
    if w not in tech.RES_MODELS:
        raise ParameterError(f"w = {w} nm is not legal; {legal}")


def check_groups(groups):
    legal = 'legal: a tuple of (name, count) pairs such as (("rin_a", 1), ("rin_b", 1))'
    if not isinstance(groups, (tuple, list)):
        raise ParameterError(f"groups = {shown(groups)} is not legal; {legal}")
    if not groups:
        raise ParameterError(f"groups = {shown(groups)} must not be empty; {legal}")
    counts = {}
    for entry in groups:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise ParameterError(f"groups entry {shown(entry)} is not legal; {legal}")
        name, count = entry
        check_name("group name", name)
        if name.lower() == "dummy":
            raise ParameterError(f"group name {name!r} is taken by the dummy units' devices; legal: any other name")
        if name in counts:
            raise ParameterError(f"group name {name!r} is repeated in groups; legal: each name once")
        check_unlike("group name", name, counts)
        check_count(f"count of group {name}", count, 1, COUNT_MAX,
                    what=", and 1 or an even number, so that twins share a centroid")
        if count > 1 and count % 2:
            raise ParameterError(
                f"count of group {name} = {count} is not legal; legal: 1 or an even number from 2 to "
                f"{COUNT_MAX}, so that twins share a centroid")
        counts[name] = count
    return counts


def check_twins(twins, counts):
    legal = 'legal: a tuple of (name, name) pairs of groups, such as (("rin_a", "rin_b"),)'
    if not isinstance(twins, (tuple, list)):
        raise ParameterError(f"twins = {shown(twins)} is not legal; {legal}")
    if not twins:
        raise ParameterError(f"twins = {shown(twins)} must not be empty; {legal}")
    paired = set()
    for pair in twins:
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise ParameterError(f"twins entry {shown(pair)} is not legal; {legal}")
        for name in pair:
            check_name("twins name", name)
            if name not in counts:
                raise ParameterError(
                    f"twins name {shown(name)} is not a group; legal: one of {', '.join(counts)}")
            if name in paired:
                raise ParameterError(f"twins name {name!r} is repeated; legal: each group in one pair")
            paired.add(name)
        first, second = pair
        if counts[first] != counts[second]:
            raise ParameterError(
                f"twins {first!r} and {second!r} have {counts[first]} and {counts[second]} units; "
                "legal: twins of equal counts")
    alone = [name for name in counts if name not in paired]
    if alone:
        raise ParameterError(f"groups {', '.join(alone)} have no twin; legal: every group in one pair of twins")
    singles = [pair for pair in twins if counts[pair[0]] == 1]
    if len(singles) > 1:
        raise ParameterError(
            f"twins {', '.join(f'{a}/{b}' for a, b in singles)} are all of one unit; legal: at most one "
            "pair of one unit each, which takes the array's centre")


@dataclass
class Ladder(Primitive):
    """Series groups of res_high_po units in one row, twins sharing a centroid.

    Every unit is a body of width w and length l between its own two
    contact heads, each head covered in metal 1, so a metal-1 strap across
    one unit's heads shorts that unit alone. The units of a group are joined
    in series by metal-2 links above and below the row.

    twins pairs the groups. Twins of equal even counts share their centroid
    exactly, as the row is a mirror image about its centre. A pair of one unit
    each cannot share a centroid, since two separate equal bodies never share
    a centre, so that pair sits side by side at the centre of the row.
    The first pair of twins is innermost.

    Dummy units at both ends have both heads on the body pin b.
    """

    name: str
    w: int = 1410  # nm
    l: int = 42190  # body length, nm
    groups: tuple = (("rin_a", 1), ("rin_b", 1), ("rf_a", 10), ("rf_b", 10))
    twins: tuple = (("rin_a", "rin_b"), ("rf_a", "rf_b"))
    dummies: int = 1  # per row end

    def __post_init__(self):
        check_name("name", self.name)
        check_width(self.w)
        body_min = max(tech.RES_BODY_MIN, tech.RES_LENGTH_MIN - tech.RES_CONTACT_LENGTH)
        check_length("l", self.l, body_min, BODY_MAX,
                     " for the body between the heads, whose model L is 0.160 um longer")
        self.counts = check_groups(self.groups)
        check_twins(self.twins, self.counts)
        check_count("dummies", self.dummies, 1, DUMMIES_MAX, what=" per row end")
        units = sum(self.counts.values()) + 2 * self.dummies
        if units > UNITS_MAX:
            raise ParameterError(
                f"groups and dummies = {self.dummies} give {units} units; legal: up to {UNITS_MAX} in one "
                "array, the largest tried with Magic's extraction")
        self.pins = tuple(f"{name}_{end}" for name in self.counts for end in ("p", "m")) + ("b",)
        self.shapes = Shapes()
        self.ties = []
        self._draw()

    # order the row from one outer end to the other
    def row(self):
        left = []
        centre = []
        for first, second in self.twins:
            count = self.counts[first]
            if count == 1:
                centre = [first, second]
                continue
            left = [first, second] * (count // 2) + left
        dummies = [None] * self.dummies
        return dummies + left + centre + left[::-1] + dummies

    @property
    def pitch(self):
        return self.w + tech.RES_SPACE

    @property
    def height(self):
        return 2 * tech.RES_HEAD + self.l

    def _draw(self):
        paint = self.shapes.paint
        w, pitch = self.w, self.pitch
        self.columns = self.row()

        # draw the bodies and their heads
        self.placement = []
        self.heads = []
        for index, group in enumerate(self.columns):
            x = index * pitch
            bottom = Rect(x, 0, x + w, tech.RES_HEAD)
            body = Rect(x, tech.RES_HEAD, x + w, tech.RES_HEAD + self.l)
            top = Rect(x, tech.RES_HEAD + self.l, x + w, self.height)
            paint("xhrpoly", body)
            for head in (bottom, top):
                paint("xpolycontact", head)
                paint("locali", head)
                paint("viali", head.grown(-MCON_INSET))
            self.placement.append((group, body))
            self.heads.append({"bottom": bottom, "top": top})

        # chain each group left to right, entering unit k at the top when k is even
        links = []
        ends = {}
        for name in self.counts:
            columns = [index for index, group in enumerate(self.columns) if group == name]
            sides = [("top", "bottom") if k % 2 == 0 else ("bottom", "top") for k in range(len(columns))]
            ends[name] = ((columns[0], sides[0][0]), (columns[-1], sides[-1][1]))
            for k in range(len(columns) - 1):
                links.append((sides[k][1], columns[k], columns[k + 1]))

        # put the links on metal-2 tracks
        reach = {}
        for side in ("top", "bottom"):
            for track, (start, end) in self._tracks([link for link in links if link[0] == side]):
                offset = TRACK_OFFSET + track * TRACK_PITCH
                y = self.height + offset if side == "top" else -offset
                x0 = start * pitch + w // 2 - TRACK_END
                x1 = end * pitch + w // 2 + TRACK_END
                paint("metal2", Rect(x0, y - TRACK // 2, x1, y + TRACK // 2))
                for column in (start, end):
                    centre = column * pitch + w // 2
                    paint("via1", Rect(centre - tech.VIA // 2, y - tech.VIA // 2,
                                       centre + tech.VIA // 2, y + tech.VIA // 2))
                    reach[(column, side)] = y

        # stretch the head metal to its link's track
        for index, group in enumerate(self.columns):
            if group is None:
                continue
            for side, head in self.heads[index].items():
                y = reach.get((index, side))
                if y is None:
                    paint("metal1", head)
                elif side == "top":
                    paint("metal1", Rect(head.x0, head.y0, head.x1, y + tech.VIA // 2 + tech.M1_ENCLOSE_VIA_END))
                else:
                    paint("metal1", Rect(head.x0, y - tech.VIA // 2 - tech.M1_ENCLOSE_VIA_END, head.x1, head.y1))

        # label the group ends on their heads
        for name, ((first, first_side), (last, last_side)) in ends.items():
            self.shapes.label(f"{name}_p", "metal1", self.heads[first][first_side])
            self.shapes.label(f"{name}_m", "metal1", self.heads[last][last_side])

        # join the dummy heads in metal 1 at each row end, for the ring to tie
        last = len(self.columns) - 1
        for side, span in (("left", (0, self.dummies - 1)), ("right", (last - self.dummies + 1, last))):
            for level in ("bottom", "top"):
                tie = self.heads[span[0]][level].union(self.heads[span[1]][level])
                paint("metal1", tie)
                self.ties.append((side, tie))
        self.shapes.label("b", "metal1", self.ties[0][1])

    # assign links to tracks, nearest track first
    def _tracks(self, links):
        ends = []
        placed = []
        for _, start, end in sorted(links, key=lambda link: link[1]):
            x0 = start * self.pitch + self.w // 2 - TRACK_END
            x1 = end * self.pitch + self.w // 2 + TRACK_END
            for track, last in enumerate(ends):
                if last + tech.M2_SPACE <= x0:
                    ends[track] = x1
                    break
            else:
                track = len(ends)
                ends.append(x1)
            placed.append((track, (start, end)))
        return placed

    # views
    def devices(self):
        """Schematic devices: (name, model, p, m, b, L), one per unit and dummy."""
        length = schematic_length(self.l)
        kind = model(self.w)
        result = []
        for name, count in self.counts.items():
            nodes = [f"{name}_p"] + [f"{name}_n{k}" for k in range(1, count)] + [f"{name}_m"]
            for k in range(count):
                result.append((f"R_{name}_{k + 1}", kind, nodes[k], nodes[k + 1], "b", length))
        dummies = sum(1 for group in self.columns if group is None)
        for k in range(dummies):
            result.append((f"R_dummy_{k + 1}", kind, "b", "b", "b", length))
        return result
