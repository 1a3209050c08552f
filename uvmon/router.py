"""In-cell wiring on li1 and met1, and pin growth over the via pads of the block's router."""

import heapq
from collections import defaultdict
from itertools import groupby

from .devices import Rect


class RoutingError(Exception):
    """The wiring does not fit the cell."""


def spaced(first, second, space):
    """True when two rectangles are at least space apart in x or in y."""
    return (second.x0 - first.x1 >= space or first.x0 - second.x1 >= space
            or second.y0 - first.y1 >= space or first.y0 - second.y1 >= space)


def clear_of(drawing, rect, space):
    """True when rect keeps space from every shape of another net on its layer."""
    return all(spaced(rect, other, space) for other in drawing.on(rect.layer) if other.net != rect.net)


def stretch_pin(rules, drawing, net, tracks_y):
    """Stretch each li1 rectangle of a pin to hold the via pad on the nearest track row beyond it, where li.3 allows.

    OpenROAD also takes points between the tracks, whose pad would hang over a pin as short as
    a pad's li1; reaching a second track row gives it room. The shorter way is taken, to keep
    the input capacitance low.
    """
    half = rules.nm("ct.1_a") // 2
    space = rules.nm("li.3")
    for piece in list(drawing.on("li1.drawing", net)):
        trials = []
        below = [y for y in tracks_y if y + half < piece.y0]
        above = [y for y in tracks_y if y - half > piece.y1]
        if below:
            trials.append(Rect("li1.drawing", piece.x0, below[-1] - half, piece.x1, piece.y0, net))
        if above:
            trials.append(Rect("li1.drawing", piece.x0, piece.y1, piece.x1, above[0] + half, net))
        for trial in sorted(trials, key=lambda rect: rect.height):
            if clear_of(drawing, trial, space):
                drawing.add(trial.layer, trial.x0, trial.y0, trial.x1, trial.y1, net)
                break


def maximal_rectangles(boxes):
    """The rectangles inside the union of boxes (x0, y0, x1, y1) that cannot grow inside it."""
    xs = sorted({box[0] for box in boxes} | {box[2] for box in boxes})
    ys = sorted({box[1] for box in boxes} | {box[3] for box in boxes})
    filled = [[any(b[0] <= xs[i] and xs[i + 1] <= b[2] and b[1] <= ys[j] and ys[j + 1] <= b[3] for b in boxes)
               for i in range(len(xs) - 1)] for j in range(len(ys) - 1)]
    found = set()
    for bottom in range(len(ys) - 1):
        run = [True] * (len(xs) - 1)
        for top in range(bottom, len(ys) - 1):
            run = [both and cell for both, cell in zip(run, filled[top])]
            for full, columns in groupby(range(len(run)), key=run.__getitem__):
                if not full:
                    continue
                columns = list(columns)
                start, end = columns[0], columns[-1] + 1
                below = bottom > 0 and all(filled[bottom - 1][start:end])
                above = top + 2 < len(ys) and all(filled[top + 1][start:end])
                if not below and not above:
                    found.add((xs[start], ys[bottom], xs[end], ys[top + 1]))
    return sorted(found)


def covered(box, boxes):
    """True when the union of boxes covers box."""
    x0, y0, x1, y1 = box
    xs = sorted({x0, x1} | {b[i] for b in boxes for i in (0, 2) if x0 < b[i] < x1})
    ys = sorted({y0, y1} | {b[i] for b in boxes for i in (1, 3) if y0 < b[i] < y1})
    return all(any(b[0] <= left and right <= b[2] and b[1] <= bottom and top <= b[3] for b in boxes)
               for left, right in zip(xs, xs[1:]) for bottom, top in zip(ys, ys[1:]))


def _gap(first, second):
    """The rectangle between two boxes that neither overlap nor touch, or None."""
    x0, x1 = sorted((max(first[0], second[0]), min(first[2], second[2])))
    y0, y1 = sorted((max(first[1], second[1]), min(first[3], second[3])))
    overlap_x = min(first[2], second[2]) >= max(first[0], second[0])
    overlap_y = min(first[3], second[3]) >= max(first[1], second[1])
    if overlap_x and overlap_y and (x1 > x0 or y1 > y0):
        return None
    return (x0, y0, x1, y1)


def _filled(gap, boxes):
    """True when metal of the net fills a gap; a gap of no area, where two boxes meet at a corner, never is."""
    return gap[2] > gap[0] and gap[3] > gap[1] and covered(gap, boxes)


def _spaced(first, second, space):
    """spaced() for boxes (x0, y0, x1, y1)."""
    return (second[0] - first[2] >= space or first[0] - second[2] >= space
            or second[1] - first[3] >= space or first[1] - second[3] >= space)


def pad_steps(tracks_x, tracks_y):
    """Steps that pad_access may take: each track crossing is settled once, and a last step finds none left."""
    return len(tracks_x) * len(tracks_y) + 1


