import functools
import json
import math
import re
import subprocess
import tomllib

import pytest

from uvmon.compare import (
    DOCUMENT, FIGURES, LABELS, RESULT, SETTINGS, ComparisonError, Netlist, Opinion, devices, document,
    expected_measures, extract, figures, fo4_from_liberty, gate_area, liberty_cell, measure_names, missed,
    output_wiring, read_liberty, read_measures, read_netlist, read_result, read_settings, read_size, ratio,
    run, second_opinions, significant, simulate, sites, state_leakage, deck, within)
from uvmon.corners import ROOT, corner_named, read_corners
from uvmon.liberty import read_library
from uvmon.models import model_lines, run_ngspice

CASES = ROOT / "tests" / "cases" / "compare"
BUILD = ROOT / "build" / "tests" / "compare"
TYPICAL, SLOW = "tt_025C_1v80", "ss_100C_1v60"
PAIRS = [["uvmon_inv_1", "sky130_fd_sc_hd__inv_1"], ["uvmon_inv_4", "sky130_fd_sc_hd__inv_4"]]
CELL_KEYS = {"area_um2", "width_sites", "corners"}


@functools.cache
def settings():
    return read_settings()


@functools.cache
def corners():
    return read_corners()


@functools.cache
def result():
    return read_result()


@functools.cache
def opinions():
    return second_opinions(result(), settings(), corners())


def typical():
    return corner_named(corners(), TYPICAL)


# RESULT FILE OF MAKE COMPARISON

def test_result_has_the_agreed_schema():
    text = json.loads(RESULT.read_text())
    assert set(text) == {"input_slew_ps", "fixed_load_fF", "corners", "pairs", "cells"}
    assert text["input_slew_ps"] == settings().bench["input_slew_ps"] == 50.0
    assert text["fixed_load_fF"] == settings().bench["fixed_load_fF"]
    assert text["corners"] == [TYPICAL, SLOW]
    assert text["pairs"] == PAIRS
    assert set(text["cells"]) == {name for pair in PAIRS for name in pair}
    for name, cell in text["cells"].items():
        assert set(cell) == CELL_KEYS, name
        assert isinstance(cell["width_sites"], int)
        assert set(cell["corners"]) == {TYPICAL, SLOW}, name
        for corner, values in cell["corners"].items():
            assert set(values) == set(FIGURES), f"{name} {corner}"


def test_result_keeps_its_significant_digits():
    digits = settings().bench["significant_digits"]
    for name, cell in result()["cells"].items():
        assert round(cell["area_um2"], 6) == cell["area_um2"]
        for values in cell["corners"].values():
            for figure, value in values.items():
                assert significant(value, digits) == value, f"{name} {figure} {value}"


def test_note_is_written_from_the_result():
    assert DOCUMENT.read_text() == document(result(), settings(), corners(), opinions())


# make comparison rewrites the note before the tests run, so a committed note that is out of
# date shows as a change in the work tree.
def test_committed_note_is_current():
    diff = subprocess.run(["git", "diff", "--stat", "--", str(DOCUMENT)], cwd=ROOT, capture_output=True, text=True)
    assert diff.returncode == 0, diff.stderr
    assert not diff.stdout, f"{DOCUMENT} differs from the committed note; commit the rebuilt one\n{diff.stdout}"


# SECOND OPINIONS

KINDS = set(FIGURES) | {"area_um2", "width_sites"}


def test_every_kind_of_figure_has_a_second_opinion():
    checked = {opinion.kind for opinion in opinions()}
    assert checked == KINDS, f"unchecked: {sorted(KINDS - checked)}"
    for name in settings().ours:
        assert {opinion.kind for opinion in opinions() if opinion.cell == name} == KINDS, name


def test_rise_and_fall_are_checked_apart_at_both_corners():
    for name in settings().ours:
        for corner in (TYPICAL, SLOW):
            kinds = {opinion.kind for opinion in opinions() if opinion.cell == name and opinion.corner == corner}
            assert {"delay_rise_ps", "delay_fall_ps", "slew_rise_ps", "slew_fall_ps", "fo4_rise_ps",
                    "fo4_fall_ps", "leakage_low_pW", "leakage_high_pW"} <= kinds, f"{name} {corner}"


