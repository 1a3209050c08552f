import argparse
import json
import math
import re
import shutil
import sys
import textwrap
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from uvmon import models
from uvmon.corners import ROOT, CornerError, corner_named, read_corners, typical_corner
from uvmon.liberty import LibertyError, read_library
from uvmon.models import ModelError, SimulationError, model_lines, run_ngspice
from uvmon.schematic import SchematicError, read_cdl, simulation_netlist, subcircuit_body
from uvmon.sizing import rst_table
from uvmon.tech import read_json, read_toml

SETTINGS = Path(__file__).parent / "flop_timing.toml"
RUNS = ROOT / "build" / "flop_timing"
RESULT = RUNS / "flop_timing.json"
DOCUMENT = ROOT / "doc" / "razor_timing.rst"
VARIANT_DOCUMENT = RUNS / "razor_timing.rst"
COMMAND = "python -m uvmon.flop_timing"
TARGET = "make razor-timing"
WORKERS = 2  # the machine is shared, so two ngspice runs at most

PS, NS, FF = 1e-12, 1e-9, 1e-15
SLEW_LOW, SLEW_HIGH = 0.2, 0.8  # share of the supply
EDGES = ("rise", "fall")  # edge of D
KIT_PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
OWN_PORTS = KIT_PORTS + ("ERR",)
SUPPLY_NODES = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
SEARCHES = ("setup", "hold", "shadow_hold", "shadow_setup")
BENCH_KEYS = ("slew_ps", "load_fF", "lead_ns", "half_period_ns", "tail_ns", "ample_setup_ns", "late_arrival_ps",
              "error_window_ns", "degrade_pct", "max_step_ps")
DIGITS = 2  # decimals of a figure in ps in the result file
BANDS = ("kit_clock_to_q", "kit_setup_ps", "kit_hold_ps", "own_clock_to_q", "own_error_delay", "shadow_ps")
LIBERTY_FIGURES = ("clock_to_q", "setup", "hold")

# measure failures and the echo of a measure that failed, read by read_measures
TOLERATED = re.compile(r"measure|no such variable|failed!|out of interval")


class TimingError(Exception):
    """The flop timing cannot be run, or a result cannot be read."""


class SearchError(TimingError):
    """A bisection was started on a bracket that does not hold its boundary, or driven past its end."""


# SETTINGS

@dataclass
class Settings:
    ours: str
    kit: str
    schematic: Path
    extracted: str  # with {cell}
    corners: list
    kit_liberty: str  # with {corner}
    target: float
    bench: dict
    iterations: int
    brackets: dict  # search -> (failing end, passing end) in s
    bands: dict
    misses: dict  # (figure, edge) -> reason, for the kit's figures outside their Liberty band


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_settings(path=SETTINGS):
    table = read_toml(path, "flop timing settings", TimingError)
    for key in ("ours", "kit", "schematic", "extracted", "kit_liberty"):
        if not isinstance(table.get(key), str) or not table[key]:
            raise TimingError(f"{path}: {key} must be a name or a path")
    for key, field in (("extracted", "{cell}"), ("kit_liberty", "{corner}")):
        if field not in table[key]:
            raise TimingError(f"{path}: {key} must hold {field}")
    corners = table.get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(name, str) and name for name in corners):
        raise TimingError(f"{path}: corners must be a list of corner names")
    if not _number(table.get("target")) or not 0 < table["target"]:
        raise TimingError(f"{path}: target must be a positive number")

    bench = table.get("bench")
    if not isinstance(bench, dict):
        raise TimingError(f"{path}: [bench] is missing")
    for key in BENCH_KEYS:
        if not _number(bench.get(key)) or bench[key] <= 0:
            raise TimingError(f"{path}: [bench] {key} must be a positive number")
    iterations = bench.get("iterations")
    if not isinstance(iterations, int) or isinstance(iterations, bool) or iterations < 1:
        raise TimingError(f"{path}: [bench] iterations must be a whole number of 1 or more")

    brackets = table.get("brackets")
    if not isinstance(brackets, dict) or set(brackets) != set(SEARCHES):
        raise TimingError(f"{path}: [brackets] must give exactly {', '.join(SEARCHES)}")
    for key, bracket in brackets.items():
        if not (isinstance(bracket, list) and len(bracket) == 2 and all(_number(value) for value in bracket)
                and bracket[0] != bracket[1]):
            raise TimingError(f"{path}: bracket {key} must be two different numbers, the failing end first")

    bands = table.get("bands")
    if not isinstance(bands, dict) or set(bands) != set(BANDS):
        raise TimingError(f"{path}: [bands] must give exactly {', '.join(BANDS)}")
    for key, band in bands.items():
        if not (isinstance(band, list) and len(band) == 2 and all(_number(value) for value in band)
                and band[0] < band[1]):
            raise TimingError(f"{path}: band {key} must be two rising numbers")

    misses = {}
    for entry in table.get("miss", []):
        try:
            key, reason = (entry["figure"], entry["edge"]), entry["reason"]
        except (KeyError, TypeError):
            raise TimingError(f"{path}: a [[miss]] needs a figure, an edge and a reason") from None
        if key[0] not in LIBERTY_FIGURES or key[1] not in EDGES or not isinstance(reason, str) or key in misses:
            raise TimingError(f"{path}: the miss of {key[0]} {key[1]} names an unknown or repeated figure or edge")
        misses[key] = " ".join(reason.split())

    return Settings(table["ours"], table["kit"], ROOT / table["schematic"], table["extracted"], list(corners),
                    str(models.pdk_root() / table["kit_liberty"]), float(table["target"]),
                    {key: float(bench[key]) for key in BENCH_KEYS}, iterations,
                    {key: (bracket[0] * PS, bracket[1] * PS) for key, bracket in brackets.items()},
                    {key: tuple(float(value) for value in band) for key, band in bands.items()}, misses)


