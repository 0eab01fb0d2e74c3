# Phase counter

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from urban_lattice import phases
from urban_lattice.phases import Crossing, PhaseError, measure, read_crossings, stability, startup_lock
from urban_lattice.theory import mode_terms

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402

PS = 1e-12


def case(name):
    return read_crossings(CASES / f"{name}.csv")


def run(path, stages=5, rings=7):
    return subprocess.run([sys.executable, "-m", "urban_lattice.phases", str(path),
                           "--stages", str(stages), "--rings", str(rings)],
                          capture_output=True, text=True, cwd=ROOT)


def values(text):
    return dict(line.split(" = ") for line in text.splitlines())


def shifted(stages, rings, mode, moves, count=2):
    """An ideal list with single crossings moved: {(node, edge): tq}."""
    return make_cases.periods(stages, rings, mode, count,
                              lambda p, n, e: moves.get((n, e), 0.0))


def node_on(slot, stages=5, rings=7, mode=4):
    return make_cases.node_at(stages, rings, mode, slot)


def write(tmp_path, text, name="list.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Committed lists


def test_cases_match_their_generator():
    for name, (make, _) in make_cases.CASES.items():
        committed = case(name)
        built = make()
        assert len(committed) == len(built), name
        for a, b in zip(committed, sorted(built, key=lambda c: c.time)):
            assert (a.ring, a.stage, a.edge) == (b.ring, b.stage, b.edge), name
            assert a.time == pytest.approx(b.time, abs=1e-18), name


# Ideal mode 4 of the design table


def test_ideal_list_against_hand_calculation():
    figures = measure(case("ideal_5x7_mode4"), 5, 7)

    # 700 ps over 2 * 5 * 7 = 70 crossings gives tq = 10 ps, every step one tq
    assert figures.period == pytest.approx(700 * PS)
    assert figures.tq == pytest.approx(10 * PS)
    assert figures.step_dev == pytest.approx(0, abs=1e-9)
    assert figures.unique == 70
    assert (figures.inphase, figures.antiphase) == (0, 0)
    assert figures.mode == 4
    assert figures.offset_error == pytest.approx(0, abs=1e-9)
    assert figures.falling_offset_mean == pytest.approx(0, abs=1e-9)
    assert figures.locked


@pytest.mark.parametrize("stages,rings", [(5, 5), (5, 6), (5, 7), (5, 9), (3, 7)])
def test_ideal_lists_agree_with_theory(stages, rings):
    for mode in range(1, rings):
        figures = measure(make_cases.periods(stages, rings, mode, 2), stages, rings)
        terms = mode_terms(stages, rings, mode)
        assert (figures.unique, figures.inphase, figures.antiphase) == (
            terms.unique, terms.inphase, terms.antiphase), mode
        assert figures.mode == mode


# Two taps coincident, and swapped in order


def test_coincident_taps():
    figures = measure(case("coincident_5x7_mode4"), 5, 7)

    # Slot 11 lands on slot 10: steps of 0 and 2 tq, so |0 - 1| = 1.0 and one phase lost.
    # The moved crossing is a falling one, so the rising pattern and the mode stand.
    assert figures.unique == 69
    assert figures.step_dev == pytest.approx(1.0)
    assert (figures.inphase, figures.antiphase) == (0, 0)
    assert figures.mode == 4
    assert not figures.locked


def test_coincident_rising_taps_make_an_inphase_pair():
    figures = measure(case("coincident_rising_5x7_mode4"), 5, 7)
    assert figures.unique == 69
    assert figures.inphase == 1
    assert figures.step_dev == pytest.approx(1.0)


def test_swapped_taps():
    figures = measure(case("swapped_5x7_mode4"), 5, 7)

    # Sorting by time leaves every step at 1 tq; a count in the nominal order would see
    # steps of -1 and 3 tq. Each moved node is 1 tq, a tenth of the mode step, off.
    assert figures.unique == 70
    assert figures.step_dev == pytest.approx(0, abs=1e-9)
    assert figures.mode == 4
    assert figures.offset_error == pytest.approx(0.1)
    assert figures.locked

    # The node whose fall moved to slot 20 now rises 35 tq from the rise on slot 21
    assert figures.antiphase == 1
    assert figures.falling_offset_mean == pytest.approx(-2 / 35)


# Tolerances


def test_merge_just_inside():
    figures = measure(case("merge_inside_5x7_mode4"), 5, 7)
    assert figures.unique == 69
    assert figures.step_dev == pytest.approx(0.76)


def test_merge_just_outside():
    figures = measure(case("merge_outside_5x7_mode4"), 5, 7)
    assert figures.unique == 70
    assert figures.step_dev == pytest.approx(0.74)


def test_mode_offset_just_inside_lock_window():
    figures = measure(case("offset_inside_9x7_mode4"), 9, 7)
    assert figures.unique == 126
    assert figures.mode == 4
    assert figures.offset_error == pytest.approx(3.55 / 18)
    assert figures.locked


def test_mode_offset_just_outside_lock_window():
    figures = measure(case("offset_outside_9x7_mode4"), 9, 7)
    assert figures.unique == 126
    assert figures.mode == 4
    assert figures.offset_error == pytest.approx(3.65 / 18)
    assert not figures.locked


def test_mode_read_by_rounding_far_from_ideal():
    # 0.49 of a mode step still rounds to mode 4 in every column
    figures = measure(case("round_inside_5x7_mode4"), 5, 7)
    assert figures.mode == 4
    assert figures.offset_error == pytest.approx(0.49)


def test_mode_not_read_past_half_a_step():
    # 0.51 rounds ring 2 to 3 to mode 5 and ring 3 to 4 to mode 3, so no mode
    figures = measure(case("round_outside_5x7_mode4"), 5, 7)
    assert figures.mode is None
    assert not figures.locked


def test_duty_offset_keeps_antiphase_pairs():
    figures = measure(case("duty_5x6_mode3"), 5, 6)

    # Rising phases are ten multiples of 6 tq, three nodes each: 10 * 3 = 30 in-phase
    # pairs and 5 * 3 * 3 = 45 pairs 30 tq apart. Falls 0.5 tq off give ten more phases.
    assert figures.tq == pytest.approx(700 / 60 * PS)
    assert figures.unique == 20
    assert figures.inphase == 30
    assert figures.antiphase == 45
    assert figures.falling_offset_mean == pytest.approx(0.5)
    assert figures.mode == 3
    assert not figures.locked


def test_all_in_phase_is_never_locked():
    figures = measure(case("inphase_all_5x7"), 5, 7)

    # Seven rings share each of five stage phases: 5 * C(7, 2) = 105 pairs
    assert figures.unique == 10
    assert figures.inphase == 105
    assert figures.mode is None
    assert not figures.locked


# Worst, least and greatest in both orders


@pytest.mark.parametrize("early,late", [(10, 40), (40, 10)])
def test_step_deviation_takes_the_largest(early, late):
    # One crossing 0.6 tq late and another 0.3 tq early, in either order in time
    moves = {node_on(early): 0.6, node_on(late): -0.3}
    assert measure(shifted(5, 7, 4, moves), 5, 7).step_dev == pytest.approx(0.6)
    moves = {node_on(early): -0.3, node_on(late): 0.6}
    assert measure(shifted(5, 7, 4, moves), 5, 7).step_dev == pytest.approx(0.6)


@pytest.mark.parametrize("first,second", [(0.5, 1.5), (1.5, 0.5)])
def test_offset_error_takes_the_largest(first, second):
    crossings = make_cases.periods(
        5, 7, 4, 2, lambda p, n, e: {2: first, 5: second}.get(n[1], 0.0))
    figures = measure(crossings, 5, 7)
    assert figures.offset_error == pytest.approx(0.15)
    assert figures.mode == 4


@pytest.mark.parametrize("order", [0, 1])
def test_falling_offset_extremes(order):
    nodes = [node_on(15)[0], node_on(45)[0]]
    late, early = nodes if order == 0 else nodes[::-1]
    figures = measure(shifted(5, 7, 4, {(late, "fall"): 0.3, (early, "fall"): -0.4}), 5, 7)
    assert figures.falling_offset_max == pytest.approx(0.3)
    assert figures.falling_offset_min == pytest.approx(-0.4)
    assert figures.falling_offset_mean == pytest.approx(-0.1 / 35)


@pytest.mark.parametrize("lengths,expected", [((800.0, 700.0), 700.0), ((700.0, 800.0), 800.0)])
def test_last_full_period_is_measured(lengths, expected):
    crossings = make_cases.periods(5, 7, 4, 2, period_ps=lambda p: lengths[p])
    assert measure(crossings, 5, 7).period == pytest.approx(expected * PS)


@pytest.mark.parametrize("order", [0, 1])
def test_distance_takes_the_largest_node(order):
    base = {(k, j): 0.0 for k in range(5) for j in range(7)}
    other = dict(base)
    other[(1, 2)], other[(3, 4)] = (0.4, 1.2) if order == 0 else (1.2, 0.4)
    assert phases.distance(base, other, 5, 7) == pytest.approx(1.2)

    # Distances wrap around the period of 70 tq
    other[(1, 2)], other[(3, 4)] = 69.5, 0.0
    assert phases.distance(base, other, 5, 7) == pytest.approx(0.5)


# Stability of a seeded mode


def test_converged_far_from_ideal_is_stable():
    # Ring 3 settles 2.1 tq late from 1 tq further, closing by 0.7 a period: its change
    # is 0.3 * 0.7^(p - 1) tq, stable by convergence although far from its ideal place
    run = case("converge_far_5x7_mode4")
    verdict = stability(run, 5, 7, 4, settle=4, window=8, factor=2.0, span=2)
    print(f"ring 3 settling 2.1 tq late: {verdict.verdict}, {verdict.reason}")
    assert verdict.verdict == "stable"
    assert verdict.change_start == pytest.approx(0.3 * 0.7 ** 3)
    assert verdict.change_end == pytest.approx(0.3 * 0.7 ** 9)
    assert verdict.changes == pytest.approx([0.3 * 0.7 ** (p - 1) for p in range(4, 12)])
    assert verdict.modes == (4,) * 8

    # The converged pattern enters the figures with its errors
    figures = measure(run, 5, 7)
    print(f"  last period: offset error {figures.offset_error:.4f}, {figures.unique} phases")
    assert figures.mode == 4
    assert figures.offset_error == pytest.approx(0.21, abs=0.001)
    assert figures.unique == 60
    assert figures.step_dev == pytest.approx(1.0, abs=0.01)


def test_growing_change_is_unstable():
    # Ring 3 sits 0.1 * 1.25^p tq late: its change grows by 1.25 a period, 1.25^6 over
    # the window, while the ring stays within half a mode step
    verdict = stability(case("grow_5x7_mode6"), 5, 7, 6, settle=2, window=8, factor=2.0,
                        span=2)
    print(f"ring 3 leaving mode 6: {verdict.verdict}, {verdict.reason}")
    assert verdict.verdict == "unstable"
    assert verdict.reason == "change grew from 0.039 to 0.149 tq"
    assert verdict.change_start == pytest.approx(0.025 * 1.25 ** 2)
    assert verdict.change_end == pytest.approx(0.025 * 1.25 ** 8)
    assert set(verdict.modes) == {6}


@pytest.mark.parametrize("settle,window,reason,read", [
    (2, 6, "reads mode none in period 4", (6, 6) + (None,) * 4),
    (9, 6, "reads mode 5 in period 9", (5,) * 6),
])
def test_slip_into_another_mode_is_unstable(settle, window, reason, read):
    # The rings slide from mode 6 through no mode into mode 5 and hold still there, so
    # a window in mode 5 ends with no change at all, which the floor alone would pass
    verdict = stability(case("slip_5x7_mode6"), 5, 7, 6, settle, window, 2.0, 2)
    print(f"slip from settle {settle}: {verdict.verdict}, {verdict.reason}, "
          f"modes {verdict.modes}")
    assert verdict.verdict == "unstable"
    assert verdict.reason == reason
    assert verdict.modes == read
    if settle == 9:
        assert verdict.change_end == pytest.approx(0, abs=1e-9)


def held(offset, count=10, ring=3, mode=4):
    return make_cases.periods(5, 7, mode, count, lambda p, n, e: offset(p) if n[1] == ring else 0.0)


def stepping(changes, start=2.0, settle=2, count=10):
    """Ring 3 of mode 4 swinging by the given change in each window period, held outside."""
    positions = [start] * settle
    for index, change in enumerate(changes):
        positions.append(positions[-1] + (-1) ** index * change)
    positions += [positions[-1]] * (count - len(positions))
    return held(lambda p: positions[p], count)


def test_constant_change_is_undecided():
    # Ring 3 drifts 0.3 tq later each period
    verdict = stability(held(lambda p: 0.3 * p), 5, 7, 4, 2, 6, 2.0, 2)
    print(f"steady drift: {verdict.verdict}, {verdict.reason}")
    assert verdict.verdict == "undecided"
    assert verdict.reason == "change went from 0.300 to 0.300 tq, within the factor 2"
    assert verdict.change_start == pytest.approx(0.3)
    assert verdict.change_end == pytest.approx(0.3)
    assert verdict.changes == pytest.approx([0.3] * 6)


@pytest.mark.parametrize("end,verdict", [
    (1 / 2.02, "stable"), (1 / 1.98, "undecided"), (2.02, "unstable"), (1.98, "undecided")])
def test_change_just_past_the_factor(end, verdict):
    # The swing is 1 tq over the first span and end tq over the last
    found = stability(stepping([1.0, 1.0, 1.0, 1.0, end, end]), 5, 7, 4, 2, 6, 2.0, 2)
    print(f"change 1 tq to {end:.4f} tq against the factor 2: {found.verdict}, {found.reason}")
    assert found.verdict == verdict
    assert found.change_end / found.change_start == pytest.approx(end, rel=1e-9)


def test_growth_below_the_floor_is_stable():
    # 0.002 to 0.008 tq grows fourfold, all of it under the 0.01 tq floor
    verdict = stability(stepping([0.002, 0.002, 0.004, 0.004, 0.008, 0.008]), 5, 7, 4, 2, 6,
                        2.0, 2)
    print(f"growth under the floor: {verdict.verdict}, {verdict.reason}")
    assert verdict.verdict == "stable"
    assert verdict.reason == "change ends at 0.0080 tq, at or below the floor of 0.01 tq"


def test_floor_is_a_setting():
    # Without a floor, the same fourfold growth is unstable
    verdict = stability(stepping([0.002, 0.002, 0.004, 0.004, 0.008, 0.008]), 5, 7, 4, 2, 6,
                        2.0, 2, floor=0.0)
    print(f"growth with no floor: {verdict.verdict}, {verdict.reason}")
    assert verdict.verdict == "unstable"


def test_identical_periods_are_stable_at_the_floor():
    verdict = stability(held(lambda p: 0.3), 5, 7, 4, 2, 6, 2.0, 2)
    print(f"ring 3 held 0.3 tq late: {verdict.verdict}, {verdict.reason}")
    assert verdict.verdict == "stable"
    assert verdict.change_end == pytest.approx(0, abs=1e-9)


# Growth and shrink of exactly the factor, and a change of exactly the floor after a
# doubling, each with the verdict that its rule gives on the limit
LIMITS = {
    "growth of the factor": ([0.5, 0.5, 0.5, 0.5, 1.0, 1.0], "unstable"),
    "shrink of the factor": ([1.0, 1.0, 0.5, 0.5, 0.5, 0.5], "stable"),
    "floor": ([0.005, 0.005, 0.005, 0.005, 0.01, 0.01], "stable"),
}


@pytest.mark.parametrize("limit", list(LIMITS))
def test_change_exactly_on_a_limit_reads_the_same_in_any_unit(limit):
    # Every other tolerance of the counter allows EPS for rounding, so that a figure
    # exactly on it reads the same in seconds, nanoseconds or picoseconds
    changes, expected = LIMITS[limit]
    run = stepping(changes)
    found = {scale: stability(scaled(run, scale), 5, 7, 4, 2, 6, 2.0, 2).verdict
             for scale in (1.0, 1e9, 1e12)}
    print(f"{limit}: {found}, expected {expected}")
    assert set(found.values()) == {expected}


def test_leaving_and_returning_is_unstable():
    # Ring 3 strays past half a mode step for one period, then holds still
    away = held(lambda p: {4: 5.5}.get(p, 1.0 if p < 4 else 0.2))
    verdict = stability(away, 5, 7, 4, 2, 6, 2.0, 2)
    print(f"one period away: {verdict.verdict}, {verdict.reason}, modes {verdict.modes}")
    assert verdict.verdict == "unstable"
    assert verdict.reason == "reads mode none in period 4"
    assert verdict.modes == (4, 4, None, 4, 4, 4)
    assert verdict.change_end == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("changes,verdict,single", [
    ([0.02, 0.5, 0.5, 0.5, 0.5, 0.5], "undecided", "unstable"),
    ([0.5, 0.02, 0.5, 0.5, 0.5, 0.5], "undecided", "undecided"),
    ([0.5, 0.5, 0.5, 0.5, 0.5, 0.02], "undecided", "stable"),
    ([0.5, 0.5, 0.5, 0.5, 0.02, 0.5], "undecided", "undecided"),
])
def test_single_dip_does_not_decide(changes, verdict, single):
    # A steady swing of 0.5 tq with one period of 0.02 tq: the span of two takes its
    # largest change wherever the dip lies, and a span of one falls for a dip at its end
    run = stepping(changes)
    spanned = stability(run, 5, 7, 4, 2, 6, 2.0, 2)
    alone = stability(run, 5, 7, 4, 2, 6, 2.0, 1)
    print(f"changes {changes}: span 2 {spanned.verdict}, span 1 {alone.verdict}")
    assert (spanned.change_start, spanned.change_end) == pytest.approx((0.5, 0.5))
    assert spanned.verdict == verdict
    assert alone.verdict == single


def test_middle_of_the_window_is_not_compared():
    # Periods 4 and 5 lie in neither span of a window of 6, so a burst there is no growth
    verdict = stability(stepping([0.5, 0.5, 2.0, 2.0, 0.2, 0.2]), 5, 7, 4, 2, 6, 2.0, 2)
    print(f"burst in the middle: {verdict.verdict}, {verdict.reason}")
    assert verdict.verdict == "stable"
    assert verdict.reason == "change shrank from 0.500 to 0.200 tq"


@pytest.mark.parametrize("settle,window,reason", [
    (2, 20, "reads mode none in period 4, in a run of 16 periods, short of the window's 22"),
    (9, 10, "reads mode 5 in period 9, in a run of 16 periods, short of the window's 19"),
])
def test_short_run_that_strays_is_unstable(settle, window, reason):
    # The slip run holds 16 periods: a window past its end is still judged where the part
    # that the run covers reads another mode
    verdict = stability(case("slip_5x7_mode6"), 5, 7, 6, settle, window, 2.0, 2)
    print(f"short slip run, settle {settle}, window {window}: {verdict.reason}")
    assert verdict.verdict == "unstable"
    assert verdict.reason == reason
    assert len(verdict.modes) == 16 - settle
    assert len(verdict.changes) == 16 - settle


def test_short_run_in_its_mode_throughout_is_refused():
    # The slip run reads mode 6 in its first 4 periods alone, so a window of 20 from
    # period 2 has nothing to go on, whichever mode it holds later
    run = case("slip_5x7_mode6")
    with pytest.raises(PhaseError, match="the run covers 16 periods, the verdict needs 9 \\+ 20"):
        stability(run, 5, 7, 5, 9, 20, 2.0, 2)


@pytest.mark.parametrize("changes,message", [
    ({"mode": 0}, "mode must be a whole number from 1 to 6"),
    ({"mode": 7}, "mode must be a whole number from 1 to 6"),
    ({"settle": 0}, "settling count must be a whole number of periods of at least 1, not 0"),
    ({"settle": -1}, "settling count must be a whole number"),
    ({"settle": 1.5}, "settling count must be a whole number"),
    ({"settle": True}, "settling count must be a whole number"),
    ({"span": 0}, "span must be a whole number of periods of at least 1, not 0"),
    ({"span": 2.0}, "span must be a whole number"),
    ({"span": True}, "span must be a whole number"),
    ({"window": 3}, "window must be a whole number of periods of at least 4, not 3"),
    ({"window": 5, "span": 3}, "window must be a whole number of periods of at least 6"),
    ({"window": "6"}, "window must be a whole number"),
    ({"factor": 1.0}, "factor must be a number above 1"),
    ({"factor": 0.5}, "factor must be a number above 1"),
    ({"factor": math.nan}, "factor must be a number above 1"),
    ({"factor": math.inf}, "factor must be a number above 1"),
    ({"factor": True}, "factor must be a number above 1"),
    ({"factor": "2"}, "factor must be a number above 1"),
    ({"floor": -0.1}, "convergence floor must be a number of tq at or above 0"),
    ({"floor": math.nan}, "convergence floor"),
    ({"floor": math.inf}, "convergence floor"),
    ({"floor": True}, "convergence floor"),
    ({"floor": None}, "convergence floor"),
    ({"window": 20}, "the run covers 10 periods, the verdict needs 2 \\+ 20"),
    ({"settle": 5, "window": 6}, "the run covers 10 periods, the verdict needs 5 \\+ 6"),
])
def test_stability_refuses_bad_input(changes, message):
    arguments = {"mode": 4, "settle": 2, "window": 6, "factor": 2.0, "span": 2, "floor": 0.01}
    arguments.update(changes)
    print(f"stability with {changes}: {message}")
    with pytest.raises(PhaseError, match=message):
        stability(held(lambda p: 0.0), 5, 7, **arguments)


def test_stability_takes_a_number_of_any_kind():
    # A factor or a floor from numpy is a real number like any other
    run = held(lambda p: 0.3 * p)
    verdict = stability(run, 5, 7, 4, 2, 6, np.float64(2.0), 2, floor=np.float32(0.01))
    print(f"numpy factor and floor: {verdict.verdict}")
    assert verdict.verdict == "undecided"


def test_window_of_a_run_just_long_enough():
    # Ten periods hold the window of periods 4 to 9 and the one before it
    verdict = stability(held(lambda p: 0.3 * p), 5, 7, 4, 4, 6, 2.0, 3)
    print(f"settle 4 and window 6 on 10 periods: {verdict.verdict}")
    assert len(verdict.changes) == len(verdict.modes) == 6


# Change between periods


def pattern(**moved):
    """A 5x7 pattern of rising phases in tq: every node at 10, some moved elsewhere."""
    phases_of = {(k, j): 10.0 for k in range(5) for j in range(7)}
    phases_of.update({tuple(int(digit) for digit in key[1:]): value
                      for key, value in moved.items()})
    return phases_of


def test_changes_by_hand():
    # Node (1, 2) moves 0.4 tq and back, then node (3, 4) 1.2 tq
    found = [pattern(), pattern(n12=10.4), pattern(), pattern(n34=11.2)]
    moves = phases.changes(found, 5, 7)
    print(f"changes: {moves}")
    assert moves == pytest.approx([0.4, 0.4, 1.2])
    assert phases.changes(found[:1], 5, 7) == []


@pytest.mark.parametrize("order", [0, 1])
def test_changes_take_the_largest_node(order):
    first, second = (0.4, 1.2) if order == 0 else (1.2, 0.4)
    moves = phases.changes([pattern(), pattern(n12=10 + first, n34=10 - second)], 5, 7)
    print(f"nodes moved {first} and {second} tq: change {moves[0]:.3f} tq")
    assert moves == pytest.approx([1.2])


@pytest.mark.parametrize("before,after,change", [
    (69.5, 0.3, 0.8), (0.3, 69.5, 0.8), (0.0, 35.0, 35.0), (1.0, 36.5, 34.5)])
def test_changes_wrap_around_the_period(before, after, change):
    # A period of 5x7 is 70 tq, so a node never moves by more than half of it
    moves = phases.changes([pattern(n21=before), pattern(n21=after)], 5, 7)
    print(f"node (2, 1) from {before} to {after} tq: change {moves[0]:.3f} tq")
    assert moves == pytest.approx([change])


def test_changes_follow_the_patterns_of_a_run():
    # Ring 3 drifts 0.3 tq a period: every change is 0.3 tq
    found = phases.patterns(held(lambda p: 0.3 * p), 5, 7)
    moves = phases.changes(found, 5, 7)
    print(f"{len(found)} patterns, {len(moves)} changes")
    assert len(moves) == len(found) - 1 == 9
    assert moves == pytest.approx([0.3] * 9)


# Start-up lock


def test_settling_start_locks_after_phases_separate():
    lock = startup_lock(case("startup_settling_5x7_mode4"), 5, 7, make_cases.ENABLE_PS * PS)

    # Periods 2 to 4 read mode 4 within the offset window but with 60 phases. Lock is
    # period 6, which starts at 100 + 900 + 820 + 760 + 730 + 715 + 705 = 4730 ps.
    # From EN at 40 ps in 700 ps periods: (4730 - 40) / 700 = 6.7 periods.
    assert lock.locked
    assert lock.first == 6
    assert lock.mode == 4
    assert lock.unique == 70
    assert lock.periods == pytest.approx(6.7)


def test_broken_run_moves_lock_to_the_final_run():
    lock = startup_lock(case("startup_broken_5x7_mode4"), 5, 7, make_cases.ENABLE_PS * PS)
    assert lock.locked
    assert lock.first == 7
    assert lock.periods == pytest.approx(7.7)


@pytest.mark.parametrize("deviation,first", [(0.115, 6), (0.125, 7)])
def test_step_band_just_inside_and_outside(deviation, first):
    # Final step deviation 0.02 tq; period 6 sits 0.095 or 0.105 tq from it
    shifts = [5.0, 3.0, 1.0, 1.0, 1.0, 0.8, deviation, 0.02, 0.02, 0.02]
    lock = startup_lock(make_cases.settling(shifts), 5, 7, make_cases.ENABLE_PS * PS)
    assert lock.first == first


def test_final_run_too_short_is_not_locked():
    shifts = [5.0, 3.0, 1.0, 0.1, 0.02, 0.02, 0.02, 0.02, 0.5, 0.02]
    lock = startup_lock(make_cases.settling(shifts), 5, 7, make_cases.ENABLE_PS * PS)
    assert not lock.locked
    assert lock.periods is None
    assert "final run of locked periods is 1" in lock.reason


def test_mode_zero_start_never_locks():
    lock = startup_lock(make_cases.periods(5, 7, 0, 8), 5, 7, 0.0)
    assert not lock.locked
    assert lock.mode is None


def test_start_in_another_mode_reports_it():
    lock = startup_lock(make_cases.periods(5, 7, 3, 6), 5, 7, 0.0)
    assert lock.locked and lock.mode == 3 and lock.first == 0


@pytest.mark.parametrize("enable", [math.nan, "0", None])
def test_lock_refuses_bad_enable_time(enable):
    with pytest.raises(PhaseError, match="enable time"):
        startup_lock(make_cases.periods(5, 7, 4, 4), 5, 7, enable)


def test_lock_needs_periods_after_enable():
    with pytest.raises(PhaseError, match="rising crossings after EN"):
        startup_lock(make_cases.periods(5, 7, 4, 4), 5, 7, 1e-6)


# Crossings from waveforms


def ramp_waves(stages, rings, mode, count, level=0.8, vdd=1.8, edge_ps=20.0, step_ps=1.0):
    """Trapezoid node waveforms that cross the level at the ideal crossing times."""
    crossings = make_cases.periods(stages, rings, mode, count)
    end = max(c.time for c in crossings) / PS + 100
    time = np.arange(0.0, end, step_ps)
    waves = {}
    for j in range(rings):
        for k in range(stages):
            edges = sorted((c.time / PS, c.edge) for c in crossings if c.node == (k, j))
            points_t, points_v = [], []
            for t, edge in edges:
                before = edge_ps * (level / vdd if edge == "rise" else (vdd - level) / vdd)
                after = edge_ps - before
                low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                points_t += [t - before, t + after]
                points_v += [low, high]
            start = 0.0 if edges[0][1] == "rise" else vdd
            wave = np.interp(time, [-1.0] + points_t + [end + 1], [start] + points_v + [points_v[-1]])
            waves[k, j] = wave
    return time * PS, waves


def test_waveform_crossings_give_ideal_figures():
    time, waves = ramp_waves(5, 7, 4, 3)
    crossings = phases.crossings_from_waves(time, waves, 0.8)
    figures = measure(crossings, 5, 7)
    assert figures.tq == pytest.approx(10 * PS, rel=1e-6)
    assert figures.unique == 70
    assert figures.mode == 4
    assert figures.step_dev == pytest.approx(0, abs=1e-6)


def test_interpolation_between_samples():
    # 0 V at 0 ps and 1 V at 10 ps cross 0.25 V at 2.5 ps
    edges = phases.edge_times([0.0, 10e-12, 20e-12], [0.0, 1.0, 0.0], 0.25)
    assert edges["rise"] == pytest.approx([2.5e-12])
    assert edges["fall"] == pytest.approx([17.5e-12])


def test_sample_on_the_level_counts_once():
    edges = phases.edge_times([0, 1, 2, 3, 4], [0.0, 0.5, 1.0, 0.5, 0.0], 0.5)
    assert list(edges["rise"]) == [1.0]
    assert list(edges["fall"]) == [3.0]


def test_samples_resting_on_the_level_count_once():
    edges = phases.edge_times([0, 1, 2, 3, 4, 5], [0.0, 0.5, 0.5, 0.5, 1.0, 1.0], 0.5)
    assert list(edges["rise"]) == [3.0]
    assert len(edges["fall"]) == 0


@pytest.mark.parametrize("wave", [[1.0, 0.5, 1.0], [0.0, 0.5, 0.0], [0.5, 0.5, 0.5]])
def test_touching_the_level_is_no_crossing(wave):
    edges = phases.edge_times([0, 1, 2], wave, 0.5)
    assert len(edges["rise"]) == 0 and len(edges["fall"]) == 0


def test_starting_on_the_level_takes_the_next_side():
    edges = phases.edge_times([0, 1, 2, 3], [0.5, 1.0, 0.0, 1.0], 0.5)
    assert list(edges["fall"]) == [1.5]
    assert list(edges["rise"]) == [2.5]


@pytest.mark.parametrize("time,wave,level,message", [
    ([0, 1, 1], [0, 1, 0], 0.5, "time does not increase"),
    ([0, 2, 1], [0, 1, 0], 0.5, "time does not increase"),
    ([0, 1, 2], [0, math.nan, 0], 0.5, "not finite"),
    ([0, 1, 2], [0, 1], 0.5, "shape"),
    ([0], [0], 0.5, "no crossing"),
    ([0, 1], [0, 1], math.nan, "level"),
])
def test_bad_waveform_refused(time, wave, level, message):
    with pytest.raises(PhaseError, match=message):
        phases.edge_times(time, wave, level)


# Command line


def test_command_prints_figures():
    result = run(CASES / "ideal_5x7_mode4.csv")
    assert result.returncode == 0, result.stderr
    figures = values(result.stdout)
    assert list(figures)[:8] == ["period_ps", "tq_ps", "unique_phases", "inphase_pairs",
                                 "antiphase_pairs", "step_dev", "locked", "mode"]
    assert float(figures["period_ps"]) == pytest.approx(700)
    assert float(figures["tq_ps"]) == pytest.approx(10)
    assert figures["unique_phases"] == "70"
    assert figures["locked"] == "1"
    assert figures["mode"] == "4"


def test_command_prints_no_mode_as_none():
    figures = values(run(CASES / "inphase_all_5x7.csv").stdout)
    assert figures["mode"] == "none"
    assert figures["locked"] == "0"


def ideal_text():
    return (CASES / "ideal_5x7_mode4.csv").read_text()


def first_data_line(text):
    lines = text.splitlines()
    return lines.index("time,ring,stage,edge") + 1


def replace_line(text, index, line):
    lines = text.splitlines()
    lines[index] = line
    return "\n".join(lines) + "\n"


def failing_lists():
    text = ideal_text()
    first = first_data_line(text)
    lines = text.splitlines()
    last_rise, last_fall = (max(index for index, line in enumerate(lines)
                                if index >= first and line.endswith(f",3,2,{edge}"))
                            for edge in ("rise", "fall"))
    return {
        "garbled time": (replace_line(text, first + 3, "1.0e-10x,0,1,rise"), "is garbled"),
        "short line": (replace_line(text, first + 3, "1.0e-10,0,1"), "3 fields, expected 4"),
        "long line": (replace_line(text, first + 3, "1.0e-10,0,1,rise,9"), "5 fields"),
        "ring as float": (replace_line(text, first + 3, "1.0e-10,0.0,1,rise"), "is garbled"),
        "bad edge": (replace_line(text, first + 3, "1.0e-10,0,1,up"), "edge must be rise or fall"),
        "infinite time": (replace_line(text, first + 3, "inf,0,1,rise"), "is not finite"),
        "unknown ring": (text + "1.5e-09,7,0,rise\n", "ring 7 is outside 0 to 6"),
        "unknown stage": (text + "1.5e-09,0,5,rise\n", "stage 5 is outside 0 to 4"),
        "no header": ("\n".join(lines[first:]) + "\n", "header must be time,ring,stage,edge"),
        "wrong header": (text.replace("time,ring,stage,edge", "t,ring,stage,edge"),
                         "header must be"),
        "header only": ("time,ring,stage,edge\n", "holds no crossing"),
        "empty": ("", "has no header"),
        "edges out of order": (text + "1.5e-09,3,2,rise\n1.6e-09,3,2,rise\n",
                               "has rise at .* followed by"),
        "missing node crossing": (
            "\n".join(line for index, line in enumerate(lines)
                      if index not in (last_rise, last_fall)) + "\n",
            "holds 0 rise crossings of node \\(2, 3\\)"),
        "one period start": ("time,ring,stage,edge\n1.0e-10,0,0,rise\n1.4e-10,0,0,fall\n",
                             "node \\(0, 0\\) has 1 rising crossings, a period needs 2"),
    }


@pytest.mark.parametrize("label", list(failing_lists()))
def test_command_fails_on_bad_list(tmp_path, label):
    text, message = failing_lists()[label]
    result = run(write(tmp_path, text))
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


def test_command_fails_on_missing_file(tmp_path):
    result = run(tmp_path / "absent.csv")
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_unreadable_bytes(tmp_path):
    path = tmp_path / "binary.csv"
    path.write_bytes(b"time,ring,stage,edge\n\xff\xfe\x00\x01\n")
    result = run(path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def test_command_fails_on_wrong_shape():
    result = run(CASES / "ideal_5x7_mode4.csv", stages=4)
    assert result.returncode != 0
    assert "stages must be odd" in result.stderr


def test_command_reads_the_mode_a_run_slipped_into():
    # The rings have slid a whole mode step, from mode 6 to mode 5
    result = run(CASES / "slip_5x7_mode6.csv")
    assert result.returncode == 0, result.stderr
    figures = values(result.stdout)
    print(f"slipped run: mode {figures['mode']}, offset error {figures['offset_error']}")
    assert figures["mode"] == "5"
    assert figures["unique_phases"] == "70"


def test_command_reads_no_mode_past_half_a_step():
    result = run(CASES / "round_outside_5x7_mode4.csv")
    assert result.returncode == 0, result.stderr
    figures = values(result.stdout)
    print(f"ring 3 0.51 of a step off: mode {figures['mode']}")
    assert figures["mode"] == "none"
    assert figures["offset_error"] == "none"


# Crossings on the period boundary


@pytest.mark.parametrize("signs", [(1, -1, 1), (-1, 1, -1)])
def test_jitter_across_the_period_start(signs):
    # Node (0, 2) of 5x6 mode 3 rises with node (0, 0). Moved 0.01 tq one way and then
    # the other, the measured period holds its rise twice or not at all.
    jitter = {p: 0.01 * sign for p, sign in enumerate(signs)}
    crossings = make_cases.periods(5, 6, 3, 3, lambda p, n, e: jitter[p] if n == (0, 2) else 0.0)
    figures = measure(crossings, 5, 6)
    terms = mode_terms(5, 6, 3)
    assert (figures.unique, figures.inphase, figures.antiphase) == (
        terms.unique, terms.inphase, terms.antiphase)


def test_two_crossings_away_from_the_boundary_fail():
    crossings = make_cases.periods(5, 7, 4, 2)
    crossings.append(Crossing(crossings[-1].time - 300 * PS, 3, 2, "rise"))
    crossings.append(Crossing(crossings[-2].time - 295 * PS, 3, 2, "fall"))
    nodes = phases.by_node(crossings, 5, 7)
    start, end = nodes[0, 0]["rise"][-2:]
    with pytest.raises(PhaseError):
        phases.measure_window(nodes, 5, 7, start, end)


# Figures exactly on a tolerance, in seconds and in picoseconds


def scaled(crossings, scale):
    return [Crossing(c.time * scale, c.ring, c.stage, c.edge) for c in crossings]


@pytest.mark.parametrize("scale", [1.0, 1e12])
def test_gap_of_exactly_a_quarter_tq_does_not_merge(scale):
    figures = measure(scaled(make_cases.merge(0.25), scale), 5, 7)
    assert figures.unique == 70


@pytest.mark.parametrize("scale", [1.0, 1e12])
def test_antiphase_exactly_a_quarter_tq_off_is_no_pair(scale):
    # The rise on slot 30 moved 0.75 tq late sits 35.25 tq from the rise on slot 66
    node, edge = node_on(30)
    figures = measure(scaled(shifted(5, 7, 4, {(node, edge): 0.75}), scale), 5, 7)
    assert figures.antiphase == 0
    figures = measure(scaled(shifted(5, 7, 4, {(node, edge): 0.76}), scale), 5, 7)
    assert figures.antiphase == 1


@pytest.mark.parametrize("scale", [1.0, 1e12])
def test_offset_error_of_exactly_the_window_locks(scale):
    # 3.6 tq of the 18 tq mode step of 9x7 is 0.2
    figures = measure(scaled(make_cases.ring_offset(9, 7, 4, 3, 3.6), scale), 9, 7)
    assert figures.offset_error == pytest.approx(0.2)
    assert figures.locked


def test_step_band_of_exactly_a_tenth_tq_locks():
    shifts = [5.0, 3.0, 1.0, 1.0, 1.0, 0.8, 0.12, 0.02, 0.02, 0.02]
    lock = startup_lock(make_cases.settling(shifts), 5, 7, make_cases.ENABLE_PS * PS)
    assert lock.first == 6


# Drift of the offsets at the end of a start


def test_drift_of_the_last_period():
    # Ring 3 moves from 0.05 to 0.02 tq late: its two offsets change by 0.03 tq
    shifts = [5.0, 3.0, 1.0, 1.0, 0.1, 0.1, 0.1, 0.08, 0.05, 0.02]
    lock = startup_lock(make_cases.settling(shifts), 5, 7, make_cases.ENABLE_PS * PS)
    assert lock.drift == pytest.approx(0.03)
    settled = startup_lock(case("startup_settling_5x7_mode4"), 5, 7, make_cases.ENABLE_PS * PS)
    assert settled.drift == pytest.approx(0, abs=1e-9)


# Input details


def test_byte_order_mark_is_read(tmp_path):
    path = tmp_path / "bom.csv"
    path.write_bytes(b"\xef\xbb\xbf" + (CASES / "ideal_5x7_mode4.csv").read_bytes())
    assert measure(read_crossings(path), 5, 7).unique == 70


@pytest.mark.parametrize("ring", ["0_1", " 5x", "\u0665", "+"])
def test_ring_must_be_ascii_digits(tmp_path, ring):
    path = write(tmp_path, f"time,ring,stage,edge\n1e-10,{ring},0,rise\n")
    with pytest.raises(PhaseError, match="is garbled"):
        read_crossings(path)


@pytest.mark.parametrize("level", ["0.5", None, True])
def test_level_must_be_a_number(level):
    with pytest.raises(PhaseError, match="level"):
        phases.edge_times([0, 1], [0, 1], level)


def test_command_refuses_a_shape_that_is_not_a_number():
    result = run(CASES / "ideal_5x7_mode4.csv", stages="1_1")
    assert result.returncode != 0
    assert "not a whole number" in result.stderr


# Falling offset against the node's own rising crossings


def test_falling_offset_uses_the_rises_around_the_fall():
    # Rises 100 and 210 ps apart from a 100 ps period of node (0, 0): the midpoint is 155
    offset = phases.falling_offset([0.0, 100.0, 210.0], 157.0, 100.0, 100.0)
    print(f"fall at 157 between rises at 100 and 210: {offset:+.3f}")
    assert offset == pytest.approx(2.0)


@pytest.mark.parametrize("rises, fall", [([0.0, 100.0], 157.0), ([100.0, 210.0], 90.0)])
def test_falling_offset_at_the_end_of_a_list_takes_the_period(rises, fall):
    # Without a rise on one side, the rise in the period plus half the given period stands in
    rise = 100.0 if fall > 100 else 0.0
    offset = phases.falling_offset(rises, fall, rise, 100.0)
    print(f"fall at {fall} with rises {rises}: {offset:+.3f}")
    assert offset == pytest.approx((fall - rise - 50.0 + 50) % 100 - 50)


@pytest.mark.parametrize("gap", [50.0, 150.0])
def test_falling_offset_refuses_rises_past_half_a_period_off(gap):
    # Rises that are no neighbours in one waveform fall back to the period
    offset = phases.falling_offset([100.0, 100.0 + gap], 100.0 + gap / 2 + 1, 100.0, 100.0)
    expected = (gap / 2 + 1 - 50.0 + 50) % 100 - 50
    print(f"rises {gap} apart: {offset:+.3f}, period rule {expected:+.3f}")
    assert offset == pytest.approx(expected)
