# CCRO phase counter

import argparse
import bisect
import csv
import math
import numbers
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from urban_lattice.design import DesignError, check_mode, check_shape, parse_whole

EDGES = ("rise", "fall")
HEADER = ("time", "ring", "stage", "edge")

# Crossings closer than this many tq are one phase
MERGE_TQ = 0.25

# Rounding allowance on every tolerance, in tq or mode steps, so that a figure exactly
# on a tolerance reads the same whatever the unit of time
EPS = 1e-9

# Start-up lock: offset window in mode steps, step-deviation band in tq, run length in periods
LOCK_OFFSET = 0.2
LOCK_STEP_TQ = 0.1
LOCK_PERIODS = 3

# Change of a seeded run between periods that counts as converged, in tq. It matches the
# 0.01 tq by which a simulator setting may move a figure, so a smaller change is noise.
CONVERGED_TQ = 0.01


class PhaseError(ValueError):
    """A crossing list or waveform that the counter cannot measure."""


@dataclass(frozen=True)
class Crossing:
    time: float
    ring: int
    stage: int
    edge: str

    @property
    def node(self):
        return (self.stage, self.ring)


def name(node):
    return f"node ({node[0]}, {node[1]})"


def shape(stages, rings, mode=None):
    try:
        check_shape(stages, rings)
        if mode is not None:
            check_mode(mode, rings)
    except DesignError as error:
        raise PhaseError(str(error)) from None


# Crossings from waveforms


def edge_times(time, values, level):
    """Rising and falling crossings of level, linear between the two samples around each."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise PhaseError(f"time has shape {time.shape} and the waveform {values.shape}")
    if len(time) < 2:
        raise PhaseError(f"a waveform of {len(time)} samples has no crossing")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise PhaseError("a waveform holds a value that is not finite")
    if isinstance(level, bool) or not isinstance(level, numbers.Real) or not math.isfinite(level):
        raise PhaseError(f"crossing level {level!r} is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise PhaseError("waveform time does not increase")

    # A sample exactly on the level keeps the side of the sample before it, so a
    # waveform that only touches the level does not cross it
    side = np.sign(values - level)
    known = np.nonzero(side)[0]
    if len(known) == 0:
        return {"rise": np.array([]), "fall": np.array([])}
    fill = np.maximum.accumulate(np.where(side != 0, np.arange(len(side)), 0))
    fill[:known[0]] = known[0]
    side = side[fill]

    result = {}
    for edge, index in (("rise", np.nonzero((side[:-1] < 0) & (side[1:] > 0))[0]),
                        ("fall", np.nonzero((side[:-1] > 0) & (side[1:] < 0))[0])):
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        result[edge] = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return result


def crossings_from_waves(time, waves, level):
    """Crossings of every node waveform, keyed by (stage, ring), in time order."""
    found = []
    for (stage, ring), values in waves.items():
        for edge, times in edge_times(time, values, level).items():
            found.extend(Crossing(float(t), ring, stage, edge) for t in times)
    return sorted(found, key=lambda crossing: crossing.time)


# Waveform files


def read_waveforms(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"waveform file {path} is missing")
    with open(path, errors="replace") as handle:
        header = handle.readline()
        names = [word.lower() for word in header.split()]
        if not names or names[0] != "time" or len(set(names)) != len(names):
            raise PhaseError(f"waveform file {path} has no header of unique names starting with time")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise PhaseError(f"waveform file {path} line {number}: {len(fields)} fields, "
                                 f"header has {len(names)}")
            try:
                rows.append([float(value) for value in fields])
            except ValueError:
                raise PhaseError(f"waveform file {path} line {number} is not numeric: "
                                 f"{line[:60]!r}") from None
    if len(rows) < 2:
        raise PhaseError(f"waveform file {path} holds {len(rows)} data rows, a waveform needs 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PhaseError(f"waveform file {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PhaseError(f"waveform file {path} has time that does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    """One column of read waveforms, by case-blind name."""
    key = name.lower()
    if key not in waves:
        raise PhaseError(f"waveforms have no column {name}")
    return waves[key]


# Crossing list files



def read_crossings(path):
    """Crossings of a CSV list with the header time,ring,stage,edge; # starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"crossing list {path} is missing")
    try:
        text = path.read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        raise PhaseError(f"crossing list {path} cannot be read: {error}") from None

    crossings = []
    header = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [value.strip() for value in next(csv.reader([line]))]
        where = f"crossing list {path} line {number}"
        if header is None:
            if tuple(fields) != HEADER:
                raise PhaseError(f"{where}: header must be {','.join(HEADER)}, not {line!r}")
            header = fields
            continue
        if len(fields) != len(HEADER):
            raise PhaseError(f"{where}: {len(fields)} fields, expected {len(HEADER)}: {line!r}")
        try:
            time = float(fields[0])
            ring = parse_whole(fields[1])
            stage = parse_whole(fields[2])
        except ValueError:
            raise PhaseError(f"{where} is garbled: {line!r}") from None
        if not math.isfinite(time):
            raise PhaseError(f"{where}: time {fields[0]} is not finite")
        if fields[3] not in EDGES:
            raise PhaseError(f"{where}: edge must be rise or fall, not {fields[3]!r}")
        crossings.append(Crossing(time, ring, stage, fields[3]))

    if header is None:
        raise PhaseError(f"crossing list {path} has no header")
    if not crossings:
        raise PhaseError(f"crossing list {path} holds no crossing")
    return crossings


