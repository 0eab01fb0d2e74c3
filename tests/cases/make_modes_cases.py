# Waveform cases for the modes bench tests

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from urban_lattice.benches import modes  # noqa: E402
from urban_lattice.design import Design  # noqa: E402
from urban_lattice.theory import rising_phase  # noqa: E402

HERE = Path(__file__).resolve().parent
OUT = HERE / "modes"
PS = 1e-12

SMALL = Design(stages=3, rings=3)
LARGE = Design(stages=5, rings=7)

# Supply, trip level and the supply current's slow rise, 1 + t / 10 ns
VDD = 1.8
TRIP = 0.86
CURRENT_RISE = 10e-9

# First rising crossing of node (0, 0), in tq of the run
START_TQ = 2.0

# Small array: period of a run, reference inverter delay
PERIOD_PS = 900.0
TD_PS = 80.0

# Verdict counts the runs are drawn for, and their length: the window of periods 2 to 7
# and one spare period after it. The tests pass these counts, never the bench's own.
SETTLE = 2
WINDOW = 6
SPAN = 2
FACTOR = 2.0
COUNT = SETTLE + WINDOW + 1


# Waveforms


def edge_waves(time, crossings, slope, level=TRIP, vdd=VDD):
    """Trapezoid edges through the level at each crossing, clipped to the rails.

    Every edge is a straight ramp across the level, so a crossing interpolated between the
    two samples around it lands exactly on the placed time.
    """
    times = np.array([t for t, _ in crossings])
    signs = np.array([sign for _, sign in crossings])
    after = np.clip(np.searchsorted(times, time), 1, len(times) - 1)
    before = after - 1
    nearest = np.where(time - times[before] < times[after] - time, before, after)
    return np.clip(level + signs[nearest] * slope * (time - times[nearest]), 0.0, vdd)


def number(value, digits):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def written(value):
    """A time as wrdata_text writes it and the reader reads it back."""
    return float(number(value, 6))


def wrdata_text(columns):
    """Columns in the layout of ngspice's wrdata: a header of names, then rows of numbers."""
    names = list(columns)
    digits = {"time": 6}
    lines = [" ".join(names)]
    for row in zip(*columns.values()):
        lines.append(" ".join(number(value, digits.get(name, 5 if name.startswith("i(") else 4))
                              for name, value in zip(names, row)))
    return "\n".join(lines) + "\n"


def run_text(design, mode, count=COUNT, period_ps=None, shift=None, late_fall=0.0,
             current_ma=1.5, step_tq=1.0, ramp_tq=4.0, trip=TRIP, column_modes=None,
             silent=None, drop=(), midpoint=False, exact=False):
    """wrdata text of one seeded run: count full periods of node (0, 0) and 2 tq more.

    shift(p, node) moves a node's crossings in period p by that many tq, and periods past
    the last one keep the last one's shift. Each falling crossing lies half a period after
    its rising one, or with midpoint halfway to the node's next rising one, and late_fall
    moves it later still. column_modes gives each stage its own mode, silent holds one
    node at 0 V, and drop leaves columns out. With exact, every crossing is rounded to the
    written time and sampled there, so that the reader finds it on the level itself.
    """
    total = 2 * design.stages * design.rings
    period = (period_ps or PERIOD_PS) * PS
    tq = period / total
    start = START_TQ * tq
    stop = start + (count * total + 2) * tq
    time = np.arange(round(stop / (step_tq * tq)) + 1) * step_tq * tq

    # Place every crossing, one period either side of the file
    placed = {}
    for k, j in modes.array_nodes(design):
        slot = rising_phase(design.stages, design.rings, (column_modes or {}).get(k, mode), k, j)
        rises = []
        for p in range(-1, count + 3):
            moved = shift(min(max(p, 0), count - 1), (k, j)) if shift else 0.0
            if (k, j) == (0, 0):
                assert moved == 0.0, "the rising edge of node (0, 0) sets the periods"
            rises.append(start + (p * total + slot + moved) * tq)
        crossings = []
        for rise, following in zip(rises, rises[1:]):
            fall = (rise + following) / 2 if midpoint else rise + total / 2 * tq
            crossings += [(rise, 1), (fall + late_fall * tq, -1)]
        if exact:
            crossings = [(written(t), sign) for t, sign in crossings]
        placed[k, j] = crossings

    # Sample on every crossing inside the file as well
    if exact:
        inside = [t for crossings in placed.values() for t, _ in crossings if 0 < t < stop]
        time = np.union1d([written(t) for t in time], inside)

    columns = {"time": time}
    for node, crossings in placed.items():
        wave = edge_waves(time, crossings, VDD / (ramp_tq * tq), trip)
        columns[f"v({modes.array_net(node)})"] = np.zeros_like(time) if node == silent else wave
    columns["v(trip)"] = np.full_like(time, trip)
    columns["v(varray)"] = np.full_like(time, VDD)
    columns["i(varray)"] = -current_ma * 1e-3 * (1 + time / CURRENT_RISE)
    for name in drop:
        del columns[name]
    return wrdata_text(columns)


