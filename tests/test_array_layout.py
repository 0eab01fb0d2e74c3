# Tile, guard-ring and strap demonstrations, the full array and the reference ring drawn with Magic

import subprocess
import sys

import pytest

from urban_lattice.cells.ports import ports_of
from urban_lattice.design import DESIGN, DesignError
from urban_lattice.checks.layout import check
from urban_lattice.layout import array
from urban_lattice.layout.__main__ import build
from urban_lattice.layout.tiler import DEMO_COLUMNS, DEMO_ROWS, Tiling

db = pytest.importorskip("klayout.db", reason="klayout is a test requirement of the project")

DEMOS = ("ccro_tile_demo", "ccro_guard_demo", "ccro_strap_demo")
ARRAYS = ("ccro", "ccro_ref")
# Stretch row of the specification for the whole cell, um2
AREA_STRETCH = 2500
TAP, PSDM, MET4, MET4_LABEL = (65, 44), (94, 20), (71, 20), (71, 5)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw every demonstration, the array and the reference ring once with Magic."""
    root = tmp_path_factory.mktemp("demos")
    result = {}
    for name in DEMOS + ARRAYS:
        print(f"drawing {name}", flush=True)
        result[name] = build(name, root / "gds", root / "work")
    return result


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append(shape.text.string)
    return found


@pytest.mark.parametrize("name", DEMOS)
def test_magic_draws_demo_clean(built, name):
    gds, errors, drawn = built[name]
    print(f"{name}: {drawn.width:.2f} x {drawn.height:.2f} um, Magic DRC {errors}")
    assert gds.is_file()
    assert errors == 0
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("name", ("ccro_tile_demo", "ccro_strap_demo"))
def test_window_ports_labelled_in_top_cell(built, name):
    gds, _, _ = built[name]
    found = set(labels(gds))
    wanted = set(Tiling.from_design(DESIGN).window_ports(DEMO_COLUMNS, DEMO_ROWS))
    print(f"{name}: {sorted(found)}")
    assert found == wanted


def test_dummies_surround_the_window():
    block = array.tile_demo("ccro_tile_demo", DESIGN)
    rows = sorted({p.y for p in block.placed})
    for placed in block.placed:
        dummy_row = placed.y in (rows[0], rows[-1])
        if placed.x == block.x_left:
            assert placed.name == ("ccro_fill_left" if dummy_row else "ccro_dummy_left")
        elif placed.x == block.x_right:
            assert placed.name == ("ccro_fill_right" if dummy_row else "ccro_dummy_right")
        elif placed.x >= block.x_array and dummy_row:
            assert placed.name in ("ccro_dummy_p", "ccro_dummy_n")


@pytest.mark.parametrize("rings", [7, 6])
def test_dummy_rows_face_the_array_with_the_same_device(rings):
    block = array.Block("ccro", DESIGN.with_(rings=rings))
    rows = sorted({p.y for p in block.placed})
    for dummy_y, array_y in ((rows[0], rows[1]), (rows[-1], rows[-2])):
        dummy = next(p for p in block.placed if p.y == dummy_y and p.x == block.x_array)
        cell = next(p for p in block.placed if p.y == array_y and p.x == block.x_array)
        boundary = max(dummy_y, array_y)
        local = cell.cell.rows
        p_side = abs(cell.map_y((local.p_bottom + local.p_top) / 2) - boundary)
        n_side = abs(cell.map_y((local.n_bottom + local.n_top) / 2) - boundary)
        facing = "p" if p_side < n_side else "n"
        print(f"M={rings}: dummy row at {dummy_y} um faces {facing}, holds {dummy.name}")
        assert dummy.name == f"ccro_dummy_{facing}"


def test_layout_check_passes_on_the_demos(built):
    guard = check(built["ccro_guard_demo"][0], guard=True, echo=print)
    straps = check(built["ccro_strap_demo"][0], straps=True, pitch=array.strap_pitch(DESIGN), echo=print)
    assert guard.passed, guard.problems
    assert straps.passed, straps.problems


def copy_without(gds, path, keep):
    """Copy a GDS, dropping the top cell's shapes on which keep() says no."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dropped = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.shapes(index)
        for shape in list(shapes.each()):
            if not keep((info.layer, info.datatype), shape, layout.dbu):
                shapes.erase(shape)
                dropped += 1
    layout.write(str(path))
    print(f"copied {gds.name} to {path.name} without {dropped} shapes")
    return dropped


