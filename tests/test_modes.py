# Modes bench

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from urban_lattice import phases
from urban_lattice.benches import modes
from urban_lattice.benches.modes import BenchError
from urban_lattice.design import Design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODES = CASES / "modes"
sys.path.insert(0, str(CASES))

# The files under tests/cases/modes come from tests/cases/make_modes_cases.py: the
# ngspice_* files from one ngspice run of it with --simulate, every other file from a run
# with no option, which places trapezoid edges on chosen crossing times.
import make_modes_cases as make  # noqa: E402

SMALL = Design(stages=3, rings=3)
LARGE = Design(stages=5, rings=7)
PS = 1e-12

# Verdict counts of these tests, never the bench's own
SETTLE, WINDOW, FACTOR = 1, 3, 2.0


def case_run(name, design=SMALL):
    return modes.read_run(MODES / name, design)


def pair(name, design=SMALL):
    return case_run(f"{name}_ahead.txt", design), case_run(f"{name}_behind.txt", design)


def judge(ahead, behind, design=SMALL, mode=1):
    return modes.judge(ahead, behind, design, mode, SETTLE, WINDOW, FACTOR)


def write(tmp_path, name, text):
    path = tmp_path / name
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


def ring_late(ring, amount):
    return make.ring_move(ring, lambda p: amount)


# Committed cases


def test_cases_match_their_generator():
    for name in make.CASES:
        for file, text in make.build(name).items():
            print(f"case {file}: committed text equals the generator's")
            assert (MODES / file).read_text() == text, file


def test_case_files_are_small():
    for path in sorted(MODES.rglob("*.txt")):
        print(f"case {path.relative_to(MODES)}: {path.stat().st_size} bytes")
        # The ngspice excerpt spans three periods, so that the rising crossings around
        # every falling crossing of the measured period are in it
        assert path.stat().st_size < 200_000, path


# Verdicts of seeded pairs


def test_stable_pair():
    # Ring 1 sits 0.24 tq either side at period 1 and holds 0.096 tq from period 2 on
    result = judge(*pair("folder_3x3/modes_m1"))
    print(f"stable pair: {result.verdict}, {result.stability.reason}")
    assert result.verdict == "stable"
    assert result.counted
    assert result.stability.distance_start == pytest.approx(0.48, abs=1e-3)
    assert result.stability.distance_end == pytest.approx(0.192, abs=1e-3)
    assert result.stability.modes_ahead == (1, 1, 1) == result.stability.modes_behind


def test_diverging_pair_is_unstable():
    # Ring 1 moves 0.3 * 1.5^p tq each way. Node (1, 1) rises with node (0, 0), so the run
    # ahead reads it from the next period: 0.3 * (1.5^2 + 1.5) = 1.125 tq at period 1 and
    # 0.3 * (1.5^4 + 1.5^3) = 2.531 tq at period 3, more than twice as far
    result = judge(*pair("diverge_3x3_m1"))
    print(f"diverging pair: {result.verdict}, {result.stability.reason}")
    assert result.verdict == "unstable"
    assert result.stability.reason == "distance grew from 1.125 to 2.531 tq"
    assert not result.counted
    assert result.figures == ()


@pytest.mark.parametrize("order", ["ahead", "behind"])
def test_pair_drifting_into_another_mode_is_unstable(order):
    # Ring j slides j * 0.3 * 4^p tq late: mode 1 at period 1, mode 2 from period 2 on
    drifting, converging = pair("stray_3x3_m1")
    runs = (drifting, converging) if order == "ahead" else (converging, drifting)
    result = judge(*runs)
    print(f"run {order} drifts into mode 2: {result.verdict}, {result.stability.reason}")
    assert result.verdict == "unstable"
    assert result.stability.reason == f"run {order} reads mode 2 in period 2"
    read = result.stability.modes_ahead if order == "ahead" else result.stability.modes_behind
    assert read == (1, 2, 2)


