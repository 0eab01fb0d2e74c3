# Sign-off netlist from Magic's RC extraction

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from urban_lattice.checks.loads import element_value, logical_lines

# Rails whose resistor networks are reduced to a tree from the port to the device terminals
SUPPLIES = ("VDD", "VSS")

# Net that Magic hangs the substrate capacitance on (the p+ taps tie it to VSS)
SUBSTRATE = "VSS"

# Pieces of one net in the written netlist: NET and NET__<suffix>
PIECE = "__"

# Largest difference of a net's total or of a net pair's capacitance from the
# capacitance-only extraction, relative and in farad
TOTAL_TOLERANCE = 1e-3
TOTAL_FLOOR = 1e-19

# A rail terminal that reaches its port through more than this is a broken network
OPEN_OHM = 1e6

# Signal-net resistors below this are shorted. A fifth of Magic's signal resistors lie under
# 5 ohm (down to 0.06 ohm), about 0.003 tq with a node's 15 fF, and the tiny ones slowed
# ngspice by about 30 % at tt
LEAST_OHM = 5.0


class ExtractionError(RuntimeError):
    """A netlist that cannot be read or reduced."""


@dataclass
class Netlist:
    """One flat subcircuit: devices, resistors and capacitors, node names as written."""

    name: str
    ports: list
    devices: list = field(default_factory=list)      # (name, [d, g, s, b], parameters)
    resistors: list = field(default_factory=list)    # (name, a, b, ohm)
    capacitors: list = field(default_factory=list)   # (name, a, b, farad)


def net_of(node):
    """The net of a node in Magic's netlist: P_2_3.n32 is on P_2_3, a_704_2670# on a_704_2670."""
    return node.split(".", 1)[0].rstrip("#")


def written(node):
    """A node's name in the sign-off netlist: P_2_3.n32 becomes P_2_3__n32."""
    head, _, tail = node.rstrip("#").partition(".")
    return f"{head}{PIECE}{tail.rstrip('#')}" if tail else head


# Reading


def read_netlist(path, cell=None):
    """The one subcircuit of a Magic netlist, or the one named cell."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no netlist at {path}")
    found, current = [], None
    for number, line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise ExtractionError(f"{path}:{number}: .subckt without a name")
            current = Netlist(fields[1], [word for word in fields[2:] if "=" not in word])
            found.append(current)
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise ExtractionError(f"{path}:{number}: element outside a subcircuit: {line!r}")
        elif keyword[0] == "x":
            nodes = [word for word in fields[1:] if "=" not in word]
            if len(nodes) != 5:
                raise ExtractionError(f"{path}:{number}: device {fields[0]} needs four nodes and "
                                      f"a model, found {len(nodes)} words: {line!r}")
            current.devices.append((fields[0], nodes[:4],
                                    " ".join([nodes[4]] + [w for w in fields[1:] if "=" in w])))
        elif keyword[0] in "rc":
            kind = "resistor" if keyword[0] == "r" else "capacitor"
            value = element_value(path, number, line, kind, ExtractionError)
            if value < 0:
                raise ExtractionError(f"{path}:{number}: {fields[0]} is negative ({fields[3]})")
            target = current.resistors if keyword[0] == "r" else current.capacitors
            target.append((fields[0], fields[1], fields[2], value))
        else:
            raise ExtractionError(f"{path}:{number}: element {fields[0]} is neither a device, a "
                                  "resistor nor a capacitor")
    if cell is not None:
        found = [netlist for netlist in found if netlist.name == cell]
    if len(found) != 1:
        raise ExtractionError(f"{path}: expected one subcircuit"
                              f"{' ' + cell if cell else ''}, found {len(found)}")
    return found[0]


def schematic_ports(path, cell):
    """Port order of a cell in the schematic netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no schematic netlist at {path}")
    for _, line in logical_lines(path.read_text()):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            return [word for word in fields[2:] if "=" not in word]
    raise ExtractionError(f"{path} holds no subcircuit {cell}")


# Rail reduction


