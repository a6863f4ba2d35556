# OTA layout

from .. import design as designs, tech
from .assembly import Cell, ladder_in_ring, mirror_in_ring, pair_in_ring
from ..geometry import Rect, Shapes, square
from ..primitives.base import ParameterError
from ..primitives.diffpair import RING_GAP, RING_WIDTH, DiffPair
from ..primitives.guardring import RING_WELL_WIDTH_MIN, GuardRing
from ..primitives.ladder import Ladder
from ..primitives.mimcap import MimCap
from ..primitives.mirror import Mirror
from ..primitives.mosfet import Mosfet
from .ota import ota as ota_schematic
from .route import WIRE, Pin, Router, reach_all
from .rows import mirrored

GAP = 2000  # between rings: two N-wells at least 1.27 um apart (nwell.2a), each 0.18 um past its ring
MARGIN = 4000  # routing room around the rows
STRAP = 4000  # supply straps, metal 4
ACCESS_ATTEMPTS = 40
ROUTE_STEPS = 200

# Rows from top to bottom: the group on the axis, the groups to its left (outward), to its right
ROWS = (
    ("cc", (), ()),
    ("stage2", ("cmfb1_sense",), ("cmfb2_load",)),
    ("pload", ("cmfb1_diode",), ("replica_load", "replica_cascode")),
    ("pcascode", ("bias_diode", "tail_source"), ("shift_source",)),
    ("ncascode", ("cmfb1_mirror",), ("cmfb2_diode",)),
    ("input_pair", ("tail_diode",), ("shift_sink",)),
    ("tail", ("cmfb2_tail",), ("cmfb2_pair",)),
    ("sink", ("bias_mirror",), ("rz",)),
    ("cmfb2_sense", ("shift",), ()),
)

# internal nets labelled for the layout and symmetry checks
LABELLED = ("da", "db", "pa", "pb", "ccta", "cctb", "cms", "tail", "vbp", "vcp", "vcn", "vbt", "cs")

# nets that are routed last
SUPPLIES = ("vdd", "vss")


