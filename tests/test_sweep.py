# Sizing sweep

import json
import sys
from pathlib import Path

import pytest

from urban_lattice import phases
from urban_lattice.benches import modes, strength, sweep
from urban_lattice.benches.sweep import (COLUMNS, RATE_CORNER, SIZE_PASSES, SUMMARY_COLUMNS,
                                         Candidate, Escape, SweepError)
from urban_lattice.design import DESIGN, MIN_LENGTH, MIN_WIDTH, Device, on_grid

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402

PS = 1e-12
SS = "ss_125C_1v62"

# Ring 3 settles into mode 4 over ten 5x7 periods, locked from period 6 at 4730 ps
SETTLED_PS = 4730.0
# Ring 3 settles, then a 0.5 tq period near the end breaks the locked run
UNLOCKED_SHIFTS = [5.0, 3.0, 1.0, 0.1, 0.02, 0.02, 0.02, 0.02, 0.5, 0.02]


# Candidates


@pytest.mark.parametrize("text,expected", [
    ("long:6", Candidate("long", 6.0, DESIGN.main_p.w)),
    ("stack:4", Candidate("stack", 4.0, DESIGN.main_p.w)),
    ("long:1.01", Candidate("long", 1.01, DESIGN.main_p.w)),
    ("stack:12:2.5", Candidate("stack", 12.0, 2.5)),
    ("long:3.5:1e0", Candidate("long", 3.5, 1.0)),
])
def test_parse_good_forms(text, expected):
    candidate = Candidate.parse(text)
    print(f"{text}: {candidate}")
    assert candidate == expected


@pytest.mark.parametrize("text,message", [
    # Wrong topology
    ("wide:6", "is not TOPOLOGY:RATIO"),
    ("Long:6", "is not TOPOLOGY:RATIO"),
    (":6", "is not TOPOLOGY:RATIO"),
    # Wrong number of fields
    ("long", "is not TOPOLOGY:RATIO"),
    ("", "is not TOPOLOGY:RATIO"),
    ("long:6:2:1:1", "is not TOPOLOGY:RATIO"),
    # Not a number
    ("long:six", "not a number"),
    ("long:6:", "not a number"),
    ("stack:6:2um", "not a number"),
    # Ratio at or below 1
    ("long:1", "ratio must be above 1"),
    ("long:0.999", "ratio must be above 1"),
    # Not finite, zero or negative
    ("long:nan", "not a number|positive finite"),
    ("long:inf", "not a number|positive finite"),
    ("long:-6", "not a number|positive finite"),
    ("long:6:0", "not a number|positive finite"),
    ("long:6:-2", "not a number|positive finite"),
    ("stack:6:inf", "not a number|positive finite"),
])
def test_parse_refuses(text, message):
    with pytest.raises(SweepError, match=message) as error:
        Candidate.parse(text)
    print(f"{text!r}: {error.value}")


@pytest.mark.parametrize("text", ["long:1_2", "stack:6:2_5"])
def test_parse_refuses_digit_separators(text):
    with pytest.raises(SweepError):
        print(f"{text!r}: {Candidate.parse(text)}")


@pytest.mark.parametrize("candidate,name", [
    (Candidate("long", 6.0), "long_r6"),
    (Candidate("stack", 3.5), "stack_r3.5"),
    (Candidate.parse("long:6:2"), "long_r6"),
    (Candidate("long", 6.0, 2.5), "long_r6_p2.5"),
    (Candidate.parse("stack:12:1.995"), "stack_r12_p1.995"),
])
def test_name_carries_the_width_only_when_it_differs(candidate, name):
    print(f"{candidate}: {candidate.name}")
    assert candidate.name == name


def test_name_matches_the_drawn_width():
    candidate = Candidate.parse("long:6:2.003")
    drawn = sweep.start_design(candidate).main_p.w
    print(f"{candidate.name}: main pFET drawn {drawn:g} um")
    assert candidate.name == f"long_r6_p{drawn:g}"


