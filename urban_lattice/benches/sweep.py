# Sizing sweep of the coupling gate: strength ratio, topology and edge balance

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from urban_lattice import phases
from urban_lattice.benches import modes, strength
from urban_lattice.design import DESIGN, GRID, MIN_LENGTH, MIN_WIDTH, Device, DesignError
from urban_lattice.netlist import netlist_text
from urban_lattice.phases import PhaseError

# Coupling topologies: signal devices in series a side, and the channel length they start at
TOPOLOGIES = {
    "long": (1, 0.50),
    "stack": (2, MIN_LENGTH),
}

# Strength ratios of the sweep, main to coupling current at tt
RATIOS = (3, 4, 6, 8, 12)

# The plan's eight corners of its third table, then fs at 125 C and 1.98 V
CORNERS = (
    ("tt", 27, 1.80),
    ("ss", 125, 1.62),
    ("ss", -40, 1.62),
    ("ff", -40, 1.98),
    ("sf", -40, 1.62),
    ("sf", 125, 1.98),
    ("fs", 125, 1.62),
    ("fs", -40, 1.62),
    ("fs", 125, 1.98),
)

# Run length in counted periods: the bench's own, and a longer one at tt for the escape counts
# (at least 70 array periods while the array's period is at most 1.5 T_ref)
BENCH_PERIODS = modes.SETTLE + modes.WINDOW + modes.SPARE
RATE_PERIODS = 60
RATE_CORNER = "tt_27C_1v80"

# Sizing solver: ratio tolerance and the most passes it may take
SIZE_TOLERANCE = 0.03
SIZE_PASSES = 6

SIZING_CELLS = ("ccro_inv_main", "ccro_inv_couple")
BENCH_CELLS = ("ccro", "ccro_ref", "ccro_inv_main")


# A plain decimal number, without digit separators
NUMBER = re.compile(r"([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?")


class SweepError(RuntimeError):
    """A candidate, run or table that the sweep cannot make."""


# Candidates


# Main gate of the sweep's candidates unless one names its own widths (the first cells')
BASE_MAIN_N = 1.30
BASE_MAIN_P = 2.00


@dataclass(frozen=True)
class Candidate:
    """One point of the sweep: topology, aimed ratio and the main gate's widths."""

    topology: str
    ratio: float
    main_p: float = BASE_MAIN_P
    main_n: float = BASE_MAIN_N

    @property
    def name(self):
        text = f"{self.topology}_r{self.ratio:g}"
        if abs(self.main_p - BASE_MAIN_P) > 1e-9 or abs(self.main_n - BASE_MAIN_N) > 1e-9:
            text += f"_p{self.main_p:g}"
        if abs(self.main_n - BASE_MAIN_N) > 1e-9:
            text += f"_n{self.main_n:g}"
        return text

    @classmethod
    def parse(cls, text):
        """TOPOLOGY:RATIO, TOPOLOGY:RATIO:MAIN_P_WIDTH or TOPOLOGY:RATIO:MAIN_P:MAIN_N."""
        words = text.split(":")
        if len(words) not in (2, 3, 4) or words[0] not in TOPOLOGIES:
            raise SweepError(f"candidate {text!r} is not TOPOLOGY:RATIO[:MAIN_P_WIDTH"
                             f"[:MAIN_N_WIDTH]] with TOPOLOGY one of {', '.join(TOPOLOGIES)}")
        if not all(NUMBER.fullmatch(word) for word in words[1:]):
            raise SweepError(f"candidate {text!r} holds a word that is not a number")
        numbers = [float(word) for word in words[1:]]
        if not all(math.isfinite(value) and value > 0 for value in numbers):
            raise SweepError(f"candidate {text!r} needs positive finite numbers")
        if numbers[0] <= 1:
            raise SweepError(f"candidate {text!r}: a ratio must be above 1")
        # Name the widths that are drawn: the layout grid's
        for index in range(1, len(numbers)):
            numbers[index] = snap(numbers[index])
            if numbers[index] < MIN_WIDTH:
                raise SweepError(f"candidate {text!r}: main gate width below {MIN_WIDTH} um")
        return cls(words[0], *numbers)


