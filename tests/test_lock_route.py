# Second reading of start-up lock

import json

import numpy as np
import pytest

from urban_lattice.checks import lock_route
from urban_lattice.checks.lock_route import RouteError

STAGES, RINGS = 5, 7
PERIOD = 1e-9
SAMPLES = 100
SUPPLY = 1.8

# First rise of node (0, 0), as a fraction of a period after EN
FIRST = 0.3

# Ring-1 lag beyond mode 3 in the settling start, mode steps per cycle, then 0
SETTLING = (0.55, 0.45, 0.35, 0.25, 0.15, 0.05)


def lag(stage, ring, mode):
    """Rise of a node after node (0, 0) in a clean mode, as a fraction of a period."""
    return (stage * (STAGES + 1) / (2 * STAGES) + ring * mode / RINGS) % 1


def node_wave(time, rises, shape):
    cycle = np.interp(time, rises, np.arange(len(rises)))
    if shape == "sine":
        return 0.5 * SUPPLY * (1 + np.sin(2 * np.pi * cycle))
    turn = (cycle + 0.25) % 1
    return SUPPLY * np.where(turn < 0.5, 2 * turn, 2 - 2 * turn)


def write_start(path, mode=3, extra=None, cycles=20, enable=0.0, shape="sine"):
    """A wrdata file of a start in a set mode.

    extra(stage, ring, cycle) adds a lag in mode steps to one node's rise in one cycle.
    Before EN every node holds the level it has at EN.
    """
    extra = extra or (lambda stage, ring, cycle: 0.0)
    stop = enable + cycles * PERIOD
    time = np.linspace(0.0, stop, int(round(stop / PERIOD * SAMPLES)) + 1)
    held = np.maximum(time, enable)
    columns = {"time": time}
    for stage in range(STAGES):
        for ring in range(RINGS):
            rises = [enable + (cycle + FIRST + lag(stage, ring, mode)
                               + extra(stage, ring, cycle) / RINGS) * PERIOD
                     for cycle in range(-1, cycles + 2)]
            columns[f"v(P_{stage}_{ring})"] = node_wave(held, rises, shape)
    columns["v(trip)"] = np.full_like(time, SUPPLY / 2)
    if enable > 0:
        columns["v(en)"] = np.interp(time, [enable - 20e-12, enable + 20e-12], [0.0, SUPPLY])
    else:
        columns["v(en)"] = np.full_like(time, SUPPLY)
    columns["v(varray)"] = np.full_like(time, SUPPLY)
    columns["i(varray)"] = np.full_like(time, -1e-3)

    names = list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    data = np.column_stack([columns[name] for name in names])
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def settling(stage, ring, cycle):
    return SETTLING[cycle] if ring == 1 and 0 <= cycle < len(SETTLING) else 0.0


def run(capsys, *argv):
    status = lock_route.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    print(err, end="")
    return status, out, err


def figures(out):
    return dict(line.split(" = ", 1) for line in out.splitlines() if " = " in line)


# Lock


def test_settling_start_locks_in_mode_3(tmp_path):
    path = write_start(tmp_path / "startup_settling.txt", extra=settling)
    print("reading a start whose ring 1 settles into mode 3 by cycle 6")
    lock = lock_route.read_start(path, {3, 4, 5})
    assert lock.locked and lock.mode == 3
    assert lock.first == 7
    assert lock.periods == pytest.approx(7 + FIRST, abs=1e-3)


def test_lock_counts_from_the_crossing_of_en(tmp_path):
    path = write_start(tmp_path / "startup_disabled.txt", enable=2.5 * PERIOD)
    print("reading a held mode 3 with EN rising at 2.5 periods")
    lock = lock_route.read_start(path, {3, 4, 5})
    assert lock.enable == pytest.approx(2.5 * PERIOD, rel=1e-6)
    assert lock.locked and lock.mode == 3
    assert lock.periods == pytest.approx(1 + FIRST, abs=1e-3)


def test_held_mode_6_outside_the_stable_set_does_not_lock(tmp_path, capsys):
    path = write_start(tmp_path / "startup_mode6.txt", mode=6, shape="triangle")
    print("reading a held mode 6 against stable modes 3, 4 and 5")
    status, out, _ = run(capsys, path, "--stable", "3,4,5")
    read = figures(out)
    assert status == 0
    assert read["locked"] == "0" and read["mode"] == "6"
    assert "not in the stable set" in read["reason"]

    print("reading it again with mode 6 stable")
    status, out, _ = run(capsys, path, "--stable", "6")
    assert figures(out)["locked"] == "1"