def write_crossings(path, crossings, comment=None):
    """Write a crossing list that read_crossings reads back."""
    lines = [f"# {text}" for text in (comment or "").splitlines()]
    lines.append(",".join(HEADER))
    lines += [f"{c.time:.10e},{c.ring},{c.stage},{c.edge}"
              for c in sorted(crossings, key=lambda crossing: crossing.time)]
    Path(path).write_text("\n".join(lines) + "\n")


def by_node(crossings, stages, rings):
    """Crossing times of each node and edge, after checking ranges and the edge order."""
    shape(stages, rings)
    nodes = {(k, j): {"rise": [], "fall": []} for j in range(rings) for k in range(stages)}
    ordered = defaultdict(list)
    for crossing in crossings:
        if not 0 <= crossing.ring < rings:
            raise PhaseError(f"ring {crossing.ring} is outside 0 to {rings - 1}")
        if not 0 <= crossing.stage < stages:
            raise PhaseError(f"stage {crossing.stage} is outside 0 to {stages - 1}")
        if crossing.edge not in EDGES:
            raise PhaseError(f"edge must be rise or fall, not {crossing.edge!r}")
        nodes[crossing.node][crossing.edge].append(crossing.time)
        ordered[crossing.node].append((crossing.time, crossing.edge))

    # Every node must alternate its edges, or the list was not made from one waveform
    for node, edges in ordered.items():
        edges.sort()
        for (t0, e0), (t1, e1) in zip(edges, edges[1:]):
            if e0 == e1 or t0 == t1:
                raise PhaseError(f"{name(node)} has {e0} at {t0 * 1e12:.3f} ps followed by "
                                 f"{e1} at {t1 * 1e12:.3f} ps")
    for times in nodes.values():
        times["rise"].sort()
        times["fall"].sort()
    return nodes


# One period