class Group:
    """One device group in its own ring: shapes with the origin at the ring's lower left, and pins.

    A drawn cell (a Cell) is placed whole inside the rings listed in rings,
    innermost first, each a (kind, well) pair of the guard ring.
    """

    def __init__(self, key, members, prefix="ota", rings=()):
        self.key = key
        self.members = members  # (instance, part, nets)
        self.prefix = prefix
        self.rings = rings
        self.shapes = Shapes()
        self.pins = []  # (net, layer, rect, name)
        self.ring = None
        self.inner_labels = []  # (text, layer, rect) of nets inside a part that the checks name
        self.build()

    def build(self):
        parts = [part for _, part, _ in self.members]
        first = parts[0]
        if len(parts) == 1 and isinstance(first, MimCap):
            self.place_alone(first)
        elif len(parts) == 1 and isinstance(first, (DiffPair, Ladder, Mirror)):
            self.place_wrapped(first)
        elif all(isinstance(part, Mosfet) for part in parts):
            self.place_devices(parts)
        elif len(parts) == 1 and isinstance(first, Cell) and self.rings:
            self.place_cell(first)
        else:
            raise ParameterError(f"{self.prefix}.{self.key}: no layout for a group of {[type(p).__name__ for p in parts]}")

        # move the group to the origin
        box = self.shapes.bbox()
        moved = Shapes()
        moved.add(self.shapes, -box.x0, -box.y0, labels=False)
        self.shapes = moved
        self.pins = [(net, layer, rect.moved(-box.x0, -box.y0), name) for net, layer, rect, name in self.pins]
        self.inner_labels = [(text, layer, rect.moved(-box.x0, -box.y0)) for text, layer, rect in self.inner_labels]
        self.width, self.height = box.width, box.height

    def add_pins(self, part, nets, labels, skip=("b",)):
        for label in labels:
            if label.text in part.pins and label.text not in skip:
                self.pins.append((nets[label.text], label.layer, label.rect, f"{part.name}.{label.text}"))

    def add_ring_pins(self, ring):
        outer = ring.outer
        for rect in (Rect(outer.x0, outer.y1 - ring.width, outer.x1, outer.y1),
                     Rect(outer.x0, outer.y0, outer.x1, outer.y0 + ring.width)):
            self.pins.append((ring.net, "metal1", rect, f"{ring.name}"))
        self.ring = ring

    def place_alone(self, part):
        instance, _, nets = self.members[0]
        self.shapes.add(part.shapes, labels=False)
        self.add_pins(part, nets, part.shapes.labels, skip=())

    def place_cell(self, cell):
        """A drawn cell inside its rings, each ring RING_GAP clear of what it encloses."""
        _, _, nets = self.members[0]
        self.shapes.add(cell.shapes, labels=False)
        self.add_pins(cell, nets, cell.shapes.labels, skip=())
        inner = cell.shapes.bbox().grown(RING_GAP)
        for index, (kind, well) in enumerate(self.rings):
            width = RING_WELL_WIDTH_MIN if well == "ring" else RING_WIDTH
            ring = GuardRing(name=f"{self.prefix}_{self.key}_ring{index + 1}", kind=kind, inner=inner, well=well,
                             width=width)
            self.shapes.add(ring.shapes, labels=False)
            self.add_ring_pins(ring)
            inner = self.shapes.bbox().grown(RING_GAP)

    def place_wrapped(self, part):
        instance, _, nets = self.members[0]
        name = f"{self.prefix}_{self.key}"
        kind = "ptap" if getattr(part, "polarity", "n") == "n" or isinstance(part, Ladder) else "ntap"
        if isinstance(part, DiffPair):
            cell = pair_in_ring(name, part, kind)
        elif isinstance(part, Ladder):
            cell = ladder_in_ring(name, part)
        else:
            cell = mirror_in_ring(name, part, kind)
        ring = cell.primitives[-1]
        bulk = nets.get("b")
        if bulk != ring.net:
            raise ParameterError(f"{self.prefix}.{self.key}: bulk net {bulk} is not the ring's net {ring.net}")
        self.shapes.add(cell.shapes, labels=False)
        # the mirror's rail and the ladder's dummies join the ring's net
        skip = ("b", "rail") if isinstance(part, Mirror) else ("b",)
        self.add_pins(part, nets, part.shapes.labels, skip=skip)
        if isinstance(part, Mirror):
            # the cascode nodes of the branches, for the layout check
            self.inner_labels += [(label.text, label.layer, label.rect) for label in part.shapes.labels
                                  if label.text not in part.pins]
        self.add_ring_pins(ring)

    def place_devices(self, parts):
        """Mosfets of one group side by side, the second of a pair mirrored."""
        polarity = {part.polarity for part in parts}
        if len(polarity) != 1:
            raise ParameterError(f"{self.prefix}.{self.key}: nfets and pfets in one ring")
        kind = "ptap" if polarity == {"n"} else "ntap"
        x = 0
        twins = len(parts) == 2 and self.members[0][0].endswith("_a") and self.members[1][0].endswith("_b")
        for index, (instance, part, nets) in enumerate(self.members):
            box = part.shapes.bbox()
            shapes = Shapes()
            shapes.add(part.shapes, x - box.x0, 0)
            if twins and index == 1:
                shapes = mirrored(shapes, 2 * x + box.width // 2 * 2)
            self.shapes.add(shapes, labels=False)
            self.add_pins(part, nets, shapes.labels)
            x += box.width + 2 * tech.DIFF_SPACE + 1000
            if nets.get("b") != ("vss" if kind == "ptap" else "vdd"):
                raise ParameterError(f"{self.prefix}.{self.key}: bulk net {nets.get('b')} of {instance} is not the ring's")
        inner = self.shapes.bbox().grown(RING_GAP)
        ring = GuardRing(name=f"{self.prefix}_{self.key}_ring", kind=kind, inner=inner)
        self.shapes.add(ring.shapes, labels=False)
        self.add_ring_pins(ring)


def groups_of(block):
    found = {}
    for instance, part, nets in block.blocks:
        key = instance[1:]
        for candidate in sorted((name for _, name, _ in ROWS_FLAT), key=len, reverse=True):
            if key == candidate or key.startswith(candidate + "_"):
                key = candidate
                break
        found.setdefault(key, []).append((instance, part, nets))
    return found


ROWS_FLAT = [(row, name, side) for row, (centre, left, right) in enumerate(ROWS)
             for side, names in (("centre", (centre,)), ("left", left), ("right", right)) for name in names]


def place(groups, rows=ROWS, row_gap=None):
    """Positions (x, y) of each group's lower left, rows from the top down, centred on x = 0.

    row_gap, GAP unless given, may map a row's centre group to the gap below that row.
    """
    positions = {}
    y = 0
    for centre, left, right in rows:
        members = [groups[centre]] + [groups[name] for name in left + right]
        height = max(group.height for group in members)
        top = y
        middle = groups[centre]
        x_centre = -middle.width // 2
        x_centre = tech.snap_down(x_centre)
        positions[centre] = (x_centre, top - height + (height - middle.height) // 2 // 5 * 5)
        x = x_centre
        for name in left:
            group = groups[name]
            x -= GAP + group.width
            positions[name] = (x, top - height + (height - group.height) // 2 // 5 * 5)
        x = x_centre + middle.width
        for name in right:
            group = groups[name]
            positions[name] = (x + GAP, top - height + (height - group.height) // 2 // 5 * 5)
            x += GAP + group.width
        y = top - height - ((row_gap or {}).get(centre, GAP))
    return positions


def label_terminals(shapes, router, nets):
    """Label each net, not as a port, on metal 4 at its first routed terminal."""
    for net in nets:
        _, i, j = router.nets[net].terminals[0]
        x, y = router.point(i, j)
        shapes.label(net, "metal4", square(x, y, WIRE), port=False)


def label_inner(shapes, groups, positions):
    """Label the nets inside the groups that the own checks name, where the groups stand."""
    for key, group in groups.items():
        dx, dy = positions[key]
        for text, layer, rect in group.inner_labels:
            shapes.label(text, layer, rect.moved(dx, dy), port=False)


_drawn = {}


def ota_cell(design=None, log=None):
    """The OTA drawn and routed at the sizes of the design file; a design drawn once is kept."""
    design = design or designs.load()
    key = (str(design.path), repr(design.data))
    if key not in _drawn:
        _drawn[key] = draw(design, log)
    return _drawn[key]


def draw(design, log=None):
    block = ota_schematic(design)
    groups = {key: Group(key, members) for key, members in groups_of(block).items()}
    missing = [name for _, name, _ in ROWS_FLAT if name not in groups]
    extra = [key for key in groups if key not in {name for _, name, _ in ROWS_FLAT}]
    if missing or extra:
        raise ParameterError(f"ota layout rows and groups differ: missing {missing}, not placed {extra}")
    positions = place(groups)

    # parts and their pins where they stand
    shapes = Shapes()
    pins = []
    for key, group in groups.items():
        dx, dy = positions[key]
        shapes.add(group.shapes, dx, dy, labels=False)
        for net, layer, rect, name in group.pins:
            pins.append(Pin(net, layer, rect.moved(dx, dy), name))
    box = shapes.bbox()

    # supply straps above and below
    top = Rect(box.x0 - MARGIN, box.y1 + MARGIN, box.x1 + MARGIN, box.y1 + MARGIN + STRAP)
    bottom = Rect(box.x0 - MARGIN, box.y0 - MARGIN - STRAP, box.x1 + MARGIN, box.y0 - MARGIN)
    area = top.union(bottom)

    # reach every pin, signals first and nearest the axis first; a pin that finds no room
    # goes to the front and the access starts again, so that it chooses before its neighbours
    def make_router():
        router = Router(area, shapes.paints)
        router.strap("vdd", top)
        router.strap("vss", bottom)
        return router

    order = sorted(pins, key=lambda pin: (pin.net in SUPPLIES, abs(pin.rect.center_x)))
    router, order = reach_all(make_router, order, ACCESS_ATTEMPTS, log)
    # route the nets; a net that finds no path goes to the front and routing starts again
    nets = [net for net in dict.fromkeys(pin.net for pin in order if pin.net not in SUPPLIES)] + list(SUPPLIES)
    router.route_all(nets, ROUTE_STEPS, log)
    router.fix_vias()
    router.fill_notches()

    shapes.add(router.shapes)
    # ports on each net's first stack
    for net in block.pins:
        if net in SUPPLIES:
            shapes.label(net, "metal4", top if net == "vdd" else bottom)
            continue
        terminals = router.nets[net].terminals
        layer, i, j = terminals[0]
        x, y = router.point(i, j)
        shapes.label(net, "metal4", Rect(x - 150, y - 150, x + 150, y + 150))
    # internal nets that the own checks name
    label_terminals(shapes, router, LABELLED)
    label_inner(shapes, groups, positions)
    primitives = block.primitives
    return Cell("ota", block.pins, shapes, blocks=block.blocks, primitives=primitives)
