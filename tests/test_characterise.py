import math
import re
from pathlib import Path

import pytest

from uvmon import characterise
from uvmon.characterise import (
    GRIDS, NS, PF, TOLERATED, Arc, Cell, CharacterisationError, OutputPin, assemble, deck, expected_measures,
    largest_transition, load_cell, plan, read_area, read_functions, read_grid, read_measures, run, slowest,
    worst_leakage)
from uvmon.corners import Corner, CornerError, corner_named, read_corners
from uvmon.liberty import Function, LibertyError, Table, read_library
from uvmon.models import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
BAD = CASES / "bad"
SMALL = CASES / "small.toml"
SHORT_WINDOW = CASES / "short_window.toml"
CANNED_LOG = CASES / "small_inv_1.ngspice"
TYPICAL = "tt_025C_1v80"


def typical():
    return corner_named(read_corners(), TYPICAL)


def run_into(tmp_path, cells, grids, **options):
    return run(cells, [TYPICAL], output=tmp_path / "lib", runs=tmp_path / "runs", grids=grids, **options)


def libraries(tmp_path):
    return sorted((tmp_path / "lib").glob("*.lib"))


def made_up_values(cell, transients, vdd):
    """Results that would pass assemble, each measure larger than those of the transients before it."""
    values = {}
    for position, transient in enumerate(transients):
        size = 1 + position / 10
        for edge, (_, _, rises) in zip("ab", transient.edges):
            key = edge + transient.key
            values |= {"d" + key: size * 1e-11, "t" + key: size * 2e-11, "e" + key: -size * 1e-15,
                       "q" + key: (-size if edge == "a" else size) * 3e-15, "v" + key: vdd if rises else 0.0}
    for name in expected_measures(cell, transients):
        values.setdefault(name, 1e-12)
    return values


# RESULT READER

FAILED_ECHO = (" meas tran dbya_0_0 trig v(a) val=0.9 td=1.106667e-09 fall=1 "
               "targ v(y) val=0.9 td=1.106667e-09 rise=1 failed!")


def measure_failed(log):
    log = re.sub(r"^dbya_0_0 .*$", FAILED_ECHO, log, flags=re.M)
    return re.sub(r"^m dbya_0_0 = .*$", "m dbya_0_0 = ", log, flags=re.M)


def measure_missing(log):
    return re.sub(r"^m dbya_0_0 = .*\n", "", log, flags=re.M)


def number_garbled(log):
    return re.sub(r"^m dbya_0_0 = .*$", "m dbya_0_0 = 1.2.3E-11", log, flags=re.M)


def use_canned_log(monkeypatch, log):
    def fake_ngspice(text, folder, tolerate=None):
        assert 'echo "m dbya_0_0 = $&dbya_0_0"' in text
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(log)
        return log
    monkeypatch.setattr(characterise, "run_ngspice", fake_ngspice)


def test_canned_log_as_recorded_writes_liberty(tmp_path, monkeypatch):
    use_canned_log(monkeypatch, CANNED_LOG.read_text())
    _, written = run_into(tmp_path, ["uvmon_inv_1"], SMALL)
    timing = read_library(written[0].read_text()).one("cell", "uvmon_inv_1").one("pin", "Y").one("timing")
    assert timing.table("cell_fall").values[0][0] == pytest.approx(0.0172671)
    assert timing.table("cell_rise").values[0][0] == pytest.approx(0.0147312)


@pytest.mark.parametrize("edit, message", [
    (measure_failed, r"measure dbya_0_0 \(delay from input to output.*\) failed in ngspice"),
    (measure_missing, r"measure dbya_0_0 \(.*\) is missing from the ngspice output"),
    (number_garbled, r"measure dbya_0_0 \(.*\) printed .1\.2\.3E-11., not a number"),
], ids=["failed", "missing", "garbled"])
def test_bad_result_raises_and_writes_no_liberty(tmp_path, monkeypatch, edit, message):
    log = edit(CANNED_LOG.read_text())
    assert log != CANNED_LOG.read_text()
    use_canned_log(monkeypatch, log)
    with pytest.raises(CharacterisationError, match=message):
        run_into(tmp_path, ["uvmon_inv_1"], SMALL)
    assert not (tmp_path / "lib").exists()


def test_output_that_never_crosses_names_the_measure(tmp_path):
    cell = load_cell("uvmon_inv_1")
    grid = read_grid("uvmon_inv_1", SHORT_WINDOW)
    transients = plan(cell, grid)
    run_ngspice(deck(cell, grid, typical(), transients), tmp_path, tolerate=TOLERATED)
    log = (tmp_path / "run.log").read_text()
    with pytest.raises(CharacterisationError, match="did not cross a threshold") as error:
        read_measures(log, expected_measures(cell, transients))
    name = re.search(r"measure (\w+) \(.*\) failed in ngspice", str(error.value))
    assert name and name.group(1)[0] in "dt"
    assert re.search(rf"^ meas tran {name.group(1)} .* failed!$", log, re.M)


