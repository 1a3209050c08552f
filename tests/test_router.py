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
        while parent[node] != node:
            node = parent[node]
        return node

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
