# Modes bench of the CCRO array

import argparse
import math
import os
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urban_lattice import phases
from urban_lattice.cells.ports import ports_of, ring_port
from urban_lattice.design import DESIGN, DesignError
from urban_lattice.phases import PhaseError

# Seeds: the middle ring a tenth of a mode step ahead of its ideal offset. The bench seeds
# every mode ahead; the mode-rate study also seeds it behind, to compare the two-run distance.
SKEW_STEPS = 0.1
DIRECTIONS = {"ahead": -1, "behind": +1}
BENCH_DIRECTIONS = ("ahead",)

# Verdict counts in periods of node (0, 0): settling count, window, the span at each end of
# the window over which the largest change is taken, and the factor between the two,
# chosen from the mode-rate runs
SETTLE = 6
WINDOW = 35
SPAN = 7
FACTOR = 1.4

# Run length: periods after the window, and the array period allowed per reference period
# (1.38 at most in the mode-rate runs). A seeded run whose node (0, 0) rises fewer than
# SETTLE + WINDOW + SPARE times runs once more, stretched by the rate that it saw
SPARE = 2
PERIOD_RATIO = 1.75

# Largest time step, as a fraction of the reference ring's period (about td / 8.5), and the
# solver settings, both kept by the settings comparison against T_ref / 100 and the defaults.
# KLU is ngspice's other direct solver: it gives the same solution and factors the
# extracted array's RC network about seven times faster than the default Sparse 1.3
STEPS_PER_REF_PERIOD = 85
OPTIONS = ("reltol=2e-3", "klu")

# Reference ring: periods of its own in its run, settling periods before its measured one,
# the first guess of its run length and the most passes it may take to reach the count
REF_PERIODS = 6
REF_SETTLE = 3
REF_GUESS = 2e-9
REF_PASSES = 4

# Largest move of the trip-point gate's output over a run
SETTLED_V = 1e-3

DECK = "modes.sp"
REF_FILE = "modes_ref.txt"
HISTOGRAM = "histogram.txt"
WALL_FILE = "ngspice_seconds.txt"
INCLUDED_FILE = "included_netlists.txt"

VERDICTS = ("stable", "undecided", "unstable")


class BenchError(RuntimeError):
    """A run or waveform that the bench cannot measure."""


# Seeds


def skew_ring(design):
    return design.rings // 2


def seed_name(mode, direction):
    return f"m{mode}_{direction}"


def seed_file(mode, direction):
    return f"modes_{seed_name(mode, direction)}.txt"


def seeds(design, directions=BENCH_DIRECTIONS, only=None):
    """Every seeded run: modes 1 to M-1 (or those in only), once in each direction."""
    for direction in directions:
        if direction not in DIRECTIONS:
            raise BenchError(f"seed direction {direction!r} is not ahead or behind")
    chosen = range(1, design.rings) if only is None else sorted(set(only))
    for mode in chosen:
        if not 1 <= mode < design.rings:
            raise BenchError(f"mode {mode} is outside 1 to {design.rings - 1}")
    return [(mode, direction) for mode in chosen for direction in directions]


def node_phase(design, stage, ring, mode, skew, skewed=None):
    """Phase of a node's rising crossing in radians, with one ring moved by skew mode steps.

    The moved ring is the middle one unless skewed names another.
    """
    skewed = skew_ring(design) if skewed is None else skewed
    phase = stage * (math.pi + math.pi / design.stages) + ring * 2 * math.pi * mode / design.rings
    if ring == skewed:
        phase += skew * 2 * math.pi / design.rings
    return phase


def seed_voltage(vdd, phase):
    """Half sine whose rising crossing of vdd/2 lies at the phase, seen at time 0."""
    return vdd / 2 * (1 - math.sin(phase))


def array_nodes(design):
    return [(k, j) for k in range(design.stages) for j in range(design.rings)]


def array_net(node):
    return f"P_{node[0]}_{node[1]}"


def ref_net(stage):
    return f"R_{stage}"


# Deck


def ic_expression(design, stage, ring):
    """Seed voltage of an array node as a deck expression of the seed parameters."""
    phase = (f"{stage * (math.pi + math.pi / design.stages):.12f}"
             f"+{2 * math.pi / design.rings:.12f}*({ring}*seed_mode")
    if ring == skew_ring(design):
        phase += "+seed_skew"
    phase += ")"
    return f"{{array_on*supply/2*(1-sin({phase}))}}"


def ref_ic_expression(design, stage):
    phase = stage * (math.pi + math.pi / design.stages)
    return f"{{ref_on*supply/2*(1-sin({phase:.12f}))}}"


def load_line(name, node, design):
    """Gate of one sampler input device, drain, source and body on VSS."""
    device = design.sampler_n
    return (f"XL_{name} 0 {node} 0 0 {device.model} w={device.w:g} l={device.l:g} nf=1 "
            f"ad={device.w * 0.29:.6g} as={device.w * 0.29:.6g} "
            f"pd={2 * (device.w + 0.29):.6g} ps={2 * (device.w + 0.29):.6g} "
            f"nrd={0.29 / device.w:.6g} nrs={0.29 / device.w:.6g} mult=1 m=1")


def probes(design):
    return " ".join(f"v({array_net(node)})" for node in array_nodes(design))


def circuit_lines(design=DESIGN, header=()):
    """Title, supplies, the three blocks, the sampler loads and the seeds, without control."""
    nodes = array_nodes(design)
    array_ports = ports_of("ccro", design)
    ref_ports = ports_of("ccro_ref", design)
    array_map = {array_net(node): array_net(node) for node in nodes}
    array_map.update(EN="EN", VDD="VARRAY", VSS="0")
    ref_map = {ring_port(k): ref_net(k) for k in range(design.stages)}
    ref_map.update(EN="ENREF", VDD="VREF", VSS="0")

    return [
        f"* CCRO {design.stages}x{design.rings} modes bench, written by "
        "urban_lattice.benches.modes from the design table",
        *header,
        ".param supply={vdd}",
        ".param seed_mode=1 seed_skew=0 array_on=0 ref_on=1",
        "",
        "* array, reference ring and trip-point gate, each on its own supply",
        "VARRAY VARRAY 0 {supply*array_on}",
        "VEN EN 0 {supply*array_on}",
        "VREF VREF 0 {supply*ref_on}",
        "VENREF ENREF 0 {supply*ref_on}",
        "VTRIP VTRIP 0 {supply}",
        "XARRAY " + " ".join(array_map[port] for port in array_ports) + " ccro",
        "XREF " + " ".join(ref_map[port] for port in ref_ports) + " ccro_ref",
        "XTRIP TRIP TRIP VTRIP 0 ccro_inv_main",
        "",
        "* one sampler input gate on every node",
        *[load_line(array_net(node), array_net(node), design) for node in nodes],
        *[load_line(ref_net(k), ref_net(k), design) for k in range(design.stages)],
        "",
        "* seeds, scaled to zero on the idle block",
        ".ic " + " ".join(f"v({array_net(node)})={ic_expression(design, *node)}" for node in nodes),
        ".ic " + " ".join(f"v({ref_net(k)})={ref_ic_expression(design, k)}"
                          for k in range(design.stages)),
        "",
    ]


