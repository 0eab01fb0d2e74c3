# Early stop of the modes deck's seeded runs, on ideal sine sources in ngspice

import math
import shutil
import subprocess

import pytest

from urban_lattice import phases
from urban_lattice.benches import modes
from urban_lattice.design import DESIGN
from urban_lattice.phases import stability

PERIOD = 1e-9
LEVEL = 0.9


def sine_deck(mode_drawn, mode_seeded, periods=60):
    """35 sine sources whose rising crossings lie at mode_drawn's phases, run by the deck's
    own seeded-run lines for mode_seeded, with one source period as the counted period."""
    lines = [f"* early-stop test, sources in mode {mode_drawn}, seeded {mode_seeded}",
             f"VTRIP trip 0 {LEVEL}"]
    for k, j in modes.array_nodes(DESIGN):
        phase = modes.node_phase(DESIGN, k, j, mode_drawn, 0)
        degrees = -math.degrees(phase) % 360
        lines.append(f"V{modes.array_net((k, j))} {modes.array_net((k, j))} 0 "
                     f"sin({LEVEL} {LEVEL} {1 / PERIOD:g} 0 0 {degrees:.6f})")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"set run_stop = \"{periods * PERIOD:g}\"",
        f"set run_step = \"{PERIOD / (modes.PERIOD_RATIO * modes.STEPS_PER_REF_PERIOD):g}\"",
        f"set check_step = \"{PERIOD:g}\"",
        *modes.seed_run_lines(DESIGN, mode_seeded, True),
        "echo seed_stopped $&seed_stopped",
        f"wrdata run.txt {modes.probes(DESIGN)} v(trip)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def ngspice():
    # A missing simulator must fail these tests, never skip them
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


def simulate(ngspice, tmp_path, mode_drawn, mode_seeded):
    (tmp_path / "stop.sp").write_text(sine_deck(mode_drawn, mode_seeded))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", "stop.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    said = [line for line in log.splitlines() if "stopped" in line]
    print(f"drawn {mode_drawn}, seeded {mode_seeded}: {said}")
    waves = phases.read_waveforms(tmp_path / "run.txt")
    time = phases.column(waves, "time")
    crossings = phases.crossings_from_waves(
        time, {node: phases.column(waves, f"v({modes.array_net(node)})")
               for node in modes.array_nodes(DESIGN)}, LEVEL)
    return said, time[-1], crossings


def test_halts_leave_the_waveform_of_an_uninterrupted_run(ngspice, tmp_path):
    said, end, crossings = simulate(ngspice, tmp_path, 3, 3)
    halted = (tmp_path / "run.txt").read_text().splitlines()
    deck = sine_deck(3, 3).replace("\n".join(modes.seed_run_lines(DESIGN, 3, True)),
                                   f"tran $run_step {end:.12g}\nlet seed_stopped = 0")
    (tmp_path / "stop.sp").write_text(deck)
    subprocess.run([ngspice, "-b", "stop.sp"], cwd=tmp_path, capture_output=True, timeout=300)
    plain = (tmp_path / "run.txt").read_text().splitlines()
    print(f"{len(halted)} lines halted, {len(plain)} uninterrupted to {end * 1e9:.3f} ns")
    assert halted == plain[:len(halted)]


def test_held_mode_runs_until_its_window_and_figure_period_are_done(ngspice, tmp_path):
    said, end, crossings = simulate(ngspice, tmp_path, 3, 3)
    assert any("window and figure period done at rise" in line for line in said)
    # Its first sample sits on the level, which the sample count takes for a rise
    rises = modes.SETTLE + modes.WINDOW + 4
    print(f"run ends at {end * 1e9:.2f} ns, node (0, 0) rose {rises} times by then")
    assert (rises - 2) * PERIOD < end < rises * PERIOD
    verdict = stability(crossings, DESIGN.stages, DESIGN.rings, 3, modes.SETTLE, modes.WINDOW,
                        modes.FACTOR, modes.SPAN)
    assert verdict.verdict == "stable"


def test_another_mode_stops_the_run_at_the_first_check(ngspice, tmp_path):
    said, end, crossings = simulate(ngspice, tmp_path, 3, 4)
    assert any("another mode at rise" in line for line in said)
    print(f"run ends at {end * 1e9:.2f} ns")
    assert end < (modes.SETTLE + 5) * PERIOD

    # The post script reads the same stray in the short run
    verdict = stability(crossings, DESIGN.stages, DESIGN.rings, 4, modes.SETTLE, modes.WINDOW,
                        modes.FACTOR, modes.SPAN)
    print(verdict.reason)
    assert verdict.verdict == "unstable"
    assert "reads mode 3" in verdict.reason


@pytest.mark.parametrize("drawn, seeded", [(2, 5), (5, 2), (6, 1)])
def test_strays_in_both_directions_stop(ngspice, tmp_path, drawn, seeded):
    said, _, _ = simulate(ngspice, tmp_path, drawn, seeded)
    assert any("another mode at rise" in line for line in said)
