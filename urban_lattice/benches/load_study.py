# Node-load study of the extracted array

import argparse
import math
import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

from urban_lattice import phases
from urban_lattice.benches import modes
from urban_lattice.checks.loads import (LoadError, Subckt, base_net, element_value,
                                        logical_lines, node_loads)
from urban_lattice.design import DESIGN
from urban_lattice.phases import PhaseError

GROUND = "VSS"

# Spreads in F, coupling fractions and the seeded modes of the study
SPREADS = (0.05e-15, 0.1e-15, 0.15e-15, 0.2e-15, 0.3e-15, 0.5e-15)
FRACTIONS = (0.02, 0.03, 0.04, 0.05, 0.1, 0.2, 0.3, 0.5, 1.0, 1.25, 1.5, 2.0)
MODES = (3, 4, 5)

# Node that takes the whole spread in the single-node cases, the port-load study's loaded node
SINGLE_NODE = (2, 3)

# Limit rule: largest rise of the step deviation over the equal-load netlist's, in tq
STEP_MARGIN = 0.1

# Simulator settings of the modes bench on the extracted array at tt. Its largest step is
# T_ref / 85, which is 12.3 ps for the extracted reference ring's td_ref of 104.6 ps.
@dataclass(frozen=True)
class Corner:
    """Process, temperature and supply of the study, and its periods over tt's."""

    process: str
    temp: int
    vdd: float
    period_scale: float


# Corners the study runs at; the second is where mode 2 holds on the extracted array
CORNERS = {"tt": Corner("tt", 27, 1.80, 1.0), "sf_m40C_1v62": Corner("sf", -40, 1.62, 1.6)}
CORNER = CORNERS["tt"]
MAX_STEP = 12.3e-12

# Run length in periods of a guess a little above each mode's period as extracted. A run
# must hold LEAST_PERIODS full periods of node (0, 0), and its figures come from the last
# LAST of them. The planning table read the last full period that ends by PLANNING_STOP.
PERIOD_GUESS = {2: 2.60e-9, 3: 1.77e-9, 4: 1.21e-9, 5: 0.92e-9}
RUN_PERIODS = 40
LEAST_PERIODS = 36
LAST = 5
PLANNING_STOP = 30e-9

# Most ngspice processes at once
MAX_JOBS = 5

DECK = "study.sp"
ARRAY_FILE = "ccro.spice"
TRIP_FILE = "ccro_inv_main.spice"
WAVES = "waves.txt"
WALL_FILE = "ngspice_seconds.txt"

SOURCE = ("the extracted netlist of the first full layout, commit 7fc9939, "
          "signoff extract signoff/ccro_rc.toml ccro")


def node(k, j):
    return f"P_{k}_{j}"


# Netlist


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farads: float


@dataclass
class Netlist:
    """One extracted subcircuit: its capacitors apart, every other statement kept as read."""

    name: str
    ports: tuple
    body: list
    capacitors: list
    nodes: tuple


