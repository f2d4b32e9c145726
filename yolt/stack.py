"""Row cells drawn from their transistor networks, with one poly column per gate through both strips."""

import bisect
import heapq
import itertools
from collections import Counter
from dataclasses import dataclass, field
from functools import cached_property

from . import template as t
from .pcells import NFET, PFET, Canvas, LayoutError, licon_rows, mos, poly_contact
from .row import frame, to_rail

RAILS = {"VGND", "VPWR"}
START = object()                        # the start of a diffusion in least_breaks
BREAK_PITCH = 2 * t.GATE_PITCH          # two end contacts and difftap.3 between them
LEVELS = (530, 930, 1295, 1665, 2035, 2405, t.HEIGHT - 530)   # met1 levels on the contact columns
N_STRAP_TOP = 615
LI_SPACE, MET1_SPACE, MCON_SPACE = 170, 140, 190
LI_AREA = 56100                         # li.6, in nm2
PAD_REACH = 165                         # li1 half width at a poly pad
VIA_PAD = (145, 115)                    # met1 around an mcon: m1.5 across, m1.4 along
WIRE = 70                               # half of m1.1

# Routing tries over all gate orders before a network is refused. The drawable networks route at the 64th try (TH23),
# the 156th (TH34w2) and the 254th (the review's surviving TH34w2 mutant).
ROUTING_TRIES = 320


class RoutingError(LayoutError):
    def __init__(self, text, net=None, gate=None):
        super().__init__(text)
        self.net, self.gate = net, gate


@dataclass(frozen=True)
class Fet:
    gate: str
    one: str
    other: str


@dataclass
class Plan:
    gates: list                     # gate net at each position
    n_nodes: list                   # per strip, for each gap: (left net, right net); equal nets mean shared diffusion
    p_nodes: list
    breaks: int = 0


# Gate order

def orders(nfets, pfets, first, most=2000):
    """Gate orders that both strips can follow, fewest breaks first. first names the gate at the left end."""
    found, best, bounds = [], [len(nfets) + 1], {}
    by_gate = {side: {} for side in ("n", "p")}
    for side, fets in (("n", nfets), ("p", pfets)):
        for n, fet in enumerate(fets):
            by_gate[side].setdefault(fet.gate, []).append((n, fet))

    def least(side, used, node):
        if (side, used, node) not in bounds:
            bounds[side, used, node] = least_breaks(nfets if side == "n" else pfets, used, node)
        return bounds[side, used, node]

    def options(side, used, node, gate):
        # continue from the node where a free fet of this gate touches it, else start a new diffusion
        free = [(n, fet) for n, fet in by_gate[side].get(gate, ()) if n not in used]
        going = [(n, fet.other if node == fet.one else fet.one, node)
                 for n, fet in free if node in (fet.one, fet.other)]
        if going:
            return going
        return [(n, fet.other, fet.one) for n, fet in free] + [(n, fet.one, fet.other) for n, fet in free]

    def step(nused, pused, nnode, pnode, gates, nchain, pchain, breaks):
        if len(found) >= most:
            return
        if len(nused) == len(nfets):
            best[0] = min(best[0], breaks)
            found.append((breaks, Plan(list(gates), list(nchain), list(pchain), breaks)))
            return

        # Prune a branch whose strips need more breaks than the best order found so far. Every order below it would
        # be dropped when complete.
        if breaks + least("n", nused, nnode) > best[0] or breaks + least("p", pused, pnode) > best[0]:
            return
        labels = [first] if not gates else sorted({fet.gate for n, fet in enumerate(nfets) if n not in nused})
        for gate in labels:
            p_options = options("p", pused, pnode, gate)
            for nn, nnext, nstart in options("n", nused, nnode, gate):
                for pn, pnext, pstart in p_options:
                    cost = int(bool(gates) and (nstart != nnode or pstart != pnode))
                    if breaks + cost > best[0]:
                        continue
                    step(nused | {nn}, pused | {pn}, nnext, pnext, gates + [gate], nchain + [(nstart, nnext)],
                         pchain + [(pstart, pnext)], breaks + cost)

    if sorted(fet.gate for fet in nfets) != sorted(fet.gate for fet in pfets):
        raise LayoutError("the nfets and pfets do not have the same gates")
    step(frozenset(), frozenset(), None, None, [], [], [], 0)
    found.sort(key=lambda entry: (entry[0], spread(entry[1])))
    return [plan for _, plan in found]