def rise_lines(prefix, node, level):
    """Control lines that count the rising crossings of node through level into PREFIX_rises."""
    return [
        f"let {prefix}_above = {node} gt {level}",
        f"let {prefix}_samples = length({prefix}_above)",
        f"let {prefix}_edges = {prefix}_above[1, {prefix}_samples - 1] - "
        f"{prefix}_above[0, {prefix}_samples - 2]",
        f"let {prefix}_rises = mean({prefix}_edges gt 0.5) * ({prefix}_samples - 1)",
    ]


def ref_lines(design, steps):
    """Reference ring alone, rerun until it holds REF_PERIODS periods of its own.

    The first pass runs for REF_GUESS. A pass with fewer than REF_PERIODS + 1 rising
    crossings of R_0 sets the next pass's stop half a period past the crossing that would
    complete the count, from the period that it saw, or quadruples its stop when it saw
    fewer than two crossings. Every pass steps at its stop over (REF_PERIODS + 1) * steps,
    which is about T_ref / steps in the pass that holds the count.
    """
    need = REF_PERIODS + 1
    node = f"v({ref_net(0)})"
    return [
        "* reference ring alone, array idle, until it holds its count of periods",
        f"let ref_stop = {REF_GUESS:.4g}",
        "let ref_rises = 0",
        "let ref_pass = 0",
        f"while ref_rises < {need}",
        f"  if ref_pass >= {REF_PASSES}",
        "    break",
        "  end",
        "  let ref_pass = ref_pass + 1",
        f"  let ref_step = ref_stop / {need * steps}",
        "  set ref_stop_text = \"$&ref_stop\"",
        "  set ref_step_text = \"$&ref_step\"",
        "  tran $ref_step_text $ref_stop_text",
        "  let trip_level = v(trip)[length(v(trip)) - 1]",
        *("  " + line for line in rise_lines("ref", node, "trip_level")),
        "  echo reference pass $&ref_pass: $&ref_rises rises of R_0 in $&ref_stop s",
        f"  if ref_rises < {need}",
        "    if ref_rises > 1",
        f"      meas tran ref_rise_first when {node}=$&trip_level rise=1",
        f"      meas tran ref_rise_last when {node}=$&trip_level rise=$&ref_rises",
        "      let ref_guess = (ref_rise_last - ref_rise_first) / (ref_rises - 1)",
        f"      let ref_stop = ref_rise_first + {need - 0.5:g} * ref_guess",
        "    else",
        "      let ref_stop = ref_stop * 4",
        "    end",
        "  end",
        "end",
        f"meas tran ref_first_s when {node}=$&trip_level rise={REF_SETTLE}",
        f"meas tran ref_last_s when {node}=$&trip_level rise={REF_SETTLE + 2}",
        f"wrdata {REF_FILE} " + " ".join(f"v({ref_net(k)})" for k in range(design.stages))
        + " v(trip) v(vref) i(vref)",
    ]


def rerun_lines(design, periods):
    """Run a seed once more when node (0, 0) rose fewer than periods times in its run.

    The second run lasts the first one's stop times (periods + SPARE) over the rises it
    saw, or four times the stop when it saw fewer than two, at the same time step, so a
    mode slower than the counted period still gets the periods that its verdict needs.
    """
    node = f"v({array_net((0, 0))})"
    return [
        "let seed_level = v(trip)[length(v(trip)) - 1]",
        *rise_lines("seed", node, "seed_level"),
        f"if (seed_rises lt {periods}) & (seed_stopped = 0)",
        "  let seed_stop = $run_stop * 4",
        "  if seed_rises > 1",
        f"    let seed_stop = $run_stop * {periods + SPARE} / seed_rises",
        "  end",
        "  set seed_stop_text = \"$&seed_stop\"",
        f"  echo seed run again: $&seed_rises rises of {array_net((0, 0))}, now to $&seed_stop s",
        "  reset",
        "  tran $run_step $seed_stop_text",
        "end",
    ]


def stray_lines(design, mode, settle=SETTLE, window=WINDOW):
    """Control lines that set seed_stopped once the run's verdict cannot change, and
    seed_next to the time of the next halt.

    A run stops when it reads another mode in a period of the window, or once node (0, 0)
    has risen settle + window + 4 times, two periods past the last one that the verdict and
    the figures read; the rise count comes from the samples, which may count one rise more
    than the post script at a start on the level. The stray is read on stage 0 alone, in
    the period that begins at the third-last rising crossing of node (0, 0), taken with
    meas, with each node's first rising crossing
    after that start, as the post script reads every stage. A stage-0 offset off the seeded
    mode is therefore a stray for the post script too, which judges the short run
    unstable; a stray that stage 0 misses only lets the run go on. A node with no such
    crossing leaves the period unread. The next halt comes one check step later, or just
    after the rise that ends the run when that comes first.
    """
    node = f"v({array_net((0, 0))})"
    rings = design.rings
    done = settle + window + 4
    column = [(0, j) for j in range(rings)]
    lines = [
        "let seed_level = v(trip)[length(v(trip)) - 1]",
        *rise_lines("seed", node, "seed_level"),
        "let seed_next = seed_now + $check_step",
        "if seed_rises ge 4",
        "  let seed_t0 = -1",
        "  let seed_t1 = -1",
        "  let seed_t2 = -1",
        f"  meas tran seed_t2 when {node}=$&seed_level rise=LAST",
        "  let seed_cut = seed_t2 - $run_step * 1e-3",
        f"  meas tran seed_t1 when {node}=$&seed_level rise=LAST to=$&seed_cut",
        "  let seed_cut = seed_t1 - $run_step * 1e-3",
        f"  meas tran seed_t0 when {node}=$&seed_level rise=LAST to=$&seed_cut",
        "  let seed_valid = (seed_t0 gt 0) & (seed_t1 gt seed_t0) & (seed_t2 gt seed_t1)",
        "  if seed_valid",
        f"    let seed_done_at = seed_t2 + ({done} - seed_rises + 0.25) * (seed_t2 - seed_t1)",
        "    if (seed_done_at lt seed_next) & (seed_done_at gt seed_now)",
        "      let seed_next = seed_done_at",
        "    end",
        "  end",
        f"  if (seed_rises ge {settle + 3}) & (seed_rises le {settle + window + 2}) & seed_valid",
    ]
    for k, j in column:
        lines += [f"    let seed_r_{k}_{j} = -1",
                  f"    meas tran seed_r_{k}_{j} when v({array_net((k, j))})=$&seed_level rise=1 "
                  "from=$&seed_t0",
                  f"    let seed_valid = seed_valid & (seed_r_{k}_{j} ge seed_t0)"]
    lines += ["    if seed_valid",
              "      let seed_other = 0"]
    for k, j in column:
        after = (j + 1) % rings
        lines += [f"      let seed_offset = (seed_r_{k}_{after} - seed_r_{k}_{j}) / "
                  f"(seed_t1 - seed_t0) * {rings}",
                  f"      let seed_offset = seed_offset - {rings} * floor(seed_offset / {rings})",
                  "      let seed_nearest = floor(seed_offset + 0.5)",
                  f"      let seed_nearest = seed_nearest - {rings} * (seed_nearest ge {rings})",
                  f"      let seed_other = seed_other | (seed_nearest ne {mode})"]
    lines += ["      if seed_other",
              "        let seed_stopped = 1",
              f"        echo seed m{mode} stopped: another mode at rise $&seed_rises of "
              f"{array_net((0, 0))}",
              "      end",
              "    end",
              "  end",
              "end",
              f"if (seed_stopped = 0) & (seed_rises ge {done})",
              "  let seed_stopped = 1",
              f"  echo seed m{mode} stopped: window and figure period done at rise $&seed_rises",
              "end"]
    return lines