def grid():
    return [Candidate(topology, ratio) for topology in TOPOLOGIES for ratio in RATIOS]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def start_design(candidate):
    """First guess: today's coupling devices scaled by the aimed ratio."""
    signals, length = TOPOLOGIES[candidate.topology]
    reference = {"long": (0.52, 2.31, 6.0), "stack": (0.42, 1.00, 5.2)}[candidate.topology]
    scale = reference[2] / candidate.ratio
    couple_n = Device("nfet", max(MIN_WIDTH, snap(reference[0] * scale)), length)
    couple_p = Device("pfet", max(MIN_WIDTH, snap(reference[1] * scale)), length)
    return DESIGN.with_(main_n=Device("nfet", snap(candidate.main_n), MIN_LENGTH),
                        main_p=Device("pfet", snap(candidate.main_p), MIN_LENGTH),
                        couple_n=couple_n, couple_p=couple_p, couple_signals=signals,
                        ratio_target=candidate.ratio)


def resize(device, factor, base):
    """Scale a coupling device's current by factor, wanted over present.

    A device longer than base gives back length first; width carries the change down to
    the minimum width, and channel length the rest (current taken as 1 / L).
    """
    if device.l > base + 1e-9:
        length = device.l / factor
        if length >= base:
            return Device(device.kind, device.w, snap(length))
        factor *= base / device.l
        device = Device(device.kind, device.w, base)
    width = device.w * factor
    if width >= MIN_WIDTH:
        return Device(device.kind, snap(width), device.l)
    return Device(device.kind, MIN_WIDTH, snap(device.l * MIN_WIDTH / width))


def write_netlists(design, folder, cells):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text(netlist_text(cell, design))
    return folder


def size(candidate, folder):
    """Coupling devices whose pull-down and pull-up ratios at tt lie within SIZE_TOLERANCE."""
    design = start_design(candidate)
    base = TOPOLOGIES[candidate.topology][1]
    for index in range(SIZE_PASSES):
        netlists = write_netlists(design, Path(folder) / f"pass{index}", SIZING_CELLS)
        results = strength.run("tt", 27.0, design.vdd, netlists, netlists / "run", design)
        pulldown, pullup = results["ratio_pulldown"], results["ratio_pullup"]
        if (abs(pulldown / candidate.ratio - 1) <= SIZE_TOLERANCE
                and abs(pullup / candidate.ratio - 1) <= SIZE_TOLERANCE
                and not strength.ratio_misses(results, candidate.ratio)):
            return design, results
        couple_n = resize(design.couple_n, pulldown / candidate.ratio, base)
        couple_p = resize(design.couple_p, pullup / candidate.ratio, base)
        design = design.with_(couple_n=couple_n, couple_p=couple_p)
    raise SweepError(f"{candidate.name}: ratios {pulldown:.3f} and {pullup:.3f} after "
                     f"{SIZE_PASSES} passes, aimed at {candidate.ratio:g}")


# Runs


def corner_name(process, temp, vdd):
    sign = "m" if temp < 0 else ""
    return f"{process}_{sign}{abs(temp):g}C_{vdd:.2f}".replace(".", "v")


def corner_periods(name):
    return RATE_PERIODS if name == RATE_CORNER else BENCH_PERIODS


def run_corner(folder, design, netlists, process, temp, vdd, periods):
    """One modes deck at one corner; a folder that holds the same finished deck is kept."""
    header = modes.local_header(design, process, temp, vdd, netlists)
    deck = modes.deck_text(design, header, periods=periods)
    wall = modes.finished_wall(folder, deck)
    if wall is not None:
        print(f"sweep: {folder} holds a finished run of this deck", flush=True)
        return wall
    return modes.run_local(folder, design, process, temp, vdd, netlists, periods=periods)