def test_copy_without_guard_ring_fails(built, tmp_path):
    copy = tmp_path / "no_ring.gds"
    assert copy_without(built["ccro_guard_demo"][0], copy,
                        lambda layer, shape, dbu: layer not in (TAP, PSDM)) > 0
    report = check(copy, guard=True, echo=print)
    assert not report.passed
    assert any("guard ring is open or missing" in p for p in report.problems)


def test_copy_with_one_strap_removed_fails(built, tmp_path):
    block = array.tile_demo("ccro_strap_demo", DESIGN, straps=True)
    first_x = block.strap_columns()[0][0]

    def keep(layer, shape, dbu):
        if layer not in (MET4, MET4_LABEL):
            return True
        box = shape.bbox()
        centre = (box.left + box.right) / 2 * dbu
        return abs(centre - first_x) > 0.01 or box.height() * dbu < 20

    copy = tmp_path / "one_strap_less.gds"
    assert copy_without(built["ccro_strap_demo"][0], copy, keep) > 0
    report = check(copy, straps=True, pitch=array.strap_pitch(DESIGN), echo=print)
    assert not report.passed
    assert any("without a tie" in p for p in report.problems)


def test_missing_demo_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "urban_lattice.checks.layout",
                             str(tmp_path / "ccro_guard_demo.gds"), "--guard"],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 2


def test_coupling_wire_length_from_the_gds(built):
    # Second computation: the metal 4 part of each coupling wire, read back from the built GDS
    block = array.tile_demo("ccro_tile_demo", DESIGN)
    layout = db.Layout()
    layout.read(str(built["ccro_tile_demo"][0]))
    top = layout.top_cell()
    verticals = []
    for shape in top.shapes(layout.find_layer(*MET4)).each():
        box = shape.bbox()
        width, height = box.width() * layout.dbu, box.height() * layout.dbu
        if abs(width - array.M4_WIDTH) < 1e-6 and box.left * layout.dbu > block.x_array:
            verticals.append(((box.left + box.right) / 2 * layout.dbu, height - 2 * array.VIA_REACH))
    couples = [w for w in block.inside if w.kind == "couple"]
    assert len(verticals) == len(couples)
    for wire in couples:
        source, sink = block.nodes()[wire.source], block.nodes()[wire.sink]
        x = source.x + block.couple_track[wire]
        gds = next(length for centre, length in verticals if abs(centre - x) < 1e-6)
        jogs = sum(x1 - x0 for x0, x1, _ in block.jogs(wire))
        pad = sink.pin("CIN")
        strip = abs(sink.map_y(block.jog_tracks()[1]) - pad.centre[1])
        reported = block.route.lengths[wire.source]["couple"]
        print(f"{wire.source} to {wire.sink}: metal 4 {gds:.3f} um in the GDS, "
              f"{reported - jogs - strip:.3f} um from the tiler's total")
        assert gds == pytest.approx(reported - jogs - strip, abs=0.006)


# Full array and reference ring


@pytest.mark.parametrize("name", ARRAYS)
def test_magic_draws_the_cell_clean_with_every_port(built, name):
    gds, errors, drawn = built[name]
    print(f"{name}: {drawn.width:.2f} x {drawn.height:.2f} um, Magic DRC {errors}")
    assert errors == 0
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [name]
    assert set(labels(gds)) == set(ports_of(name, DESIGN))


def test_array_fits_the_area_stretch_row(built):
    _, _, drawn = built["ccro"]
    area = drawn.width * drawn.height
    print(f"ccro: {area:.0f} um2 inside the guard ring's outer edge")
    assert area < AREA_STRETCH


