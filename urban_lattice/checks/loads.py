# Node load check of the extracted array and reference ring

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from urban_lattice.design import DESIGN

ROOT = Path(__file__).resolve().parents[2]

ARRAY_CELL = "ccro"
REF_CELL = "ccro_ref"
ARRAY_NODES = r"^P_\d+_\d+$"
REF_NODES = r"^P_\d+$"
NODES = r"^P_\d+(_\d+)?$"
SUPPLIES = r"^(VDD|VSS|VPWR|VGND|GND|VSUBS|0)$"

# Limits in fF, from the node-load study at tt. The spread is the largest spread of the first
# layout's own pattern that kept every mode within 0.1 tq of equal loads
# (doc/runs/load_limits_tt.txt). The coupling is the largest that the shielded layout's pattern
# tolerated, 1.25 times its own 1.955 fF (doc/runs/load_limits_shielded_tt.txt); the first
# layout's pattern of neighbouring tracks failed at 0.31 fF, so a new pattern needs a new study.
SPREAD_LIMIT_FF = 0.15
COUPLING_LIMIT_FF = 2.44

# Pieces of one net after RC extraction: NET and NET__<suffix>
PIECE = "__"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(f)?$", re.I)

# Kit data for the hand estimates
KIT = "sky130A"
TECH = "libs.tech/magic/{kit}.tech"
WIDTHS = {"metal2": 0.28, "metal3": 0.34, "metal4": 0.34}

# Layer of each drawn part of a node's routing (ring IN strip, coupling jogs and CIN strip taken
# on the part's main layer)
PART_LAYERS = {"ring": "metal3", "couple": "metal4", "out_strip": "metal2"}


class LoadError(RuntimeError):
    """A netlist, tech file or length table that cannot be checked."""


@dataclass
class Load:
    """Wiring capacitance of one node in fF, split by what the far terminal is."""

    node: str
    supply: float = 0.0
    coupling: float = 0.0
    other: float = 0.0
    count: int = 0

    @property
    def total(self):
        return self.supply + self.coupling + self.other

    @property
    def rest(self):
        return self.supply + self.other


@dataclass
class CellLoads:
    """Loads of every node of one extracted cell."""

    name: str
    path: str
    loads: list

    @property
    def least(self):
        return min(self.loads, key=lambda load: load.total)

    @property
    def most(self):
        return max(self.loads, key=lambda load: load.total)

    @property
    def strongest(self):
        return max(self.loads, key=lambda load: load.coupling)

    @property
    def mean(self):
        return sum(load.total for load in self.loads) / len(self.loads)

    @property
    def spread(self):
        return self.most.total - self.least.total


@dataclass
class Report:
    """Both cells, the limits and every line of the verdict."""

    array: CellLoads
    ref: CellLoads
    spread_limit: float
    coupling_limit: float
    lines: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def verdict(self):
        if self.passed:
            return "load check: PASS"
        count = len(self.problems)
        return f"load check: FAIL ({count} problem{'' if count == 1 else 's'})"


@dataclass
class Subckt:
    name: str
    ports: list
    capacitors: list = field(default_factory=list)    # (line number, a, b, farad)


# Netlist


def spice_value(text):
    """A SPICE number such as 1.73973e-16, 0.5f, 2.1fF or 1meg, as a float."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unparsable value {text!r}")
    number, scale, _ = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def element_value(path, number, line, kind, error=LoadError):
    """Value of a two-terminal element's line (name, two nets, value)."""
    fields = line.split()
    if len(fields) != 4:
        raise error(f"{path}:{number}: {kind} needs 4 fields (name, two nets, value), found "
                    f"{len(fields)}: {line!r}")
    try:
        return spice_value(fields[3])
    except ValueError as problem:
        raise error(f"{path}:{number}: {kind} {fields[0]}: {problem}") from None


