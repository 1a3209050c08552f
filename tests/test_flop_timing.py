import dataclasses
import functools
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from uvmon.corners import ROOT, corner_named, read_corners
from uvmon.flop_timing import (
    DOCUMENT, EDGES, FF, NS, OWN_PORTS, PS, Bisection, Case, Counter, Flop, SearchError, TimingError,
    ample_delay, check_quiet, deck, document, error_delays, headline, kit_flop, liberty_cell, liberty_figures, main,
    measure_name, own_flop, read_result, read_settings, read_values, simulate, spice_flop, time_flop, timeline,
    verdict, worse)
from uvmon.models import model_lines, run_ngspice
from uvmon.schematic import simulation_netlist

CASES = ROOT / "tests" / "cases" / "flop_timing"
BUILD = ROOT / "build" / "tests" / "flop_timing"
TYPICAL = "tt_025C_1v80"
VDD = 1.8
HALF = VDD / 2
STEP = 1000 * PS / 2 ** 10  # last bracket of a search of 1000 ps in 10 steps


@functools.cache
def settings():
    return read_settings()


@functools.cache
def typical():
    return corner_named(read_corners(), TYPICAL)


def times():
    return timeline(settings().bench)


# BISECTION

def drive(search, passes):
    """Judges both ends, then steps until the search is done; returns the values it tried."""
    search.start(passes(search.failing), passes(search.passing), search.passing)
    tried = []
    while not search.done:
        tried.append(search.middle)
        search.record(passes(search.middle), search.middle)
    return tried


@pytest.mark.parametrize("boundary", [-299.9e-12, 0.0, 123.4e-12, 699.9e-12])
def test_bisection_runs_exactly_its_step_count(boundary):
    search = Bisection(-300 * PS, 700 * PS, 10, "test search")
    tried = drive(search, lambda value: value >= boundary)
    assert len(tried) == 10
    figure, detail = search.result()
    assert boundary <= figure < boundary + STEP
    assert detail == figure
    with pytest.raises(SearchError, match="has run its 10 steps"):
        search.record(True)


def test_bisection_ends_just_inside_its_criterion():
    # The first middle is 200 ps: a criterion that passes there exactly keeps it, and one that
    # needs a hair more ends a whole last step above it.
    exact = Bisection(-300 * PS, 700 * PS, 10, "test search")
    first = exact.middle
    assert first == pytest.approx(200 * PS, abs=1e-24)
    drive(exact, lambda value: value >= first)
    assert exact.result()[0] == first

    above = Bisection(-300 * PS, 700 * PS, 10, "test search")
    drive(above, lambda value: value > first)
    assert above.result()[0] == pytest.approx(first + STEP, abs=1e-18)


def test_bisection_works_from_a_failing_end_above_the_passing_end():
    search = Bisection(500 * PS, -500 * PS, 12, "test search")
    drive(search, lambda value: value <= -37.3 * PS)
    figure, _ = search.result()
    assert -37.3 * PS - 1000 * PS / 2 ** 12 < figure <= -37.3 * PS


@pytest.mark.parametrize("failing_passed, passing_passed", [(True, True), (False, False), (True, False)])
def test_bracket_without_the_boundary_is_an_error(failing_passed, passing_passed):
    search = Bisection(-300 * PS, 700 * PS, 10, "setup of a test flop, D rising")
    with pytest.raises(SearchError, match=r"setup of a test flop, D rising: the bracket -300 to 700 ps does not hold"):
        search.start(failing_passed, passing_passed)
    with pytest.raises(SearchError, match="ends of the bracket were not judged"):
        search.record(True)


def test_unfinished_bisection_gives_no_figure():
    search = Bisection(-300 * PS, 700 * PS, 10, "test search")
    search.start(False, True)
    search.record(True)
    with pytest.raises(SearchError, match="stopped after 1 of 10 steps"):
        search.result()