@dataclass(frozen=True)
class Period:
    """Figures of one period of node (0, 0), times in seconds and phases in tq."""

    stages: int
    rings: int
    start: float
    period: float
    steps: tuple
    unique: int
    inphase: int
    antiphase: int
    mode: object
    offset_error: float
    offsets: dict = field(repr=False)
    rising: dict = field(repr=False)
    falling_offsets: dict = field(repr=False)
    falling: dict = field(default=None, repr=False)

    @property
    def tq(self):
        return self.period / (2 * self.stages * self.rings)

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def step_dev(self):
        return max(abs(step - 1) for step in self.steps)

    @property
    def falling_offset_mean(self):
        return sum(self.falling_offsets.values()) / len(self.falling_offsets)

    @property
    def falling_offset_min(self):
        return min(self.falling_offsets.values())

    @property
    def falling_offset_max(self):
        return max(self.falling_offsets.values())

    @property
    def all_unique(self):
        return self.unique == 2 * self.stages * self.rings

    @property
    def locked(self):
        """Mode, offset window and unique phases, the parts of lock that one period shows."""
        return (self.mode is not None and self.offset_error <= LOCK_OFFSET + EPS
                and self.all_unique)


def circular(difference, period):
    """Distance of two phases on a circle of the given period."""
    difference = difference % period
    return min(difference, period - difference)


def read_mode(rising, stages, rings, period):
    """Mode and largest offset error (in mode steps) from rising phases of one period.

    Each column gives M ring-to-ring offsets, the last wrapping from ring M-1 to ring 0.
    The mode is the nearest whole offset when every one agrees on the same i from 1 to M-1.
    """
    offsets = {}
    for k in range(stages):
        for j in range(rings):
            delay = rising[k, (j + 1) % rings] - rising[k, j]
            offsets[k, j] = (delay / period * rings) % rings
    nearest = {key: math.floor(value + 0.5) for key, value in offsets.items()}
    error = max(abs(offsets[key] - nearest[key]) for key in offsets)
    modes = {value % rings for value in nearest.values()}
    mode = modes.pop() if len(modes) == 1 else None
    return (mode if mode else None), error, offsets


def one_crossing(times, start, end, margin, what):
    """Time after start of the one crossing of a node in the period from start to end.

    A crossing that sits on the period's boundary can fall just outside it in one period
    and just inside at both ends in another. Within the merge tolerance of the boundary,
    a missing crossing is taken from just outside and a double one is taken once.
    """
    period = end - start
    inside = [t for t in times if start <= t < end]
    if len(inside) == 2 and inside[0] < start + margin and inside[1] >= end - margin:
        inside = inside[:1]
    if not inside:
        inside = [t for t in times if start - margin <= t < start or end <= t < end + margin][:1]
    if len(inside) != 1:
        count = sum(1 for t in times if start <= t < end)
        raise PhaseError(f"the period from {start * 1e12:.3f} ps to {end * 1e12:.3f} ps "
                         f"holds {count} {what}, expected 1")
    return (inside[0] - start) % period


def falling_offset(rises, fall, rise, period):
    """Falling crossing minus the midpoint of the node's rising crossings before and after it.

    At either end of a list, where one of those rising crossings is missing, the node's
    rising crossing in the period and the given period stand in for them.
    """
    index = bisect.bisect_right(rises, fall)
    if 0 < index < len(rises) and 0.5 * period < rises[index] - rises[index - 1] < 1.5 * period:
        return fall - (rises[index - 1] + rises[index]) / 2
    half = period / 2
    late = (fall - rise - half) % period
    return late - period if late >= half else late


