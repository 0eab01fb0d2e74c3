# Sign-off netlist reduction

import numpy as np
import pytest

from urban_lattice import extraction
from urban_lattice.extraction import ExtractionError

FF = 1e-15

# Two inverters' worth of Magic's RC output: a VSS network, a signal net in pieces, a
# coupling capacitor kept on the port nodes and the same charge added again to the substrate
RC = """\
* NGSPICE file created from cell.ext - technology: sky130A
.subckt cell A B VDD VSS
X0 B.t0 A.t0 VSS.t0 VSS.t1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 B.t0 A.t0 VDD.t0 VDD.t0 sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X2 a_10_20.t0 B VSS.t2 VSS.t1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
R0 A A.n0 10
R1 A.n0 A.t0 30
R2 VSS VSS.n0 20
R3 VSS.n0 VSS.t0 40
R4 VSS.n0 VSS.t2 60
R5 VSS VSS.t1 5
R6 VSS.n0 VSS.n1 100
R7 VDD VDD.t0
+ 15
R8 B B.t0 2
C0 A B 1f
C1 A VSS 1f
C2 A.n0 VSS 2f
C3 A.t0 VSS 1f
C4 B VSS 3f
C5 a_10_20.t0 VSS 0.5f
C6 VDD VSS 7f
.ends
"""

CAP = """\
* NGSPICE file created from cell.ext - technology: sky130A
.subckt cell A B VDD VSS
X0 B A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 B A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X2 a_10_20# B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 A B 1f
C1 A VSS 2f
C2 A VDD 1f
C3 B VSS 1.5f
C4 a_10_20# B 0.25f
C5 a_10_20# VSS 0.2f
C6 VDD VSS 7f
.ends
"""

PORTS = ["A", "B", "VDD", "VSS"]


@pytest.fixture
def files(tmp_path):
    rc, cap = tmp_path / "cell.rc.spice", tmp_path / "cell.cap.spice"
    rc.write_text(RC)
    cap.write_text(CAP)
    return rc, cap


def reduced(files):
    rc, cap = files
    netlist = extraction.read_netlist(rc)
    capacitance = extraction.net_capacitance(extraction.read_netlist(cap))
    return extraction.reduce(netlist, capacitance, PORTS), capacitance


# Effective resistance

def test_series_and_parallel_by_hand():
    print("series 10 + 20, then 30 in parallel with 60 on the far end")
    found = extraction.effective_resistances(
        [("p", "a", 10), ("a", "b", 20), ("p", "c", 30), ("c", "b", 30)], "p", ["a", "b", "c"])
    # b sees 30 || 60 = 20; a sees 10 || (20 + 60) = 8.889; c sees 30 || 60 = 20
    assert found["b"] == pytest.approx(20.0)
    assert found["a"] == pytest.approx(10 * 80 / 90)
    assert found["c"] == pytest.approx(20.0)


def test_bridge_by_hand():
    print("balanced bridge: the middle resistor carries no current")
    network = [("p", "a", 10), ("p", "b", 20), ("a", "t", 10), ("b", "t", 20), ("a", "b", 99)]
    assert extraction.effective_resistances(network, "p", ["t"])["t"] == pytest.approx(40 * 20 / 60)


def test_port_terminal_dangling_and_zero_ohm():
    print("a terminal on the port reads 0, a dangling branch changes nothing, 0 ohm merges")
    network = [("p", "a", 0), ("a", "t", 50), ("t", "x", 7), ("x", "y", 9)]
    found = extraction.effective_resistances(network, "p", ["p", "t"])
    assert found == {"p": 0.0, "t": pytest.approx(50.0)}


def test_unreachable_terminal_fails():
    print("a terminal with no path to its port must fail")
    with pytest.raises(ExtractionError):
        extraction.effective_resistances([("p", "a", 10), ("b", "t", 10)], "p", ["a", "t"])


def test_rail_terminals_of_the_case(files):
    out, _ = reduced(files)
    vss = out.rails["VSS"]
    print(f"VSS terminals {vss}")
    assert vss["VSS.t0"] == pytest.approx(60.0)
    assert vss["VSS.t2"] == pytest.approx(80.0)
    assert vss["VSS.t1"] == pytest.approx(5.0)
    assert out.rails["VDD"] == {"VDD.t0": pytest.approx(15.0)}

    # The two sources share VSS to VSS.n0 (20 ohm) in a tree, the body gets its own resistor,
    # and the rail's own network is gone
    rail = sorted((a, b, round(ohm, 6)) for name, a, b, ohm in out.netlist.resistors
                  if name.startswith("Rs_"))
    print(rail)
    assert rail == [("VDD__t0", "VDD", 15.0), ("VSS__t0", "VSS__tree0", 40.0),
                    ("VSS__t1", "VSS", 5.0), ("VSS__t2", "VSS__tree0", 60.0),
                    ("VSS__tree0", "VSS", 20.0)]
    signal = sorted(name for name, *_ in out.netlist.resistors if not name.startswith("Rs_"))
    assert signal == ["R0", "R1", "R8"]


