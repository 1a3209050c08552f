import csv
import subprocess

import pytest

from uvmon.corners import CONFIG, ROOT, read_corners, typical_corner
from uvmon.sizing import search
from uvmon.tech import Rules
from uvmon.vtc import error_percent

SIM_VALUES = ROOT / "build" / "signoff" / "uvmon.sim.vtc" / "spec" / "values.csv"
BUILD = ROOT / "build" / "tests" / "crosscheck"
ROW = "inv_1_vm"
TOLERANCE = 0.5  # % of VDD
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class FigureError(Exception):
    """A sign-off figure is garbled or cannot be told apart from others."""


def figure_from_values(path, row, corner):
    """Figure of a row at a corner in signoff sim's table, on the extracted netlist, or None."""
    if not path.is_file():
        return None
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != VALUES_HEADER:
        raise FigureError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    if any(len(line) != len(VALUES_HEADER) for line in table[1:]):
        raise FigureError(f"{path} has a line that is not {len(VALUES_HEADER)} fields")
    found = [line[2] for line in table[1:] if line[0] == row and line[1] == corner and line[4] == "layout"]
    if len(found) > 1:
        raise FigureError(f"{path} gives {len(found)} values of {row} at {corner}")
    if not found:
        return None
    try:
        return float(found[0])
    except ValueError:
        raise FigureError(f"{path} gives {row} = {found[0]!r}") from None


def agree(first, second, tolerance=TOLERANCE):
    return abs(first - second) <= tolerance


# CROSS-CHECK

def test_sizing_and_extracted_thresholds_agree():
    corner = typical_corner(read_corners())

    # A fresh run on the extracted netlist, so that the figure belongs to the layout just built.
    SIM_VALUES.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "vtc", "--corner", corner.name],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    expected = figure_from_values(SIM_VALUES, ROW, corner.name)
    assert expected is not None, f"signoff sim wrote no {ROW} figure on the layout to {SIM_VALUES}"
    sizing = search(corner, Rules(), BUILD)
    measured = error_percent(sizing.thresholds[corner.name][sizing.drawn_nm], corner.vdd)
    assert agree(measured, expected), (
        f"sizing gives V_M {measured:+.3f}% of VDD from VDD/2 at {corner.name}, signoff {expected:+.3f}%"
    )


# THE CHECK ITSELF

def test_agreement_limit_in_both_orders():
    assert agree(0.0, 0.49) and agree(0.49, 0.0)
    assert not agree(0.0, 0.51) and not agree(0.51, 0.0)


def test_figure_from_values(tmp_path):
    path = tmp_path / "values.csv"
    header = ",".join(VALUES_HEADER) + "\n"
    path.write_text(
        header + "inv_1_vm,tt_025C_1v80,-0.43,% of VDD,layout\n" + "inv_1_vm,ss_100C_1v60,3.4,% of VDD,layout\n"
    )
    assert figure_from_values(path, ROW, "tt_025C_1v80") == -0.43
    path.write_text(header + "inv_1_vm,tt_025C_1v80,-0.43,% of VDD,schematic\n")
    assert figure_from_values(path, ROW, "tt_025C_1v80") is None


@pytest.mark.parametrize(
    "text",
    [
        "",
        "row,where,value\ninv_1_vm,tt_025C_1v80,-0.43\n",
        "row,where,value,unit,netlist\ninv_1_vm,tt_025C_1v80,-0.43\n",
        "row,where,value,unit,netlist\ninv_1_vm,tt_025C_1v80,low,% of VDD,layout\n",
        "row,where,value,unit,netlist\n"
        "inv_1_vm,tt_025C_1v80,-0.4,% of VDD,layout\ninv_1_vm,tt_025C_1v80,-0.5,% of VDD,layout\n",
    ],
)
def test_garbled_values_raise(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(FigureError):
        figure_from_values(path, ROW, "tt_025C_1v80")
