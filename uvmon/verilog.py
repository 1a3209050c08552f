"""Verilog models of the library's cells, with specify delays taken from Liberty."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from uvmon.corners import ROOT, CornerError, read_corners, typical_corner
from uvmon.liberty import Function, LibertyError, nearest, read_library

COMMAND = "python3 -m uvmon.verilog"
LIBRARIES = ROOT / "build" / "lib"
OUTPUT = ROOT / "build" / "verilog"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
FANOUT = 4
SETTLE_STEPS = 8  # iterations of the slew point, which settles in two or three


class VerilogError(Exception):
    """A Verilog model cannot be written from the Liberty files."""


@dataclass
class Point:
    slew: int  # index_1 position
    load: int  # index_2 position
    slew_ns: float
    load_pf: float


def fo4_point(cell, output, arc):
    """The table point of a cell that drives four copies of itself.

    The load is the index_2 value nearest four times the related pin's capacitance. The slew
    is the index_1 value nearest the mean of the rise and fall transitions at that load and
    slew, iterated from the smallest slew, so the input is as sharp as the cell's own output.
    """
    pin = cell.one("pin", arc.attributes.get("related_pin"))
    capacitance = float(pin.attribute("capacitance"))
    rise, fall = arc.table("rise_transition"), arc.table("fall_transition")
    load = nearest(rise.loads, FANOUT * capacitance)
    slew = 0
    for _ in range(SETTLE_STEPS):
        transition = (rise.values[slew][load] + fall.values[slew][load]) / 2
        following = nearest(rise.slews, transition)
        if following == slew:
            return Point(slew, load, rise.slews[slew], rise.loads[load])
        slew = following
    raise VerilogError(f"{cell.arguments[0]}: the FO4 slew of {output} does not settle on one index")


@dataclass
class Delay:
    related_pin: str
    output: str
    rise: float
    fall: float
    point: Point


def delays(library, name):
    cells = library.find("cell", name)
    if len(cells) != 1:
        raise VerilogError(f"the library has {len(cells)} cells named {name}")
    cell = cells[0]
    found = []
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for arc in pin.find("timing"):
            point = fo4_point(cell, pin.arguments[0], arc)
            rise = arc.table("cell_rise").values[point.slew][point.load]
            fall = arc.table("cell_fall").values[point.slew][point.load]
            found.append(Delay(arc.attribute("related_pin"), pin.arguments[0], rise, fall, point))
    return cell, found


def read(path):
    path = Path(path)
    try:
        return read_library(path.read_text())
    except FileNotFoundError:
        raise VerilogError(f"Liberty {path} not found") from None
    except LibertyError as error:
        raise VerilogError(f"Liberty {path}: {error}") from None


def describe(schematic, name):
    """The cell's one-sentence description, from the title comment of its schematic."""
    try:
        lines = Path(schematic).read_text().splitlines()
    except FileNotFoundError:
        raise VerilogError(f"schematic {schematic} not found") from None
    if not lines:
        raise VerilogError(f"schematic {schematic} has no title line")
    first = lines[0]
    prefix = f"* {name}:"
    if not first.startswith(prefix):
        raise VerilogError(f"schematic {schematic} does not begin with '{prefix} description'")
    text = first[len(prefix):].strip().rstrip(".")
    return text[:1].upper() + text[1:] + "."


def model(name, description, typical, slowest, sources):
    """Text of one cell's model; typical serves as minimum too, for want of a fast corner."""
    (cell, typical_delays), (_, slow_delays) = typical, slowest
    inputs = sorted(pin.arguments[0] for pin in cell.find("pin") if pin.attributes.get("direction") == "input")
    outputs = sorted(pin.arguments[0] for pin in cell.find("pin") if pin.attributes.get("direction") == "output")
    functions = {pin.arguments[0]: Function(pin.attribute("function")) for pin in cell.find("pin")
                 if pin.attributes.get("direction") == "output"}
    slow = {(delay.related_pin, delay.output): delay for delay in slow_delays}
    typical_name, slow_name = sources

    ports = [f"    output wire {pin}" for pin in outputs] + [f"    input  wire {pin}" for pin in inputs]
    lines = [
        f"// {description}",
        f"// Written by {COMMAND} from {typical_name} (typical and minimum) and {slow_name} (maximum).",
        "// Each delay is the Liberty table at a grid point of its corner near FO4: the load index",
        "// nearest four times the input's capacitance, and the slew index nearest the output",
        "// transition there.",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {name} (",
        ",\n".join(ports),
        "`ifdef USE_POWER_PINS",
        "    ,",
        ",\n".join(f"    inout  wire {supply}" for supply in SUPPLIES),
        "`endif",
        ");",
        *[f"    assign {output} = {functions[output].verilog()};" for output in outputs],
        "",
        "    specify",
    ]
    for delay in typical_delays:
        other = slow.get((delay.related_pin, delay.output))
        if other is None:
            raise VerilogError(f"{name}: {slow_name} has no arc from {delay.related_pin} to {delay.output}")
        lines += [
            f"        // {delay.related_pin} to {delay.output} at {delay.point.slew_ns:g} ns and "
            f"{delay.point.load_pf:g} pF (typical), {other.point.slew_ns:g} ns and {other.point.load_pf:g} pF (maximum)",
            f"        ({delay.related_pin} => {delay.output}) = "
            f"({delay.rise:.3f}:{delay.rise:.3f}:{other.rise:.3f}, {delay.fall:.3f}:{delay.fall:.3f}:{other.fall:.3f});",
        ]
    lines += ["    endspecify", "endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def slow_corner(corners, typical):
    """The corner with the lowest supply and then the highest temperature."""
    others = [corner for corner in corners if corner != typical]
    if not others:
        raise VerilogError("no corner besides the typical one gives maximum delays")
    return min(others, key=lambda corner: (corner.vdd, -corner.temp, corner.name))


def run(names, libraries=LIBRARIES, output=OUTPUT, cells=ROOT / "cells"):
    corners = read_corners()
    typical = typical_corner(corners)
    slowest = slow_corner(corners, typical)
    sources = [f"uvmon__{corner.name}.lib" for corner in (typical, slowest)]
    typical_library, slow_library = (read(Path(libraries) / source) for source in sources)
    texts = {}
    for name in names:
        description = describe(Path(cells) / name / f"{name}.cdl", name)
        try:
            texts[name] = model(name, description, delays(typical_library, name), delays(slow_library, name), sources)
        except LibertyError as error:
            raise VerilogError(f"{name}: {error}") from None
    Path(output).mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (Path(output) / f"{name}.v").write_text(text)
    return [Path(output) / f"{name}.v" for name in texts]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write Verilog models from Liberty.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default=str(LIBRARIES), help="folder of the Liberty files")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    try:
        written = run(arguments.cells, arguments.lib, arguments.out)
    except (VerilogError, CornerError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
