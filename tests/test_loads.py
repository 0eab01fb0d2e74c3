# Node load check of extracted netlists

import subprocess
import sys
from pathlib import Path

import pytest

from urban_lattice.checks import loads
from urban_lattice.checks.loads import LoadError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loads"
LENGTHS = ROOT / "doc" / "runs" / "array_lengths.txt"

# Limits the fixtures are drawn around, so that the check's own constants can move
LIMITS = ["--grid", "2x2", "--spread-limit", "0.17", "--coupling-limit", "0.5"]


def case(name):
    return str(CASES / f"{name}.spice")


def totals(cell):
    return {load.node: round(load.total, 6) for load in cell.loads}


def run(capsys, array, ref=None, *extra):
    argv = ["--array", case(array), "--ref", case(ref or array), *LIMITS, *extra]
    code = loads.main(argv)
    out, err = capsys.readouterr()
    print(f"{array} / {ref or array}: exit {code}, {out.strip().splitlines()[-1] if out else ''}")
    for line in err.strip().splitlines():
        print(f"  {line}")
    return code, out, err


@pytest.fixture(scope="module")
def kit_tech():
    # A missing kit must fail these tests, never skip them
    return loads.tech_file()


# Values


@pytest.mark.parametrize("text, farad", [
    ("1.73973e-16", 1.73973e-16), ("2", 2.0), (".5", 0.5), ("-3e-18", -3e-18),
    ("0.5f", 0.5e-15), ("2.1fF", 2.1e-15), ("3p", 3e-12), ("4n", 4e-9), ("5u", 5e-6),
    ("6m", 6e-3), ("7k", 7e3), ("8meg", 8e6), ("8MEG", 8e6), ("9g", 9e9), ("1t", 1e12),
])
def test_values_with_spice_suffixes(text, farad):
    assert loads.spice_value(text) == pytest.approx(farad, rel=1e-12)


@pytest.mark.parametrize("text", ["1.0q", "abc", "1e", "", "1f2"])
def test_bad_values_are_refused(text):
    with pytest.raises(ValueError):
        loads.spice_value(text)


# Loads


@pytest.mark.parametrize("name, least, most", [("ascending", "P_0_0", "P_1_1"),
                                               ("descending", "P_1_1", "P_0_0")])
def test_picks_follow_values_not_order(name, least, most):
    report = loads.check(case(name), case(name), stages=2, rings=2)
    array = report.array
    print(f"{name}: {totals(array)}, strongest {array.strongest.node}")
    assert (array.least.node, array.least.total) == (least, pytest.approx(1.0))
    assert (array.most.node, array.most.total) == (most, pytest.approx(1.15))
    assert (array.strongest.node, array.strongest.coupling) == (least, pytest.approx(0.3))
    assert array.spread == pytest.approx(0.15)
    assert report.ref.mean == pytest.approx(1.075)
    assert report.passed


def test_coupling_and_rest_split():
    array = loads.measure(case("ascending"), "ccro", loads.ARRAY_NODES)
    split = {load.node: (round(load.coupling, 6), round(load.rest, 6)) for load in array.loads}
    print(f"coupling, rest: {split}")
    assert split == {"P_0_0": (0.3, 0.7), "P_0_1": (0.2, 0.85), "P_1_0": (0.1, 1.0),
                     "P_1_1": (0.0, 1.15)}


def test_pieces_sum_into_their_net():
    cell = loads.measure(case("pieces"), "pieces")
    by_node = {load.node: load for load in cell.loads}
    print(f"pieces: {totals(cell)}")
    assert [load.node for load in cell.loads] == ["P_0", "P_1"]

    # Check the same-net 5 fF capacitor counts zero
    assert by_node["P_0"].total == pytest.approx(0.9)
    assert (by_node["P_0"].supply, by_node["P_0"].coupling) == (pytest.approx(0.7),
                                                                pytest.approx(0.2))

    # Check continuation lines, the FLOATING mark and the split
    assert by_node["P_1"].total == pytest.approx(1.2)
    assert (by_node["P_1"].supply, by_node["P_1"].coupling, by_node["P_1"].other) == (
        pytest.approx(0.9), pytest.approx(0.2), pytest.approx(0.1))