# Escape from an unstable mode


@dataclass(frozen=True)
class Escape:
    """How one seeded run of an unstable mode ended."""

    mode: int
    periods: object
    reached: object
    run_periods: int
    reason: str

    def text(self):
        if self.periods is None:
            return f"{self.mode}:>{self.run_periods}"
        return f"{self.mode}:{self.periods:.1f}>{self.reached}"


def escape(run, design, mode):
    """Periods of the final frequency from the run's start to lock in another mode."""
    try:
        lock = phases.startup_lock(run.crossings, design.stages, design.rings, 0.0)
        nodes = phases.by_node(run.crossings, design.stages, design.rings)
        count = len(phases.reference_starts(nodes)) - 1
    except PhaseError as error:
        raise SweepError(f"mode {mode}: run {run.name}: {error}") from None
    if not lock.locked:
        return Escape(mode, None, None, count, f"not locked by the run's end: {lock.reason}")
    if lock.mode == mode:
        return Escape(mode, None, None, count, f"still locked in mode {mode} at the run's end")
    return Escape(mode, lock.periods, lock.mode, count, lock.reason)


def escapes(folder, design, result):
    found = []
    for mode in result.modes:
        if mode.verdict == "unstable":
            run = modes.read_run(Path(folder) / modes.seed_file(mode.mode, "ahead"), design)
            found.append(escape(run, design, mode.mode))
    return found


# Tables


COLUMNS = ("candidate corner verdicts unique_phases_min step_dev_max falling_offset_min "
           "falling_offset_max freq_mhz_min power_mw_max tq_ratio_max td_ref_ps escapes")


def corner_line(candidate, corner, result, found):
    line = modes.summary_line(corner, result).split()
    keep = [line[0], line[1], line[2], *line[5:]]
    text = ",".join(escape.text() for escape in found) or "-"
    return f"{candidate} {' '.join(keep)} {text}"


@dataclass(frozen=True)
class Summary:
    """One candidate over every corner run."""

    name: str
    stable: tuple
    undecided: int
    unique_min: object
    fall_min: object
    fall_max: object
    step_dev_tt: object
    power_tt: object
    freq_min: object
    tq_ratio_max: object
    slowest: object
    unescaped: int


def summarise(name, results):
    """Worst figures of one candidate over its corners: results maps corner to (result, escapes)."""
    if not results:
        raise SweepError(f"{name}: no corner to summarise")
    stable = None
    counted, falls, ratios, escape_counts = [], [], [], []
    undecided = unescaped = 0
    step_dev_tt = power_tt = None
    for corner, (result, found) in results.items():
        here = tuple(mode.mode for mode in result.counted)
        stable = here if stable is None else tuple(mode for mode in stable if mode in here)
        undecided += sum(1 for mode in result.modes if mode.verdict == "undecided")
        counted += result.counted
        falls += [mode.falling_offset for mode in result.counted]
        ratios += [result.tq_ratio(mode) for mode in result.counted]
        for item in found:
            if item.periods is None:
                unescaped += 1
            else:
                escape_counts.append(item.periods)
        if corner == RATE_CORNER and result.counted:
            step_dev_tt = max(mode.step_dev for mode in result.counted)
            power_tt = max(mode.power for mode in result.counted)
    if not counted:
        return Summary(name, (), undecided, None, None, None, step_dev_tt, power_tt, None, None,
                       max(escape_counts, default=None), unescaped)
    return Summary(name, stable, undecided, min(mode.unique for mode in counted), min(falls),
                   max(falls), step_dev_tt, power_tt, min(mode.frequency for mode in counted),
                   max(ratios), max(escape_counts, default=None), unescaped)


def number(value, form):
    return "-" if value is None else format(value, form)


SUMMARY_COLUMNS = ("candidate modes_in_every_corner undecided unique_phases_min falling_offset_min "
                   "falling_offset_max step_dev_tt power_mw_tt freq_mhz_min tq_ratio_max "
                   "slowest_escape unescaped")


