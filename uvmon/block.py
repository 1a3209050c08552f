"""The routed block: its reference model, gate-level simulation, instance check and report."""

import argparse
import json
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from uvmon.corners import ROOT
from uvmon.models import pdk_root

BLOCK = ROOT / "block"
DESIGN = "uvmon_block"
WORK = ROOT / "build" / "block"
RESULTS = WORK / "results" / "sky130hd" / DESIGN / "base"
REPORTS = WORK / "reports" / "sky130hd" / DESIGN / "base"
LOGS = WORK / "logs" / "sky130hd" / DESIGN / "base"
CASES = ROOT / "tests" / "cases" / "block"
KIT_VERILOG = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
WIDTH = 8
MASK = (1 << WIDTH) - 1
INITIAL = (1, 0, 0)  # clear, subtract and operand as the testbench holds them before the first vector
IVERILOG_LIMIT = 600  # s, a run that hangs fails


class BlockError(Exception):
    """The block's flow results, traces or netlists cannot be read, or disagree."""


# REFERENCE MODEL

def read_vectors(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not re.fullmatch(r"[0-3][0-9a-f]{2}", line):
            raise BlockError(f"{path}:{number}: expected three hex digits, found {line!r}")
        word = int(line, 16)
        rows.append((word >> 9, (word >> 8) & 1, word & MASK))
    if not rows:
        raise BlockError(f"{path}: no vectors")
    return rows


def expected_results(vectors):
    """The result port at each falling edge, None while the pipeline still holds unknowns.

    Each rising edge takes one vector into the input stage, the first edge the testbench's
    initial values, so the result port shows the accumulator two edges after it changed.
    """
    inputs, total, complement = None, None, None
    results = []
    for vector in [INITIAL] + list(vectors[:-1]):
        complement = None if total is None else ~total & MASK
        if inputs is not None:
            clear, subtract, operand = inputs
            if clear:
                total = 0
            elif total is not None:
                addend = (~operand & MASK) if subtract else operand
                total = (total + addend + subtract) & MASK
        inputs = vector
        results.append(None if complement is None else ~complement & MASK)
    return results


# TRACES

def read_trace(path, cycles):
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path}: no trace, the simulation did not finish")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\d+) ([01xz]{%d})" % WIDTH, line)
        if not match or int(match.group(1)) != len(values):
            raise BlockError(f"{path}:{number}: cannot read {line!r}")
        values.append(match.group(2))
    if len(values) != cycles:
        raise BlockError(f"{path}: {len(values)} cycles, expected {cycles}")
    return values


def compare(trace, expected, least_checked):
    """Checks a trace against the model where the model knows the result; returns the count."""
    if len(trace) != len(expected):
        raise BlockError(f"trace of {len(trace)} cycles against {len(expected)} expected")
    checked = 0
    for cycle, (bits, value) in enumerate(zip(trace, expected)):
        if value is None:
            continue
        if bits != f"{value:0{WIDTH}b}":
            raise BlockError(f"cycle {cycle}: result {bits}, expected {value:0{WIDTH}b}")
        checked += 1
    if checked < least_checked:
        raise BlockError(f"only {checked} cycles were checked, expected at least {least_checked}")
    return checked


# SIMULATION

def kit_models():
    folder = pdk_root() / KIT_VERILOG
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.exists():
            raise BlockError(f"{model}: the kit's Verilog model is missing")
    return models


def simulate(design, vectors, folder, cells=None):
    """Runs the testbench on a design (RTL or netlist) with the kit's and our cell models."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BlockError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(vectors, folder / "vectors.txt")
    cells = cells or sorted((ROOT / "cells").glob("*/*.v"))
    sources = [CASES / "tb_block.v", *map(Path, design), *cells, *kit_models()]
    for source in sources:
        if not Path(source).exists():
            raise BlockError(f"{source}: missing")
    build = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "tb_block.vvp",
             *map(str, sources)]
    for command in (build, ["vvp", "-n", "tb_block.vvp"]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=IVERILOG_LIMIT)
        (folder / f"{command[0]}.out").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "error" in done.stderr.lower():
            raise BlockError(f"{command[0]} failed in {folder}:\n{done.stderr[-2000:]}")
    return folder / "result.txt"


# INSTANCES

INSTANCE = re.compile(r"^\s*(uvmon_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.MULTILINE)


def netlist_instances(text):
    """Our cells' instances in a structural netlist, as {name: cell} with escapes removed."""
    found = {}
    for cell, name in INSTANCE.findall(text):
        name = name.lstrip("\\")
        if name in found:
            raise BlockError(f"instance {name} appears twice")
        found[name] = cell
    return found