def test_continued_port_list():
    subckt = loads.read_subckts(case("pieces"))["pieces"]
    assert subckt.ports == ["P_0", "P_1", "VDD", "VSS"]


def test_nodes_sort_by_number():
    names = ("P_2_10", "P_2_9", "P_10_0")
    subckt = loads.Subckt("s", list(names), [(1, name, "VSS", 1e-15) for name in names])
    assert [load.node for load in loads.node_loads(subckt)] == ["P_2_9", "P_2_10", "P_10_0"]


# Limits


def test_spread_just_within(capsys):
    code, out, _ = run(capsys, "spread_within")
    assert code == 0
    assert "array spread 0.169 fF (least P_0_0 1.000, most P_0_1 1.169), limit 0.17 fF: pass" in out
    assert out.rstrip().endswith("load check: PASS")


def test_spread_just_past(capsys):
    code, out, err = run(capsys, "spread_past")
    assert code == 1
    assert "array spread 0.171 fF (least P_0_0 1.000, most P_0_1 1.171), limit 0.17 fF: FAIL" in out
    assert "load check: array spread 0.171 fF is above 0.17 fF" in err
    assert out.rstrip().endswith("load check: FAIL (1 problem)")


def test_coupling_just_within(capsys):
    code, out, _ = run(capsys, "coupling_within")
    assert code == 0
    assert "array largest coupling 0.499 fF at P_0_0, limit 0.5 fF: pass" in out
    assert "reference largest coupling 0.100 fF at P_0, limit 0.5 fF: pass" in out


@pytest.mark.parametrize("name, problem", [
    ("coupling_past", "array coupling 0.501 fF at P_0_0 is above 0.5 fF"),
    ("coupling_past_ref", "reference coupling 0.501 fF at P_0 is above 0.5 fF"),
])
def test_coupling_just_past(capsys, name, problem):
    code, out, err = run(capsys, name)
    assert code == 1
    assert f"load check: {problem}" in err
    assert out.rstrip().endswith("load check: FAIL (1 problem)")


@pytest.mark.parametrize("name, line, code", [
    ("ref_below", "reference mean 0.999 fF, array range [1.000, 1.169] fF: FAIL (below)", 1),
    ("ref_above", "reference mean 1.170 fF, array range [1.000, 1.169] fF: FAIL (above)", 1),
    ("spread_within", "reference mean 1.075 fF, array range [1.000, 1.169] fF: pass (inside)", 0),
])
def test_reference_mean_against_array_range(capsys, name, line, code):
    result, out, _ = run(capsys, name)
    assert result == code
    assert line in out


def test_reference_mean_on_a_bound_is_inside():
    array = loads.CellLoads("ccro", "a", [loads.Load("P_0_0", supply=1.0),
                                          loads.Load("P_0_1", supply=1.1)])
    for mean in (1.0, 1.1):
        ref = loads.CellLoads("ccro_ref", "r", [loads.Load("P_0", supply=mean)])
        report = loads.judge(array, ref)
        print(f"reference mean {mean}: {report.lines[-1]}")
        assert report.lines[-1].endswith("pass (inside)")


def test_defaults_are_the_module_limits():
    args = loads.parser().parse_args(["--array", "a", "--ref", "r"])
    assert (args.spread_limit, args.coupling_limit) == (loads.SPREAD_LIMIT_FF,
                                                        loads.COUPLING_LIMIT_FF)
    assert args.grid == (5, 7)


