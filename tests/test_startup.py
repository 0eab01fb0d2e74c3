# Start-up bench: starts, deck, lock rule and judging

import math
import subprocess
import sys

import numpy as np
import pytest

from urban_lattice import phases
from urban_lattice.benches import modes, startup
from urban_lattice.benches.modes import BenchError
from urban_lattice.design import DESIGN
from urban_lattice.phases import PhaseError, startup_lock

sys.path.insert(0, "tests/cases")
import make_cases  # noqa: E402

PS = 1e-12
STABLE = {3, 4, 5}


# Starts and deck


def test_every_start_of_the_bench():
    names = [start.name for start in startup.starts()]
    print(names)
    assert len(names) == 27
    assert sum(name.startswith("random") for name in names) == 20
    assert "disabled" in names
    assert [name for name in names if name.startswith("mode")] == [f"mode{m}" for m in range(1, 7)]


def test_random_states_are_fixed_and_differ():
    first = startup.random_levels(1)
    assert first == startup.random_levels(1)
    assert first != startup.random_levels(2)
    assert all(0 <= value <= 1 for value in first.values())
    assert len(first) == 35


def test_stopped_pattern_alternates_from_the_enable_node():
    levels = startup.stopped_levels(DESIGN)
    for ring in range(7):
        enable = DESIGN.enable_stage(ring)
        pattern = [levels[(enable + step) % 5, ring] for step in range(5)]
        assert pattern == [1, 0, 1, 0, 1]


def test_deck_holds_three_blocks_and_every_start_voltage():
    text = startup.deck_text(DESIGN, ["/x/header.spice"])
    assert text.splitlines()[0].startswith("* CCRO 5x7 start-up bench")
    assert ".include \"/x/header.spice\"" in text
    for cell in (" ccro\n", " ccro_ref\n", " ccro_inv_main\n"):
        assert cell in text
    ic = next(line for line in text.splitlines() if line.startswith(".ic v(P_"))
    assert ic.count("v(P_") == 35
    assert "w_random*r_2_3" in ic


@pytest.mark.parametrize("name,key,value", [("random03", "w_random", 1), ("disabled", "en_high", 0),
                                            ("mode6", "seed_mode", 6)])
def test_parameters_select_the_start(name, key, value):
    values = startup.parameters(startup.start_named(name))
    assert values[key] == value
    assert values["array_on"] == 1 and values["ref_on"] == 0


def test_parts_hold_at_most_five_starts():
    names = [start.name for start in startup.starts() if start.kind != "mode"]
    parts = startup.split(names)
    print([len(part) for part in parts])
    assert sorted(sum(parts, [])) == sorted(names)
    assert max(len(part) for part in parts) * startup.RUN_COUNTED <= 300
    assert len(parts) == 5


def test_unknown_start_is_refused():
    with pytest.raises(BenchError, match="no start named"):
        startup.start_named("random21")


# Lock rule with the stable modes and the floor


def held(mode, count):
    return make_cases.periods(5, 7, mode, count)


def test_held_unstable_mode_never_locks():
    # Mode 6 held exactly: 70 phases and no change, but the corner does not hold it stable
    lock = startup_lock(held(6, 20), 5, 7, 0.0, STABLE, phases.CONVERGED_TQ)
    print(lock.reason)
    assert not lock.locked
    assert lock.mode == 6
    assert "does not hold stable" in lock.reason
    assert startup_lock(held(6, 20), 5, 7, 0.0).locked


def test_all_in_phase_never_locks_with_mode_zero_stable_or_not():
    lock = startup_lock(held(0, 10), 5, 7, 0.0, STABLE, phases.CONVERGED_TQ)
    assert not lock.locked and lock.mode is None


def settle_at(first, count):
    """Ring 3 drifting late by 0.011 tq a period, just over the floor, still from period first."""
    return make_cases.periods(5, 7, 4, count, lambda p, n, e:
                              0.011 * min(p, first - 1) if n[1] == 3 else 0.0)


@pytest.mark.parametrize("first", [49, 51])
def test_lock_at_period_49_and_51(first):
    # The change falls to zero from period first, so lock is period first; EN at 100 ps
    lock = startup_lock(settle_at(first, 56), 5, 7, make_cases.START_PS * PS, STABLE,
                        phases.CONVERGED_TQ)
    print(lock.periods, lock.reason)
    assert lock.locked
    assert lock.periods == pytest.approx(first)


