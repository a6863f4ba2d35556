# Matched-device and guard-ring layout check

import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from . import report as reporting
from .report import CheckError

# sky130 layers
NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
POLYRES = (66, 13)
NSDM = (93, 44)
PSDM = (94, 20)

# Magic writes port boxes on xx/16; they conduct like the drawing layer.
# Diffusion conducts only as source and drain, cut at the gates, poly is cut
# at the resistor bodies, and via3 is split at the MIM top plates (see CellNets).
CONDUCTORS = {
    "diff": [(65, 20)],
    "tap": [(65, 44)],
    "poly": [(66, 20), (66, 16)],
    "licon": [(66, 44)],
    "li": [(67, 20), (67, 16)],
    "mcon": [(67, 44)],
    "met1": [(68, 20), (68, 16)],
    "via": [(68, 44)],
    "met2": [(69, 20), (69, 16)],
    "via2": [(69, 44)],
    "met3": [(70, 20), (70, 16)],
    "capm": [(89, 44)],
    "via3": [(70, 44)],
    "met4": [(71, 20), (71, 16)],
}

# Poly and diff meet only through licon; a gate does not join them. A via3
# cut over capm contacts the top plate, any other cut contacts metal 3.
CONNECTIONS = [
    ("diff", "licon"),
    ("tap", "licon"),
    ("poly", "licon"),
    ("licon", "li"),
    ("li", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("via3_top", "capm"),
    ("via3_top", "met4"),
    ("via3_bottom", "met3"),
    ("via3_bottom", "met4"),
]

# Magic puts port labels on xx/16 and plain labels on xx/5.
LABELS = {
    "poly": [(66, 5), (66, 16)],
    "li": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
    "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)],
    "met4": [(71, 5), (71, 16)],
}

# Device regions a group can match: report noun and what an empty net lacks
KINDS = {
    "gate": ("gates", "gate area"),
    "channel": ("channels", "channel beside its source or drain"),
    "resistor": ("resistors", "resistor body (66/13)"),
    "mim": ("plates", "MIM top plate (89/44)"),
}

# A mirrored group holds two members as mirror images about x = 0, not to one centroid.
MIRRORED = "mirrored"
GROUP_KINDS = (*KINDS, MIRRORED)
TERMINAL_KINDS = ("channel", MIRRORED)

RING_LAYERS = ("tap", "li", "met1")
RING_IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}
GROUP_KEYS = {"cell", "name"}
TERMINAL_KEYS = {"gate", "gates", "drain", "drains"}
GROUP_OPTIONAL_KEYS = {"nets", "kind", "ratio", "miss"} | TERMINAL_KEYS
RING_KEYS = {"cell", "name", "net", "kind", "encloses"}


# List entries

@dataclass(frozen=True)
class Member:
    """One device of a group: a net, or the channels of a gate net beside a drain net."""

    net: str = None
    gate: str = None
    drain: str = None

    @property
    def name(self):
        return self.net or f"{self.gate}/{self.drain}"

    @property
    def labels(self):
        return (self.net,) if self.net else (self.gate, self.drain)


@dataclass(frozen=True)
class Group:
    cell: str
    name: str
    members: tuple
    kind: str = "gate"
    ratio: tuple = None
    miss: str = ""

    @property
    def nets(self):
        return tuple(member.name for member in self.members)

    @property
    def weights(self):
        return self.ratio or (1,) * len(self.members)


@dataclass(frozen=True)
class Ring:
    cell: str
    name: str
    net: str
    kind: str
    encloses: tuple


@dataclass
class CheckList:
    groups: list
    rings: list

    def for_cell(self, cell):
        return CheckList(
            [group for group in self.groups if group.cell == cell],
            [ring for ring in self.rings if ring.cell == cell],
        )

    def is_empty(self):
        return not self.groups and not self.rings