def read_netlist(path, cell="ccro", design=DESIGN):
    """The cell's subcircuit, checked to hold every node of the array as a port."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"no netlist at {path}")

    # Split the cell into capacitors and the rest
    found = None
    inside = False
    for number, line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            if inside:
                found = Netlist(cell, tuple(f for f in fields[2:] if "=" not in f), [], [], ())
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
        elif keyword[0] == "c":
            farads = element_value(path, number, line, "capacitor")
            found.capacitors.append(Capacitor(fields[0], fields[1], fields[2], farads))
        else:
            found.body.append(line)
    if found is None:
        raise LoadError(f"no subckt {cell} in {path}")
    if inside:
        raise LoadError(f"{path} ends inside subckt {cell}")

    # Check the nodes and the ground
    names = tuple(node(k, j) for k in range(design.stages) for j in range(design.rings))
    missing = [name for name in names if name not in found.ports]
    if missing:
        raise LoadError(f"{path}: node{'s' if len(missing) > 1 else ''} {', '.join(missing)} "
                        f"missing from the ports of {cell}")
    if GROUND not in found.ports:
        raise LoadError(f"{path}: {cell} has no {GROUND} port")
    found.nodes = names
    loads(found.capacitors, names)
    return found


@dataclass
class Load:
    """Wiring capacitance of one node in F, and the part of it to other ring nodes."""

    total: float = 0.0
    coupling: float = 0.0
    count: int = 0


def loads(capacitors, nodes):
    """Load of every node in F, summed as the node load check sums it."""
    subckt = Subckt("derived", list(nodes), [(0, c.a, c.b, c.farads) for c in capacitors])
    pattern = "^(" + "|".join(re.escape(name) for name in nodes) + ")$"
    return {load.node: Load(load.total * 1e-15, load.coupling * 1e-15, load.count)
            for load in node_loads(subckt, pattern)}


def ring_to_ring(capacitor, nodes):
    net_a, net_b = base_net(capacitor.a), base_net(capacitor.b)
    return net_a != net_b and net_a in nodes and net_b in nodes


def derive(netlist, fraction=0.0, equalize=True, extra=None):
    """Capacitors of a derived netlist.

    Every ring-to-ring capacitor keeps the fraction of its value between its two nodes and
    puts the rest from each of its ends to ground, which keeps every node's total. A fraction
    above 1 multiplies the coupling and moves nothing, so the totals grow. With equalize, each
    node gets a grounded capacitor at its port up to the largest node's total. extra adds more
    grounded capacitance to the named nodes (F).
    """
    if not fraction >= 0.0:
        raise LoadError(f"coupling fraction {fraction!r} is below 0")
    extra = dict(extra or {})
    unknown = [name for name in extra if name not in netlist.nodes]
    if unknown:
        raise LoadError(f"extra load on {', '.join(unknown)}, which are not nodes")
    nodes = set(netlist.nodes)

    # Move the ring-to-ring part to ground
    capacitors = []
    for capacitor in netlist.capacitors:
        if not ring_to_ring(capacitor, nodes):
            capacitors.append(capacitor)
            continue
        if fraction > 0:
            capacitors.append(Capacitor(capacitor.name, capacitor.a, capacitor.b,
                                        capacitor.farads * fraction))
        if fraction < 1:
            rest = capacitor.farads * (1 - fraction)
            capacitors += [Capacitor(f"{capacitor.name}_a", capacitor.a, GROUND, rest),
                           Capacitor(f"{capacitor.name}_b", capacitor.b, GROUND, rest)]

    # Top up and add the extra load
    added = dict.fromkeys(netlist.nodes, 0.0)
    if equalize:
        totals = {name: load.total for name, load in loads(capacitors, netlist.nodes).items()}
        target = max(totals.values())
        added = {name: target - total for name, total in totals.items()}
    for name, farads in extra.items():
        added[name] += farads
    capacitors += [Capacitor(f"Cload_{name}", name, GROUND, farads)
                   for name, farads in added.items() if farads > 0]
    return capacitors


def netlist_text(netlist, capacitors, title):
    """SPICE text of the subcircuit with the given capacitors in place of its own."""
    names = [capacitor.name for capacitor in capacitors]
    if len(set(names)) != len(names):
        raise LoadError("derived netlist names a capacitor twice")
    lines = [f"* {title}", f".subckt {netlist.name} {' '.join(netlist.ports)}", *netlist.body]
    lines += [f"{c.name} {c.a} {c.b} {c.farads:.12g}" for c in capacitors]
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def spread_pattern(netlist, spread):
    """Extra load that scales the input's own pattern of node totals to the spread."""
    totals = {name: load.total for name, load in loads(netlist.capacitors, netlist.nodes).items()}
    low, high = min(totals.values()), max(totals.values())
    if not high > low:
        raise LoadError("every node of the input has the same total, so it has no pattern")
    return {name: spread * (total - low) / (high - low) for name, total in totals.items()}


def spread_of(found):
    totals = [load.total for load in found.values()]
    return max(totals) - min(totals)