def pad_access(rules, drawing, net, tracks_x, tracks_y, width):
    """Grow a pin's li1 until it holds the via pad around every track crossing that it covers.

    The pad is an mcon, which li1 encloses by nothing. A router may place a via at any
    crossing that the pin covers, so no such pad may hang over the pin's edge. Each step grows
    one of the pin's largest rectangles over one pad, taking the smallest growth that keeps
    li.3 to other nets, leaves no gap under li.3 inside the net and keeps half of li.3 from
    the cell's sides. Returns the crossings whose pad does not fit.
    """
    half, space = rules.nm("ct.1_a") // 2, rules.nm("li.3")
    if half <= 0:
        # A pad of no size always counts as covered and one of negative size never grows the pin.
        raise RoutingError(f"net {net}: via pad half-width of {half} nm, it must be positive")
    margin = space // 2
    others = [(r.x0, r.y0, r.x1, r.y1) for r in drawing.on("li1.drawing") if r.net != net]
    refused = []
    steps = pad_steps(tracks_x, tracks_y)
    for _ in range(steps):
        own = [(r.x0, r.y0, r.x1, r.y1) for r in drawing.on("li1.drawing", net)]
        rectangles = maximal_rectangles(own)
        crossings = sorted({(x, y) for box in rectangles for x in tracks_x for y in tracks_y
                            if box[0] <= x <= box[2] and box[1] <= y <= box[3]} - set(refused))
        pending = [(x, y) for x, y in crossings if not covered((x - half, y - half, x + half, y + half), own)]
        if not pending:
            return refused
        x, y = pending[0]
        pad = (x - half, y - half, x + half, y + half)
        choices = []
        for box in rectangles:
            if not (box[0] <= x <= box[2] and box[1] <= y <= box[3]):
                continue
            grown = (min(box[0], pad[0]), min(box[1], pad[1]), max(box[2], pad[2]), max(box[3], pad[3]))
            trial = own + [grown]
            gaps = [_gap(grown, other) for other in own]
            if (grown[0] >= margin and grown[2] <= width - margin
                    and all(_spaced(grown, other, space) for other in others)
                    and all(gap is None or _spaced(grown, other, space) or _filled(gap, trial)
                            for gap, other in zip(gaps, own))):
                added = (grown[2] - grown[0]) * (grown[3] - grown[1]) - (box[2] - box[0]) * (box[3] - box[1])
                choices.append((added, grown))
        if choices:
            drawing.add("li1.drawing", *min(choices)[1], net)
        else:
            refused.append((x, y))
    raise RoutingError(f"net {net}: via pads still uncovered after {steps} steps of pin growth")


# IN-CELL ROUTING

LAYER_SHAPES = {"li1": "li1.drawing", "met1": "met1.drawing"}
SHAPE_LAYERS = {"li1.drawing": "li1", "met1.drawing": "met1", "mcon.drawing": "mcon"}
PASSES = 40            # negotiation passes before the conflicts are reported
PRESENT_START = 0.5    # weight of a node that another net uses, on the first pass
PRESENT_GROWTH = 1.5   # and its growth from pass to pass
NODE_COST = 400        # nm of li1 that a node's history and sharing are scaled to

# Cost per nm of a step. met1 across the rows costs three times its length, so that met1 runs
# along the rows and li1 takes the way between them.
STEP_COST = {("li1", "y"): 1.0, ("li1", "x"): 1.0, ("met1", "x"): 1.0, ("met1", "y"): 3.0}
VIA_COST = 2000     # nm of li1 that a via is worth


def search_pops(columns, rows, starts):
    """Queue entries that one path search may take: each state is settled once and then queues at most
    five moves (four steps and a via)."""
    return starts + 5 * columns * rows * len(LAYER_SHAPES)


