# Tiled array layout: placement, routing, dummies, straps and guard ring

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from ..design import DESIGN, GRID, DesignError
from . import cells as leaf
from .tcl import Rect, Script
from ..cells.ports import ring_port
from .tiler import DEMO_COLUMNS, DEMO_ROWS, Tiling, port_name

# Trim stubs that bring every node to one extracted load, written by urban_lattice.layout.trim
TRIMS = Path(__file__).with_name("trims.txt")

# The reference ring is the array's top row
REF_ROW = 0

# Routing layers: metal 2 pin strips, metal 3 tracks along rows, metal 4 along columns
M2_STRIP = 0.28       # vertical metal 2 from a pin to its track
M2_NARROW = 0.14      # body of an IN or OUT strip, narrow where ring wires cross it
M3_WIDTH = 0.34       # metal 3 track
M3_SPACE = 0.30
M4_WIDTH = 0.34       # metal 4 coupling track and enable trunk
M4_SPACE = 0.30
TRACK_PITCH = 0.64    # metal 3 tracks along a row, signal and static in turn from the rail up
COLUMN_EDGE = 0.67    # first metal 4 track centre right of a column edge
COLUMN_PITCH = 0.64   # metal 4 tracks within a column, signal and shield in turn
VIA_REACH = 0.19      # metal 3 or 4 beyond a via centre along the wire
M3_MIN = 0.80         # shortest metal 3 piece, for the minimum-area rule
STRAP_WIDTH = 0.40    # metal 4 supply strap
STACK = (0.38, 0.34)  # metal 3 pad of a strap's via stack, no wider than a track
STACK_EDGE = 0.50     # the same at the block's edge, where no shield meets it, for the minimum area
FILL_MIN = 0.80       # shortest static fill piece on a free stretch of a signal track
BRIDGE = 0.40         # width of the piece that ties a fill piece to its static neighbour
EDGE_ROOM = 0.30      # block edge to the end of a wire stub
IN_STRIP_X = 0.35     # cell-local x of the IN strip, clear of the enable node's second EN pad
IN_TURN = 0.52        # the IN strip turns this far above the upper pad row
M2_SPACE = 0.14
PLANE_LOW = 4.20      # row-local span of the metal 2 plane under the ring tracks, clear of the
PLANE_HIGH = 7.30     # ENB strips below and the strap stacks on the rail above

# Guard ring
RING_TAP = 0.34       # p+ tap width
RING_GAP = 0.60       # block outline to the ring's inner edge
GROUND_NET = "VSS"    # the ring's net
RAIL_HALF = 0.48      # a row rail reaches this far either side of a row edge


