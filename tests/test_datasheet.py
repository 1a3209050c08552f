import copy
import dataclasses
import itertools
import json
import math
import re
import xml.etree.ElementTree as ElementTree

import pytest

from uvmon import datasheet
from uvmon.corners import ROOT, read_corners, typical_corner
from uvmon.datasheet import (COMPARISON_FIELDS, DatasheetError, LOAD_FF, SLEW_PS, check_size, collect, main, markdown,
                             pages, pfet_models, read_comparison, read_size, significant)
from uvmon.liberty import read_library
from uvmon.models import model_lines, run_ngspice
from uvmon.svg import Axis, PlotError, Series, linear_axis, log_axis, plot

CASES = ROOT / "tests" / "cases" / "datasheet"
FIXTURE = CASES / "comparison_test_input.json"
BUILD = ROOT / "build" / "tests" / "datasheet"
LIBERTY = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
CELL, KIT = "uvmon_inv_1", "sky130_fd_sc_hd__inv_1"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
CORNERS = [TT, SS]

ROUNDING = 5.01e-3  # three significant digits
APART = 0.02  # least relative gap between fixture figures that a swap would exchange
THRESHOLD_TOLERANCE = 0.1e-3  # V, a fifth of the sweep step
SVG = "{http://www.w3.org/2000/svg}"

# what each row of the comparison table must hold, written here rather than taken from the generator
ROWS = {
    "FO4 delay, output rising (ps)": "fo4_rise_ps",
    "FO4 delay, output falling (ps)": "fo4_fall_ps",
    "FO4 delay, mean (ps)": "fo4_mean_ps",
    "Delay at 20 fF, output rising (ps)": "delay_rise_ps",
    "Delay at 20 fF, output falling (ps)": "delay_fall_ps",
    "Slew at 20 fF, output rising (ps)": "slew_rise_ps",
    "Slew at 20 fF, output falling (ps)": "slew_fall_ps",
    "Input capacitance (fF)": "input_cap_fF",
    "FO4 energy (fJ)": "fo4_energy_fJ",
    "Leakage, A low (pW)": "leakage_low_pW",
    "Leakage, A high (pW)": "leakage_high_pW",
}


def fixture_data():
    return json.loads(FIXTURE.read_text())


def close(shown, expected):
    return math.isclose(float(shown), expected, rel_tol=ROUNDING)


def tables(text, heading):
    """The Markdown tables of one section, each as a list of rows of cells."""
    lines = text.splitlines()
    start = lines.index(f"## {heading}") + 1
    end = next((number for number in range(start, len(lines)) if lines[number].startswith("## ")), len(lines))
    found, current = [], None
    for line in lines[start:end]:
        if line.startswith("|"):
            if current is None:
                current = []
                found.append(current)
            if not re.fullmatch(r"\|[-:|]+\|", line):
                current.append([cell.strip() for cell in line.strip("|").split("|")])
        else:
            current = None
    return found


def column(header, cell, corner):
    matches = [number for number, title in enumerate(header) if title == f"{cell} at {corner}"]
    assert len(matches) == 1, f"{len(matches)} columns of {cell} at {corner} in {header}"
    return matches[0]


@pytest.fixture(scope="module")
def sheet():
    return collect(CELL, FIXTURE, runs=BUILD / "runs")


@pytest.fixture(scope="module")
def page(sheet):
    return pages(sheet)[f"{CELL}.md"]


# THE FIXTURE

def test_fixture_tells_swaps_apart():
    cells = fixture_data()["cells"]
    for field in ROWS.values():
        values = [cells[name]["corners"][corner][field] for name in (CELL, KIT) for corner in CORNERS]
        for first, second in itertools.combinations(values, 2):
            assert abs(first - second) > APART * max(first, second), f"{field} holds {first} and {second}"
    for name, corner in itertools.product((CELL, KIT), CORNERS):
        figures = cells[name]["corners"][corner]
        for kind in ("fo4", "delay", "slew"):
            rise, fall = figures[f"{kind}_rise_ps"], figures[f"{kind}_fall_ps"]
            assert abs(rise - fall) > APART * max(rise, fall), f"{kind} of {name} at {corner}"


def test_fixture_fields_match_the_generator():
    assert sorted(ROWS.values()) == sorted(field for field, _ in COMPARISON_FIELDS)


# COMPARISON ON THE PAGE

