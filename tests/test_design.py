# Design table limits

import math

import pytest

from urban_lattice.design import DESIGN, MIN_LENGTH, MIN_WIDTH, Design, Device, DesignError

DEVICES = ("main_n", "main_p", "couple_n", "couple_p", "buffer_n", "buffer_p", "sampler_n")
KINDS = {"main_n": "nfet", "main_p": "pfet", "couple_n": "nfet", "couple_p": "pfet",
         "buffer_n": "nfet", "buffer_p": "pfet", "sampler_n": "nfet"}


KEEP = object()


def resized(name, w=KEEP, l=KEEP):
    """One device of the default table with its width or length changed."""
    device = getattr(DESIGN, name)
    return {name: Device(device.kind, device.w if w is KEEP else w, device.l if l is KEEP else l)}


def test_default_table_builds():
    design = Design()
    assert design == DESIGN
    assert (design.stages, design.rings, design.nodes, design.phases) == (5, 7, 35, 70)


# Stagger

@pytest.mark.parametrize("stagger", [0, 5, 10, -5])
def test_stagger_multiple_of_stages_refused(stagger):
    with pytest.raises(DesignError, match=f"stagger {stagger} is a multiple of 5"):
        Design(stagger=stagger)


@pytest.mark.parametrize("stagger", [1, 4, 6, 9, 11])
def test_stagger_off_multiple_accepted(stagger):
    assert Design(stagger=stagger).stagger == stagger


def test_stagger_checked_against_own_stages():
    with pytest.raises(DesignError, match="stagger 7 is a multiple of 7"):
        Design(stages=7, stagger=7)
    assert Design(stages=7, stagger=5).stagger == 5


# Kit

def test_unknown_kit_refused():
    with pytest.raises(DesignError, match=r"kit 'nokit' is not supported; the generators know sky130"):
        Design(kit="nokit")


# Minimum device

@pytest.mark.parametrize("name", DEVICES)
def test_width_below_minimum_refused(name):
    with pytest.raises(DesignError, match=f"{name} .* is below the minimum device"):
        Design(**resized(name, w=MIN_WIDTH - 0.005))


@pytest.mark.parametrize("name", DEVICES)
def test_length_below_minimum_refused(name):
    with pytest.raises(DesignError, match=f"{name} .* is below the minimum device"):
        Design(**resized(name, l=MIN_LENGTH - 0.005))


@pytest.mark.parametrize("name", ["main_n", "main_p", "buffer_n", "buffer_p", "sampler_n"])
def test_minimum_device_accepted_outside_coupling(name):
    design = Design(**resized(name, w=MIN_WIDTH, l=MIN_LENGTH))
    assert (getattr(design, name).w, getattr(design, name).l) == (MIN_WIDTH, MIN_LENGTH)


# Coupling devices

# A single signal device a side needs the long channel of the first cells
LONG = {"couple_n": Device("nfet", 0.52, 0.50), "couple_p": Device("pfet", 2.31, 0.50),
        "couple_signals": 1}


def long_with(name, w, l):
    return {**LONG, name: Device(LONG[name].kind, w, l)}


@pytest.mark.parametrize("name", ["couple_n", "couple_p"])
def test_single_coupling_device_at_main_length_refused(name):
    with pytest.raises(DesignError, match=f"{name} channel 0.15 um must be longer"):
        Design(**long_with(name, MIN_WIDTH, MIN_LENGTH))


@pytest.mark.parametrize("name", ["couple_n", "couple_p"])
def test_single_coupling_device_just_longer_accepted(name):
    length = DESIGN.main_n.l + 0.005
    design = Design(**long_with(name, MIN_WIDTH, length))
    assert getattr(design, name).l == length


def test_single_coupling_device_shorter_than_main_pfet_refused():
    with pytest.raises(DesignError):
        Design(main_p=Device("pfet", 2.0, 0.6), **LONG)


@pytest.mark.parametrize("signals", [2, 3])
@pytest.mark.parametrize("name", ["couple_n", "couple_p"])
def test_stacked_coupling_at_minimum_accepted(name, signals):
    design = Design(**resized(name, w=MIN_WIDTH, l=MIN_LENGTH), couple_signals=signals)
    assert getattr(design, name).l == MIN_LENGTH


@pytest.mark.parametrize("signals", [0, 4, 2.0, True, "2", None])
def test_signal_count_outside_one_to_three_refused(signals):
    with pytest.raises(DesignError, match="couple_signals"):
        Design(couple_signals=signals)