def test_change_just_over_the_floor_is_not_locked():
    for step, locked_from in ((0.0099, 1), (0.0101, 11)):
        shifts = [step * p if p < 10 else step * 10 for p in range(16)]
        lock = startup_lock(make_cases.periods(5, 7, 4, 16, lambda p, n, e, s=shifts:
                                               s[p] if n[1] == 3 else 0.0),
                            5, 7, 0.0, STABLE, phases.CONVERGED_TQ)
        print(step, lock.first)
        assert lock.first == locked_from


def test_lock_run_broken_in_its_third_period():
    # Still from period 5, a 0.3 tq jump in period 7, still again after
    shifts = [1.0, 0.8, 0.6, 0.4, 0.2] + [0.1] * 2 + [0.4] * 9
    lock = startup_lock(make_cases.periods(5, 7, 4, 16, lambda p, n, e:
                                           shifts[p] if n[1] == 3 else 0.0),
                        5, 7, 0.0, STABLE, phases.CONVERGED_TQ)
    assert lock.first == 8


def test_still_moving_at_the_end_is_unlocked():
    lock = startup_lock(make_cases.periods(5, 7, 4, 12, lambda p, n, e:
                                           0.05 * p if n[1] == 3 else 0.0),
                        5, 7, 0.0, STABLE, phases.CONVERGED_TQ)
    assert not lock.locked
    assert "still moving" in lock.reason


@pytest.mark.parametrize("stable", [{0}, {7}, {True}, 3, {"3"}])
def test_bad_stable_modes_are_refused(stable):
    with pytest.raises(PhaseError, match="stable mode"):
        startup_lock(held(4, 6), 5, 7, 0.0, stable, phases.CONVERGED_TQ)


@pytest.mark.parametrize("floor", [-0.01, math.nan, "0.01"])
def test_bad_floor_is_refused(floor):
    with pytest.raises(PhaseError, match="floor"):
        startup_lock(held(4, 6), 5, 7, 0.0, STABLE, floor)


# Figures


def result(name, periods, mode=3):
    lock = phases.Lock(periods is not None, periods, mode, 70, 0, 1e-9, 0.0, "case")
    return startup.StartResult(startup.start_named(name), lock, 0.0, 10.0)


def test_worst_lock_in_both_orders():
    low, high = result("random01", 8.5), result("random02", 23.25)
    assert startup.worst_lock([low, high]) == startup.worst_lock([high, low]) == 23.25
    lines = startup.figure_lines([high, low, result("disabled", None, 5)], {}, 30.0)
    print(lines)
    assert "periods_max = 23.25" in lines
    assert "unlocked_starts = 1" in lines
    assert "disabled_locked = 0" in lines


def test_no_locked_start_prints_no_worst():
    lines = startup.figure_lines([result("random01", None)], {}, 5.0)
    assert not any(line.startswith("periods_max") for line in lines)
    assert "unlocked_starts = 1" in lines


def test_histogram_bins_whole_periods():
    counts = startup.histogram([result("random01", 8.5), result("random02", 8.9),
                                result("random03", 12.0), result("random04", None)])
    assert counts == {8: 2, 12: 1}


# Waveform files


def write_waves(path, rows=50, columns=None, text=None):
    names = columns or (["time"] + [f"v({modes.array_net(n)})" for n in modes.array_nodes(DESIGN)]
                        + ["v(trip)", "v(en)", "v(varray)", "i(varray)"])
    if text is None:
        data = np.zeros((rows, len(names)))
        data[:, 0] = np.arange(rows) * 1e-11
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:g}" for v in row) for row in data)
    path.write_text(text)
    return path


def test_truncated_file_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt")
    path.write_text(path.read_text()[:400])
    with pytest.raises(BenchError):
        startup.read_start(path, startup.start_named("random01"), DESIGN, 1e-9, STABLE, 1.0)


