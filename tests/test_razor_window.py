import csv
import importlib.util
import os
import random
import re
import subprocess
import sys

import pytest

from uvmon.corners import ROOT, read_corners, typical_corner
from uvmon.models import model_lines, read_measures, run_ngspice
from uvmon.schematic import simulation_netlist

CELL = "uvmon_razordff_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
BENCH = ROOT / "benches" / "razor_window.sp"
SCRIPT = ROOT / "benches" / "razor_window.py"
CASES = ROOT / "tests" / "cases" / "razor_window"
FAULT = ROOT / "tests" / "faults" / "shadow_same_clock.patch"
BUILD = ROOT / "build" / "tests" / "razor_window"

VDD = 1.8
RECORD_LINE = "m {} = {}"

spec = importlib.util.spec_from_file_location("razor_window", SCRIPT)
window = importlib.util.module_from_spec(spec)
spec.loader.exec_module(window)


# BENCH TEXT

def substitute(text, pattern, replacement):
    changed, count = re.subn(pattern, lambda _: replacement, text, flags=re.MULTILINE)
    assert count == 1, f"the bench has {count} lines matching {pattern}"
    return changed


def bench_deck(cell, runs, *, corner=None, save=(), probes=(), tran=None):
    """A worker's deck with a cell, a shorter list of runs and probes of our own.

    Without a corner there are no models, which suits a stand-in cell. probes are control lines
    run after each run's own measures.
    """
    head = []
    if corner is not None:
        head += [*model_lines(corner.process), f".temp {corner.temp:g}"]
    head += [f".param vdd={corner.vdd if corner else VDD:g}", cell]
    text = window.worker_deck(BENCH.read_text(), runs, head)
    if save:
        text = substitute(text, r"^\.save .*$", re.search(r"^\.save .*$", text, re.MULTILINE).group(0)
                          + " " + " ".join(save))
    if probes:
        text = substitute(text, r"^ *destroy all$", "\n".join(probes) + "\ndestroy all")
    if tran is not None:
        text = substitute(text, r"^\.tran .*$", tran)
    return text


def schematic_cell():
    return simulation_netlist(SCHEMATIC, CELL)


def typical():
    return typical_corner(read_corners())


# RECORDS

def record(high, old, arrival, q_end, err_end, err_max, vdd=VDD, measured=None):
    values = {"clock_high_ps": high, "old": old, "arrival_ps": arrival,
              "arrival_measured_ps": arrival if measured is None else measured, "vdd": vdd,
              "q_end": q_end, "err_end": err_end, "err_max": err_max}
    return ["run", *(RECORD_LINE.format(name, value) for name, value in values.items())]


def ideal(high, old, arrival):
    """A Razor flop that takes D up to the edge and flags every later change."""
    new = 1 - old
    late = arrival > 0
    q_end = (old if late else new) * VDD
    err = VDD if late and high == window.WIDE_HIGH_PS else 0.0
    return dict(high=high, old=old, arrival=arrival, q_end=q_end, err_end=err, err_max=err)


def sweep_runs():
    return {key: ideal(*key) for key in window.sweep()}


def write_records(folder, runs, order=None):
    keys = list(runs) if order is None else order
    lines = ["* uvmon_razordff_1 detection window"]
    for key in keys:
        lines += record(**runs[key])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / window.RECORDS).write_text("\n".join(lines) + "\n")
    return folder