def test_undecided_pair_enters_the_figures():
    # Ring 1 sits 0.51 tq either side at period 1 and 0.4335 tq from period 2 on
    result = judge(*pair("folder_3x3/modes_m2"), mode=2)
    print(f"undecided pair: {result.verdict}, {result.stability.reason}")
    assert result.verdict == "undecided"
    assert result.stability.reason == ("distance went from 1.020 to 0.867 tq, within the "
                                       "factor 2.0")
    assert result.counted
    assert len(result.figures) == 2 and len(result.powers) == 2


@pytest.mark.parametrize("mode", [1, 2])
def test_columns_that_disagree_give_no_mode(mode):
    # Stage 0 holds mode 1 and stages 1 and 2 mode 2, so the counter reads no mode
    result = judge(*pair("columns_3x3"), mode=mode)
    print(f"columns in modes 1 and 2, judged as mode {mode}: {result.stability.reason}")
    assert result.verdict == "unstable"
    assert result.stability.reason == ("run ahead reads mode none in period 1, run behind reads "
                                       "mode none in period 1")
    assert result.stability.modes_ahead == (None, None, None)


def closing(target):
    # Ring 1 of the run behind sits 1 tq late to period 2, then target tq
    return make.ring_move(1, lambda p: 1.0 if p <= 2 else target)


@pytest.mark.parametrize("target,verdict", [
    (1 / 2.02, "stable"), (1 / 1.98, "undecided"), (2.02, "unstable"), (1.98, "undecided")])
def test_distance_just_past_the_factor(tmp_path, target, verdict):
    ahead = text_run(tmp_path, "ahead", make.run_text(SMALL, 1))
    behind = text_run(tmp_path, "behind", make.run_text(SMALL, 1, shift=closing(target)))
    result = judge(ahead, behind)
    print(f"distance 1 tq to {target:.4f} tq against factor {FACTOR}: {result.verdict}")
    assert result.verdict == verdict
    assert result.stability.distance_end / result.stability.distance_start == pytest.approx(
        target, rel=1e-3)


def test_converged_far_from_ideal_counts_with_its_errors():
    # Ring 3 settles 2.1 tq late from 0.5 tq either side, closing by 0.3 per period. At
    # period 3 it is 2.1 -+ 0.0135 tq late; one mode step of 5x7 is 10 tq.
    result = judge(*pair("far_5x7_m4", LARGE), design=LARGE, mode=4)
    print(f"5x7 mode 4 converged with ring 3 2.1 tq late: {result.verdict}, "
          f"{result.unique} phases, offset error {result.offset_error:.4f}")
    assert result.verdict == "stable"
    assert result.counted

    # Ten crossings of ring 3 merge with their neighbours 0.1 tq away
    assert result.unique == 60
    assert result.offset_error == pytest.approx(0.21135, abs=1e-3)
    for figures, late in zip(result.figures, (2.1 - 0.0135, 2.1 + 0.0135)):
        for k in range(LARGE.stages):
            assert figures.offsets[k, 2] == pytest.approx(4 + late / 10, abs=1e-3)
            assert figures.offsets[k, 3] == pytest.approx(4 - late / 10, abs=1e-3)
    assert result.frequency == pytest.approx(1 / (700 * PS), rel=1e-6)

    # Supply current 1.5 mA * (1 + t / 10 ns), period 3 from 2120 to 2820 ps
    assert result.power == pytest.approx(1.8 * 1.5e-3 * (1 + 2470e-12 / 10e-9), rel=1e-4)


def test_window_longer_than_the_runs_fails():
    ahead, behind = pair("folder_3x3/modes_m1")
    with pytest.raises(BenchError, match=r"mode 1: run ahead covers 5 periods, the verdict "
                                         r"needs 1 \+ 10"):
        modes.judge(ahead, behind, SMALL, 1, 1, 10, FACTOR)
    print("a window of 10 periods on runs of 5 fails")


