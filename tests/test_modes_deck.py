# Modes bench deck

import math
import re

import pytest

from urban_lattice.benches import modes
from urban_lattice.cells.ports import ports_of
from urban_lattice.design import DESIGN, Device

PARAMS = {"supply": 1.8}


def deck_lines(design=DESIGN):
    return modes.deck_text(design).splitlines()


def element(lines, name):
    found = [line for line in lines if line.split() and line.split()[0].upper() == name.upper()]
    assert len(found) == 1, f"{name}: {len(found)} lines"
    return found[0].split()


def ic_values(lines, mode, skew, array_on=1, ref_on=0):
    """Seed voltages of the .ic lines with the seed parameters put in."""
    values = {}
    names = dict(PARAMS, seed_mode=mode, seed_skew=skew, array_on=array_on, ref_on=ref_on)
    for line in lines:
        if not line.startswith(".ic "):
            continue
        for node, expression in re.findall(r"v\((\w+)\)=\{([^}]*)\}", line):
            values[node] = eval(expression, {"sin": math.sin}, names)
    return values


# Supplies


def test_three_blocks_on_three_supplies():
    lines = deck_lines()
    array = element(lines, "XARRAY")
    ref = element(lines, "XREF")
    trip = element(lines, "XTRIP")
    print(f"array supply {array[-3]}, reference {ref[-3]}, trip-point gate {trip[-3]}")
    assert (array[-1], ref[-1], trip[-1]) == ("ccro", "ccro_ref", "ccro_inv_main")
    assert len(array) - 2 == len(ports_of("ccro", DESIGN))
    assert len(ref) - 2 == len(ports_of("ccro_ref", DESIGN))
    assert {array[-3], ref[-3], trip[-3]} == {"VARRAY", "VREF", "VTRIP"}
    assert trip[1:3] == ["TRIP", "TRIP"]
    for source, node in (("VARRAY", "VARRAY"), ("VREF", "VREF"), ("VTRIP", "VTRIP")):
        assert element(lines, source)[1:3] == [node, "0"]


def test_power_read_from_the_array_supply_alone():
    lines = deck_lines()
    writes = [line for line in lines if line.startswith("wrdata modes_m")]
    print(f"{len(writes)} seeded runs write i(varray)")
    assert writes and all(line.endswith("v(trip) v(varray) i(varray)") for line in writes)
    assert not any("i(vtrip)" in line or "i(vref)" in line for line in writes)


def test_idle_block_sits_at_zero_volts():
    lines = deck_lines()
    assert element(lines, "VARRAY")[3] == "{supply*array_on}"
    assert element(lines, "VEN")[3] == "{supply*array_on}"
    assert element(lines, "VREF")[3] == "{supply*ref_on}"
    assert element(lines, "VTRIP")[3] == "{supply}"


# Loads


@pytest.mark.parametrize("design", [DESIGN, DESIGN.with_(sampler_n=Device("nfet", 0.84, 0.2))])
def test_every_node_carries_one_sampler_gate(design):
    lines = deck_lines(design)
    loads = [line.split() for line in lines if line.startswith("XL_")]
    gates = sorted(load[2] for load in loads)
    wanted = sorted([f"P_{k}_{j}" for k in range(5) for j in range(7)] + [f"R_{k}" for k in range(5)])
    print(f"{len(loads)} sampler gates of {design.sampler_n.w}/{design.sampler_n.l}")
    assert gates == wanted
    for load in loads:
        assert load[1] == load[3] == load[4] == "0"
        assert load[5] == "sky130_fd_pr__nfet_01v8"
        assert f"w={design.sampler_n.w:g}" in load and f"l={design.sampler_n.l:g}" in load


# Seeds


@pytest.mark.parametrize("mode", [1, 4, 6])
@pytest.mark.parametrize("direction", ["ahead", "behind"])
def test_seed_voltages_put_rising_crossings_at_the_mode_phases(mode, direction):
    skew = modes.DIRECTIONS[direction] * modes.SKEW_STEPS
    values = ic_values(deck_lines(), mode, skew)
    for k in range(5):
        for j in range(7):
            phase = k * (math.pi + math.pi / 5) + (j * mode + (skew if j == 3 else 0)) * 2 * math.pi / 7
            assert values[f"P_{k}_{j}"] == pytest.approx(0.9 * (1 - math.sin(phase)), abs=1e-9)
    print(f"mode {mode} {direction}: ring 3 moved by {skew:+g} of a mode step")


def test_seed_direction_moves_the_skewed_ring_the_right_way():
    # Ahead means an earlier rising crossing, so a smaller phase
    assert modes.node_phase(DESIGN, 2, 3, 4, -0.1) < modes.node_phase(DESIGN, 2, 3, 4, 0)
    assert modes.DIRECTIONS["ahead"] < 0 < modes.DIRECTIONS["behind"]
    assert modes.node_phase(DESIGN, 2, 2, 4, -0.1) == modes.node_phase(DESIGN, 2, 2, 4, 0)


