# Node capacitance of extracted netlists

import subprocess
import sys
from pathlib import Path

import pytest

from urban_lattice.benches import node_caps
from urban_lattice.benches.node_caps import NodeCapError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "node_caps"
LENGTHS = ROOT / "doc" / "runs" / "array_lengths.txt"


def case(name):
    return str(CASES / f"{name}.spice")


def totals(summary):
    return {load.node: round(load.total, 6) for load in summary.loads}


def run(capsys, *argv):
    code = node_caps.main(list(argv))
    out, err = capsys.readouterr()
    print(f"exit {code}: {err.strip().splitlines()[-1] if err.strip() else ''}")
    return code, out, err


@pytest.fixture(scope="module")
def kit_tech():
    try:
        return node_caps.tech_file()
    except NodeCapError as error:
        pytest.skip(f"no kit tech file: {error}")


# Values


@pytest.mark.parametrize("text, farad", [
    ("1.73973e-16", 1.73973e-16), ("2", 2.0), (".5", 0.5), ("-3e-18", -3e-18),
    ("0.5f", 0.5e-15), ("2.1fF", 2.1e-15), ("3p", 3e-12), ("4n", 4e-9), ("5u", 5e-6),
    ("6m", 6e-3), ("7k", 7e3), ("8meg", 8e6), ("8MEG", 8e6), ("9g", 9e9), ("1t", 1e12),
])
def test_values_with_spice_suffixes(text, farad):
    assert node_caps.spice_value(text) == pytest.approx(farad, rel=1e-12)


@pytest.mark.parametrize("text", ["1.0q", "abc", "1e", "", "1f2"])
def test_bad_values_are_refused(text):
    with pytest.raises(ValueError):
        node_caps.spice_value(text)


# Loads


@pytest.mark.parametrize("name, least, most", [("ascending", "P_0", "P_2"),
                                               ("descending", "P_2", "P_0")])
def test_least_and_most_follow_values_not_order(name, least, most):
    _, summary = node_caps.measure(case(name))
    print(f"{name}: {totals(summary)}")
    assert (summary.least.node, summary.least.total) == (least, pytest.approx(0.8))
    assert (summary.most.node, summary.most.total) == (most, pytest.approx(2.0))
    assert summary.mean == pytest.approx(4.3 / 3)
    assert summary.spread == pytest.approx(1.2)


def test_pieces_sum_into_their_net():
    _, summary = node_caps.measure(case("pieces"))
    loads = {load.node: load for load in summary.loads}
    print(f"pieces: {totals(summary)}")
    assert [load.node for load in summary.loads] == ["P_0", "P_1"]

    # Check the same-net 5 fF capacitor counts zero
    assert loads["P_0"].total == pytest.approx(0.9)
    assert (loads["P_0"].supply, loads["P_0"].nodes) == (pytest.approx(0.7), pytest.approx(0.2))

    # Check continuation lines, the FLOATING mark and the split
    assert loads["P_1"].total == pytest.approx(1.2)
    assert (loads["P_1"].supply, loads["P_1"].nodes, loads["P_1"].other) == (
        pytest.approx(0.9), pytest.approx(0.2), pytest.approx(0.1))


def test_continued_port_list():
    subckt = node_caps.read_subckts(case("pieces"))["pieces"]
    assert subckt.ports == ["P_0", "P_1", "VDD", "VSS"]


def test_cell_option_picks_another_subckt():
    _, summary = node_caps.measure(case("pieces"), cell="other", nodes=r"^Q_\d+$")
    assert totals(summary) == {"Q_0": 1.0}


def test_nodes_sort_by_number():
    loads = [node_caps.Load(name, supply=1.0) for name in ("P_2_10", "P_2_9", "P_10_0")]
    subckt = node_caps.Subckt("s", [load.node for load in loads],
                              [(1, load.node, "VSS", 1e-15) for load in loads])
    assert [load.node for load in node_caps.node_loads(subckt)] == ["P_2_9", "P_2_10", "P_10_0"]


# Limit


def test_spread_just_within_limit(capsys):
    code, out, _ = run(capsys, case("within_limit"), "--check")
    assert code == 0
    assert "spread 0.169 fF within the limit of 0.17 fF" in out


def test_spread_just_past_limit(capsys):
    code, out, err = run(capsys, case("past_limit"), "--check")
    assert code == 1
    assert "spread 0.171 fF ABOVE the limit of 0.17 fF" in out
    assert "ABOVE the limit" in err


def test_spread_past_limit_without_check_reports_and_passes(capsys):
    code, _, err = run(capsys, case("past_limit"))
    assert code == 0
    assert "ABOVE the limit" in err


def test_spread_at_limit_is_within():
    loads = [node_caps.Load("P_0", supply=1.0), node_caps.Load("P_1", supply=1.17)]
    assert node_caps.summarize(loads).within