def test_design_table_holds_the_chosen_stack():
    print(f"coupling gate: {DESIGN.couple_signals} signal devices a side, "
          f"{DESIGN.couple_n.w}/{DESIGN.couple_n.l} and {DESIGN.couple_p.w}/{DESIGN.couple_p.l}")
    assert DESIGN.couple_signals == 2
    assert DESIGN.couple_n.l == DESIGN.couple_p.l == MIN_LENGTH


# Garbled values

@pytest.mark.parametrize("name", DEVICES)
def test_string_width_refused(name):
    with pytest.raises(DesignError, match=f"{name}.w must be a number"):
        Design(**resized(name, w="1.3"))


@pytest.mark.parametrize("name", DEVICES)
def test_negative_size_refused(name):
    with pytest.raises(DesignError, match=name):
        Design(**resized(name, w=-getattr(DESIGN, name).w))
    with pytest.raises(DesignError, match=name):
        Design(**resized(name, l=-getattr(DESIGN, name).l))


@pytest.mark.parametrize("name", DEVICES)
def test_missing_size_refused(name):
    with pytest.raises(DesignError, match=f"{name}.l must be a number"):
        Design(**resized(name, l=None))


@pytest.mark.parametrize("name", DEVICES)
def test_off_grid_size_refused(name):
    with pytest.raises(DesignError, match="off the 0.005 um grid"):
        Design(**resized(name, w=getattr(DESIGN, name).w + 0.001))


@pytest.mark.parametrize("name", DEVICES)
def test_wrong_device_kind_refused(name):
    other = "pfet" if KINDS[name] == "nfet" else "nfet"
    device = getattr(DESIGN, name)
    with pytest.raises(DesignError, match=f"{name} must be an {KINDS[name]}, not {other}"):
        Design(**{name: Device(other, device.w, device.l)})


def test_device_that_is_no_device_refused():
    with pytest.raises(DesignError, match="main_n must be a Device"):
        Design(main_n=(1.3, 0.15))


@pytest.mark.parametrize("stages", [4, 6, 2, 1])
def test_even_or_short_stages_refused(stages):
    with pytest.raises(DesignError, match="stages must be odd and at least 3"):
        Design(stages=stages)


@pytest.mark.parametrize("stages", [3, 7])
def test_odd_stages_accepted(stages):
    assert Design(stages=stages).stages == stages


@pytest.mark.parametrize("rings", [1, 0, -7])
def test_rings_below_two_refused(rings):
    with pytest.raises(DesignError, match="rings must be at least 2"):
        Design(rings=rings)


def test_two_rings_accepted():
    assert Design(rings=2).rings == 2


@pytest.mark.parametrize("name, value", [("stages", 5.0), ("rings", "7"), ("stagger", True)])
def test_shape_that_is_no_whole_number_refused(name, value):
    with pytest.raises(DesignError, match=f"{name} must be a whole number"):
        Design(**{name: value})


@pytest.mark.parametrize("vdd", [0.95, 2.05])
def test_supply_out_of_range_refused(vdd):
    with pytest.raises(DesignError, match="outside the 1.8 V devices' range"):
        Design(vdd=vdd)


@pytest.mark.parametrize("vdd", [1.0, 2.0])
def test_supply_at_range_edge_accepted(vdd):
    assert Design(vdd=vdd).vdd == vdd


def test_nan_width_refused():
    with pytest.raises(DesignError):
        Design(main_n=Device("nfet", math.nan, 0.15))


def test_infinite_width_refused():
    with pytest.raises(DesignError):
        Design(main_n=Device("nfet", math.inf, 0.15))


def test_string_supply_refused():
    with pytest.raises(DesignError):
        Design(vdd="1.8")


@pytest.mark.parametrize("ratio", [-6.0, "six"])
def test_garbled_ratio_target_refused(ratio):
    with pytest.raises(DesignError):
        Design(ratio_target=ratio)


# Enable stage placement

def test_enable_stage_follows_stagger():
    assert [Design(stagger=2).enable_stage(ring) for ring in range(7)] == [0, 2, 4, 1, 3, 0, 2]


@pytest.mark.parametrize("ring", [-1, 7])
def test_enable_stage_outside_rings_refused(ring):
    with pytest.raises(DesignError, match=f"ring {ring} is outside 0 to 6"):
        DESIGN.enable_stage(ring)