def test_seed_voltage_falls_through_half_supply_at_phase_zero():
    # v = vdd/2 (1 - sin(phase)) seen at time 0 rises through vdd/2 at that phase later
    assert modes.seed_voltage(1.8, 0) == pytest.approx(0.9)
    assert modes.seed_voltage(1.8, math.pi / 2) == pytest.approx(0)
    assert modes.seed_voltage(1.8, -math.pi / 2) == pytest.approx(1.8)


def test_idle_block_is_seeded_at_zero():
    values = ic_values(deck_lines(), 3, 0.1, array_on=0, ref_on=1)
    assert all(values[f"P_{k}_{j}"] == 0 for k in range(5) for j in range(7))
    assert any(values[f"R_{k}"] > 1 for k in range(5))


def seeded_runs(lines):
    """Seed mode and skew of every seeded run, and the file it writes."""
    runs = []
    for index, line in enumerate(lines):
        if line.startswith("alterparam seed_mode="):
            skew = lines[index + 1].split("=")[1]
            write = next(line for line in lines[index:] if line.startswith("wrdata "))
            runs.append((int(line.split("=")[1]), skew, write.split()[1]))
    return runs


@pytest.mark.parametrize("rings", [6, 7, 9])
def test_every_mode_is_seeded_once_ahead(rings):
    design = DESIGN.with_(rings=rings)
    runs = seeded_runs(deck_lines(design))
    print(f"5x{rings}: {len(runs)} seeded runs")
    assert runs == [(mode, "-0.1", f"modes_m{mode}_ahead.txt") for mode in range(1, rings)]
    assert modes.DIRECTIONS["ahead"] * modes.SKEW_STEPS == -0.1


@pytest.mark.parametrize("rings", [6, 7, 9])
def test_study_deck_seeds_every_mode_twice(rings):
    design = DESIGN.with_(rings=rings)
    lines = modes.deck_text(design, directions=tuple(modes.DIRECTIONS)).splitlines()
    runs = seeded_runs(lines)
    print(f"5x{rings} study: {len(runs)} seeded runs")
    assert sorted(runs) == sorted((mode, skew, f"modes_m{mode}_{direction}.txt")
                                  for mode in range(1, rings)
                                  for direction, skew in (("ahead", "-0.1"), ("behind", "0.1")))
    assert len({file for _, _, file in runs}) == 2 * (rings - 1)


def test_only_restricts_the_modes():
    lines = modes.deck_text(DESIGN, only=(5, 3)).splitlines()
    runs = seeded_runs(lines)
    print(f"modes 3 and 5 only: {runs}")
    assert runs == [(3, "-0.1", "modes_m3_ahead.txt"), (5, "-0.1", "modes_m5_ahead.txt")]
    assert sum(1 for line in lines if line.startswith("tran $run_step $run_stop")) == 2


def test_options_add_one_line():
    # The bench's own solver settings sit on one .options line, and other options replace it
    plain = modes.deck_text(DESIGN, options=()).splitlines()
    lines = modes.deck_text(DESIGN, options=("reltol=2e-3", "method=gear")).splitlines()
    found = [line for line in lines if line.startswith(".options")]
    print(f"options line: {found}")
    assert found == [".options reltol=2e-3 method=gear"]
    assert not any(line.startswith(".options") for line in plain)
    assert lines.index(found[0]) < lines.index(".control")
    assert [line for line in lines if line not in found and line] == [line for line in plain
                                                                      if line]
    bench = [line for line in deck_lines() if line.startswith(".options")]
    print(f"bench options: {bench}")
    assert bench == [".options " + " ".join(modes.OPTIONS)]


def block(lines, opening):
    """The lines of an ngspice control block from its opening line to its matching end."""
    start = next(index for index, line in enumerate(lines) if line.strip().startswith(opening))
    depth = 0
    for index in range(start, len(lines)):
        word = lines[index].split()[0] if lines[index].split() else ""
        if word in ("while", "if", "repeat", "dowhile", "foreach"):
            depth += 1
        elif word == "end":
            depth -= 1
            if depth == 0:
                return lines[start:index + 1]
    raise AssertionError(f"{opening} has no end")


def test_reference_ring_runs_until_it_holds_its_periods():
    lines = deck_lines()
    loop = block(lines, "while ")
    print("\n".join(loop[:8]))
    need = modes.REF_PERIODS + 1
    assert loop[0].strip() == f"while ref_rises < {need}"

    # The loop stops after REF_PASSES passes at most, with a break at its top
    guard = block(loop[1:], "if ")
    assert guard[0].strip() == f"if ref_pass >= {modes.REF_PASSES}"
    assert [line.strip() for line in guard[1:]] == ["break", "end"]
    assert "let ref_pass = ref_pass + 1" in [line.strip() for line in loop]
    assert lines[lines.index(loop[0]) - 1] == "let ref_pass = 0"
    assert f"let ref_stop = {modes.REF_GUESS:.4g}" in lines[:lines.index(loop[0])]

    # One transient inside, each pass its own stop and step
    transients = [line.strip() for line in loop if line.strip().startswith("tran")]
    assert transients == ["tran $ref_step_text $ref_stop_text"]


