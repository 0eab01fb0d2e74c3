# Hand-placed crossing lists for the phase counter tests
#
# Run from the project's root to rewrite every list:
#     python tests/cases/make_cases.py
# Each crossing sits on a whole tq slot of the ideal mode, then the case moves the
# crossings that its name says, by the amount that its comment gives.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from urban_lattice.phases import Crossing, write_crossings  # noqa: E402
from urban_lattice.theory import rising_phase  # noqa: E402

HERE = Path(__file__).resolve().parent
PS = 1e-12

# Period of every list, 10 ps of tq at 5x7
PERIOD_PS = 700.0
START_PS = 100.0


def slots(stages, rings, mode):
    """Rising and falling slot in tq of every node of an ideal mode."""
    total = 2 * stages * rings
    result = {}
    for j in range(rings):
        for k in range(stages):
            rise = rising_phase(stages, rings, mode, k, j)
            result[k, j] = {"rise": rise, "fall": (rise + total // 2) % total}
    return result


def periods(stages, rings, mode, count, shift=None, period_ps=None, start_ps=START_PS):
    """Crossings of count periods, closed by the next rising edge of node (0, 0).

    shift(p, node, edge) moves a crossing by a number of tq of its own period, and
    period_ps(p) gives each period's length. One more period is drawn with the last
    period's shift and length, and cut at the closing edge, so that a crossing moved
    early from it still lands in the last period.
    """
    total = 2 * stages * rings
    places = slots(stages, rings, mode)
    crossings = []
    start = start_ps
    for p in range(count + 1):
        last = min(p, count - 1)
        length = period_ps(last) if period_ps else PERIOD_PS
        tq = length / total
        if p == count:
            closing = start
        for (k, j), edges in places.items():
            for edge, slot in edges.items():
                moved = slot + (shift(last, (k, j), edge) if shift else 0.0)
                if (k, j, edge) == (0, 0, "rise"):
                    assert moved == slot, "the rising edge of node (0, 0) sets the periods"
                crossings.append(Crossing((start + moved * tq) * PS, j, k, edge))
        start += length
    return [c for c in crossings if c.time < closing * PS or
            (c.node == (0, 0) and c.edge == "rise" and c.time == closing * PS)]


def node_at(stages, rings, mode, slot):
    """Node and edge that sit on a slot of the ideal mode."""
    for node, edges in slots(stages, rings, mode).items():
        for edge, place in edges.items():
            if place == slot:
                return node, edge
    raise ValueError(f"no crossing on slot {slot}")


def move(node, edge, amount):
    return lambda p, n, e: amount if (n, e) == (node, edge) else 0.0


def move_ring(ring, amount):
    return lambda p, n, e: amount if n[1] == ring else 0.0


# Single-period cases, two periods each so that the last full period is clean


def ideal():
    return periods(5, 7, 4, 2)


def coincident():
    # The crossing on slot 11 moves 1 tq earlier, onto the one on slot 10
    node, edge = node_at(5, 7, 4, 11)
    return periods(5, 7, 4, 2, move(node, edge, -1.0))


def coincident_rising():
    # The rising crossing on slot 12 moves 2 tq earlier, onto the rising one on slot 10
    node, edge = node_at(5, 7, 4, 12)
    assert edge == "rise" and node_at(5, 7, 4, 10)[1] == "rise"
    return periods(5, 7, 4, 2, move(node, edge, -2.0))


def swapped():
    # The crossings on slots 20 and 21 trade places
    first, first_edge = node_at(5, 7, 4, 20)
    second, second_edge = node_at(5, 7, 4, 21)

    def shift(p, n, e):
        if (n, e) == (first, first_edge):
            return 1.0
        if (n, e) == (second, second_edge):
            return -1.0
        return 0.0
    return periods(5, 7, 4, 2, shift)


def merge(gap):
    # The crossing on slot 30 moves late, to the given gap before the one on slot 31
    node, edge = node_at(5, 7, 4, 30)
    return periods(5, 7, 4, 2, move(node, edge, 1.0 - gap))


def ring_offset(stages, rings, mode, ring, amount):
    return periods(stages, rings, mode, 2, move_ring(ring, amount))


def duty(stages=5, rings=6, mode=3, late=0.5):
    # Every falling crossing moves late by the given tq
    return periods(stages, rings, mode, 2, lambda p, n, e: late if e == "fall" else 0.0)


def inphase_all():
    # Mode 0: every ring in phase with ring 0
    return periods(5, 7, 0, 2)


# Multi-period runs


def converging(late=2.1, start=1.0, rate=0.7, count=16, mode=4, ring=3):
    # Ring 3 settles late by 2.1 tq, from 1 tq further, closing by 0.7 a period
    return periods(5, 7, mode, count, lambda p, n, e: (late + start * rate ** p)
                   if n[1] == ring else 0.0)


def growing(start=0.1, rate=1.25, count=16, mode=6, ring=3):
    # Ring 3 leaves mode 6 late, by 0.1 * 1.25^p tq
    return periods(5, 7, mode, count, lambda p, n, e: start * rate ** p if n[1] == ring else 0.0)


def slipping(count=16):
    # Every ring j slides j * x tq early, x = 0.2 * 1.6^p up to 10 tq, so the offsets fall
    # from mode 6 through no mode to mode 5, where the run holds still
    return periods(5, 7, 6, count, lambda p, n, e: -n[1] * min(10.0, 0.2 * 1.6 ** p))


# Start-up: ring 3's offset in tq for each period, and each period's length
SETTLING_SHIFTS = [5.0, 3.0, 1.0, 1.0, 1.0, 0.8, 0.1, 0.02, 0.02, 0.02]
SETTLING_PERIODS = [900.0, 820.0, 760.0, 730.0, 715.0, 705.0, 700.0, 700.0, 700.0, 700.0]
BROKEN_SHIFTS = [5.0, 3.0, 1.0, 1.0, 0.1, 0.1, 0.3, 0.02, 0.02, 0.02]
ENABLE_PS = 40.0


def settling(shifts=None, lengths=None):
    shifts = shifts or SETTLING_SHIFTS
    lengths = lengths or SETTLING_PERIODS
    return periods(5, 7, 4, len(shifts), lambda p, n, e: shifts[p] if n[1] == 3 else 0.0,
                   period_ps=lambda p: lengths[p])


CASES = {
    "ideal_5x7_mode4": (ideal, "ideal 5x7 mode 4, 700 ps period"),
    "coincident_5x7_mode4": (coincident, "slot 11 moved 1 tq earlier onto slot 10"),
    "coincident_rising_5x7_mode4": (coincident_rising,
                                    "rising crossing on slot 12 moved onto the rising one on slot 10"),
    "swapped_5x7_mode4": (swapped, "crossings on slots 20 and 21 trade places"),
    "merge_inside_5x7_mode4": (lambda: merge(0.24), "slot 30 moved to 0.24 tq before slot 31"),
    "merge_outside_5x7_mode4": (lambda: merge(0.26), "slot 30 moved to 0.26 tq before slot 31"),
    "offset_inside_9x7_mode4": (lambda: ring_offset(9, 7, 4, 3, 3.55),
                                "ring 3 late by 3.55 tq, 0.197 of the 18 tq mode step"),
    "offset_outside_9x7_mode4": (lambda: ring_offset(9, 7, 4, 3, 3.65),
                                 "ring 3 late by 3.65 tq, 0.203 of the 18 tq mode step"),
    "round_inside_5x7_mode4": (lambda: ring_offset(5, 7, 4, 3, 4.9),
                               "ring 3 late by 4.9 tq, 0.49 of the 10 tq mode step"),
    "round_outside_5x7_mode4": (lambda: ring_offset(5, 7, 4, 3, 5.1),
                                "ring 3 late by 5.1 tq, 0.51 of the 10 tq mode step"),
    "duty_5x6_mode3": (duty, "5x6 mode 3 with every falling crossing 0.5 tq late"),
    "inphase_all_5x7": (inphase_all, "5x7 with every ring in phase (mode 0)"),
    "converge_far_5x7_mode4": (converging,
                               "ring 3 settles 2.1 tq late from 3.1 tq, 16 periods"),
    "grow_5x7_mode6": (growing, "ring 3 leaves mode 6 late by 0.1 * 1.25^p tq, 16 periods"),
    "slip_5x7_mode6": (slipping, "every ring j slides j * min(10, 0.2 * 1.6^p) tq early, "
                                 "mode 6 to 5"),
    "startup_settling_5x7_mode4": (settling, "ring 3 settles over 10 periods, EN at 40 ps"),
    "startup_broken_5x7_mode4": (lambda: settling(BROKEN_SHIFTS),
                                 "ring 3 settles, a 0.3 tq period breaks the locked run, "
                                 "EN at 40 ps"),
}


def build(name):
    make, _ = CASES[name]
    return make()


def main():
    for name, (make, note) in CASES.items():
        path = HERE / f"{name}.csv"
        write_crossings(path, make(), f"{note}\nwritten by tests/cases/make_cases.py")
        print(f"make_cases: wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