def test_report_file_names_command_and_every_node(capsys, tmp_path):
    out_file = tmp_path / "loads.txt"
    code, out, _ = run(capsys, "descending", None, "--out", str(out_file))
    text = out_file.read_text()
    print(text)
    assert code == 0
    first = text.splitlines()[0]
    assert first.startswith("# written by python -m urban_lattice.checks.loads --array "
                            "tests/cases/loads/descending.spice --ref "
                            "tests/cases/loads/descending.spice --grid 2x2 ")
    assert str(ROOT) not in text and " /" not in first
    for row in ("ccro P_0_0 1.150 0.000 1.150", "ccro P_1_1 1.000 0.300 0.700",
                "ccro_ref P_0 1.050 0.100 0.950", "ccro_ref P_1 1.100 0.100 1.000"):
        assert row in text
    assert sum(line.startswith(("ccro ", "ccro_ref ")) for line in text.splitlines()) == 6
    assert out in text


# Failures


@pytest.mark.parametrize("array, ref, message", [
    ("missing_node", "spread_within", "no capacitor on node P_1_1 of ccro"),
    ("absent_node", "spread_within", "ccro in {} lacks node P_1_0"),
    ("spread_within", "absent_node", "ccro_ref in {} lacks node P_1"),
    ("garbled_fields", "spread_within", "garbled_fields.spice:5: capacitor needs 4 fields"),
    ("garbled_value", "spread_within", "garbled_value.spice:5: capacitor C2: unparsable value "
                                       "'1.0q'"),
    ("absent", "spread_within", "no netlist at"),
    ("spread_within", "absent", "no netlist at"),
    ("pieces", "spread_within", "no subckt 'ccro', the netlist holds pieces, other"),
    ("spread_within", "pieces", "no subckt 'ccro_ref', the netlist holds pieces, other"),
])
def test_inputs_that_cannot_be_checked_fail(capsys, array, ref, message):
    code, out, err = run(capsys, array, ref)
    assert code == 1
    assert message.format(case("absent_node")) in err
    assert out == ""


def test_extra_node_fails(capsys):
    code, _, err = run(capsys, "spread_within", None, "--grid", "1x2")
    assert code == 1
    assert "has nodes P_1_0, P_1_1 outside the 2 expected" in err


def test_module_runs_from_the_command_line():
    process = subprocess.run([sys.executable, "-m", "urban_lattice.checks.loads",
                              "--array", case("spread_past"), "--ref", case("spread_past"),
                              *LIMITS], capture_output=True, text=True, cwd=ROOT)
    print(process.stderr.strip())
    assert process.returncode == 1
    assert "# ccro: 4 nodes, mean" in process.stdout
    assert "load check: FAIL (1 problem)" in process.stdout


# Hand estimates


def test_tech_file_of_unknown_kit():
    with pytest.raises(LoadError, match="no Magic tech file for kit 'nokit'"):
        loads.tech_file("nokit")


def test_nominal_variant_is_read(tmp_path):
    tech = tmp_path / "small.tech"
    tech.write_text("\n".join([
        "tech", " format 35", "end", "extract", " style ngspice variants (),(hrhc)",
        " variants *", " units microns",
        " variants (hrhc)", " defaultareacap allm2 metal2 99", " defaultperimeter allm2 metal2 99",
        " defaultsidewall allm2 metal2 99 0.9",
        " variants ()", " defaultareacap allm2 metal2 10  # nominal",
        " defaultperimeter allm2 metal2 20", " defaultsidewall allm2 metal2 60",
        " defaultsidewall allm3 metal3 70 0.5", "end", ""]))
    assert loads.substrate_caps(tech, ("metal2",)) == {"metal2": (10.0, 20.0)}
    assert loads.per_um(tech, {"metal2": 0.5}) == {"metal2": pytest.approx(0.045)}
    assert loads.sidewall(tech, "metal2") == (60.0, 0.0)
    assert loads.coupling_per_um(0.2, "metal3", tech) == pytest.approx(0.1)
    with pytest.raises(LoadError, match="metal3"):
        loads.substrate_caps(tech, ("metal2", "metal3"))
    with pytest.raises(LoadError, match="no nominal defaultsidewall for metal4"):
        loads.sidewall(tech, "metal4")