def post(folder, supply=None):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)}
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    return subprocess.run([sys.executable, str(SCRIPT), "--count-only"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    assert set(found) == set(window.FIGURES), output
    return {name: int(value) for name, value in found.items()}


def counted(tmp_path, runs, order=None):
    result = post(write_records(tmp_path, runs, order))
    assert result.returncode == 0, result.stderr
    return figures(result.stdout), result.stdout


ZERO = dict.fromkeys(window.FIGURES, 0)
WIDE, NARROW = 2000, 600


# SWEEP OF AN IDEAL FLOP

def test_ideal_flop_counts_nothing(tmp_path):
    found, output = counted(tmp_path, sweep_runs())
    assert found == ZERO
    assert "false_alarms with rising D: 0" in output
    table = (tmp_path / window.TABLE).read_text().splitlines()
    assert len(table) == 1 + len(sweep_runs())


def test_sweep_holds_each_limit_of_the_rows():
    runs = window.sweep()
    arrivals = [arrival for high, old, arrival in runs if (high, old) == (WIDE, 0)]
    for limit in (window.SWEEP_FIRST_PS, window.FALSE_ALARM_LAST_PS, window.MISSED_FIRST_PS, window.WINDOW_LAST_PS):
        assert limit in arrivals
    narrow = [arrival for high, old, arrival in runs if (high, old) == (NARROW, 1)]
    assert max(narrow) == window.FALSE_ALARM_LAST_PS and len(narrow) == 36
    assert len(arrivals) == 127 and len(set(runs)) == len(runs) == 326


# LIMITS OF THE ROWS

def alarm(high, old, arrival):
    """Q takes the change and ERR rises all the same."""
    return dict(high=high, old=old, arrival=arrival, q_end=(1 - old) * VDD, err_end=0.0, err_max=VDD)


def unseen(high, old, arrival):
    """Q keeps its old level and ERR stays low."""
    return dict(high=high, old=old, arrival=arrival, q_end=old * VDD, err_end=0.0, err_max=0.0)


@pytest.mark.parametrize(
    "changed, expected",
    [
        (alarm(WIDE, 0, -300), {"false_alarms": 1}),
        (alarm(WIDE, 0, -280), {}),
        (unseen(WIDE, 1, -300), {"false_alarms": 1, "silent_errors": 1}),
        (unseen(WIDE, 1, -280), {"silent_errors": 1}),
        (alarm(NARROW, 1, -300), {"narrow_false_alarms": 1}),
        (unseen(NARROW, 0, -300), {"narrow_false_alarms": 1}),
        (alarm(NARROW, 0, -280), {}),
        (unseen(WIDE, 0, 50), {"missed": 1, "silent_errors": 1}),
        (unseen(WIDE, 1, 40), {"silent_errors": 1}),
        (dict(unseen(WIDE, 0, 30), q_end=VDD), {}),
        (unseen(WIDE, 1, 1500), {"missed": 1, "silent_errors": 1}),
        (unseen(WIDE, 0, 1520), {}),
    ],
)
def test_arrival_each_side_of_a_limit(tmp_path, changed, expected):
    runs = sweep_runs()
    key = (changed["high"], changed["old"], changed["arrival"])
    runs[key] = changed
    if key not in sweep_runs():
        other = (key[0], 1 - key[1], key[2])
        runs[other] = ideal(key[0], 1 - key[1], key[2])
    found, _ = counted(tmp_path, runs)
    assert found == {**ZERO, **expected}


@pytest.mark.parametrize(
    "field, value, expected",
    [
        ("err_max", 0.9001, {"false_alarms": 1}),
        ("err_max", 0.9, {}),
        ("q_end", 0.9001, {}),
        ("q_end", 0.9, {"false_alarms": 1, "silent_errors": 1}),
        ("q_end", 0.8999, {"false_alarms": 1, "silent_errors": 1}),
    ],
)
def test_levels_either_side_of_half_the_supply(tmp_path, field, value, expected):
    runs = sweep_runs()
    runs[(WIDE, 0, -1000)][field] = value
    found, _ = counted(tmp_path, runs)
    assert found == {**ZERO, **expected}


@pytest.mark.parametrize("value, missed", [(0.8999, 1), (0.9, 0), (0.9001, 0)])
def test_err_just_below_half_the_supply_is_missed(tmp_path, value, missed):
    runs = sweep_runs()
    runs[(WIDE, 1, 700)]["err_end"] = value
    found, _ = counted(tmp_path, runs)
    assert found["missed"] == missed


# ORDER AND EDGES

def test_order_of_the_runs_does_not_matter(tmp_path):
    runs = sweep_runs()
    runs[(WIDE, 0, -600)] = alarm(WIDE, 0, -600)
    runs[(WIDE, 1, 900)] = unseen(WIDE, 1, 900)
    order = list(runs)
    forward = counted(tmp_path / "forward", runs, order)
    backward = counted(tmp_path / "backward", runs, order[::-1])
    random.Random(7).shuffle(order)
    shuffled = counted(tmp_path / "shuffled", runs, order)
    assert forward == backward == shuffled
    assert forward[0] == {**ZERO, "false_alarms": 1, "missed": 1, "silent_errors": 1}


@pytest.mark.parametrize("old, edge, other", [(0, "rising", "falling"), (1, "falling", "rising")])
def test_each_edge_is_split_out(tmp_path, old, edge, other):
    runs = sweep_runs()
    runs[(WIDE, old, -700)] = alarm(WIDE, old, -700)
    runs[(WIDE, old, -640)] = alarm(WIDE, old, -640)
    _, output = counted(tmp_path, runs)
    assert f"false_alarms with {edge} D: 2 (-700 -640 ps)" in output
    assert f"false_alarms with {other} D: 0 (none)" in output


# MISSING OR GARBLED MEASURES

@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.txt", r"err_max .*run 1 .* printed '0\.00o47', not a number"),
        ("failed.txt", r"err_end .*run 2 .* (failed in ngspice|is missing)"),
        ("missing.txt", r"q_end .*run 1 .* is missing"),
    ],
)
def test_bad_measure_is_an_error(tmp_path, case, message):
    (tmp_path / window.RECORDS).write_text((CASES / case).read_text())
    result = post(tmp_path)
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert " = " not in result.stdout


