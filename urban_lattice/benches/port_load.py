# Port-load study

import argparse
import math
import shutil
import subprocess
import sys
import time as clock
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from urban_lattice import phases
from urban_lattice.benches import modes
from urban_lattice.design import DESIGN
from urban_lattice.phases import PhaseError

# Seed: one ring this fraction of a mode step off
SKEW_STEPS = 0.1
SKEW_RING = 3

# Loaded node and loaded stage
LOADED_NODE = (2, 3)
LOADED_STAGE = 2

CELLS = ("ccro_inv_main", "ccro_node", "ccro_enable")
WAVES = "waves.txt"
DECK = "array.cir"

# Output buffer candidates: (nFET, pFET) width in um of each inverter, input first
BUFFERS = {
    "inv1": ((0.42, 0.84),),
    "inv2": ((0.84, 1.68),),
    "chain": ((0.42, 0.84), (1.26, 2.52)),
}
BUFFER_LENGTH = 0.15

# Sampler load on every buffered output, and the extra load on one of them
OUTPUT_LOAD = 5e-15
MISMATCH = 2e-15

# Step deviation limit in tq
STEP_LIMIT = 0.5


class StudyError(RuntimeError):
    """A waveform or run that the study cannot measure."""


def node(k, j):
    return f"P_{k}_{j}"


def output(k, j):
    return f"Q_{k}_{j}"


def buffer_stages(name):
    """Inverter widths of a buffer candidate, input stage first."""
    if name not in BUFFERS:
        raise StudyError(f"unknown buffer {name!r}, expected one of {', '.join(BUFFERS)}")
    return BUFFERS[name]


def inverts(name):
    return len(buffer_stages(name)) % 2 == 1


# Waveforms and crossings


@contextmanager
def study_errors(what=None):
    """Phase counter errors as study errors, prefixed with what was measured."""
    try:
        yield
    except PhaseError as error:
        raise StudyError(f"{what}: {error}" if what else str(error)) from None


def read_waves(path):
    """Columns of one run's waveform file, read by the phase counter."""
    with study_errors():
        return phases.read_waveforms(path)


def trip_level(waves, name="v(trip)"):
    with study_errors():
        trip = phases.column(waves, name)
    if np.ptp(trip) > 1e-3:
        raise StudyError(f"trip-point gate {name} moved by {np.ptp(trip) * 1e3:.1f} mV, not settled")
    return float(np.mean(trip))


def array_crossings(waves, level, design, net=node):
    """Crossings of every node (or output) at the level, by (stage, ring)."""
    with study_errors():
        time = phases.column(waves, "time")
        traces = {(k, j): phases.column(waves, f"v({net(k, j)})")
                  for k in range(design.stages) for j in range(design.rings)}
        crossings = phases.crossings_from_waves(time, traces, level)
        return phases.by_node(crossings, design.stages, design.rings)


def edge_positions(window):
    """Rising and falling crossing of every node as tq after the window start, stage by ring."""
    nodes = [[(k, j) for j in range(window.rings)] for k in range(window.stages)]
    rising = np.array([[window.rising[key] for key in row] for row in nodes])
    falling = np.array([[window.falling[key] for key in row] for row in nodes])
    return rising, falling


def plain_window(positions, design=DESIGN):
    """Phase counter figures of 2NM crossing positions in tq, all rising then all falling.

    Each half lists the nodes stage by stage, ring by ring. The positions are laid out as
    one period of 2NM tq from 0, so steps, step deviation and unique phases are the
    phase counter's own."""
    stages, rings = design.stages, design.rings
    count = 2 * stages * rings
    positions = np.ravel(np.asarray(positions, dtype=float))
    if len(positions) != count:
        raise StudyError(f"a crossing set of {len(positions)} positions, the array has {count}")
    if not np.all(np.isfinite(positions)):
        raise StudyError("crossing set holds a value that is not finite")

    # Lay the set out as one period from 0
    positions = np.mod(positions, count)
    half = count // 2
    nodes = {(k, j): {"rise": [positions[k * rings + j]], "fall": [positions[half + k * rings + j]]}
             for k in range(stages) for j in range(rings)}
    with study_errors("crossing set"):
        return phases.measure_window(nodes, stages, rings, 0.0, float(count))


