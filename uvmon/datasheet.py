"""One-page datasheets of the library's cells, with their transfer and delay plots."""

import argparse
import json
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from uvmon.characterise import SUPPLY_PORTS, CharacterisationError, library_name, load_cell
from uvmon.corners import ROOT, CornerError, read_corners
from uvmon.lef import LefError, macro_size
from uvmon.schematic import subcircuit_body
from uvmon.liberty import LibertyError, read_library
from uvmon.models import ModelError, SimulationError, model_lines, pdk_root, run_ngspice
from uvmon.sizing import SizingError, read_sweep
from uvmon.svg import PlotError, Series, linear_axis, log_axis, plot
from uvmon.vtc import error_percent, switching_threshold

COMMAND = "python3 -m uvmon.datasheet"
CELLS = ROOT / "cells"
LIBERTY = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
COMPARISON = ROOT / "build" / "comparison" / "comparison.json"
RUNS = ROOT / "build" / "datasheet"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# SETTINGS
SLEW_PS = 50.0  # input slew of the timing table and the delay plot, as in the kit comparison
LOAD_FF = 10.0  # load of the timing table
SITE_WIDTH, ROW_HEIGHT = 0.46, 2.72  # um, unithd
SWEEP_STEP = 0.5e-3  # V, as in benches/vtc.sp
PLOT_STRIDE = 10  # sweep points a plotted point
CORNER_COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57", "#7d3c98")
DIAGONAL_COLOUR = "#808080"

PS, FF, PW = 1e3, 1e3, 1e3  # from the Liberty units ns, pF and nW

COMPARISON_FIELDS = [
    ("fo4_rise_ps", "FO4 delay, output rising (ps)"),
    ("fo4_fall_ps", "FO4 delay, output falling (ps)"),
    ("fo4_mean_ps", "FO4 delay, mean (ps)"),
    ("delay_rise_ps", "Delay at {load} fF, output rising (ps)"),
    ("delay_fall_ps", "Delay at {load} fF, output falling (ps)"),
    ("slew_rise_ps", "Slew at {load} fF, output rising (ps)"),
    ("slew_fall_ps", "Slew at {load} fF, output falling (ps)"),
    ("input_cap_fF", "Input capacitance (fF)"),
    ("fo4_energy_fJ", "FO4 energy (fJ)"),
    ("leakage_low_pW", "Leakage, A low (pW)"),
    ("leakage_high_pW", "Leakage, A high (pW)"),
]
CELL_FIELDS = ("area_um2", "width_sites")
AREA_TOLERANCE = 1e-4  # um2, between the LEF and the comparison


class DatasheetError(Exception):
    """A datasheet cannot be written from its inputs."""


# NUMBERS