def summary_line(summary):
    modes_text = "".join(str(mode) for mode in summary.stable) or "-"
    return (f"{summary.name} {modes_text} {summary.undecided} {number(summary.unique_min, 'd')} "
            f"{number(summary.fall_min, '+.3f')} {number(summary.fall_max, '+.3f')} "
            f"{number(summary.step_dev_tt, '.3f')} "
            f"{number(None if summary.power_tt is None else summary.power_tt * 1e3, '.3f')} "
            f"{number(None if summary.freq_min is None else summary.freq_min / 1e6, '.1f')} "
            f"{number(summary.tq_ratio_max, '.4f')} {number(summary.slowest, '.1f')} "
            f"{summary.unescaped}")


def device_text(device):
    return f"{device.w:g}/{device.l:g}"


def candidate_line(candidate, design, ratios):
    return (f"{candidate.name} signals {design.couple_signals} couple_n "
            f"{device_text(design.couple_n)} couple_p {device_text(design.couple_p)} main_n "
            f"{device_text(design.main_n)} main_p {device_text(design.main_p)} ratio_pulldown "
            f"{ratios['ratio_pulldown']:.3f} ratio_pullup {ratios['ratio_pullup']:.3f}")


# Candidate files


def design_file(folder, candidate):
    return Path(folder) / candidate / "design.json"


def save_design(design, path):
    """Write the sized design table of a candidate, for the runs made outside this process."""
    import json
    table = {"couple_signals": design.couple_signals, "ratio_target": design.ratio_target}
    for name, device in design.devices().items():
        table[name] = [device.w, device.l]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")


def load_design(path):
    """The design table saved by save_design; a missing or garbled file fails."""
    import json
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SweepError(f"cannot read the candidate's design table {path}: {error}") from None
    if not isinstance(table, dict):
        raise SweepError(f"{path} does not hold a design table")
    changes = {}
    try:
        for name, device in DESIGN.devices().items():
            width, length = table.pop(name)
            changes[name] = Device(device.kind, width, length)
        changes["couple_signals"] = table.pop("couple_signals")
        changes["ratio_target"] = table.pop("ratio_target")
    except (KeyError, TypeError, ValueError) as error:
        raise SweepError(f"{path} lacks a field or holds a garbled one: {error}") from None
    if table:
        raise SweepError(f"{path} holds unknown fields {', '.join(sorted(table))}")
    return DESIGN.with_(**changes)


# Mismatch


MISMATCH_CONFIG = "signoff/sizing.toml"
MISMATCH_CORNER = "tt_27C_1v80"
MISMATCH_DECK = "modes_mc.sp"


LETTERS = {"stable": "s", "undecided": "u", "unstable": "x"}


@dataclass(frozen=True)
class Sample:
    """Figures of one mismatch sample over the modes it seeds."""

    name: str
    step_dev: float
    unique: int
    counted: tuple
    verdicts: str


def sample_figures(name, result):
    """Worst step deviation and fewest phases of one sample; a sample with no mode fails."""
    counted = result.counted
    verdicts = " ".join(f"{mode.mode}{LETTERS[mode.verdict]}" for mode in result.modes)
    if not counted:
        raise SweepError(f"sample {name}: no seeded mode held ({verdicts})")
    return Sample(name, max(mode.step_dev for mode in counted),
                  min(mode.unique for mode in counted), tuple(mode.mode for mode in counted),
                  verdicts)


def statistics(samples):
    """Mean, standard deviation and mean + 3 sigma of the step deviation, fewest phases."""
    if len(samples) < 2:
        raise SweepError(f"{len(samples)} mismatch samples; the statistics need at least 2")
    values = [sample.step_dev for sample in samples]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"samples": len(samples), "step_dev_mean": mean, "step_dev_sigma": sigma,
            "step_dev_3sigma": mean + 3 * sigma, "step_dev_max": max(values),
            "unique_phases_min": min(sample.unique for sample in samples),
            "samples_70": sum(1 for sample in samples if sample.unique == 2 * DESIGN.nodes)}