def logical_lines(text):
    """(first line number, text) of every statement, with continuation lines joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # Drop inline comments ('$' or ';') and Magic's trailing '**FLOATING' marks
        line = re.split(r"\s[$;]|\s\*", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not joined:
                raise LoadError(f"line {number}: continuation line with nothing to continue")
            joined[-1][1].append(line[1:].strip())
            continue
        joined.append((number, [line]))
    return [(number, " ".join(parts)) for number, parts in joined]


def read_subckts(path):
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"no netlist at {path}")

    # Collect subcircuits and their capacitors
    found, current = {}, None
    for number, line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise LoadError(f"{path}:{number}: .subckt without a name")
            ports = [f for f in fields[2:] if "=" not in f]
            current = found.setdefault(fields[1], Subckt(fields[1], ports))
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "c" and current is not None:
            value = element_value(path, number, line, "capacitor")
            current.capacitors.append((number, fields[1], fields[2], value))
    if not found:
        raise LoadError(f"no .subckt in {path}")
    return found


def pick_subckt(subckts, cell=None):
    if cell is None:
        return next(iter(subckts.values()))
    if cell not in subckts:
        raise LoadError(f"no subckt {cell!r}, the netlist holds {', '.join(subckts)}")
    return subckts[cell]


def base_net(name):
    """The net a piece belongs to: P_2_3__label17xn32 belongs to P_2_3."""
    head = name.split(PIECE, 1)[0]
    return head or name


# Loads


def node_loads(subckt, nodes=NODES, supplies=SUPPLIES):
    """Load of every port matching nodes, in fF, sorted by node."""
    pattern = re.compile(nodes)
    supply = re.compile(supplies, re.I)
    measured = [port for port in subckt.ports if pattern.search(port)]
    if not measured:
        raise LoadError(f"no port of {subckt.name} matches {nodes!r} "
                        f"(ports: {' '.join(subckt.ports)})")
    loads = {node: Load(node) for node in measured}

    # Add each capacitor to the node at either end
    for _, a, b, farad in subckt.capacitors:
        net_a, net_b = base_net(a), base_net(b)
        if net_a == net_b:
            continue
        femto = farad * 1e15
        for mine, far in ((net_a, net_b), (net_b, net_a)):
            if mine not in loads:
                continue
            load = loads[mine]
            load.count += 1
            if far in loads:
                load.coupling += femto
            elif supply.search(far):
                load.supply += femto
            else:
                load.other += femto

    # Refuse nodes that no capacitor touches
    missing = [node for node, load in loads.items() if load.count == 0]
    if missing:
        raise LoadError(f"no capacitor on node{'s' if len(missing) > 1 else ''} "
                        f"{', '.join(missing)} of {subckt.name}")
    return sorted(loads.values(), key=lambda load: natural(load.node))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def measure(path, cell=None, nodes=NODES, supplies=SUPPLIES):
    subckt = pick_subckt(read_subckts(path), cell)
    return CellLoads(subckt.name, str(path), node_loads(subckt, nodes, supplies))


def expect_nodes(cell, names):
    """Refuse a cell whose nodes are not exactly the expected ones."""
    found = {load.node for load in cell.loads}
    missing = [name for name in names if name not in found]
    if missing:
        raise LoadError(f"{cell.name} in {cell.path} lacks node{'s' if len(missing) > 1 else ''} "
                        f"{', '.join(missing)}")
    extra = sorted(found - set(names), key=natural)
    if extra:
        raise LoadError(f"{cell.name} in {cell.path} has node{'s' if len(extra) > 1 else ''} "
                        f"{', '.join(extra)} outside the {len(names)} expected")


# Check


def check(array_path, ref_path, array_cell=ARRAY_CELL, ref_cell=REF_CELL,
          stages=DESIGN.stages, rings=DESIGN.rings,
          spread_limit=SPREAD_LIMIT_FF, coupling_limit=COUPLING_LIMIT_FF):
    """Measure both cells and judge them against the limits."""
    array = measure(array_path, array_cell, ARRAY_NODES)
    ref = measure(ref_path, ref_cell, REF_NODES)
    expect_nodes(array, [f"P_{k}_{j}" for k in range(stages) for j in range(rings)])
    expect_nodes(ref, [f"P_{k}" for k in range(stages)])
    return judge(array, ref, spread_limit, coupling_limit)


def judge(array, ref, spread_limit=SPREAD_LIMIT_FF, coupling_limit=COUPLING_LIMIT_FF):
    """Report on the array's spread, the coupling of both cells and the reference ring's mean."""
    report = Report(array, ref, spread_limit, coupling_limit)

    # Judge the array's spread
    spread_ok = round(array.spread, 9) <= spread_limit
    report.lines.append(
        f"array spread {array.spread:.3f} fF (least {array.least.node} {array.least.total:.3f}, "
        f"most {array.most.node} {array.most.total:.3f}), limit {spread_limit:g} fF: "
        f"{'pass' if spread_ok else 'FAIL'}")
    if not spread_ok:
        report.problems.append(f"array spread {array.spread:.3f} fF is above {spread_limit:g} fF")

    # Judge the largest coupling of each cell
    for kind, cell in (("array", array), ("reference", ref)):
        strongest = cell.strongest
        coupling_ok = round(strongest.coupling, 9) <= coupling_limit
        report.lines.append(
            f"{kind} largest coupling {strongest.coupling:.3f} fF at {strongest.node}, "
            f"limit {coupling_limit:g} fF: {'pass' if coupling_ok else 'FAIL'}")
        if not coupling_ok:
            report.problems.append(f"{kind} coupling {strongest.coupling:.3f} fF at "
                                   f"{strongest.node} is above {coupling_limit:g} fF")

    # Judge the reference ring's mean against the array's range
    least, most = round(array.least.total, 9), round(array.most.total, 9)
    mean = round(ref.mean, 9)
    where = "below" if mean < least else "above" if mean > most else "inside"
    report.lines.append(
        f"reference mean {ref.mean:.3f} fF, array range [{array.least.total:.3f}, "
        f"{array.most.total:.3f}] fF: {'pass' if where == 'inside' else 'FAIL'} ({where})")
    if where != "inside":
        report.problems.append(f"reference mean {ref.mean:.3f} fF lies {where} the array's "
                               f"range [{array.least.total:.3f}, {array.most.total:.3f}] fF")
    return report


def table(report, estimates=None):
    """One row for every node of both cells."""
    estimates = estimates or {}
    header = "cell node total_ff coupling_ff rest_ff"
    if estimates:
        header += " routing_estimate_ff"
    rows = [header]
    for cell in (report.array, report.ref):
        for load in cell.loads:
            row = (f"{cell.name} {load.node} {load.total:.3f} {load.coupling:.3f} "
                   f"{load.rest:.3f}")
            if estimates:
                estimate = estimates.get(load.node) if cell is report.array else None
                row += f" {estimate:.3f}" if estimate is not None else " -"
            rows.append(row)
    return rows


def summary(report):
    lines = []
    for cell in (report.array, report.ref):
        lines.append(f"# {cell.name}: {len(cell.loads)} nodes, mean {cell.mean:.3f} fF, "
                     f"least {cell.least.node} {cell.least.total:.3f} fF, "
                     f"most {cell.most.node} {cell.most.total:.3f} fF")
    lines += [f"# {line}" for line in report.lines]
    return lines + [report.verdict()]


# Hand estimates


def tech_file(kit=KIT, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LoadError("PDK_ROOT is not set")
    path = Path(root) / kit / TECH.format(kit=kit)
    if not path.is_file():
        raise LoadError(f"no Magic tech file for kit {kit!r} at {path}")
    return path


def nominal_extract(path):
    """Fields of every line of the first extract style that the nominal variant reads.

    The tech file lists the corner variants (hrhc, lrlc and so on) in later blocks with other
    figures for the same layers, so those blocks are skipped.
    """
    nominal, in_extract = True, False
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if fields[0] == "extract" and len(fields) == 1:
            in_extract = True
            continue
        if not in_extract:
            continue
        if fields[0] == "end":
            return
        if fields[0] == "variants":
            named = "".join(fields[1:]).split(",")
            nominal = "()" in named or "*" in named
            continue
        if nominal:
            yield fields


def substrate_caps(path, layers=tuple(WIDTHS)):
    """Nominal area (aF/um2) and perimeter (aF/um) capacitance to substrate of each layer."""
    found = {}
    for fields in nominal_extract(path):
        if len(fields) != 4:
            continue
        kind, _, plane, value = fields
        if kind in ("defaultareacap", "defaultperimeter") and plane in layers:
            found.setdefault(plane, {}).setdefault(kind, float(value))
    missing = [layer for layer in layers
               if set(found.get(layer, {})) != {"defaultareacap", "defaultperimeter"}]
    if missing:
        raise LoadError(f"{path}: no nominal area and perimeter capacitance for "
                        f"{', '.join(missing)}")
    return {layer: (found[layer]["defaultareacap"], found[layer]["defaultperimeter"])
            for layer in layers}


def per_um(path=None, widths=WIDTHS):
    """Capacitance to substrate in fF per um of a wire of each drawn width, both edges counted."""
    caps = substrate_caps(path or tech_file(), tuple(widths))
    return {layer: (area * widths[layer] + 2 * perimeter) * 1e-3
            for layer, (area, perimeter) in caps.items()}


def sidewall(path, layer):
    """Nominal sidewall coupling of a layer: (aF/um, offset in um), from defaultsidewall."""
    for fields in nominal_extract(path):
        if fields[0] == "defaultsidewall" and len(fields) in (4, 5) and fields[2] == layer:
            try:
                return float(fields[3]), float(fields[4]) if len(fields) == 5 else 0.0
            except ValueError:
                raise LoadError(f"{path}: garbled defaultsidewall line for {layer}: "
                                f"{' '.join(fields)}") from None
    raise LoadError(f"{path}: no nominal defaultsidewall for {layer}")


def coupling_per_um(spacing, layer="metal3", path=None):
    """Coupling in fF per um of two parallel wires on one layer, spacing um apart.

    Magic divides the sidewall figure by the spacing plus the offset (extSideCommon in
    extract/ExtCouple.c), so 74.0 0.40 on metal 3 gives 74.0 / (0.30 + 0.40) aF/um at 0.30 um.
    """
    cap, offset = sidewall(path or tech_file(), layer)
    return cap / (spacing + offset) * 1e-3


def hand_estimate(lengths, per_um_ff):
    """fF of a node's routing from its drawn length on each layer (um)."""
    unknown = [layer for layer in lengths if layer not in per_um_ff]
    if unknown:
        raise LoadError(f"no per-um capacitance for {', '.join(unknown)}")
    return sum(length * per_um_ff[layer] for layer, length in lengths.items())


