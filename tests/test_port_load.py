# Port-load study analysis

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from urban_lattice.benches import port_load
from urban_lattice.benches.port_load import StudyError
from urban_lattice.design import DESIGN

PERIOD = 700e-12
TQ = PERIOD / 70
VDD = 1.8


def ideal_positions(start=12.3):
    return np.array([start + index for index in range(70)], dtype=float)


def mode_waves(mode, delays=None, periods=4, step=1e-12, trip=VDD / 2, current=-1e-3):
    """Sine waves of every node with the mode's phases; delays in tq per node name."""
    delays = delays or {}
    time = np.arange(0, periods * PERIOD, step)
    columns = {"time": time}
    for k in range(DESIGN.stages):
        for j in range(DESIGN.rings):
            name = port_load.node(k, j)
            phase = k * (math.pi + math.pi / DESIGN.stages) + j * 2 * math.pi * mode / DESIGN.rings
            rise = phase / (2 * math.pi) * PERIOD + delays.get(name, 0.0) * TQ + 5e-12
            columns[f"v({name})"] = VDD / 2 + VDD / 2 * np.sin(2 * math.pi * (time - rise) / PERIOD)
    columns["v(trip)"] = np.full_like(time, trip)
    columns["i(vdd)"] = np.full_like(time, current)
    return columns


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def as_read(columns):
    return {name.lower(): values for name, values in columns.items()}


# Steps and unique phases of plain crossing sets


def test_ideal_crossings_give_no_deviation_and_70_phases():
    figures = port_load.plain_window(ideal_positions())
    print(f"ideal set: step deviation {figures.step_dev:.2e} tq, {figures.unique} phases")
    assert figures.step_dev == pytest.approx(0, abs=1e-9)
    assert figures.unique == 70


def test_ideal_crossings_in_any_order():
    figures = port_load.plain_window(ideal_positions()[::-1])
    assert figures.step_dev == pytest.approx(0, abs=1e-9)
    assert figures.unique == 70


@pytest.mark.parametrize("gap, unique", [(0.24, 69), (0.26, 70)])
def test_merge_tolerance_edges(gap, unique):
    positions = ideal_positions()
    positions[11] = positions[10] + gap
    found = port_load.plain_window(positions).unique
    print(f"gap {gap} tq gives {found} phases")
    assert found == unique


def test_merge_across_the_period_wrap():
    positions = ideal_positions(start=0.1)
    positions[-1] = positions[0] + 70 - 0.2
    assert port_load.plain_window(positions).unique == 69


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_step_deviation_takes_the_largest(first, second):
    positions = ideal_positions()
    positions[5] += first
    positions[40] += second
    assert port_load.plain_window(positions).step_dev == pytest.approx(0.6, abs=1e-9)


def test_step_deviation_counts_the_wrap_step():
    positions = ideal_positions(start=0.0)
    positions[-1] -= 0.7
    assert port_load.plain_window(positions).step_dev == pytest.approx(0.7, abs=1e-9)


def test_positions_beyond_one_period_wrap():
    positions = ideal_positions()
    positions[3] += 70
    positions[4] -= 140
    assert port_load.plain_window(positions).step_dev == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("positions, message", [
    (np.arange(69.0), "set of 69 positions, the array has 70"),
    (np.arange(71.0), "set of 71 positions"),
    (np.full(70, np.inf), "not finite"),
])
def test_garbled_crossing_set_fails(positions, message):
    with pytest.raises(StudyError, match=message):
        port_load.plain_window(positions)


def test_plain_set_reads_as_the_measured_window():
    figures = port_load.measure(as_read(mode_waves(3, {"P_2_3": 0.4, "P_0_6": -0.2})), DESIGN, vdd=VDD)
    plain = port_load.plain_window(np.concatenate((figures.rising.ravel(), figures.falling.ravel())))
    assert plain.step_dev == pytest.approx(figures.step_dev, abs=1e-9)
    assert plain.unique == figures.unique
    assert plain.steps == pytest.approx(figures.window.steps, abs=1e-9)


# Mode and offset error


