# Trim table and trim script of the array's extracted loads

import pytest

from urban_lattice.checks.loads import CellLoads, Load
from urban_lattice.design import DESIGN, DesignError
from urban_lattice.layout import array, trim


def cell(name, totals):
    return CellLoads(name, f"{name}.spice", [Load(node, supply=value, count=1)
                                             for node, value in totals.items()])


def write(tmp_path, text):
    path = tmp_path / "trims.txt"
    path.write_text(text)
    return path


# Table


def test_committed_table_reads_and_names_every_node():
    table = array.trim_table()
    names = {node for cell_name, node in table if cell_name == "ccro"}
    print(f"{len(table)} trims, largest {max(table.values()):.2f} um")
    assert names == {f"P_{k}_{j}" for k in range(DESIGN.stages) for j in range(DESIGN.rings)}
    assert {node for cell_name, node in table if cell_name == "ccro_ref"} == \
        {f"P_{k}" for k in range(DESIGN.stages)}


@pytest.mark.parametrize("text, message", [
    ("ccro P_0_0\n", "expected 'cell node um'"),
    ("ccro P_0_0 1.0 extra\n", "expected 'cell node um'"),
    ("ccro P_0_0 one\n", "expected 'cell node um'"),
    ("nokit P_0_0 1.0\n", "expected 'cell node um'"),
    ("ccro P_0_0 -0.5\n", "cannot be negative"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(DesignError, match=message):
        array.trim_table(write(tmp_path, "# trims\n" + text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DesignError, match="no trim table"):
        array.trim_table(tmp_path / "absent.txt")


def test_trim_lengthens_its_coupling_wire_by_the_table(tmp_path, monkeypatch):
    monkeypatch.setattr(array, "TRIMS", write(tmp_path, "ccro P_0_0 0.00\n"))
    plain = array.Block("ccro", DESIGN)
    monkeypatch.setattr(array, "TRIMS", write(tmp_path, "ccro P_0_0 1.25\n"))
    trimmed = array.Block("ccro", DESIGN)
    wire = next(w for w in plain.inside if w.kind == "couple" and w.source == (0, 0))
    print(f"stub {plain.stubs[wire]:.3f} um, trimmed {trimmed.stubs[wire]:.3f} um")
    assert trimmed.stubs[wire] == pytest.approx(plain.stubs[wire] + 1.25, abs=0.006)
    assert trimmed.route.lengths[(0, 0)]["couple"] == \
        pytest.approx(plain.route.lengths[(0, 0)]["couple"] + 1.25, abs=0.006)


# Script


@pytest.mark.parametrize("order", [("P_0_0", "P_0_1"), ("P_0_1", "P_0_0")])
def test_array_nodes_are_brought_to_the_heaviest_in_either_order(order):
    values = {"P_0_0": 15.0, "P_0_1": 15.4}
    array_loads = cell("ccro", {name: values[name] for name in order})
    ref = cell("ccro_ref", {"P_0": 15.2})
    lacks = trim.shortfalls(array_loads, ref)
    print(f"order {order}: {lacks}")
    assert lacks[("ccro", "P_0_0")] == pytest.approx(0.4)
    assert lacks[("ccro", "P_0_1")] == pytest.approx(0.0)
    # The reference ring goes to the array's mean
    assert lacks[("ccro_ref", "P_0")] == pytest.approx(0.0)


def test_next_table_steps_clamps_and_keeps_the_deadband():
    per_um = {"ccro": 0.2, "ccro_ref": 0.2}
    table = {("ccro", "A"): 1.0, ("ccro", "B"): 1.0, ("ccro", "C"): 0.5, ("ccro", "D"): 2.0}
    lacks = {("ccro", "A"): 0.1,                          # one step of 0.5 um
             ("ccro", "B"): trim.DEADBAND * 0.9,          # inside the deadband: kept
             ("ccro", "C"): -1.0,                         # would go below zero
             ("ccro", "D"): 10.0}                         # clamped to one largest step
    found = trim.next_table(table, lacks, per_um)
    print(found)
    assert found[("ccro", "A")] == pytest.approx(1.5)
    assert found[("ccro", "B")] == pytest.approx(1.0)
    assert found[("ccro", "C")] == 0.0
    assert found[("ccro", "D")] == pytest.approx(2.0 + trim.STEP_MAX)


def test_just_past_the_deadband_moves():
    per_um = {"ccro": 0.2, "ccro_ref": 0.2}
    lack = trim.DEADBAND + 0.002
    found = trim.next_table({("ccro", "A"): 1.0}, {("ccro", "A"): lack}, per_um)
    assert found[("ccro", "A")] == pytest.approx(round(1.0 + lack / 0.2, 2))


def test_missing_netlist_fails(tmp_path, capsys):
    code = trim.main(["--array", str(tmp_path / "absent.spice"), "--ref", str(tmp_path / "absent.spice"),
                      "--table", str(tmp_path / "trims.txt")])
    err = capsys.readouterr().err
    print(err)
    assert code == 1 and "no netlist" in err
    assert not (tmp_path / "trims.txt").exists()