def mismatch_lines(candidate, design, folders, only):
    """One line per sample folder, then the statistics."""
    samples = []
    lines = [f"# sample verdicts step_dev_max unique_phases_min"]
    for folder in folders:
        # A sample whose run did not finish is listed and left out of the statistics
        try:
            result = modes.evaluate(folder, design, only=only)
        except modes.BenchError as error:
            lines.append(f"{Path(folder).name} void: {error}")
            continue
        except OSError as error:
            raise SweepError(f"{folder}: {error}") from None
        sample = sample_figures(Path(folder).name, result)
        samples.append(sample)
        lines.append(f"{sample.name} {sample.verdicts.replace(' ', ',')} {sample.step_dev:.3f} "
                     f"{sample.unique}")
    figures = statistics(samples)
    lines.append(f"# {candidate}: " + ", ".join(
        f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}"
        for key, value in figures.items()))
    return lines, figures


# Falling offsets of every mode at every corner, and their plot


OFFSET_COLUMNS = "corner mode verdict falling_offset_tq step_dev_tq unique_phases"


def offset_lines(folders, design):
    """One line per corner folder and seeded mode; folders are named after their corners."""
    lines = [f"# {OFFSET_COLUMNS}"]
    for folder in folders:
        try:
            result = modes.evaluate(folder, design)
        except (modes.BenchError, OSError) as error:
            raise SweepError(f"{folder}: {error}") from None
        for mode in result.modes:
            if mode.counted:
                lines.append(f"{Path(folder).name} {mode.mode} {mode.verdict} "
                             f"{round(mode.falling_offset, 4) + 0.0:+.4f} {mode.step_dev:.4f} "
                             f"{mode.unique}")
            else:
                lines.append(f"{Path(folder).name} {mode.mode} {mode.verdict} - - -")
    return lines


def read_offsets(path):
    """Rows of an offset table: (corner, mode, verdict, offset or None); garbled lines fail."""
    rows = []
    for number_, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 6 or words[2] not in modes.VERDICTS:
            raise SweepError(f"{path}:{number_}: not a line of {OFFSET_COLUMNS}: {line!r}")
        try:
            mode = int(words[1])
            offset = None if words[3] == "-" else float(words[3])
        except ValueError:
            raise SweepError(f"{path}:{number_}: garbled number in {line!r}") from None
        if (offset is None) == (words[2] != "unstable"):
            raise SweepError(f"{path}:{number_}: a {words[2]} mode with offset {words[3]}")
        rows.append((words[0], mode, words[2], offset))
    if not rows:
        raise SweepError(f"{path} holds no rows")
    return rows


MARKS = ("#1b6ca8", "#d1495b", "#2e933c", "#edae49", "#6a4c93", "#00798c", "#333333")


