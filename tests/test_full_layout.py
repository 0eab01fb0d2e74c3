# Full array and reference ring drawn with Magic

import pytest

from urban_lattice.cells.ports import ports_of
from urban_lattice.checks.layout import check
from urban_lattice.design import DESIGN, DesignError
from urban_lattice.layout import array
from urban_lattice.layout.__main__ import build

db = pytest.importorskip("klayout.db", reason="klayout is a test requirement of the project")

ARRAYS = ("ccro", "ccro_ref")
# Stretch row of the specification for the whole cell, um2
AREA_STRETCH = 2500


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the array and the reference ring once with Magic."""
    root = tmp_path_factory.mktemp("arrays")
    result = {}
    for name in ARRAYS:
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
    return layout, found


@pytest.mark.parametrize("name", ARRAYS)
def test_magic_draws_the_cell_clean_with_every_port(built, name):
    gds, errors, drawn = built[name]
    print(f"{name}: {drawn.width:.2f} x {drawn.height:.2f} um, Magic DRC {errors}")
    assert errors == 0
    layout, found = labels(gds)
    assert [cell.name for cell in layout.top_cells()] == [name]
    assert set(found) == set(ports_of(name, DESIGN))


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
        assert parts == full.route.lengths[node]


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
