# Parasitic symmetry check

import re
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, localcontext
from pathlib import Path

from . import report as reporting
from .report import CheckError

ENTRY_KEYS = {"cell", "swap", "limit_percent", "floor_ff"}
OPTIONAL_KEYS = {"miss"}

# SPICE reads scale letters in any case, so "M" is milli and only "meg" is mega.
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)

# Sums of a few hundred extracted values stay exact at this precision.
PRECISION = 60


# Symmetry list

@dataclass(frozen=True)
class Entry:
    cell: str
    swap: tuple
    limit_percent: Decimal
    floor_ff: Decimal
    miss: str = ""

    def mirror(self, net):
        for first, second in self.swap:
            if net == first:
                return second
            if net == second:
                return first
        return net

    def describe(self):
        pairs = " ".join(f"{first}<->{second}" for first, second in self.swap)
        return f"swap {pairs}, limit {self.limit_percent} %, floor {self.floor_ff} fF"


def _swap(value, where):
    if not isinstance(value, list) or not value:
        raise CheckError(f"{where}: 'swap' must be a non-empty list of net pairs")
    pairs = []
    seen = set()
    for item in value:
        if (not isinstance(item, list) or len(item) != 2
                or not all(isinstance(name, str) and name.strip() == name and name for name in item)):
            raise CheckError(f"{where}: swap entry {item!r} is not a pair of net names")
        if item[0] == item[1]:
            raise CheckError(f"{where}: swap entry {item!r} pairs a net with itself")

        # Keep the map one-to-one
        for name in item:
            if name in seen:
                raise CheckError(f"{where}: net {name} appears in more than one swap pair")
            seen.add(name)
        pairs.append((item[0], item[1]))
    return tuple(pairs)