def offset_svg(rows, title):
    """Falling offset of every stable and undecided mode against corner, as SVG text."""
    corners = list(dict.fromkeys(row[0] for row in rows))
    shown = sorted({row[1] for row in rows if row[3] is not None})
    if not shown:
        raise SweepError("no stable or undecided mode to plot")
    values = [row[3] for row in rows if row[3] is not None]
    top = max(0.5, math.ceil(max(values) * 10) / 10)
    bottom = min(-0.5, math.floor(min(values) * 10) / 10)
    left, right, upper, lower = 60, 20, 40, 120
    width = left + right + 16 * len(corners)
    height = upper + lower + 300

    def x(index):
        return left + 16 * index + 8

    def y(value):
        return upper + (top - value) / (top - bottom) * 300

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="10">',
             f'<text x="{left}" y="20" font-size="12">{title}</text>']
    # Axes and grid lines every 0.1 tq
    steps = int(round((top - bottom) * 10))
    for index in range(steps + 1):
        value = bottom + index / 10
        colour = "#999999" if abs(value) < 1e-9 else "#e0e0e0"
        parts.append(f'<line x1="{left}" y1="{y(value):.1f}" x2="{width - right}" '
                     f'y2="{y(value):.1f}" stroke="{colour}"/>')
        if index % 2 == 0 or steps <= 10:
            parts.append(f'<text x="{left - 6}" y="{y(value) + 3:.1f}" '
                         f'text-anchor="end">{value:+.1f}</text>')
    parts.append(f'<text x="14" y="{upper + 150}" transform="rotate(-90 14 {upper + 150})" '
                 'text-anchor="middle">falling offset (tq)</text>')
    for index, corner in enumerate(corners):
        parts.append(f'<text x="{x(index) + 3}" y="{upper + 306}" '
                     f'transform="rotate(90 {x(index) + 3} {upper + 306})">{corner}</text>')
    # One mark per mode and corner; an undecided mode is drawn hollow
    for mode in shown:
        colour = MARKS[(mode - 1) % len(MARKS)]
        for index, corner in enumerate(corners):
            for row in rows:
                if row[0] == corner and row[1] == mode and row[3] is not None:
                    fill = "none" if row[2] == "undecided" else colour
                    parts.append(f'<circle cx="{x(index)}" cy="{y(row[3]):.1f}" r="3" '
                                 f'fill="{fill}" stroke="{colour}"/>')
    for place, mode in enumerate(shown):
        colour = MARKS[(mode - 1) % len(MARKS)]
        parts.append(f'<text x="{left + 60 * place}" y="34" fill="{colour}">'
                     f'&#9679; mode {mode}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# Command


def sweep_command(args, argv):
    candidates = args.candidates or grid()
    corners = {corner_name(*corner): corner for corner in CORNERS}
    chosen = args.corners or list(corners)
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        raise SweepError(f"unknown corners {' '.join(unknown)}; the sweep's corners are "
                         f"{' '.join(corners)}")
    command = "python -m urban_lattice.benches.sweep " + " ".join(
        argv if argv is not None else sys.argv[1:])

    # Size every candidate at tt
    def sized_one(candidate):
        print(f"sweep: sizing {candidate.name}", flush=True)
        return size(candidate, args.folder / candidate.name / "sizing")

    designs, sized = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        found = list(pool.map(sized_one, candidates))
    for candidate, (design, ratios) in zip(candidates, found):
        designs[candidate.name], sized[candidate.name] = design, ratios
        write_netlists(design, args.folder / candidate.name / "netlists", BENCH_CELLS)
        save_design(design, design_file(args.folder, candidate.name))
        print(f"sweep: {candidate_line(candidate, design, ratios)}", flush=True)

    # Run every candidate at every corner, candidates in the order given
    tasks = [(candidate, name) for candidate in candidates for name in chosen]

    def one(task):
        candidate, name = task
        process, temp, vdd = corners[name]
        folder = args.folder / candidate.name / name
        run_corner(folder, designs[candidate.name], args.folder / candidate.name / "netlists",
                   process, temp, vdd, corner_periods(name))

    if not args.measure_only:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            list(pool.map(one, tasks))

    # Measure
    lines = [f"# written by {command}",
             f"# schematic {DESIGN.stages}x{DESIGN.rings} array, sampler gate on every port, "
             f"every mode seeded once; runs of {BENCH_PERIODS} counted periods, "
             f"{RATE_PERIODS} at {RATE_CORNER} for the escape counts",
             "# candidates, sized at tt (ratios main to coupling, output at VDD/2):"]
    lines += [f"#   {candidate_line(c, designs[c.name], sized[c.name])}" for c in candidates]
    lines += ["# verdicts: one letter per mode from 1 (s stable, u undecided, x unstable); "
              "falling offsets in tq; escapes MODE:PERIODS>MODE_REACHED, periods of the "
              "final frequency from the run's start to lock in another mode, or MODE:>N when "
              "the run's N periods end unlocked or still in the seeded mode",
              f"# {COLUMNS}"]
    summaries, voids = [], {}
    for candidate in candidates:
        results = {}
        for name in chosen:
            folder = args.folder / candidate.name / name
            design = designs[candidate.name]
            if not (folder / modes.WALL_FILE).is_file():
                lines.append(f"{candidate.name} {name} not run")
                continue

            # Measure only a run of the deck that this candidate and corner write today
            process, temp, vdd = corners[name]
            header = modes.local_header(design, process, temp, vdd,
                                        args.folder / candidate.name / "netlists")
            deck = modes.deck_text(design, header, periods=corner_periods(name))
            if modes.finished_wall(folder, deck) is None:
                raise SweepError(f"{folder} holds a run of another deck; run it again")
            print(f"sweep: measuring {folder}", flush=True)
            # A seed whose run holds too few periods for the verdict voids its corner,
            # which the candidate fails
            try:
                result = modes.evaluate(folder, design)
                found = escapes(folder, design, result)
            except (modes.BenchError, SweepError) as error:
                lines.append(f"{candidate.name} {name} void: {error}")
                voids[candidate.name] = voids.get(candidate.name, 0) + 1
                continue
            except OSError as error:
                raise SweepError(f"{folder}: {error}") from None
            results[name] = (result, found)
            lines.append(corner_line(candidate.name, name, result, found))
        if results:
            summaries.append(summarise(candidate.name, results))
    lines += ["# summary over the corners run: modes stable or undecided at every corner, "
              "undecided verdicts, fewest phases, falling-offset window, step deviation and "
              "power at tt, lowest frequency, largest tq ratio, slowest escape (periods) and "
              "the unstable seeds not locked by their run's end, then the void corners",
              f"# {SUMMARY_COLUMNS} void_corners"]
    lines += [f"{summary_line(summary)} {voids.get(summary.name, 0)}" for summary in summaries]
    lines += [f"{name} void at every corner run" for name in voids
              if name not in {summary.name for summary in summaries}]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"sweep: wrote {args.out}", flush=True)


