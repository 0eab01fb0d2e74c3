# CCRO mode theory

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction

from urban_lattice.design import DesignError, check_mode, check_shape, parse_whole


class TheoryError(ValueError):
    """An array shape or mode that the theory cannot describe."""


@dataclass(frozen=True)
class ModeTerms:
    """Crossing-phase figures of one mode."""

    mode: int
    unique: int
    inphase: int
    antiphase: int

    @property
    def undesired(self):
        return self.inphase > 0 or self.antiphase > 0


def check(stages, rings, mode=None):
    try:
        check_shape(stages, rings)
        if mode is not None:
            check_mode(mode, rings)
    except DesignError as error:
        raise TheoryError(str(error)) from None


def rising_phase(stages, rings, mode, stage, ring):
    """Rising-crossing phase of node (stage, ring) in tq, 2NM to the period.

    k * (pi + pi/N) is k * (N + 1) * M tq and j * 2 * pi * i / M is 2 * N * i * j tq,
    so every phase is a whole number of tq and the counts below are exact.
    """
    period = 2 * stages * rings
    return (stage * (stages + 1) * rings + 2 * stages * mode * ring) % period


def rising_phases(stages, rings, mode):
    """Rising phase in tq of every node, keyed by (stage, ring)."""
    check(stages, rings, mode)
    return {(k, j): rising_phase(stages, rings, mode, k, j)
            for j in range(rings) for k in range(stages)}


def phase_matrix(stages, rings, mode):
    """Rising phases in degrees, one row per ring and one column per stage."""
    rising = rising_phases(stages, rings, mode)
    degrees = Fraction(360, 2 * stages * rings)
    return [[rising[k, j] * degrees for k in range(stages)] for j in range(rings)]


def mode_terms(stages, rings, mode):
    """Unique crossing phases, in-phase pairs and antiphase pairs of one mode."""
    rising = rising_phases(stages, rings, mode)
    period = 2 * stages * rings
    half = period // 2

    # Count all crossings, falling half a period after rising
    crossings = set(rising.values()) | {(phase + half) % period for phase in rising.values()}

    # Count node pairs from rising crossings alone
    share = Counter(rising.values())
    inphase = sum(count * (count - 1) // 2 for count in share.values())
    antiphase = sum(share[phase] * share[phase + half] for phase in share if phase < half)
    return ModeTerms(mode, len(crossings), inphase, antiphase)


def modes(stages, rings):
    """Terms of every mode from 1 to M-1."""
    check(stages, rings)
    return [mode_terms(stages, rings, mode) for mode in range(1, rings)]


def undesired_modes(stages, rings):
    """Modes with an in-phase or antiphase pair."""
    return [terms.mode for terms in modes(stages, rings) if terms.undesired]


def whole(text, name):
    try:
        return parse_whole(text)
    except ValueError:
        raise TheoryError(f"{name} must be a whole number, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m urban_lattice.theory",
        description="Unique phases, in-phase and antiphase pairs of every CCRO mode.")
    parser.add_argument("stages", help="stages N of each ring (odd, at least 3)")
    parser.add_argument("rings", help="rings M (at least 2)")
    args = parser.parse_args(argv)

    try:
        stages = whole(args.stages, "stages")
        rings = whole(args.rings, "rings")
        terms = modes(stages, rings)
    except TheoryError as error:
        print(f"theory: {error}", file=sys.stderr)
        return 2

    for mode in terms:
        print(f"mode_{mode.mode}_unique = {mode.unique}")
        print(f"mode_{mode.mode}_inphase = {mode.inphase}")
        print(f"mode_{mode.mode}_antiphase = {mode.antiphase}")
    undesired = [mode.mode for mode in terms if mode.undesired]
    print(f"undesired_modes = {len(undesired)}")
    print(f"undesired_list = {','.join(map(str, undesired)) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
