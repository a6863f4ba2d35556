# Routed rows of logic gates, and the clock generator's row

from dataclasses import dataclass

from .. import tech
from ..geometry import Rect, Shapes, square
from ..primitives.logic import Logic
from .assembly import Cell, placed as placed_rect

# Metal-2 tracks over a row of logic gates, with a via1 onto each pin column
ROW_TRACK = tech.VIA + 2 * tech.M2_ENCLOSE_VIA
ROW_TRACK_PITCH = ROW_TRACK + tech.M2_SPACE
RAILS = ("vdd", "vss")


def mirrored(shapes, width):
    """Shapes flipped left for right inside a cell width wide."""
    flipped = Shapes()
    for layer, rect in shapes.paints:
        flipped.paint(layer, placed_rect(rect, 0, width, True))
    for label in shapes.labels:
        flipped.label(label.text, label.layer, placed_rect(label.rect, 0, width, True), label.port)
    return flipped


@dataclass
class Placed:
    """One logic gate in a row: its instance name, primitive, nets, x and side."""

    instance: str
    gate: Logic
    nets: dict
    x: int = 0
    flipped: bool = False

    def column(self, pin):
        """The gate's metal-1 pin column where it stands in the row."""
        return placed_rect(self.gate.pin(pin).rect, self.x, self.gate.width, self.flipped)


def logic_row(placements):
    """Abut logic gates left to right in one row, each (instance, gate, nets, flipped).

    Returns the row's shapes, without the gates' labels, and the placed gates.
    """
    shapes = Shapes()
    placed = []
    x = 0
    for instance, gate, nets, flipped in placements:
        drawn = mirrored(gate.shapes, gate.width) if flipped else gate.shapes
        shapes.add(drawn, dx=x, labels=False)
        placed.append(Placed(instance, gate, nets, x, flipped))
        x += gate.width
    return shapes, placed


def track_levels(placed):
    """Via heights of the track levels that every pin column of a row can take, lowest first."""
    columns = [item.column(pin) for item in placed for pin in item.nets if pin not in RAILS]
    reach = tech.M1_ENCLOSE_VIA_END + tech.VIA // 2
    low = max(rect.y0 for rect in columns) + reach
    high = min(rect.y1 for rect in columns) - reach
    return list(range(low, high + 1, ROW_TRACK_PITCH))


def net_pins(placed):
    """Pin column centres of every signal net in a row, in row order."""
    pins = {}
    for item in placed:
        for pin, net in item.nets.items():
            if pin not in RAILS:
                pins.setdefault(net, []).append(item.column(pin).center_x)
    return pins


def track_span(xs):
    return min(xs) - tech.VIA_TO_M2_END, max(xs) + tech.VIA_TO_M2_END


def assign_tracks(pins, count, pairs=()):
    """A track level out of count for every net, with each pair of twin nets placed mirror-wise.

    A level's tracks seen mirrored left for right match the mirror level's,
    2 * middle - level, only if twins share the middle level or sit on a
    level and its mirror. So a pair shares the middle level where both fit,
    or else takes the nearest pair of mirror levels, the left net of the
    pair below. Other nets take the free level nearest the middle.
    """
    middle = count // 2
    taken = {level: [] for level in range(count)}
    levels = {}

    def free(level, span):
        x0, x1 = span
        return all(x1 + tech.M2_SPACE <= other0 or other1 + tech.M2_SPACE <= x0 for other0, other1 in taken[level])

    def place(net, level):
        levels[net] = level
        taken[level].append(track_span(pins[net]))

    # twins first, from the middle out
    for left, right in pairs:
        spans = [track_span(pins[left]), track_span(pins[right])]
        if spans[0][0] > spans[1][0]:
            left, right = right, left
            spans.reverse()
        middle_free = free(middle, spans[0]) and free(middle, spans[1])
        if middle_free and (spans[0][1] + tech.M2_SPACE <= spans[1][0]):
            place(left, middle)
            place(right, middle)
            continue
        for distance in range(1, middle + 1):
            low, high = middle - distance, middle + distance
            if high < count and free(low, spans[0]) and free(high, spans[1]):
                place(left, low)
                place(right, high)
                break
        else:
            raise ValueError(f"no pair of mirror levels is free for nets {left} and {right}")

    # the rest nearest the middle
    order = sorted(range(count), key=lambda level: (abs(level - middle), level))
    for net in pins:
        if net in levels:
            continue
        level = next((level for level in order if free(level, track_span(pins[net]))), None)
        if level is None:
            raise ValueError(f"no track level is free for net {net}")
        place(net, level)
    return levels


