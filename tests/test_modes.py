# Modes bench

import re
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from urban_lattice import phases
from urban_lattice.benches import modes
from urban_lattice.benches.modes import BenchError
from urban_lattice.design import DESIGN, Design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODES = CASES / "modes"
FOLDER = MODES / "folder_3x3"
sys.path.insert(0, str(CASES))

# The files under tests/cases/modes come from tests/cases/make_modes_cases.py: the
# ngspice_* files from one ngspice run of it with --simulate, every other file from a run
# with no option, which places trapezoid edges on chosen crossing times.
import make_modes_cases as make  # noqa: E402

SMALL = Design(stages=3, rings=3)
LARGE = Design(stages=5, rings=7)
PS = 1e-12

# Verdict counts of these tests, the ones the cases are drawn for, never the bench's own
COUNTS = {"settle": make.SETTLE, "window": make.WINDOW, "factor": make.FACTOR,
          "span": make.SPAN}

def case_run(name, design=SMALL):
    return modes.read_run(MODES / name, design)


def judge(run, mode=1, design=SMALL, **changes):
    counts = dict(COUNTS, **changes)
    return modes.judge(run, design, mode, **counts)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def text_run(tmp_path, name, text, design=SMALL):
    return modes.read_run(write(tmp_path, f"{name}.txt", text), design, name)


def without(text, name):
    """wrdata text with one column left out."""
    lines = text.splitlines()
    index = lines[0].split().index(name)
    return "\n".join(" ".join(word for place, word in enumerate(line.split()) if place != index)
                     for line in lines) + "\n"


def values(lines):
    return dict(line.split(" = ") for line in lines)


def window_changes(positions, settle=make.SETTLE, window=make.WINDOW):
    """Changes of the window periods of a ring that sits positions[p] tq late in period p."""
    return [abs(positions[p] - positions[p - 1]) for p in range(settle, settle + window)]


def folder(tmp_path, runs, name="run"):
    """Run folder of the small array: the reference ring and one wrdata text a mode."""
    place = tmp_path / name
    write(place, modes.REF_FILE, make.ref_text(SMALL))
    for mode, text in runs.items():
        write(place, modes.seed_file(mode, "ahead"), text)
    return place


def evaluate(place, **changes):
    counts = dict(COUNTS, **changes)
    return modes.evaluate(place, SMALL, **counts)


# Committed cases


def test_cases_match_their_generator():
    for name in make.CASES:
        for file, text in make.build(name).items():
            print(f"case {file}: committed text equals the generator's")
            assert (MODES / file).read_text() == text, file


def test_no_case_file_is_left_over():
    # A run of the old two-run rule, or any file the generator no longer writes, must go
    made = {file for name in make.CASES for file in make.build(name)}
    made |= {make.FIXTURE_WAVES, make.FIXTURE_REF, make.FIXTURE_MEAS}
    found = {str(path.relative_to(MODES)) for path in MODES.rglob("*") if path.is_file()}
    print(f"{len(found)} files under tests/cases/modes, {len(made)} written by the generator")
    assert found == made
    assert not any("behind" in file for file in found)


def test_case_files_are_small():
    for path in sorted(MODES.rglob("*.txt")):
        print(f"case {path.relative_to(MODES)}: {path.stat().st_size} bytes")
        # The ngspice excerpt spans three periods, so that the rising crossings around
        # every falling crossing of the measured period are in it
        assert path.stat().st_size < 200_000, path


def test_exact_runs_cross_on_their_placed_times():
    # Every crossing of an exact run is a sample on the trip level, so the reader finds
    # the placed time itself: ring 1 of the slow run sits 1.07 tq late in period 7
    run = case_run("slow_3x3_m1.txt")
    tq = make.PERIOD_PS * PS / 18
    start = make.START_TQ * tq + 7 * 18 * tq
    rise = min(c.time for c in run.crossings
               if c.node == (0, 1) and c.edge == "rise" and c.time > start)
    print(f"node (0, 1) rises {(rise - start) / tq:.12f} tq into period 7, placed at 7.07")
    assert (rise - start) / tq == pytest.approx(6 + 1.07, abs=1e-9)


# Verdicts of one seeded run

# Run, verdict and reason with the counts of these tests: the window is periods 2 to 7,
# each span two periods, the factor 2 and the floor 0.01 tq
VERDICTS = {
    "converge": ("stable", "change shrank from 0.300 to 0.040 tq"),
    "diverge": ("unstable", "change grew from 0.150 to 0.500 tq"),
    "undecided": ("undecided", "change went from 0.300 to 0.250 tq, within the factor 2"),
    "slow": ("stable", "change shrank from 0.500 to 0.245 tq"),
    "beat_end": ("unstable", "change grew from 0.150 to 0.400 tq"),
    "beat_start": ("undecided", "change went from 0.300 to 0.300 tq, within the factor 2"),
    "grow_past": ("unstable", "change grew from 1.000 to 2.020 tq"),
    "grow_short": ("undecided", "change went from 1.000 to 1.980 tq, within the factor 2"),
    "shrink_past": ("stable", "change shrank from 1.000 to 0.495 tq"),
    "shrink_short": ("undecided", "change went from 1.000 to 0.505 tq, within the factor 2"),
    "floor_at": ("stable", "change ends at 0.0100 tq, at or below the floor of 0.01 tq"),
    "floor_above": ("unstable", "change grew from 0.005 to 0.010 tq"),
}


@pytest.mark.parametrize("name", list(VERDICTS))
def test_verdict_of_one_run(name):
    verdict, reason = VERDICTS[name]
    result = judge(case_run(f"{name}_3x3_m1.txt"))
    stability = result.stability
    changes = window_changes(make.PATHS[name])
    print(f"{name}: {result.verdict}, {stability.reason}; changes "
          f"{' '.join(f'{change:.4f}' for change in stability.changes)} tq")

    # The changes are the ring's moves between periods, and the spans take their largest
    assert stability.changes == pytest.approx(changes, abs=1e-9)
    assert stability.change_start == pytest.approx(max(changes[:make.SPAN]), abs=1e-9)
    assert stability.change_end == pytest.approx(max(changes[-make.SPAN:]), abs=1e-9)
    assert stability.modes == (1,) * make.WINDOW
    assert stability.mode == 1
    assert (result.verdict, stability.reason) == (verdict, reason)

    # A counted mode carries its figures, an unstable one none
    assert result.counted == (verdict != "unstable")
    assert (result.period is None) == (result.power is None) == (verdict == "unstable")


def test_floor_decides_before_the_factor():
    # Both floor runs double their change or more. Under a floor of 0.0101 tq, the run
    # that ends at 0.01 tq is stable all the same, and the one at 0.0102 tq grew.
    at, above = (case_run(f"{name}_3x3_m1.txt").crossings for name in ("floor_at", "floor_above"))
    counts = dict(COUNTS, floor=0.0101)
    below = phases.stability(at, 3, 3, 1, **counts)
    over = phases.stability(above, 3, 3, 1, **counts)
    print(f"floor 0.0101 tq: {below.verdict}, {below.reason}; {over.verdict}, {over.reason}")
    assert below.change_end / below.change_start == pytest.approx(2.0)
    assert (below.verdict, below.reason) == (
        "stable", "change ends at 0.0100 tq, at or below the floor of 0.0101 tq")
    assert (over.verdict, over.reason) == ("unstable", "change grew from 0.005 to 0.010 tq")