@pytest.mark.parametrize("mode", range(1, 7))
def test_mode_of_sine_array(mode):
    figures = port_load.measure(as_read(mode_waves(mode)), DESIGN, vdd=VDD)
    assert figures.mode == mode
    assert figures.offset_error_tq == pytest.approx(0, abs=1e-3)
    assert figures.reason is None


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_offset_error_in_tq_takes_the_largest(first, second):
    # One mode step is 2N = 10 tq, so a node d tq late moves two offsets by d tq
    figures = port_load.measure(as_read(mode_waves(3, {"P_1_2": first, "P_4_5": -second})),
                                DESIGN, vdd=VDD)
    print(f"nodes {first} and {second} tq off: offset error {figures.offset_error_tq:.3f} tq")
    assert figures.mode == 3
    assert figures.offset_error_tq == pytest.approx(3.0, abs=0.01)
    assert figures.middle_error_tq == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("late, mode", [(4.9, 3), (5.1, None)])
def test_mode_needs_every_column_to_agree(late, mode):
    # Past half a mode step the loaded column reads modes 2 and 4 beside the others' 3
    figures = port_load.measure(as_read(mode_waves(3, {"P_2_3": late})), DESIGN, vdd=VDD)
    print(f"node {late} tq late: mode {figures.mode}, error {figures.offset_error_tq:.2f} tq")
    assert figures.mode == mode
    if mode is None:
        assert math.isnan(figures.offset_error_tq) and math.isnan(figures.middle_error_tq)
        assert "no mode in the last and middle period" in figures.reason
        assert figures.period == pytest.approx(PERIOD, rel=1e-6)
    else:
        assert figures.offset_error_tq == pytest.approx(late, abs=0.01)
        assert figures.reason is None


def settling_waves(start_early):
    """Mode 3 array with P_1_2 drifting from start_early tq early to on time at the end.

    Its crossings sit 32 and 67 tq into each period, so an early drift keeps them inside."""
    waves = as_read(mode_waves(3, periods=6))
    time = waves["time"]
    early = start_early * TQ * (1 - time / time[-1])
    phase = 1 * (math.pi + math.pi / DESIGN.stages) + 2 * 2 * math.pi * 3 / DESIGN.rings
    rise = phase / (2 * math.pi) * PERIOD - early + 5e-12
    waves["v(p_1_2)"] = VDD / 2 + VDD / 2 * np.sin(2 * math.pi * (time - rise) / PERIOD)
    return waves


def test_middle_error_follows_the_settling():
    figures = port_load.measure(settling_waves(3.0), DESIGN, vdd=VDD)
    print(f"settling node: middle error {figures.middle_error_tq:.2f} tq, "
          f"last {figures.offset_error_tq:.2f} tq")
    assert figures.mode == 3
    assert figures.middle_error_tq > figures.offset_error_tq + 0.5


def test_modeless_middle_period_leaves_the_last_measured():
    # About 6 tq early halfway through, 2.5 tq early in the last period
    figures = port_load.measure(settling_waves(10.0), DESIGN, vdd=VDD)
    print(f"settling node: middle mode {figures.middle.mode}, last {figures.mode}: {figures.reason}")
    assert figures.mode == 3 and figures.middle.mode is None
    assert math.isnan(figures.middle_error_tq) and figures.offset_error_tq < 5
    assert figures.reason.startswith("no mode in the middle period")
    assert figures.reason.endswith("so its middle offset error is unmeasured")


# Waveform file


def test_measure_sine_array(tmp_path):
    path = write_waves(tmp_path / "waves.txt", mode_waves(4))
    figures = port_load.measure(port_load.read_waves(path), DESIGN, vdd=VDD)
    print(f"sine array: period {figures.period * 1e12:.3f} ps, step deviation "
          f"{figures.step_dev:.2e} tq, {figures.unique} phases, mode {figures.mode}")
    assert figures.period == pytest.approx(PERIOD, rel=1e-6)
    assert figures.tq == pytest.approx(TQ, rel=1e-6)
    assert figures.step_dev < 1e-3
    assert figures.unique == 70
    assert figures.mode == 4
    assert figures.offset_error_tq < 1e-3
    assert figures.power == pytest.approx(1.8e-3, rel=1e-9)
    assert figures.level == pytest.approx(0.9)