# Array figures


@dataclass
class Figures:
    """Phase counter figures of the last full period, with the study's own additions."""

    window: phases.Period
    middle: phases.Period
    level: float
    power: float

    @property
    def period(self):
        return self.window.period

    @property
    def tq(self):
        return self.window.tq

    @property
    def frequency(self):
        return self.window.frequency

    @property
    def start(self):
        return self.window.start

    @property
    def step_dev(self):
        return self.window.step_dev

    @property
    def unique(self):
        return self.window.unique

    @property
    def mode(self):
        return self.window.mode

    @property
    def offset_error_tq(self):
        return error_tq(self.window)

    @property
    def middle_error_tq(self):
        return error_tq(self.middle)

    @property
    def rising(self):
        return edge_positions(self.window)[0]

    @property
    def falling(self):
        return edge_positions(self.window)[1]

    @property
    def reason(self):
        """Why a mode figure is nan, or None when both periods read a mode."""
        missing = [label for label, window in (("last", self.window), ("middle", self.middle))
                   if window.mode is None]
        if not missing:
            return None
        lost = ("mode, offset errors and shifts are" if self.window.mode is None
                else "middle offset error is")
        return (f"no mode in the {' and '.join(missing)} period, because the columns' ring "
                f"offsets do not all round to one mode from 1 to {self.window.rings - 1}, "
                f"so its {lost} unmeasured")


def error_tq(window):
    """Offset error of a window in tq (2N tq per mode step), nan without a mode."""
    if window.mode is None:
        return float("nan")
    return window.offset_error * 2 * window.stages


def measure(waves, design=DESIGN, vdd=None):
    """Figures of the last full period of node (0, 0), and the mode error halfway through."""
    vdd = design.vdd if vdd is None else vdd
    level = trip_level(waves)
    nodes = array_crossings(waves, level, design)

    # Take the last and middle periods of node (0, 0)
    starts = phases.reference_starts(nodes)
    if len(starts) < 2:
        raise StudyError(f"node (0, 0) has {len(starts)} rising crossings, a period needs 2")
    middle = (len(starts) - 1) // 2
    with study_errors("last period"):
        window = phases.measure_window(nodes, design.stages, design.rings, starts[-2], starts[-1])
    with study_errors("middle period"):
        middle_window = phases.measure_window(nodes, design.stages, design.rings,
                                              starts[middle], starts[middle + 1])

    # Average the supply power over the last period
    with study_errors():
        time = phases.column(waves, "time")
        current = phases.column(waves, "i(vdd)")
    try:
        power = modes.mean_power(time, vdd, current, starts[-2], starts[-1])
    except modes.BenchError as error:
        raise StudyError(str(error)) from None
    return Figures(window=window, middle=middle_window, level=level, power=power)


def same_mode(first, second):
    return first.mode is not None and first.mode == second.mode


def crossing_moves(loaded, bare):
    """Move of every rising and falling crossing, in tq, against the median move of all of them."""
    count = 2 * loaded.rising.size
    moves = np.array([loaded.rising - bare.rising, loaded.falling - bare.falling])
    # Wrap each move to within half a period
    moves = np.mod(moves + count / 2, count) - count / 2
    return moves - np.median(moves)


def shift(loaded, bare, k, j):
    """Move of node (k, j)'s rising and falling crossings, in tq, against the array's median move."""
    moves = crossing_moves(loaded, bare)
    return float(moves[0, k, j]), float(moves[1, k, j])


# Buffered outputs


@dataclass
class PortFigures:
    """Port crossings in the ring's window, positions in tq after its start."""

    level: float
    step_dev: float
    unique: int
    after_rise: np.ndarray = field(repr=False)
    after_fall: np.ndarray = field(repr=False)
    rising: np.ndarray = field(repr=False)
    falling: np.ndarray = field(repr=False)


