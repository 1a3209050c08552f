import shutil
import subprocess

import pytest

from uvmon.corners import ROOT, Corner
from uvmon.liberty import LibertyError, nearest, read_library
from uvmon.verilog import VerilogError, delays, fo4_point, main, run, slow_corner

CASES = ROOT / "tests" / "cases" / "second_opinions"
COMMITTED = ROOT / "lib"
LIBRARY_NAMES = ("uvmon__tt_025C_1v80.lib", "uvmon__ss_100C_1v60.lib")

TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25)
SLOW = Corner("ss_100C_1v60", "ss", 1.6, 100)
FAST = Corner("ff_n40C_1v95", "ff", 1.95, -40)
SLOW_COLD = Corner("ss_n40C_1v60", "ss", 1.6, -40)


def hand_made(name):
    library = read_library((CASES / "fo4.lib").read_text())
    cell = library.one("cell", name)
    return cell, cell.one("pin", "Y").one("timing")


# FO4 POINT

# fo4.lib has loads 0.001, 0.002, 0.02 and 0.04 pF. Four times 2 fF (8 fF) lies nearer 2 fF
# on a linear scale but nearer 20 fF on a log scale. Four times 1.5 fF (6 fF) lies nearer 2 fF
# on both, just under their geometric mean (6.3 fF), so a fanout of 3 or 5 moves one of the
# two cells. The transitions are chosen so that a wrong load, or the rise transition alone,
# gives another slew.
@pytest.mark.parametrize("name, slew, load", [("fo4_upper", 2, 2), ("fo4_lower", 1, 1)])
def test_fo4_load_is_nearest_four_times_pin_capacitance_on_log_scale(name, slew, load):
    cell, arc = hand_made(name)
    point = fo4_point(cell, "Y", arc)
    assert (point.slew, point.load) == (slew, load)
    assert point.load_pf == arc.table("rise_transition").loads[load]


def test_delays_are_read_at_fo4_point():
    library = read_library((CASES / "fo4.lib").read_text())
    _, (delay,) = delays(library, "fo4_upper")
    assert (delay.related_pin, delay.output, delay.rise, delay.fall) == ("A", "Y", 0.123, 0.223)


def test_fo4_slew_that_never_settles_raises():
    cell, arc = hand_made("fo4_bounce")
    with pytest.raises(VerilogError, match="does not settle"):
        fo4_point(cell, "Y", arc)


# NEAREST INDEX

def test_nearest_tie_takes_lower_position():
    assert nearest([1.0, 4.0], 2.0) == 0
    assert nearest([0.5, 1.0, 4.0, 8.0], 2.0) == 1
    assert nearest([0.001, 0.004], 0.002) == 0


def test_nearest_exact_and_outside_values():
    assert nearest([0.001, 0.01, 0.1], 0.01) == 1
    assert nearest([0.001, 0.01, 0.1], 1e-6) == 0
    assert nearest([0.001, 0.01, 0.1], 5.0) == 2
    with pytest.raises(LibertyError):
        nearest([0.001, 0.01], 0.0)


# SLOW CORNER

@pytest.mark.parametrize("corners", [[TYPICAL, SLOW, FAST], [FAST, SLOW, TYPICAL], [SLOW, TYPICAL, FAST]])
def test_slow_corner_has_lowest_supply_in_any_order(corners):
    assert slow_corner(corners, TYPICAL) == SLOW


def test_slow_corner_tie_on_supply_takes_hotter_in_both_orders():
    assert slow_corner([TYPICAL, SLOW_COLD, SLOW], TYPICAL) == SLOW
    assert slow_corner([TYPICAL, SLOW, SLOW_COLD], TYPICAL) == SLOW


def test_typical_corner_alone_raises():
    with pytest.raises(VerilogError):
        slow_corner([TYPICAL], TYPICAL)


# REFUSALS

def test_missing_liberty_raises(tmp_path):
    with pytest.raises(VerilogError, match="not found"):
        run(["uvmon_inv_1"], libraries=tmp_path, output=tmp_path / "verilog")
    assert not (tmp_path / "verilog").exists()


def test_library_without_the_cell_raises(tmp_path):
    for name in LIBRARY_NAMES:
        shutil.copy(CASES / "fo4.lib", tmp_path / name)
    with pytest.raises(VerilogError, match="0 cells named uvmon_inv_1"):
        run(["uvmon_inv_1"], libraries=tmp_path, output=tmp_path / "verilog")
    assert not (tmp_path / "verilog").exists()


@pytest.mark.parametrize("case, message", [("untitled", "does not begin with"), ("empty", "no title line")])
def test_schematic_without_title_line_raises(tmp_path, case, message):
    with pytest.raises(VerilogError, match=message):
        run(["uvmon_inv_1"], libraries=COMMITTED, output=tmp_path / "verilog", cells=CASES / case)
    assert not (tmp_path / "verilog").exists()


def test_missing_schematic_is_named(tmp_path):
    with pytest.raises(VerilogError, match=r"schematic .*uvmon_inv_1\.cdl not found"):
        run(["uvmon_inv_1"], libraries=COMMITTED, output=tmp_path / "verilog", cells=tmp_path / "cells")
    assert not (tmp_path / "verilog").exists()


# WRITTEN MODEL

@pytest.fixture
def written_model(tmp_path):
    assert main(["uvmon_inv_1", "--lib", str(COMMITTED), "--out", str(tmp_path / "verilog")]) == 0
    return tmp_path / "verilog" / "uvmon_inv_1.v"


def test_written_model_equals_committed(written_model):
    assert written_model.read_text() == (ROOT / "cells" / "uvmon_inv_1" / "uvmon_inv_1.v").read_text()


# -Ttyp picks the typical delays, which silences the warning that iverilog gives otherwise.
@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_written_model_compiles(tmp_path, written_model, defines):
    command = ["iverilog", "-Wall", "-Ttyp", *defines, "-o", str(tmp_path / "model.vvp"), str(written_model)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout + result.stderr == ""
    assert (tmp_path / "model.vvp").is_file()
