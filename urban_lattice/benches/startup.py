# Start-up bench of the CCRO array

import argparse
import json
import math
import os
import subprocess
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urban_lattice import phases
from urban_lattice.benches import modes
from urban_lattice.benches.modes import BenchError, array_net, array_nodes, ref_net
from urban_lattice.cells.ports import ports_of, ring_port
from urban_lattice.design import DESIGN
from urban_lattice.phases import PhaseError

# Starts of one corner: seeded random node voltages with EN high from the first instant,
# the settled disabled state with EN rising, and one start a tenth of a mode step ahead
# of each mode (the modes bench's own seeds)
RANDOM_STARTS = 20
RANDOM_SEED = 24

# Length of a start in counted periods of 1.75 T_ref from the crossing of EN: the 50 of the
# row, the three-period lock run and two spare. The first halt comes after FIRST_HALT
# counted periods, the next ones a counted period apart
RUN_COUNTED = 55
FIRST_HALT = 4

# Most starts in one ngspice process, so that a part runs at most 275 counted periods
PART_STARTS = 5

# EN of the disabled start: held low for DISABLED_HOLD reference periods, then a ramp. The
# start voltages are the stopped pattern already, and the hold covers the 1.2 ns in which a
# stopping array reaches its rails (leakage bench, settle)
DISABLED_HOLD = 2.0
EN_RAMP = 10e-12

# Largest distance of a node from its rail before EN rises, for a settled disabled state
SETTLED_RAIL_V = 10e-3

# A mode start runs on past RUN_COUNTED until its verdict can be read, up to this many times
# its length (mode 2 at sf, -40 C, 1.62 V has a period of 2.6 T_ref)
VERDICT_STRETCH = 4

PART_FILE = "part.json"
STARTS_FILE = "starts.txt"
HISTOGRAM = "histogram.txt"
DECK = "startup.sp"


# Starts


@dataclass(frozen=True)
class Start:
    name: str
    kind: str
    number: int = 0

    @property
    def stops_early(self):
        """Only a start whose lock can be judged while it runs may stop early."""
        return self.kind != "mode"


def starts(design=DESIGN):
    found = [Start(f"random{number:02d}", "random", number)
             for number in range(1, RANDOM_STARTS + 1)]
    found.append(Start("disabled", "disabled"))
    found += [Start(f"mode{mode}", "mode", mode) for mode in range(1, design.rings)]
    return found


def start_named(name, design=DESIGN):
    for start in starts(design):
        if start.name == name:
            return start
    raise BenchError(f"no start named {name!r}")


def random_levels(number, design=DESIGN):
    """Node voltages of a random start as fractions of the supply, the same at every corner."""
    generator = np.random.default_rng([RANDOM_SEED, number])
    values = generator.uniform(0.0, 1.0, design.nodes)
    return {node: float(value) for node, value in zip(array_nodes(design), values)}


def stopped_levels(design=DESIGN):
    """Stopped pattern of the disabled array: the enable node high, then alternating."""
    levels = {}
    for ring in range(design.rings):
        enable = design.enable_stage(ring)
        for step in range(design.stages):
            levels[(enable + step) % design.stages, ring] = 1.0 if step % 2 == 0 else 0.0
    return levels


def parameters(start, design=DESIGN):
    """alterparam values that select a start in the deck."""
    values = {"array_on": 1, "ref_on": 0, "w_random": 0, "w_mode": 0, "w_stop": 0,
              "seed_mode": 1, "seed_skew": 0, "en_high": 1}
    if start.kind == "random":
        values["w_random"] = 1
        values.update({level_name(node): f"{value:.6f}"
                       for node, value in random_levels(start.number, design).items()})
    elif start.kind == "disabled":
        values.update(w_stop=1, en_high=0)
    elif start.kind == "mode":
        values.update(w_mode=1, seed_mode=start.number,
                      seed_skew=f"{modes.DIRECTIONS['ahead'] * modes.SKEW_STEPS:g}")
    else:
        raise BenchError(f"start {start.name} has an unknown kind {start.kind!r}")
    return values