@pytest.mark.parametrize("lag_steps", [0.3, 1.0])
def test_unequal_ring_1_offsets_read_no_mode(tmp_path, lag_steps):
    def stage_2_late(stage, ring, cycle):
        return lag_steps if (stage, ring) == (2, 1) else 0.0

    path = write_start(tmp_path / "startup_unequal.txt", extra=stage_2_late)
    print(f"reading mode 3 with stage 2 of ring 1 late by {lag_steps} mode steps")
    lock = lock_route.read_start(path, {3, 4, 5})
    assert not lock.locked and lock.mode is None
    assert "no mode" in lock.reason


def test_limit_leaves_out_a_late_drift(tmp_path):
    def late_drift(stage, ring, cycle):
        return 0.02 * (cycle - 14) if ring == 1 and cycle > 14 else 0.0

    path = write_start(tmp_path / "startup_drift.txt", extra=late_drift)
    print("reading a mode 3 start whose ring 1 drifts after cycle 14")
    assert not lock_route.read_start(path, {3}).locked
    lock = lock_route.read_start(path, {3}, counted=PERIOD, limit=12)
    assert lock.locked and lock.periods == pytest.approx(1 + FIRST, abs=1e-3)


# Broken files


def test_truncated_file_fails(tmp_path, capsys):
    path = write_start(tmp_path / "startup_cut.txt")
    text = path.read_text()
    path.write_text(text[:len(text) // 2 - 7])
    print("reading a file cut in the middle of a row")
    status, _, err = run(capsys, path, "--stable", "3,4,5")
    assert status != 0 and "truncated" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = write_start(tmp_path / "startup_garbled.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    print("reading a file with a garbled number on line 501")
    status, _, err = run(capsys, path, "--stable", "3,4,5")
    assert status != 0 and "line 501 is garbled" in err


def test_missing_file_and_column_fail(tmp_path, capsys):
    print("reading a file that is not there")
    status, _, err = run(capsys, tmp_path / "absent.txt", "--stable", "3")
    assert status != 0 and "missing" in err

    path = write_start(tmp_path / "startup_columns.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(P_3_1)", "v(P_3_9)")
    path.write_text("\n".join(lines) + "\n")
    print("reading a file without v(P_3_1)")
    status, _, err = run(capsys, path, "--stable", "3")
    assert status != 0 and "no column v(p_3_1)" in err


def test_too_few_periods_fail(tmp_path, capsys):
    path = write_start(tmp_path / "startup_short.txt", cycles=4)
    print("reading a start of four cycles")
    status, _, err = run(capsys, path, "--stable", "3,4,5")
    assert status != 0 and "periods after EN" in err


# Run folders


def test_compare_records_both_readings(tmp_path, capsys):
    part = tmp_path / "part1"
    part.mkdir()
    write_start(part / "startup_random01.txt", extra=settling)
    write_start(part / "startup_random02.txt", mode=6)
    (part / "part.json").write_text(json.dumps({"t_ref": PERIOD / 1.75, "stable": [3, 4, 5]}))
    (tmp_path / "starts.txt").write_text(
        "# start locked lock_periods mode unique_phases counted_periods reason\n"
        "random01 yes 8.30 3 70 12.0 locked_in_mode_3_from_period_8\n"
        "random02 no - 6 70 55.0 ends_in_mode_6\n")
    out = tmp_path / "record.txt"
    print("comparing a run folder of two starts")
    status, _, _ = run(capsys, "compare", tmp_path, "--stable", "3,4,5", "--out", out)
    assert status == 0
    rows = {line.split()[0]: line.split() for line in out.read_text().splitlines()
            if not line.startswith("#") and " = " not in line}
    assert rows["random01"][5:8] == ["yes", "7.30", "3"]
    assert rows["random01"][-2:] == ["-1.00", "route_earlier"]
    assert rows["random02"][-1] == "both_unlocked"
    assert "largest_difference = -1.00 (random01)" in out.read_text()


def test_compare_fails_on_a_missing_wave_file(tmp_path, capsys):
    (tmp_path / "starts.txt").write_text("random01 no - - - 55.0 none\n")
    print("comparing a folder without wave files")
    status, _, err = run(capsys, "compare", tmp_path, "--stable", "3")
    assert status != 0 and "0 wave files of start random01" in err