@pytest.mark.parametrize("name,verdict,reason", [
    ("beat_end", "stable", "change shrank from 0.100 to 0.020 tq"),
    ("beat_start", "unstable", "change grew from 0.020 to 0.300 tq"),
])
def test_single_dip_decides_without_the_span(name, verdict, reason):
    # With a span of one period, the dip at one end of the window takes the verdict:
    # a growing run reads stable and a steady one unstable
    result = judge(case_run(f"{name}_3x3_m1.txt"), span=1)
    print(f"{name} with a span of 1: {result.verdict}, {result.stability.reason}; with a span "
          f"of {make.SPAN}: {VERDICTS[name][0]}")
    assert (result.verdict, result.stability.reason) == (verdict, reason)
    assert result.verdict != VERDICTS[name][0]


def test_run_reading_another_mode_is_unstable():
    # Rings 1 and 2 jump to mode 2 in period 7, the last of the window, after changes
    # that shrink from 0.05 to 0.01 tq
    result = judge(case_run("stray_3x3_m1.txt"))
    print(f"stray: {result.verdict}, {result.stability.reason}, modes {result.stability.modes}")
    assert result.verdict == "unstable"
    assert result.stability.reason == "reads mode 2 in period 7"
    assert result.stability.modes == (1, 1, 1, 1, 1, 2)
    assert not result.counted
    assert result.period is None and result.power is None

    # Over periods 2 to 6 the same run is stable, so the one period in mode 2 decides
    shorter = judge(case_run("stray_3x3_m1.txt"), window=5)
    print(f"stray over periods 2 to 6: {shorter.verdict}, {shorter.stability.reason}")
    assert (shorter.verdict, shorter.stability.reason) == ("stable",
                                                           "change shrank from 0.050 to 0.020 tq")


def test_stray_is_judged_as_the_mode_it_was_seeded_in():
    # Judged as mode 2, the same run reads mode 1 in period 2, the first of the window
    result = judge(case_run("stray_3x3_m1.txt"), mode=2)
    print(f"stray judged as mode 2: {result.stability.reason}")
    assert result.stability.reason == "reads mode 1 in period 2"


def test_columns_that_disagree_give_no_mode(tmp_path):
    # Stage 0 holds mode 1 and stages 1 and 2 mode 2, so no period reads a mode
    run = text_run(tmp_path, "columns", make.run_text(SMALL, 1, column_modes={0: 1, 1: 2, 2: 2},
                                                      exact=True))
    for mode in (1, 2):
        result = judge(run, mode=mode)
        print(f"columns in modes 1 and 2, judged as mode {mode}: {result.stability.reason}")
        assert result.verdict == "unstable"
        assert result.stability.reason == "reads mode none in period 2"
        assert result.stability.modes == (None,) * make.WINDOW


def test_undecided_run_enters_the_figures():
    # The last period of the window, period 7, gives the figures of the run
    run = case_run("undecided_3x3_m1.txt")
    result = judge(run)
    starts = phases.reference_starts(phases.by_node(run.crossings, 3, 3))
    tq = make.PERIOD_PS * PS / 18
    print(f"undecided: period from {result.period.start / PS:.1f} ps, power "
          f"{result.power * 1e3:.4f} mW")
    assert result.counted
    assert result.period.start == starts[make.SETTLE + make.WINDOW - 1]
    assert result.frequency == pytest.approx(1 / (make.PERIOD_PS * PS), rel=1e-9)
    assert result.tq == pytest.approx(tq, rel=1e-9)

    # Ring 1 1.9 tq late in period 7: its offsets 1.9 / 6 of a mode step off
    assert result.offset_error == pytest.approx(1.9 / 6, abs=1e-9)

    # Supply current 1.5 mA * (1 + t / 10 ns) over period 7, from 100 + 7 * 900 ps
    middle = (make.START_TQ * tq + 7.5 * make.PERIOD_PS * PS)
    assert result.power == pytest.approx(1.8 * 1.5e-3 * (1 + middle / 10e-9), rel=1e-4)


def test_converged_far_from_ideal_counts_with_its_errors():
    # Mode 2 of the folder stays within the factor with ring 2 2.9 tq late, 0.483 of a
    # mode step: it counts, and its rises lie 0.1 tq from half a period off six others
    result = judge(modes.read_run(FOLDER / modes.seed_file(2, "ahead"), SMALL), mode=2)
    print(f"mode 2 with ring 2 2.9 tq late: {result.verdict}, offset error "
          f"{result.offset_error:.4f}, {result.antiphase} antiphase pairs")
    assert result.verdict == "undecided"
    assert result.offset_error == pytest.approx(2.9 / 6, abs=1e-9)
    assert (result.unique, result.inphase, result.antiphase) == (12, 3, 6)
    for k in range(3):
        assert result.period.offsets[k, 1] == pytest.approx(2 + 2.9 / 6, abs=1e-9)
        assert result.period.offsets[k, 2] == pytest.approx(2 - 2.9 / 6, abs=1e-9)


def test_window_longer_than_the_run_fails():
    run = case_run("converge_3x3_m1.txt")
    with pytest.raises(BenchError, match=r"mode 1: run converge_3x3_m1: the run covers 9 "
                                         r"periods, the verdict needs 2 \+ 10"):
        judge(run, window=10)
    print("a window of 10 periods on a run of 9 fails")


def test_judge_passes_refused_counts_on_as_bench_error():
    run = case_run("converge_3x3_m1.txt")
    with pytest.raises(BenchError, match="span must be a whole number of periods of at least 1"):
        judge(run, span=0)
    with pytest.raises(BenchError, match="factor must be a number above 1"):
        judge(run, factor=1.0)
    print("refused counts reach the bench as BenchError")


# Worst over the modes, with the worse value in mode 1 and then in mode 2

# The middle of period 7, where the power is read: 2 tq and 7.5 periods of 900 ps
MIDDLE = 100e-12 + 7.5 * 900e-12

WORST = {
    "longer period": ({}, {"period_ps": 936.0},
                      {"freq_mhz_min": 1e6 / 936, "tq_ratio_max": 52 / 80}),
    # Ring 2 1.5 tq late leaves two nodes of each rising phase: 12 phases, 3 pairs and a
    # step deviation of 1, so the ideal mode, with 6 phases, 9 pairs and steps of 0 and
    # 3 tq, is the worse one
    "ring 2 late 1.5 tq": ({}, {"shift": make.ring_move(2, lambda p: 1.5)},
                           {"unique_phases_min": 6, "inphase_pairs_max": 9,
                            "step_dev_max": 2.0}),
    # Ring 2 2.9 tq late rises 0.1 tq from half a period off two nodes each
    "ring 2 late 2.9 tq": ({}, {"shift": make.ring_move(2, lambda p: 2.9)},
                           {"antiphase_pairs_max": 6}),
    # Falls 0.5 tq late leave gaps of 3.5 tq, falls 0.3 tq early gaps of 3.3 tq
    "falls late": ({"late_fall": -0.3}, {"late_fall": 0.5},
                   {"falling_offset_max": 0.5, "falling_offset_min": -0.3,
                    "step_dev_max": 2.5}),
    "falls early": ({"late_fall": 0.3}, {"late_fall": -0.5},
                    {"falling_offset_min": -0.5, "falling_offset_max": 0.3,
                     "step_dev_max": 2.5}),
    "more current": ({}, {"current_ma": 2.0},
                     {"power_mw_max": 1.8 * 2.0 * (1 + MIDDLE / 10e-9)}),
}


