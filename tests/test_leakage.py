# Leakage bench

import re

import pytest

from urban_lattice.benches import leakage
from urban_lattice.benches.leakage import BAND, RAIL_MV, LeakageError
from urban_lattice.benches.modes import array_net, array_nodes
from urban_lattice.design import DESIGN, Design

GOOD = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
varray_mean         =  -1.210146e-08 from=  4.000000e-09 to=  8.000000e-09
node_rail_mv_max = 1.287800e-03
idd_disabled_ua = 1.210146e-02
"""

# Hand-given currents in nA, one per part
CURRENTS = {"main_p": 0.4, "main_n": 0.002, "couple_p": 0.35, "couple_n": 0.002,
            "couple_p_stack": 0.005, "couple_n_stack": 0.002, "buffer_n": 0.002}


def replaced(text, name, value):
    return re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)


def deck_lines(design=DESIGN):
    return leakage.deck_text(design).splitlines()


# Deck


def test_deck_opens_with_its_title():
    print("checking the title line")
    assert deck_lines()[0].startswith("* CCRO 5x7 leakage bench")


def test_deck_has_no_trip_point_gate():
    print("checking that no ccro_inv_main is placed")
    assert not [line for line in deck_lines() if line.split()[-1:] == ["ccro_inv_main"]]
    assert "ccro_inv_main" not in leakage.deck_text()


def test_deck_holds_enable_low_and_feeds_the_array_alone():
    lines = deck_lines()
    print("checking EN, the supply source and the array instance")
    assert "VEN EN 0 0" in lines
    assert "VARRAY VARRAY 0 {supply}" in lines
    sources = [line for line in lines if line[:1].upper() == "V"]
    assert len(sources) == 2
    array = [line for line in lines if line.startswith("XARRAY ")]
    assert len(array) == 1
    words = array[0].split()
    assert words[-4:] == ["EN", "VARRAY", "0", "ccro"]


@pytest.mark.parametrize("design", [DESIGN, Design(stages=3, rings=4)])
def test_deck_hangs_one_sampler_gate_on_every_port(design):
    loads = [line.split() for line in deck_lines(design) if line.startswith("XL_")]
    print(f"checking {len(loads)} sampler gates on a {design.stages}x{design.rings} array")
    gates = [words[2] for words in loads]
    assert sorted(gates) == sorted(array_net(node) for node in array_nodes(design))
    for words in loads:
        assert (words[1], words[3], words[4]) == ("0", "0", "0")
        assert words[5] == design.sampler_n.model


def test_deck_checks_every_node_against_its_stopped_rail():
    text = leakage.deck_text()
    print("checking the rail expressions and the gated current")
    for node in array_nodes(DESIGN):
        assert leakage.rail_expression(DESIGN, node) in text
    assert f"if node_rail_mv_max le {RAIL_MV:g}\n  print idd_disabled_ua\nelse" in text
    assert " uic" not in text


def test_stopped_pattern_follows_the_enable_stage():
    print("checking each ring's stopped levels")
    for ring in range(DESIGN.rings):
        levels = [leakage.stopped_high(DESIGN, (DESIGN.enable_stage(ring) + step) % DESIGN.stages,
                                       ring)
                  for step in range(DESIGN.stages)]
        assert levels == [True, False, True, False, True]


# Estimate


def test_off_counts_of_the_array():
    counts = leakage.off_counts(DESIGN)
    print(f"counts {counts}")
    assert counts == {"main_p": 28, "main_n": 21, "couple_p": 0, "couple_n": 7,
                      "couple_p_stack": 14, "couple_n_stack": 14, "buffer_n": 1}

    # Every node has one coupling gate
    assert sum(counts[part] for part in ("couple_p", "couple_n", "couple_p_stack",
                                         "couple_n_stack")) == DESIGN.nodes


def test_estimate_sums_count_times_current():
    counts = leakage.off_counts(DESIGN)
    shares, total = leakage.estimate(counts, CURRENTS)
    print(f"estimate {total} nA")
    assert shares["main_p"] == pytest.approx(28 * 0.4)
    assert shares["couple_p"] == 0
    assert total == pytest.approx(28 * 0.4 + 21 * 0.002 + 7 * 0.002 + 14 * 0.005
                                  + 14 * 0.002 + 0.002)


def test_estimate_refuses_a_missing_current():
    currents = dict(CURRENTS)
    del currents["main_p"]
    with pytest.raises(LeakageError, match="main_p"):
        leakage.estimate(leakage.off_counts(DESIGN), currents)


@pytest.mark.parametrize("ratio", [BAND[0], 1.0, BAND[1]])
def test_ratio_inside_the_band_passes(ratio):
    print(f"ratio {ratio}")
    assert leakage.ratio_of(10.0 * ratio, 10.0) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [BAND[0] * 0.999, BAND[1] * 1.001, 0.5, 2.0])
def test_ratio_past_a_band_edge_fails(ratio):
    print(f"ratio {ratio}")
    with pytest.raises(LeakageError, match="outside"):
        leakage.ratio_of(10.0 * ratio, 10.0)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_estimate_off_by_a_factor_of_two_fails(factor):
    counts = leakage.off_counts(DESIGN)
    _, total = leakage.estimate(counts, CURRENTS)
    doubled = {part: value * factor for part, value in CURRENTS.items()}
    _, wrong = leakage.estimate(counts, doubled)
    print(f"bench {total} nA against an estimate of {wrong} nA")
    with pytest.raises(LeakageError, match="outside"):
        leakage.ratio_of(total, wrong)


@pytest.mark.parametrize("bench, estimate", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0),
                                             (float("nan"), 1.0)])
def test_ratio_refuses_non_positive_currents(bench, estimate):
    with pytest.raises(LeakageError):
        leakage.ratio_of(bench, estimate)


# Output


def test_bench_figures_reads_current_and_rail():
    current, rail = leakage.bench_figures(GOOD)
    print(f"read {current} uA, {rail} mV")
    assert current == pytest.approx(0.01210146)
    assert rail == pytest.approx(1.2878e-3)


@pytest.mark.parametrize("name", ["node_rail_mv_max", "idd_disabled_ua"])
def test_bench_figures_refuses_a_missing_figure(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name))
    with pytest.raises(LeakageError, match=f"no value for {name}"):
        leakage.bench_figures(text)


@pytest.mark.parametrize("value", ["1.2e-0x", "nan", "inf", "", "1.0 2.0", "--3"])
def test_bench_figures_refuses_a_garbled_value(value):
    with pytest.raises(LeakageError, match="idd_disabled_ua"):
        leakage.bench_figures(replaced(GOOD, "idd_disabled_ua", value))


def test_bench_figures_refuses_a_repeated_figure():
    with pytest.raises(LeakageError, match="2 times"):
        leakage.bench_figures(GOOD + "idd_disabled_ua = 1.0e-02\n")


@pytest.mark.parametrize("value", ["0", "-1.2e-02"])
def test_bench_figures_refuses_a_current_into_the_supply(value):
    with pytest.raises(LeakageError, match="not a current drawn"):
        leakage.bench_figures(replaced(GOOD, "idd_disabled_ua", value))


def test_bench_figures_refuses_empty_output():
    with pytest.raises(LeakageError, match="no value"):
        leakage.bench_figures("")


# Rail check


def test_rail_check_passes_at_the_limit():
    leakage.check_rails(RAIL_MV)


@pytest.mark.parametrize("value", [RAIL_MV * 1.001, float("nan")])
def test_rail_check_just_fails(value):
    print(f"rail distance {value} mV")
    with pytest.raises(LeakageError, match="has not stopped"):
        leakage.check_rails(value)


def test_rail_failure_outranks_the_missing_current():
    # The deck withholds the current when its own rail check fails
    text = replaced(GOOD, "node_rail_mv_max", f"{RAIL_MV * 1.001:g}")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("idd_"))
    with pytest.raises(LeakageError, match="has not stopped"):
        leakage.bench_figures(text)
