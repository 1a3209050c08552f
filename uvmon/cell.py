"""Builds a cell from its schematic and recipe: GDS and LEF."""

import argparse
import datetime
import runpy
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import antenna, devices, frame, placer, router
from .devices import Drawing
from .schematic import read_cdl
from .tech import LAYERS, Rules

RAILS = ("VGND", "VPWR")
WELLS = ("VNB", "VPB")

# gdstk stamps the library with the current time unless told otherwise, and a rebuild
# must give the same bytes, so every file carries the Unix epoch instead.
GDS_TIMESTAMP = datetime.datetime(1970, 1, 1)


@dataclass
class Column:
    x: int
    kind: str
    net: str
    cuts: tuple


class BuildError(Exception):
    """The cell cannot be built."""


def load(cell_dir):
    cell_dir = Path(cell_dir)
    name = cell_dir.name
    recipe_file = cell_dir / f"{name}.py"
    if not recipe_file.is_file():
        raise BuildError(f"recipe {recipe_file} not found")
    recipe = runpy.run_path(str(recipe_file))
    if "ORDER" not in recipe:
        raise BuildError(f"recipe {recipe_file} has no ORDER")
    return name, read_cdl(cell_dir / f"{name}.cdl", name), recipe


def device_widths(rules, schematic):
    """The one finger width of each row, after refusing devices that cannot be drawn."""
    kinds, widths = {}, {"n": set(), "p": set()}
    for transistor in schematic.transistors:
        kind, implant = devices.check_device(rules, transistor.name, transistor.model,
                                             transistor.width, transistor.length)
        if implant:
            raise BuildError(f"{transistor.name}: threshold implants are not placed yet")
        kinds[transistor.model] = kind
        widths[kind].add(round(transistor.width * 1000))
    for kind, found in widths.items():
        if len(found) != 1:
            raise BuildError(f"the {kind} row needs one finger width, found {sorted(found)}")
    return kinds, widths["n"].pop(), widths["p"].pop()


