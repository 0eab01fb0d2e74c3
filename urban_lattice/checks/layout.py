# Guard ring and supply strap check

import argparse
import pathlib
import sys
from dataclasses import dataclass, field
from typing import Callable, Optional

import klayout.db as db

# SKY130 GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
PSDM = (94, 20)

# Datatypes Magic writes for label texts and port pins
LABEL = 5
PIN = 16

# Conductors from the substrate up, each joined to the next
STACK = (LICON, LI1, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4)
LABELLED = (LI1, MET1, MET2, MET3, MET4)

SUPPLIES = ("VDD", "VSS")
GROUND = "VSS"

# A rail or strap is at least this many times longer than wide
BAR_RATIO = 4


class LayoutError(Exception):
    """The GDS cannot be checked at all."""


@dataclass
class Report:
    """What the check found and what is wrong with it."""

    path: str
    cell: str = ""
    found: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    echo: Optional[Callable[[str], None]] = field(default=None, repr=False, compare=False)

    @property
    def passed(self):
        return not self.problems

    def note(self, line):
        self.found.append(line)
        if self.echo:
            self.echo(line)

    def fail(self, message):
        self.problems.append(message)
        if self.echo:
            self.echo(f"problem: {message}")

    def verdict(self):
        if self.passed:
            return "layout check: PASS"
        count = len(self.problems)
        return f"layout check: FAIL ({count} problem{'' if count == 1 else 's'})"


@dataclass
class Bar:
    """A merged metal shape that carries supply labels."""

    labels: frozenset
    polygon: db.Polygon

    @property
    def box(self):
        return self.polygon.bbox()

    @property
    def net(self):
        return next(iter(self.labels)) if len(self.labels) == 1 else None

    @property
    def name(self):
        return "+".join(sorted(self.labels))


class Flat:
    """One cell of a layout, flattened, with its shapes by layer."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def index(self, layer):
        return self.layout.layer(*layer)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()

    def texts(self, layer):
        """Return (string, point) of every text on the layer's label and pin datatypes."""
        seen = set()
        for datatype in (LABEL, PIN):
            iterator = self.cell.begin_shapes_rec(self.index((layer[0], datatype)))
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text.transformed(iterator.trans())
                    seen.add((text.string.strip(), text.x, text.y))
                iterator.next()
        return [(string, db.Point(x, y)) for string, x, y in sorted(seen)]

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def where(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)})-({self.um(box.right)}, {self.um(box.top)}) um"


def read(path, cell=None):
    """Read a GDS and return its chosen cell, flattened."""
    path = pathlib.Path(path)
    if not path.exists():
        raise LayoutError(f"{path}: no such file")
    if not path.is_file():
        raise LayoutError(f"{path}: not a file")

    # Read, turning every reader complaint into one message
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise LayoutError(f"{path}: not a readable GDS ({reason})") from None

    # Pick the cell
    tops = [top.name for top in layout.top_cells()]
    if not tops:
        raise LayoutError(f"{path}: the layout holds no cells")
    if cell is None:
        if len(tops) > 1:
            raise LayoutError(f"{path}: several top cells ({', '.join(tops)}), so choose one with --cell")
        cell = tops[0]
    chosen = layout.cell(cell)
    if chosen is None:
        raise LayoutError(f"{path}: no cell named {cell} (top cells: {', '.join(tops)})")
    if chosen.bbox().empty():
        raise LayoutError(f"{path}: cell {cell} holds no shapes")

    layout.flatten(chosen.cell_index(), -1, True)
    return Flat(layout, chosen)


def netlist(flat):
    """Extract connectivity from tap and diffusion up to metal 4."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat.layout, flat.cell, []))
    layers = {}
    for layer in STACK:
        region = l2n.make_polygon_layer(flat.index(layer), f"{layer[0]}/{layer[1]}")
        if layer in LABELLED:
            region = region + l2n.make_polygon_layer(flat.index((layer[0], PIN)), f"{layer[0]}/{PIN}")
            l2n.register(region, f"{layer[0]}/{layer[1]}+pin")
        layers[layer] = region

    # Cut diffusion and tap under poly, so that a gate does not join its source and drain
    poly = l2n.make_polygon_layer(flat.index(POLY), "poly")
    for layer in (TAP, DIFF):
        region = l2n.make_polygon_layer(flat.index(layer), f"{layer[0]}/{layer[1]}") - poly
        l2n.register(region, f"{layer[0]}/{layer[1]}-gate")
        layers[layer] = region

    # Join the stack
    for layer in layers.values():
        l2n.connect(layer)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[TAP], layers[LICON])
    l2n.connect(layers[DIFF], layers[LICON])
    l2n.extract_netlist()
    return l2n, layers


def net_labels(flat, l2n, layers):
    """Map each net's cluster id to the label strings on it."""
    labels = {}
    for layer in LABELLED:
        for string, point in flat.texts(layer):
            net = l2n.probe_net(layers[layer], point)
            if net is not None:
                labels.setdefault(net.cluster_id, set()).add(string)
    return labels


