# Node capacitance of an extracted netlist

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

NODES = r"^P_\d+(_\d+)?$"
SUPPLIES = r"^(VDD|VSS|VPWR|VGND|GND|VSUBS|0)$"

# Load difference a bare port tolerates, from the port-load study
LIMIT_FF = 0.17

# Pieces of one net after RC extraction: NET and NET__<suffix>
PIECE = "__"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(f)?$", re.I)

# Kit data for the hand estimate
KIT = "sky130A"
TECH = "libs.tech/magic/{kit}.tech"
WIDTHS = {"metal2": 0.28, "metal3": 0.34, "metal4": 0.34}

# Layer of each drawn part of a node's routing (ring IN strip, coupling jogs and CIN strip taken
# on the part's main layer)
PART_LAYERS = {"ring": "metal3", "couple": "metal4", "out_strip": "metal2"}


class NodeCapError(RuntimeError):
    """A netlist, tech file or length table that cannot be measured."""


@dataclass
class Load:
    """Wiring capacitance of one node in fF, split by what the far terminal is."""

    node: str
    supply: float = 0.0
    nodes: float = 0.0
    other: float = 0.0
    count: int = 0

    @property
    def total(self):
        return self.supply + self.nodes + self.other


@dataclass
class Summary:
    loads: list
    least: Load
    most: Load
    mean: float
    spread: float
    limit: float

    @property
    def within(self):
        return round(self.spread, 9) <= self.limit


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
                raise NodeCapError(f"line {number}: continuation line with nothing to continue")
            joined[-1][1].append(line[1:].strip())
            continue
        joined.append((number, [line]))
    return [(number, " ".join(parts)) for number, parts in joined]


def read_subckts(path):
    path = Path(path)
    if not path.is_file():
        raise NodeCapError(f"no netlist at {path}")

    # Collect subcircuits and their capacitors
    found, current = {}, None
    for number, line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NodeCapError(f"{path}:{number}: .subckt without a name")
            ports = [f for f in fields[2:] if "=" not in f]
            current = found.setdefault(fields[1], Subckt(fields[1], ports))
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "c" and current is not None:
            if len(fields) != 4:
                raise NodeCapError(f"{path}:{number}: capacitor needs 4 fields "
                                   f"(name, two nets, value), found {len(fields)}: {line!r}")
            try:
                value = spice_value(fields[3])
            except ValueError as error:
                raise NodeCapError(f"{path}:{number}: capacitor {fields[0]}: {error}") from None
            current.capacitors.append((number, fields[1], fields[2], value))
    if not found:
        raise NodeCapError(f"no .subckt in {path}")
    return found


def pick_subckt(subckts, cell=None):
    if cell is None:
        return next(iter(subckts.values()))
    if cell not in subckts:
        raise NodeCapError(f"no subckt {cell!r}, the netlist holds {', '.join(subckts)}")
    return subckts[cell]


def base_net(name):
    """The net a piece belongs to: P_2_3__label17xn32 belongs to P_2_3."""
    head = name.split(PIECE, 1)[0]
    return head or name


# Measurement