# NETLISTS

@dataclass(frozen=True)
class Flop:
    name: str
    ports: tuple
    lines: tuple  # written into the deck
    source: str

    @property
    def shadow(self):
        return "ERR" in self.ports


def _check_ports(name, ports, expected, source):
    if sorted(ports) != sorted(expected):
        raise TimingError(f"{source}: {name} has ports {' '.join(ports)}, not {' '.join(expected)}")


def schematic_flop(path, name):
    """A flop from its CDL, each device an instance of the kit's model."""
    try:
        ports = read_cdl(path, name).ports
        text = simulation_netlist(path, name)
    except SchematicError as error:
        raise TimingError(str(error)) from None
    _check_ports(name, ports, OWN_PORTS, path)
    return Flop(name, tuple(ports), tuple(text.splitlines()), str(path))


def spice_flop(path, name, expected):
    """A flop from an ngspice netlist, included as it is."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"netlist {path} of {name} not found")
    text = path.read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = tuple(words[2:])
            _check_ports(name, ports, expected, path)
            if subcircuit_body(text, name) == []:
                raise TimingError(f"{path}: subcircuit {name} is empty")
            return Flop(name, ports, (f'.include "{path.resolve()}"',), str(path))
    raise TimingError(f"{path} has no subcircuit {name}")


def own_flop(settings, netlist=None):
    path = Path(netlist) if netlist else settings.schematic
    if path.suffix.lower() == ".cdl":
        return schematic_flop(path, settings.ours)
    return spice_flop(path, settings.ours, OWN_PORTS)


def kit_flop(settings, root=ROOT):
    path = Path(root) / settings.extracted.format(cell=settings.kit)
    if not path.is_file():
        raise TimingError(f"extracted netlist {path} not found (signoff extract signoff/uvmon.toml "
                          f"{settings.kit} writes it)")
    return spice_flop(path, settings.kit, KIT_PORTS)


# TIMELINE

@dataclass(frozen=True)
class Timeline:
    """Middles of the CLK edges, in s: an edge R0 and F0 that set the flop, the edges R and F
    under test, and R2 and F2 after them."""

    ramp: float  # rail to rail
    edges: tuple  # R0, F0, R, F, R2, F2
    end: float

    @property
    def rise(self):
        return self.edges[2]

    @property
    def fall(self):
        return self.edges[3]

    @property
    def next_rise(self):
        return self.edges[4]

    @property
    def next_fall(self):
        return self.edges[5]


def timeline(bench):
    ramp = bench["slew_ps"] * PS / (SLEW_HIGH - SLEW_LOW)
    half = bench["half_period_ns"] * NS
    first = bench["lead_ns"] * NS
    if first < ramp / 2:
        raise TimingError(f"lead_ns of {bench['lead_ns']:g} leaves no room for the first CLK ramp")
    if half < bench["error_window_ns"] * NS + ramp or half < bench["ample_setup_ns"] * NS + ramp:
        raise TimingError(f"half_period_ns of {bench['half_period_ns']:g} does not hold the error window "
                          "or the ample setup")
    edges = tuple(first + number * half for number in range(6))
    return Timeline(ramp, edges, edges[-1] + bench["tail_ns"] * NS)


# CASES
# Every case is one copy of the flop with its own D. D holds one value through R0 and F0, so
# that the flop starts clean with Q at that value and ERR low, and makes its last edge in the
# cycle under test.

@dataclass(frozen=True)
class Case:
    kind: str  # ample, setup, hold, shadow_hold, shadow_setup or late
    edge: str  # last edge of D
    offset: float  # s, the figure that places the last edge of D
    slot: str = ""  # failing or passing, at the ends of a bracket

    @property
    def tag(self):
        return "_".join(part for part in (self.kind, self.edge, self.slot) if part)


# last edge of D before (-1) or after (+1) the CLK edge R or F
PLACEMENT = {
    "ample": ("rise", -1),
    "setup": ("rise", -1),
    "hold": ("rise", 1),
    "late": ("rise", 1),
    "shadow_hold": ("fall", 1),
    "shadow_setup": ("fall", -1),
}

KIND_NAMES = {
    "ample": "CLK-to-Q with ample setup",
    "setup": "setup",
    "hold": "hold",
    "shadow_hold": "shadow hold",
    "shadow_setup": "shadow setup",
    "late": "CLK fall to ERR",
}

CAPTURING = ("ample", "setup", "hold")  # cases in which Q changes at R


def describe_case(case):
    text = f"{KIND_NAMES[case.kind]}, D {'rising' if case.edge == 'rise' else 'falling'}"
    return f"{text}, {case.slot} end" if case.slot else text


def d_edges(case, times, bench):
    """Middles of the edges of D in s, and the level that D starts from."""
    clock, sign = PLACEMENT[case.kind]
    last = (times.rise if clock == "rise" else times.fall) + sign * case.offset
    starts_high = case.edge == "fall"

    # A hold case first takes the opposite value with ample setup, so that Q switches at R
    # and D then changes back after R.
    if case.kind == "hold":
        return [times.rise - bench["ample_setup_ns"] * NS, last], not starts_high
    return [last], starts_high


def captured_high(case):
    """Whether Q is to take the high value at R, in the cases where it switches."""
    return (case.edge == "rise") != (case.kind == "hold")


# MEASURES

MEASURE_TEXT = {
    "q_cross": "Q first crossing VDD/2 towards the captured value after R",
    "q_last": "Q last crossing VDD/2 between R and R2",
    "q_end": "Q just before R2",
    "q_extreme": "Q at its nearest to the new value from R to R2",
    "err_start": "ERR just before F",
    "err_peak": "highest ERR in the window after F",
    "err_rise": "ERR rising through VDD/2 after F",
    "err_fall": "ERR falling through VDD/2 after F2",
}

ALWAYS = {
    "ample": ("q_end", "q_cross", "q_last"),
    "setup": ("q_end",),
    "hold": ("q_end",),
    "shadow_hold": ("q_extreme", "err_start", "err_peak"),
    "shadow_setup": ("q_extreme", "err_start", "err_peak"),
    "late": ("q_extreme", "err_start", "err_rise", "err_fall"),
}
SWITCHED = ("q_cross", "q_last")  # read once Q has the captured value at R2


def measure_name(case, measure):
    return f"{case.tag}_{measure}"


def describer(cases):
    texts = {measure_name(case, measure): f"{MEASURE_TEXT[measure]}, {describe_case(case)}"
             for case in cases for measure in MEASURE_TEXT}
    return lambda name: texts.get(name, "unknown measure")


def measure_lines(case, times, vdd, bench):
    half = vdd / 2
    early = times.ramp / 2
    start, stop = times.rise - early, times.next_rise - early
    before_fall = times.fall - early
    q, err = f"v(q_{case.tag})", f"v(err_{case.tag})"
    window = {"shadow_hold": stop, "shadow_setup": times.fall + bench["error_window_ns"] * NS}
    if case.kind in CAPTURING:
        toward = "rise" if captured_high(case) else "fall"
        lines = {
            "q_end": f"find {q} at={stop:.6e}",
            "q_cross": f"when {q}={half:g} {toward}=1 td={start:.6e}",
            "q_last": f"when {q}={half:g} cross=last from={start:.6e} to={stop:.6e}",
        }
        measures = ALWAYS[case.kind] + tuple(name for name in SWITCHED if name not in ALWAYS[case.kind])
    else:
        lines = {
            "q_extreme": f"{'max' if case.edge == 'rise' else 'min'} {q} from={start:.6e} to={stop:.6e}",
            "err_start": f"find {err} at={before_fall:.6e}",
            "err_peak": f"max {err} from={before_fall:.6e} to={window.get(case.kind, stop):.6e}",
            "err_rise": f"when {err}={half:g} rise=1 td={before_fall:.6e}",
            "err_fall": f"when {err}={half:g} fall=1 td={times.next_fall - early:.6e}",
        }
        measures = ALWAYS[case.kind]
    return [f"meas tran {measure_name(case, measure)} {lines[measure]}" for measure in measures]


# DECK

def _pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points) + ")"


def ramps(middles, starts_high, ramp, vdd):
    """Points of a waveform that starts low or high and ramps at each middle, alternating."""
    level = vdd if starts_high else 0.0
    points = [(0.0, level)]
    for middle in middles:
        points += [(middle - ramp / 2, level), (middle + ramp / 2, vdd - level)]
        level = vdd - level
    return points


def check_case(case, times, bench):
    """D must change after F0 and before R2, so that the setting cycle and the cycle under test stay apart."""
    middles, starts_high = d_edges(case, times, bench)
    low, high = times.edges[1] + times.ramp, times.next_rise - times.ramp
    for moment in middles:
        if not low <= moment <= high:
            raise TimingError(f"{describe_case(case)}: D would change at {moment / NS:.4g} ns, outside the cycle "
                              f"under test ({low / NS:.4g} to {high / NS:.4g} ns); narrow its bracket")
    if any(later - earlier < times.ramp for earlier, later in zip(middles, middles[1:])):
        raise TimingError(f"{describe_case(case)}: the edges of D would overlap; narrow its bracket")
    return middles, starts_high


def deck(flop, corner, cases, bench, title):
    times = timeline(bench)
    vdd = corner.vdd
    load = bench["load_fF"] * FF
    step = bench["max_step_ps"] * PS
    lines = [
        title,
        *model_lines(corner.process),
        f".temp {corner.temp:g}",
        ".option method=gear klu",
        *flop.lines,
        "",
        "* supply and clock",
        f"Vpwr vpwr 0 {vdd:g}",
        f"Vclk clk 0 {_pwl(ramps(times.edges, False, times.ramp, vdd))}",
    ]
    for case in cases:
        middles, starts_high = check_case(case, times, bench)
        tag = case.tag
        nodes = {"CLK": "clk", "D": f"d_{tag}", "Q": f"q_{tag}", "ERR": f"err_{tag}", **SUPPLY_NODES}
        lines += [
            "",
            f"* {describe_case(case)}: D starts {'high' if starts_high else 'low'} and switches at "
            + ", ".join(f"{moment / NS:.6g}" for moment in middles) + " ns",
            f"Vd_{tag} d_{tag} 0 {_pwl(ramps(middles, starts_high, times.ramp, vdd))}",
            f"X{tag} {' '.join(nodes[port] for port in flop.ports)} {flop.name}",
            f"Cq_{tag} q_{tag} 0 {load:.6e}",
        ]
        if flop.shadow:
            lines.append(f"Cerr_{tag} err_{tag} 0 {load:.6e}")

    # only the late arrivals are followed past R2
    stop = times.end if any(case.kind == "late" for case in cases) else times.next_rise
    lines += ["", "* crossings at VDD/2, levels and extremes of Q and ERR", ".control", "set num_threads=1",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"]
    measures = []
    for case in cases:
        case_lines = measure_lines(case, times, vdd, bench)
        lines += case_lines
        measures += [line.split()[2] for line in case_lines]
    lines += [f'echo "m {name} = $&{name}"' for name in measures]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# VERDICTS

@dataclass(frozen=True)
class Verdict:
    passed: bool
    delay: float = None  # s, CLK-to-Q of a setup case that passed


def _read(log, names, cases):
    try:
        return models.read_measures(log, names, describer(cases))
    except models.MeasureError as error:
        raise TimingError(str(error)) from None


def at_captured(case, level, vdd):
    return level > vdd / 2 if captured_high(case) else level < vdd / 2


def read_values(log, cases, vdd):
    """The measures of every case; the crossings of a setup or hold case are read only when Q
    has the captured value at R2, because otherwise they may not exist."""
    names = [measure_name(case, measure) for case in cases for measure in ALWAYS[case.kind]]
    values = _read(log, names, cases)
    switched = [case for case in cases if case.kind in ("setup", "hold")
                and at_captured(case, values[measure_name(case, "q_end")], vdd)]
    values.update(_read(log, [measure_name(case, measure) for case in switched for measure in SWITCHED], cases))
    return values


def _fault(case, what):
    raise TimingError(f"{describe_case(case)}: {what}")


def check_quiet(case, values, vdd):
    """Q at the old value from R to R2 and ERR low before F, as the shadow latch's cases assume."""
    extreme = values[measure_name(case, "q_extreme")]
    if (extreme > vdd / 2) if case.edge == "rise" else (extreme < vdd / 2):
        _fault(case, "Q crossed VDD/2 between R and R2, so D did not arrive after R")
    if values[measure_name(case, "err_start")] > vdd / 2:
        _fault(case, "ERR was high before F, so the flop did not start clean")


