# Strength-ratio bench

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

from urban_lattice.benches.ngspice import printed_figures
from urban_lattice.cells.ports import PORTS as CELL_PORTS
from urban_lattice.design import DESIGN, DesignError
from urban_lattice.netlist import subckt_ports as netlist_ports

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CURRENTS = ("main_pulldown_ua", "main_pullup_ua", "couple_pulldown_ua", "couple_pullup_ua")
RATIOS = ("ratio_pulldown", "ratio_pullup")
BENCH_CELLS = ("ccro_inv_main", "ccro_inv_couple")
PORTS = {cell: CELL_PORTS[cell] for cell in BENCH_CELLS}
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
DECK = "strength.cir"
LOG = "ngspice.out"

# Sizing rule: each ratio within 5 % of the target, and pull-up within 5 % of pull-down
TOLERANCE = 0.05


class StrengthError(RuntimeError):
    """A run or a result that the bench cannot measure."""


# Netlists


def netlist_file(folder, cell):
    return Path(folder) / f"{cell}.spice"


def subckt_ports(path, cell):
    """Ports of a cell's .subckt line in a netlist file."""
    ports = netlist_ports(Path(path).read_text(errors="replace"))
    if cell not in ports:
        raise StrengthError(f"netlist {path} holds no .subckt {cell}")
    return ports[cell]


def netlists(folder):
    """Netlist file of each bench cell, refused if missing or with other ports."""
    files = {}
    for cell, ports in PORTS.items():
        path = netlist_file(folder, cell)
        if not path.is_file():
            raise StrengthError(f"netlist {path} is missing; write it with "
                                f"python -m urban_lattice.netlist --out {folder} {cell}")
        found = subckt_ports(path, cell)
        if found != ports:
            raise StrengthError(f"{cell} in {path} has ports {' '.join(found)}, "
                                f"the bench needs {' '.join(ports)}")
        files[cell] = path.resolve()
    return files


# Deck


def models():
    """Model library line; the deck keeps $PDK_ROOT for ngspice to expand."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StrengthError("PDK_ROOT is not set, so the sky130A models cannot be found")
    if not (Path(root) / LIBRARY).is_file():
        raise StrengthError(f"model library $PDK_ROOT/{LIBRARY} is missing (PDK_ROOT={root})")
    return f"$PDK_ROOT/{LIBRARY}"


def deck(files, corner, temp, vdd):
    """Text of the operating-point deck with four gates, each output held at VDD/2."""
    half = vdd / 2
    return "\n".join([
        f"* CCRO strength-ratio bench, {corner}, {temp:g} C, {vdd:g} V",
        f".lib {models()} {corner}",
        f".include {files['ccro_inv_main']}",
        f".include {files['ccro_inv_couple']}",
        f".temp {temp:g}",
        "",
        f"vdd vdd 0 {vdd:g}",
        "",
        "* main gate, input high then low",
        "xmain_pd vdd main_pd vdd 0 ccro_inv_main",
        f"vmain_pd main_pd 0 {half:g}",
        "xmain_pu 0 main_pu vdd 0 ccro_inv_main",
        f"vmain_pu main_pu 0 {half:g}",
        "",
        "* coupling gate, enabled",
        "xcouple_pd vdd couple_pd vdd 0 vdd 0 ccro_inv_couple",
        f"vcouple_pd couple_pd 0 {half:g}",
        "xcouple_pu 0 couple_pu vdd 0 vdd 0 ccro_inv_couple",
        f"vcouple_pu couple_pu 0 {half:g}",
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "option numdgt=7",
        "op",
        "* a pull-down sinks current from its output source, a pull-up feeds it",
        "let main_pulldown_ua = -i(vmain_pd) * 1e6",
        "let main_pullup_ua = i(vmain_pu) * 1e6",
        "let couple_pulldown_ua = -i(vcouple_pd) * 1e6",
        "let couple_pullup_ua = i(vcouple_pu) * 1e6",
        *[f"print {name}" for name in CURRENTS],
        "quit",
        ".endc",
        ".end",
        "",
    ])


# Results


def parse(text):
    """The four currents in uA from ngspice's printed lines, each exactly once and positive."""
    currents = printed_figures(text, CURRENTS, StrengthError)
    for name, value in currents.items():
        if value <= 0:
            raise StrengthError(f"{name} = {value:g} is not a positive current; "
                                "the gate does not drive its output as it should")
    return currents