def level_name(node):
    return f"r_{node[0]}_{node[1]}"


def wave_file(start):
    return f"startup_{start.name}.txt"


# Deck


def node_ic(design, node, stopped):
    """Start voltage of a node: a random level, a mode seed or the stopped pattern."""
    stage, ring = node
    phase = (f"{stage * (math.pi + math.pi / design.stages):.12f}"
             f"+{2 * math.pi / design.rings:.12f}*({ring}*seed_mode")
    if ring == modes.skew_ring(design):
        phase += "+seed_skew"
    phase += ")"
    return (f"{{array_on*supply*(w_random*{level_name(node)}+w_mode*0.5*(1-sin({phase}))"
            f"+w_stop*{stopped[node]:g})}}")


def circuit_lines(design=DESIGN, includes=()):
    """Title, supplies, the three blocks, the sampler loads and the start voltages."""
    nodes = array_nodes(design)
    array_map = {array_net(node): array_net(node) for node in nodes}
    array_map.update(EN="EN", VDD="VARRAY", VSS="0")
    ref_map = {ring_port(k): ref_net(k) for k in range(design.stages)}
    ref_map.update(EN="ENREF", VDD="VREF", VSS="0")
    stopped = stopped_levels(design)
    return [
        f"* CCRO {design.stages}x{design.rings} start-up bench, written by "
        "urban_lattice.benches.startup from the design table",
        *[f".include \"{path}\"" for path in includes],
        ".param supply={vdd}",
        ".param array_on=0 ref_on=1 w_random=0 w_mode=0 w_stop=0 seed_mode=1 seed_skew=0",
        f".param en_high=1 en_at={EN_RAMP:g} en_ramp={EN_RAMP:g}",
        ".param " + " ".join(f"{level_name(node)}=0.5" for node in nodes),
        "",
        "* array, reference ring and trip-point gate, each on its own supply",
        "VARRAY VARRAY 0 {supply*array_on}",
        "VEN EN 0 PWL(0 {supply*array_on*en_high} {en_at} {supply*array_on*en_high} "
        "{en_at+en_ramp} {supply*array_on})",
        "VREF VREF 0 {supply*ref_on}",
        "VENREF ENREF 0 {supply*ref_on}",
        "VTRIP VTRIP 0 {supply}",
        "XARRAY " + " ".join(array_map[port] for port in ports_of("ccro", design)) + " ccro",
        "XREF " + " ".join(ref_map[port] for port in ports_of("ccro_ref", design)) + " ccro_ref",
        "XTRIP TRIP TRIP VTRIP 0 ccro_inv_main",
        "",
        "* one sampler input gate on every node",
        *[modes.load_line(array_net(node), array_net(node), design) for node in nodes],
        *[modes.load_line(ref_net(k), ref_net(k), design) for k in range(design.stages)],
        "",
        "* start voltages, zero on the idle block",
        ".ic " + " ".join(f"v({array_net(node)})={node_ic(design, node, stopped)}"
                          for node in nodes),
        ".ic " + " ".join(f"v({ref_net(k)})={modes.ref_ic_expression(design, k)}"
                          for k in range(design.stages)),
        "",
        ".options " + " ".join(modes.OPTIONS),
        ".end",
        "",
    ]


def deck_text(design=DESIGN, includes=()):
    return "\n".join(circuit_lines(design, includes))


# Running one part


def probes(design):
    return [f"v({array_net(node)})" for node in array_nodes(design)]