class Index:
    """Rectangles of one layer, binned by x for spacing queries."""

    BIN = 1000

    def __init__(self, rects=()):
        self.bins = {}
        for rect in rects:
            self.add(rect)

    def add(self, rect):
        for key in range(rect.x0 // self.BIN - 1, rect.x1 // self.BIN + 2):
            self.bins.setdefault(key, []).append(rect)

    def near(self, rect):
        seen = {}
        for key in range(rect.x0 // self.BIN, rect.x1 // self.BIN + 1):
            for other in self.bins.get(key, ()):
                seen[id(other)] = other
        return seen.values()

    def clear(self, rect, space):
        """True when rect keeps space from every rectangle of another net."""
        return all(other.net == rect.net or spaced(rect, other, space) for other in self.near(rect))

    def clear_all(self, rect, space):
        """True when rect keeps space from every other rectangle, of any net, or is the same rectangle (for cuts)."""
        return all((other.x0, other.y0, other.x1, other.y1) == (rect.x0, rect.y0, rect.x1, rect.y1)
                   or spaced(rect, other, space) for other in self.near(rect))

    def clean(self, rect, space, extra=(), width=0, grid=5):
        """True when rect keeps space from other nets, and every gap under space to its own net can be closed.

        A gap that faces the other shape along an edge is closed later by a bridge, which must then
        keep space from other nets too. A gap at a corner must already be filled by the net's shapes
        and those bridges; where two corners meet on a line, the net must fill one side of it. extra
        holds shapes of the net that are not in the index yet, such as the last step of a path.
        """
        box = (rect.x0, rect.y0, rect.x1, rect.y1)
        bridges, corners = [], []
        for other in self.near(rect):
            if spaced(rect, other, space) or (other.net == rect.net and touching(rect, other)):
                continue
            if other.net != rect.net:
                return False
            overlap_x = min(rect.x1, other.x1) > max(rect.x0, other.x0)
            overlap_y = min(rect.y1, other.y1) > max(rect.y0, other.y0)
            if overlap_x or overlap_y:
                bridge = _bridge(rect, other, width, grid)
                if self.clear(bridge, space):
                    bridges.append((bridge.x0, bridge.y0, bridge.x1, bridge.y1))
                    continue
            corners.append(other)
        if not corners:
            return True
        own = [(r.x0, r.y0, r.x1, r.y1) for r in list(self.near(rect)) + list(extra) if r.net == rect.net]
        own += [box] + bridges
        for other in corners:
            gap = _gap(box, (other.x0, other.y0, other.x1, other.y1))
            if gap is None:
                return False
            x0, y0, x1, y1 = gap
            if x1 > x0 and y1 > y0:
                if not covered(gap, own):
                    return False
            elif y1 == y0 and x1 > x0:
                if not (covered((x0, y0 - grid, x1, y0), own) or covered((x0, y0, x1, y0 + grid), own)):
                    return False
            elif x1 == x0 and y1 > y0:
                if not (covered((x0 - grid, y0, x0, y1), own) or covered((x0, y0, x0 + grid, y1), own)):
                    return False
            else:
                return False
        return True


EMPTY = frozenset()


def parts(terminal):
    """The rectangles of a terminal: one rectangle, or a tuple of joined ones."""
    return terminal if isinstance(terminal, tuple) else (terminal,)


class SquareIndex(Index):
    """Rectangles of one layer binned in squares for the router, over those of an optional base index.

    A rectangle goes into every bin within reach of it, and reach must be at least the spacing
    of any query. Each bin is a frozenset kept in shared, so equal bins of two searches are the
    same object and a tuple of bins makes a quick cache key.
    """

    BIN = 500

    def __init__(self, shared, reach, rects=(), base=None):
        self.shared, self.reach, self.base = shared, reach, base
        super().__init__(rects)

    @classmethod
    def spots(cls, rect):
        """Keys of the bins under rect."""
        return [(column, row) for column in range(rect.x0 // cls.BIN, rect.x1 // cls.BIN + 1)
                for row in range(rect.y0 // cls.BIN, rect.y1 // cls.BIN + 1)]

    def add(self, rect):
        for column in range((rect.x0 - self.reach) // self.BIN, (rect.x1 + self.reach) // self.BIN + 1):
            for row in range((rect.y0 - self.reach) // self.BIN, (rect.y1 + self.reach) // self.BIN + 1):
                grown = self.bins.get((column, row), EMPTY) | {rect}
                self.bins[column, row] = self.shared.setdefault(grown, grown)

    def near(self, rect):
        found = set()
        for spot in self.spots(rect):
            found |= self.bins.get(spot, EMPTY)
            if self.base is not None:
                found |= self.base.bins.get(spot, EMPTY)
        return found


def touching(first, second):
    """True when two rectangles overlap or share a stretch of edge."""
    overlap_x = min(first.x1, second.x1) - max(first.x0, second.x0)
    overlap_y = min(first.y1, second.y1) - max(first.y0, second.y0)
    return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0)


class Router:
    """A negotiated shortest-path router on li1 and met1 over a grid of half-step columns and li.1 rows.

    Nets are routed one at a time against the fixed shapes and against their own wires. Where
    the wires of two nets come too close, both pay for the grid nodes they share on the next
    pass, and the pay grows from pass to pass until no two nets conflict. Every node is judged
    on the real rectangles, not on the grid.
    """

    def __init__(self, rules, drawing, xs, ys):
        self.rules = rules
        self.drawing = drawing
        self.xs, self.ys = xs, ys
        self.half = {"li1": rules.nm("li.1") // 2, "met1": rules.nm("m1.1") // 2}
        self.space = {"li1": rules.nm("li.3"), "met1": rules.nm("m1.2"), "mcon": rules.nm("ct.2")}
        self.width_of = {"li1": rules.nm("li.1"), "met1": rules.nm("m1.1")}
        self.cut = rules.nm("ct.1_a")
        self.metal_side, self.metal_end = rules.nm("791_m1.4"), rules.nm("m1.5")
        self.width = None

    # SHAPES
    def node(self, layer, i, j, net):
        x, y, half = self.xs[i], self.ys[j], self.half[layer]
        return Rect(LAYER_SHAPES[layer], x - half, y - half, x + half, y + half, net)

    def edge(self, layer, a, b, net):
        (i0, j0), (i1, j1) = sorted((a, b))
        half = self.half[layer]
        return Rect(LAYER_SHAPES[layer], self.xs[i0] - half, self.ys[j0] - half,
                    self.xs[i1] + half, self.ys[j1] + half, net)

    def via_shapes(self, i, j, net, along_x=True):
        x, y = self.xs[i], self.ys[j]
        low, high = x - self.cut // 2, y - self.cut // 2
        cut = Rect("mcon.drawing", low, high, low + self.cut, high + self.cut, net)
        landing = Rect("li1.drawing", cut.x0, cut.y0, cut.x1, cut.y1, net)
        ex, ey = (self.metal_end, self.metal_side) if along_x else (self.metal_side, self.metal_end)
        metal = Rect("met1.drawing", cut.x0 - ex, cut.y0 - ey, cut.x1 + ex, cut.y1 + ey, net)
        return [cut, landing, metal]

    def via(self, index, i, j, net, extra=()):
        """The via stack at a node, its met1 pad turned whichever way fits; None when neither does."""
        for along_x in (True, False):
            cut, landing, metal = self.via_shapes(i, j, net, along_x)
            if not index["mcon"].clear_all(cut, self.space["mcon"]):
                return None
            if not index["li1"].clean(landing, self.space["li1"], extra, self.width_of["li1"], self.rules.grid):
                return None
            if (self.inside(metal) and
                    index["met1"].clean(metal, self.space["met1"], extra, self.width_of["met1"], self.rules.grid)):
                return [cut, landing, metal]
        return None

    def inside(self, rect):
        margin = self.space["met1"] // 2 if rect.layer == "met1.drawing" else self.space["li1"] // 2
        return rect.x0 >= margin and rect.x1 <= self.width - margin

    # NEGOTIATION
    def route(self, nets, width, blockages=()):
        """Route every net of nets and draw the wires.

        nets maps a net to its terminals, each an li1 rectangle or a tuple of li1 and met1 rectangles
        that are joined already (a spine). blockages are met1 rectangles that are not drawn, the
        keep-outs of the pins' access points: wires of other nets keep m1.2 from them, and the
        pin's own net may run over its own.
        """
        self.width = width
        fixed = list(self.drawing.rects) + list(blockages)
        self.bin_sets = {}
        self.index = {layer: SquareIndex(self.bin_sets, self.space[layer], [r for r in fixed if r.layer == shape])
                      for shape, layer in SHAPE_LAYERS.items()}
        self.moves, self.areas, self.reaches = {}, {}, {}
        try:
            self.negotiate(nets)
        finally:
            # Drop the caches on the way out, because a caught RoutingError keeps the router alive
            # and they run to a few hundred MB on the Razor flop.
            self.index, self.moves, self.areas, self.reaches, self.bin_sets = {}, {}, {}, {}, {}

    def negotiate(self, nets):
        def span(net):
            rects = [rect for terminal in nets[net] for rect in parts(terminal)]
            return max(r.x1 for r in rects) - min(r.x0 for r in rects)

        names = sorted(nets, key=lambda net: (span(net), net))
        history = defaultdict(float)
        present = PRESENT_START
        routes, footprints = {}, {}
        occupancy = defaultdict(int)
        conflicts = {}
        for attempt in range(PASSES):
            for net in names:
                for key in footprints.pop(net, ()):
                    occupancy[key] -= 1
                found = self.route_net(net, nets[net], occupancy, history, present)
                if found is None:
                    raise RoutingError(f"net {net} cannot be routed in the cell")
                routes[net] = found
                footprints[net] = self.footprint(found[1])
                for key in footprints[net]:
                    occupancy[key] += 1
            conflicts = {}
            for net, (used, _) in routes.items():
                for key in used:
                    others = occupancy[key] - (key in footprints[net])
                    if others > 0:
                        conflicts.setdefault(net, set()).add(key)
            if not conflicts:
                for net in names:
                    for shape in routes[net][1]:
                        self.drawing.add(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net)
                return
            for keys in conflicts.values():
                for key in keys:
                    history[key] += 1
            present *= PRESENT_GROWTH
        worst = sorted(conflicts, key=lambda net: (-len(conflicts[net]), net))
        places = sorted({self.xs[key[1]] for key in conflicts[worst[0]]})
        raise RoutingError(f"net {worst[0]} cannot be routed in the cell: it still crosses "
                           f"{', '.join(worst[1:4]) or 'another net'} after {PASSES} passes, between x = "
                           f"{places[0] / 1000} and {places[-1] / 1000} um ({len(conflicts)} nets in conflict)")

    def footprint(self, shapes):
        """Grid keys that another net may not use next to these shapes: node squares per layer and via stacks."""
        keys = set()
        for shape in shapes:
            if shape not in self.reaches:
                self.reaches[shape] = self.shape_footprint(shape)
            keys |= self.reaches[shape]
        return keys

    def shape_footprint(self, shape):
        keys = set()
        reach = max(self.space.values()) + self.metal_end + self.cut
        layer = SHAPE_LAYERS[shape.layer]
        for i in self.columns_near(shape.x0 - reach, shape.x1 + reach):
            for j in self.rows_near(shape.y0 - reach, shape.y1 + reach):
                if layer in ("li1", "met1") and not spaced(self.node(layer, i, j, None), shape, self.space[layer]):
                    keys.add((layer, i, j))
                stack = self.via_shapes(i, j, None)
                for piece in stack:
                    if piece.layer == shape.layer and not spaced(piece, shape, self.space[layer]):
                        keys.add(("via", i, j))
        return keys

    def columns_near(self, low, high):
        return [i for i, x in enumerate(self.xs) if low <= x <= high]

    def rows_near(self, low, high):
        return [j for j, y in enumerate(self.ys) if low <= y <= high]

    # ONE NET
    def route_net(self, net, terminals, occupancy, history, present):
        """(grid keys used, shapes) of one net, or None when no terminal to start from gives a route."""
        for start in range(len(terminals)):
            found = self.route_from(net, terminals[start:] + terminals[:start], occupancy, history, present)
            if found is not None:
                return found
        return None

    def route_from(self, net, terminals, occupancy, history, present):
        # The net's own wires go on top of the fixed shapes for this search only.
        index = {layer: SquareIndex(self.bin_sets, base.reach, base=base) for layer, base in self.index.items()}
        if len(terminals) < 2:
            return set(), []
        tree = set(self.access(index, net, terminals[0]))
        if not tree:
            return None
        waiting = list(terminals[1:])
        shapes, used = [], set()

        def penalty(key):
            return NODE_COST * ((1 + history[key]) * (1 + present * occupancy[key]) - 1)

        for _ in range(len(terminals) - 1):
            if not waiting:
                break
            goals = {}
            for number, terminal in enumerate(waiting):
                for state in self.access(index, net, terminal):
                    goals.setdefault(state, number)
            if not goals:
                return None
            hit = tree & set(goals)
            path = [min(hit)] if hit else self.search(index, net, tree, goals, penalty)
            if path is None:
                return None
            added = self.commit(index, net, path)
            shapes += added
            tree |= set(path)
            used |= {state for state in path}
            used |= {("via",) + first[1:] for first, second in zip(path, path[1:]) if first[0] != second[0]}
            reached = {goals[state] for state in path if state in goals}
            reached |= {number for number, terminal in enumerate(waiting)
                        if any(touching(shape, part) or self.bridgeable(index, shape, part)
                               for shape in added for part in parts(terminal))}
            waiting = [terminal for number, terminal in enumerate(waiting) if number not in reached]
        if waiting:
            raise RoutingError(f"net {net}: terminals still unreached after {len(terminals) - 1} paths")
        return used, shapes

    def bridgeable(self, index, shape, terminal):
        """True when a li1 shape faces a terminal across a gap that bridge_gaps will close."""
        if shape.layer != "li1.drawing" or terminal.layer != "li1.drawing" or spaced(shape, terminal, self.space["li1"]):
            return False
        overlap_x = min(shape.x1, terminal.x1) > max(shape.x0, terminal.x0)
        overlap_y = min(shape.y1, terminal.y1) > max(shape.y0, terminal.y0)
        if not (overlap_x or overlap_y):
            return False
        return index["li1"].clear(_bridge(shape, terminal, self.width_of["li1"], self.rules.grid), self.space["li1"])

    def access(self, index, net, terminal):
        """Nodes whose square overlaps a part of the terminal on its layer and is legal for the net."""
        nodes = []
        for part in parts(terminal):
            layer = {"li1.drawing": "li1", "met1.drawing": "met1"}.get(part.layer)
            if layer is None:
                continue
            half = self.half[layer]
            for i in self.columns_near(part.x0 - half + 1, part.x1 + half - 1):
                for j in self.rows_near(part.y0 - half + 1, part.y1 + half - 1):
                    square = self.node(layer, i, j, net)
                    if index[layer].clear(square, self.space[layer]) and self.inside(square):
                        nodes.append((layer, i, j))
        return list(dict.fromkeys(nodes))

    def neighbours(self, index, net, state, previous):
        """The legal moves out of a state, remembered for the rest of route().

        The fixed shapes stay the same through route(), and the net's own wires count only where
        they lie in the overlay bins under the pieces that legal_moves() judges (the bridge check
        passes over them), so the net, the state, the step into it and those bins decide the moves.
        """
        if state not in self.areas:
            self.areas[state] = self.area(state)
        along = previous if previous is not None and previous[0] == state[0] else None
        key = (net, state, along, tuple(index[layer].bins.get(spot, EMPTY) for layer, spot in self.areas[state]))
        if key not in self.moves:
            self.moves[key] = list(self.legal_moves(index, net, state, previous))
        return self.moves[key]

    def adjacent(self, i, j):
        """Neighbouring nodes of (i, j) on the grid, with the axis of the step."""
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            if 0 <= i + di < len(self.xs) and 0 <= j + dj < len(self.ys):
                yield i + di, j + dj, "x" if di else "y"

    def area(self, state):
        """(layer, overlay bin) under every piece that legal_moves() judges from a state."""
        layer, i, j = state
        pieces = [self.edge(layer, (i, j), (ni, nj), None) for ni, nj, _ in self.adjacent(i, j)]
        pieces += self.via_shapes(i, j, None, True) + self.via_shapes(i, j, None, False)
        return sorted({(SHAPE_LAYERS[piece.layer], spot) for piece in pieces for spot in SquareIndex.spots(piece)})

    def legal_moves(self, index, net, state, previous):
        layer, i, j = state
        extra = [] if previous is None or previous[0] != layer else [self.edge(layer, previous[1:], state[1:], net)]
        for ni, nj, axis in self.adjacent(i, j):
            rect = self.edge(layer, (i, j), (ni, nj), net)
            if not self.inside(rect) or not index[layer].clean(rect, self.space[layer], extra,
                                                               self.width_of[layer], self.rules.grid):
                continue
            length = abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])
            yield (layer, ni, nj), length * STEP_COST[layer, axis], (layer, ni, nj)
        other = "met1" if layer == "li1" else "li1"
        if self.via(index, i, j, net, extra) is not None:
            yield (other, i, j), VIA_COST, ("via", i, j)

    def search(self, index, net, tree, goals, penalty):
        distance = {state: 0 for state in tree}
        before = {}
        queue = [(0, state) for state in sorted(tree)]
        heapq.heapify(queue)
        pops = search_pops(len(self.xs), len(self.ys), len(queue))
        for _ in range(pops):
            if not queue:
                return None
            cost, state = heapq.heappop(queue)
            if cost > distance.get(state, float("inf")):
                continue
            if state in goals and state not in tree:
                path = [state]
                for _ in range(len(before) + 1):
                    if path[-1] not in before:
                        return path[::-1]
                    path.append(before[path[-1]])
                raise RoutingError(f"net {net}: the path search left a loop of steps")
            for following, step, key in self.neighbours(index, net, state, before.get(state)):
                total = cost + step + penalty(key) + (penalty(following) if key != following else 0)
                if total < distance.get(following, float("inf")):
                    distance[following] = total
                    before[following] = state
                    heapq.heappush(queue, (total, following))
        raise RoutingError(f"net {net}: the path search is still open after {pops} steps")

    def commit(self, index, net, path):
        shapes = [self.node(layer, i, j, net) for layer, i, j in path]
        for first, second in zip(path, path[1:]):
            if first[0] == second[0]:
                shapes.append(self.edge(first[0], first[1:], second[1:], net))
        for first, second in zip(path, path[1:]):
            if first[0] != second[0]:
                stack = self.via(index, first[1], first[2], net, shapes)
                if stack is None:
                    raise RoutingError(f"net {net}: via at ({self.xs[first[1]] / 1000}, {self.ys[first[2]] / 1000}) "
                                       "no longer fits its own path")
                shapes += stack
        for shape in shapes:
            index[SHAPE_LAYERS[shape.layer]].add(shape)
        return shapes


def bridge_gaps(drawing, layers, spaces, widths, grid):
    """Join same-net rectangles that come closer than the spacing without the gap between them being filled.

    Returns the bridges added; a bridge that would come too close to another net raises
    RoutingError naming both nets.
    """
    added = []
    for layer in layers:
        space = spaces[layer]
        for _ in range(5):
            rects = [rect for rect in drawing.on(layer) if rect.net is not None]
            index = Index(rects)
            piece = pieces(rects, index)
            bridges = []
            for rect in rects:
                for other in index.near(rect):
                    if other is rect or other.net != rect.net or id(other) < id(rect):
                        continue
                    if touching(rect, other) or spaced(rect, other, space):
                        continue
                    box, other_box = (rect.x0, rect.y0, rect.x1, rect.y1), (other.x0, other.y0, other.x1, other.y1)
                    gap = _gap(box, other_box)
                    facing = (min(rect.x1, other.x1) > max(rect.x0, other.x0)
                              or min(rect.y1, other.y1) > max(rect.y0, other.y0))
                    if not facing and piece[id(rect)] == piece[id(other)]:
                        # Two parts of one piece that lie corner to corner flank a concave corner, not a gap.
                        continue
                    if gap is not None and gap[2] > gap[0] and gap[3] > gap[1]:
                        own = [(r.x0, r.y0, r.x1, r.y1) for r in index.near(rect) if r.net == rect.net]
                        if covered(gap, own):
                            continue
                    bridges.append(_bridge(rect, other, widths[layer], grid))
            if not bridges:
                break
            for bridge in bridges:
                blocked = [other for other in index.near(bridge)
                           if other.net != bridge.net and not spaced(bridge, other, space)]
                if blocked:
                    raise RoutingError(f"{bridge.net} cannot close a gap on {layer} at ({bridge.x0 / 1000}, "
                                       f"{bridge.y0 / 1000}) next to {blocked[0].net}")
                added.append(drawing.add(bridge.layer, bridge.x0, bridge.y0, bridge.x1, bridge.y1, bridge.net))
        else:
            raise RoutingError(f"gaps on {layer} are still open after five passes")
    return added


def pieces(rects, index):
    """The connected piece of each rectangle (by id), joining rectangles of one net that touch."""
    parent = {id(rect): id(rect) for rect in rects}

    def find(item):
        for _ in range(len(parent)):
            if parent[item] == item:
                return item
            parent[item] = parent[parent[item]]
            item = parent[item]
        raise RoutingError("the pieces of a layer form a loop")

    for rect in rects:
        for other in index.near(rect):
            if other.net == rect.net and id(other) in parent and touching(rect, other):
                parent[find(id(rect))] = find(id(other))
    return {key: find(key) for key in parent}


def covers(outer, inner):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def _bridge(first, second, width, grid):
    """The rectangle, at least width on each side, that joins two nearby rectangles of one net across their gap."""
    x0, x1 = sorted((max(first.x0, second.x0), min(first.x1, second.x1)))
    y0, y1 = sorted((max(first.y0, second.y0), min(first.y1, second.y1)))
    if x1 - x0 < width:
        grow = -(-(width - (x1 - x0)) // (2 * grid)) * grid
        x0, x1 = x0 - grow, x1 + grow
    if y1 - y0 < width:
        grow = -(-(width - (y1 - y0)) // (2 * grid)) * grid
        y0, y1 = y0 - grow, y1 + grow
    return Rect(first.layer, x0, y0, x1, y1, first.net)


def check_nets(drawing, layers, spaces, terminals, areas=None):
    """Raise RoutingError for two nets closer than their spacing, a net that is not one piece, or a
    piece of metal under its layer's minimum area (areas: layer -> nm^2)."""
    import gdstk

    for layer, smallest in (areas or {}).items():
        for net in {rect.net for rect in drawing.on(layer) if rect.net is not None}:
            boxes = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in drawing.on(layer, net)]
            for piece in gdstk.boolean(boxes, [], "or"):
                if round(piece.area()) < round(smallest):
                    x0, y0 = piece.bounding_box()[0]
                    raise RoutingError(f"{net} has {piece.area() / 1e6:.4f} um^2 of {layer} at "
                                       f"({x0 / 1000}, {y0 / 1000}), under the minimum area")
    for layer in layers:
        rects = [rect for rect in drawing.on(layer) if rect.net is not None]
        index = Index(rects)
        for rect in rects:
            for other in index.near(rect):
                if other.net != rect.net and other.net is not None and not spaced(rect, other, spaces[layer]):
                    raise RoutingError(f"nets {rect.net} and {other.net} come within {spaces[layer]} nm on {layer}")
    for net, pieces in terminals.items():
        shapes = [rect for layer in layers for rect in drawing.on(layer, net)]
        cuts = drawing.on("mcon.drawing", net)
        parent = list(range(len(shapes)))

        def find(item):
            for _ in range(len(parent)):
                if parent[item] == item:
                    return item
                parent[item] = parent[parent[item]]
                item = parent[item]
            raise RoutingError(f"the pieces of net {net} form a loop")

        for first in range(len(shapes)):
            for second in range(first + 1, len(shapes)):
                a, b = shapes[first], shapes[second]
                same = a.layer == b.layer and touching(a, b)
                through = a.layer != b.layer and any(touching(cut, a) and touching(cut, b) for cut in cuts)
                if same or through:
                    parent[find(first)] = find(second)
        roots = {find(shapes.index(piece)) for piece in pieces if piece in shapes}
        if len(roots) > 1:
            raise RoutingError(f"net {net} is left in {len(roots)} pieces")


# SPINES

def draw_spine(rules, drawing, net, pads, track):
    """The spine of a net along a met1 track: an mcon on each pad's licon, the via met1 that the pad placer
    laid out with it, and a trunk of m1.1 from the first via to the last. Returns the shapes drawn; a shape
    that comes too close to another net raises RoutingError naming the spine."""
    end, half_wire = rules.nm("m1.5"), rules.nm("m1.1") // 2
    spaces = {"met1.drawing": rules.nm("m1.2"), "mcon.drawing": rules.nm("ct.2")}
    shapes = []
    for pad in pads:
        if not pad.metal:
            raise RoutingError(f"spine {net}: the pad at ({pad.licon.x0 / 1000}, {pad.licon.y0 / 1000}) has no via")
        shapes.append(Rect("mcon.drawing", pad.licon.x0, pad.licon.y0, pad.licon.x1, pad.licon.y1, net))
        shapes += pad.metal
    first, last = min(pad.licon.x0 for pad in pads), max(pad.licon.x1 for pad in pads)
    shapes.append(Rect("met1.drawing", first - end, track - half_wire, last + end, track + half_wire, net))
    for shape in shapes:
        space = spaces[shape.layer]
        for other in drawing.on(shape.layer):
            if other.net != net and not spaced(shape, other, space):
                raise RoutingError(f"spine {net}: {shape.layer.split('.')[0]} at ({shape.x0 / 1000}, "
                                   f"{shape.y0 / 1000}) comes within {space} nm of {other.net or 'a fixed shape'}")
    for shape in shapes:
        drawing.add(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, net)
    return shapes


# PIN ACCESS

ACCESS_REACH = 2   # track pitches around a pin searched for its access point


def access_via(rules, x, y, net=None):
    """The block router's via L1M1_PR at a crossing: its mcon, li1 pad and met1 pad along x."""
    cut, side, end = rules.nm("ct.1_a"), rules.nm("791_m1.4"), rules.nm("m1.5")
    low, bottom = x - cut // 2, y - cut // 2
    return (Rect("mcon.drawing", low, bottom, low + cut, bottom + cut, net),
            Rect("li1.drawing", low, bottom, low + cut, bottom + cut, net),
            Rect("met1.drawing", low - end, bottom - side, low + cut + end, bottom + cut + side, net))


def keepout(rules, x, y, side, net):
    """met1 that the block's router needs at an access point: the via's met1 pad, and the track from it to
    the next met1 crossing on one side (side +1 or -1) with the met1 pad of an M1M2_PR there, as tall as
    the taller of the two pads. In-cell met1 of other nets keeps m1.2 from it."""
    pad = access_via(rules, x, y, net)[2]
    reach = rules.nm("met1_pitch_x") + rules.nm("m1m2_pad_length") // 2
    half = max(y - pad.y0, rules.nm("m1m2_pad_width") // 2)
    if side > 0:
        return Rect("met1.drawing", pad.x0, y - half, x + reach, y + half, net)
    return Rect("met1.drawing", x - reach, y - half, pad.x1, y + half, net)


def reserve_access(rules, drawing, net, tracks_x, tracks_y, width, ways=()):
    """An access point of a pin: a track crossing whose keep-out keeps m1.2 from the met1 of other nets drawn
    so far, and whose via pad the pin's li1 holds or reaches with li.3 to other nets. Crossings whose li1
    blocks fewest ways (li1 rectangles that other nets will need) come first, then those that the pin
    holds already, then those that need the least li1. Draws that li1 and returns (x, y, keep-out);
    RoutingError when no crossing within ACCESS_REACH track pitches serves."""
    space, metal_space = rules.nm("li.3"), rules.nm("m1.2")
    half = rules.nm("li.1") // 2
    margin = space // 2
    pieces = drawing.on("li1.drawing", net)
    if not pieces:
        raise RoutingError(f"pin {net} has no li1")
    reach = ACCESS_REACH * max(tracks_x[1] - tracks_x[0] if len(tracks_x) > 1 else 0,
                               tracks_y[1] - tracks_y[0] if len(tracks_y) > 1 else 0)
    metal = [rect for rect in drawing.on("met1.drawing") if rect.net != net]
    others = [rect for rect in drawing.on("li1.drawing") if rect.net != net]
    # A way that the pin's own li1 already blocks, such as a pad placed in it for want of another
    # place, cannot be blocked any further by li1 that reaches out from the pin.
    open_ways = [way for way in ways if way.net != net and all(spaced(piece, way, space) for piece in pieces)]
    choices = []
    for x in tracks_x:
        for y in tracks_y:
            _, pad, _ = access_via(rules, x, y, net)
            clear = [side for side in (1, -1)
                     if all(spaced(keepout(rules, x, y, side, net), other, metal_space) for other in metal)]
            if not clear:
                continue
            for piece in pieces:
                if max(piece.x0 - pad.x1, pad.x0 - piece.x1, piece.y0 - pad.y1, pad.y0 - piece.y1) > reach:
                    continue
                for patch in _reaches(piece, pad, half, net):
                    if any(rect.x0 < margin or rect.x1 > width - margin for rect in patch):
                        continue
                    if all(spaced(rect, other, space) for rect in patch for other in others):
                        blocked = sum(1 for way in open_ways if any(not spaced(rect, way, space) for rect in patch))
                        area = sum(rect.width * rect.height for rect in patch)
                        distance = abs(x - (piece.x0 + piece.x1) // 2) + abs(y - (piece.y0 + piece.y1) // 2)
                        choices.append((blocked, area, distance, x, y, clear[0], patch))
    if not choices:
        raise RoutingError(f"pin {net} has no access point free of met1 within {reach / 1000} um")
    *_, x, y, side, patch = min(choices, key=lambda choice: choice[:6])
    for rect in patch:
        drawing.add(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, net)
    return x, y, keepout(rules, x, y, side, net)


def _reaches(piece, pad, half, net):
    """li1 that joins a pin piece to a via pad: nothing when the piece holds it, else one run or an L of
    two runs, each the hull of li.1 squares, from the square of the piece nearest the pad."""
    if covers(piece, pad):
        return [[]]

    def square(x, y):
        return Rect("li1.drawing", x - half, y - half, x + half, y + half, net)

    def hull(first, second):
        return Rect("li1.drawing", min(first.x0, second.x0), min(first.y0, second.y0),
                    max(first.x1, second.x1), max(first.y1, second.y1), net)

    px, py = (pad.x0 + pad.x1) // 2, (pad.y0 + pad.y1) // 2
    x = min(max(px, piece.x0 + half), piece.x1 - half)
    y = min(max(py, piece.y0 + half), piece.y1 - half)
    start = square(x, y)
    if start.x1 > pad.x0 and pad.x1 > start.x0 or start.y1 > pad.y0 and pad.y1 > start.y0:
        return [[hull(start, pad)]]
    return [[hull(start, corner), hull(corner, pad)] for corner in (square(px, y), square(x, py))]


def check_access(rules, drawing, points):
    """RoutingError for a pin that no longer holds the via pad at its access point, or for met1 of another
    net within m1.2 of its keep-out. points: net -> (x, y, keep-out)."""
    metal_space = rules.nm("m1.2")
    for net, (x, y, area) in points.items():
        pad = access_via(rules, x, y, net)[1]
        own = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in drawing.on("li1.drawing", net)]
        if not covered((pad.x0, pad.y0, pad.x1, pad.y1), own):
            raise RoutingError(f"pin {net} does not hold the via pad at its access point ({x / 1000}, {y / 1000})")
        blocking = [rect for rect in drawing.on("met1.drawing") if rect.net != net and not spaced(rect, area, metal_space)]
        if blocking:
            raise RoutingError(f"met1 of {blocking[0].net} comes within {metal_space} nm of the access point "
                               f"({x / 1000}, {y / 1000}) of pin {net}")