def mismatch_command(args, argv):
    """Fixed-seed mismatch samples of one candidate at tt through signoff sim."""
    import subprocess

    name = args.candidate
    design = load_design(design_file(args.folder, name))
    deck = args.folder / name / MISMATCH_DECK
    deck.write_text(modes.deck_text(design, only=args.modes))
    out = args.folder / name / "mismatch"
    command = ["signoff", "sim", MISMATCH_CONFIG, "modes", "-D", f"candidate={name}", "-D",
               f"modes={','.join(str(mode) for mode in args.modes)}", "--corner",
               MISMATCH_CORNER, "--schematic", "--samples", str(args.samples), "-j",
               str(args.jobs), "--out", str(out)]
    if not args.measure_only:
        print(f"sweep: {' '.join(command)}", flush=True)
        done = subprocess.run(command)
        if done.returncode != 0:
            raise SweepError(f"signoff sim exited with {done.returncode}")
    folders = sorted((path for path in (out / "spec" / "modes").glob(f"{MISMATCH_CORNER}_sample_*")
                      if path.is_dir()), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SweepError(f"{out} holds no sample folders")
    lines = [f"# written by python -m urban_lattice.benches.sweep " + " ".join(
                 argv if argv is not None else sys.argv[1:]),
             f"# samples made by {' '.join(command)}",
             f"# candidate {name}: couple_signals {design.couple_signals}, couple_n "
             f"{device_text(design.couple_n)}, couple_p {device_text(design.couple_p)}, main_p "
             f"{device_text(design.main_p)}; modes {' '.join(str(m) for m in args.modes)} "
             f"seeded once in every sample; step deviation in tq"]
    body, figures = mismatch_lines(name, design, folders, args.modes)
    lines += body
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"sweep: wrote {args.out}", flush=True)