def measure_window(nodes, stages, rings, start, end):
    """Figures of the period of node (0, 0) from start to end."""
    period = end - start
    if not period > 0:
        raise PhaseError(f"period from {start * 1e12:.3f} ps to {end * 1e12:.3f} ps is empty")
    tq = period / (2 * stages * rings)

    # Take the one rising and one falling crossing of every node
    rising, falling, times = {}, {}, []
    for node, edges in nodes.items():
        for edge, store in (("rise", rising), ("fall", falling)):
            store[node] = one_crossing(edges[edge], start, end, MERGE_TQ * tq,
                                       f"{edge} crossings of {name(node)}")
            times.append(store[node])

    # Steps between crossings adjacent in time, the last wrapping into the next period
    times.sort()
    gaps = [b - a for a, b in zip(times, times[1:])] + [times[0] + period - times[-1]]
    steps = tuple(gap / tq for gap in gaps)
    unique = sum(1 for step in steps if step >= MERGE_TQ - EPS)

    # Pair terms from rising crossings alone
    inphase = antiphase = 0
    keys = sorted(rising)
    for index, a in enumerate(keys):
        for b in keys[index + 1:]:
            distance = circular(rising[a] - rising[b], period) / tq
            if distance < MERGE_TQ - EPS:
                inphase += 1
            if period / 2 / tq - distance < MERGE_TQ - EPS:
                antiphase += 1

    # Falling crossing against the midpoint of its own rising crossings around it
    half = period / 2
    falling_offsets = {}
    for node in keys:
        falling_offsets[node] = falling_offset(nodes[node]["rise"], start + falling[node],
                                               start + rising[node], period) / tq

    mode, error, offsets = read_mode(rising, stages, rings, period)
    return Period(stages, rings, start, period, steps, unique, inphase, antiphase, mode, error,
                  offsets, {node: value / tq for node, value in rising.items()}, falling_offsets,
                  {node: value / tq for node, value in falling.items()})


def reference_starts(nodes):
    return nodes[0, 0]["rise"]


def measure(crossings, stages, rings):
    """Figures of the last full period of node (0, 0)."""
    nodes = by_node(crossings, stages, rings)
    starts = reference_starts(nodes)
    if len(starts) < 2:
        raise PhaseError(f"node (0, 0) has {len(starts)} rising crossings, a period needs 2")
    return measure_window(nodes, stages, rings, starts[-2], starts[-1])


# Several periods


def patterns(crossings, stages, rings):
    """Rising phase of every node in each period of node (0, 0), in tq.

    A node's phase is taken from its first rising crossing at or after the period's start,
    so a node that slips across the boundary still gives a phase. Periods run until a node
    has no later crossing.
    """
    nodes = by_node(crossings, stages, rings)
    starts = reference_starts(nodes)
    result = []
    for start, end in zip(starts, starts[1:]):
        period = end - start
        tq = period / (2 * stages * rings)
        phases = {}
        for node, edges in nodes.items():
            index = bisect.bisect_left(edges["rise"], start)
            if index == len(edges["rise"]):
                return result
            phases[node] = ((edges["rise"][index] - start) % period) / tq
        result.append(phases)
    return result


def pattern_mode(phases, stages, rings):
    mode, error, _ = read_mode(phases, stages, rings, 2 * stages * rings)
    return mode, error


def distance(first, second, stages, rings):
    """Largest circular distance in tq between two patterns, node by node."""
    period = 2 * stages * rings
    return max(circular(first[node] - second[node], period) for node in first)


def changes(found, stages, rings):
    """Change of a run's pattern from each period to the next, in tq.

    The change of period p is the largest circular shift of any node's rising phase
    between periods p - 1 and p, so the list is one shorter than the patterns.
    """
    return [distance(after, before, stages, rings) for before, after in zip(found, found[1:])]


@dataclass(frozen=True)
class Stability:
    verdict: str
    mode: int
    change_start: float
    change_end: float
    modes: tuple
    changes: tuple
    reason: str