def coupling_of(found):
    return max(load.coupling for load in found.values())


# Cases


@dataclass(frozen=True)
class Case:
    """One derived netlist: its group, its spread (F) or fraction, and how it is made."""

    name: str
    group: str
    value: float
    fraction: float
    equalize: bool
    extra: tuple = ()


GROUPS = {
    "extracted": "as extracted",
    "moved": "every ring-to-ring capacitor moved to ground at both ends",
    "equal": "moved, and every node topped up to the largest node's total",
    "spread": "equal, plus the input's own pattern of node totals scaled to the spread",
    "single": f"equal, plus the spread on {node(*SINGLE_NODE)} alone",
    "coupling": "equal, with the fraction of every ring-to-ring capacitor back between its nodes",
}


def femto(farads):
    return f"{farads * 1e15:g}f"


def cases(netlist, spreads=SPREADS, fractions=FRACTIONS, single=node(*SINGLE_NODE)):
    """The planning table's three netlists, then every spread and coupling case."""
    yield Case("extracted", "extracted", 0.0, 1.0, False)
    yield Case("moved", "moved", 0.0, 0.0, False)
    yield Case("equal", "equal", 0.0, 0.0, True)
    for spread in spreads:
        pattern = spread_pattern(netlist, spread)
        yield Case(f"spread_{femto(spread)}", "spread", spread, 0.0, True, tuple(pattern.items()))
    for spread in spreads:
        yield Case(f"single_{femto(spread)}", "single", spread, 0.0, True, ((single, spread),))
    for fraction in fractions:
        yield Case(f"coupling_{fraction:g}", "coupling", fraction, fraction, True)


def case_capacitors(netlist, case):
    return derive(netlist, case.fraction, case.equalize, dict(case.extra))


# Deck


def seed_voltages(design, mode, vdd):
    """Seeds of the modes bench: the middle ring a tenth of a mode step ahead."""
    skew = modes.DIRECTIONS["ahead"] * modes.SKEW_STEPS
    return {node(k, j): modes.seed_voltage(vdd, modes.node_phase(design, k, j, mode, skew))
            for k in range(design.stages) for j in range(design.rings)}


def period_guess(mode, corner=CORNER):
    if mode not in PERIOD_GUESS:
        raise LoadError(f"no period guess for mode {mode}, only for "
                        f"{', '.join(str(known) for known in PERIOD_GUESS)}")
    return PERIOD_GUESS[mode] * corner.period_scale


def run_stop(mode, periods=RUN_PERIODS, corner=CORNER):
    return periods * period_guess(mode, corner)


def deck_text(netlist, design, mode, title, library, max_step=MAX_STEP, periods=RUN_PERIODS,
              corner=CORNER):
    """Transient deck of the derived array in one mode, netlists beside it."""
    supplies = {"EN": "EN", "VDD": "VARRAY", "VSS": "0"}
    unknown = [port for port in netlist.ports if port not in netlist.nodes and port not in supplies]
    if unknown:
        raise LoadError(f"{netlist.name} has ports {', '.join(unknown)} that the deck cannot wire")
    array = " ".join(supplies.get(port, port) for port in netlist.ports)
    seeds = seed_voltages(design, mode, design.vdd)
    stop = run_stop(mode, periods, corner)
    probes = " ".join(f"v({name})" for name in netlist.nodes)
    lines = [
        f"* {title}",
        f".lib \"{library}\" {corner.process}",
        f".temp {corner.temp}",
        f".include {ARRAY_FILE}",
        f".include {TRIP_FILE}",
        "",
        "* array and trip-point gate, each on its own supply",
        f"VARRAY VARRAY 0 {design.vdd:g}",
        f"VEN EN 0 {design.vdd:g}",
        f"VTRIP VTRIP 0 {design.vdd:g}",
        f"XARRAY {array} {netlist.name}",
        "XTRIP TRIP TRIP VTRIP 0 ccro_inv_main",
        "",
        "* one sampler input gate on every node",
        *[modes.load_line(name, name, design) for name in netlist.nodes],
        "",
        "* seeds",
        ".ic " + " ".join(f"v({name})={seeds[name]:.6f}" for name in netlist.nodes),
        "",
        ".options " + " ".join(modes.OPTIONS),
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}",
        f"wrdata {WAVES} {probes} v(trip)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trip_netlist(design):
    from urban_lattice.netlist import netlist_text as cell_text

    return cell_text("ccro_inv_main", design)


