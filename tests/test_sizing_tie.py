import math
import re
from pathlib import Path

import pytest

from uvmon import sizing
from uvmon.corners import read_corners, typical_corner
from uvmon.frame import pfet_finger_limit
from uvmon.schematic import read_cdl
from uvmon.sizing import DOCUMENT, FINGERS
from uvmon.tech import Rules

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["Finger (um)", "Width", "Corner", "VDD (V)", "Temp (C)", "V_M (V)", "V_M - VDD/2 (% of VDD)"]
UNITS = {"uvmon_inv_1": 1, "uvmon_inv_4": 4}


class TableError(Exception):
    """The results table of the sizing note cannot be read."""


# READING THE SIZING NOTE
def split_row(line, spans):
    """Cells of one table line, cut at the columns of the border line."""
    for (_, end), (start, _) in zip(spans, spans[1:]):
        if line[end:start].strip():
            raise TableError(f"text between columns: {line!r}")
    if len(line) > spans[-1][1] and line[spans[-1][1]:].strip():
        raise TableError(f"text past the last column: {line!r}")
    return [line[start:end].strip() for start, end in spans]


def drawn_finger_nm(text, corner):
    """Pfet finger width in nm of the 'drawn' row at corner, from the Results section."""
    lines = text.splitlines()
    try:
        start = lines.index("Results") + 2
    except ValueError:
        raise TableError("no Results section") from None
    if lines[start - 1:start] != ["-" * len("Results")]:
        raise TableError("Results is not a section heading")
    borders = [number for number in range(start, len(lines)) if re.fullmatch(r"=+( +=+)*", lines[number])]
    if len(borders) != 3 or borders[1] != borders[0] + 2:
        raise TableError(f"the Results section has {len(borders)} table borders, not one table of three")
    border = lines[borders[0]]
    if lines[borders[1]] != border or lines[borders[2]] != border:
        raise TableError("the table borders do not match")
    spans = [match.span() for match in re.finditer("=+", border)]
    if split_row(lines[borders[0] + 1], spans) != HEADER:
        raise TableError(f"table header is {lines[borders[0] + 1]!r}")

    found = []
    for line in lines[borders[1] + 1:borders[2]]:
        cells = split_row(line, spans)
        if not all(cells):
            raise TableError(f"empty cell in {line!r}")
        if cells[1] == "drawn" and cells[2] == corner:
            found.append(cells[0])
    if len(found) != 1:
        raise TableError(f"{len(found)} drawn rows at {corner}, not one")
    if not re.fullmatch(r"\d+\.\d{3}", found[0]):
        raise TableError(f"drawn finger width {found[0]!r} is not a width in um")
    return int(found[0].replace(".", ""))


# CHECKING A SCHEMATIC
def tie_problems(schematic, units, drawn_nm, rules):
    """Every way the schematic departs from the sizing result and the rule table."""
    expected = {"nfet_01v8": (rules.min_width("nfet_01v8"), units),
                "pfet_01v8": (drawn_nm, units * FINGERS)}
    length = rules.nm("gate_length")
    problems = []
    for transistor in schematic.transistors:
        if transistor.model not in expected:
            problems.append(f"{transistor.name} is a {transistor.model}")
            continue
        width = expected[transistor.model][0]
        if not math.isclose(transistor.width * 1000, width, rel_tol=0, abs_tol=1e-6):
            problems.append(f"{transistor.name} is {transistor.width} um wide, not {width / 1000} um")
        if not math.isclose(transistor.length * 1000, length, rel_tol=0, abs_tol=1e-6):
            problems.append(f"{transistor.name} is {transistor.length} um long, not {length / 1000} um")
    for model, (_, count) in expected.items():
        found = sum(transistor.model == model for transistor in schematic.transistors)
        if found != count:
            problems.append(f"{found} {model} fingers, not {count}")
    return problems


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def corner():
    return typical_corner(read_corners()).name


# CELLS AGAINST THE SIZING
@pytest.mark.parametrize("name", sorted(UNITS))
def test_inverter_matches_sizing(rules, corner, name):
    drawn = drawn_finger_nm(DOCUMENT.read_text(), corner)
    schematic = read_cdl(ROOT / "cells" / name / f"{name}.cdl", name)
    assert tie_problems(schematic, UNITS[name], drawn, rules) == []


# THE CHECKS THEMSELVES
@pytest.fixture(scope="module")
def note(rules):
    """A sizing note from the writer of doc/sizing.rst, whose chosen width is over the tallest finger."""
    corners = read_corners()
    drawn = pfet_finger_limit(rules)
    chosen = drawn + 5 * rules.grid
    thresholds = {item.name: {chosen: item.vdd / 2, drawn: item.vdd / 2} for item in corners}
    return sizing.document(sizing.Sizing(chosen / 1000, chosen, drawn, thresholds), corners, rules)


def drawn_line(text, corner):
    lines = [line for line in text.splitlines() if re.search(rf" drawn +{re.escape(corner)} ", line)]
    assert len(lines) == 1
    return lines[0]


def test_sizing_note_is_read(rules, note, corner):
    assert drawn_finger_nm(note, corner) == pfet_finger_limit(rules)


@pytest.mark.parametrize("damage", [
    lambda text, line, corner: text[:text.index("Results")],
    lambda text, line, corner: text.replace(line, line.replace(corner, corner[:-1] + "O")),
    lambda text, line, corner: text.replace(line, re.sub(r"^\S+", "0.59x", line)),
    lambda text, line, corner: text.replace(line, line.replace(" drawn ", "drawn  ")),
    lambda text, line, corner: text.replace(line, f"{line}\n{line}"),
    lambda text, line, corner: text.replace("Finger (um)  Width ", "Finger (um)  Use   "),
    lambda text, line, corner: "\n".join(row for row in text.splitlines() if not row.startswith("=")),
], ids=["no table", "corner renamed", "garbled width", "shifted cell", "two drawn rows", "header changed",
        "no borders"])
def test_damaged_sizing_note_fails(note, corner, damage):
    damaged = damage(note, drawn_line(note, corner), corner)
    assert damaged != note
    with pytest.raises(TableError):
        drawn_finger_nm(damaged, corner)


def test_wide_nfet_is_caught(tmp_path, rules, corner):
    source = ROOT / "cells" / "uvmon_inv_1" / "uvmon_inv_1.cdl"
    text = source.read_text()
    assert text.count("nfet_01v8 m=1 w=0.42 ") == 1
    patched = tmp_path / "uvmon_inv_1.cdl"
    patched.write_text(text.replace("nfet_01v8 m=1 w=0.42 ", "nfet_01v8 m=1 w=0.425 "))
    schematic = read_cdl(patched, "uvmon_inv_1")
    drawn = drawn_finger_nm(DOCUMENT.read_text(), corner)
    assert tie_problems(schematic, 1, drawn, rules) == ["MN0 is 0.425 um wide, not 0.42 um"]


def test_resized_pfet_is_caught(rules, corner):
    schematic = read_cdl(ROOT / "cells" / "uvmon_inv_1" / "uvmon_inv_1.cdl", "uvmon_inv_1")
    drawn = drawn_finger_nm(DOCUMENT.read_text(), corner) + rules.grid
    problems = tie_problems(schematic, 1, drawn, rules)
    assert problems == [f"{name} is {schematic.transistor(name).width} um wide, not {drawn / 1000} um"
                        for name in ("MP0", "MP1")]
