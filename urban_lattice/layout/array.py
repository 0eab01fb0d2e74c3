# Tiled array layout: placement, routing, dummies, straps and guard ring

from dataclasses import dataclass, field

from ..design import DESIGN, GRID, DesignError
from . import cells as leaf
from .tcl import Rect, Script
from ..cells.ports import ring_port
from .tiler import DEMO_COLUMNS, DEMO_ROWS, Tiling, port_name

# The reference ring is the array's top row
REF_ROW = 0

# Routing layers: metal 2 pin strips, metal 3 tracks along rows, metal 4 along columns
M2_STRIP = 0.28       # vertical metal 2 from a pin to its track
M3_WIDTH = 0.34       # metal 3 track
M3_SPACE = 0.30
M4_WIDTH = 0.34       # metal 4 coupling track and enable trunk
M4_SPACE = 0.30
TRACK_EDGE = 0.90     # lowest metal 3 track centre above a row edge
COLUMN_EDGE = 0.67    # first metal 4 track centre right of a column edge
VIA_REACH = 0.19      # metal 3 or 4 beyond a via centre along the wire
M3_MIN = 0.80         # shortest metal 3 piece, for the minimum-area rule
STRAP_WIDTH = 0.40    # metal 4 supply strap
STACK = 0.50          # metal 3 pad of a strap's via stack
EDGE_ROOM = 0.30      # block edge to the end of a wire stub

