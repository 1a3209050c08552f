import math
import re
import shutil
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from uvmon.corners import ROOT, CornerError, read_corners, typical_corner
from uvmon.models import ModelError, SimulationError, model_lines, run_ngspice
from uvmon.frame import pfet_finger_limit
from uvmon.tech import RuleError, Rules
from uvmon.vtc import error_percent, switching_threshold

BUILD = ROOT / "build" / "sizing"
DOCUMENT = ROOT / "doc" / "sizing.rst"
COMMAND = "python3 -m uvmon.sizing"

ITERATIONS = 12
SWEEP_STEP = 0.5e-3  # V
WIDEST_RATIO = 3  # top of the finger search, in nfet widths
FINGERS = 2  # pfet fingers in a unit stage
NM_PER_UM = 1000


class SizingError(Exception):
    """The sizing could not be run or its results cannot be read."""


@dataclass
class Sizing:
    found_um: float  # middle of the last bisection bracket
    chosen_nm: int
    drawn_nm: int
    thresholds: dict  # corner name -> {pfet width in nm: V_M in V}


# WIDTHS

def snap(width_um, grid_nm):
    """Nearest grid point in nm, halves rounded up."""
    nm = round(width_um * NM_PER_UM, 6)
    return math.floor(nm / grid_nm + 0.5) * grid_nm


def drawn_width(chosen_nm, finger_nm):
    return min(chosen_nm, finger_nm)


def _um(nm):
    return f"{nm / NM_PER_UM:g}"


# DECKS