def test_comparison_table_holds_the_fixture(page):
    cells = fixture_data()["cells"]
    header, *rows = tables(page, f"Comparison with {KIT}")[1]
    assert [row[0] for row in rows] == list(ROWS)
    for row in rows:
        field = ROWS[row[0]]
        for name, corner in itertools.product((CELL, KIT), CORNERS):
            expected = cells[name]["corners"][corner][field]
            shown = row[column(header, name, corner)]
            assert close(shown, expected), f"{row[0]} of {name} at {corner} shows {shown}, the fixture {expected}"


def test_size_table_holds_the_fixture(page):
    cells = fixture_data()["cells"]
    header, *rows = tables(page, f"Comparison with {KIT}")[0]
    assert header == ["Cell", "Width (sites)", "Area (um²)"]
    assert {row[0]: (int(row[1]), float(row[2])) for row in rows} == {
        name: (cells[name]["width_sites"], cells[name]["area_um2"]) for name in (CELL, KIT)}


def test_leakage_ratio_with_a_high(page):
    cells = fixture_data()["cells"]
    stated = re.findall(r"(\S+) times as much (?:as \S+ )?at (\S+) \((\S+) against (\S+) pW\)", page)
    assert [corner for _, corner, _, _ in stated] == CORNERS
    for ratio, corner, ours, kit in stated:
        ours_expected = cells[CELL]["corners"][corner]["leakage_high_pW"]
        kit_expected = cells[KIT]["corners"][corner]["leakage_high_pW"]
        assert close(ratio, ours_expected / kit_expected)
        assert close(ours, ours_expected) and close(kit, kit_expected)
    assert "standard-threshold sky130_fd_pr__pfet_01v8," in page
    assert "high-threshold sky130_fd_pr__pfet_01v8_hvt." in page


def test_slew_and_load_come_from_the_comparison(tmp_path, sheet):
    data = fixture_data()
    data["input_slew_ps"], data["fixed_load_fF"] = 65.0, 35.0
    path = tmp_path / "comparison.json"
    path.write_text(json.dumps(data))
    text = markdown(dataclasses.replace(sheet, comparison=read_comparison(path, CORNERS)))
    assert "from a 65 ps input slew" in text and "fixed load of 35 fF" in text
    assert "| Delay at 35 fF, output rising (ps) |" in text


def test_kit_leakage_of_zero_fails(sheet):
    kit = copy.deepcopy(sheet.kit)
    kit[SS]["leakage_high_pW"] = 1e-6
    assert "at ss_100C_1v60 (2357 against 0.00000100 pW)" in markdown(dataclasses.replace(sheet, kit=kit))
    kit[SS]["leakage_high_pW"] = 0.0
    with pytest.raises(DatasheetError, match=f"gives {KIT} no leakage with A high at {SS}"):
        markdown(dataclasses.replace(sheet, kit=kit))


def test_more_corners_than_colours_fails():
    datasheet.colours(datasheet.CORNER_COLOURS)
    with pytest.raises(DatasheetError, match="colours"):
        datasheet.colours(datasheet.CORNER_COLOURS + ("#000000",))


def test_page_names_its_commands_and_inputs(page):
    assert "`make datasheets`" in page and "`make liberty`" in page and "`make extract`" in page
    assert "tests/cases/datasheet/comparison_test_input.json, given in place of the output of `make comparison`" in page
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b|\b[0-9a-f]{7,40}\b", page)


# LIBERTY FIGURES ON THE PAGE

def test_timing_table_holds_the_liberty_figures(page):
    header, *rows = tables(page, "Timing and power")[0]
    assert header == ["Figure", TT, SS]
    shown = {row[0]: row[1:] for row in rows}
    for position, corner in enumerate(CORNERS):
        cell = read_library((LIBERTY / f"uvmon__{corner}.lib").read_text()).one("cell", CELL)
        output = cell.one("pin", "Y")
        arc = output.one("timing")
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            expected = arc.table(kind).at(SLEW_PS / 1e3, LOAD_FF / 1e3) * 1e3
            assert close(shown[f"{kind} (ps)"][position], expected), f"{kind} at {corner}"
        assert close(shown["max_capacitance of Y (fF)"][position], float(output.attribute("max_capacitance")) * 1e3)
        assert close(shown["cell_leakage_power (pW)"][position], float(cell.attribute("cell_leakage_power")) * 1e3)
        for group in cell.find("leakage_power"):
            label = f"leakage_power when {group.attribute('when')} (pW)"
            assert close(shown[label][position], float(group.attribute("value")) * 1e3), f"{label} at {corner}"


def test_liberty_corners_differ_where_the_page_shows_them(page):
    _, *rows = tables(page, "Timing and power")[0]
    for row in rows:
        if row[0].startswith(("cell_", "rise_", "fall_", "leakage")):
            assert row[1] != row[2], f"{row[0]} is the same at both corners, so a swap would pass"