# Guard ring
RING_TAP = 0.34       # p+ tap width
RING_GAP = 0.60       # block outline to the ring's inner edge
GROUND_NET = "VSS"    # the ring's net
RAIL_HALF = 0.48      # a row rail reaches this far either side of a row edge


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

    # Tracks
    def tracks(self):
        """Row-local centres of the metal 3 tracks."""
        found, y = [], TRACK_EDGE
        while y <= self.height - TRACK_EDGE + 1e-9:
            found.append(grid(y))
            y += M3_WIDTH + M3_SPACE
        return found

    def enable_tracks(self):
        """Row-local tracks of the EN line (below the lower pad row) and ENB line (above the upper)."""
        rows = self.leaf("ccro_node").rows
        tracks = self.tracks()
        below = [t for t in tracks if t <= rows.pad_low - 0.18]
        above = [t for t in tracks if t >= rows.pad_high + 0.18]
        if not below or not above:
            raise DesignError("no metal 3 track fits below the lower or above the upper pad row")
        return below[-1], above[0]

    def column_tracks(self):
        """Column-local centres of the metal 4 tracks."""
        found, x = [], COLUMN_EDGE
        while x <= self.pitch - COLUMN_EDGE + 1e-9:
            found.append(grid(x))
            x += M4_WIDTH + M4_SPACE
        return found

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
            self.full_lengths = full.route.lengths
            self.draw_routes(route, wires, plan, stubs)
            return route

        # Reserve stubs, assign tracks, measure, and lengthen the reserve until it covers every stub
        couples = [w for w in wires if w.kind == "couple"]
        reserve = {w: (self.pitch if w.kind == "ring" else self.height) if w.span == 1 else 0.0
                   for w in wires}
        for _ in range(20):
            self.couple_track = self.assign_columns(couples, reserve)
            plan = self.plan_rows(wires, reserve)
            lengths, stubs = self.measure(wires, plan)
            if all(stubs[w] <= reserve[w] + 1e-9 for w in wires):
                break
            reserve = {w: max(reserve[w], stubs[w]) for w in wires}
        else:
            raise DesignError("wire stubs did not settle in 20 passes")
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
        tracks = self.column_tracks()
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
        """Row-local tracks of the coupling jogs: the OUT jog and the CIN jog."""
        rows = self.leaf("ccro_node").rows
        en, enb = self.enable_tracks()
        free = [t for t in self.tracks() if t not in (en, enb)]
        cin = min(free, key=lambda t: (abs(t - rows.pad_low), t))
        out = min((t for t in free if t != cin), key=lambda t: (abs(t - rows.pad_low), t))
        return out, cin

    def ring_tracks(self):
        return [t for t in self.tracks() if t not in self.enable_tracks() + self.jog_tracks()]

    def split(self, wire, stub, low, high, edge_low, edge_high):
        """Put as much of a stub as fits beyond the outward end, the rest beyond the other end."""
        if self.outward(wire) < 0:
            room = max(0.0, low - VIA_REACH - edge_low)
            part = min(stub, room)
            return grid(low - part), grid(high + stub - part)
        room = max(0.0, edge_high - high - VIA_REACH)
        part = min(stub, room)
        return grid(low - (stub - part)), grid(high + part)

    def ring_extent(self, wire, stub):
        nodes = self.nodes()
        x_out = nodes[wire.source].pin("OUT").centre[0]
        x_in = nodes[wire.sink].pin("IN").centre[0]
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
        """Metal 3 ring pieces of every row with their tracks."""
        plan = {}
        for ring in (self.tiling.ring_order[r] for r in self.rows):
            pieces = []
            for wire in wires:
                if wire.kind == "ring" and wire.source[1] == ring:
                    x0, x1 = self.ring_extent(wire, reserve[wire])
                    pieces.append(Segment(("ring", wire), x0, x1))
            plan[ring] = self.assign_tracks(pieces)
        return plan

    def assign_tracks(self, pieces):
        """First-fit metal 3 ring tracks, longest pieces first."""
        rows = self.leaf("ccro_node").rows
        tracks = self.ring_tracks()
        taken = {t: [] for t in tracks}
        for piece in sorted(pieces, key=lambda p: (p.x0 - p.x1, p.x0)):
            low, high = piece.x0 - VIA_REACH, piece.x1 + VIA_REACH
            for track in sorted(tracks, key=lambda t: (abs(t - rows.pad_low), t)):
                if all(high + M3_SPACE <= a or low >= b + M3_SPACE for a, b in taken[track]):
                    taken[track].append((low, high))
                    piece.track = track
                    break
            else:
                raise DesignError("no metal 3 track left for a ring wire at x "
                                  f"{piece.x0:.2f} to {piece.x1:.2f}")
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
        x_pin = placed.pin(pin).centre[0]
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
                x_out, x_in = source.pin("OUT").centre[0], sink.pin("IN").centre[0]
                strip = abs(sink.map_y(piece.track) - sink.pin("IN").centre[1])
                bare[wire] = abs(x_in - x_out) + strip
            else:
                y_out, y_cin = source.map_y(out), sink.map_y(cin)
                jogs = sum(x1 - x0 for x0, x1, _ in self.jogs(wire))
                strip = abs(y_cin - sink.pin("CIN").centre[1])
                bare[wire] = jogs + abs(y_out - y_cin) + strip
        stubs = {}
        for kind in ("ring", "couple"):
            group = [w for w in wires if w.kind == kind]
            if group:
                longest = max(bare[w] for w in group)
                for wire in group:
                    stubs[wire] = grid(longest - bare[wire])
        return bare, stubs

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

    def out_via(self, route, placed, ys):
        """Via 1 on a node's OUT column, near the tracks it feeds; returns its height."""
        # Keep the via between the device rows, clear of the output contact bars
        column = placed.pin("OUT")
        rows = placed.cell.rows
        a, b = placed.map_y(rows.n_top + 0.35), placed.map_y(rows.p_bottom - 0.35)
        target = sum(ys) / len(ys) if ys else column.centre[1]
        y = grid(min(max(target, min(a, b)), max(a, b)))
        self.box(route, "metal1", Rect.centred(column.centre[0], y, 0.26, 0.36))
        return y

    def draw_routes(self, route, wires, plan, stubs):
        nodes = self.nodes()
        pieces = {p.net: p for ring in plan.values() for p in ring}

        # Outputs: one strip per node over every track it feeds, all of one length
        spans = {}
        for node, placed in nodes.items():
            ys = []
            for wire in wires:
                if wire.source != node:
                    continue
                local = pieces[("ring", wire)].track if wire.kind == "ring" else self.jog_tracks()[0]
                ys.append(placed.map_y(local))
            ys += [placed.map_y(local) for local in self.spur_tracks(node)]
            y = self.out_via(route, placed, ys)
            spans[node] = (y, ys, min(ys + [y]), max(ys + [y]))
        longest = max((high - low for _, _, low, high in spans.values()), default=0.0)
        for node, (y, ys, low, high) in spans.items():
            placed = nodes[node]
            x = placed.pin("OUT").centre[0]
            top, bottom = placed.map_y(self.tracks()[-1]), placed.map_y(self.tracks()[0])
            ceiling, floor = max(top, bottom), min(top, bottom)
            high = grid(min(ceiling, low + longest))
            low = grid(high - longest)
            if low < floor - 1e-9:
                raise DesignError(f"OUT strip of node {node} cannot reach {longest:.2f} um in its row")
            self.box(route, "metal2", Rect(grid(x - M2_STRIP / 2), grid(low - 0.185),
                                           grid(x + M2_STRIP / 2), grid(high + 0.185)))
            self.box(route, "metal2", Rect.centred(x, y, 0.32, 0.32))
            route.vias.append(("via1", x, y))
            for track_y in ys:
                route.vias.append(("via2", x, track_y))
            route.lengths.setdefault(node, {})["out_strip"] = grid(high - low)
            placed.port_rect = Rect.centred(x, y, 0.32, 0.32)

        # Ring wires: metal 3 from the OUT strip to the IN strip, stub outward
        for wire in (w for w in wires if w.kind == "ring"):
            source, sink = nodes[wire.source], nodes[wire.sink]
            piece = pieces[("ring", wire)]
            y = source.map_y(piece.track)
            x0, x1 = self.ring_extent(wire, stubs[wire])
            self.box(route, "metal3", Rect(grid(x0 - VIA_REACH), grid(y - M3_WIDTH / 2),
                                           grid(x1 + VIA_REACH), grid(y + M3_WIDTH / 2)))
            pad = sink.pin("IN")
            self.strip(route, pad.centre[0], pad.centre[1], y)
            route.lengths.setdefault(wire.source, {})["ring"] = grid(x1 - x0 + abs(y - pad.centre[1]))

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
                self.box(route, "metal3", Rect.centred(x, y_stack, STACK, STACK))
                for kind in ("via1", "via2", "via3"):
                    route.vias.append((kind, x, y_stack))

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
            run = grid(self.full_lengths[node]["couple"] - (jx1 - jx0) - link)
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