def _deck(title, corner, rules, fixed_widths, control, searched=False):
    """A DC sweep of unit stages, each with its own output, from one input."""
    nfet = _um(rules.min_width("nfet_01v8"))
    length = _um(rules.nm("gate_length"))
    lines = [
        title,
        *model_lines(corner.process),
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} wp={_um(rules.min_width('pfet_01v8'))}",
        "",
        "* supply and input",
        "Vpwr vpwr 0 {vdd}",
        "Vin a 0 0",
    ]
    if searched:
        lines += [
            "",
            "* stage under search",
            f"Xn y a 0 0 sky130_fd_pr__nfet_01v8 w={nfet} l={length}",
            *(f"Xp{finger} y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={{wp}} l={length}" for finger in range(FINGERS)),
        ]

    # A width at a model bin edge (1.0 um is one) can fall into the lower bin when it
    # comes from a parameter, so every width that is reported is written out literally.
    for width in fixed_widths:
        lines += [
            "",
            f"* stage with pfet fingers of {_um(width)} um",
            f"Xn_{width}nm y_{width}nm a 0 0 sky130_fd_pr__nfet_01v8 w={nfet} l={length}",
            *(f"Xp{finger}_{width}nm y_{width}nm a vpwr vpwr sky130_fd_pr__pfet_01v8 w={_um(width)} l={length}"
              for finger in range(FINGERS)),
        ]

    lines += [
        "",
        "* input sweep",
        f".dc Vin 0 {{vdd}} {SWEEP_STEP:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _sweep(label, width):
    """Control lines that sweep the stage under search at a pfet width and write its curve."""
    return [f"alterparam wp = {width}", "reset", "run", f"wrdata {label}.txt v(y)", "destroy all"]


def _search_control(corner, rules):
    low = _um(rules.min_width("pfet_01v8"))
    high = _um(WIDEST_RATIO * rules.min_width("nfet_01v8"))
    grid = _um(rules.grid)
    return [
        "* ends of the search, and the finger",
        "run",
        f"wrdata finger.txt v(y_{pfet_finger_limit(rules)}nm)",
        "destroy all",
        *_sweep("low_end", low),
        *_sweep("high_end", high),
        "",
        "* bisection, V_M rising with the pfet width",
        f"set low = {low}",
        f"set high = {high}",
        f"repeat {ITERATIONS}",
        "let middle = ($low + $high) / 2",
        'set middle = "$&middle"',
        "alterparam wp = $middle",
        "reset",
        "run",
        "meas dc vm when v(y)=v(a)",
        'echo "step wp = $middle vm = $&vm"',
        f"if vm < {corner.vdd / 2:g}",
        'set low = "$middle"',
        "else",
        'set high = "$middle"',
        "end",
        "destroy all",
        "end",
        'echo "bracket low = $low high = $high"',
        "",
        "* grid points either side of the result",
        "let centre = ($low + $high) / 2",
        f"let lower = {grid} * floor(centre / {grid})",
        f"let upper = lower + {grid}",
        'set lower = "$&lower"',
        'set upper = "$&upper"',
        'echo "grid lower = $lower upper = $upper"',
        *_sweep("lower", "$lower"),
        *_sweep("upper", "$upper"),
    ]


# RESULTS

def read_sweep(path, node="y"):
    """Input and output voltages of one wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SizingError(f"sweep {path} not found") from None
    if not lines or lines[0].split() != ["v-sweep", f"v({node})"]:
        raise SizingError(f"sweep {path} has no header 'v-sweep v({node})'")
    vin, vout = [], []
    for number, line in enumerate(lines[1:], 2):
        try:
            x, y = (float(word) for word in line.split())
        except ValueError:
            raise SizingError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        vin.append(x)
        vout.append(y)
    return vin, vout


def _threshold(folder, label, node="y"):
    path = Path(folder) / f"{label}.txt"
    try:
        return switching_threshold(*read_sweep(path, node))
    except ValueError as error:
        raise SizingError(f"sweep {path}: {error}") from None


def _printed(output, pattern):
    found = re.findall(pattern, output, re.MULTILINE)
    if len(found) != 1:
        raise SizingError(f"ngspice printed {len(found)} lines matching {pattern!r}, not one")
    try:
        return [float(value) for value in found[0]]
    except ValueError:
        raise SizingError(f"ngspice printed {found[0]} for {pattern!r}") from None


def search(corner, rules, folder):
    """Pfet width that puts V_M at VDD/2, by bisection in one ngspice run."""
    title = f"Unit inverter stage at {corner.name}, pfet finger width for V_M = VDD/2"
    finger = pfet_finger_limit(rules)
    deck = _deck(title, corner, rules, [finger], _search_control(corner, rules), searched=True)
    shutil.rmtree(folder, ignore_errors=True)
    output = run_ngspice(deck, folder)

    steps = re.findall(r"^step wp = \S+ vm = \S+$", output, re.MULTILINE)
    if len(steps) != ITERATIONS:
        raise SizingError(f"bisection ran {len(steps)} steps, not {ITERATIONS}")
    half = corner.vdd / 2
    low_end, high_end = _threshold(folder, "low_end"), _threshold(folder, "high_end")
    if not low_end < half <= high_end:
        raise SizingError(f"V_M runs from {low_end:.4f} to {high_end:.4f} V over the search, missing {half:g} V")

    low, high = _printed(output, r"^bracket low = (\S+) high = (\S+)$")
    grid_points = _printed(output, r"^grid lower = (\S+) upper = (\S+)$")
    lower, upper = (round(value * NM_PER_UM) for value in grid_points)
    found = (low + high) / 2
    chosen = snap(found, rules.grid)
    if chosen not in (lower, upper) or upper - lower != rules.grid:
        raise SizingError(f"{found:.6f} um snaps to {chosen} nm, not to the simulated {lower} or {upper} nm")

    thresholds = {lower: _threshold(folder, "lower"), upper: _threshold(folder, "upper")}
    thresholds[finger] = _threshold(folder, "finger", f"y_{finger}nm")
    drawn = drawn_width(chosen, finger)
    return Sizing(found, chosen, drawn, {corner.name: {width: thresholds[width] for width in (chosen, drawn)}})


def measure(corner, widths_nm, rules, folder):
    """V_M at each pfet width, from one DC sweep."""
    control = ["run", *(f"wrdata wp_{width}nm.txt v(y_{width}nm)" for width in widths_nm)]
    title = f"Unit inverter stages at {corner.name}, V_M at given pfet finger widths"
    shutil.rmtree(folder, ignore_errors=True)
    run_ngspice(_deck(title, corner, rules, widths_nm, control), folder)
    return {width: _threshold(folder, f"wp_{width}nm", f"y_{width}nm") for width in widths_nm}


# REPORT

def rst_table(header, rows):
    """A simple reStructuredText table, its columns as wide as their widest cell."""
    columns = list(zip(header, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def report_rows(sizing, corners):
    rows = []
    for corner in corners:
        for use, width in (("chosen", sizing.chosen_nm), ("drawn", sizing.drawn_nm)):
            threshold = sizing.thresholds[corner.name][width]
            rows.append([
                f"{width / NM_PER_UM:.3f}", use, corner.name, f"{corner.vdd:g}", f"{corner.temp:g}",
                f"{threshold:.4f}", f"{error_percent(threshold, corner.vdd):+.3f}",
            ])
    return rows


def document(sizing, corners, rules):
    typical = typical_corner(corners)
    nfet = _um(rules.min_width("nfet_01v8"))
    finger = pfet_finger_limit(rules)
    paragraphs = [
        f"The unit stage of uvmon_inv_1 and uvmon_inv_4 is one nfet_01v8 of {nfet} um under {FINGERS} "
        f"pfet_01v8 fingers that share their drain, all {_um(rules.nm('gate_length'))} um long. The "
        "nfet has the smallest width with a model. The pfet fingers are sized as in a symmetric "
        "inverter (Chapter 4, CMOS Cell Circuits: 4.3 Inverter Design, section \"Inverter design "
        f"synthesis\"), so that the switching threshold V_M lies at VDD/2 at {typical.name}. A pfet "
        f"finger is at most {_um(finger)} um tall, because the pfets keep hvtp.4 below the hvtp band "
        "at the top of the row.",

        f"We find the finger width by bisection over {ITERATIONS} DC sweeps of the schematic stage at "
        f"{typical.name}, between {_um(rules.min_width('pfet_01v8'))} and "
        f"{_um(WIDEST_RATIO * rules.min_width('nfet_01v8'))} um. The bisection ends at "
        f"{sizing.found_um:.4f} um, which is snapped to the {_um(rules.grid)} um grid. The cells' "
        "schematics take the smaller of that width and the tallest finger. Two narrow fingers are "
        "weaker than one finger of their total width, so the stage is sized as it is drawn.",

        "V_M is taken where the transfer curve crosses vout = vin, interpolated linearly between "
        f"sweep points {SWEEP_STEP * 1000:g} mV apart, with the output unloaded. Every reported "
        "width is written into the deck as a number, as in the cells' netlists, because a width "
        "on a model bin edge can fall into the lower bin when it comes from a parameter.",
    ]
    lines = ["Inverter sizing", "===============", ""]
    for paragraph in paragraphs:
        lines += [*textwrap.wrap(paragraph, 90), ""]
    lines += [
        "Results",
        "-------",
        "",
        f"The table below was written by ``{COMMAND}``.",
        "",
        *rst_table(
            ["Finger (um)", "Width", "Corner", "VDD (V)", "Temp (C)", "V_M (V)", "V_M - VDD/2 (% of VDD)"],
            report_rows(sizing, corners),
        ),
    ]
    return "\n".join(lines) + "\n"


def size(corners, rules, build=BUILD):
    typical = typical_corner(corners)
    sizing = search(typical, rules, Path(build) / typical.name)
    widths = sorted({sizing.chosen_nm, sizing.drawn_nm})
    for corner in corners:
        if corner != typical:
            sizing.thresholds[corner.name] = measure(corner, widths, rules, Path(build) / corner.name)
    return sizing


def main():
    try:
        rules = Rules()
        corners = read_corners()
        sizing = size(corners, rules)
        text = document(sizing, corners, rules)
    except (SizingError, SimulationError, ModelError, RuleError, CornerError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    DOCUMENT.parent.mkdir(parents=True, exist_ok=True)
    DOCUMENT.write_text(text)
    print(f"bisection ends at {sizing.found_um:.6f} um")
    for row in report_rows(sizing, corners):
        print("  ".join(row))
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