def follow_delays(node_rising, node_falling, out_rising, out_falling, period, inverted):
    """Delay from each node edge to the output edge it causes.

    An inverting buffer answers a rising node with a falling output, so its falling
    crossings pair with the node's rising ones and its rising with the falling."""
    after_rise = out_falling if inverted else out_rising
    after_fall = out_rising if inverted else out_falling
    delays = []
    for out, cause in ((after_rise, node_rising), (after_fall, node_falling)):
        delay = np.mod(np.asarray(out, dtype=float) - np.asarray(cause, dtype=float), period)
        if np.any(delay >= period / 2):
            raise StudyError(f"an output edge comes {np.max(delay) * 1e12:.1f} ps after its node "
                             f"edge, over half the {period * 1e12:.1f} ps period, so the buffer's "
                             "inversion sense is wrong or it does not follow")
        delays.append(delay)
    return delays[0], delays[1]


def measure_ports(waves, ring, design=DESIGN, buffer=None):
    """Crossings of the ports in the ring's window: the nodes, or the buffered outputs."""
    if buffer is None:
        zeros = np.zeros_like(ring.rising)
        return PortFigures(level=ring.level, step_dev=ring.step_dev, unique=ring.unique,
                           after_rise=zeros, after_fall=zeros, rising=ring.rising,
                           falling=ring.falling)

    # Measure the outputs in the ring's window
    level = trip_level(waves, "v(qtrip)")
    outputs = array_crossings(waves, level, design, net=output)
    with study_errors("buffered outputs (node (k, j) is Q_k_j)"):
        window = phases.measure_window(outputs, design.stages, design.rings, ring.start,
                                       ring.start + ring.period)
    rising, falling = edge_positions(window)

    # Pair each output edge with its node edge
    after_rise, after_fall = follow_delays(ring.rising * ring.tq, ring.falling * ring.tq,
                                           rising * ring.tq, falling * ring.tq, ring.period,
                                           inverts(buffer))
    return PortFigures(level=level, step_dev=window.step_dev, unique=window.unique,
                       after_rise=after_rise, after_fall=after_fall, rising=rising,
                       falling=falling)