def test_bracket_with_equal_ends_is_refused():
    with pytest.raises(SearchError, match="two different ends"):
        Bisection(100 * PS, 100 * PS, 10, "test search")


def test_bracket_that_misses_the_boundary_stops_the_run():
    narrow = dataclasses.replace(settings(), brackets={**settings().brackets, "setup": (300 * PS, 700 * PS)})
    with pytest.raises(SearchError, match="sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, setup, D rising: the bracket "
                                          "300 to 700 ps does not hold the boundary"):
        time_flop(kit_flop(settings()), typical(), narrow, BUILD / "narrow_bracket", Counter())


# VERDICTS, EACH JUST INSIDE AND JUST OUTSIDE ITS LIMIT

def values_of(case, **measures):
    return {measure_name(case, measure): value for measure, value in measures.items()}


def judge(case, reference=200 * PS, **measures):
    return verdict(case, values_of(case, **measures), VDD, times(), reference, 10.0)


@pytest.mark.parametrize("edge, captured", [("rise", VDD), ("fall", 0.0)])
def test_setup_passes_up_to_ten_percent_above_the_ample_clock_to_q(edge, captured):
    case = Case("setup", edge, 40 * PS)
    limit = times().rise + 220 * PS
    inside = judge(case, q_end=captured, q_cross=limit - 0.01 * PS, q_last=limit - 0.01 * PS)
    outside = judge(case, q_end=captured, q_cross=limit + 0.01 * PS, q_last=limit + 0.01 * PS)
    assert inside.passed and inside.delay == pytest.approx(219.99 * PS)
    assert not outside.passed


@pytest.mark.parametrize("edge, missed", [("rise", HALF - 0.001), ("fall", HALF + 0.001)])
def test_setup_fails_when_q_keeps_the_old_value(edge, missed):
    assert not judge(Case("setup", edge, 40 * PS), q_end=missed).passed


def test_setup_fails_when_q_crosses_twice():
    moment = times().rise + 210 * PS
    assert not judge(Case("setup", "rise", 40 * PS), q_end=VDD, q_cross=moment, q_last=moment + 80 * PS).passed


# In a hold case D rises after R when the captured value is low, so Q falls at R.
@pytest.mark.parametrize("edge, inside, outside", [("rise", HALF - 0.001, HALF + 0.001),
                                                   ("fall", HALF + 0.001, HALF - 0.001)])
def test_hold_needs_the_captured_value_at_r2(edge, inside, outside):
    moment = times().rise + 190 * PS
    case = Case("hold", edge, -20 * PS)
    assert judge(case, q_end=inside, q_cross=moment, q_last=moment).passed
    assert not judge(case, q_end=outside, q_cross=moment, q_last=moment).passed


def test_hold_fails_on_a_glitch_back_towards_the_new_value():
    moment = times().rise + 190 * PS
    case = Case("hold", "fall", -20 * PS)
    assert not judge(case, q_end=VDD, q_cross=moment, q_last=moment + 1 * PS).passed


def quiet(edge):
    return {"q_extreme": 0.001 if edge == "rise" else VDD - 0.001, "err_start": 0.001}


@pytest.mark.parametrize("edge", EDGES)
def test_shadow_hold_needs_err_below_half(edge):
    case = Case("shadow_hold", edge, 10 * PS)
    assert judge(case, err_peak=HALF - 0.001, **quiet(edge)).passed
    assert not judge(case, err_peak=HALF + 0.001, **quiet(edge)).passed


@pytest.mark.parametrize("edge", EDGES)
def test_shadow_setup_needs_err_above_half(edge):
    case = Case("shadow_setup", edge, 10 * PS)
    assert judge(case, err_peak=HALF + 0.001, **quiet(edge)).passed
    assert not judge(case, err_peak=HALF - 0.001, **quiet(edge)).passed