def test_reference_period_is_measured_after_it_settles():
    lines = deck_lines()
    loop = block(lines, "while ")
    after = lines[lines.index(loop[-1]) + 1:]
    measured = [line for line in after if line.startswith("meas tran ref_")]
    print("\n".join(measured))
    assert measured == [
        f"meas tran ref_first_s when v(R_0)=$&trip_level rise={modes.REF_SETTLE}",
        f"meas tran ref_last_s when v(R_0)=$&trip_level rise={modes.REF_SETTLE + 2}"]
    assert modes.REF_SETTLE + 2 <= modes.REF_PERIODS + 1
    assert next(line for line in after if line.startswith("wrdata")).startswith(
        f"wrdata {modes.REF_FILE} v(R_0)")


def test_no_transient_uses_uic():
    # With rc extraction .ic reaches the other pieces of a node only without uic
    transients = [line.strip() for line in deck_lines() if line.strip().startswith("tran")]
    print(f"{len(transients)} transients")
    # One for the reference ring, and each seed's run with its possible second run
    assert len(transients) == 1 + 2 * len(modes.seeds(DESIGN))
    assert not any("uic" in line.lower() for line in transients)


def test_run_length_is_a_count_of_periods():
    # The reference period is half the time from its rise REF_SETTLE to two rises later
    lines = deck_lines()
    stop = next(line for line in lines if line.startswith("let run_stop"))
    step = next(line for line in lines if line.startswith("let run_step"))
    print(stop)
    print(step)
    assert stop == (f"let run_stop = {modes.SETTLE + modes.WINDOW + modes.SPARE} * "
                    f"{modes.PERIOD_RATIO:g} * (ref_last_s - ref_first_s) / 2")
    assert step == (f"let run_step = (ref_last_s - ref_first_s) / 2 / "
                    f"{modes.STEPS_PER_REF_PERIOD}")


def test_run_length_follows_the_counts_given():
    lines = modes.deck_text(DESIGN, periods=80, ratio=1.5, steps=50).splitlines()
    stop = next(line for line in lines if line.startswith("let run_stop"))
    print(stop)
    assert stop.startswith("let run_stop = 80 * 1.5 * ")
    assert f"  let ref_step = ref_stop / {(modes.REF_PERIODS + 1) * 50}" in lines


# Command line


def test_deck_command_writes_the_deck(tmp_path, capsys):
    out = tmp_path / "benches" / "modes.sp"
    assert modes.main(["deck", "--out", str(out)]) == 0
    print(capsys.readouterr().out.strip())
    assert out.read_text() == modes.deck_text(DESIGN)


def test_short_seeded_run_runs_once_more():
    # After each seeded run the deck counts the rises of P_0_0 and, below the bench's
    # periods, runs the seed again for the stretched stop before it writes the waveforms
    lines = modes.deck_text(DESIGN, only=(3,)).splitlines()
    first = lines.index("tran $run_step $run_stop")
    again = lines.index("  tran $run_step $seed_stop_text")
    write = next(index for index, line in enumerate(lines) if line.startswith("wrdata modes_m3"))
    print("\n".join(lines[first:write + 1]))
    assert first < again < write
    need = modes.SETTLE + modes.WINDOW + modes.SPARE
    assert f"if (seed_rises lt {need}) & (seed_stopped = 0)" in lines[first:again]
    assert f"    let seed_stop = $run_stop * {need + modes.SPARE} / seed_rises" in lines[first:again]
    assert "let seed_above = v(P_0_0) gt seed_level" in lines[first:again]


def test_seeded_runs_halt_to_stop_early():
    # Each seed halts about once a counted period, and the study's long runs never halt
    lines = modes.deck_text(DESIGN, only=(3,)).splitlines()
    assert "let check_step = 1.75 * (ref_last_s - ref_first_s) / 2" in lines
    first = int((modes.SETTLE + 2) * modes.PERIOD_RATIO * modes.STEPS_PER_REF_PERIOD)
    assert f"stop after {first}" in lines
    assert "    stop after $seed_halt_text" in lines
    assert not any("stop when" in line for line in lines)
    assert lines.count("    resume") == 1
    assert f"  if (seed_stopped = 0) & (seed_rises ge {modes.SETTLE + modes.WINDOW + 4})" in lines
    study = modes.deck_text(DESIGN, periods=80, directions=tuple(modes.DIRECTIONS),
                            early_stop=False).splitlines()
    print(f"bench deck {len(lines)} lines, study deck {len(study)} lines")
    assert not any(line.strip() == "resume" or line.strip().startswith("stop ")
                   for line in study)


def test_rerun_follows_the_run_length():
    # A deck of 20 periods reruns below 20 rises and stretches to 22 over what it saw
    lines = modes.deck_text(DESIGN, only=(3,), periods=20).splitlines()
    assert "if (seed_rises lt 20) & (seed_stopped = 0)" in lines
    assert f"    let seed_stop = $run_stop * {20 + modes.SPARE} / seed_rises" in lines