def trim_table(path=None):
    """Trim stubs in um by (cell, node), from the table that the trim script writes."""
    path = Path(path) if path else TRIMS
    if not path.is_file():
        raise DesignError(f"no trim table at {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3 or fields[0] not in ("ccro", "ccro_ref"):
                raise ValueError
            found[(fields[0], fields[1])] = float(fields[2])
        except ValueError:
            raise DesignError(f"{path}:{number}: expected 'cell node um', found {line!r}") from None
        if found[(fields[0], fields[1])] < 0:
            raise DesignError(f"{path}:{number}: a trim stub cannot be negative")
    return found


def grid(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Placed:
    """A leaf cell placed in the block."""

    name: str
    x: float
    y: float
    flipped: bool
    cell: object
    node: tuple = None

    def map_y(self, local):
        return grid(self.y + (self.cell.rows.height - local if self.flipped else local))

    def rect(self, local):
        y0, y1 = self.map_y(local.y0), self.map_y(local.y1)
        return Rect(grid(self.x + local.x0), min(y0, y1), grid(self.x + local.x1), max(y0, y1))

    def pins(self, name):
        return [self.rect(rect) for _, rect in self.cell.script.pins[name]]

    def pin(self, name):
        return self.pins(name)[0]


@dataclass
class Segment:
    """A metal 3 piece along a row that needs a track."""

    net: tuple
    x0: float
    x1: float
    track: float = None              # row-local track centre


@dataclass
class Route:
    """Every drawn piece of one block: straight boxes on metal and the vias between."""

    boxes: list = field(default_factory=list)      # (layer, Rect)
    vias: list = field(default_factory=list)       # (kind, x, y)
    lengths: dict = field(default_factory=dict)    # node -> {part: um}


class Block:
    """A window of the tiled array with its dummy edge cells, buffer column and optional straps."""

    def __init__(self, name, design=DESIGN, columns=None, rows=None, straps=False):
        self.name, self.design = name, design
        self.tiling = Tiling.from_design(design)
        stages, rings = self.tiling.stages, self.tiling.rings
        self.columns = list(range(stages)) if columns is None else list(columns)
        self.rows = list(range(rings)) if rows is None else list(rows)
        for label, picked, count in (("columns", self.columns, stages), ("rows", self.rows, rings)):
            if not picked or picked != list(range(picked[0], picked[0] + len(picked))) \
                    or picked[0] < 0 or picked[-1] >= count:
                raise DesignError(f"window {label} {picked} must be consecutive within 0 to {count - 1}")
        self.straps = straps
        self.leaves = {}
        self.trims = trim_table()
        self.ring_ends = {}
        self.height = self.leaf("ccro_node").rows.height
        self.pitch = self.leaf("ccro_node").width
        self.place()
        self.route = self.wire()

    # Leaf cells
    def leaf(self, name):
        if name not in self.leaves:
            self.leaves[name] = leaf.draw(name, self.design)
        return self.leaves[name]

    # Placement
    def bottom_index(self, row):
        """Row count from the bottom of the full array's dummy row; odd rows are flipped."""
        return self.tiling.rings - row

    def place(self):
        tiling = self.tiling
        buffer_width = self.leaf("ccro_enable_buffer").width
        left_width = self.leaf("ccro_dummy_left").width
        right_width = self.leaf("ccro_dummy_right").width
        self.x_left = buffer_width
        self.x_array = grid(buffer_width + left_width)
        self.x_right = grid(self.x_array + len(self.columns) * self.pitch)
        self.width = grid(self.x_right + right_width)

        # Block rows from the top: dummy, window rows, dummy
        top_index = self.bottom_index(self.rows[0]) + 1
        self.row_indices = list(range(top_index, top_index - len(self.rows) - 2, -1))
        self.base = self.row_indices[-1]
        self.rows_high = len(self.row_indices)
        self.total_height = grid(self.rows_high * self.height)
        self.placed = []
        for position, index in enumerate(self.row_indices):
            y = grid((index - self.base) * self.height)
            flipped = index % 2 == 1
            dummy_row = position in (0, len(self.row_indices) - 1)
            array_row = None if dummy_row else self.rows[position - 1]

            # Buffer column and side dummies
            buffer = "ccro_enable_buffer" if array_row == self.rows[0] else "ccro_fill_buffer"
            self.add(buffer, 0.0, y, flipped)
            self.add("ccro_fill_left" if dummy_row else "ccro_dummy_left", self.x_left, y, flipped)
            self.add("ccro_fill_right" if dummy_row else "ccro_dummy_right", self.x_right, y, flipped)

            # Array cells, or the dummy row facing the array
            for slot, column in enumerate(self.columns):
                x = grid(self.x_array + slot * self.pitch)
                if dummy_row:
                    self.add(self.facing_dummy(position, flipped), x, y, flipped)
                    continue
                stage, ring = tiling.stage_order[column], tiling.ring_order[array_row]
                name = "ccro_enable_node" if tiling.kind(stage, ring) == "enable" else "ccro_node"
                self.add(name, x, y, flipped, node=(stage, ring))

    def facing_dummy(self, position, flipped):
        """Dummy row cell whose finger faces the neighbouring array row across the shared rail."""
        # A row's local top holds the pFETs; the top dummy row meets the array with its local
        # bottom when unflipped and with its local top when flipped, and the bottom one the other way
        top_row = position == 0
        faces_top_side = flipped if top_row else not flipped
        return "ccro_dummy_p" if faces_top_side else "ccro_dummy_n"

    def add(self, name, x, y, flipped, node=None):
        self.placed.append(Placed(name, grid(x), grid(y), flipped, self.leaf(name), node))

    def nodes(self):
        return {p.node: p for p in self.placed if p.node is not None}

    def out_x(self, placed):
        """x of a node's OUT strip: midway between its CIN and EN pads, away from its IN strip."""
        cin, en = placed.pin("CIN"), placed.pin("EN")
        return grid((cin.x1 + en.x0) / 2)

    # Tracks
    def track_slots(self):
        """Row-local centres of every metal 3 track, from the lower rail to the upper one."""
        count = round(self.height / TRACK_PITCH)
        if abs(count * TRACK_PITCH - self.height) > 1e-6 or count % 2:
            raise DesignError(f"row height {self.height} um is not an even number of "
                              f"{TRACK_PITCH} um track pitches")
        return [grid(index * TRACK_PITCH) for index in range(count + 1)]

    def tracks(self):
        """Row-local centres of the metal 3 signal tracks, each between two static tracks."""
        return self.track_slots()[1::2]

    def static_tracks(self):
        """Row-local centres of the static metal 3 tracks: the rails, EN, ENB and the shields."""
        return self.track_slots()[0::2]

    def enable_tracks(self):
        """Row-local tracks of the EN line (below the lower pad row) and ENB line (above the upper)."""
        rows = self.leaf("ccro_node").rows
        tracks = self.static_tracks()[1:-1]
        below = [t for t in tracks if t <= rows.pad_low - 0.18]
        above = [t for t in tracks if t >= rows.pad_high + 0.18]
        if not below or not above:
            raise DesignError("no metal 3 track fits below the lower or above the upper pad row")
        return below[-1], above[0]

    def column_slots(self):
        """Column-local centres of every metal 4 track between the two straps of a column."""
        found, x = [], COLUMN_EDGE
        while x <= self.pitch - COLUMN_EDGE + 1e-9:
            found.append(grid(x))
            x += COLUMN_PITCH
        if len(found) % 2 == 0:
            raise DesignError(f"column pitch {self.pitch} um leaves no shield pattern of "
                              "signal tracks on both sides")
        return found

    def column_tracks(self):
        """Column-local centres of the metal 4 coupling tracks, each between shields or straps."""
        return self.column_slots()[0::2]

    def column_shields(self):
        """Column-local centre and net of every metal 4 shield between two coupling tracks."""
        return [(x, "VSS" if index % 2 == 0 else "VDD")
                for index, x in enumerate(self.column_slots()[1::2])]

    # Routing
    def wire(self):
        route = Route()
        nodes = self.nodes()
        wires = [w for w in self.tiling.wires() if w.source in nodes and w.sink in nodes]
        self.inside = wires
        self.incoming = [w for w in self.tiling.wires() if w.sink in nodes and w.source not in nodes]

        # A window reuses the full array's tracks and stubs, so it is a true piece of it
        if len(self.columns) < self.tiling.stages or len(self.rows) < self.tiling.rings:
            full = Block(f"{self.name}_full", self.design)
            self.couple_track, plan, stubs = full.couple_track, full.plan, full.stubs
            self.plan, self.stubs, self.lengths = plan, stubs, full.lengths
            self.ring_ends = full.ring_ends
            self.full_lengths = full.route.lengths
            self.draw_routes(route, wires, plan, stubs)
            return route

        # Reserve stubs, assign tracks, measure, and lengthen the reserve until it covers every stub
        couples = [w for w in wires if w.kind == "couple"]
        reserve = {w: self.height if w.kind == "couple" and w.span == 1 else 0.0 for w in wires}
        for _ in range(20):
            self.couple_track = self.assign_columns(couples, reserve)
            plan = self.plan_rows(wires, reserve)
            lengths, stubs = self.measure(wires, plan)
            if all(stubs[w] <= reserve[w] + 1e-9 for w in wires):
                break
            reserve = {w: max(reserve[w], stubs[w]) for w in wires}
        else:
            raise DesignError("wire stubs did not settle in 20 passes")
        self.ring_ends = self.lengthen_rings(wires, plan, lengths, stubs)
        self.plan, self.stubs, self.lengths = plan, stubs, lengths
        self.draw_routes(route, wires, plan, stubs)
        return route

    def outward(self, wire):
        """Direction of a stub: toward the nearer edge of the full array (-1 left or up, +1 right or down)."""
        if wire.kind == "ring":
            columns = [self.tiling.column(wire.source[0]), self.tiling.column(wire.sink[0])]
            return -1 if min(columns) < self.tiling.stages - 1 - max(columns) else 1
        rows = [self.tiling.row(wire.source[1]), self.tiling.row(wire.sink[1])]
        return -1 if min(rows) < self.tiling.rings - 1 - max(rows) else 1

    def assign_columns(self, couples, reserve):
        """First-fit metal 4 tracks per column over the height each coupling wire may take."""
        # Prefer tracks between the OUT and CIN strips, where the jogs cross no other strip
        cell = self.leaf("ccro_node").script.pins
        middle = ((cell["CIN"][0][1].x1 + cell["EN"][0][1].x0) / 2 + cell["CIN"][0][1].centre[0]) / 2
        tracks = sorted(self.column_tracks(), key=lambda t: (abs(t - middle), t))
        taken, found = {}, {}
        extents = {w: self.couple_extent(w, reserve[w]) for w in couples}
        for wire in sorted(couples, key=lambda w: extents[w]):
            low, high = extents[wire][0] - VIA_REACH, extents[wire][1] + VIA_REACH
            stage = wire.source[0]
            for track in tracks:
                used = taken.setdefault((stage, track), [])
                if all(high + M4_SPACE <= a or low >= b + M4_SPACE for a, b in used):
                    used.append((low, high))
                    found[wire] = track
                    break
            else:
                raise DesignError(f"no metal 4 track left in the column of stage {stage}")
        return found

    def jog_tracks(self):
        """Row-local signal tracks of the coupling jogs nearest the pad rows: the OUT jog above,
        the CIN jog below."""
        rows = self.leaf("ccro_node").rows
        below = [t for t in self.tracks() if t < rows.pad_low]
        above = [t for t in self.tracks() if t > rows.pad_high]
        if not below or not above:
            raise DesignError("no metal 3 signal track lies below or above the pad rows")
        return above[0], below[-1]

    def ring_tracks(self):
        """Signal tracks for ring pieces: those above the OUT jog track, so that every OUT strip
        runs up from its via and never beside a CIN strip."""
        rows = self.leaf("ccro_node").rows
        out, _ = self.jog_tracks()
        return [t for t in self.tracks() if t > rows.pad_high and t != out]

    def split(self, wire, stub, low, high, edge_low, edge_high):
        """Put as much of a stub as fits beyond the outward end, the rest beyond the other end."""
        if self.outward(wire) < 0:
            room = max(0.0, low - VIA_REACH - edge_low)
            part = min(stub, room)
            return grid(low - part), grid(high + stub - part)
        room = max(0.0, edge_high - high - VIA_REACH)
        part = min(stub, room)
        return grid(low - (stub - part)), grid(high + part)

    def extend(self, piece, spans, want, outward):
        """Lengthen a piece by up to want into the room left on its track, on the outward side
        first (-1 left, +1 right, 0 the roomier side first); updates spans, returns the ends."""
        span = (piece.x0 - VIA_REACH, piece.x1 + VIA_REACH)
        if span not in spans:
            raise DesignError(f"ring piece at x {piece.x0:.2f} to {piece.x1:.2f} is missing from its track")
        spans.remove(span)
        left = max([EDGE_ROOM] + [b + M3_SPACE + VIA_REACH for a, b in spans if b <= piece.x0])
        right = min([self.width - EDGE_ROOM] + [a - M3_SPACE - VIA_REACH for a, b in spans
                                                if a >= piece.x1])
        rooms = (max(0.0, piece.x0 - left), max(0.0, right - piece.x1))
        first = (0 if outward < 0 else 1) if outward else (0 if rooms[0] >= rooms[1] else 1)
        take = [0.0, 0.0]
        take[first] = min(want, rooms[first])
        take[1 - first] = min(want - take[first], rooms[1 - first])
        ends = (grid(piece.x0 - take[0]), grid(piece.x1 + take[1]))
        spans.append((ends[0] - VIA_REACH, ends[1] + VIA_REACH))
        return ends

    def lengthen_rings(self, wires, plan, bare, stubs):
        """Ends of every ring piece, lengthened toward the longest ring wire as far as its track
        leaves room; sets the ring wires' stubs to what was drawn."""
        rings = [w for w in wires if w.kind == "ring"]
        longest = max((bare[w] for w in rings), default=0.0)
        pieces = {p.net[1]: p for row in plan.values() for p in row}
        ends = {}
        for ring, row in plan.items():
            for piece in sorted(row, key=lambda p: (p.x0, p.x1)):
                wire = piece.net[1]
                ends[wire] = self.extend(piece, self.row_taken[ring][piece.track],
                                         longest - bare[wire], 0)
                stubs[wire] = grid(ends[wire][1] - ends[wire][0] - (piece.x1 - piece.x0))
        return ends

    def ring_extent(self, wire, stub):
        if wire in self.ring_ends:
            return self.ring_ends[wire]
        nodes = self.nodes()
        x_out = self.out_x(nodes[wire.source])
        x_in = self.in_x(nodes[wire.sink])
        return self.split(wire, stub, min(x_out, x_in), max(x_out, x_in), EDGE_ROOM,
                          self.width - EDGE_ROOM)

    def couple_extent(self, wire, stub):
        nodes = self.nodes()
        out, cin = self.jog_tracks()
        y_out, y_cin = nodes[wire.source].map_y(out), nodes[wire.sink].map_y(cin)
        # Block y grows upward, while outward -1 means toward the top rows
        low, high = min(y_out, y_cin), max(y_out, y_cin)
        if self.outward(wire) < 0:
            room = max(0.0, self.total_height - EDGE_ROOM - high - VIA_REACH)
            part = min(stub, room)
            return grid(low - (stub - part)), grid(high + part)
        room = max(0.0, low - VIA_REACH - EDGE_ROOM)
        part = min(stub, room)
        return grid(low - part), grid(high + stub - part)

    def plan_rows(self, wires, reserve):
        """Metal 3 ring pieces of every row with their tracks, clear of the row's jogs."""
        plan = {}
        self.row_taken = {}
        nodes = self.nodes()
        out, cin = self.jog_tracks()
        ref_ring = self.tiling.ring_order[REF_ROW]
        for ring in (self.tiling.ring_order[r] for r in self.rows):
            taken = {t: [] for t in self.tracks()}
            for wire in wires:
                if wire.kind != "couple":
                    continue
                for (x0, x1, _), end, track in zip(self.jogs(wire), (wire.source, wire.sink), (out, cin)):
                    if end[1] == ring:
                        taken[track].append((grid(x0 - VIA_REACH), grid(x1 + VIA_REACH)))

            # The reference ring joins CIN to IN on the CIN jog track of its row
            if ring == ref_ring:
                for node, placed in nodes.items():
                    if node[1] == ring:
                        xs = (placed.pin("IN").centre[0], placed.pin("CIN").centre[0])
                        taken[cin].append((grid(min(xs) - VIA_REACH), grid(max(xs) + VIA_REACH)))

            pieces = []
            for wire in wires:
                if wire.kind == "ring" and wire.source[1] == ring:
                    x0, x1 = self.ring_extent(wire, reserve[wire])
                    pieces.append(Segment(("ring", wire), x0, x1))
            plan[ring] = self.assign_tracks(pieces, taken)
            self.row_taken[ring] = taken
        return plan

    def assign_tracks(self, pieces, taken):
        """Ring tracks for the pieces of one row, around what is already taken: of every
        assignment that fits, the one whose pieces can best be lengthened to one load."""
        rows = self.leaf("ccro_node").rows
        via = rows.p_bottom - 0.35
        tracks = self.ring_tracks()
        order = sorted(pieces, key=lambda p: (p.x0, p.x1))

        def drawn(piece, track):
            # Ring piece, IN strip and the OUT strip's reach to the track
            return piece.x1 - piece.x0 + abs(track - rows.pad_low) + abs(track - via)

        best = None
        for choice in itertools.product(tracks, repeat=len(order)):
            spans = {t: list(taken[t]) for t in tracks}
            fits = True
            for piece, track in zip(order, choice):
                low, high = piece.x0 - VIA_REACH, piece.x1 + VIA_REACH
                if not all(high + M3_SPACE <= a or low >= b + M3_SPACE for a, b in spans[track]):
                    fits = False
                    break
                spans[track].append((low, high))
            if not fits:
                continue

            # Lengthen each piece into the room its track leaves, as the drawing will
            lengths = [drawn(piece, track) for piece, track in zip(order, choice)]
            longest = max(lengths)
            short = []
            for piece, track, length in zip(order, choice, lengths):
                want = longest - length
                low, high = self.extend(piece, spans[track], want, 0)
                short.append(max(0.0, want - (piece.x0 - low) - (high - piece.x1)))
            score = (round(max(short), 3), round(sum(short), 3))
            if best is None or score < best[0]:
                best = (score, choice)
        if best is None:
            raise DesignError("no assignment of ring tracks fits the row's ring wires")
        for piece, track in zip(order, best[1]):
            piece.track = track
            taken[track].append((piece.x0 - VIA_REACH, piece.x1 + VIA_REACH))
        return pieces

    def jogs(self, wire):
        """Metal 3 jogs of a coupling wire: (x0, x1, y) at its source and at its sink, padded to
        the minimum area, so their lengths count what is drawn."""
        nodes = self.nodes()
        source, sink = nodes[wire.source], nodes[wire.sink]
        out, cin = self.jog_tracks()
        x_track = grid(source.x + self.couple_track[wire])
        return [self.jog(source, "OUT", x_track, out), self.jog(sink, "CIN", x_track, cin)]

    def jog(self, placed, pin, x_track, local):
        """One metal 3 jog from a node's pin to a metal 4 track, padded to the minimum area."""
        x_pin = self.out_x(placed) if pin == "OUT" else placed.pin(pin).centre[0]
        x0, x1 = min(x_pin, x_track), max(x_pin, x_track)
        if x1 - x0 + 2 * VIA_REACH < M3_MIN:
            grow = (M3_MIN - (x1 - x0 + 2 * VIA_REACH)) / 2
            x0, x1 = grid(x0 - grow), grid(x1 + grow)
        return x0, x1, placed.map_y(local)

    def measure(self, wires, plan):
        """Drawn length of every wire before its stub, and the stub that brings it to the longest."""
        nodes = self.nodes()
        pieces = {p.net: p for ring in plan.values() for p in ring}
        out, cin = self.jog_tracks()
        bare = {}
        for wire in wires:
            source, sink = nodes[wire.source], nodes[wire.sink]
            if wire.kind == "ring":
                piece = pieces[("ring", wire)]
                x_out, x_in = self.out_x(source), self.in_x(sink)
                strip = abs(sink.map_y(piece.track) - sink.pin("IN").centre[1])
                reach = abs(piece.track - (source.cell.rows.p_bottom - 0.35))
                bare[wire] = abs(x_in - x_out) + strip + reach
            else:
                y_out, y_cin = source.map_y(out), sink.map_y(cin)
                jogs = sum(x1 - x0 for x0, x1, _ in self.jogs(wire))
                strip = abs(y_cin - sink.pin("CIN").centre[1])
                bare[wire] = jogs + abs(y_out - y_cin) + strip
        # Coupling wires are drawn to one length, and the trim stubs on them then bring every
        # node to one extracted load, which equal lengths alone do not, because the neighbours
        # of each wire differ. Ring wires reserve no stub; lengthen_rings extends them afterwards
        # into the room that their tracks leave.
        couples = [w for w in wires if w.kind == "couple"]
        longest = max((bare[w] for w in couples), default=0.0)
        stubs = {w: grid(longest - bare[w] + self.trim(w.source)) if w.kind == "couple" else 0.0
                 for w in wires}
        return bare, stubs

    def trim(self, node):
        """Trim stub of a node's coupling wire, um, from the trim table of the full array."""
        return self.trims.get(("ccro", port_name(node)), 0.0)

    # Drawing of the routes
    def box(self, route, layer, rect):
        route.boxes.append((layer, rect))

    def strip(self, route, x, y_from, y_to):
        """Metal 2 strip from a via 1 at y_from to a via 2 at y_to."""
        low, high = min(y_from, y_to), max(y_from, y_to)
        self.box(route, "metal2", Rect(grid(x - M2_STRIP / 2), grid(low - 0.185),
                                       grid(x + M2_STRIP / 2), grid(high + 0.185)))
        route.vias.append(("via1", x, y_from))
        route.vias.append(("via2", x, y_to))

    def in_x(self, placed):
        """x of a node's IN strip: left of its IN pad, away from the OUT column."""
        return grid(placed.x + IN_STRIP_X)

    def in_strip(self, route, placed, y_track):
        """Metal 2 from the IN pad past the pFET edge of the pad rows, left to the IN strip and
        on to the track; returns the drawn length."""
        # The first leg runs beside the OUT column for the same length in every cell, and the
        # rest keeps its distance, so the IN to OUT coupling does not depend on the track
        pad = placed.pin("IN")
        x_pad, y_pad = pad.centre
        y_turn = placed.map_y(placed.cell.rows.pad_high + IN_TURN)
        x = self.in_x(placed)
        half = M2_NARROW / 2
        self.box(route, "metal2", Rect(grid(x_pad - half), grid(min(y_pad, y_turn) - 0.185),
                                       grid(x_pad + half), grid(max(y_pad, y_turn) + 0.185)))
        self.box(route, "metal2", Rect(grid(x - half), grid(y_turn - half), grid(x_pad + half),
                                       grid(y_turn + half)))
        up = 1 if y_track > y_turn else -1
        ends = (grid(y_turn - up * half), grid(y_track + up * 0.185))
        self.box(route, "metal2", Rect(grid(x - half), min(ends), grid(x + half), max(ends)))
        route.vias.append(("via1", x_pad, y_pad))
        route.vias.append(("via2", x, y_track))
        return grid(abs(y_turn - y_pad) + (x_pad - x) + abs(y_track - y_turn))

    def out_via(self, route, placed):
        """Via 1 on a node's OUT column just below the pFET row, and the metal 2 bridge to its
        OUT strip; returns the via's height."""
        # Keep the via between the device rows, clear of the output contact bars
        column = placed.pin("OUT")
        y = placed.map_y(placed.cell.rows.p_bottom - 0.35)
        self.box(route, "metal1", Rect.centred(column.centre[0], y, 0.26, 0.36))
        x = self.out_x(placed)
        self.box(route, "metal2", Rect(grid(column.centre[0] - 0.16), grid(y - 0.16),
                                       grid(x + M2_STRIP / 2), grid(y + 0.16)))
        return y

    def draw_routes(self, route, wires, plan, stubs):
        nodes = self.nodes()
        pieces = {p.net: p for ring in plan.values() for p in ring}

        # Outputs: one strip per node up to the farthest track it feeds
        spans = {}
        for node, placed in nodes.items():
            ys = []
            for wire in wires:
                if wire.source != node:
                    continue
                local = pieces[("ring", wire)].track if wire.kind == "ring" else self.jog_tracks()[0]
                ys.append(placed.map_y(local))
            ys += [placed.map_y(local) for local in self.spur_tracks(node)]
            y = self.out_via(route, placed)
            reach = max((abs(track - y) for track in ys), default=0.0)
            spans[node] = (y, ys, reach)

        # Every OUT strip runs from its via away from the pads to its farthest track only, so that
        # it passes under no other node's wire beyond it
        for node, (y, ys, reach) in spans.items():
            placed = nodes[node]
            x = self.out_x(placed)
            up = 1 if placed.map_y(self.tracks()[-1]) > y else -1
            end = grid(y + up * reach)
            low, high = min(y, end), max(y, end)
            self.box(route, "metal2", Rect(grid(x - M2_NARROW / 2), grid(low - 0.185),
                                           grid(x + M2_NARROW / 2), grid(high + 0.185)))
            column = placed.pin("OUT").centre[0]
            self.box(route, "metal2", Rect.centred(column, y, 0.32, 0.32))
            route.vias.append(("via1", column, y))
            for track_y in ys:
                if (track_y - y) * up <= 0:
                    raise DesignError(f"node {node} feeds a track on the pad side of its OUT via")
                route.vias.append(("via2", x, track_y))
            route.lengths.setdefault(node, {})["out_strip"] = grid(high - low + x - column)
            placed.port_rect = Rect.centred(column, y, 0.32, 0.32)

        # Ring wires: metal 3 from the OUT strip to the IN strip, stub outward
        for wire in (w for w in wires if w.kind == "ring"):
            source, sink = nodes[wire.source], nodes[wire.sink]
            piece = pieces[("ring", wire)]
            y = source.map_y(piece.track)
            x0, x1 = self.ring_extent(wire, stubs[wire])
            self.box(route, "metal3", Rect(grid(x0 - VIA_REACH), grid(y - M3_WIDTH / 2),
                                           grid(x1 + VIA_REACH), grid(y + M3_WIDTH / 2)))
            pad = sink.pin("IN")
            in_length = self.in_strip(route, sink, y)
            route.lengths.setdefault(wire.source, {})["ring"] = grid(x1 - x0 + in_length)

        # Coupling wires: metal 3 jog, metal 4 along the column, metal 3 jog to the CIN strip
        for wire in (w for w in wires if w.kind == "couple"):
            source, sink = nodes[wire.source], nodes[wire.sink]
            x_track = grid(source.x + self.couple_track[wire])
            (ox0, ox1, y_out), (cx0, cx1, y_cin) = self.jogs(wire)
            for x0, x1, y in ((ox0, ox1, y_out), (cx0, cx1, y_cin)):
                self.box(route, "metal3", Rect(grid(x0 - VIA_REACH), grid(y - M3_WIDTH / 2),
                                               grid(x1 + VIA_REACH), grid(y + M3_WIDTH / 2)))
                route.vias.append(("via3", x_track, y))
            low, high = self.couple_extent(wire, stubs[wire])
            self.box(route, "metal4", Rect(grid(x_track - M4_WIDTH / 2), grid(low - VIA_REACH),
                                           grid(x_track + M4_WIDTH / 2), grid(high + VIA_REACH)))
            pad = sink.pin("CIN")
            self.strip(route, pad.centre[0], pad.centre[1], y_cin)
            jogs = (ox1 - ox0) + (cx1 - cx0)
            route.lengths.setdefault(wire.source, {})["couple"] = grid(
                jogs + high - low + abs(y_cin - pad.centre[1]))

        # Inputs from outside the window end on labelled pads
        self.inputs = []
        for wire in self.incoming:
            sink = nodes[wire.sink]
            pad = sink.pin("IN" if wire.kind == "ring" else "CIN")
            self.box(route, "metal2", Rect.centred(pad.centre[0], pad.centre[1], 0.32, 0.32))
            route.vias.append(("via1", pad.centre[0], pad.centre[1]))
            self.inputs.append((port_name(wire.source), Rect.centred(pad.centre[0], pad.centre[1], 0.32, 0.32)))

        self.draw_enable(route)
        if self.straps:
            self.draw_straps(route)
            self.draw_shields(route)

    def spur_tracks(self, node):
        """Row-local tracks that a node's OUT strip feeds besides its wires' (none in the array)."""
        return []

    def port_label(self, node):
        return port_name(node)

    def draw_enable(self, route):
        """EN and ENB lines along every row, trunks in the buffer column, and the buffer taps."""
        en_local, enb_local = self.enable_tracks()
        buffer = next(p for p in self.placed if p.name == "ccro_enable_buffer")
        x_en_trunk = grid(COLUMN_EDGE / 2 + M4_WIDTH / 2)
        x_enb_trunk = grid(x_en_trunk + M4_WIDTH + M4_SPACE)
        right = grid(self.x_right - 0.20)
        ys = {"EN": [], "ENB": []}
        for placed in self.placed:
            if placed.node is None or placed.x != self.x_array:
                continue
            for net, local, trunk in (("EN", en_local, x_en_trunk), ("ENB", enb_local, x_enb_trunk)):
                y = placed.map_y(local)
                ys[net].append(y)
                self.box(route, "metal3", Rect(grid(trunk - VIA_REACH), grid(y - M3_WIDTH / 2),
                                               right, grid(y + M3_WIDTH / 2)))
                route.vias.append(("via3", trunk, y))

        # Enable pads of every node down or up to their lines
        for node, placed in self.nodes().items():
            en_y, enb_y = placed.map_y(en_local), placed.map_y(enb_local)
            for pad in placed.pins("EN"):
                self.strip(route, pad.centre[0], pad.centre[1], en_y)
            pad = placed.pin("ENB")
            self.strip(route, pad.centre[0], pad.centre[1], enb_y)

        # Buffer: EN pad to the EN line, ENB column to the ENB line
        pad = buffer.pin("EN")
        self.strip(route, pad.centre[0], pad.centre[1], buffer.map_y(en_local))
        column = buffer.pin("ENB")
        y_enb = buffer.map_y(enb_local)
        y_via = grid(y_enb - 0.40) if y_enb - 0.40 > column.y0 + 0.25 else grid(y_enb + 0.40)
        self.box(route, "metal1", Rect.centred(column.centre[0], y_via, 0.26, 0.36))
        self.strip(route, column.centre[0], y_via, y_enb)

        # Trunks
        for net, x in (("EN", x_en_trunk), ("ENB", x_enb_trunk)):
            low, high = min(ys[net]), max(ys[net])
            if high - low < 1.0:
                high = low + 1.0
            trunk = Rect(grid(x - M4_WIDTH / 2), grid(low - VIA_REACH), grid(x + M4_WIDTH / 2),
                         grid(high + VIA_REACH))
            self.box(route, "metal4", trunk)
            if net == "EN":
                self.en_port = trunk

    def rails(self):
        """Height and net of every row rail, from the block's bottom edge up."""
        found = []
        for position in range(self.rows_high + 1):
            index = self.base + position
            if position < self.rows_high:
                net = "VDD" if index % 2 == 1 else "VSS"     # bottom edge of row `index`
            else:
                net = "VDD" if (index - 1) % 2 == 0 else "VSS"
            found.append((grid(position * self.height), net))
        return found

    def strap_columns(self):
        """x and net of every strap: one on each array column edge, alternating VSS and VDD."""
        found = []
        for slot in range(len(self.columns) + 1):
            edge = self.columns[0] + slot
            found.append((grid(self.x_array + slot * self.pitch), "VSS" if edge % 2 == 0 else "VDD"))
        return found

    def draw_straps(self, route):
        """Metal 4 straps over the block, tied to every rail of their net by a via stack."""
        self.strap_rects = []
        for x, net in self.strap_columns():
            rect = Rect(grid(x - STRAP_WIDTH / 2), 0.0, grid(x + STRAP_WIDTH / 2), self.total_height)
            self.box(route, "metal4", rect)
            self.strap_rects.append((net, rect))
            for y, rail in self.rails():
                if rail != net:
                    continue
                y_stack = min(max(y, 0.24), self.total_height - 0.24)
                self.box(route, "metal2", Rect.centred(x, y_stack, 0.40, 0.40))
                edge = y_stack != y
                self.box(route, "metal3", Rect.centred(x, y_stack, *((STACK_EDGE,) * 2 if edge else STACK)))
                for kind in ("via1", "via2", "via3"):
                    route.vias.append((kind, x, y_stack))

    def static_lines(self):
        """Block height and net of every metal 3 shield: the row edges inside the block, and the
        static tracks of every row that EN and ENB leave free."""
        found = [(y, net) for y, net in self.rails() if 0.0 < y < self.total_height]
        enable = self.enable_tracks()
        for position, index in enumerate(self.row_indices):
            placed = next(p for p in self.placed if p.x == 0.0 and p.y == grid((index - self.base) * self.height))
            dummy_row = position in (0, len(self.row_indices) - 1)
            for local in self.static_tracks()[1:-1]:
                if local in enable and not dummy_row:
                    continue
                found.append((placed.map_y(local), "VSS" if local < self.height / 2 else "VDD"))
        return sorted(found)

    def shield_columns(self):
        """x and net of every metal 4 shield between the coupling tracks of a column."""
        return [(grid(self.x_array + slot * self.pitch + x), net)
                for slot in range(len(self.columns)) for x, net in self.column_shields()]

    def draw_shields(self, route):
        """Static metal 3 tracks between the signal tracks, static metal 4 between the coupling
        tracks, and a via 3 wherever a static track crosses a strap or shield of its own net."""
        left, right = EDGE_ROOM, grid(self.width - EDGE_ROOM)
        lines = self.static_lines()
        for y, net in lines:
            self.box(route, "metal3", Rect(left, grid(y - M3_WIDTH / 2), right, grid(y + M3_WIDTH / 2)))
        columns = self.shield_columns()
        for x, net in columns:
            self.box(route, "metal4", Rect(grid(x - M4_WIDTH / 2), 0.0, grid(x + M4_WIDTH / 2),
                                           self.total_height))

        self.draw_planes(route)

        # Straps already carry a via stack on every rail of their net
        stacked = {(x, y) for x, net in self.strap_columns() for y, rail in self.rails() if rail == net}
        for y, net in lines:
            for x, column_net in columns + self.strap_columns():
                if column_net == net and (x, y) not in stacked:
                    route.vias.append(("via3", x, y))

    def draw_planes(self, route):
        """Static metal 2 under the ring tracks of every node cell, between its IN and OUT strips,
        tied by via 2 to the static metal 3 tracks that cross it.

        A ring wire then passes over static metal instead of the gates and OUT column of the
        cells that it crosses, and only the strips themselves lie bare under it."""
        pad = 0.28 / 2 + M2_SPACE       # half a via 2 pad of a strip, and the spacing
        statics = [t for t in self.static_tracks() if PLANE_LOW + 0.2 < t < PLANE_HIGH - 0.2]
        nets = {t: "VSS" if t < self.height / 2 else "VDD" for t in statics}
        if not statics or len(set(nets.values())) != 1:
            raise DesignError("the metal 2 plane needs static tracks of one net over it")
        for node, placed in self.nodes().items():
            x_in, x_out = self.in_x(placed), self.out_x(placed)
            spans = [(grid(x_in + pad), grid(x_out - pad)),
                     (grid(x_out + pad), grid(placed.x + self.pitch + IN_STRIP_X - pad))]
            ys = [placed.map_y(PLANE_LOW), placed.map_y(PLANE_HIGH)]
            for x0, x1 in spans:
                self.box(route, "metal2", Rect(x0, min(ys), x1, max(ys)))
                for track in statics:
                    for x in (grid(x0 + 0.30), grid(x1 - 0.30)):
                        route.vias.append(("via2", x, placed.map_y(track)))

    # Magic script
    def script(self):
        script = Script(self.name)
        for name in dict.fromkeys(p.name for p in self.placed):
            script.add_subcell(self.leaves[name].script)
        for number, placed in enumerate(self.placed):
            script.place_cell(placed.name, placed.x, placed.y, self.height, placed.flipped,
                              f"x{number}")
        for layer, rect in self.route.boxes:
            script.paint(layer, rect)
        sizes = {"via1": 0.26, "via2": 0.28, "via3": 0.32}
        for kind, x, y in self.route.vias:
            script.paint(kind, Rect.centred(x, y, sizes[kind], sizes[kind]))
            if kind == "via1":
                script.paint("metal2", Rect.centred(x, y, 0.26, 0.43))
            if kind == "via2":
                script.paint("metal2", Rect.centred(x, y, M2_STRIP, 0.37))
                script.paint("metal3", Rect.centred(x, y, M3_WIDTH, M3_WIDTH))
            if kind == "via3":
                script.paint("metal3", Rect.centred(x, y, 0.38, M3_WIDTH))
                script.paint("metal4", Rect.centred(x, y, M4_WIDTH, M4_WIDTH))

        # Ports: nodes, inputs from outside the window, EN and the supplies
        for node, placed in sorted(self.nodes().items()):
            script.paint("metal2", placed.port_rect)
            script.port(self.port_label(node), "metal2", placed.port_rect)
        for name, rect in self.inputs:
            script.paint("metal2", rect)
            script.port(name, "metal2", rect)
        script.port("EN", "metal4", self.en_port)
        if self.straps:
            for net in ("VDD", "VSS"):
                for strap_net, rect in self.strap_rects:
                    if strap_net == net:
                        script.port(net, "metal4", rect)
        else:
            for y, net in self.rails():
                half = 0.24 if y in (0.0, self.total_height) else 0.48
                rect = Rect(0.0, grid(max(y - half, 0.0)), self.width,
                            grid(min(y + half, self.total_height)))
                script.paint("metal1", rect)
                script.port(net, "metal1", rect)
        self.outline = Rect(0.0, 0.0, self.width, self.total_height)
        return script


def guard_ring(script, inner):
    """Closed p+ tap ring with contacts and metal 1 around an inner box; returns the ring's outer box."""
    x0, y0 = grid(inner.x0 - RING_GAP - RING_TAP), grid(inner.y0 - RING_GAP - RING_TAP)
    x1, y1 = grid(inner.x1 + RING_GAP + RING_TAP), grid(inner.y1 + RING_GAP + RING_TAP)
    sides = [Rect(x0, y0, x1, grid(y0 + RING_TAP)), Rect(x0, grid(y1 - RING_TAP), x1, y1),
             Rect(x0, y0, grid(x0 + RING_TAP), y1), Rect(grid(x1 - RING_TAP), y0, x1, y1)]
    for side in sides:
        script.paint("psd", side)
        script.paint("metal1", side)
        # Contacts and local interconnect inset along the side
        horizontal = side.width > side.height
        inset = Rect(side.x0 + (0.12 if horizontal else 0.085), side.y0 + (0.085 if horizontal else 0.12),
                     side.x1 - (0.12 if horizontal else 0.085), side.y1 - (0.085 if horizontal else 0.12))
        inset = Rect(grid(inset.x0), grid(inset.y0), grid(inset.x1), grid(inset.y1))
        script.paint("psc", inset)
        script.paint("viali", inset)
        if horizontal:
            script.paint("li", Rect(grid(side.x0 + 0.04), inset.y0, grid(side.x1 - 0.04), inset.y1))
        else:
            script.paint("li", Rect(inset.x0, grid(side.y0 + 0.04), inset.x1, grid(side.y1 - 0.04)))
    return Rect(x0, y0, x1, y1)


def guard_demo(design=DESIGN):
    """One unit node cell inside the guard ring, the ring tied to the cell's VSS rail."""
    node = leaf.draw("ccro_node", design)
    script = Script("ccro_guard_demo")
    script.add_subcell(node.script)
    script.place_cell("ccro_node", 0.0, 0.0)
    rows = node.rows
    inner = Rect(0.0, 0.0, node.width, max(rows.height, rows.well_top))
    outer = guard_ring(script, inner)

    # Rail to ring on metal 1, both sides
    script.paint("metal1", Rect(grid(outer.x0 + RING_TAP / 2), 0.0, 0.0, 0.48))
    script.paint("metal1", Rect(node.width, 0.0, grid(outer.x1 - RING_TAP / 2), 0.48))

    # Ports in the top cell over the cell's own pins
    for name in ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"):
        for layer, rect in node.script.pins[name]:
            script.paint(layer, rect)
            script.port(name, layer, rect)
    return script, outer


def enclose(block, script):
    """Guard ring around a strapped block, tied to every VSS rail on both sides; returns its box."""
    rows = block.leaf("ccro_node").rows

    # Ring around the block and the n-well that may reach past its top or bottom row
    reach = grid(rows.well_top - rows.height)
    inner = Rect(0.0, -reach, block.width, grid(block.total_height + reach))
    outer = guard_ring(script, inner)

    # Every VSS rail to the ring on metal 1
    left, right = grid(outer.x0 + RING_TAP / 2), grid(outer.x1 - RING_TAP / 2)
    for y, net in block.rails():
        if net != GROUND_NET:
            continue
        low, high = grid(max(y - RAIL_HALF, 0.0)), grid(min(y + RAIL_HALF, block.total_height))
        script.paint("metal1", Rect(left, low, 0.0, high))
        script.paint("metal1", Rect(block.width, low, right, high))
    return outer


def full_array(name="ccro", design=DESIGN):
    """The whole array under its strap grid, inside the guard ring."""
    block = Block(name, design, straps=True)
    script = block.script()
    outer = enclose(block, script)
    return Drawn(name, script, outer.width, outer.height, block)


class RefBlock(Block):
    """The reference ring: the array's top row with its own wires, each CIN joined to its IN.

    Each node's output net carries the array's ring wire as drawn there, and in place of the
    coupling wire a spur of the same drawn length (the OUT jog and a metal 4 run in the
    node's column) plus the CIN to IN link, so that its wire and gate load match an array
    node's.
    """

    def __init__(self, name="ccro_ref", design=DESIGN):
        super().__init__(name, design, rows=[REF_ROW], straps=True)

    def spur_tracks(self, node):
        return [self.jog_tracks()[0]]

    def port_label(self, node):
        return ring_port(node[0])

    def draw_routes(self, route, wires, plan, stubs):
        # No inputs from outside: every coupling input is fed by its own node's main input
        self.incoming = []
        super().draw_routes(route, wires, plan, stubs)
        couples = {w.source: w for w in self.tiling.wires() if w.kind == "couple"}
        _, cin_local = self.jog_tracks()
        for node, placed in self.nodes().items():
            # CIN to IN on the free coupling-jog track
            y = placed.map_y(cin_local)
            cin, pad = placed.pin("CIN"), placed.pin("IN")
            self.strip(route, cin.centre[0], cin.centre[1], y)
            self.strip(route, pad.centre[0], pad.centre[1], y)
            x0, x1 = min(cin.centre[0], pad.centre[0]), max(cin.centre[0], pad.centre[0])
            self.box(route, "metal3", Rect(grid(x0 - VIA_REACH), grid(y - M3_WIDTH / 2),
                                           grid(x1 + VIA_REACH), grid(y + M3_WIDTH / 2)))
            link = grid(x1 - x0 + abs(y - cin.centre[1]) + abs(y - pad.centre[1]))

            # Spur: the OUT jog of the array's coupling wire, then metal 4 to its length
            x_track = grid(placed.x + self.couple_track[couples[node]])
            jx0, jx1, y_out = self.jog(placed, "OUT", x_track, self.jog_tracks()[0])
            self.box(route, "metal3", Rect(grid(jx0 - VIA_REACH), grid(y_out - M3_WIDTH / 2),
                                           grid(jx1 + VIA_REACH), grid(y_out + M3_WIDTH / 2)))
            route.vias.append(("via3", x_track, y_out))
            # The spur matches the coupling wire before the array's trim and takes its own
            run = grid(self.full_lengths[node]["couple"] - self.trim(node) - (jx1 - jx0) - link
                       + self.trims.get(("ccro_ref", ring_port(node[0])), 0.0))
            if run < 0:
                raise DesignError(f"node {node}: the CIN link is longer than the coupling wire")
            low = min(max(grid(y_out - run / 2), EDGE_ROOM), grid(self.total_height - EDGE_ROOM - run))
            if low < EDGE_ROOM - 1e-9:
                raise DesignError(f"node {node}: a {run:.2f} um spur does not fit the block's height")
            self.box(route, "metal4", Rect(grid(x_track - M4_WIDTH / 2), grid(low - VIA_REACH),
                                           grid(x_track + M4_WIDTH / 2), grid(low + run + VIA_REACH)))
            lengths = route.lengths.setdefault(node, {})
            lengths["couple"] = grid(jx1 - jx0 + run + link)


def reference_ring(name="ccro_ref", design=DESIGN):
    """The reference ring under its strap grid, inside the guard ring."""
    block = RefBlock(name, design)
    script = block.script()
    outer = enclose(block, script)
    return Drawn(name, script, outer.width, outer.height, block)


def tile_demo(name, design=DESIGN, straps=False):
    """Two by two window of the array (top left corner) with its dummy edge cells."""
    return Block(name, design, columns=DEMO_COLUMNS, rows=DEMO_ROWS, straps=straps)


@dataclass
class Drawn:
    """A composed cell ready for Magic: its script and outline."""

    name: str
    script: Script
    width: float
    height: float
    block: object = None


def compose(name, design=DESIGN):
    """Script of a composed cell: the tile, strap and guard-ring demonstrations."""
    if name == "ccro_guard_demo":
        script, outer = guard_demo(design)
        return Drawn(name, script, outer.width, outer.height)
    if name == "ccro":
        return full_array(name, design)
    if name == "ccro_ref":
        return reference_ring(name, design)
    if name in ("ccro_tile_demo", "ccro_strap_demo"):
        block = tile_demo(name, design, straps=(name == "ccro_strap_demo"))
        return Drawn(name, block.script(), block.width, block.total_height, block)
    raise ValueError(f"unknown composed cell '{name}'; known cells are {', '.join(COMPOSED)}")


COMPOSED = ("ccro_tile_demo", "ccro_guard_demo", "ccro_strap_demo", "ccro", "ccro_ref")


def strap_pitch(design=DESIGN):
    """Longest run of a rail between two straps of its net: two column pitches."""
    return grid(2 * leaf.draw("ccro_node", design).width)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.layout.array",
                                     description="Print figures of the tiled array's layout.")
    parser.add_argument("--strap-pitch", action="store_true",
                        help="print the longest rail run between two straps of one net, um")
    parser.add_argument("--lengths", action="store_true",
                        help="print every node's drawn wire lengths in the full array, um")
    args = parser.parse_args(argv)
    if not (args.strap_pitch or args.lengths):
        parser.error("give --strap-pitch or --lengths")
    if args.strap_pitch:
        print(f"{strap_pitch():.3f}")
    if args.lengths:
        block = Block("ccro")
        print("# drawn wire lengths of every node of the full array, um, "
              "written by python -m urban_lattice.layout.array --lengths")
        print(f"# array {block.tiling.stages}x{block.tiling.rings}, block {block.width:.3f} x "
              f"{block.total_height:.3f} um before the guard ring")
        print("stage ring ring_um couple_um out_strip_um")
        for node, parts in sorted(block.route.lengths.items()):
            print(f"{node[0]} {node[1]} {parts['ring']:.3f} {parts['couple']:.3f} {parts['out_strip']:.3f}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