def test_measure_sees_one_late_node():
    bare = port_load.measure(as_read(mode_waves(3)), DESIGN, vdd=VDD)
    loaded = port_load.measure(as_read(mode_waves(3, {"P_2_3": 0.4})), DESIGN, vdd=VDD)
    rise, fall = port_load.shift(loaded, bare, 2, 3)
    print(f"node 0.4 tq late: shift {rise:+.4f} / {fall:+.4f} tq, step deviation {loaded.step_dev:.3f}")
    assert rise == pytest.approx(0.4, abs=1e-3)
    assert fall == pytest.approx(0.4, abs=1e-3)
    assert port_load.shift(loaded, bare, 1, 3) == pytest.approx((0, 0), abs=1e-3)
    assert loaded.step_dev == pytest.approx(0.4, abs=1e-3)


def boundary_waves(inset):
    """Mode 4 array with P_2_3 crossing inset tq after the last period's start and before its end."""
    waves = as_read(mode_waves(4))
    time = waves["time"]
    # Node (0, 0) rises at 5 ps and every period after, so the last full period starts at 1405 ps
    start = 5e-12 + 2 * PERIOD
    own = PERIOD - 2 * inset * TQ
    first = start + inset * TQ - 2 * own
    waves["v(p_2_3)"] = VDD / 2 + VDD / 2 * np.sin(2 * math.pi * (time - first) / own)
    return waves


def test_crossing_on_the_period_boundary_is_taken_once():
    figures = port_load.measure(boundary_waves(0.1), DESIGN, vdd=VDD)
    print(f"P_2_3 0.1 tq inside both ends: taken at {figures.rising[2, 3]:.3f} tq")
    assert figures.rising[2, 3] == pytest.approx(0.1, abs=0.01)


def test_crossing_inside_both_ends_past_the_margin_fails():
    with pytest.raises(StudyError, match="last period: .* holds 2 rise crossings of node \\(2, 3\\)"):
        port_load.measure(boundary_waves(0.3), DESIGN, vdd=VDD)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(StudyError, match="waveform file .* is missing"):
        port_load.read_waves(tmp_path / "waves.txt")


