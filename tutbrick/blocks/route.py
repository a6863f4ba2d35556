# Grid router on metal 3 and metal 4

import heapq
import itertools
from dataclasses import dataclass, field

from .. import tech
from ..geometry import Rect, Shapes, square

PITCH = 700  # wire 300 plus 400 to the next wire, or a 380 via pad beside a pad with 320 to spare
WIRE = tech.M3_WIDTH
PAD = tech.VIA3 + 2 * tech.M3_ENCLOSE_VIA3_END  # 380, every via3 enclosure met on both metals
KEEP = 500  # a node is free when no foreign shape lies within this distance of it
LAYERS = ("metal3", "metal4")
VIA_COST = 6
RIP = 4  # nodes around a missed terminal whose paths are ripped up
BORDER = {"via2": 40, "via3": 60}  # Magic's contact border around each cut
ROOM = 12  # nodes a terminal must reach before the router starts
TURN_COST = 1
WRONG_WAY_COST = 2  # metal 3 runs vertical and metal 4 horizontal

# spacing to foreign shapes by layer, for access stacks
SPACE = {
    "metal1": tech.M1_SPACE, "locali": tech.LI_SPACE, "via1": tech.VIA_SPACE, "metal2": tech.M2_SPACE, "via2": tech.VIA2_SPACE,
    "metal3": tech.M3_SPACE, "via3": tech.VIA3_SPACE, "metal4": tech.M4_SPACE,
}
ABOVE = {"metal1": "metal2", "metal2": "metal3", "metal3": "metal4"}
CUT = {"metal1": ("via1", tech.VIA), "metal2": ("via2", tech.VIA2), "metal3": ("via3", tech.VIA3)}

# enclosure of each cut by the metal below and above, (side, end)
BELOW_ENCLOSE = {"via1": (tech.M1_ENCLOSE_VIA, tech.M1_ENCLOSE_VIA_END),
                 "via2": (tech.M2_ENCLOSE_VIA2, tech.M2_ENCLOSE_VIA2_END),
                 "via3": (tech.M3_ENCLOSE_VIA3, tech.M3_ENCLOSE_VIA3_END)}
ABOVE_ENCLOSE = {"via1": (tech.M2_ENCLOSE_VIA, tech.M2_ENCLOSE_VIA_END),
                 "via2": (tech.M3_ENCLOSE_VIA2, tech.M3_ENCLOSE_VIA2_END),
                 "via3": (tech.M4_ENCLOSE_VIA3, tech.M4_ENCLOSE_VIA3)}

# metal pads of an access stack, at least the minimum area of metals 2 to 4
STACK_PAD = 500
MIN_AREA = 240_000  # nm2, m3.6 and m4.4a; met2 needs less
REACH = 1000  # beyond every spacing that a search checks


class RouteError(RuntimeError):
    def __init__(self, message, net=None, rect=None):
        super().__init__(message)
        self.net = net
        self.rect = rect


def apart(a, b, space):
    """True when two rectangles are at least space apart along x or along y."""
    return a.x1 + space <= b.x0 or b.x1 + space <= a.x0 or a.y1 + space <= b.y0 or b.y1 + space <= a.y0


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def connected(rects, seed):
    """The rectangles joined to seed through touching, seed's own included."""
    found, frontier = [], [seed]
    rest = list(rects)
    while frontier:
        current = frontier.pop()
        keep = []
        for rect in rest:
            if touches(rect, current):
                found.append(rect)
                frontier.append(rect)
            else:
                keep.append(rect)
        rest = keep
    return found