@pytest.mark.parametrize("edge, moved", [("rise", HALF + 0.001), ("fall", HALF - 0.001)])
def test_shadow_case_in_which_q_moves_is_an_error(edge, moved):
    case = Case("shadow_setup", edge, 10 * PS)
    with pytest.raises(TimingError, match="shadow setup, D .*: Q crossed VDD/2 between R and R2"):
        check_quiet(case, values_of(case, q_extreme=moved, err_start=0.0), VDD)


def test_shadow_case_that_starts_with_err_high_is_an_error():
    case = Case("shadow_hold", "rise", 10 * PS)
    with pytest.raises(TimingError, match="ERR was high before F"):
        check_quiet(case, values_of(case, q_extreme=0.0, err_start=HALF + 0.001), VDD)


def test_ample_case_that_does_not_switch_is_an_error():
    case = Case("ample", "fall", 1 * NS)
    with pytest.raises(TimingError, match="CLK-to-Q with ample setup, D falling: Q did not switch once"):
        ample_delay(case, values_of(case, q_end=HALF + 0.001, q_cross=0.0, q_last=0.0), VDD, times())


def test_error_delay_outside_its_window_is_an_error():
    case = Case("late", "rise", 500 * PS)
    values = values_of(case, q_extreme=0.0, err_start=0.0, err_rise=times().fall - 1 * PS,
                       err_fall=times().next_fall + 200 * PS)
    with pytest.raises(TimingError, match="ERR rising -1 ps after its CLK edge lies outside its window"):
        error_delays(case, values, VDD, times())


# MEASURES

def kit_ends():
    brackets = settings().brackets
    cases = [Case("ample", edge, 1 * NS) for edge in EDGES]
    return cases + [Case(kind, edge, end, slot) for kind in ("setup", "hold") for edge in EDGES
                    for slot, end in zip(("failing", "passing"), brackets[kind])]


def test_canned_run_is_read_with_its_crossings():
    values = read_values((CASES / "kit_ends.txt").read_text(), kit_ends(), VDD)
    assert values["ample_rise_q_cross"] == 3.56068e-09
    assert values["hold_fall_passing_q_last"] == 3.56068e-09
    assert "setup_rise_failing_q_cross" not in values  # failed in ngspice because Q kept its value


@pytest.mark.parametrize("log, message", [
    ("failed.txt", r"measure hold_fall_passing_q_end \(Q just before R2, hold, D falling, passing end\) failed"),
    ("missing.txt", r"measure setup_rise_passing_q_end \(Q just before R2, setup, D rising, passing end\) is "
                    "missing"),
    ("garbled.txt", r"measure ample_fall_q_cross \(.*CLK-to-Q with ample setup, D falling\) printed "
                    r"'3\.54\.414E-09', not a number"),
    ("crossing_failed.txt", r"measure setup_fall_failing_q_cross \(Q first crossing VDD/2 .*\) failed"),
])
def test_bad_measure_is_an_error_that_names_it(log, message):
    with pytest.raises(TimingError, match=message):
        read_values((CASES / log).read_text(), kit_ends(), VDD)


# WORSE EDGE AND TARGET

def test_worse_edge_is_the_larger_in_both_orders():
    assert worse({"rise": 31.1, "fall": 32.0}) == ("fall", 32.0)
    assert worse({"fall": 31.1, "rise": 32.0}) == ("rise", 32.0)
    assert worse({"rise": -23.4, "fall": -24.4}) == ("rise", -23.4)
    assert worse({"fall": 5.0, "rise": 5.0}) == ("rise", 5.0)


@pytest.mark.parametrize("values", [{"rise": 1.0}, {"rise": 1.0, "fall": math.nan}, {"rise": 1.0, "fall": "2"},
                                    {"rise": 1.0, "fall": 2.0, "both": 3.0}])
def test_worse_edge_of_a_bad_pair_is_an_error(values):
    with pytest.raises(TimingError, match="a worse edge needs a number for each of rise, fall"):
        worse(values)


