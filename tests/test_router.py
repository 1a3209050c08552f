import heapq
from dataclasses import dataclass
from pathlib import Path

import gdstk
import pytest

from uvmon import router, rows
from uvmon.devices import Drawing
from uvmon.tech import NM_PER_UM, Rules, read_toml

CASES = Path(__file__).resolve().parent / "cases" / "router"
FIRST_COLUMN = 260   # nm, centre of the first contact of a drawn row
OBSTACLE_LAYERS = {"li1": "li1.drawing", "met1": "met1.drawing"}


@pytest.fixture(scope="module")
def rules():
    return Rules()


# CASE FILES
class CaseError(Exception):
    """A router case file cannot be read."""


@dataclass
class Case:
    width: int        # nm
    terminals: dict   # net -> [(x0, y0, x1, y1)] in nm, on li1
    obstacles: list   # (net, layer, (x0, y0, x1, y1)) in nm


def load_case(path, grid):
    """A router case: the cell width, li1 terminals per net and fixed obstacles per net and layer, in um."""
    table = read_toml(path, "router case", CaseError)

    def nm(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CaseError(f"{path}: {what} is not a number: {value!r}")
        result = round(value * NM_PER_UM)
        if abs(result - value * NM_PER_UM) > 1e-6 or result % grid:
            raise CaseError(f"{path}: {what} = {value} um is off the {grid} nm grid")
        return result

    def boxes(entries, what):
        if not isinstance(entries, list):
            raise CaseError(f"{path}: {what} is not a list of boxes")
        found = []
        for entry in entries:
            if not isinstance(entry, list) or len(entry) != 4:
                raise CaseError(f"{path}: {what} has a box that is not [x0, y0, x1, y1]: {entry!r}")
            x0, y0, x1, y1 = (nm(value, what) for value in entry)
            if x1 <= x0 or y1 <= y0:
                raise CaseError(f"{path}: {what} has an empty box {entry!r}")
            found.append((x0, y0, x1, y1))
        return found

    width = nm(table.get("width"), "width")
    if width <= 0:
        raise CaseError(f"{path}: width must be positive")
    terminals = table.get("terminals")
    if not isinstance(terminals, dict) or not terminals:
        raise CaseError(f"{path} has no [terminals]")
    if not isinstance(table.get("obstacles", {}), dict):
        raise CaseError(f"{path}: obstacles must be a table of nets")
    obstacles = []
    for net, layers in table.get("obstacles", {}).items():
        if not isinstance(layers, dict) or set(layers) - set(OBSTACLE_LAYERS):
            raise CaseError(f"{path}: obstacles of {net} must be given per layer, on {', '.join(OBSTACLE_LAYERS)}")
        for layer, entries in layers.items():
            obstacles += [(net, layer, box) for box in boxes(entries, f"obstacle of {net} on {layer}")]
    return Case(width, {net: boxes(entries, f"terminals of {net}") for net, entries in terminals.items()}, obstacles)


def case_drawing(case):
    """A fresh drawing of the case's shapes, and the terminal rectangles of each net."""
    drawing = Drawing()
    nets = {net: [drawing.add("li1.drawing", *box, net) for box in boxes] for net, boxes in case.terminals.items()}
    for net, layer, box in case.obstacles:
        drawing.add(OBSTACLE_LAYERS[layer], *box, net)
    return drawing, nets


def route(rules, drawing, nets, width):
    xs = list(range(FIRST_COLUMN, width, rows.half_step(rules)))
    router.Router(rules, drawing, xs, rows.route_rows(rules)).route(nets, width)


def route_and_check(rules, name):
    """Route a case as cell.draw() does: route, close the gaps of each net, check."""
    case = load_case(CASES / f"{name}.toml", rules.grid)
    drawing, nets = case_drawing(case)
    route(rules, drawing, nets, case.width)
    spaces = {"li1.drawing": rules.nm("li.3"), "met1.drawing": rules.nm("m1.2")}
    widths = {"li1.drawing": rules.nm("li.1"), "met1.drawing": rules.nm("m1.1")}
    router.bridge_gaps(drawing, list(spaces), spaces, widths, rules.grid)
    areas = {"li1.drawing": rules.area("li.6"), "met1.drawing": rules.area("m1.6")}
    router.check_nets(drawing, list(spaces), spaces, nets, areas)
    return drawing


def pieces(drawing, net):
    """Number of connected pieces of a net's li1 and met1, joined through its mcons."""
    layers = {layer: gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in drawing.on(layer, net)], [], "or")
              for layer in ("li1.drawing", "met1.drawing")}
    nodes = [(layer, index) for layer, polygons in layers.items() for index in range(len(polygons))]
    parent = {node: node for node in nodes}

    def find(node):
        for _ in range(len(parent)):
            if parent[node] == node:
                return node
            node = parent[node]
        raise AssertionError(f"the pieces of {net} form a loop")

    for cut in drawing.on("mcon.drawing", net):
        centre = [((cut.x0 + cut.x1) / 2, (cut.y0 + cut.y1) / 2)]
        ends = [(layer, index) for layer, polygons in layers.items()
                for index, polygon in enumerate(polygons) if gdstk.inside(centre, polygon)[0]]
        for end in ends[1:]:
            parent[find(end)] = find(ends[0])
    return len({find(node) for node in nodes})


