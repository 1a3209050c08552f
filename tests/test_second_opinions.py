import functools
import os
import re
import subprocess
from pathlib import Path

import pytest

from uvmon.corners import ROOT, corner_named, read_corners
from uvmon.liberty import read_library
from uvmon.models import LIBRARY, model_lines, run_ngspice
from uvmon.schematic import read_cdl

BUILD = ROOT / "build" / "tests" / "second_opinions"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = {"tt_025C_1v80": ROOT / "lib" / "uvmon__tt_025C_1v80.lib",
           "ss_100C_1v60": ROOT / "lib" / "uvmon__ss_100C_1v60.lib"}
TYPICAL, SLOW = "tt_025C_1v80", "ss_100C_1v60"
FET_PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
NODES = {"A": "a", "Y": "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

SLEW_SHARE = 0.6  # 20% to 80% of a straight rail-to-rail ramp
EPSILON_OX = 3.9 * 8.854e-12  # F/m
PF, FF, PJ, NS = 1e-12, 1e-15, 1e-12, 1e-9


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


@functools.cache
def library(corner):
    return read_library(LIBERTY[corner].read_text())


def library_cell(corner, name):
    return library(corner).one("cell", name)


def extracted(name):
    """Ports, devices (name, drain, gate, source, model) and capacitors of an extracted cell."""
    netlist = EXTRACTED / f"{name}.spice"
    assert netlist.is_file(), f"{netlist} is missing (make extract writes it)"
    ports, devices, capacitors, inside = None, [], [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            devices.append((words[0].lower(), words[1], words[2], words[3], words[5]))
        elif inside and keyword.startswith("c"):
            capacitors.append((words[1], words[2], float(words[3])))
    assert ports, f"{netlist} has no subcircuit {name}"
    return ports, devices, capacitors


def instance(name, ports):
    return f"Xdut {' '.join(NODES[port] for port in ports)} {name}"


def measured(output, names):
    """Values that a deck printed as 'measured NAME VALUE', exactly one of each."""
    values = {}
    for name in names:
        found = re.findall(rf"^measured {re.escape(name)} (\S+)\s*$", output, re.MULTILINE)
        assert len(found) == 1, f"ngspice printed {len(found)} values of {name}"
        values[name] = float(found[0])
    return values


# SECOND SIMULATION

SLEW_INDEX, LOAD_INDEX = 3, 3  # an inner point of the grid
EDGE_WINDOW = 2e-9  # s, longer than the characteriser's window at this load
TIME_STEP = 1e-12  # s


def transient_deck(corner, slew, load):
    vdd = corner.vdd
    ramp = slew / SLEW_SHARE * NS
    rise_at = 0.1e-9
    fall_at = rise_at + EDGE_WINDOW
    ports, _, _ = extracted("uvmon_inv_1")
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    return "\n".join([
        f"Second opinion on uvmon_inv_1 at {corner.name}, {slew:g} ns input slew and {load:g} pF load",
        f'.lib "{pdk_root() / LIBRARY}" {corner.process}',
        ".option seed=1",
        f".temp {corner.temp:g}",
        f'.include "{EXTRACTED / "uvmon_inv_1.spice"}"',
        "",
        "* supply and input ramps",
        f"Vpwr vpwr 0 {vdd:g}",
        f"Va a 0 pwl(0 0 {rise_at:.6e} 0 {rise_at + ramp:.6e} {vdd:g} {fall_at:.6e} {vdd:g} "
        f"{fall_at + ramp:.6e} 0)",
        "",
        "* cell and load",
        instance("uvmon_inv_1", ports),
        f"Cload y 0 {load * PF:.6e}",
        "",
        "* delays at 50% and transitions from 20% to 80%",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP:.3e} {fall_at + EDGE_WINDOW:.6e} 0 {TIME_STEP:.3e}",
        f"meas tran cell_fall trig v(a) val={middle:g} rise=1 targ v(y) val={middle:g} fall=1",
        f"meas tran cell_rise trig v(a) val={middle:g} fall=1 targ v(y) val={middle:g} rise=1",
        f"meas tran fall_transition trig v(y) val={high:g} fall=1 targ v(y) val={low:g} fall=1",
        f"meas tran rise_transition trig v(y) val={low:g} rise=1 targ v(y) val={high:g} rise=1",
        *(f'echo "measured {name} $&{name}"'
          for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition")),
        ".endc",
        ".end",
    ]) + "\n"


def test_second_simulation_agrees_with_liberty():
    corner = corner_named(read_corners(), TYPICAL)
    timing = library_cell(TYPICAL, "uvmon_inv_1").one("pin", "Y").one("timing")
    kinds = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
    tables = {kind: timing.table(kind) for kind in kinds}
    slew, load = tables["cell_rise"].slews[SLEW_INDEX], tables["cell_rise"].loads[LOAD_INDEX]

    output = run_ngspice(transient_deck(corner, slew, load), BUILD / "transient")
    simulated = {kind: value / NS for kind, value in measured(output, kinds).items()}

    for kind in kinds:
        committed = tables[kind].values[SLEW_INDEX][LOAD_INDEX]
        assert simulated[kind] == pytest.approx(committed, rel=0.01), (
            f"{kind} at {slew:g} ns and {load:g} pF: Liberty {committed:.6f} ns, second simulation "
            f"{simulated[kind]:.6f} ns")


# INPUT CAPACITANCE AGAINST GATE AREA

def oxide_thickness():
    """sw_tox_lv_corner of the kit's tt parameters, with corner_factor = 1 as the tt section sets it."""
    path = pdk_root() / FET_PARAMETERS
    found = re.findall(r"^\.param\s+sw_tox_lv_corner\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}\s*$",
                       path.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{path} gives {len(found)} readable values of sw_tox_lv_corner"
    nominal, per_corner = (float(word) for word in found[0])
    return nominal + per_corner


# Cox W L of the three gates is 2.0 fF. Gate overlap (0.38 fF) and the extracted wiring on A
# (0.47 fF) add to it, while the gate charge over an edge falls short of Cox W L VDD because the
# channel forms only above threshold. We expect 1.1 to 1.4 times Cox W L, and the bounds 0.8 to
# 1.6 catch a figure off by a factor of 2.
def test_input_capacitance_against_gate_area():
    schematic = read_cdl(ROOT / "cells" / "uvmon_inv_1" / "uvmon_inv_1.cdl", "uvmon_inv_1")
    area = sum(device.width * device.length for device in schematic.transistors if device.gate == "A") * 1e-12
    gate = EPSILON_OX / oxide_thickness() * area / PF
    pin = float(library_cell(TYPICAL, "uvmon_inv_1").one("pin", "A").attribute("capacitance"))
    ratio = pin / gate
    assert 0.8 <= ratio <= 1.6, f"pin A {pin:.6f} pF is {ratio:.3f} times Cox W L ({gate:.6f} pF)"


# INTERNAL ENERGY AGAINST OUTPUT CAPACITANCE

# Junction and overlap terms of a device, by its terminal on Y. BSIM4's cbd, cdb and cgd are
# intrinsic transcapacitances, which can be negative, so they are not used here.
DEVICE_TERMS = {"drain": ("capbd", "cgdo"), "source": ("capbs", "cgso")}


def device_capacitances(corner, devices, ports):
    """Junction and overlap capacitance on Y of every device, at both input levels."""
    on_output = [(name, "drain" if drain == "Y" else "source", model)
                 for name, drain, _, source, model in devices if "Y" in (drain, source)]
    lines = [
        "Junction and overlap capacitance on Y of uvmon_inv_1, output high then low",
        *model_lines(corner.process),
        ".option seed=1",
        f".temp {corner.temp:g}",
        f'.include "{EXTRACTED / "uvmon_inv_1.spice"}"',
        "",
        "* supply and input",
        f"Vpwr vpwr 0 {corner.vdd:g}",
        "Va a 0 0",
        instance("uvmon_inv_1", ports),
        "",
        ".control",
        "set num_threads=1",
    ]
    names = []
    for state, level in (("high", 0.0), ("low", corner.vdd)):
        lines += [f"alter va dc = {level:g}", "op", f"let y_{state} = v(y)", f'echo "measured y_{state} $&y_{state}"']
        for device, side, model in on_output:
            for term in DEVICE_TERMS[side]:
                name = f"{term}_{device}_{state}"
                lines += [f"let {name} = @m.xdut.{device}.m{model}[{term}]", f'echo "measured {name} $&{name}"']
                names.append(name)
    lines += [".endc", ".end"]
    values = measured(run_ngspice("\n".join(lines) + "\n", BUILD / "operating_point"), names + ["y_high", "y_low"])
    assert values["y_high"] > 0.99 * corner.vdd and values["y_low"] < 0.01 * corner.vdd
    return on_output, values


# Over one cycle the supply gives C VDD^2 to the node Y, where C holds every capacitor on Y. A
# capacitor to A counts twice, because A swings the opposite way, and the gate overlap is to A
# too, so it counts twice as well. Junction and overlap are averaged over the two output levels.
# Short-circuit current and the share of channel charge on Y are left out, so the Liberty sum
# should be 1.0 to 1.3 times C VDD^2. The bounds 0.67 to 1.5 catch a factor of 2.
def test_internal_energy_against_output_capacitance():
    corner = corner_named(read_corners(), TYPICAL)
    ports, devices, capacitors = extracted("uvmon_inv_1")
    on_output, values = device_capacitances(corner, devices, ports)

    wiring = sum(value * (2 if {first, second} == {"A", "Y"} else 1)
                 for first, second, value in capacitors if "Y" in (first, second))
    junction = overlap = 0.0
    for device, side, _ in on_output:
        junction_term, overlap_term = DEVICE_TERMS[side]
        junction += sum(values[f"{junction_term}_{device}_{state}"] for state in ("high", "low")) / 2
        overlap += sum(values[f"{overlap_term}_{device}_{state}"] for state in ("high", "low")) / 2
    own = wiring + junction + 2 * overlap

    power = library_cell(TYPICAL, "uvmon_inv_1").one("pin", "Y").one("internal_power")
    energy = (power.table("rise_power").values[0][0] + power.table("fall_power").values[0][0]) * PJ
    ratio = energy / (own * corner.vdd ** 2)
    assert 0.67 <= ratio <= 1.5, (
        f"rise_power + fall_power {energy / FF:.4f} fJ is {ratio:.3f} times C VDD^2, with C {own / FF:.4f} fF "
        f"(wiring {wiring / FF:.4f}, junction {junction / FF:.4f}, overlap twice {2 * overlap / FF:.4f})")


# SPECIFY AGAINST OPENSTA

POINT_COMMENT = re.compile(r"^\s*// A to Y at (\S+) ns and (\S+) pF \(typical\), (\S+) ns and (\S+) pF \(maximum\)$",
                           re.MULTILINE)
SPECIFY_LINE = re.compile(r"^\s*\(A => Y\) = \((\S+):(\S+):(\S+), (\S+):(\S+):(\S+)\);$", re.MULTILINE)
ARC_HEADER = re.compile(r"^A ([v^]) -> Y ([v^])$", re.MULTILINE)
DELAY_LINE = re.compile(r"^Delay = (\S+)$", re.MULTILINE)
TOLERANCE = 0.0006  # ns, the file rounds to 1 ps

ONE_CELL = """module one_cell (input wire in, output wire out);
  {name} u1 (.A(in), .Y(out));
endmodule
"""


def specify(name):
    text = (ROOT / "cells" / name / f"{name}.v").read_text()
    points, lines = POINT_COMMENT.findall(text), SPECIFY_LINE.findall(text)
    assert len(points) == 1 and len(lines) == 1, (
        f"{name}.v has {len(points)} point comments and {len(lines)} A => Y lines")
    typical_slew, typical_load, slow_slew, slow_load = (float(word) for word in points[0])
    rise_min, rise_typical, rise_max, fall_min, fall_typical, fall_max = (float(word) for word in lines[0])
    assert (rise_min, fall_min) == (rise_typical, fall_typical)
    return {TYPICAL: (typical_slew, typical_load, rise_typical, fall_typical),
            SLOW: (slow_slew, slow_load, rise_max, fall_max)}


def sta_delays(name, corner, slew, load):
    """Rise and fall delays from A to Y that OpenSTA reports for one cell, in ns."""
    folder = BUILD / "sta" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "one_cell.v").write_text(ONE_CELL.format(name=name))
    (folder / "run.tcl").write_text("\n".join([
        f"read_liberty {LIBERTY[corner]}",
        "read_verilog one_cell.v",
        "link_design one_cell",
        f"set_input_transition {slew:g} [get_ports in]",
        f"set_load {load:g} [get_ports out]",
        "report_dcalc -from u1/A -to u1/Y -digits 6",
    ]) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0 and not re.search(r"error|warning", log, re.IGNORECASE), log

    # one section an output edge, each with one Delay line
    headers = list(ARC_HEADER.finditer(result.stdout))
    ends = [header.start() for header in headers[1:]] + [len(result.stdout)]
    delays = {}
    for header, end in zip(headers, ends):
        found = DELAY_LINE.findall(result.stdout[header.end():end])
        assert len(found) == 1 and header.group(2) not in delays, log
        delays[header.group(2)] = float(found[0])
    assert sorted(delays) == ["^", "v"], log
    return delays["^"], delays["v"]


@pytest.mark.parametrize("name", ["uvmon_inv_1", "uvmon_inv_4"])
def test_specify_values_agree_with_opensta(name):
    for corner, (slew, load, rise, fall) in specify(name).items():
        sta_rise, sta_fall = sta_delays(name, corner, slew, load)
        timing = library_cell(corner, name).one("pin", "Y").one("timing")
        assert sta_rise == pytest.approx(timing.table("cell_rise").at(slew, load), abs=1e-6)
        assert sta_fall == pytest.approx(timing.table("cell_fall").at(slew, load), abs=1e-6)
        assert abs(rise - sta_rise) <= TOLERANCE, f"{name} {corner}: specify rise {rise} ns, OpenSTA {sta_rise} ns"
        assert abs(fall - sta_fall) <= TOLERANCE, f"{name} {corner}: specify fall {fall} ns, OpenSTA {sta_fall} ns"
