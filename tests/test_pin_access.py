import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "pin_access.py"
CASES = ROOT / "tests" / "cases" / "pin_access"
ROW = re.compile(r"^(\S+)\s+(\S+)\s+(\d+)\s+(\d+)\s+(\d+)$")


def run(*arguments, env=None):
    return subprocess.run(["openroad", "-python", "-exit", "-threads", "2", str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300, cwd=ROOT, env=env)


def table(result):
    """Rows after the report's header, as {(cell, pin): (points, on_track, inside)}."""
    lines = result.stdout.splitlines()
    header = [index for index, line in enumerate(lines) if line.split() == ["cell", "pin", "points", "on_track", "inside"]]
    assert len(header) == 1, result.stdout[-2000:]
    rows = {}
    for line in lines[header[0] + 1:]:
        match = ROW.match(line.strip())
        assert match, f"unreadable row {line!r}"
        rows[match[1], match[2]] = tuple(int(match[index]) for index in (3, 4, 5))
    return rows


def warned_files(result):
    """Files that OpenROAD's LEF parser warned of."""
    return re.findall(r"\(LEFPARS-\d+\).*?See file (\S+) at line", result.stdout + result.stderr, re.S)


def report_total(result):
    """Valid access points of standard cells in the report of OpenROAD's pin_access."""
    figures = dict(re.findall(r"^#(stdCellValid\w+Ap)\s*=\s*(\d+)", result.stdout, re.M))
    return int(figures["stdCellValidPlanarAp"]) + int(figures["stdCellValidViaAp"])


def test_kit_and_own_inverter_are_counted():
    result = run("--lef", ROOT / "cells" / "uvmon_inv_1" / "uvmon_inv_1.lef", "sky130_fd_sc_hd__inv_1", "uvmon_inv_1")
    assert result.returncode == 0, result.stderr
    assert not [name for name in warned_files(result) if name.endswith("uvmon_inv_1.lef")]
    rows = table(result)
    assert set(rows) == {(cell, pin) for cell in ("sky130_fd_sc_hd__inv_1", "uvmon_inv_1") for pin in "AY"}
    assert all(points > 0 for points, _, _ in rows.values())
    assert sum(points for points, _, _ in rows.values()) == report_total(result)
    for pin in "AY":
        points, on_track, inside = rows["uvmon_inv_1", pin]
        assert inside == points, f"a via pad hangs over pin {pin} of uvmon_inv_1"
        assert on_track > 0


def test_pad_one_step_short_of_the_pin_is_seen():
    result = run("--lef", CASES / "pads.lef", "pad_fits", "pad_short")
    assert result.returncode == 0, result.stderr
    rows = table(result)
    fits, short = rows["pad_fits", "A"], rows["pad_short", "A"]
    assert fits[2] == fits[0]
    assert short[2] < short[0]


def test_missing_lef_fails():
    result = run("--lef", CASES / "none.lef", "uvmon_inv_1")
    assert result.returncode != 0
    assert f"pin_access: {CASES / 'none.lef'} not found" in result.stderr


def test_missing_cell_fails():
    result = run("nokit_inv_1")
    assert result.returncode != 0
    assert "pin_access: cell nokit_inv_1 is in none of the LEFs read" in result.stderr


def test_garbled_lef_fails():
    result = run("--lef", CASES / "garbled.lef", "garbled")
    assert result.returncode != 0
    assert f"pin_access: cannot read {CASES / 'garbled.lef'}" in result.stderr


def test_cell_without_signal_pin_fails():
    result = run("sky130_fd_sc_hd__tapvpwrvgnd_1")
    assert result.returncode != 0
    assert "pin_access: cell sky130_fd_sc_hd__tapvpwrvgnd_1 has no signal pin" in result.stderr


def test_missing_platform_fails():
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = run("sky130_fd_sc_hd__inv_1", env=environment)
    assert result.returncode != 0
    assert "pin_access: FLOW_HOME is not set and no --platform is given" in result.stderr