def _text(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise CheckError(f"{where}: '{key}' must be a non-empty string")
    return value


def _names(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise CheckError(f"{where}: '{key}' must be a list of net names")
    if len(set(value)) != len(value):
        raise CheckError(f"{where}: '{key}' names a net twice")
    return tuple(value)


def _ratio(entry, members, where):
    value = entry["ratio"]
    if (not isinstance(value, list) or len(value) != len(members)
            or not all(isinstance(item, int) and not isinstance(item, bool) and item > 0 for item in value)):
        raise CheckError(f"{where}: 'ratio' must be a list of {len(members)} positive whole numbers, one per member")
    return tuple(value)


def _terminal(entry, single, plural, where):
    """One net for every member (a text) or one net each (a list), as the entry gives it."""
    if single in entry and plural in entry:
        raise CheckError(f"{where}: give '{single}' or '{plural}', not both")
    if single in entry:
        return _text(entry, single, where)
    if plural in entry:
        return _names(entry, plural, where)
    raise CheckError(f"{where}: a group named by terminals needs '{single}' or '{plural}'")


def _members(entry, where):
    terminals = sorted(TERMINAL_KEYS & set(entry))
    if "nets" in entry and terminals:
        raise CheckError(f"{where}: give 'nets' or the terminals ({', '.join(terminals)}), not both")
    if "nets" in entry:
        nets = _names(entry, "nets", where)
        if len(nets) < 2:
            raise CheckError(f"{where}: a group needs at least two nets")
        return tuple(Member(net=net) for net in nets), False
    if not terminals:
        raise CheckError(f"{where}: missing key nets, or the terminals gate or gates and drain or drains")

    # Pair gates with drains
    gates = _terminal(entry, "gate", "gates", where)
    drains = _terminal(entry, "drain", "drains", where)
    lists = [value for value in (gates, drains) if isinstance(value, tuple)]
    if not lists:
        raise CheckError(f"{where}: a group named by terminals needs 'gates' or 'drains' as a list")
    count = len(lists[0])
    if any(len(value) != count for value in lists):
        raise CheckError(f"{where}: 'gates' and 'drains' must name as many nets as each other")
    if count < 2:
        raise CheckError(f"{where}: a group needs at least two members")
    gates = gates if isinstance(gates, tuple) else (gates,) * count
    drains = drains if isinstance(drains, tuple) else (drains,) * count
    return tuple(Member(gate=gate, drain=drain) for gate, drain in zip(gates, drains)), True


def _group(entry, where):
    members, by_terminals = _members(entry, where)
    kind = entry.get("kind", "channel" if by_terminals else "gate")
    if kind not in GROUP_KINDS:
        raise CheckError(f"{where}: kind {kind!r} is not one of {', '.join(GROUP_KINDS)}")
    if by_terminals and kind not in TERMINAL_KINDS:
        raise CheckError(f"{where}: a group named by terminals takes kind {' or '.join(TERMINAL_KINDS)}, "
                         f"not {kind!r}")
    if kind == MIRRORED and len(members) != 2:
        raise CheckError(f"{where}: a mirrored group holds exactly two members")
    if kind == MIRRORED and "ratio" in entry:
        raise CheckError(f"{where}: 'ratio' does not apply to a mirrored group")
    ratio = _ratio(entry, members, where) if "ratio" in entry else None
    miss = entry.get("miss", "")
    if "miss" in entry and (not isinstance(miss, str) or not miss.strip()):
        raise CheckError(f"{where}: 'miss' must give the reason as text")
    return Group(_text(entry, "cell", where), _text(entry, "name", where), members, kind, ratio, miss)


def _entries(data, kind, keys, path, optional=frozenset()):
    entries = data.get(kind, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{path}: '{kind}' must be an array of tables ([[{kind}]])")
    for index, entry in enumerate(entries):
        where = f"{path}: {kind} #{index + 1}"
        unknown = sorted(set(entry) - keys - optional)
        if unknown:
            raise CheckError(f"{where}: unknown key {', '.join(unknown)}")
        missing = sorted(keys - set(entry))
        if missing:
            raise CheckError(f"{where}: missing key {', '.join(missing)}")
        yield where, entry


def load_list(path):
    """Read and validate a check list; raise CheckError on any fault in it."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"check list {path} not found")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise CheckError(f"check list {path} is not valid TOML: {exc}") from exc

    unknown = sorted(set(data) - {"group", "ring"})
    if unknown:
        raise CheckError(f"{path}: unknown key {', '.join(unknown)}")

    # Parse groups
    groups = []
    for where, entry in _entries(data, "group", GROUP_KEYS, path, GROUP_OPTIONAL_KEYS):
        groups.append(_group(entry, where))

    # Parse rings
    rings = []
    for where, entry in _entries(data, "ring", RING_KEYS, path):
        kind = _text(entry, "kind", where)
        if kind not in RING_IMPLANTS:
            raise CheckError(f"{where}: kind '{kind}' is neither ptap nor ntap")
        rings.append(Ring(
            _text(entry, "cell", where),
            _text(entry, "name", where),
            _text(entry, "net", where),
            kind,
            _names(entry, "encloses", where),
        ))

    # Reject repeated names within a cell
    for kind, entries in (("group", groups), ("ring", rings)):
        seen = set()
        for entry in entries:
            if (entry.cell, entry.name) in seen:
                raise CheckError(f"{path}: {kind} {entry.name} listed twice for cell {entry.cell}")
            seen.add((entry.cell, entry.name))

    return CheckList(groups, rings)


# Area moments

@dataclass(frozen=True)
class Moments:
    """Area and doubled first moments of a region, exact, in database units."""

    area: int
    mx2: int
    my2: int

    def coincides(self, other):
        return (self.mx2 * other.area == other.mx2 * self.area
                and self.my2 * other.area == other.my2 * self.area)


def area_moments(region):
    area = mx2 = my2 = 0
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area2() == 0:
                continue
            if not piece.is_box():
                raise CheckError(f"device region near {box} is not Manhattan")
            size = box.width() * box.height()
            area += size
            mx2 += size * (box.left + box.right)
            my2 += size * (box.bottom + box.top)
    return Moments(area, mx2, my2)


def centroid_shift(first, second, nm_per_dbu):
    """Vector from the first centroid to the second, and its length, in nm."""
    dx = (Fraction(second.mx2, 2 * second.area) - Fraction(first.mx2, 2 * first.area)) * nm_per_dbu
    dy = (Fraction(second.my2, 2 * second.area) - Fraction(first.my2, 2 * first.area)) * nm_per_dbu
    return float(dx), float(dy), math.sqrt(float(dx * dx + dy * dy))


# Connectivity

class CellNets:
    """Nets of one flattened cell, traced from its own shapes and labels."""

    def __init__(self, gds_path, cell_name):
        gds_path = Path(gds_path)
        if not gds_path.is_file():
            raise CheckError(f"GDS {gds_path} not found")
        layout = db.Layout()
        try:
            layout.read(str(gds_path))
        except RuntimeError as exc:
            raise CheckError(f"GDS {gds_path} cannot be read: {exc}") from exc
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"cell {cell_name} not found in {gds_path}")

        # Flatten into the top circuit
        cell.flatten(-1, True)
        self.cell_name = cell_name
        self.dbu = layout.dbu
        self.nm_per_dbu = Fraction(repr(layout.dbu)) * 1000

        # Read conductors
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name, specs in CONDUCTORS.items():
            self.layers[name] = [self.l2n.make_polygon_layer(layout.layer(*spec), f"{name}_{spec[0]}_{spec[1]}")
                                 for spec in specs]

        # Cut diffusion at the gates, so that source and drain are apart
        poly = self.layers["poly"][0] + self.layers["poly"][1]
        source_drain = self.layers["diff"][0] - poly
        self.l2n.register(source_drain, "source_drain")
        self.layers["diff"] = [source_drain]

        # Cut poly at the resistor bodies, so that each head is on its terminal's net
        heads = poly - self.l2n.make_polygon_layer(layout.layer(*POLYRES), "polyres")
        self.l2n.register(heads, "poly_heads")
        self.layers["poly"] = [heads]

        # Split via3 into top-plate contacts and metal 3 vias
        via3, capm = self.layers.pop("via3")[0], self.layers["capm"][0]
        self.layers["via3_top"] = [via3.interacting(capm)]
        self.layers["via3_bottom"] = [via3.not_interacting(capm)]
        self.l2n.register(self.layers["via3_top"][0], "via3_top")
        self.l2n.register(self.layers["via3_bottom"][0], "via3_bottom")

        # Trace conductors
        for name, regions in self.layers.items():
            for region in regions:
                self.l2n.connect(region)
            for region in regions[1:]:
                self.l2n.connect(regions[0], region)
        for lower, upper in CONNECTIONS:
            for region_a in self.layers[lower]:
                for region_b in self.layers[upper]:
                    self.l2n.connect(region_a, region_b)

        # Attach labels
        self.texts = []
        for name, specs in LABELS.items():
            for spec in specs:
                texts = self.l2n.make_text_layer(layout.layer(*spec), f"{name}_label_{spec[0]}_{spec[1]}")
                for region in self.layers[name]:
                    self.l2n.connect(region, texts)
                self.texts.append(texts)
        self.l2n.extract_netlist()

        # Index nets by label
        self.nets_by_label = {}
        self.net_count = 0
        circuit = self.l2n.netlist().circuit_by_name(cell_name)
        every_net = list(circuit.each_net()) if circuit is not None else []
        for net in every_net:
            self.net_count += 1
            for label in self._labels_of(net):
                self.nets_by_label.setdefault(label, []).append(net)
        self.labelled_ids = {net.cluster_id for nets in self.nets_by_label.values() for net in nets}

        # Collect unconnected layers
        self.diff = self._flat(layout, cell, DIFF)
        self.gate_area = (self._flat(layout, cell, POLY) & self.diff).merged()
        self.polyres = self._flat(layout, cell, POLYRES)
        self.nwell = self._flat(layout, cell, NWELL)
        self.implants = {"nsdm": self._flat(layout, cell, NSDM), "psdm": self._flat(layout, cell, PSDM)}

        # Find the nets at the heads of each resistor body
        drawn_poly = db.Region()
        for spec in CONDUCTORS["poly"]:
            drawn_poly += self._flat(layout, cell, spec)
        self.bodies = list((drawn_poly & self.polyres).merged().each())
        body_edges = [db.Region(body).edges() for body in self.bodies]
        self.body_nets = [set() for _ in self.bodies]
        self.bodies_of = {}
        for net in every_net:
            edges = self.l2n.shapes_of_net(net, heads, True).merged().edges()
            if edges.is_empty():
                continue
            for index, outline in enumerate(body_edges):
                if not (outline & edges).is_empty():
                    self.body_nets[index].add(net.cluster_id)
                    self.bodies_of.setdefault(net.cluster_id, []).append(index)

    @staticmethod
    def _flat(layout, cell, spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()

    def _labels_of(self, net):
        shapes = db.Shapes()
        for texts in self.texts:
            self.l2n.shapes_of_net(net, texts, True, shapes)
        return {shape.text_string for shape in shapes.each() if shape.is_text()}

    def nets_of(self, label):
        """Every separately traced piece that carries this label."""
        nets = self.nets_by_label.get(label)
        if not nets:
            raise CheckError(f"net {label} has no label on a conductor in cell {self.cell_name}")
        return nets

    def net_ids(self, label):
        return {net.cluster_id for net in self.nets_of(label)}

    def shapes(self, label, layer):
        region = db.Region()
        for net in self.nets_of(label):
            for layer_region in self.layers[layer]:
                region += self.l2n.shapes_of_net(net, layer_region, True)
        return region.merged()

    def gates(self, label):
        return (self.shapes(label, "poly") & self.diff).merged()

    def channels(self, label):
        return self.gate_area.interacting(self.shapes(label, "diff"))

    def resistors(self, label):
        """Bodies reached from the net through resistor bodies and unlabelled links.

        A label at either end of a series group thus finds the whole group, and
        the walk stops at every other labelled net.
        """
        seen = set(self.net_ids(label))
        waiting, found = list(seen), set()
        while waiting:
            for index in self.bodies_of.get(waiting.pop(), ()):
                found.add(index)
                for other in self.body_nets[index] - seen:
                    seen.add(other)
                    if other not in self.labelled_ids:
                        waiting.append(other)
        region = db.Region()
        for index in found:
            region.insert(self.bodies[index])
        return region.merged()

    def terminal_channels(self, gate, drain):
        """Channels whose gate is on one net and whose source or drain is on the other."""
        return self.gates(gate).interacting(self.shapes(drain, "diff")).merged()

    def plates(self, label):
        return self.shapes(label, "capm")

    def devices(self, label, kind):
        finders = {"gate": self.gates, "channel": self.channels, "resistor": self.resistors, "mim": self.plates}
        return finders[kind](label)

    def member_devices(self, member, kind):
        """Device region of one member of a group, and its report noun."""
        if member.net is None:
            return self.terminal_channels(member.gate, member.drain), "channels"
        kind = "gate" if kind == MIRRORED else kind
        return self.devices(member.net, kind), KINDS[kind][0]

    def all_devices(self, label):
        """Every device region a ring can enclose, counted by kind."""
        region, counts = db.Region(), {}
        for kind in KINDS:
            found = self.devices(label, kind)
            if not found.is_empty():
                counts[KINDS[kind][0]] = found.count()
                region += found
        return region.merged(), counts


# Report

def format_nm(value):
    if value != 0 and abs(value) < 0.0005:
        return f"{value:.3g}"
    return f"{value:.3f}"


def format_um2(value):
    if value != 0 and abs(value) < 0.00005:
        return f"{value:.3g}"
    return f"{value:.4f}"


@dataclass
class CentroidResult:
    group: str
    first: str
    second: str
    dx_nm: float
    dy_nm: float
    offset_nm: float
    ok: bool


@dataclass
class MirrorResult(CentroidResult):
    unmatched_um2: float = 0.0


@dataclass
class RatioResult:
    group: str
    nets: tuple
    listed: tuple
    areas: tuple
    ok: bool


@dataclass
class RingResult:
    ring: str
    layer: str
    status: str
    ok: bool


@dataclass
class Report(reporting.Report):
    centroids: list = field(default_factory=list)
    mirrors: list = field(default_factory=list)
    ratios: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    excused: list = field(default_factory=list)
    worst_offset_nm: float = None
    worst_group: str = None
    title = "LAYOUT CHECK"

    # Failures that all belong to groups listed as misses read MISS, not FAIL.
    @property
    def status(self):
        status = super().status
        if status == "FAIL" and all(line in self.excused for line in self.failures):
            return "MISS"
        return status

    @property
    def exit_code(self):
        return {"PASS": 0, "MISS": 0, "FAIL": 1, "ERROR": 2}[self.status]

    def mirror_result(self, group):
        for result in self.mirrors:
            if result.group == group:
                return result
        return None

    def ratio_result(self, group):
        for result in self.ratios:
            if result.group == group:
                return result
        return None

    def ring_result(self, ring, layer):
        for result in self.rings:
            if result.ring == ring and result.layer == layer:
                return result
        return None


# Checks

def _check_shorts(report, nets, names):
    for first, second in itertools.combinations(names, 2):
        if nets.net_ids(first) & nets.net_ids(second):
            report.verdict(f"short {first}~{second} one net", False)


def _um2(nets, area):
    return float(Fraction(area) * (nets.nm_per_dbu / 1000) ** 2)


def _member_regions(report, nets, group):
    """Device region of every member, in list order; a member with none cannot be checked."""
    regions = {}
    for member in group.members:
        devices, noun = nets.member_devices(member, group.kind)
        if devices.is_empty():
            if member.net is None:
                raise CheckError(f"group {group.name}: no channel of gate {member.gate} beside drain {member.drain}")
            lack = KINDS["gate" if group.kind == MIRRORED else group.kind][1]
            raise CheckError(f"group {group.name}: net {member.net} has no {lack}")
        regions[member.name] = devices
        report.say(f"{noun} {group.name} {member.name} {devices.count()} regions "
                   f"{_um2(nets, area_moments(devices).area):.4f} um2")

    # A device counted for two members would pass as matched with itself.
    for first, second in itertools.combinations(group.nets, 2):
        shared = (regions[first] & regions[second]).merged()
        if not shared.is_empty():
            area = format_um2(_um2(nets, area_moments(shared).area))
            report.verdict(f"shared {group.name} {first}~{second} {area} um2", False)
    return regions


def _check_mirrored(report, nets, group):
    regions = _member_regions(report, nets, group)
    first, second = group.nets
    image = regions[first].transformed(db.Trans(db.Trans.M90))
    difference = (image ^ regions[second]).merged()
    ok = difference.is_empty()
    unmatched = _um2(nets, area_moments(difference).area)
    dx, dy, offset = centroid_shift(area_moments(image), area_moments(regions[second]), nets.nm_per_dbu)
    report.mirrors.append(MirrorResult(group.name, first, second, dx, dy, offset, ok, unmatched_um2=unmatched))
    report.verdict(f"mirror {group.name} {first}~{second} offset {format_nm(offset)} nm "
                   f"unmatched {format_um2(unmatched)} um2", ok)


def _check_group(report, nets, group):
    regions = _member_regions(report, nets, group)
    moments = {name: area_moments(region) for name, region in regions.items()}

    worst = 0.0
    for first, second in itertools.combinations(group.nets, 2):
        ok = moments[first].coincides(moments[second])
        dx, dy, offset = centroid_shift(moments[first], moments[second], nets.nm_per_dbu)
        report.centroids.append(CentroidResult(group.name, first, second, dx, dy, offset, ok))
        report.verdict(f"centroid {group.name} {first}~{second} offset {format_nm(offset)} nm", ok)
        worst = max(worst, offset)

    # Compare areas with the listed ratio
    weights = group.weights
    areas = tuple(moments[net].area for net in group.nets)
    ok = all(areas[first] * weights[second] == areas[second] * weights[first]
             for first, second in itertools.combinations(range(len(areas)), 2))
    drawn = ":".join(f"{float(Fraction(area * weights[0], areas[0])):.4f}" for area in areas)
    report.ratios.append(RatioResult(group.name, group.nets, weights, areas, ok))
    report.verdict(f"ratio {group.name} {':'.join(group.nets)} listed {':'.join(map(str, weights))} "
                   f"drawn {drawn}", ok)
    return worst


def _enclosing_loop(loops, devices, encloses):
    """First loop whose holes hold all listed devices, else the nets it leaves out.

    The holes are taken together, so a strap of the ring's own net across the
    inside, which splits the hole, still counts as one closed ring.
    """
    best_missing = list(encloses)
    for loop in loops:
        holes = db.Region()
        for index in range(loop.holes()):
            holes.insert(db.Polygon(list(loop.each_point_hole(index))))
        missing = [name for name in encloses if not (devices[name] - holes).is_empty()]
        if not missing:
            return loop, []
        if len(missing) < len(best_missing):
            best_missing = missing
    return None, best_missing


def _check_ring(report, nets, ring):
    devices = {}
    for name in ring.encloses:
        devices[name], counts = nets.all_devices(name)
        if devices[name].is_empty():
            raise CheckError(f"ring {ring.name}: net {name} has no gate, channel, resistor body or MIM plate")
        found = ", ".join(f"{count} {noun}" for noun, count in counts.items())
        report.say(f"ring {ring.name} encloses {name}: {found}")

    tap_loop = None
    for layer in RING_LAYERS:
        shapes = nets.shapes(ring.net, layer)
        if shapes.is_empty():
            status, ok = "absent", False
        else:
            loops = [polygon for polygon in shapes.each() if polygon.holes() > 0]
            loop, missing = _enclosing_loop(loops, devices, ring.encloses)
            if not loops:
                status, ok = "open", False
            elif loop is None:
                status, ok = f"closed, {','.join(missing)} not enclosed", False
            else:
                status, ok = "closed", True
                if layer == "tap":
                    tap_loop = loop
        report.rings.append(RingResult(ring.name, layer, status, ok))
        report.verdict(f"ring {ring.name} {layer} {status}", ok)

    # Check well and implant
    if tap_loop is None:
        report.say(f"ring {ring.name} kind {ring.kind} not checked, no closed tap loop")
        return
    loop = db.Region(tap_loop)
    if ring.kind == "ntap":
        ok = (loop - nets.nwell).is_empty()
        status = "inside nwell" if ok else "not inside nwell"
    else:
        ok = (loop & nets.nwell).is_empty()
        status = "outside nwell" if ok else "overlaps nwell"
    report.rings.append(RingResult(ring.name, "nwell", status, ok))
    report.verdict(f"ring {ring.name} tap {status}", ok)

    implant = RING_IMPLANTS[ring.kind]
    ok = (loop - nets.implants[implant]).is_empty()
    status = f"under {implant}" if ok else f"not under {implant}"
    report.rings.append(RingResult(ring.name, implant, status, ok))
    report.verdict(f"ring {ring.name} tap {status}", ok)


def run_checks(report, gds_path, cell, list_path):
    """Fill the report; raise CheckError when the check cannot run."""
    report.say(f"layout check {cell} in {gds_path} against {list_path}")
    checks = load_list(list_path).for_cell(cell)
    if checks.is_empty():
        raise CheckError(f"no group or ring listed for cell {cell} in {list_path}")
    report.say(f"listed {len(checks.groups)} groups and {len(checks.rings)} rings for {cell}")

    nets = CellNets(gds_path, cell)
    report.say(f"traced {nets.net_count} nets, {len(nets.nets_by_label)} labels, dbu {nets.dbu} um")

    # Resolve listed nets first
    names = []
    for group in checks.groups:
        for member in group.members:
            names.extend(member.labels)
    for ring in checks.rings:
        names.append(ring.net)
        names.extend(ring.encloses)
    names = list(dict.fromkeys(names))
    # A label on two unconnected pieces would hide an open, so it fails.
    for name in names:
        pieces = len(nets.nets_of(name))
        if pieces > 1:
            report.verdict(f"net {name} labelled on {pieces} separate pieces", False)
    _check_shorts(report, nets, names)

    for group in checks.groups:
        start = len(report.failures)
        if group.kind == MIRRORED:
            _check_mirrored(report, nets, group)
        else:
            offset = _check_group(report, nets, group)
            if report.worst_group is None or offset > report.worst_offset_nm:
                report.worst_offset_nm, report.worst_group = offset, group.name

        # Hold a listed miss to the list
        failed = report.failures[start:]
        if group.miss and failed:
            report.excused.extend(failed)
            report.say(f"group {group.name} listed miss: {group.miss}")
        elif group.miss:
            report.verdict(f"group {group.name} is listed as a miss but passes; remove its miss", False)

    for ring in checks.rings:
        _check_ring(report, nets, ring)

    # Close the report
    if report.worst_group is None:
        report.say("worst centroid offset none (no centroid group listed)")
    else:
        report.say(f"worst centroid offset {format_nm(report.worst_offset_nm)} nm (group {report.worst_group})")
    report.close()
    return report


def check_cell(gds_path, cell, list_path, log=None):
    """Check one cell; return the Report, or raise CheckError carrying it."""
    return reporting.run(Report(cell=cell, log=log), run_checks, Path(gds_path), cell, Path(list_path))


def main(argv=None):
    return reporting.command(argv, "python3 -m tutbrick.check.layout",
                             "Check centroid matching and guard rings of one cell in a GDS file.",
                             "gds", "GDS file", Report, run_checks)


if __name__ == "__main__":
    sys.exit(main())