def array_lengths(path):
    """Drawn lengths of every node from the array's length table: {P_k_j: {part: um}}."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"no length table at {path}")
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not rows or rows[0][:2] != ["stage", "ring"]:
        raise LoadError(f"{path}: expected a 'stage ring PART...' heading")
    parts, found = rows[0][2:], {}
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise LoadError(f"{path}: row {' '.join(row)!r} has {len(row)} fields, "
                            f"expected {len(rows[0])}")
        found[f"P_{row[0]}_{row[1]}"] = {part.removesuffix("_um"): float(value)
                                         for part, value in zip(parts, row[2:])}
    return found


def layer_lengths(parts):
    """Lengths of a node's drawn parts gathered by layer."""
    unknown = [part for part in parts if part not in PART_LAYERS]
    if unknown:
        raise LoadError(f"no layer for part {', '.join(unknown)}")
    by_layer = {}
    for part, length in parts.items():
        layer = PART_LAYERS[part]
        by_layer[layer] = by_layer.get(layer, 0.0) + length
    return by_layer


def routing_estimates(path, tech=None):
    figures = per_um(tech)
    return {node: hand_estimate(layer_lengths(parts), figures)
            for node, parts in array_lengths(path).items()}


# Command line


def shown(path):
    """A path as the report names it: relative to the project root."""
    return os.path.relpath(Path(path).resolve(), ROOT)