def test_two_data_rows_are_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time V(a)\n0 1\n1e-12 0.5\n")
    assert port_load.read_waves(path)["v(a)"] == pytest.approx([1, 0.5])


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("time v(p_0_0)\n", "holds 0 data rows"),
    ("time v(a)\n0 1\n", "holds 1 data rows, a waveform needs 2"),
    ("1 2\n3 4\n5 6\n", "no header"),
    ("time v(a) v(a)\n0 1 1\n1 1 1\n", "no header"),
    ("time v(a)\n0 1\n1e-12 0.x\n", "not numeric"),
    ("time v(a)\n0 1\n1e-12\n", "1 fields"),
    ("time v(a)\n0 1\n1e-12 nan\n", "not finite"),
    ("time v(a)\n1e-12 1\n0 1\n", "does not increase"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        port_load.read_waves(path)


@pytest.mark.parametrize("name", ["v(trip)", "i(vdd)", "v(p_3_5)", "time"])
def test_missing_column_fails(name):
    waves = as_read(mode_waves(4))
    del waves[name]
    with pytest.raises(StudyError, match=f"(?i)no column {re.escape(name)}"):
        port_load.measure(waves, DESIGN, vdd=VDD)


def test_stopped_node_fails():
    waves = as_read(mode_waves(4))
    waves["v(p_3_5)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(StudyError, match="holds 0 rise crossings of node \\(3, 5\\), expected 1"):
        port_load.measure(waves, DESIGN, vdd=VDD)


def test_glitching_node_fails():
    waves = as_read(mode_waves(4))
    waves["v(p_1_1)"] = VDD / 2 + VDD / 2 * np.sin(4 * math.pi * waves["time"] / PERIOD)
    with pytest.raises(StudyError, match="holds 2 rise crossings of node \\(1, 1\\)"):
        port_load.measure(waves, DESIGN, vdd=VDD)


def test_stopped_array_fails():
    waves = as_read(mode_waves(4, periods=1))
    with pytest.raises(StudyError, match="has 1 rising crossings, a period needs 2"):
        port_load.measure(waves, DESIGN, vdd=VDD)


@pytest.mark.parametrize("drift, settled", [(0.9e-3, True), (1.1e-3, False)])
def test_trip_level_must_settle(drift, settled):
    waves = as_read(mode_waves(4))
    waves["v(trip)"] = waves["v(trip)"] + np.linspace(0, drift, len(waves["time"]))
    if settled:
        assert port_load.measure(waves, DESIGN, vdd=VDD).level == pytest.approx(VDD / 2 + drift / 2)
    else:
        with pytest.raises(StudyError, match="not settled"):
            port_load.measure(waves, DESIGN, vdd=VDD)


# Result lines


def write_cases(tmp_path, runs):
    folders = {}
    for name, columns in runs.items():
        (tmp_path / name).mkdir()
        write_waves(tmp_path / name / port_load.WAVES, columns)
        folders[name] = tmp_path / name
    return folders


@pytest.mark.parametrize("lost", ["bare_m4", "node_2f_m4"])
def test_report_prints_a_modeless_case_as_unmeasured(tmp_path, lost):
    runs = {"bare_m4": mode_waves(4), "node_2f_m4": mode_waves(4, {"P_2_3": 0.4})}
    runs[lost] = mode_waves(4, {"P_2_3": 5.5})
    folders = write_cases(tmp_path, runs)
    selected = [port_load.Case("bare_m4", 4, {}), port_load.Case("node_2f_m4", 4, {"P_2_3": 2e-15})]
    lines = port_load.report(selected, folders, DESIGN, "test")
    rows = {line.split()[0]: line.split() for line in lines if not line.startswith("#")}
    notes = [line for line in lines if line.startswith(f"# {lost} unmeasured: no mode")]
    print("\n".join(lines[-3:]))
    assert rows[lost][2] == "none" and rows[lost][11] == "nan"
    assert len(notes) == 1
    assert rows["node_2f_m4"][12:] == ["+nan"] * 4


def test_report_gives_the_shift_of_a_held_mode(tmp_path):
    folders = write_cases(tmp_path, {"bare_m4": mode_waves(4),
                                     "node_2f_m4": mode_waves(4, {"P_2_3": 0.4})})
    selected = [port_load.Case("bare_m4", 4, {}), port_load.Case("node_2f_m4", 4, {"P_2_3": 2e-15})]
    lines = port_load.report(selected, folders, DESIGN, "test")
    fields = lines[-1].split()
    assert fields[:3] == ["node_2f_m4", "4", "4"]
    assert float(fields[12]) == pytest.approx(0.4, abs=2e-3)
    assert float(fields[14]) == pytest.approx(4.0, abs=0.03)
    assert not any("unmeasured" in line for line in lines)


def test_report_names_the_case_of_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="bare_m4: waveform file .* is missing"):
        port_load.report([port_load.Case("bare_m4", 4, {})], {"bare_m4": tmp_path / "bare_m4"},
                         DESIGN, "test")


# Deck


def test_array_wiring_and_enable_stages():
    lines = port_load.array_lines(DESIGN, {"P_2_3": 2e-15})
    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("X_")}
    assert len(instances) == 35
    assert instances["X_0_0"][:3] == ["P_4_0", "P_0_6", "P_0_0"]
    assert instances["X_2_3"][:3] == ["P_1_3", "P_2_2", "P_2_3"]
    enables = sorted(name for name, ports in instances.items() if ports[-1] == "ccro_enable")
    assert enables == sorted(f"X_{DESIGN.enable_stage(j)}_{j}" for j in range(7))
    assert "C_P_2_3 P_2_3 VSS 2e-15" in lines


def test_seed_puts_rising_crossings_at_the_mode_phases():
    seeds = port_load.seed_voltages(DESIGN, 4, VDD, skew_ring=3, skew_steps=0.0)
    assert seeds["P_0_0"] == pytest.approx(VDD / 2)
    skewed = port_load.seed_voltages(DESIGN, 4, VDD, skew_ring=3, skew_steps=0.1)
    assert skewed["P_0_3"] != pytest.approx(seeds["P_0_3"])
    assert skewed["P_0_2"] == pytest.approx(seeds["P_0_2"])


def test_merge_keeps_one_copy_of_each_subcircuit():
    block = ".SUBCKT a\n+ X Y\nm1 X Y 0 0 n\n.ENDS"
    merged = port_load.merge_subcircuits([block, block + "\n.SUBCKT b\n+ Z\n.ENDS"])
    assert merged.count(".SUBCKT a") == 1 and merged.count(".SUBCKT b") == 1


def test_merge_refuses_two_different_subcircuits():
    with pytest.raises(StudyError, match="disagree on subcircuit a"):
        port_load.merge_subcircuits([".SUBCKT a\n.ENDS", ".SUBCKT a\nr1 x y 1\n.ENDS"])


def test_library_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError, match="PDK_ROOT is not set"):
        port_load.pdk_library("tt")


