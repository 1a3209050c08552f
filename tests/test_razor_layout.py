import runpy
from pathlib import Path

import gdstk
import pytest

from uvmon import cell, placer
from uvmon.schematic import read_cdl
from uvmon.tech import Rules

ROOT = Path(__file__).resolve().parent.parent
NAME = "uvmon_razordff_1"
FOLDER = ROOT / "cells" / NAME
MET1 = (68, 20)
MCON = (67, 44)


@pytest.fixture(scope="module")
def built(razor_build):
    return razor_build


def test_razor_flop_is_built(built):
    width, out = built
    assert (out / "gds" / f"{NAME}.gds").is_file()
    lef = (out / "lef" / f"{NAME}.lef").read_text()
    assert f"SIZE {width / 1000:.3f} BY 2.720 ;" in lef
    assert "PIN CLK" in lef and "USE CLOCK ;" in lef


def test_razor_lef_is_committed(built):
    _, out = built
    assert (out / "lef" / f"{NAME}.lef").read_text() == (FOLDER / f"{NAME}.lef").read_text(), \
        "committed LEF is stale: run make views"


@pytest.mark.xfail(strict=True, reason="the order that routes is 131 half-steps, 62 sites; the 60-site orders "
                                        "tried leave h and hkp in conflict where h's contacts wall the shadow latch")
def test_razor_flop_fits_sixty_sites(built):
    width, _ = built
    assert width <= 60 * Rules().nm("site_width")


def test_razor_clocks_are_spines(built):
    _, out = built
    top = gdstk.read_gds(str(out / "gds" / f"{NAME}.gds")).top_level()[0]
    rules = Rules()
    tracks = {850, 1530}
    trunks = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == MET1
              and round((polygon.bounding_box()[0][1] + polygon.bounding_box()[1][1]) * 500) in tracks
              and polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0] > 10]
    assert len(trunks) == 2, "one long met1 trunk a clock"
    assert all(round((box[1][1] - box[0][1]) * 1000) == rules.nm("m1.1") for box in (t.bounding_box() for t in trunks))


def test_razor_order_places_every_device():
    schematic = read_cdl(FOLDER / f"{NAME}.cdl", NAME)
    recipe = runpy.run_path(str(FOLDER / f"{NAME}.py"))
    kinds = cell.device_kinds(Rules(), schematic)
    columns = placer.place(schematic, recipe["ORDER"], kinds.get)
    placed = {device.name for column in columns for device in (column.nmos, column.pmos) if device}
    assert placed == {transistor.name for transistor in schematic.transistors}
    assert not any(column.split for column in columns)