def ref_text(design, count=10, td_ps=TD_PS, step_td=0.5, ramp_td=2.0, trip=TRIP):
    """wrdata text of the reference ring: count periods of 2N inverter delays."""
    td = td_ps * PS
    total = 2 * design.stages
    start = td
    time = np.arange(round((start + count * total * td + td) / (step_td * td)) + 1) * step_td * td
    columns = {"time": time}
    for k in range(design.stages):
        slot = (k * (design.stages + 1)) % total
        crossings = []
        for p in range(-1, count + 2):
            rise = start + (p * total + slot) * td
            crossings += [(rise, 1), (rise + design.stages * td, -1)]
        columns[f"v({modes.ref_net(k)})"] = edge_waves(time, crossings, VDD / (ramp_td * td), trip)
    columns["v(trip)"] = np.full_like(time, trip)
    columns["v(vref)"] = np.full_like(time, VDD)
    columns["i(vref)"] = np.full_like(time, -0.2e-3)
    return wrdata_text(columns)


# Seeded runs: where a ring sits in each period


def ring_move(ring, amount):
    """Shift that moves one ring by amount(p) tq."""
    return lambda p, node: amount(p) if node[1] == ring else 0.0


def ring_path(ring, positions):
    """Shift that holds one ring positions[p] tq late in period p."""
    return ring_move(ring, lambda p: positions[p])


def rings_path(positions):
    """Shift that holds each ring j positions[j][p] tq late in period p."""
    return lambda p, node: positions[node[1]][p] if node[1] in positions else 0.0


# Ring 1 of the small array in mode 1, in tq late of its place, periods 0 to 8. Each
# comment gives the changes of the window periods 2 to 7, of which the first two and the
# last two are the spans. Every ring of mode 1 holds a node that rises with node (0, 0),
# so no position is early: such a node would leave the period at its start.
PATHS = {
    # 0.3 0.2 0.12 0.08 0.04 0.01: shrinks from 0.3 to 0.04 tq, past the factor
    "converge": [1.3, 1.0, 0.7, 0.5, 0.38, 0.3, 0.26, 0.25, 0.25],
    # 0.1 0.15 0.2 0.3 0.4 0.5: the ring leaves its place, from 0.15 to 0.5 tq
    "diverge": [0.1, 0.15, 0.25, 0.4, 0.6, 0.9, 1.3, 1.8, 2.4],
    # 0.3 0.2 0.25 0.2 0.25 0.2: a steady drift, from 0.3 to 0.25 tq
    "undecided": [0.2, 0.5, 0.8, 1.0, 1.25, 1.45, 1.7, 1.9, 2.1],
    # 0.5 0.42 0.35 0.29 0.245 0.205: a damped swing that shrinks by 0.49 over the window
    "slow": [0.7, 1.25, 0.75, 1.17, 0.82, 1.11, 0.865, 1.07, 0.9],
    # 0.1 0.15 0.2 0.3 0.4 0.02: growth from 0.15 to 0.4 tq, one period of it dips
    "beat_end": [0.2, 0.2, 0.3, 0.45, 0.65, 0.95, 1.35, 1.37, 1.9],
    # 0.02 0.3 0.3 0.3 0.3 0.3: a steady drift whose first period dips
    "beat_start": [0.2, 0.2, 0.22, 0.52, 0.82, 1.12, 1.42, 1.72, 2.02],
    # 1 1 1 1 2.02 1: a swing of 1 tq whose end grows 2.02 times
    "grow_past": [0.5, 0.5, 1.5, 0.5, 1.5, 0.5, 2.52, 1.52, 1.52],
    # 1 1 1 1 1.98 1: grows 1.98 times
    "grow_short": [0.5, 0.5, 1.5, 0.5, 1.5, 0.5, 2.48, 1.48, 1.48],
    # 1 1 0.495 0.495 0.495 0.495: shrinks 2.02 times
    "shrink_past": [0.5, 0.5, 1.5, 0.5, 0.995, 0.5, 0.995, 0.5, 0.5],
    # 1 1 0.505 0.505 0.505 0.505: shrinks 1.98 times
    "shrink_short": [0.5, 0.5, 1.5, 0.5, 1.005, 0.5, 1.005, 0.5, 0.5],
    # 0.005 0.005 0.005 0.005 0.01 0.01: doubles, to the floor of 0.01 tq exactly
    "floor_at": [0.5, 0.5, 0.505, 0.51, 0.515, 0.52, 0.53, 0.54, 0.54],
    # 0.005 0.005 0.005 0.005 0.0102 0.0102: grows 2.04 times, to just above the floor
    "floor_above": [0.5, 0.5, 0.505, 0.51, 0.515, 0.52, 0.5302, 0.5404, 0.5404],
}