def ratios(currents):
    """Main to coupling current, pull-down and pull-up."""
    for name in CURRENTS:
        value = currents.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StrengthError(f"{name} = {value!r} is not a positive current")
    return {
        "ratio_pulldown": currents["main_pulldown_ua"] / currents["couple_pulldown_ua"],
        "ratio_pullup": currents["main_pullup_ua"] / currents["couple_pullup_ua"],
    }


def ratio_misses(results, target, tolerance=TOLERANCE):
    """Every sizing rule that the ratios break, as messages; empty when sized."""
    pulldown, pullup = results["ratio_pulldown"], results["ratio_pullup"]
    checks = (
        ("pull-down ratio against the target", pulldown, target),
        ("pull-up ratio against the target", pullup, target),
        ("pull-up ratio against the pull-down ratio", pullup, pulldown),
    )
    misses = []
    for label, value, reference in checks:
        error = abs(value / reference - 1)
        # NaN compares false, so it lands here too
        if not error <= tolerance:
            misses.append(f"{label}: {value:.4f} against {reference:.4f} is off by "
                          f"{error * 100:.2f} %, limit {tolerance * 100:g} %")
    return misses


def lines(results):
    return ([f"{name} = {results[name]:.6g}" for name in CURRENTS]
            + [f"{name} = {results[name]:.4f}" for name in RATIOS])


# Run


def run_folder(corner, temp, vdd):
    return Path("build") / "strength" / f"{corner}_{temp:g}C_{vdd:g}V"


def run(corner="tt", temp=27.0, vdd=None, netlist_dir="build/netlists", folder=None, design=DESIGN):
    """Simulate the four gates at one corner and return currents and ratios."""
    if corner not in CORNERS:
        raise StrengthError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    vdd = design.vdd if vdd is None else vdd

    # Refuse a supply outside the devices' range
    design.with_(vdd=vdd)
    files = netlists(netlist_dir)
    folder = Path(folder) if folder is not None else run_folder(corner, temp, vdd)

    # Write deck
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck(files, corner, temp, vdd))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # Run ngspice
    try:
        process = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise StrengthError("ngspice is not on PATH")
    (folder / LOG).write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise StrengthError(f"ngspice failed with exit code {process.returncode}, "
                            f"see {folder / LOG}")

    # Read results
    try:
        currents = parse(process.stdout)
    except StrengthError as error:
        raise StrengthError(f"{error} (see {folder / LOG})")
    return {**currents, **ratios(currents)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.benches.strength",
                                     description="Main to coupling strength ratio of the CCRO cells")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--vdd", type=float, default=DESIGN.vdd, help="supply in V")
    parser.add_argument("--netlists", default="build/netlists", help="folder of cell netlists")
    parser.add_argument("--run-dir", help="ngspice run folder (default build/strength/CORNER_TEMP_VDD)")
    parser.add_argument("--out", help="result file")
    parser.add_argument("--check", action="store_true",
                        help=f"fail unless both ratios and their balance are within "
                             f"{TOLERANCE * 100:g} % of the design target")
    args = parser.parse_args(argv)
    command = " ".join(["python -m urban_lattice.benches.strength",
                        *(argv if argv is not None else sys.argv[1:])])

    # Simulate
    print(f"strength: {args.corner}, {args.temp:g} C, {args.vdd:g} V, netlists in {args.netlists}",
          file=sys.stderr, flush=True)
    try:
        results = run(args.corner, args.temp, args.vdd, args.netlists, args.run_dir)
    except (StrengthError, DesignError) as error:
        print(f"strength: error: {error}", file=sys.stderr)
        return 1
    text = lines(results)
    print("\n".join(text), flush=True)

    # Write result file
    if args.out:
        header = [f"# written by urban_lattice.benches.strength: {command}",
                  f"# {args.corner}, {args.temp:g} C, {args.vdd:g} V, output held at "
                  f"{args.vdd / 2:g} V, input at the rail, coupling gate enabled, "
                  f"netlists from {args.netlists}"]
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(header + text) + "\n")
        print(f"strength: wrote {args.out}", file=sys.stderr, flush=True)

    # Check sizing
    if args.check:
        misses = ratio_misses(results, DESIGN.ratio_target)
        for miss in misses:
            print(f"strength: miss: {miss}", file=sys.stderr)
        if misses:
            return 1
        print(f"strength: both ratios within {TOLERANCE * 100:g} % of {DESIGN.ratio_target:g}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