def canned_result():
    return json.loads((CASES / "result.json").read_text())


def test_headline_takes_the_worse_edge_of_each_flop():
    result = canned_result()
    assert headline(result, TYPICAL) == 360.0 / 400.0  # ours worse on fall, the kit's on rise
    assert headline(result, "ss_100C_1v60") == 500.0 / 800.0  # ours worse on rise, the kit's on fall


def canned_liberty():
    return {kind: {"rise": 0.3 * NS, "fall": 0.2 * NS} for kind in ("clock_to_q", "setup", "hold")}


def note(result):
    return document(result, settings(), read_corners(), canned_liberty())


def test_note_meets_the_target_at_exactly_its_limit():
    text = " ".join(note(canned_result()).split())
    assert "is 0.900 at tt_025C_1v80 and 0.625 at ss_100C_1v60. At tt_025C_1v80 it meets the target of 0.9." in text


def test_note_misses_the_target_just_past_its_limit():
    result = canned_result()
    result["cells"]["uvmon_razordff_1"]["corners"][TYPICAL]["setup_plus_clock_to_q_ps"]["fall"] = 360.04
    assert "it misses the target of 0.9" in " ".join(note(result).split())


def test_note_states_its_command_and_no_date():
    text = note(canned_result())
    assert "``python -m uvmon.flop_timing``" in text
    assert not re.search(r"\b20\d\d\b|[0-9a-f]{10,}", text)


@pytest.mark.parametrize("name, message", [("result_missing.json", "lacks 'shadow_hold_ps'"),
                                           ("result_garbled.json", "is garbled"),
                                           ("result_word.json", "hold fall is not a number"),
                                           ("nokit.json", "not found")])
def test_bad_result_file_is_an_error(name, message):
    with pytest.raises(TimingError, match=message):
        read_result(CASES / name)


# SETTINGS, TIMELINE AND NETLISTS

def test_committed_settings_are_read():
    assert settings().bench["slew_ps"] == 50.0 and settings().bench["load_fF"] == 10.0
    assert settings().brackets["setup"] == (-300 * PS, 700 * PS)
    assert settings().corners == ["tt_025C_1v80", "ss_100C_1v60"]


@pytest.mark.parametrize("name, message", [
    ("garbled.toml", "is garbled"),
    ("equal_ends.toml", "bracket setup must be two different numbers"),
    ("no_degrade.toml", r"\[bench\] degrade_pct must be a positive number"),
    ("no_iterations.toml", "iterations must be a whole number of 1 or more"),
    ("missing_search.toml", r"\[brackets\] must give exactly setup, hold, shadow_hold, shadow_setup"),
    ("missing_band.toml", r"\[bands\] must give exactly kit_clock_to_q, .*, shadow_ps"),
    ("bad_miss.toml", "the miss of shadow_hold fall names an unknown or repeated figure or edge"),
    ("nokit.toml", "not found"),
])
def test_bad_settings_are_an_error(name, message):
    with pytest.raises(TimingError, match=message):
        read_settings(CASES / "settings" / name)


def test_clock_period_too_short_for_the_error_window_is_an_error():
    with pytest.raises(TimingError, match="half_period_ns of 0.9 does not hold the error window"):
        timeline(read_settings(CASES / "settings" / "short_period.toml").bench)