def switched_once(case, values, vdd):
    """Whether Q has the captured value at R2 after crossing VDD/2 exactly once."""
    if not at_captured(case, values[measure_name(case, "q_end")], vdd):
        return False
    return values[measure_name(case, "q_last")] == values[measure_name(case, "q_cross")]


def clock_to_q(case, values, times):
    return values[measure_name(case, "q_cross")] - times.rise


def verdict(case, values, vdd, times, reference, degrade_pct):
    """Whether a case meets the criterion of its search; reference is the ample CLK-to-Q of its edge."""
    name = lambda measure: measure_name(case, measure)
    if case.kind == "setup":
        if not switched_once(case, values, vdd):
            return Verdict(False)
        delay = clock_to_q(case, values, times)
        passed = delay <= reference * (1 + degrade_pct / 100)
        return Verdict(passed, delay if passed else None)
    if case.kind == "hold":
        return Verdict(switched_once(case, values, vdd))
    if case.kind == "shadow_hold":
        check_quiet(case, values, vdd)
        return Verdict(values[name("err_peak")] < vdd / 2)
    if case.kind == "shadow_setup":
        check_quiet(case, values, vdd)
        return Verdict(values[name("err_peak")] > vdd / 2)
    raise TimingError(f"{describe_case(case)} has no criterion")


