"""Builds a cell from its schematic and recipe: GDS and LEF."""

import argparse
import datetime
import runpy
import sys
from pathlib import Path

import gdstk

from . import antenna, devices, frame, placer, router, rows
from .devices import Drawing
from .schematic import read_cdl
from .tech import LAYERS, Rules

RAILS = ("VGND", "VPWR")
WELLS = ("VNB", "VPB")

# gdstk stamps the library with the current time unless told otherwise, and a rebuild
# must give the same bytes, so every file carries the Unix epoch instead.
GDS_TIMESTAMP = datetime.datetime(1970, 1, 1)
MAX_EXTRA_SITES = 4


class BuildError(Exception):
    """The cell cannot be built."""


def load(cell_dir):
    cell_dir = Path(cell_dir)
    name = cell_dir.name
    recipe_file = cell_dir / f"{name}.py"
    if not recipe_file.is_file():
        raise BuildError(f"recipe {recipe_file} not found")
    recipe = runpy.run_path(str(recipe_file))
    return name, read_cdl(cell_dir / f"{name}.cdl", name), recipe


def device_kinds(rules, schematic):
    """The row of each device model, after refusing devices that cannot be drawn."""
    kinds = {}
    for transistor in schematic.transistors:
        kind, implant = devices.check_device(rules, transistor.name, transistor.model,
                                             transistor.width, transistor.length)
        if implant:
            raise BuildError(f"{transistor.name}: threshold implants are not placed yet")
        (n_bottom, n_limit), (p_limit, p_top) = frame.diffusion_spans(rules)
        width = round(transistor.width * 1000)
        if kind == "n" and n_bottom + width > n_limit:
            raise BuildError(f"{transistor.name}: nfet finger of {transistor.width} um does not fit under the nwell")
        if kind == "p" and p_top - width < p_limit:
            raise BuildError(f"{transistor.name}: pfet finger of {transistor.width} um does not fit "
                             "between the nwell edge and the hvtp band")
        kinds[transistor.model] = kind
    return kinds


def draw(rules, schematic, recipe):
    height = rules.nm("height")
    kinds = device_kinds(rules, schematic)
    inputs = [port for port in schematic.ports if port not in RAILS + WELLS
              and any(t.gate == port for t in schematic.transistors)]
    outputs = [port for port in schematic.ports if port not in RAILS + WELLS + tuple(inputs)]

    # PLACE DEVICES
    columns = placer.place(schematic, recipe.get("ORDER"), kinds.get)
    spines = rows.plan_spines(rules, rows.spine_nets(columns, recipe))

    # CONTACTS, GATES AND PADS
    def build_rows(extra):
        drawing = Drawing()
        return drawing, rows.draw(rules, drawing, columns, extra, schematic.ports)

    first = recipe.get("PADS", rows.PAD_RANKINGS[0])
    if first not in rows.PAD_RANKINGS:
        raise BuildError(f"PADS = {first!r}: the pads are ranked by {' or '.join(rows.PAD_RANKINGS)}")
    rankings = [first] + [ranking for ranking in rows.PAD_RANKINGS if ranking != first]
    placements = [rows.with_pads(rules, build_rows, columns, spines, ranking) for ranking in rankings]
    for pad in placements[0][2]:
        if pad.net in RAILS:
            raise BuildError(f"gate tied to {pad.net}: the generator has no tie cells")

    # ROUTE
    # Each placement of the pads is routed in turn, and the cell grows by a site at a time until
    # one of them routes. npc round a pad that leaves the band keeps half of npc.2 from the side.
    margin = rules.nm("li.3") // 2
    tracks_y = list(range(rules.nm("track_offset_y"), height, rules.nm("track_pitch_y")))
    errors = []
    attempts = [(extra_sites, ranking, placement) for extra_sites in range(MAX_EXTRA_SITES + 1)
                for ranking, placement in zip(rankings, placements)]
    for extra_sites, ranking, (placed, layout, pads) in attempts:
        try:
            drawing, width, points = route(rules, placed, layout, pads, spines, inputs + outputs, extra_sites,
                                           margin, tracks_y)
            break
        except router.RoutingError as error:
            errors.append(f"{error} (pads by {ranking})")
    else:
        raise BuildError(f"{errors[-1]}; tried {len(rows.PAD_RANKINGS)} pad placements at {MAX_EXTRA_SITES} "
                         f"more sites")

    # PINS
    all_tracks_x = list(range(rules.nm("track_offset_x"), width, rules.nm("track_pitch_x")))
    for net in inputs + outputs:
        if net in inputs:
            router.stretch_pin(rules, drawing, net, tracks_y)
        router.pad_access(rules, drawing, net, all_tracks_x, tracks_y, width)
    try:
        router.check_access(rules, drawing, points)
    except router.RoutingError as error:
        raise BuildError(str(error)) from None
    for net, (x, y, _) in points.items():
        for piece in outermost(drawing.on("li1.drawing", net)):
            drawing.add("li1.pin", piece.x0, piece.y0, piece.x1, piece.y1, net)
        drawing.label("li1.label", net, x, y)

    frame.add_supply_pins(rules, drawing, width, RAILS, WELLS)
    return drawing, width, inputs, outputs


