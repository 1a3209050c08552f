"""Comparison of our cells with their counterparts in the kit's sky130_fd_sc_hd library."""

import argparse
import json
import math
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from uvmon.corners import ROOT, CornerError, corner_named, read_corners
from uvmon.lef import LefError, macro_size
from uvmon.liberty import LibertyError, read_library
from uvmon import models
from uvmon.schematic import subcircuit_body
from uvmon.sizing import rst_table
from uvmon.models import LIBRARY, ModelError, SimulationError, model_lines, run_ngspice
from uvmon.tech import read_json, read_toml

SETTINGS = Path(__file__).parent / "compare.toml"
CONFIG = "signoff/uvmon.toml"
EXTRACTED = ROOT / "build" / "extracted"
OWN_LIBERTY = str(ROOT / "build" / "lib" / "uvmon__{corner}.lib")
CELLS = ROOT / "cells"
RUNS = ROOT / "build" / "comparison"
RESULT = RUNS / "comparison.json"
DOCUMENT = ROOT / "doc" / "comparison.rst"
COMMAND = "python3 -m uvmon.compare"
TARGET = "make comparison"

SLEW_LOW, SLEW_HIGH = 0.2, 0.8  # share of the supply
EPSILON_OX = 3.9 * 8.854e-12  # F/m
PS, NS, FF, PF, FJ, PW = 1e-12, 1e-9, 1e-15, 1e-12, 1e-15, 1e-12
WORKERS = 2  # the machine is shared, so one ngspice a corner and two at most

BENCH_KEYS = ("input_slew_ps", "fixed_load_fF", "fanout", "lead_ns", "half_period_ns", "max_step_ps",
              "settled_pct", "leakage_gmin", "significant_digits")
FIGURES = ("fo4_rise_ps", "fo4_fall_ps", "fo4_mean_ps", "delay_rise_ps", "delay_fall_ps", "slew_rise_ps",
           "slew_fall_ps", "input_cap_fF", "fo4_energy_fJ", "leakage_low_pW", "leakage_high_pW")
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")

# measure failures and the echo of a measure that failed, read by read_measures
TOLERATED = re.compile(r"measure|no such variable|failed!|out of interval")


class ComparisonError(Exception):
    """The comparison cannot be run, or a result cannot be read."""


# SETTINGS

@dataclass
class Miss:
    cell: str
    corner: str
    figures: list
    reason: str


@dataclass
class Settings:
    pairs: list
    corners: list
    kit_corner: str
    kit_lef: Path
    kit_liberty: str  # with {corner}
    kit_cdl: Path
    site_width_um: float
    bench: dict
    bands: dict
    misses: list
    table_point: dict

    @property
    def cells(self):
        return [name for pair in self.pairs for name in pair]

    @property
    def ours(self):
        return [ours for ours, _ in self.pairs]

    @property
    def kit(self):
        return [kit for _, kit in self.pairs]


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def read_settings(path=SETTINGS):
    table = read_toml(path, "comparison settings", ComparisonError)
    pairs = table.get("pairs")
    if (not isinstance(pairs, list) or not pairs
            or not all(isinstance(pair, list) and len(pair) == 2
                       and all(isinstance(name, str) and name for name in pair) for pair in pairs)):
        raise ComparisonError(f"{path}: pairs must be a list of [ours, kit] cell names")
    names = [name for pair in pairs for name in pair]
    if len(set(names)) != len(names):
        raise ComparisonError(f"{path}: a cell appears twice in pairs")
    corners = table.get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(name, str) for name in corners):
        raise ComparisonError(f"{path}: corners must be a list of corner names")
    if table.get("kit_corner") not in corners:
        raise ComparisonError(f"{path}: kit_corner must be one of the corners")
    for key in ("kit_lef", "kit_liberty", "kit_cdl"):
        if not isinstance(table.get(key), str) or not table[key]:
            raise ComparisonError(f"{path}: {key} must be a path under PDK_ROOT")
    if "{corner}" not in table["kit_liberty"]:
        raise ComparisonError(f"{path}: kit_liberty must hold {{corner}}")
    if not _positive(table.get("site_width_um")):
        raise ComparisonError(f"{path}: site_width_um must be a positive number")

    bench = table.get("bench")
    if not isinstance(bench, dict):
        raise ComparisonError(f"{path}: [bench] is missing")
    for key in BENCH_KEYS:
        if not _positive(bench.get(key)):
            raise ComparisonError(f"{path}: [bench] {key} must be a positive number")
    for key in ("fanout", "significant_digits"):
        if not isinstance(bench[key], int):
            raise ComparisonError(f"{path}: [bench] {key} must be a whole number")
    if bench["settled_pct"] >= 50:
        raise ComparisonError(f"{path}: [bench] settled_pct must be under 50")

    bands = table.get("bands")
    if not isinstance(bands, dict) or not bands:
        raise ComparisonError(f"{path}: [bands] is missing")
    for key, band in bands.items():
        if not (isinstance(band, list) and len(band) == 2 and all(_positive(value) for value in band)
                and band[0] < band[1]):
            raise ComparisonError(f"{path}: band {key} must be two rising positive numbers")

    point = table.get("table_point")
    if (not isinstance(point, dict) or point.get("cell") not in [ours for ours, _ in pairs]
            or not all(isinstance(point.get(key), int) and point[key] >= 0 for key in ("slew_index", "load_index"))
            or not _positive(point.get("tolerance"))):
        raise ComparisonError(f"{path}: [table_point] needs one of our cells, a slew_index, a load_index "
                              "and a tolerance")

    misses = []
    for entry in table.get("miss", []):
        try:
            miss = Miss(entry["cell"], entry["corner"], list(entry["figures"]), entry["reason"])
        except (KeyError, TypeError):
            raise ComparisonError(f"{path}: a [[miss]] needs a cell, corner, figures and reason") from None
        if miss.cell not in names or miss.corner not in corners or not set(miss.figures) <= set(FIGURES):
            raise ComparisonError(f"{path}: the miss of {miss.cell} names an unknown cell, corner or figure")
        misses.append(miss)

    root = models.pdk_root()
    return Settings([list(pair) for pair in pairs], list(corners), table["kit_corner"], root / table["kit_lef"],
                    str(root / table["kit_liberty"]), root / table["kit_cdl"], float(table["site_width_um"]),
                    dict(bench), {key: tuple(float(value) for value in band) for key, band in bands.items()}, misses,
                    dict(point))


