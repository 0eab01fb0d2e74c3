# Extraction comparison of the modes bench

from types import SimpleNamespace

import numpy as np
import pytest

from urban_lattice.benches import modes
from urban_lattice.benches.modes import BenchError, ModeResult, Result
from urban_lattice.design import DESIGN


def mode_result(mode, verdict="stable", frequency=1e9, step_dev=0.25, falling=0.1, power=3e-3,
                unique=70, inphase=0, antiphase=0):
    period = SimpleNamespace(frequency=frequency, tq=1 / frequency / 70, unique=unique,
                             inphase=inphase, antiphase=antiphase, step_dev=step_dev,
                             offset_error=0.001, falling_offset_mean=falling)
    return ModeResult(mode, SimpleNamespace(verdict=verdict, reason=""),
                      period if verdict != "unstable" else None,
                      power if verdict != "unstable" else None)


def result(td_ref=60e-12, changes=None):
    changes = changes or {}
    found = []
    for mode in range(1, 7):
        verdict = "stable" if mode in (3, 4, 5) else "unstable"
        found.append(mode_result(mode, verdict, **changes.get(mode, {})))
    return Result(tuple(found), td_ref)


def failures(reference, own):
    differences, changes = modes.extraction_differences(reference, own)
    failed = [d.figure for d in differences if not d.passed]
    print(f"failed {failed}, changes {changes}")
    return failed, changes


def test_equal_results_agree():
    assert failures(result(), result()) == ([], [])


@pytest.mark.parametrize("move, fails", [(0.0199, False), (0.0201, True)])
@pytest.mark.parametrize("figure", ["step_dev", "falling"])
def test_time_figures_just_inside_and_past_the_limit_both_ways(figure, move, fails):
    base = {"step_dev": 0.25, "falling": 0.1}[figure]
    for sign in (+1, -1):
        own = result(changes={4: {figure: base + sign * move}})
        failed, _ = failures(result(), own)
        assert bool(failed) == fails
        reverse, _ = failures(own, result())
        assert bool(reverse) == fails


@pytest.mark.parametrize("ratio, fails", [(1.0049, False), (1.0051, True), (0.9951, False),
                                          (0.9949, True)])
@pytest.mark.parametrize("figure", ["frequency", "power"])
def test_fractions_just_inside_and_past_the_limit(figure, ratio, fails):
    base = {"frequency": 1e9, "power": 3e-3}[figure]
    failed, _ = failures(result(), result(changes={5: {figure: base * ratio}}))
    assert bool(failed) == fails


@pytest.mark.parametrize("ratio, fails", [(1.0049, False), (1.0051, True)])
def test_reference_delay_is_compared(ratio, fails):
    failed, _ = failures(result(), result(td_ref=60e-12 * ratio))
    assert (failed == ["td_ref"]) == fails


def test_a_changed_verdict_or_count_is_a_change():
    own = Result(tuple(mode_result(m, "stable" if m in (2, 3, 4, 5) else "unstable")
                       for m in range(1, 7)), 60e-12)
    _, changes = failures(result(), own)
    assert changes == ["mode 2 unstable against stable"]
    _, changes = failures(result(), result(changes={3: {"unique": 69}}))
    assert changes == ["mode 3 unique 70 against 69"]
    _, changes = failures(result(changes={5: {"inphase": 1}}), result())
    assert changes == ["mode 5 inphase 1 against 0"]


def test_a_missing_mode_is_a_change():
    short = Result(result().modes[:5], 60e-12)
    _, changes = failures(result(), short)
    assert changes == ["mode 6 missing from the own result"]
    _, changes = failures(short, result())
    assert changes == ["mode 6 only in the own result"]


def test_table_says_fail_and_counts(tmp_path):
    corners = [("tt_27C_1v80", "tt", 27.0, 1.8)]
    results = {("reference", "tt_27C_1v80"): result(),
               ("own", "tt_27C_1v80"): result(changes={3: {"step_dev": 0.3}})}
    costs = {("reference", "tt_27C_1v80"): (600.0, 200.0), ("own", "tt_27C_1v80"): (100.0, 200.0)}
    lines, failed = modes.comparison_lines(results, costs, corners, ["reference", "own"])
    print("\n".join(lines))
    assert failed == 1
    assert lines[-1] == "comparison: FAIL (1 figures)"
    assert "price own tt_27C_1v80 100.0 200.0 0.500" in lines
    assert any(line.startswith("tt_27C_1v80 mode_3_step_dev +0.2500 +0.3000 0.0500 0.02 FAIL")
               for line in lines)


# Corners and price

def test_corners_come_from_the_locked_limits():
    corners = modes.read_corners()
    print(corners)
    assert [name for name, *_ in corners] == ["tt_27C_1v80", "ss_125C_1v62", "ff_m40C_1v98",
                                              "sf_m40C_1v62", "sf_125C_1v98", "ss_m40C_1v62"]
    assert corners[3] == ("sf_m40C_1v62", "sf", -40.0, 1.62)


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = \"x\"\n", "[[corner\n"])
def test_missing_or_garbled_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BenchError):
        modes.read_corners(path)
    with pytest.raises(BenchError):
        modes.read_corners(tmp_path / "none.toml")


def test_counted_periods_by_hand(tmp_path):
    # A reference period of 10 td_ref and runs of 17.5 and 35 reference periods
    td_ref = 100e-12
    counted = modes.PERIOD_RATIO * td_ref * 2 * DESIGN.stages
    lengths = {modes.REF_FILE: 2 * counted}
    for mode, direction in modes.seeds(DESIGN):
        lengths[modes.seed_file(mode, direction)] = (10 if mode % 2 else 20) * counted
    for name, length in lengths.items():
        time = np.linspace(0, length, 5)
        (tmp_path / name).write_text("time v(x)\n" + "\n".join(f"{t:.9e} 0" for t in time) + "\n")
    found = modes.counted_periods(tmp_path, DESIGN, Result((), td_ref))
    print(f"{found:.3f} counted periods")
    assert found == pytest.approx(2 + 3 * 10 + 3 * 20)
