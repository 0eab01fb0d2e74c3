# Array tiler

import collections
from pathlib import Path

import pytest

from urban_lattice.design import DESIGN, DesignError
from urban_lattice.layout import array
from urban_lattice.layout.tiler import DEMO_COLUMNS, DEMO_ROWS, Tiling, folded

ROOT = Path(__file__).resolve().parents[1]

# The design table and the copies that the M = 6 and M = 9 faults build
SHAPES = [(DESIGN.stages, DESIGN.rings), (5, 6), (5, 9)]


def test_folded_orders_of_the_plan():
    assert folded(5) == (0, 4, 1, 3, 2)
    assert folded(7) == (0, 6, 1, 5, 2, 4, 3)
    assert folded(6) == (0, 5, 1, 4, 2, 3)
    assert folded(2) == (0, 1)


@pytest.mark.parametrize("stages, rings", SHAPES + [(3, 2), (9, 13)])
def test_every_wire_spans_one_or_two_pitches(stages, rings):
    tiling = Tiling(stages, rings, 1)
    wires = tiling.wires()
    spans = collections.Counter((w.kind, w.span) for w in wires)
    print(f"{stages}x{rings}: {dict(spans)}")
    assert {w.span for w in wires} <= {1, 2}

    # One ring wire and one coupling wire out of every node, and into every node
    nodes = {(k, j) for k in range(stages) for j in range(rings)}
    for kind in ("ring", "couple"):
        assert sorted(w.source for w in wires if w.kind == kind) == sorted(nodes)
        assert sorted(w.sink for w in wires if w.kind == kind) == sorted(nodes)

    # Main input from the previous stage, coupling input from the previous ring
    for wire in wires:
        (k, j), (k2, j2) = wire.source, wire.sink
        if wire.kind == "ring":
            assert (k2, j2) == ((k + 1) % stages, j)
        else:
            assert (k2, j2) == (k, (j + 1) % rings)


def test_plain_order_would_span_the_whole_row():
    # The folded order is what keeps the wrap-around wire short
    plain = [abs(((k + 1) % 5) - k) for k in range(5)]
    assert max(plain) == 4
    tiling = Tiling(5, 7, 1)
    assert max(w.span for w in tiling.wires() if w.kind == "ring") == 2


@pytest.mark.parametrize("stagger", [1, 2, 3, 4, 6])
def test_enable_cell_sits_where_the_stagger_says(stagger):
    tiling = Tiling(5, 7, stagger)
    for ring in range(7):
        enabled = [k for k in range(5) if tiling.kind(k, ring) == "enable"]
        assert enabled == [(ring * stagger) % 5]


def test_block_places_enable_nodes_by_stagger():
    block = array.Block("ccro", DESIGN)
    for placed in block.placed:
        if placed.node is None:
            continue
        stage, ring = placed.node
        want = "ccro_enable_node" if stage == (ring * DESIGN.stagger) % DESIGN.stages else "ccro_node"
        assert placed.name == want, f"node {placed.node} is a {placed.name}"
    assert sum(p.name == "ccro_enable_node" for p in block.placed) == DESIGN.rings


def test_block_columns_and_rows_follow_folded_order():
    block = array.Block("ccro", DESIGN)
    nodes = block.nodes()
    for stage in range(5):
        xs = {nodes[(stage, ring)].x for ring in range(7)}
        assert xs == {array.grid(block.x_array + block.tiling.column(stage) * block.pitch)}
    for ring in range(7):
        ys = {nodes[(stage, ring)].y for stage in range(5)}
        assert len(ys) == 1
    # Ring 0 on top, then 6, 1, 5, 2, 4, 3
    heights = [nodes[(0, ring)].y for ring in (0, 6, 1, 5, 2, 4, 3)]
    assert heights == sorted(heights, reverse=True)


@pytest.mark.parametrize("stages, rings", SHAPES)
def test_coupling_wires_share_one_length_before_their_trims(stages, rings):
    design = DESIGN.with_(stages=stages, rings=rings)
    block = array.Block("ccro", design)
    lengths = block.route.lengths
    assert len(lengths) == stages * rings
    values = sorted(parts["couple"] - block.trim(node) for node, parts in lengths.items())
    print(f"{stages}x{rings} couple before trim: {values[0]:.3f} to {values[-1]:.3f} um")
    assert values[-1] - values[0] < 0.011


@pytest.mark.parametrize("stages, rings", SHAPES)
def test_ring_stubs_fill_their_track_and_never_pass_the_longest(stages, rings):
    design = DESIGN.with_(stages=stages, rings=rings)
    block = array.Block("ccro", design)
    rings_ = [w for w in block.inside if w.kind == "ring"]
    longest = max(block.lengths[w] for w in rings_)
    pieces = {p.net[1]: p for row in block.plan.values() for p in row}
    for wire in rings_:
        drawn = block.lengths[wire] + block.stubs[wire]
        x0, x1 = block.ring_ends[wire]
        piece = pieces[wire]
        assert drawn <= longest + 0.006
        assert x1 - x0 == pytest.approx(piece.x1 - piece.x0 + block.stubs[wire], abs=0.006)
        if drawn < longest - 0.006:
            # Short of the longest only where its track leaves no more room on either side
            others = [(a, b) for a, b in block.row_taken[wire.source[1]][piece.track]
                      if (a, b) != (x0 - array.VIA_REACH, x1 + array.VIA_REACH)]
            left = max([array.EDGE_ROOM] + [b + array.M3_SPACE + array.VIA_REACH
                                            for a, b in others if b <= x0])
            right = min([block.width - array.EDGE_ROOM] + [a - array.M3_SPACE - array.VIA_REACH
                                                           for a, b in others if a >= x1])
            print(f"{wire.source}: {drawn:.3f} of {longest:.3f} um, room {x0 - left:.3f} and "
                  f"{right - x1:.3f} um")
            assert x0 - left < 0.006 and right - x1 < 0.006