def test_result_file_names_command_and_input(capsys, tmp_path):
    out_file = tmp_path / "caps.txt"
    code, out, _ = run(capsys, case("descending"), "--out", str(out_file))
    text = out_file.read_text()
    print(text)
    assert code == 0
    assert text.startswith("# written by urban_lattice.benches.node_caps: "
                           "python -m urban_lattice.benches.node_caps ")
    assert f"# input {case('descending')}, subckt descending" in text
    assert "P_0 2.000 2.000 0.000 0.000" in text
    assert "# least P_2 0.800 fF, most P_0 2.000 fF" in text
    assert out in text


# Failures


@pytest.mark.parametrize("argv, message", [
    ([case("missing_node")], "no capacitor on node P_2 of missing_node"),
    ([case("garbled_fields")], "capacitor needs 4 fields"),
    ([case("garbled_value")], "unparsable value '1.0q'"),
    ([str(CASES / "absent.spice")], "no netlist at"),
    ([case("pieces"), "--cell", "ccro"], "no subckt 'ccro', the netlist holds pieces, other"),
    ([case("pieces"), "--nodes", "^Q_"], "no port of pieces matches '^Q_'"),
])
def test_failures_exit_nonzero(capsys, argv, message):
    code, out, err = run(capsys, *argv)
    assert code == 1
    assert message in err
    assert out == ""


def test_garbled_line_names_its_line():
    with pytest.raises(NodeCapError, match=r"garbled_value\.spice:4: capacitor C1"):
        node_caps.measure(case("garbled_value"))


def test_module_runs_from_the_command_line():
    process = subprocess.run([sys.executable, "-m", "urban_lattice.benches.node_caps",
                              case("ascending"), "--check"], capture_output=True, text=True,
                             cwd=ROOT)
    print(process.stderr.strip())
    assert process.returncode == 1
    assert "# least P_0 0.800 fF, most P_2 2.000 fF" in process.stdout


# Hand estimate


def test_tech_file_of_unknown_kit():
    with pytest.raises(NodeCapError, match="no Magic tech file for kit 'nokit'"):
        node_caps.tech_file("nokit")


def test_nominal_variant_is_read(tmp_path):
    tech = tmp_path / "small.tech"
    tech.write_text("\n".join([
        "tech", " format 35", "end", "extract", " style ngspice variants (),(hrhc)",
        " variants *", " units microns",
        " variants (hrhc)", " defaultareacap allm2 metal2 99", " defaultperimeter allm2 metal2 99",
        " variants ()", " defaultareacap allm2 metal2 10  # nominal",
        " defaultperimeter allm2 metal2 20", "end", ""]))
    assert node_caps.substrate_caps(tech, ("metal2",)) == {"metal2": (10.0, 20.0)}
    assert node_caps.per_um(tech, {"metal2": 0.5}) == {"metal2": pytest.approx(0.045)}
    with pytest.raises(NodeCapError, match="metal3"):
        node_caps.substrate_caps(tech, ("metal2", "metal3"))


def test_hand_estimate_sums_layers():
    per_um = {"metal2": 0.08, "metal3": 0.09}
    assert node_caps.hand_estimate({"metal2": 10, "metal3": 1}, per_um) == pytest.approx(0.89)
    with pytest.raises(NodeCapError, match="metal5"):
        node_caps.hand_estimate({"metal5": 1}, per_um)


def test_array_lengths_by_layer():
    parts = node_caps.array_lengths(LENGTHS)["P_2_3"]
    print(f"P_2_3 drawn: {parts}")
    assert set(parts) == {"ring", "couple", "out_strip"}
    layers = node_caps.layer_lengths(parts)
    assert layers == {"metal3": parts["ring"], "metal4": parts["couple"],
                      "metal2": parts["out_strip"]}


def test_drawn_wire_matches_the_estimate(kit_tech):
    # Magic extraction of the node's wires drawn alone (wire_node.tcl), so only the substrate
    # capacitance that the estimate models is in it; the ends and via overlaps add about 2 %
    _, summary = node_caps.measure(case("wire_node"))
    per_um = node_caps.per_um(kit_tech)
    estimate = node_caps.hand_estimate({"metal2": 3.84, "metal3": 9.795, "metal4": 16.745}, per_um)
    ratio = summary.loads[0].total / estimate
    print(f"per um (fF): {per_um}, drawn wire {summary.loads[0].total:.3f} fF, "
          f"estimate {estimate:.3f} fF, ratio {ratio:.3f}")
    assert 0.9 < ratio < 1.1


def test_array_node_against_the_estimate(kit_tech):
    # The array's node also carries its cells' terminal wiring (about 3.2 fF in a bare
    # ccro_node) and coupling to neighbouring wires, so it holds about 4.5 times its routing
    # estimate; the band still catches a factor of 2 either way
    _, summary = node_caps.measure(case("ccro_p_2_3"), nodes=r"^P_2_3$")
    estimate = node_caps.routing_estimates(LENGTHS, kit_tech)["P_2_3"]
    load = summary.loads[0]
    ratio = load.total / estimate
    print(f"P_2_3 extracted {load.total:.3f} fF (supply {load.supply:.3f}, other {load.other:.3f}), "
          f"estimate {estimate:.3f} fF, ratio {ratio:.2f}")
    assert load.total == pytest.approx(10.862, abs=1e-3)
    assert 3.0 < ratio < 6.0