class Part:
    """The starts of one ngspice process, run one after another."""

    def __init__(self, session, folder, design, log=print):
        self.session = session
        self.folder = Path(folder)
        self.design = design
        self.log = log
        self.supply = None
        self.level = None

    def reference(self):
        """Reference period, rerun until the ring holds its count, as the modes deck does."""
        need = modes.REF_PERIODS + 1
        run = self.session.command
        for name, value in (("array_on", 0), ("ref_on", 1)):
            run(f"alterparam {name}={value}")
        run("reset")
        stop = modes.REF_GUESS
        for attempt in range(1, modes.REF_PASSES + 1):
            step = stop / (need * modes.STEPS_PER_REF_PERIOD)
            run(f"tran {step:.12e} {stop:.12e}")
            time = self.session.vector("time")
            level = float(self.session.vector("v(trip)")[-1])
            rises = phases.edge_times(time, self.session.vector(f"v({ref_net(0)})"),
                                      level)["rise"]
            self.log(f"startup: reference pass {attempt}: {len(rises)} rises in {stop:.4g} s")
            if len(rises) >= need:
                break
            if len(rises) > 1:
                stop = rises[0] + (need - 0.5) * (rises[-1] - rises[0]) / (len(rises) - 1)
            else:
                stop *= 4
            run("reset")
        else:
            raise BenchError(f"reference ring rose {len(rises)} times in {modes.REF_PASSES} "
                             "passes")
        run(f"wrdata {self.folder / modes.REF_FILE} "
            + " ".join(f"v({ref_net(k)})" for k in range(self.design.stages))
            + " v(trip) v(vref) i(vref)")
        period = rises[modes.REF_SETTLE + 1] - rises[modes.REF_SETTLE - 1]
        run("destroy all")
        return period / 2

    def waves(self):
        time = self.session.vector("time")
        return time, {node: self.session.vector(f"v({array_net(node)})")
                      for node in array_nodes(self.design)}

    def crossings(self, level):
        time, node_waves = self.waves()
        return time, phases.crossings_from_waves(time, node_waves, level)

    def run_start(self, start, t_ref, stable=None):
        """One start, halted once a counted period; returns its counted periods run.

        With stable modes given, a start that stops early does so one halt after the lock
        rule first reads it locked into one of them. A mode start runs until its verdict
        can be read as well.
        """
        run = self.session.command
        counted = modes.PERIOD_RATIO * t_ref
        step = t_ref / modes.STEPS_PER_REF_PERIOD
        enable = 0.0
        values = parameters(start, self.design)
        if start.kind == "disabled":
            values["en_at"] = f"{DISABLED_HOLD * t_ref:.12e}"
            enable = DISABLED_HOLD * t_ref + EN_RAMP / 2
        for name, value in values.items():
            run(f"alterparam {name}={value}")
        run("reset")

        end = enable + RUN_COUNTED * counted
        stop = end * (VERDICT_STRETCH if start.kind == "mode" else 1)
        need = modes.SETTLE + modes.WINDOW + 4
        run("delete all")
        run(f"stop after {int(FIRST_HALT * counted / step)}")
        run(f"tran {step:.12e} {stop:.12e}")
        armed = False
        last = 0.0
        while True:
            time, found = self.crossings(float(self.session.vector("v(trip)")[-1]))
            now = time[-1]
            if now >= stop * (1 - 1e-9):
                break
            if not now > last:
                raise BenchError(f"start {start.name} stands still at {now:.4e} s of "
                                 f"{stop:.4e} s")
            last = now
            if start.kind == "mode" and now >= end:
                rises = sum(1 for c in found if c.node == (0, 0) and c.edge == "rise")
                if rises >= need:
                    break
            if start.stops_early and stable is not None and now > enable:
                try:
                    lock = phases.startup_lock([c for c in found if c.time <= end],
                                               self.design.stages, self.design.rings, enable,
                                               stable, phases.CONVERGED_TQ)
                except PhaseError:
                    lock = None
                if lock is not None and lock.locked:
                    if armed:
                        self.log(f"startup: {start.name} stopped after lock in mode "
                                 f"{lock.mode} from period {lock.periods:.1f}")
                        break
                    armed = True
            points = len(time)
            halt = points + int(counted * points / now) + 1
            run("delete all")
            run(f"stop after {halt}")
            run("resume")

        run("delete all")
        run(f"wrdata {self.folder / wave_file(start)} " + " ".join(probes(self.design))
            + " v(trip) v(en) v(varray) i(varray)")
        simulated = float(self.session.vector("time")[-1])
        run("destroy all")
        return simulated / counted