def describe(opinion, band):
    return (f"{opinion.kind} of {opinion.cell} at {opinion.corner or 'every corner'}: bench {opinion.figure:.4g}, "
            f"{opinion.source} {opinion.reference:.4g} {opinion.unit}, ratio {opinion.ratio:.4f} outside {band}")


@pytest.mark.parametrize("band", ["own_timing", "kit_timing", "own_capacitance", "kit_capacitance", "gate_area",
                                  "fo4", "energy", "own_leakage", "kit_leakage", "area"])
def test_second_opinion_lies_in_its_band(band):
    limits = settings().bands[band]
    chosen = [opinion for opinion in opinions() if opinion.band == band]
    assert chosen, f"no second opinion uses band {band}"
    outside = [describe(opinion, limits) for opinion in chosen
               if not missed(opinion, settings()) and not within(opinion.ratio, limits)]
    assert not outside, "\n".join(outside)


def listed_misses():
    table = tomllib.loads(SETTINGS.read_text())
    return [(entry["cell"], entry["corner"], figure, entry["reason"])
            for entry in table.get("miss", []) for figure in entry["figures"]]


@pytest.mark.parametrize("cell, corner, kind, reason", [
    pytest.param(*miss, marks=pytest.mark.xfail(strict=True, reason=miss[3]), id=f"{miss[0]}-{miss[1]}-{miss[2]}")
    for miss in listed_misses()])
def test_listed_miss(cell, corner, kind, reason):
    found = [opinion for opinion in opinions()
             if opinion.cell == cell and opinion.corner == corner and opinion.kind == kind]
    assert found, f"no second opinion on {kind} of {cell} at {corner}"
    for opinion in found:
        limits = settings().bands[opinion.band]
        assert within(opinion.ratio, limits), describe(opinion, limits)