def worst_figures(result):
    """Figures over the modes from figure_lines, and the falling extremes of the summary."""
    found = {name: float(value) for name, value in values(modes.figure_lines(result)).items()}
    words = modes.summary_line("tt", result).split()
    found["falling_offset_min"], found["falling_offset_max"] = float(words[6]), float(words[7])
    return found


@pytest.mark.parametrize("worse", [1, 2])
@pytest.mark.parametrize("kind", list(WORST))
def test_worst_is_taken_over_the_modes(tmp_path, kind, worse):
    base, variant, expected = WORST[kind]
    options = {worse: variant, 3 - worse: base}
    runs = {mode: make.run_text(SMALL, mode, exact=True, **options[mode]) for mode in (1, 2)}
    result = evaluate(folder(tmp_path, runs))
    assert [mode.verdict for mode in result.modes] == ["stable", "stable"]
    found = worst_figures(result)
    for name, value in expected.items():
        print(f"{kind}, variant in mode {worse}: {name} = {found[name]:.6g}, expected {value:.6g}")
        assert found[name] == pytest.approx(value, rel=1e-3, abs=1e-3), name


def test_falling_offset_of_a_moving_ring(tmp_path):
    # Ring 1 moves 0.3 tq later each period, and every fall lies exactly halfway between
    # the node's rising crossings around it, so every falling offset is 0 by definition
    move = make.ring_move(1, lambda p: 0.3 * p)
    run = text_run(tmp_path, "moving", make.run_text(SMALL, 1, shift=move, midpoint=True,
                                                     exact=True))
    result = judge(run)
    offsets = [round(value, 3) for value in result.period.falling_offsets.values()]
    print(f"ring 1 moving 0.3 tq a period: {result.verdict}, falling offsets {offsets} tq")
    assert result.verdict == "undecided"
    for node, offset in result.period.falling_offsets.items():
        assert offset == pytest.approx(0, abs=1e-6), node
    assert result.falling_offset == pytest.approx(0, abs=1e-6)


# Waveform files that must fail


def test_missing_column_is_named():
    with pytest.raises(BenchError, match=re.escape("waveforms have no column v(P_1_2)")):
        case_run("missing_column_3x3.txt")
    print("a file without v(P_1_2) fails and names it")


def test_truncated_file_fails():
    lines = (MODES / "truncated_3x3.txt").read_text().splitlines()
    with pytest.raises(BenchError, match=f"line {len(lines)}: 4 fields, header has 13"):
        case_run("truncated_3x3.txt")
    print(f"a file cut short on line {len(lines)} fails")


def test_node_that_never_crosses_is_named():
    with pytest.raises(BenchError, match=re.escape("node (2, 1) never crosses the trip level "
                                                   "0.8600 V")):
        case_run("silent_3x3.txt")
    print("a node held at 0 V fails and is named")


def test_node_held_high_is_named(tmp_path):
    lines = make.run_text(SMALL, 1, count=2).splitlines()
    index = lines[0].split().index("v(P_0_2)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[index] = "1.8"
    text = "\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n"
    with pytest.raises(BenchError, match=re.escape("node (0, 2) never crosses")):
        text_run(tmp_path, "high", text)
    print("a node held at 1.8 V fails and is named")


def replace_field(lines, row, column, value):
    fields = lines[row].split()
    fields[column] = value
    return "\n".join(lines[:row] + [" ".join(fields)] + lines[row + 1:]) + "\n"


def garbled_files():
    text = make.run_text(SMALL, 1, count=2)
    lines = text.splitlines()
    return {
        "missing trip column": (without(text, "v(trip)"), r"no column v\(trip\)"),
        "number garbled": (replace_field(lines, 5, 3, "0.4x1"), "line 6 is not numeric"),
        "header only": (lines[0] + "\n", "holds 0 data rows"),
        "empty": ("", "no header of unique names starting with time"),
        "no header": ("\n".join(lines[1:]) + "\n", "no header of unique names starting with time"),
        "time repeats": ("\n".join(lines[:6] + [lines[5]] + lines[6:]) + "\n",
                         "line 7|time that does not increase"),
        "not a number": (replace_field(lines, 8, 3, "nan"), "not finite"),
    }


@pytest.mark.parametrize("label", list(garbled_files()))
def test_garbled_file_fails(tmp_path, label):
    text, message = garbled_files()[label]
    with pytest.raises(BenchError, match=message):
        text_run(tmp_path, "garbled", text)
    print(f"{label}: fails")


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        modes.read_run(tmp_path / "absent.txt", SMALL)
    print("a missing file fails")


@pytest.mark.parametrize("moved,fails", [(0.9, False), (1.1, True), (-0.9, False), (-1.1, True)])
def test_trip_level_that_moves(tmp_path, moved, fails):
    # The trip-point gate may move by SETTLED_V at most, up or down
    lines = make.run_text(SMALL, 1, count=2).splitlines()
    index = lines[0].split().index("v(trip)")
    rows = [line.split() for line in lines[1:]]
    rows[-1][index] = f"{make.TRIP + moved * modes.SETTLED_V:.7f}"
    text = "\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n"
    print(f"trip level moving by {moved} of the limit: {'fails' if fails else 'passes'}")
    if fails:
        with pytest.raises(BenchError, match="trip-point gate moved by 1.10 mV"):
            text_run(tmp_path, "trip", text)
    else:
        level = make.TRIP + moved * modes.SETTLED_V / len(rows)
        assert text_run(tmp_path, "trip", text).level == pytest.approx(level, abs=1e-7)


@pytest.mark.parametrize("name", ["v(varray)", "i(varray)"])
def test_missing_supply_column_is_named(tmp_path, name):
    print(f"a run without {name} must fail on reading")
    with pytest.raises(BenchError, match=re.escape(name)):
        text_run(tmp_path, "supply", without(make.run_text(SMALL, 1), name))


def test_judge_without_supply_current_raises_bench_error():
    run = case_run("converge_3x3_m1.txt")
    waves = {name: column for name, column in run.waves.items() if name != "i(varray)"}
    bare = modes.Run(run.name, run.level, run.crossings, waves)
    print("judge of a stable run without i(varray) must raise BenchError")
    with pytest.raises(BenchError, match=re.escape("i(varray)")):
        judge(bare)


def test_unstable_run_needs_no_supply_current():
    # An unstable mode has no figures, so its power is never read
    run = case_run("diverge_3x3_m1.txt")
    waves = {name: column for name, column in run.waves.items() if name != "i(varray)"}
    result = judge(modes.Run(run.name, run.level, run.crossings, waves))
    print(f"unstable run without i(varray): {result.verdict}")
    assert result.verdict == "unstable" and result.power is None


# Supply power and reference delay


def test_supply_power_by_hand():
    # -i * v is 2 W to 1 s, 6 W from 2 s, linear between: 1 + 4 + 3 J over 2 s
    waves = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(varray)": np.full(4, 2.0),
             "i(varray)": np.array([-1.0, -1.0, -3.0, -3.0])}
    power = modes.supply_power(waves, 0.5, 2.5)
    print(f"supply power over 0.5 to 2.5 s: {power} W")
    assert power == pytest.approx(4.0)
    with pytest.raises(BenchError, match="lies outside the run"):
        modes.supply_power(waves, 0.5, 3.5)
    with pytest.raises(BenchError, match="lies outside the run"):
        modes.supply_power(waves, -0.5, 1.0)