def run_part(folder, names, includes, stable=None, design=DESIGN, text=None):
    """Write the deck (or the given text) into folder and run the named starts in one
    ngspice session."""
    from urban_lattice.benches.ngspice import Session

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK
    deck.write_text(text if text is not None else deck_text(design, includes))
    chosen = [start_named(name, design) for name in names]
    begun = clock.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        session = Session(log)
        for line in ("set num_threads=1", "set ng_nomodcheck", "set wr_singlescale",
                     "set wr_vecnames", f"source {deck}", "option numdgt=8"):
            session.command(line)
        part = Part(session, folder, design)
        t_ref = part.reference()
        counted = {}
        for start in chosen:
            print(f"startup: {folder.name}: {start.name}", flush=True)
            counted[start.name] = part.run_start(start, t_ref, stable)
    summary = {"t_ref": t_ref, "counted": counted, "stable": sorted(stable or []),
               "seconds": clock.monotonic() - begun}
    (folder / PART_FILE).write_text(json.dumps(summary, indent=1) + "\n")
    return summary


# Judging


@dataclass(frozen=True)
class StartResult:
    start: Start
    lock: object
    enable: float
    counted: float

    @property
    def text(self):
        mode = self.lock.mode if self.lock.mode is not None else "-"
        unique = self.lock.unique if self.lock.unique is not None else "-"
        periods = f"{self.lock.periods:.2f}" if self.lock.locked else "-"
        return (f"{self.start.name} {'yes' if self.lock.locked else 'no'} {periods} {mode} "
                f"{unique} {self.counted:.1f} {self.lock.reason.replace(' ', '_')}")


def enable_time(waves, level, path, start):
    """Crossing of EN at the trip level; a start with EN high from the first instant has 0."""
    time = phases.column(waves, "time")
    enable = phases.column(waves, "v(en)")
    rises = phases.edge_times(time, enable, level)["rise"]
    if start.kind != "disabled":
        if not enable[0] > level or len(rises):
            raise BenchError(f"{path}: EN of start {start.name} is not high from the first "
                             "instant")
        return 0.0
    if enable[0] > level or len(rises) != 1:
        raise BenchError(f"{path}: EN of the disabled start rises {len(rises)} times from "
                         f"{enable[0]:.3f} V, expected once from low")
    return float(rises[0])


def check_settled(waves, enable, design, path):
    """Every node at the rail of the stopped pattern before EN starts to rise."""
    time = phases.column(waves, "time")
    index = int(np.searchsorted(time, enable - EN_RAMP)) - 1
    if index < 1:
        raise BenchError(f"{path}: no samples before EN rises")
    supply = float(phases.column(waves, "v(varray)")[index])
    worst, where = 0.0, None
    for node, high in stopped_levels(design).items():
        value = float(phases.column(waves, f"v({array_net(node)})")[index])
        distance = abs(value - high * supply)
        if distance > worst:
            worst, where = distance, node
    if worst > SETTLED_RAIL_V:
        raise BenchError(f"{path}: the disabled array is not settled when EN rises: "
                         f"{phases.name(where)} lies {worst * 1e3:.1f} mV from its stopped level")
    return worst


def read_start(path, start, design, t_ref, stable, counted_run):
    """Lock of one start, judged on its written run up to RUN_COUNTED counted periods."""
    path = Path(path)
    try:
        waves = phases.read_waveforms(path)
        level = modes.trip_level(waves, path)
        time = phases.column(waves, "time")
        node_waves = {node: phases.column(waves, f"v({array_net(node)})")
                      for node in array_nodes(design)}
        found = phases.crossings_from_waves(time, node_waves, level)
        enable = enable_time(waves, level, path, start)
        if start.kind == "disabled":
            check_settled(waves, enable, design, path)
        end = enable + RUN_COUNTED * modes.PERIOD_RATIO * t_ref
        lock = phases.startup_lock([c for c in found if c.time <= end], design.stages,
                                   design.rings, enable, stable, phases.CONVERGED_TQ)
    except PhaseError as error:
        raise BenchError(f"{path}: {error}") from None
    return StartResult(start, lock, enable, counted_run)