def grid(text):
    match = re.fullmatch(r"(\d+)x(\d+)", text)
    if not match or 0 in map(int, match.groups()):
        raise argparse.ArgumentTypeError(f"expected STAGESxRINGS such as 5x7, not {text!r}")
    return int(match.group(1)), int(match.group(2))


def parser():
    parser = argparse.ArgumentParser(
        prog="python -m urban_lattice.checks.loads",
        description="Check the node loads of the extracted array against the reference ring")
    parser.add_argument("--array", required=True, help="extracted netlist of the array")
    parser.add_argument("--ref", required=True, help="extracted netlist of the reference ring")
    parser.add_argument("--array-cell", default=ARRAY_CELL, help=f"default {ARRAY_CELL}")
    parser.add_argument("--ref-cell", default=REF_CELL, help=f"default {REF_CELL}")
    parser.add_argument("--grid", type=grid, default=(DESIGN.stages, DESIGN.rings),
                        metavar="STAGESxRINGS",
                        help=f"expected array nodes (default {DESIGN.stages}x{DESIGN.rings})")
    parser.add_argument("--spread-limit", type=float, default=SPREAD_LIMIT_FF, metavar="FF",
                        help=f"largest spread of the array's totals (default {SPREAD_LIMIT_FF:g})")
    parser.add_argument("--coupling-limit", type=float, default=COUPLING_LIMIT_FF, metavar="FF",
                        help="largest coupling of a node to other ring nodes "
                             f"(default {COUPLING_LIMIT_FF:g})")
    parser.add_argument("--lengths", help="length table of the array for a routing estimate "
                                          "(doc/runs/array_lengths.txt)")
    parser.add_argument("--out", help="report file")
    return parser


