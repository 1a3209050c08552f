import math

import pytest

from uvmon.corners import Corner, CornerError, corner_named, read_corners, typical_corner
from uvmon.sizing import SizingError, drawn_width, read_sweep, snap
from uvmon.vtc import error_percent, switching_threshold

# vout = 1.8 - 4 (vin - 0.6), clamped to the rails, crosses vin at 0.84 V
VIN = [index / 10 for index in range(19)]
VOUT = [min(1.8, max(0.0, 1.8 - 4 * (vin - 0.6))) for vin in VIN]


# SWITCHING THRESHOLD

def test_piecewise_linear_curve_gives_exact_threshold():
    assert switching_threshold(VIN, VOUT) == pytest.approx(0.84, abs=1e-12)


def test_falling_sweep_gives_same_threshold():
    assert switching_threshold(VIN[::-1], VOUT[::-1]) == pytest.approx(0.84, abs=1e-12)


def test_sample_on_the_line_is_the_threshold():
    assert switching_threshold([0.0, 0.5, 1.0], [1.0, 0.5, 0.0]) == 0.5


def test_crossing_just_inside_the_sweep():
    near_end = switching_threshold([0.0, 0.1, 0.2], [1.0, 0.2, 0.199])
    near_start = switching_threshold([0.0, 0.1, 0.2], [0.001, -0.5, -1.0])
    assert near_end == pytest.approx(0.1 + 0.1 * 0.1 / 0.101, abs=1e-12)
    assert near_start == pytest.approx(0.1 * 0.001 / 0.601, abs=1e-12)


def test_crossing_just_outside_the_sweep():
    with pytest.raises(ValueError, match="does not cross"):
        switching_threshold([0.0, 0.1, 0.2], [1.0, 0.2, 0.201])
    with pytest.raises(ValueError, match="does not cross"):
        switching_threshold([0.0, 0.1, 0.2], [-0.001, -0.5, -1.0])


def test_curve_that_touches_or_ends_on_the_line_does_not_cross():
    with pytest.raises(ValueError, match="does not cross"):
        switching_threshold([0.0, 0.5, 1.0], [1.0, 0.5, 1.5])
    with pytest.raises(ValueError, match="does not cross"):
        switching_threshold([0.0, 0.5, 1.0], [1.0, 0.8, 1.0])


@pytest.mark.parametrize(
    "vin, vout, message",
    [
        ([0.0, 0.5, 1.0], [1.0, 0.0], "inputs but"),
        ([0.0, 1.0], [1.0, 0.0], "fewer than 3"),
        ([], [], "fewer than 3"),
        ([0.0, 1.0, 0.5], [1.0, 0.0, 0.5], "not monotonic"),
        ([0.0, 0.5, 0.5, 1.0], [1.0, 0.6, 0.4, 0.0], "not monotonic"),
        ([0.0, 0.5, 1.0], [1.8, 1.8, 1.8], "does not cross"),
        ([0.0, 0.5, 1.0, 1.5], [1.0, 0.0, 1.2, 0.0], "3 times"),
        ([0.0, 0.4, 0.5, 0.6, 1.0], [1.0, 0.4, 0.5, 0.6, 0.0], "runs along"),
        ([0.0, 0.5, 1.0], [1.0, "x", 0.0], "not numeric"),
        ([0.0, 0.5, 1.0], [1.0, None, 0.0], "not numeric"),
        ([0.0, 0.5, 1.0], [1.0, math.nan, 0.0], "not finite"),
    ],
)
def test_garbled_curve_raises(vin, vout, message):
    with pytest.raises(ValueError, match=message):
        switching_threshold(vin, vout)


# ERROR IN PERCENT OF VDD

@pytest.mark.parametrize("threshold, percent", [(0.9, 0.0), (0.918, 1.0), (0.882, -1.0)])
def test_error_percent_sign_and_scale(threshold, percent):
    assert error_percent(threshold, 1.8) == pytest.approx(percent, abs=1e-9)


def test_error_percent_needs_a_supply():
    with pytest.raises(ValueError):
        error_percent(0.9, 0.0)


# WIDTHS

@pytest.mark.parametrize(
    "width, nm",
    [(1.166275, 1165), (1.1675, 1170), (1.16749, 1165), (1.16251, 1165), (1.16249, 1160), (1.0, 1000)],
)
def test_snap_to_the_grid(width, nm):
    assert snap(width, 5) == nm


def test_drawn_width_is_the_smaller_in_either_order():
    assert drawn_width(1165, 1000) == 1000
    assert drawn_width(995, 1000) == 995
    assert drawn_width(1000, 1165) == 1000
    assert drawn_width(1000, 995) == 995


# INPUTS OF THE SIZING

def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  v(y)\n 0.0 1.8\n 0.9 0.9\n 1.8 0.0\n")
    assert read_sweep(path) == ([0.0, 0.9, 1.8], [1.8, 0.9, 0.0])


@pytest.mark.parametrize(
    "text",
    ["", " v-sweep  v(z)\n 0.0 1.8\n", " v-sweep  v(y)\n 0.0 1.8\n 0.9\n", " v-sweep  v(y)\n 0.0 1.8 0.1\n",
     " v-sweep  v(y)\n 0.0 nope\n"],
)
def test_garbled_sweep_file_raises(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(SizingError):
        read_sweep(path)


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        read_sweep(tmp_path / "none.txt")


def test_project_corners_hold_one_tt():
    corners = read_corners()
    assert typical_corner(corners).process == "tt"
    assert any(corner.process == "ss" for corner in corners)


def test_configuration_without_corners_raises(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[library]\ncells = ["uvmon_inv_1"]\n')
    with pytest.raises(CornerError, match="no \\[\\[corner\\]\\]"):
        read_corners(path)
    with pytest.raises(CornerError, match="not found"):
        read_corners(tmp_path / "none.toml")


def test_corner_without_supply_raises(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[corner]]\nname = "tt_025C"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CornerError, match="needs a name"):
        read_corners(path)


def test_sizing_needs_exactly_one_tt_corner():
    tt = Corner("tt_025C_1v80", "tt", 1.8, 25)
    ss = Corner("ss_100C_1v60", "ss", 1.6, 100)
    with pytest.raises(CornerError):
        typical_corner([ss])
    with pytest.raises(CornerError):
        typical_corner([tt, ss, Corner("tt_hot", "tt", 1.8, 100)])


def test_corner_is_merged_across_files(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[corner]]\nname = "tt_025C_1v80"\nlib = ["a.lib"]\n')
    assert read_corners(config) == [Corner("tt_025C_1v80", "tt", 1.8, 25, ("a.lib",))]


def test_corner_set_twice_differently_raises(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[corner]]\nname = "tt_025C_1v80"\nvdd = 1.7\n')
    with pytest.raises(CornerError, match="sets vdd twice"):
        read_corners(config)


def test_unknown_corner_is_named():
    corners = read_corners()
    assert corner_named(corners, "ss_100C_1v60").vdd == 1.6
    with pytest.raises(CornerError, match="unknown corner nokit_025C_1v80"):
        corner_named(corners, "nokit_025C_1v80")