def test_tree_of_a_star_is_exact():
    print("a star network is a tree already, so every transfer resistance comes back")
    network = [("p", "h", 10), ("h", "a", 20), ("h", "b", 30), ("p", "c", 50)]
    names, transfer = extraction.transfer_resistances(network, "p", ["a", "b", "c"])
    assert transfer[0, 1] == pytest.approx(10.0) and transfer[0, 2] == pytest.approx(0.0)
    tree = extraction.rail_tree(names, transfer, "p")
    _, again = extraction.transfer_resistances(tree, "p", names)
    print(tree)
    assert np.allclose(again, transfer, atol=1e-2)


def test_tree_keeps_every_effective_resistance_of_a_mesh():
    # A 3 by 3 grid of 10 ohm, port at one corner, terminals on the other eight nodes
    network = []
    for x in range(3):
        for y in range(3):
            if x < 2:
                network.append((f"n{x}{y}", f"n{x + 1}{y}", 10))
            if y < 2:
                network.append((f"n{x}{y}", f"n{x}{y + 1}", 10))
    terminals = [f"n{x}{y}" for x in range(3) for y in range(3) if (x, y) != (0, 0)]
    names, transfer = extraction.transfer_resistances(network, "n00", terminals)
    _, again = extraction.transfer_resistances(extraction.rail_tree(names, transfer, "n00"),
                                               "n00", names)
    print(f"largest shared-path error {np.max(np.abs(again - transfer)):.2f} ohm")
    assert np.allclose(np.diag(again), np.diag(transfer), atol=2e-3)
    assert np.max(np.abs(again - transfer)) < 0.25 * np.max(np.diag(transfer))


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_tree_joins_the_closest_pair_first_in_either_order(order):
    # a and b share 40 ohm, c shares 5 with each
    network = [("p", "h", 5), ("h", "k", 35), ("k", "a", 10), ("k", "b", 20), ("h", "c", 30)]
    names, transfer = extraction.transfer_resistances(network, "p", list(order))
    tree = extraction.rail_tree(names, transfer, "p")
    first = {a: b for a, b, _ in tree[:2]}
    print(tree)
    assert set(first) == {"a", "b"}


def test_one_terminal_is_one_resistor():
    names, transfer = extraction.transfer_resistances([("p", "a", 7)], "p", ["a"])
    assert extraction.rail_tree(names, transfer, "p") == [("a", "p", pytest.approx(7.0))]


# Capacitance

def test_every_net_and_pair_holds_the_capacitance_only_totals(files):
    out, capacitance = reduced(files)
    own = extraction.net_capacitance(out.netlist, extraction.written_net)
    print(f"own pairs {dict(own)}")
    assert extraction.compare_capacitance(own, capacitance) == []
    totals = extraction.net_totals(own)
    assert totals["A"] == pytest.approx(4 * FF)
    assert totals["B"] == pytest.approx(2.75 * FF)


def test_capacitance_sits_on_the_port_and_the_rail_near_the_net(files):
    out, _ = reduced(files)
    placed = {(a, b): farad for _, a, b, farad in out.netlist.capacitors}
    print(placed)
    # Both VSS sources join at VSS__tree0, so every net's VSS capacitance goes there; the
    # one VDD terminal joins the port itself
    assert placed[("A", "VSS__tree0")] == pytest.approx(2 * FF)
    assert placed[("A", "VDD")] == pytest.approx(1 * FF)
    assert placed[("A", "B")] == pytest.approx(1 * FF)
    assert placed[("B", "VSS__tree0")] == pytest.approx(1.5 * FF)
    # The internal net has no port, so its capacitance sits on its one weighted piece
    assert placed[("B", "a_10_20__t0")] == pytest.approx(0.25 * FF)
    assert placed[("a_10_20__t0", "VSS__tree0")] == pytest.approx(0.2 * FF)
    assert placed[("VDD", "VSS")] == pytest.approx(7 * FF)
    assert len(placed) == 7


def test_rail_capacitance_splits_over_several_joins():
    # Net N touches two devices whose VSS sources join the tree at different nodes
    rc = extraction.Netlist("cell", ["N", "VSS"], devices=[
        ("X0", ["N", "g0", "VSS.t0", "VSS.t9"], "sky130_fd_pr__nfet_01v8 w=1 l=0.15"),
        ("X1", ["N", "g1", "VSS.t1", "VSS.t9"], "sky130_fd_pr__nfet_01v8 w=1 l=0.15"),
        ("X2", ["m", "g2", "VSS.t2", "VSS.t9"], "sky130_fd_pr__nfet_01v8 w=1 l=0.15")],
        resistors=[("R0", "VSS", "VSS.n0", 5), ("R1", "VSS.n0", "VSS.t0", 50),
                   ("R2", "VSS.n0", "VSS.t2", 50), ("R3", "VSS", "VSS.t1", 70),
                   ("R4", "VSS", "VSS.t9", 500)])
    out = extraction.reduce(rc, {("N", "VSS"): 4 * FF}, ["N", "VSS"])
    placed = sorted((a, b, round(farad / FF, 6)) for _, a, b, farad in out.netlist.capacitors)
    print(placed, out.netlist.resistors)
    assert len(placed) == 2 and sum(value for *_, value in placed) == pytest.approx(4.0)
    assert {b for _, b, _ in placed} == {"VSS__tree0", "VSS__tree1"}