def check_guard(flat, report):
    """Require one closed p+ tap ring around every device, on VSS."""
    tap = flat.region(TAP)
    ptap = (tap & flat.region(PSDM)).merged()

    # Find the ring with the largest hole
    rings = [polygon for polygon in ptap.each() if polygon.holes() > 0]
    if not rings:
        report.fail("guard ring is open or missing: no p+ tap (tap 65/44 and psdm 94/20) closes around a hole")
        return

    def hole(polygon, number):
        return db.Polygon(list(polygon.each_point_hole(number)))

    def hole_area(polygon):
        return sum(hole(polygon, number).area() for number in range(polygon.holes()))

    ring = max(rings, key=hole_area)
    inside = db.Region()
    for number in range(ring.holes()):
        inside.insert(hole(ring, number))
    report.note(f"guard ring: p+ tap around {flat.where(inside.bbox())}, outer edge {flat.where(ring.bbox())}")

    # Check every device shape lies in the hole
    devices = (("diff 65/20", flat.region(DIFF)), ("poly 66/20", flat.region(POLY)),
               ("nwell 64/20", flat.region(NWELL)), ("tap 65/44", tap - db.Region(ring)))
    for name, region in devices:
        outside = region - inside
        if not outside.is_empty():
            report.fail(f"{name} lies outside the guard ring at {flat.where(outside.bbox())}")

    # Check the ring's net carries VSS and no other supply
    l2n, layers = netlist(flat)
    labels = net_labels(flat, l2n, layers)
    ring_region = db.Region(ring)
    on_ring = set()
    for net in l2n.netlist().top_circuit().each_net():
        if not (l2n.shapes_of_net(net, layers[TAP], True) & ring_region).is_empty():
            on_ring |= labels.get(net.cluster_id, set())
    names = ", ".join(sorted(on_ring)) or "no label"
    report.note(f"guard ring net: {names}")
    others = sorted(on_ring & (set(SUPPLIES) - {GROUND}))
    if GROUND not in on_ring:
        report.fail(f"guard ring is not on {GROUND} (its net carries {names})")
    elif others:
        report.fail(f"guard ring net carries {GROUND} and also {', '.join(others)}, a short")


def find_bars(flat, metal, wide):
    """Return the merged metal shapes labelled with a supply that are long enough to be bars."""
    texts = [(string, point) for string, point in flat.texts(metal) if string in SUPPLIES]
    bars = []
    for polygon in flat.region(metal).each():
        labels = frozenset(string for string, point in texts if polygon.inside(point))
        box = polygon.bbox()
        long_side, short_side = (box.width(), box.height()) if wide else (box.height(), box.width())
        if labels and long_side >= BAR_RATIO * short_side:
            bars.append(Bar(labels, polygon))
    return sorted(bars, key=lambda bar: (bar.box.center().y, bar.box.center().x) if wide
                  else (bar.box.center().x, bar.box.center().y))


def tied(metals, rail, strap):
    """Tell whether a via, via2 and via3 stack joins rail to strap inside their crossing."""
    box = db.Region(rail.box & strap.box)
    first = metals[VIA] & box & db.Region(rail.polygon) & metals[MET2]
    second = metals[VIA2] & box & metals[MET2].interacting(first) & metals[MET3]
    third = metals[VIA3] & box & metals[MET3].interacting(second) & db.Region(strap.polygon)
    return not third.is_empty()