def test_run_with_short_window_writes_no_liberty(tmp_path):
    with pytest.raises(CharacterisationError, match="did not cross a threshold"):
        run_into(tmp_path, ["uvmon_inv_1"], SHORT_WINDOW)
    assert libraries(tmp_path) == []


# TABLE ENDS

TABLE = Table([0.01, 0.1, 1.0], [0.001, 0.01], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])


@pytest.mark.parametrize("slew, load", [
    (math.nextafter(0.01, 0), 0.005),
    (math.nextafter(1.0, 2), 0.005),
    (0.5, math.nextafter(0.001, 0)),
    (0.5, math.nextafter(0.01, 1)),
], ids=["slew_low", "slew_high", "load_low", "load_high"])
def test_point_just_past_grid_end_is_refused(slew, load):
    with pytest.raises(LibertyError, match="outside the table"):
        TABLE.at(slew, load)


@pytest.mark.parametrize("slew, load, value", [
    (0.01, 0.001, 1.0), (0.01, 0.01, 2.0), (1.0, 0.001, 5.0), (1.0, 0.01, 6.0), (0.1, 0.0055, 3.5),
])
def test_point_on_grid_end_is_accepted(slew, load, value):
    assert TABLE.at(slew, load) == pytest.approx(value, abs=1e-12)


def test_table_of_one_slew_interpolates_over_load():
    table = Table([0.05], [0.001, 0.01], [[1.0, 2.0]])
    assert table.at(0.05, 0.0055) == pytest.approx(1.5, abs=1e-12)


# WORST AND LARGEST PICKS

def test_worst_leakage_either_order():
    states = [("A", 2.0), ("!A", 1.0)]
    assert worst_leakage(states) == worst_leakage(states[::-1]) == 2.0


def test_slowest_either_order():
    assert slowest([0.3, 0.1]) == slowest([0.1, 0.3]) == 0.3


def output_with_transitions(name, rise, fall):
    def table(largest):
        return Table([0.01, 0.1], [0.001, 0.01], [[largest / 4, largest / 2], [largest / 2, largest]])
    tables = {"rise_transition": table(rise), "fall_transition": table(fall)}
    return OutputPin(name, Function("!A"), 0.01, 0.0, [Arc("A", "negative_unate", tables)])


def test_largest_transition_either_order():
    outputs = [output_with_transitions("Y", 0.2, 0.7), output_with_transitions("Z", 0.5, 0.3)]
    assert largest_transition(outputs) == largest_transition(outputs[::-1]) == 0.7


@pytest.mark.parametrize("pick", [worst_leakage, slowest, largest_transition])
def test_empty_list_raises(pick):
    with pytest.raises(CharacterisationError):
        pick([])


def test_side_state_picks_either_order():
    cell = Cell("xor", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], Path("xor.spice"), {"Y": Function("A^B")}, 1.0)
    grid = read_grid("uvmon_inv_1", SMALL)
    corner = Corner(TYPICAL, "tt", 1.8, 25.0)
    transients = plan(cell, grid)
    values = made_up_values(cell, transients, corner.vdd)

    forward = assemble(cell, grid, corner, transients, values)
    backward = assemble(cell, grid, corner, transients[::-1], values)
    assert forward == backward

    # Y rises when A rises with B low (edge a) or falls with B high (edge b)
    cell_rise = forward.outputs[0].arcs[0].tables["cell_rise"]
    assert cell_rise.values[0][0] == pytest.approx(max(values["daya0_0_0"], values["dbya1_0_0"]) / NS)

    slew, load = grid.capacitance_point
    pin = forward.inputs[0]
    rise_charges = [-values[f"qaya{side}_{slew}_{load}"] for side in "01"]
    fall_charges = [values[f"qbya{side}_{slew}_{load}"] for side in "01"]
    assert pin.rise_capacitance == pytest.approx(max(rise_charges) / corner.vdd / PF)
    assert pin.fall_capacitance == pytest.approx(max(fall_charges) / corner.vdd / PF)


# CLEAR FAILURES

def test_missing_extracted_netlist(tmp_path):
    with pytest.raises(CharacterisationError, match=r"extracted netlist .*uvmon_inv_1\.spice not found"):
        load_cell("uvmon_inv_1", extracted=tmp_path)


def test_unknown_corner(tmp_path):
    with pytest.raises(CornerError, match="unknown corner nokit_025C_1v80"):
        run(["uvmon_inv_1"], ["nokit_025C_1v80"], output=tmp_path / "lib", runs=tmp_path / "runs", grids=SMALL)
    assert libraries(tmp_path) == []


def test_cell_missing_from_lef():
    with pytest.raises(CharacterisationError, match="cell uvmon_inv_1 is missing from the LEF"):
        read_area(BAD / "other_cell.lef", "uvmon_inv_1")