def transfer_resistances(resistors, port, terminals):
    """Transfer resistances between terminal nodes of a resistor network, port grounded.

    resistors are (a, b, ohm). Returns the terminals in order and the matrix whose entry
    (i, j) is the voltage at terminal i for a unit current into terminal j, the other
    terminals floating. Its diagonal is each terminal's effective resistance to the port,
    and an entry off it is the part of the path that two terminals share.
    """
    nodes = sorted({a for a, _, _ in resistors} | {b for _, b, _ in resistors} | {port}
                   | set(terminals))
    neighbours = defaultdict(dict)
    for a, b, ohm in resistors:
        if a == b:
            continue
        conductance = np.inf if ohm == 0 else 1.0 / ohm
        neighbours[a][b] = neighbours[a].get(b, 0.0) + conductance
        neighbours[b][a] = neighbours[b].get(a, 0.0) + conductance

    # Merge zero-ohm pieces into one node
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a in nodes:
        for b, conductance in neighbours[a].items():
            if np.isinf(conductance):
                parent[root(b)] = root(a)
    merged = defaultdict(dict)
    for a in nodes:
        for b, conductance in neighbours[a].items():
            ra, rb = root(a), root(b)
            if ra != rb:
                merged[ra][rb] = merged[ra].get(rb, 0.0) + conductance

    # Drop dangling pieces that carry no current to any terminal
    keep = {root(port)} | {root(terminal) for terminal in terminals}
    degree = {node: len(merged[node]) for node in {root(node) for node in nodes}}
    leaves = [node for node, count in degree.items() if count <= 1 and node not in keep]
    while leaves:
        node = leaves.pop()
        for other in list(merged[node]):
            del merged[other][node]
            degree[other] -= 1
            if degree[other] <= 1 and other not in keep:
                leaves.append(other)
        merged[node].clear()
        degree[node] = -1
    live = sorted(node for node, count in degree.items() if count >= 0)

    # Solve the network with the port grounded, one unit current a terminal
    ground = root(port)
    index = {node: number for number, node in enumerate(n for n in live if n != ground)}
    matrix = np.zeros((len(index), len(index)))
    for a in live:
        for b, conductance in merged[a].items():
            if a in index:
                matrix[index[a], index[a]] += conductance
                if b in index:
                    matrix[index[a], index[b]] -= conductance
    terminals = sorted(terminals)
    wanted = sorted({root(terminal) for terminal in terminals} - {ground})
    column = {node: number for number, node in enumerate(wanted)}
    volts = np.zeros((0, 0))
    if wanted:
        sources = np.zeros((len(index), len(wanted)))
        for number, node in enumerate(wanted):
            sources[index[node], number] = 1.0
        try:
            volts = np.linalg.solve(matrix, sources)[[index[node] for node in wanted], :]
        except np.linalg.LinAlgError:
            raise ExtractionError(f"a terminal of {port} has no resistor path to its "
                                  "port") from None
    found = np.zeros((len(terminals), len(terminals)))
    for i, first in enumerate(terminals):
        for j, second in enumerate(terminals):
            if root(first) != ground and root(second) != ground:
                found[i, j] = volts[column[root(first)], column[root(second)]]
    for terminal, ohm in zip(terminals, np.diag(found)):
        if not np.isfinite(ohm) or ohm > OPEN_OHM or ohm < 0:
            raise ExtractionError(f"terminal {terminal} reaches port {port} through {ohm:g} ohm")
    return terminals, found


def effective_resistances(resistors, port, terminals):
    """Resistance from each terminal node to the port node through a resistor network."""
    names, found = transfer_resistances(resistors, port, terminals)
    return {name: float(found[i, i]) for i, name in enumerate(names)}