def test_pin_table_holds_the_liberty_capacitance(page):
    header, *rows = tables(page, "Pins")[0]
    assert header == ["Pin", "Direction or supply", f"Capacitance at {TT} (fF)", f"Capacitance at {SS} (fF)"]
    for position, corner in enumerate(CORNERS, 2):
        cell = read_library((LIBERTY / f"uvmon__{corner}.lib").read_text()).one("cell", CELL)
        assert close(rows[0][position], float(cell.one("pin", "A").attribute("capacitance")) * 1e3)
    assert [row[:2] for row in rows] == [["A", "input"], ["Y", "output"], ["VPWR", "primary_power"],
                                        ["VGND", "primary_ground"], ["VPB", "nwell"], ["VNB", "pwell"]]


# SWITCHING THRESHOLD AGAINST THE BENCH

def bench_threshold(corner, folder):
    """V_M of uvmon_inv_1 from benches/vtc.sp, run with the corner's models rather than through signoff sim."""
    bench = (ROOT / "benches" / "vtc.sp").read_text().splitlines()
    deck = [bench[0], *model_lines(corner.process), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
            *(f'.include "{EXTRACTED / name}.spice"' for name in ("uvmon_inv_1", "uvmon_inv_4")), *bench[1:]]
    output = run_ngspice("\n".join(deck) + "\n", folder, tolerate=re.compile(r"_vm_error_pct = "))
    found = re.findall(r"^inv_1_vm\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    assert len(found) == 1, f"the bench printed {len(found)} values of inv_1_vm"
    return float(found[0])


def test_threshold_agrees_with_the_bench(sheet, page):
    corner = typical_corner(read_corners())
    ours = next(each for each in sheet.corners if each.corner == corner)
    expected = bench_threshold(corner, BUILD / "bench")
    assert abs(ours.threshold - expected) <= THRESHOLD_TOLERANCE, f"{ours.threshold} V against {expected} V"
    _, *rows = tables(page, "Timing and power")[0]
    shown = next(row for row in rows if row[0] == "Switching threshold (V)")
    assert abs(float(shown[1]) - ours.threshold) <= 0.5e-3


# REBUILD

def test_two_runs_give_the_same_bytes():
    first = datasheet.run([CELL], FIXTURE, LIBERTY, BUILD / "first", BUILD / "runs_first")
    second = datasheet.run([CELL], FIXTURE, LIBERTY, BUILD / "second", BUILD / "runs_second")
    assert [path.name for path in first] == [f"{CELL}.md", f"{CELL}_transfer.svg", f"{CELL}_delay.svg"]
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes(), f"{one.name} differs between runs"
    for path in first[1:]:
        ElementTree.fromstring(path.read_bytes())


# MISSING OR GARBLED COMPARISON

def write_changed(tmp_path, change):
    data = copy.deepcopy(fixture_data())
    change(data)
    path = tmp_path / "comparison.json"
    path.write_text(json.dumps(data))
    return path


def test_missing_comparison_fails_clearly(tmp_path, capsys):
    missing = tmp_path / "none.json"
    with pytest.raises(DatasheetError, match=r"comparison .*none\.json not found \(make comparison writes it\)"):
        collect(CELL, missing, runs=tmp_path / "runs")
    assert main([CELL, "--comparison", str(missing), "--out", str(tmp_path / "out")]) == 1
    assert "datasheet: comparison" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda data: data["cells"].pop(KIT), f"has no cell {KIT}"),
        (lambda data: data["cells"].pop(CELL), f"has no cell {CELL}"),
        (lambda data: data["pairs"].pop(0), f"pairs no kit cell with {CELL}"),
        (lambda data: data["cells"][KIT]["corners"][SS].pop("leakage_high_pW"),
         f"cell {KIT} at {SS} has no leakage_high_pW"),
        (lambda data: data["cells"][CELL]["corners"][TT].pop("fo4_fall_ps"), f"cell {CELL} at {TT} has no fo4_fall_ps"),
        (lambda data: data["cells"][CELL]["corners"].pop(SS), f"cell {CELL} has no corner {SS}"),
        (lambda data: data["cells"][KIT].pop("area_um2"), f"cell {KIT} has no area_um2"),
        (lambda data: data.pop("fixed_load_fF"), "has no fixed_load_fF"),
        (lambda data: data["corners"].remove(SS), f"without {SS}"),
    ],
)
def test_missing_cell_or_field_fails_clearly(tmp_path, change, message):
    with pytest.raises(DatasheetError, match=re.escape(message)):
        collect(CELL, write_changed(tmp_path, change), runs=tmp_path / "runs")


