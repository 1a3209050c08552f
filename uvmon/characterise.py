"""Characterisation of the library's cells on their extracted netlists, written as Liberty."""

import argparse
import os
import re
import runpy
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from uvmon.corners import ROOT, CornerError, corner_named, read_corners
from uvmon.lef import LefError, macro_size
from uvmon.liberty import Function, LibertyError, Table, arcs, write_library
from uvmon import models
from uvmon.models import ModelError, SimulationError, model_lines, run_ngspice
from uvmon.tech import read_toml

GRIDS = Path(__file__).parent / "grids.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "characterise"
OUTPUT = ROOT / "build" / "lib"
COMMAND = "python3 -m uvmon.characterise"

SUPPLY_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
WINDOW_KEYS = ("lead_ns", "settle_ns", "settle_ns_per_pf", "settled_pct", "steps_per_ramp", "steps_per_edge")
SLEW_LOW, SLEW_HIGH = 0.2, 0.8  # share of the supply
RAMP_SHARE = SLEW_HIGH - SLEW_LOW  # a straight rail-to-rail ramp lasts slew / RAMP_SHARE
LEAKAGE_GMIN = 1e-15  # S; the default 1e-12 adds picoamps that swamp an off stage's leakage

NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9

# measure failures and the echo of a measure that failed, read by read_measures
TOLERATED = re.compile(r"measure|no such variable|failed!|out of interval")


class CharacterisationError(Exception):
    """A cell cannot be characterised, or a simulation result cannot be read."""


# GRIDS

@dataclass
class Grid:
    slews: list  # ns
    loads: list  # pF, scaled to the cell's drive
    unit_loads: list  # pF, for a cell of drive 1
    capacitance_point: tuple
    window: dict