# Worst of the two runs, with the worse run ahead and then behind


WORST = {
    "longer period": ({}, {"period_ps": 940.0},
                      {"frequency": 1 / (940 * PS), "tq": 940 * PS / 18}),
    # Ring 2 1.5 tq late leaves rings 0 and 1 in phase: 12 phases and 3 pairs, where the
    # ideal run has 6 phases, 9 pairs and steps of 0 and 3 tq
    "ring 2 late 1.5 tq": ({}, {"shift": ring_late(2, 1.5)},
                           {"unique": 6, "inphase": 9, "offset_error": 0.25, "step_dev": 2.0}),
    # Ring 2 2.9 tq late rises 0.1 tq from half a period off two nodes each
    "ring 2 late 2.9 tq": ({}, {"shift": ring_late(2, 2.9)},
                           {"antiphase": 6, "offset_error": 2.9 / 6}),
    "falls late": ({"late_fall": -0.3}, {"late_fall": 0.5}, {"falling_offset": 0.5}),
    "falls early": ({"late_fall": 0.3}, {"late_fall": -0.5}, {"falling_offset": -0.5}),
    # 2 mA * (1 + t / 10 ns) over period 3, 2800 to 3700 ps
    "more current": ({}, {"current_ma": 2.0}, {"power": 1.8 * 2e-3 * (1 + 3250e-12 / 10e-9)}),
}


@pytest.mark.parametrize("order", ["ahead", "behind"])
@pytest.mark.parametrize("kind", list(WORST))
def test_mode_takes_the_worse_run(tmp_path, kind, order):
    base, variant, expected = WORST[kind]
    texts = [make.run_text(SMALL, 1, **base), make.run_text(SMALL, 1, **variant)]
    if order == "behind":
        texts.reverse()
    ahead, behind = (text_run(tmp_path, name, text) for name, text in zip(modes.DIRECTIONS, texts))
    result = judge(ahead, behind)
    assert result.counted, result.stability.reason
    for attribute, value in expected.items():
        print(f"{kind}, worse run {order}: {attribute} = {getattr(result, attribute):.6g}, "
              f"expected {value:.6g}")
        assert getattr(result, attribute) == pytest.approx(value, rel=1e-3, abs=1e-3)


def test_falling_offset_of_a_moving_ring(tmp_path):
    # Ring 1 moves 0.5 tq later each period, and every fall lies exactly halfway between
    # the node's rising crossings around it, so every falling offset is 0 by definition
    move = make.ring_move(1, lambda p: 0.5 * p)
    texts = [make.run_text(SMALL, 1, shift=move, midpoint=True),
             make.run_text(SMALL, 1, shift=make.ring_move(1, lambda p: 0.5 * p + 0.3),
                           midpoint=True)]
    ahead, behind = (text_run(tmp_path, name, text) for name, text in zip(modes.DIRECTIONS, texts))
    result = judge(ahead, behind)
    offsets = [round(value, 3) for value in result.figures[0].falling_offsets.values()]
    print(f"ring 1 moving 0.5 tq a period: falling offsets {offsets} tq, expected 0")
    for figures in result.figures:
        for node, offset in figures.falling_offsets.items():
            assert offset == pytest.approx(0, abs=0.01), node
    assert result.falling_offset == pytest.approx(0, abs=0.01)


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


@pytest.mark.parametrize("moved,fails", [(0.9, False), (1.1, True)])
def test_trip_level_that_moves(tmp_path, moved, fails):
    # The trip-point gate may move by SETTLED_V at most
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


def test_judge_without_supply_current_raises_bench_error(tmp_path):
    ahead, behind = pair("folder_3x3/modes_m1")
    waves = {name: column for name, column in ahead.waves.items() if name != "i(varray)"}
    bare = modes.Run(ahead.name, ahead.level, ahead.crossings, waves)
    print("judge of a run without i(varray) must raise BenchError")
    with pytest.raises(BenchError, match=re.escape("i(varray)")):
        judge(bare, behind)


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
    td = modes.ref_delay(MODES / "folder_3x3" / modes.REF_FILE, SMALL)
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