def route_row(shapes, placed, ports, pairs=()):
    """Join each signal net's pin columns along one metal-2 track and label it."""
    pins = net_pins(placed)
    heights = track_levels(placed)
    levels = assign_tracks(pins, len(heights), pairs)
    tracks = {}
    for net, xs in pins.items():
        y = heights[levels[net]]
        x0, x1 = track_span(xs)
        tracks[net] = shapes.paint("metal2", Rect(x0, y - ROW_TRACK // 2, x1, y + ROW_TRACK // 2))
        for x in xs:
            shapes.paint("via1", square(x, y, tech.VIA))
        shapes.label(net, "metal2", tracks[net], port=net in ports)
    return tracks


def routed_row(name, pins, placements, pairs=()):
    """A cell of logic gates abutted in one row and routed on metal-2 tracks."""
    shapes, placed = logic_row(placements)
    route_row(shapes, placed, pins, pairs)

    # rails across the row at the first gate's rail heights
    width = placed[-1].x + placed[-1].gate.width
    for rail in ("vss", "vdd"):
        rect = placed[0].gate.pin(rail).rect
        shapes.label(rail, "metal1", Rect(0, rect.y0, width, rect.y1))
    primitives = list({item.gate.name: item.gate for item in placed}.values())
    return Cell(name, pins, shapes, blocks=[(item.instance, item.gate, item.nets) for item in placed],
                primitives=primitives, placed=placed)


# The clock generator's pins, and its gates in row order. The phase 1 half
# runs leftward from the middle, mirrored, and the phase 2 half rightward,
# so the halves are mirror images about the input inverter. That inverter
# is mirrored too, so that its input faces xnand2, the other gate on clk,
# and its output faces xnand1.
CLKGEN_PINS = ("clk", "ph1", "ph1b", "ph2", "ph2b", "vdd", "vss")
CLKGEN_ROW = ("xbar1", "xdrive1", "xdelay1b", "xdelay1a", "xnand1", "xclkb",
              "xnand2", "xdelay2a", "xdelay2b", "xdrive2", "xbar2")
CLKGEN_FLIPPED = ("xbar1", "xdrive1", "xdelay1b", "xdelay1a", "xnand1", "xclkb")


def clkgen_nets(row):
    """{pin: net} of one gate of the clock generator's table."""
    _, gate, _, _, _, _, a, b, y = row
    nets = {"a": a, "y": y, "vdd": "vdd", "vss": "vss"}
    if gate == "nand2":
        nets["b"] = b
    return nets


def twin(name):
    """The phase 2 name of a phase 1 name and back, or None."""
    swapped = name.translate(str.maketrans("12", "21"))
    return swapped if swapped != name else None


def clkgen_row(name, gates):
    """The non-overlapping clock generator: one row of logic gates routed in metal 2.

    gates holds one row a gate: instance, gate, w_n, w_p, l_n, l_p (nm),
    input a, input b and output, for each instance of CLKGEN_ROW.
    """
    # one primitive for each set of sizes
    primitives = {}
    placed_gates = {}
    for row in gates:
        instance, gate, w_n, w_p, l_n, l_p = row[:6]
        key = (gate, w_n, w_p, l_n, l_p)
        if key not in primitives:
            count = sum(1 for other in primitives if other[0] == gate) + 1
            primitives[key] = Logic(name=f"clkgen_{gate}_{count}", gate=gate, w_n=w_n, w_p=w_p, l_n=l_n, l_p=l_p)
        placed_gates[instance] = (primitives[key], clkgen_nets(row))

    # Pair each phase 1 net with its phase 2 twin, and the clock with its
    # complement, as the two feed the NANDs from the middle.
    pairs = [(row[8], twin(row[8])) for row in gates if twin(row[8]) and "1" in row[8]]
    pairs.append(("clkb", "clk"))
    placements = [(instance, *placed_gates[instance], instance in CLKGEN_FLIPPED) for instance in CLKGEN_ROW]
    return routed_row(name, CLKGEN_PINS, placements, pairs)