def test_recipe_without_function():
    with pytest.raises(CharacterisationError, match="has no FUNCTION"):
        read_functions(BAD / "no_function.py")


@pytest.mark.parametrize("grid_file, cell, message", [
    (SMALL, "weak_pfet", "gives no drive for weak_pfet"),
    (BAD / "garbled.toml", "uvmon_inv_1", "is garbled"),
    (BAD / "falling_slews.toml", "uvmon_inv_1", "slew_ns must be two or more rising"),
    (BAD / "drive_not_table.toml", "uvmon_inv_1", "drive"),
], ids=["no_drive", "garbled", "falling_slews", "drive_not_table"])
def test_bad_grid_file(grid_file, cell, message):
    with pytest.raises(CharacterisationError, match=message):
        read_grid(cell, grid_file)


def test_input_that_never_switches_the_output():
    corner = Corner(TYPICAL, "tt", 1.8, 25.0)
    grid = read_grid("uvmon_inv_1", SMALL)
    with pytest.raises(CharacterisationError, match="input B never switches output Y"):
        cell = load_cell("stuck", CASES, CASES / "stuck")
        transients = plan(cell, grid)
        assemble(cell, grid, corner, transients, made_up_values(cell, transients, corner.vdd))


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_output_just_outside_its_rail_is_refused(share, settled):
    cell = Cell("inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], Path("inv.spice"), {"Y": Function("!A")}, 1.0)
    grid = read_grid("uvmon_inv_1", SMALL)
    corner = Corner(TYPICAL, "tt", 1.8, 25.0)
    transients = plan(cell, grid)
    values = made_up_values(cell, transients, corner.vdd)
    values["vb" + transients[0].key] = corner.vdd * (1 - share)
    if settled:
        assemble(cell, grid, corner, transients, values)
    else:
        with pytest.raises(CharacterisationError, match="not within 1% of 1.8 V"):
            assemble(cell, grid, corner, transients, values)


def test_crossing_after_its_half_is_refused():
    cell = Cell("inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], Path("inv.spice"), {"Y": Function("!A")}, 1.0)
    grid = read_grid("uvmon_inv_1", SMALL)
    corner = Corner(TYPICAL, "tt", 1.8, 25.0)
    transients = plan(cell, grid)
    values = made_up_values(cell, transients, corner.vdd)
    assemble(cell, grid, corner, transients, values)

    late = transients[0]
    values["da" + late.key] = late.half * 1.001
    with pytest.raises(CharacterisationError, match=f"measure da{late.key} .* ends after its half"):
        assemble(cell, grid, corner, transients, values)


# SWAPPED EDGES

@pytest.fixture(scope="module")
def swapped_edge_timing(tmp_path_factory):
    """weak_pfet characterised on the library's own grid, beside the committed uvmon_inv_1."""
    folder = tmp_path_factory.mktemp("swapped_edges")
    grids = folder / "grids.toml"
    text = GRIDS.read_text()
    assert text.count("[drive]\n") == 1
    grids.write_text(text.replace("[drive]\n", "[drive]\nweak_pfet = 1\n"))
    _, (weak,) = run(["weak_pfet"], [TYPICAL], output=folder / "weak", runs=folder / "runs", grids=grids,
                     extracted=CASES / "weak_pfet", cells_folder=CASES)
    unit = ROOT / "lib" / f"uvmon__{TYPICAL}.lib"
    return {name: read_library(path.read_text()).one("cell", name).one("pin", "Y").one("timing")
            for name, path in (("weak_pfet", weak), ("uvmon_inv_1", unit))}


def pairs(timing, upper, lower):
    high, low = timing.table(upper).values, timing.table(lower).values
    assert len(high) == 7 and all(len(row) == 7 for row in high)
    return [(high[i][j], low[i][j]) for i in range(len(high)) for j in range(len(high[0]))]


# At a 1.5 ns input ramp into the smallest load, cell_fall of weak_pfet is slightly negative
# and its transitions are set mostly by the ramp, so the transition bound there is 1.2 times.
def test_weak_pfet_rises_slower_than_it_falls(swapped_edge_timing):
    timing = swapped_edge_timing["weak_pfet"]
    delays = pairs(timing, "cell_rise", "cell_fall")
    transitions = pairs(timing, "rise_transition", "fall_transition")
    assert all(rise > 1.5 * fall for rise, fall in delays), delays
    assert all(rise > 1.2 * fall for rise, fall in transitions), transitions
    assert sorted(rise / fall for rise, fall in transitions)[len(transitions) // 2] > 2


def test_unit_inverter_rises_and_falls_alike(swapped_edge_timing):
    timing = swapped_edge_timing["uvmon_inv_1"]
    for upper, lower in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        table = pairs(timing, upper, lower)
        assert all(abs(rise / fall - 1) < 0.3 for rise, fall in table), table