def ample_delay(case, values, vdd, times):
    if not switched_once(case, values, vdd):
        _fault(case, "Q did not switch once to the new value")
    delay = clock_to_q(case, values, times)
    if not 0 < delay < times.fall - times.rise:
        _fault(case, f"CLK-to-Q of {delay / PS:.4g} ps lies outside the high phase")
    return delay


def error_delays(case, values, vdd, times):
    check_quiet(case, values, vdd)
    rise = values[measure_name(case, "err_rise")] - times.fall
    fall = values[measure_name(case, "err_fall")] - times.next_fall
    for label, delay, limit in (("rising", rise, times.next_rise - times.fall),
                                ("falling", fall, times.end - times.next_fall)):
        if not 0 < delay < limit:
            _fault(case, f"ERR {label} {delay / PS:.4g} ps after its CLK edge lies outside its window")
    return rise, fall


# BISECTION

class Bisection:
    """Halves a bracket a fixed number of times, keeping a failing and a passing end."""

    def __init__(self, failing, passing, iterations, what):
        if failing == passing or iterations < 1:
            raise SearchError(f"{what}: a bracket needs two different ends and one step or more")
        self.failing, self.passing = failing, passing
        self.iterations, self.steps, self.what = iterations, 0, what
        self.started = False
        self.detail = None  # what was measured at the passing end

    def start(self, failing_passed, passing_passed, detail=None):
        """Verdicts at both ends; the boundary must lie between them."""
        if failing_passed or not passing_passed:
            raise SearchError(
                f"{self.what}: the bracket {self.failing / PS:g} to {self.passing / PS:g} ps does not hold the "
                f"boundary (the criterion {'passes' if failing_passed else 'fails'} at {self.failing / PS:g} ps "
                f"and {'passes' if passing_passed else 'fails'} at {self.passing / PS:g} ps)")
        self.started, self.detail = True, detail

    @property
    def middle(self):
        return (self.failing + self.passing) / 2

    @property
    def done(self):
        return self.steps == self.iterations

    def record(self, passed, detail=None):
        if not self.started:
            raise SearchError(f"{self.what}: the ends of the bracket were not judged")
        if self.done:
            raise SearchError(f"{self.what}: the bisection has run its {self.iterations} steps")
        if passed:
            self.passing, self.detail = self.middle, detail
        else:
            self.failing = self.middle
        self.steps += 1

    def result(self):
        """The passing end of the last bracket and what was measured there."""
        if not self.done:
            raise SearchError(f"{self.what}: the bisection stopped after {self.steps} of {self.iterations} steps")
        return self.passing, self.detail