def check_straps(flat, report, pitch=None):
    """Require every row rail to be tied to the supply straps of its own net."""
    rails = find_bars(flat, MET1, wide=True)
    straps = find_bars(flat, MET4, wide=False)
    for strap in straps:
        report.note(f"strap {strap.name} at x={flat.um(strap.box.center().x)} um, "
                    f"y={flat.um(strap.box.bottom)} to {flat.um(strap.box.top)} um")
        if strap.net is None:
            report.fail(f"strap at x={flat.um(strap.box.center().x)} um carries both VDD and VSS labels, a short")

    # Report missing bars once, without crossings to look at
    if not rails or not straps:
        for rail in rails:
            report.note(f"rail {rail.name} at y={flat.um(rail.box.center().y)} um, "
                        f"x={flat.um(rail.box.left)} to {flat.um(rail.box.right)} um")
            if rail.net is None:
                report.fail(f"rail at y={flat.um(rail.box.center().y)} um carries both VDD and VSS labels, a short")
        if not rails:
            report.fail("no row rails: no met1 68/20 bar carries a VDD or VSS label on 68/5")
        if not straps:
            report.fail("no supply straps: no met4 71/20 bar carries a VDD or VSS label on 71/5")
        return

    metals = {layer: flat.region(layer) for layer in (VIA, MET2, VIA2, MET3, VIA3)}
    for rail in rails:
        box = rail.box
        where = f"rail {rail.name} at y={flat.um(box.center().y)} um"

        # Sort crossings into ties and misses
        ties, own_ties, missed = [], [], []
        for strap in straps:
            if not box.overlaps(strap.box):
                continue
            x = strap.box.center().x
            if tied(metals, rail, strap):
                ties.append(strap)
                if rail.net is not None and strap.net == rail.net:
                    own_ties.append(x)
                elif rail.net is not None:
                    report.fail(f"{where} is tied to the {strap.name} strap at x={flat.um(x)} um, a short")
            elif rail.net is not None and strap.net == rail.net:
                missed.append(x)
        tie_list = ", ".join(flat.um(strap.box.center().x) for strap in ties) or "none"
        report.note(f"{where}, x={flat.um(box.left)} to {flat.um(box.right)} um, tied at x={tie_list}")
        if rail.net is None:
            report.fail(f"rail at y={flat.um(box.center().y)} um carries both VDD and VSS labels, a short")
            continue
        if not ties:
            report.fail(f"{where} misses every strap")
            continue
        for x in missed:
            report.fail(f"{where} misses the {rail.net} strap at x={flat.um(x)} um")

        # Find the longest stretch without a tie
        if pitch is None or not own_ties:
            continue
        stops = [box.left] + sorted(min(max(x, box.left), box.right) for x in own_ties) + [box.right]
        start, end = max(zip(stops, stops[1:]), key=lambda pair: pair[1] - pair[0])
        if end - start > pitch / flat.dbu + 1e-6:
            report.fail(f"{where} runs {flat.um(end - start)} um without a tie, from x={flat.um(start)} "
                        f"to {flat.um(end)} um, more than the {pitch:g} um pitch")


def check(path, cell=None, guard=False, straps=False, pitch=None, echo=None):
    """Check one cell of a GDS and return a Report; raise LayoutError if it cannot be checked."""
    if not (guard or straps):
        raise LayoutError("nothing to check: ask for the guard ring, the straps or both")
    if pitch is not None and not straps:
        raise LayoutError("a strap pitch needs the strap check")
    if pitch is not None and not pitch > 0:
        raise LayoutError(f"strap pitch {pitch} um is not positive")

    flat = read(path, cell)
    report = Report(str(path), flat.cell.name, echo=echo)
    report.note(f"cell {flat.cell.name} of {path}, {flat.where(flat.cell.bbox())}")
    if guard:
        check_guard(flat, report)
    if straps:
        check_straps(flat, report, pitch)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m urban_lattice.checks.layout",
        description="Check a built GDS for a closed guard ring on VSS and for rails tied to the supply straps.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.add_argument("--guard", action="store_true", help="check the p+ tap guard ring")
    parser.add_argument("--straps", action="store_true", help="check that every row rail is tied to the straps")
    parser.add_argument("--pitch", type=float, metavar="UM",
                        help="longest stretch of a rail allowed without a tie, in um")
    args = parser.parse_args(argv)
    if not (args.guard or args.straps):
        parser.error("give --guard, --straps or both")
    if args.pitch is not None and not args.straps:
        parser.error("--pitch needs --straps")

    try:
        report = check(args.gds, args.cell, args.guard, args.straps, args.pitch,
                       echo=lambda line: print(line, flush=True))
    except LayoutError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Exit 1 means a layout that fails, so a crash of the check itself must not return it.
        print(f"layout check: internal error ({type(error).__name__}: {error})", file=sys.stderr)
        return 2
    print(report.verdict())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