def seed_run_lines(design, mode, early_stop, settle=SETTLE, window=WINDOW,
                   steps=STEPS_PER_REF_PERIOD, ratio=PERIOD_RATIO):
    """One seeded run, halted about once a counted period to look for a stray when
    early_stop.

    The halts count time points (``stop after``), which leaves the time grid as an
    uninterrupted run has it; a halt at a time (``stop when time``) adds a point there.
    The first halt comes after settle + 2 counted periods at the largest time step, and
    each later one after the points that the run so far took for the time to the next
    check.
    """
    if not early_stop:
        return ["tran $run_step $run_stop", "let seed_stopped = 0"]
    return [
        "let seed_stopped = 0",
        "delete all",
        f"stop after {int((settle + 2) * ratio * steps)}",
        "tran $run_step $run_stop",
        "let seed_now = time[length(time) - 1]",
        "while (seed_now lt $run_stop * 0.999999) & (seed_stopped = 0)",
        *("  " + line for line in stray_lines(design, mode, settle, window)),
        "  if seed_stopped = 0",
        "    delete all",
        "    let seed_points = length(time)",
        "    let seed_rate = seed_points / seed_now",
        "    let seed_halt = seed_points + floor((seed_next - seed_now) * seed_rate) + 1",
        "    set seed_halt_text = \"$&seed_halt\"",
        "    stop after $seed_halt_text",
        "    resume",
        "    let seed_now = time[length(time) - 1]",
        "  end",
        "end",
        "delete all",
    ]