def worse(values):
    """The data edge with the larger figure, and that figure; a tie goes to the rising edge."""
    if set(values) != set(EDGES) or not all(_number(value) for value in values.values()):
        raise TimingError(f"a worse edge needs a number for each of {', '.join(EDGES)}, not {values!r}")
    edge = max(EDGES, key=lambda edge: (values[edge], edge == "rise"))
    return edge, values[edge]


# RUN

class Counter:
    def __init__(self):
        self.runs = self.copies = 0
        self._lock = threading.Lock()

    def add(self, copies):
        with self._lock:
            self.runs += 1
            self.copies += copies


def simulate(flop, corner, cases, bench, folder, counter, title):
    run_ngspice(deck(flop, corner, cases, bench, title), folder, tolerate=TOLERATED)
    counter.add(len(cases))
    return read_values((Path(folder) / "run.log").read_text(), cases, corner.vdd)


def searches_of(flop):
    return [kind for kind in SEARCHES if flop.shadow or not kind.startswith("shadow")]


def time_flop(flop, corner, settings, folder, counter):
    """Every figure of one flop at one corner, in s."""
    bench = settings.bench
    times = timeline(bench)
    vdd = corner.vdd
    title = f"Flop timing bench: {flop.name} at {corner.name}"
    shutil.rmtree(folder, ignore_errors=True)
    ample = {edge: Case("ample", edge, bench["ample_setup_ns"] * NS) for edge in EDGES}
    late = {edge: Case("late", edge, bench["late_arrival_ps"] * PS) for edge in EDGES} if flop.shadow else {}
    kinds = searches_of(flop)
    ends = [Case(kind, edge, end, slot) for kind in kinds for edge in EDGES
            for slot, end in zip(("failing", "passing"), settings.brackets[kind])]

    # ample setup, late arrivals and the ends of every bracket
    values = simulate(flop, corner, [*ample.values(), *late.values(), *ends], bench, Path(folder) / "ends", counter,
                      f"{title}, ample setup, late arrival and bracket ends")
    reference = {edge: ample_delay(case, values, vdd, times) for edge, case in ample.items()}
    figures = {"clock_to_q": dict(reference)}
    if flop.shadow:
        delays = {edge: error_delays(case, values, vdd, times) for edge, case in late.items()}
        figures["error_rise"] = {edge: rise for edge, (rise, _) in delays.items()}
        figures["error_fall"] = {edge: fall for edge, (_, fall) in delays.items()}

    searches = {}
    for kind in kinds:
        for edge in EDGES:
            failing, passing = (verdict(Case(kind, edge, end, slot), values, vdd, times, reference[edge],
                                        bench["degrade_pct"])
                                for slot, end in zip(("failing", "passing"), settings.brackets[kind]))
            search = Bisection(*settings.brackets[kind], settings.iterations,
                               f"{flop.name} at {corner.name}, {describe_case(Case(kind, edge, 0.0))}")
            search.start(failing.passed, passing.passed, passing.delay)
            searches[kind, edge] = search

    # bisection, every search a step at a time
    for step in range(1, settings.iterations + 1):
        cases = {key: Case(key[0], key[1], search.middle) for key, search in searches.items()}
        values = simulate(flop, corner, list(cases.values()), bench, Path(folder) / f"step{step:02d}", counter,
                          f"{title}, bisection step {step} of {settings.iterations}")
        for key, case in cases.items():
            found = verdict(case, values, vdd, times, reference[case.edge], bench["degrade_pct"])
            searches[key].record(found.passed, found.delay)

    for kind in kinds:
        figures[kind] = {}
        for edge in EDGES:
            figure, delay = searches[kind, edge].result()
            figures[kind][edge] = figure
            if kind == "setup":
                figures.setdefault("setup_clock_to_q", {})[edge] = delay
                figures.setdefault("setup_plus_clock_to_q", {})[edge] = figure + delay
    return figures


# RESULT FILE

FIGURES = ("clock_to_q", "setup", "setup_clock_to_q", "setup_plus_clock_to_q", "hold", "shadow_hold",
           "shadow_setup", "error_rise", "error_fall")
KIT_FIGURES = FIGURES[:5]


def _ps(value):
    if not _number(value):
        raise TimingError(f"figure {value!r} is not a finite number")
    return round(value / PS, DIGITS)


