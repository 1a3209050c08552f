"""In-cell wiring on li1 and met1, and pin growth over the via pads of the block's router."""

import heapq
from collections import defaultdict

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


def track_patch(rules, drawing, net, tracks_x, tracks_y):
    """Widen a pin's li1 to the nearest routing track crossing where there is room."""
    pieces = drawing.on("li1.drawing", net)
    for piece in pieces:
        for x in tracks_x:
            for y in tracks_y:
                if piece.x0 <= x <= piece.x1 and piece.y0 <= y <= piece.y1:
                    return (x, y)
    space, half = rules.nm("li.3"), rules.nm("li.1") // 2
    candidates = []
    for piece in pieces:
        for x in tracks_x:
            for y in tracks_y:
                if piece.y0 + half <= y <= piece.y1 - half:
                    distance = min(abs(x - piece.x0), abs(x - piece.x1))
                    candidates.append((distance, x, y, piece))
    for distance, x, y, piece in sorted(candidates, key=lambda item: item[:3]):
        x0, x1 = (min(piece.x0, x - half), max(piece.x1, x + half))
        trial = type(piece)("li1.drawing", x0, y - half, x1, y + half, net)
        if clear_of(drawing, trial, space):
            drawing.add("li1.drawing", x0, y - half, x1, y + half, net)
            return (x, y)
    return None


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
            start = 0
            while start < len(run):
                if not run[start]:
                    start += 1
                    continue
                end = start
                while end < len(run) and run[end]:
                    end += 1
                below = bottom > 0 and all(filled[bottom - 1][start:end])
                above = top + 2 < len(ys) and all(filled[top + 1][start:end])
                if not below and not above:
                    found.add((xs[start], ys[bottom], xs[end], ys[top + 1]))
                start = end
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


def pad_access(rules, drawing, net, tracks_x, tracks_y, width):
    """Grow a pin's li1 until it holds the via pad around every track crossing that it covers.

    The pad is an mcon, which li1 encloses by nothing. A router may place a via at any
    crossing that the pin covers, so no such pad may hang over the pin's edge. Each step grows
    one of the pin's largest rectangles over one pad, taking the smallest growth that keeps
    li.3 to other nets, leaves no gap under li.3 inside the net and keeps half of li.3 from
    the cell's sides. Returns the crossings whose pad does not fit.
    """
    half, space = rules.nm("ct.1_a") // 2, rules.nm("li.3")
    margin = space // 2
    others = [(r.x0, r.y0, r.x1, r.y1) for r in drawing.on("li1.drawing") if r.net != net]
    refused = []
    while True:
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


# IN-CELL ROUTING

LAYER_SHAPES = {"li1": "li1.drawing", "met1": "met1.drawing"}
PASSES = 40            # negotiation passes before the conflicts are reported
PRESENT_START = 0.5    # weight of a node that another net uses, on the first pass
PRESENT_GROWTH = 1.5   # and its growth from pass to pass
NODE_COST = 400        # nm of li1 that a node's history and sharing are scaled to

