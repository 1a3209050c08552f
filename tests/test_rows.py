import math
import runpy
from pathlib import Path

import gdstk
import pytest

from uvmon import cell, frame, placer, rows
from uvmon.devices import Drawing, Rect
from uvmon.placer import Column, Device
from uvmon.schematic import read_cdl
from uvmon.tech import Rules

ROOT = Path(__file__).resolve().parent.parent
RAZOR = ROOT / "cells" / "uvmon_razordff_1" / "uvmon_razordff_1.cdl"
RAZOR_ORDER = ROOT / "cells" / "uvmon_razordff_1" / "uvmon_razordff_1.py"


@pytest.fixture(scope="module")
def rules():
    return Rules()


def nfet(name, gate, left, right, width=420):
    return Device(name, gate, left, right, width)


def pfet(name, gate, left, right, width=595):
    return Device(name, gate, left, right, width)


def contacts(layout, kind):
    return sorted((contact for contact in layout.contacts if contact.kind == kind), key=lambda contact: contact.step)


# PLAN
def test_pass_under_shares_one_contact():
    columns = [Column(nfet("MN0", "A", "VGND", "Y"), pfet("MP0", "A", "VPWR", "Y")),
               Column(None, pfet("MP1", "A", "Y", "VPWR")),
               Column(nfet("MN1", "A", "Y", "VGND"), pfet("MP2", "A", "VPWR", "Y"))]
    layout = rows.plan(columns, [0, 0, 0])
    assert [contact.net for contact in contacts(layout, "n")] == ["VGND", "Y", "VGND"]
    assert layout.ends["n", 0][1] is layout.ends["n", 2][0]
    assert layout.ends["n", 0][1].widths == [420, 420]


@pytest.mark.parametrize("first, second", [(675, 420), (420, 675), (595, 595)])
def test_width_change_puts_the_contact_next_to_the_wider_device(first, second):
    columns = [Column(None, pfet("MP0", "A", "Y", "VPWR", first)), Column(None, pfet("MP1", "B", "VPWR", "Z", second))]
    layout = rows.plan(columns, [0, 0])
    shared = layout.ends["p", 0][1]
    assert shared is layout.ends["p", 1][0]
    assert layout.steps[1] - layout.steps[0] == (2 if first == second else 3)
    wider = 0 if first >= second else 1
    assert abs(shared.step - layout.steps[wider]) == 1


def turned(device):
    return Device(device.name, device.gate, device.right, device.left, device.width)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("swap", [False, True])
def test_break_puts_the_end_contacts_three_half_steps_apart(rules, kind, swap):
    # Only the row of kind breaks, between devices of different widths; the other row shares its rail.
    make = {"n": nfet, "p": pfet}
    other = "p" if kind == "n" else "n"
    rail = "VGND" if other == "n" else "VPWR"
    breaking = [make[kind]("M0", "A", "X", "W", 420), make[kind]("M1", "B", "Z", "Y", 650 if kind == "n" else 675)]
    sharing = [make[other]("M2", "A", "X", rail), make[other]("M3", "B", rail, "Y")]
    if swap:
        breaking = breaking[::-1]
        sharing = [turned(device) for device in sharing[::-1]]
    row = {kind: breaking, other: sharing}
    columns = [Column(row["n"][index], row["p"][index]) for index in range(2)]
    layout = rows.plan(columns, [0, 0])
    assert layout.ends[kind, 1][0].step - layout.ends[kind, 0][1].step >= 3
    assert layout.ends[other, 0][1] is layout.ends[other, 1][0]

    drawing = Drawing()
    drawn = rows.draw(rules, drawing, columns, [0, 0])
    islands = sorted((rect for rect in drawn.diffusion if (rect.y0 < rules.nm("nwell_bottom")) == (kind == "n")),
                     key=lambda rect: rect.x0)
    assert islands[1].x0 - islands[0].x1 >= rules.nm("difftap.3")


# PAIRING
@pytest.fixture(scope="module")
def razor(rules):
    schematic = read_cdl(RAZOR, "uvmon_razordff_1")
    return schematic, cell.device_kinds(rules, schematic)


def test_pair_is_repeatable_and_complete(razor):
    schematic, kinds = razor
    order = placer.pair(schematic, kinds.get, trials=8, seed=3)
    assert placer.pair(schematic, kinds.get, trials=8, seed=3) == order
    placed = [name for entry in order for name in entry if name is not None]
    assert sorted(placed) == sorted(transistor.name for transistor in schematic.transistors)
    for nmos, pmos in order:
        assert nmos is None or kinds[schematic.transistor(nmos).model] == "n"
        assert pmos is None or kinds[schematic.transistor(pmos).model] == "p"
    placer.place(schematic, order, kinds.get)