def test_grid_holds_both_topologies_at_every_ratio():
    names = [candidate.name for candidate in sweep.grid()]
    print(" ".join(names))
    assert len(names) == len(set(names)) == 2 * len(sweep.RATIOS)


# Corners


@pytest.mark.parametrize("corner,name", [
    (("tt", 27, 1.80), "tt_27C_1v80"),
    (("ss", 125, 1.62), "ss_125C_1v62"),
    (("ss", -40, 1.62), "ss_m40C_1v62"),
    (("ff", -40, 1.98), "ff_m40C_1v98"),
    (("fs", 0, 1.8), "fs_0C_1v80"),
    (("sf", -5.5, 1.8), "sf_m5v5C_1v80"),
])
def test_corner_name(corner, name):
    print(f"{corner}: {sweep.corner_name(*corner)}")
    assert sweep.corner_name(*corner) == name


def test_corner_names_are_unique_and_hold_the_rate_corner():
    names = [sweep.corner_name(*corner) for corner in sweep.CORNERS]
    print(" ".join(names))
    assert len(set(names)) == len(names) == 9
    assert names[0] == RATE_CORNER
    assert sweep.corner_periods(RATE_CORNER) == sweep.RATE_PERIODS
    assert all(sweep.corner_periods(name) == sweep.BENCH_PERIODS for name in names[1:])


# Resize


@pytest.mark.parametrize("factor,expected", [
    (1.5, (1.5, 0.5)),
    (0.5, (0.5, 0.5)),
    # Just above and just below the minimum width
    (0.425, (0.425, 0.5)),
    (0.42, (0.42, 0.5)),
    (0.415, (0.42, 0.505)),
    (0.4, (0.42, 0.525)),
])
def test_width_carries_the_change_down_to_the_minimum(factor, expected):
    device = sweep.resize(Device("nfet", 1.0, 0.5), factor, 0.5)
    print(f"1.0/0.5 by {factor}: {device.w:g}/{device.l:g}")
    assert (device.kind, device.w, device.l) == ("nfet", *expected)


@pytest.mark.parametrize("factor,expected", [
    # Stronger: length back first, down to the base
    (1.6, (0.42, 0.625)),
    (2.0, (0.42, 0.5)),
    (2.02, (0.425, 0.5)),
    (2.5, (0.525, 0.5)),
    # Weaker: longer still
    (0.5, (0.42, 2.0)),
])
def test_lengthened_device_gives_length_back_first(factor, expected):
    device = sweep.resize(Device("nfet", MIN_WIDTH, 1.0), factor, 0.5)
    print(f"0.42/1.0 by {factor}: {device.w:g}/{device.l:g}")
    assert (device.w, device.l) == expected


def test_stack_grows_length_from_the_minimum_length():
    device = sweep.resize(Device("pfet", 0.6, MIN_LENGTH), 0.5, MIN_LENGTH)
    print(f"0.6/0.15 by 0.5: {device.w:g}/{device.l:g}")
    assert (device.kind, device.w, device.l) == ("pfet", MIN_WIDTH, 0.21)


@pytest.mark.parametrize("start", [(0.52, 0.5), (2.31, 0.5), (0.42, 0.5), (0.42, 1.37),
                                   (0.435, 0.15)])
@pytest.mark.parametrize("factor", [1 / 3, 0.37, 0.71, 0.999, 1.001, 1.37, 2.9, 7.3])
def test_resize_lands_on_the_grid(start, factor):
    base = 0.15 if start[1] == 0.15 else 0.5
    before = Device("nfet", *start)
    after = sweep.resize(before, factor, base)
    change = (after.w / after.l) / (before.w / before.l)
    print(f"{start[0]:g}/{start[1]:g} by {factor:.3f}: {after.w:g}/{after.l:g}, "
          f"current by {change:.4f}")
    assert on_grid(after.w) and on_grid(after.l)
    assert after.w >= MIN_WIDTH and after.l >= base
    assert after.w == MIN_WIDTH or after.l == base
    # Grid rounding moves the current by at most half a grid step on 0.42 um
    assert change == pytest.approx(factor, rel=0.0065)