def result_file(settings, flops, figures, resolution, counter):
    cells = {}
    for flop in flops:
        corners = {}
        for corner in settings.corners:
            found = figures.get((flop.name, corner))
            expected = FIGURES if flop.shadow else KIT_FIGURES
            if found is None or set(found) != set(expected):
                raise TimingError(f"{flop.name} has no complete set of figures at {corner}")
            corners[corner] = {f"{figure}_ps": {edge: _ps(found[figure][edge]) for edge in EDGES}
                               for figure in expected}
        cells[flop.name] = {"netlist": _relative(flop.source), "corners": corners}
    return {
        "slew_ps": settings.bench["slew_ps"],
        "load_fF": settings.bench["load_fF"],
        "degrade_pct": settings.bench["degrade_pct"],
        "iterations": settings.iterations,
        "resolution_ps": {kind: round(value / PS, 4) for kind, value in resolution.items()},
        "corners": list(settings.corners),
        "ours": settings.ours,
        "kit": settings.kit,
        "cells": cells,
        "ngspice_runs": counter.runs,
        "flop_copies": counter.copies,
    }


def _relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_result(path=RESULT):
    path = Path(path)
    result = read_json(path, "flop timing result", TimingError, TARGET)
    try:
        for name, expected in ((result["ours"], FIGURES), (result["kit"], KIT_FIGURES)):
            for corner in result["corners"]:
                found = result["cells"][name]["corners"][corner]
                for figure in expected:
                    for edge in EDGES:
                        if not _number(found[f"{figure}_ps"][edge]):
                            raise TimingError(f"flop timing result {path}: {name} {corner} {figure} {edge} "
                                              "is not a number")
    except (KeyError, TypeError) as error:
        raise TimingError(f"flop timing result {path} lacks {error}") from None
    return result


def ratio(ours, kit):
    if not (_number(ours) and _number(kit)) or kit <= 0 or ours <= 0:
        raise TimingError(f"no ratio of {ours!r} to {kit!r}")
    return ours / kit


def headline(result, corner):
    """Our worse-edge setup plus CLK-to-Q over the kit's at a corner."""
    values = [worse(result["cells"][name]["corners"][corner]["setup_plus_clock_to_q_ps"])[1]
              for name in (result["ours"], result["kit"])]
    return ratio(*values)


# KIT'S LIBERTY

def liberty_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"Liberty {path} not found")
    try:
        found = read_library(path.read_text()).find("cell", name)
    except LibertyError as error:
        raise TimingError(f"Liberty {path}: {error}") from None
    if len(found) != 1:
        raise TimingError(f"Liberty {path} has {len(found)} cells named {name}, not one")
    return found[0]


def liberty_figures(cell, slew, load):
    """CLK-to-Q, setup and hold of a flop at one CLK and D slew and one load in s and F, in s."""
    def lookup():
        timing = cell.one("pin", "Q").one("timing")
        figures = {"clock_to_q": {"rise": timing.table("cell_rise").at(slew / NS, load / 1e-12),
                                  "fall": timing.table("cell_fall").at(slew / NS, load / 1e-12)}}
        for group in cell.one("pin", "D").find("timing"):
            kind = {"setup_rising": "setup", "hold_rising": "hold"}.get(group.attributes.get("timing_type"))
            if kind in figures:
                raise LibertyError(f"pin D has two {kind} arcs")
            if kind:
                figures[kind] = {edge: group.table(f"{edge}_constraint").at(slew / NS, slew / NS)
                                 for edge in EDGES}
        for kind in ("setup", "hold"):
            if kind not in figures:
                raise LibertyError(f"pin D has no {kind} arc")
        return figures
    try:
        found = lookup()
    except (LibertyError, ValueError) as error:
        raise TimingError(f"Liberty cell {cell.arguments[0]}: {error}") from None
    return {kind: {edge: value * NS for edge, value in values.items()} for kind, values in found.items()}


# DOCUMENT

LABELS = {
    "clock_to_q_ps": "CLK-to-Q, ample setup",
    "setup_ps": "Setup",
    "setup_clock_to_q_ps": "CLK-to-Q at the setup point",
    "setup_plus_clock_to_q_ps": "Setup plus CLK-to-Q",
    "hold_ps": "Hold",
    "shadow_hold_ps": "Shadow hold against F",
    "shadow_setup_ps": "Shadow setup against F",
    "error_rise_ps": "CLK fall to ERR rise",
    "error_fall_ps": "CLK fall to ERR fall",
}


def _paragraph(text):
    return [*textwrap.wrap(text, 100), ""]


def _bullets(items):
    lines = []
    for item in items:
        lines += textwrap.wrap(item, 100, initial_indent="- ", subsequent_indent="  ")
    return lines + [""]


