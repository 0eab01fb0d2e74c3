# Mode theory

import math
import subprocess
import sys
from pathlib import Path

import pytest

from urban_lattice import theory
from urban_lattice.theory import TheoryError, mode_terms, phase_matrix, undesired_modes

ROOT = Path(__file__).resolve().parents[1]

# Phase matrix of N = M = 5 in mode 1, degrees, rows are rings and columns stages
# (CCRO phase-resolution paper, section III-B, equation 3)
PAPER_MATRIX = [
    [0, 216, 72, 288, 144],
    [72, 288, 144, 0, 216],
    [144, 0, 216, 72, 288],
    [216, 72, 288, 144, 0],
    [288, 144, 0, 216, 72],
]

# Phases of every mode that Table I of the same paper lists as stable, N = 5
PAPER_TABLE = {
    5: {1: 10, 2: 10, 3: 10, 4: 10},
    6: {2: 30, 3: 10, 4: 30},
    7: {3: 70, 4: 70, 5: 70},
    9: {3: 30, 4: 90, 5: 90, 6: 30, 7: 90},
    11: {4: 110, 5: 110, 6: 110, 7: 110, 8: 110},
}


def run(*args):
    return subprocess.run([sys.executable, "-m", "urban_lattice.theory", *args],
                          capture_output=True, text=True, cwd=ROOT)


def lines(text):
    return dict(line.split(" = ") for line in text.splitlines())


# Paper


def test_phase_matrix_matches_paper():
    assert phase_matrix(5, 5, 1) == PAPER_MATRIX


@pytest.mark.parametrize("rings,mode,phases", [
    (rings, mode, phases) for rings, table in PAPER_TABLE.items() for mode, phases in table.items()])
def test_table_one_phase_counts(rings, mode, phases):
    assert mode_terms(5, rings, mode).unique == phases


# Prime M, coprime N


@pytest.mark.parametrize("rings", [7, 11, 13])
def test_prime_rings_coprime_stages_have_no_undesired_mode(rings):
    assert undesired_modes(5, rings) == []
    assert all(theory.mode_terms(5, rings, mode).unique == 10 * rings for mode in range(1, rings))


@pytest.mark.parametrize("stages", [3, 5, 7, 9])
@pytest.mark.parametrize("rings", [2, 4, 6, 8, 10, 12])
def test_even_rings_make_every_mode_undesired(stages, rings):
    assert undesired_modes(stages, rings) == list(range(1, rings))


def test_nine_rings_lose_modes_three_and_six():
    assert undesired_modes(5, 9) == [3, 6]


def test_shared_factor_makes_every_mode_undesired():
    assert undesired_modes(5, 5) == [1, 2, 3, 4]
    assert undesired_modes(3, 9) == list(range(1, 9))


# Pair terms against hand counts


def test_five_by_five_mode_one_terms():
    # Each of the five rising phases holds five nodes: 5 * C(5, 2) = 50 pairs.
    # Rising phases are multiples of 72 degrees, so none lies 180 degrees from another.
    assert mode_terms(5, 5, 1) == theory.ModeTerms(1, 10, 50, 0)


def test_five_by_six_mode_three_terms():
    # Rising phases are the ten multiples of 36 degrees, three nodes each: 10 * 3 = 30
    # in-phase pairs. Each phase faces the one 180 degrees on: 5 * 3 * 3 = 45 antiphase
    # pairs, and the falling crossings land on the rising ones, so 10 phases in all.
    assert mode_terms(5, 6, 3) == theory.ModeTerms(3, 10, 30, 45)


def test_five_by_six_mode_one_has_antiphase_only():
    # Mode 1 puts ring 3 half a period from ring 0 at every stage: 5 * 3 pairs
    terms = mode_terms(5, 6, 1)
    assert (terms.inphase, terms.antiphase) == (0, 15)
    assert terms.undesired


def test_nine_rings_mode_three_in_phase():
    # Rings 0, 3 and 6 share every phase: 15 groups of three nodes
    terms = mode_terms(5, 9, 3)
    assert (terms.unique, terms.inphase, terms.antiphase) == (30, 45, 0)


def test_falling_crossings_half_a_period_late():
    rising = theory.rising_phases(5, 7, 4)
    assert rising[0, 0] == 0 and rising[1, 0] == 42 and rising[0, 1] == 40
    assert mode_terms(5, 7, 4).unique == 70


# Bad input


@pytest.mark.parametrize("stages,rings,message", [
    (4, 7, "stages must be odd and at least 3, not 4"),
    (1, 7, "stages must be odd and at least 3, not 1"),
    (5, 1, "rings must be at least 2, not 1"),
    (5.0, 7, "stages must be a whole number"),
    (True, 7, "stages must be a whole number"),
])
def test_bad_shape_refused(stages, rings, message):
    with pytest.raises(TheoryError, match=message):
        theory.modes(stages, rings)


@pytest.mark.parametrize("mode", [0, 7, -1, 2.0])
def test_mode_outside_range_refused(mode):
    with pytest.raises(TheoryError, match="mode must be a whole number from 1 to 6"):
        mode_terms(5, 7, mode)


# Command line


def test_command_prints_every_mode():
    result = run("5", "9")
    assert result.returncode == 0, result.stderr
    values = lines(result.stdout)
    assert values["mode_3_unique"] == "30" and values["mode_3_inphase"] == "45"
    assert values["mode_4_unique"] == "90" and values["mode_4_antiphase"] == "0"
    assert values["undesired_modes"] == "2"
    assert values["undesired_list"] == "3,6"
    assert list(values)[-2:] == ["undesired_modes", "undesired_list"]
    assert len(values) == 3 * 8 + 2


def test_command_prime_rings():
    values = lines(run("5", "7").stdout)
    assert values["undesired_modes"] == "0" and values["undesired_list"] == "none"


@pytest.mark.parametrize("args,message", [
    (("4", "7"), "stages must be odd"),
    (("5", "1"), "rings must be at least 2"),
    (("five", "7"), "stages must be a whole number, not 'five'"),
    (("5", "7.0"), "rings must be a whole number, not '7.0'"),
    (("1_1", "7"), "stages must be a whole number, not '1_1'"),
    (("\u0665", "7"), "stages must be a whole number"),
])
def test_command_refuses_bad_arguments(args, message):
    result = run(*args)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_command_needs_two_arguments():
    result = run("5")
    assert result.returncode != 0
    assert result.stdout == ""


# Guide


def test_guide_is_current():
    from urban_lattice import theory_guide
    assert (ROOT / "doc" / "theory.rst").read_text() == theory_guide.render()


@pytest.mark.parametrize("stages", [3, 5, 7, 9])
def test_undesired_rule_over_guide_table(stages):
    # Odd M coprime with N loses the modes sharing a factor with M; a shared factor loses all
    for rings in range(3, 14, 2):
        expected = ([mode for mode in range(1, rings) if math.gcd(mode, rings) > 1]
                    if math.gcd(stages, rings) == 1 else list(range(1, rings)))
        assert undesired_modes(stages, rings) == expected, (stages, rings)
