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
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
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