def test_library_refuses_a_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StudyError, match="is missing"):
        port_load.pdk_library("tt")


# Command line


def test_command_reports_missing_waveforms(tmp_path, capsys):
    code = port_load.main(["--out", str(tmp_path), "--cases", "bare_m4", "--measure-only"])
    message = capsys.readouterr().err
    print(message)
    assert code == 1
    assert "waveform file" in message and "is missing" in message


def test_command_refuses_unknown_case(tmp_path):
    with pytest.raises(SystemExit):
        port_load.main(["--out", str(tmp_path), "--cases", "bare_m9", "--measure-only"])


# Short ngspice run


def test_short_array_run(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "urban_lattice.benches.port_load", "--out", str(tmp_path),
         "--cases", "bare_m4", "--periods", "6", "--jobs", "1"],
        capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    fields = result.stdout.strip().splitlines()[-1].split()
    assert fields[:3] == ["bare_m4", "4", "4"]
    assert 0.7 < float(fields[6]) < 1.0
    assert float(fields[7]) > 0


# Buffered ports


def buffered_waves(mode, buffer, rise_delay=30e-12, fall_delay=20e-12, late=None, **options):
    """Sine array with each output one buffer delay after its node, inverted for an odd chain."""
    columns = mode_waves(mode, **options)
    time = columns["time"]
    inverted = port_load.inverts(buffer)
    late = late or {}
    for k in range(DESIGN.stages):
        for j in range(DESIGN.rings):
            source = columns[f"v({port_load.node(k, j)})"]
            # Delay the node's rising half by one delay and its falling half by the other
            rising = np.gradient(source) > 0
            delay = np.where(rising, rise_delay, fall_delay) + late.get(port_load.output(k, j), 0.0) * TQ
            wave = np.interp(time - delay, time, source)
            columns[f"v({port_load.output(k, j)})"] = VDD - wave if inverted else wave
    columns["v(qtrip)"] = np.full_like(time, VDD / 2)
    return as_read(columns)


def test_inverted_output_pairs_with_the_opposite_node_edge():
    rising, falling = np.array([100e-12]), np.array([450e-12])
    out_rising, out_falling = np.array([470e-12]), np.array([130e-12])
    after_rise, after_fall = port_load.follow_delays(rising, falling, out_rising, out_falling,
                                                     PERIOD, inverted=True)
    print(f"inverted: {after_rise[0] * 1e12:.1f} ps after the rise, {after_fall[0] * 1e12:.1f} ps after the fall")
    assert after_rise[0] == pytest.approx(30e-12)
    assert after_fall[0] == pytest.approx(20e-12)


def test_in_phase_output_pairs_with_the_same_node_edge():
    after_rise, after_fall = port_load.follow_delays(
        np.array([100e-12]), np.array([450e-12]), np.array([125e-12]), np.array([490e-12]),
        PERIOD, inverted=False)
    assert (after_rise[0], after_fall[0]) == (pytest.approx(25e-12), pytest.approx(40e-12))


def test_output_delay_across_the_window_wrap():
    after_rise, _ = port_load.follow_delays(
        np.array([690e-12]), np.array([340e-12]), np.array([360e-12]), np.array([15e-12]),
        PERIOD, inverted=True)
    assert after_rise[0] == pytest.approx(25e-12)


def test_wrong_inversion_sense_fails():
    with pytest.raises(StudyError, match="inversion sense is wrong"):
        port_load.follow_delays(np.array([100e-12]), np.array([450e-12]),
                                np.array([470e-12]), np.array([130e-12]), PERIOD, inverted=False)


@pytest.mark.parametrize("buffer", ["inv1", "chain"])
def test_measure_buffered_sine_array(buffer):
    waves = buffered_waves(4, buffer, rise_delay=30e-12, fall_delay=25e-12)
    ring = port_load.measure(waves, DESIGN, vdd=VDD)
    ports = port_load.measure_ports(waves, ring, DESIGN, buffer)
    print(f"{buffer}: delays {np.mean(ports.after_rise) * 1e12:.2f} / "
          f"{np.mean(ports.after_fall) * 1e12:.2f} ps, step deviation {ports.step_dev:.3f} tq")
    assert np.mean(ports.after_rise) == pytest.approx(30e-12, abs=0.2e-12)
    assert np.mean(ports.after_fall) == pytest.approx(25e-12, abs=0.2e-12)
    # Rising and falling crossings alternate, so a 5 ps gap between the delays is 0.5 tq
    assert ports.step_dev == pytest.approx(0.5, abs=0.02)
    assert ports.unique == 70


