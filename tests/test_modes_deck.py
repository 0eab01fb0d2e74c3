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


@pytest.mark.parametrize("rings", [6, 7, 9])
def test_every_mode_is_seeded_twice(rings):
    design = DESIGN.with_(rings=rings)
    lines = deck_lines(design)
    seeded = [(int(line.split("=")[1]), lines[index + 1].split("=")[1])
              for index, line in enumerate(lines) if line.startswith("alterparam seed_mode=")]
    print(f"5x{rings}: {len(seeded)} seeded runs")
    assert sorted(seeded) == sorted((mode, skew) for mode in range(1, rings)
                                    for skew in ("-0.1", "0.1"))
    files = [line.split()[1] for line in lines if line.startswith("wrdata modes_m")]
    assert len(set(files)) == 2 * (rings - 1)


def test_no_transient_uses_uic():
    # With rc extraction .ic reaches the other pieces of a node only without uic
    transients = [line for line in deck_lines() if line.startswith("tran")]
    assert transients and not any("uic" in line.lower() for line in transients)


def test_run_length_is_a_count_of_periods():
    lines = deck_lines()
    stop = next(line for line in lines if line.startswith("let run_stop"))
    print(stop)
    assert stop.startswith(f"let run_stop = {modes.SETTLE + modes.WINDOW + modes.SPARE} * "
                           f"{modes.PERIOD_RATIO:g} * ")


# Command line and the mode-rate table


def test_deck_command_writes_the_deck(tmp_path, capsys):
    out = tmp_path / "benches" / "modes.sp"
    assert modes.main(["deck", "--out", str(out)]) == 0
    print(capsys.readouterr().out.strip())
    assert out.read_text() == modes.deck_text(DESIGN)


def test_rate_table_of_a_small_folder():
    # The 3x3 folder of the modes cases: mode 1 converges, mode 2 stays within the factor
    from pathlib import Path
    from urban_lattice import phases
    from urban_lattice.design import Design

    small = Design(stages=3, rings=3)
    folder = Path(__file__).parent / "cases" / "modes" / "folder_3x3"
    lines = modes.rate_lines(folder, small, "test")
    rows = [line.split() for line in lines if not line.startswith("#")]
    print(f"{len(rows)} rows, first {rows[0]}")
    assert lines[0] == "# test"
    assert {row[0] for row in rows} == {"1", "2"}
    ahead = modes.read_run(folder / modes.seed_file(1, "ahead"), small)
    behind = modes.read_run(folder / modes.seed_file(1, "behind"), small)
    first = [phases.patterns(run.crossings, 3, 3)[0] for run in (ahead, behind)]
    assert float(rows[0][2]) == pytest.approx(phases.distance(*first, 3, 3), abs=1e-4)
    assert rows[0][3:] == ["1", "1"]