def route(rules, placed, layout, pads, spines, pins, extra_sites, margin, tracks_y):
    """Frame, spines, access points and wiring of placed rows at one width; returns (drawing, width, access
    points) or raises RoutingError."""
    outside = [pad.npc for pad in pads if pad.npc.y0 < rules.nm("npc_bottom") or pad.npc.y1 > rules.nm("npc_top")]
    drawing = Drawing(list(placed.rects), list(placed.labels))
    width = frame.cell_width(rules, placed, extra_sites, outside)
    frame.add_frame(rules, drawing, width, RAILS)
    rows.add_npc(rules, drawing, pads, layout)
    all_tracks_x = list(range(rules.nm("track_offset_x"), width, rules.nm("track_pitch_x")))
    tracks_x = [x for x in all_tracks_x if x - rules.nm("li.1") // 2 >= margin
                and x + rules.nm("li.1") // 2 <= width - margin]
    xs = [layout.x(step) for step in range(-(layout.x0 // layout.half) - 1, width // layout.half + 2)]

    # SPINES
    joined = {}
    for net, track in spines.items():
        own = [pad for pad in pads if pad.net == net]
        joined[net] = tuple(router.draw_spine(rules, drawing, net, own, track) + [pad.li1 for pad in own])

    # ACCESS POINTS
    ways = rows.corridors(rules, layout)
    points = {net: router.reserve_access(rules, drawing, net, tracks_x, tracks_y, width, ways) for net in pins}
    blockages = [area for _, _, area in points.values()]

    # WIRES
    terminals = {}
    for rect in drawing.on("li1.drawing"):
        if rect.net is not None and rect.net not in RAILS:
            terminals.setdefault(rect.net, []).append(rect)
    routed = {net: ([joined[net]] if net in joined else [])
              + [rect for rect in rects if net not in joined or rect not in joined[net]]
              for net, rects in terminals.items()}
    router.Router(rules, drawing, xs, rows.route_rows(rules)).route(routed, width, blockages)
    spaces = {"li1.drawing": rules.nm("li.3"), "met1.drawing": rules.nm("m1.2")}
    widths = {"li1.drawing": rules.nm("li.1"), "met1.drawing": rules.nm("m1.1")}
    router.bridge_gaps(drawing, list(spaces), spaces, widths, rules.grid)
    areas = {"li1.drawing": rules.area("li.6"), "met1.drawing": rules.area("m1.6")}
    router.check_nets(drawing, list(spaces), spaces, terminals, areas)
    return drawing, width, points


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


def write_lef(rules, drawing, name, width, inputs, outputs, path, clocks=()):
    height = rules.nm("height")
    antennas = antenna_lines(drawing, inputs, outputs)

    # NOWIREEXTENSIONATPIN is left out of the kit's header: it is obsolete since LEF 5.6,
    # and OpenROAD's parser warns of it in every file that has it.
    lines = ["VERSION 5.7 ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;']
    lines += [f"MACRO {name}", "  CLASS CORE ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
              f"  SIZE {width / 1000:.3f} BY {height / 1000:.3f} ;", "  SYMMETRY X Y R90 ;", "  SITE unithd ;"]
    pins = [(net, "INPUT", "CLOCK" if net in clocks else "SIGNAL", "li1.pin", "li1") for net in inputs]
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
        # A signal pin's own met1 belongs to the pin, so that it never blocks the pin's access points.
        metal = drawing.on("met1.drawing", net) if net not in RAILS else []
        if metal:
            lines += ["      LAYER met1 ;"]
            lines += [lef_rect(rect) for rect in sorted(outermost(metal), key=lambda r: (r.y0, r.x0))]
        lines += ["    END", f"  END {net}"]
    pinned = set(inputs) | set(outputs)
    obstructions = [rect for rect in drawing.on("li1.drawing") if rect.net not in pinned]
    lines += ["  OBS", "      LAYER li1 ;"]
    lines += [lef_rect(rect) for rect in sorted(outermost(obstructions), key=lambda r: (r.y0, r.x0))]
    metal = [rect for rect in drawing.on("met1.drawing") if rect.net not in RAILS and rect.net not in pinned]
    if metal:
        lines += ["      LAYER met1 ;"]
        lines += [lef_rect(rect) for rect in sorted(outermost(metal), key=lambda r: (r.y0, r.x0))]
    lines += ["  END", f"END {name}", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def build(cell_dir, gds_dir, lef_dir, rules_file=None):
    """Build one cell; nothing is written unless every step succeeds."""
    rules = Rules(rules_file) if rules_file else Rules()
    name, schematic, recipe = load(cell_dir)
    drawing, width, inputs, outputs = draw(rules, schematic, recipe)
    clocks = recipe.get("CLOCKS", ())
    for net in clocks:
        if net not in inputs:
            raise BuildError(f"clock {net} is not an input of {name}")
    write_gds(drawing, name, Path(gds_dir) / f"{name}.gds")
    write_lef(rules, drawing, name, width, inputs, outputs, Path(lef_dir) / f"{name}.lef", clocks)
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
