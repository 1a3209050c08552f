import runpy
import shutil
from pathlib import Path

import pytest

from uvmon import cell, placer
from uvmon.schematic import read_cdl
from uvmon.tech import Rules

ROOT = Path(__file__).resolve().parent.parent
NAME = "uvmon_razordff_1"


@pytest.mark.xfail(strict=True, raises=cell.BuildError,
                   reason="the router does not yet finish the Razor flop: clkn, clkp and hb still cross "
                          "other nets after its last negotiation pass")
def test_razor_placement_routes(tmp_path, monkeypatch):
    folder = tmp_path / NAME
    folder.mkdir()
    shutil.copy(ROOT / "cells" / NAME / f"{NAME}.cdl", folder)
    shutil.copy(ROOT / "tests" / "cases" / "generator" / "razor" / f"{NAME}.py", folder)

    # One width only: extra sites do not add horizontal tracks, and each costs a full negotiation.
    monkeypatch.setattr(cell, "MAX_EXTRA_SITES", 0)
    cell.build(folder, tmp_path / "gds", tmp_path / "lef")
    assert (tmp_path / "gds" / f"{NAME}.gds").is_file()


def test_razor_order_places_every_device():
    schematic = read_cdl(ROOT / "cells" / NAME / f"{NAME}.cdl", NAME)
    recipe = runpy.run_path(str(ROOT / "tests" / "cases" / "generator" / "razor" / f"{NAME}.py"))
    kinds = cell.device_kinds(Rules(), schematic)
    columns = placer.place(schematic, recipe["ORDER"], kinds.get)
    placed = {device.name for column in columns for device in (column.nmos, column.pmos) if device}
    assert placed == {transistor.name for transistor in schematic.transistors}
    assert not any(column.split for column in columns)