# Stray: ring 1 closes in, 0.05 to 0.01 tq a period, then in period 7, the last of the
# window, ring j jumps 6 j tq late, which is mode 2
STRAY = {1: [0.3, 0.25, 0.2, 0.16, 0.13, 0.11, 0.1, 6.0, 6.0],
         2: [0.0] * 7 + [12.0, 12.0]}


def path_text(name):
    return run_text(SMALL, 1, shift=ring_path(1, PATHS[name]), exact=True)


# Folder: mode 1 converges with ring 1 0.1 tq late, so that its crossings merge in
# threes, and mode 2 stays within the factor with ring 2 2.9 tq late, where its rises lie
# 0.1 tq from half a period off others. Each holds still over the last two periods of
# the window, so the figures of period 7 come from one fixed pattern.
FOLDER = {
    "ring": {1: 1, 2: 2},
    # 0.15 0.1 0.08 0.06 0.06 0 and 0.3 0.2 0.25 0.25 0.2 0
    "positions": {1: [0.7, 0.55, 0.4, 0.3, 0.22, 0.16, 0.1, 0.1, 0.1],
                  2: [2.5, 2.6, 2.9, 2.7, 2.95, 2.7, 2.9, 2.9, 2.9]},
    "period_ps": {1: 900.0, 2: 936.0},
    "current_ma": {1: 1.8, 2: 1.5},
    "late_fall": {1: 0.1, 2: -0.5},
}


def swapped(table):
    return {key: {1: values[2], 2: values[1]} for key, values in table.items()}


def folder_files(design=SMALL, table=None):
    """Run folder of the small array: the reference ring and one run a mode."""
    table = table or FOLDER
    files = {modes.REF_FILE: ref_text(design)}
    for mode in range(1, design.rings):
        shift = ring_path(table["ring"][mode], table["positions"][mode])
        files[modes.seed_file(mode, "ahead")] = run_text(
            design, mode, period_ps=table["period_ps"][mode], shift=shift,
            current_ma=table["current_ma"][mode], late_fall=table["late_fall"][mode],
            exact=True)
    return files


def truncated():
    # Cut the last row after its fourth field, as a run stopped while writing would
    lines = run_text(SMALL, 1, count=2).splitlines()
    lines[-1] = " ".join(lines[-1].split()[:4])
    return "\n".join(lines)


CASES = {
    "folder_3x3": lambda: folder_files(),
    **{f"{name}_3x3_m1": (lambda name=name: {f"{name}_3x3_m1.txt": path_text(name)})
       for name in PATHS},
    "stray_3x3_m1": lambda: {"stray_3x3_m1.txt": run_text(SMALL, 1, shift=rings_path(STRAY),
                                                          exact=True)},
    "missing_column_3x3": lambda: {"missing_column_3x3.txt":
                                   run_text(SMALL, 1, count=2, drop=("v(P_1_2)",))},
    "truncated_3x3": lambda: {"truncated_3x3.txt": truncated()},
    "silent_3x3": lambda: {"silent_3x3.txt": run_text(SMALL, 1, count=2, silent=(2, 1))},
}


def build(name):
    """Files of one case, keyed by their path under tests/cases/modes."""
    files = CASES[name]()
    if name.startswith("folder"):
        return {f"{name}/{file}": text for file, text in files.items()}
    return files


# ngspice fixture: one period of the 5x7 schematic array at tt, and the reference ring

SIMULATION = ROOT / "build" / "modes_fixture"
FIXTURE_WAVES = "ngspice_5x7_m4_tt.txt"
FIXTURE_REF = "ngspice_ref_tt.txt"
FIXTURE_MEAS = "ngspice_tt_meas.txt"

