# Chopper row of four transmission gates

from .. import tech
from ..geometry import Rect, Shapes, square
from ..primitives.base import ParameterError
from ..primitives.tgate import FINGERS_MAX
from .assembly import Cell, placed

# Chopper switches left to right: instance, nets of a, b, g and gb, drawn mirrored
CHOPPER_SWITCHES = (
    ("xs1", "ia", "oa", "ph1", "ph1b", False),
    ("xs3", "ia", "ob", "ph2", "ph2b", False),
    ("xs4", "ib", "oa", "ph2", "ph2b", True),
    ("xs2", "ib", "ob", "ph1", "ph1b", True),
)
CHOPPER_PINS = ("ia", "ib", "oa", "ob", "ph1", "ph1b", "ph2", "ph2b", "vdd", "vss")

# The output tracks cross at the row's centre, where ob jogs in metal 2 and
# oa steps over it in metal 3 between two via2 cuts this far either side.
CROSS = tech.M2_WIDTH // 2 + tech.M2_SPACE + tech.VIA2 // 2 + tech.M2_ENCLOSE_VIA2_END


def slots(switch, pin, track):
    """Centre heights of a gate strap's two track slots, the one nearer a rail first.

    The switch's straps are two of its own tracks high, so each slot takes
    one track of that height.
    """
    strap = switch.pin(pin).rect
    low, high = strap.y0 + track // 2, strap.y1 - track // 2
    rail = min((switch.pin(name).rect for name in ("vss", "vdd")), key=lambda rect: abs(rect.center_y - strap.center_y))
    return (low, high) if rail.center_y < strap.center_y else (high, low)


def chopper_row(name, switch):
    """Four transmission gates abutted as S1 S3 S4 S2, the right pair mirrored.

    S1 and S2 close on ph1, S3 and S4 on ph2. The a tracks of each half join
    into ia and ib. The clock tracks run over the gate straps, one in each
    slot, and each switch takes its phase through a via1 in its slot. The
    outputs run over the pfets on two tracks that swap heights at the centre,
    so that oa and ob are mirror images except for the crossing.
    """
    # the row's tracks are as high as the switch's own a track
    track = switch.pin("a").rect.height
    pitch = track + tech.M2_SPACE
    output_tracks = 2 * track + tech.M2_SPACE
    if switch.w_p < output_tracks + 2 * tech.M2_SPACE:
        raise ParameterError(
            f"w_p = {switch.w_p / 1000:.3f} um leaves no room for the chopper's two output tracks over the pfet; "
            f"legal: at least {(output_tracks + 2 * tech.M2_SPACE) / 1000:.3f} um")
    shapes = Shapes()
    paint = shapes.paint
    width = switch.width
    row = 4 * width
    center = 2 * width
    via_x = tech.snap_down(width // 2)

    # place the switches, each taking its phases from its strap slots
    blocks = []
    a_tracks = {}
    b_strips = {}
    for index, (instance, a, b, g, gb, mirrored) in enumerate(CHOPPER_SWITCHES):
        x0 = index * width
        for layer, rect in switch.shapes.paints:
            paint(layer, placed(rect, x0, width, mirrored))
        a_tracks.setdefault(a, []).append(placed(switch.pin("a").rect, x0, width, mirrored))
        b_strips[instance] = [placed(strip, x0, width, mirrored).center_x
                              for net, strip in switch.strips if net == "b"]
        for pin, phase in (("g", g), ("gb", gb)):
            outer, inner = slots(switch, pin, track)
            y = outer if phase in ("ph1", "ph1b") else inner
            paint("via1", placed(square(via_x, y, tech.VIA), x0, width, mirrored))
        nets = {"a": a, "b": b, "g": g, "gb": gb, "vdd": "vdd", "vss": "vss"}
        blocks.append((instance, switch, nets))

    # Land the outputs only on b strips clear of the crossing, and rely on the
    # switch's own b track for the rest. One finger leaves no such strip in S3 and S4.
    clear = CROSS - tech.VIA2 // 2 - tech.M2_ENCLOSE_VIA2_END + tech.VIA_TO_M2_END
    for instance in b_strips:
        b_strips[instance] = [x for x in b_strips[instance] if abs(x - center) >= clear]
        if not b_strips[instance]:
            raise ParameterError(
                f"fingers = {switch.fingers} puts every b strip of {instance} within {clear / 1000:.3f} um of the "
                f"output crossing at the row's centre; legal: 2 to {FINGERS_MAX} fingers")

    # clock tracks across the row
    tracks = {}
    for pin, phases in (("g", ("ph1", "ph2")), ("gb", ("ph1b", "ph2b"))):
        for phase, y in zip(phases, slots(switch, pin, track)):
            tracks[phase] = paint("metal2", Rect(tech.M2_SPACE // 2, y - track // 2,
                                                 row - tech.M2_SPACE // 2, y + track // 2))

    # join the a tracks of each half
    for net, rects in a_tracks.items():
        tracks[net] = paint("metal2", Rect(min(rect.x0 for rect in rects), rects[0].y0,
                                           max(rect.x1 for rect in rects), rects[0].y1))

    # output tracks over the pfets, lower and upper
    low = switch.pfet_y[0] + tech.snap_down((switch.w_p - output_tracks) // 2)
    high = low + pitch
    low_y, high_y = low + track // 2, high + track // 2
    left, right = center - CROSS, center + CROSS
    via2_end = tech.VIA2 // 2 + tech.M2_ENCLOSE_VIA2_END
    reach = tech.VIA_TO_M2_END
    for instance, y in (("xs1", low_y), ("xs3", high_y), ("xs4", high_y), ("xs2", low_y)):
        for x in b_strips[instance]:
            paint("via1", square(x, y, tech.VIA))
    tracks["oa"] = paint("metal2", Rect(min(b_strips["xs1"]) - reach, low, left + via2_end, low + track))
    paint("metal2", Rect(right - via2_end, high, max(b_strips["xs4"]) + reach, high + track))
    tracks["ob"] = paint("metal2", Rect(min(b_strips["xs3"]) - reach, high, center + tech.M2_WIDTH // 2, high + track))
    paint("metal2", Rect(center - tech.M2_WIDTH // 2, low, center + tech.M2_WIDTH // 2, high + track))
    paint("metal2", Rect(center - tech.M2_WIDTH // 2, low, max(b_strips["xs2"]) + reach, low + track))

    # step oa over the jog in metal 3
    paint("via2", square(left, low_y, tech.VIA2))
    paint("via2", square(right, high_y, tech.VIA2))
    side = tech.VIA2 // 2 + tech.M3_ENCLOSE_VIA2
    end = tech.VIA2 // 2 + tech.M3_ENCLOSE_VIA2_END
    paint("metal3", Rect(left - side, low_y - end, left + side, high_y + side))
    paint("metal3", Rect(left - side, high_y - side, right + end, high_y + side))

    # ports, the rails across the row at the switch's rail heights
    for net in CHOPPER_PINS[:8]:
        shapes.label(net, "metal2", tracks[net])
    for rail in ("vdd", "vss"):
        rect = switch.pin(rail).rect
        shapes.label(rail, "metal1", Rect(0, rect.y0, row, rect.y1))
    return Cell(name, CHOPPER_PINS, shapes, blocks=blocks, primitives=[switch])