def deck_text(design=DESIGN, header=(), periods=SETTLE + WINDOW + SPARE, ratio=PERIOD_RATIO,
              steps=STEPS_PER_REF_PERIOD, directions=BENCH_DIRECTIONS, only=None, options=OPTIONS,
              early_stop=True):
    """The modes deck: reference ring, then every seed, all in one ngspice process.

    Each seeded run lasts periods times ratio reference periods, so that it holds at
    least that many array periods when the array's period is at most ratio times the
    reference ring's. options are solver settings for the .options line. With early_stop
    a seed that reads another mode in a period of the window stops there, since its
    verdict cannot change.
    """
    lines = circuit_lines(design, header)
    if options:
        lines += [".options " + " ".join(options), ""]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "",
        *ref_lines(design, steps),
        "",
        "* run length and time step from the reference period",
        f"let run_stop = {periods} * {ratio:g} * (ref_last_s - ref_first_s) / 2",
        f"let run_step = (ref_last_s - ref_first_s) / 2 / {steps}",
        f"let check_step = {ratio:g} * (ref_last_s - ref_first_s) / 2",
        "set run_stop = \"$&run_stop\"",
        "set run_step = \"$&run_step\"",
        "set check_step = \"$&check_step\"",
        "destroy all",
        "",
        "* array alone, reference idle, each mode seeded once",
    ]
    for mode, direction in seeds(design, directions, only):
        lines += [
            "alterparam array_on=1",
            "alterparam ref_on=0",
            f"alterparam seed_mode={mode}",
            f"alterparam seed_skew={DIRECTIONS[direction] * SKEW_STEPS:g}",
            "reset",
            *seed_run_lines(design, mode, early_stop),
            *rerun_lines(design, periods),
            f"wrdata {seed_file(mode, direction)} {probes(design)} v(trip) v(varray) i(varray)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def model_library():
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the sky130A models cannot be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise BenchError(f"model library {library} is missing")
    return library


def local_header(design, corner, temp, vdd, netlists):
    """Models, temperature, supply and cells for a run outside signoff."""
    lines = [f".lib \"{model_library()}\" {corner}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    for cell in ("ccro", "ccro_ref", "ccro_inv_main"):
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"netlist {path} is missing; run make netlists")
        lines.append(f".include \"{path.resolve()}\"")
    return lines


# Waveforms


@dataclass(frozen=True)
class Run:
    """Crossings of one seeded run, with the waveforms behind them."""

    name: str
    level: float
    crossings: list
    waves: dict


def trip_level(waves, path):
    """Trip point of the main gate, which must hold still over the run."""
    trip = phases.column(waves, "v(trip)")
    if np.ptp(trip) > SETTLED_V:
        raise BenchError(f"{path}: trip-point gate moved by {np.ptp(trip) * 1e3:.2f} mV")
    return float(np.mean(trip))


def read_run(path, design, name=None):
    """Crossings of every array node in one seeded run at the trip level."""
    path = Path(path)
    try:
        waves = phases.read_waveforms(path)
        level = trip_level(waves, path)
        time = phases.column(waves, "time")
        node_waves = {node: phases.column(waves, f"v({array_net(node)})")
                      for node in array_nodes(design)}
        for supply in ("v(varray)", "i(varray)"):
            phases.column(waves, supply)
        crossings = phases.crossings_from_waves(time, node_waves, level)
    except PhaseError as error:
        raise BenchError(str(error)) from None

    # A node without a crossing stops the whole count, so name it
    crossed = {crossing.node for crossing in crossings}
    silent = [node for node in array_nodes(design) if node not in crossed]
    if silent:
        raise BenchError(f"{path}: {', '.join(phases.name(node) for node in silent)} never "
                         f"crosses the trip level {level:.4f} V")
    return Run(name or path.stem, level, crossings, waves)


def supply_power(waves, start, end, supply="varray"):
    """Mean power delivered by a supply source from start to end, from its v() and i() columns."""
    return mean_power(phases.column(waves, "time"), phases.column(waves, f"v({supply})"),
                      phases.column(waves, f"i({supply})"), start, end)


def mean_power(time, volts, amps, start, end):
    """Mean of -v * i from start to end, trapezoids on the samples; volts may be one number."""
    volts = np.broadcast_to(np.asarray(volts, dtype=float), np.shape(time))
    if not time[0] <= start < end <= time[-1]:
        raise BenchError(f"power window {start * 1e12:.1f} to {end * 1e12:.1f} ps lies outside "
                         "the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    drawn = -np.interp(grid, time, amps) * np.interp(grid, time, volts)
    return float(np.sum((drawn[1:] + drawn[:-1]) * np.diff(grid)) / 2 / (end - start))


def ref_delay(path, design):
    """Single-ring inverter delay: the reference ring's period over 2N, after it settles."""
    path = Path(path)
    try:
        waves = phases.read_waveforms(path)
        level = trip_level(waves, path)
        time = phases.column(waves, "time")
        rising = {}
        for stage in range(design.stages):
            edges = phases.edge_times(time, phases.column(waves, f"v({ref_net(stage)})"), level)
            rising[stage] = edges["rise"]
    except PhaseError as error:
        raise BenchError(str(error)) from None

    # Period from the reference node, after the settling periods
    starts = rising[0]
    if len(starts) < REF_SETTLE + 2:
        raise BenchError(f"{path}: reference node {ref_net(0)} rises {len(starts)} times, the "
                         f"delay needs {REF_SETTLE + 2}")
    start, end = starts[-2], starts[-1]
    for stage, times in rising.items():
        inside = np.count_nonzero((times >= start) & (times < end))
        if inside != 1:
            raise BenchError(f"{path}: reference node {ref_net(stage)} rises {inside} times in "
                             "the last period, expected 1")
    return (end - start) / (2 * design.stages)


# Verdicts and figures


@dataclass(frozen=True)
class ModeResult:
    """Verdict of one seeded mode, and the measured period and power when it enters the figures."""

    mode: int
    stability: object
    period: object = None
    power: float = None

    @property
    def verdict(self):
        return self.stability.verdict

    @property
    def counted(self):
        return self.verdict in ("stable", "undecided")

    @property
    def frequency(self):
        return self.period.frequency

    @property
    def tq(self):
        return self.period.tq

    @property
    def unique(self):
        return self.period.unique

    @property
    def inphase(self):
        return self.period.inphase

    @property
    def antiphase(self):
        return self.period.antiphase

    @property
    def step_dev(self):
        return self.period.step_dev

    @property
    def offset_error(self):
        return self.period.offset_error

    @property
    def falling_offset(self):
        """Mean falling-edge offset over the nodes, in tq."""
        return self.period.falling_offset_mean


def judge(run, design, mode, settle=SETTLE, window=WINDOW, factor=FACTOR, span=SPAN):
    """Verdict of a mode from its one seeded run and, when it enters them, its figures.

    The figures come from the last period of the window.
    """
    try:
        verdict = phases.stability(run.crossings, design.stages, design.rings, mode, settle,
                                   window, factor, span)
    except PhaseError as error:
        raise BenchError(f"mode {mode}: run {run.name}: {error}") from None
    if verdict.verdict == "unstable":
        return ModeResult(mode, verdict)

    try:
        nodes = phases.by_node(run.crossings, design.stages, design.rings)
        starts = phases.reference_starts(nodes)
        index = settle + window - 1
        if len(starts) < index + 2:
            raise BenchError(f"run {run.name} has {len(starts) - 1} periods, the figures need "
                             f"{index + 1}")
        period = phases.measure_window(nodes, design.stages, design.rings, starts[index],
                                       starts[index + 1])
        power = supply_power(run.waves, period.start, period.start + period.period)
    except PhaseError as error:
        raise BenchError(f"run {run.name}: {error}") from None
    return ModeResult(mode, verdict, period, power)


@dataclass(frozen=True)
class Result:
    """Every mode of one corner, and the reference delay."""

    modes: tuple
    td_ref: float

    @property
    def counted(self):
        return [mode for mode in self.modes if mode.counted]

    def tq_ratio(self, mode):
        return mode.tq / self.td_ref


def evaluate(folder, design=DESIGN, settle=SETTLE, window=WINDOW, factor=FACTOR, span=SPAN,
             only=None):
    """Verdict and figures of every seeded mode in a run folder, or of the modes in only."""
    folder = Path(folder)
    td_ref = ref_delay(folder / REF_FILE, design)
    results = []
    for mode, direction in seeds(design, only=only):
        run = read_run(folder / seed_file(mode, direction), design, seed_name(mode, direction))
        results.append(judge(run, design, mode, settle, window, factor, span))
    return Result(tuple(results), td_ref)


def histogram(result):
    """Count of steps in each bin of 0.1 tq, over every period that enters the figures."""
    counts = {}
    for mode in result.counted:
        for step in mode.period.steps:
            low = math.floor(step * 10 + 1e-9) / 10
            counts[low] = counts.get(low, 0) + 1
    return dict(sorted(counts.items()))


def histogram_lines(result, corner):
    lines = [f"# phase steps of every stable and undecided mode at {corner}, written by "
             "urban_lattice.benches.modes",
             "# bin_low_tq bin_high_tq steps"]
    lines += [f"{low:.1f} {low + 0.1:.1f} {count}" for low, count in histogram(result).items()]
    return lines


def figure_lines(result):
    """Figures for signoff, then one block per mode."""
    counted = result.counted
    lines = []
    if counted:
        lines += [
            f"unique_phases_min = {min(mode.unique for mode in counted)}",
            f"inphase_pairs_max = {max(mode.inphase for mode in counted)}",
            f"antiphase_pairs_max = {max(mode.antiphase for mode in counted)}",
            f"tq_ratio_max = {max(result.tq_ratio(mode) for mode in counted):.4f}",
            f"freq_mhz_min = {min(mode.frequency for mode in counted) / 1e6:.2f}",
            f"step_dev_max = {max(mode.step_dev for mode in counted):.4f}",
            f"power_mw_max = {max(mode.power for mode in counted) * 1e3:.4f}",
        ]
    lines += [f"stable_modes = {len(counted)}",
              f"undecided_modes = {sum(1 for mode in result.modes if mode.verdict == 'undecided')}",
              f"td_ref_ps = {result.td_ref * 1e12:.3f}"]

    # One block per mode
    for mode in result.modes:
        prefix = f"mode{mode.mode}"
        lines.append(f"{prefix}_verdict = {VERDICTS.index(mode.verdict)}")
        if mode.counted:
            lines += [
                f"{prefix}_freq_mhz = {mode.frequency / 1e6:.2f}",
                f"{prefix}_tq_ps = {mode.tq * 1e12:.3f}",
                f"{prefix}_unique_phases = {mode.unique}",
                f"{prefix}_step_dev = {mode.step_dev:.4f}",
                f"{prefix}_offset_error = {mode.offset_error:.4f}",
                f"{prefix}_falling_offset_tq = {round(mode.falling_offset, 4) + 0.0:+.4f}",
                f"{prefix}_power_mw = {mode.power * 1e3:.4f}",
            ]
    return lines


def verdict_lines(result):
    return [f"mode {mode.mode}: {mode.verdict}, {mode.stability.reason}" for mode in result.modes]


# Corner tables


SUMMARY_COLUMNS = ("corner verdicts unique_phases_min inphase_pairs_max antiphase_pairs_max "
                   "step_dev_max falling_offset_min falling_offset_max freq_mhz_min "
                   "power_mw_max tq_ratio_max td_ref_ps")


def summary_line(corner, result):
    """One corner: a letter per mode (s stable, u undecided, x unstable) and the figures."""
    letters = "".join({"stable": "s", "undecided": "u", "unstable": "x"}[mode.verdict]
                      for mode in result.modes)
    counted = result.counted
    if not counted:
        return f"{corner} {letters} " + " ".join(["-"] * 9) + f" {result.td_ref * 1e12:.2f}"
    falls = [mode.falling_offset for mode in counted]
    return (f"{corner} {letters} {min(mode.unique for mode in counted)} "
            f"{max(mode.inphase for mode in counted)} {max(mode.antiphase for mode in counted)} "
            f"{max(mode.step_dev for mode in counted):.3f} {min(falls):+.3f} {max(falls):+.3f} "
            f"{min(mode.frequency for mode in counted) / 1e6:.1f} "
            f"{max(mode.power for mode in counted) * 1e3:.3f} "
            f"{max(result.tq_ratio(mode) for mode in counted):.4f} {result.td_ref * 1e12:.2f}")


# Local runs


def run_local(folder, design, corner, temp, vdd, netlists="build/netlists", **lengths):
    """Write the deck with a local header into folder and run it in one ngspice process.

    Returns the wall time of the ngspice process in seconds.
    """
    import subprocess

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = local_header(design, corner, temp, vdd, netlists)
    (folder / DECK).write_text(deck_text(design, header, **lengths))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    print(f"modes: ngspice in {folder}", flush=True)
    begun = clock.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            process = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log,
                                     stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
    if process.returncode != 0:
        raise BenchError(f"ngspice failed with exit code {process.returncode}, see "
                         f"{folder / 'ngspice.log'}")
    wall = clock.monotonic() - begun
    (folder / INCLUDED_FILE).write_text(included_digest(deck_text(design, header, **lengths)))
    (folder / WALL_FILE).write_text(f"{wall:.1f}\n")
    return wall


def included_digest(deck):
    """One line per netlist that a deck includes: its path and the SHA-256 of its text."""
    import hashlib

    lines = []
    for line in deck.splitlines():
        if line.lower().startswith(".include "):
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            try:
                digest = hashlib.sha256(path.read_bytes()).hexdigest()
            except OSError:
                digest = "missing"
            lines.append(f"{path} {digest}")
    return "\n".join(lines) + "\n"


def finished_wall(folder, deck):
    """Wall time of a finished local run of exactly this deck on the netlists it includes
    today, or None. The netlists count because a folder's copies keep their paths when
    their contents change."""
    folder = Path(folder)
    try:
        if (folder / DECK).read_text() != deck:
            return None
        if (folder / INCLUDED_FILE).read_text() != included_digest(deck):
            return None
        return float((folder / WALL_FILE).read_text())
    except (OSError, ValueError):
        return None


def finished_or_run(folder, design, corner, temp, vdd, netlists, measure_only, **lengths):
    """Wall time of the folder's finished run of this deck, or of a new run of it."""
    header = local_header(design, corner, temp, vdd, netlists)
    wall = finished_wall(folder, deck_text(design, header, **lengths))
    if wall is not None:
        print(f"modes: {folder} holds a finished run of this deck", flush=True)
        return wall
    if measure_only:
        raise BenchError(f"{folder} holds no finished run of this deck")
    return run_local(folder, design, corner, temp, vdd, netlists, **lengths)


def rate_lines(folder, design, title):
    """Each run's own change and the two runs' distance for every mode, period by period."""
    lines = [f"# {title}",
             "# change: largest circular shift in tq of any node's rising phase from the period "
             "before, run ahead / behind",
             "# distance: largest circular distance in tq between the two runs' rising phases",
             "# modes: mode read by the run ahead / behind in each period, - where the columns "
             "disagree",
             "# mode period change_ahead_tq change_behind_tq distance_tq mode_ahead mode_behind"]
    for mode in range(1, design.rings):
        found = {}
        for direction in DIRECTIONS:
            run = read_run(Path(folder) / seed_file(mode, direction), design)
            found[direction] = phases.patterns(run.crossings, design.stages, design.rings)
        count = min(len(pattern) for pattern in found.values())
        moves = {direction: [None] + phases.changes(pattern, design.stages, design.rings)
                 for direction, pattern in found.items()}
        for index in range(count):
            ahead, behind = found["ahead"][index], found["behind"][index]
            read = [phases.pattern_mode(pattern, design.stages, design.rings)[0]
                    for pattern in (ahead, behind)]
            change = ["-" if moves[direction][index] is None else f"{moves[direction][index]:.4f}"
                      for direction in DIRECTIONS]
            lines.append(f"{mode} {index} {' '.join(change)} "
                         f"{phases.distance(ahead, behind, design.stages, design.rings):.4f} "
                         + " ".join(str(value) if value else "-" for value in read))
    return lines


def window_lines(folder, design, windows, settle=SETTLE, span=SPAN, factor=FACTOR,
                 direction="ahead"):
    """Verdict and change ratio of every mode of one run per mode, for each window length.

    A window is clear when every unstable mode strays or grows by 1.5 times the factor and
    every stable mode ends at the floor or shrinks by as much. The run length is in counted
    periods, the settling count, the window and the spare periods.
    """
    runs = {mode: read_run(Path(folder) / seed_file(mode, direction), design)
            for mode in range(1, design.rings)}
    lines = [f"# one run a mode ({direction}), settle {settle}, span {span}, factor {factor:g}; "
             "per mode the verdict (s stable, u undecided, x unstable) and the largest change "
             "over the last span over the largest over the first, or the period it strayed",
             "# window counted_periods clear " + " ".join(f"mode{mode}" for mode in runs)]
    for window in windows:
        words, clear = [], True
        for mode, run in runs.items():
            try:
                verdict = phases.stability(run.crossings, design.stages, design.rings, mode,
                                           settle, window, factor, span)
            except PhaseError as error:
                raise BenchError(f"mode {mode}, window {window}: {error}") from None
            letter = {"stable": "s", "undecided": "u", "unstable": "x"}[verdict.verdict]
            strayed = [index for index, read in enumerate(verdict.modes) if read != mode]
            if strayed:
                words.append(f"{letter}@{settle + strayed[0]}")
                continue
            if verdict.change_end <= phases.CONVERGED_TQ + phases.EPS:
                words.append(f"{letter}:floor")
                continue
            ratio = verdict.change_end / verdict.change_start
            words.append(f"{letter}:{ratio:.3g}")
            if not (ratio >= 1.5 * factor - phases.EPS or ratio <= 1 / (1.5 * factor) + phases.EPS):
                clear = False
        lines.append(f"{window} {settle + window + SPARE} {'yes' if clear else 'no'} "
                     + " ".join(words))
    return lines


# Simulator settings

# Candidates against today's setting: time steps per reference period, .options and, where
# given, whether the seeded runs halt to stop early (the bench's deck does)
SETTINGS = {
    "steps100": (100, ()),
    "steps75": (75, ()),
    "steps50": (50, ()),
    "reltol2e-3": (100, ("reltol=2e-3",)),
    "gear": (100, ("method=gear",)),
    "steps50_reltol2e-3": (50, ("reltol=2e-3",)),
    "steps90": (90, ()),
    "steps85": (85, ()),
    "steps90_reltol2e-3": (90, ("reltol=2e-3",)),
    "steps85_reltol2e-3": (85, ("reltol=2e-3",)),
    "steps100_klu": (100, ("klu",)),
    "steps85_reltol2e-3_klu": (85, ("reltol=2e-3", "klu")),
    "steps85_reltol2e-3_klu_full": (85, ("reltol=2e-3", "klu"), False),
}
BASE_SETTING = "steps100"
SETTING_MODES = (3, 4, 5)


def setting(name):
    """Steps, options and early stop of a candidate setting."""
    steps, options, *rest = SETTINGS[name]
    return steps, options, (rest[0] if rest else True)

# Largest move a kept setting may cause: a time figure in tq, a frequency as a fraction
MOVE_TQ = 0.01
MOVE_FREQUENCY = 1e-3


@dataclass(frozen=True)
class Moves:
    """Largest moves of one setting's figures against the base setting's."""

    time_tq: float
    time_figure: str
    frequency: float
    frequency_figure: str
    power: float
    changed: tuple

    @property
    def kept(self):
        return (not self.changed and self.time_tq <= MOVE_TQ + phases.EPS
                and self.frequency <= MOVE_FREQUENCY + phases.EPS)


def matched_modes(base, other, verb, missing, extra):
    """Modes that enter the figures in both results, as (label, base mode, other mode), and
    every change between them: a mode that one result lacks, a verdict, or a phase or pair
    count. verb joins the two values of a change, missing and extra end the line of a mode
    that the other result lacks or that only it has."""
    found = {mode.mode: mode for mode in other.modes}
    known = {mode.mode for mode in base.modes}
    changes = [f"mode {mode} {extra}" for mode in sorted(set(found) - known)]
    pairs = []
    for mode in base.modes:
        label = f"mode {mode.mode}"
        twin = found.get(mode.mode)
        if twin is None:
            changes.append(f"{label} {missing}")
            continue
        if twin.verdict != mode.verdict:
            changes.append(f"{label} {mode.verdict} {verb} {twin.verdict}")
            continue
        if not mode.counted:
            continue
        for name in ("unique", "inphase", "antiphase"):
            if getattr(twin, name) != getattr(mode, name):
                changes.append(f"{label} {name} {getattr(mode, name)} {verb} "
                               f"{getattr(twin, name)}")
        pairs.append((label, mode, twin))
    return pairs, changes


def setting_moves(base, other, design):
    """Moves of every figure from the base result to the other, over the base's modes.

    Step deviation, falling offset and offset error (a mode step is 2N tq) move in tq,
    each mode's frequency and the reference delay as a fraction. A verdict, phase count or
    pair count that differs is a change, and so is a mode that one result lacks.
    """
    pairs, changed = matched_modes(base, other, "to", "missing", "missing from the base")
    times, frequencies, powers = [(0.0, "none")], [(0.0, "none")], [0.0]
    frequencies.append((abs(other.td_ref / base.td_ref - 1), "td_ref"))
    for label, mode, twin in pairs:
        times += [(abs(twin.step_dev - mode.step_dev), f"{label} step_dev"),
                  (abs(twin.falling_offset - mode.falling_offset), f"{label} falling_offset"),
                  (abs(twin.offset_error - mode.offset_error) * 2 * design.stages,
                   f"{label} offset_error")]
        frequencies.append((abs(twin.frequency / mode.frequency - 1), f"{label} frequency"))
        powers.append(abs(twin.power / mode.power - 1))
    time_move, time_figure = max(times, key=lambda move: move[0])
    frequency_move, frequency_figure = max(frequencies, key=lambda move: move[0])
    return Moves(time_move, time_figure, frequency_move, frequency_figure, max(powers),
                 tuple(changed))


def setting_lines(results, walls, design, base_name=BASE_SETTING):
    """Figures of every setting, and each one's moves against the base setting."""
    lines = ["# setting steps options early_stop ngspice_s td_ref_ps | per mode: mode verdict MHz "
             "step_dev falling_offset_tq offset_error unique mW; ngspice_s is the run's wall "
             "time, which grows with the runs that shared the machine, so compare it only "
             "between runs made side by side"]
    for name, result in results.items():
        steps, options, early_stop = setting(name)
        words = [name, str(steps), ",".join(options) or "-", "yes" if early_stop else "no",
                 f"{walls[name]:.1f}",
                 f"{result.td_ref * 1e12:.3f}", "|"]
        for mode in result.modes:
            if mode.counted:
                words += [str(mode.mode), mode.verdict, f"{mode.frequency / 1e6:.3f}",
                          f"{mode.step_dev:.4f}", f"{mode.falling_offset:+.4f}",
                          f"{mode.offset_error:.5f}", str(mode.unique), f"{mode.power * 1e3:.4f}"]
            else:
                words += [str(mode.mode), mode.verdict]
        lines.append(" ".join(words))
    lines += ["# setting largest_move_tq figure largest_frequency_move_percent figure "
              "power_move_percent changes kept"]
    base = results[base_name]
    for name, result in results.items():
        moves = setting_moves(base, result, design)
        lines.append(f"{name} {moves.time_tq:.4f} {moves.time_figure.replace(' ', '_')} "
                     f"{moves.frequency * 100:.4f} {moves.frequency_figure.replace(' ', '_')} "
                     f"{moves.power * 100:.3f} "
                     f"{';'.join(change.replace(' ', '_') for change in moves.changed) or '-'} "
                     f"{'yes' if moves.kept else 'no'}")
    return lines


# Extraction comparison

# Largest difference of the sign-off netlist's figures from signoff's own RC netlist: step
# deviation and falling offsets in tq, frequency, td_ref and power as a fraction
COMPARE_TQ = 0.02
COMPARE_FRACTION = 5e-3
LIMITS_FILE = "signoff/ccro.limits.toml"


@dataclass(frozen=True)
class Difference:
    """One figure of both results and how far apart they lie."""

    figure: str
    reference: float
    own: float
    unit: str

    @property
    def move(self):
        if self.unit == "tq":
            return abs(self.own - self.reference)
        return abs(self.own / self.reference - 1)

    @property
    def limit(self):
        return COMPARE_TQ if self.unit == "tq" else COMPARE_FRACTION

    @property
    def passed(self):
        return self.move <= self.limit + phases.EPS


def extraction_differences(reference, own):
    """Every figure of the own result against the reference result, and every change of a
    verdict or a count, mode by mode."""
    pairs, changes = matched_modes(reference, own, "against", "missing from the own result",
                                   "only in the own result")
    differences = [Difference("td_ref", reference.td_ref, own.td_ref, "fraction")]
    for label, mode, twin in pairs:
        differences += [Difference(f"{label} step_dev", mode.step_dev, twin.step_dev, "tq"),
                        Difference(f"{label} falling_offset", mode.falling_offset,
                                   twin.falling_offset, "tq"),
                        Difference(f"{label} frequency", mode.frequency, twin.frequency,
                                   "fraction"),
                        Difference(f"{label} power", mode.power, twin.power, "fraction")]
    return differences, changes


def counted_periods(folder, design, result):
    """Counted periods that a finished run folder simulated: every run's length over
    PERIOD_RATIO reference periods."""
    counted = PERIOD_RATIO * result.td_ref * 2 * design.stages
    files = [REF_FILE] + [seed_file(mode, direction) for mode, direction in seeds(design)]
    total = 0.0
    for name in files:
        try:
            time = phases.column(phases.read_waveforms(Path(folder) / name), "time")
        except PhaseError as error:
            raise BenchError(str(error)) from None
        total += (time[-1] - time[0]) / counted
    return total


def read_corners(path=LIMITS_FILE):
    """Name, process, temperature and supply of every corner of a limits file."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            found = tomllib.load(handle).get("corner", [])
        corners = [(c["name"], c["process"], float(c["temp"]), float(c["vdd"])) for c in found]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"cannot read the corners of {path}: {error}") from None
    if not corners:
        raise BenchError(f"{path} names no corner")
    return corners


def comparison_lines(results, costs, corners, sides):
    """The comparison table: every figure of both netlists at each corner, then the price."""
    lines = ["# corner figure reference own difference limit verdict; differences in tq, or in "
             "percent for frequency, td_ref and power"]
    failed = 0
    for name, *_ in corners:
        differences, changes = extraction_differences(results["reference", name],
                                                       results["own", name])
        letters = {side: "".join({"stable": "s", "undecided": "u", "unstable": "x"}[mode.verdict]
                                 for mode in results[side, name].modes)
                   for side in ("reference", "own")}
        lines.append(f"{name} verdicts {letters['reference']} {letters['own']} - - "
                     f"{'pass' if not changes else 'FAIL'}")
        for change in changes:
            lines.append(f"{name} change {change.replace(' ', '_')} - - - FAIL")
        for difference in differences:
            scale = (lambda value: f"{value:+.4f}") if difference.unit == "tq" else (
                lambda value: f"{value:.6g}")
            move = (f"{difference.move:.4f}" if difference.unit == "tq"
                    else f"{difference.move * 100:.3f}%")
            limit = (f"{difference.limit:g}" if difference.unit == "tq"
                     else f"{difference.limit * 100:g}%")
            lines.append(f"{name} {difference.figure.replace(' ', '_')} "
                         f"{scale(difference.reference)} {scale(difference.own)} {move} {limit} "
                         f"{'pass' if difference.passed else 'FAIL'}")
        failed += len(changes) + sum(1 for difference in differences if not difference.passed)
    lines += ["# price: side corner ngspice_s counted_periods s_per_counted_period, each run one "
              "ngspice process on one core"]
    for side in sides:
        for name, *_ in corners:
            wall, periods = costs[side, name]
            lines.append(f"price {side} {name} {wall:.1f} {periods:.1f} {wall / periods:.3f}")
    lines.append(f"comparison: {'PASS' if not failed else f'FAIL ({failed} figures)'}")
    return lines, failed


def compare_command(args, design, argv):
    """Run the modes bench on both netlists (and the schematic) at every corner and compare."""
    from concurrent.futures import ThreadPoolExecutor

    corners = read_corners(args.limits)
    sides = {"reference": args.reference, "own": args.own}
    if args.schematic:
        sides["schematic"] = args.schematic
    jobs = [(side, corner) for corner in corners for side in sides]

    # A folder that already holds a finished run of the same deck is measured again, not rerun
    def one(job):
        side, (name, process, temp, vdd) = job
        return finished_or_run(Path(args.folder) / f"{side}_{name}", design, process, temp, vdd,
                               sides[side], args.measure_only)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        walls = dict(zip(jobs, pool.map(one, jobs)))
    results, costs = {}, {}
    for (side, corner), wall in walls.items():
        folder = Path(args.folder) / f"{side}_{corner[0]}"
        results[side, corner[0]] = evaluate(folder, design)
        costs[side, corner[0]] = (wall, counted_periods(folder, design, results[side, corner[0]]))
    command = "python -m urban_lattice.benches.modes " + " ".join(
        argv if argv is not None else sys.argv[1:])
    lines = [f"# written by {command}",
             f"# modes bench on the netlists in {args.own} (own) against {args.reference} "
             f"(reference) at the corners of {args.limits}; agreement asks for equal verdicts, "
             f"phase and pair counts, step deviation and falling offsets within {COMPARE_TQ:g} tq, "
             f"frequency, td_ref and power within {COMPARE_FRACTION * 100:g} %",
             *([f"# run folders made by {args.runs}"] if args.runs else [])]
    table, failed = comparison_lines(results, costs, corners, list(sides))
    lines += table
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"modes: wrote {args.out}", flush=True)
    return 1 if failed else 0


# Command line


def post(folder, design, corner):
    """Print every figure of a finished run folder and write its step histogram."""
    result = evaluate(folder, design)
    for line in verdict_lines(result):
        print(f"# {line}")
    print("\n".join(figure_lines(result)), flush=True)
    (Path(folder) / HISTOGRAM).write_text("\n".join(histogram_lines(result, corner)) + "\n")
    return result


def settings_command(args, design, argv):
    """Run every chosen setting on SETTING_MODES at one corner and compare their figures."""
    from concurrent.futures import ThreadPoolExecutor

    folders = {name: Path(args.folder) / name for name in args.only}
    if args.base not in folders:
        raise BenchError(f"the settings must include {args.base}, the base of the comparison")

    # A folder that already holds a finished run of the same deck is measured again, not rerun
    def one(name):
        steps, options, early_stop = setting(name)
        return finished_or_run(folders[name], design, args.corner, args.temp, args.vdd,
                               args.netlists, args.measure_only, steps=steps,
                               only=SETTING_MODES, options=options, early_stop=early_stop)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        walls = dict(zip(folders, pool.map(one, folders)))
    results = {name: evaluate(folder, design, only=SETTING_MODES)
               for name, folder in folders.items()}
    command = "python -m urban_lattice.benches.modes " + " ".join(
        argv if argv is not None else sys.argv[1:])
    lines = [f"# written by {command}",
             f"# {design.stages}x{design.rings} array from the netlists in {args.netlists}, "
             f"{args.corner}, {args.temp:g} C, "
             f"{args.vdd:g} V, modes {', '.join(str(mode) for mode in SETTING_MODES)} seeded "
             f"once, settle {SETTLE}, window {WINDOW}, span {SPAN}, factor {FACTOR:g}; base "
             f"{args.base}; kept when no figure moves by more than {MOVE_TQ:g} tq and no "
             f"frequency by more than {MOVE_FREQUENCY * 100:g} %"]
    lines += setting_lines(results, walls, design, args.base)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"modes: wrote {args.out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.benches.modes",
                                     description="Seeded modes bench of the CCRO array")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the deck that signoff runs")
    deck.add_argument("--out", required=True, type=Path)
    after = commands.add_parser("post", help="figures of a finished run folder")
    after.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    table = commands.add_parser("table", help="one line per corner folder of a finished run")
    table.add_argument("folders", nargs="+", type=Path, help="run folders, one per corner")
    table.add_argument("--out", required=True, type=Path)
    table.add_argument("--runs", help="the command that made the run folders, for the header")
    for name, text in (("run", "run the bench outside signoff"),
                       ("study", "long runs ahead and behind: each run's change and the two "
                                 "runs' distance, period by period"),
                       ("settings", "simulator settings against today's on a few modes")):
        local = commands.add_parser(name, help=text)
        local.add_argument("--corner", default="tt", choices=("tt", "ss", "ff", "sf", "fs"))
        local.add_argument("--temp", type=float, default=27.0)
        local.add_argument("--vdd", type=float, default=DESIGN.vdd)
        local.add_argument("--folder", required=True)
        local.add_argument("--netlists", default="build/netlists")
        if name != "settings":
            local.add_argument("--steps", type=int, default=STEPS_PER_REF_PERIOD,
                               help="time steps per reference period")
        if name == "study":
            local.add_argument("--periods", type=int, default=80,
                               help="run length in counted periods")
            local.add_argument("--ratio", type=float, default=PERIOD_RATIO)
            local.add_argument("--windows", type=int, nargs="+", default=list(range(14, 62, 2)),
                               help="window lengths for the one-run table")
            local.add_argument("--runs", help="with --measure-only, the command that made the "
                                              "run folder, for the header")
        if name in ("study", "settings"):
            local.add_argument("--out", required=True, type=Path)
            local.add_argument("--measure-only", action="store_true")
        if name == "settings":
            local.add_argument("--only", nargs="+", choices=list(SETTINGS),
                               default=list(SETTINGS))
            local.add_argument("--jobs", type=int, default=1,
                               help="settings run side by side, one ngspice process each")
            local.add_argument("--base", choices=list(SETTINGS), default=BASE_SETTING,
                               help="the setting that the others are compared with")
    compare = commands.add_parser("compare", help="the sign-off netlist against signoff's RC "
                                  "netlist at every corner of a limits file")
    compare.add_argument("--reference", required=True, help="folder of signoff's RC netlists")
    compare.add_argument("--own", required=True, help="folder of the sign-off netlists")
    compare.add_argument("--schematic", help="folder of schematic netlists, run alongside for "
                                             "the price")
    compare.add_argument("--limits", default=LIMITS_FILE)
    compare.add_argument("--folder", required=True)
    compare.add_argument("--jobs", type=int, default=1)
    compare.add_argument("--out", required=True, type=Path)
    compare.add_argument("--measure-only", action="store_true")
    compare.add_argument("--runs", help="how the run folders were made, for the header")
    args = parser.parse_args(argv)
    design = DESIGN

    try:
        if args.command == "deck":
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(deck_text(design))
            print(f"modes: wrote {args.out}", flush=True)
        elif args.command == "post":
            folder = args.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BenchError("no run folder: give --folder or set SIGNOFF_DIR")
            post(folder, design, os.environ.get("SIGNOFF_CORNER", "unnamed corner"))
        elif args.command == "table":
            command = "python -m urban_lattice.benches.modes " + " ".join(
                str(word) for word in (argv if argv is not None else sys.argv[1:]))
            lines = [f"# written by {command}",
                     *([f"# run folders made by {args.runs}"] if args.runs else []),
                     "# verdicts: one letter per mode from 1 (s stable, u undecided, x unstable); "
                     "figures over the stable and undecided modes, falling offsets in tq",
                     f"# {SUMMARY_COLUMNS}"]
            for folder in args.folders:
                print(f"modes: measuring {folder}", flush=True)
                lines.append(summary_line(folder.name, evaluate(folder, design)))
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text("\n".join(lines) + "\n")
            print(f"modes: wrote {args.out}", flush=True)
        elif args.command == "run":
            run_local(args.folder, design, args.corner, args.temp, args.vdd, args.netlists,
                      steps=args.steps)
            post(args.folder, design, f"{args.corner}, {args.temp:g} C, {args.vdd:g} V")
        elif args.command == "study":
            if not args.measure_only:
                run_local(args.folder, design, args.corner, args.temp, args.vdd, args.netlists,
                          periods=args.periods, ratio=args.ratio, steps=args.steps,
                          directions=tuple(DIRECTIONS), early_stop=False)
            command = "python -m urban_lattice.benches.modes " + " ".join(
                argv if argv is not None else sys.argv[1:])
            made = f"\n# run folder made by {args.runs}" if args.runs else ""
            title = (f"written by {command}{made}\n# {design.stages}x{design.rings} array from "
                     f"{args.netlists}, "
                     f"{args.corner}, {args.temp:g} C, {args.vdd:g} V, seeds {SKEW_STEPS:g} mode "
                     f"step ahead and behind on ring {skew_ring(design)}, "
                     f"{args.periods} counted periods of {args.ratio:g} T_ref a seed, "
                     f"{args.steps} time steps per reference period, sampler gate "
                     f"{design.sampler_n.w:g}/{design.sampler_n.l:g} on every node")
            lines = window_lines(args.folder, design, args.windows)
            lines += rate_lines(args.folder, design, title)
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text("\n".join(lines) + "\n")
            print(f"modes: wrote {args.out}", flush=True)
        elif args.command == "compare":
            return compare_command(args, design, argv)
        else:
            settings_command(args, design, argv)
    except (BenchError, DesignError) as error:
        print(f"modes: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