# Mode 1: 900 ps, 1.5 mA, ring 1 0.096 tq off, merging into 6 phases with 9 in-phase
# pairs and gaps of 0, 0.096 and 2.904 tq. Mode 2: 864 ps, 1.7 mA, ring 1 0.4335 tq off
# on its own, 12 phases and 3 pairs, every fall 0.1 tq early, so gaps of 0, 0.4335,
# 2.4665 and 2.6665 tq. Power 1.8 V * I * (1 + t / 10 ns) at the middle of period 3,
# 3250 and 3120 ps. The reference ring's delay is 80 ps.
MODE_BLOCKS = {
    1: {"freq_mhz": 1e6 / 900, "tq_ps": 50.0, "unique_phases": 6, "step_dev": 1.904,
        "offset_error": 0.096 / 6, "falling_offset_tq": 0.0,
        "power_mw": 1.8 * 1.5 * 1.325},
    2: {"freq_mhz": 1e6 / 864, "tq_ps": 48.0, "unique_phases": 12, "step_dev": 1.6665,
        "offset_error": 0.4335 / 6, "falling_offset_tq": -0.1,
        "power_mw": 1.8 * 1.7 * 1.312},
}
SUMMARY = {"unique_phases_min": 6, "inphase_pairs_max": 9, "antiphase_pairs_max": 0,
           "tq_ratio_max": 50 / 80, "freq_mhz_min": 1e6 / 900, "step_dev_max": 1.904,
           "power_mw_max": 1.8 * 1.7 * 1.312, "stable_modes": 2, "undecided_modes": 1,
           "td_ref_ps": 80.0}


def expected_lines(verdicts, blocks):
    expected = dict(SUMMARY)
    for mode in (1, 2):
        expected[f"mode{mode}_verdict"] = modes.VERDICTS.index(verdicts[mode])
        expected.update({f"mode{mode}_{name}": value for name, value in blocks[mode].items()})
    return expected


def check_lines(lines, expected):
    found = values(lines)
    assert list(found) == list(expected)
    for name, value in expected.items():
        print(f"  {name} = {found[name]}, expected {value:.6g}")
        if isinstance(value, int):
            assert found[name] == str(value), name
        else:
            assert float(found[name]) == pytest.approx(value, rel=1e-3, abs=1e-3), name


def test_folder_figures():
    result = modes.evaluate(MODES / "folder_3x3", SMALL, SETTLE, WINDOW, FACTOR)
    print("3x3 folder, mode 1 stable and mode 2 undecided:")
    assert modes.verdict_lines(result) == [
        "mode 1: stable, distance shrank from 0.480 to 0.192 tq",
        "mode 2: undecided, distance went from 1.020 to 0.867 tq, within the factor 2.0"]
    check_lines(modes.figure_lines(result), expected_lines({1: "stable", 2: "undecided"},
                                                          MODE_BLOCKS))


def test_folder_figures_with_the_modes_swapped(tmp_path):
    # Every figure of mode 1 moves to mode 2 and back, so each worst comes from the other mode
    for file, text in make.folder_files(table=make.swapped(make.FOLDER)).items():
        write(tmp_path, file, text)
    result = modes.evaluate(tmp_path, SMALL, SETTLE, WINDOW, FACTOR)
    print("3x3 folder with the modes swapped:")
    check_lines(modes.figure_lines(result), expected_lines(
        {1: "undecided", 2: "stable"}, {1: MODE_BLOCKS[2], 2: MODE_BLOCKS[1]}))