# PADS
def pads_for(rules, columns):
    def build_rows(extra):
        drawing = Drawing()
        return drawing, rows.draw(rules, drawing, columns, extra)
    return rows.with_pads(rules, build_rows, columns)


def twin():
    return [Column(nfet("MN0", "A", "Y", "VGND"), pfet("MP0", "A", "Y", "VPWR")),
            Column(nfet("MN1", "B", "VGND", "Z"), pfet("MP1", "B", "VPWR", "Z"))]


def chain(kind, count):
    make = nfet if kind == "n" else pfet
    columns = []
    for index in range(count):
        device = make(f"M{kind.upper()}{index}", "ABCDEFGH"[index], f"x{index}", f"x{index + 1}", 420)
        columns.append(Column(device, None) if kind == "n" else Column(None, device))
    return columns


def split():
    # A transmission gate between two inverters: the middle column has two gates.
    return [Column(nfet("MN0", "A", "VGND", "X"), pfet("MP0", "A", "VPWR", "X")),
            Column(nfet("MN1", "C", "X", "Y"), pfet("MP1", "CB", "X", "Y", 420)),
            Column(nfet("MN2", "Y", "Q", "VGND"), pfet("MP2", "Y", "Q", "VPWR"))]


def razor_columns(rules):
    schematic = read_cdl(RAZOR, "uvmon_razordff_1")
    order = runpy.run_path(str(RAZOR_ORDER))["ORDER"]
    return placer.place(schematic, order, cell.device_kinds(rules, schematic).get)


LAYOUTS = {"twin": lambda rules: twin(), "n_chain": lambda rules: chain("n", 6),
           "p_chain": lambda rules: chain("p", 6), "split": lambda rules: split(), "razor": razor_columns}
LAYOUT_NAMES = list(LAYOUTS)