@pytest.mark.parametrize("name", ARRAYS)
def test_layout_check_passes(built, name):
    report = check(built[name][0], guard=True, straps=True, pitch=array.strap_pitch(DESIGN), echo=print)
    assert report.passed, report.problems


@pytest.mark.parametrize("rings", [7, 6, 9])
def test_reference_nodes_carry_the_array_wire_lengths(rings):
    design = DESIGN.with_(rings=rings)
    full = array.Block("ccro", design)
    ref = array.RefBlock("ccro_ref", design)
    assert sorted(ref.route.lengths) == [(stage, array.REF_ROW) for stage in range(design.stages)]
    for node, parts in ref.route.lengths.items():
        print(f"M={rings} node {node}: ref {parts}, array {full.route.lengths[node]}")
        mine = full.route.lengths[node]
        assert parts["ring"] == mine["ring"] and parts["out_strip"] == mine["out_strip"]
        # The spur matches the coupling wire before the array's trim and takes its own
        own = array.trim_table().get(("ccro_ref", f"P_{node[0]}"), 0.0)
        assert parts["couple"] == pytest.approx(mine["couple"] - full.trim(node) + own, abs=0.006)


def test_reference_ring_holds_its_enable_cell_where_ring_0_has_it():
    ref = array.RefBlock("ccro_ref", DESIGN)
    enables = [p.node for p in ref.placed if p.name == "ccro_enable_node"]
    assert enables == [(DESIGN.enable_stage(0), 0)]


def test_coupling_wire_shorter_than_the_link_fails(monkeypatch):
    # A coupling wire of 1 um cannot hold the CIN to IN link of the reference ring
    original = array.RefBlock.draw_routes

    def draw(self, route, wires, plan, stubs):
        self.full_lengths = {node: dict(parts, couple=1.0) for node, parts in self.full_lengths.items()}
        return original(self, route, wires, plan, stubs)

    monkeypatch.setattr(array.RefBlock, "draw_routes", draw)
    with pytest.raises(DesignError, match="CIN link is longer"):
        array.RefBlock("ccro_ref", DESIGN)


def test_every_ring_and_coupling_track_lies_between_static_ones():
    block = array.Block("ccro", DESIGN, straps=True)
    statics = {y for y, _ in block.static_lines()}
    enables = {placed.map_y(local) for placed in block.nodes().values()
               for local in block.enable_tracks()}
    pieces = [(ring, p) for ring, row in block.plan.items() for p in row]
    rows = {p.node[1]: p for p in block.nodes().values()}
    for ring, piece in pieces:
        y = rows[ring].map_y(piece.track)
        below, above = round(y - array.TRACK_PITCH, 3), round(y + array.TRACK_PITCH, 3)
        assert {below, above} <= statics | enables, (ring, piece.track)
    columns = {x for x, _ in block.shield_columns()} | {x for x, _ in block.strap_columns()}
    for wire, local in block.couple_track.items():
        x = block.nodes()[wire.source].x + local
        left, right = round(x - array.COLUMN_PITCH, 3), round(x + array.COLUMN_PITCH, 3)
        # The outer tracks of a column sit beside a strap, 0.67 um from its centre
        near = [c for c in columns if abs(c - x) <= array.COLUMN_EDGE + 1e-6]
        print(f"{wire.source}: track {x:.3f}, static columns {sorted(near)}")
        assert len(near) == 2 and min(near) < x < max(near)
    print(f"{len(pieces)} ring pieces and {len(block.couple_track)} coupling wires between static tracks")


def test_static_tracks_and_shields_alternate_nets():
    block = array.Block("ccro", DESIGN, straps=True)
    assert block.column_shields() == [(1.31, "VSS"), (2.59, "VDD")]
    assert block.static_tracks() == [0.0, 1.28, 2.56, 3.84, 5.12, 6.4, 7.68]
    assert block.tracks() == [0.64, 1.92, 3.2, 4.48, 5.76, 7.04]
    assert block.ring_tracks() == [4.48, 5.76, 7.04]
