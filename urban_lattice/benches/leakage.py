# Leakage bench of the CCRO array

import argparse
import math
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from urban_lattice.benches.modes import (BenchError, array_net, array_nodes, load_line,
                                         model_library, read_corners)
from urban_lattice.benches.ngspice import printed_figures
from urban_lattice.cells.ports import ports_of
from urban_lattice.design import DESIGN, DesignError

# Run length. The transient starts from the operating point, which with EN low is already
# the stopped state. The settling span still covers a real stop: after EN falls
# mid-oscillation the array takes up to about 1.2 ns (nine reference stage delays at tt)
# to come within RAIL_MV of its stopped rails at tt, ss 125 C 1.62 V and ff -40 C 1.98 V
# (the settle command), so it is three of those, and the averaging window as long again
SETTLE = 4e-9
WINDOW = 4e-9
STEP = 20e-12

# Largest distance of any node from the rail of its stopped pattern, over the whole run
RAIL_MV = 5.0

# Specification figure, binding at tt, 27 C, 1.80 V
LIMIT_UA = 1.0

# Accepted ratio of the bench to the estimate, which a factor of 2 either way leaves
BAND = (0.7, 1.4)

DECK = "leakage.sp"
DEVICE_DECK = "devices.sp"
LOG = "ngspice.log"
NETLIST = "build/pex/ccro.spice"
LIMITS_FILE = "signoff/ccro_corners.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")



class LeakageError(RuntimeError):
    """A run, a printed figure or a comparison that the bench refuses."""


# Stopped pattern


def stopped_high(design, stage, ring):
    """Level of a node with EN low: the enable node high, then low and high in turn."""
    return (stage - design.enable_stage(ring)) % design.stages % 2 == 0


def rail_expression(design, node):
    """Distance in mV of a node from its stopped rail, over the run, as a deck expression."""
    net = f"v({array_net(node)})"
    if stopped_high(design, *node):
        return f"vecmax(abs(v(varray) - {net})) * 1e3"
    return f"vecmax(abs({net})) * 1e3"


# Deck


def circuit_lines(design=DESIGN, header=()):
    """Title, the array on its own supply with EN low, and the sampler loads."""
    nodes = array_nodes(design)
    ports = {array_net(node): array_net(node) for node in nodes}
    ports.update(EN="EN", VDD="VARRAY", VSS="0")
    return [
        f"* CCRO {design.stages}x{design.rings} leakage bench, written by "
        "urban_lattice.benches.leakage from the design table",
        *header,
        ".param supply={vdd}",
        "",
        "* array on its own supply, enable held low",
        "VARRAY VARRAY 0 {supply}",
        "VEN EN 0 0",
        "XARRAY " + " ".join(ports[port] for port in ports_of("ccro", design)) + " ccro",
        "",
        "* one sampler input gate on every node",
        *[load_line(array_net(node), array_net(node), design) for node in nodes],
        "",
    ]


