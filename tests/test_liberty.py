import itertools
import tomllib
from pathlib import Path

import pytest

from uvmon.characterise import Arc, CellData, InputPin, OutputPin
from uvmon.corners import Corner
from uvmon.liberty import Function, LibertyError, Table, arcs, read_library, write_library

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "uvmon__tt_025C_1v80.lib"
GRIDS = ROOT / "uvmon" / "grids.toml"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def truth_table(function):
    names = function.inputs
    return [function.value(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


def expected_table(rule, count):
    return [rule(*bits) for bits in itertools.product((0, 1), repeat=count)]


# FUNCTIONS

@pytest.mark.parametrize("text, rule, count", [
    ("A|B&C", lambda a, b, c: a | (b & c), 3),
    ("A&B|C", lambda a, b, c: (a & b) | c, 3),
    ("!A^B", lambda a, b: (1 - a) ^ b, 2),
    ("A^B&C", lambda a, b, c: a ^ (b & c), 3),
    ("A|B^C", lambda a, b, c: a | (b ^ c), 3),
    ("!A&B", lambda a, b: (1 - a) & b, 2),
], ids=["and_over_or", "and_over_or_left", "not_over_xor", "and_over_xor", "xor_over_or", "not_over_and"])
def test_precedence(text, rule, count):
    assert truth_table(Function(text)) == expected_table(rule, count)


@pytest.mark.parametrize("text, rule, count", [
    ("(A|B)&C", lambda a, b, c: (a | b) & c, 3),
    ("!(A^B)", lambda a, b: 1 - (a ^ b), 2),
    ("A&(B|!(C&A))", lambda a, b, c: a & (b | (1 - (c & a))), 3),
], ids=["or_in_and", "not_of_xor", "nested"])
def test_parentheses(text, rule, count):
    assert truth_table(Function(text)) == expected_table(rule, count)


@pytest.mark.parametrize("text", ["A&", "(A", "A$B", "A B", "A)", "&A", "!", "()", ""])
def test_garbled_function_raises(text):
    with pytest.raises(LibertyError):
        Function(text)


ROUND_TRIPS = ["!A", "A&B", "A|B&C", "!(A&B)|C", "(A|B)&!C", "A^B^C", "!A^B", "A&!S|B&S", "!0|A"]


@pytest.mark.parametrize("text", ROUND_TRIPS)
def test_liberty_round_trip(text):
    function = Function(text)
    again = Function(function.liberty())
    assert again.inputs == function.inputs
    assert truth_table(again) == truth_table(function)


@pytest.mark.parametrize("text", ROUND_TRIPS)
def test_verilog_round_trip(text):
    function = Function(text)
    again = Function(function.verilog().replace("~", "!").replace("1'b", ""))
    assert again.inputs == function.inputs
    assert truth_table(again) == truth_table(function)


def test_rendered_forms():
    assert Function("!(A&B)|C").verilog() == "~(A & B) | C"
    assert Function("A|B&C").verilog() == "A | (B & C)"
    assert Function("A|B&C").liberty() == "(A|(B&C))"
    assert Function("!A").liberty() == "(!A)"


@pytest.mark.parametrize("text, pin, states, sense", [
    ("!A", "A", [{}], "negative_unate"),
    ("A&B", "A", [{"B": 1}], "positive_unate"),
    ("!(A|B)", "B", [{"A": 0}], "negative_unate"),
    ("A^B", "A", [{"B": 0}, {"B": 1}], "non_unate"),
    ("A&!S|B&S", "A", [{"B": 0, "S": 0}, {"B": 1, "S": 0}], "positive_unate"),
    ("A&!S|B&S", "S", [{"A": 1, "B": 0}, {"A": 0, "B": 1}], "non_unate"),
], ids=["inverter", "and", "nor", "xor", "mux_data", "mux_select"])
def test_arcs_sense_and_side_states(text, pin, states, sense):
    assert arcs(Function(text), pin) == (states, sense)


# READER

def test_committed_library_is_read():
    library = read_library(COMMITTED.read_text())
    assert library.kind == "library" and library.arguments == ["uvmon__tt_025C_1v80"]
    cell = library.one("cell", "uvmon_inv_1")

    pin = cell.one("pin", "A")
    assert pin.attribute("direction") == "input"
    capacitance = float(pin.attribute("capacitance"))
    rise, fall = float(pin.attribute("rise_capacitance")), float(pin.attribute("fall_capacitance"))
    assert capacitance > 0
    assert capacitance == pytest.approx((rise + fall) / 2, abs=1e-10)

    output = cell.one("pin", "Y")
    assert output.attribute("function") == "(!A)"
    grid = tomllib.loads(GRIDS.read_text())
    table = output.one("timing").table("cell_rise")
    assert table.slews == grid["slew_ns"]
    assert table.loads == grid["load_pf"]
    assert len(table.values) == 7 and all(len(row) == 7 for row in table.values)


GARBLED = {
    "unclosed_group": 'library ("x") {\n    cell ("a") {\n        area : 1.0;\n    }\n',
    "no_semicolon_before_close": 'library ("x") {\n    cell ("a") {\n        area : 1.0\n    }\n}\n',
    "no_semicolon_before_attribute":
        'library ("x") {\n    cell ("a") {\n        area : 1.0\n        cell_leakage_power : 0.5;\n    }\n}\n',
    "stray_close": 'library ("x") {\n    cell ("a") {\n        area : 1.0;\n    }\n}\n}\n',
    "stray_close_inside": 'library ("x") {\n    }\n    cell ("a") {\n    }\n}\n',
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_library_raises(text):
    with pytest.raises(LibertyError):
        read_library(text)


# WRITER TO READER

def test_written_library_reads_back_the_same_numbers():
    slews, loads = [0.01, 0.12], [0.0005, 0.0095]
    tables = {kind: Table(slews, loads, [[0.0172671 + number, 0.0651596], [0.1234567891, 2.5 + number]])
              for number, kind in enumerate(KINDS)}
    output = OutputPin("Y", Function("!A"), loads[-1], 2.5, [Arc("A", "negative_unate", tables)])
    cell = CellData("uvmon_inv_1", 3.7536, [("!A", 0.0000584408), ("A", 0.0001234)],
                    [InputPin("A", 0.0025509667, 0.0025503167, slews[-1])], [output], slews[-1])
    text = write_library("uvmon__tt_025C_1v80", Corner("tt_025C_1v80", "tt", 1.8, 25.0), [cell], "round trip")

    read = read_library(text).one("cell", "uvmon_inv_1")
    timing = read.one("pin", "Y").one("timing")
    power = read.one("pin", "Y").one("internal_power")
    for kind in KINDS:
        group = timing if kind in KINDS[:4] else power
        assert group.table(kind) == tables[kind], kind
    assert float(read.attribute("cell_leakage_power")) == 0.0001234
    assert float(read.one("pin", "A").attribute("rise_capacitance")) == 0.0025509667