def test_kit_leakage_with_a_high_is_the_off_current_of_its_pfet():
    # The kit's inv_1 pulls up with one pfet_01v8_hvt of 1 um, which is off with A high and
    # carries nearly all of the cell's leakage, so the bench must give VDD times its off current.
    corner = typical()
    deck = "\n".join([
        "Off current of a lone pfet_01v8_hvt, W = 1 um, L = 0.15 um",
        *model_lines(corner.process),
        f".temp {corner.temp:g}",
        ".option gmin=1e-15",
        f"Vpwr vpwr 0 {corner.vdd:g}",
        "Xpull 0 vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        ".control", "set num_threads=1", "op", "print -i(Vpwr)", ".endc", ".end", ""])
    printed = run_ngspice(deck, BUILD / "off_current")
    current = float(re.search(r"-i\(vpwr\) = (\S+)", printed).group(1))
    bench = result()["cells"]["sky130_fd_sc_hd__inv_1"]["corners"][TYPICAL]["leakage_high_pW"]
    assert bench == pytest.approx(current * corner.vdd * 1e12, rel=0.05)


# A check that pairs each rise with its own reference must fail if the bench swapped rise and
# fall. Each of these pairs is swapped in turn, and some cell and corner must then leave the band.
@pytest.mark.parametrize("rise, fall", [("delay_rise_ps", "delay_fall_ps"), ("slew_rise_ps", "slew_fall_ps"),
                                        ("fo4_rise_ps", "fo4_fall_ps"), ("leakage_high_pW", "leakage_low_pW")])
def test_swapped_edges_would_leave_the_band(rise, fall):
    for name in settings().ours:
        caught = []
        for corner in (TYPICAL, SLOW):
            found = {opinion.kind: opinion for opinion in opinions()
                     if opinion.cell == name and opinion.corner == corner and opinion.kind in (rise, fall)}
            limits = settings().bands[found[rise].band]
            caught += [not within(found[rise].figure / found[fall].reference, limits),
                       not within(found[fall].figure / found[rise].reference, limits)]
        assert any(caught), f"a swap of {rise} and {fall} of {name} would pass"


def test_energy_band_catches_a_factor_of_two():
    limits = settings().bands["energy"]
    for opinion in (opinion for opinion in opinions() if opinion.kind == "fo4_energy_fJ"):
        assert not within(opinion.ratio * 2, limits) and not within(opinion.ratio / 2, limits)


def test_bench_agrees_with_our_liberty_at_a_table_point():
    point = settings().table_point
    name, slew_index, load_index = point["cell"], point["slew_index"], point["load_index"]
    library = read_library((ROOT / "build" / "lib" / f"uvmon__{TYPICAL}.lib").read_text())
    timing = library.one("cell", name).one("pin", "Y").one("timing")
    slew, load = timing.table("cell_rise").slews[slew_index], timing.table("cell_rise").loads[load_index]
    bench = dict(settings().bench, input_slew_ps=slew * 1000, fixed_load_fF=load * 1000)
    netlist = read_netlist(ROOT / "build" / "extracted", name)
    simulated = simulate([netlist], typical(), bench, BUILD / "table_point")[name]

    pairs = {"delay_rise_ps": "cell_rise", "delay_fall_ps": "cell_fall", "slew_rise_ps": "rise_transition",
             "slew_fall_ps": "fall_transition"}
    committed = {key: timing.table(kind).values[slew_index][load_index] * 1000 for key, kind in pairs.items()}
    for key in pairs:
        assert simulated[key] == pytest.approx(committed[key], rel=point["tolerance"]), (
            f"{key} at {slew:g} ns and {load:g} pF: bench {simulated[key]:.3f} ps, Liberty {committed[key]:.3f} ps")

    # rise and fall differ by more than the tolerance here, so a swap would fail above
    for rise, fall in (("delay_rise_ps", "delay_fall_ps"), ("slew_rise_ps", "slew_fall_ps")):
        assert abs(committed[rise] / committed[fall] - 1) > 2 * point["tolerance"]


# MEASURES

def canned(name):
    return (CASES / name).read_text()


def test_canned_log_gives_every_measure():
    values = read_measures(canned("inv_1.log"), expected_measures(["uvmon_inv_1"]))
    assert values["fo4_rise_uvmon_inv_1"] == pytest.approx(9.67623e-11)
    assert values["charge_rise_uvmon_inv_1"] < 0 < values["charge_fall_uvmon_inv_1"]


@pytest.mark.parametrize("log, message", [
    ("failed.log", r"measure fo4_rise_uvmon_inv_1 \(FO4 rise delay\) failed in ngspice"),
    ("missing.log", r"measure charge_rise_uvmon_inv_1 \(input charge on the rising edge\) is missing"),
    ("garbled.log", r"measure delay_fall_uvmon_inv_1 \(fixed-load fall delay\) printed '8\.2\.0E-11', not a number"),
])
def test_bad_measure_is_an_error_that_names_it(log, message):
    with pytest.raises(ComparisonError, match=message):
        read_measures(canned(log), expected_measures(["uvmon_inv_1"]))


def test_measure_printed_twice_is_an_error():
    log = canned("inv_1.log") + "m leakage_low_uvmon_inv_1 = 1e-12\n"
    with pytest.raises(ComparisonError, match="leakage_low_uvmon_inv_1 .* printed twice"):
        read_measures(log, expected_measures(["uvmon_inv_1"]))


def test_measure_that_is_not_finite_is_an_error():
    log = re.sub(r"^m slew_rise_uvmon_inv_1 = .*$", "m slew_rise_uvmon_inv_1 = nan", canned("inv_1.log"), flags=re.M)
    with pytest.raises(ComparisonError, match="slew_rise_uvmon_inv_1 .* not a finite number"):
        read_measures(log, expected_measures(["uvmon_inv_1"]))


def canned_values():
    return read_measures(canned("inv_1.log"), expected_measures(["uvmon_inv_1"]))


def test_figures_of_the_canned_log():
    values = figures("uvmon_inv_1", canned_values(), typical(), settings().bench)
    assert values["fo4_mean_ps"] == pytest.approx((values["fo4_rise_ps"] + values["fo4_fall_ps"]) / 2)
    assert values["fo4_rise_ps"] == pytest.approx(96.7623)
    assert values["delay_fall_ps"] == pytest.approx(82.0014)
    assert values["input_cap_fF"] > 0 and values["fo4_energy_fJ"] > 0
    assert values["leakage_high_pW"] > 1000 * values["leakage_low_pW"]


# 1% of 1.8 V is 18 mV
@pytest.mark.parametrize("kind, value, passes", [
    ("fo4_low", 0.0179, True), ("fo4_low", 0.0181, False),
    ("fo4_high", 1.8 - 0.0179, True), ("fo4_high", 1.8 - 0.0181, False),
    ("fixed_low", -0.0181, False), ("fixed_high", 1.8181, False),
])
def test_output_must_settle_within_its_limit(kind, value, passes):
    values = canned_values()
    values[measure_names("uvmon_inv_1")[kind]] = value
    if passes:
        figures("uvmon_inv_1", values, typical(), settings().bench)
    else:
        with pytest.raises(ComparisonError, match=f"{kind}_uvmon_inv_1 .* not within 1% of"):
            figures("uvmon_inv_1", values, typical(), settings().bench)


@pytest.mark.parametrize("kind, value, message", [
    ("charge_rise", 0.0, "input charge on the rising edge"),
    ("charge_fall", -1e-16, "input charge on the falling edge"),
    ("leakage_low", 0.0, "supply current with A low"),
    ("leakage_high", -1e-12, "supply current with A high"),
    ("fo4_charge", 0.0, "FO4 supply charge"),
    ("delay_rise", 0.0, "fixed-load rise delay"),
    ("fo4_fall", 1e-9, "FO4 fall delay"),
])
def test_zero_or_impossible_measure_is_an_error(kind, value, message):
    values = canned_values()
    values[measure_names("uvmon_inv_1")[kind]] = value
    with pytest.raises(ComparisonError, match=f"{kind}_uvmon_inv_1 \\({message}\\)"):
        figures("uvmon_inv_1", values, typical(), settings().bench)


def test_deck_names_edges_by_the_output():
    netlist = read_netlist(CASES / "extracted", "uvmon_inv_1")
    text = deck([netlist], typical(), settings().bench)
    assert text.splitlines()[0].startswith("Comparison of uvmon cells")
    assert re.search(r"^meas tran fo4_rise_uvmon_inv_1 trig v\(input_uvmon_inv_1\) .* fall=1 "
                     r"targ v\(output_uvmon_inv_1\) .* rise=1$", text, re.M)
    assert re.search(r"^meas tran delay_fall_uvmon_inv_1 trig v\(fixed_input_uvmon_inv_1\) .* rise=1 "
                     r"targ v\(fixed_output_uvmon_inv_1\) .* fall=1$", text, re.M)
    assert re.search(r"^meas tran slew_rise_uvmon_inv_1 trig v\(fixed_output_uvmon_inv_1\) val=0.36 .* "
                     r"targ v\(fixed_output_uvmon_inv_1\) val=1.44 .*rise=1$", text, re.M)
    assert ".option method=gear" in text and "set num_threads=1" in text
    assert text.index("option gmin=1e-15") < text.index("\nop\n")

    # the stage under test alone is on its own supply, and each node it drives has the fanout
    assert re.findall(r"^Xfo4_uvmon_inv_1 .*$", text, re.M) == [
        "Xfo4_uvmon_inv_1 input_uvmon_inv_1 0 0 fo4_supply_uvmon_inv_1 fo4_supply_uvmon_inv_1 output_uvmon_inv_1 "
        "uvmon_inv_1"]
    assert text.count(" fo4_supply_uvmon_inv_1 fo4_supply_uvmon_inv_1 ") == 1
    for node in ("input_uvmon_inv_1", "output_uvmon_inv_1", "first_uvmon_inv_1", "load1_uvmon_inv_1"):
        assert len(re.findall(rf"^X\S+ {node} ", text, re.M)) == 4, node


# NETLISTS, NOKIT AND LEF

def test_missing_netlist_is_an_error_that_names_it():
    with pytest.raises(ComparisonError, match=r"extracted netlist .*sky130_fd_sc_hd__inv_1\.spice .* not found"):
        read_netlist(CASES / "extracted", "sky130_fd_sc_hd__inv_1")


def test_netlist_with_other_ports_or_name_is_an_error():
    with pytest.raises(ComparisonError, match="three_ports has ports A VGND Y"):
        read_netlist(CASES / "extracted", "three_ports")
    with pytest.raises(ComparisonError, match="has no subcircuit other_name"):
        read_netlist(CASES / "extracted", "other_name")


def test_extraction_of_nokit_fails_naming_it():
    with pytest.raises(ComparisonError, match="signoff extract nokit exited 1: .*nokit"):
        extract(["nokit"])


def test_run_with_nokit_as_counterpart_stops_at_extraction(tmp_path):
    paired = read_settings(CASES / "settings" / "nokit_pair.toml")
    with pytest.raises(ComparisonError, match="nokit"):
        run(paired, extracted=tmp_path, runs=tmp_path)
    assert not list(tmp_path.iterdir())


def test_nokit_in_the_kit_files_is_an_error():
    with pytest.raises(ComparisonError, match="cell nokit is missing from the LEF"):
        read_size(settings().kit_lef, "nokit")
    with pytest.raises(ComparisonError, match="schematic .* has no subcircuit nokit"):
        gate_area(settings().kit_cdl, "nokit")
    path = CASES / "fo4.lib"
    with pytest.raises(ComparisonError, match="has 0 cells named nokit"):
        liberty_cell(read_liberty(path), "nokit", path)


def test_kit_lef_gives_the_kit_inverters():
    assert read_size(settings().kit_lef, "sky130_fd_sc_hd__inv_1") == (1.38, 2.72)
    assert read_size(settings().kit_lef, "sky130_fd_sc_hd__inv_4") == (2.3, 2.72)


@pytest.mark.parametrize("name, message", [
    ("past_a_site", "1.381 um wide, not a whole number of 0.46 um sites"),
    ("no_size", "has no readable SIZE"),
    ("garbled_size", "has no readable SIZE"),
])
def test_bad_size_is_an_error(name, message):
    with pytest.raises(ComparisonError, match=message):
        width, _ = read_size(CASES / "cells.lef", name)
        sites(width, 0.46, name)


def test_whole_sites_are_counted():
    width, height = read_size(CASES / "cells.lef", "three_sites")
    assert (sites(width, 0.46, "three_sites"), height) == (3, 2.72)


def test_missing_lef_is_an_error():
    with pytest.raises(ComparisonError, match="LEF .*absent.lef not found"):
        read_size(CASES / "absent.lef", "three_sites")


# SETTINGS AND RESULT FILE

@pytest.mark.parametrize("name, message", [
    ("garbled.toml", "is garbled"),
    ("zero_load.toml", r"\[bench\] fixed_load_fF must be a positive number"),
    ("fanout_fraction.toml", r"\[bench\] fanout must be a whole number"),
    ("reversed_band.toml", "band energy must be two rising positive numbers"),
    ("miss_nokit.toml", "the miss of nokit names an unknown cell"),
    ("table_point_nokit.toml", r"\[table_point\] needs one of our cells"),
    ("absent.toml", "not found"),
])
def test_bad_settings_are_an_error(name, message):
    with pytest.raises(ComparisonError, match=message):
        read_settings(CASES / "settings" / name)


def test_small_result_is_read():
    assert read_result(CASES / "result.json")["pairs"] == [PAIRS[0]]


@pytest.mark.parametrize("name, message", [
    ("result_zero.json", "sky130_fd_sc_hd__inv_1 tt_025C_1v80 leakage_high_pW is 0.0, not a positive number"),
    ("result_missing.json", "lacks 'fo4_energy_fJ'"),
    ("result_garbled.json", "is garbled"),
    ("absent.json", "not found .make comparison writes it"),
])
def test_bad_result_is_an_error(name, message):
    with pytest.raises(ComparisonError, match=message):
        read_result(CASES / name)


@pytest.mark.parametrize("value, digits, rounded", [(123.456, 4, 123.5), (0.000123449, 4, 0.0001234),
                                                     (9427.4, 4, 9427.0), (3.7536, 4, 3.754)])
def test_significant_digits(value, digits, rounded):
    assert significant(value, digits) == rounded


def test_significant_digits_refuse_a_number_that_is_not_finite():
    with pytest.raises(ComparisonError, match="not finite"):
        significant(math.inf, 4)


# RATIOS AND PICKS

def test_ratio_in_both_orders():
    assert ratio(2.0, 1.0) == 2.0
    assert ratio(1.0, 2.0) == 0.5


@pytest.mark.parametrize("ours, kit", [(1.0, 0.0), (1.0, -1.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_ratio_without_a_meaning_is_an_error(ours, kit):
    with pytest.raises(ComparisonError, match="no ratio"):
        ratio(ours, kit)


@pytest.mark.parametrize("value, inside", [(0.97, True), (1.03, True), (0.9699, False), (1.0301, False)])
def test_band_edges(value, inside):
    assert within(value, (0.97, 1.03)) is inside


# rises_slowly has transitions of 60 ps rising and 20 ps falling, falls_slowly the reverse.
# Delays are 0.1 ns (rise) or 0.2 ns (fall) plus the input slew, so the pick of slew shows.
@pytest.mark.parametrize("name, rise, fall", [("rises_slowly", 0.12, 0.26), ("falls_slowly", 0.16, 0.22)])
def test_fo4_takes_the_output_rise_from_a_falling_input(name, rise, fall):
    path = CASES / "fo4.lib"
    cell = liberty_cell(read_liberty(path), name, path)
    delays = fo4_from_liberty(cell, 4 * 0.002e-12)
    assert delays == pytest.approx((rise * 1e-9, fall * 1e-9))


def test_leakage_is_picked_by_state():
    path = CASES / "fo4.lib"
    library = read_liberty(path)
    cell = liberty_cell(library, "rises_slowly", path)
    assert state_leakage(cell, "A") == pytest.approx(0.5e-9)
    assert state_leakage(cell, "!A") == pytest.approx(0.002e-9)
    with pytest.raises(ComparisonError, match="has 0 leakage values when !A"):
        state_leakage(liberty_cell(library, "falls_slowly", path), "!A")


def test_missing_liberty_is_an_error():
    with pytest.raises(ComparisonError, match="Liberty .*absent.lib not found"):
        read_liberty(CASES / "absent.lib")


def test_miss_is_picked_by_cell_corner_and_figure():
    miss = settings().misses[0]
    opinion = Opinion(miss.figures[0], miss.cell, miss.corner, 1.0, 1.0, "ps", "", "kit_timing")
    assert missed(opinion, settings()) is miss
    for change in ({"cell": "uvmon_inv_1"}, {"corner": SLOW}, {"kind": "delay_fall_ps"}):
        other = Opinion(**{**opinion.__dict__, **change})
        assert missed(other, settings()) is None, change


# HAND CALCULATIONS

def test_gate_area_counts_fingers_and_continued_lines():
    assert gate_area(CASES / "cells.cdl", "four_fingers") == pytest.approx(4 * (1.0 + 0.65) * 0.15 * 1e-12)


def test_gate_area_needs_a_gate_and_a_width():
    with pytest.raises(ComparisonError, match="no_gate_on_a has no gate on A"):
        gate_area(CASES / "cells.cdl", "no_gate_on_a")
    with pytest.raises(ComparisonError, match="device MMIN1 of no_width has no numeric w and l"):
        gate_area(CASES / "cells.cdl", "no_width")


def test_output_wiring_counts_a_to_y_twice():
    netlist = read_netlist(CASES / "extracted", "uvmon_inv_1")
    assert output_wiring(netlist) == pytest.approx(2 * 7e-17 + 4e-17 + 5e-17)


def test_garbled_capacitor_is_an_error():
    netlist = Netlist("garbled_capacitor", CASES / "extracted" / "garbled_capacitor.spice", [])
    with pytest.raises(ComparisonError, match="capacitor Cw1 has no readable value"):
        output_wiring(netlist)


def test_devices_on_a_are_summed_by_model():
    netlist = read_netlist(CASES / "extracted", "uvmon_inv_1")
    assert devices(netlist) == pytest.approx({"sky130_fd_pr__nfet_01v8": 0.42, "sky130_fd_pr__pfet_01v8": 1.19})


def test_every_figure_has_a_label():
    assert set(LABELS) == set(FIGURES) | {"area_um2", "width_sites"}