def test_reference_delay_by_hand():
    td = modes.ref_delay(FOLDER / modes.REF_FILE, SMALL)
    print(f"reference delay of the 3-stage ring placed at 80 ps: {td / PS:.4f} ps")
    assert td == pytest.approx(make.TD_PS * PS, rel=1e-5)


def test_reference_delay_needs_settled_periods(tmp_path):
    path = write(tmp_path, "ref.txt", make.ref_text(SMALL, count=2))
    with pytest.raises(BenchError, match=r"reference node R_0 rises \d+ times, the delay needs"):
        modes.ref_delay(path, SMALL)
    print("a reference run of two periods fails")


def test_reference_without_a_column_fails(tmp_path):
    path = write(tmp_path, "ref.txt", without(make.ref_text(SMALL), "v(R_2)"))
    with pytest.raises(BenchError, match=re.escape("no column v(R_2)")):
        modes.ref_delay(path, SMALL)
    print("a reference run without v(R_2) fails and names it")


# Figures of a run folder


# Period 7 of each mode. Mode 1: 900 ps, 1.8 mA, ring 1 0.1 tq late, so its crossings
# merge in threes: 6 phases, 9 in-phase pairs, falls 0.1 tq late and gaps of 0, 0.1, 2.8
# and 3 tq. Mode 2: 936 ps, 1.5 mA, ring 2 2.9 tq late, 0.483 of a mode step: 12 phases,
# 3 in-phase and 6 antiphase pairs, falls 0.5 tq early and gaps of 0, 0.4, 0.6 and 2.5 tq.
# Power 1.8 V * I * (1 + t / 10 ns) at the middle of period 7, 6850 and 7124 ps. The
# reference ring's delay is 80 ps. Each worst of the summary lies in one mode or the other.
MODE_BLOCKS = {
    1: {"freq_mhz": 1e6 / 900, "tq_ps": 50.0, "unique_phases": 6, "step_dev": 2.0,
        "offset_error": 0.1 / 6, "falling_offset_tq": 0.1, "power_mw": 1.8 * 1.8 * 1.685},
    2: {"freq_mhz": 1e6 / 936, "tq_ps": 52.0, "unique_phases": 12, "step_dev": 1.5,
        "offset_error": 2.9 / 6, "falling_offset_tq": -0.5, "power_mw": 1.8 * 1.5 * 1.7124},
}
SUMMARY = {"unique_phases_min": 6, "inphase_pairs_max": 9, "antiphase_pairs_max": 6,
           "tq_ratio_max": 52 / 80, "freq_mhz_min": 1e6 / 936, "step_dev_max": 2.0,
           "power_mw_max": 1.8 * 1.8 * 1.685, "stable_modes": 2, "undecided_modes": 1,
           "td_ref_ps": 80.0}
REASONS = {1: "stable, change shrank from 0.150 to 0.060 tq",
           2: "undecided, change went from 0.300 to 0.200 tq, within the factor 2"}


def swapped_folder(tmp_path):
    # Every figure of mode 1 moves to mode 2 and back, so each worst comes from the other mode
    place = tmp_path / "swapped"
    for file, text in make.folder_files(table=make.swapped(make.FOLDER)).items():
        write(place, file, text)
    return place


def expected_lines(order):
    expected = dict(SUMMARY)
    for mode, source in zip((1, 2), order):
        expected[f"mode{mode}_verdict"] = modes.VERDICTS.index(REASONS[source].split(",")[0])
        expected.update({f"mode{mode}_{name}": value
                         for name, value in MODE_BLOCKS[source].items()})
    return expected


def check_lines(lines, expected):
    found = values(lines)
    assert list(found) == list(expected)
    for name, value in expected.items():
        print(f"  {name} = {found[name]}, expected {value:.6g}")
        if isinstance(value, int):
            assert found[name] == str(value), name
        else:
            assert float(found[name]) == pytest.approx(value, rel=1e-4, abs=1e-4), name


@pytest.mark.parametrize("swap", [False, True])
def test_folder_figures(tmp_path, swap):
    order = (2, 1) if swap else (1, 2)
    result = evaluate(swapped_folder(tmp_path) if swap else FOLDER)
    print(f"3x3 folder, modes swapped {swap}:")
    assert modes.verdict_lines(result) == [f"mode {mode}: {REASONS[source]}"
                                           for mode, source in zip((1, 2), order)]
    check_lines(modes.figure_lines(result), expected_lines(order))


@pytest.mark.parametrize("swap", [False, True])
def test_corner_summary_agrees_with_the_figures(tmp_path, swap):
    # The summary line takes each worst over the modes, whichever mode holds it
    result = evaluate(swapped_folder(tmp_path) if swap else FOLDER)
    found = values(modes.figure_lines(result))
    words = modes.summary_line("tt", result).split()
    print(f"summary, modes swapped {swap}: {' '.join(words)}")
    assert words[:2] == ["tt", "us" if swap else "su"]
    assert words[2:6] == [found["unique_phases_min"], found["inphase_pairs_max"],
                          found["antiphase_pairs_max"], f"{float(found['step_dev_max']):.3f}"]
    assert [float(words[6]), float(words[7])] == pytest.approx([-0.5, 0.1], abs=1e-3)
    assert float(words[8]) == pytest.approx(float(found["freq_mhz_min"]), abs=0.1)
    assert float(words[9]) == pytest.approx(float(found["power_mw_max"]), abs=1e-3)
    assert float(words[10]) == pytest.approx(float(found["tq_ratio_max"]), abs=1e-4)
    assert float(words[11]) == pytest.approx(80.0)


def test_corner_summary_of_a_corner_without_a_counted_mode():
    result = modes.Result((judge(case_run("diverge_3x3_m1.txt")),), 50e-12)
    words = modes.summary_line("ss", result).split()
    print(f"summary with every mode unstable: {' '.join(words)}")
    assert words == ["ss", "x"] + ["-"] * 9 + ["50.00"]
    assert len(words) == len(modes.SUMMARY_COLUMNS.split())
    lines = values(modes.figure_lines(result))
    assert lines == {"stable_modes": "0", "undecided_modes": "0", "td_ref_ps": "50.000",
                     "mode1_verdict": "2"}


def test_evaluate_takes_only_the_modes_asked_for():
    result = evaluate(FOLDER, only=[2])
    print(f"folder with only mode 2: {modes.verdict_lines(result)}")
    assert [mode.mode for mode in result.modes] == [2]
    assert result.td_ref == pytest.approx(make.TD_PS * PS, rel=1e-5)


def test_run_keeps_its_name():
    # Error messages name the run, so the reader must not lose the name it was given
    path = FOLDER / modes.seed_file(1, "ahead")
    named = modes.read_run(path, SMALL, "m1_ahead")
    unnamed = modes.read_run(path, SMALL)
    print(f"named run {named.name}, unnamed run {unnamed.name}")
    assert (named.name, unnamed.name) == ("m1_ahead", "modes_m1_ahead")