# Cost per nm of a step. met1 across the rows costs three times its length, so that met1 runs
# along the rows and li1 takes the way between them.
STEP_COST = {("li1", "y"): 1.0, ("li1", "x"): 1.0, ("met1", "x"): 1.0, ("met1", "y"): 3.0}
VIA_COST = 2000     # nm of li1 that a via is worth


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

    def clean(self, rect, space, extra=(), width=0, grid=5):
        """True when rect keeps space from other nets, and every gap under space to its own net can be closed.

        A gap that faces the other shape along an edge is closed later by a bridge, which must then
        keep space from other nets too; a gap at a corner must already be filled. extra holds shapes
        of the net that are not in the index yet, such as the last step of a path.
        """
        own = None
        for other in self.near(rect):
            if spaced(rect, other, space) or (other.net == rect.net and touching(rect, other)):
                continue
            if other.net != rect.net:
                return False
            box = (rect.x0, rect.y0, rect.x1, rect.y1)
            gap = _gap(box, (other.x0, other.y0, other.x1, other.y1))
            overlap_x = min(rect.x1, other.x1) > max(rect.x0, other.x0)
            overlap_y = min(rect.y1, other.y1) > max(rect.y0, other.y0)
            if overlap_x or overlap_y:
                bridge = _bridge(rect, other, width, grid)
                if self.clear(bridge, space):
                    continue
            if own is None:
                own = [(r.x0, r.y0, r.x1, r.y1) for r in list(self.near(rect)) + list(extra) if r.net == rect.net]
                own.append(box)
            if gap is None or not (gap[2] > gap[0] and gap[3] > gap[1] and covered(gap, own)):
                return False
        return True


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
    def route(self, nets, width):
        """Route every net of nets (net -> list of terminal li1 rectangles) and draw the wires."""
        self.width = width
        fixed = list(self.drawing.rects)
        self.fixed = {"li1": [r for r in fixed if r.layer == "li1.drawing"],
                      "met1": [r for r in fixed if r.layer == "met1.drawing"],
                      "mcon": [r for r in fixed if r.layer == "mcon.drawing"]}
        names = sorted(nets, key=lambda net: (max(r.x1 for r in nets[net]) - min(r.x0 for r in nets[net]), net))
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
        raise RoutingError(f"net {worst[0]} cannot be routed in the cell: it still crosses "
                           f"{', '.join(worst[1:4]) or 'another net'} after {PASSES} passes")

    def footprint(self, shapes):
        """Grid keys that another net may not use next to these shapes: node squares per layer and via stacks."""
        keys = set()
        reach = max(self.space.values()) + self.metal_end + self.cut
        for shape in shapes:
            layer = {"li1.drawing": "li1", "met1.drawing": "met1", "mcon.drawing": "mcon"}[shape.layer]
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
        index = {layer: Index(rects) for layer, rects in self.fixed.items()}
        index["mcon"] = MconIndex(self.fixed["mcon"])
        if len(terminals) < 2:
            return set(), []
        tree = set(self.access(index, net, terminals[0]))
        if not tree:
            return None
        waiting = list(terminals[1:])
        shapes, used = [], set()

        def penalty(key):
            return NODE_COST * ((1 + history[key]) * (1 + present * occupancy[key]) - 1)

        while waiting:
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
                        if any(touching(shape, terminal) or self.bridgeable(index, shape, terminal) for shape in added)}
            waiting = [terminal for number, terminal in enumerate(waiting) if number not in reached]
        return used, shapes

    def bridgeable(self, index, shape, terminal):
        """True when a li1 shape faces a terminal across a gap that bridge_gaps will close."""
        if shape.layer != terminal.layer or spaced(shape, terminal, self.space["li1"]):
            return False
        overlap_x = min(shape.x1, terminal.x1) > max(shape.x0, terminal.x0)
        overlap_y = min(shape.y1, terminal.y1) > max(shape.y0, terminal.y0)
        if not (overlap_x or overlap_y):
            return False
        return index["li1"].clear(_bridge(shape, terminal, self.width_of["li1"], self.rules.grid), self.space["li1"])

    def access(self, index, net, terminal):
        """li1 nodes whose square overlaps the terminal and is legal for the net."""
        nodes = []
        half = self.half["li1"]
        for i in self.columns_near(terminal.x0 - half + 1, terminal.x1 + half - 1):
            for j in self.rows_near(terminal.y0 - half + 1, terminal.y1 + half - 1):
                square = self.node("li1", i, j, net)
                if index["li1"].clear(square, self.space["li1"]) and self.inside(square):
                    nodes.append(("li1", i, j))
        return nodes

    def neighbours(self, index, net, state, previous):
        layer, i, j = state
        extra = [] if previous is None or previous[0] != layer else [self.edge(layer, previous[1:], state[1:], net)]
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if not (0 <= ni < len(self.xs) and 0 <= nj < len(self.ys)):
                continue
            rect = self.edge(layer, (i, j), (ni, nj), net)
            if not self.inside(rect) or not index[layer].clean(rect, self.space[layer], extra,
                                                               self.width_of[layer], self.rules.grid):
                continue
            length = abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])
            yield (layer, ni, nj), length * STEP_COST[layer, "x" if di else "y"], (layer, ni, nj)
        other = "met1" if layer == "li1" else "li1"
        if self.via(index, i, j, net, extra) is not None:
            yield (other, i, j), VIA_COST, ("via", i, j)

    def search(self, index, net, tree, goals, penalty):
        distance = {state: 0 for state in tree}
        before = {}
        queue = [(0, state) for state in sorted(tree)]
        heapq.heapify(queue)
        while queue:
            cost, state = heapq.heappop(queue)
            if cost > distance.get(state, float("inf")):
                continue
            if state in goals and state not in tree:
                path = [state]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path[::-1]
            for following, step, key in self.neighbours(index, net, state, before.get(state)):
                total = cost + step + penalty(key) + (penalty(following) if key != following else 0)
                if total < distance.get(following, float("inf")):
                    distance[following] = total
                    before[following] = state
                    heapq.heappush(queue, (total, following))
        return None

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
            layer = {"li1.drawing": "li1", "met1.drawing": "met1", "mcon.drawing": "mcon"}[shape.layer]
            index[layer].add(shape)
        return shapes


class MconIndex(Index):
    def clear_all(self, rect, space):
        """True when rect keeps space from every other cut, of any net, or is the same cut."""
        return all((other.x0, other.y0, other.x1, other.y1) == (rect.x0, rect.y0, rect.x1, rect.y1)
                   or spaced(rect, other, space) for other in self.near(rect))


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
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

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
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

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