def draw(rules, schematic, recipe):
    drawing = Drawing()
    height = rules.nm("height")
    kinds, n_width, p_width = device_widths(rules, schematic)
    ground, power = RAILS

    # ROWS
    half_poly_space = rules.nm("poly.2") // 2
    (n_bottom, n_limit), (p_limit, p_top) = frame.diffusion_spans(rules)
    n_row = (n_bottom, n_bottom + n_width)
    p_row = (p_top - p_width, p_top)
    if n_row[1] > n_limit:
        raise BuildError(f"nfet finger of {n_width / 1000} um does not fit under the nwell")
    if p_row[0] < p_limit:
        raise BuildError(f"pfet finger of {p_width / 1000} um does not fit between the nwell edge and the hvtp band")

    inputs = [port for port in schematic.ports if port not in RAILS + WELLS
              and any(t.gate == port for t in schematic.transistors)]
    if len(inputs) != 1:
        raise BuildError(f"one input pad is placed, the schematic has {inputs}")

    # Signal columns keep their li1 clear of the rail li1; rail columns push their cuts to the rail.
    rail_half = rules.nm("rail_li_width") // 2
    keep = rail_half + rules.nm("li.3") + rules.nm("li.5") - rules.nm("licon.5c")

    def cut_region(kind, net):
        if kind == "n":
            return (n_row, "low") if net == ground else ((max(n_row[0], keep), n_row[1]), "centre")
        return (p_row, "high") if net == power else ((p_row[0], min(p_row[1], height - keep)), "centre")

    # PLACE DEVICES
    row = placer.place(schematic, recipe["ORDER"], kinds.get)
    size = rules.nm("licon.3")
    contact_to_gate = rules.nm("licon.11")
    enclosure = rules.nm("licon.5a")
    if contact_to_gate + size + enclosure < rules.nm("poly.7"):
        raise BuildError("a contacted source or drain is shorter than poly.7")
    cursor = max(rules.nm("difftap.3") // 2 + enclosure, rules.nm("hvtp.4") - contact_to_gate - size)
    columns, gate_items = [], []
    spans = {"n": [], "p": []}
    for item in row:
        if isinstance(item, placer.Contact):
            for kind, net in (("n", item.nmos), ("p", item.pmos)):
                if net is None:
                    continue
                (low, high), align = cut_region(kind, net)
                cuts = devices.contact_column(rules, drawing, cursor, low, high, net, align)
                columns.append(Column(cursor, kind, net, cuts))
                spans[kind].append(cursor)
            cursor += size + contact_to_gate
        else:
            gate_items.append((cursor, item))
            cursor += rules.nm("gate_length") + contact_to_gate
    for kind, (bottom, top) in (("n", n_row), ("p", p_row)):
        drawing.add("diff.drawing", min(spans[kind]) - enclosure, bottom, max(spans[kind]) + size + enclosure, top)

    # GATES
    pad_x = half_poly_space + rules.nm("licon.8")
    npc_low, npc_high = rules.nm("npc_bottom"), rules.nm("npc_top")
    pad_y = npc_low + (npc_high - npc_low - size) // 2
    pad_y -= pad_y % rules.grid
    bar = (pad_y - rules.nm("licon.8a"), pad_y + size + rules.nm("licon.8a"))
    cap = rules.nm("poly.8")
    gates = []
    for x, item in gate_items:
        low = n_row[0] - cap if item.nmos else bar[0]
        high = p_row[1] + cap if item.pmos else bar[1]
        gates.append(drawing.add("poly.drawing", x, low, x + rules.nm("gate_length"), high, item.net))

    # ROUTE
    strap_list = router.straps(rules, drawing, columns, RAILS, height)
    lower, upper = router.channel(rules, drawing, strap_list, RAILS)
    pad = router.input_pad(rules, drawing, inputs[0], pad_x, pad_y, lower + rules.nm("li.3"),
                           [g for g in gates if g.net == inputs[0]], bar)

    # CELL WIDTH
    margins = {"diff.drawing": rules.nm("difftap.3") // 2, "poly.drawing": half_poly_space,
               "li1.drawing": rules.nm("li.3") // 2, "met1.drawing": rules.nm("m1.2") // 2}
    extent = max(rect.x1 + margins[rect.layer] for rect in drawing.rects if rect.layer in margins)
    p_gates = [gate for gate, (x, item) in zip(gates, gate_items) if item.pmos]
    extent = max(extent, max(g.x1 for g in p_gates) + rules.nm("hvtp.4"))
    site = rules.nm("site_width")
    width = -(-extent // site) * site

    # FRAME
    # The rails go in before the pins grow, so that the growth keeps li.3 from the rail li1.
    frame.add_frame(rules, drawing, width, RAILS)

    # PINS
    outputs = [port for port in schematic.ports if port not in RAILS + WELLS + tuple(inputs)]
    all_tracks_x = list(range(rules.nm("track_offset_x"), width, rules.nm("track_pitch_x")))
    tracks_x = [x for x in all_tracks_x if x - rules.nm("li.1") // 2 >= margins["li1.drawing"]
                and x + rules.nm("li.1") // 2 <= width - margins["li1.drawing"]]
    tracks_y = list(range(rules.nm("track_offset_y"), height, rules.nm("track_pitch_y")))
    pins = {}
    for net in inputs + outputs:
        point = router.track_patch(rules, drawing, net, tracks_x, tracks_y)
        if point is None:
            piece = drawing.on("li1.drawing", net)[0]
            point = ((piece.x0 + piece.x1) // 2, (piece.y0 + piece.y1) // 2)
        pins[net] = point
        router.pad_access(rules, drawing, net, all_tracks_x, tracks_y, width)
    for net, (x, y) in pins.items():
        for piece in outermost(drawing.on("li1.drawing", net)):
            drawing.add("li1.pin", piece.x0, piece.y0, piece.x1, piece.y1, net)
        drawing.label("li1.label", net, x, y)

    frame.add_supply_pins(rules, drawing, width, RAILS, WELLS)
    return drawing, width, inputs, outputs


def write_gds(drawing, name, path):
    library = gdstk.Library("uvmon", unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for rect in drawing.rects:
        layer, datatype = LAYERS[rect.layer]
        cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                 layer=layer, datatype=datatype))
    for layer_name, text, x, y in drawing.labels:
        layer, texttype = LAYERS[layer_name]
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=GDS_TIMESTAMP)


def outermost(rects):
    """The rectangles that no other one of the list contains; of equal ones, the first."""
    def contains(outer, inner):
        return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1

    return [rect for index, rect in enumerate(rects)
            if not any(contains(other, rect) and (not contains(rect, other) or number < index)
                       for number, other in enumerate(rects) if number != index)]


def lef_rect(rect):
    return f"        RECT {rect.x0 / 1000:.3f} {rect.y0 / 1000:.3f} {rect.x1 / 1000:.3f} {rect.y1 / 1000:.3f} ;"


def antenna_lines(drawing, inputs, outputs):
    """ANTENNAGATEAREA and ANTENNADIFFAREA of each signal pin, in um^2 as the kit writes them."""
    diffusion = antenna.diffusion_areas(drawing)
    lines = {}
    for net in inputs + outputs:
        gate = antenna.gate_area(drawing, net)
        if net in inputs and not gate:
            raise BuildError(f"input {net} has no gate area")
        if net in outputs and not diffusion.get(net):
            raise BuildError(f"output {net} has no diffusion")
        lines[net] = []
        if gate:
            lines[net].append(f"    ANTENNAGATEAREA {gate / 1e6:.6f} ;")
        if diffusion.get(net):
            lines[net].append(f"    ANTENNADIFFAREA {diffusion[net] / 1e6:.6f} ;")
    return lines


def write_lef(rules, drawing, name, width, inputs, outputs, path):
    height = rules.nm("height")
    antennas = antenna_lines(drawing, inputs, outputs)

    # NOWIREEXTENSIONATPIN is left out of the kit's header: it is obsolete since LEF 5.6,
    # and OpenROAD's parser warns of it in every file that has it.
    lines = ["VERSION 5.7 ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;']
    lines += [f"MACRO {name}", "  CLASS CORE ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
              f"  SIZE {width / 1000:.3f} BY {height / 1000:.3f} ;", "  SYMMETRY X Y R90 ;", "  SITE unithd ;"]
    pins = [(net, "INPUT", "SIGNAL", "li1.pin", "li1") for net in inputs]
    pins += [(net, "OUTPUT", "SIGNAL", "li1.pin", "li1") for net in outputs]
    pins += [(RAILS[0], "INOUT", "GROUND", "met1.pin", "met1"), (RAILS[1], "INOUT", "POWER", "met1.pin", "met1"),
             (WELLS[0], "INOUT", "GROUND", "pwell.pin", "pwell"), (WELLS[1], "INOUT", "POWER", "nwell.pin", "nwell")]
    for net, direction, use, layer, lef_layer in sorted(pins):
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines += antennas.get(net, [])
        if net in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {lef_layer} ;"]
        lines += [lef_rect(rect) for rect in sorted(drawing.on(layer, net), key=lambda r: (r.y0, r.x0))]
        lines += ["    END", f"  END {net}"]
    pinned = set(inputs) | set(outputs)
    obstructions = [rect for rect in drawing.on("li1.drawing") if rect.net not in pinned]
    lines += ["  OBS", "      LAYER li1 ;"]
    lines += [lef_rect(rect) for rect in sorted(outermost(obstructions), key=lambda r: (r.y0, r.x0))]
    lines += ["  END", f"END {name}", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def build(cell_dir, gds_dir, lef_dir, rules_file=None):
    """Build one cell; nothing is written unless every step succeeds."""
    rules = Rules(rules_file) if rules_file else Rules()
    name, schematic, recipe = load(cell_dir)
    drawing, width, inputs, outputs = draw(rules, schematic, recipe)
    write_gds(drawing, name, Path(gds_dir) / f"{name}.gds")
    write_lef(rules, drawing, name, width, inputs, outputs, Path(lef_dir) / f"{name}.lef")
    return width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m uvmon.cell", description="Build cell layouts and LEF.")
    parser.add_argument("cells", nargs="+", help="cell folders, such as cells/uvmon_inv_1")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--rules", default=None, help="rule table (default: the sky130A table)")
    arguments = parser.parse_args(argv)
    status = 0
    for cell_dir in arguments.cells:
        try:
            width = build(cell_dir, arguments.gds, arguments.lef, arguments.rules)
            print(f"{Path(cell_dir).name}: {width / 1000:.2f} um wide")
        except Exception as error:  # every failure is reported by cell and counted
            print(f"{Path(cell_dir).name}: {type(error).__name__}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