# ROUTES
def test_crossing_nets_are_routed(rules):
    drawing = route_and_check(rules, "crossing")
    assert drawing.on("mcon.drawing"), "two crossing nets need met1"
    assert (pieces(drawing, "A"), pieces(drawing, "B")) == (1, 1)


def test_three_pins_make_one_piece(rules):
    drawing = route_and_check(rules, "three_pins")
    assert pieces(drawing, "A") == 1


def test_li1_wall_is_crossed_on_met1(rules):
    drawing = route_and_check(rules, "walled_li1")
    assert drawing.on("mcon.drawing", "A") and drawing.on("met1.drawing", "A")
    assert pieces(drawing, "A") == 1


# REFUSALS
@pytest.mark.parametrize("name", ["walled_close", "walled_in", "full_wall"])
def test_blocked_net_is_named_and_nothing_is_drawn(rules, name):
    case = load_case(CASES / f"{name}.toml", rules.grid)
    drawing, nets = case_drawing(case)
    before = list(drawing.rects)
    with pytest.raises(router.RoutingError, match=r"\bnet A\b"):
        route(rules, drawing, nets, case.width)
    assert drawing.rects == before


# CASE LOADER
def test_loader_reads_a_case(rules):
    case = load_case(CASES / "walled_in.toml", rules.grid)
    assert case.width == 2760
    assert case.terminals["A"][0] == (1250, 1105, 1420, 1445)
    assert len(case.obstacles) == 8
    assert ("B", "met1", (910, 765, 1760, 935)) in case.obstacles


def test_loader_refuses_a_missing_file(rules):
    with pytest.raises(CaseError, match="router case .*absent.toml not found"):
        load_case(CASES / "absent.toml", rules.grid)


@pytest.mark.parametrize("name, message", [
    ("garbled", "is garbled"),
    ("short_box", r"terminals of A has a box that is not \[x0, y0, x1, y1\]"),
])
def test_loader_refuses_a_garbled_file(rules, name, message):
    with pytest.raises(CaseError, match=message):
        load_case(CASES / f"{name}.toml", rules.grid)


def test_loader_refuses_a_box_off_the_grid(rules, tmp_path):
    path = tmp_path / "off_grid.toml"
    path.write_text("width = 2.76\n[terminals]\nA = [[0.175, 1.19, 0.347, 1.36]]\n")
    with pytest.raises(CaseError, match="off the 5 nm grid"):
        load_case(path, rules.grid)


# LOOP BOUNDS
class PadRules(Rules):
    """The kit's rules with another mcon size, one that the rule table itself would refuse."""

    def __init__(self, cut):
        super().__init__()
        self.cut = cut

    def nm(self, name):
        return self.cut if name == "ct.1_a" else super().nm(name)


def strip():
    drawing = Drawing()
    drawing.add("li1.drawing", 155, 800, 325, 1325, "A")
    return drawing


@pytest.mark.parametrize("cut", [-170, 0, 1])
def test_pad_access_refuses_a_pad_that_is_not_positive(cut):
    with pytest.raises(router.RoutingError, match=f"half-width of {cut // 2} nm"):
        router.pad_access(PadRules(cut), strip(), "A", [230], [850, 1190], 1380)


def test_pad_access_takes_the_smallest_pad():
    assert router.pad_access(PadRules(2), strip(), "A", [230], [850, 1190], 1380) == []