@pytest.mark.parametrize(
    "value, message",
    [("12.x", "'12.x', not a number"), (None, "None, not a number"), (True, "True, not a number"),
     ([1.0], "[1.0], not a number"), (-3.0, "-3.0, below zero")],
)
def test_garbled_figure_fails_clearly(tmp_path, value, message):
    def change(data):
        data["cells"][KIT]["corners"][TT]["delay_rise_ps"] = value
    with pytest.raises(DatasheetError, match=re.escape(f"delay_rise_ps of {KIT} at {TT} is {message}")):
        collect(CELL, write_changed(tmp_path, change), runs=tmp_path / "runs")


@pytest.mark.parametrize("text", ['{"input_slew_ps": NaN}', '{"input_slew_ps": 50.0, ', "[]", ""])
def test_garbled_file_fails_clearly(tmp_path, text):
    path = tmp_path / "comparison.json"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="garbled|not a JSON object"):
        read_comparison(path, CORNERS)


def test_garbled_width_fails_clearly(tmp_path):
    def change(data):
        data["cells"][KIT]["width_sites"] = 3.5
    with pytest.raises(DatasheetError, match="not a whole number of sites"):
        collect(CELL, write_changed(tmp_path, change), runs=tmp_path / "runs")


def test_comparison_of_another_layout_fails():
    comparison = read_comparison(FIXTURE, CORNERS)
    ours = comparison.figures(CELL, CORNERS)
    area = 1.38 * 2.72
    check_size(comparison, CELL, ours, 3, area + 0.9e-4)
    check_size(comparison, CELL, ours, 3, area - 0.9e-4)
    for sites, wrong in ((3, area + 1.1e-4), (3, area - 1.1e-4), (4, area), (2, area)):
        with pytest.raises(DatasheetError, match="the LEF"):
            check_size(comparison, CELL, ours, sites, wrong)


def test_missing_liberty_fails_clearly(tmp_path):
    with pytest.raises(DatasheetError, match=r"Liberty .* not found \(make liberty writes it\)"):
        collect(CELL, FIXTURE, liberty=tmp_path, runs=tmp_path / "runs")


# LEF AND NETLISTS

@pytest.mark.parametrize(
    "size, message",
    [("1.380 BY 2.720", None), ("1.400 BY 2.720", "not whole"), ("1.380 BY 2.700", "not whole"),
     ("0.000 BY 2.720", "SIZE of 0 by 2.72"), ("1.38x BY 2.72", "no readable SIZE")],
)
def test_size_from_the_lef(tmp_path, size, message):
    lef = tmp_path / "cell.lef"
    lef.write_text(f"MACRO cell\n  CLASS CORE ;\n  SIZE {size} ;\nEND cell\n")
    if message is None:
        assert read_size(lef, "cell") == (3, 1.38, 2.72)
    else:
        with pytest.raises(DatasheetError, match=message):
            read_size(lef, "cell")


def test_missing_lef_or_macro_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        read_size(tmp_path / "none.lef", "cell")
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO other\n  SIZE 1.380 BY 2.720 ;\nEND other\n")
    with pytest.raises(DatasheetError, match="missing"):
        read_size(lef, "cell")


def test_pfet_models(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt one A Y VPWR VGND\nX0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1\n.ends\n"
                       ".subckt two A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1\n.ends\n")
    assert pfet_models(netlist, "one") == ["sky130_fd_pr__pfet_01v8_hvt"]
    with pytest.raises(DatasheetError, match="has no pfet"):
        pfet_models(netlist, "two")
    with pytest.raises(DatasheetError, match="no subcircuit three"):
        pfet_models(netlist, "three")


def test_description_needs_a_title_line(tmp_path):
    schematic = tmp_path / "cell.cdl"
    schematic.write_text("* cell: symmetric inverter, one unit stage\n.SUBCKT cell A Y\n.ENDS cell\n")
    assert datasheet.description(schematic, "cell") == "Symmetric inverter, one unit stage."
    schematic.write_text(".SUBCKT cell A Y\n.ENDS cell\n")
    with pytest.raises(DatasheetError, match="does not begin with"):
        datasheet.description(schematic, "cell")


@pytest.mark.parametrize("value, text", [(75.94, "75.9"), (128.01, "128"), (2356.75, "2357"), (0.0584408, "0.0584"),
                                         (99.96, "100.0"), (0.0, "0")])
def test_significant_digits(value, text):
    assert significant(value) == text