def test_measure_ports_of_a_bare_array_are_the_nodes():
    ring = port_load.measure(as_read(mode_waves(4)), DESIGN, vdd=VDD)
    ports = port_load.measure_ports({}, ring, DESIGN, None)
    assert ports.step_dev == ring.step_dev and np.all(ports.rising == ring.rising)
    assert np.all(ports.after_rise == 0)


def test_measure_ports_needs_the_output_trip_level():
    waves = buffered_waves(4, "inv2")
    del waves["v(qtrip)"]
    ring = port_load.measure(waves, DESIGN, vdd=VDD)
    with pytest.raises(StudyError, match="no column v\\(qtrip\\)"):
        port_load.measure_ports(waves, ring, DESIGN, "inv2")


def test_late_output_gives_its_shift_and_sensitivity():
    nominal = buffered_waves(3, "inv1", rise_delay=25e-12, fall_delay=25e-12)
    loaded = buffered_waves(3, "inv1", rise_delay=25e-12, fall_delay=25e-12, late={"Q_2_3": 0.3})
    figures = []
    for waves in (nominal, loaded):
        ring = port_load.measure(waves, DESIGN, vdd=VDD)
        figures.append((ring, port_load.measure_ports(waves, ring, DESIGN, "inv1")))
    found = port_load.compare(*figures[1], *figures[0], 2e-15)
    print(f"output 0.3 tq late: shift {found['port_rise']:+.3f} / {found['port_fall']:+.3f} tq, "
          f"{found['sens_tq']:+.3f} tq/fF, tolerated {found['tolerated_port'] * 1e15:.2f} fF")
    assert found["port_rise"] == pytest.approx(0.3, abs=0.02)
    assert found["port_fall"] == pytest.approx(0.3, abs=0.02)
    assert found["sens_tq"] == pytest.approx(0.15, abs=0.01)
    assert found["sens_ps"] == pytest.approx(0.15 * TQ * 1e12, rel=0.07)
    assert found["node_shift"] == pytest.approx(0, abs=1e-3)
    # Nominal outputs are evenly spaced, so the step reaches 0.5 tq at 0.5 / 0.15 fF
    assert found["tolerated_port"] == pytest.approx(0.5 / 0.15 * 1e-15, rel=0.07)
    assert found["tolerated_node"] == pytest.approx(20e-15)


# Buffer candidates


@pytest.mark.parametrize("name", ["inv3", "INV1", "inv 1", "", None])
def test_garbled_buffer_name_fails(name):
    with pytest.raises(StudyError, match="unknown buffer"):
        port_load.buffer_stages(name)


def test_command_refuses_garbled_buffer(tmp_path, capsys):
    with pytest.raises(SystemExit):
        port_load.main(["--study", "buffer", "--buffers", "inv1", "chian", "--out", str(tmp_path),
                        "--measure-only"])
    message = capsys.readouterr().err
    print(message)
    assert "unknown buffer 'chian'" in message


@pytest.mark.parametrize("name, stages, last, inverted", [
    ("inv1", 1, "port_inv_0", True), ("inv2", 1, "port_inv_0", True),
    ("chain", 2, "port_inv_1", False)])
def test_buffer_subcircuits(name, stages, last, inverted):
    lines, found = port_load.buffer_subcircuits(name)
    text = "\n".join(lines)
    assert found == last and port_load.inverts(name) == inverted
    assert text.count(".SUBCKT port_inv_") == stages
    assert text.count("sky130_fd_pr__nfet_01v8") == stages == text.count("sky130_fd_pr__pfet_01v8")
    assert "l=0.15" in text and ".SUBCKT port_buffer A Y VDD VSS" in text
    for n_width, p_width in port_load.BUFFERS[name]:
        assert f"nfet_01v8 w={n_width:g} " in text and f"pfet_01v8 w={p_width:g} " in text


def test_buffered_deck_probes_every_output(tmp_path, monkeypatch):
    library = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in library\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    deck = port_load.write_deck(tmp_path / "run", DESIGN, 4, {"Q_2_3": 7e-15}, PERIOD, 2, 5e-12,
                                buffer="chain").read_text()
    assert deck.count(" port_buffer\n") == 35
    assert "XQ_2_3 P_2_3 Q_2_3 VDD VSS port_buffer" in deck
    assert "X_qtrip qtrip qtrip VQTRIPSUPPLY VSS port_inv_1" in deck
    assert " v(Q_4_6) v(qtrip) v(trip) i(vdd)" in deck