def test_missing_record_file_is_an_error(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1
    assert "razor_window.txt not found" in result.stderr


def test_empty_record_file_is_an_error(tmp_path):
    (tmp_path / window.RECORDS).write_text("* uvmon_razordff_1 detection window\n")
    result = post(tmp_path)
    assert result.returncode == 1
    assert "holds no run" in result.stderr


def test_run_folder_is_needed():
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda runs: runs.pop((WIDE, 1, 440)), r"other arrivals with falling D .*\[440\]"),
        (lambda runs: [runs.pop((WIDE, old, 50)) for old in (0, 1)], r"lacks the arrivals \[50\]"),
        (lambda runs: [runs.pop((WIDE, old, -1000)) for old in (0, 1)], r"lacks the arrivals \[-1000\]"),
        (lambda runs: [runs.pop((WIDE, old, 1000)) for old in (0, 1)], r"more than 20 ps between 980 and 1020"),
        (lambda runs: runs.pop((NARROW, 1, -300)), r"600 ps high phase with falling D lacks the arrivals \[-300\]"),
        (lambda runs: runs.__setitem__((1000, 0, 0), ideal(1000, 0, 0)), r"1000 ps high phase"),
        (lambda runs: runs[(WIDE, 0, 0)].__setitem__("measured", 1.5), r"D crossing 1.5 ps"),
        (lambda runs: runs[(WIDE, 0, 0)].__setitem__("vdd", 1.6), r"supplies from 1.6 to 1.8 V"),
        (lambda runs: runs[(WIDE, 1, 0)].__setitem__("vdd", 2.0), r"supplies from 1.8 to 2 V"),
        (lambda runs: runs[(WIDE, 0, 0)].__setitem__("arrival", 0.5), r"arrival_ps .* not a whole number"),
        (lambda runs: runs[(WIDE, 0, 0)].__setitem__("old", 2), r"old .* is 2, not 0 or 1"),
    ],
)
def test_incomplete_or_inconsistent_sweep_is_an_error(tmp_path, change, message):
    runs = sweep_runs()
    change(runs)
    result = post(write_records(tmp_path, runs))
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr


def test_run_repeated_is_an_error(tmp_path):
    runs = sweep_runs()
    order = list(runs) + [(WIDE, 0, 100)]
    result = post(write_records(tmp_path, runs, order))
    assert result.returncode == 1
    assert "arrival 100 ps was run twice" in result.stderr


@pytest.mark.parametrize("supply, code", [("1.8", 0), ("1.6", 1), ("1.8x", 1)])
def test_supply_of_the_corner_is_checked(tmp_path, supply, code):
    result = post(write_records(tmp_path, sweep_runs()), supply)
    assert result.returncode == code, result.stderr


# POOL

@pytest.mark.parametrize("workers", [1, 2, 3, 326])
def test_shares_cover_every_run_once(workers):
    runs = window.sweep()
    parts = window.shares(runs, workers)
    assert len(parts) == workers and all(parts)
    assert [run for part in parts for run in part] == runs
    assert max(map(len, parts)) - min(map(len, parts)) <= 1


@pytest.mark.parametrize("workers", [0, 327])
def test_shares_beyond_the_runs_are_an_error(workers):
    with pytest.raises(window.WindowError, match=f"shared by {workers} workers"):
        window.shares(window.sweep(), workers)