def pad_steps_taken(rules, monkeypatch, spare):
    """pad_access on a pin whose two crossings are refused in a step each, allowed spare steps beyond
    pad_steps(); returns the refused crossings, pad_steps() and the steps taken."""
    steps = router.pad_steps([165], [1100, 1300])
    taken = []
    grow = router.maximal_rectangles

    def counted(boxes):
        taken.append(boxes)
        return grow(boxes)

    monkeypatch.setattr(router, "pad_steps", lambda tracks_x, tracks_y: steps + spare)
    monkeypatch.setattr(router, "maximal_rectangles", counted)
    drawing = Drawing()
    drawing.add("li1.drawing", 90, 1000, 260, 1400, "A")
    return router.pad_access(rules, drawing, "A", [165], [1100, 1300], 1380), steps, len(taken)


def test_pad_access_may_use_every_step(rules, monkeypatch):
    refused, steps, taken = pad_steps_taken(rules, monkeypatch, 0)
    assert refused == [(165, 1100), (165, 1300)]
    assert taken == steps == 3


def test_pad_access_raises_one_step_short(rules, monkeypatch):
    with pytest.raises(router.RoutingError, match="net A: via pads still uncovered after 2 steps"):
        pad_steps_taken(rules, monkeypatch, -1)


class CountingHeap:
    """heapq, counting the entries that each search takes off its queue."""

    heappush = staticmethod(heapq.heappush)

    def __init__(self):
        self.pops = []

    def heapify(self, queue):
        self.pops.append(0)
        heapq.heapify(queue)

    def heappop(self, queue):
        self.pops[-1] += 1
        return heapq.heappop(queue)


def walled_search(rules, monkeypatch):
    """The walled_li1 case, the drawing that its one search routes and the queue entries it takes."""
    case = load_case(CASES / "walled_li1.toml", rules.grid)
    counter = CountingHeap()
    monkeypatch.setattr(router, "heapq", counter)
    drawing, nets = case_drawing(case)
    route(rules, drawing, nets, case.width)
    monkeypatch.setattr(router, "heapq", heapq)
    assert len(counter.pops) == 1
    columns = len(range(FIRST_COLUMN, case.width, rows.half_step(rules)))
    assert counter.pops[0] < router.search_pops(columns, len(rows.route_rows(rules)), 1)
    return case, drawing, counter.pops[0]


def test_search_may_take_its_whole_count(rules, monkeypatch):
    case, drawing, needed = walled_search(rules, monkeypatch)
    monkeypatch.setattr(router, "search_pops", lambda *sizes: needed)
    again, nets = case_drawing(case)
    route(rules, again, nets, case.width)
    assert again.rects == drawing.rects


def test_search_raises_one_entry_short(rules, monkeypatch):
    case, _, needed = walled_search(rules, monkeypatch)
    monkeypatch.setattr(router, "search_pops", lambda *sizes: needed - 1)
    short, nets = case_drawing(case)
    with pytest.raises(router.RoutingError, match=f"net A: the path search is still open after {needed - 1} steps"):
        route(rules, short, nets, case.width)


# ACCESS POINTS
ACCESS = (690, 1190)


def holding_pin(rules, shrink=0):
    """A pin A whose li1 is the via pad at ACCESS, less shrink nm on its right."""
    drawing = Drawing()
    pad = router.access_via(rules, *ACCESS, "A")[1]
    drawing.add("li1.drawing", pad.x0, pad.y0, pad.x1 - shrink, pad.y1, "A")
    return drawing


def test_keepout_reaches_the_next_met1_track(rules):
    x, y = ACCESS
    near = rules.nm("ct.1_a") // 2 + rules.nm("m1.5")
    reach = rules.nm("met1_pitch_x") + rules.nm("m1m2_pad_length") // 2
    right, left = router.keepout(rules, x, y, 1, "A"), router.keepout(rules, x, y, -1, "A")
    assert (right.x0, right.x1) == (x - near, x + reach) == (545, 1190)
    assert (left.x0, left.x1) == (x - reach, x + near) == (190, 835)
    assert (right.y0, right.y1) == (left.y0, left.y1)
    assert right.y0 < y < right.y1 and right.net == left.net == "A"


