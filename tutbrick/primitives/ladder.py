# Matched resistor ladder

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes, square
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

# A head wider than this rises to its track through a neck of this width.
# Metal 1 that rose at full width from a 5.73 um head past the second track
# would hold a 3 um square, and wide metal needs 0.28 um beside it, more than
# the 0.21 um between heads (met1.3b).
NECK = tech.snap_down((tech.M1_WIDE - tech.GRID) // 2) * 2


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
    legal = ('legal: a tuple of (name, count) pairs or (name, count, strings) entries such as '
             '(("rin_a", 4, 2), ("rin_b", 4, 2))')
    if not isinstance(groups, (tuple, list)):
        raise ParameterError(f"groups = {shown(groups)} is not legal; {legal}")
    if not groups:
        raise ParameterError(f"groups = {shown(groups)} must not be empty; {legal}")
    counts = {}
    for entry in groups:
        if not isinstance(entry, (tuple, list)) or len(entry) not in (2, 3):
            raise ParameterError(f"groups entry {shown(entry)} is not legal; {legal}")
        name, count = entry[:2]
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


def check_strings(groups, counts):
    """Each group's number of parallel strings, 1 where the entry gives none."""
    strings = {}
    for entry in groups:
        name, count = entry[:2]
        number = entry[2] if len(entry) == 3 else 1
        check_count(f"strings of group {name}", number, 1, count,
                    what=f", the count of group {name}, and a divisor of it, so that every string holds "
                         "the same number of units")
        if count % number:
            divisors = ", ".join(str(value) for value in range(1, count + 1) if count % value == 0)
            raise ParameterError(
                f"strings of group {name} = {number} is not legal: {count} units do not split into {number} "
                f"equal strings; legal: one of {divisors}")
        strings[name] = number
    return strings


def check_twins(twins, counts, strings):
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
        if strings[first] != strings[second]:
            raise ParameterError(
                f"twins {first!r} and {second!r} have {strings[first]} and {strings[second]} strings; "
                "legal: twins of equal strings, so that their resistances are equal")
    alone = [name for name in counts if name not in paired]
    if alone:
        raise ParameterError(f"groups {', '.join(alone)} have no twin; legal: every group in one pair of twins")
    singles = [pair for pair in twins if counts[pair[0]] == 1]
    if len(singles) > 1:
        raise ParameterError(
            f"twins {', '.join(f'{a}/{b}' for a, b in singles)} are all of one unit; legal: at most one "
            "pair of one unit each, which takes the array's centre")


def clear(extents):
    """True when no two x extents on one metal-2 track come closer than the spacing."""
    ordered = sorted(extents)
    return all(left[1] + tech.M2_SPACE <= right[0] for left, right in zip(ordered, ordered[1:]))


@dataclass
class Ladder(Primitive):
    """Groups of res_high_po units in one row, twins sharing a centroid.

    Every unit is a body of width w and length l between its own two
    contact heads, each head covered in metal 1, so a metal-1 strap across
    one unit's heads shorts that unit alone. A group is one or more equal
    strings in parallel, and the units of a string are joined in series by
    metal-2 links above and below the row. A metal-2 bus joins the strings'
    first ends into the group's p end and their last ends into its m end.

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
        self.strings = check_strings(self.groups, self.counts)
        check_twins(self.twins, self.counts, self.strings)
        check_count("dummies", self.dummies, 1, DUMMIES_MAX, what=" per row end")
        units = sum(self.counts.values()) + 2 * self.dummies
        if units > UNITS_MAX:
            raise ParameterError(
                f"groups and dummies = {self.dummies} give {units} units; legal: up to {UNITS_MAX} in one "
                "array, the largest tried with Magic's extraction")
        self.pins = tuple(f"{name}_{end}" for name in self.counts for end in ("p", "m")) + ("b",)

        # refuse two groups whose strings would share an inner node
        owners = {}
        for name in self.counts:
            for nodes in self.string_nodes(name):
                for node in nodes[1:-1]:
                    owner = owners.setdefault(node.lower(), name)
                    if owner != name:
                        raise ParameterError(
                            f"group names {owner!r} and {name!r} both give the inner node {node!r}; legal: "
                            "names that are not another group's name followed by _s and a string number")
        self.shapes = Shapes()
        self.ties = []  # (side, metal) of the joined dummy heads, for the ring to tie; only the first is a pin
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

    # cut a group's columns into its strings
    def string_columns(self, name):
        """Columns of each string of a group, in the order its units are chained.

        With an even number of strings, the strings of the right half run from
        the row's end inward, so they mirror those of the left half.
        """
        columns = [index for index, group in enumerate(self.columns) if group == name]
        strings = self.strings[name]
        if strings % 2 == 0:
            half = len(columns) // 2
            columns = columns[:half] + columns[half:][::-1]
        size = len(columns) // strings
        return [columns[start:start + size] for start in range(0, len(columns), size)]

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

        # chain each string, entering its unit k at the top when k is even
        links = []
        ends = {}
        for name in self.counts:
            starts, stops = [], []
            for string in self.string_columns(name):
                sides = [("top", "bottom") if k % 2 == 0 else ("bottom", "top") for k in range(len(string))]
                starts.append((string[0], sides[0][0]))
                stops.append((string[-1], sides[-1][1]))
                for k in range(len(string) - 1):
                    links.append((sides[k][1], (string[k], string[k + 1])))
            ends[name] = (starts[0], stops[-1])

            # join the string ends into the group's ends
            for heads in (starts, stops):
                if len(heads) > 1:
                    links.append((heads[0][1], tuple(column for column, _ in heads)))

        # put the links on metal-2 tracks
        reach = {}
        for side in ("top", "bottom"):
            for track, columns in self._tracks([link for link in links if link[0] == side]):
                offset = TRACK_OFFSET + track * TRACK_PITCH
                y = self.height + offset if side == "top" else -offset
                x0 = min(columns) * pitch + w // 2 - tech.VIA_TO_M2_END
                x1 = max(columns) * pitch + w // 2 + tech.VIA_TO_M2_END
                paint("metal2", Rect(x0, y - TRACK // 2, x1, y + TRACK // 2))
                for column in columns:
                    centre = column * pitch + w // 2
                    paint("via1", square(centre, y, tech.VIA))
                    reach[(column, side)] = y

        # stretch the head metal to its link's track, through a neck on a wide head
        for index, group in enumerate(self.columns):
            if group is None:
                continue
            for side, head in self.heads[index].items():
                y = reach.get((index, side))
                if y is None:
                    paint("metal1", head)
                    continue
                x0, x1 = head.x0, head.x1
                if w > NECK:
                    paint("metal1", head)
                    centre = head.x0 + w // 2
                    x0, x1 = centre - NECK // 2, centre + NECK // 2
                if side == "top":
                    paint("metal1", Rect(x0, head.y0, x1, y + tech.VIA // 2 + tech.M1_ENCLOSE_VIA_END))
                else:
                    paint("metal1", Rect(x0, y - tech.VIA // 2 - tech.M1_ENCLOSE_VIA_END, x1, head.y1))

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

    # assign links to tracks, nearest track first, each link with its mirror image
    def _tracks(self, links):
        last = len(self.columns) - 1
        spans = [(min(columns), max(columns)) for _, columns in links]
        extents = [(start * self.pitch + self.w // 2 - tech.VIA_TO_M2_END,
                    end * self.pitch + self.w // 2 + tech.VIA_TO_M2_END)
                   for start, end in spans]
        order = sorted(range(len(links)), key=lambda k: spans[k])
        taken = []
        placed = {}
        for k in order:
            if k in placed:
                continue
            start, end = spans[k]
            together = [k] + [j for j in order if j != k and j not in placed and spans[j] == (last - end, last - start)]
            if len(together) > 1 and not clear([extents[j] for j in together]):
                together = [k]
            wanted = [extents[j] for j in together]
            track = next((track for track, used in enumerate(taken) if clear(used + wanted)), len(taken))
            if track == len(taken):
                taken.append([])
            taken[track] += wanted
            for j in together:
                placed[j] = track
        return [(placed[k], links[k][1]) for k in order]

    def string_nodes(self, name):
        """Nodes of each string of a group, from its p end to its m end."""
        strings = self.strings[name]
        size = self.counts[name] // strings
        result = []
        for string in range(strings):
            inner = f"{name}_n" if strings == 1 else f"{name}_s{string + 1}_n"
            result.append([f"{name}_p"] + [f"{inner}{k}" for k in range(1, size)] + [f"{name}_m"])
        return result

    # views
    def devices(self):
        """Schematic devices: (name, model, p, m, b, L), one per unit and dummy."""
        length = schematic_length(self.l)
        kind = model(self.w)
        result = []
        for name in self.counts:
            string_nodes = self.string_nodes(name)
            size = len(string_nodes[0]) - 1
            for string, nodes in enumerate(string_nodes):
                for k in range(size):
                    number = string * size + k + 1
                    result.append((f"R_{name}_{number}", kind, nodes[k], nodes[k + 1], "b", length))
        dummies = sum(1 for group in self.columns if group is None)
        for k in range(dummies):
            result.append((f"R_dummy_{k + 1}", kind, "b", "b", "b", length))
        return result
