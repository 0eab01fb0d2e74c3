# Node-load study

from pathlib import Path

import pytest

from urban_lattice.benches import load_study
from urban_lattice.benches.load_study import Figures, LoadError
from urban_lattice.design import DESIGN

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "load_study"
SMALL = DESIGN.with_(stages=3, rings=2)

# Node totals and ring-to-ring parts of small.spice in fF
TOTALS = {"P_0_0": 1.95, "P_0_1": 1.35, "P_1_0": 0.6, "P_1_1": 0.75, "P_2_0": 1.2, "P_2_1": 0.95}
COUPLING = {"P_0_0": 0.75, "P_0_1": 0.45, "P_1_0": 0.6, "P_1_1": 0.45, "P_2_0": 0.2,
            "P_2_1": 0.35}


@pytest.fixture(scope="module")
def small():
    return load_study.read_netlist(CASES / "small.spice", design=SMALL)


def reread(netlist, capacitors, tmp_path):
    """Loads of a derived netlist, read back from its written text."""
    path = tmp_path / "derived.spice"
    path.write_text(load_study.netlist_text(netlist, capacitors, "derived"))
    derived = load_study.read_netlist(path, design=SMALL)
    assert derived.body == netlist.body
    return load_study.loads(derived.capacitors, derived.nodes)


def femto(found, part="total"):
    return {name: round(getattr(load, part) * 1e15, 6) for name, load in found.items()}


# Reading


def test_small_netlist_loads(small):
    found = load_study.loads(small.capacitors, small.nodes)
    print(f"small: totals {femto(found)}")
    assert femto(found) == pytest.approx(TOTALS)
    assert femto(found, "coupling") == pytest.approx(COUPLING)


@pytest.mark.parametrize("name, message", [("garbled", "garbled.spice:5: capacitor C2"),
                                           ("missing_node", "node P_2_1 missing"),
                                           ("bare_node", "no capacitor on node P_1_1")])
def test_bad_netlists_fail(name, message):
    with pytest.raises(LoadError, match=message) as error:
        load_study.read_netlist(CASES / f"{name}.spice", design=SMALL)
    print(f"{name}: {error.value}")


# Derived netlists


@pytest.mark.parametrize("fraction", [0.0, 0.3])
def test_moves_keep_every_total(small, fraction, tmp_path):
    moved = load_study.derive(small, fraction, equalize=False)
    found = reread(small, moved, tmp_path)
    worst = max(abs(found[name].total - TOTALS[name] * 1e-15) for name in found)
    print(f"fraction {fraction}: largest total change {worst:.2e} F")
    assert worst <= 1e-21
    assert femto(found, "coupling") == pytest.approx(
        {name: value * fraction for name, value in COUPLING.items()})


def test_top_up_equals_the_largest_total(small, tmp_path):
    found = reread(small, load_study.derive(small), tmp_path)
    print(f"topped up: {femto(found)}")
    assert all(abs(load.total - 1.95e-15) <= 1e-21 for load in found.values())
    assert load_study.spread_of(found) <= 1e-21


@pytest.mark.parametrize("group", ["spread", "single"])
def test_spread_case_has_its_spread(small, group, tmp_path):
    case = next(case for case in load_study.cases(small, spreads=(0.2e-15,), fractions=(),
                                                  single="P_1_1") if case.group == group)
    found = reread(small, load_study.case_capacitors(small, case), tmp_path)
    print(f"{case.name}: totals {femto(found)}")
    assert abs(load_study.spread_of(found) - 0.2e-15) <= 1e-21
    assert min(load.total for load in found.values()) == pytest.approx(1.95e-15, abs=1e-21)


def test_spread_pattern_follows_the_input(small):
    pattern = load_study.spread_pattern(small, 0.3e-15)
    print(f"pattern: {', '.join(f'{name} {value * 1e15:.3f}' for name, value in pattern.items())} fF")
    assert pattern["P_1_0"] == 0.0
    assert pattern["P_0_0"] == pytest.approx(0.3e-15, abs=1e-24)
    assert pattern["P_2_0"] == pytest.approx(0.3e-15 * 0.6 / 1.35, abs=1e-24)