def test_folder_histogram():
    # 18 steps of one run in each of two modes, binned by 0.1 tq
    result = evaluate(FOLDER)
    counts = modes.histogram(result)
    print(f"step histogram: {counts}")
    assert counts == {0.0: 12, 0.1: 6, 0.4: 3, 0.6: 3, 2.5: 6, 2.8: 3, 3.0: 3}
    lines = modes.histogram_lines(result, "tt")
    assert lines[0].startswith("# phase steps of every stable and undecided mode at tt")
    assert lines[2:] == ["0.0 0.1 12", "0.1 0.2 6", "0.4 0.5 3", "0.6 0.7 3", "2.5 2.6 6",
                         "2.8 2.9 3", "3.0 3.1 3"]


def test_histogram_leaves_out_unstable_modes(tmp_path):
    runs = {1: (MODES / "diverge_3x3_m1.txt").read_text(),
            2: (FOLDER / modes.seed_file(2, "ahead")).read_text()}
    result = evaluate(folder(tmp_path, runs))
    counts = modes.histogram(result)
    print(f"mode 1 unstable: histogram {counts}")
    assert sum(counts.values()) == 18
    assert counts == {0.0: 6, 0.4: 3, 0.6: 3, 2.5: 6}


def test_folder_missing_a_run_fails(tmp_path):
    place = tmp_path / "run"
    shutil.copytree(FOLDER, place)
    (place / modes.seed_file(2, "ahead")).unlink()
    with pytest.raises(BenchError, match=re.escape("modes_m2_ahead.txt is missing")):
        evaluate(place)
    print("a folder without modes_m2_ahead.txt fails")


def test_folder_needs_no_run_behind():
    # The bench seeds every mode ahead only
    files = sorted(path.name for path in FOLDER.iterdir())
    print(f"folder files: {files}")
    assert files == [modes.seed_file(1, "ahead"), modes.seed_file(2, "ahead"), modes.REF_FILE]
    assert modes.BENCH_DIRECTIONS == ("ahead",)


# Seeds


def test_bench_seeds_every_mode_once():
    found = modes.seeds(DESIGN)
    print(f"5x7 seeds: {found}")
    assert found == [(mode, "ahead") for mode in range(1, 7)]
    both = modes.seeds(DESIGN, directions=tuple(modes.DIRECTIONS), only=[5, 3, 3])
    assert both == [(3, "ahead"), (3, "behind"), (5, "ahead"), (5, "behind")]


@pytest.mark.parametrize("arguments,message", [
    ({"directions": ("sideways",)}, "seed direction 'sideways' is not ahead or behind"),
    ({"directions": ("ahead", "Behind")}, "seed direction 'Behind' is not ahead or behind"),
    ({"only": [0]}, "mode 0 is outside 1 to 6"),
    ({"only": [3, 7]}, "mode 7 is outside 1 to 6"),
    ({"only": [-1]}, "mode -1 is outside 1 to 6"),
])
def test_seeds_refuse(arguments, message):
    print(f"seeds with {arguments}: {message}")
    with pytest.raises(BenchError, match=re.escape(message)):
        modes.seeds(DESIGN, **arguments)
    with pytest.raises(BenchError, match=re.escape(message)):
        modes.deck_text(DESIGN, **arguments)


# Window table of the mode-rate study

# Mode 2 closes in by halves, from 0.32 tq at period 2 to 0.01 tq at period 7
HALVES = [2.0, 1.0, 0.68, 0.52, 0.44, 0.4, 0.38, 0.37, 0.37]

# Mode 2 changes by 0.012 tq at the start and 0.008 tq at the end, below the floor
QUIET = [1.0, 1.0, 1.012, 1.024, 1.03, 1.036, 1.044, 1.052, 1.052]


def window_folder(tmp_path, positions):
    runs = {1: (MODES / "stray_3x3_m1.txt").read_text(),
            2: make.run_text(SMALL, 2, shift=make.ring_path(1, positions), exact=True)}
    return folder(tmp_path, runs)


def test_window_table(tmp_path):
    # Mode 1 is the stray run: its changes shrink from 0.05 to 0.01 tq, then it reads
    # mode 2 in period 7. Windows of 4 and 5 periods end before that, and mode 1 shrinks
    # by 0.6 and 0.4 of its start, which is not clear; the window of 6 sees it stray.
    place = window_folder(tmp_path, HALVES)
    lines = modes.window_lines(place, SMALL, [4, 5, 6], settle=2, span=2, factor=2.0)
    print("\n".join(lines))
    assert lines[0].startswith("# one run a mode (ahead), settle 2, span 2, factor 2;")
    assert lines[1] == "# window counted_periods clear mode1 mode2"
    spare = modes.SPARE
    assert lines[2:] == [f"4 {6 + spare} no u:0.6 s:0.25",
                         f"5 {7 + spare} no s:0.4 s:0.125",
                         f"6 {8 + spare} yes x@7 s:0.0625"]


def test_window_table_leaves_modes_at_the_floor_out_of_clear(tmp_path):
    # Mode 2 shrinks by only 0.67, but it ends at 0.008 tq, below the floor, which the
    # table prints in place of its ratio
    lines = modes.window_lines(window_folder(tmp_path, QUIET), SMALL, [6], settle=2, span=2,
                               factor=2.0)
    print(lines[-1])
    assert lines[-1] == f"6 {8 + modes.SPARE} yes x@7 s:floor"


def test_window_table_uses_its_own_factor(tmp_path):
    # With a factor of 1.2, mode 1 over the window of 5 shrinks past 1.8 times
    lines = modes.window_lines(window_folder(tmp_path, HALVES), SMALL, [5], settle=2, span=2,
                               factor=1.2)
    print(lines[-1])
    assert lines[-1] == f"5 {7 + modes.SPARE} yes s:0.4 s:0.125"


def test_window_table_names_a_run_too_short(tmp_path):
    # Mode 1 strays in period 7, inside what its run covers, so it is judged unstable;
    # mode 2 holds its mode throughout and cannot be judged over a window past its end
    with pytest.raises(BenchError, match=r"mode 2, window 8: the run covers 9 periods, the "
                                         r"verdict needs 2 \+ 8"):
        modes.window_lines(window_folder(tmp_path, HALVES), SMALL, [6, 8], settle=2, span=2)
    print("a window longer than a run in its mode fails and names the mode and the window")


def in_picoseconds(text):
    """wrdata text with its time column in picoseconds, where every placed time is whole."""
    lines = text.splitlines()
    rows = [line.split() for line in lines[1:]]
    return "\n".join([lines[0]] + [" ".join([f"{float(row[0]) * 1e12:.6g}"] + row[1:])
                                   for row in rows]) + "\n"


def test_window_table_of_a_mode_held_still(tmp_path):
    # Mode 2 never moves, and in whole picoseconds its change is exactly 0 throughout,
    # which is stable at the floor
    runs = {1: (MODES / "stray_3x3_m1.txt").read_text(),
            2: in_picoseconds(make.run_text(SMALL, 2, exact=True))}
    place = folder(tmp_path, runs)
    held = modes.read_run(place / modes.seed_file(2, "ahead"), SMALL)
    assert phases.stability(held.crossings, 3, 3, 2, 2, 6, 2.0, 2).changes == (0.0,) * 6
    lines = modes.window_lines(place, SMALL, [6], settle=2, span=2)
    print(lines[-1])
    words = lines[-1].split()
    assert words[2] == "yes" and words[4].startswith("s")


# Mode-rate table of two runs a mode