def distance(first, second):
    dx = max(0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def test_split_column_gets_a_pad_for_each_gate(rules):
    columns = [Column(nfet("MN0", "C", "X", "Y"), pfet("MP0", "CB", "X", "Y", 420))]
    _, _, pads = pads_for(rules, columns)
    assert sorted(pad.net for pad in pads) == ["C", "CB"]


@pytest.mark.parametrize("name", LAYOUT_NAMES)
def test_gates_of_different_nets_keep_poly2_after_the_pads(rules, name):
    columns = LAYOUTS[name](rules)
    drawing, layout, pads = pads_for(rules, columns)
    assert sorted(pad.net for pad in pads) == sorted(group.net for group in rows.groups(columns))
    poly = drawing.on("poly.drawing")
    close = [(first.net, second.net, distance(first, second)) for index, first in enumerate(poly)
             for second in poly[index + 1:] if first.net != second.net and distance(first, second) < rules.nm("poly.2")]
    assert close == []


def pad_faults(rules, pads):
    """Pads whose poly comes within half of poly.2 of the cell's bottom or top, or whose li1 comes within
    li.3 of the rail li1."""
    height = rules.nm("height")
    half_poly = rules.nm("poly.2") // 2
    rail_edge = rules.nm("rail_li_width") // 2
    faults = []
    for pad in pads:
        shapes = pad.poly + [pad.licon]
        if min(rect.y0 for rect in shapes) < half_poly or max(rect.y1 for rect in shapes) > height - half_poly:
            faults.append((pad.net, "poly"))
        if pad.li1.y0 - rail_edge < rules.nm("li.3") or height - rail_edge - pad.li1.y1 < rules.nm("li.3"):
            faults.append((pad.net, "li1"))
    return faults


@pytest.mark.parametrize("name", LAYOUT_NAMES)
@pytest.mark.parametrize("from_rail", [False, True])
def test_pads_keep_clear_of_the_rails(rules, monkeypatch, name, from_rail):
    # With from_rail, the candidate rows start at the rails, so that every pad is tried next to them first.
    if from_rail:
        every_row, height = rows.route_rows(rules), rules.nm("height")
        monkeypatch.setattr(rows, "pad_forms", lambda table: [(y, flat) for y in sorted(every_row, key=lambda y: min(y, height - y))
                                                              for flat in (False, True)])
    _, _, pads = pads_for(rules, LAYOUTS[name](rules))
    assert pad_faults(rules, pads) == []


def mirrored(rules, rect):
    height = rules.nm("height")
    return Rect(rect.layer, rect.x0, height - rect.y1, rect.x1, height - rect.y0, rect.net)


@pytest.mark.parametrize("poly_short, li1_short, faults", [(0, 0, []), (5, 0, [("A", "poly")]), (0, 5, [("A", "li1")])])
@pytest.mark.parametrize("top", [False, True])
def test_pad_near_a_rail_is_found(rules, poly_short, li1_short, faults, top):
    bottom = rules.nm("poly.2") // 2 - poly_short
    enclosure = rules.nm("licon.8a")
    licon = Rect("licon1.drawing", 500, bottom + enclosure, 670, bottom + enclosure + rules.nm("licon.3"), "A")
    poly = Rect("poly.drawing", 450, bottom, 720, licon.y1 + enclosure, "A")
    li1_bottom = rules.nm("rail_li_width") // 2 + rules.nm("li.3") - li1_short
    li1 = Rect("li1.drawing", 500, li1_bottom, 670, li1_bottom + 400, "A")
    if top:
        licon, poly, li1 = (mirrored(rules, rect) for rect in (licon, poly, li1))
    assert pad_faults(rules, [rows.Pad("A", licon, [poly], li1, None)]) == faults


def test_split_column_of_a_built_cell_has_two_lines_and_two_pads(tmp_path):
    cell.build(ROOT / "tests" / "cases" / "generator" / "tgate", tmp_path / "gds", tmp_path / "lef")
    library = gdstk.read_gds(str(tmp_path / "gds" / "tgate.gds"))
    top = library.top_level()[0]
    poly = gdstk.boolean([p for p in top.polygons if (p.layer, p.datatype) == (66, 20)], [], "or")
    licons = [p for p in top.polygons if (p.layer, p.datatype) == (66, 44)]
    poly_cuts = [cut for cut in licons if any(gdstk.inside([cut.points[0]], shape)[0] for shape in poly)]
    assert len(poly) == 3          # CK over the inverter, CK on the nfet, CKB on the pfet
    assert len(poly_cuts) == 3


# CONTACTS
def stack():
    return [Column(nfet("MN0", "A", "VGND", "m"), None), Column(nfet("MN1", "B", "m", "Y"), None)]


def contact_nets(rules, columns, ports):
    drawing = Drawing()
    drawn = rows.draw(rules, drawing, columns, [0] * len(columns), ports)
    licons = [(rect.net, rect.x0) for rect in drawn.contact_licons]
    assert licons == [(rect.net, rect.x0) for rect in drawn.straps]
    assert sorted(licons) == sorted((rect.net, rect.x0) for rect in drawing.on("licon1.drawing"))
    return [net for net, _ in sorted(licons, key=lambda licon: licon[1])]


@pytest.mark.parametrize("ports, nets", [
    (("Y",), ["VGND", "Y"]),
    (("m", "Y"), ["VGND", "m", "Y"]),
    ((), ["VGND"]),
])
def test_stack_node_gets_no_contact_but_a_port_does(rules, ports, nets):
    # m only joins the two nfets, and Y, on a single contact, meets nothing else in the rows.
    assert contact_nets(rules, stack(), ports) == nets


def test_stack_node_that_a_gate_uses_keeps_its_contact(rules):
    # m now gates MN2 as well; Y joins MN1 and MN2 and nothing else.
    columns = stack() + [Column(nfet("MN2", "m", "Y", "VGND"), None)]
    assert contact_nets(rules, columns, ()) == ["VGND", "m", "VGND"]


def test_contact_is_one_licon_pushed_to_its_rail(rules):
    size, enclosure, space = rules.nm("licon.3"), rules.nm("licon.5c"), rules.nm("li.3")
    (n_bottom, _), (_, p_top) = frame.diffusion_spans(rules)
    height, rail_li = rules.nm("height"), rules.nm("rail_li_width") // 2
    cut, strap = rows.contact_span(rules, "n", True)
    assert (cut, strap[0]) == ((n_bottom + enclosure, n_bottom + enclosure + size), 0)
    cut, strap = rows.contact_span(rules, "n", False)
    assert strap[0] - rail_li == space and cut[1] - cut[0] == size
    cut, strap = rows.contact_span(rules, "p", True)
    assert (cut, strap[1]) == ((p_top - enclosure - size, p_top - enclosure), height)
    cut, strap = rows.contact_span(rules, "p", False)
    assert cut == (p_top - enclosure - size, p_top - enclosure) and height - rail_li - strap[1] >= space