# Sizing at tt, with a stand-in for the strength bench


def physical(pulldown_gain, pullup_gain, calls):
    """Strength bench whose ratios go as L / W of each coupling device."""
    def run(corner, temp, vdd, netlist_dir, folder, design):
        calls.append(design)
        assert (corner, temp, vdd) == ("tt", 27.0, design.vdd)
        for cell in sweep.SIZING_CELLS:
            assert (Path(netlist_dir) / f"{cell}.spice").is_file()
        ratios = {"ratio_pulldown": pulldown_gain * design.couple_n.l / design.couple_n.w,
                  "ratio_pullup": pullup_gain * design.couple_p.l / design.couple_p.w}
        print(f"pass {len(calls) - 1}: couple_n {design.couple_n.w:g}/{design.couple_n.l:g} "
              f"couple_p {design.couple_p.w:g}/{design.couple_p.l:g} ratios "
              f"{ratios['ratio_pulldown']:.4f} {ratios['ratio_pullup']:.4f}")
        return ratios
    return run


def answers(pairs, calls):
    """Strength bench that gives the ratio pairs in turn, then the last one again."""
    def run(corner, temp, vdd, netlist_dir, folder, design):
        calls.append(design)
        pulldown, pullup = pairs[min(len(calls), len(pairs)) - 1]
        print(f"pass {len(calls) - 1}: ratios {pulldown:.4f} {pullup:.4f}")
        return {"ratio_pulldown": pulldown, "ratio_pullup": pullup}
    return run


def test_size_converges_on_a_bench_of_l_over_w(tmp_path, monkeypatch):
    # Start 0.52/0.5 and 2.31/0.5 at ratios 9 and 4: one pass scales them by 1.5 and 2/3
    calls = []
    monkeypatch.setattr(strength, "run", physical(9 * 0.52 / 0.5, 4 * 2.31 / 0.5, calls))
    design, results = sweep.size(Candidate("long", 6.0), tmp_path)
    assert len(calls) == 2
    assert (design.couple_n.w, design.couple_n.l) == (0.78, 0.5)
    assert (design.couple_p.w, design.couple_p.l) == (1.54, 0.5)
    assert results["ratio_pulldown"] == pytest.approx(6.0)
    assert results["ratio_pullup"] == pytest.approx(6.0)
    assert (design.couple_signals, design.ratio_target, design.main_p) == (1, 6.0, DESIGN.main_p)
    assert (tmp_path / "pass1" / "ccro_inv_couple.spice").is_file()


def test_size_lengthens_a_device_at_the_minimum_width(tmp_path, monkeypatch):
    # At r = 12 couple_n starts at 0.42/0.5 with a ratio of 8, so it must get a third weaker
    calls = []
    monkeypatch.setattr(strength, "run", physical(8 * 0.42 / 0.5, 12 * 1.155 / 0.5, calls))
    design, results = sweep.size(Candidate("long", 12.0), tmp_path)
    assert len(calls) == 2
    assert (design.couple_n.w, design.couple_n.l) == (MIN_WIDTH, 0.75)
    assert (design.couple_p.w, design.couple_p.l) == (1.155, 0.5)
    assert results["ratio_pulldown"] == pytest.approx(12.0)


