# Layout generator tests

import hashlib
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
# The coupling gate has an enable device and couple_signals signal devices on each side
COUPLE = 2 * (DESIGN.couple_signals + 1)
DEVICES = {"ccro_inv_main": 4, "ccro_inv_couple": COUPLE, "ccro_node": 4 + COUPLE,
           "ccro_enable": 6 + COUPLE, "ccro_enable_node": 4 + COUPLE, "ccro_enable_buffer": 2}

# GDS layers: diffusion, poly, met1 drawing, met1 label
DIFF = (65, 20)
POLY = (66, 20)
MET1 = (68, 20)
MET1_LABEL = (68, 5)

# Coupling gates of the stacked tests: signals, nFET and pFET
STACKED = {
    "three_equal": (3, Device("nfet", 0.42, 0.15), Device("pfet", 1.00, 0.15)),
    "two_odd_sizes": (2, Device("nfet", 0.42, 0.195), Device("pfet", 1.035, 0.15)),
    "two_longer_p": (2, Device("nfet", 0.42, 0.15), Device("pfet", 1.00, 0.335)),
}

# Digest of the coupling gate and node scripts of the first design table, with one signal
# device a side, as drawn before the gate was stacked and on the node template of the shielded
# routing (7.68 um by 3.90 um); a change means existing layouts move
ONE_SIGNAL = (1, Device("nfet", 0.52, 0.50), Device("pfet", 2.31, 0.50))
FIRST_TABLE = {"main_n": Device("nfet", 1.30, 0.15), "main_p": Device("pfet", 2.00, 0.15),
               "buffer_n": Device("nfet", 1.00, 0.15), "buffer_p": Device("pfet", 2.00, 0.15)}
ONE_SIGNAL_DIGEST = "3d6d0706f77dc269f4a0028f3e209c30f9e336b64cd1bf5403584a0d76d823f0"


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
    # Make the coupling pFET wide enough to pass the routed height, then widen it further
    widest = max(d.w for d in DESIGN.devices().values() if d.kind == "pfet")
    wide = DESIGN.with_(couple_p=Device("pfet", widest + 2.50, DESIGN.couple_p.l))
    wider = DESIGN.with_(couple_p=Device("pfet", widest + 3.00, DESIGN.couple_p.l))
    assert layout_cells.draw("ccro_node", wide).rows.height > layout_cells.ROUTED_HEIGHT
    assert layout_cells.draw("ccro_node", wider).rows.height == pytest.approx(
        layout_cells.draw("ccro_node", wide).rows.height + 0.50)


def test_narrow_pfets_keep_room_for_the_routing():
    narrow = DESIGN.with_(main_p=Device("pfet", 1.00, DESIGN.main_p.l),
                          couple_p=Device("pfet", 1.00, DESIGN.couple_p.l),
                          buffer_p=Device("pfet", 1.00, DESIGN.buffer_p.l))
    height = layout_cells.draw("ccro_node", narrow).rows.height
    print(f"narrow pFETs: cell height {height:.3f} um")
    assert height == pytest.approx(layout_cells.ROUTED_HEIGHT)


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="unknown cell"):
        layout_cells.draw("ccro_nothing")
    with pytest.raises(SystemExit):
        main(["ccro_nothing"])


def test_unequal_gate_lengths_refused():
    longer = DESIGN.with_(main_p=Device("pfet", DESIGN.main_p.w, DESIGN.main_p.l + 0.10))
    with pytest.raises(ValueError, match="main gate"):
        layout_cells.draw("ccro_node", longer)


# Stacked coupling gate
def coupling(signals, n, p):
    return DESIGN.with_(couple_signals=signals, couple_n=n, couple_p=p)


def test_one_signal_device_draws_as_before():
    design = coupling(*ONE_SIGNAL).with_(**FIRST_TABLE)
    text = "".join(layout_cells.draw(name, design).script.text(pathlib.Path("/gds") / f"{name}.gds")
                   for name in ("ccro_inv_couple", "ccro_node"))
    digest = hashlib.sha256(text.encode()).hexdigest()
    print(f"one signal device: {digest}")
    assert digest == ONE_SIGNAL_DIGEST


@pytest.mark.parametrize("gate", [ONE_SIGNAL, STACKED["two_odd_sizes"], STACKED["three_equal"]])
def test_devices_per_side_follow_couple_signals(gate):
    signals = gate[0]
    lines = layout_cells.draw("ccro_inv_couple", coupling(*gate)).script.paint_lines
    for kind in ("nfet", "pfet"):
        count = sum(line.startswith(f"getcell ccro_{kind}_") for line in lines)
        print(f"{signals} signal devices: {count} {kind}s")
        assert count == signals + 1


def gates_under(layout, rect):
    """Gates (poly over diffusion) on the poly that reaches a pad."""
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(*POLY))).merged()
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*DIFF))).merged()
    x, y = (round(v / layout.dbu) for v in rect.centre)
    net = poly.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    return (net & diff).count()


@pytest.mark.parametrize("key", sorted(STACKED))
def test_signal_gates_share_the_in_pad(tmp_path, key):
    design = coupling(*STACKED[key])
    gds, errors, cell = build("ccro_inv_couple", tmp_path / "gds", tmp_path / "work", design)
    layout = read(gds)
    pins = {name: cell.script.pins[name][0][1] for name in ("IN", "EN", "ENB")}
    found = {name: gates_under(layout, rect) for name, rect in pins.items()}
    print(f"{key}: {cell.width:.3f} um wide, Magic DRC {errors}, gates per pad {found}")
    assert errors == 0
    assert found == {"IN": 2 * design.couple_signals, "EN": 1, "ENB": 1}


@pytest.mark.parametrize("key", sorted(STACKED))
def test_stacked_gate_cells_draw_clean(tmp_path, key):
    design = coupling(*STACKED[key])
    for name in ("ccro_node", "ccro_enable", "ccro_dummy_right"):
        gds, errors, cell = build(name, tmp_path / "gds", tmp_path / "work", design)
        print(f"{key} {name}: {cell.width:.3f} um wide, Magic DRC {errors}")
        assert errors == 0
    assert layout_cells.draw("ccro_enable_node", design).width == layout_cells.draw("ccro_node", design).width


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


def test_odd_sizes_drawn_exactly(tmp_path):
    # The kit generator would round 0.195 um and 1.035 um to 0.20 um and 1.04 um
    design = coupling(*STACKED["two_odd_sizes"])
    gds, errors, _ = build("ccro_inv_couple", tmp_path / "gds", tmp_path / "work", design)
    layout = read(gds)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(*POLY))).merged()
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*DIFF))).merged()
    boxes = [gate.bbox() for gate in (poly & diff).each()]
    gates = sorted((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
                   for box in boxes)
    print(f"gates (L, W): {gates}")
    assert errors == 0
    assert gates == [(0.15, 1.035)] * 3 + [(0.195, 0.42)] * 3