def rtl_instances(rtl, libraries):
    """Our cells' instances that the RTL names, from a flattened Yosys elaboration."""
    if shutil.which("yosys") is None:
        raise BlockError("yosys is not installed")
    reads = "; ".join(f"read_liberty -lib {library}" for library in libraries)
    with_json = WORK / "rtl_instances.json"
    with_json.parent.mkdir(parents=True, exist_ok=True)
    script = f"{reads}; read_verilog -sv {rtl}; hierarchy -top {DESIGN}; flatten; write_json {with_json}"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=IVERILOG_LIMIT)
    if done.returncode != 0:
        raise BlockError(f"yosys could not elaborate {rtl}:\n{done.stderr[-2000:]}")
    cells = json.loads(with_json.read_text())["modules"][DESIGN]["cells"]
    return {name.lstrip("\\"): cell["type"] for name, cell in cells.items() if cell["type"].startswith("uvmon_")}


# REPORT

def read_metrics(logs=LOGS):
    metrics = {}
    for path in sorted(Path(logs).glob("*.json")):
        try:
            metrics.update(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise BlockError(f"{path}: {error}") from error
    return metrics


def metric(metrics, key):
    if key not in metrics:
        raise BlockError(f"the flow's metrics hold no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise BlockError(f"the flow's metric {key} is not a number: {value!r}")
    return float(value)


def read_period(path):
    text = Path(path).read_text()
    match = re.search(r"create_clock\s.*-period\s+([0-9.]+)", text)
    if not match:
        raise BlockError(f"{path}: no clock period")
    return float(match.group(1))


def cell_counts(def_text):
    """Instances of each cell in the final DEF, fill and tap cells included."""
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", def_text, re.MULTILINE | re.DOTALL)
    if not section:
        raise BlockError("the final DEF has no COMPONENTS section")
    counts = Counter()
    for line in section.group(2).splitlines():
        match = re.fullmatch(r"\s*- (\S+) (\S+) .*;", line)
        if not match:
            raise BlockError(f"cannot read the DEF component {line.strip()!r}")
        counts[match.group(2)] += 1
    if sum(counts.values()) != int(section.group(1)):
        raise BlockError(f"the DEF lists {sum(counts.values())} components, its header {section.group(1)}")
    return counts


def write_report(path, metrics, period, counts, seconds=None):
    setup = metric(metrics, "finish__timing__setup__ws")
    hold = metric(metrics, "finish__timing__hold__ws")
    area = metric(metrics, "finish__design__instance__area")
    utilisation = metric(metrics, "finish__design__instance__utilization")
    repair_count = metric(metrics, "finish__design__instance__count__class:timing_repair_buffer")
    repair_area = metric(metrics, "finish__design__instance__area__class:timing_repair_buffer")
    lines = [
        "# uvmon_block, placed and routed",
        "",
        "Written by `python3 -m uvmon.block report` from the reports of `make block`, which runs",
        "OpenROAD-flow-scripts (platform sky130hd) on block/config.mk. The flow timed the typical",
        "corner only (tt_025C_1v80, the kit's Liberty and our uvmon__tt_025C_1v80.lib) with the",
        "platform's RC.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| clock period | {period:.2f} ns |",
        f"| worst setup slack | {setup:.3f} ns |",
        f"| worst hold slack | {hold:.3f} ns |",
        f"| cell area, fill cells left out | {area:.1f} um² |",
        f"| core utilisation | {100 * utilisation:.1f}% |",
        f"| timing repair buffers | {repair_count:.0f} ({repair_area:.1f} um²) |",
    ]
    if seconds is not None:
        lines.append(f"| flow time | {seconds:.0f} s |")
    lines += ["", "## Cells in the final layout", "", "| cell | count |", "|---|---|"]
    lines += [f"| {cell} | {count} |" for cell, count in sorted(counts.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m uvmon.block", description="Report on the routed block.")
    parser.add_argument("command", choices=["report"])
    parser.add_argument("--output", type=Path, default=BLOCK / "report.md")
    parser.add_argument("--seconds", type=float, help="the flow's run time")
    args = parser.parse_args(argv)
    try:
        layout = RESULTS / "6_final.def"
        if not layout.exists():
            raise BlockError(f"{layout}: missing, run make block first")
        write_report(args.output, read_metrics(), read_period(RESULTS / "6_final.sdc"),
                     cell_counts(layout.read_text()), args.seconds)
    except (BlockError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