def test_raw_rc_capacitance_fails_the_comparison(files):
    print("Magic's own RC capacitors count the coupling twice and must fail")
    rc, cap = files
    raw = extraction.net_capacitance(extraction.read_netlist(rc))
    reference = extraction.net_capacitance(extraction.read_netlist(cap))
    problems = extraction.compare_capacitance(raw, reference)
    assert any(problem.startswith("net A:") for problem in problems)


@pytest.mark.parametrize("scale, fails", [(1 + 0.9e-3, False), (1 + 1.1e-3, True),
                                          (1 - 0.9e-3, False), (1 - 1.1e-3, True)])
def test_tolerance_edges_in_both_senses(scale, fails):
    reference = {("A", "VSS"): 10 * FF, ("A", "B"): 1 * FF}
    own = {("A", "VSS"): 10 * FF * scale, ("A", "B"): 1 * FF}
    problems = extraction.compare_capacitance(own, reference)
    print(f"scale {scale}: {problems}")
    assert bool(problems) == fails


def test_missing_pair_fails_both_ways():
    reference = {("A", "B"): 1 * FF}
    assert extraction.compare_capacitance({}, reference)
    assert extraction.compare_capacitance(reference, {})


# Input

def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError):
        extraction.read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("line", ["R9 A 10", "C9 A B 1q", "R9 A B -3", "Q1 A B C npn",
                                  "X9 A B sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
def test_garbled_lines_fail(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(RC.replace(".ends", line + "\n.ends"))
    print(f"garbled: {line}")
    with pytest.raises(ExtractionError):
        extraction.read_netlist(path)


def test_ports_must_match_the_schematic(files):
    rc, cap = files
    netlist = extraction.read_netlist(rc)
    capacitance = extraction.net_capacitance(extraction.read_netlist(cap))
    with pytest.raises(ExtractionError):
        extraction.reduce(netlist, capacitance, ["A", "B", "VDD", "VSS", "EN"])


def test_command_writes_the_schematic_port_order(files, tmp_path):
    rc, cap = files
    schematic = tmp_path / "cell.schematic.spice"
    schematic.write_text(".SUBCKT cell\n+ VSS VDD B A\n.ENDS\n")
    out = tmp_path / "cell.spice"
    assert extraction.main(["--cell", "cell", "--rc", str(rc), "--cap", str(cap),
                            "--schematic", str(schematic), "--out", str(out)]) == 0
    text = out.read_text()
    assert ".subckt cell VSS VDD B A" in text
    assert "Rs_VSS_0 VSS__t0 VSS__tree0 40" in text


# Small resistors

def test_resistors_below_the_least_merge_into_the_port(files):
    rc, _ = files
    netlist = extraction.read_netlist(rc)
    merged = extraction.merge_small(netlist, 15)
    names = sorted(name for name, *_ in merged.resistors)
    print(f"kept {names}")
    # R0 (10) and R8 (2) go; R1 (30) stays on A, now from A itself; the rails are untouched
    assert "R0" not in names and "R8" not in names
    assert ("R1", "A", "A.t0", 30) in merged.resistors
    assert [r for r in merged.resistors if r[0] == "R5"] == [("R5", "VSS", "VSS.t1", 5)]
    assert merged.devices[0][1][0] == "B"
    assert ("C2", "A", "VSS", 2e-15) in merged.capacitors


def test_just_at_the_least_a_resistor_stays(files):
    rc, _ = files
    netlist = extraction.read_netlist(rc)
    assert "R0" in [name for name, *_ in extraction.merge_small(netlist, 10).resistors]
    assert "R0" not in [name for name, *_ in extraction.merge_small(netlist, 10.001).resistors]
    assert extraction.merge_small(netlist, 0) is netlist


def test_a_resistor_across_merged_pieces_goes_too():
    netlist = extraction.Netlist("cell", ["A"], resistors=[
        ("R0", "A", "A.n0", 1), ("R1", "A.n0", "A.n1", 1), ("R2", "A", "A.n1", 100)])
    merged = extraction.merge_small(netlist, 5)
    print(merged.resistors)
    assert merged.resistors == []


def test_merged_netlist_still_holds_the_capacitance(files):
    rc, cap = files
    netlist = extraction.merge_small(extraction.read_netlist(rc), 1e9)
    capacitance = extraction.net_capacitance(extraction.read_netlist(cap))
    out = extraction.reduce(netlist, capacitance, PORTS)
    own = extraction.net_capacitance(out.netlist, extraction.written_net)
    assert extraction.compare_capacitance(own, capacitance) == []
    assert all(name.startswith("Rs_") for name, *_ in out.netlist.resistors)
