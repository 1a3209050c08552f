import re
from pathlib import Path

import pytest

from uvmon import antenna, cell
from uvmon.antenna import AntennaError
from uvmon.devices import Drawing
from uvmon.tech import Rules

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
FIGURE = re.compile(r"^    (ANTENNAGATEAREA|ANTENNADIFFAREA) (\d+\.\d{6}) ;$")


@pytest.fixture(scope="module")
def rules():
    return Rules()


def antennas(lef_text):
    """{(pin, keyword): area in um^2} of a LEF macro."""
    found, pin = {}, None
    for line in lef_text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["END"] and words[1:] == [pin]:
            pin = None
        elif "ANTENNA" in line:
            match = FIGURE.match(line)
            assert match and pin, f"unreadable antenna line {line!r}"
            found[pin, match[1]] = float(match[2])
    return found


def schematic_devices(name):
    """(drain, gate, source, w, l) of each transistor, read straight from the CDL."""
    devices = []
    for line in (ROOT / "cells" / name / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            sizes = dict(word.split("=") for word in words[6:])
            devices.append((words[1], words[2], words[3], float(sizes["w"]), float(sizes["l"])))
    return devices


def built_lef(tmp_path, name):
    cell.build(ROOT / "cells" / name, tmp_path / "gds", tmp_path / "lef")
    return (tmp_path / "lef" / f"{name}.lef").read_text()


# SCHEMATIC AND RULE TABLE
def test_inv_1_gate_area_is_the_schematic_w_times_l(tmp_path):
    expected = sum(w * l for _, gate, _, w, l in schematic_devices("uvmon_inv_1") if gate == "A")
    found = antennas(built_lef(tmp_path, "uvmon_inv_1"))
    assert set(found) == {("A", "ANTENNAGATEAREA"), ("Y", "ANTENNADIFFAREA")}
    assert found["A", "ANTENNAGATEAREA"] == pytest.approx(expected, abs=5e-7)


def test_inv_1_drain_area_is_w_times_the_drawn_drain_length(tmp_path, rules):
    # The count takes W from the schematic and the drain lengths from the rule table, and
    # none of the drawn geometry. The nfet's drain ends the n row: gate to licon (licon.11),
    # the licon (licon.3) and the diffusion past it (licon.5a). The two pfets share one drain
    # between their gates, which is licon.11, licon.3 and licon.11 long and counted once.
    nfet = [w for drain, _, source, w, _ in schematic_devices("uvmon_inv_1") if drain == "Y" and source == "VGND"]
    pfets = [w for drain, _, source, w, _ in schematic_devices("uvmon_inv_1") if drain == "Y" and source == "VPWR"]
    assert len(nfet) == 1 and len(pfets) == 2 and pfets[0] == pfets[1]
    end_drain = rules.um("licon.11") + rules.um("licon.3") + rules.um("licon.5a")
    shared_drain = 2 * rules.um("licon.11") + rules.um("licon.3")
    expected = nfet[0] * end_drain + pfets[0] * shared_drain
    found = antennas(built_lef(tmp_path, "uvmon_inv_1"))["Y", "ANTENNADIFFAREA"]
    assert found == pytest.approx(expected, abs=5e-7)


# MAGIC
def magic_areas(name):
    """Gate area on A and drain and source area on Y in Magic's extraction, in um^2."""
    netlist = EXTRACTED / f"{name}.spice"
    assert netlist.is_file(), f"{netlist} is missing (make extract writes it)"
    gate = diffusion = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        sizes = dict(word.split("=") for word in words[6:])
        drain, gate_net, source = words[1:4]
        gate += float(sizes["w"]) * float(sizes["l"]) if gate_net == "A" else 0
        diffusion += float(sizes["ad"]) * (drain == "Y") + float(sizes["as"]) * (source == "Y")
    return gate, diffusion


@pytest.mark.parametrize("name", ["uvmon_inv_1", "uvmon_inv_4"])
def test_committed_antennas_agree_with_magic(name):
    gate, diffusion = magic_areas(name)
    found = antennas((ROOT / "cells" / name / f"{name}.lef").read_text())
    assert found["A", "ANTENNAGATEAREA"] == pytest.approx(gate, abs=1e-5)
    assert found["Y", "ANTENNADIFFAREA"] == pytest.approx(diffusion, abs=1e-5)


# DRAWINGS
def row(contacts):
    """One diffusion strip (0 to 1000 nm) under a gate at 400 to 550 nm, with licons given as (x, net)."""
    drawing = Drawing()
    drawing.add("diff.drawing", 0, 0, 1000, 420)
    drawing.add("poly.drawing", 400, -130, 550, 550, "G")
    for x, net in contacts:
        drawing.add("licon1.drawing", x, 120, x + 170, 290, net)
    return drawing


def test_islands_take_the_net_of_their_licons():
    drawing = row([(100, "S"), (700, "D")])
    assert antenna.diffusion_areas(drawing) == {"S": 400 * 420, "D": 450 * 420}


def test_island_without_licon_has_no_net():
    assert antenna.diffusion_areas(row([(100, "S")])) == {"S": 400 * 420}


def test_island_joining_two_nets_is_refused():
    with pytest.raises(AntennaError, match=r"joins nets \['D', 'S'\]"):
        antenna.diffusion_areas(row([(30, "S"), (220, "D")]))


def test_overlapping_poly_counts_once():
    drawing = row([])
    drawing.add("poly.drawing", 380, 100, 570, 300, "G")
    drawing.add("poly.drawing", 0, 500, 1000, 600, "G")
    assert antenna.gate_area(drawing, "G") == 150 * 420 + 2 * 20 * 200


def test_pins_without_gate_or_diffusion_are_refused():
    drawing = row([(100, "VGND"), (700, "Y")])
    assert cell.antenna_lines(drawing, ["G"], ["Y"]) == {
        "G": ["    ANTENNAGATEAREA 0.063000 ;"], "Y": ["    ANTENNADIFFAREA 0.189000 ;"]}
    with pytest.raises(cell.BuildError, match="output Z has no diffusion"):
        cell.antenna_lines(drawing, ["G"], ["Z"])
    with pytest.raises(cell.BuildError, match="input H has no gate area"):
        cell.antenna_lines(drawing, ["H"], ["Y"])