def _ascending(values, what, path):
    if (not isinstance(values, list) or len(values) < 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise CharacterisationError(f"{path}: {what} must be two or more rising positive numbers")
    return [float(v) for v in values]


def read_grid(cell, path=GRIDS):
    table = read_toml(path, "grid file", CharacterisationError)
    slews = _ascending(table.get("slew_ns"), "slew_ns", path)
    unit_loads = _ascending(table.get("load_pf"), "load_pf", path)
    point = table.get("capacitance_point")
    if (not isinstance(point, list) or len(point) != 2 or not all(isinstance(p, int) for p in point)
            or not (0 <= point[0] < len(slews) and 0 <= point[1] < len(unit_loads))):
        raise CharacterisationError(f"{path}: capacitance_point must be a slew and a load index")
    drives, window = table.get("drive", {}), table.get("window", {})
    if not isinstance(drives, dict) or not isinstance(window, dict):
        raise CharacterisationError(f"{path}: [drive] and [window] must be tables")
    drive = drives.get(cell)
    if not isinstance(drive, (int, float)) or isinstance(drive, bool) or drive <= 0:
        raise CharacterisationError(f"{path} gives no drive for {cell}")
    for key in WINDOW_KEYS:
        value = window.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise CharacterisationError(f"{path}: [window] {key} must be a positive number")
    return Grid(slews, [load * drive for load in unit_loads], unit_loads, tuple(point), window)


# CELLS

@dataclass
class Cell:
    name: str
    ports: list
    netlist: Path
    functions: dict  # output -> Function
    area: float  # um2

    @property
    def inputs(self):
        return sorted({name for function in self.functions.values() for name in function.inputs})


def read_ports(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacterisationError(f"extracted netlist {netlist} not found (signoff extract writes it)")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacterisationError(f"{netlist} has no subcircuit {name}")


def read_area(lef, name):
    try:
        width, height = macro_size(lef, name)
    except LefError as error:
        raise CharacterisationError(str(error)) from None
    return width * height


def read_functions(recipe_file):
    recipe_file = Path(recipe_file)
    if not recipe_file.is_file():
        raise CharacterisationError(f"recipe {recipe_file} not found")
    functions = runpy.run_path(str(recipe_file)).get("FUNCTION")
    if not isinstance(functions, dict) or not functions:
        raise CharacterisationError(f"recipe {recipe_file} has no FUNCTION of its outputs")
    try:
        return {output: Function(text) for output, text in functions.items()}
    except LibertyError as error:
        raise CharacterisationError(f"recipe {recipe_file}: {error}") from None


def load_cell(name, cells=ROOT / "cells", extracted=EXTRACTED, lef=None):
    folder = Path(cells) / name
    netlist = Path(extracted) / f"{name}.spice"
    ports = read_ports(netlist, name)
    functions = read_functions(folder / f"{name}.py")
    area = read_area(lef or folder / f"{name}.lef", name)
    cell = Cell(name, ports, netlist, functions, area)
    signals = set(cell.inputs) | set(functions)
    unknown = set(ports) - signals - set(SUPPLY_PORTS)
    missing = (signals | set(SUPPLY_PORTS)) - set(ports)
    if unknown or missing:
        raise CharacterisationError(f"{name}: ports {ports} do not match its function "
                                    f"(unknown {sorted(unknown)}, missing {sorted(missing)})")
    for output, function in functions.items():
        for pin in function.inputs:
            if not arcs(function, pin)[0]:
                raise CharacterisationError(f"{name}: input {pin} never switches output {output}")
    return cell


# PLAN

@dataclass
class Transient:
    """One run with two input edges: the pin rises at start, and falls half a window later."""

    output: str
    pin: str
    state: dict  # side inputs
    slew: int  # index
    load: int  # index
    first_rises: bool  # the output's direction on the first edge
    ramp: float  # s
    half: float  # s
    lead: float  # s

    @property
    def key(self):
        side = "".join(str(value) for value in self.state.values())
        return f"{self.output}{self.pin}{side}_{self.slew}_{self.load}".lower()

    @property
    def edges(self):
        second = self.lead + self.half
        return ((self.lead, second, self.first_rises), (second, second + self.half, not self.first_rises))


def plan(cell, grid):
    window = grid.window
    transients = []
    for output, function in sorted(cell.functions.items()):
        for pin in function.inputs:
            states, _ = arcs(function, pin)
            for state in states:
                rises = function.value({**state, pin: 1}) > function.value({**state, pin: 0})
                for i, slew in enumerate(grid.slews):
                    for j, unit_load in enumerate(grid.unit_loads):
                        ramp = slew / RAMP_SHARE * NS
                        settle = (window["settle_ns"] + window["settle_ns_per_pf"] * unit_load) * NS
                        transients.append(Transient(output, pin, state, i, j, rises, ramp, ramp + settle,
                                                    window["lead_ns"] * NS))
    return transients


def input_states(cell):
    names = cell.inputs
    return [{name: (number >> index) & 1 for index, name in enumerate(names)} for number in range(2 ** len(names))]


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in sorted(state.items()))


# DECK

def _pwl(points):
    return "[ " + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + " ]"


def _levels(transient, vdd, pin):
    (start, second, _), _ = transient.edges
    if pin == transient.pin:
        return [(0, 0), (start, 0), (start + transient.ramp, vdd), (second, vdd), (second + transient.ramp, 0)]
    level = vdd * transient.state[pin]
    return [(0, level), (start, level), (start + transient.ramp, level), (second, level),
            (second + transient.ramp, level)]


def deck(cell, grid, corner, transients):
    vdd = corner.vdd
    middle, low, high = vdd / 2, vdd * SLEW_LOW, vdd * SLEW_HIGH
    nodes = {port: SUPPLY_PORTS.get(port, port.lower()) for port in cell.ports}
    lines = [
        f"Characterisation of {cell.name} at {corner.name}",
        *model_lines(corner.process),
        f".temp {corner.temp:g}",
        f'.include "{cell.netlist.resolve()}"',
        "",
        "* supply and inputs",
        f"Vpwr vpwr 0 {vdd:g}",
        *(f"V{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0 2 0 3 0 4 0)" for pin in cell.inputs),
        "",
        "* cell and load",
        f"Xdut {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
        *(f"Cload_{output.lower()} {output.lower()} 0 1f" for output in sorted(cell.functions)),
        "",
        ".control",
        "set num_threads=1",
    ]
    for transient in transients:
        key, out, pin = transient.key, transient.output.lower(), transient.pin.lower()
        load = grid.loads[transient.load] * PF
        stop = transient.edges[1][1]
        step = min(transient.ramp / grid.window["steps_per_ramp"], transient.half / grid.window["steps_per_edge"])
        lines += [f"* {transient.output} from {transient.pin}, slew {grid.slews[transient.slew]:g} ns, "
                  f"load {grid.loads[transient.load]:g} pF, side {when(transient.state) or 'none'}"]
        lines += [f"alter cload_{output.lower()} = {load:.6e}" for output in sorted(cell.functions)]
        lines += [f"alter @v{name.lower()}[pwl] = {_pwl(_levels(transient, vdd, name))}" for name in cell.inputs]
        lines.append(f"tran {step:.4e} {stop + 2 * step:.6e} 0 {step:.4e}")
        for edge, (begin, end, rises) in zip("ab", transient.edges):
            into, out_sense = "rise" if edge == "a" else "fall", "rise" if rises else "fall"
            first, last = (low, high) if out_sense == "rise" else (high, low)
            lines += [
                f"meas tran d{edge}{key} trig v({pin}) val={middle:g} td={begin:.6e} {into}=1 "
                f"targ v({out}) val={middle:g} td={begin:.6e} {out_sense}=1",
                f"meas tran t{edge}{key} trig v({out}) val={first:g} td={begin:.6e} {out_sense}=1 "
                f"targ v({out}) val={last:g} td={begin:.6e} {out_sense}=1",
                f"meas tran e{edge}{key} integ i(vpwr) from={begin:.6e} to={end:.6e}",
                f"meas tran q{edge}{key} integ i(v{pin}) from={begin:.6e} to={end:.6e}",
                f"meas tran v{edge}{key} find v({out}) at={end:.6e}",
            ]
        lines += [f'echo "m {name} = $&{name}"' for name in (kind + edge + key for edge in "ab" for kind in "dteqv")]
        lines.append("destroy all")

    lines += ["", "* leakage", f"option gmin={LEAKAGE_GMIN:g}"]
    for state in input_states(cell):
        name = "l" + "".join(str(state[pin]) for pin in cell.inputs)
        lines += [f"alter @v{pin.lower()}[pwl] = {_pwl([(t, vdd * state[pin]) for t in range(5)])}"
                  for pin in cell.inputs]
        lines += ["op", f"let {name} = -i(vpwr)", f'echo "m {name} = $&{name}"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def read_measures(log, expected):
    try:
        return models.read_measures(log, expected, describe)
    except models.MeasureError as error:
        raise CharacterisationError(str(error)) from None


DESCRIPTIONS = {"d": "delay from input to output at 50%", "t": "output transition from 20% to 80%",
                "e": "supply charge", "q": "input charge", "v": "settled output", "l": "leakage"}


def describe(name):
    what = DESCRIPTIONS.get(name[0], "unknown measure")
    if name[0] in "dt":
        what += ", so the output did not cross a threshold inside the simulated time"
    return what


def expected_measures(cell, transients):
    names = [f"{kind}{edge}{transient.key}" for transient in transients for edge in "ab" for kind in "dteqv"]
    names += ["l" + "".join(str(state[pin]) for pin in cell.inputs) for state in input_states(cell)]
    return names


# TABLES

@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float
    max_transition: float

    @property
    def capacitance(self):
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class Arc:
    related_pin: str
    sense: str
    tables: dict


@dataclass
class OutputPin:
    name: str
    function: Function
    max_capacitance: float
    max_transition: float
    arcs: list


@dataclass
class CellData:
    name: str
    area: float
    leakage: list  # (when, nW)
    inputs: list
    outputs: list
    max_slew: float
    counts: dict = field(default_factory=dict)

    @property
    def cell_leakage(self):
        return worst_leakage(self.leakage)


def worst_leakage(leakage):
    if not leakage:
        raise CharacterisationError("no leakage state was simulated")
    return max(value for _, value in leakage)


def slowest(values):
    """The largest of the side states' values at one table point."""
    if not values:
        raise CharacterisationError("no side state was simulated")
    return max(values)


def largest_transition(pins):
    tables = [arc.tables[kind] for pin in pins for arc in pin.arcs for kind in ("rise_transition", "fall_transition")]
    if not tables:
        raise CharacterisationError("no transition table was made")
    return max(table.largest() for table in tables)


def assemble(cell, grid, corner, transients, values):
    vdd = corner.vdd
    settled = grid.window["settled_pct"] / 100 * vdd
    leakage_by_state = {}
    for state in input_states(cell):
        name = "l" + "".join(str(state[pin]) for pin in cell.inputs)
        leakage_by_state[tuple(sorted(state.items()))] = values[name] * vdd

    # one sample a side state at each table point
    samples = {}
    capacitance = {}
    for transient in transients:
        key = transient.key
        for edge, (begin, end, rises) in zip("ab", transient.edges):
            target = vdd if rises else 0.0
            if abs(values[f"v{edge}{key}"] - target) > settled:
                raise CharacterisationError(
                    f"{cell.name} at {corner.name}: output {transient.output} is at {values[f'v{edge}{key}']:.4g} V "
                    f"at the end of the window, not within {grid.window['settled_pct']:g}% of {target:g} V "
                    f"(slew {grid.slews[transient.slew]:g} ns, load {grid.loads[transient.load]:g} pF)")
            for kind in "dt":
                if values[f"{kind}{edge}{key}"] >= end - begin:
                    raise CharacterisationError(
                        f"{cell.name} at {corner.name}: measure {kind}{edge}{key} ({DESCRIPTIONS[kind]}) ends after its "
                        f"half of the window")
            pin_high = edge == "a"
            final = tuple(sorted({**transient.state, transient.pin: int(pin_high)}.items()))
            energy = -vdd * values[f"e{edge}{key}"] - leakage_by_state[final] * (end - begin)
            if rises:
                energy -= grid.loads[transient.load] * PF * vdd * vdd
            sense = "rise" if rises else "fall"
            point = (transient.output, transient.pin, transient.slew, transient.load)
            for kind, value in ((f"cell_{sense}", values[f"d{edge}{key}"] / NS),
                                (f"{sense}_transition", values[f"t{edge}{key}"] / NS),
                                (f"{sense}_power", energy / PJ)):
                samples.setdefault(point + (kind,), []).append(value)
            if (transient.slew, transient.load) == grid.capacitance_point:
                charge = -values[f"q{edge}{key}"] if pin_high else values[f"q{edge}{key}"]
                if charge <= 0:
                    raise CharacterisationError(f"{cell.name} at {corner.name}: pin {transient.pin} took a charge "
                                                f"of {charge:.4g} C on its {'rising' if pin_high else 'falling'} edge")
                capacitance.setdefault((transient.pin, pin_high), []).append(charge / vdd / PF)

    def table(output, pin, kind):
        return Table(list(grid.slews), list(grid.loads),
                     [[slowest(samples[(output, pin, i, j, kind)]) for j in range(len(grid.loads))]
                      for i in range(len(grid.slews))])

    outputs = []
    for output, function in sorted(cell.functions.items()):
        arc_list = []
        for pin in function.inputs:
            _, sense = arcs(function, pin)
            kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
            arc_list.append(Arc(pin, sense, {kind: table(output, pin, kind) for kind in kinds}))
        outputs.append(OutputPin(output, function, grid.loads[-1], 0.0, arc_list))
    for pin in outputs:
        pin.max_transition = largest_transition([pin])

    inputs = [InputPin(pin, max(capacitance[(pin, True)]), max(capacitance[(pin, False)]), grid.slews[-1])
              for pin in cell.inputs]
    leakage = [(when(dict(state)), value / NW) for state, value in leakage_by_state.items()]
    return CellData(cell.name, cell.area, leakage, inputs, outputs, grid.slews[-1])


# RUN

def characterise(cell, corner, grid, folder):
    transients = plan(cell, grid)
    start = time.monotonic()
    shutil.rmtree(folder, ignore_errors=True)
    run_ngspice(deck(cell, grid, corner, transients), folder, tolerate=TOLERATED)
    log = (Path(folder) / "run.log").read_text()
    values = read_measures(log, expected_measures(cell, transients))
    data = assemble(cell, grid, corner, transients, values)
    data.counts = {"transients": len(transients), "operating points": len(input_states(cell)),
                   "seconds": time.monotonic() - start}
    return data


def library_name(corner):
    return f"uvmon__{corner.name}"


def run(cell_names, corner_names=None, jobs=None, output=OUTPUT, grids=GRIDS, extracted=EXTRACTED,
        runs=RUNS, cells_folder=ROOT / "cells"):
    """Characterise every cell at every corner and write one library a corner; nothing is
    written unless every cell and corner succeeds."""
    corners = read_corners()
    if corner_names:
        corners = [corner_named(corners, name) for name in corner_names]
    cells = [load_cell(name, cells_folder, extracted) for name in cell_names]
    grid_of = {cell.name: read_grid(cell.name, grids) for cell in cells}

    output = Path(output)
    for corner in corners:
        (output / f"{library_name(corner)}.lib").unlink(missing_ok=True)

    work = [(cell, corner) for corner in corners for cell in cells]
    jobs = jobs or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(characterise, cell, corner, grid_of[cell.name],
                               Path(runs) / cell.name / corner.name) for cell, corner in work]
        results = [future.result() for future in futures]

    written = []
    texts = {}
    for corner in corners:
        data = [result for (cell, each), result in zip(work, results) if each == corner]
        comment = f"Written by {COMMAND} from the extracted netlists, at {corner.name}"
        texts[corner] = write_library(library_name(corner), corner, data, comment)
    output.mkdir(parents=True, exist_ok=True)
    for corner, text in texts.items():
        path = output / f"{library_name(corner)}.lib"
        path.write_text(text)
        written.append(path)
    return list(zip(work, results)), written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Characterise cells and write Liberty.")
    parser.add_argument("cells", nargs="+", help="cell names, such as uvmon_inv_1")
    parser.add_argument("--corner", action="append", help="a corner of signoff/uvmon.toml (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the number of cores)")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("-j needs one worker or more")
    start = time.monotonic()
    try:
        results, written = run(arguments.cells, arguments.corner, arguments.jobs, arguments.out)
    except (CharacterisationError, CornerError, LibertyError, ModelError, SimulationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for (cell, corner), data in results:
        counts = data.counts
        print(f"characterise {cell.name} {corner.name}: {counts['transients']} transients, "
              f"{counts['operating points']} operating points, {counts['seconds']:.1f} s")
    for path in written:
        print(f"wrote {path}")
    print(f"characterise: {time.monotonic() - start:.1f} s with {arguments.jobs or os.cpu_count()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