@pytest.mark.parametrize("place", ["right", "above"])
@pytest.mark.parametrize("gap, fails", [(140, False), (135, True)])
def test_check_access_keeps_m12_from_the_keepout(rules, place, gap, fails):
    area = router.keepout(rules, *ACCESS, 1, "A")
    drawing = holding_pin(rules)
    if place == "right":
        drawing.add("met1.drawing", area.x1 + gap, area.y0, area.x1 + gap + 140, area.y1, "B")
    else:
        drawing.add("met1.drawing", area.x0, area.y1 + gap, area.x1, area.y1 + gap + 140, "B")
    points = {"A": (*ACCESS, area)}
    if fails:
        with pytest.raises(router.RoutingError, match=r"met1 of B comes within 140 nm of the access point "
                                                      r"\(0\.69, 1\.19\) of pin A"):
            router.check_access(rules, drawing, points)
    else:
        router.check_access(rules, drawing, points)


def test_check_access_allows_the_pins_own_met1(rules):
    area = router.keepout(rules, *ACCESS, 1, "A")
    drawing = holding_pin(rules)
    drawing.add("met1.drawing", area.x0, area.y0, area.x1, area.y1, "A")
    router.check_access(rules, drawing, {"A": (*ACCESS, area)})


@pytest.mark.parametrize("shrink, fails", [(0, False), (5, True)])
def test_check_access_needs_the_via_pad_on_the_pin(rules, shrink, fails):
    points = {"A": (*ACCESS, router.keepout(rules, *ACCESS, 1, "A"))}
    if fails:
        with pytest.raises(router.RoutingError, match=r"pin A does not hold the via pad at its access point "
                                                      r"\(0\.69, 1\.19\)"):
            router.check_access(rules, holding_pin(rules, shrink), points)
    else:
        router.check_access(rules, holding_pin(rules, shrink), points)


def test_check_access_refuses_a_pin_without_li1(rules):
    with pytest.raises(router.RoutingError, match="pin A does not hold the via pad"):
        router.check_access(rules, Drawing(), {"A": (*ACCESS, router.keepout(rules, *ACCESS, 1, "A"))})


@pytest.mark.parametrize("tracks_x", [[690, 1150], [1150, 690]])
def test_access_prefers_a_crossing_the_pin_holds(rules, tracks_x):
    # The second piece is centred on the crossing at x = 1150 but is 70 nm narrower than its via pad.
    drawing = holding_pin(rules)
    drawing.add("li1.drawing", 1100, 900, 1200, 1480, "A")
    before = list(drawing.rects)
    x, y, area = router.reserve_access(rules, drawing, "A", tracks_x, [ACCESS[1]], 2760)
    assert (x, y) == ACCESS
    assert drawing.rects == before

    # Alone, the crossing at 1150 serves once the pin grows
    x, y, area = router.reserve_access(rules, drawing, "A", [1150], [ACCESS[1]], 2760)
    assert (x, y) == (1150, ACCESS[1])
    assert len(drawing.rects) > len(before)


def shut(rules, drawing, side):
    """met1 of net B 5 nm short of m1.2 beyond the end of the keep-out on one side of ACCESS."""
    area = router.keepout(rules, *ACCESS, side, "A")
    if side > 0:
        drawing.add("met1.drawing", area.x1 + 135, area.y0, area.x1 + 275, area.y1, "B")
    else:
        drawing.add("met1.drawing", area.x0 - 275, area.y0, area.x0 - 135, area.y1, "B")


@pytest.mark.parametrize("blocked, side", [(1, -1), (-1, 1)])
def test_access_takes_the_other_side_of_a_blocked_keepout(rules, blocked, side):
    drawing = holding_pin(rules)
    shut(rules, drawing, blocked)
    x, y, area = router.reserve_access(rules, drawing, "A", [ACCESS[0]], [ACCESS[1]], 2760)
    assert (x, y) == ACCESS
    assert area == router.keepout(rules, *ACCESS, side, "A")
    router.check_access(rules, drawing, {"A": (x, y, area)})


def test_access_with_no_free_crossing_names_the_pin(rules):
    drawing = holding_pin(rules)
    for side in (1, -1):
        shut(rules, drawing, side)
    with pytest.raises(router.RoutingError, match=r"pin A has no access point free of met1"):
        router.reserve_access(rules, drawing, "A", [ACCESS[0]], [ACCESS[1]], 2760)
    with pytest.raises(router.RoutingError, match=r"pin A has no li1"):
        router.reserve_access(rules, Drawing(), "A", [ACCESS[0]], [ACCESS[1]], 2760)