def test_coupling_case_keeps_its_fraction(small, tmp_path):
    case = next(case for case in load_study.cases(small, spreads=(), fractions=(0.1,))
                if case.group == "coupling")
    found = reread(small, load_study.case_capacitors(small, case), tmp_path)
    print(f"{case.name}: coupling {femto(found, 'coupling')}")
    for name, load in found.items():
        assert abs(load.coupling - 0.1 * COUPLING[name] * 1e-15) <= 1e-21
        assert abs(load.total - 1.95e-15) <= 1e-21


def test_coupling_case_above_one_multiplies_the_coupling(small, tmp_path):
    case = next(case for case in load_study.cases(small, spreads=(), fractions=(2.0,))
                if case.group == "coupling")
    found = reread(small, load_study.case_capacitors(small, case), tmp_path)
    print(f"{case.name}: coupling {femto(found, 'coupling')}, totals {femto(found)}")
    # Twice the coupling stays between the nodes; every total is then topped up to the largest
    largest = max(TOTALS[name] + COUPLING[name] for name in TOTALS)
    for name, load in found.items():
        assert abs(load.coupling - 2.0 * COUPLING[name] * 1e-15) <= 1e-21
        assert abs(load.total - largest * 1e-15) <= 1e-21


def test_negative_coupling_fraction_fails(small):
    with pytest.raises(LoadError, match="below 0"):
        load_study.derive(small, -0.1)


# Limit rule


def figures(mode, step_dev, unique=70, read=None):
    return Figures(mode, 40, (mode,) * 5 if read is None else read, unique, step_dev)


BASE = {mode: figures(mode, 0.1) for mode in (3, 4, 5)}


@pytest.mark.parametrize("step_dev, unique, read, passes", [
    (0.2, 70, None, True), (0.2001, 70, None, False), (0.15, 68, None, False),
    (0.15, 70, (3, 3, 3, 2, 3), False)])
def test_verdict_bounds(step_dev, unique, read, passes):
    found = {**BASE, 3: figures(3, step_dev, unique, read)}
    passed, reason = load_study.verdict(found, BASE)
    print(f"step deviation {step_dev}, {unique} phases, read {read}: {passed} ({reason})")
    assert passed is passes


@pytest.mark.parametrize("order", [1, -1])
def test_limit_takes_the_largest_passing_value(order):
    steps = {0.05: 0.12, 0.1: 0.2, 0.2: 0.2001, 0.3: 0.15}
    tried = []
    for value, step_dev in sorted(steps.items())[::order]:
        found = {**BASE, 4: figures(4, step_dev)}
        tried.append((value, load_study.verdict(found, BASE)[0]))
    limit, clear = load_study.pick_limit(tried)
    print(f"tried {tried}: limit {limit}")
    assert (limit, clear) == (0.1, False)


def test_limit_of_all_passing_and_of_a_failing_least():
    assert load_study.pick_limit([(0.3, True), (0.1, True)]) == (0.3, True)
    assert load_study.pick_limit([(0.3, True), (0.1, False)]) == (0.0, False)


# Deck


def test_deck_seeds_and_settings(small):
    deck = load_study.deck_text(small, SMALL, 3, "small", "models.lib")
    print(deck.splitlines()[0])
    assert f"tran 1.23e-11 {40 * 1.77e-9:.6g} 0 1.23e-11" in deck
    assert ".options reltol=2e-3 klu" in deck
    assert "set num_threads=1" in deck
    assert "XARRAY P_0_0 P_0_1 P_1_0 P_1_1 P_2_0 P_2_1 EN VARRAY 0 ccro" in deck
    with pytest.raises(LoadError, match="no period guess for mode 1"):
        load_study.deck_text(small, SMALL, 1, "small", "models.lib")


def test_deck_at_the_cold_corner(small):
    # Process, temperature, supply and a run 1.6 times longer than at tt
    cold = load_study.CORNERS["sf_m40C_1v62"]
    design = SMALL.with_(vdd=cold.vdd)
    deck = load_study.deck_text(small, design, 2, "small", "models.lib", corner=cold)
    assert '.lib "models.lib" sf' in deck
    assert ".temp -40" in deck
    assert "VARRAY VARRAY 0 1.62" in deck
    assert f"tran 1.23e-11 {40 * 2.60e-9 * 1.6:.6g} 0 1.23e-11" in deck
    tt = load_study.deck_text(small, SMALL, 2, "small", "models.lib")
    assert '.lib "models.lib" tt' in tt and ".temp 27" in tt
    assert f"tran 1.23e-11 {40 * 2.60e-9:.6g} 0 1.23e-11" in tt


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        load_study.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "nokit"])