def largest(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise StudyError(f"cannot take the largest of {values}")
    return max(values, key=abs)


def tolerated_load(sets, applied, limit=STEP_LIMIT, top=20e-15, resolution=1e-18, design=DESIGN):
    """Least extra load at which any crossing set's step deviation passes the limit.

    Each set is (nominal positions, moves at the applied load), both in tq, in the order
    of plain_window. Every crossing is moved in proportion to the load, so the answer is
    interpolated up to the applied load and extrapolated past it. Returns top when no set
    passes."""
    if not applied > 0:
        raise StudyError(f"applied load {applied!r} must be positive")
    if not sets:
        raise StudyError("no crossing set to judge")
    checked = []
    for nominal, moves in sets:
        nominal = np.ravel(np.asarray(nominal, dtype=float))
        moves = np.ravel(np.asarray(moves, dtype=float))
        if nominal.shape != moves.shape:
            raise StudyError(f"crossing set of {len(nominal)} positions and {len(moves)} moves")
        if not np.all(np.isfinite(nominal)) or not np.all(np.isfinite(moves)):
            raise StudyError("crossing set holds a value that is not finite")
        plain_window(nominal, design)
        checked.append((nominal, moves))

    def deviation(load):
        return max(plain_window(nominal + moves * load / applied, design).step_dev
                   for nominal, moves in checked)

    # Scan, then refine the first load past the limit
    if deviation(0.0) > limit:
        return 0.0
    grid = np.linspace(0.0, top, 401)
    for low, high in zip(grid[:-1], grid[1:]):
        if deviation(high) > limit:
            while high - low > resolution:
                middle = (low + high) / 2
                if deviation(middle) > limit:
                    high = middle
                else:
                    low = middle
            return float(high)
    return float(top)


# Deck


def seed_voltages(design, mode, vdd, skew_ring=SKEW_RING, skew_steps=SKEW_STEPS):
    """Half-sine initial voltages whose rising crossings sit at the mode's phases.

    Only the phase of each node enters, so the same voltages seed any period."""
    return {node(k, j): modes.seed_voltage(vdd, modes.node_phase(design, k, j, mode, skew_steps,
                                                                 skewed=skew_ring))
            for k in range(design.stages) for j in range(design.rings)}


def pdk_library(corner):
    try:
        return f".lib \"{modes.model_library()}\" {corner}"
    except modes.BenchError as error:
        raise StudyError(str(error)) from None


def array_lines(design, loads):
    """Instances of the stage by ring array, enable cells at their staggered stages."""
    lines = []
    for j in range(design.rings):
        enable = design.enable_stage(j)
        for k in range(design.stages):
            cell = "ccro_enable" if k == enable else "ccro_node"
            ports = (node((k - 1) % design.stages, j), node(k, (j - 1) % design.rings), node(k, j),
                     "VDD", "ENB", "VDD", "VSS")
            lines.append(f"X_{k}_{j} {' '.join(ports)} {cell}")
    for name, farads in loads.items():
        lines.append(f"C_{name} {name} VSS {farads:.6g}")
    return lines


def merge_subcircuits(texts):
    """One copy of every .SUBCKT from several netlists; copies of one name must match."""
    blocks = {}
    for text in texts:
        current = None
        for line in text.splitlines():
            word = line.split()[0].upper() if line.split() else ""
            if word == ".SUBCKT":
                if len(line.split()) < 2:
                    raise StudyError(f"netlist has a .SUBCKT without a name: {line!r}")
                current = [line]
            elif current is not None:
                current.append(line)
                if word == ".ENDS":
                    name = current[0].split()[1]
                    block = "\n".join(current)
                    if blocks.setdefault(name, block) != block:
                        raise StudyError(f"netlists disagree on subcircuit {name}")
                    current = None
        if current is not None:
            raise StudyError("netlist ends inside a .SUBCKT")
    return "* cells of the port-load study, merged from urban_lattice.netlist\n\n" + \
        "\n\n".join(blocks.values()) + "\n"


def fet_line(name, drain, gate, source, bulk, model, width):
    """One kit FET, w and l in um, with the diffusion geometry of the project's netlists."""
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"w={width:g} l={BUFFER_LENGTH:g} nf=1 ad={width * 0.29:.6g} as={width * 0.29:.6g} "
            f"pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g} "
            f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g} mult=1 m=1")


def buffer_subcircuits(name):
    """Plain SPICE of a buffer candidate (port_buffer A Y VDD VSS) and its stages.

    Returns the text and the name of the last stage, whose trip point is the output's
    crossing level."""
    stages = buffer_stages(name)
    lines = [f"* output buffer {name}: " + ", then ".join(
        f"nFET {n:g} / pFET {p:g}" for n, p in stages) + f", L {BUFFER_LENGTH:g} um"]
    for index, (n_width, p_width) in enumerate(stages):
        lines += [f".SUBCKT port_inv_{index} A Y VDD VSS",
                  fet_line("xmn", "Y", "A", "VSS", "VSS", "nfet_01v8", n_width),
                  fet_line("xmp", "Y", "A", "VDD", "VDD", "pfet_01v8", p_width),
                  ".ENDS"]
    nets = ["A"] + [f"S{index}" for index in range(1, len(stages))] + ["Y"]
    lines.append(".SUBCKT port_buffer A Y VDD VSS")
    for index in range(len(stages)):
        lines.append(f"X{index} {nets[index]} {nets[index + 1]} VDD VSS port_inv_{index}")
    lines.append(".ENDS")
    return lines, f"port_inv_{len(stages) - 1}"


def buffer_lines(design, name, vdd):
    """Buffers from every node to its output, with the last stage's trip-point gate."""
    lines, last = buffer_subcircuits(name)
    lines += ["* output trip-point gate on its own supply",
              f"VQTRIP VQTRIPSUPPLY 0 {vdd}",
              f"X_qtrip qtrip qtrip VQTRIPSUPPLY VSS {last}"]
    for k in range(design.stages):
        for j in range(design.rings):
            lines.append(f"XQ_{k}_{j} {node(k, j)} {output(k, j)} VDD VSS port_buffer")
    return lines


