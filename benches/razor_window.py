import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# signoff starts the script by its path, which puts benches/ on the path in place of the root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from uvmon.models import ERROR, SPICEINIT, MeasureError, read_measures  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".sp")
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


# RUNS

def sweep(first=SWEEP_FIRST_PS, last=WINDOW_LAST_PS, step=SWEEP_STEP_PS, extra=(MISSED_FIRST_PS,),
          narrow_last=FALSE_ALARM_LAST_PS):
    """Every run of the bench as (high phase in ps, level of D before its change, arrival in ps), in order.

    The 20 ps steps from -1000 ps pass over 50 ps, the first arrival of the missed row, so it is
    added. The 600 ps high phase is judged only on arrivals up to -300 ps, so it runs no later ones.
    """
    arrivals = [*range(first, last + 1, step), *extra]
    runs = [(WIDE_HIGH_PS, old, arrival) for old in (0, 1) for arrival in arrivals]
    runs += [(NARROW_HIGH_PS, old, arrival) for old in (0, 1) for arrival in arrivals if arrival <= narrow_last]
    return runs


# POOL

def pool_size(requested, runs):
    """Workers for a number of runs: the cores that this process may use, or the number asked for."""
    workers = len(os.sched_getaffinity(0)) if requested is None else requested
    if workers < 1:
        raise WindowError(f"a pool of {workers} workers runs nothing")
    return min(workers, runs)


def shares(runs, workers):
    """The runs cut in order into one part for each worker, the parts differing in length by one at most."""
    if not 1 <= workers <= len(runs):
        raise WindowError(f"{len(runs)} runs cannot be shared by {workers} workers")
    size, longer = divmod(len(runs), workers)
    parts, start = [], 0
    for number in range(workers):
        end = start + size + (number < longer)
        parts.append(runs[start:end])
        start = end
    return parts


def worker_deck(deck, runs, head):
    """The bench deck with the lines of head after its title, and these runs in place of its own."""
    lines = deck.splitlines()
    text = "\n".join([lines[0], *head, *lines[1:]]) + "\n"
    rows = [" ".join(f"({value})" if value < 0 else str(value) for value in run) for run in runs]
    listed = "compose runs values " + "\n+ ".join(rows)
    text, count = re.subn(r"^compose runs values .*(\n\+.*)*$", lambda _: listed, text, flags=re.MULTILINE)
    if count != 1:
        raise WindowError(f"{DECK.name} composes its runs {count} times, not once")
    return text


@dataclass
class Worker:
    number: int
    first: int
    runs: list
    folder: Path

    def __str__(self):
        return f"worker {self.number} (runs {self.first} to {self.first + len(self.runs) - 1})"


def start(worker, deck):
    worker.folder.mkdir(parents=True, exist_ok=True)
    (worker.folder / RECORDS).unlink(missing_ok=True)
    (worker.folder / "run.sp").write_text(deck)

    # ngspice takes a .spiceinit in its own folder over the one in SPICE_USERINIT_DIR, which signoff
    # sets, so the kit's settings are written here only where that variable is not set.
    init = worker.folder / ".spiceinit"
    if os.environ.get("SPICE_USERINIT_DIR"):
        init.unlink(missing_ok=True)
    else:
        init.write_text("\n".join([*SPICEINIT, "set num_threads=1"]) + "\n")

    with open(worker.folder / "run.log", "w") as log:
        try:
            return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=worker.folder, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise WindowError("ngspice is not on PATH") from None


def collect(worker, code):
    """The worker's records, or why it has none that can be counted."""
    log = (worker.folder / "run.log").read_text(errors="replace")
    errors = list(dict.fromkeys(line.strip() for line in log.splitlines() if ERROR.search(line)))
    if code:
        raise WindowError(f"{worker}: ngspice exited {code}: {'; '.join(errors[:4]) or 'no message'}")
    if errors:
        raise WindowError(f"{worker}: ngspice printed {'; '.join(errors[:4])}")
    path = worker.folder / RECORDS
    if not path.is_file():
        raise WindowError(f"{worker} left no {RECORDS}")
    text = path.read_text()
    try:
        blocks = _blocks(text)
    except WindowError as error:
        raise WindowError(f"{worker}: {error}") from None
    if len(blocks) != len(worker.runs):
        raise WindowError(f"{worker} recorded {len(blocks)} runs, not {len(worker.runs)}")
    return text


def simulate(folder, runs, workers, head):
    """Run the sweep over a pool of ngspice processes and gather their records, in order, into one file."""
    folder = Path(folder)
    (folder / RECORDS).unlink(missing_ok=True)
    deck = DECK.read_text()

    pool, first = [], 1
    for number, part in enumerate(shares(runs, workers), 1):
        pool.append(Worker(number, first, part, folder / f"worker{number}"))
        first += len(part)
    decks = [worker_deck(deck, worker.runs, head) for worker in pool]

    processes = []
    try:
        for worker, text in zip(pool, decks):
            processes.append(start(worker, text))
    finally:
        codes = [process.wait() for process in processes]

    texts, problems = [], []
    for worker, code in zip(pool, codes):
        try:
            texts.append(collect(worker, code))
        except WindowError as error:
            problems.append(str(error))
    if problems:
        raise WindowError("; ".join(problems))
    (folder / RECORDS).write_text("".join(texts))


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


def signoff_file(name):
    value = os.environ.get(name)
    if not value:
        raise WindowError(f"{name} is not set; signoff sets it to the file that the decks include")
    if not Path(value).is_file():
        raise WindowError(f"{name} names {value}, which is not a file")
    return value


def main(argv):
    parser = argparse.ArgumentParser(prog="razor_window", description="Detection window of uvmon_razordff_1.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, help="ngspice processes (default: the cores this process may use)")
    parser.add_argument("--count-only", action="store_true", help=f"count the {RECORDS} already in the folder")
    options = parser.parse_args(argv[1:])
    if not options.folder:
        print("razor_window: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(options.folder)
    path = folder / RECORDS
    supply = os.environ.get("SIGNOFF_VDD")
    try:
        if not options.count_only:
            head = [f'.include "{signoff_file(name)}"' for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
            runs = sweep()
            simulate(folder, runs, pool_size(options.workers, len(runs)), head)
        if not path.is_file():
            raise WindowError(f"{path} not found; the deck wrote no measures")
        runs = read_runs(path.read_text())
        check_sweep(runs, float(supply) if supply else None)
    except (WindowError, MeasureError, ValueError) as error:
        print(f"razor_window: {error}", file=sys.stderr)
        return 1
    write_table(runs, folder / TABLE)
    print("\n".join(report(failures(runs))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
