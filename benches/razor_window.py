import os
import sys
from dataclasses import dataclass
from pathlib import Path

# signoff starts the script by its path, which puts benches/ on the path in place of the root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from uvmon.models import MeasureError, read_measures  # noqa: E402

RECORDS = "razor_window.txt"
TABLE = "razor_window.csv"

# MEASURES THAT THE DECK WRITES FOR EVERY RUN
FIELDS = {
    "clock_high_ps": "high phase of the clock",
    "old": "level of D before its change",
    "arrival_ps": "arrival asked for",
    "arrival_measured_ps": "crossing of D less that of the measured edge",
    "vdd": "supply",
    "q_end": "v(Q) just before the next rising edge",
    "err_end": "v(ERR) 1 ns after the falling edge",
    "err_max": "largest v(ERR) over the cycle",
}

# ROWS
WIDE_HIGH_PS = 2000  # 4 ns, 50% clock
NARROW_HIGH_PS = 600
SWEEP_FIRST_PS = -1000
SWEEP_STEP_PS = 20
FALSE_ALARM_LAST_PS = -300
MISSED_FIRST_PS = 50
WINDOW_LAST_PS = 1500

ARRIVAL_TOLERANCE_PS = 1.0
SUPPLY_TOLERANCE = 1e-3  # V

FIGURES = ("false_alarms", "missed", "silent_errors", "narrow_false_alarms")


class WindowError(Exception):
    """The bench's measures cannot be counted."""


@dataclass(frozen=True)
class Run:
    clock_high_ps: int
    old: int
    arrival_ps: int
    vdd: float
    q_end: float
    err_end: float
    err_max: float

    @property
    def edge(self):
        return "rising" if self.old == 0 else "falling"

    @property
    def q_wrong(self):
        """Q is not the new level; a Q at exactly VDD/2 is neither level, so it is wrong."""
        half = self.vdd / 2
        if self.old == 0:
            return not self.q_end > half
        return not self.q_end < half

    @property
    def err_raised(self):
        return self.err_max > self.vdd / 2

    @property
    def err_low(self):
        return self.err_end < self.vdd / 2

    def describe(self):
        return f"{self.clock_high_ps} ps high phase, {self.edge} D, arrival {self.arrival_ps} ps"


# READING

def _blocks(text):
    blocks, current = [], None
    for line in text.splitlines():
        if line.strip() == "run":
            current = []
            blocks.append(current)
        elif current is not None:
            current.append(line)
        elif line.strip() and not line.startswith("*"):
            raise WindowError(f"{RECORDS} has a line before its first run: {line.strip()!r}")
    return blocks


def _whole(value, name, where):
    if value != int(value):
        raise WindowError(f"{name} of {where} is {value:g}, not a whole number")
    return int(value)


def read_runs(text):
    """Runs of the bench from its record file, each checked for its own consistency."""
    runs = []
    for number, block in enumerate(_blocks(text), 1):
        where = f"run {number} of {RECORDS}"
        values = read_measures("\n".join(block), list(FIELDS), lambda name: f"{FIELDS[name]}, {where}")
        run = Run(
            clock_high_ps=_whole(values["clock_high_ps"], "clock_high_ps", where),
            old=_whole(values["old"], "old", where),
            arrival_ps=_whole(values["arrival_ps"], "arrival_ps", where),
            vdd=values["vdd"],
            q_end=values["q_end"],
            err_end=values["err_end"],
            err_max=values["err_max"],
        )
        if run.old not in (0, 1):
            raise WindowError(f"old of {where} is {run.old}, not 0 or 1")
        if run.clock_high_ps not in (WIDE_HIGH_PS, NARROW_HIGH_PS):
            raise WindowError(f"{where} has a {run.clock_high_ps} ps high phase, "
                              f"not {WIDE_HIGH_PS} or {NARROW_HIGH_PS} ps")
        if not run.vdd > 0:
            raise WindowError(f"{where} gives a supply of {run.vdd:g} V")
        if abs(values["arrival_measured_ps"] - run.arrival_ps) > ARRIVAL_TOLERANCE_PS:
            raise WindowError(f"{where} ({run.describe()}) has D crossing {values['arrival_measured_ps']:g} ps "
                              f"from the edge")
        runs.append(run)
    if not runs:
        raise WindowError(f"{RECORDS} holds no run")
    return runs


# SWEEP

