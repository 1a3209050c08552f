import os
import re
import runpy
import shutil
import subprocess
from pathlib import Path

import pytest

from uvmon import block
from uvmon.block import BlockError
from uvmon.corners import ROOT

CASES = ROOT / "tests" / "cases" / "block"
VECTORS = CASES / "vectors.txt"
CYCLES = 400
UNKNOWN_CYCLES = 2  # the result port is unknown until the first clear has reached it
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
KIT_LIB = PLATFORM / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
OUR_LIB = ROOT / "build" / "lib" / "uvmon__tt_025C_1v80.lib"


def flow_result(name):
    path = block.RESULTS / name
    if not path.exists():
        pytest.fail(f"{path} is missing: run make block first")
    return path


@pytest.fixture(scope="module")
def netlist():
    return flow_result("6_final.v")


@pytest.fixture(scope="module")
def metrics():
    flow_result("6_final.odb")
    return block.read_metrics()


@pytest.fixture(scope="module")
def components():
    return block.cell_counts(flow_result("6_final.def").read_text())


@pytest.fixture(scope="module")
def rtl_trace(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    return block.read_trace(block.simulate([block.BLOCK / "uvmon_block.v"], VECTORS, folder), CYCLES)


# INSTANCES OF OUR CELLS

def test_final_netlist_holds_every_instance_the_rtl_names(netlist):
    named = block.rtl_instances(block.BLOCK / "uvmon_block.v", [KIT_LIB, OUR_LIB])
    for cell in ("uvmon_inv_1", "uvmon_inv_4"):
        assert sum(1 for kind in named.values() if kind == cell) >= 4, cell

    assert block.netlist_instances(netlist.read_text()) == named


def test_a_swapped_instance_is_seen(netlist):
    named = block.rtl_instances(block.BLOCK / "uvmon_block.v", [KIT_LIB, OUR_LIB])
    text = netlist.read_text()
    swapped = re.sub(r"^(\s*)uvmon_inv_4(\s)", r"\1sky130_fd_sc_hd__inv_4\2", text, count=1, flags=re.MULTILINE)
    assert swapped != text
    assert block.netlist_instances(swapped) != named


def test_netlist_instances_read_escaped_names_and_refuse_doubles():
    text = "  uvmon_inv_1 \\invert[0].operand_inverter  (.A(a), .Y(b));\n  uvmon_inv_4 plain (.A(b), .Y(c));\n"
    assert block.netlist_instances(text) == {"invert[0].operand_inverter": "uvmon_inv_1", "plain": "uvmon_inv_4"}
    with pytest.raises(BlockError, match="twice"):
        block.netlist_instances(text + "  uvmon_inv_1 plain (.A(c), .Y(d));\n")


# GATE-LEVEL SIMULATION

def test_vectors_are_the_generator_output():
    generator = runpy.run_path(str(CASES / "make_vectors.py"))
    rows = generator["vectors"]()
    assert block.read_vectors(VECTORS) == rows
    assert len(rows) == CYCLES


def test_rtl_follows_the_reference_model(rtl_trace):
    expected = block.expected_results(block.read_vectors(VECTORS))
    assert block.compare(rtl_trace, expected, CYCLES - UNKNOWN_CYCLES) == CYCLES - UNKNOWN_CYCLES


def test_routed_netlist_matches_the_rtl(netlist, rtl_trace, tmp_path):
    gates = block.read_trace(block.simulate([netlist], VECTORS, tmp_path), CYCLES)
    assert gates == rtl_trace
    expected = block.expected_results(block.read_vectors(VECTORS))
    assert block.compare(gates, expected, CYCLES - UNKNOWN_CYCLES) == CYCLES - UNKNOWN_CYCLES


def test_simulation_sees_two_swapped_port_drivers(netlist, tmp_path):
    text = netlist.read_text()
    first = re.search(r"\\drive\[0\]\.port_driver\s+\(\.A\((.+?)\),", text)
    second = re.search(r"\\drive\[1\]\.port_driver\s+\(\.A\((.+?)\),", text)
    assert first and second, "the port drivers are not written as the test expects"
    crossed = (text[:first.start(1)] + second.group(1) + text[first.end(1):second.start(1)] + first.group(1)
               + text[second.end(1):])
    mutant = tmp_path / "crossed.v"
    mutant.write_text(crossed)

    gates = block.read_trace(block.simulate([mutant], VECTORS, tmp_path / "run"), CYCLES)
    expected = block.expected_results(block.read_vectors(VECTORS))
    with pytest.raises(BlockError, match="cycle"):
        block.compare(gates, expected, 1)


def test_reference_model_by_hand():
    # clear, then 5 + 3 - 1; the port shows the accumulator two edges after it changed
    vectors = [(1, 0, 0), (0, 0, 5), (0, 0, 3), (0, 1, 1), (0, 0, 0), (0, 0, 0), (0, 0, 0)]
    assert block.expected_results(vectors) == [None, None, 0, 0, 5, 8, 7]


def test_compare_limits():
    expected = [None, 3, 250]
    trace = ["xxxxxxxx", "00000011", "11111010"]
    assert block.compare(trace, expected, 2) == 2
    with pytest.raises(BlockError, match="only 2 cycles"):
        block.compare(trace, expected, 3)
    with pytest.raises(BlockError, match="cycle 1"):
        block.compare(["xxxxxxxx", "00000010", "11111010"], expected, 1)
    with pytest.raises(BlockError, match="cycle 2"):
        block.compare(["xxxxxxxx", "00000011", "1111101x"], expected, 1)
    with pytest.raises(BlockError, match="against"):
        block.compare(trace[:2], expected, 1)


def test_unreadable_traces_and_vectors_fail(tmp_path):
    with pytest.raises(BlockError, match="no trace"):
        block.read_trace(tmp_path / "absent.txt", 2)
    for text, message in [("0 00000000\n1 0000000\n", "cannot read"), ("0 00000000\n2 00000000\n", "cannot read"),
                          ("0 00000000\n", "1 cycles, expected 2")]:
        path = tmp_path / "trace.txt"
        path.write_text(text)
        with pytest.raises(BlockError, match=message):
            block.read_trace(path, 2)
    for text, message in [("", "no vectors"), ("1ff\n4ff\n", "three hex"), ("1fz\n", "three hex")]:
        path = tmp_path / "vectors.txt"
        path.write_text(text)
        with pytest.raises(BlockError, match=message):
            block.read_vectors(path)


def test_missing_iverilog_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(BlockError, match="iverilog"):
        block.simulate([block.BLOCK / "uvmon_block.v"], VECTORS, tmp_path)


# REPORT AND ITS SECOND OPINIONS

def lef_areas():
    areas = {}
    for lef in [PLATFORM / "lef" / "sky130_fd_sc_hd_merged.lef", *sorted((ROOT / "build" / "lef").glob("*.lef"))]:
        for macro in ("\n" + lef.read_text()).split("\nMACRO ")[1:]:
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro)
            areas[macro.split()[0]] = float(size.group(1)) * float(size.group(2))
    return areas