def study_folder(tmp_path):
    """Both directions of modes 1 and 2; the run behind in mode 2 reads no mode."""
    runs = {
        (1, "ahead"): (MODES / "converge_3x3_m1.txt").read_text(),
        (1, "behind"): (MODES / "stray_3x3_m1.txt").read_text(),
        (2, "ahead"): make.run_text(SMALL, 2, shift=make.ring_path(1, HALVES), exact=True),
        (2, "behind"): make.run_text(SMALL, 2, column_modes={0: 1, 1: 2, 2: 2}, exact=True),
    }
    place = tmp_path / "study"
    for (mode, direction), text in runs.items():
        write(place, modes.seed_file(mode, direction), text)
    return place


def test_rate_table(tmp_path):
    place = study_folder(tmp_path)
    lines = modes.rate_lines(place, SMALL, "test")
    rows = [line.split() for line in lines if not line.startswith("#")]
    print(f"{len(rows)} rows, first {rows[0]}, second {rows[1]}")
    assert lines[0] == "# test"
    assert lines[4] == ("# mode period change_ahead_tq change_behind_tq distance_tq "
                        "mode_ahead mode_behind")
    assert len(rows) == 2 * make.COUNT
    assert [row[:2] for row in rows] == [[str(mode), str(index)] for mode in (1, 2)
                                         for index in range(make.COUNT)]

    # Every row against the counter's own changes and distance
    for mode in (1, 2):
        found = {direction: phases.patterns(
                     modes.read_run(place / modes.seed_file(mode, direction), SMALL).crossings,
                     3, 3)
                 for direction in ("ahead", "behind")}
        moves = {direction: phases.changes(pattern, 3, 3) for direction, pattern in found.items()}
        for index, row in enumerate(row for row in rows if row[0] == str(mode)):
            if index == 0:
                assert row[2:4] == ["-", "-"]
            else:
                assert float(row[2]) == pytest.approx(moves["ahead"][index - 1], abs=1e-4)
                assert float(row[3]) == pytest.approx(moves["behind"][index - 1], abs=1e-4)
            distance = phases.distance(found["ahead"][index], found["behind"][index], 3, 3)
            assert float(row[4]) == pytest.approx(distance, abs=1e-4)

    # Modes read: the stray run behind reads mode 2 in period 7, and the run behind in
    # mode 2 no mode at all
    assert rows[7][5:] == ["1", "2"]
    assert rows[1][2:4] == ["0.3000", "0.0500"] and rows[1][5:] == ["1", "1"]
    assert all(row[5:] == ["2", "-"] for row in rows if row[0] == "2")


def test_rate_table_needs_the_runs_behind(tmp_path):
    place = tmp_path / "ahead_only"
    shutil.copytree(FOLDER, place)
    with pytest.raises(BenchError, match=re.escape("modes_m1_behind.txt is missing")):
        modes.rate_lines(place, SMALL, "test")
    print("the rate table of a folder seeded ahead only fails and names the run behind")


# Simulator settings


def setting_mode(mode, verdict="stable", power=1e-3, **figures):
    period = dict(step_dev=0.2, falling_offset_mean=0.05, offset_error=0.01, frequency=1e9,
                  unique=70, inphase=0, antiphase=0)
    period.update(figures)
    stability = phases.Stability(verdict, mode, 0.1, 0.02, (mode,), (0.1, 0.02), "by hand")
    if verdict == "unstable":
        return modes.ModeResult(mode, stability)
    return modes.ModeResult(mode, stability, SimpleNamespace(**period), power)


def setting_result(td_ref=80e-12, **changes):
    """Modes 3 and 4 of a settings run; changes maps mode3 or mode4 to figure changes."""
    return modes.Result(tuple(setting_mode(mode, **changes.get(f"mode{mode}", {}))
                              for mode in (3, 4)), td_ref)


def test_same_figures_move_nothing():
    moves = modes.setting_moves(setting_result(), setting_result(), DESIGN)
    print(f"same figures: {moves}")
    assert (moves.time_tq, moves.frequency, moves.power, moves.changed) == (0, 0, 0, ())
    assert moves.kept