def check_sweep(runs, supply=None):
    """Every row's arrivals are there at both edges, once each, at one supply."""
    seen = {}
    for run in runs:
        key = (run.clock_high_ps, run.old, run.arrival_ps)
        if key in seen:
            raise WindowError(f"{run.describe()} was run twice")
        seen[key] = run

    supplies = sorted({run.vdd for run in runs})
    if supplies[-1] - supplies[0] > SUPPLY_TOLERANCE:
        raise WindowError(f"the runs have supplies from {supplies[0]:g} to {supplies[-1]:g} V")
    if supply is not None and abs(supplies[0] - supply) > SUPPLY_TOLERANCE:
        raise WindowError(f"the runs have a supply of {supplies[0]:g} V, the corner {supply:g} V")

    def arrivals(high, old):
        return {arrival for (each_high, each_old, arrival) in seen if (each_high, each_old) == (high, old)}

    wide = arrivals(WIDE_HIGH_PS, 0)
    if arrivals(WIDE_HIGH_PS, 1) != wide:
        raise WindowError("the 50% clock has other arrivals with falling D than with rising D: "
                          f"{sorted(wide ^ arrivals(WIDE_HIGH_PS, 1))} ps")
    limits = {SWEEP_FIRST_PS, FALSE_ALARM_LAST_PS, MISSED_FIRST_PS, WINDOW_LAST_PS}
    if not limits <= wide:
        raise WindowError(f"the sweep lacks the arrivals {sorted(limits - wide)} ps, which limit its rows")
    inside = sorted(arrival for arrival in wide if SWEEP_FIRST_PS <= arrival <= WINDOW_LAST_PS)
    gaps = [(before, after) for before, after in zip(inside, inside[1:]) if after - before > SWEEP_STEP_PS]
    if gaps:
        raise WindowError(f"the sweep steps more than {SWEEP_STEP_PS} ps between {gaps[0][0]} and {gaps[0][1]} ps")

    early = {arrival for arrival in wide if arrival <= FALSE_ALARM_LAST_PS}
    for old in (0, 1):
        absent = early - arrivals(NARROW_HIGH_PS, old)
        if absent:
            edge = "rising" if old == 0 else "falling"
            raise WindowError(f"the {NARROW_HIGH_PS} ps high phase with {edge} D lacks the arrivals "
                              f"{sorted(absent)} ps")


# COUNTS

def failures(runs):
    """The runs that each figure counts."""
    counted = {name: [] for name in FIGURES}
    for run in runs:
        if run.clock_high_ps == WIDE_HIGH_PS:
            if run.arrival_ps <= FALSE_ALARM_LAST_PS and (run.q_wrong or run.err_raised):
                counted["false_alarms"].append(run)
            if MISSED_FIRST_PS <= run.arrival_ps <= WINDOW_LAST_PS and run.err_low:
                counted["missed"].append(run)
            if run.arrival_ps <= WINDOW_LAST_PS and run.q_wrong and run.err_low:
                counted["silent_errors"].append(run)
        elif run.arrival_ps <= FALSE_ALARM_LAST_PS and (run.q_wrong or run.err_raised):
            counted["narrow_false_alarms"].append(run)
    return counted


def write_table(runs, path):
    lines = ["clock_high_ps,edge,arrival_ps,vdd,q_end,err_end,err_max,q_wrong,err_raised,err_low"]
    for run in sorted(runs, key=lambda run: (-run.clock_high_ps, run.old, run.arrival_ps)):
        lines.append(f"{run.clock_high_ps},{run.edge},{run.arrival_ps},{run.vdd:g},{run.q_end:g},{run.err_end:g},"
                     f"{run.err_max:g},{int(run.q_wrong)},{int(run.err_raised)},{int(run.err_low)}")
    path.write_text("\n".join(lines) + "\n")


def report(counted):
    lines = [f"{name} = {len(counted[name])}" for name in FIGURES]
    for name in FIGURES:
        for edge in ("rising", "falling"):
            arrivals = sorted(run.arrival_ps for run in counted[name] if run.edge == edge)
            listed = " ".join(str(arrival) for arrival in arrivals) + " ps" if arrivals else "none"
            lines.append(f"{name} with {edge} D: {len(arrivals)} ({listed})")
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("razor_window: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    path = Path(folder) / RECORDS
    supply = os.environ.get("SIGNOFF_VDD")
    try:
        if not path.is_file():
            raise WindowError(f"{path} not found; the deck wrote no measures")
        runs = read_runs(path.read_text())
        check_sweep(runs, float(supply) if supply else None)
    except (WindowError, MeasureError, ValueError) as error:
        print(f"razor_window: {error}", file=sys.stderr)
        return 1
    write_table(runs, Path(folder) / TABLE)
    print("\n".join(report(failures(runs))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