def test_garbled_file_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", text="time v(p_0_0)\n0 x\n1 2\n")
    with pytest.raises(BenchError):
        startup.read_start(path, startup.start_named("random01"), DESIGN, 1e-9, STABLE, 1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        startup.read_start(tmp_path / "none.txt", startup.start_named("random01"), DESIGN, 1e-9,
                           STABLE, 1.0)


def test_disabled_start_needs_a_settled_array(tmp_path):
    time = np.arange(0, 200) * 1e-11
    waves = {"time": time, "v(varray)": np.full_like(time, 1.8),
             "v(en)": np.where(time > 1e-9, 1.8, 0.0)}
    for node, high in startup.stopped_levels(DESIGN).items():
        waves[f"v({modes.array_net(node)})".lower()] = np.full_like(time, high * 1.8)
    assert startup.check_settled(waves, 1.05e-9, DESIGN, "case") == 0.0
    waves["v(p_3_4)"] = np.full_like(time, 1.8 - 0.011)
    with pytest.raises(BenchError, match="not settled"):
        startup.check_settled(waves, 1.05e-9, DESIGN, "case")


# Early stop in ngspice, on ideal sine sources

PERIOD = 1e-9
LEVEL = 0.9


def sine_deck(mode):
    """The deck's parameters and sources, with sines in place of the three blocks."""
    reference = PERIOD / modes.PERIOD_RATIO
    lines = [f"* start-up early-stop test, sources in mode {mode}",
             ".param supply=1.8",
             ".param array_on=0 ref_on=1 w_random=0 w_mode=0 w_stop=0 seed_mode=1 seed_skew=0",
             f".param en_high=1 en_at={startup.EN_RAMP:g} en_ramp={startup.EN_RAMP:g}",
             ".param " + " ".join(f"{startup.level_name(n)}=0.5" for n in modes.array_nodes(DESIGN)),
             "VARRAY varray 0 1.8",
             "VREF vref 0 1.8",
             "VEN en 0 PWL(0 {supply*array_on*en_high} {en_at} {supply*array_on*en_high} "
             "{en_at+en_ramp} {supply*array_on})",
             f"VTRIP trip 0 {LEVEL}"]
    for k in range(5):
        degrees = -math.degrees(k * (math.pi + math.pi / 5)) % 360
        lines.append(f"VR{k} {modes.ref_net(k)} 0 sin({LEVEL} {LEVEL} {1 / reference:g} 0 0 "
                     f"{degrees:.6f})")
    for k, j in modes.array_nodes(DESIGN):
        degrees = -math.degrees(modes.node_phase(DESIGN, k, j, mode, 0)) % 360
        lines.append(f"V{modes.array_net((k, j))} {modes.array_net((k, j))} 0 "
                     f"sin({LEVEL} {LEVEL} {1 / PERIOD:g} 0 0 {degrees:.6f})")
    return "\n".join(lines + [".end", ""])


@pytest.mark.parametrize("stable,early", [("3", True), ("4,5", False)])
def test_locked_start_stops_early_only_in_a_stable_mode(tmp_path, stable, early):
    script = ("import sys; from urban_lattice.benches import startup; "
              f"s = startup.run_part(sys.argv[1], ['random01'], [], {{{stable}}}, "
              "text=open(sys.argv[2]).read()); print(s['counted']['random01'])")
    deck = tmp_path / "sine.sp"
    deck.write_text(sine_deck(3))
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "run"), str(deck)],
                          capture_output=True, text=True, timeout=300)
    print(done.stdout, done.stderr[-2000:])
    assert done.returncode == 0
    counted = float(done.stdout.split()[-1])
    if early:
        assert counted < 8
    else:
        assert counted == pytest.approx(startup.RUN_COUNTED, rel=1e-3)
    run = startup.read_start(tmp_path / "run" / "startup_random01.txt",
                             startup.start_named("random01"), DESIGN, PERIOD / modes.PERIOD_RATIO,
                             {int(m) for m in stable.split(",")}, counted)
    assert run.lock.locked == early


# Corner table


def test_corner_table_takes_every_start(tmp_path):
    for corner, periods in (("tt", "8.50"), ("ss", "-")):
        folder = tmp_path / corner
        folder.mkdir()
        locked = "yes" if periods != "-" else "no"
        (folder / "starts.txt").write_text(f"# header\nrandom01 {locked} {periods} 3 70 12.0 why\n"
                                           "disabled yes 7.25 3 70 10.0 why\n")
    lines = startup.corner_table_lines([tmp_path / "tt", tmp_path / "ss"], "a test")
    print("\n".join(lines))
    assert "random01 8.50/m3 -/m3" in lines
    assert "tt 8.5 0 22.0" in lines and "ss 7.25 1 22.0" in lines
    assert "7 8 2" in lines


def test_garbled_corner_table_fails(tmp_path):
    (tmp_path / "starts.txt").write_text("random01 maybe 8.5 3 70 12.0 why\n")
    with pytest.raises(BenchError, match="not a start row"):
        startup.read_table(tmp_path / "starts.txt")
