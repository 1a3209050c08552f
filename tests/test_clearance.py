from pathlib import Path

import gdstk
import pytest

from uvmon import cell
from uvmon.clearance import ClearanceError, hvtp_faults
from uvmon.tech import RULES_FILE, Rules

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rules():
    return Rules()


def built(tmp_path, name, table=None):
    cell.build(ROOT / "cells" / name, tmp_path / "gds", tmp_path / "lef", table)
    return tmp_path / "gds" / f"{name}.gds"


@pytest.mark.parametrize("name", ["uvmon_inv_1", "uvmon_inv_4"])
def test_cells_keep_pfets_clear_of_hvtp(tmp_path, rules, name):
    assert hvtp_faults(rules, built(tmp_path, name)) == []


def test_razor_flop_keeps_pfets_clear_of_hvtp(rules, razor_build):
    _, out = razor_build
    assert hvtp_faults(rules, out / "gds" / "uvmon_razordff_1.gds") == []


def test_pfets_one_step_too_close_are_caught(tmp_path, rules):
    table = tmp_path / "rules.toml"
    table.write_text(RULES_FILE.read_text().replace('"hvtp.4" = 0.18', '"hvtp.4" = 0.175'))
    faults = hvtp_faults(rules, built(tmp_path, "uvmon_inv_1", table))
    assert any("0.175 um from hvtp" in fault for fault in faults)


def test_missing_band_is_caught(tmp_path, rules):
    path = built(tmp_path, "uvmon_inv_1")
    library = gdstk.read_gds(str(path))
    top = library.top_level()[0]
    top.remove(*[polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (78, 44)])
    library.write_gds(str(path))
    assert any("not one band" in fault for fault in hvtp_faults(rules, path))


def test_missing_layout_fails(tmp_path, rules):
    with pytest.raises(ClearanceError, match="cannot read"):
        hvtp_faults(rules, tmp_path / "none.gds")