@pytest.mark.parametrize("name,base,label", [
    ("step_dev", 0.2, "step_dev"),
    ("falling_offset_mean", 0.05, "falling_offset"),
])
@pytest.mark.parametrize("move,kept", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_time_move_just_inside_and_past(name, base, label, move, kept):
    other = setting_result(mode4={name: base + move})
    moves = modes.setting_moves(setting_result(), other, DESIGN)
    print(f"{label} moved by {move:+} tq: {moves.time_tq:.5f} tq, {moves.time_figure}, "
          f"kept {moves.kept}")
    assert moves.time_tq == pytest.approx(abs(move), abs=1e-12)
    assert moves.time_figure == f"mode 4 {label}"
    assert moves.kept == kept


@pytest.mark.parametrize("move,kept", [(0.00099, True), (0.00101, False)])
def test_offset_error_moves_in_tq(move, kept):
    # A mode step of 5x7 is 2N = 10 tq
    other = setting_result(mode3={"offset_error": 0.01 + move})
    moves = modes.setting_moves(setting_result(), other, DESIGN)
    print(f"offset error moved by {move} of a mode step: {moves.time_tq:.5f} tq, "
          f"kept {moves.kept}")
    assert moves.time_tq == pytest.approx(move * 10, abs=1e-12)
    assert moves.time_figure == "mode 3 offset_error"
    assert moves.kept == kept


@pytest.mark.parametrize("where", ["mode 4 frequency", "td_ref"])
@pytest.mark.parametrize("move,kept", [(0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_frequency_move_just_inside_and_past(where, move, kept):
    if where == "td_ref":
        other = setting_result(td_ref=80e-12 * (1 + move))
    else:
        other = setting_result(mode4={"frequency": 1e9 * (1 + move)})
    moves = modes.setting_moves(setting_result(), other, DESIGN)
    print(f"{where} moved by {move * 100:+.3f} %: {moves.frequency * 100:.4f} %, "
          f"{moves.frequency_figure}, kept {moves.kept}")
    assert moves.frequency == pytest.approx(abs(move), rel=1e-9)
    assert moves.frequency_figure == where
    assert moves.time_tq == 0
    assert moves.kept == kept


@pytest.mark.parametrize("larger", [3, 4])
def test_largest_move_is_picked_over_the_modes(larger):
    smaller = 7 - larger
    other = setting_result(**{
        f"mode{larger}": {"step_dev": 0.2 + 0.007, "frequency": 1e9 * 1.0008},
        f"mode{smaller}": {"step_dev": 0.2 - 0.004, "frequency": 1e9 * 0.9995}},
        td_ref=80e-12 * 1.0002)
    moves = modes.setting_moves(setting_result(), other, DESIGN)
    print(f"larger moves in mode {larger}: {moves.time_tq:.4f} tq ({moves.time_figure}), "
          f"{moves.frequency * 100:.3f} % ({moves.frequency_figure})")
    assert moves.time_tq == pytest.approx(0.007)
    assert moves.time_figure == f"mode {larger} step_dev"
    assert moves.frequency == pytest.approx(0.0008)
    assert moves.frequency_figure == f"mode {larger} frequency"
    assert moves.kept


@pytest.mark.parametrize("larger", [3, 4])
def test_power_move_is_the_largest_over_the_modes(larger):
    other = modes.Result(tuple(setting_mode(mode, power=1e-3 * (1.02 if mode == larger
                                                                else 0.99))
                               for mode in (3, 4)), 80e-12)
    moves = modes.setting_moves(setting_result(), other, DESIGN)
    print(f"power 2 % up in mode {larger}, 1 % down in the other: {moves.power * 100:.2f} %")
    assert moves.power == pytest.approx(0.02)
    assert moves.kept


def test_verdict_change_is_a_change():
    other = modes.Result((setting_mode(3, verdict="undecided"), setting_mode(4)), 80e-12)
    moves = modes.setting_moves(setting_result(), other, DESIGN)
    print(f"mode 3 stable to undecided: {moves.changed}")
    assert moves.changed == ("mode 3 stable to undecided",)
    assert not moves.kept


def test_unstable_mode_in_both_is_no_change():
    base = modes.Result((setting_mode(3, verdict="unstable"), setting_mode(4)), 80e-12)
    moves = modes.setting_moves(base, base, DESIGN)
    print(f"mode 3 unstable in both: {moves}")
    assert moves.changed == () and moves.kept


@pytest.mark.parametrize("name,value", [("unique", 69), ("inphase", 1), ("antiphase", 2)])
def test_phase_count_change_is_a_change(name, value):
    other = setting_result(mode4={name: value})
    moves = modes.setting_moves(setting_result(), other, DESIGN)
    base = {"unique": 70, "inphase": 0, "antiphase": 0}[name]
    print(f"mode 4 {name} {base} to {value}: {moves.changed}")
    assert moves.changed == (f"mode 4 {name} {base} to {value}",)
    assert not moves.kept


def test_missing_mode_is_a_change():
    other = modes.Result((setting_mode(3),), 80e-12)
    moves = modes.setting_moves(setting_result(), other, DESIGN)
    print(f"mode 4 missing: {moves.changed}")
    assert moves.changed == ("mode 4 missing",)
    assert not moves.kept


def test_mode_the_base_lacks_is_a_change():
    base = modes.Result((setting_mode(3),), 80e-12)
    moves = modes.setting_moves(base, setting_result(), DESIGN)
    print(f"mode 4 only in the other setting: {moves.changed}")
    assert moves.changed and not moves.kept


def test_setting_lines():
    results = {"steps100": setting_result(),
               "steps50": setting_result(mode3={"step_dev": 0.2 + 0.02}),
               "gear": modes.Result((setting_mode(3, verdict="unstable"), setting_mode(4)),
                                    80e-12)}
    walls = {"steps100": 100.0, "steps50": 55.5, "gear": 120.0}
    lines = modes.setting_lines(results, walls, DESIGN)
    print("\n".join(lines))
    assert lines[1].split()[:7] == ["steps100", "100", "-", "yes", "100.0", "80.000", "|"]
    assert lines[1].split()[7:] == ["3", "stable", "1000.000", "0.2000", "+0.0500", "0.01000",
                                    "70", "1.0000", "4", "stable", "1000.000", "0.2000",
                                    "+0.0500", "0.01000", "70", "1.0000"]
    assert lines[3].split()[7:10] == ["3", "unstable", "4"]
    moves = {line.split()[0]: line.split() for line in lines[5:]}
    assert moves["steps100"][-2:] == ["-", "yes"]
    assert moves["steps50"][1:3] == ["0.0200", "mode_3_step_dev"]
    assert moves["steps50"][-1] == "no"
    assert moves["gear"][-1] == "no"


def test_setting_lines_keep_their_columns():
    results = {"steps100": setting_result(),
               "gear": modes.Result((setting_mode(3, verdict="unstable"), setting_mode(4)),
                                    80e-12)}
    lines = modes.setting_lines(results, {"steps100": 100.0, "gear": 120.0}, DESIGN)
    header = next(line for line in lines if line.startswith("# setting largest_move_tq"))
    columns = len(header.split()) - 1
    print(f"{columns} columns: {lines[-1]}")
    assert all(len(line.split()) == columns for line in lines[lines.index(header) + 1:])


# Command line failures


def test_post_without_a_folder_exits_1(tmp_path, capsys):
    code = modes.main(["post", "--folder", str(tmp_path / "absent")])
    error = capsys.readouterr().err
    print(f"post of a missing folder: exit {code}, {error.strip()}")
    assert code == 1
    assert error.startswith("modes: error: waveform file ")
    assert "absent/modes_ref.txt is missing" in error


def test_post_with_no_folder_given_exits_1(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = modes.main(["post"])
    error = capsys.readouterr().err
    print(f"post with no folder: exit {code}, {error.strip()}")
    assert code == 1
    assert "no run folder: give --folder or set SIGNOFF_DIR" in error


def test_post_of_a_small_folder_exits_1(tmp_path, capsys):
    # The command reads the 5x7 design table, and a 3x3 folder has no v(R_3)
    shutil.copytree(FOLDER, tmp_path / "run")
    code = modes.main(["post", "--folder", str(tmp_path / "run")])
    error = capsys.readouterr().err
    print(f"post of a 3x3 folder: exit {code}, {error.strip()}")
    assert code == 1
    assert "no column v(R_3)" in error
    assert not (tmp_path / "run" / modes.HISTOGRAM).exists()


def test_study_of_a_folder_without_runs_behind_exits_1(tmp_path, capsys):
    # Measured only, the study still needs every run of the 5x7 table
    shutil.copytree(FOLDER, tmp_path / "run")
    code = modes.main(["study", "--folder", str(tmp_path / "run"), "--measure-only",
                       "--out", str(tmp_path / "study.txt")])
    error = capsys.readouterr().err
    print(f"study of a 3x3 folder: exit {code}, {error.strip()}")
    assert code == 1
    assert error.startswith("modes: error: ")
    assert not (tmp_path / "study.txt").exists()


def test_settings_without_the_base_setting_exits_1(tmp_path, capsys):
    code = modes.main(["settings", "--folder", str(tmp_path), "--measure-only",
                       "--out", str(tmp_path / "settings.txt"), "--only", "steps50"])
    error = capsys.readouterr().err
    print(f"settings without steps100: exit {code}, {error.strip()}")
    assert code == 1
    assert "the settings must include steps100" in error


# Second computation: the bench's figures against ngspice meas of the same run

# Both tools interpolate crossings linearly on the same samples, and they agree within
# 1e-5 tq. The tolerances are far wider than that and still far narrower than a factor of
# 2, a falling edge taken for a rising one (35 tq away at 5x7) or a flipped sign. The
# guards check that the run's figures are large enough to show those errors.
TIME_TOL_TQ = 5e-4
RELATIVE_TOL = 1e-4
POWER_TOL = 1e-3


@pytest.fixture(scope="module")
def meas():
    found = {}
    for line in (MODES / make.FIXTURE_MEAS).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = line.split()
        found[name] = float(value)
    assert set(found) == set(make.meas_names(LARGE))
    return found


@pytest.fixture(scope="module")
def simulated(meas):
    run = modes.read_run(MODES / make.FIXTURE_WAVES, LARGE)
    nodes = phases.by_node(run.crossings, LARGE.stages, LARGE.rings)
    starts = nodes[0, 0]["rise"]
    assert len(starts) == 2, "the excerpt holds one period of node (0, 0)"
    figures = phases.measure_window(nodes, LARGE.stages, LARGE.rings, starts[0], starts[1])
    return run, figures


def hand_crossings(meas):
    """Rising and falling crossing of every node from the period's start, in seconds."""
    rising, falling = {}, {}
    for node in modes.array_nodes(LARGE):
        suffix = f"{node[0]}_{node[1]}"
        rising[node] = 0.0 if node == (0, 0) else meas[f"rise_{suffix}"]
        falling[node] = meas[f"fall_{suffix}"]
    return rising, falling


def test_simulated_period_tq_and_frequency(meas, simulated):
    run, figures = simulated
    period = meas["period"]
    tq = period / 70
    print(f"period: bench {figures.period / PS:.4f} ps, ngspice {period / PS:.4f} ps; "
          f"tq: bench {figures.tq / PS:.5f} ps, hand {tq / PS:.5f} ps")
    assert run.level == pytest.approx(meas["trip_level"], abs=1e-6)
    assert figures.start == pytest.approx(meas["period_start"], abs=TIME_TOL_TQ * tq)
    assert figures.period == pytest.approx(period, rel=RELATIVE_TOL)
    assert figures.tq == pytest.approx(tq, rel=RELATIVE_TOL)
    assert figures.frequency == pytest.approx(1 / period, rel=RELATIVE_TOL)
    assert figures.mode == 4
    assert figures.unique == 70


def test_simulated_crossings(meas, simulated):
    _, figures = simulated
    tq = meas["period"] / 70
    rising, _ = hand_crossings(meas)
    worst = max(abs(figures.rising[node] - rising[node] / tq) for node in rising)
    print(f"rising crossings: largest difference {worst:.2e} tq over 35 nodes")
    for node, time in rising.items():
        assert figures.rising[node] == pytest.approx(time / tq, abs=TIME_TOL_TQ), node


def test_simulated_steps(meas, simulated):
    _, figures = simulated
    period = meas["period"]
    tq = period / 70
    rising, falling = hand_crossings(meas)
    times = sorted(list(rising.values()) + list(falling.values()))
    gaps = [b - a for a, b in zip(times, times[1:])] + [times[0] + period - times[-1]]
    steps = [gap / tq for gap in gaps]
    deviation = max(abs(step - 1) for step in steps)
    print(f"step deviation: bench {figures.step_dev:.5f}, hand {deviation:.5f}")

    # Guard: half or twice the deviation lies outside the tolerance
    assert deviation / 2 > 2 * TIME_TOL_TQ
    assert figures.steps == pytest.approx(steps, abs=TIME_TOL_TQ)
    assert figures.step_dev == pytest.approx(deviation, abs=TIME_TOL_TQ)


def test_simulated_falling_offsets(meas, simulated):
    _, figures = simulated
    period = meas["period"]
    tq = period / 70
    _, falling = hand_crossings(meas)

    # Falling crossing against the midpoint of the node's own rising crossings around it,
    # each found by ngspice
    offsets = {}
    for node in falling:
        suffix = f"{node[0]}_{node[1]}"
        middle = (meas[f"before_{suffix}"] + meas[f"after_{suffix}"]) / 2
        offsets[node] = (falling[node] - middle) / tq
    mean = sum(offsets.values()) / len(offsets)
    print(f"mean falling offset: bench {figures.falling_offset_mean:+.5f} tq, hand {mean:+.5f} tq")

    # Guard: a flipped sign moves the mean and the largest offset by twice their size
    assert 2 * abs(mean) > 4 * TIME_TOL_TQ
    assert 2 * max(abs(value) for value in offsets.values()) > 4 * TIME_TOL_TQ
    for node, value in offsets.items():
        assert figures.falling_offsets[node] == pytest.approx(value, abs=TIME_TOL_TQ), node
    assert figures.falling_offset_mean == pytest.approx(mean, abs=TIME_TOL_TQ)


def test_simulated_power(meas, simulated):
    run, figures = simulated
    power = modes.supply_power(run.waves, figures.start, figures.start + figures.period)
    hand = -meas["current_mean"] * meas["supply_mean"]
    print(f"power: bench {power * 1e3:.5f} mW, ngspice {hand * 1e3:.5f} mW")
    assert hand > 0
    assert power == pytest.approx(hand, rel=POWER_TOL)


def test_simulated_reference_delay_and_ratio(meas, simulated):
    run, figures = simulated
    td = modes.ref_delay(MODES / make.FIXTURE_REF, LARGE)
    hand_td = meas["ref_period"] / 10
    print(f"td: bench {td / PS:.4f} ps, ngspice {hand_td / PS:.4f} ps over the last period, "
          f"{meas['ref_span'] / 40 / PS:.4f} ps over four")
    assert td == pytest.approx(hand_td, rel=RELATIVE_TOL)
    assert td == pytest.approx(meas["ref_span"] / 40, rel=1e-3)

    # The bench's ratio and its printed figures, from a result of this one period
    power = modes.supply_power(run.waves, figures.start, figures.start + figures.period)
    verdict = phases.Stability("stable", 4, 0.0, 0.0, (4,), (0.0,), "one simulated period")
    mode = modes.ModeResult(4, verdict, figures, power)
    result = modes.Result((mode,), td)
    hand_ratio = meas["period"] / 70 / hand_td
    print(f"tq / td: bench {result.tq_ratio(mode):.5f}, hand {hand_ratio:.5f}")
    assert result.tq_ratio(mode) == pytest.approx(hand_ratio, rel=2 * RELATIVE_TOL)

    found = values(modes.figure_lines(result))
    period = meas["period"]
    rising, falling = hand_crossings(meas)
    printed = {
        "tq_ratio_max": (hand_ratio, 1e-4),
        "freq_mhz_min": (1e-6 / period, 0.01),
        "power_mw_max": (-meas["current_mean"] * meas["supply_mean"] * 1e3, 1e-3),
        "td_ref_ps": (hand_td / PS, 1e-3),
        "mode4_tq_ps": (period / 70 / PS, 1e-3),
    }
    for name, (value, tolerance) in printed.items():
        print(f"  {name} = {found[name]}, hand {value:.6g}")
        assert float(found[name]) == pytest.approx(value, abs=tolerance + abs(value) * POWER_TOL)


def test_full_run_candidate_differs_from_the_bench_only_by_its_halts():
    steps, options, early_stop = modes.setting("steps85_reltol2e-3_klu_full")
    bench = modes.setting("steps85_reltol2e-3_klu")
    print(steps, options, early_stop, bench)
    assert (steps, options) == bench[:2] == (modes.STEPS_PER_REF_PERIOD, modes.OPTIONS)
    assert early_stop is False and bench[2] is True


def test_finished_run_is_kept_only_on_the_same_netlists(tmp_path):
    netlist = tmp_path / "ccro.spice"
    netlist.write_text(".subckt ccro a b\n.ends\n")
    deck = f"* deck\n.include \"{netlist}\"\n.end\n"
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / modes.DECK).write_text(deck)
    (folder / modes.WALL_FILE).write_text("12.5\n")
    print("a run folder without the netlist digest is not finished")
    assert modes.finished_wall(folder, deck) is None

    (folder / modes.INCLUDED_FILE).write_text(modes.included_digest(deck))
    assert modes.finished_wall(folder, deck) == 12.5
    assert modes.finished_wall(folder, deck.replace("* deck", "* other deck")) is None

    # Same path, other contents: the run is stale
    netlist.write_text(".subckt ccro a b\nR1 a b 1\n.ends\n")
    print(modes.included_digest(deck).strip())
    assert modes.finished_wall(folder, deck) is None
    netlist.unlink()
    assert "missing" in modes.included_digest(deck)
    assert modes.finished_wall(folder, deck) is None