def document(result, settings, corners, liberty, command=COMMAND):
    bench = settings.bench
    ours, kit = result["ours"], result["kit"]
    typical = typical_corner([corner for corner in corners if corner.name in settings.corners]).name
    resolution = max(result["resolution_ps"].values())
    lines = ["Razor flop timing", "=================", ""]
    lines += _paragraph(
        f"{ours} is a positive-edge flop with a shadow latch and an error latch. Q takes D at the rising "
        "CLK edge. The shadow latch is transparent while CLK is high and holds the value that D has at the "
        "falling edge. The error latch compares the two while CLK is low and holds the comparison through "
        f"the next high phase, so ERR is asserted when D changed between the two edges. We time it on one "
        f"bench beside the kit's {kit}, which is simulated from the netlist that signoff extract writes "
        "from its layout. Our flop is simulated from its schematic.")

    lines += ["Bench", "-----", ""]
    lines += _paragraph(
        f"CLK and D are straight ramps of {bench['slew_ps']:g} ps from 20% to 80% of VDD, and Q and ERR "
        f"each drive {bench['load_fF']:g} fF. The clock has a half period of {bench['half_period_ns']:g} ns. "
        "A first rising edge R0 sets Q to the value that D starts from, and D makes its last edge in the "
        "cycle under test, which starts at the rising edge R and has its falling edge at F. Times are taken "
        "where CLK, D, Q "
        "and ERR cross VDD/2. Every case is a copy of the flop with its own D, and the copies of one step "
        f"share a transient with a time step of at most {bench['max_step_ps']:g} ps. The data edge of each "
        "figure is the edge of D.")
    lines += _bullets([
        f"CLK-to-Q is taken with D settled {bench['ample_setup_ns']:g} ns before R.",
        f"Setup is the latest arrival of D before R at which CLK-to-Q is at most {bench['degrade_pct']:g}% "
        "above its ample-setup value. Q must cross VDD/2 once between R and R2. The CLK-to-Q at that point "
        "is reported with it.",
        f"Hold is the earliest change of D after R that leaves Q at the value captured at R. D takes that "
        f"value {bench['ample_setup_ns']:g} ns before R, opposite to Q, so Q switches at R. Q must cross "
        "VDD/2 once between R and R2, so a glitch back towards the new value fails.",
        "Shadow hold is the earliest change of D after F that leaves ERR below VDD/2 until R2, with the "
        "value captured at R on time.",
        "Shadow setup is the latest arrival of D before F at which ERR rises through VDD/2 within "
        f"{bench['error_window_ns']:g} ns of F. D arrives after R, so Q keeps the old value, and the run "
        "fails if Q moves.",
        f"CLK fall to ERR is taken with D arriving {bench['late_arrival_ps']:g} ps after R, from F to ERR "
        "rising, and from the next falling edge to ERR falling once the following cycle is clean.",
    ])
    lines += _paragraph(
        f"Each search is a bisection of {settings.iterations} steps from a bracket whose ends are "
        "simulated first. The run stops with an error when the criterion does not fail at one end and pass "
        f"at the other. The figure is the passing end of the last bracket, so it is at most "
        f"{resolution:.2g} ps pessimistic. The worse edge is the one with the larger figure. The searches "
        "of one flop at one corner step together, one ngspice run a step with one thread, and at most two "
        "runs go at once.")

    lines += ["Results", "-------", ""]
    named = {corner.name: corner.process for corner in corners if corner.name in settings.corners}
    lines += _paragraph(
        f"The figures below were written by ``{command}`` ({result['ngspice_runs']} ngspice runs, "
        f"{result['flop_copies']} flop copies), in ps. Ours is {ours} and kit is {kit}, at "
        + " and ".join(f"{corner} ({named[corner]})" for corner in settings.corners)
        + f". A dash marks a figure that {kit} does not have.")
    header = ["Figure", "D edge"]
    for corner in settings.corners:
        header += [f"Ours, {named[corner]}", f"Kit, {named[corner]}"]
    rows = []
    for figure in (f"{name}_ps" for name in FIGURES):
        values = {(name, corner): result["cells"][name]["corners"][corner].get(figure)
                  for name in (ours, kit) for corner in settings.corners}
        for edge in (*EDGES, "worse"):
            row = [LABELS[figure] if edge == "rise" else "", edge]
            for corner in settings.corners:
                for name in (ours, kit):
                    found = values[name, corner]
                    if found is None:
                        row.append("-")
                    elif edge == "worse":
                        picked, value = worse(found)
                        row.append(f"{value:.1f} ({picked})")
                    else:
                        row.append(f"{found[edge]:.1f}")
            rows.append(row)
    lines += rst_table(header, rows) + [""]

    ratios = {corner: headline(result, corner) for corner in settings.corners}
    met = "meets" if ratios[typical] <= settings.target else "misses"
    lines += _paragraph(
        f"Our setup plus CLK-to-Q over that of {kit}, on the worse data edge of each, is "
        + " and ".join(f"{ratios[corner]:.3f} at {corner}" for corner in settings.corners)
        + f". At {typical} it {met} the target of {settings.target:g}.")

    lines += ["Second opinions", "---------------", ""]
    bands = settings.bands
    shadow = result["cells"][ours]["corners"][typical]
    gap = min(abs(shadow[f"{kind}_ps"]["rise"] - shadow[f"{kind}_ps"]["fall"]) for kind in ("shadow_hold", "shadow_setup"))
    nearest = min(abs(shadow[f"{kind}_ps"][edge]) for kind in ("shadow_hold", "shadow_setup") for edge in EDGES)
    hold_gap = abs(liberty["hold"]["rise"] - liberty["hold"]["fall"]) / PS
    lines += _paragraph(
        "Every kind of figure is held against a reference that does not come from this bench, in "
        "tests/test_flop_timing.py at the typical corner. The tests also check that the bands of the "
        "kit's CLK-to-Q and setup and of our CLK-to-Q would catch a factor of 2 or one data edge taken "
        "for the other, and that the band of CLK fall to ERR would catch ERR rising taken for ERR "
        f"falling. The hold band does not separate the kit's two data edges, whose Liberty holds lie "
        f"{hold_gap:.0f} ps apart.")
    lines += _bullets([
        f"CLK-to-Q, setup and hold of {kit} against the kit's Liberty, read with Table.at at a CLK and D "
        f"slew of {bench['slew_ps']:g} ps and a load of {bench['load_fF']:g} fF. The bench's CLK-to-Q must "
        f"lie within {_band(bands['kit_clock_to_q'])} times the Liberty's, its setup within "
        f"{_band(bands['kit_setup_ps'])} ps of it and its hold within {_band(bands['kit_hold_ps'])} ps. "
        "The test runs the setup and hold criteria at the two ends of each band rather than the search. "
        "The Liberty's timing groups carry a violation_delay_degrade_pct of 10, which is the criterion of "
        "our setup, while our hold is looser. Its constraint tables are indexed at 10, 500 and 1500 ps "
        "only, so the values read between them are rough.",
        f"CLK-to-Q and CLK fall to ERR of {ours} against a plain transient deck written in the test, "
        "which shares only the netlist and the models with the bench. It has a pulse clock, trigger and "
        "target measures, trapezoidal integration and ngspice's own step control. The bench must lie "
        f"within {_band(bands['own_clock_to_q'])} times the plain deck's CLK-to-Q and "
        f"{_band(bands['own_error_delay'])} times its CLK fall to ERR.",
        f"Shadow hold and shadow setup of {ours} in this note against the same plain deck, whose ERR "
        f"criterion must fail at the figure plus {bands['shadow_ps'][0]:g} ps and pass at the figure plus "
        f"{bands['shadow_ps'][1]:g} ps. The two data edges of each figure lie {gap:.1f} ps apart or more, "
        f"and every figure is {nearest:.1f} ps or more from zero.",
    ])
    rows = []
    measured = result["cells"][kit]["corners"][typical]
    for kind in LIBERTY_FIGURES:
        for edge in EDGES:
            bench_value, reference = measured[f"{kind}_ps"][edge], liberty[kind][edge] / PS
            if kind == "clock_to_q":
                low, high = bands["kit_clock_to_q"]
                check = bench_value / reference
                text = f"{check:.3f} times"
            else:
                low, high = bands[f"kit_{kind}_ps"]
                check = bench_value - reference
                text = f"{check:+.1f} ps"
            rows.append([LABELS[f"{kind}_ps"], edge, f"{bench_value:.1f}", f"{reference:.1f}",
                         text + ("" if low <= check <= high else " (out)")])
    lines += _paragraph(f"{kit} at {typical} against the kit's Liberty:")
    lines += rst_table(["Figure", "D edge", "Bench (ps)", "Liberty (ps)", "Bench against Liberty"], rows) + [""]
    if settings.misses:
        lines += _paragraph("The rows marked out lie outside their band. The tests list them as expected "
                            "failures, each with its reason:")
        lines += _bullets([f"{LABELS[f'{kind}_ps']}, D {'rising' if edge == 'rise' else 'falling'}: {reason}"
                           for (kind, edge), reason in settings.misses.items()])
    return "\n".join(lines).rstrip("\n") + "\n"