def test_buffer_cases_pair_each_mismatch_with_its_nominal():
    found = {case.name: case for case in port_load.buffer_cases(DESIGN, [3], ["inv2"])}
    assert sorted(found) == ["inv2_2f_m3", "inv2_m3", "wired_5f_m3"]
    mismatch = found["inv2_2f_m3"]
    assert mismatch.against == "inv2_m3" and mismatch.buffer == "inv2"
    assert mismatch.loads["Q_2_3"] == pytest.approx(7e-15)
    assert mismatch.loads["Q_2_2"] == pytest.approx(5e-15) and len(mismatch.loads) == 35
    assert found["wired_5f_m3"].buffer is None and len(found["wired_5f_m3"].loads) == 35


# Largest and least


@pytest.mark.parametrize("values, expected", [
    ((0.2, -0.5), -0.5), ((-0.5, 0.2), -0.5), ((0.3, 0.1), 0.3), ((0.1, 0.3), 0.3)])
def test_largest_keeps_the_sign(values, expected):
    assert port_load.largest(values) == expected


@pytest.mark.parametrize("values", [(), (0.1, float("nan"))])
def test_largest_of_nothing_fails(values):
    with pytest.raises(StudyError, match="cannot take the largest"):
        port_load.largest(values)


def one_moved(index, move):
    positions = np.arange(70, dtype=float) + 0.5
    moves = np.zeros(70)
    moves[index] = move
    return positions, moves


def test_tolerated_load_of_one_moved_crossing():
    load = port_load.tolerated_load([one_moved(10, 0.4)], 2e-15)
    print(f"0.4 tq at 2 fF: tolerated {load * 1e15:.3f} fF")
    assert load == pytest.approx(2.5e-15, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_tolerated_load_takes_the_least_set(order):
    sets = [one_moved(10, 0.4), one_moved(20, 0.8)][::order]
    assert port_load.tolerated_load(sets, 2e-15) == pytest.approx(1.25e-15, rel=1e-3)


@pytest.mark.parametrize("move, expected", [(0.51, 0.0), (0.49, 0.04e-15)])
def test_tolerated_load_either_side_of_the_limit(move, expected):
    # Nominal step already past, or 0.01 tq inside, the limit; 0.25 tq more per fF
    positions, moves = one_moved(10, 0.5)
    positions[10] += move
    load = port_load.tolerated_load([(positions, moves)], 2e-15)
    assert load == pytest.approx(expected, abs=1e-18)


def test_tolerated_load_stops_at_the_top():
    assert port_load.tolerated_load([one_moved(10, 0.01)], 2e-15) == pytest.approx(20e-15)
    assert port_load.tolerance_basis(20e-15, 2e-15) == "beyond"
    assert port_load.tolerance_basis(1e-15, 2e-15) == "interpolated"
    assert port_load.tolerance_basis(3e-15, 2e-15) == "extrapolated"


@pytest.mark.parametrize("sets, applied, message", [
    ([one_moved(1, 0.1)], 0.0, "must be positive"),
    ([], 2e-15, "no crossing set"),
    ([(np.zeros(70), np.zeros(69))], 2e-15, "70 positions and 69 moves"),
    ([(np.zeros(69), np.zeros(69))], 2e-15, "set of 69 positions, the array has 70"),
    ([(np.full(70, np.nan), np.zeros(70))], 2e-15, "not finite"),
])
def test_tolerated_load_refuses_garbled_input(sets, applied, message):
    with pytest.raises(StudyError, match=message):
        port_load.tolerated_load(sets, applied)


def test_short_buffered_run(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "urban_lattice.benches.port_load", "--study", "buffer",
         "--out", str(tmp_path), "--cases", "inv1_m4", "--periods", "5", "--jobs", "1",
         "--no-reuse"],
        capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    fields = result.stdout.strip().splitlines()[-1].split()
    assert fields[:4] == ["inv1_m4", "inv1", "4", "4"]
    assert 0.7 < float(fields[8]) < 1.0
    assert float(fields[16]) > 0 and float(fields[17]) > 0