def significant(value, digits=3):
    """A figure to a number of significant digits, without an exponent."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is {value!r}, not a number")
    if value < 0:
        raise DatasheetError(f"{where} is {value!r}, below zero")
    return float(value)


# KIT COMPARISON

def _refuse_constant(word):
    raise ValueError(f"{word} is not a number")


@dataclass
class Comparison:
    path: Path
    input_slew_ps: float
    fixed_load_ff: float
    corners: list
    pairs: dict  # our cell -> the kit's cell
    cells: dict

    def counterpart(self, name):
        if name not in self.pairs:
            raise DatasheetError(f"comparison {self.path} pairs no kit cell with {name}")
        return self.pairs[name]

    def figures(self, name, corners):
        """Area, width and the figures of each corner of one cell, every field checked."""
        entry = self.cells.get(name)
        if not isinstance(entry, dict):
            raise DatasheetError(f"comparison {self.path} has no cell {name}")
        figures = {}
        for field in CELL_FIELDS:
            if field not in entry:
                raise DatasheetError(f"comparison {self.path}: cell {name} has no {field}")
            figures[field] = _number(entry[field], f"comparison {self.path}: {field} of {name}")
        if figures["width_sites"] != int(figures["width_sites"]) or figures["width_sites"] < 1:
            raise DatasheetError(f"comparison {self.path}: width_sites of {name} is {entry['width_sites']!r}, "
                                 "not a whole number of sites")
        by_corner = entry.get("corners")
        if not isinstance(by_corner, dict):
            raise DatasheetError(f"comparison {self.path}: cell {name} has no corners")
        for corner in corners:
            values = by_corner.get(corner)
            if not isinstance(values, dict):
                raise DatasheetError(f"comparison {self.path}: cell {name} has no corner {corner}")
            figures[corner] = {}
            for field, _ in COMPARISON_FIELDS:
                if field not in values:
                    raise DatasheetError(f"comparison {self.path}: cell {name} at {corner} has no {field}")
                where = f"comparison {self.path}: {field} of {name} at {corner}"
                figures[corner][field] = _number(values[field], where)
        return figures


def read_comparison(path, corners):
    path = Path(path)
    try:
        data = json.loads(path.read_text(), parse_constant=_refuse_constant)
    except FileNotFoundError:
        raise DatasheetError(f"comparison {path} not found (make comparison writes it)") from None
    except ValueError as error:
        raise DatasheetError(f"comparison {path} is garbled: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"comparison {path} is not a JSON object")
    for key in ("input_slew_ps", "fixed_load_fF", "corners", "pairs", "cells"):
        if key not in data:
            raise DatasheetError(f"comparison {path} has no {key}")
    slew = _number(data["input_slew_ps"], f"comparison {path}: input_slew_ps")
    load = _number(data["fixed_load_fF"], f"comparison {path}: fixed_load_fF")
    listed = data["corners"]
    missing = [corner for corner in corners if not isinstance(listed, list) or corner not in listed]
    if missing:
        raise DatasheetError(f"comparison {path} lists corners {listed!r}, without {', '.join(missing)}")
    if not isinstance(data["pairs"], list):
        raise DatasheetError(f"comparison {path}: pairs is not a list")
    pairs = {}
    for pair in data["pairs"]:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(name, str) for name in pair)):
            raise DatasheetError(f"comparison {path}: pair {pair!r} is not two cell names")
        if pair[0] in pairs:
            raise DatasheetError(f"comparison {path} pairs {pair[0]} twice")
        pairs[pair[0]] = pair[1]
    if not isinstance(data["cells"], dict):
        raise DatasheetError(f"comparison {path}: cells is not an object")
    return Comparison(path, slew, load, list(corners), pairs, data["cells"])


# NETLISTS AND LEF

def description(schematic, name):
    """The text after the cell's name on the title line of its schematic."""
    try:
        first = Path(schematic).read_text().splitlines()[:1]
    except FileNotFoundError:
        raise DatasheetError(f"schematic {schematic} not found") from None
    match = re.fullmatch(rf"\*\s*{re.escape(name)}:\s*(\S.*?)\.?\s*", first[0]) if first else None
    if not match:
        raise DatasheetError(f"schematic {schematic} does not begin with '* {name}: description'")
    text = match.group(1)
    return text[0].upper() + text[1:] + "."


def read_size(lef, name):
    """Width in sites, width and height in um, from the cell's SIZE in a LEF."""
    try:
        width, height = macro_size(lef, name)
    except LefError as error:
        raise DatasheetError(str(error)) from None
    sites = round(width / SITE_WIDTH)
    if sites < 1 or abs(sites * SITE_WIDTH - width) > 1e-6 or abs(height - ROW_HEIGHT) > 1e-6:
        raise DatasheetError(f"cell {name} in {lef} is {width:g} by {height:g} um, "
                             f"not whole {SITE_WIDTH:g} um sites by {ROW_HEIGHT:g} um")
    return sites, width, height