def verdict(path, design, mode):
    """The modes bench's verdict on a mode, from the start seeded as its seed is."""
    run = modes.read_run(path, design, f"mode{mode}")
    try:
        return phases.stability(run.crossings, design.stages, design.rings, mode, modes.SETTLE,
                                modes.WINDOW, modes.FACTOR, modes.SPAN)
    except PhaseError as error:
        raise BenchError(f"{path}: {error}") from None


def worst_lock(results):
    """Most periods to lock over the locked starts, or None when none locked."""
    locked = [result.lock.periods for result in results if result.lock.locked]
    return max(locked) if locked else None


def histogram(results):
    """Locked starts in each bin of one period of lock time."""
    counts = {}
    for result in results:
        if result.lock.locked:
            low = math.floor(result.lock.periods)
            counts[low] = counts.get(low, 0) + 1
    return dict(sorted(counts.items()))


def figure_lines(results, stabilities, counted_total):
    lines = []
    worst = worst_lock(results)
    if worst is not None:
        lines.append(f"periods_max = {worst:.2f}")
    lines.append(f"unlocked_starts = {sum(1 for result in results if not result.lock.locked)}")
    reached = [result.lock.unique for result in results if result.lock.unique is not None]
    if reached:
        lines.append(f"unique_phases_min = {min(reached)}")
    lines.append(f"counted_periods = {counted_total:.1f}")
    for mode, stability in sorted(stabilities.items()):
        lines.append(f"mode{mode}_verdict = {modes.VERDICTS.index(stability.verdict)}")
    for result in results:
        name = result.start.name
        lines.append(f"{name}_locked = {int(result.lock.locked)}")
        lines.append(f"{name}_mode = {result.lock.mode or 0}")
        if result.lock.locked:
            lines.append(f"{name}_lock_periods = {result.lock.periods:.2f}")
    return lines


def table_lines(results, corner):
    return [f"# starts at {corner}, written by urban_lattice.benches.startup; lock periods "
            "from the crossing of EN in periods of the final frequency",
            "# start locked lock_periods mode unique_phases counted_periods reason",
            *[result.text for result in results]]


def histogram_lines(results, corner):
    return [f"# lock periods of the locked starts at {corner}, written by "
            "urban_lattice.benches.startup",
            "# bin_low bin_high starts",
            *[f"{low} {low + 1} {count}" for low, count in histogram(results).items()]]


# One corner


def split(names, most=PART_STARTS):
    """Names in the fewest parts of at most most, as even as they go."""
    count = max(1, math.ceil(len(names) / most))
    return [names[index::count] for index in range(count)]


def run_parts(folder, groups, includes, stable, prefix):
    """Each group of starts in its own ngspice process, side by side."""
    processes = []
    for index, names in enumerate(groups, start=1):
        part = Path(folder) / f"{prefix}{index}"
        command = [sys.executable, "-m", "urban_lattice.benches.startup", "part",
                   "--folder", str(part), "--starts", ",".join(names),
                   "--stable", ",".join(str(mode) for mode in sorted(stable))
                   if stable is not None else "none"]
        for path in includes:
            command += ["--include", str(path)]
        part.mkdir(parents=True, exist_ok=True)
        log = open(part / "part.log", "w")
        processes.append((part, log, subprocess.Popen(command, stdout=log,
                                                       stderr=subprocess.STDOUT)))
        print(f"startup: part {part.name} runs {', '.join(names)}", flush=True)
    failed = []
    for part, log, process in processes:
        process.wait()
        log.close()
        if process.returncode != 0:
            failed.append(f"{part / 'part.log'}")
    if failed:
        raise BenchError(f"start-up parts failed, see {', '.join(failed)}")
    return {part.name: json.loads((part / PART_FILE).read_text()) for part, _, _ in processes}


