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
NSDM = (93, 44)
PSDM = (94, 20)

# Magic writes port boxes on xx/16; they conduct like the drawing layer.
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
}

# Poly and diff meet only through licon; a gate does not join them.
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
]

# Magic puts port labels on xx/16 and plain labels on xx/5.
LABELS = {
    "poly": [(66, 5), (66, 16)],
    "li": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
    "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)],
}

RING_LAYERS = ("tap", "li", "met1")
RING_IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}
GROUP_KEYS = {"cell", "name", "nets"}
RING_KEYS = {"cell", "name", "net", "kind", "encloses"}


# List entries

@dataclass(frozen=True)
class Group:
    cell: str
    name: str
    nets: tuple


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


def _entries(data, kind, keys, path):
    entries = data.get(kind, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{path}: '{kind}' must be an array of tables ([[{kind}]])")
    for index, entry in enumerate(entries):
        where = f"{path}: {kind} #{index + 1}"
        unknown = sorted(set(entry) - keys)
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
    for where, entry in _entries(data, "group", GROUP_KEYS, path):
        nets = _names(entry, "nets", where)
        if len(nets) < 2:
            raise CheckError(f"{where}: a group needs at least two nets")
        groups.append(Group(_text(entry, "cell", where), _text(entry, "name", where), nets))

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


# Gate-area moments

@dataclass(frozen=True)
class Moments:
    """Area and doubled first moments of a region, exact, in database units."""

    area: int
    mx2: int
    my2: int

    def coincides(self, other):
        return (self.mx2 * other.area == other.mx2 * self.area
                and self.my2 * other.area == other.my2 * self.area)


def gate_moments(region):
    area = mx2 = my2 = 0
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area2() == 0:
                continue
            if not piece.is_box():
                raise CheckError(f"gate region near {box} is not Manhattan")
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

        # Trace conductors
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name, specs in CONDUCTORS.items():
            regions = [self.l2n.make_polygon_layer(layout.layer(*spec), f"{name}_{spec[0]}_{spec[1]}")
                       for spec in specs]
            for region in regions:
                self.l2n.connect(region)
            for region in regions[1:]:
                self.l2n.connect(regions[0], region)
            self.layers[name] = regions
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
        if circuit is not None:
            for net in circuit.each_net():
                self.net_count += 1
                for label in self._labels_of(net):
                    self.nets_by_label.setdefault(label, []).append(net)

        # Collect unconnected layers
        self.diff = self._flat(layout, cell, DIFF)
        self.nwell = self._flat(layout, cell, NWELL)
        self.implants = {"nsdm": self._flat(layout, cell, NSDM), "psdm": self._flat(layout, cell, PSDM)}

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


# Report

def format_nm(value):
    if value != 0 and abs(value) < 0.0005:
        return f"{value:.3g}"
    return f"{value:.3f}"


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
class RingResult:
    ring: str
    layer: str
    status: str
    ok: bool


@dataclass
class Report(reporting.Report):
    centroids: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    worst_offset_nm: float = None
    worst_group: str = None
    title = "LAYOUT CHECK"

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


def _check_group(report, nets, group):
    moments = {}
    for net in group.nets:
        gates = nets.gates(net)
        if gates.is_empty():
            raise CheckError(f"group {group.name}: net {net} has no gate area")
        moments[net] = gate_moments(gates)
        area_um2 = float(Fraction(moments[net].area) * (nets.nm_per_dbu / 1000) ** 2)
        report.say(f"gates {group.name} {net} {gates.count()} regions {area_um2:.4f} um2")

    worst = 0.0
    for first, second in itertools.combinations(group.nets, 2):
        ok = moments[first].coincides(moments[second])
        dx, dy, offset = centroid_shift(moments[first], moments[second], nets.nm_per_dbu)
        report.centroids.append(CentroidResult(group.name, first, second, dx, dy, offset, ok))
        report.verdict(f"centroid {group.name} {first}~{second} offset {format_nm(offset)} nm", ok)
        worst = max(worst, offset)
    return worst


def _enclosing_loop(loops, gates, encloses):
    """First loop whose holes hold all listed gates, else the nets it leaves out.

    The holes are taken together, so a strap of the ring's own net across the
    inside, which splits the hole, still counts as one closed ring.
    """
    best_missing = list(encloses)
    for loop in loops:
        holes = db.Region()
        for index in range(loop.holes()):
            holes.insert(db.Polygon(list(loop.each_point_hole(index))))
        missing = [name for name in encloses if not (gates[name] - holes).is_empty()]
        if not missing:
            return loop, []
        if len(missing) < len(best_missing):
            best_missing = missing
    return None, best_missing


def _check_ring(report, nets, ring):
    gates = {}
    for name in ring.encloses:
        gates[name] = nets.gates(name)
        if gates[name].is_empty():
            raise CheckError(f"ring {ring.name}: net {name} has no gate area")

    tap_loop = None
    for layer in RING_LAYERS:
        shapes = nets.shapes(ring.net, layer)
        if shapes.is_empty():
            status, ok = "absent", False
        else:
            loops = [polygon for polygon in shapes.each() if polygon.holes() > 0]
            loop, missing = _enclosing_loop(loops, gates, ring.encloses)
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
        names.extend(group.nets)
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
        offset = _check_group(report, nets, group)
        if report.worst_group is None or offset > report.worst_offset_nm:
            report.worst_offset_nm, report.worst_group = offset, group.name

    for ring in checks.rings:
        _check_ring(report, nets, ring)

    # Close the report
    if report.worst_group is None:
        report.say("worst centroid offset none (no group listed)")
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