def post_command(args):
    """Figures of one signoff run folder of a candidate's deck, for signoff's post."""
    import os
    folder = args.folder_run or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SweepError("no run folder: give --run or set SIGNOFF_DIR")
    design = load_design(design_file(args.folder, args.candidate))
    result = modes.evaluate(folder, design, only=args.modes)
    print("\n".join(modes.figure_lines(result)), flush=True)


def mode_list(text):
    """Modes written with commas between them, as signoff's [vars] hold them."""
    words = text.split(",")
    if not all(re.fullmatch(r"[0-9]+", word) for word in words):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of modes such as 3,4,5")
    return sorted({int(word) for word in words})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.benches.sweep",
                                     description="Modes bench over coupling sizings and corners")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="size the candidates and run them at the corners")
    run.add_argument("--candidates", nargs="+", type=Candidate.parse,
                     help="TOPOLOGY:RATIO[:MAIN_P_WIDTH] (default: both topologies at r = "
                          f"{', '.join(f'{ratio:g}' for ratio in RATIOS)})")
    run.add_argument("--corners", nargs="+", help="corner names (default: the sweep's nine)")
    run.add_argument("--jobs", type=int, default=8, help="ngspice runs side by side")
    run.add_argument("--measure-only", action="store_true",
                     help="measure finished run folders, run nothing")
    run.add_argument("--out", required=True, type=Path)
    mismatch = commands.add_parser("mismatch", help="fixed-seed mismatch samples at tt")
    mismatch.add_argument("--samples", type=int, default=10)
    mismatch.add_argument("--jobs", type=int, default=8)
    mismatch.add_argument("--measure-only", action="store_true")
    mismatch.add_argument("--out", required=True, type=Path)
    offsets = commands.add_parser("offsets", help="falling offset of every mode in corner folders")
    offsets.add_argument("folders", nargs="+", type=Path, help="run folders named after corners")
    offsets.add_argument("--candidate", help="a candidate's folder name under --folder; "
                                             "default the design table")
    offsets.add_argument("--runs", required=True, help="the command that made the folders")
    offsets.add_argument("--out", required=True, type=Path)
    plot = commands.add_parser("plot", help="SVG plot of an offset table")
    plot.add_argument("table", type=Path)
    plot.add_argument("--title", required=True)
    plot.add_argument("--out", required=True, type=Path)
    after = commands.add_parser("post", help="figures of one signoff run of a candidate's deck")
    after.add_argument("--run", dest="folder_run", help="run folder (default $SIGNOFF_DIR)")
    for command in (mismatch, after):
        command.add_argument("--candidate", required=True,
                             help="a candidate's folder name under --folder, such as stack_r6")
        command.add_argument("--modes", type=mode_list, default=[3, 4, 5],
                             help="modes seeded in every sample, with commas between them")
    for command in (run, mismatch, after, offsets):
        command.add_argument("--folder", default="build/sweep", type=Path)
    try:
        args = parser.parse_args(argv)
        if args.command == "run":
            sweep_command(args, argv)
        elif args.command == "mismatch":
            mismatch_command(args, argv)
        elif args.command == "offsets":
            design = (load_design(design_file(args.folder, args.candidate)) if args.candidate
                      else DESIGN)
            command = "python -m urban_lattice.benches.sweep " + " ".join(
                str(word) for word in (argv if argv is not None else sys.argv[1:]))
            lines = [f"# written by {command}", f"# run folders made by {args.runs}",
                     "# falling offsets and step deviations in tq, from each mode's measured "
                     "period; - where the mode is unstable"]
            lines += offset_lines(args.folders, design)
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text("\n".join(lines) + "\n")
            print(f"sweep: wrote {args.out}", flush=True)
        elif args.command == "plot":
            text = offset_svg(read_offsets(args.table), args.title)
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(f"<!-- written by python -m urban_lattice.benches.sweep plot "
                                f"from {args.table} -->\n" + text)
            print(f"sweep: wrote {args.out}", flush=True)
        else:
            post_command(args)
    except (SweepError, modes.BenchError, strength.StrengthError, DesignError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