# Array run: seeded mode, length, largest step, and the rising edges that bound the period
SIM_MODE = 4
SIM_STOP = 13.5e-9
SIM_STEP = 8e-12
SIM_RISES = (13, 14)

# Reference run: rising edges of R_0 that bound four periods, and the one before the last
REF_STOP = 7.5e-9
REF_STEP = 5e-12
REF_RISES = (3, 6, 7)

# Excerpt margin either side, in periods: a whole period, so that the rising crossings
# around every falling crossing of the period are in the excerpt
MARGIN = 1.0

COMMAND = ".venv/bin/python tests/cases/make_modes_cases.py --simulate"


def meas_names(design):
    names = ["trip_level", "period_start", "period_end", "period"]
    for node in modes.array_nodes(design):
        suffix = f"{node[0]}_{node[1]}"
        if node != (0, 0):
            names.append(f"rise_{suffix}")
        names += [f"fall_{suffix}", f"before_{suffix}", f"after_{suffix}"]
    names += ["current_mean", "supply_mean", "ref_start", "ref_end", "ref_period", "ref_span"]
    return names


def control_lines(design):
    level = "v(trip)[length(v(trip)) - 1]"
    first, last = SIM_RISES
    origin = f"trig v({modes.array_net((0, 0))}) val=$&trip_level rise={first}"
    lines = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=6",
        "",
        "* array alone, ideal mode, no skew",
        "alterparam array_on=1",
        "alterparam ref_on=0",
        f"alterparam seed_mode={SIM_MODE}",
        "alterparam seed_skew=0",
        "reset",
        f"tran {SIM_STEP:.4g} {SIM_STOP:.4g}",
        f"let trip_level = {level}",
        "print trip_level",
        f"meas tran period_start when v({modes.array_net((0, 0))})=$&trip_level rise={first}",
        f"meas tran period_end when v({modes.array_net((0, 0))})=$&trip_level rise={last}",
        f"meas tran period {origin} targ v({modes.array_net((0, 0))}) val=$&trip_level "
        f"rise={last}",
    ]

    # Every crossing inside the period, timed from its start, where node (0, 0) rises.
    # A meas result keeps seven digits, so times from the start keep 1e-16 s.
    for node in modes.array_nodes(design):
        suffix = f"{node[0]}_{node[1]}"
        net = modes.array_net(node)
        for edge in ("rise", "fall"):
            if (node, edge) == ((0, 0), "rise"):
                continue

            # Find the crossing, then time it from a quarter period before it. ngspice 45
            # misplaces a crossing in the time step after the one that holds from or td.
            lines += [
                f"meas tran near_{edge}_{suffix} when v({net})=$&trip_level {edge}=1 "
                "from=period_start",
                f"let early_{edge}_{suffix} = near_{edge}_{suffix} - 0.25 * period",
                f"meas tran {edge}_{suffix} {origin} targ v({net}) val=$&trip_level {edge}=1 "
                f"td=early_{edge}_{suffix}",
            ]

        # Rising crossings either side of the falling one: the first after 3/4 period before it
        lines += [
            f"let look_{suffix} = period_start + fall_{suffix} - 0.75 * period",
            f"let past_{suffix} = period_start + fall_{suffix}",
            f"meas tran before_{suffix} {origin} targ v({net}) val=$&trip_level rise=1 "
            f"td=look_{suffix}",
            f"meas tran after_{suffix} {origin} targ v({net}) val=$&trip_level rise=1 "
            f"td=past_{suffix}",
        ]
    ref = f"v({modes.ref_net(0)}) val=$&trip_level"
    first_ref, before_ref, last_ref = REF_RISES
    lines += [
        "meas tran current_mean avg i(varray) from=period_start to=period_end",
        "meas tran supply_mean avg v(varray) from=period_start to=period_end",
        f"wrdata array.txt {modes.probes(design)} v(trip) v(varray) i(varray)",
        "destroy all",
        "",
        "* reference ring alone",
        "alterparam array_on=0",
        "alterparam ref_on=1",
        "reset",
        f"tran {REF_STEP:.4g} {REF_STOP:.4g}",
        f"let trip_level = {level}",
        f"meas tran ref_start when {ref.replace(' val', '')} rise={first_ref}",
        f"meas tran ref_end when {ref.replace(' val', '')} rise={last_ref}",
        f"meas tran ref_period trig {ref} rise={before_ref} targ {ref} rise={last_ref}",
        f"meas tran ref_span trig {ref} rise={first_ref} targ {ref} rise={last_ref}",
        "wrdata ref.txt " + " ".join(f"v({modes.ref_net(k)})" for k in range(design.stages))
        + " v(trip) v(vref) i(vref)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return lines


def read_meas(log, names):
    """Values of every measurement in the ngspice log; each must appear once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SystemExit(f"make_modes_cases: {match.group(1)} measured twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"make_modes_cases: ngspice measured no {', '.join(missing)}; "
                         f"see {SIMULATION / 'ngspice.log'}")
    return found


def excerpt(path, start, end):
    """Header and the rows of a wrdata file from start to end, copied as ngspice wrote them."""
    lines = path.read_text().splitlines()
    rows = [line for line in lines[1:] if line.strip() and start <= float(line.split()[0]) <= end]
    return "\n".join([lines[0]] + rows) + "\n"


def simulate(netlists="build/netlists"):
    design = LARGE
    SIMULATION.mkdir(parents=True, exist_ok=True)
    header = modes.local_header(design, "tt", 27, VDD, ROOT / netlists)
    deck = modes.circuit_lines(design, header) + control_lines(design)
    (SIMULATION / "fixture.sp").write_text("\n".join(deck))
    (SIMULATION / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")

    # Run one ngspice process
    print(f"make_modes_cases: ngspice in {SIMULATION.relative_to(ROOT)}", flush=True)
    with open(SIMULATION / "ngspice.log", "w") as log:
        try:
            process = subprocess.run(["ngspice", "-b", "fixture.sp"], cwd=SIMULATION, stdout=log,
                                     stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SystemExit("make_modes_cases: ngspice is not on PATH") from None
    if process.returncode != 0:
        raise SystemExit(f"make_modes_cases: ngspice failed with exit code {process.returncode}")
    values = read_meas((SIMULATION / "ngspice.log").read_text(), meas_names(design))

    # Cut a little more than the period, and the reference ring's periods
    period = values["period"]
    waves = excerpt(SIMULATION / "array.txt", values["period_start"] - MARGIN * period,
                    values["period_end"] + MARGIN * period)
    ref_period = values["ref_period"]
    ref = excerpt(SIMULATION / "ref.txt", values["ref_start"] - MARGIN * ref_period,
                  values["ref_end"] + MARGIN * ref_period)

    lines = [
        f"# written by tests/cases/make_modes_cases.py from an ngspice run: {COMMAND}",
        f"# schematic {design.stages}x{design.rings} array, tt, 27 C, {VDD:g} V, "
        f"seed_mode={SIM_MODE} seed_skew=0, tran {SIM_STEP:.4g} {SIM_STOP:.4g}",
        f"# period_start and period_end: rises {SIM_RISES[0]} and {SIM_RISES[1]} of P_0_0 at "
        "v(trip); every other time is from period_start",
        "# rise_k_j and fall_k_j: crossings of P_k_j inside the period (rise_0_0 is 0); "
        "before_k_j and after_k_j: its rising crossings around fall_k_j",
        "# current_mean and supply_mean: avg i(varray) and v(varray) over the period",
        f"# reference ring alone, tran {REF_STEP:.4g} {REF_STOP:.4g}: ref_start and ref_end are "
        f"rises {REF_RISES[0]} and {REF_RISES[2]} of R_0, ref_period from rise {REF_RISES[1]} "
        f"to {REF_RISES[2]}, ref_span from rise {REF_RISES[0]} to {REF_RISES[2]}",
        "# name value",
    ]
    lines += [f"{name} {values[name]:.6e}" for name in meas_names(design)]
    OUT.mkdir(exist_ok=True)
    for name, text in ((FIXTURE_WAVES, waves), (FIXTURE_REF, ref),
                       (FIXTURE_MEAS, "\n".join(lines) + "\n")):
        (OUT / name).write_text(text)
        print(f"make_modes_cases: wrote {(OUT / name).relative_to(ROOT)}")


# Write the synthetic cases, or with --simulate the ngspice fixture


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the waveform cases of the modes bench tests")
    parser.add_argument("--simulate", action="store_true",
                        help="run ngspice and write the 5x7 fixture instead")
    parser.add_argument("--netlists", default="build/netlists")
    args = parser.parse_args(argv)
    if args.simulate:
        simulate(args.netlists)
        return
    for name in CASES:
        for file, text in build(name).items():
            path = OUT / file
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"make_modes_cases: wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