def pfet_models(netlist, name):
    """Models of the p-channel devices in one subcircuit of a SPICE netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DatasheetError(f"netlist {netlist} not found")
    body = subcircuit_body(netlist.read_text(), name)
    if body is None:
        raise DatasheetError(f"netlist {netlist} has no subcircuit {name}")
    models = {words[5] for words in map(str.split, body)
              if words[0][0].lower() in "xm" and len(words) > 5 and "pfet" in words[5]}
    if not models:
        raise DatasheetError(f"subcircuit {name} in {netlist} has no pfet")
    return sorted(models)


def kit_netlist():
    return pdk_root() / KIT_NETLIST


def threshold_kind(model):
    if model.endswith("_hvt"):
        return "high-threshold"
    if model.endswith("_lvt"):
        return "low-threshold"
    return "standard-threshold"


# LIBERTY

@dataclass
class CornerFigures:
    corner: object
    capacitance: dict  # input pin -> pF
    tables: dict  # cell_rise ... fall_transition -> Table
    max_capacitance: float  # pF
    max_transition: float  # ns
    cell_leakage: float  # nW
    leakage: list  # (when, nW)
    supplies: list  # (pin, pg_type)
    transfer: tuple = ()  # input and output voltages
    threshold: float = 0.0  # V


def _text(group, name, where):
    try:
        return group.attribute(name)
    except LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None


def _attribute(group, name, where):
    try:
        text = group.attribute(name)
    except LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {name} is {text!r}, not a number") from None


def liberty_figures(folder, corner, name, pin, output):
    path = Path(folder) / f"{library_name(corner)}.lib"
    try:
        cell = read_library(path.read_text()).one("cell", name)
    except FileNotFoundError:
        raise DatasheetError(f"Liberty {path} not found (make liberty writes it)") from None
    except LibertyError as error:
        raise DatasheetError(f"Liberty {path}: {error}") from None
    where = f"Liberty {path}, cell {name}"

    pins = {group.arguments[0]: group.attributes.get("direction") for group in cell.find("pin")}
    if pins != {pin: "input", output: "output"}:
        raise DatasheetError(f"{where} has pins {pins}, not input {pin} and output {output}")
    try:
        arc = cell.one("pin", output).one("timing")
        tables = {kind: arc.table(kind) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    except LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None
    if arc.attributes.get("related_pin") != pin:
        raise DatasheetError(f"{where}: the arc of {output} is related to {arc.attributes.get('related_pin')}")

    leakage = [(_text(group, "when", where), _attribute(group, "value", where))
               for group in cell.find("leakage_power")]
    if not leakage:
        raise DatasheetError(f"{where} has no leakage_power")
    supplies = [(group.arguments[0], _text(group, "pg_type", where)) for group in cell.find("pg_pin")]
    output_pin = cell.one("pin", output)
    return CornerFigures(corner, {pin: _attribute(cell.one("pin", pin), "capacitance", where)}, tables,
                         _attribute(output_pin, "max_capacitance", where),
                         _attribute(output_pin, "max_transition", where),
                         _attribute(cell, "cell_leakage_power", where), leakage, supplies)


def at_point(table):
    try:
        return table.at(SLEW_PS / PS, LOAD_FF / FF)
    except LibertyError as error:
        raise DatasheetError(f"timing point of {SLEW_PS:g} ps and {LOAD_FF:g} fF: {error}") from None


def delay_curve(table):
    """Delay in ps at each load of the table, in fF, at the plot's slew."""
    try:
        return [(load * FF, table.at(SLEW_PS / PS, load) * PS) for load in table.loads]
    except LibertyError as error:
        raise DatasheetError(f"delay at {SLEW_PS:g} ps: {error}") from None


# TRANSFER CURVE