def rail_tree(names, transfer, rail):
    """A resistor tree from the rail's port to every terminal that keeps each terminal's
    effective resistance and shares the rest of the path as the network does.

    Terminals are joined in order of the largest mean transfer resistance between their
    groups (average linkage), and a group's node sits that far from the port, so two
    terminals share the path to the node where they join. Returns (a, b, ohm) resistors
    whose inner nodes are named RAIL__treeN.
    """
    count = len(names)
    if count == 0:
        return []
    height = {i: float(transfer[i, i]) for i in range(count)}
    size = {i: 1 for i in range(count)}
    label = {i: names[i] for i in range(count)}
    similar = np.array(transfer, dtype=float)
    similar = (similar + similar.T) / 2
    np.fill_diagonal(similar, -np.inf)
    alive = list(range(count))
    edges, inner = [], 0
    while len(alive) > 1:
        block = similar[np.ix_(alive, alive)]
        flat = int(np.argmax(block))
        first, second = alive[flat // len(alive)], alive[flat % len(alive)]
        shared = min(block.flat[flat], height[first], height[second])
        shared = max(shared, 0.0)

        # Join the two groups at a new node, which takes the first group's slot
        node = f"{rail}{PIECE}tree{inner}"
        inner += 1
        edges += [(label[first], node, height[first] - shared),
                  (label[second], node, height[second] - shared)]
        merged = (size[first] * similar[first] + size[second] * similar[second]) / (
            size[first] + size[second])
        similar[first, :] = merged
        similar[:, first] = merged
        similar[first, first] = -np.inf
        similar[second, :] = -np.inf
        similar[:, second] = -np.inf
        height[first], size[first], label[first] = shared, size[first] + size[second], node
        alive.remove(second)
    edges.append((label[alive[0]], rail, height[alive[0]]))
    return [(a, b, max(ohm, 1e-3)) for a, b, ohm in edges]


def rail_terminals(rc, rail):
    """Nodes of a rail that a device terminal touches, sorted."""
    return sorted({node for _, nodes, _ in rc.devices for node in nodes if net_of(node) == rail})


# Capacitance


def written_net(node):
    """The net of a node in the sign-off netlist."""
    return node.split(PIECE, 1)[0]


def net_capacitance(netlist, net=net_of):
    """Capacitance of every net pair, by the nets that the two plates belong to."""
    pairs = defaultdict(float)
    for _, a, b, farad in netlist.capacitors:
        first, second = sorted((net(a), net(b)))
        if first != second:
            pairs[(first, second)] += farad
    return pairs


def net_totals(pairs):
    totals = defaultdict(float)
    for (a, b), farad in pairs.items():
        totals[a] += farad
        totals[b] += farad
    return totals


def compare_capacitance(own, reference, tolerance=TOTAL_TOLERANCE, floor=TOTAL_FLOOR):
    """Problems where a net's total or a pair differs from the reference extraction."""
    problems = []
    for label, mine, theirs in (("net", net_totals(own), net_totals(reference)),
                                ("pair", own, reference)):
        for key in sorted(set(mine) | set(theirs)):
            have, want = mine.get(key, 0.0), theirs.get(key, 0.0)
            if abs(have - want) > max(floor, tolerance * abs(want)):
                name = key if isinstance(key, str) else " to ".join(key)
                problems.append(f"{label} {name}: {have * 1e15:.5f} fF against "
                                f"{want * 1e15:.5f} fF in the capacitance-only extraction")
    return problems


# Small resistors


def merge_small(rc, least_ohm):
    """Magic's netlist with every signal-net resistor below least_ohm shorted.

    The pieces that such a resistor joins become one node, named after the net's port when
    it is one of them, and every device terminal and capacitor on them moves to that node.
    """
    if least_ohm <= 0:
        return rc
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def rank(node):
        return (node != net_of(node), node)

    for _, a, b, ohm in rc.resistors:
        if ohm < least_ohm and net_of(a) not in SUPPLIES:
            first, second = sorted((root(a), root(b)), key=rank)
            parent[second] = first
    merged = Netlist(rc.name, list(rc.ports))
    merged.devices = [(name, [root(node) for node in nodes], tail)
                      for name, nodes, tail in rc.devices]
    merged.resistors = [(name, root(a), root(b), ohm) for name, a, b, ohm in rc.resistors
                        if root(a) != root(b)]
    merged.capacitors = [(name, root(a), root(b), farad) for name, a, b, farad in rc.capacitors]
    return merged


# Sign-off netlist


@dataclass
class Reduced:
    netlist: Netlist
    rails: dict        # rail -> {terminal node: ohm}


def reduce(rc, capacitance, ports):
    """The sign-off netlist: Magic's signal-net resistors, each rail's network reduced to a
    tree, and the capacitance-only extraction's capacitors.

    The tree keeps every terminal's effective resistance to the port and the share of it
    that two current-carrying terminals have in common; a body terminal, which carries no
    current, gets one resistor of its own. Magic's RC netlist keeps the coupling capacitors
    and also adds them to each plate's substrate capacitance, so its capacitors are not
    used. Each net's capacitance sits on its port node, where Magic puts the coupling, or
    on the piece with the most substrate capacitance when the net has no port.
    """
    missing = [port for port in ports if port not in rc.ports]
    if missing or len(ports) != len(rc.ports):
        raise ExtractionError(f"the extracted ports {' '.join(rc.ports)} are not the schematic's "
                              f"{' '.join(ports)}")
    out = Netlist(rc.name, list(ports))
    out.devices = [(name, [written(node) for node in nodes], tail)
                   for name, nodes, tail in rc.devices]

    # Signal-net resistors as extracted
    for name, a, b, ohm in rc.resistors:
        if net_of(a) != net_of(b):
            raise ExtractionError(f"resistor {name} joins nets {net_of(a)} and {net_of(b)}")
        if net_of(a) not in SUPPLIES:
            out.resistors.append((name, written(a), written(b), ohm))

    # Each rail's terminals through a resistor tree to the port, the bodies on their own
    rails, local = {}, {}
    for rail in SUPPLIES:
        network = [(a, b, ohm) for _, a, b, ohm in rc.resistors if net_of(a) == rail]
        terminals = [node for node in rail_terminals(rc, rail) if node != rail]
        if not terminals:
            continue
        names, transfer = transfer_resistances(network, rail, terminals)
        rails[rail] = {name: float(transfer[i, i]) for i, name in enumerate(names)}
        carrying = sorted({node for _, members, _ in rc.devices for node in members[:3]
                           if node in rails[rail]})
        keep = [names.index(node) for node in carrying]
        tree = rail_tree(carrying, transfer[np.ix_(keep, keep)], rail)
        local.update({a: b for a, b, _ in tree if a in carrying})
        tree += [(node, rail, max(ohm, 1e-3)) for node, ohm in sorted(rails[rail].items())
                 if node not in carrying]
        for number, (a, b, ohm) in enumerate(tree):
            out.resistors.append((f"Rs_{rail}_{number}", written(a), written(b), ohm))

    # Nodes of each signal net and their weights from Magic's substrate capacitors
    nodes = defaultdict(set)
    for _, members, _ in rc.devices:
        for node in members:
            nodes[net_of(node)].add(node)
    for _, a, b, _ in rc.resistors:
        nodes[net_of(a)].update((a, b))
    for port in ports:
        nodes[port].add(port)
    weights = defaultdict(lambda: defaultdict(float))
    for _, a, b, farad in rc.capacitors:
        for node, other in ((a, b), (b, a)):
            if net_of(other) == SUBSTRATE and net_of(node) not in SUPPLIES:
                weights[net_of(node)][node] += farad

    def anchor(net):
        """The node that carries a net's capacitance: its port, or its heaviest piece."""
        if net in SUPPLIES or net in nodes[net]:
            return net
        if not nodes[net]:
            raise ExtractionError(f"net {net} of the capacitance-only extraction is not in the "
                                  "RC netlist")
        return max(sorted(nodes[net]), key=lambda node: weights[net].get(node, 0.0))

    # The rail's joins nearest each net: where the rail terminals of the devices on the net
    # meet the rest of the tree
    nearby = defaultdict(set)
    for _, members, _ in rc.devices:
        joins = {local[node] for node in members[:3] if node in local}
        for node in members[:3]:
            if net_of(node) not in SUPPLIES:
                nearby[net_of(node)].update(joins)

    # Coupling between the anchors, capacitance to a rail split over its nearby joins
    number = 0
    for (a, b), farad in sorted(capacitance.items()):
        if farad <= 0:
            continue
        static = [net for net in (a, b) if net in SUPPLIES]
        points = [(anchor(a), anchor(b))]
        if len(static) == 1:
            signal, rail = (b, a) if a in SUPPLIES else (a, b)
            joins = sorted(join for join in nearby[signal] if written_net(join) == rail)
            points = [(anchor(signal), join) for join in joins] or [(anchor(signal), rail)]
        for first, second in points:
            out.capacitors.append((f"C{number}", written(first), written(second),
                                   farad / len(points)))
            number += 1
    return Reduced(out, rails)


def netlist_lines(netlist, header=()):
    lines = [f"* {netlist.name}, extracted by Magic and reduced by urban_lattice.extraction",
             *(f"* {line}" for line in header),
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += [f"{name} {' '.join(nodes)} {tail}" for name, nodes, tail in netlist.devices]
    lines += [f"{name} {a} {b} {ohm:.6g}" for name, a, b, ohm in netlist.resistors]
    lines += [f"{name} {a} {b} {farad:.6g}" for name, a, b, farad in netlist.capacitors]
    lines += [".ends", ""]
    return lines


def rail_lines(reduced, cell, rc):
    """Effective resistance of the rail terminals, in all and by device and terminal."""
    lines = [f"# rail terminals of {cell}: the resistance from each device terminal on a rail to "
             "the rail's port through Magic's extracted network, written by "
             "urban_lattice.extraction",
             "# rail terminals least_ohm median_ohm largest_ohm"]
    for rail, found in reduced.rails.items():
        values = sorted(found.values())
        lines.append(f"{rail} {len(values)} {values[0]:.2f} {values[len(values) // 2]:.2f} "
                     f"{values[-1]:.2f}")

    # By device model, width and terminal
    groups = defaultdict(list)
    for _, members, tail in rc.devices:
        words = tail.split()
        width = next((word[2:] for word in words if word.startswith("w=")), "-")
        for terminal, node in zip("dgsb", members):
            for rail, found in reduced.rails.items():
                if node in found:
                    groups[rail, words[0], width, terminal].append(found[node])
    lines.append("# rail model w_um terminal count least_ohm median_ohm largest_ohm")
    for (rail, model, width, terminal), values in sorted(groups.items()):
        values = sorted(values)
        lines.append(f"{rail} {model} {width} {terminal} {len(values)} {values[0]:.2f} "
                     f"{values[len(values) // 2]:.2f} {values[-1]:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.extraction",
                                     description="Sign-off netlist from Magic's RC extraction")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--rc", required=True, type=Path, help="Magic's RC netlist")
    parser.add_argument("--cap", required=True, type=Path,
                        help="Magic's capacitance-only netlist of the same layout")
    parser.add_argument("--schematic", required=True, type=Path, help="the schematic netlist")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--rails", type=Path, help="table of rail terminal resistances")
    parser.add_argument("--least-ohm", type=float, default=LEAST_OHM,
                        help="signal-net resistors below this are shorted")
    args = parser.parse_args(argv)

    try:
        print(f"extraction: reading {args.rc} and {args.cap}", flush=True)
        rc = merge_small(read_netlist(args.rc, args.cell), args.least_ohm)
        capacitance = net_capacitance(read_netlist(args.cap, args.cell))
        reduced = reduce(rc, capacitance, schematic_ports(args.schematic, args.cell))

        # Hold every net to the capacitance-only extraction
        problems = compare_capacitance(net_capacitance(reduced.netlist, written_net), capacitance)
        if problems:
            raise ExtractionError("; ".join(problems[:5]) + (f" and {len(problems) - 5} more"
                                                             if len(problems) > 5 else ""))
    except ExtractionError as error:
        print(f"extraction: error: {error}", file=sys.stderr)
        return 1

    netlist = reduced.netlist
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(netlist_lines(netlist, [
        f"from {args.rc} and {args.cap}, signal resistors under {args.least_ohm:g} ohm shorted",
        f"{len(netlist.devices)} devices, {len(netlist.resistors)} resistors, "
        f"{len(netlist.capacitors)} capacitors, "
        f"{sum(c for *_, c in netlist.capacitors) * 1e15:.3f} fF"])))
    lines = rail_lines(reduced, args.cell, rc)
    if args.rails:
        args.rails.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"extraction: wrote {args.out} ({len(netlist.resistors)} resistors, "
          f"{len(netlist.capacitors)} capacitors)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