def least_breaks(fets, used, node):
    """Breaks that one strip still needs at least, with its free fets as the edges of a graph on their nets.

    A connected part with k nets of odd degree takes at least max(1, k / 2) diffusions. The diffusion that goes on
    from node costs no break, which we count by giving node one more edge, to a start of its own.
    """
    parent, odd = {}, set()

    def root(net):
        while parent[net] != net:
            net = parent[net]
        return net

    ends = [(fet.one, fet.other) for n, fet in enumerate(fets) if n not in used]
    if node is not None:
        ends.append((START, node))
    for one, other in ends:
        parent.setdefault(one, one)
        parent.setdefault(other, other)
        parent[root(one)] = root(other)
        odd ^= {one}
        odd ^= {other}
    parts = dict.fromkeys({root(net) for net in parent}, 0)
    for net in odd:
        parts[root(net)] += 1
    return sum(max(1, count // 2) for count in parts.values()) - 1


def spread(plan):
    """Gate positions that each net's gates and contacts stretch over, summed: a rough measure of the wiring."""
    reach = {}
    for position, gate in enumerate(plan.gates):
        reach.setdefault(gate, []).append(2 * position)
    for position, ((n_left, n_right), (p_left, p_right)) in enumerate(zip(plan.n_nodes, plan.p_nodes)):
        for net, at in ((n_left, 2 * position - 1), (n_right, 2 * position + 1), (p_left, 2 * position - 1), (p_right, 2 * position + 1)):
            if net not in RAILS:
                reach.setdefault(net, []).append(at)
    return sum(max(places) - min(places) for places in reach.values())


# Placement

@dataclass
class Column:
    x: int
    net: str
    side: str               # "n" or "p"
    contacted: bool = True


@dataclass
class Placement:
    width: int
    gates: list             # (x, net)
    columns: list           # Column per strip contact
    strips: dict            # side: [(gate indices, contacted flags, contact nets)]


def place(plan, externals):
    """Gate positions on the site edges, two sites apart at a break, and each strip's contact columns."""
    xs = [t.GATE_PITCH]
    for n in range(1, len(plan.gates)):
        broken = plan.n_nodes[n][0] != plan.n_nodes[n - 1][1] or plan.p_nodes[n][0] != plan.p_nodes[n - 1][1]
        xs.append(xs[-1] + (BREAK_PITCH if broken else t.GATE_PITCH))
    end = t.GATE_LENGTH // 2 + 55 + t.LICON // 2
    right = xs[-1] + end + t.LICON // 2 + 40 + t.DIFF_MARGIN
    width = -(-right // t.SITE_WIDTH) * t.SITE_WIDTH
    uses = {}
    for side, nodes in (("n", plan.n_nodes), ("p", plan.p_nodes)):
        for left, right_net in nodes:
            for net in (left, right_net):
                uses[side, net] = uses.get((side, net), 0) + 1
    gate_nets = {net for net in plan.gates}
    columns, strips = [], {}
    for side, nodes in (("n", plan.n_nodes), ("p", plan.p_nodes)):
        segments, current = [], None
        for n, (left, right_net) in enumerate(nodes):
            if current is None or left != nodes[n - 1][1]:
                current = {"gates": [], "nets": [left]}
                segments.append(current)
            current["gates"].append(n)
            current["nets"].append(right_net)
        strips[side] = []
        for segment in segments:
            nets, gates = segment["nets"], segment["gates"]
            x_columns = [xs[gates[0]] - end] + [(xs[a] + xs[b]) // 2 for a, b in zip(gates, gates[1:])] + [xs[gates[-1]] + end]
            flags = []
            for k, (x, net) in enumerate(zip(x_columns, nets)):
                inner = 0 < k < len(nets) - 1
                # an inner node between two fets that nothing else touches needs no contact
                needed = not inner or net in RAILS or net in externals or net in gate_nets or uses[side, net] > 2
                flags.append(needed)
                columns.append(Column(x, net, side, needed))
            strips[side].append((gates, flags, nets))
    return Placement(width, list(zip(xs, plan.gates)), columns, strips)


# Routing grid

@dataclass(frozen=True)
class Band:
    """The li1 rows between the strips, and where the pfet straps begin, for one pfet width."""
    p_width: int

    @cached_property
    def rows(self):
        # A narrower pfet strip leaves room for a fourth row on the met1 track at 2.035 um (licon.9 + psdm.5a).
        return t.POLY_ROWS + ((t.HIGH_POLY_ROW,) if self.p_width <= t.NARROW_PFET_WIDTH else ())

    @cached_property
    def top(self):
        return len(self.rows) - 1

    @cached_property
    def p_strap_bottom(self):
        bottom = t.HEIGHT - t.NDIFF_BOTTOM - self.p_width
        return licon_rows(bottom, bottom + self.p_width)[0] - t.LI_LICON_END

    @cached_property
    def via_levels(self):
        return tuple(LEVELS.index(y) if y in LEVELS else row + 1 for row, y in enumerate(self.rows))

    @cached_property
    def row_of_level(self):
        return {level: row for row, level in enumerate(self.via_levels)}

    def via_of_row(self, row):
        return self.via_levels[row]

    def span(self, level):
        if level == "n":
            return 440, N_STRAP_TOP
        if level == "p":
            return self.p_strap_bottom, self.p_strap_bottom + 170
        return self.rows[level] - 85, self.rows[level] + 85

    def access(self):
        """(row, y, kind): where a pin can take the router's mcon, on a row on a met1 track or on a stub off it."""
        found = [(row, y, "li1") for row, y in enumerate(self.rows) if y in t.met1_tracks()]
        above = min(track for track in t.met1_tracks() if track > self.rows[-1] + 300)
        return found + [(self.top, above, "stub"), (0, 555, "stub")]



@dataclass
class Grid:
    placement: Placement
    band: Band = Band(t.PFET_WIDTH)
    li: dict = field(default_factory=dict)        # (x, row) -> net, for rows 0 to 2
    li_shapes: list = field(default_factory=list) # (box, net) of li1 drawn so far
    pads: dict = field(default_factory=dict)      # gate x -> (row, "horizontal" or "vertical")
    vias: dict = field(default_factory=dict)      # (x, met1 level) -> net
    met1: dict = field(default_factory=dict)      # (x, level) -> net
    wires: dict = field(default_factory=dict)     # ((x, level), (x, level)) -> net
    waiting: dict = field(default_factory=dict)   # contact column x -> a net that still has to reach it
    routed: set = field(default_factory=set)
    reserved: dict = field(default_factory=dict)  # net -> (x, y, layer) kept free for the router's mcon

    def __post_init__(self):
        self.xs = sorted({x for x, _ in self.placement.gates} | {column.x for column in self.placement.columns})
        self.index = {x: n for n, x in enumerate(self.xs)}
        self.contacts = sorted({column.x for column in self.placement.columns})
        self.contact_index = {x: n for n, x in enumerate(self.contacts)}
        self.gate_of = dict(self.placement.gates)
        self.strapped = {side: {column.x for column in self.placement.columns if column.side == side and column.contacted}
                         for side in "np"}

    def contact_xs(self):
        return self.contacts

    def gate_net(self, x):
        return self.gate_of.get(x)

    def pad_box(self, x, row, kind):
        y = self.band.rows[row]
        return (x - PAD_REACH, y - 85, x + PAD_REACH, y + 85) if kind == "horizontal" else (x - 85, y - PAD_REACH, x + 85, y + PAD_REACH)

    def pad_fits(self, x, row, extra=()):
        """The first pad kind that fits at the gate x on row, with extra (box, net) taken as drawn; or None."""
        net = self.gate_of[x]
        if self.li.get((x, row)) not in (None, net):
            return None
        for kind in ("horizontal", "vertical"):
            box = self.pad_box(x, row, kind)
            if _clear(box, self.li_shapes, net, LI_SPACE) and _clear(box, extra, net, LI_SPACE):
                return kind
        return None

    def shapes(self, net=None):
        """met1 and mcon boxes of the other nets: (left, bottom, right, top, layer)."""
        found = []
        for (x, level), owner in self.met1.items():
            if owner != net:
                dx, dy = VIA_PAD if (x, level) in self.vias else (WIRE, WIRE)
                found.append((x - dx, LEVELS[level] - dy, x + dx, LEVELS[level] + dy, "met1"))
        for (a, b), owner in self.wires.items():
            if owner != net:
                found.append(_wire_box(a, b) + ("met1",))
        for (x, level), owner in self.vias.items():
            if owner != net:
                found.append((x - 85, LEVELS[level] - 85, x + 85, LEVELS[level] + 85, "mcon"))
        for owner, (x, y, _) in self.reserved.items():
            if owner != net:
                found.append((x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1], "met1"))
                found.append((x - 85, y - 85, x + 85, y + 85, "mcon"))
        return found


class Bins:
    """(box, owner) pairs filed by x, so that a spacing test reads only the shapes within its reach."""

    WIDTH = 480

    def __init__(self, shapes, space):
        self.space, self.bins = space, {}
        for shape in shapes:
            box = shape[0]
            for bin in range((box[0] - space) // self.WIDTH, (box[2] + space) // self.WIDTH + 1):
                self.bins.setdefault(bin, []).append(shape)

    def clear(self, box, net):
        return all(_clear(box, self.bins.get(bin, ()), net, self.space)
                   for bin in range(box[0] // self.WIDTH, box[2] // self.WIDTH + 1))


class Search:
    """What one search for net reads from the grid, gathered on first use. The grid stays as it is until the path
    found is committed."""

    def __init__(self, grid, net):
        self.grid, self.net = grid, net
        self.open_gates = sorted((x, gate_net) for x, gate_net in grid.placement.gates
                                 if gate_net != net and x not in grid.pads)
        self.open_xs = [x for x, _ in self.open_gates]
        self.rows = range(len(grid.band.rows))
        self.layers, self.pads, self.crowding = {}, {}, {}

    def on(self, layer):
        if layer not in self.layers:
            if layer == "li1":
                self.layers[layer] = Bins(self.grid.li_shapes, LI_SPACE)
            else:
                others = [(box, None) for box in self.grid.shapes(self.net) if box[4] == layer]
                self.layers[layer] = Bins(others, MET1_SPACE if layer == "met1" else MCON_SPACE)
        return self.layers[layer]

    def li_clear(self, boxes):
        """Whether li1 boxes of net keep li.3 from every other net's li1."""
        return all(self.on("li1").clear(box, self.net) for box in boxes)

    def met1_free(self, box, layer="met1"):
        return self.on(layer).clear(box, self.net)

    def pad_kinds(self, x, row):
        """(kind, box) of each pad at the gate x on row that the li1 drawn so far leaves room for, in pad_fits order."""
        if (x, row) not in self.pads:
            net = self.grid.gate_of[x]
            kinds = []
            if self.grid.li.get((x, row)) in (None, net):
                for kind in ("horizontal", "vertical"):
                    box = self.grid.pad_box(x, row, kind)
                    if self.on("li1").clear(box, net):
                        kinds.append((kind, box))
            self.pads[x, row] = kinds
        return self.pads[x, row]

    def starved(self, boxes):
        """An unpadded gate of another net near li1 boxes of net that no longer has a row for its pad, or None."""
        extra = [(box, self.net) for box in boxes]
        low = bisect.bisect_left(self.open_xs, min(box[0] for box in boxes) - 400)
        high = bisect.bisect_right(self.open_xs, max(box[2] for box in boxes) + 400)
        for x, gate_net in self.open_gates[low:high]:
            if not any(_touches(box, (x - 400, 0, x + 400, t.HEIGHT)) for box in boxes):
                continue
            pads = [box for row in self.rows for _, box in self.pad_kinds(x, row)]
            if not any(_clear(box, extra, gate_net, LI_SPACE) for box in pads):
                return x
        return None

    def crowds(self, x):
        """How many unpadded gates of other nets li1 of net at x would stand beside."""
        if x not in self.crowding:
            self.crowding[x] = sum(1 for gate_x, _ in self.open_gates if abs(gate_x - x) < 500)
        return self.crowding[x]


def _wire_box(a, b):
    (xa, la), (xb, lb) = a, b
    return (min(xa, xb) - WIRE, min(LEVELS[la], LEVELS[lb]) - WIRE, max(xa, xb) + WIRE, max(LEVELS[la], LEVELS[lb]) + WIRE)


def _clear(box, shapes, net, space):
    """Whether no shape of another net, given as (box, owner), comes closer to box than space, corners included."""
    left, bottom, right, top = box[:4]
    limit = space * space
    for other, owner in shapes:
        if owner == net:
            continue

        # This loop carries most of the router's time, so it spells out the gaps rather than calling max and min.
        dx = other[0] - right if other[0] > right else left - other[2] if left > other[2] else 0
        if dx >= space:
            continue
        dy = other[1] - top if other[1] > top else bottom - other[3] if bottom > other[3] else 0
        if dy < space and dx * dx + dy * dy < limit:
            return False
    return True


def _touches(one, two):
    return max(one[0], two[0]) <= min(one[2], two[2]) and max(one[1], two[1]) <= min(one[3], two[3])


def li_boxes(band, previous, node):
    """The li1 that a step onto node draws: the node's own square and the run or riser from previous."""
    _, x, level = node
    low, high = band.span(level)
    boxes = [(x - 85, low, x + 85, high)]
    if previous and previous[0] == "li":
        _, px, plevel = previous
        if plevel == level:
            boxes.append((min(px, x) - 85, low, max(px, x) + 85, high))
        else:
            boxes.append((x - 85, min(band.span(level)[0], band.span(plevel)[0]), x + 85,
                          max(band.span(level)[1], band.span(plevel)[1])))
    return boxes


# Maze routing

LI_STEP, RISER_COST, MET1_STEP, VIA_COST = 1, 3, 2, 4
CROWDING = 2            # for li1 beside another net's gate that has no pad yet
RESERVED = 12           # for met1 on a column whose contact belongs to a net not routed yet


def neighbours(grid, node):
    """(cost, next node) from a routing node: ("li", x, row) with row 0..2 or "n"/"p", or ("m1", x, level)."""
    kind, x, level = node
    band = grid.band
    if kind == "li" and level in range(len(band.rows)):
        at = grid.index[x]
        for other in (at - 1, at + 1):
            if 0 <= other < len(grid.xs):
                yield LI_STEP, ("li", grid.xs[other], level)
        if x in grid.contact_index:
            for other in (level - 1, level + 1):
                if 0 <= other <= band.top:
                    yield RISER_COST, ("li", x, other)
            if level == 0 and x in grid.strapped["n"]:
                yield RISER_COST, ("li", x, "n")
            if level == band.top and x in grid.strapped["p"]:
                yield RISER_COST, ("li", x, "p")
            yield VIA_COST, ("m1", x, band.via_of_row(level))
    elif kind == "li":
        yield RISER_COST, ("li", x, 0 if level == "n" else band.top)
        yield VIA_COST, ("m1", x, 0 if level == "n" else len(LEVELS) - 1)
    else:
        at = grid.contact_index[x]
        for other in (at - 1, at + 1):
            if 0 <= other < len(grid.contacts):
                yield MET1_STEP * abs(grid.contacts[other] - x) // t.GATE_PITCH + MET1_STEP, ("m1", grid.contacts[other], level)
        for other in (level - 1, level + 1):
            if 0 <= other < len(LEVELS):
                yield MET1_STEP, ("m1", x, other)
        if level in band.row_of_level:
            yield VIA_COST, ("li", x, band.row_of_level[level])
        if level == 0 and x in grid.strapped["n"]:
            yield VIA_COST, ("li", x, "n")
        if level == len(LEVELS) - 1 and x in grid.strapped["p"]:
            yield VIA_COST, ("li", x, "p")


def allowed(search, node, previous, strap_owner):
    grid, net = search.grid, search.net
    kind, x, level = node
    if kind == "li":
        if level in ("n", "p"):
            return strap_owner.get((x, level)) == net
        if grid.li.get((x, level)) not in (None, net):
            return False
        boxes = li_boxes(grid.band, previous, node)
        return search.li_clear(boxes) and search.starved(boxes) is None
    box = (x - WIRE, LEVELS[level] - WIRE, x + WIRE, LEVELS[level] + WIRE)
    if previous and previous[0] == "li":
        box = (x - VIA_PAD[0], LEVELS[level] - VIA_PAD[1], x + VIA_PAD[0], LEVELS[level] + VIA_PAD[1])
        if not search.met1_free((x - 85, LEVELS[level] - 85, x + 85, LEVELS[level] + 85), "mcon"):
            return False
    if previous and previous[0] == "m1":
        box = _wire_box((previous[1], previous[2]), (x, level))
    return grid.met1.get((x, level)) in (None, net) and search.met1_free(box)


def route_net(grid, net, terminals, strap_owner):
    """Join the terminals of one net. A terminal is a set of nodes, any one of which will do."""
    terminals = sorted(terminals[:-1], key=len) + terminals[-1:] if len(terminals) > 1 else terminals
    tree = None
    for goal in terminals[1:]:
        if tree is not None and tree & set(goal):
            continue
        search = Search(grid, net)
        sources = tree if tree is not None else {node for node in terminals[0] if allowed(search, node, None, strap_owner)}
        if not sources:
            raise RoutingError(f"net {net} has no free start", net)
        counter = itertools.count()
        queue = [(0, next(counter), node) for node in sorted(sources, key=str)]
        heapq.heapify(queue)
        cost, parent, reached = {node: 0 for node in sources}, {}, None
        while queue:
            spent, _, node = heapq.heappop(queue)
            if spent > cost.get(node, float("inf")):
                continue
            if node in goal:
                reached = node
                break
            for step, nxt in neighbours(grid, node):
                if nxt[0] == "li" and nxt[2] not in ("n", "p"):
                    step += CROWDING * search.crowds(nxt[1])
                if nxt[0] == "m1" and grid.waiting.get(nxt[1], net) != net:
                    step += RESERVED
                if cost.get(nxt, float("inf")) <= spent + step or not allowed(search, nxt, node, strap_owner):
                    continue
                cost[nxt], parent[nxt] = spent + step, node
                heapq.heappush(queue, (spent + step, next(counter), nxt))
        if reached is None:
            # A path committed before may have left another net's gate with no row for its pad, although no single
            # step of it did. Name that gate, so that route() fixes its pad and tries again.
            _refuse_starved(grid, net)
            raise RoutingError(f"net {net} cannot be routed", net)
        path = [reached]
        while path[-1] not in sources:
            path.append(parent[path[-1]])
        path.reverse()
        commit(grid, net, path)
        tree = (tree or set()) | set(path)
    if tree is None:
        tree = {next(iter(sorted(terminals[0], key=str)))}
        commit(grid, net, list(tree))
    for terminal in terminals:
        _, x, _ = next(iter(terminal))
        if x in grid.gate_of and grid.gate_net(x) == net and x not in grid.pads:
            for row in sorted(node[2] for node in terminal if node in tree):
                kind = grid.pad_fits(x, row)
                if kind:
                    grid.pads[x] = (row, kind)
                    grid.li_shapes.append((grid.pad_box(x, row, kind), net))
                    break
            else:
                raise RoutingError(f"net {net} has no room for its pad at {x}", net)
    _refuse_starved(grid, net)
    return tree


def _refuse_starved(grid, net):
    for gate_x, gate_net in grid.placement.gates:
        if gate_net != net and gate_x not in grid.pads and not any(grid.pad_fits(gate_x, row) for row in range(len(grid.band.rows))):
            raise RoutingError(f"net {net} leaves the gate at {gate_x} ({gate_net}) no row for its pad", gate_net, gate_x)


def commit(grid, net, path):
    previous = None
    for node in path:
        kind, x, level = node
        if kind == "li":
            if level not in ("n", "p"):
                grid.li[x, level] = net
            grid.li_shapes += [(box, net) for box in li_boxes(grid.band, previous, node)]
        else:
            grid.met1[x, level] = net
        if previous and previous[0] != kind:
            via = previous if previous[0] == "m1" else node
            grid.vias[via[1], via[2]] = net
        if previous and previous[0] == "m1" and kind == "m1":
            grid.wires[(previous[1], previous[2]), (x, level)] = net
        previous = node


def route(placement, nets, order, pins=(), band=Band(t.PFET_WIDTH)):
    """Route every net in the order given, with an access point for each pin; returns the grid or raises RoutingError."""
    grid = Grid(placement, band)
    strap_owner = {(column.x, column.side): column.net for column in placement.columns if column.contacted}
    for net in order:
        grid.waiting = {column.x: column.net for column in placement.columns
                        if column.contacted and column.net in nets and column.net != net and column.net not in grid.routed}
        for _ in range(len(placement.gates)):
            before = _state(grid)
            terminals = [{node for node in terminal if node[1] not in grid.pads or node[2] == grid.pads[node[1]][0]}
                         for terminal in nets[net]]
            if net in pins:
                candidates = access_candidates(grid, net)
                if not candidates:
                    raise RoutingError(f"net {net} has no free access point", net)
                terminals.append(set(candidates))
            try:
                tree = route_net(grid, net, terminals, strap_owner)
                break
            except RoutingError as error:
                if error.gate is None:
                    raise
                _restore(grid, before)
                if error.gate in grid.pads or not _keep_pad(grid, error.gate):
                    raise
        else:
            raise RoutingError(f"net {net} starves one gate after another", net)
        if net in pins:
            node = next(node for node in sorted(candidates, key=str) if node in tree)
            grid.reserved[net] = x, y, kind = candidates[node]
            point = li_boxes(grid.band, None, node)
            if kind == "stub":
                row = grid.band.top if y > grid.band.rows[1] else 0
                row_y = grid.band.rows[row]
                point.append((x - 85, min(y, row_y) - 85, x + 85, max(y, row_y) + 85))
            if kind == "jog":
                point.append(_jog_box(node[1], x, y))
            grid.li_shapes += [(box, net) for box in point[1:]]
            _fill_lone_point(grid, net, x, y, point)
        grid.routed.add(net)
    for x, net in placement.gates:
        if x not in grid.pads:
            raise RoutingError(f"the gate at {x} ({net}) has no pad", net)
    return grid


# Every key and value here is a number, a string or a tuple of them, so copying the containers is enough.

def _state(grid):
    return (dict(grid.li), list(grid.li_shapes), dict(grid.pads), dict(grid.vias), dict(grid.met1), dict(grid.wires),
            dict(grid.reserved))


def _restore(grid, state):
    li, li_shapes, pads, vias, met1, wires, reserved = state
    grid.li, grid.li_shapes, grid.pads = dict(li), list(li_shapes), dict(pads)
    grid.vias, grid.met1, grid.wires, grid.reserved = dict(vias), dict(met1), dict(wires), dict(reserved)


def _keep_pad(grid, x):
    """Fix the pad of the gate at x on the first row where it fits now, so that the next try routes around it."""
    for row in range(len(grid.band.rows)):
        kind = grid.pad_fits(x, row)
        if kind:
            grid.pads[x] = (row, kind)
            grid.li_shapes.append((grid.pad_box(x, row, kind), grid.gate_net(x)))
            grid.li[x, row] = grid.gate_net(x)
            return True
    return False


def terminals_of(placement, net, band=Band(t.PFET_WIDTH)):
    found = []
    for column in placement.columns:
        if column.net == net and column.contacted:
            found.append({("li", column.x, column.side)})
    for x, gate in placement.gates:
        if gate == net:
            found.append({("li", x, row) for row in range(len(band.rows))})
    return found


def access_candidates(grid, net):
    """{li1 node: (x, y, layer)} where the router could land on the net, if its li1 reached the node.

    On rows 1 and 2 a crossing of a vertical track. Off row 2 (or row 0), a stub up (or down) a track column that has
    no pfet (nfet) contact, to the met1 track at 2.035 um (0.555 um). Where no contact column lies on a vertical track,
    the points of jog_candidates instead.
    """
    found, search = {}, Search(grid, net)
    tracks = set(t.vertical_tracks(grid.placement.width)) & set(grid.contacts)
    if not tracks:
        return jog_candidates(grid, net, search)
    for row, y, kind in grid.band.access():
        for x in sorted(tracks):
            node = ("li", x, row)
            if node in found or kind == "stub" and x in grid.strapped["p" if row == grid.band.top else "n"]:
                continue
            pad = (x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1])
            if not search.met1_free(pad) or not search.met1_free((x - 85, y - 85, x + 85, y + 85), "mcon"):
                continue
            if grid.li.get((x, row)) not in (None, net) or not search.li_clear(li_boxes(grid.band, None, node)):
                continue
            row_y = grid.band.rows[row]
            if kind == "stub" and not search.li_clear([(x - 85, min(y, row_y) - 85, x + 85, max(y, row_y) + 85)]):
                continue
            found[node] = (x, y, kind)
    return found


def jog_candidates(grid, net, search):
    """{li1 node: (x, y, "jog")} for a placement with no contact column on a vertical track, as in a one-gate cell.

    The pin runs along a row on a met1 track from the grid node nearest a vertical track to the crossing.
    """
    found = {}
    for row, y, kind in grid.band.access():
        if kind != "li1":
            continue
        for track in t.vertical_tracks(grid.placement.width):
            x = min(grid.xs, key=lambda other: (abs(other - track), other))
            node = ("li", x, row)
            if node in found or grid.li.get((x, row)) not in (None, net):
                continue
            pad = (track - VIA_PAD[0], y - VIA_PAD[1], track + VIA_PAD[0], y + VIA_PAD[1])
            if not search.met1_free(pad) or not search.met1_free((track - 85, y - 85, track + 85, y + 85), "mcon"):
                continue
            boxes = li_boxes(grid.band, None, node) + [_jog_box(x, track, y)]
            if search.li_clear(boxes) and search.starved(boxes) is None:
                found[node] = (track, y, "jog")
    return found


def _jog_box(x, track, y):
    return (min(x, track) - 85, y - 85, max(x, track) + 85, y + 85)


def _fill_lone_point(grid, net, x, y, point):
    """Widen the li1 of an access point to li.6 where the router reached it only through its mcon."""
    joined = any(_touches(box, other) for box in point for other, owner in grid.li_shapes
                 if owner == net and not any(_inside(other, mine) for mine in point))
    if joined or max((box[2] - box[0]) * (box[3] - box[1]) for box in point) >= LI_AREA:
        return
    search = Search(grid, net)
    for box in ((x - PAD_REACH, y - 85, x + PAD_REACH, y + 85), (x - 85, y - PAD_REACH, x + 85, y + PAD_REACH)):
        if search.li_clear([box]) and search.starved([box]) is None:
            grid.li_shapes.append((box, net))
            return
    raise RoutingError(f"net {net} has no room for li1 around its access point", net)


def _inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def access(grid, net):
    return grid.reserved.get(net)


# Drawing

def draw(canvas, grid, placement, nfets, pfets, n_width, p_width):
    top = t.HEIGHT - t.NDIFF_BOTTOM
    p_bottom_edge = top - p_width
    xs = [x for x, _ in placement.gates]
    devices = {}
    for side, model, bottom, width in (("n", NFET, t.NDIFF_BOTTOM, n_width), ("p", PFET, p_bottom_edge, p_width)):
        devices[side] = []
        for gates, flags, _ in placement.strips[side]:
            kwargs = {"poly_top": top + t.POLY_ENDCAP} if side == "n" else {}
            devices[side].append(mos(canvas, model, [xs[g] for g in gates], bottom, width, contacted=flags, **kwargs))
    n_top = devices["n"][0].licons[-1] + t.LICON + t.LI_LICON_END
    p_low = devices["p"][0].licons[0] - t.LI_LICON_END

    # rails
    for column in placement.columns:
        if column.contacted and column.net in RAILS:
            if column.side == "n":
                to_rail(canvas, column.x, 0, n_top, "VGND")
            else:
                to_rail(canvas, column.x, p_low, 0, "VPWR")

    # poly pads and li1
    for x, (row, kind) in grid.pads.items():
        poly_contact(canvas, x, grid.band.rows[row], li_left=x, li_right=x, enclosure=kind)
    for box, _ in grid.li_shapes:
        canvas.box("li1.drawing", *box)

    # mcons, with the strap tops raised to hold them
    for (x, level), _ in grid.vias.items():
        y = LEVELS[level]
        canvas.box("mcon.drawing", x - 85, y - 85, x + 85, y + 85)
        canvas.box("met1.drawing", x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1])
        if level == 0:
            canvas.box("li1.drawing", x - 85, N_STRAP_TOP - 170, x + 85, N_STRAP_TOP)

    # met1 wires
    for (a, b), _ in grid.wires.items():
        canvas.box("met1.drawing", *_wire_box(a, b))
    return n_top


def build(layout, name, nfets, pfets, inputs, first="Z", n_width=t.NFET_WIDTH, p_width=t.PFET_WIDTH, plans=60, tries=40,
          limit=ROUTING_TRIES, output="Y"):
    """Draw the cell; returns (cell, width).

    For each gate order, nets are routed in turn; a net that fails, or a pin left without an access point, moves to
    the front and the routing starts again, up to tries times for each order and limit times in all.
    """
    externals, pins = set(inputs) | {output}, [*inputs, output]
    nets = sorted({fet.gate for fet in nfets} | {node for fet in nfets + pfets for node in (fet.one, fet.other)} - RAILS)
    band, failures = Band(p_width), []
    for plan in orders(nfets, pfets, first)[:plans]:
        placement = place(plan, externals)
        routed = {net: terminals_of(placement, net, band) for net in nets}
        routed = {net: found for net, found in routed.items() if len(found) > 1 or net in externals}
        spans = {net: max(_span(found)) - min(_span(found)) for net, found in routed.items()}
        order = sorted(routed, key=lambda net: (net not in ("Z", output), net in externals, -spans[net], net))
        failed = {}
        for _ in range(tries):
            if len(failures) >= limit:
                break

            # Routing is a function of the gate order and the net order, and moving the failed net to the front often
            # comes back to a net order already tried. Such a try fails as before, so we count its failure again
            # without routing it.
            error = failed.get(tuple(order))
            if error is None:
                try:
                    grid = route(placement, routed, order, pins=pins, band=band)
                except RoutingError as caught:
                    error = failed[tuple(order)] = caught
            if error is not None:
                failures.append(error)
                if error.net not in order or order[0] == error.net:
                    break
                order = [error.net] + [net for net in order if net != error.net]
                continue
            points = {net: access(grid, net) for net in pins}
            canvas = Canvas(layout, name)
            frame(canvas, placement.width, npc_top=max(band.rows) + t.NPC_TOP - t.POLY_ROWS[-1])
            draw(canvas, grid, placement, nfets, pfets, n_width, p_width)
            for net, (x, y, layer) in points.items():
                if layer == "met1":
                    column = min(grid.contact_xs(), key=lambda other: abs(other - x))
                    canvas.box("met1.drawing", min(x, column) - 115, y - 115, max(x, column) + 115, y + 115)
                if layer in ("stub", "jog"):
                    layer = "li1"
                canvas.label(f"{layer}.label", net, x, y)
            return canvas.cell, placement.width
        if len(failures) >= limit:
            break
    if not failures:
        raise RoutingError(f"{name}: no gate order to wire")
    counts = Counter(error.net for error in failures)
    net, times = counts.most_common(1)[0]
    raise RoutingError(f"{name}: no gate order could be wired after {len(failures)} failed routing tries; net {net} "
                       f"failed most, {times} times; last: {failures[-1]}", net)


def _span(terminals):
    return [node[1] for terminal in terminals for node in terminal]