def d_sources(text):
    """Middles of the ramps of each D source of a deck, in s."""
    sources = {}
    for line in text.splitlines():
        if line.startswith("Vd_"):
            numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", line.split("pwl(")[1])]
            moments = numbers[0::2]
            sources[line.split()[0][3:]] = [(moments[index] + moments[index + 1]) / 2
                                            for index in range(1, len(moments) - 1, 2)]
    return sources


TEST_FLOP = Flop("dut", OWN_PORTS, (".subckt dut CLK D VGND VNB VPB VPWR ERR Q", ".ends dut"), "test")


def test_deck_places_each_edge_of_d_at_its_figure():
    cases = [Case("setup", "rise", 40 * PS), Case("hold", "fall", -20 * PS), Case("shadow_hold", "rise", 15 * PS),
             Case("shadow_setup", "fall", 30 * PS), Case("late", "rise", 500 * PS)]
    sources = d_sources(deck(TEST_FLOP, typical(), cases, settings().bench, "test deck"))
    rise, fall = times().rise, times().fall
    expected = {"setup_rise": [rise - 40 * PS], "hold_fall": [rise - 1 * NS, rise - 20 * PS],
                "shadow_hold_rise": [fall + 15 * PS], "shadow_setup_fall": [fall - 30 * PS],
                "late_rise": [rise + 500 * PS]}
    assert set(sources) == set(expected)
    for tag, middles in expected.items():
        assert sources[tag] == pytest.approx(middles, abs=1e-16), tag


def test_deck_follows_only_late_arrivals_past_r2():
    def stop(cases):
        line = next(line for line in deck(TEST_FLOP, typical(), cases, settings().bench, "test").splitlines()
                    if line.startswith("tran "))
        return float(line.split()[2])
    assert stop([Case("hold", "rise", 0.0)]) == pytest.approx(times().next_rise)
    assert stop([Case("hold", "rise", 0.0), Case("late", "fall", 500 * PS)]) == pytest.approx(times().end)


def test_deck_refuses_an_edge_of_d_outside_the_cycle_under_test():
    with pytest.raises(TimingError, match="shadow hold, D falling: D would change at .* outside the cycle"):
        deck(TEST_FLOP, typical(), [Case("shadow_hold", "fall", 2 * NS)], settings().bench, "test")


def test_schematic_of_our_flop_is_read_with_its_ports():
    flop = own_flop(settings())
    assert sorted(flop.ports) == sorted(OWN_PORTS) and flop.shadow
    assert flop.lines[0].startswith(".subckt uvmon_razordff_1 ")


@pytest.mark.parametrize("name, message", [("three_ports.spice", "has ports CLK D VGND VNB VPB VPWR, not"),
                                           ("other_name.spice", "has no subcircuit uvmon_razordff_1"),
                                           ("empty.spice", "subcircuit uvmon_razordff_1 is empty"),
                                           ("nokit.spice", "not found")])
def test_bad_netlist_of_our_flop_is_an_error(name, message):
    with pytest.raises(TimingError, match=message):
        spice_flop(CASES / name, "uvmon_razordff_1", OWN_PORTS)


@pytest.mark.parametrize("jobs", ["0", "3"])
def test_more_than_two_ngspice_runs_at_once_are_refused(jobs, capsys):
    with pytest.raises(SystemExit):
        main(["-j", jobs])
    assert "-j takes 1 to 2" in capsys.readouterr().err


def test_missing_extraction_names_the_command_that_writes_it():
    with pytest.raises(TimingError, match="signoff extract signoff/uvmon.toml sky130_fd_sc_hd__dfxtp_1 writes it"):
        kit_flop(settings(), root=CASES)


# SECOND OPINIONS
# The kit's dfxtp_1 is held against the kit's Liberty at the same slew and load. A setup or hold
# figure lies in its band exactly when the bench's criterion fails at the Liberty figure plus
# the band's lower end and passes at the Liberty figure plus its upper end, so two cases check
# a search without running it.

def kit_case(kind, edge, *values):
    reason = settings().misses.get((kind, edge))
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(*values, marks=marks, id=f"{kind}-{edge}")


@functools.cache
def kit_liberty():
    path = settings().kit_liberty.format(corner=TYPICAL)
    bench = settings().bench
    return liberty_figures(liberty_cell(path, settings().kit), bench["slew_ps"] * PS, bench["load_fF"] * FF)


@functools.cache
def kit_run():
    """Verdicts at the band's ends around each Liberty figure, and the ample-setup CLK-to-Q."""
    liberty, bands = kit_liberty(), settings().bands
    cases = [Case("ample", edge, settings().bench["ample_setup_ns"] * NS) for edge in EDGES]
    for kind in ("setup", "hold"):
        low, high = bands[f"kit_{kind}_ps"]
        cases += [Case(kind, edge, liberty[kind][edge] + offset * PS, slot)
                  for edge in EDGES for slot, offset in (("below", low), ("above", high))]
    values = simulate(kit_flop(settings()), typical(), cases, settings().bench, BUILD / "kit_liberty", Counter(),
                      "Flop timing bench: sky130_fd_sc_hd__dfxtp_1 at the ends of the Liberty bands")
    delays = {edge: ample_delay(cases[index], values, VDD, times()) for index, edge in enumerate(EDGES)}
    verdicts = {(case.kind, case.edge, case.slot): verdict(case, values, VDD, times(), delays[case.edge], 10.0).passed
                for case in cases[2:]}
    return delays, verdicts


@pytest.mark.parametrize("edge", [kit_case("clock_to_q", edge, edge) for edge in EDGES])
def test_kit_clock_to_q_against_its_liberty(edge):
    low, high = settings().bands["kit_clock_to_q"]
    ratio = kit_run()[0][edge] / kit_liberty()["clock_to_q"][edge]
    assert low <= ratio <= high, f"CLK-to-Q {edge}: bench over Liberty {ratio:.4f}"


@pytest.mark.parametrize("kind, edge", [kit_case(kind, edge, kind, edge) for kind in ("setup", "hold")
                                        for edge in EDGES])
def test_kit_constraint_against_its_liberty(kind, edge):
    verdicts = kit_run()[1]
    assert not verdicts[kind, edge, "below"], f"{kind} {edge} passes below its band"
    assert verdicts[kind, edge, "above"], f"{kind} {edge} fails above its band"


def test_kit_bands_would_catch_a_factor_of_two_or_a_swapped_edge():
    liberty, bands = kit_liberty(), settings().bands
    low, high = bands["kit_clock_to_q"]
    rise, fall = liberty["clock_to_q"]["rise"], liberty["clock_to_q"]["fall"]
    assert not low <= rise / fall <= high and not low <= fall / rise <= high
    assert high < 2 and low > 0.5

    # the setup bands of the two edges do not overlap, and each excludes half and double its figure
    low, high = bands["kit_setup_ps"]
    rise, fall = (liberty["setup"][edge] / PS for edge in EDGES)
    assert abs(rise - fall) > high - low
    for figure in (rise, fall):
        assert not low <= figure / 2 - figure <= high and not low <= figure * 2 - figure <= high


# Our flop's CLK-to-Q and CLK fall to ERR against a plain deck that shares nothing with the bench
# but the netlist and the models: a pulse clock, its own timeline, trigger and target measures,
# trapezoidal integration and ngspice's own step control.

PLAIN_HALF = 1.6 * NS
PLAIN_FIRST = 0.5 * NS  # middle of the first rising CLK edge


def plain_deck(title, folder, copies, stop, measures):
    ramp = settings().bench["slew_ps"] * PS / 0.6
    load = settings().bench["load_fF"] * FF
    netlist = simulation_netlist(settings().schematic, settings().ours)
    lines = [title, *model_lines(typical().process), f".temp {typical().temp:g}", ".option method=trap reltol=1e-4",
             netlist, f"Vsupply supply 0 {VDD}",
             f"Vclock clock 0 pulse(0 {VDD} {PLAIN_FIRST - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
             f"{PLAIN_HALF - ramp:.6e} {2 * PLAIN_HALF:.6e})"]
    for name, start, moments in copies:
        points, level = [f"0 {start}"], start
        for moment in moments:
            points += [f"{moment - ramp / 2:.6e} {level}", f"{moment + ramp / 2:.6e} {VDD - level}"]
            level = VDD - level
        lines += [f"Vdata_{name} data_{name} 0 pwl({' '.join(points)})",
                  f"Xflop_{name} clock data_{name} 0 0 supply supply err_{name} q_{name} {settings().ours}",
                  f"Cq_{name} q_{name} 0 {load:.6e}", f"Cerr_{name} err_{name} 0 {load:.6e}"]
    lines += [".control", "set num_threads=1", f"tran 10p {stop:.6e}", *measures,
              *(f'echo "plain {line.split()[2]} = $&{line.split()[2]}"' for line in measures), ".endc", ".end"]
    output = run_ngspice("\n".join(lines) + "\n", BUILD / folder,
                         tolerate=re.compile(r"measure|no such variable|failed!|out of interval"))
    return {name: float(value) for name, value in re.findall(r"^plain (\S+) = (\S+)$", output, re.MULTILINE)}


def plain_edges():
    """Middles of R0, R, F, R2 and F2 of the plain deck's clock."""
    return [PLAIN_FIRST + number * PLAIN_HALF for number in (0, 2, 3, 4, 5)]


def plain_timing():
    # Copy up takes a rising D with ample setup, then D falls late after R; copy down the opposite.
    _, rise, fall, _, next_fall = plain_edges()
    copies = [("up", 0.0, [rise - 1 * NS, rise + 500 * PS]), ("down", VDD, [rise - 1 * NS, rise + 500 * PS])]
    measures = []
    for name, d_late, q_edge in (("up", "fall", "rise"), ("down", "rise", "fall")):
        measures += [
            f"meas tran cq_{q_edge} trig v(clock) val={HALF} rise=1 td={rise - 0.1 * NS:.6e} "
            f"targ v(q_{name}) val={HALF} {q_edge}=1 td={rise - 0.1 * NS:.6e}",
            f"meas tran err_rise_{d_late} trig v(clock) val={HALF} fall=1 td={fall - 0.1 * NS:.6e} "
            f"targ v(err_{name}) val={HALF} rise=1 td={fall - 0.1 * NS:.6e}",
            f"meas tran err_fall_{d_late} trig v(clock) val={HALF} fall=1 td={next_fall - 0.1 * NS:.6e} "
            f"targ v(err_{name}) val={HALF} fall=1 td={next_fall - 0.1 * NS:.6e}",
        ]
    return plain_deck("Plain deck, CLK-to-Q and CLK fall to ERR of uvmon_razordff_1", "plain_timing", copies,
                      next_fall + 0.8 * NS, measures)


def bench_timing():
    cases = [Case("ample", edge, settings().bench["ample_setup_ns"] * NS) for edge in EDGES]
    cases += [Case("late", edge, settings().bench["late_arrival_ps"] * PS) for edge in EDGES]
    values = simulate(own_flop(settings()), typical(), cases, settings().bench, BUILD / "own_timing", Counter(),
                      "Flop timing bench: uvmon_razordff_1, ample setup and late arrival")
    found = {f"cq_{edge}": ample_delay(cases[index], values, VDD, times()) for index, edge in enumerate(EDGES)}
    for case in cases[2:]:
        found[f"err_rise_{case.edge}"], found[f"err_fall_{case.edge}"] = error_delays(case, values, VDD, times())
    return found


@functools.cache
def own_timing():
    with ThreadPoolExecutor(max_workers=2) as pool:
        bench, plain = pool.submit(bench_timing), pool.submit(plain_timing)
        return bench.result(), plain.result()


@pytest.mark.parametrize("figure, band", [("cq_rise", "own_clock_to_q"), ("cq_fall", "own_clock_to_q"),
                                          ("err_rise_rise", "own_error_delay"), ("err_rise_fall", "own_error_delay"),
                                          ("err_fall_rise", "own_error_delay"), ("err_fall_fall", "own_error_delay")])
def test_own_timing_against_a_plain_deck(figure, band):
    bench, plain = own_timing()
    low, high = settings().bands[band]
    assert figure in plain, f"the plain deck printed no {figure}"
    ratio = bench[figure] / plain[figure]
    assert low <= ratio <= high, f"{figure}: bench {bench[figure] / PS:.2f} ps, plain deck {plain[figure] / PS:.2f} ps"


def test_own_bands_would_catch_a_swapped_edge():
    _, plain = own_timing()
    low, high = settings().bands["own_clock_to_q"]
    assert not low <= plain["cq_rise"] / plain["cq_fall"] <= high
    low, high = settings().bands["own_error_delay"]
    assert not low <= plain["err_rise_rise"] / plain["err_fall_rise"] <= high


# The shadow latch's figures in the committed note against the plain deck: the criterion must
# fail at the figure plus the lower end of the band and pass at the figure plus its upper end.

def committed_figures():
    """Our flop's figures at the typical corner from the results table of the committed note."""
    lines = DOCUMENT.read_text().splitlines()
    rules = [number for number, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line)]
    if len(rules) < 3:
        raise AssertionError(f"{DOCUMENT} has no results table")
    header, body = lines[rules[0] + 1], lines[rules[1] + 1:rules[2]]
    spans = [match.span() for match in re.finditer(r"=+", lines[rules[0]])]
    cells = lambda line: [line[start:end if index < len(spans) - 1 else None].strip()
                          for index, (start, end) in enumerate(spans)]
    column = cells(header).index(f"Ours, {typical().process}")
    figures, label = {}, None
    for line in body:
        row = cells(line)
        label = row[0] or label
        if row[1] in EDGES:
            figures[label, row[1]] = float(row[column]) * PS
    return figures