def test_kit_sidewall_of_metal3(kit_tech):
    cap, offset = loads.sidewall(kit_tech, "metal3")
    print(f"metal3 sidewall {cap} aF/um, offset {offset} um")
    assert (cap, offset) == (74.0, 0.40)


def test_facing_wires_match_the_coupling_estimate(kit_tech):
    # Magic extraction of two 10 um metal 3 tracks 0.30 um apart (wire_pair.tcl)
    cell = loads.measure(case("wire_pair"), "wire_pair")
    extracted = cell.loads[0].coupling
    estimate = 10.0 * loads.coupling_per_um(0.30, "metal3", kit_tech)
    ratio = extracted / estimate
    print(f"P_0 coupling extracted {extracted:.4f} fF, estimate {estimate:.4f} fF, "
          f"ratio {ratio:.3f}")
    assert 0.7 < ratio < 1.4


def test_shield_removes_the_coupling():
    bare = loads.measure(case("wire_pair"), "wire_pair").loads[0]
    shielded = loads.measure(case("wire_pair_shielded"), "wire_pair_shielded").loads[0]
    print(f"P_0 coupling bare {bare.coupling:.4f} fF, shielded {shielded.coupling:.4f} fF, "
          f"shielded supply {shielded.supply:.4f} fF")
    assert bare.coupling > 0.5
    assert shielded.coupling <= 0.05 * bare.coupling
    assert shielded.supply > bare.supply


def test_hand_estimate_sums_layers():
    per_um = {"metal2": 0.08, "metal3": 0.09}
    assert loads.hand_estimate({"metal2": 10, "metal3": 1}, per_um) == pytest.approx(0.89)
    with pytest.raises(LoadError, match="metal5"):
        loads.hand_estimate({"metal5": 1}, per_um)


def test_array_lengths_by_layer():
    parts = loads.array_lengths(LENGTHS)["P_2_3"]
    print(f"P_2_3 drawn: {parts}")
    assert set(parts) == {"ring", "couple", "out_strip"}
    layers = loads.layer_lengths(parts)
    assert layers == {"metal3": parts["ring"], "metal4": parts["couple"],
                      "metal2": parts["out_strip"]}


def test_drawn_wire_matches_the_estimate(kit_tech):
    # Magic extraction of the node's wires drawn alone (wire_node.tcl), so only the substrate
    # capacitance that the estimate models is in it; the ends and via overlaps add about 2 %
    cell = loads.measure(case("wire_node"))
    per_um = loads.per_um(kit_tech)
    estimate = loads.hand_estimate({"metal2": 3.84, "metal3": 9.795, "metal4": 16.745}, per_um)
    ratio = cell.loads[0].total / estimate
    print(f"per um (fF): {per_um}, drawn wire {cell.loads[0].total:.3f} fF, "
          f"estimate {estimate:.3f} fF, ratio {ratio:.3f}")
    assert 0.9 < ratio < 1.1


def test_array_node_against_the_estimate(kit_tech):
    # The array's node also carries its cells' terminal wiring (about 3.2 fF in a bare
    # ccro_node) and coupling to neighbouring wires, so it holds about 4.5 times its routing
    # estimate; the band still catches a factor of 2 either way
    cell = loads.measure(case("ccro_p_2_3"), nodes=r"^P_2_3$")
    estimate = loads.routing_estimates(LENGTHS, kit_tech)["P_2_3"]
    load = cell.loads[0]
    ratio = load.total / estimate
    print(f"P_2_3 extracted {load.total:.3f} fF (supply {load.supply:.3f}, other {load.other:.3f}), "
          f"estimate {estimate:.3f} fF, ratio {ratio:.2f}")
    assert load.total == pytest.approx(10.862, abs=1e-3)
    assert 3.0 < ratio < 6.0


def test_lengths_add_an_estimate_column(capsys):
    code, out, _ = run(capsys, "ascending", None, "--lengths", str(LENGTHS))
    assert code == 0
    assert out.splitlines()[0].endswith(" routing_estimate_ff")
    assert "ccro_ref P_0 1.050 0.100 0.950 -" in out
