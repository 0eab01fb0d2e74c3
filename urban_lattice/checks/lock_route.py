# Second reading of start-up lock

import argparse
import json
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urban_lattice.design import DESIGN

# Lock by this route: offset window in mode steps, change floor in tq, run length in periods
OFFSET_WINDOW = 0.2
CHANGE_FLOOR_TQ = 0.01
RUN_PERIODS = 3

# Rounding allowance on the window and the floor
EPS = 1e-9

# Rings whose crossings are read
RINGS_READ = (0, 1)

# Judged length of a start, in counted periods of 1.75 reference periods from EN
LIMIT_PERIODS = 55
COUNTED_RATIO = 1.75

# Largest movement of v(trip) over a start
TRIP_STILL_V = 1e-3

# Same reading, in periods
SAME_PERIODS = 0.005

STARTS_FILE = "starts.txt"
PART_FILE = "part.json"
STARTS_COLUMNS = ("start", "locked", "lock_periods", "mode", "unique_phases",
                  "counted_periods", "reason")


class RouteError(ValueError):
    """A wave file or starts table that the route cannot read."""


# Wave files


def read_waves(path):
    """Columns of a wrdata file with one time column and a header of names, keyed lower-case."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"wave file {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RouteError(f"wave file {path} cannot be read: {error}") from None

    # Check the end first, because wrdata closes every row with a newline
    if not text.endswith("\n"):
        raise RouteError(f"wave file {path} is truncated: its last row has no line end")
    lines = text.splitlines()
    names = [word.lower() for word in lines[0].split()] if lines else []
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise RouteError(f"wave file {path} has no header of unique names beginning with time")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise RouteError(f"wave file {path} line {number} has {len(fields)} fields, the "
                             f"header {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RouteError(f"wave file {path} line {number} is garbled: "
                             f"{line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise RouteError(f"wave file {path} holds {len(rows)} rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RouteError(f"wave file {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RouteError(f"wave file {path} has time that does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def wave(waves, name, path):
    if name not in waves:
        raise RouteError(f"wave file {path} has no column {name}")
    return waves[name]


def node_column(stage, ring):
    return f"v(p_{stage}_{ring})"


# Crossings


def crossings(time, values, level):
    """Rising and falling crossings of level, linear between the samples either side."""
    side = np.sign(values - level)

    # Carry the side of the sample before through samples exactly on the level, so that
    # a waveform that only touches the level does not cross it
    for index in np.flatnonzero(side == 0):
        if index:
            side[index] = side[index - 1]
    found = {}
    for edge, index in (("rise", np.flatnonzero((side[:-1] < 0) & (side[1:] > 0))),
                        ("fall", np.flatnonzero((side[:-1] > 0) & (side[1:] < 0)))):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found[edge] = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return found


def trip_level(waves, path):
    trip = wave(waves, "v(trip)", path)
    if np.ptp(trip) > TRIP_STILL_V:
        raise RouteError(f"wave file {path}: v(trip) moves by {np.ptp(trip) * 1e3:.2f} mV")
    return float(np.mean(trip))


def enable_time(waves, level, path):
    """0 for EN high from the first instant, else the one rising crossing of EN."""
    time = waves["time"]
    enable = wave(waves, "v(en)", path)
    edges = crossings(time, enable, level)
    if enable[0] > level:
        if len(edges["fall"]):
            raise RouteError(f"wave file {path}: EN is high at first and falls at "
                             f"{edges['fall'][0] * 1e9:.4f} ns")
        return 0.0
    if len(edges["rise"]) != 1 or len(edges["fall"]):
        raise RouteError(f"wave file {path}: EN starts low and rises {len(edges['rise'])} "
                         f"and falls {len(edges['fall'])} times, expected one rise")
    return float(edges["rise"][0])


# Periods and lock


@dataclass(frozen=True)
class Period:
    """One period of node (0, 0): offsets of rings 0 and 1 in mode steps, change in tq."""

    start: float
    length: float
    offsets: object
    mode: object
    error: object
    change: object


@dataclass(frozen=True)
class RouteLock:
    locked: bool
    periods: object
    mode: object
    first: object
    final_period: float
    count: int
    enable: float
    reason: str


def circular(difference, span):
    difference = difference % span
    return min(difference, span - difference)


def read_offsets(rises, start, length, stages, rings):
    """Offset of ring 1 from ring 0 at each stage, from each node's first rise in the period.

    A node whose first rise at or after the start lies beyond half a period past the end
    has stopped or slowed, so the period is left unread.
    """
    offsets = []
    for stage in range(stages):
        taken = []
        for ring in RINGS_READ:
            times = rises[stage, ring]
            index = int(np.searchsorted(times, start))
            if index == len(times) or times[index] >= start + 1.5 * length:
                return None
            taken.append(times[index])
        offsets.append(((taken[1] - taken[0]) / length * rings) % rings)
    return tuple(offsets)


def read_mode(offsets, rings):
    """The mode i from 1 to M-1 that every offset rounds to, within the window, and the
    largest distance of an offset from its whole number."""
    nearest = [math.floor(offset + 0.5) for offset in offsets]
    error = max(abs(offset - whole) for offset, whole in zip(offsets, nearest))
    found = {whole % rings for whole in nearest}
    if len(found) != 1 or error > OFFSET_WINDOW + EPS:
        return None, error
    mode = found.pop()
    return (mode if mode else None), error


def read_periods(rises, starts, stages, rings):
    periods = []
    before = None
    for start, end in zip(starts, starts[1:]):
        length = end - start
        offsets = read_offsets(rises, start, length, stages, rings)
        mode = error = change = None
        if offsets is not None:
            mode, error = read_mode(offsets, rings)
            if before is not None:
                change = max(circular(now - then, rings)
                             for now, then in zip(offsets, before)) * 2 * stages
        periods.append(Period(start, length, offsets, mode, error, change))
        before = offsets
    return periods


def route_lock(periods, enable, stable):
    """Lock from the final unbroken run of periods in a stable mode that hold still."""
    final = periods[-1]

    def locked(period):
        return (period.mode in stable and period.change is not None
                and period.change <= CHANGE_FLOOR_TQ + EPS)

    run = 0
    for period in reversed(periods):
        if not locked(period):
            break
        run += 1
    if run >= RUN_PERIODS:
        first = len(periods) - run
        count = (periods[first].start - enable) / final.length
        return RouteLock(True, count, final.mode, first, final.length, len(periods), enable,
                         f"locked in mode {final.mode} from period {first}")

    # Name the first thing that stops the last period
    if final.offsets is None:
        reason = "the last period is unread"
    elif final.mode is None:
        reason = f"the last period reads no mode, offsets {offset_text(final.offsets)}"
    elif final.mode not in stable:
        reason = f"ends in mode {final.mode}, which is not in the stable set"
    elif run == 0 and final.change is not None:
        reason = f"still moving at the end, {final.change:.4f} tq in the last period"
    else:
        reason = f"the final run is {run} periods, lock needs {RUN_PERIODS}"
    return RouteLock(False, None, final.mode, None, final.length, len(periods), enable, reason)


def offset_text(offsets):
    return "/".join(f"{offset:.2f}" for offset in offsets)


def read_start(path, stable, counted=None, limit=LIMIT_PERIODS, design=DESIGN):
    """Lock of one start's wave file, read from rings 0 and 1 alone.

    With counted given, crossings later than limit counted periods of counted seconds after
    EN are left out, as the bench judges a start.
    """
    stages, rings = design.stages, design.rings
    waves = read_waves(path)
    time = waves["time"]
    level = trip_level(waves, path)
    enable = enable_time(waves, level, path)
    end = enable + limit * counted if counted is not None else math.inf

    # Find the rising crossings of the nodes read, up to the end of the judged run
    rises = {}
    for stage in range(stages):
        for ring in RINGS_READ:
            found = crossings(time, wave(waves, node_column(stage, ring), path), level)["rise"]
            rises[stage, ring] = found[found <= end]

    # Take the periods of node (0, 0) after EN
    starts = rises[0, 0][rises[0, 0] >= enable]
    if len(starts) - 1 < RUN_PERIODS + 1:
        raise RouteError(f"wave file {path}: node (0, 0) has {max(len(starts) - 1, 0)} periods "
                         f"after EN, the route needs {RUN_PERIODS + 1}")
    periods = read_periods(rises, starts, stages, rings)
    return route_lock(periods, enable, frozenset(stable))


# Starts table of a run folder


@dataclass(frozen=True)
class ProductRow:
    start: str
    locked: bool
    periods: object
    mode: object
    reason: str


def read_starts(path):
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"starts table {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        where = f"starts table {path} line {number}"
        if len(fields) != len(STARTS_COLUMNS):
            raise RouteError(f"{where} has {len(fields)} fields, expected "
                             f"{len(STARTS_COLUMNS)}: {line!r}")
        name, locked, periods, mode = fields[:4]
        if locked not in ("yes", "no"):
            raise RouteError(f"{where}: locked must be yes or no, not {locked!r}")
        try:
            periods = None if periods == "-" else float(periods)
            mode = None if mode == "-" or mode == "0" else int(mode)
        except ValueError:
            raise RouteError(f"{where} is garbled: {line!r}") from None
        if (locked == "yes") != (periods is not None):
            raise RouteError(f"{where}: lock periods {fields[2]} disagree with locked {locked}")
        rows.append(ProductRow(name, locked == "yes", periods, mode, fields[-1]))
    if not rows:
        raise RouteError(f"starts table {path} holds no start")
    return rows


def start_files(folder, name):
    """Wave file of a start in the part folders, and its part's counted period."""
    found = sorted(Path(folder).glob(f"*/startup_{name}.txt"))
    if len(found) != 1:
        raise RouteError(f"{folder}: {len(found)} wave files of start {name}, expected 1")
    part = found[0].parent / PART_FILE
    try:
        summary = json.loads(part.read_text())
        t_ref = float(summary["t_ref"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RouteError(f"{part} gives no reference period: {error}") from None
    return found[0], COUNTED_RATIO * t_ref, summary.get("stable") or []


def reading(product, route):
    """How the route's reading stands against the product's."""
    if product.locked and route.locked:
        if product.mode != route.mode:
            return "mode_differs"
        difference = route.periods - product.periods
        if abs(difference) <= SAME_PERIODS:
            return "same"
        return "route_earlier" if difference < 0 else "route_later"
    if route.locked:
        return "route_only"
    if product.locked:
        return "product_only"
    return "both_unlocked" if product.mode == route.mode else "unlocked_mode_differs"


def compare(folder, stable, log=print):
    """Both readings of every start in a run folder's starts table."""
    folder = Path(folder)
    rows = []
    for product in read_starts(folder / STARTS_FILE):
        path, counted, part_stable = start_files(folder, product.start)
        if part_stable and set(part_stable) != set(stable):
            log(f"lock route: warning: {path.parent.name} ran with stable modes "
                f"{','.join(map(str, sorted(part_stable)))}")
        log(f"lock route: reading {product.start} from {path.parent.name}")
        route = read_start(path, stable, counted)
        rows.append((product, route, path.parent.name))
    return rows


def number(value, digits=2):
    return "-" if value is None else f"{round(value, digits) + 0.0:.{digits}f}"


def record_lines(rows, folder, stable, command):
    """Header, one row a start and the counts of each reading."""
    modes = ", ".join(map(str, sorted(stable)))
    lines = [f"# written by {command}",
             f"# Run folder {folder}. The product reading is its {STARTS_FILE}, and the route "
             f"reads rings 0 and 1 of each wave file with stable modes {modes}.",
             "# Lock periods count from the crossing of EN in periods of the final frequency. "
             "difference is route minus product, and route_read is the periods of node (0, 0) "
             "that the route read.",
             "# start part product_locked product_periods product_mode route_locked "
             "route_periods route_mode route_read difference reading"]
    counts = {}
    worst = None
    for product, route, part in rows:
        difference = None
        if product.locked and route.locked:
            difference = route.periods - product.periods
            if worst is None or abs(difference) > abs(worst[0]):
                worst = (difference, product.start)
        verdict = reading(product, route)
        counts[verdict] = counts.get(verdict, 0) + 1
        lines.append(f"{product.start} {part} {'yes' if product.locked else 'no'} "
                     f"{number(product.periods)} {product.mode or '-'} "
                     f"{'yes' if route.locked else 'no'} {number(route.periods)} "
                     f"{route.mode or '-'} {route.count} {number(difference)} {verdict}")
    lines.append(f"starts = {len(rows)}")
    for verdict, count in sorted(counts.items()):
        lines.append(f"{verdict} = {count}")
    if worst is not None:
        lines.append(f"largest_difference = {worst[0]:+.2f} ({worst[1]})")
    return lines


# Command line


def log(text):
    print(text, file=sys.stderr, flush=True)


def stable_argument(text):
    try:
        modes = {int(word) for word in text.split(",") if word.strip()}
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of modes") from None
    if not modes or any(not 1 <= mode < DESIGN.rings for mode in modes):
        raise argparse.ArgumentTypeError(f"stable modes {text!r} must lie in 1 to "
                                         f"{DESIGN.rings - 1}")
    return modes


def one_parser():
    parser = argparse.ArgumentParser(
        prog="python -m urban_lattice.checks.lock_route",
        description="Start-up lock of one wave file, read from rings 0 and 1 alone. "
                    "'compare FOLDER' reads every start of a run folder against its starts.txt.")
    parser.add_argument("file", type=Path, help="wrdata file of one start")
    parser.add_argument("--stable", type=stable_argument, required=True,
                        help="modes the corner holds stable, such as 3,4,5")
    parser.add_argument("--limit-periods", type=float, default=LIMIT_PERIODS,
                        help="counted periods judged after EN")
    parser.add_argument("--counted-seconds", type=float,
                        help="length of a counted period; without it the whole file is judged")
    return parser


def compare_parser():
    parser = argparse.ArgumentParser(
        prog="python -m urban_lattice.checks.lock_route compare",
        description="Both readings of lock for every start of a start-up run folder.")
    parser.add_argument("folder", type=Path, help="run folder holding starts.txt and the parts")
    parser.add_argument("--stable", type=stable_argument, required=True)
    parser.add_argument("--out", type=Path, help="record to write")
    return parser


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)

    try:
        if argv[:1] == ["compare"]:
            args = compare_parser().parse_args(argv[1:])
            rows = compare(args.folder, args.stable, log)
            command = shlex.join(["python", "-m", "urban_lattice.checks.lock_route", *argv])
            lines = record_lines(rows, args.folder, args.stable, command)
            print("\n".join(lines), flush=True)
            if args.out:
                args.out.parent.mkdir(parents=True, exist_ok=True)
                args.out.write_text("\n".join(lines) + "\n")
                log(f"lock route: wrote {args.out}")
            return 0

        args = one_parser().parse_args(argv)
        if args.counted_seconds is not None and not args.counted_seconds > 0:
            raise RouteError(f"counted period {args.counted_seconds} s is not positive")
        log(f"lock route: reading {args.file}")
        lock = read_start(args.file, args.stable, args.counted_seconds, args.limit_periods)
    except RouteError as error:
        log(f"lock route: error: {error}")
        return 2
    print(f"locked = {int(lock.locked)}")
    print(f"lock_periods = {number(lock.periods)}")
    print(f"mode = {lock.mode or 'none'}")
    print(f"periods_read = {lock.count}")
    print(f"final_period_ps = {lock.final_period * 1e12:.3f}")
    print(f"enable_ns = {lock.enable * 1e9:.4f}")
    print(f"reason = {lock.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
