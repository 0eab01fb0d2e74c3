# Layout generator tests

import os
import pathlib
import re

import pytest

from urban_lattice.design import DESIGN, Device, DesignError
from urban_lattice.layout import cells as layout_cells
from urban_lattice.layout.__main__ import build, main
from urban_lattice.layout.tcl import Rect, snap

db = pytest.importorskip("klayout.db", reason="klayout is a test requirement of the project")

PORTS = {
    "ccro_inv_main": ["IN", "OUT", "VDD", "VSS"],
    "ccro_inv_couple": ["IN", "OUT", "EN", "ENB", "VDD", "VSS"],
    "ccro_node": ["IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"],
    "ccro_enable": ["IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"],
    # The second input's EN pad is a second piece of EN, joined by the array's routing
    "ccro_enable_node": ["IN", "CIN", "OUT", "EN", "EN", "ENB", "VDD", "VSS"],
    "ccro_enable_buffer": ["EN", "ENB", "VDD", "VSS"],
}
DEVICES = {"ccro_inv_main": 4, "ccro_inv_couple": 4, "ccro_node": 8, "ccro_enable": 10,
           "ccro_enable_node": 8, "ccro_enable_buffer": 2}

# GDS layers: met1 drawing, met1 label
MET1 = (68, 20)
MET1_LABEL = (68, 5)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw every cell once with Magic."""
    root = tmp_path_factory.mktemp("layout")
    result = {}
    for name in layout_cells.CELLS:
        print(f"drawing {name}", flush=True)
        result[name] = build(name, root / "gds", root / "work")
    return result


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append(iterator.shape().polygon.transformed(iterator.trans()) if not iterator.shape().is_text()
                     else iterator.shape().text.transformed(iterator.trans()))
        iterator.next()
    return found


@pytest.mark.parametrize("name", layout_cells.CELLS)
def test_magic_draws_cell_clean(built, name):
    gds, errors, cell = built[name]
    print(f"{name}: {gds.stat().st_size} bytes, Magic DRC {errors}")
    assert gds.is_file()
    assert errors == 0


@pytest.mark.parametrize("name", layout_cells.CELLS)
def test_gds_holds_cell_with_labelled_ports(built, name):
    gds, _, _ = built[name]
    layout = read(gds)
    tops = [cell.name for cell in layout.top_cells()]
    assert tops == [name]
    top = layout.top_cell()

    # Every port labelled once on metal 1, over metal 1
    labels = shapes(layout, top, MET1_LABEL)
    names = sorted(text.string for text in labels)
    print(f"{name}: labels {names}")
    assert names == sorted(PORTS[name])
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*MET1)))
    for text in labels:
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not (db.Region(point) & metal).is_empty(), f"{name}: label {text.string} is not on metal 1"


@pytest.mark.parametrize("name", layout_cells.CELLS)
def test_every_device_drawn_by_kit_generator(built, name):
    gds, _, _ = built[name]
    layout = read(gds)
    top = layout.top_cell()
    placed = [layout.cell(inst.cell_index).name for inst in top.each_inst()]
    print(f"{name}: {len(placed)} device cells placed")
    assert len(placed) == DEVICES[name]
    assert all(re.fullmatch(r"ccro_(nfet|pfet)_w\d+_l\d+", cell) for cell in placed)


def test_device_sizes_follow_design_table(built):
    _, _, cell = built["ccro_node"]
    names = set(cell.script.devices)
    for device in (DESIGN.main_n, DESIGN.main_p, DESIGN.couple_n, DESIGN.couple_p):
        assert f"ccro_{device.kind}_w{snap(device.w)}_l{snap(device.l)}" in names


def test_cells_share_one_height():
    names = layout_cells.CELLS + layout_cells.EDGE_CELLS
    heights = {name: layout_cells.draw(name).rows.height for name in names}
    assert len(set(heights.values())) == 1


# Dummy fingers: one for each device row that faces the array
EDGE_DEVICES = {"ccro_dummy_left": 2, "ccro_dummy_right": 2, "ccro_dummy_p": 1, "ccro_dummy_n": 1,
                "ccro_fill_left": 0, "ccro_fill_right": 0, "ccro_fill_buffer": 0}


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    """Draw every dummy edge cell and filler once with Magic."""
    root = tmp_path_factory.mktemp("edges")
    return {name: build(name, root / "gds", root / "work") for name in layout_cells.EDGE_CELLS}


@pytest.mark.parametrize("name", layout_cells.EDGE_CELLS)
def test_edge_cell_draws_clean_with_its_fingers(edges, name):
    gds, errors, cell = edges[name]
    layout = read(gds)
    placed = [layout.cell(inst.cell_index).name for inst in layout.top_cell().each_inst()]
    print(f"{name}: {cell.width:.2f} um wide, {len(placed)} fingers, Magic DRC {errors}")
    assert errors == 0
    assert len(placed) == EDGE_DEVICES[name]


def test_side_dummies_copy_the_facing_devices():
    left = layout_cells.draw("ccro_dummy_left").script.devices.values()
    right = layout_cells.draw("ccro_dummy_right").script.devices.values()
    assert set(left) == {DESIGN.main_n, DESIGN.main_p}
    assert set(right) == {DESIGN.couple_n, DESIGN.couple_p}
    assert set(layout_cells.draw("ccro_dummy_p").script.devices.values()) == {DESIGN.main_p}
    assert set(layout_cells.draw("ccro_dummy_n").script.devices.values()) == {DESIGN.main_n}


def test_enable_node_shares_the_node_footprint():
    assert layout_cells.draw("ccro_enable_node").width == layout_cells.draw("ccro_node").width


def test_wider_pfet_gives_taller_cell():
    wide = DESIGN.with_(couple_p=Device("pfet", DESIGN.couple_p.w + 0.50, DESIGN.couple_p.l))
    assert layout_cells.draw("ccro_node", wide).rows.height == pytest.approx(
        layout_cells.draw("ccro_node").rows.height + 0.50)


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="unknown cell"):
        layout_cells.draw("ccro_nothing")
    with pytest.raises(SystemExit):
        main(["ccro_nothing"])


def test_unequal_gate_lengths_refused():
    longer = DESIGN.with_(couple_p=Device("pfet", DESIGN.couple_p.w, DESIGN.couple_p.l + 0.10))
    with pytest.raises(ValueError, match="couple gate"):
        layout_cells.draw("ccro_node", longer)


def test_off_grid_size_refused():
    with pytest.raises(DesignError, match="grid"):
        DESIGN.with_(main_n=Device("nfet", 1.3003, 0.15))
    with pytest.raises(ValueError, match="grid"):
        snap(0.0012)


def test_inside_out_box_refused():
    with pytest.raises(ValueError, match="inside out"):
        Rect(1.0, 0.0, 0.5, 1.0)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        build("ccro_inv_main", tmp_path / "gds", tmp_path / "work")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="magicrc"):
        build("ccro_inv_main", tmp_path / "gds", tmp_path / "work")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="magic is not on PATH"):
        build("ccro_inv_main", tmp_path / "gds", tmp_path / "work")


def test_failing_magic_run_fails(tmp_path, monkeypatch):
    # A stand-in magic that exits without writing a GDS
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text("#!/bin/sh\nexit 0\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SystemExit, match="Magic failed"):
        build("ccro_inv_main", tmp_path / "gds", tmp_path / "work")