def node_loads(subckt, nodes=NODES, supplies=SUPPLIES):
    """Load of every port matching nodes, in fF, sorted by node."""
    pattern = re.compile(nodes)
    supply = re.compile(supplies, re.I)
    measured = [port for port in subckt.ports if pattern.search(port)]
    if not measured:
        raise NodeCapError(f"no port of {subckt.name} matches {nodes!r} "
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
                load.nodes += femto
            elif supply.search(far):
                load.supply += femto
            else:
                load.other += femto

    # Refuse nodes that no capacitor touches
    missing = [node for node, load in loads.items() if load.count == 0]
    if missing:
        raise NodeCapError(f"no capacitor on node{'s' if len(missing) > 1 else ''} "
                           f"{', '.join(missing)} of {subckt.name}")
    return sorted(loads.values(), key=lambda load: natural(load.node))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def summarize(loads, limit=LIMIT_FF):
    least = min(loads, key=lambda load: load.total)
    most = max(loads, key=lambda load: load.total)
    mean = sum(load.total for load in loads) / len(loads)
    return Summary(loads, least, most, mean, most.total - least.total, limit)


def measure(path, cell=None, nodes=NODES, supplies=SUPPLIES, limit=LIMIT_FF):
    subckt = pick_subckt(read_subckts(path), cell)
    return subckt, summarize(node_loads(subckt, nodes, supplies), limit)


def verdict(summary):
    state = "within" if summary.within else "ABOVE"
    return (f"spread {summary.spread:.3f} fF {state} the limit of {summary.limit:g} fF")


def report(summary, estimates=None):
    """Table of the loads and the summary lines."""
    estimates = estimates or {}
    header = "node total_ff supply_ff nodes_ff other_ff"
    if estimates:
        header += " routing_estimate_ff"
    text = [header]
    for load in summary.loads:
        row = (f"{load.node} {load.total:.3f} {load.supply:.3f} {load.nodes:.3f} "
               f"{load.other:.3f}")
        if estimates:
            estimate = estimates.get(load.node)
            row += f" {estimate:.3f}" if estimate is not None else " -"
        text.append(row)
    text += [f"# least {summary.least.node} {summary.least.total:.3f} fF, "
             f"most {summary.most.node} {summary.most.total:.3f} fF",
             f"# mean {summary.mean:.3f} fF over {len(summary.loads)} nodes",
             f"# {verdict(summary)}"]
    known = [load for load in summary.loads if load.node in estimates]
    if known:
        extracted = sum(load.total for load in known) / len(known)
        estimate = sum(estimates[load.node] for load in known) / len(known)
        text.append(f"# routing estimate {estimate:.3f} fF per node, extracted over estimate "
                    f"{extracted / estimate:.2f}")
    return text


# Hand estimate


def tech_file(kit=KIT, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise NodeCapError("PDK_ROOT is not set")
    path = Path(root) / kit / TECH.format(kit=kit)
    if not path.is_file():
        raise NodeCapError(f"no Magic tech file for kit {kit!r} at {path}")
    return path


def substrate_caps(path, layers=tuple(WIDTHS)):
    """Nominal area (aF/um2) and perimeter (aF/um) capacitance to substrate of each layer.

    Only the default extraction variant counts. The tech file lists the corner variants
    (hrhc, lrlc and so on) in later blocks with other figures for the same layers.
    """
    nominal, found, in_extract = True, {}, False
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
            break
        if fields[0] == "variants":
            named = "".join(fields[1:]).split(",")
            nominal = "()" in named or "*" in named
            continue
        if not nominal or len(fields) != 4:
            continue
        kind, _, plane, value = fields
        if kind in ("defaultareacap", "defaultperimeter") and plane in layers:
            found.setdefault(plane, {}).setdefault(kind, float(value))
    missing = [layer for layer in layers
               if set(found.get(layer, {})) != {"defaultareacap", "defaultperimeter"}]
    if missing:
        raise NodeCapError(f"{path}: no nominal area and perimeter capacitance for "
                           f"{', '.join(missing)}")
    return {layer: (found[layer]["defaultareacap"], found[layer]["defaultperimeter"])
            for layer in layers}


def per_um(path=None, widths=WIDTHS):
    """Capacitance to substrate in fF per um of a wire of each drawn width, both edges counted."""
    caps = substrate_caps(path or tech_file(), tuple(widths))
    return {layer: (area * widths[layer] + 2 * perimeter) * 1e-3
            for layer, (area, perimeter) in caps.items()}


def hand_estimate(lengths, per_um_ff):
    """fF of a node's routing from its drawn length on each layer (um)."""
    unknown = [layer for layer in lengths if layer not in per_um_ff]
    if unknown:
        raise NodeCapError(f"no per-um capacitance for {', '.join(unknown)}")
    return sum(length * per_um_ff[layer] for layer, length in lengths.items())


def array_lengths(path):
    """Drawn lengths of every node from the array's length table: {P_k_j: {part: um}}."""
    path = Path(path)
    if not path.is_file():
        raise NodeCapError(f"no length table at {path}")
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not rows or rows[0][:2] != ["stage", "ring"]:
        raise NodeCapError(f"{path}: expected a 'stage ring PART...' heading")
    parts, found = rows[0][2:], {}
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise NodeCapError(f"{path}: row {' '.join(row)!r} has {len(row)} fields, "
                               f"expected {len(rows[0])}")
        found[f"P_{row[0]}_{row[1]}"] = {part.removesuffix("_um"): float(value)
                                         for part, value in zip(parts, row[2:])}
    return found


def layer_lengths(parts):
    """Lengths of a node's drawn parts gathered by layer."""
    unknown = [part for part in parts if part not in PART_LAYERS]
    if unknown:
        raise NodeCapError(f"no layer for part {', '.join(unknown)}")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.benches.node_caps",
                                     description="Wiring capacitance of every node port of an "
                                                 "extracted netlist, and its spread")
    parser.add_argument("netlist", help="Magic-extracted flat SPICE netlist")
    parser.add_argument("--cell", help="subckt to measure (default: the first)")
    parser.add_argument("--nodes", default=NODES, help=f"regex of the node ports (default {NODES})")
    parser.add_argument("--supplies", default=SUPPLIES,
                        help=f"regex of the ground and supply nets (default {SUPPLIES})")
    parser.add_argument("--limit", type=float, default=LIMIT_FF,
                        help=f"largest spread in fF (default {LIMIT_FF:g})")
    parser.add_argument("--lengths", help="length table of the array for a routing estimate "
                                          "(doc/runs/array_lengths.txt)")
    parser.add_argument("--out", help="result file")
    parser.add_argument("--check", action="store_true", help="exit 1 if the spread is above the limit")
    args = parser.parse_args(argv)
    command = " ".join(["python -m urban_lattice.benches.node_caps",
                        *(argv if argv is not None else sys.argv[1:])])

    # Measure
    print(f"node_caps: reading {args.netlist}", file=sys.stderr, flush=True)
    try:
        subckt, summary = measure(args.netlist, args.cell, args.nodes, args.supplies, args.limit)
        estimates = routing_estimates(args.lengths) if args.lengths else None
    except (NodeCapError, re.error) as error:
        print(f"node_caps: error: {error}", file=sys.stderr)
        return 1
    pieces = {net for _, a, b, _ in subckt.capacitors for net in (a, b) if PIECE in net}
    print(f"node_caps: {subckt.name}, {len(summary.loads)} nodes, {len(subckt.capacitors)} "
          f"capacitors, {len(pieces)} net pieces", file=sys.stderr, flush=True)
    text = report(summary, estimates)
    print("\n".join(text), flush=True)

    # Write result file
    if args.out:
        header = [f"# written by urban_lattice.benches.node_caps: {command}",
                  f"# input {args.netlist}, subckt {subckt.name}, nodes {args.nodes}, "
                  f"wiring capacitance in fF, supplies {args.supplies}"]
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(header + text) + "\n")
        print(f"node_caps: wrote {args.out}", file=sys.stderr, flush=True)

    # Check spread
    if not summary.within:
        print(f"node_caps: {verdict(summary)}", file=sys.stderr)
        if args.check:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