def write_run(folder, netlist, case, mode, design, trip, library, periods=RUN_PERIODS,
              corner=CORNER):
    """Write one run folder; returns True when it already holds a finished run of it."""
    folder = Path(folder)
    capacitors = case_capacitors(netlist, case)
    files = {
        ARRAY_FILE: netlist_text(netlist, capacitors,
                                 f"{netlist.name}, load study case {case.name}: {GROUPS[case.group]}"),
        TRIP_FILE: trip,
        DECK: deck_text(netlist, design, mode,
                        f"CCRO {design.stages}x{design.rings} node-load study, case {case.name}, "
                        f"mode {mode}", library, periods=periods, corner=corner),
        ".spiceinit": "set num_threads=1\nset ng_nomodcheck\n",
    }
    if (folder / WALL_FILE).is_file() and (folder / WAVES).is_file() and all(
            (folder / name).is_file() and (folder / name).read_text() == text
            for name, text in files.items()):
        return True
    folder.mkdir(parents=True, exist_ok=True)
    for name in (WALL_FILE, WAVES):
        (folder / name).unlink(missing_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return False


# Runs


def run_name(case, mode):
    return f"{case.name}_m{mode}"


def run_all(jobs, folder, netlist, design, trip, library, max_jobs=MAX_JOBS,
            periods=RUN_PERIODS, corner=CORNER):
    """Run every (case, mode), at most max_jobs ngspice processes at once, longest first."""
    folder = Path(folder)
    pending = []
    for case, mode in sorted(jobs, key=lambda job: -run_stop(job[1], periods, corner)):
        target = folder / run_name(case, mode)
        if write_run(target, netlist, case, mode, design, trip, library, periods, corner):
            print(f"load_study: {run_name(case, mode)} holds a finished run", flush=True)
        else:
            pending.append(target)
    total, done, running = len(pending), 0, []
    try:
        while pending or running:
            while pending and len(running) < max_jobs:
                target = pending.pop(0)
                log = open(target / "ngspice.log", "w")
                try:
                    process = subprocess.Popen(["ngspice", "-b", DECK], cwd=target, stdout=log,
                                               stderr=subprocess.STDOUT)
                except FileNotFoundError:
                    raise LoadError("ngspice is not on PATH") from None
                running.append((target, process, log, clock.monotonic()))
                print(f"load_study: start {target.name}", flush=True)
            for entry in list(running):
                target, process, log, began = entry
                if process.poll() is None:
                    continue
                log.close()
                running.remove(entry)
                if process.returncode != 0:
                    raise LoadError(f"ngspice failed on {target.name}, see "
                                    f"{target / 'ngspice.log'}")
                wall = clock.monotonic() - began
                (target / WALL_FILE).write_text(f"{wall:.1f}\n")
                done += 1
                print(f"load_study: done {target.name} in {wall:.0f} s ({done} of {total})",
                      flush=True)
            clock.sleep(1.0)
    finally:
        # Stop the runs still going when one failed or the study was interrupted
        for target, process, log, _ in running:
            process.terminate()
            process.wait()
            log.close()


# Figures


@dataclass(frozen=True)
class Figures:
    """Figures of one run: over its last periods, and in the planning table's window.

    reason names why the run has no figures, and then the figures are None."""

    mode: int
    periods: int = 0
    read: tuple = ()
    unique: int = 0
    step_dev: float = math.nan
    frequency: float = math.nan
    planning_unique: int = 0
    planning_step_dev: float = math.nan
    planning_frequency: float = math.nan
    seconds: float = math.nan
    reason: str = None


def measure_run(folder, mode, design=DESIGN, last=LAST, least=LEAST_PERIODS,
                planning_stop=PLANNING_STOP):
    """Figures of one finished run folder."""
    folder = Path(folder)
    try:
        seconds = float((folder / WALL_FILE).read_text())
    except (OSError, ValueError):
        seconds = math.nan
    try:
        waves = phases.read_waveforms(folder / WAVES)
        level = modes.trip_level(waves, folder / WAVES)
        time = phases.column(waves, "time")
        traces = {(k, j): phases.column(waves, f"v({node(k, j)})")
                  for k in range(design.stages) for j in range(design.rings)}
        nodes = phases.by_node(phases.crossings_from_waves(time, traces, level),
                               design.stages, design.rings)
        starts = phases.reference_starts(nodes)
        periods = len(starts) - 1
        if periods < least:
            return Figures(mode, periods, seconds=seconds,
                           reason=f"{periods} full periods of node (0, 0), the study needs {least}")
        windows = [phases.measure_window(nodes, design.stages, design.rings, begin, end)
                   for begin, end in zip(starts[-last - 1:-1], starts[-last:])]
        early = [index for index in range(periods) if starts[index + 1] <= planning_stop]
        if not early:
            raise LoadError(f"{folder}: no full period ends by {planning_stop * 1e9:g} ns")
        planning = phases.measure_window(nodes, design.stages, design.rings,
                                         starts[early[-1]], starts[early[-1] + 1])
    except (PhaseError, modes.BenchError) as error:
        return Figures(mode, seconds=seconds, reason=str(error))
    return Figures(mode, periods, tuple(window.mode for window in windows),
                   min(window.unique for window in windows),
                   max(window.step_dev for window in windows), windows[-1].frequency,
                   planning.unique, planning.step_dev, planning.frequency, seconds)


def failure(found, base, design=DESIGN, margin=STEP_MARGIN):
    """Why one mode's figures break the limit rule against the equal-load netlist's, or None."""
    mode = found.mode
    if found.reason:
        return f"mode {mode} unmeasured"
    if any(read != mode for read in found.read):
        return f"mode {mode} reads {'/'.join(str(read) for read in found.read)}"
    if found.unique != design.phases:
        return f"mode {mode} has {found.unique} phases"
    if found.step_dev > base.step_dev + margin + phases.EPS:
        return (f"mode {mode} step deviation {found.step_dev:.3f} tq, over "
                f"{base.step_dev:.3f} + {margin:g}")
    return None


def verdict(figures, base, design=DESIGN, margin=STEP_MARGIN):
    """(passes, reasons) of one case's figures by mode against the equal-load netlist's."""
    reasons = [failure(found, base[mode], design, margin) for mode, found in sorted(figures.items())]
    reasons = [reason for reason in reasons if reason]
    return not reasons, "; ".join(reasons) or "-"


def pick_limit(verdicts):
    """Largest value at or below which every tried value passes, 0 when the least fails.

    verdicts are (value, passes) in any order; returns the limit and whether every tried
    value passed, in which case the true limit lies at or above it."""
    ordered = sorted(verdicts, key=lambda item: item[0])
    values = [value for value, _ in ordered]
    if len(set(values)) != len(values):
        raise LoadError(f"a value is tried twice in {values}")
    limit = 0.0
    for value, passed in ordered:
        if not passed:
            return limit, False
        limit = value
    return limit, True


# Report


COLUMNS = ("case value spread_ff coupling_ff mode periods mode_read unique step_dev_tq freq_mhz "
           "unique_30ns step_dev_30ns_tq freq_30ns_mhz ngspice_s pass")


def case_loads(netlist, case):
    return loads(case_capacitors(netlist, case), netlist.nodes)


def result_lines(netlist, selected, figures, design, command, mode_list, periods=RUN_PERIODS,
                 source=SOURCE, corner=CORNER):
    """The header, one line per case and mode, and the chosen limits."""
    found = loads(netlist.capacitors, netlist.nodes)
    least = min(found, key=lambda name: found[name].total)
    most = max(found, key=lambda name: found[name].total)
    coupled = max(found, key=lambda name: found[name].coupling)
    coupling = found[coupled].coupling
    lines = [
        f"# written by {command}",
        f"# NETLIST is {source}; FOLDER holds one ngspice run folder per case and mode",
        f"# {design.stages}x{design.rings} array, {corner.process}, {corner.temp} C, {design.vdd:g} V, every "
        f"resistor kept, sampler gate {design.sampler_n.w:g}/{design.sampler_n.l:g} on every "
        "port, crossings at the trip point of ccro_inv_main read by urban_lattice.phases, "
        f"seeds of the modes bench (ring {modes.skew_ring(design)} a tenth of a mode step "
        f"ahead), .options {' '.join(modes.OPTIONS)}, largest step {MAX_STEP * 1e12:g} ps, "
        f"one thread a run",
        f"# run length {periods} periods of " + ", ".join(
            f"{period_guess(mode, corner) * 1e9:.3g} ns in mode {mode}" for mode in mode_list)
        + f"; figures over the last {LAST} full periods of node (0, 0) (fewest phases, largest "
        "step deviation, frequency of the last); *_30ns over the last full period that ends "
        f"by {PLANNING_STOP * 1e9:g} ns, as the planning table",
        f"# input node totals {found[least].total * 1e15:.3f} fF ({least}) to "
        f"{found[most].total * 1e15:.3f} fF ({most}); largest ring-to-ring part "
        f"{coupling * 1e15:.3f} fF ({coupled})",
        "# cases: " + "; ".join(f"{group} {text}" for group, text in GROUPS.items()),
        "# value is the spread in fF of a spread or single case and the fraction of a coupling "
        "case; spread_ff and coupling_ff are read back from each case's netlist: the spread of "
        "the node totals, and the largest ring-to-ring part of a node",
        f"# pass: 70 phases and the seeded mode in each of the last periods, and a step "
        f"deviation at most {STEP_MARGIN:g} tq over the equal-load netlist's in the same mode; "
        "a case passes when every mode does",
        "# " + COLUMNS,
    ]

    # One line per case and mode
    base = {mode: figures["equal", mode] for mode in mode_list}
    verdicts = {}
    for case in selected:
        read = case_loads(netlist, case)
        by_mode = {mode: figures[case.name, mode] for mode in mode_list}
        passed, reason = verdict(by_mode, base, design)
        verdicts[case.name] = (passed, reason)
        value = case.value * 1e15 if case.group in ("spread", "single") else case.value
        for mode, result in by_mode.items():
            if result.reason:
                lines.append(f"# {case.name} mode {mode} unmeasured: {result.reason}")
            lines.append(
                f"{case.name} {value:g} {spread_of(read) * 1e15:.3f} {coupling_of(read) * 1e15:.3f} "
                f"{mode} {result.periods} "
                f"{'/'.join(str(found) for found in result.read) or '-'} {result.unique} "
                f"{result.step_dev:.3f} {result.frequency / 1e6:.1f} {result.planning_unique} "
                f"{result.planning_step_dev:.3f} {result.planning_frequency / 1e6:.1f} "
                f"{result.seconds:.0f} {'no' if failure(result, base[mode], design) else 'yes'}")
        if not passed:
            lines.append(f"# {case.name} fails: {reason}")

    # Pick the limits
    lines += limit_lines(selected, verdicts, coupling)
    return lines


def limit_lines(selected, verdicts, coupling):
    lines = []
    spreads = {}
    for group in ("spread", "single"):
        tried = [(case.value, verdicts[case.name][0]) for case in selected if case.group == group]
        if tried:
            spreads[group] = pick_limit(tried)
            limit, clear = spreads[group]
            lines.append(f"# spread limit of the {group} pattern: "
                         f"{'at least ' if clear else ''}{limit * 1e15:g} fF")
    if spreads:
        group = min(spreads, key=lambda name: (spreads[name][0], name))
        limit, clear = spreads[group]
        lines.append(f"# spread limit: {'at least ' if clear else ''}{limit * 1e15:g} fF, set by "
                     f"the {group} pattern")
    tried = [(case.value, verdicts[case.name][0]) for case in selected if case.group == "coupling"]
    if tried:
        limit, clear = pick_limit(tried)
        lines.append(f"# coupling limit: fraction {'at least ' if clear else ''}{limit:g}, "
                     f"{limit * coupling * 1e15:.3f} fF on the most coupled node "
                     f"({limit:g} x {coupling * 1e15:.3f} fF)")
    return lines


def shown_command(argv, root):
    """The command line with the input netlist and any path outside the project named."""
    words, hidden = [], {"--netlist": "NETLIST", "--folder": "FOLDER"}
    previous = None
    for word in argv:
        if previous in hidden:
            path = Path(word).resolve()
            inside = path.is_relative_to(root) and previous != "--netlist"
            word = str(path.relative_to(root)) if inside else hidden[previous]
        words.append(word)
        previous = word
    return " ".join(["python -m urban_lattice.benches.load_study", *words])


# Command line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.benches.load_study",
                                     description="Tolerable node-load spread and ring-to-ring "
                                                 "coupling of the extracted CCRO array")
    parser.add_argument("--netlist", required=True,
                        help="extracted flat netlist of the array (subckt ccro, every resistor)")
    parser.add_argument("--cell", default="ccro")
    parser.add_argument("--folder", default="build/load_study",
                        help="run folders, one per case and mode")
    parser.add_argument("--result", type=Path, help="result text file")
    parser.add_argument("--cases", nargs="+", help="case names (default every case)")
    parser.add_argument("--modes", type=int, nargs="+", default=list(MODES),
                        choices=sorted(PERIOD_GUESS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help="ngspice processes at once")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the runs already in the run folders")
    parser.add_argument("--periods", type=int, default=RUN_PERIODS,
                        help=f"run length in periods of each mode's guess (default {RUN_PERIODS}); "
                             "a heavier array needs more to hold the periods that are measured")
    parser.add_argument("--source", default=SOURCE,
                        help="what the netlist is, for the result's header")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="process, temperature and supply (default tt)")
    args = parser.parse_args(argv)
    corner = CORNERS[args.corner]
    design = DESIGN.with_(vdd=corner.vdd)
    root = Path(__file__).resolve().parents[2]
    command = shown_command(argv if argv is not None else sys.argv[1:], root)

    try:
        netlist = read_netlist(args.netlist, args.cell, design)
        print(f"load_study: {netlist.name}, {len(netlist.capacitors)} capacitors, "
              f"{len(netlist.nodes)} nodes", flush=True)
        selected = list(cases(netlist))
        if args.cases:
            unknown = set(args.cases) - {case.name for case in selected}
            if unknown:
                parser.error(f"unknown cases {', '.join(sorted(unknown))}")
            selected = [case for case in selected if case.name in args.cases or case.name == "equal"]

        # Run and measure
        began = clock.monotonic()
        folder = Path(args.folder)
        jobs = [(case, mode) for case in selected for mode in args.modes]
        if not args.measure_only:
            run_all(jobs, folder, netlist, design, trip_netlist(design),
                    modes.model_library(), args.jobs, periods=args.periods, corner=corner)
        figures = {}
        for case, mode in jobs:
            print(f"load_study: measure {run_name(case, mode)}", flush=True)
            figures[case.name, mode] = measure_run(folder / run_name(case, mode), mode, design)
        lines = result_lines(netlist, selected, figures, design, command, args.modes,
                             args.periods, args.source, corner)
    except (LoadError, modes.BenchError) as error:
        print(f"load_study: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    print(f"load_study: {clock.monotonic() - began:.0f} s", flush=True)

    # Write results
    if args.result:
        args.result.parent.mkdir(parents=True, exist_ok=True)
        args.result.write_text("\n".join(lines) + "\n")
        print(f"load_study: wrote {args.result}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