def run_corner(folder, includes, design=DESIGN, only=None, stable=None):
    """Every start of one corner, in two steps.

    The mode starts run first and in full, and give each mode's verdict by the modes
    bench's rule. The other starts then run with those stable modes, so that each may stop
    once it has locked into one of them.
    """
    folder = Path(folder)
    chosen = starts(design) if only is None else [start_named(name, design) for name in only]
    seeded = [start.name for start in chosen if start.kind == "mode"]
    others = [start.name for start in chosen if start.kind != "mode"]
    summaries = {}
    stabilities = {}
    if stable is None:
        if len(seeded) != design.rings - 1:
            raise BenchError("the stable modes come from every mode start; give them or run all")
        summaries.update(run_parts(folder, split(seeded), includes, None, "modes"))
        for name in seeded:
            part = next(key for key, value in summaries.items() if name in value["counted"])
            mode = start_named(name, design).number
            stabilities[mode] = verdict(folder / part / wave_file(start_named(name, design)),
                                        design, mode)
            print(f"startup: mode {mode} {stabilities[mode].verdict}, "
                  f"{stabilities[mode].reason}", flush=True)
        stable = {mode for mode, found in stabilities.items() if found.verdict == "stable"}
    elif seeded:
        summaries.update(run_parts(folder, split(seeded), includes, stable, "modes"))
    if others:
        summaries.update(run_parts(folder, split(others), includes, stable, "part"))
    return judge_corner(folder, summaries, design, stable, stabilities, chosen)


def judge_corner(folder, summaries, design, stable, stabilities, chosen):
    results = []
    for start in chosen:
        part = next((key for key, value in summaries.items() if start.name in value["counted"]),
                    None)
        if part is None:
            raise BenchError(f"no part ran start {start.name}")
        summary = summaries[part]
        results.append(read_start(Path(folder) / part / wave_file(start), start, design,
                                  summary["t_ref"], stable, summary["counted"][start.name]))
    total = sum(sum(summary["counted"].values()) for summary in summaries.values())
    return results, stabilities, total


def report(folder, corner, results, stabilities, total):
    folder = Path(folder)
    (folder / STARTS_FILE).write_text("\n".join(table_lines(results, corner)) + "\n")
    (folder / HISTOGRAM).write_text("\n".join(histogram_lines(results, corner)) + "\n")
    print("\n".join(figure_lines(results, stabilities, total)), flush=True)


def local_includes(folder, corner, temp, vdd, netlists):
    """The modes bench's local header, models and cells, written into folder as one file."""
    header = Path(folder) / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(modes.local_header(DESIGN, corner, temp, vdd, netlists)) + "\n")
    return [header.resolve()]


def signoff_includes():
    """signoff's header and array netlist, the sign-off netlist of the reference ring and
    the trip-point gate's schematic, which signoff does not hand a command bench."""
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise BenchError(f"{key} does not name a file")
        paths.append(Path(value).resolve())
    for path in (Path("build/pex/ccro_ref.spice"), Path("build/netlists/ccro_inv_main.spice")):
        if not path.is_file():
            raise BenchError(f"netlist {path} is missing; run make build")
        paths.append(path.resolve())
    return paths