class Bins:
    """Rectangles filed in square bins, so that a search looks only at those near a point."""

    SIZE = 5000

    def __init__(self, items=()):
        self.bins = {}
        self.count = 0
        for item, rect in items:
            self.add(item, rect)

    def keys(self, rect):
        for i in range(rect.x0 // self.SIZE, rect.x1 // self.SIZE + 1):
            for j in range(rect.y0 // self.SIZE, rect.y1 // self.SIZE + 1):
                yield i, j

    def add(self, item, rect):
        self.count += 1
        for key in self.keys(rect):
            self.bins.setdefault(key, []).append((self.count, item, rect))

    def near(self, rect, reach):
        """Each item whose rectangle may lie within reach of rect, once, in the order filed."""
        found = {}
        for key in self.keys(rect.grown(reach)):
            for number, item, other in self.bins.get(key, ()):
                found[number] = (item, other)
        return [found[number] for number in sorted(found)]


@dataclass
class Pin:
    net: str
    layer: str
    rect: Rect
    name: str = ""


@dataclass
class Net:
    name: str
    pins: list = field(default_factory=list)
    terminals: list = field(default_factory=list)  # grid nodes (layer, i, j)
    nodes: set = field(default_factory=set)
    straps: list = field(default_factory=list)  # node sets of metal-4 straps
    path_nodes: set = field(default_factory=set)
    path_shapes: list = field(default_factory=list)


class Router:
    """Routes nets over placed parts on a grid of metal 3 and metal 4.

    Every shape of the parts is an obstacle. A pin is reached by a via stack
    drawn on the pin and a short metal-4 jog from the stack to a grid node.
    """

    def __init__(self, area, obstacles, history_cost=0, spread=0):
        self.area = area
        # a terminal keeps more than spread nodes from every terminal of another net
        self.spread = spread
        # Each failed terminal makes the nodes around it dearer by history_cost for
        # every later path, so that nets ripped up there come back another way.
        self.history_cost = history_cost
        self.history = {}
        self.x0 = tech.snap_up(area.x0 // PITCH * PITCH)
        self.y0 = area.y0 // PITCH * PITCH
        self.columns = (area.x1 - self.x0) // PITCH + 1
        self.rows = (area.y1 - self.y0) // PITCH + 1
        self.obstacles = {layer: [] for layer in ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4")}
        for layer, rect in obstacles:
            if layer in self.obstacles:
                self.obstacles[layer].append(rect)
        self.owner = [[[None] * self.rows for _ in range(self.columns)] for _ in LAYERS]
        self.blocked = [[[False] * self.rows for _ in range(self.columns)] for _ in LAYERS]
        self.shapes = Shapes()
        self.nets = {}
        self.fills = []
        self.drawn = {layer: [] for layer in self.obstacles}  # (net, rect) of the router's own shapes
        for index, layer in enumerate(LAYERS):
            for rect in self.obstacles[layer]:
                wide = layer == "metal4" and min(rect.width, rect.height) > 3000
                self.block(index, rect, KEEP + (tech.M4_WIDE_SPACE - tech.M4_SPACE if wide else 0))
        for layer, rect in obstacles:
            if layer == "mimcap":
                # metal 3 that does not surround a capm keeps capm.11 from it
                self.block(0, rect, tech.CAPM_M3_SPACE + PAD // 2)
                self.obstacles["metal3"].append(rect.grown(tech.CAPM_M3_SPACE - tech.M3_SPACE))
        self.obstacle_bins = {layer: Bins((rect, rect) for rect in rects) for layer, rects in self.obstacles.items()}
        self.drawn_bins = {}

    # grid
    def point(self, i, j):
        return self.x0 + i * PITCH, self.y0 + j * PITCH

    def nodes_near(self, rect, reach):
        i0 = max(0, -(-(rect.x0 - reach - self.x0) // PITCH))
        i1 = min(self.columns - 1, (rect.x1 + reach - self.x0) // PITCH)
        j0 = max(0, -(-(rect.y0 - reach - self.y0) // PITCH))
        j1 = min(self.rows - 1, (rect.y1 + reach - self.y0) // PITCH)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                x, y = self.point(i, j)
                if rect.x0 - reach < x < rect.x1 + reach and rect.y0 - reach < y < rect.y1 + reach:
                    yield i, j

    def block(self, layer, rect, reach, keep=()):
        for i, j in self.nodes_near(rect, reach):
            if (layer, i, j) not in keep:
                self.blocked[layer][i][j] = True

    # access
    def foreign(self, layer, rect, own):
        """True when rect keeps its spacing on layer to every obstacle that is not own."""
        return all(any(other is mine for mine in own) or apart(rect, other, spacing(layer, rect, other))
                   for other, _ in self.obstacle_bins[layer].near(rect, REACH))

    def drawn_near(self, layer, rect):
        """The router's own shapes on a layer that may lie within spacing of rect, as (net, rect).

        The bins follow the list in self.drawn: an appended shape is filed on the next
        search, and a list that was replaced is filed anew.
        """
        shapes = self.drawn.get(layer, [])
        bins, source, filed = self.drawn_bins.get(layer, (None, None, 0))
        if source is not shapes or filed > len(shapes):
            bins, filed = Bins(), 0
        for item in shapes[filed:]:
            bins.add(item, item[1])
        self.drawn_bins[layer] = (bins, shapes, len(shapes))
        return [item for item, _ in bins.near(rect, REACH)]

    def free(self, layer, rect, own, net):
        if not self.foreign(layer, rect, own):
            return False
        for other_net, other in self.drawn_near(layer, rect):
            # another stack of the same net keeps the spacing too, since joined pads can leave notches
            if not apart(rect, other, spacing(layer, rect, other)):
                if other_net != net or not touches(rect, other):
                    return False
                # a pad that meets another stack of its net fills out to their common box
                box = rect.union(other)
                if not self.foreign(layer, box, own) or any(
                        other_net2 != net and not apart(box, shape, spacing(layer, box, shape))
                        for other_net2, shape in self.drawn_near(layer, box)):
                    return False
                self.fills.append((layer, box))
        return True

    def pads(self, x, y, cuts, area, vertical=False):
        """Candidate metal pads at (x, y) that enclose every cut of cuts, smallest first.

        A pad that must grow for its area grows to one side or both, in x or in y.
        """
        found = []
        for horizontal in ((False, True) if vertical else (True, False)):
            half_w = half_h = 0
            for cut_layer, cut, (side, end) in cuts:
                along, across = cut // 2 + end, cut // 2 + side
                half_w = max(half_w, along if horizontal else across)
                half_h = max(half_h, across if horizontal else along)
            base = Rect(x - half_w, y - half_h, x + half_w, y + half_h)
            if base.width * base.height >= area:
                found.append(base)
                continue
            if horizontal:
                extra = tech.snap_up(-(-area // base.height) - base.width)
                found += [Rect(base.x0 - extra // 2 // 5 * 5, base.y0, base.x1 + extra - extra // 2 // 5 * 5, base.y1),
                          Rect(base.x0 - extra, base.y0, base.x1, base.y1),
                          Rect(base.x0, base.y0, base.x1 + extra, base.y1)]
            else:
                extra = tech.snap_up(-(-area // base.width) - base.height)
                found += [Rect(base.x0, base.y0 - extra // 2 // 5 * 5, base.x1, base.y1 + extra - extra // 2 // 5 * 5),
                          Rect(base.x0, base.y0 - extra, base.x1, base.y1),
                          Rect(base.x0, base.y0, base.x1, base.y1 + extra)]
        side = max(STACK_PAD // 2, max(max(r.width, r.height) for r in found[:1]) // 2)
        found.append(square(x, y, 2 * side))
        return found

    def stack(self, pin, x, y, net, own):
        """Shapes of a via stack from the pin's layer to metal 4 at (x, y), or None."""
        shapes = []
        layer = pin.layer
        vertical = pin.rect.height > pin.rect.width
        while layer != "metal4":
            cut_layer, cut = CUT[layer]
            above = ABOVE[layer]
            below_cuts = [(cut_layer, cut, BELOW_ENCLOSE[cut_layer])]
            if layer == pin.layer:
                side, end = BELOW_ENCLOSE[cut_layer]
                needed = Rect(x - cut // 2 - side, y - cut // 2 - end, x + cut // 2 + side, y + cut // 2 + end)
                wide = Rect(x - cut // 2 - end, y - cut // 2 - side, x + cut // 2 + end, y + cut // 2 + side)
                if not (inside(needed, pin.rect) or inside(wide, pin.rect)):
                    if not inside(square(x, y, cut), pin.rect):
                        return None
                    pad = next((rect for rect in self.pads(x, y, below_cuts, 0)
                                if self.free(layer, rect, own, net)), None)
                    if pad is None:
                        return None
                    shapes.append((layer, pad))
            cut_rect = square(x, y, cut)
            if not self.free(cut_layer, cut_rect, [], net):
                return None
            shapes.append((cut_layer, cut_rect))
            next_cuts = [(cut_layer, cut, ABOVE_ENCLOSE[cut_layer])]
            if above != "metal4":
                following, following_cut = CUT[above]
                next_cuts.append((following, following_cut, BELOW_ENCLOSE[following]))
            area = MIN_AREA if above in ("metal3", "metal4") else 0
            pad = next((rect for rect in self.pads(x, y, next_cuts, area, vertical) if self.free(above, rect, [], net)), None)
            if pad is None:
                return None
            shapes.append((above, pad))
            layer = above
        return shapes

    def access(self, net, pin, step=50):
        """Draw a stack on the pin and a jog to a free grid node, and return the node."""
        own_by_layer = {pin.layer: connected(self.obstacles[pin.layer], pin.rect)}
        rect = pin.rect
        xs = candidates(rect.x0, rect.x1, step)
        ys = candidates(rect.y0, rect.y1, step)
        tried = 0
        for x, y in sorted(((x, y) for x in xs for y in ys), key=lambda p: self.offgrid(*p)):
            tried += 1
            if pin.layer == "metal4" and not inside(square(x, y, WIRE), rect):
                continue
            self.fills = []
            shapes = self.stack(pin, x, y, net, own_by_layer[pin.layer])
            if shapes is None:
                continue
            for i, j in self.nearest(x, y):
                if self.blocked[1][i][j] or self.owner[1][i][j] not in (None, net):
                    continue
                gx, gy = self.point(i, j)
                for jog in jogs(x, y, gx, gy):
                    drawn = shapes + [("metal4", piece) for piece in jog]
                    if all(self.free("metal4", piece, own_by_layer.get("metal4", []), net) for piece in jog) \
                            and self.fits(net, drawn, (1, i, j)):
                        self.commit(net, drawn + self.fills, (1, i, j))
                        return 1, i, j
        raise RouteError(f"net {net}: no free access to pin {pin.name or pin.net} on {pin.layer} at "
                         f"({rect.x0}, {rect.y0}, {rect.x1}, {rect.y1}) after {tried} points", net, rect)

    def offgrid(self, x, y):
        dx = (x - self.x0) % PITCH
        dy = (y - self.y0) % PITCH
        return min(dx, PITCH - dx) + min(dy, PITCH - dy)

    def nearest(self, x, y):
        i = (x - self.x0) // PITCH
        j = (y - self.y0) // PITCH
        found = []
        for di in range(-3, 5):
            for dj in range(-3, 5):
                a, b = i + di, j + dj
                if 0 <= a < self.columns and 0 <= b < self.rows:
                    gx, gy = self.point(a, b)
                    found.append((abs(gx - x) + abs(gy - y), a, b))
        return [(a, b) for _, a, b in sorted(found)]

    def effects(self, net, shapes, terminal):
        """Nodes that the shapes would give to the net and nodes they would close."""
        owned, closed = set(), set()
        for layer, rect in shapes:
            if layer not in LAYERS:
                continue
            index = LAYERS.index(layer)
            for i, j in self.nodes_near(rect, KEEP):
                x, y = self.point(i, j)
                if touches(square(x, y, WIRE), rect) and self.owner[index][i][j] in (None, net):
                    owned.add((index, i, j))
                elif (index, i, j) != terminal:
                    closed.add((index, i, j))
        owned -= closed
        owned.add(terminal)
        return owned, closed

    def room(self, net, node, owned, closed, owner, enough=ROOM):
        """Nodes reachable from a terminal once owned and closed apply, counted up to enough."""
        seen = {node}
        frontier = [node]
        while frontier and len(seen) < enough:
            layer, i, j = frontier.pop(0)
            for other in ((1 - layer, i, j), (layer, i + 1, j), (layer, i - 1, j), (layer, i, j + 1),
                          (layer, i, j - 1)):
                index, a, b = other
                if other in seen or not (0 <= a < self.columns and 0 <= b < self.rows) or other in closed:
                    continue
                if other in owned and owner != net:
                    continue
                if self.usable(net, index, a, b) or (other in owned and owner == net):
                    seen.add(other)
                    frontier.append(other)
        return len(seen)

    def fits(self, net, shapes, terminal):
        """True when the new terminal and every terminal near it keep room to leave."""
        if self.spread and any(other_net != net and max(abs(node[1] - terminal[1]), abs(node[2] - terminal[2]))
                               <= self.spread for other_net, entry in self.nets.items() for node in entry.terminals):
            return False
        owned, closed = self.effects(net, shapes, terminal)
        if self.room(net, terminal, owned, closed, net) < ROOM:
            return False
        for other_net, entry in self.nets.items():
            for node in entry.terminals:
                if abs(node[1] - terminal[1]) <= 8 and abs(node[2] - terminal[2]) <= 8 and node != terminal:
                    if node in closed or self.room(other_net, node, owned, closed, net) < ROOM:
                        return False
        return True

    def commit(self, net, shapes, terminal):
        owned, closed = self.effects(net, shapes, terminal)
        for layer, rect in shapes:
            self.shapes.paint(layer, rect)
            self.drawn.setdefault(layer, []).append((net, rect))
        for index, i, j in closed:
            self.blocked[index][i][j] = True
        for index, i, j in owned:
            self.owner[index][i][j] = net
        layer, i, j = terminal
        self.blocked[layer][i][j] = False
        self.nets.setdefault(net, Net(net)).terminals.append(terminal)

    def strap(self, net, *rects):
        """A metal-4 strap of a net, one or more rectangles that touch: its nodes join the net, and the rest keep clear."""
        owned = set()
        for rect in rects:
            self.shapes.paint("metal4", rect)
            self.drawn["metal4"].append((net, rect))
            owned |= {(1, i, j) for i, j in self.nodes_near(rect.grown(-(WIRE // 2)), 1)}
        for rect in rects:
            self.block(1, rect, KEEP + tech.M4_WIDE_SPACE - tech.M4_SPACE, keep=owned)
        entry = self.nets.setdefault(net, Net(net))
        for _, i, j in owned:
            self.blocked[1][i][j] = False
            self.owner[1][i][j] = net
        entry.straps.append(owned)

    def fill_notches(self):
        """Bridge every gap narrower than the spacing between two shapes of one net.

        Two shapes that sit diagonally close have no straight bridge, and stop the layout.
        """
        for layer in ("metal2", "metal3", "metal4"):
            space = SPACE[layer]
            by_net = {}
            for net, rect in self.drawn.get(layer, []):
                by_net.setdefault(net, []).append(rect)
            added = []
            for net, rects in by_net.items():
                rects = sorted(set(rects), key=lambda rect: rect.x0)
                for index, a in enumerate(rects):
                    for b in rects[index + 1:]:
                        if b.x0 > a.x1 + space:
                            break
                        if touches(a, b) or apart(a, b, space):
                            continue
                        found = bridges(a, b)
                        if len(found) != 1:
                            raise RouteError(f"net {net}: {a} and {b} on {layer} sit diagonally closer than "
                                             f"{space} nm", net)
                        added.append((net, found[0]))
            for net, bridge in added:
                self.shapes.paint(layer, bridge)
                self.drawn[layer].append((net, bridge))

    def fill_overlaps(self, size=1200):
        """Fill out to their common box every two pads of one net that partly overlap.

        A grid via's pads can overlap a stack's pads by less than a wire width,
        which leaves a sliver under the metal's width rule. Only pads, wider
        than a wire and up to size on each side, are filled, to their common box
        or with one stretched over the other's span, where that keeps clear of
        other nets; a pair that cannot be filled stops the layout.
        """
        for layer in ("metal3", "metal4"):
            by_net = {}
            for net, rect in self.drawn.get(layer, []):
                if WIRE < min(rect.width, rect.height) and max(rect.width, rect.height) <= size:
                    by_net.setdefault(net, []).append(rect)
            added = []
            for net, rects in by_net.items():
                rects = sorted(set(rects), key=lambda rect: (rect.x0, rect.y0))
                for index, a in enumerate(rects):
                    for b in rects[index + 1:]:
                        if b.x0 >= a.x1:
                            break
                        if not (a.y0 < b.y1 and b.y0 < a.y1):
                            continue
                        box = a.union(b)
                        if box in (a, b) or inside(a, b) or inside(b, a):
                            continue
                        # the common box, or one pad stretched over the other's span
                        choices = [box, Rect(b.x0, box.y0, b.x1, box.y1), Rect(a.x0, box.y0, a.x1, box.y1),
                                   Rect(box.x0, b.y0, box.x1, b.y1), Rect(box.x0, a.y0, box.x1, a.y1)]
                        fill = next((choice for choice in choices if self.free_path(layer, choice, net)), None)
                        if fill is None:
                            raise RouteError(f"net {net}: pads {a} and {b} on {layer} overlap and cannot be filled out", net)
                        added.append((net, fill))
            for net, box in added:
                self.shapes.paint(layer, box)
                self.drawn[layer].append((net, box))

    def rip(self, net):
        """Take a net's paths out, keeping its stacks and terminals."""
        entry = self.nets[net]
        for layer, i, j in entry.path_nodes:
            self.owner[layer][i][j] = None
        gone = {(layer, rect) for layer, rect in entry.path_shapes}
        self.shapes.paints = [item for item in self.shapes.paints if item not in gone]
        for layer in self.drawn:
            self.drawn[layer] = [(owner, rect) for owner, rect in self.drawn[layer]
                                 if not (owner == net and (layer, rect) in gone)]
        entry.path_nodes, entry.path_shapes, entry.nodes = set(), [], set()

    def route_all(self, nets, attempts, log=None):
        """Route every net; a net that finds no path rips up the nets around the terminal it missed."""
        queue = list(nets)
        routed = set()
        for attempt in range(attempts):
            if not queue:
                return
            net = queue.pop(0)
            try:
                self.route(net)
                routed.add(net)
            except RouteError as error:
                # the missed terminal and every terminal of the net that is walled in
                spots = [error.target] + [node for node in self.nets[net].terminals
                                          if self.room(net, node, set(), set(), net) < ROOM]
                blockers = {other for other in routed if other != net
                            and any(abs(i - ti) <= RIP and abs(j - tj) <= RIP
                                    for _, i, j in self.nets[other].path_nodes for _, ti, tj in spots)}
                if log:
                    log(f"rip {sorted(blockers)} for {net}")
                if not blockers:
                    raise
                if self.history_cost:
                    for _, ti, tj in spots:
                        for i in range(ti - RIP, ti + RIP + 1):
                            for j in range(tj - RIP, tj + RIP + 1):
                                for layer in range(len(LAYERS)):
                                    key = (layer, i, j)
                                    self.history[key] = self.history.get(key, 0) + self.history_cost
                self.rip(net)
                for other in blockers:
                    self.rip(other)
                    routed.discard(other)
                queue = [net] + [other for other in queue if other not in blockers] + sorted(blockers)
        raise RouteError(f"nets {queue} still unrouted after {attempts} steps")

    def fix_vias(self):
        """Move every grid via3 that overlaps a stack's contacts onto that stack.

        Magic keeps no cut where a via3 contact partly covers a via2 or via3 contact, so
        the grid via is taken out and metal 3 joins its node to the stack's own via3.
        """
        stacks = {}
        path_cuts = {id(rect) for entry in self.nets.values() for layer, rect in entry.path_shapes
                     if layer == "via3"}
        for layer in ("via2", "via3"):
            for net, rect in self.drawn.get(layer, []):
                if id(rect) not in path_cuts:
                    stacks.setdefault(net, []).append((layer, rect))
        for net, entry in self.nets.items():
            for layer, cut in list(entry.path_shapes):
                if layer != "via3":
                    continue
                contact = cut.grown(BORDER["via3"])
                hits = [(kind, other) for kind, other in stacks.get(net, [])
                        if touches(contact, other.grown(BORDER[kind]))]
                if not hits:
                    continue
                target = next((other for kind, other in hits if kind == "via3"), None)
                if target is None:
                    raise RouteError(f"net {net}: a grid via at {cut} covers a via2 with no via3 above it", net)
                x, y = cut.center_x, cut.center_y
                tx, ty = target.center_x, target.center_y
                joins = next((jog for jog in jogs(tx, ty, x, y) if all(
                    self.free_path("metal3", piece, net) for piece in jog)), None)
                if joins is None:
                    raise RouteError(f"net {net}: no metal-3 join from the grid via at ({x}, {y}) to its stack", net)
                self.shapes.paints = [item for item in self.shapes.paints if not (item[0] == "via3" and item[1] is cut)]
                self.drawn["via3"] = [item for item in self.drawn["via3"] if item[1] is not cut]
                entry.path_shapes.remove((layer, cut))
                for piece in joins:
                    self.shapes.paint("metal3", piece)
                    self.drawn["metal3"].append((net, piece))

    def free_path(self, layer, rect, net):
        """Clear of every obstacle and every shape of other nets on the layer."""
        if not self.foreign(layer, rect, []):
            return False
        return all(other_net == net or apart(rect, other, spacing(layer, rect, other))
                   for other_net, other in self.drawn_near(layer, rect))

    def save(self):
        return ([[column[:] for column in layer] for layer in self.owner],
                [[column[:] for column in layer] for layer in self.blocked],
                list(self.shapes.paints), {layer: list(rects) for layer, rects in self.drawn.items()})

    def restore(self, saved):
        owner, blocked, paints, drawn = saved
        self.owner = [[column[:] for column in layer] for layer in owner]
        self.blocked = [[column[:] for column in layer] for layer in blocked]
        self.shapes.paints = list(paints)
        self.drawn = {layer: list(rects) for layer, rects in drawn.items()}
        for entry in self.nets.values():
            entry.nodes = set()

    # search
    def usable(self, net, layer, i, j):
        return not self.blocked[layer][i][j] and self.owner[layer][i][j] in (None, net)

    def connect(self, net, sources, target):
        """Cheapest path from any source node to the target node."""
        tx, ty = target[1], target[2]

        def guess(node):
            return abs(node[1] - tx) + abs(node[2] - ty)

        frontier, best, parent = [], {}, {}
        order = itertools.count()
        for node in sources:
            state = (node, None)
            best[state] = 0
            heapq.heappush(frontier, (guess(node), 0, next(order), state))
        goal = None
        while frontier:
            _, cost, _, state = heapq.heappop(frontier)
            if best.get(state) != cost:
                continue
            node, heading = state
            if node == target:
                goal = state
                break
            layer, i, j = node
            moves = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                a, b = i + di, j + dj
                if 0 <= a < self.columns and 0 <= b < self.rows and self.usable(net, layer, a, b):
                    step = 1 + (WRONG_WAY_COST if (layer == 0) == (dj == 0) else 0)
                    step += TURN_COST if heading not in (None, (di, dj)) else 0
                    moves.append(((layer, a, b), (di, dj), step))
            if self.usable(net, 1 - layer, i, j):
                moves.append(((1 - layer, i, j), None, VIA_COST))
            for nxt, nheading, step in moves:
                nstate = (nxt, nheading)
                ncost = cost + step + self.history.get(nxt, 0)
                if ncost < best.get(nstate, 1 << 60):
                    best[nstate] = ncost
                    parent[nstate] = state
                    heapq.heappush(frontier, (ncost + guess(nxt), ncost, next(order), nstate))
        if goal is None:
            return None
        path = [goal[0]]
        state = goal
        while state in parent:
            state = parent[state]
            path.append(state[0])
        return path[::-1]

    def route(self, net):
        """Join the terminals and straps of a net, one terminal at a time to what is joined."""
        entry = self.nets[net]
        terminals = list(dict.fromkeys(entry.terminals))
        tree = set()
        for owned in entry.straps:
            tree.update(owned)
        if not tree:
            if not terminals:
                raise RouteError(f"net {net} has nothing to route")
            tree.add(terminals.pop(0))
        if len(entry.straps) > 1:
            raise RouteError(f"net {net}: two straps are joined only through the terminals")
        for target in terminals:
            if target in tree:
                continue
            path = self.connect(net, sorted(tree), target)
            if path is None:
                x, y = self.point(target[1], target[2])
                error = RouteError(f"net {net}: no path to the terminal at ({x}, {y}) on {LAYERS[target[0]]}", net)
                error.target = target
                raise error
            self.draw(net, path)
            tree.update(path)
        entry.nodes = tree

    def draw(self, net, path):
        entry = self.nets[net]
        for node in path:
            layer, i, j = node
            if self.owner[layer][i][j] is None:
                entry.path_nodes.add(node)
            self.owner[layer][i][j] = net
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                x, y = self.point(a[1], a[2])
                for layer, rect in (("via3", square(x, y, tech.VIA3)), ("metal3", square(x, y, PAD)),
                                    ("metal4", square(x, y, PAD))):
                    self.shapes.paint(layer, rect)
                    self.drawn.setdefault(layer, []).append((net, rect))
                    entry.path_shapes.append((layer, rect))
            else:
                (xa, ya), (xb, yb) = self.point(a[1], a[2]), self.point(b[1], b[2])
                rect = Rect(min(xa, xb) - WIRE // 2, min(ya, yb) - WIRE // 2,
                            max(xa, xb) + WIRE // 2, max(ya, yb) + WIRE // 2)
                self.shapes.paint(LAYERS[a[0]], rect)
                self.drawn.setdefault(LAYERS[a[0]], []).append((net, rect))
                entry.path_shapes.append((LAYERS[a[0]], rect))


def reach_all(make_router, pins, attempts, log=None):
    """Reach every pin with a fresh router from make_router(), in the order given.

    A pin that finds no room goes to the front and the access starts again, so
    that it chooses before its neighbours. Returns the router and the order that worked.
    """
    order = list(pins)
    for attempt in range(attempts):
        router = make_router()
        try:
            for pin in order:
                router.access(pin.net, pin)
            return router, order
        except RouteError as error:
            failed = next(pin for pin in order if pin.net == error.net and pin.rect == error.rect)
            if log:
                log(f"access attempt {attempt + 1}: {error}")
            order.remove(failed)
            order.insert(0, failed)
    raise RouteError(f"no access to every pin after {attempts} attempts")


def inside(inner, outer):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def candidates(low, high, step):
    """Points from low to high on the manufacturing grid, middle first."""
    middle = tech.snap_down((low + high) // 2)
    points = [middle]
    offset = step
    while middle - offset >= low or middle + offset <= high:
        for value in (middle - offset, middle + offset):
            if low <= value <= high:
                points.append(tech.snap_down(value))
        offset += step
    return points


def jogs(x, y, gx, gy):
    """The two L-shaped metal-4 jogs from (x, y) to (gx, gy), along x first or along y first."""
    half = WIRE // 2
    along_x = [Rect(min(x, gx) - half, y - half, max(x, gx) + half, y + half),
               Rect(gx - half, min(y, gy) - half, gx + half, max(y, gy) + half)]
    along_y = [Rect(x - half, min(y, gy) - half, x + half, max(y, gy) + half),
               Rect(min(x, gx) - half, gy - half, max(x, gx) + half, gy + half)]
    return [along_x, along_y]


def spacing(layer, rect, other):
    """Spacing on a layer, wider beside metal 4 over 3 um wide (m4.5ab)."""
    if layer == "metal4" and min(max(rect.width, rect.height), max(other.width, other.height)) > 0 and \
            (min(rect.width, rect.height) > 3000 or min(other.width, other.height) > 3000):
        return tech.M4_WIDE_SPACE
    return SPACE[layer]


def bridges(a, b):
    """Rectangles that fill the gap between two rectangles that do not touch."""
    def span(a0, a1, b0, b1):
        if a1 < b0:
            return a1, b0, True
        if b1 < a0:
            return b1, a0, True
        return max(a0, b0), min(a1, b1), False

    x0, x1, gap_x = span(a.x0, a.x1, b.x0, b.x1)
    y0, y1, gap_y = span(a.y0, a.y1, b.y0, b.y1)
    if gap_x and gap_y or x0 == x1 or y0 == y1:
        # diagonal: an L through the corner of a, as wide as the narrower side
        corner_x = a.x1 if a.x1 < b.x0 else a.x0
        corner_y = a.y1 if a.y1 < b.y0 else a.y0
        width = min(a.width, a.height, b.width, b.height)
        hx0, hx1 = sorted((corner_x, b.x0 if a.x1 < b.x0 else b.x1))
        vx0, vx1 = (b.x0, b.x0 + width) if a.x1 < b.x0 else (b.x1 - width, b.x1)
        hy0, hy1 = (corner_y - width, corner_y) if a.y1 < b.y0 else (corner_y, corner_y + width)
        vy0, vy1 = sorted((corner_y - width if a.y1 < b.y0 else corner_y + width, b.y0 if a.y1 < b.y0 else b.y1))
        return [Rect(min(hx0, vx0), hy0, max(hx1, vx1), hy1), Rect(vx0, min(vy0, hy0), vx1, max(vy1, hy1))]
    return [Rect(x0, y0, x1, y1)]