def write_deck(folder, design, mode, loads, period_guess, periods_run, max_step,
               corner="tt", temp=27, vdd=None, buffer=None):
    """One transient deck of the seeded array, with netlists written beside it."""
    from urban_lattice.netlist import write_netlist

    vdd = design.vdd if vdd is None else vdd
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = [write_netlist(cell, folder / f"{cell}.spice", design).read_text()
             for cell in CELLS]
    (folder / "cells.spice").write_text(merge_subcircuits(cells))

    seeds = seed_voltages(design, mode, vdd)
    names = [node(k, j) for k in range(design.stages) for j in range(design.rings)]
    stop = periods_run * period_guess
    extra, probes = [], ""
    if buffer is not None:
        extra = buffer_lines(design, buffer, vdd)
        probes = " " + " ".join(f"v({output(k, j)})" for k in range(design.stages)
                                for j in range(design.rings)) + " v(qtrip)"
    lines = [
        f"* CCRO {design.stages}x{design.rings} port-load study, mode {mode}",
        pdk_library(corner),
        ".include cells.spice",
        f".temp {temp}",
        f"VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "* trip-point gate on its own supply",
        f"VTRIP VTRIPSUPPLY 0 {vdd}",
        "X_trip trip trip VTRIPSUPPLY VSS ccro_inv_main",
        *array_lines(design, loads),
        *extra,
        ".ic " + " ".join(f"v({name})={seeds[name]:.4f}" for name in names),
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}",
        f"wrdata {WAVES} " + " ".join(f"v({name})" for name in names) + probes + " v(trip) i(vdd)",
        "quit",
        ".endc",
        ".end",
    ]
    (folder / DECK).write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder / DECK


# Runs


@dataclass
class Case:
    name: str
    mode: int
    loads: dict
    buffer: str = None
    against: str = None
    mismatch: float = 0.0


def cases(design, modes, farads=2e-15, small=0.5e-15, large=20e-15):
    """The unloaded array in each mode, then single-node loads and one loaded column."""
    loaded = node(*LOADED_NODE)
    column_nodes = {node(LOADED_STAGE, ring): farads for ring in range(design.rings)}
    for mode in modes:
        yield Case(f"bare_m{mode}", mode, {})
        for value in (small, farads, large):
            yield Case(f"node_{value * 1e15:g}f_m{mode}", mode, {loaded: value})
        yield Case(f"column_{farads * 1e15:g}f_m{mode}", mode, column_nodes)


def buffer_cases(design, modes, buffers, load=OUTPUT_LOAD, mismatch=MISMATCH):
    """Per mode, the nodes wired to the nominal load, then each buffer nominal and mismatched."""
    loaded = output(*LOADED_NODE)
    for buffer in buffers:
        buffer_stages(buffer)
    for mode in modes:
        wired = {node(k, j): load for k in range(design.stages) for j in range(design.rings)}
        yield Case(f"wired_{load * 1e15:g}f_m{mode}", mode, wired)
        for buffer in buffers:
            nominal = {output(k, j): load for k in range(design.stages) for j in range(design.rings)}
            yield Case(f"{buffer}_m{mode}", mode, nominal, buffer)
            yield Case(f"{buffer}_{mismatch * 1e15:g}f_m{mode}", mode,
                       {**nominal, loaded: load + mismatch}, buffer,
                       against=f"{buffer}_m{mode}", mismatch=mismatch)


def reused_cases(modes, mismatch=MISMATCH):
    """Unbuffered runs of the load study, measured again from its run folder."""
    for mode in modes:
        yield Case(f"bare_m{mode}", mode, {})
        yield Case(f"node_{mismatch * 1e15:g}f_m{mode}", mode, {node(*LOADED_NODE): mismatch},
                   against=f"bare_m{mode}", mismatch=mismatch)