def check_count(value, label, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise PhaseError(f"{label} must be a whole number of periods of at least {least}, "
                         f"not {value!r}")


def stability(crossings, stages, rings, mode, settle, window, factor, span,
              floor=CONVERGED_TQ):
    """Verdict on a seeded mode from its run's own change between periods.

    The window holds the periods settle to settle + window - 1 of node (0, 0). The change
    is compared as its largest value over the first span and over the last span periods
    of the window. Another mode (or none) in any period of the window is unstable, also
    in a run that ends before the window does; such a run is otherwise refused. With
    the seeded mode throughout, a last change at or below the floor is stable, a change
    grown by the factor is unstable, one shrunk by the factor is stable, and anything else
    is undecided.
    """
    shape(stages, rings, mode)
    check_count(settle, "settling count", 1)
    check_count(span, "span", 1)
    check_count(window, "window", 2 * span)
    if isinstance(factor, bool) or not (isinstance(factor, numbers.Real)
                                        and math.isfinite(factor) and factor > 1):
        raise PhaseError(f"factor must be a number above 1, not {factor!r}")
    if isinstance(floor, bool) or not (isinstance(floor, numbers.Real)
                                       and math.isfinite(floor) and floor >= 0):
        raise PhaseError(f"convergence floor must be a number of tq at or above 0, not {floor!r}")

    # Patterns over the window and the period before it
    need = settle + window
    found = patterns(crossings, stages, rings)
    moves = tuple(changes(found[settle - 1:need], stages, rings))
    modes = tuple(pattern_mode(pattern, stages, rings)[0] for pattern in found[settle:need])
    strayed = [p for p, read in enumerate(modes) if read != mode]

    # A run short of the window can still be judged where the part it covers strays
    short = len(found) < need
    if short and not strayed:
        raise PhaseError(f"the run covers {len(found)} periods, the verdict needs "
                         f"{settle} + {window}")
    first, last = max(moves[:span]), max(moves[-span:])

    # Any period in another mode is unstable, then the floor, then the factor
    if strayed:
        verdict = "unstable"
        reason = f"reads mode {modes[strayed[0]] or 'none'} in period {settle + strayed[0]}"
        if short:
            reason += f", in a run of {len(found)} periods, short of the window's {need}"
    elif last <= floor + EPS:
        verdict = "stable"
        reason = f"change ends at {last:.4f} tq, at or below the floor of {floor:g} tq"
    elif last >= factor * first - EPS:
        verdict = "unstable"
        reason = f"change grew from {first:.3f} to {last:.3f} tq"
    elif last <= first / factor + EPS:
        verdict = "stable"
        reason = f"change shrank from {first:.3f} to {last:.3f} tq"
    else:
        verdict = "undecided"
        reason = f"change went from {first:.3f} to {last:.3f} tq, within the factor {factor:g}"
    return Stability(verdict, mode, first, last, modes, moves, reason)


@dataclass(frozen=True)
class Lock:
    locked: bool
    periods: object
    mode: object
    unique: object
    first: object
    final_period: object
    drift: object
    reason: str


def offset_drift(before, after):
    """Largest change of a ring-to-ring offset between two periods, in tq."""
    rings, stages = after.rings, after.stages
    return max(circular(after.offsets[key] - before.offsets[key], rings) for key in after.offsets) \
        * 2 * stages


def period_change(before, after):
    """Largest circular shift in tq of any node's rising phase from one period to the next."""
    period = 2 * after.stages * after.rings
    return max(circular(after.rising[node] - before.rising[node], period) for node in after.rising)


def check_stable(stable, rings):
    """The modes that a start may lock into, each from 1 to M-1."""
    try:
        chosen = frozenset(stable)
    except TypeError:
        raise PhaseError(f"stable modes must be a set of modes, not {stable!r}") from None
    for mode in chosen:
        if isinstance(mode, bool) or not isinstance(mode, numbers.Integral) \
                or not 1 <= mode < rings:
            raise PhaseError(f"stable mode {mode!r} is outside 1 to {rings - 1}")
    return chosen


def startup_lock(crossings, stages, rings, enable, stable=None, floor=None):
    """Start-up lock from the crossing of EN, in periods of the final frequency.

    A period is locked when every offset lies within the window of one mode from 1 to M-1,
    every phase is unique and the step deviation lies within the band of its final value.
    The bench also passes the modes that its corner holds stable and the convergence
    floor: a locked period must then read one of those modes, and its change from the
    period before must lie at or below the floor. Lock is the first period of the final
    unbroken run of at least three locked periods. The drift of the offsets over the last
    period is reported beside it.
    """
    if not (isinstance(enable, (int, float)) and math.isfinite(enable)):
        raise PhaseError(f"enable time {enable!r} is not a finite number")
    if stable is not None:
        stable = check_stable(stable, rings)
    if floor is not None and (isinstance(floor, bool) or not (
            isinstance(floor, numbers.Real) and math.isfinite(floor) and floor >= 0)):
        raise PhaseError(f"convergence floor must be a number of tq at or above 0, not {floor!r}")
    nodes = by_node(crossings, stages, rings)
    starts = [t for t in reference_starts(nodes) if t >= enable]
    if len(starts) < 2:
        raise PhaseError(f"node (0, 0) has {len(starts)} rising crossings after EN, "
                         "a period needs 2")

    # Figures of every period, None where a node does not cross once each way
    periods = []
    for start, end in zip(starts, starts[1:]):
        try:
            periods.append(measure_window(nodes, stages, rings, start, end))
        except PhaseError:
            periods.append(None)

    final = periods[-1]
    if final is None:
        return Lock(False, None, None, None, None, None, None, "the last period is incomplete")
    drift = offset_drift(periods[-2], final) if len(periods) > 1 and periods[-2] else None

    def locked(index):
        figures = periods[index]
        if not (figures is not None and figures.locked and figures.mode == final.mode
                and abs(figures.step_dev - final.step_dev) <= LOCK_STEP_TQ + EPS):
            return False
        if stable is not None and figures.mode not in stable:
            return False
        if floor is not None:
            before = periods[index - 1] if index > 0 else None
            if before is None or period_change(before, figures) > floor + EPS:
                return False
        return True

    # Walk back over the final unbroken run
    run = 0
    for index in reversed(range(len(periods))):
        if not locked(index):
            break
        run += 1
    if run < LOCK_PERIODS:
        reason = f"the final run of locked periods is {run}, lock needs {LOCK_PERIODS}"
        if stable is not None and final.mode is not None and final.mode not in stable:
            reason = f"ends in mode {final.mode}, which the corner does not hold stable"
        elif run == 0 and floor is not None and final.locked and len(periods) > 1 \
                and periods[-2] is not None:
            reason = (f"still moving at the end, {period_change(periods[-2], final):.4f} tq "
                      f"in the last period against the floor of {floor:g} tq")
        return Lock(False, None, final.mode, final.unique, None, final.period, drift, reason)
    first = len(periods) - run
    count = (periods[first].start - enable) / final.period
    return Lock(True, count, final.mode, final.unique, first, final.period, drift,
                f"locked in mode {final.mode} from period {first}")


# Command line


def figures_lines(figures):
    mode = figures.mode if figures.mode is not None else "none"
    return [
        f"period_ps = {figures.period * 1e12:.4f}",
        f"tq_ps = {figures.tq * 1e12:.4f}",
        f"unique_phases = {figures.unique}",
        f"inphase_pairs = {figures.inphase}",
        f"antiphase_pairs = {figures.antiphase}",
        f"step_dev = {figures.step_dev:.4f}",
        f"locked = {int(figures.locked)}",
        f"mode = {mode}",
        f"offset_error = {figures.offset_error:.4f}" if figures.mode is not None
        else "offset_error = none",
        f"falling_offset_mean = {round(figures.falling_offset_mean, 4) + 0.0:+.4f}",
    ]


def count_argument(text):
    try:
        return parse_whole(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m urban_lattice.phases",
        description="Phases, steps and mode of the last full period of a CCRO crossing list.")
    parser.add_argument("file", help="CSV crossing list with the header time,ring,stage,edge")
    parser.add_argument("--stages", type=count_argument, required=True,
                        help="stages N of each ring")
    parser.add_argument("--rings", type=count_argument, required=True, help="rings M")
    args = parser.parse_args(argv)

    try:
        figures = measure(read_crossings(args.file), args.stages, args.rings)
    except PhaseError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 2
    print("\n".join(figures_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