@pytest.mark.parametrize("swap", [False, True])
def test_corner_summary_agrees_with_the_figures(tmp_path, swap):
    # The summary line takes each worst over the modes, whichever mode holds it
    folder = MODES / "folder_3x3"
    if swap:
        for file, text in make.folder_files(table=make.swapped(make.FOLDER)).items():
            write(tmp_path, file, text)
        folder = tmp_path
    result = modes.evaluate(folder, SMALL, SETTLE, WINDOW, FACTOR)
    found = values(modes.figure_lines(result))
    words = modes.summary_line("tt", result).split()
    print(f"summary, modes swapped {swap}: {' '.join(words)}")
    assert words[:2] == ["tt", "us" if swap else "su"]
    assert words[2:6] == [found["unique_phases_min"], found["inphase_pairs_max"],
                          found["antiphase_pairs_max"], f"{float(found['step_dev_max']):.3f}"]
    falls = sorted(float(found[f"mode{mode}_falling_offset_tq"]) for mode in (1, 2))
    assert [float(words[6]), float(words[7])] == pytest.approx(falls, abs=1e-3)
    assert float(words[8]) == pytest.approx(float(found["freq_mhz_min"]), abs=0.1)
    assert float(words[9]) == pytest.approx(float(found["power_mw_max"]), abs=1e-3)
    assert float(words[10]) == pytest.approx(float(found["tq_ratio_max"]), abs=1e-4)


def test_corner_summary_of_a_corner_without_a_counted_mode():
    ahead, behind = pair("diverge_3x3_m1")
    result = modes.Result((judge(ahead, behind),), 50e-12)
    words = modes.summary_line("ss", result).split()
    print(f"summary with every mode unstable: {' '.join(words)}")
    assert words == ["ss", "x"] + ["-"] * 10 + ["50.00"]


def test_run_keeps_its_name():
    # Error messages name the run, so the reader must not lose the name it was given
    path = MODES / "folder_3x3" / modes.seed_file(1, "ahead")
    named = modes.read_run(path, SMALL, "m1_ahead")
    unnamed = modes.read_run(path, SMALL)
    print(f"named run {named.name}, unnamed run {unnamed.name}")
    assert (named.name, unnamed.name) == ("m1_ahead", "modes_m1_ahead")


def test_folder_histogram():
    # 18 steps in each of two runs of two modes, binned by 0.1 tq
    result = modes.evaluate(MODES / "folder_3x3", SMALL, SETTLE, WINDOW, FACTOR)
    counts = modes.histogram(result)
    print(f"step histogram: {counts}")
    assert counts == {0.0: 36, 0.4: 12, 2.4: 6, 2.6: 6, 2.9: 12}
    lines = modes.histogram_lines(result, "tt")
    assert lines[0].startswith("# phase steps of every stable and undecided mode at tt")
    assert lines[2:] == ["0.0 0.1 36", "0.4 0.5 12", "2.4 2.5 6", "2.6 2.7 6", "2.9 3.0 12"]


def test_folder_missing_a_run_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(MODES / "folder_3x3", folder)
    (folder / modes.seed_file(2, "behind")).unlink()
    with pytest.raises(BenchError, match=re.escape("modes_m2_behind.txt is missing")):
        modes.evaluate(folder, SMALL, SETTLE, WINDOW, FACTOR)
    print("a folder without modes_m2_behind.txt fails")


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
    shutil.copytree(MODES / "folder_3x3", tmp_path / "run")
    code = modes.main(["post", "--folder", str(tmp_path / "run")])
    error = capsys.readouterr().err
    print(f"post of a 3x3 folder: exit {code}, {error.strip()}")
    assert code == 1
    assert "no column v(R_3)" in error
    assert not (tmp_path / "run" / modes.HISTOGRAM).exists()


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
    verdict = phases.Stability("stable", 4, 0.0, 0.0, (4,), (4,), "one simulated period")
    mode = modes.ModeResult(4, verdict, (figures,), (power,))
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