def deck_text(design=DESIGN, header=()):
    """The leakage deck: a transient from the operating point, the mean supply current over
    the window and the rail check, which withholds the current when it fails."""
    lines = circuit_lines(design, header)
    lines += [
        ".options klu",
        ".control",
        f"tran {STEP:.4g} {SETTLE + WINDOW:.4g}",
        "",
        "* mean supply current over the window",
        f"meas tran varray_mean avg i(varray) from={SETTLE:.4g} to={SETTLE + WINDOW:.4g}",
        "let idd_disabled_ua = -varray_mean * 1e6",
        "",
        "* largest distance of any node from its stopped rail",
        "let node_rail_mv_max = 0",
    ]
    for node in array_nodes(design):
        lines += [f"let node_rail = {rail_expression(design, node)}",
                  "if node_rail gt node_rail_mv_max",
                  "  let node_rail_mv_max = node_rail",
                  "end"]
    lines += [
        "print node_rail_mv_max",
        f"if node_rail_mv_max le {RAIL_MV:g}",
        "  print idd_disabled_ua",
        "else",
        "  echo leakage: a node lies $&node_rail_mv_max mV from its stopped rail, so the array "
        "has not stopped",
        "end",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def local_header(corner, temp, vdd, netlist=NETLIST):
    """Models, temperature, supply and the array netlist for a run outside signoff."""
    path = Path(netlist)
    if not path.is_file():
        raise LeakageError(f"netlist {path} is missing; run make pex")
    return [f".lib \"{model_library()}\" {corner}", f".temp {temp:g}", f".param vdd={vdd:g}",
            f".include \"{path.resolve()}\""]


# Output


def read_figures(text, names):
    """Each named figure of ngspice's output, printed exactly once as a finite number."""
    return printed_figures(text, names, LeakageError)


def check_rails(rail_mv, limit=RAIL_MV):
    # NaN compares false, so it fails too
    if not rail_mv <= limit:
        raise LeakageError(f"a node lies {rail_mv:.3f} mV from its stopped rail, more than "
                           f"{limit:g} mV, so the array has not stopped")


def bench_figures(text):
    """Supply current in uA and the rail distance in mV of one bench run's output."""
    rail = read_figures(text, ("node_rail_mv_max",))["node_rail_mv_max"]
    check_rails(rail)
    current = read_figures(text, ("idd_disabled_ua",))["idd_disabled_ua"]
    if current <= 0:
        raise LeakageError(f"idd_disabled_ua = {current:g} is not a current drawn from the "
                           "supply")
    return current, rail


# Local runs


def run_ngspice(folder, deck_name, text):
    """Write a deck into folder, run it in one ngspice process and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    try:
        process = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                                 text=True)
    except FileNotFoundError:
        raise LeakageError("ngspice is not on PATH") from None
    output = process.stdout + process.stderr
    (folder / LOG).write_text(output)
    if process.returncode != 0:
        raise LeakageError(f"ngspice failed with exit code {process.returncode}, see "
                           f"{folder / LOG}")
    return output


def run_bench(folder, design, corner, temp, vdd, netlist=NETLIST):
    """One local run of the bench: supply current in uA and rail distance in mV."""
    header = local_header(corner, temp, vdd, netlist)
    output = run_ngspice(folder, DECK, deck_text(design, header))
    try:
        return bench_figures(output)
    except LeakageError as error:
        raise LeakageError(f"{error} (see {Path(folder) / LOG})") from None


# Hand estimate

# Off devices with the full supply across them, as (design device, devices in series). The
# stacks are the tri-stated coupling gate's enable device under its signal devices, every
# gate at the off rail.
#
# The estimate leaves out the junctions of devices that carry no off current: on devices
# and the lower devices of a stack under their node's rail. ngspice puts gmin (1e-12 S)
# across every reverse-biased junction, about 2 pA each at 1.8 V, and a few dozen of them
# come to about 0.5 % of the tt current, which the off pFETs of the main gates set. The
# same gmin is most of an off nFET's current at tt, and nearly all of every part's below
# 27 C, where the bench reads up to 1.3 times the estimate for that reason (ss -40 C
# 1.62 V). Sampler gates draw nothing, since the models carry no gate tunnelling
PARTS = {
    "main_p": ("main_p", 1),
    "main_n": ("main_n", 1),
    "couple_p": ("couple_p", 1),
    "couple_n": ("couple_n", 1),
    "couple_p_stack": ("couple_p", None),
    "couple_n_stack": ("couple_n", None),
    "buffer_n": ("buffer_n", 1),
}

PART_ABOUT = {
    "main_p": "main gate pFETs of a low node, input and tied-high",
    "main_n": "main gate nFET of a high node, input (ordinary) or EN (enable)",
    "couple_p": "coupling enable pFET, node and coupling input low",
    "couple_n": "coupling enable nFET, node and coupling input high",
    "couple_p_stack": "coupling pFET stack, node low and coupling input high",
    "couple_n_stack": "coupling nFET stack, node high and coupling input low",
    "buffer_n": "enable buffer nFET, ENB high",
}


def stack_depth(design, part):
    _, depth = PARTS[part]
    return design.couple_signals + 1 if depth is None else depth


def off_counts(design=DESIGN):
    """Off devices of each part in the stopped array.

    Node (k, j) is driven by its main gate from node (k-1, j) and by its coupling gate
    from node (k, j-1). A high node leaks through its main gate's one off nFET, a low node
    through both main pFETs. A tri-stated coupling gate leaks on the side away from its
    output: through the enable device alone when the coupling input turns the signal
    devices on, and through the whole stack when it turns them off.
    """
    counts = dict.fromkeys(PARTS, 0)
    for stage, ring in array_nodes(design):
        high = stopped_high(design, stage, ring)
        coupled = stopped_high(design, stage, (ring - 1) % design.rings)
        counts["main_n" if high else "main_p"] += 1 if high else 2
        if high:
            counts["couple_n" if coupled else "couple_n_stack"] += 1
        else:
            counts["couple_p_stack" if coupled else "couple_p"] += 1

    # The array's one enable buffer holds ENB high
    counts["buffer_n"] += 1
    return counts


def device_line(name, drain, gate, source, body, device):
    """One transistor with the cells' diffusion sizes."""
    return (f"X{name} {drain} {gate} {source} {body} {device.model} w={device.w:g} "
            f"l={device.l:g} nf=1 ad={device.w * 0.29:.6g} as={device.w * 0.29:.6g} "
            f"pd={2 * (device.w + 0.29):.6g} ps={2 * (device.w + 0.29):.6g} "
            f"nrd={0.29 / device.w:.6g} nrs={0.29 / device.w:.6g} mult=1 m=1")


def part_lines(design, part):
    """A part on its own supply source V<PART>: the top device's far terminal at the supply,
    every gate and body at the part's off rail."""
    device = getattr(design, PARTS[part][0])
    depth = stack_depth(design, part)
    supply = part
    lines = [f"V{part} {supply} 0 {{vdd}}"]
    nets = [supply] + [f"{part}_{index}" for index in range(1, depth)] + ["0"]
    for index in range(depth):
        upper, lower = nets[index], nets[index + 1]
        if device.kind == "nfet":
            lines.append(device_line(f"{part}_{index}", upper, "0", lower, "0", device))
        else:
            lines.append(device_line(f"{part}_{index}", lower, supply, upper, supply, device))
    return lines


def device_deck(design, corner, temp, vdd):
    lines = [f"* CCRO off devices, {corner}, {temp:g} C, {vdd:g} V, written by "
             "urban_lattice.benches.leakage from the design table",
             f".lib \"{model_library()}\" {corner}", f".temp {temp:g}", f".param vdd={vdd:g}", ""]
    for part in PARTS:
        lines += part_lines(design, part)
    lines += ["", ".control", "op"]
    for part in PARTS:
        lines += [f"let {part}_na = -i(v{part}) * 1e9", f"print {part}_na"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def device_currents(folder, design, corner, temp, vdd):
    """Current in nA of every part from one operating point."""
    output = run_ngspice(folder, DEVICE_DECK, device_deck(design, corner, temp, vdd))
    try:
        found = read_figures(output, [f"{part}_na" for part in PARTS])
    except LeakageError as error:
        raise LeakageError(f"{error} (see {Path(folder) / LOG})") from None
    currents = {part: found[f"{part}_na"] for part in PARTS}
    for part, value in currents.items():
        if value <= 0:
            raise LeakageError(f"{part} draws {value:g} nA from its supply, not a leakage")
    return currents


def estimate(counts, currents):
    """Each part's share in nA and their sum."""
    shares = {}
    for part, count in counts.items():
        current = currents.get(part)
        if count and (current is None or not math.isfinite(current) or current < 0):
            raise LeakageError(f"{part}: {current!r} nA is not a leakage current")
        shares[part] = count * current if count else 0.0
    return shares, sum(shares.values())


def ratio_of(bench_na, estimate_na, band=BAND):
    """Bench over estimate, refused outside the band."""
    if not (estimate_na > 0 and bench_na > 0):
        raise LeakageError(f"bench {bench_na!r} nA and estimate {estimate_na!r} nA must both "
                           "be positive")
    ratio = bench_na / estimate_na
    low, high = band
    if not low <= ratio <= high:
        raise LeakageError(f"bench {bench_na:.4g} nA is {ratio:.3f} times the estimate "
                           f"{estimate_na:.4g} nA, outside {low:g} to {high:g}")
    return ratio


def estimate_lines(counts, currents, shares, total, bench_na, ratio_text):
    lines = ["# part count device_na share_na  (devices)"]
    for part in PARTS:
        lines.append(f"{part} {counts[part]} {currents[part]:.6g} {shares[part]:.6g}  "
                     f"({PART_ABOUT[part]})")
    lines += [f"estimate_na = {total:.6g}",
              f"bench_na = {bench_na:.6g}",
              f"ratio = {ratio_text}"]
    return lines


# Settling after EN falls


# Length of the run after EN falls
SETTLE_RUN = 3e-9


def settle_deck(design, header, fall):
    """The array oscillating from three kicked nodes, then EN falling at fall."""
    lines = circuit_lines(design, header)
    lines[lines.index("VEN EN 0 0")] = (f"VEN EN 0 pwl(0 {{supply}} {fall:.4g} {{supply}} "
                                        f"{fall + 20e-12:.4g} 0)")
    kicks = [(0, 0, 0.0), (1, 0, 1.0), (2, design.rings // 2, 0.0)]
    lines += [".ic " + " ".join(f"v({array_net((stage, ring))})={{supply*{level:g}}}"
                                for stage, ring, level in kicks),
              ".options klu", ".control", f"tran 2p {fall + SETTLE_RUN:.4g}",
              "let settle_ps = 0"]
    for node in array_nodes(design):
        net = f"v({array_net(node)})"
        away = (f"abs(v(varray) - {net})" if stopped_high(design, *node) else f"abs({net})")
        lines += [f"let away = ({away} * 1e3 gt {RAIL_MV:g}) * time",
                  f"let last = (vecmax(away) - {fall:.4g}) * 1e12",
                  "if last gt settle_ps",
                  "  let settle_ps = last",
                  "end"]
    lines += ["print settle_ps", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Command line


def command_text(argv):
    return "python -m urban_lattice.benches.leakage " + " ".join(
        str(word) for word in (argv if argv is not None else sys.argv[1:]))


def estimate_command(args, design, argv):
    """Hand estimate from the off devices against a local bench run at one corner."""
    folder = Path(args.folder)
    print(f"leakage: off devices at {args.corner}, {args.temp:g} C, {args.vdd:g} V", flush=True)
    currents = device_currents(folder / "devices", design, args.corner, args.temp, args.vdd)
    counts = off_counts(design)
    shares, total = estimate(counts, currents)
    print(f"leakage: estimate {total:.4g} nA, now the bench on {args.netlist}", flush=True)
    bench_ua, rail = run_bench(folder / "bench", design, args.corner, args.temp, args.vdd,
                               args.netlist)
    bench_na = bench_ua * 1e3
    try:
        ratio = ratio_of(bench_na, total)
        verdict, failed = f"{ratio:.4f} (pass)", None
    except LeakageError as error:
        ratio_text = f"{bench_na / total:.4f}" if total > 0 else "-"
        verdict, failed = f"{ratio_text} (FAIL)", error
    lines = [f"# written by {command_text(argv)}",
             f"# {args.corner}, {args.temp:g} C, {args.vdd:g} V. Each part is one device or "
             "stack with Vgs = 0 and the full supply across it, from one ngspice operating "
             "point.",
             f"# The bench ran on {args.netlist} with every node within {rail:.3g} mV of its "
             "stopped rail.",
             f"# ratio = bench_na / estimate_na, accepted from {BAND[0]:g} to {BAND[1]:g}"]
    lines += estimate_lines(counts, currents, shares, total, bench_na, verdict)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    print(f"leakage: wrote {out}", flush=True)
    if failed:
        raise failed
    return 0


def corners_command(args, design, argv):
    """The bench at every corner of a limits file, side by side, one ngspice thread each."""
    corners = read_corners(args.limits)
    for name, process, *_ in corners:
        if process not in PROCESSES:
            raise LeakageError(f"corner {name}: process {process!r} is not one of "
                               f"{', '.join(PROCESSES)}")
    total = len(corners)
    done = []

    def one(corner):
        name, process, temp, vdd = corner
        begun = clock.monotonic()
        try:
            result = run_bench(Path(args.folder) / name, design, process, temp, vdd,
                               args.netlist)
        except (LeakageError, BenchError) as error:
            result = error
        done.append(name)
        shown = (f"{result[0]:.5g} uA" if isinstance(result, tuple) else f"error: {result}")
        print(f"leakage: {len(done)}/{total} {name} {shown} "
              f"({clock.monotonic() - begun:.1f} s)", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 6))) as pool:
        results = list(pool.map(one, corners))

    lines = [f"# written by {command_text(argv)}",
             f"# The leakage bench on {args.netlist} at the corners of {args.limits}. The "
             "netlist's resistors and capacitors carry no DC current, so an rc corner runs as "
             "its process, temperature and supply.",
             f"# The disabled_current row binds at tt_27C_1v80 alone, at most {LIMIT_UA:g} uA. "
             "Every other corner is set against the same figure for reference.",
             "# corner process temp_c vdd_v idd_ua node_rail_mv_max against_limit"]
    failed = []
    for (name, process, temp, vdd), result in zip(corners, results):
        if isinstance(result, tuple):
            current, rail = result
            lines.append(f"{name} {process} {temp:g} {vdd:g} {current:.5g} {rail:.4f} "
                         f"{'within' if current <= LIMIT_UA else 'above'}")
        else:
            failed.append(name)
            lines.append(f"{name} {process} {temp:g} {vdd:g} - - FAIL")
    measured = [(result[0], name) for (name, *_), result in zip(corners, results)
                if isinstance(result, tuple)]
    if measured:
        largest, where = max(measured)
        lines.append(f"# largest {largest:.5g} uA at {where}, "
                     f"{sum(1 for value, _ in measured if value > LIMIT_UA)} of {len(measured)} "
                     f"corners above {LIMIT_UA:g} uA")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[4:]), flush=True)
    print(f"leakage: wrote {out}", flush=True)
    if failed:
        raise LeakageError(f"{len(failed)} corners did not run: {', '.join(failed)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.benches.leakage",
                                     description="Disabled supply current of the CCRO array")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the deck that signoff runs")
    deck.add_argument("--out", required=True, type=Path)
    for name, text in (("estimate", "hand estimate from the off devices against the bench"),
                       ("settle", "time for the array to stop after EN falls mid-oscillation")):
        local = commands.add_parser(name, help=text)
        local.add_argument("--corner", default="tt", choices=PROCESSES)
        local.add_argument("--temp", type=float, default=27.0)
        local.add_argument("--vdd", type=float, default=DESIGN.vdd)
        local.add_argument("--netlist", default=NETLIST)
        local.add_argument("--folder", default=f"build/leakage/{name}")
        if name == "estimate":
            local.add_argument("--out", default="doc/runs/leakage_estimate_tt.txt")
        else:
            local.add_argument("--fall", type=float, default=3e-9, help="EN fall time in s")
    corners = commands.add_parser("corners", help="the bench at every corner of a limits file")
    corners.add_argument("--limits", default=LIMITS_FILE)
    corners.add_argument("--netlist", default=NETLIST)
    corners.add_argument("--folder", default="build/leakage/corners")
    corners.add_argument("--jobs", type=int, default=6, help="runs side by side, at most 6")
    corners.add_argument("--out", default="doc/runs/leakage_corners.txt")
    args = parser.parse_args(argv)
    design = DESIGN

    try:
        if args.command == "deck":
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(deck_text(design))
            print(f"leakage: wrote {args.out}", flush=True)
        elif args.command == "estimate":
            return estimate_command(args, design, argv)
        elif args.command == "corners":
            return corners_command(args, design, argv)
        else:
            header = local_header(args.corner, args.temp, args.vdd, args.netlist)
            output = run_ngspice(args.folder, "settle.sp", settle_deck(design, header, args.fall))
            settle = read_figures(output, ("settle_ps",))["settle_ps"]
            if not settle < SETTLE_RUN * 1e12 - 10:
                raise LeakageError(f"a node is still away from its stopped rail at the end of "
                                   f"the run, {SETTLE_RUN * 1e9:g} ns after EN fell")
            print(f"leakage: every node within {RAIL_MV:g} mV of its stopped rail {settle:.0f} ps "
                  f"after EN fell at {args.fall * 1e9:g} ns ({args.corner}, {args.temp:g} C, "
                  f"{args.vdd:g} V)", flush=True)
    except (LeakageError, BenchError, DesignError) as error:
        print(f"leakage: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