def test_size_keeps_the_stack_and_the_main_width(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(strength, "run", physical(5 * 0.545 / 0.15, 3 * 1.3 / 0.15, calls))
    design, _ = sweep.size(Candidate.parse("stack:4:2.5"), tmp_path)
    assert len(calls) == 2
    assert design.couple_signals == 2
    assert design.main_p == Device("pfet", 2.5, DESIGN.main_p.l)
    assert design.couple_n.l == design.couple_p.l == MIN_LENGTH
    assert all(call.main_p.w == 2.5 for call in calls)


@pytest.mark.parametrize("pulldown,pullup,passes", [
    (1.029, 1.0, 1),
    (1.031, 1.0, 2),
    (0.971, 1.0, 1),
    (0.969, 1.0, 2),
    (1.0, 1.029, 1),
    (1.0, 1.031, 2),
    (1.0, 0.971, 1),
    (1.0, 0.969, 2),
])
def test_size_tolerance_just_inside_and_outside(tmp_path, monkeypatch, pulldown, pullup, passes):
    calls = []
    monkeypatch.setattr(strength, "run", answers([(6 * pulldown, 6 * pullup), (6.0, 6.0)],
                                                 calls))
    design, results = sweep.size(Candidate("long", 6.0), tmp_path)
    assert len(calls) == passes
    assert design == calls[-1]
    if passes == 1:
        assert design == sweep.start_design(Candidate("long", 6.0))
        assert results["ratio_pulldown"] == 6 * pulldown


def test_size_gives_up_after_its_passes(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(strength, "run", answers([(9.0, 6.0)], calls))
    with pytest.raises(SweepError, match=f"ratios 9.000 and 6.000 after {SIZE_PASSES} passes, "
                                         "aimed at 6") as error:
        sweep.size(Candidate("long", 6.0), tmp_path)
    print(error.value)
    assert len(calls) == SIZE_PASSES
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        f"pass{index}" for index in range(SIZE_PASSES)]


def test_size_converges_on_the_last_pass(tmp_path, monkeypatch):
    calls = []
    pairs = [(9.0, 6.0)] * (SIZE_PASSES - 1) + [(6.1, 5.9)]
    monkeypatch.setattr(strength, "run", answers(pairs, calls))
    design, results = sweep.size(Candidate("long", 6.0), tmp_path)
    assert len(calls) == SIZE_PASSES
    assert (results["ratio_pulldown"], results["ratio_pullup"]) == (6.1, 5.9)


def test_sized_candidate_meets_the_strength_rule(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(strength, "run", answers([(6 * 1.029, 6 * 0.971), (6.0, 6.0)], calls))
    _, results = sweep.size(Candidate("long", 6.0), tmp_path)
    misses = strength.ratio_misses(results, 6.0)
    print(f"accepted after {len(calls)} passes, misses: {misses}")
    assert misses == []


# Escape from an unstable mode


def run_of(crossings, name="m3_ahead"):
    return modes.Run(name, 0.9, crossings, {})


def test_escape_into_another_mode():
    # Seeded in mode 3, the run locks in mode 4 from period 6, at 4730 ps in 700 ps periods
    found = sweep.escape(run_of(make_cases.settling()), DESIGN, 3)
    print(found)
    assert (found.mode, found.reached, found.run_periods) == (3, 4, 10)
    assert found.periods == pytest.approx(SETTLED_PS / 700.0)
    assert found.reason == "locked in mode 4 from period 6"
    assert found.text() == "3:6.8>4"


def test_escape_of_a_slip_from_mode_6_to_5():
    # Period 9 starts at 100 + 9 * 700 ps
    found = sweep.escape(run_of(make_cases.slipping()), DESIGN, 6)
    print(found)
    assert (found.mode, found.reached, found.run_periods) == (6, 5, 16)
    assert found.periods == pytest.approx(6400.0 / 700.0)
    assert found.text() == "6:9.1>5"


@pytest.mark.parametrize("crossings,count,reason", [
    (make_cases.settling(UNLOCKED_SHIFTS), 10,
     "not locked by the run's end: the final run of locked periods is 1, lock needs 3"),
    (make_cases.periods(5, 7, 0, 8), 8,
     "not locked by the run's end: the final run of locked periods is 0, lock needs 3"),
])
def test_escape_never_locked(crossings, count, reason):
    found = sweep.escape(run_of(crossings), DESIGN, 2)
    print(found)
    assert found == Escape(2, None, None, count, reason)
    assert found.text() == f"2:>{count}"


def test_escape_still_in_the_seeded_mode():
    found = sweep.escape(run_of(make_cases.periods(5, 7, 4, 6)), DESIGN, 4)
    print(found)
    assert found == Escape(4, None, None, 6, "still locked in mode 4 at the run's end")
    assert found.text() == "4:>6"


def garbled_lists():
    good = make_cases.periods(5, 7, 4, 4)
    first = good[0]
    twice = [c for c in good if not (c.node == (1, 2) and c.edge == "fall")]
    return {
        "empty": [],
        "one period short": make_cases.periods(5, 7, 4, 1)[:-1],
        "ring out of range": good + [phases.Crossing(first.time + 1e-13, 7, 0, "rise")],
        "stage out of range": good + [phases.Crossing(first.time + 1e-13, 0, 5, "fall")],
        "unknown edge": good[:-1] + [phases.Crossing(good[-1].time, good[-1].ring,
                                                     good[-1].stage, "up")],
        "edges out of order": twice,
    }


@pytest.mark.parametrize("label", list(garbled_lists()))
def test_escape_refuses_a_garbled_list(label):
    with pytest.raises(SweepError, match="mode 3: run m3_ahead: ") as error:
        sweep.escape(run_of(garbled_lists()[label]), DESIGN, 3)
    print(f"{label}: {error.value}")


def test_escapes_read_only_the_unstable_seeds(tmp_path, monkeypatch):
    read = []

    def read_run(path, design):
        read.append(Path(path).name)
        return run_of(make_cases.settling(), Path(path).stem)
    monkeypatch.setattr(modes, "read_run", read_run)
    result = modes.Result((counted(1), unstable(2), counted(3, "undecided"), unstable(5)), 5 * PS)
    found = sweep.escapes(tmp_path, DESIGN, result)
    print(" ".join(item.text() for item in found))
    assert read == [modes.seed_file(2, "ahead"), modes.seed_file(5, "ahead")]
    assert [(item.mode, item.reached) for item in found] == [(2, 4), (5, 4)]


# Summaries


def figures(period_ps=700.0, unique=70, step_dev=0.05, fall=0.0):
    """Period of a 5x7 array with its figures set by hand."""
    return phases.Period(5, 7, 0.0, period_ps * PS, (1.0 + step_dev, 1.0), unique, 0, 0, 4, 0.0,
                         {}, {}, {(0, 0): fall})


def verdict(mode, name):
    return phases.Stability(name, mode, 0.2, 0.1, (mode,), (0.1,), f"{name} by hand")


def counted(mode, name="stable", power_mw=5.0, **changes):
    return modes.ModeResult(mode, verdict(mode, name), figures(**changes), power_mw * 1e-3)


def unstable(mode):
    return modes.ModeResult(mode, verdict(mode, "unstable"))


def two_corners():
    # Each worst sits in the corner that the comment after it names
    tt = modes.Result((
        counted(1, fall=-0.30, step_dev=0.05, power_mw=5.0),                # fall_min
        counted(2, "undecided", unique=66, period_ps=720.0, fall=0.05,      # unique, tq ratio
                step_dev=0.12, power_mw=6.0),
        unstable(3),
        counted(4, fall=0.10, step_dev=0.08, power_mw=4.0),
    ), 5 * PS)
    ss = modes.Result((
        counted(1, unique=68, period_ps=900.0, fall=-0.10, step_dev=0.9,    # frequency
                power_mw=9.0),
        counted(2, "undecided", period_ps=850.0, fall=0.40),                # fall_max
        unstable(3),
        unstable(4),
    ), 10 * PS)
    tt_escapes = [Escape(3, 12.0, 4, 60, ""), Escape(6, None, None, 60, "")]
    ss_escapes = [Escape(3, 20.5, 4, 43, ""), Escape(4, 7.0, 2, 43, ""),    # slowest
                  Escape(6, None, None, 43, "")]
    return {RATE_CORNER: (tt, tt_escapes), SS: (ss, ss_escapes)}


@pytest.mark.parametrize("order", [(RATE_CORNER, SS), (SS, RATE_CORNER)])
def test_summary_takes_each_worst_over_the_corners(order):
    corners = two_corners()
    summary = sweep.summarise("long_r6", {name: corners[name] for name in order})
    print(f"{' then '.join(order)}: {sweep.summary_line(summary)}")
    assert summary.name == "long_r6"
    assert summary.stable == (1, 2)
    assert summary.undecided == 2
    assert summary.unique_min == 66
    assert summary.fall_min == pytest.approx(-0.30)
    assert summary.fall_max == pytest.approx(0.40)
    assert summary.freq_min == pytest.approx(1 / (900 * PS))
    assert summary.tq_ratio_max == pytest.approx(720 / 70 / 5)
    assert summary.slowest == 20.5
    assert summary.unescaped == 2

    # Step deviation and power at tt alone, though ss holds larger ones
    assert summary.step_dev_tt == pytest.approx(0.12)
    assert summary.power_tt == pytest.approx(6e-3)


@pytest.mark.parametrize("values", [(0.05, 0.12), (0.12, 0.05)])
def test_step_deviation_and_power_at_tt_take_the_largest(values):
    tt = modes.Result(tuple(counted(mode, step_dev=value, power_mw=value * 100)
                            for mode, value in enumerate(values, start=1)), 5 * PS)
    ss = modes.Result((counted(1, step_dev=0.5, power_mw=50.0), counted(2)), 5 * PS)
    summary = sweep.summarise("long_r6", {SS: (ss, []), RATE_CORNER: (tt, [])})
    print(f"tt step deviations {values}: {summary.step_dev_tt:.3f}, "
          f"{summary.power_tt * 1e3:.1f} mW")
    assert summary.step_dev_tt == pytest.approx(0.12)
    assert summary.power_tt == pytest.approx(12e-3)


def test_without_tt_step_deviation_and_power_are_not_given():
    ss = modes.Result((counted(1, step_dev=0.5, power_mw=50.0),), 5 * PS)
    summary = sweep.summarise("long_r6", {SS: (ss, [])})
    line = dict(zip(SUMMARY_COLUMNS.split(), sweep.summary_line(summary).split()))
    print(sweep.summary_line(summary))
    assert summary.step_dev_tt is None and summary.power_tt is None
    assert (line["step_dev_tt"], line["power_mw_tt"]) == ("-", "-")


@pytest.mark.parametrize("unstable_at", [RATE_CORNER, SS])
def test_mode_unstable_at_one_corner_leaves_the_set(unstable_at):
    corners = {}
    for name in (RATE_CORNER, SS):
        corners[name] = (modes.Result(tuple(
            unstable(mode) if (name, mode) == (unstable_at, 3) else counted(mode)
            for mode in range(1, 7)), 5 * PS), [])
    summary = sweep.summarise("stack_r4", corners)
    print(f"mode 3 unstable at {unstable_at}: {sweep.summary_line(summary)}")
    assert summary.stable == (1, 2, 4, 5, 6)
    assert sweep.summary_line(summary).split()[1] == "12456"


def test_corner_without_a_counted_mode_empties_the_set():
    corners = two_corners()
    corners[SS] = (modes.Result(tuple(unstable(mode) for mode in range(1, 7)), 5 * PS), [])
    summary = sweep.summarise("long_r6", corners)
    print(sweep.summary_line(summary))
    assert summary.stable == ()
    assert summary.unique_min == 66
    assert sweep.summary_line(summary).split()[1] == "-"


def test_no_counted_mode_anywhere():
    result = modes.Result(tuple(unstable(mode) for mode in range(1, 7)), 5 * PS)
    found = [Escape(1, 4.5, 3, 60, ""), Escape(2, None, None, 60, "")]
    summary = sweep.summarise("long_r3", {RATE_CORNER: (result, found)})
    words = sweep.summary_line(summary).split()
    print(" ".join(words))
    assert words == ["long_r3", "-", "0", "-", "-", "-", "-", "-", "-", "-", "4.5", "1"]


def test_summary_needs_a_corner():
    with pytest.raises(SweepError, match="long_r6: no corner to summarise"):
        sweep.summarise("long_r6", {})


# Table lines


def test_summary_line_columns():
    summary = sweep.summarise("long_r6", two_corners())
    words = sweep.summary_line(summary).split()
    print(" ".join(words))
    assert len(words) == len(SUMMARY_COLUMNS.split())
    assert dict(zip(SUMMARY_COLUMNS.split(), words)) == {
        "candidate": "long_r6", "modes_in_every_corner": "12", "undecided": "2",
        "unique_phases_min": "66", "falling_offset_min": "-0.300", "falling_offset_max": "+0.400",
        "step_dev_tt": "0.120", "power_mw_tt": "6.000", "freq_mhz_min": "1111.1",
        "tq_ratio_max": "2.0571", "slowest_escape": "20.5", "unescaped": "2"}


def test_corner_line_columns():
    result, _ = two_corners()[RATE_CORNER]
    words = sweep.corner_line("long_r6", RATE_CORNER, result,
                              [Escape(3, 12.0, 4, 60, "")]).split()
    print(" ".join(words))
    assert len(words) == len(COLUMNS.split())
    assert dict(zip(COLUMNS.split(), words)) == {
        "candidate": "long_r6", "corner": RATE_CORNER, "verdicts": "suxs",
        "unique_phases_min": "66", "step_dev_max": "0.120", "falling_offset_min": "-0.300",
        "falling_offset_max": "+0.100", "freq_mhz_min": "1388.9", "power_mw_max": "6.000",
        "tq_ratio_max": "2.0571", "td_ref_ps": "5.00", "escapes": "3:12.0>4"}


def test_corner_line_without_escapes():
    result, _ = two_corners()[RATE_CORNER]
    words = sweep.corner_line("long_r6", RATE_CORNER, result, []).split()
    assert len(words) == len(COLUMNS.split())
    assert words[-1] == "-"


def test_corner_line_columns_without_a_counted_mode():
    result = modes.Result(tuple(unstable(mode) for mode in range(1, 7)), 5 * PS)
    words = sweep.corner_line("long_r6", SS, result, [Escape(1, 4.5, 3, 43, "")]).split()
    print(" ".join(words))
    assert len(words) == len(COLUMNS.split())


def test_corner_line_columns_with_several_escapes():
    result, found = two_corners()[SS]
    words = sweep.corner_line("long_r6", SS, result, found).split()
    print(" ".join(words))
    assert len(words) == len(COLUMNS.split())


# Design files


def test_design_file_round_trip(tmp_path):
    design = sweep.start_design(Candidate.parse("stack:8:2.5"))
    path = sweep.design_file(tmp_path, "stack_r8_p2.5")
    sweep.save_design(design, path)
    print(path.read_text())
    assert sweep.load_design(path) == design


def saved_table(**changes):
    """Text of the starting design's table with fields changed, or left out when None."""
    table = {"couple_signals": DESIGN.couple_signals, "ratio_target": DESIGN.ratio_target}
    table.update({name: [device.w, device.l] for name, device in DESIGN.devices().items()})
    table.update(changes)
    return json.dumps({name: value for name, value in table.items() if value is not None})


@pytest.mark.parametrize("label,text", [
    ("empty", ""),
    ("not json", "couple_signals = 2\n"),
    ("a list", "[1, 2]\n"),
    ("a device missing", saved_table(couple_n=None)),
    ("ratio_target missing", saved_table(ratio_target=None)),
    ("a device of one number", saved_table(couple_n=0.52)),
    ("a device of three numbers", saved_table(couple_p=[2.31, 0.5, 1])),
    ("an unknown field", saved_table(couple_width=1.0)),
])
def test_design_file_refuses_a_missing_or_garbled_table(tmp_path, label, text):
    path = tmp_path / "design.json"
    path.write_text(text)
    with pytest.raises(SweepError) as error:
        sweep.load_design(path)
    print(f"{label}: {error.value}")


def test_design_file_of_the_starting_design_reads_back(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(saved_table())
    assert sweep.load_design(path) == DESIGN


def test_design_file_missing(tmp_path):
    with pytest.raises(SweepError, match="cannot read"):
        sweep.load_design(tmp_path / "long_r6" / "design.json")


# Mismatch samples


@pytest.mark.parametrize("values", [((0.05, 70), (0.21, 66)), ((0.21, 66), (0.05, 70))])
def test_sample_takes_its_worst_mode(values):
    result = modes.Result(tuple(counted(mode, step_dev=step_dev, unique=unique)
                                for mode, (step_dev, unique) in enumerate(values, start=3))
                          + (unstable(5),), 5 * PS)
    sample = sweep.sample_figures("sample_1", result)
    print(sample)
    assert sample.step_dev == pytest.approx(0.21)
    assert sample.unique == 66
    assert sample.counted == (3, 4)


def test_sample_without_a_held_mode_fails():
    result = modes.Result((unstable(3), unstable(4)), 5 * PS)
    with pytest.raises(SweepError, match="sample sample_2: no seeded mode held"):
        sweep.sample_figures("sample_2", result)


def test_sample_verdicts_tell_undecided_from_unstable():
    result = modes.Result((counted(3), counted(4, "undecided"), unstable(5)), 5 * PS)
    sample = sweep.sample_figures("sample_3", result)
    print(sample.verdicts)
    words = sample.verdicts.split()
    assert words[0] == "3s" and words[1][1] != words[2][1]


def test_statistics_by_hand():
    samples = [sweep.Sample(f"sample_{index}", value, unique, (3,), "3s")
               for index, (value, unique) in enumerate([(0.1, 70), (0.3, 68), (0.2, 70)])]
    figures = sweep.statistics(samples)
    print(figures)
    assert figures["samples"] == 3
    assert figures["step_dev_mean"] == pytest.approx(0.2)
    assert figures["step_dev_sigma"] == pytest.approx(0.1)
    assert figures["step_dev_3sigma"] == pytest.approx(0.5)
    assert figures["step_dev_max"] == pytest.approx(0.3)
    assert (figures["unique_phases_min"], figures["samples_70"]) == (68, 2)


def test_void_sample_is_listed_and_left_out(monkeypatch, tmp_path):
    # Sample 2's run did not finish; the other two enter the statistics
    folders = [tmp_path / f"tt_27C_1v80_sample_{index}" for index in (1, 2, 3)]
    worst = {"tt_27C_1v80_sample_1": 0.4, "tt_27C_1v80_sample_3": 0.2}

    def evaluate(folder, design, only=None):
        name = Path(folder).name
        if name not in worst:
            raise modes.BenchError(f"waveform file {folder}/modes_m3_ahead.txt is missing")
        return modes.Result((counted(3, step_dev=worst[name]),), 5 * PS)

    monkeypatch.setattr(modes, "evaluate", evaluate)
    lines, figures = sweep.mismatch_lines("stack_r4", DESIGN, folders, [3])
    print("\n".join(lines))
    assert any(line.startswith("tt_27C_1v80_sample_2 void:") for line in lines)
    assert figures["samples"] == 2
    assert figures["step_dev_mean"] == pytest.approx(0.3)


def test_statistics_need_two_samples():
    with pytest.raises(SweepError, match="1 mismatch samples"):
        sweep.statistics([sweep.Sample("sample_0", 0.1, 70, (3,), "3s")])


# Command line, refused before any run


@pytest.mark.parametrize("argv,message", [
    (["run", "--candidates", "wide:6"], "is not TOPOLOGY:RATIO"),
    (["run", "--candidates", "long:1"], "ratio must be above 1"),
    (["run", "--corners", "tt_27C_1v8"], "unknown corners tt_27C_1v8"),
])
def test_command_refuses_bad_arguments(tmp_path, capsys, argv, message):
    code = sweep.main(argv + ["--folder", str(tmp_path / "sweep"), "--out",
                              str(tmp_path / "table.txt")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert message in error
    assert not (tmp_path / "sweep").exists() and not (tmp_path / "table.txt").exists()


def test_post_needs_a_run_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = sweep.main(["post", "--candidate", "long_r6", "--folder", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "no run folder" in error
