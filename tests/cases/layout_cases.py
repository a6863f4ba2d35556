# Test layouts for the layout check

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

DBU = 0.001
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_label": (66, 5),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# Finger geometry in nm (1 dbu)
FINGER_LENGTH = 150
FINGER_WIDTH = 1000
PITCH = 600
POLY_ENDCAP = 200
CONTACT_REACH = 515
RING_MARGIN = 600
RING_WIDTH = 300


@dataclass
class Row:
    """One diff strip with poly fingers: A and B gate nets, D dummies."""

    pattern: str = "DABBAD"
    nets: tuple = ("ga", "gb")
    dummy: str = "dum"
    y: int = 0
    moves: dict = field(default_factory=dict)
    notches: dict = field(default_factory=dict)
    label_layers: tuple = ("met1", "met3")
    pin_label: bool = False
    short: bool = False


@dataclass
class RingSpec:
    kind: str = "ptap"
    net: str = "vss"
    gap: str = None
    gap_size: int = GRID
    shift: int = 0
    left: int = None


def finger_left(row, index):
    return index * PITCH + row.moves.get(index, 0)


def fingers(row, role):
    return [index for index, letter in enumerate(row.pattern) if letter == role]


class Canvas:
    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(cell_name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def _gate_contact(canvas, x, y, with_mcon=True):
    canvas.square("poly", x, y, 165)
    canvas.square("licon", x, y, 85)
    canvas.square("li", x, y, 145)
    if with_mcon:
        canvas.square("mcon", x, y, 85)


def _strap_label(canvas, row, net, layer, left, y):
    if layer == "met1":
        if row.pin_label:
            canvas.square("met1_pin", left + 300, y, 100)
            canvas.label("met1_pin", net, left + 300, y)
        else:
            canvas.label("met1_label", net, left + 300, y)
        return

    # Lift the strap to met3 at its left end
    canvas.square("via", left + 200, y, 75)
    canvas.square("met2", left + 200, y, 200)
    canvas.square("via2", left + 200, y, 100)
    canvas.square("met3", left + 200, y, 300)
    canvas.label("met3_label", net, left + 200, y)


def draw_row(canvas, row):
    count = len(row.pattern)
    bottom, top = row.y, row.y + FINGER_WIDTH

    # Draw the diff strip with its notches
    diff = db.Region(db.Box(-300, bottom, (count - 1) * PITCH + FINGER_LENGTH + 300, top))
    for index, depth in row.notches.items():
        left = finger_left(row, index)
        diff -= db.Region(db.Box(left - 100, top - depth, left + FINGER_LENGTH + 100, top))
    canvas.region("diff", diff)

    # Contact source and drain
    columns = [-150] + [index * PITCH - (PITCH - FINGER_LENGTH) // 2 for index in range(1, count)]
    columns.append((count - 1) * PITCH + FINGER_LENGTH + 150)
    for x in columns:
        canvas.square("licon", x, bottom + FINGER_WIDTH // 2, 85)
        canvas.box("li", x - 85, bottom + 100, x + 85, top - 100)

    # Draw fingers and gate contacts
    straps = {}
    for index, letter in enumerate(row.pattern):
        left = finger_left(row, index)
        x = left + FINGER_LENGTH // 2
        if letter == "A":
            canvas.box("poly", left, bottom - POLY_ENDCAP, left + FINGER_LENGTH, top + 650)
            _gate_contact(canvas, x, top + CONTACT_REACH)
            straps.setdefault("A", []).append(x)
        else:
            canvas.box("poly", left, bottom - 650, left + FINGER_LENGTH, top + POLY_ENDCAP)
            _gate_contact(canvas, x, bottom - CONTACT_REACH, with_mcon=(letter == "B"))
            if letter == "B":
                straps.setdefault("B", []).append(x)
            else:
                canvas.label("li_label", row.dummy, x, bottom - CONTACT_REACH)

    # Strap each gate net on met1
    ends = {}
    for role, net, layer, y in (("A", row.nets[0], row.label_layers[0], top + CONTACT_REACH),
                                 ("B", row.nets[1], row.label_layers[1], bottom - CONTACT_REACH)):
        left, right = min(straps[role]) - 275, max(straps[role]) + 275
        canvas.box("met1", left, y - 150, right, y + 150)
        _strap_label(canvas, row, net, layer, left, y)
        ends[role] = (right, y)

    # Tie both straps together for the short case
    if row.short:
        x = (count - 1) * PITCH + FINGER_LENGTH + 400
        (right_a, y_a), (right_b, y_b) = ends["A"], ends["B"]
        canvas.box("met1", right_a - 10, y_a - 150, x + 300, y_a + 150)
        canvas.box("met1", right_b - 10, y_b - 150, x + 300, y_b + 150)
        canvas.box("met1", x, y_b - 150, x + 300, y_a + 150)


def _ring_bars(hole, width):
    outer = hole.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        db.Box(outer.left, hole.top, outer.right, outer.top),
        db.Box(outer.left, hole.bottom, hole.left, hole.top),
        db.Box(hole.right, hole.bottom, outer.right, hole.top),
    ]


def draw_ring(canvas, spec):
    hole = canvas.cell.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    hole = db.Box(hole.left + spec.shift, hole.bottom, hole.right + spec.shift, hole.top)
    if spec.left is not None:
        hole = db.Box(spec.left, hole.bottom, hole.right, hole.top)
    hole = db.Box(hole.left // GRID * GRID, hole.bottom // GRID * GRID,
                  -(-hole.right // GRID) * GRID, -(-hole.top // GRID) * GRID)
    bars = _ring_bars(hole, RING_WIDTH)
    gap_y = (hole.bottom + hole.top) // 2 // GRID * GRID

    # Draw the loop, cut on one layer
    for layer in ("tap", "li", "met1"):
        for side, bar in enumerate(bars):
            if layer == spec.gap and side == 2:
                canvas.box(layer, bar.left, bar.bottom, bar.right, gap_y)
                canvas.box(layer, bar.left, gap_y + spec.gap_size, bar.right, bar.top)
            else:
                canvas.box(layer, bar.left, bar.bottom, bar.right, bar.top)

    # Stitch layers clear of the cut
    middle = hole.enlarged(RING_WIDTH // 2, RING_WIDTH // 2)
    points = []
    for x in range(middle.left, middle.right + 1, 600):
        points += [(x, middle.bottom), (x, middle.top)]
    for y in range(middle.bottom + 600, middle.top - 299, 600):
        points += [(middle.left, y), (middle.right, y)]
    for x, y in points:
        if x == middle.left and abs(y - gap_y) < 300:
            continue
        canvas.square("licon", x, y, 85)
        canvas.square("mcon", x, y, 85)
    canvas.label("met1_label", spec.net, middle.right, (middle.bottom + middle.top) // 2)

    # Add implant and well
    implant = "psdm" if spec.kind == "ptap" else "nsdm"
    for bar in _ring_bars(hole.enlarged(-125, -125), RING_WIDTH + 250):
        canvas.box(implant, bar.left, bar.bottom, bar.right, bar.top)
    if spec.kind == "ntap":
        outer = hole.enlarged(RING_WIDTH + 400, RING_WIDTH + 400)
        canvas.box("nwell", outer.left, outer.bottom, outer.right, outer.top)
    return hole


def draw(path, cell_name, rows, ring=None):
    """Draw rows of fingers, then a ring around them, and write the GDS."""
    canvas = Canvas(cell_name)
    for row in rows:
        draw_row(canvas, row)
    if ring is not None:
        draw_ring(canvas, ring)
    return canvas.write(path)


def pair(path, cell_name="pair_abba", ring="ptap", gap=None, shift=0, **row_options):
    """One ABBA pair, by default inside a closed P+ ring."""
    spec = RingSpec(kind=ring, gap=gap, shift=shift) if ring else None
    return draw(path, cell_name, [Row(**row_options)], spec)


def two_pairs(path, cell_name, first_moves, second_moves):
    """Two ABBA pairs stacked in one cell, nets ga/gb below and gc/gd above."""
    rows = [
        Row(nets=("ga", "gb"), moves=first_moves),
        Row(nets=("gc", "gd"), y=3500, moves=second_moves),
    ]
    return draw(path, cell_name, rows, RingSpec())


def _box_between(canvas, layer, x, half, edge, sign, near, far):
    """A box of half-width half around x, from near to far outside an edge."""
    first, second = edge + sign * near, edge + sign * far
    canvas.box(layer, x - half, min(first, second), x + half, max(first, second))


# Resistor ladder geometry in nm, one res_high_po unit per column
RES_WIDTH = 350
RES_BODY = 4000
RES_HEAD = 2200
RES_GROW = 80
RES_PITCH = 1500
SLOT_WIDTH = 190
SLOT_LENGTH = 2000
TRACK_PITCH = 600
LADDER_GROUPS = {"A": "rf_a", "B": "rf_b"}


def draw_resistor(canvas, x, y, polyres=True):
    """One unit as Magic writes it: poly over heads and body, body from y up."""
    canvas.box("poly", x, y - RES_HEAD, x + RES_WIDTH, y + RES_BODY + RES_HEAD)
    if polyres:
        canvas.box("polyres", x, y - RES_GROW, x + RES_WIDTH, y + RES_BODY + RES_GROW)
    canvas.box("rpm", x - 200, y - RES_HEAD - 200, x + RES_WIDTH + 200, y + RES_BODY + RES_HEAD + 200)

    # Contact both heads with licon slots under li
    centre = x + RES_WIDTH // 2
    for bottom in (y - RES_HEAD, y + RES_BODY):
        canvas.box("npc", x - 95, bottom - 95, x + RES_WIDTH + 95, bottom + RES_HEAD + 95)
        canvas.box("licon", centre - SLOT_WIDTH // 2, bottom + 100,
                   centre + SLOT_WIDTH // 2, bottom + 100 + SLOT_LENGTH)
        canvas.box("li", x, bottom, x + RES_WIDTH, bottom + RES_HEAD)


def _head_edge(y, side):
    return (y + RES_BODY + RES_HEAD, 1) if side == "top" else (y - RES_HEAD, -1)


def _track_y(y, side, track):
    edge, sign = _head_edge(y, side)
    return edge + sign * TRACK_PITCH * (track + 1)


def _drop(canvas, unit, side, track, via):
    """Run li from a head out to a track and land it on met1, or met2 with via."""
    x, y = unit
    edge, sign = _head_edge(y, side)
    _box_between(canvas, "li", x, 85, edge, sign, 0, TRACK_PITCH * (track + 1) + 150)
    centre_y = _track_y(y, side, track)
    canvas.square("mcon", x, centre_y, 85)
    canvas.square("met1", x, centre_y, 150)
    if via:
        canvas.square("via", x, centre_y, 75)
        canvas.square("met2", x, centre_y, 150)
    return centre_y


def ladder(path, cell_name="ladder", pattern="DABBAD", moves=None, polyres=True, ring_left=None,
           link_labels=False):
    """Units of rf_a (A), rf_b (B) and dummies (D) in a row, each group in series, in a P+ ring.

    moves maps a unit index to its (dx, dy) in nm. With link_labels each link
    between two units carries a plain label, {group}_link{step}.
    """
    moves = moves or {}
    canvas = Canvas(cell_name)
    units = {}
    for index, letter in enumerate(pattern):
        dx, dy = moves.get(index, (0, 0))
        x, y = index * RES_PITCH + dx, dy
        draw_resistor(canvas, x, y, polyres)
        units.setdefault(letter, []).append((x + RES_WIDTH // 2, y))

    # Chain each group, links alternating top and bottom
    for track, (letter, group) in enumerate(LADDER_GROUPS.items()):
        chain = units.get(letter, [])
        for step, (first, second) in enumerate(zip(chain, chain[1:])):
            side = "top" if step % 2 == 0 else "bottom"
            for unit in (first, second):
                _drop(canvas, unit, side, track, via=True)
            y = _track_y(0, side, track)
            canvas.box("met2", first[0] - 150, y - 150, second[0] + 150, y + 150)
            if link_labels:
                canvas.label("met2_label", f"{group}_link{step}", first[0], y)

        # Label the free heads at the two ends
        last_side = "top" if len(chain) % 2 else "bottom"
        for unit, side, suffix in ((chain[0], "bottom", "p"), (chain[-1], last_side, "m")):
            y = _drop(canvas, unit, side, track, via=False)
            canvas.label("met1_label", f"{group}_{suffix}", unit[0], y)

    draw_ring(canvas, RingSpec(left=ring_left))
    return canvas.write(path)


def ladder_gap_left(index):
    """Ring hole edge that leaves units up to index outside the ring."""
    left_unit = index * RES_PITCH + RES_WIDTH
    right_unit = (index + 1) * RES_PITCH
    return (left_unit + right_unit) // 2 // GRID * GRID + RING_WIDTH // 2


# Cascoded mirror geometry in nm: row 0 mirror (gm), row 1 cascode (gc)
MOS_PITCH = 1500
SOURCE_DRAIN = 500
MIRROR_ROWS = (0, 6000)
MIRROR_BRANCHES = {"A": "iref", "B": "out1"}
VSS_Y = -1500
INNER_Y = {"A": 2500, "B": 3500}
OUTER_Y = {"A": 8000, "B": 9000}


def mirror(path, cell_name="mirror", rows=("DBABBABD", "DBABBABD"), moves=None):
    """Single-finger units, one diff island each, in a P+ ring.

    Branch A is iref and B is out1; a unit's internal node is {branch}_x. moves
    maps (row, index) to dx in nm.
    """
    moves = moves or {}
    canvas = Canvas(cell_name)
    buses = {}
    for row, (pattern, y0) in enumerate(zip(rows, MIRROR_ROWS)):
        actives = []
        for index, letter in enumerate(pattern):
            x = index * MOS_PITCH + moves.get((row, index), 0)
            top = y0 + FINGER_WIDTH
            canvas.box("diff", x - SOURCE_DRAIN, y0, x + FINGER_LENGTH + SOURCE_DRAIN, top)

            # Contact source and drain
            left, right = x - SOURCE_DRAIN // 2, x + FINGER_LENGTH + SOURCE_DRAIN // 2
            for centre in (left, right):
                canvas.square("licon", centre, y0 + FINGER_WIDTH // 2, 85)
                canvas.box("li", centre - 85, y0 + 100, centre + 85, top - 100)
            if letter == "D":
                canvas.box("poly", x, y0 - POLY_ENDCAP, x + FINGER_LENGTH, top + POLY_ENDCAP)
                continue
            canvas.box("poly", x, y0 - 700, x + FINGER_LENGTH, top + POLY_ENDCAP)
            actives.append(x)

            # Route source and drain to their buses
            if row == 0:
                routes = ((left, VSS_Y, "vss"), (right, INNER_Y[letter], f"{MIRROR_BRANCHES[letter]}_x"))
            else:
                routes = ((left, INNER_Y[letter], f"{MIRROR_BRANCHES[letter]}_x"),
                          (right, OUTER_Y[letter], MIRROR_BRANCHES[letter]))
            for centre, y, net in routes:
                canvas.box("li", centre - 85, min(y - 150, y0 + 100), centre + 85, max(y + 150, top - 100))
                canvas.square("mcon", centre, y, 85)
                buses.setdefault((net, y), []).append(centre)

        # Join the gates on a poly bar
        canvas.box("poly", min(actives) - 100, y0 - 800, max(actives) + FINGER_LENGTH + 100, y0 - 600)
        canvas.label("poly_label", ("gm", "gc")[row], min(actives) - 50, y0 - 700)

    # Draw the buses
    for (net, y), xs in buses.items():
        canvas.box("met1", min(xs) - 150, y - 150, max(xs) + 150, y + 150)
        if net in MIRROR_BRANCHES.values():
            canvas.square("met1_pin", min(xs), y, 100)
            canvas.label("met1_pin", net, min(xs), y)
        elif net != "vss":
            canvas.label("met1_label", net, min(xs), y)

    # Ring the mirror and tie the source bus to it
    hole = draw_ring(canvas, RingSpec())
    canvas.box("met1", hole.left - 150, VSS_Y - 150, min(buses[("vss", VSS_Y)]), VSS_Y + 150)
    return canvas.write(path)


# MIM array geometry in nm: two rows of cap_mim_m3_1 units on one metal 3 plate
CAP_SIZE = 4000
CAP_PITCH = 6000
PLATE_MARGIN = 500
MIM_GROUPS = {"A": "ca", "B": "cb"}


def mim(path, cell_name="mim", rows=("AB", "BA"), moves=None, capm=True):
    """Top plates of ca (A) and cb (B) over bottom plate cbot, in a P+ ring.

    Row 0 leads out below and row 1 above; cb crosses the ca bus on a metal 3
    jumper between two via3 cuts. moves maps (row, column) to (dx, dy) in nm.
    """
    assert len(rows) == 2
    moves = moves or {}
    canvas = Canvas(cell_name)
    right = (max(len(row) for row in rows) - 1) * CAP_PITCH + CAP_SIZE
    top = CAP_PITCH + CAP_SIZE
    edges = ((0, -1), (top, 1))

    # Draw the bottom plate
    canvas.box("met3", -PLATE_MARGIN, -PLATE_MARGIN, right + PLATE_MARGIN, top + PLATE_MARGIN)
    canvas.label("met3_label", "cbot", -PLATE_MARGIN // 2, top // 2)

    # Draw each unit and lead it out
    stubs = {"A": [], "B": []}
    for row, pattern in enumerate(rows):
        edge, sign = edges[row]
        for column, letter in enumerate(pattern):
            dx, dy = moves.get((row, column), (0, 0))
            x0, y0 = column * CAP_PITCH + dx, row * CAP_PITCH + dy
            x, y = x0 + CAP_SIZE // 2, y0 + CAP_SIZE // 2
            if capm:
                canvas.box("capm", x0, y0, x0 + CAP_SIZE, y0 + CAP_SIZE)
            for cut_x in (x - 400, x + 400):
                for cut_y in (y - 400, y + 400):
                    canvas.square("via3", cut_x, cut_y, 100)
            canvas.box("met4", x0 + 200, y0 + 200, x0 + CAP_SIZE - 200, y0 + CAP_SIZE - 200)
            stubs[letter].append(x)

            # Lead out, jumping the ca bus on metal 3
            near = (y - edge) * sign
            if letter == "A":
                _box_between(canvas, "met4", x, 300, edge, sign, near, 1600)
                continue
            _box_between(canvas, "met4", x, 300, edge, sign, near, 1200)
            _box_between(canvas, "via3", x, 100, edge, sign, 950, 1150)
            _box_between(canvas, "met3", x, 200, edge, sign, 900, 2400)
            _box_between(canvas, "via3", x, 100, edge, sign, 2150, 2350)
            _box_between(canvas, "met4", x, 300, edge, sign, 2050, 2700)

    # Join each group's leads round the array
    for edge, sign in edges:
        first, second = edge + sign * 1400, edge + sign * 1800
        canvas.box("met4", -1800, min(first, second), max(stubs["A"]) + 300, max(first, second))
        first, second = edge + sign * 2400, edge + sign * 2800
        canvas.box("met4", min(stubs["B"]) - 300, min(first, second), right + 2800, max(first, second))
    canvas.box("met4", -1800, -1800, -1400, top + 1800)
    canvas.box("met4", right + 2400, -2800, right + 2800, top + 2800)
    canvas.label("met4_label", "ca", -1600, top // 2)
    canvas.square("met4_pin", right + 2600, top // 2, 150)
    canvas.label("met4_pin", "cb", right + 2600, top // 2)

    draw_ring(canvas, RingSpec())
    return canvas.write(path)


def shifted(path, cell_name, dx):
    """Move everything in a written cell by dx nm, to put its axis where a test wants it."""
    layout = db.Layout()
    layout.read(str(path))
    layout.cell(cell_name).transform(db.Trans(db.Vector(dx, 0)))
    layout.write(str(path))
    return path


def row_axis(length, pitch, finger=FINGER_LENGTH):
    """x of the middle of a row of length fingers drawn from x = 0."""
    return ((length - 1) * pitch + finger) // 2


def resistor(path, cell_name="resistor_ends", strap=False):
    """One res_high_po unit between rb (bottom head) and rt (top head), in a P+ ring.

    With strap a poly wire runs from head to head beside the body.
    """
    canvas = Canvas(cell_name)
    draw_resistor(canvas, 0, 0)
    centre = RES_WIDTH // 2
    for side, net in (("bottom", "rb"), ("top", "rt")):
        y = _drop(canvas, (centre, 0), side, 0, via=False)
        canvas.label("met1_label", net, centre, y)

    # Join the heads around the body, clear of the marker
    if strap:
        left, right = RES_WIDTH + 300, RES_WIDTH + 500
        canvas.box("poly", RES_WIDTH, -RES_HEAD, right, -RES_HEAD + 300)
        canvas.box("poly", left, -RES_HEAD, right, RES_BODY + RES_HEAD)
        canvas.box("poly", RES_WIDTH, RES_BODY + RES_HEAD - 300, right, RES_BODY + RES_HEAD)

    draw_ring(canvas, RingSpec())
    return canvas.write(path)