def _band(band):
    return f"{band[0]:g} to {band[1]:g}"


# MAIN

def run(settings, netlist=None, jobs=WORKERS, runs=RUNS, root=ROOT):
    corners = read_corners()
    chosen = [corner_named(corners, name) for name in settings.corners]
    flops = [own_flop(settings, netlist), kit_flop(settings, root)]
    counter = Counter()
    tasks = [(flop, corner) for flop in flops for corner in chosen]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, WORKERS))) as pool:
        futures = {(flop.name, corner.name): pool.submit(time_flop, flop, corner, settings,
                                                           Path(runs) / corner.name / flop.name, counter)
                   for flop, corner in tasks}
        figures = {key: future.result() for key, future in futures.items()}
    resolution = {kind: abs(high - low) / 2 ** settings.iterations for kind, (low, high) in settings.brackets.items()}
    return result_file(settings, flops, figures, resolution, counter), corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Time our Razor flop beside the kit's dfxtp_1.")
    parser.add_argument("--netlist", help="netlist of our flop, a CDL or an ngspice netlist (default: its schematic); "
                                          f"the note then goes to {VARIANT_DOCUMENT.relative_to(ROOT)}")
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS, help=f"ngspice runs at once (at most {WORKERS})")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= WORKERS:
        parser.error(f"-j takes 1 to {WORKERS}")
    command = COMMAND + (f" --netlist {arguments.netlist}" if arguments.netlist else "")
    target = VARIANT_DOCUMENT if arguments.netlist else DOCUMENT
    start = time.monotonic()
    RESULT.unlink(missing_ok=True)
    try:
        settings = read_settings()
        result, corners = run(settings, arguments.netlist, arguments.jobs)
        RESULT.parent.mkdir(parents=True, exist_ok=True)
        RESULT.write_text(json.dumps(result, indent=2) + "\n")
        typical = typical_corner([corner for corner in corners if corner.name in settings.corners]).name
        cell = liberty_cell(settings.kit_liberty.format(corner=typical), settings.kit)
        liberty = liberty_figures(cell, settings.bench["slew_ps"] * PS, settings.bench["load_fF"] * FF)
        text = document(read_result(RESULT), settings, corners, liberty, command)
    except (TimingError, CornerError, ModelError, SimulationError) as error:
        print(f"flop_timing: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    for corner in settings.corners:
        print(f"{corner}: setup plus CLK-to-Q, ours over the kit's, worse edges: {headline(result, corner):.3f}")
    print(f"wrote {RESULT.relative_to(ROOT)}")
    print(f"wrote {target.relative_to(ROOT)}")
    print(f"flop_timing: {result['ngspice_runs']} ngspice runs, {result['flop_copies']} flop copies, "
          f"{time.monotonic() - start:.1f} s with {arguments.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