@pytest.mark.parametrize(
    "requested, cores, expected",
    [(None, 8, 8), (None, 2, 2), (None, 327, 326), (None, 326, 326), (None, 325, 325),
     (3, 8, 3), (8, 3, 8), (327, 1, 326), (326, 1, 326)],
)
def test_pool_is_the_cores_or_the_count_asked_for_at_most_the_runs(monkeypatch, requested, cores, expected):
    monkeypatch.setattr(window.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert window.pool_size(requested, 326) == expected


@pytest.mark.parametrize("requested", [0, -1])
def test_pool_of_no_worker_is_an_error(requested):
    with pytest.raises(window.WindowError, match=f"pool of {requested} workers"):
        window.pool_size(requested, 326)


@pytest.mark.parametrize("times", [0, 2])
def test_deck_must_compose_its_runs_once(times):
    line = re.search(r"^compose runs values .*$", BENCH.read_text(), re.MULTILINE).group(0)
    deck = BENCH.read_text().replace(line, "\n".join([line] * times))
    with pytest.raises(window.WindowError, match=f"composes its runs {times} times"):
        window.worker_deck(deck, window.sweep(), [])


def test_worker_deck_lists_one_run_a_line():
    deck = window.worker_deck(BENCH.read_text(), [(WIDE, 0, -1000), (NARROW, 1, 50)], ["* head"])
    assert deck.splitlines()[:2] == [BENCH.read_text().splitlines()[0], "* head"]
    assert "\ncompose runs values 2000 0 (-1000)\n+ 600 1 50\nlet count" in deck


def fake_command(folder, *options, worker=None, fault=None, header=True, ngspice=True):
    """The command as signoff starts it, with a stand-in ngspice that records an ideal flop."""
    tools = folder / "bin"
    tools.mkdir(parents=True)
    if ngspice:
        fake = tools / "ngspice"
        fake.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
        fake.chmod(0o755)
    (folder / "header.spice").write_text(f".param vdd={VDD}\n")
    (folder / "cells.spice").write_text(stand_in("1n") + "\n")
    environment = {"PATH": f"{tools}:/usr/bin:/bin" if ngspice else str(tools), "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    if header:
        environment["SIGNOFF_HEADER"] = str(folder / "header.spice")
    if fault:
        environment |= {"FAKE_NGSPICE_WORKER": worker, "FAKE_NGSPICE_FAULT": fault}
    return subprocess.run([sys.executable, str(SCRIPT), *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("options, workers", [((), None), (("--workers", "1"), 1), (("--workers", "3"), 3),
                                              (("--workers", "400"), 326)])
def test_command_gathers_every_worker_in_order(tmp_path, options, workers):
    result = fake_command(tmp_path, *options)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ZERO
    runs = window.read_runs((tmp_path / window.RECORDS).read_text())
    assert [(run.clock_high_ps, run.old, run.arrival_ps) for run in runs] == window.sweep()
    expected = workers or min(len(os.sched_getaffinity(0)), 326)
    assert len(list(tmp_path.glob("worker*/run.sp"))) == expected


@pytest.mark.parametrize(
    "fault, message",
    [
        ("exit", r"worker 2 \(runs 110 to 218\): ngspice exited 3"),
        ("error", r"worker 2 \(runs 110 to 218\): ngspice printed Error: no such vector"),
        ("none", r"worker 2 \(runs 110 to 218\) left no razor_window.txt"),
        ("empty", r"worker 2 \(runs 110 to 218\) recorded 0 runs, not 109"),
        ("short", r"worker 2 \(runs 110 to 218\) recorded 108 runs, not 109"),
    ],
)
def test_failed_worker_fails_the_command(tmp_path, fault, message):
    result = fake_command(tmp_path, "--workers", "3", worker="worker2", fault=fault)
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert "worker 1" not in result.stderr and "worker 3" not in result.stderr
    assert " = " not in result.stdout
    assert not (tmp_path / window.RECORDS).exists()


def test_command_needs_the_header_of_signoff(tmp_path):
    result = fake_command(tmp_path, header=False)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert not list(tmp_path.glob("worker*"))


def test_command_without_ngspice_is_an_error(tmp_path):
    result = fake_command(tmp_path, "--workers", "2", ngspice=False)
    assert result.returncode == 1
    assert "ngspice is not on PATH" in result.stderr


# STAND-IN CELL IN NGSPICE

def stand_in(start, width="40p"):
    """A flop whose Q follows D and whose ERR pulses once, at measured_edge + start."""
    return "\n".join([
        f".subckt {CELL} CLK D VGND VNB VPB VPWR ERR Q",
        "Eq Q VGND D VGND 1",
        f"Verr ERR VGND PWL(0 0 {{measured_edge + {start}}} 0 {{measured_edge + {start} + 10p}} {{vdd}}",
        f"+ {{measured_edge + {start} + 10p + {width}}} {{vdd}} {{measured_edge + {start} + 20p + {width}}} 0)",
        f".ends {CELL}",
    ])


SHORT_SWEEP = window.sweep(first=-320, last=-280, step=20, extra=(50,))


@pytest.mark.parametrize(
    "start, alarms",
    [("1n", 4), ("-0.95n", 4), ("3.94n", 4), ("-1.2n", 0), ("4.05n", 0)],
)
def test_err_pulse_between_the_samples_is_a_false_alarm(start, alarms):
    folder = BUILD / f"pulse_{start}"
    printed = run_ngspice(bench_deck(stand_in(start), SHORT_SWEEP), folder)
    assert not re.search(r"^\s*\S+\s*=\s*\S+\s*$", printed, re.MULTILINE), "the deck printed a figure of its own"
    runs = window.read_runs((folder / window.RECORDS).read_text())
    assert len(runs) == 12
    assert all(run.err_end < 0.1 and abs(run.q_end - (1 - run.old) * VDD) < 0.01 for run in runs)
    found = {name: len(each) for name, each in window.failures(runs).items()}
    assert found == {"false_alarms": alarms, "narrow_false_alarms": alarms, "missed": 2, "silent_errors": 0}


def test_short_sweep_fails_the_sweep_check():
    folder = BUILD / "pulse_1n"
    if not (folder / window.RECORDS).is_file():
        run_ngspice(bench_deck(stand_in("1n"), SHORT_SWEEP), folder)
    result = post(folder)
    assert result.returncode == 1
    assert "lacks the arrivals [-1000, 1500]" in result.stderr


def test_short_sweep_counts_the_same_with_one_and_three_workers():
    head = [f".param vdd={VDD}", stand_in("1n")]
    found = []
    for workers in (1, 3):
        folder = BUILD / f"pool_{workers}"
        window.simulate(folder, SHORT_SWEEP, workers, head)
        for number, part in enumerate(window.shares(SHORT_SWEEP, workers), 1):
            assert len(window.read_runs((folder / f"worker{number}" / window.RECORDS).read_text())) == len(part)
        runs = window.read_runs((folder / window.RECORDS).read_text())
        found.append((runs, {name: len(each) for name, each in window.failures(runs).items()}))
    assert found[0] == found[1]
    assert found[0][1] == {"false_alarms": 4, "narrow_false_alarms": 4, "missed": 2, "silent_errors": 0}


# SCHEMATIC AGAINST THE HAND TRACE

NODES = {"D": "v(d)", "Q": "v(q)", "hb": "v(xdut.hb)", "x": "v(xdut.x)", "ERR": "v(err)",
         "s": "v(xdut.s)", "e": "v(xdut.e)"}
# s drives Q through two inverters and e drives ERR likewise, so each carries its output's level
FOLLOWS = {"s": "Q", "e": "ERR"}


def hand_trace():
    with open(CASES / "hand_trace.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert rows and set(rows[0]) == {"arrival_ps", "time_ns", "D", "Q", "hb", "x", "ERR"}
    return rows


def probe_name(node, row):
    return f"{node}_{row['time_ns']}_{row['arrival_ps']}"


@pytest.fixture(scope="module")
def traced():
    rows = hand_trace()
    arrivals = sorted({int(row["arrival_ps"]) for row in rows})
    assert len(arrivals) == 2
    probes = []
    for row in rows:
        for node, vector in NODES.items():
            probes += [
                f"if arrival = {row['arrival_ps']}",
                f"let probe_time = edge + {row['time_ns']}n",
                f"meas tran probe find {vector} at=$&probe_time > /dev/null",
                f"echo m {probe_name(node, row)} = $&probe >> trace.txt",
                "end",
            ]
    folder = BUILD / "hand_trace"
    (folder / "trace.txt").unlink(missing_ok=True)
    deck = bench_deck(schematic_cell(), [(WIDE, 0, arrival) for arrival in arrivals], corner=typical(),
                      save=[NODES[node] for node in ("hb", "x", "s", "e")], probes=probes)
    run_ngspice(deck, folder)
    names = [probe_name(node, row) for row in rows for node in NODES]
    levels = read_measures((folder / "trace.txt").read_text(), names, lambda name: "hand-trace probe")
    runs = window.read_runs((folder / window.RECORDS).read_text())
    return rows, levels, runs


def hand_trace_cases():
    return [(row, node) for row in hand_trace() for node in NODES]


@pytest.mark.parametrize("row, node", hand_trace_cases(),
                         ids=[f"{row['arrival_ps']}ps-R{float(row['time_ns']):+g}ns-{node}"
                              for row, node in hand_trace_cases()])
def test_schematic_follows_the_hand_trace(traced, row, node):
    _, levels, _ = traced
    expected = int(row[FOLLOWS.get(node, node)])
    value = levels[probe_name(node, row)]
    assert int(value > typical().vdd / 2) == expected, f"{node} is {value:.3f} V"


def test_bench_record_agrees_with_the_hand_trace(traced):
    rows, _, runs = traced
    for row in rows:
        if float(row["time_ns"]) != 3.0:
            continue
        run = next(run for run in runs if run.arrival_ps == int(row["arrival_ps"])
                   and run.clock_high_ps == WIDE and run.old == 0)
        assert int(not run.err_low) == int(row["ERR"])
        assert int(run.q_end > run.vdd / 2) == int(row["Q"])
    early = next(run for run in runs if run.arrival_ps < 0)
    assert not early.err_raised and window.failures([early]) == {name: [] for name in window.FIGURES}


# PLANTED FAULT

def test_shadow_on_the_master_phase_is_a_false_alarm(tmp_path):
    """The shadow_same_clock fault lifts ERR between the samples only, so err_max alone finds it."""
    copy = tmp_path / "project"
    (copy / SCHEMATIC.parent.relative_to(ROOT)).mkdir(parents=True)
    (copy / SCHEMATIC.relative_to(ROOT)).write_text(SCHEMATIC.read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    folder = BUILD / "shadow_same_clock"
    deck = bench_deck(simulation_netlist(copy / SCHEMATIC.relative_to(ROOT), CELL), [(WIDE, 0, -500)],
                      corner=typical())
    run_ngspice(deck, folder)
    [run] = window.read_runs((folder / window.RECORDS).read_text())
    assert not run.q_wrong and run.err_low and run.err_raised
    assert [len(runs) for runs in window.failures([run]).values()] == [1, 0, 0, 0]


# TIME STEP

def test_crossings_hold_at_a_finer_step():
    """Q and ERR of one arrival cross within 2 ps of each other at the bench's step and at a fifth of it."""
    tran = re.search(r"^\.tran 1p (.*) 0 5p$", BENCH.read_text(), re.MULTILINE)
    assert tran, "the bench's .tran line is not .tran 1p STOP 0 5p"
    probes = [
        "meas tran q_cross when v(q)=$&half cross=1 from=$&edge > /dev/null",
        "meas tran err_cross when v(err)=$&half cross=1 from=$&edge > /dev/null",
        "let q_delay = q_cross - edge",
        "let err_delay = err_cross - edge",
        "echo m q_delay = $&q_delay >> crossings.txt",
        "echo m err_delay = $&err_delay >> crossings.txt",
    ]
    crossings = []
    for step in ("5p", "1p"):
        folder = BUILD / f"step_{step}"
        (folder / "crossings.txt").unlink(missing_ok=True)
        deck = bench_deck(schematic_cell(), [(WIDE, 0, 500)], corner=typical(), probes=probes,
                          tran=f".tran 1p {tran.group(1)} 0 {step}")
        run_ngspice(deck, folder)
        text = (folder / "crossings.txt").read_text()
        crossings.append(read_measures(text, ["q_delay", "err_delay"], lambda name: f"crossing at {step}"))
    coarse, fine = crossings
    assert 3.5e-9 < coarse["q_delay"] < 4.5e-9 and 1.9e-9 < coarse["err_delay"] < 2.9e-9
    for name in ("q_delay", "err_delay"):
        assert abs(coarse[name] - fine[name]) < 2e-12, f"{name}: {coarse[name]} s against {fine[name]} s"