def _limit(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
        raise CheckError(f"{where}: '{key}' must be a number")
    value = Decimal(value)
    if not value.is_finite():
        raise CheckError(f"{where}: '{key}' must be finite")
    if value < 0:
        raise CheckError(f"{where}: '{key}' must not be negative")
    return value


def load_list(path):
    """Read and validate a symmetry list; return its entries by cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"symmetry list {path} not found")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"), parse_float=Decimal)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise CheckError(f"symmetry list {path} is not valid TOML: {exc}") from exc

    unknown = sorted(set(data) - {"symmetry"})
    if unknown:
        raise CheckError(f"{path}: unknown key {', '.join(unknown)}")
    entries = data.get("symmetry", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{path}: 'symmetry' must be an array of tables ([[symmetry]])")

    by_cell = {}
    for index, entry in enumerate(entries):
        where = f"{path}: symmetry #{index + 1}"

        # Check the keys
        unknown = sorted(set(entry) - ENTRY_KEYS - OPTIONAL_KEYS)
        if unknown:
            raise CheckError(f"{where}: unknown key {', '.join(unknown)}")
        missing = sorted(ENTRY_KEYS - set(entry))
        if missing:
            raise CheckError(f"{where}: missing key {', '.join(missing)}")

        # Check the values
        cell = entry["cell"]
        if not isinstance(cell, str) or not cell:
            raise CheckError(f"{where}: 'cell' must be a non-empty string")
        if cell in by_cell:
            raise CheckError(f"{path}: cell {cell} listed twice")
        miss = entry.get("miss", "")
        if "miss" in entry and (not isinstance(miss, str) or not miss.strip()):
            raise CheckError(f"{where}: 'miss' must give the reason as text")
        by_cell[cell] = Entry(
            cell,
            _swap(entry["swap"], where),
            _limit(entry, "limit_percent", where),
            _limit(entry, "floor_ff", where),
            miss,
        )
    return by_cell


# Netlist

def parse_value(text):
    """A SPICE number with an optional scale letter, exactly, as a Decimal."""
    match = VALUE.fullmatch(text)
    if match is None:
        raise ValueError(f"'{text}' is not a SPICE number")
    number, scale = match.groups()
    return Decimal(number).scaleb(SCALES[scale.lower()] if scale else 0)


@dataclass
class Netlist:
    cell: str
    path: Path
    ports: tuple
    capacitance_ff: dict
    capacitors: int
    devices: int
    nets: set

    def between(self, first, second):
        return self.capacitance_ff.get(tuple(sorted((first, second))), Decimal(0))


def _statements(path):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise CheckError(f"netlist {path} cannot be read: {exc}") from exc

    # Join continuation lines
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise CheckError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1].extend(line[1:].split())
        else:
            statements.append((number, line.split()))
    return statements


def net_of(node):
    """The net of a node: with wire resistance extracted, a net's other pieces are NET__*."""
    return node.split("__", 1)[0] if "__" in node.strip("_") else node


def _add_capacitor(netlist, where, tokens):
    if len(tokens) != 4:
        raise CheckError(f"{where}: capacitor {tokens[0]} has {len(tokens)} fields, "
                         f"expected name, two nets and a value")
    name, first, second, value = tokens
    if value[:2].lower() == "c=":
        value = value[2:]
    try:
        farads = parse_value(value)
    except ValueError as exc:
        raise CheckError(f"{where}: capacitor {name}: {exc}") from exc
    if farads < 0:
        raise CheckError(f"{where}: capacitor {name} has a negative value {value}")
    if first == second:
        raise CheckError(f"{where}: capacitor {name} has both ends on net {first}")

    # Skip a capacitor between two pieces of one net, and sum the rest by unordered pair
    first, second = net_of(first), net_of(second)
    if first == second:
        return
    key = tuple(sorted((first, second)))
    netlist.capacitance_ff[key] = netlist.capacitance_ff.get(key, Decimal(0)) + farads.scaleb(15)
    netlist.capacitors += 1
    netlist.nets.update(key)


def _add_device(netlist, tokens):
    # Nodes run up to the model or value, which is the last field without '='.
    plain = [index for index, token in enumerate(tokens) if "=" not in token]
    netlist.nets.update(net_of(node) for node in tokens[1:plain[-1]])
    netlist.devices += 1


def read_netlist(path, cell):
    """Capacitance between net pairs, in fF, of one subcircuit of a flat netlist."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} not found")

    netlist = None
    inside = None
    with localcontext() as context:
        context.prec = PRECISION
        for number, tokens in _statements(path):
            where = f"{path}:{number}"
            card = tokens[0].lower()

            # Track subcircuit frames
            if card == ".subckt":
                if len(tokens) < 2:
                    raise CheckError(f"{where}: .subckt without a name")
                if inside is not None:
                    raise CheckError(f"{where}: .subckt {tokens[1]} inside .subckt {inside}; "
                                     f"the netlist must be flat")
                inside = tokens[1]
                if inside == cell:
                    if netlist is not None:
                        raise CheckError(f"{where}: subcircuit {cell} defined twice")
                    ports = tuple(token for token in tokens[2:] if "=" not in token)
                    netlist = Netlist(cell, path, ports, {}, 0, 0, set())
                continue
            if card == ".ends":
                inside = None
                continue
            if inside != cell or card.startswith("."):
                continue

            # Sort capacitors from devices
            if card.startswith("c"):
                _add_capacitor(netlist, where, tokens)
            else:
                _add_device(netlist, tokens)

    if netlist is None:
        raise CheckError(f"subcircuit {cell} not found in {path}")
    if inside == cell:
        raise CheckError(f"subcircuit {cell} in {path} has no .ends")
    return netlist


# Report

@dataclass
class CoupleResult:
    first: str
    second: str
    first_ff: float
    second_ff: float
    difference_ff: float
    allowed_ff: float
    percent: float
    ok: bool

    @property
    def name(self):
        return f"{self.first} ~ {self.second}"


@dataclass
class Report(reporting.Report):
    couples: list = field(default_factory=list)
    worst_percent: float = None
    worst_couple: str = None
    missed: bool = False
    title = "SYMMETRY CHECK"

    # A cell listed as a known miss reads MISS, not FAIL, while it still fails.
    @property
    def status(self):
        status = super().status
        return "MISS" if status == "FAIL" and self.missed else status

    @property
    def exit_code(self):
        return {"PASS": 0, "MISS": 0, "FAIL": 1, "ERROR": 2}[self.status]

    def couple(self, first, second):
        for result in self.couples:
            if {result.first, result.second} == {first, second}:
                return result
        return None


# Comparison

def mirrored_couples(netlist, entry):
    """Each net pair that the swap map moves, with its image, once per couple."""
    couples = {}
    for pair in sorted(netlist.capacitance_ff):
        image = tuple(sorted(entry.mirror(net) for net in pair))
        if image == pair:
            continue
        first = min(pair, image)
        # Write the partner net by net, so the mirror reads straight across.
        second = tuple(entry.mirror(net) for net in first)
        couples.setdefault(first, second)
    return sorted(couples.items())


def compare(netlist, entry, first, second):
    with localcontext() as context:
        context.prec = PRECISION
        first_ff = netlist.between(*first)
        second_ff = netlist.between(*second)
        larger = max(first_ff, second_ff)
        difference = abs(first_ff - second_ff)
        allowed = max(entry.limit_percent / 100 * larger, entry.floor_ff)
        ratio = difference / larger * 100 if larger > 0 else Decimal(0)
        ok = difference <= allowed
        if allowed > 0:
            margin = difference / allowed
        else:
            margin = Decimal("Infinity") if difference > 0 else Decimal(0)
    result = CoupleResult("-".join(first), "-".join(second), float(first_ff), float(second_ff),
                          float(difference), float(allowed), float(ratio), ok)
    return result, margin


def run_checks(report, netlist_path, cell, list_path):
    """Fill the report; raise CheckError when the check cannot run."""
    report.say(f"symmetry check {cell} in {netlist_path} against {list_path}")

    # Find the cell's entry
    entries = load_list(list_path)
    entry = entries.get(cell)
    if entry is None:
        raise CheckError(f"no symmetry entry for cell {cell} in {list_path}")
    report.say(f"symmetry {cell} {entry.describe()}")

    # Read the subcircuit
    netlist = read_netlist(netlist_path, cell)
    report.say(f"read {cell}: {netlist.capacitors} capacitors, {netlist.devices} devices, "
               f"{len(netlist.nets)} nets, {len(netlist.capacitance_ff)} net pairs")

    # Confirm every swapped net exists
    names = [name for pair in entry.swap for name in pair]
    absent = [name for name in names if name not in netlist.nets]
    if absent:
        raise CheckError(f"swap net {', '.join(absent)} on no capacitor or device of {cell}")

    # Compare each couple
    couples = mirrored_couples(netlist, entry)
    if not couples:
        raise CheckError(f"no capacitor of {cell} couples a swapped net to another net; "
                         f"was the cell extracted without parasitics?")
    worst = None
    for first, second in couples:
        result, margin = compare(netlist, entry, first, second)
        report.couples.append(result)
        report.verdict(f"symmetry {cell} {result.first} {result.first_ff:.3f} fF ~ "
                       f"{result.second} {result.second_ff:.3f} fF {result.percent:.2f} %", result.ok)
        # Rank by the share of the allowed difference, so that the worst couple
        # named is the one nearest to failing, floor included.
        if worst is None or margin > worst[0]:
            worst = (margin, result)

    # Hold a listed miss to the list
    if entry.miss and report.failures:
        report.missed = True
        report.say(f"listed miss: {entry.miss}")
    elif entry.miss:
        report.verdict(f"symmetry {cell} is listed as a miss but passes; remove its miss", False)

    # Close the report
    report.worst_percent, report.worst_couple = worst[1].percent, worst[1].name
    report.say(f"worst symmetry mismatch {report.worst_percent:.2f} % ({report.worst_couple}), "
               f"{float(worst[0]) * 100:.0f} % of its allowed difference")
    report.close()
    return report


def check_cell(netlist_path, cell, list_path, log=None):
    """Check one cell; return the Report, or raise CheckError carrying it."""
    return reporting.run(Report(cell=cell, log=log), run_checks, Path(netlist_path), cell, Path(list_path))


def main(argv=None):
    return reporting.command(argv, "python3 -m tutbrick.check.symmetry",
                             "Compare the wiring capacitance of mirrored nets in one extracted cell.",
                             "netlist", "extracted netlist (SPICE)", Report, run_checks)


if __name__ == "__main__":
    sys.exit(main())