def command(args):
    """The command line that writes the report, with paths relative to the project root."""
    words = ["python -m urban_lattice.checks.loads", "--array", shown(args.array),
             "--ref", shown(args.ref)]
    if args.array_cell != ARRAY_CELL:
        words += ["--array-cell", args.array_cell]
    if args.ref_cell != REF_CELL:
        words += ["--ref-cell", args.ref_cell]
    if args.grid != (DESIGN.stages, DESIGN.rings):
        words += ["--grid", "x".join(map(str, args.grid))]
    if args.spread_limit != SPREAD_LIMIT_FF:
        words += ["--spread-limit", f"{args.spread_limit:g}"]
    if args.coupling_limit != COUPLING_LIMIT_FF:
        words += ["--coupling-limit", f"{args.coupling_limit:g}"]
    if args.lengths:
        words += ["--lengths", shown(args.lengths)]
    if args.out:
        words += ["--out", shown(args.out)]
    return " ".join(words)


def main(argv=None):
    args = parser().parse_args(argv)
    stages, rings = args.grid

    # Measure and judge both cells
    print(f"load check: reading {args.array} ({args.array_cell}) and {args.ref} ({args.ref_cell})",
          file=sys.stderr, flush=True)
    try:
        report = check(args.array, args.ref, args.array_cell, args.ref_cell, stages, rings,
                       args.spread_limit, args.coupling_limit)
        estimates = routing_estimates(args.lengths) if args.lengths else None
    except LoadError as error:
        print(f"load check: error: {error}", file=sys.stderr)
        return 1
    print(f"load check: {len(report.array.loads)} array nodes, {len(report.ref.loads)} "
          f"reference nodes", file=sys.stderr, flush=True)
    text = table(report, estimates) + summary(report)
    print("\n".join(text), flush=True)

    # Write the report
    if args.out:
        header = [f"# written by {command(args)}",
                  "# wiring capacitance in fF; coupling is to other ring nodes, "
                  "rest to the supplies and every other net"]
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(header + text) + "\n")
        print(f"load check: wrote {args.out}", file=sys.stderr, flush=True)

    for problem in report.problems:
        print(f"load check: {problem}", file=sys.stderr)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