def test_one_pitch_coupling_wires_get_the_longest_stubs():
    block = array.Block("ccro", DESIGN)
    short = [block.stubs[w] - block.trim(w.source) for w in block.inside
             if w.kind == "couple" and w.span == 1]
    long = [block.stubs[w] - block.trim(w.source) for w in block.inside
            if w.kind == "couple" and w.span == 2]
    assert min(short) > max(long)
    # A one-pitch wire needs about one row more; rows alternate in flip, so the jog tracks of
    # two neighbouring rows lie up to twice the jog offset closer than a row apart
    out, cin = block.jog_tracks()
    print(f"one-pitch stubs from {min(short):.3f} um, two-pitch stubs up to {max(long):.3f} um")
    assert min(short) > block.height - 2 * abs(out - cin) - max(long)


def test_ring_wire_length_by_hand():
    # Stage 3 (column 3) back to stage 4 (column 1): two pitches, plus the OUT strip to IN
    # strip offset in the cell, the IN strip from its pad to its track and the OUT strip's
    # reach from its via to the track
    block = array.Block("ccro", DESIGN)
    node = array.leaf.draw("ccro_node", DESIGN)
    pins = node.script.pins
    x_out = (pins["CIN"][0][1].x1 + pins["EN"][0][1].x0) / 2
    x_in = array.IN_STRIP_X
    pad_y = pins["IN"][0][1].centre[1]
    via_y = node.rows.p_bottom - 0.35
    wire = next(w for w in block.inside if w.kind == "ring" and w.source == (3, 0))
    piece = next(p for p in block.plan[0] if p.net == ("ring", wire))
    by_hand = 2 * block.pitch + (x_out - x_in) + abs(piece.track - pad_y) + abs(piece.track - via_y)
    print(f"by hand {by_hand:.3f} um, tiler {block.lengths[wire]:.3f} um")
    assert block.lengths[wire] == pytest.approx(by_hand, abs=0.006)


def test_window_is_a_piece_of_the_full_array():
    full = array.Block("ccro", DESIGN)
    tile = array.tile_demo("ccro_tile_demo", DESIGN)
    assert tile.stubs == full.stubs
    assert tile.couple_track == full.couple_track
    # The window's cells sit where the full array puts them, up to one shift in height
    shift = None
    for node, placed in tile.nodes().items():
        other = full.nodes()[node]
        assert placed.x == other.x and placed.name == other.name and placed.flipped == other.flipped
        shift = other.y - placed.y if shift is None else shift
        assert other.y - placed.y == pytest.approx(shift)
    assert sorted(tile.nodes()) == sorted(Tiling(5, 7, 1).window(DEMO_COLUMNS, DEMO_ROWS))


def test_window_ports_name_outside_inputs():
    ports = Tiling(5, 7, 1).window_ports(DEMO_COLUMNS, DEMO_ROWS)
    print(ports)
    assert ports[:4] == ["P_0_0", "P_0_6", "P_4_0", "P_4_6"]
    assert set(ports[4:-3]) == {"P_3_0", "P_3_6", "P_0_5", "P_4_5"}
    assert ports[-3:] == ["EN", "VDD", "VSS"]


@pytest.mark.parametrize("stages, rings, stagger, message", [
    (5, 1, 1, "rings must be at least 2"),
    (5, 0, 1, "rings must be at least 2"),
    (5, 7, 5, "multiple of 5 stages"),
    (5, 7, 0, "multiple of 5 stages"),
    (5, 7, 10, "multiple of 5 stages"),
    (4, 7, 1, "stages must be odd"),
    (5, 7.0, 1, "rings must be a whole number"),
    (5, 7, 1.5, "stagger must be a whole number"),
])
def test_bad_tiler_input_fails(stages, rings, stagger, message):
    with pytest.raises(DesignError, match=message):
        Tiling(stages, rings, stagger)


@pytest.mark.parametrize("columns, rows", [([0, 2], [0, 1]), ([0, 1], [6, 7]), ([], [0]), ([-1, 0], [0])])
def test_bad_window_fails(columns, rows):
    with pytest.raises(DesignError, match="window"):
        array.Block("bad", DESIGN, columns=columns, rows=rows)


def test_strap_pitch_is_two_columns():
    assert array.strap_pitch(DESIGN) == pytest.approx(2 * array.leaf.draw("ccro_node").width)
    block = array.Block("ccro", DESIGN, straps=True)
    nets = [net for _, net in block.strap_columns()]
    assert nets == ["VSS", "VDD"] * 3
    # Every rail end lies within one strap pitch of a strap of its own net
    pitch = array.strap_pitch(DESIGN)
    for _, net in block.rails():
        xs = [0.0] + [x for x, strap in block.strap_columns() if strap == net] + [block.width]
        assert max(b - a for a, b in zip(xs, xs[1:])) <= pitch + 1e-9


def test_committed_length_table_is_current(capsys):
    # doc/runs/array_lengths.txt is written by this command
    assert array.main(["--lengths"]) == 0
    written = capsys.readouterr().out
    committed = (ROOT / "doc" / "runs" / "array_lengths.txt").read_text()
    assert committed == written, "rerun python -m urban_lattice.layout.array --lengths"


def test_array_command_needs_a_figure():
    with pytest.raises(SystemExit):
        array.main([])