# EXTRACTION

def extract(cells, config=CONFIG, root=ROOT):
    """Flat netlists of cells, written by signoff into build/extracted."""
    try:
        result = subprocess.run(["signoff", "extract", config, *cells], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ComparisonError("signoff is not on PATH") from None
    if result.returncode:
        message = "; ".join(line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip())
        raise ComparisonError(f"signoff extract {' '.join(cells)} exited {result.returncode}: "
                              f"{message or 'no message'}")


@dataclass
class Netlist:
    name: str
    path: Path
    ports: list


def read_netlist(folder, name):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise ComparisonError(f"extracted netlist {path} of {name} not found (signoff extract writes it)")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            if sorted(ports) != sorted(PORTS):
                raise ComparisonError(f"{path}: {name} has ports {' '.join(ports)}, not an inverter's "
                                      f"{' '.join(PORTS)}")
            return Netlist(name, path, ports)
    raise ComparisonError(f"{path} has no subcircuit {name}")


# BENCH

def _pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points) + ")"


def _instance(label, netlist, input_node, output_node, supply):
    nodes = {"A": input_node, "Y": output_node, "VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply}
    return f"X{label} {' '.join(nodes[port] for port in netlist.ports)} {netlist.name}"


def edges(bench):
    """Start of the rising and the falling input edge, end of the run and length of the ramp, in s."""
    ramp = bench["input_slew_ps"] * PS / (SLEW_HIGH - SLEW_LOW)
    rise_at = bench["lead_ns"] * NS
    fall_at = rise_at + bench["half_period_ns"] * NS
    return rise_at, fall_at, fall_at + bench["half_period_ns"] * NS, ramp


MEASURES = {
    "fo4_fall": "FO4 fall delay",
    "fo4_rise": "FO4 rise delay",
    "fo4_charge": "FO4 supply charge",
    "fo4_low": "FO4 output after the rising input",
    "fo4_high": "FO4 output after the falling input",
    "delay_fall": "fixed-load fall delay",
    "delay_rise": "fixed-load rise delay",
    "slew_fall": "fixed-load fall transition",
    "slew_rise": "fixed-load rise transition",
    "charge_rise": "input charge on the rising edge",
    "charge_fall": "input charge on the falling edge",
    "fixed_low": "fixed-load output after the rising input",
    "fixed_high": "fixed-load output after the falling input",
    "leakage_low": "supply current with A low",
    "leakage_high": "supply current with A high",
}


def measure_names(name):
    return {kind: f"{kind}_{name.lower()}" for kind in MEASURES}


def describe(measure):
    for kind, text in MEASURES.items():
        if measure.startswith(kind + "_"):
            return text
    return "unknown measure"


def deck(netlists, corner, bench):
    vdd = corner.vdd
    middle, low, high = vdd / 2, vdd * SLEW_LOW, vdd * SLEW_HIGH
    rise_at, fall_at, end, ramp = edges(bench)
    fanout = bench["fanout"]
    step = bench["max_step_ps"] * PS
    ramp_points = [(0, 0), (rise_at, 0), (rise_at + ramp, vdd), (fall_at, vdd), (fall_at + ramp, 0)]
    lines = [
        f"Comparison of uvmon cells with their sky130_fd_sc_hd counterparts at {corner.name}",
        *model_lines(corner.process),
        f".temp {corner.temp:g}",
        ".option method=gear",
        *(f'.include "{netlist.path.resolve()}"' for netlist in netlists),
        "",
        "* shared supply of drivers and loads, input ramp, tie-high",
        f"Vrest rest 0 {vdd:g}",
        f"Vramp ramp 0 {_pwl(ramp_points)}",
        f"Vhigh high 0 {vdd:g}",
    ]
    for netlist in netlists:
        tag = netlist.name.lower()
        side = range(1, fanout)
        lines += [
            "",
            f"* {netlist.name}: FO4 stage on its own supply, after two copies that each drive {fanout}",
            f"Vfo4_{tag} fo4_supply_{tag} 0 {vdd:g}",
            _instance(f"first_{tag}", netlist, "ramp", f"first_{tag}", "rest"),
            *(_instance(f"first{number}_{tag}", netlist, f"first_{tag}", f"first{number}_{tag}", "rest")
              for number in side),
            _instance(f"driver_{tag}", netlist, f"first_{tag}", f"input_{tag}", "rest"),
            *(_instance(f"driver{number}_{tag}", netlist, f"input_{tag}", f"driver{number}_{tag}", "rest")
              for number in side),
            _instance(f"fo4_{tag}", netlist, f"input_{tag}", f"output_{tag}", f"fo4_supply_{tag}"),
        ]
        lines.append(f"* {netlist.name}: {fanout} loads, each driving {fanout} more")
        for number in range(1, fanout + 1):
            lines.append(_instance(f"load{number}_{tag}", netlist, f"output_{tag}", f"load{number}_{tag}", "rest"))
            lines += [_instance(f"load{number}_{far}_{tag}", netlist, f"load{number}_{tag}",
                                f"load{number}_{far}_{tag}", "rest") for far in range(1, fanout + 1)]
        lines += [
            f"* {netlist.name}: fixed load from its own ramp",
            f"Vfixed_{tag} fixed_input_{tag} 0 {_pwl(ramp_points)}",
            _instance(f"fixed_{tag}", netlist, f"fixed_input_{tag}", f"fixed_output_{tag}", "rest"),
            f"Cfixed_{tag} fixed_output_{tag} 0 {bench['fixed_load_fF'] * FF:.6e}",
            f"* {netlist.name}: leakage with A low and with A high",
            f"Vleak_low_{tag} leak_low_supply_{tag} 0 {vdd:g}",
            f"Vleak_high_{tag} leak_high_supply_{tag} 0 {vdd:g}",
            _instance(f"leak_low_{tag}", netlist, "0", f"leak_low_{tag}", f"leak_low_supply_{tag}"),
            _instance(f"leak_high_{tag}", netlist, "high", f"leak_high_{tag}", f"leak_high_supply_{tag}"),
        ]

    lines += ["", "* delays at 50%, transitions from 20% to 80%, each named by its output edge",
              ".control", "set num_threads=1", f"tran {step:.4e} {end:.6e} 0 {step:.4e}"]
    for netlist in netlists:
        tag = netlist.name.lower()
        name = measure_names(netlist.name)
        fo4_in, fo4_out = f"v(input_{tag})", f"v(output_{tag})"
        fixed_in, fixed_out = f"v(fixed_input_{tag})", f"v(fixed_output_{tag})"
        lines += [
            f"meas tran {name['fo4_fall']} trig {fo4_in} val={middle:g} td={rise_at:.6e} rise=1 "
            f"targ {fo4_out} val={middle:g} td={rise_at:.6e} fall=1",
            f"meas tran {name['fo4_rise']} trig {fo4_in} val={middle:g} td={fall_at:.6e} fall=1 "
            f"targ {fo4_out} val={middle:g} td={fall_at:.6e} rise=1",
            f"meas tran {name['fo4_charge']} integ i(vfo4_{tag}) from={rise_at:.6e} to={end:.6e}",
            f"meas tran {name['fo4_low']} find {fo4_out} at={fall_at:.6e}",
            f"meas tran {name['fo4_high']} find {fo4_out} at={end:.6e}",
            f"meas tran {name['delay_fall']} trig {fixed_in} val={middle:g} td={rise_at:.6e} rise=1 "
            f"targ {fixed_out} val={middle:g} td={rise_at:.6e} fall=1",
            f"meas tran {name['delay_rise']} trig {fixed_in} val={middle:g} td={fall_at:.6e} fall=1 "
            f"targ {fixed_out} val={middle:g} td={fall_at:.6e} rise=1",
            f"meas tran {name['slew_fall']} trig {fixed_out} val={high:g} td={rise_at:.6e} fall=1 "
            f"targ {fixed_out} val={low:g} td={rise_at:.6e} fall=1",
            f"meas tran {name['slew_rise']} trig {fixed_out} val={low:g} td={fall_at:.6e} rise=1 "
            f"targ {fixed_out} val={high:g} td={fall_at:.6e} rise=1",
            f"meas tran {name['charge_rise']} integ i(vfixed_{tag}) from={rise_at:.6e} to={fall_at:.6e}",
            f"meas tran {name['charge_fall']} integ i(vfixed_{tag}) from={fall_at:.6e} to={end:.6e}",
            f"meas tran {name['fixed_low']} find {fixed_out} at={fall_at:.6e}",
            f"meas tran {name['fixed_high']} find {fixed_out} at={end:.6e}",
        ]
    for netlist in netlists:
        lines += [f'echo "m {measure} = $&{measure}"' for kind, measure in measure_names(netlist.name).items()
                  if not kind.startswith("leakage")]

    # The default gmin of 1e-12 S adds picoamps that swamp an off stage's leakage, so the
    # operating point is solved again with a smaller one.
    lines += ["destroy all", f"option gmin={bench['leakage_gmin']:g}", "op"]
    for netlist in netlists:
        tag = netlist.name.lower()
        name = measure_names(netlist.name)
        for state in ("low", "high"):
            measure = name[f"leakage_{state}"]
            lines += [f"let {measure} = -i(vleak_{state}_{tag})", f'echo "m {measure} = $&{measure}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def read_measures(log, expected):
    try:
        return models.read_measures(log, expected, describe)
    except models.MeasureError as error:
        raise ComparisonError(str(error)) from None


def expected_measures(names):
    return [measure for name in names for measure in measure_names(name).values()]


def check_settled(value, target, vdd, percent, measure):
    if abs(value - target) > percent / 100 * vdd:
        raise ComparisonError(f"measure {measure} ({describe(measure)}) is {value:.4g} V, not within "
                              f"{percent:g}% of {target:g} V at the end of its half period")


def check_positive(value, measure):
    if not value > 0:
        raise ComparisonError(f"measure {measure} ({describe(measure)}) gives {value:.4g}, not a positive figure")
    return value


def figures(name, values, corner, bench):
    """The figures of one cell at one corner, in the units of the result file."""
    vdd = corner.vdd
    half = bench["half_period_ns"] * NS
    measure = measure_names(name)
    for low, high in (("fo4_low", "fo4_high"), ("fixed_low", "fixed_high")):
        check_settled(values[measure[low]], 0.0, vdd, bench["settled_pct"], measure[low])
        check_settled(values[measure[high]], vdd, vdd, bench["settled_pct"], measure[high])
    for kind in ("fo4_fall", "fo4_rise", "delay_fall", "delay_rise", "slew_fall", "slew_rise"):
        value = values[measure[kind]]
        if not 0 < value < half:
            raise ComparisonError(f"measure {measure[kind]} ({describe(measure[kind])}) is {value:.4g} s, "
                                  f"outside 0 to {half:.4g} s")

    # supply currents are negative while the source delivers charge
    leakage_low = check_positive(values[measure["leakage_low"]], measure["leakage_low"]) * vdd
    leakage_high = check_positive(values[measure["leakage_high"]], measure["leakage_high"]) * vdd
    charge_rise = check_positive(-values[measure["charge_rise"]], measure["charge_rise"])
    charge_fall = check_positive(values[measure["charge_fall"]], measure["charge_fall"])
    energy = -values[measure["fo4_charge"]] * vdd - (leakage_low + leakage_high) * half
    energy = check_positive(energy, measure["fo4_charge"])
    rise, fall = values[measure["fo4_rise"]], values[measure["fo4_fall"]]
    return {
        "fo4_rise_ps": rise / PS,
        "fo4_fall_ps": fall / PS,
        "fo4_mean_ps": (rise + fall) / 2 / PS,
        "delay_rise_ps": values[measure["delay_rise"]] / PS,
        "delay_fall_ps": values[measure["delay_fall"]] / PS,
        "slew_rise_ps": values[measure["slew_rise"]] / PS,
        "slew_fall_ps": values[measure["slew_fall"]] / PS,
        "input_cap_fF": (charge_rise + charge_fall) / 2 / vdd / FF,
        "fo4_energy_fJ": energy / FJ,
        "leakage_low_pW": leakage_low / PW,
        "leakage_high_pW": leakage_high / PW,
    }


def simulate(netlists, corner, bench, folder):
    run_ngspice(deck(netlists, corner, bench), folder, tolerate=TOLERATED)
    log = (Path(folder) / "run.log").read_text()
    names = [netlist.name for netlist in netlists]
    values = read_measures(log, expected_measures(names))
    return {name: figures(name, values, corner, bench) for name in names}


# AREA

def read_size(lef, name):
    """Width and height of a macro in a LEF, in um."""
    try:
        return macro_size(lef, name)
    except LefError as error:
        raise ComparisonError(str(error)) from None


def sites(width, site_width, name):
    count = round(width / site_width)
    if count < 1 or abs(count * site_width - width) > 1e-6:
        raise ComparisonError(f"cell {name} is {width:g} um wide, not a whole number of {site_width:g} um sites")
    return count


def lef_of(name, settings, cells_folder=CELLS):
    return Path(cells_folder) / name / f"{name}.lef" if name in settings.ours else settings.kit_lef


def footprint(settings, cells_folder=CELLS):
    result = {}
    for name in settings.cells:
        width, height = read_size(lef_of(name, settings, cells_folder), name)
        result[name] = {"area_um2": width * height, "width_sites": sites(width, settings.site_width_um, name)}
    return result


# RESULT FILE

def significant(value, digits):
    if not math.isfinite(value):
        raise ComparisonError(f"figure {value} is not finite")
    return 0.0 if value == 0 else float(f"{value:.{digits}g}")


def ratio(ours, kit, what="figure"):
    if not (math.isfinite(ours) and math.isfinite(kit)) or kit <= 0 or ours < 0:
        raise ComparisonError(f"no ratio of {what}: ours {ours:g}, kit {kit:g}")
    return ours / kit


AREA_DECIMALS = 6  # an area on the 5 nm grid is exact to 1e-6 um2


def result_file(settings, simulated, areas):
    digits = settings.bench["significant_digits"]
    cells = {}
    for name in settings.cells:
        missing = [corner for corner in settings.corners if name not in simulated.get(corner, {})]
        if missing:
            raise ComparisonError(f"cell {name} has no results at {', '.join(missing)}")
        if name not in areas:
            raise ComparisonError(f"cell {name} has no area")
        cells[name] = {
            "area_um2": round(areas[name]["area_um2"], AREA_DECIMALS),
            "width_sites": areas[name]["width_sites"],
            "corners": {corner: {figure: significant(simulated[corner][name][figure], digits) for figure in FIGURES}
                        for corner in settings.corners},
        }
    return {
        "input_slew_ps": float(settings.bench["input_slew_ps"]),
        "fixed_load_fF": float(settings.bench["fixed_load_fF"]),
        "corners": list(settings.corners),
        "pairs": [list(pair) for pair in settings.pairs],
        "cells": cells,
    }


def read_result(path=RESULT):
    path = Path(path)
    result = read_json(path, "comparison result", ComparisonError, TARGET)
    try:
        for key in ("input_slew_ps", "fixed_load_fF"):
            _check_number(result[key], key, path)
        for ours, kit in result["pairs"]:
            for name in (ours, kit):
                cell = result["cells"][name]
                for key in ("area_um2", "width_sites"):
                    _check_number(cell[key], f"{name} {key}", path)
                for corner in result["corners"]:
                    for figure in FIGURES:
                        _check_number(cell["corners"][corner][figure], f"{name} {corner} {figure}", path)
    except (KeyError, TypeError, ValueError) as error:
        raise ComparisonError(f"comparison result {path} lacks {error}") from None
    return result


def _check_number(value, what, path):
    if not _positive(value):
        raise ComparisonError(f"comparison result {path}: {what} is {value!r}, not a positive number")


# SECOND OPINIONS

@dataclass
class Opinion:
    kind: str  # the figure of the result file that is checked
    cell: str
    corner: str
    figure: float  # from the bench
    reference: float
    unit: str
    source: str
    band: str  # key of [bands]

    @property
    def ratio(self):
        return ratio(self.figure, self.reference, f"{self.kind} of {self.cell}")


def within(value, band):
    return band[0] <= value <= band[1]


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"Liberty {path} not found")
    try:
        return read_library(path.read_text())
    except LibertyError as error:
        raise ComparisonError(f"Liberty {path}: {error}") from None


def liberty_cell(library, name, path):
    found = library.find("cell", name)
    if len(found) != 1:
        raise ComparisonError(f"Liberty {path} has {len(found)} cells named {name}, not one")
    return found[0]


def _liberty_value(cell, read):
    try:
        return read()
    except (LibertyError, ValueError) as error:
        raise ComparisonError(f"Liberty cell {cell.arguments[0]}: {error}") from None


def pin_capacitance(cell):
    """Capacitance of pin A, in F."""
    return _liberty_value(cell, lambda: float(cell.one("pin", "A").attribute("capacitance")) * PF)


def state_leakage(cell, when):
    """Leakage of one input state, in W."""
    found = [group for group in cell.find("leakage_power") if group.attributes.get("when") == when]
    if len(found) != 1:
        raise ComparisonError(f"Liberty cell {cell.arguments[0]} has {len(found)} leakage values when {when}, "
                              "not one")
    return _liberty_value(cell, lambda: float(found[0].attribute("value")) * 1e-9)


def timing_table(cell, kind):
    return _liberty_value(cell, lambda: cell.one("pin", "Y").one("timing").table(kind))


def lookup(table, slew, load, cell):
    """Table value at an input slew and load in s and F, in s."""
    return _liberty_value(cell, lambda: table.at(slew / NS, load / PF) * NS)


def fo4_from_liberty(cell, load, steps=50):
    """Rise and fall delays (s) of a stage whose input slews equal its own output transitions
    at the load, found by fixed-point iteration from the smallest slew."""
    tables = {kind: timing_table(cell, kind) for kind in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition")}
    # the output rises after a falling input, whose slew is the fall transition
    rise_slew = fall_slew = tables["rise_transition"].slews[0] * NS
    for _ in range(steps):
        next_rise = lookup(tables["rise_transition"], fall_slew, load, cell)
        next_fall = lookup(tables["fall_transition"], rise_slew, load, cell)
        if abs(next_rise - rise_slew) < 1e-4 * PS and abs(next_fall - fall_slew) < 1e-4 * PS:
            return (lookup(tables["cell_rise"], fall_slew, load, cell),
                    lookup(tables["cell_fall"], rise_slew, load, cell))
        rise_slew, fall_slew = next_rise, next_fall
    raise ComparisonError(f"the FO4 slews of {cell.arguments[0]} from Liberty do not settle in {steps} steps")


def gate_area(cdl, name, pin="A"):
    """Sum of W L m of the transistors whose gate is on the pin, in m2."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise ComparisonError(f"schematic {cdl} not found")
    body = subcircuit_body(cdl.read_text(), name)
    if body is None:
        raise ComparisonError(f"schematic {cdl} has no subcircuit {name}")
    area = 0.0
    for line in body:
        words = line.split()
        if words[0].lower().startswith("m") and len(words) > 5 and words[2] == pin:
            parameters = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
            try:
                area += (float(parameters["w"]) * float(parameters["l"]) * float(parameters.get("m", 1))
                         * float(parameters.get("mult", 1)))
            except (KeyError, ValueError):
                raise ComparisonError(f"{cdl}: device {words[0]} of {name} has no numeric w and l") from None
    if area <= 0:
        raise ComparisonError(f"schematic {cdl}: {name} has no gate on {pin}")
    return area * 1e-12


def oxide_capacitance(process):
    """Cox of the 1.8 V devices in the kit's parameters of a process, in F/m2."""
    path = models.pdk_root() / Path(LIBRARY).parent / "continuous" / f"parameters_fet_{process}.spice"
    if not path.is_file():
        raise ComparisonError(f"kit parameters {path} not found")
    found = re.findall(r"^\.param\s+sw_tox_lv_corner\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}\s*$",
                       path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ComparisonError(f"{path} gives {len(found)} readable values of sw_tox_lv_corner, not one")
    nominal, per_corner = (float(word) for word in found[0])
    return EPSILON_OX / (nominal + per_corner)  # corner_factor is 1 in every section of the model library


def netlist_body(netlist):
    body = subcircuit_body(netlist.path.read_text(), netlist.name)
    if body is None:
        raise ComparisonError(f"{netlist.path} has no subcircuit {netlist.name}")
    return body


def output_wiring(netlist):
    """Extracted capacitance on Y in F, with a capacitor to A counted twice because A swings the other way."""
    total = 0.0
    for line in netlist_body(netlist):
        words = line.split()
        if words[0].lower().startswith("c") and "Y" in words[1:3]:
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise ComparisonError(f"{netlist.path}: capacitor {words[0]} has no readable value") from None
            total += value * (2 if set(words[1:3]) == {"A", "Y"} else 1)
    return total


TIMING = (("delay_rise_ps", "cell_rise"), ("delay_fall_ps", "cell_fall"),
          ("slew_rise_ps", "rise_transition"), ("slew_fall_ps", "fall_transition"))


def second_opinions(result, settings, corners, extracted=EXTRACTED, own_liberty=OWN_LIBERTY, cells_folder=CELLS):
    bench = settings.bench
    slew, load, fanout = bench["input_slew_ps"] * PS, bench["fixed_load_fF"] * FF, bench["fanout"]
    cells = result["cells"]
    opinions = []

    def add(kind, name, corner, reference, unit, source, band):
        figure = cells[name][kind] if not corner else cells[name]["corners"][corner][kind]
        opinions.append(Opinion(kind, name, corner, figure, reference, unit, source, band))

    # our Liberty at every corner, the kit's at one
    kit_path = settings.kit_liberty.format(corner=settings.kit_corner)
    kit_library = read_liberty(kit_path)
    for corner_name in settings.corners:
        corner = corner_named(corners, corner_name)
        own_path = own_liberty.format(corner=corner_name)
        own_library = read_liberty(own_path)
        checked = [(name, liberty_cell(own_library, name, own_path), "our Liberty", "own") for name in settings.ours]
        if corner_name == settings.kit_corner:
            checked += [(name, liberty_cell(kit_library, name, kit_path), "the kit's Liberty", "kit")
                        for name in settings.kit]

        for name, cell, source, whose in checked:
            for kind, table in TIMING:
                reference = lookup(timing_table(cell, table), slew, load, cell)
                add(kind, name, corner_name, reference / PS, "ps", f"{source}, {table}", f"{whose}_timing")

            capacitance = pin_capacitance(cell)
            add("input_cap_fF", name, corner_name, capacitance / FF, "fF", f"{source}, pin A capacitance",
                f"{whose}_capacitance")

            wiring = output_wiring(read_netlist(extracted, name))
            energy = (fanout * capacitance + wiring) * corner.vdd ** 2
            add("fo4_energy_fJ", name, corner_name, energy / FJ, "fJ",
                f"C VDD^2, {fanout} pin capacitances ({source}) and wiring on Y", "energy")

            if whose == "own":
                rise, fall = fo4_from_liberty(cell, fanout * capacitance)
                for kind, reference in (("fo4_rise_ps", rise), ("fo4_fall_ps", fall),
                                        ("fo4_mean_ps", (rise + fall) / 2)):
                    add(kind, name, corner_name, reference / PS, "ps", f"{source}, FO4 fixed point", "fo4")
            for kind, when in (("leakage_low_pW", "!A"), ("leakage_high_pW", "A")):
                add(kind, name, corner_name, state_leakage(cell, when) / PW, "pW",
                    f"{source}, leakage_power when {when}", f"{whose}_leakage")

            if corner_name == settings.kit_corner:
                area = _liberty_value(cell, lambda: float(cell.attribute("area")))
                add("area_um2", name, "", area, "um2", f"{source}, area", "area")

        if corner_name == settings.kit_corner:
            cox = oxide_capacitance(corner.process)
            for name in settings.cells:
                cdl = Path(cells_folder) / name / f"{name}.cdl" if name in settings.ours else settings.kit_cdl
                add("input_cap_fF", name, corner_name, cox * gate_area(cdl, name) / FF, "fF",
                    "Cox W L of the gates on A (schematic)", "gate_area")

    for name in settings.cells:
        width, _ = read_size(lef_of(name, settings, cells_folder), name)
        add("width_sites", name, "", width / settings.site_width_um, "sites",
            f"LEF SIZE width over {settings.site_width_um:g} um", "area")
    return opinions


def missed(opinion, settings):
    """The listed miss that covers an opinion, if any."""
    for miss in settings.misses:
        if miss.cell == opinion.cell and miss.corner == opinion.corner and opinion.kind in miss.figures:
            return miss
    return None


# NOTE

LABELS = {
    "fo4_rise_ps": "FO4 rise delay (ps)",
    "fo4_fall_ps": "FO4 fall delay (ps)",
    "fo4_mean_ps": "FO4 mean delay (ps)",
    "delay_rise_ps": "Rise delay, fixed load (ps)",
    "delay_fall_ps": "Fall delay, fixed load (ps)",
    "slew_rise_ps": "Rise transition, fixed load (ps)",
    "slew_fall_ps": "Fall transition, fixed load (ps)",
    "input_cap_fF": "Input capacitance (fF)",
    "fo4_energy_fJ": "FO4 energy a cycle (fJ)",
    "leakage_low_pW": "Leakage, A low (pW)",
    "leakage_high_pW": "Leakage, A high (pW)",
    "area_um2": "Area (um2)",
    "width_sites": "Width (sites)",
}

BAND_NOTES = {
    "own_timing": "Fixed-load delays and transitions of our cells against our Liberty, read with Table.at "
                  "at the bench's slew and load. The characteriser and this bench simulate the same netlist "
                  "from the same ramp, and a test holds them within {tolerance:g}% of each other at a table "
                  "point. The rest of the band is the error of bilinear interpolation, largest for "
                  "uvmon_inv_4, whose table loads scale with its drive.",
    "kit_timing": "Fixed-load delays and transitions of the kit's cells against the kit's Liberty, as a "
                  "check of the bench itself. The band is looser, because the kit's Liberty comes from "
                  "another netlist and characterisation.",
    "own_capacitance": "Input capacitance against our Liberty, which takes it in the same way at a "
                       "nearby table point.",
    "kit_capacitance": "Input capacitance of the kit's cells against the kit's Liberty.",
    "gate_area": "Input capacitance against Cox W L of the gates on A in the schematic, with Cox from "
                 "sw_tox_lv_corner of the kit's parameters. Overlap and the wiring on A add to it, while "
                 "the channel forms only above threshold, so 1.1 to 1.4 times Cox W L is expected.",
    "fo4": "FO4 delays against our Liberty at four times its pin capacitance, with input slews equal to "
           "the output transitions of the same table (a fixed-point iteration). The bench can be slower, "
           "because its edges are not straight ramps and its loads add their Miller capacitance.",
    "energy": "FO4 energy against C VDD^2, with C the Liberty pin capacitance of the loads plus the "
              "extracted wiring on Y, where a capacitor from A to Y counts twice. Junctions, overlap and "
              "short-circuit current only add to it, so the lower bound is 1.",
    "own_leakage": "Leakage against our Liberty in each state (when !A and when A). The two states differ "
                   "by orders of magnitude, so a swap cannot pass.",
    "kit_leakage": "Leakage of the kit's cells against the kit's Liberty in each state. The kit's "
                   "Liberty was characterised with other models, so only gross disagreement is sought.",
    "area": "Area against the Liberty area, and the width against the LEF's SIZE.",
}


def _table(header, rows):
    return rst_table(header, rows) + [""]


def _paragraph(text):
    return [*textwrap.wrap(text, 100), ""]


def _bullets(items):
    lines = []
    for item in items:
        lines += textwrap.wrap(item, 100, initial_indent="- ", subsequent_indent="  ")
    return lines + [""]


def _ratio(value):
    """Three significant digits without an exponent."""
    if value >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def devices(netlist):
    """Total width (um) of the transistors on A by model, from an extracted netlist."""
    widths = {}
    for line in netlist_body(netlist):
        words = line.split()
        if words[0].lower().startswith("x") and len(words) > 5 and words[2] == "A":
            width = dict(re.findall(r"(\w+)=(\S+)", line)).get("w")
            try:
                widths[words[5]] = widths.get(words[5], 0.0) + float(width)
            except (TypeError, ValueError):
                raise ComparisonError(f"{netlist.path}: device {words[0]} has no readable w") from None
    if not widths:
        raise ComparisonError(f"{netlist.path}: {netlist.name} has no transistor on A")
    return widths


def document(result, settings, corners, opinions, extracted=EXTRACTED):
    bench = settings.bench
    _, _, _, ramp = edges(bench)
    fanout = bench["fanout"]
    cells = result["cells"]
    pairs = ", ".join(f"{ours} with {kit}" for ours, kit in settings.pairs)
    lines = [f".. Generated by {TARGET} ({COMMAND}). Edit the generator, not this file.", "",
             "Comparison with the kit's inverters", "===================================", ""]
    lines += _paragraph(
        f"We compare our inverters with the kit's inverters of the same drive ({pairs}). Every cell is "
        "simulated from the flat netlist that signoff extract writes from its layout, so the kit's cells "
        "carry the same kind of wiring capacitance as ours. The transistors on A are:")
    rows = []
    for name in settings.cells:
        widths = devices(read_netlist(extracted, name))
        rows.append([name, ", ".join(f"{model} {width:g} um" for model, width in sorted(widths.items()))])
    lines += _table(["Cell", "Transistors on A (total width)"], rows)

    lines += ["Bench", "-----", ""]
    lines += _paragraph(
        "The four cells are simulated together in one ngspice run a corner, with the kit's models of the "
        "corner's process. Delays are taken at 50% of VDD and transitions from 20% to 80%, as in our "
        "Liberty and the kit's, and rise and fall name the output edge.")
    lines += _bullets([
        f"FO4 delay: a straight ramp drives a copy of the cell, which drives {fanout} copies. One of them "
        f"drives the stage under test and {fanout - 1} more, so the stage sees the edge of a copy of itself "
        f"at a fanout of {fanout}. The stage drives {fanout} copies, each of which drives {fanout} more, so "
        "the loads switch as they would in a chain. The delay is taken from the stage's input to its output.",
        f"Fixed load: a straight ramp of {bench['input_slew_ps']:g} ps from 20% to 80% "
        f"({ramp / PS:.1f} ps from rail to rail) drives the cell, which drives {bench['fixed_load_fF']:g} fF.",
        "Input capacitance: the charge that the ramp source delivers into pin A over each half period of "
        "the fixed-load run, over VDD, averaged over the rising and the falling input. The characteriser "
        "takes our Liberty's pin capacitance in the same way.",
        "FO4 energy: the charge drawn over one full cycle from a supply that feeds the stage under test "
        "alone, times VDD, less the stage's leakage over the cycle. The drivers and loads sit on another "
        "supply, so the charge that the driver puts into pin A is not counted, while the charge into the "
        "loads' gates is.",
        "Leakage: supply current times VDD of a copy with A tied low and of one with A tied high, at an "
        f"operating point after the transient, with method=gear and gmin = {bench['leakage_gmin']:g} S. The "
        "default gmin adds picoamps that swamp the leakage of an off stage.",
        f"Area and width: the SIZE in our LEF and the kit's, with the width counted in "
        f"{settings.site_width_um:g} um unithd sites.",
    ])
    lines += _paragraph(
        f"Each input level is held for {bench['half_period_ns']:g} ns, and the run fails unless every output "
        f"is within {bench['settled_pct']:g}% of its rail at the end of it. The time step is at most "
        f"{bench['max_step_ps']:g} ps. A measure that ngspice cannot make stops the run with its name. The "
        f"figures are kept to {bench['significant_digits']} significant digits and areas to 1e-6 um², so a rebuild writes the "
        "same file.")

    lines += ["Run", "---", ""]
    lines += _paragraph(
        f"The figures in this note come from ``{TARGET}``, which runs ``{COMMAND}``. It calls ``signoff "
        f"extract {CONFIG}`` on the kit's cells, reads their netlists and ours (from ``make extract``) "
        "from build/extracted, and runs one "
        "deck a corner in build/comparison/CORNER with ``set num_threads=1``, the two corners side by side. "
        "The models are the corner's section of the kit's sky130.lib.spice, included as signoff includes "
        "them. The kit's LEF, Liberty and schematics are those of sky130_fd_sc_hd in the kit's libs.ref.")

    lines += ["Results", "-------", ""]
    header = ["Figure"]
    for ours, kit in settings.pairs:
        header += [ours, kit, "Ratio"]
    for corner in corners:
        if corner.name not in settings.corners:
            continue
        lines += _paragraph(f"At {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), with the ratio of ours "
                            "to the kit's:")
        rows = []
        for key in FIGURES:
            row = [LABELS[key]]
            for ours, kit in settings.pairs:
                mine, theirs = cells[ours]["corners"][corner.name][key], cells[kit]["corners"][corner.name][key]
                row += [f"{mine:g}", f"{theirs:g}", _ratio(ratio(mine, theirs, key))]
            rows.append(row)
        lines += _table(header, rows)
    lines += _paragraph("Area and width do not depend on the corner:")
    rows = []
    for key in ("area_um2", "width_sites"):
        row = [LABELS[key]]
        for ours, kit in settings.pairs:
            mine, theirs = cells[ours][key], cells[kit][key]
            row += [f"{mine:g}", f"{theirs:g}", _ratio(ratio(mine, theirs, key))]
        rows.append(row)
    lines += _table(header, rows)
    typical = settings.kit_corner
    for ours, kit in settings.pairs:
        figure = {key: ratio(cells[ours]["corners"][typical][key], cells[kit]["corners"][typical][key], key)
                  for key in ("fo4_mean_ps", "fo4_energy_fJ", "leakage_high_pW")}
        lines += _paragraph(
            f"At {typical}, {ours} has {_ratio(figure['fo4_mean_ps'])} times the FO4 mean delay of {kit}, "
            f"{_ratio(figure['fo4_energy_fJ'])} times its FO4 energy, {_ratio(figure['leakage_high_pW'])} times "
            f"its leakage with A high and {_ratio(ratio(cells[ours]['area_um2'], cells[kit]['area_um2']))} times "
            "its area.")
    lines += _paragraph(
        "With A high the pull-up is off, so that leakage follows the pfet type in the table of transistors "
        "above. The ratio of rise to fall delay follows the ratio of pfet to nfet drive.")

    lines += ["Second opinions", "---------------", ""]
    lines += _paragraph(
        "Every kind of figure is held against a reference that does not come from this bench. The ratio "
        "is the bench's figure over the reference, and tests/test_compare.py asserts that it lies in its "
        "band. Each band is narrower than the spread that a factor of 2, or a rise taken for a fall, "
        "would give, in at least one cell and corner.")
    tolerance = settings.table_point["tolerance"] * 100
    lines += _bullets([f"{BAND_NOTES.get(key, key).format(tolerance=tolerance)} Band {low:g} to {high:g}."
                       for key, (low, high) in settings.bands.items()])
    rows = []
    outside = []
    for opinion in opinions:
        low, high = settings.bands[opinion.band]
        value = opinion.ratio
        if not within(value, (low, high)):
            outside.append(opinion)
        rows.append([LABELS[opinion.kind], opinion.cell, opinion.corner or "all", f"{opinion.figure:.4g}",
                     f"{opinion.reference:.4g}", f"{value:.3f}" + ("" if within(value, (low, high)) else " (out)"),
                     opinion.source])
    lines += _table(["Figure", "Cell", "Corner", "Bench", "Reference", "Ratio", "Reference from"], rows)

    if outside:
        lines += ["Misses", "------", ""]
        lines += _paragraph("The rows marked out lie outside their band. The tests list them as expected "
                            "failures, each with the reason below.")
        reasons = {}
        for opinion in outside:
            miss = missed(opinion, settings)
            reason = miss.reason if miss else "Not explained yet."
            label = LABELS[opinion.kind].split(" (")[0]
            label = label[0].lower() + label[1:] if label[1:2].islower() else label
            reasons.setdefault(reason, []).append(f"{label} of "
                                                  f"{opinion.cell} at {opinion.corner or 'every corner'} "
                                                  f"({opinion.ratio:.3f})")
        for reason, items in reasons.items():
            text = " and ".join(items)
            lines += _bullets([f"{text[0].upper()}{text[1:]}. {reason}"])[:-1]
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


# RUN

def run(settings, extract_first=True, extracted=EXTRACTED, runs=RUNS, jobs=WORKERS, cells_folder=CELLS):
    corners = read_corners()
    chosen = [corner_named(corners, name) for name in settings.corners]
    # Our netlists are the ones that make extract wrote and the characteriser read.
    if extract_first:
        extract(settings.kit)
    netlists = [read_netlist(extracted, name) for name in settings.cells]
    areas = footprint(settings, cells_folder)
    workers = max(1, min(jobs, WORKERS, len(chosen)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner.name: pool.submit(simulate, netlists, corner, settings.bench, Path(runs) / corner.name)
                   for corner in chosen}
        simulated = {name: future.result() for name, future in futures.items()}
    return result_file(settings, simulated, areas), corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Compare our cells with the kit's counterparts.")
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS, help=f"ngspice runs at once (at most {WORKERS})")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= WORKERS:
        parser.error(f"-j takes 1 to {WORKERS}")
    start = time.monotonic()
    RESULT.unlink(missing_ok=True)
    try:
        settings = read_settings()
        result, corners = run(settings, jobs=arguments.jobs)
        RESULT.parent.mkdir(parents=True, exist_ok=True)
        RESULT.write_text(json.dumps(result, indent=2) + "\n")
        opinions = second_opinions(read_result(RESULT), settings, corners)
        DOCUMENT.write_text(document(result, settings, corners, opinions))
    except (ComparisonError, CornerError, ModelError, SimulationError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for opinion in opinions:
        low, high = settings.bands[opinion.band]
        if not within(opinion.ratio, (low, high)):
            listed = " (a listed miss)" if missed(opinion, settings) else ""
            print(f"compare: {opinion.kind} of {opinion.cell} at {opinion.corner or 'every corner'} is "
                  f"{opinion.ratio:.3f} times {opinion.source}, outside {low:g} to {high:g}{listed}")
    print(f"wrote {RESULT.relative_to(ROOT)}")
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    print(f"compare: {time.monotonic() - start:.1f} s with {arguments.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