def is_filler(cell):
    return re.match(r"sky130_fd_sc_hd__(fill|decap)_", cell) is not None


def test_report_area_and_counts_against_the_lef(metrics, components):
    areas = lef_areas()
    placed = {cell: count for cell, count in components.items() if not is_filler(cell)}
    area = sum(areas[cell] * count for cell, count in placed.items())
    assert area == pytest.approx(block.metric(metrics, "finish__design__instance__area"), rel=1e-3)
    assert sum(placed.values()) == block.metric(metrics, "finish__design__instance__count")
    assert components["uvmon_inv_1"] == 8 and components["uvmon_inv_4"] == 8


def test_report_utilisation_against_the_rows(metrics):
    text = flow_result("6_final.def").read_text()
    sites = sum(int(count) for count in re.findall(r"^ROW \S+ unithd \d+ \d+ \S+ DO (\d+) BY 1 ", text, re.MULTILINE))
    core = sites * 0.46 * 2.72
    assert core == pytest.approx(block.metric(metrics, "finish__design__core__area"), rel=1e-3)
    utilisation = block.metric(metrics, "finish__design__instance__area") / core
    assert utilisation == pytest.approx(block.metric(metrics, "finish__design__instance__utilization"), rel=1e-3)


def test_report_slack_against_opensta(metrics, netlist, tmp_path):
    script = tmp_path / "slack.tcl"
    script.write_text("\n".join([
        f"read_liberty {KIT_LIB}",
        f"read_liberty {OUR_LIB}",
        f"read_verilog {netlist}",
        f"link_design {block.DESIGN}",
        f"read_sdc {flow_result('6_final.sdc')}",
        f"read_spef {flow_result('6_final.spef')}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "exit",
    ]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=300)
    slack = {kind: float(value) for kind, value in re.findall(r"^worst slack (max|min) (\S+)$", done.stdout, re.MULTILINE)}
    assert set(slack) == {"max", "min"}, done.stdout + done.stderr
    assert slack["max"] == pytest.approx(block.metric(metrics, "finish__timing__setup__ws"), abs=0.002)
    assert slack["min"] == pytest.approx(block.metric(metrics, "finish__timing__hold__ws"), abs=0.002)


def test_report_fails_on_missing_or_garbled_metrics(tmp_path):
    with pytest.raises(BlockError, match="no finish__timing__setup__ws"):
        block.write_report(tmp_path / "report.md", {}, 3.0, {"uvmon_inv_1": 1})
    with pytest.raises(BlockError, match="not a number"):
        block.metric({"finish__timing__setup__ws": "ERR"}, "finish__timing__setup__ws")
    garbled = tmp_path / "logs"
    garbled.mkdir()
    (garbled / "6_report.json").write_text("{ not json")
    with pytest.raises(BlockError, match="6_report.json"):
        block.read_metrics(garbled)
    sdc = tmp_path / "final.sdc"
    sdc.write_text("set_load 0.02 [all_outputs]\n")
    with pytest.raises(BlockError, match="no clock period"):
        block.read_period(sdc)


def test_component_counts_check_the_header():
    text = "COMPONENTS 2 ;\n    - a uvmon_inv_1 + PLACED ( 0 0 ) N ;\n    - b uvmon_inv_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n"
    assert block.cell_counts(text) == {"uvmon_inv_1": 2}
    with pytest.raises(BlockError, match="header 3"):
        block.cell_counts(text.replace("COMPONENTS 2", "COMPONENTS 3"))
    with pytest.raises(BlockError, match="cannot read"):
        block.cell_counts(text.replace("- b uvmon_inv_1", "b"))
    with pytest.raises(BlockError, match="no COMPONENTS"):
        block.cell_counts("DESIGN x ;\n")