@functools.cache
def shadow_run():
    figures = committed_figures()
    low, high = settings().bands["shadow_ps"]
    _, rise, fall, next_rise, _ = plain_edges()
    copies, measures = [], []
    for kind, label, sign in (("hold", "Shadow hold against F", 1), ("setup", "Shadow setup against F", -1)):
        for edge in EDGES:
            for side, offset in (("low", low), ("high", high)):
                name = f"{kind}_{edge}_{side}"
                copies.append((name, 0.0 if edge == "rise" else VDD,
                               [fall + sign * (figures[label, edge] + offset * PS)]))
                until = next_rise if kind == "hold" else fall + settings().bench["error_window_ns"] * NS
                measures.append(f"meas tran {name} max v(err_{name}) from={fall:.6e} to={until:.6e}")
    return plain_deck("Plain deck, shadow latch of uvmon_razordff_1 around the committed figures", "plain_shadow",
                      copies, next_rise, measures)


def test_shadow_band_would_catch_a_factor_of_two_or_a_swapped_edge():
    figures = committed_figures()
    width = max(abs(value) for value in settings().bands["shadow_ps"]) * PS
    for label in ("Shadow hold against F", "Shadow setup against F"):
        assert abs(figures[label, "rise"] - figures[label, "fall"]) > 2 * width, label
        assert all(abs(figures[label, edge]) / 2 > width for edge in EDGES), label


@pytest.mark.parametrize("kind, edge", [(kind, edge) for kind in ("hold", "setup") for edge in EDGES])
def test_committed_shadow_figures_against_a_plain_deck(kind, edge):
    peaks = shadow_run()
    low, high = (peaks[f"{kind}_{edge}_{side}"] for side in ("low", "high"))
    passes = (lambda peak: peak < HALF) if kind == "hold" else (lambda peak: peak > HALF)
    assert not passes(low), f"shadow {kind} {edge} passes below its band (ERR peaks at {low:.3f} V)"
    assert passes(high), f"shadow {kind} {edge} fails above its band (ERR peaks at {high:.3f} V)"