# SVG WRITER

def frame_and_points(text):
    root = ElementTree.fromstring(text)
    frame = [element for element in root.iter(f"{SVG}rect") if element.get("class") == "frame"]
    assert len(frame) == 1
    left, top = float(frame[0].get("x")), float(frame[0].get("y"))
    right, bottom = left + float(frame[0].get("width")), top + float(frame[0].get("height"))
    series = [[tuple(float(value) for value in pair.split(",")) for pair in element.get("points").split()]
              for element in root.iter(f"{SVG}polyline")]
    return (left, top, right, bottom), series


@pytest.mark.parametrize("x_high, y_high", [(10.0, 1000.0), (1000.0, 10.0)])
def test_points_land_on_their_axes(x_high, y_high):
    x_axis = Axis("x", 0.0, x_high, [0.0, x_high])
    y_axis = Axis("y", 0.0, y_high, [0.0, y_high])
    data = [(0.0, 0.0), (x_high, y_high), (0.25 * x_high, 0.75 * y_high), (0.5 * x_high, 0.1 * y_high)]
    text = plot("case", x_axis, y_axis, [Series("one", data, "#000000")])
    (left, top, right, bottom), series = frame_and_points(text)
    assert len(series) == 1
    for (x, y), (page_x, page_y) in zip(data, series[0]):
        assert page_x == pytest.approx(left + (right - left) * x / x_high, abs=0.006)
        assert page_y == pytest.approx(bottom - (bottom - top) * y / y_high, abs=0.006)


def test_log_axis_places_a_decade_midway():
    x_axis = Axis("load", 1.0, 100.0, [1.0, 10.0, 100.0], log=True)
    y_axis = Axis("delay", 0.0, 4.0, [0.0, 4.0])
    text = plot("case", x_axis, y_axis, [Series("one", [(10.0, 1.0)], "#000000")])
    (left, top, right, bottom), series = frame_and_points(text)
    assert series[0][0][0] == pytest.approx((left + right) / 2, abs=0.006)
    assert series[0][0][1] == pytest.approx(bottom - (bottom - top) / 4, abs=0.006)


@pytest.mark.parametrize("point", [(10.0 + 1e-6, 5.0), (5.0, 20.0 + 1e-5), (-1e-6, 5.0), (5.0, -1e-5)])
def test_point_just_past_an_axis_is_refused(point):
    x_axis, y_axis = Axis("x", 0.0, 10.0, [0.0]), Axis("y", 0.0, 20.0, [0.0])
    plot("case", x_axis, y_axis, [Series("one", [(10.0, 20.0), (0.0, 0.0)], "#000000")])
    with pytest.raises(PlotError, match="outside axis"):
        plot("case", x_axis, y_axis, [Series("one", [point], "#000000")])


@pytest.mark.parametrize("values", [[1.0, math.nan], [1.0, "2"], [], [3.0, 3.0]])
def test_garbled_axis_values_are_refused(values):
    with pytest.raises(PlotError):
        linear_axis("x", values)
    with pytest.raises(PlotError):
        log_axis("x", values)


def test_log_axis_needs_positive_values():
    with pytest.raises(PlotError, match="not above zero"):
        log_axis("x", [0.0, 1.0])
    with pytest.raises(PlotError, match="not above zero"):
        Axis("x", 0.0, 1.0, [], log=True)


def test_plot_without_series_or_points_is_refused():
    x_axis, y_axis = Axis("x", 0.0, 1.0, []), Axis("y", 0.0, 1.0, [])
    with pytest.raises(PlotError, match="no series"):
        plot("case", x_axis, y_axis, [])
    with pytest.raises(PlotError, match="no points"):
        plot("case", x_axis, y_axis, [Series("one", [], "#000000")])


def test_axes_round_outwards():
    linear = linear_axis("V", [0.0, 1.8])
    assert (linear.low, linear.high, linear.ticks) == (0.0, 2.0, [0.0, 0.5, 1.0, 1.5, 2.0])
    log = log_axis("fF", [0.5, 180.0])
    assert (log.low, log.high) == (0.5, 200.0)
    assert log.ticks == [0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0]


def test_labels_are_escaped_and_well_formed():
    x_axis, y_axis = Axis("a < b & c", 0.0, 1.0, [0.0]), Axis('"y"', 0.0, 1.0, [0.0])
    text = plot("<title>", x_axis, y_axis, [Series("p & q", [(0.5, 0.5)], "#000000")])
    root = ElementTree.fromstring(text)
    assert [element.text for element in root.iter(f"{SVG}title")] == ["<title>", "p & q"]