def read_table(path):
    """Rows of a corner's starts table: name, locked, lock periods, mode, unique phases."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7 or fields[1] not in ("yes", "no"):
            raise BenchError(f"{path} line {number} is not a start row: {line[:60]!r}")
        try:
            periods = float(fields[2]) if fields[1] == "yes" else None
            counted = float(fields[5])
        except ValueError:
            raise BenchError(f"{path} line {number} holds a number that does not read") from None
        rows.append((fields[0], fields[1] == "yes", periods, fields[3], fields[4], counted))
    if not rows:
        raise BenchError(f"{path} holds no start")
    return rows


def corner_table_lines(folders, runs):
    """Lock period and mode of every start at every corner, and the histogram over them."""
    tables = {Path(folder).name: read_table(Path(folder) / STARTS_FILE) for folder in folders}
    names = [row[0] for row in next(iter(tables.values()))]
    lines = [f"# written by python -m urban_lattice.benches.startup table from {runs}",
             "# lock period from the crossing of EN in periods of the final frequency, then "
             "the mode reached; - for a start that did not lock",
             "# start " + " ".join(tables)]
    for index, name in enumerate(names):
        cells = []
        for rows in tables.values():
            row = rows[index]
            if row[0] != name:
                raise BenchError(f"the corner tables list their starts in different orders")
            cells.append(f"{row[2]:.2f}/m{row[3]}" if row[1] else f"-/m{row[3]}")
        lines.append(f"{name} " + " ".join(cells))
    lines.append("# corner periods_max unlocked_starts counted_periods")
    for corner, rows in tables.items():
        locked = [row[2] for row in rows if row[1]]
        lines.append(f"{corner} {max(locked) if locked else '-'} "
                     f"{sum(1 for row in rows if not row[1])} {sum(row[5] for row in rows):.1f}")
    counts = {}
    for rows in tables.values():
        for row in rows:
            if row[1]:
                counts[math.floor(row[2])] = counts.get(math.floor(row[2]), 0) + 1
    lines.append("# histogram of lock periods over every locked start: bin_low bin_high starts")
    lines += [f"{low} {low + 1} {count}" for low, count in sorted(counts.items())]
    return lines


def stable_argument(text):
    if text == "none":
        return None
    try:
        return {int(word) for word in text.split(",") if word}
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of modes") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.benches.startup",
                                     description="Start-up bench of the CCRO array")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("signoff", help="every start at signoff's corner, in $SIGNOFF_DIR")
    part = commands.add_parser("part", help="some starts in one ngspice process")
    part.add_argument("--folder", required=True, type=Path)
    part.add_argument("--starts", required=True)
    part.add_argument("--include", action="append", default=[])
    part.add_argument("--stable", type=stable_argument, default=None)
    local = commands.add_parser("run", help="the bench outside signoff")
    local.add_argument("--corner", default="tt", choices=("tt", "ss", "ff", "sf", "fs"))
    local.add_argument("--temp", type=float, default=27.0)
    local.add_argument("--vdd", type=float, default=DESIGN.vdd)
    local.add_argument("--netlists", required=True)
    local.add_argument("--folder", required=True, type=Path)
    local.add_argument("--only", help="comma-separated start names")
    local.add_argument("--stable", type=stable_argument,
                       help="stable modes, in place of the mode starts' verdicts")
    table = commands.add_parser("table", help="every start at every corner of finished runs")
    table.add_argument("folders", nargs="+", type=Path, help="corner folders with starts.txt")
    table.add_argument("--runs", required=True, help="the run that made the folders")
    table.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    design = DESIGN

    try:
        if args.command == "table":
            args.out.write_text("\n".join(corner_table_lines(args.folders, args.runs)) + "\n")
            print(f"startup: wrote {args.out}")
        elif args.command == "part":
            run_part(args.folder, args.starts.split(","), args.include, args.stable, design)
        elif args.command == "signoff":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BenchError("SIGNOFF_DIR is not set")
            found = run_corner(folder, signoff_includes(), design)
            report(folder, os.environ.get("SIGNOFF_CORNER", "unnamed corner"), *found)
        else:
            args.folder.mkdir(parents=True, exist_ok=True)
            includes = local_includes(args.folder, args.corner, args.temp, args.vdd,
                                      args.netlists)
            only = args.only.split(",") if args.only else None
            found = run_corner(args.folder, includes, design, only, args.stable)
            report(args.folder, f"{args.corner}, {args.temp:g} C, {args.vdd:g} V", *found)
    except (RuntimeError, PhaseError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