def start(case, folder, args, design):
    run_folder = Path(folder) / case.name
    if run_folder.exists():
        shutil.rmtree(run_folder)
    write_deck(run_folder, design, case.mode, case.loads, args.period, args.periods,
               args.step, vdd=design.vdd, buffer=case.buffer)
    log = open(run_folder / "ngspice.log", "w")
    process = subprocess.Popen(["ngspice", "-b", DECK], cwd=run_folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log, run_folder


def run_all(selected, folder, args, design):
    """Run every case, at most args.jobs ngspice processes at once."""
    pending = list(selected)
    running = []
    folders = {}
    while pending or running:
        while pending and len(running) < args.jobs:
            case = pending.pop(0)
            print(f"start {case.name}", flush=True)
            process, log, run_folder = start(case, folder, args, design)
            running.append((case, process, log, clock.monotonic()))
            folders[case.name] = run_folder
        for entry in list(running):
            case, process, log, began = entry
            if process.poll() is None:
                continue
            log.close()
            running.remove(entry)
            if process.returncode != 0:
                raise StudyError(f"ngspice failed on {case.name}, see {folders[case.name]}/ngspice.log")
            print(f"done {case.name} in {clock.monotonic() - began:.0f} s", flush=True)
        clock.sleep(0.5)
    return folders


def measure_case(case, folders, design=DESIGN):
    """Ring and port figures of one run, errors named by the case."""
    try:
        waves = read_waves(folders[case.name] / WAVES)
        ring = measure(waves, design)
        return ring, measure_ports(waves, ring, design, case.buffer)
    except StudyError as error:
        raise StudyError(f"{case.name}: {error}") from None


def mode_text(mode):
    return "none" if mode is None else str(mode)


def unmeasured(lines, case, result):
    """Note below a row why its mode figures are nan."""
    if result.reason:
        lines.append(f"# {case.name} unmeasured: {result.reason}")
        print(lines[-1], flush=True)


def report(selected, folders, design, command):
    """Result lines for every case, with shifts against the unloaded run of its mode."""
    sizes = ", ".join(f"{name} {device.w:g}/{device.l:g}" for name, device in design.devices().items())
    lines = [f"# written by urban_lattice.benches.port_load: {command}",
             f"# schematic {design.stages}x{design.rings} array, tt, 27 C, {design.vdd} V, stagger "
             f"{design.stagger}, crossings at the main gate's trip point read by the phase counter "
             "(urban_lattice.phases), ideal load capacitors to VSS",
             f"# design table: {sizes}",
             f"# shifts are of {node(*LOADED_NODE)} (node) and the mean of its ring's rising "
             "crossings (ring) against the unloaded run of the same mode, less the median shift "
             "of all 70 crossings; nan where the mode changed or no mode was read",
             "# case mode_seeded mode_read period_ps freq_mhz tq_ps trip_v power_mw step_dev_tq "
             "unique middle_error_tq last_error_tq node_rise_shift_tq node_fall_shift_tq "
             "node_rise_shift_ps ring_rise_shift_tq"]
    figures = {}
    for case in selected:
        print(f"measure {case.name}", flush=True)
        figures[case.name] = measure_case(case, folders, design)[0]
    for case in selected:
        result = figures[case.name]
        bare = figures.get(f"bare_m{case.mode}")
        rise = fall = ring = float("nan")
        if bare is not None and case.loads and same_mode(result, bare):
            rise, fall = shift(result, bare, *LOADED_NODE)
            ring = np.mean([shift(result, bare, stage, LOADED_NODE[1])[0]
                            for stage in range(design.stages)])
        lines.append(
            f"{case.name} {case.mode} {mode_text(result.mode)} {result.period * 1e12:.1f} "
            f"{result.frequency / 1e6:.1f} {result.tq * 1e12:.2f} {result.level:.4f} "
            f"{result.power * 1e3:.3f} {result.step_dev:.3f} {result.unique} "
            f"{result.middle_error_tq:.2f} {result.offset_error_tq:.2f} {rise:+.3f} {fall:+.3f} "
            f"{rise * result.tq * 1e12:+.2f} {ring:+.3f}")
        print(lines[-1], flush=True)
        unmeasured(lines, case, result)
    return lines


BUFFER_COLUMNS = (
    "case buffer mode_seeded mode_read period_ps freq_mhz tq_ps node_trip_v port_trip_v power_mw "
    "node_step_dev_tq node_unique port_step_dev_tq port_unique middle_error_tq last_error_tq "
    "delay_after_rise_ps delay_after_fall_ps node_shift_tq port_rise_shift_tq port_fall_shift_tq "
    "port_shift_ps port_sens_ps_per_ff port_sens_tq_per_ff tolerated_node_ff tolerated_port_ff "
    "tolerated_basis")


def tolerance_basis(load, applied, top=20e-15):
    if load >= top:
        return "beyond"
    return "interpolated" if load <= applied else "extrapolated"


def compare(result, ports, nominal, nominal_ports, mismatch):
    """Shifts, sensitivity and tolerated mismatch of a mismatched run against its nominal run."""
    k, j = LOADED_NODE
    node_moves = crossing_moves(result, nominal)
    port_moves = crossing_moves(ports, nominal_ports)
    node_positions = np.concatenate((nominal.rising.ravel(), nominal.falling.ravel()))
    port_positions = np.concatenate((nominal_ports.rising.ravel(), nominal_ports.falling.ravel()))
    port_shift = largest(port_moves[:, k, j])
    return {
        "node_shift": largest(node_moves[:, k, j]),
        "port_rise": float(port_moves[0, k, j]),
        "port_fall": float(port_moves[1, k, j]),
        "port_shift_ps": port_shift * result.tq * 1e12,
        "sens_ps": port_shift * result.tq * 1e12 / (mismatch * 1e15),
        "sens_tq": port_shift / (mismatch * 1e15),
        "tolerated_node": tolerated_load([(node_positions, node_moves)], mismatch),
        "tolerated_port": tolerated_load([(port_positions, port_moves)], mismatch),
    }


def buffer_report(selected, folders, design, command):
    """Result lines of the buffered study, with each mismatch against its nominal run."""
    lines = [f"# written by urban_lattice.benches.port_load: {command}",
             f"# schematic {design.stages}x{design.rings} array, tt, 27 C, {design.vdd} V, stagger "
             f"{design.stagger}, ideal load capacitors to VSS; node crossings at the main gate's "
             "trip point, port crossings at the trip point of the buffer's last stage, both "
             "read by the phase counter (urban_lattice.phases)",
             "# design table: " + ", ".join(f"{name} {device.w:g}/{device.l:g}"
                                            for name, device in design.devices().items()),
             "# buffers (nFET/pFET um, L 0.15): " + "; ".join(
                 f"{name} " + " then ".join(f"{n:g}/{p:g}" for n, p in stages)
                 for name, stages in BUFFERS.items()),
             f"# port = Q_k_j for a buffered case, P_k_j for bare and wired; nominal load "
             f"{OUTPUT_LOAD * 1e15:g} fF on every port of a buffered or wired case, "
             f"{MISMATCH * 1e15:g} fF more on {output(*LOADED_NODE)} (buffered) or "
             f"{node(*LOADED_NODE)} (bare); bare_* and node_* are the load study's runs",
             "# delays are the mean over the 35 ports from a node edge to the port edge it causes "
             "(the opposite edge for an inverting buffer); shifts are of the loaded port against "
             "the nominal run of the same mode, less the median shift of all 70 crossings; "
             "tolerated loads move every crossing in proportion to the load; nan where no "
             "nominal run, the mode changed or no mode was read",
             "# " + BUFFER_COLUMNS]
    figures = {}
    for case in selected:
        print(f"measure {case.name}", flush=True)
        figures[case.name] = measure_case(case, folders, design)

    for case in selected:
        result, ports = figures[case.name]
        nan = float("nan")
        found = {"node_shift": nan, "port_rise": nan, "port_fall": nan, "port_shift_ps": nan,
                 "sens_ps": nan, "sens_tq": nan, "tolerated_node": nan, "tolerated_port": nan}
        basis = "-"
        if case.against in figures and same_mode(result, figures[case.against][0]):
            nominal, nominal_ports = figures[case.against]
            found = compare(result, ports, nominal, nominal_ports, case.mismatch)
            basis = tolerance_basis(min(found["tolerated_node"], found["tolerated_port"]),
                                    case.mismatch)
        lines.append(
            f"{case.name} {case.buffer or '-'} {case.mode} {mode_text(result.mode)} "
            f"{result.period * 1e12:.1f} {result.frequency / 1e6:.1f} {result.tq * 1e12:.2f} "
            f"{result.level:.4f} {ports.level:.4f} {result.power * 1e3:.3f} "
            f"{result.step_dev:.3f} {result.unique} {ports.step_dev:.3f} {ports.unique} "
            f"{result.middle_error_tq:.2f} {result.offset_error_tq:.2f} "
            f"{np.mean(ports.after_rise) * 1e12:.2f} {np.mean(ports.after_fall) * 1e12:.2f} "
            f"{found['node_shift']:+.3f} {found['port_rise']:+.3f} {found['port_fall']:+.3f} "
            f"{found['port_shift_ps']:+.2f} {found['sens_ps']:+.2f} {found['sens_tq']:+.3f} "
            f"{found['tolerated_node'] * 1e15:.2f} {found['tolerated_port'] * 1e15:.2f} {basis}")
        print(lines[-1], flush=True)
        unmeasured(lines, case, result)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.benches.port_load",
                                     description="Port-load study of the schematic CCRO array")
    parser.add_argument("--out", default="build/port_load", help="run folder")
    parser.add_argument("--result", help="result text file")
    parser.add_argument("--modes", type=int, nargs="+", default=[3, 4, 5])
    parser.add_argument("--cases", nargs="+", help="case names to run (default every case)")
    parser.add_argument("--period", type=float, default=700e-12, help="period guess in s, which sets the run length")
    parser.add_argument("--periods", type=int, default=30, help="guessed periods simulated")
    parser.add_argument("--step", type=float, default=5e-12, help="largest time step in s")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms already in the run folder")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--study", choices=("load", "buffer"), default="load",
                        help="bare-node loads, or buffered ports")
    parser.add_argument("--buffers", nargs="+", default=list(BUFFERS),
                        help=f"buffer candidates of the buffer study ({', '.join(BUFFERS)})")
    parser.add_argument("--reuse", default="build/port_load",
                        help="run folder of the load study, whose bare runs the buffer study measures")
    parser.add_argument("--no-reuse", action="store_true",
                        help="leave the load study's bare runs out of the buffer study")
    args = parser.parse_args(argv)

    design = DESIGN
    try:
        if args.study == "buffer":
            selected = list(buffer_cases(design, args.modes, args.buffers))
        else:
            selected = list(cases(design, args.modes))
    except StudyError as error:
        parser.error(str(error))
    if args.cases:
        unknown = set(args.cases) - {case.name for case in selected}
        if unknown:
            parser.error(f"unknown cases {', '.join(sorted(unknown))}")
        selected = [case for case in selected if case.name in args.cases]

    # Run and measure
    command = "python -m urban_lattice.benches.port_load " + " ".join(
        argv if argv is not None else sys.argv[1:])
    try:
        if args.measure_only:
            folders = {case.name: Path(args.out) / case.name for case in selected}
        else:
            folders = run_all(selected, args.out, args, design)
        if args.study == "buffer":
            reused = [] if args.no_reuse else list(reused_cases(args.modes))
            folders.update({case.name: Path(args.reuse) / case.name for case in reused})
            lines = buffer_report(reused + selected, folders, design, command.strip())
        else:
            lines = report(selected, folders, design, command.strip())
    except (StudyError, PhaseError) as error:
        print(f"port_load: error: {error}", file=sys.stderr)
        return 1

    # Write results
    if args.result:
        Path(args.result).parent.mkdir(parents=True, exist_ok=True)
        Path(args.result).write_text("\n".join(lines) + "\n")
        print(f"wrote {args.result}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