def transfer_deck(cell, corner, pin, output):
    nodes = {port: SUPPLY_PORTS.get(port, port.lower()) for port in cell.ports}
    lines = [
        f"DC transfer of {cell.name} at {corner.name}, output unloaded",
        *model_lines(corner.process),
        f".temp {corner.temp:g}",
        f'.include "{cell.netlist.resolve()}"',
        "",
        "* supply and input",
        f"Vpwr vpwr 0 {corner.vdd:g}",
        f"Vin {pin.lower()} 0 0",
        "",
        "* cell",
        f"Xdut {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
        "",
        "* sweep",
        f".dc Vin 0 {corner.vdd:g} {SWEEP_STEP:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata transfer.txt v({output.lower()})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transfer(cell, corner, pin, output, folder):
    """The transfer curve and its switching threshold, from a DC sweep of the extracted netlist."""
    shutil.rmtree(folder, ignore_errors=True)
    try:
        run_ngspice(transfer_deck(cell, corner, pin, output), folder)
        vin, vout = read_sweep(Path(folder) / "transfer.txt", output.lower())
        threshold = switching_threshold(vin, vout)
    except (ModelError, SimulationError, SizingError, ValueError) as error:
        raise DatasheetError(f"transfer curve of {cell.name} at {corner.name}: {error}") from None
    if abs(vin[0]) > SWEEP_STEP / 2 or abs(vin[-1] - corner.vdd) > SWEEP_STEP / 2:
        raise DatasheetError(f"transfer curve of {cell.name} at {corner.name} runs from {vin[0]:g} to {vin[-1]:g} V, "
                             f"not 0 to {corner.vdd:g} V")
    return (vin, vout), threshold


# SHEET

@dataclass
class Sheet:
    name: str
    description: str
    functions: dict  # output -> recipe text
    pin: str
    output: str
    sites: int
    width: float  # um
    height: float  # um
    corners: list  # CornerFigures
    comparison: Comparison
    counterpart: str
    ours: dict  # comparison figures
    kit: dict
    our_pfets: list
    kit_pfets: list


def check_size(comparison, name, figures, sites, area):
    """The comparison must give the cell the size of its LEF, or it compares another layout."""
    if abs(figures["area_um2"] - area) > AREA_TOLERANCE or figures["width_sites"] != sites:
        raise DatasheetError(f"comparison {comparison.path} gives {name} {figures['width_sites']:g} sites and "
                             f"{figures['area_um2']:g} um2, the LEF {sites} sites and {area:g} um2")


def collect(name, comparison_path=COMPARISON, liberty=LIBERTY, cells=CELLS, extracted=EXTRACTED, runs=RUNS):
    corners = read_corners()
    comparison = read_comparison(comparison_path, [corner.name for corner in corners])
    counterpart = comparison.counterpart(name)
    ours = comparison.figures(name, [corner.name for corner in corners])
    kit = comparison.figures(counterpart, [corner.name for corner in corners])

    folder = Path(cells) / name
    try:
        cell = load_cell(name, cells, extracted)
    except CharacterisationError as error:
        raise DatasheetError(str(error)) from None
    if len(cell.functions) != 1 or len(cell.inputs) != 1:
        raise DatasheetError(f"{name} has inputs {cell.inputs} and outputs {sorted(cell.functions)}; "
                             "the transfer curve needs one of each")
    (output, function), = cell.functions.items()
    pin = cell.inputs[0]
    if pin != "A":
        raise DatasheetError(f"{name} has the input {pin}; the comparison gives leakage by the state of A")
    sites, width, height = read_size(folder / f"{name}.lef", name)
    check_size(comparison, name, ours, sites, width * height)

    text = description(folder / f"{name}.cdl", name)
    pfets = pfet_models(cell.netlist, name), pfet_models(kit_netlist(), counterpart)

    figures = [liberty_figures(liberty, corner, name, pin, output) for corner in corners]
    for each in figures:
        each.transfer, each.threshold = transfer(cell, each.corner, pin, output, Path(runs) / name / each.corner.name)
    return Sheet(name, text, {output: function.text}, pin, output, sites, width, height, figures, comparison,
                 counterpart, ours, kit, *pfets)


# PAGE

def table(header, rows, numeric_from=1):
    align = ["---" if column < numeric_from else "--:" for column in range(len(header))]
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(align) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def _source(path):
    path = Path(path).resolve()
    if path == COMPARISON.resolve():
        return "from `make comparison`"
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return f"from {shown}, given in place of the output of `make comparison`"


def _introduction(sheet):
    function = ", ".join(f"{output} = {text}" for output, text in sheet.functions.items())
    return [
        f"# {sheet.name}",
        "",
        f"{sheet.description} The cell computes {function}. It is {sheet.sites} unithd sites "
        f"({sheet.width:.2f} um) wide and {sheet.height:.2f} um tall, an area of "
        f"{sheet.width * sheet.height:.4f} um², "
        "and abuts sky130_fd_sc_hd cells in the same row.",
        "",
        f"This page is written by `make datasheets` ({COMMAND}). Its Liberty figures come from `make liberty`, "
        f"its size from the cell's LEF, its transfer curves from ngspice DC sweeps of the netlist of `make extract`, "
        f"and the kit comparison {_source(sheet.comparison.path)}.",
    ]


def _pins(sheet, names):
    corners = sheet.corners
    supplies = corners[0].supplies
    if any(each.supplies != supplies for each in corners):
        raise DatasheetError(f"{sheet.name} has different supply pins at {' and '.join(names)}")
    rows = [[sheet.pin, "input", *(significant(each.capacitance[sheet.pin] * FF) for each in corners)],
            [sheet.output, "output", *("" for _ in corners)]]
    rows += [[supply, kind, *("" for _ in corners)] for supply, kind in supplies]
    return ["## Pins", "",
            *table(["Pin", "Direction or supply", *(f"Capacitance at {name} (fF)" for name in names)], rows, 2)]


def _leakage_rows(sheet, names):
    states = [when for when, _ in sheet.corners[0].leakage]
    rows = []
    for when in states:
        values = []
        for each in sheet.corners:
            found = [value for state, value in each.leakage if state == when]
            if len(found) != 1 or len(each.leakage) != len(states):
                raise DatasheetError(f"{sheet.name} has different leakage states at {' and '.join(names)}")
            values.append(significant(found[0] * PW))
        rows.append([f"leakage_power when {when} (pW)", *values])
    return rows


def _timing(sheet, names):
    corners = sheet.corners
    rows = [[f"{kind} (ps)", *(significant(at_point(each.tables[kind]) * PS) for each in corners)]
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    rows += [[f"max_capacitance of {sheet.output} (fF)", *(significant(each.max_capacitance * FF) for each in corners)],
             [f"max_transition of {sheet.output} (ps)", *(significant(each.max_transition * PS) for each in corners)],
             ["cell_leakage_power (pW)", *(significant(each.cell_leakage * PW) for each in corners)]]
    rows += _leakage_rows(sheet, names)
    rows += [["Switching threshold (V)", *(f"{each.threshold:.3f}" for each in corners)],
             ["Switching threshold less VDD/2 (% of VDD)",
              *(f"{error_percent(each.threshold, each.corner.vdd):+.2f}" for each in corners)]]
    return [
        "## Timing and power",
        "",
        f"Timing is given at an input slew of {SLEW_PS:g} ps and a load of {LOAD_FF:g} fF, interpolated in the "
        f"Liberty tables. The switching threshold is where the transfer curve, with {sheet.output} unloaded, "
        f"crosses {sheet.output} = {sheet.pin}.",
        "",
        *table(["Figure", *names], rows),
    ]


def _leakage_sentence(sheet, names):
    comparison, kit_name = sheet.comparison, sheet.counterpart
    clauses = []
    for number, name in enumerate(names):
        ours, kit = sheet.ours[name]["leakage_high_pW"], sheet.kit[name]["leakage_high_pW"]
        if kit <= 0:
            raise DatasheetError(f"comparison {comparison.path} gives {kit_name} no leakage with A high at {name}")
        against = f" as {kit_name}" if number == 0 else ""
        clauses.append(f"{significant(ours / kit)} times as much{against} at {name} "
                       f"({significant(ours)} against {significant(kit)} pW)")
    ours_pfet = " and ".join(f"the {threshold_kind(model)} {model}" for model in sheet.our_pfets)
    kit_pfet = " and ".join(f"the {threshold_kind(model)} {model}" for model in sheet.kit_pfets)
    return (f"With A high the pfets are off and set the leakage. {sheet.name} uses {ours_pfet}, where {kit_name} "
            f"uses {kit_pfet}. With A high {sheet.name} leaks " + " and ".join(clauses) + ". Both cells are "
            "simulated with the kit's present models, and the kit's own Liberty gives other leakage figures for "
            "its cells (the comparison note, doc/comparison.rst, section Misses).")


def _comparison(sheet, names):
    comparison, kit_name = sheet.comparison, sheet.counterpart
    load = f"{comparison.fixed_load_ff:g}"
    sizes = [[cell, f"{figures['width_sites']:.0f}", f"{figures['area_um2']:.4f}"]
             for cell, figures in ((sheet.name, sheet.ours), (kit_name, sheet.kit))]
    header = ["Figure"]
    for name in names:
        header += [f"{sheet.name} at {name}", f"{kit_name} at {name}"]
    rows = []
    for field, label in COMPARISON_FIELDS:
        row = [label.format(load=load)]
        for name in names:
            row += [significant(sheet.ours[name][field]), significant(sheet.kit[name][field])]
        rows.append(row)
    return [
        f"## Comparison with {kit_name}",
        "",
        f"The kit comparison drives both cells from a {comparison.input_slew_ps:g} ps input slew, and gives delay "
        f"and slew at a fixed load of {load} fF. Rise and fall name the output's edge.",
        "",
        *table(["Cell", "Width (sites)", "Area (um²)"], sizes),
        "",
        *table(header, rows),
        "",
        _leakage_sentence(sheet, names),
    ]


def _plots(sheet):
    return [
        "## Plots",
        "",
        f"![DC transfer of {sheet.name}]({sheet.name}_transfer.svg)",
        "",
        f"![Delay of {sheet.name} against load]({sheet.name}_delay.svg)",
        "",
        f"The delay plot takes cell_rise and cell_fall from the Liberty tables at an input slew of {SLEW_PS:g} ps, "
        "at each load of the table.",
    ]


def markdown(sheet):
    names = [each.corner.name for each in sheet.corners]
    sections = [_introduction(sheet), _pins(sheet, names), _timing(sheet, names), _comparison(sheet, names),
                _plots(sheet)]
    return "\n\n".join("\n".join(section) for section in sections) + "\n"


def colours(corners):
    if len(corners) > len(CORNER_COLOURS):
        raise DatasheetError(f"{len(corners)} corners, and colours for {len(CORNER_COLOURS)}")
    return CORNER_COLOURS[:len(corners)]


def transfer_plot(sheet):
    vdd = max(each.corner.vdd for each in sheet.corners)
    series = []
    for each, colour in zip(sheet.corners, colours(sheet.corners)):
        vin, vout = each.transfer
        kept = list(range(0, len(vin), PLOT_STRIDE))
        if kept[-1] != len(vin) - 1:
            kept.append(len(vin) - 1)
        series.append(Series(each.corner.name, [(vin[index], vout[index]) for index in kept], colour))
    series.append(Series(f"{sheet.output} = {sheet.pin}", [(0.0, 0.0), (vdd, vdd)], DIAGONAL_COLOUR, dashed=True))
    values = [value for each in series for point in each.points for value in point]
    x_axis = linear_axis(f"V({sheet.pin}) (V)", values, zero=True)
    y_axis = linear_axis(f"V({sheet.output}) (V)", values, zero=True)
    return plot(f"{sheet.name} DC transfer", x_axis, y_axis, series)


def delay_plot(sheet):
    series = []
    for each, colour in zip(sheet.corners, colours(sheet.corners)):
        for kind in ("cell_rise", "cell_fall"):
            series.append(Series(f"{each.corner.name} {kind}", delay_curve(each.tables[kind]), colour,
                                 dashed=kind == "cell_fall", markers=True))
    x_axis = log_axis("Load (fF)", [x for each in series for x, _ in each.points])
    y_axis = log_axis("Delay (ps)", [y for each in series for _, y in each.points])
    return plot(f"{sheet.name} delay at {SLEW_PS:g} ps input slew", x_axis, y_axis, series)


def pages(sheet):
    """The datasheet's files, by name."""
    try:
        return {f"{sheet.name}.md": markdown(sheet),
                f"{sheet.name}_transfer.svg": transfer_plot(sheet),
                f"{sheet.name}_delay.svg": delay_plot(sheet)}
    except PlotError as error:
        raise DatasheetError(f"{sheet.name}: {error}") from None


def run(names, comparison=COMPARISON, liberty=LIBERTY, output=CELLS, runs=RUNS):
    """Write every cell's datasheet, or nothing if one of them fails."""
    written = {}
    for name in names:
        files = pages(collect(name, comparison, liberty, runs=runs))
        written.update({Path(output) / name / file: text for file, text in files.items()})
    for path, text in written.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(written)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write each cell's datasheet.")
    parser.add_argument("cells", nargs="+", help="cell names, such as uvmon_inv_1")
    parser.add_argument("--comparison", default=str(COMPARISON), help="kit comparison (default: %(default)s)")
    parser.add_argument("--liberty", default=str(LIBERTY), help="folder of the Liberty files (default: %(default)s)")
    parser.add_argument("--out", default=str(CELLS), help="folder of the cell folders (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        written = run(arguments.cells, arguments.comparison, arguments.liberty, arguments.out)
    except (DatasheetError, CornerError, ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
