# Strength-ratio bench

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from urban_lattice.benches import strength
from urban_lattice.benches.strength import TOLERANCE, StrengthError
from urban_lattice.design import DESIGN

GOOD = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
main_pulldown_ua = 3.2296554e+02
main_pullup_ua = 2.6771524e+02
couple_pulldown_ua = 5.3932800e+01
couple_pullup_ua = 4.4580400e+01
"""

FAKE_NETLISTS = {
    "ccro_inv_main": ".SUBCKT ccro_inv_main\n+ IN OUT VDD VSS\n.ENDS\n",
    "ccro_inv_couple": ".SUBCKT ccro_inv_couple\n+ IN OUT EN ENB VDD VSS\n.ENDS\n",
}


def replaced(text, name, value):
    return re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)


# Parser


def test_parse_reads_every_current():
    currents = strength.parse(GOOD)
    assert currents == {"main_pulldown_ua": 322.96554, "main_pullup_ua": 267.71524,
                        "couple_pulldown_ua": 53.9328, "couple_pullup_ua": 44.5804}


@pytest.mark.parametrize("name", strength.CURRENTS)
def test_parse_refuses_missing_value(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name))
    with pytest.raises(StrengthError, match=f"no value for {name}"):
        strength.parse(text)


@pytest.mark.parametrize("value", ["3.2e+0x", "nan", "inf", "", "1.0 2.0", "--3"])
def test_parse_refuses_garbled_value(value):
    with pytest.raises(StrengthError, match="main_pullup_ua"):
        strength.parse(replaced(GOOD, "main_pullup_ua", value))


@pytest.mark.parametrize("value", ["0.0", "0", "-1.2e+01", "-0.0"])
def test_parse_refuses_zero_or_negative_current(value):
    with pytest.raises(StrengthError, match="not a positive current"):
        strength.parse(replaced(GOOD, "couple_pulldown_ua", value))


def test_parse_refuses_value_printed_twice():
    with pytest.raises(StrengthError, match="2 times"):
        strength.parse(GOOD + "couple_pullup_ua = 4.0e+01\n")


def test_parse_accepts_small_positive_current():
    currents = strength.parse(replaced(GOOD, "couple_pullup_ua", "1e-06"))
    assert currents["couple_pullup_ua"] == 1e-6


# Ratio arithmetic


def test_ratios_use_their_own_direction():
    currents = {"main_pulldown_ua": 300.0, "main_pullup_ua": 200.0,
                "couple_pulldown_ua": 50.0, "couple_pullup_ua": 40.0}
    assert strength.ratios(currents) == pytest.approx({"ratio_pulldown": 6.0, "ratio_pullup": 5.0})

    # Swap the directions
    swapped = {"main_pulldown_ua": 200.0, "main_pullup_ua": 300.0,
               "couple_pulldown_ua": 40.0, "couple_pullup_ua": 50.0}
    assert strength.ratios(swapped) == pytest.approx({"ratio_pulldown": 5.0, "ratio_pullup": 6.0})


def test_ratios_are_main_over_couple():
    currents = {"main_pulldown_ua": 50.0, "main_pullup_ua": 40.0,
                "couple_pulldown_ua": 300.0, "couple_pullup_ua": 200.0}
    assert strength.ratios(currents) == pytest.approx({"ratio_pulldown": 1 / 6, "ratio_pullup": 0.2})


@pytest.mark.parametrize("value", [0.0, -5.0, float("nan"), None])
def test_ratios_refuse_bad_current(value):
    currents = {"main_pulldown_ua": 300.0, "main_pullup_ua": 200.0,
                "couple_pulldown_ua": value, "couple_pullup_ua": 40.0}
    with pytest.raises(StrengthError, match="couple_pulldown_ua"):
        strength.ratios(currents)


# Sizing rule


def sized(pulldown, pullup):
    return strength.ratio_misses({"ratio_pulldown": pulldown, "ratio_pullup": pullup}, 6.0)


def balanced_pair(factor):
    """Ratios either side of 6 whose quotient is factor, each well within the target."""
    return 6.0 / math.sqrt(factor), 6.0 * math.sqrt(factor)


# Factors above and below 1 put the pull-up ratio above and below the pull-down ratio
@pytest.mark.parametrize("factor", [1 + TOLERANCE - 1e-4, 1 - TOLERANCE + 1e-4])
def test_balance_just_inside(factor):
    assert sized(*balanced_pair(factor)) == []


@pytest.mark.parametrize("factor", [1 + TOLERANCE + 1e-4, 1 - TOLERANCE - 1e-4])
def test_balance_just_past(factor):
    misses = sized(*balanced_pair(factor))
    assert [miss.split(":")[0] for miss in misses] == ["pull-up ratio against the pull-down ratio"]


def test_balance_inside_but_pair_off_target():
    misses = sized(6.0 * 1.04, 6.0 * 1.04 * 1.04)
    assert len(misses) == 1 and misses[0].startswith("pull-up ratio against the target")


@pytest.mark.parametrize("factor", [1 + TOLERANCE - 1e-4, 1 - TOLERANCE + 1e-4])
def test_target_just_inside(factor):
    assert sized(6.0 * factor, 6.0 * factor) == []


@pytest.mark.parametrize("factor", [1 + TOLERANCE + 1e-4, 1 - TOLERANCE - 1e-4])
def test_target_just_past(factor):
    misses = sized(6.0 * factor, 6.0 * factor)
    assert [miss.split(":")[0] for miss in misses] == [
        "pull-down ratio against the target", "pull-up ratio against the target"]


def test_nan_ratio_misses():
    assert len(sized(float("nan"), 6.0)) == 2


# Deck and netlists


def fake_netlists(folder, **changes):
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in {**FAKE_NETLISTS, **changes}.items():
        (folder / f"{cell}.spice").write_text(text)
    return folder


def test_deck_holds_outputs_at_half_supply(tmp_path):
    files = strength.netlists(fake_netlists(tmp_path))
    text = strength.deck(files, "ss", 125, 1.62)
    for source in ("vmain_pd", "vmain_pu", "vcouple_pd", "vcouple_pu"):
        assert re.search(rf"^{source} \w+ 0 0.81$", text, flags=re.M)
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" in text
    assert ".temp 125" in text and "set num_threads=1" in text
    assert "xcouple_pd vdd couple_pd vdd 0 vdd 0 ccro_inv_couple" in text


def test_missing_netlist_fails(tmp_path):
    folder = fake_netlists(tmp_path)
    (folder / "ccro_inv_couple.spice").unlink()
    with pytest.raises(StrengthError, match="ccro_inv_couple.spice is missing"):
        strength.netlists(folder)


def test_netlist_with_other_ports_fails(tmp_path):
    folder = fake_netlists(tmp_path, ccro_inv_main=".SUBCKT ccro_inv_main\n+ OUT IN VDD VSS\n.ENDS\n")
    with pytest.raises(StrengthError, match="has ports OUT IN VDD VSS"):
        strength.netlists(folder)


def test_netlist_without_subckt_fails(tmp_path):
    folder = fake_netlists(tmp_path, ccro_inv_main="* empty\n")
    with pytest.raises(StrengthError, match="no .subckt ccro_inv_main"):
        strength.netlists(folder)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(StrengthError, match="corner 'tf'"):
        strength.run("tf", netlist_dir=fake_netlists(tmp_path))


# Runs with a stand-in ngspice


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A fake ngspice on PATH and a fake model library, so no model is loaded."""
    library = tmp_path / "pdk" / strength.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")

    def install(output, code=0):
        (tmp_path / "output.txt").write_text(output)
        script = bin_folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\nexit {code}\n")
        script.chmod(0o755)
        return fake_netlists(tmp_path / "netlists")

    return install


def test_failed_ngspice_run_fails(stand_in, tmp_path):
    netlist_dir = stand_in(GOOD, code=1)
    with pytest.raises(StrengthError, match="ngspice failed with exit code 1"):
        strength.run(netlist_dir=netlist_dir, folder=tmp_path / "run")


def test_ngspice_without_values_fails(stand_in, tmp_path):
    netlist_dir = stand_in("Error: unknown subckt: xmain_pd\n")
    with pytest.raises(StrengthError, match="no value for main_pulldown_ua"):
        strength.run(netlist_dir=netlist_dir, folder=tmp_path / "run")


def test_missing_pdk_root_fails(stand_in, tmp_path, monkeypatch):
    netlist_dir = stand_in(GOOD)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(StrengthError, match="PDK_ROOT is not set"):
        strength.run(netlist_dir=netlist_dir, folder=tmp_path / "run")


def test_command_writes_result_file(stand_in, tmp_path, capsys):
    netlist_dir = stand_in(GOOD)
    out = tmp_path / "strength_tt.txt"
    code = strength.main(["--netlists", str(netlist_dir), "--run-dir", str(tmp_path / "run"),
                          "--out", str(out)])
    assert code == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by urban_lattice.benches.strength: "
                               "python -m urban_lattice.benches.strength --netlists")
    assert "ratio_pulldown = 5.9883" in lines and "ratio_pullup = 6.0052" in lines
    assert "main_pulldown_ua = 322.966" in capsys.readouterr().out


def test_command_check_fails_off_target(stand_in, tmp_path, capsys):
    netlist_dir = stand_in(replaced(GOOD, "couple_pullup_ua", "4.0e+01"))
    code = strength.main(["--netlists", str(netlist_dir), "--run-dir", str(tmp_path / "run"),
                          "--check"])
    assert code == 1
    assert "pull-up ratio against the target: 6.6929" in capsys.readouterr().err


def test_command_missing_netlist_exits_nonzero(tmp_path, capsys):
    code = strength.main(["--netlists", str(tmp_path / "none"), "--run-dir", str(tmp_path / "run")])
    assert code == 1
    assert "ccro_inv_main.spice is missing" in capsys.readouterr().err


def test_command_supply_out_of_range_exits_nonzero(tmp_path, capsys):
    code = strength.main(["--vdd", "2.5", "--netlists", str(fake_netlists(tmp_path / "netlists")),
                          "--run-dir", str(tmp_path / "run")])
    assert code == 1
    assert "supply 2.5 V is outside" in capsys.readouterr().err


# Real bench on the generated netlists


@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    from urban_lattice.netlist import write_netlist

    folder = tmp_path_factory.mktemp("strength")
    for cell in strength.PORTS:
        write_netlist(cell, folder / "netlists" / f"{cell}.spice", DESIGN)
    print("running the strength bench at tt on the generated netlists", flush=True)
    results = strength.run("tt", 27, DESIGN.vdd, folder / "netlists", folder / "run")
    print("\n".join(strength.lines(results)), flush=True)
    return results


def test_bench_ratios_at_target(bench_tt):
    assert strength.ratio_misses(bench_tt, DESIGN.ratio_target) == []


# Hand calculation of the pull-down ratio

def fit_deck(vdd, width, short, long):
    return f"""\
* single nFETs for the critical-field fit
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vg g 0 {vdd:g}
vshort dshort 0 {vdd / 2:g}
xshort dshort g 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l={short:g}
vlong dlong 0 {vdd / 2:g}
xlong dlong g 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l={long:g}
.control
set num_threads=1
op
let short_ua = -i(vshort) * 1e6
let long_ua = -i(vlong) * 1e6
print short_ua
print long_ua
quit
.endc
.end
"""


def single_devices(folder, vdd, width, short, long):
    """Currents in uA of two single nFETs, gate at vdd and drain at vdd / 2."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.cir").write_text(fit_deck(vdd, width, short, long))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    process = subprocess.run(["ngspice", "-b", "fit.cir"], cwd=folder, capture_output=True, text=True)
    assert process.returncode == 0, process.stdout[-2000:] + process.stderr[-2000:]
    values = dict(re.findall(r"^(short_ua|long_ua) = (\S+)$", process.stdout, flags=re.M))
    assert set(values) == {"short_ua", "long_ua"}, process.stdout[-2000:]
    return float(values["short_ua"]), float(values["long_ua"])


# Listed miss: with the stacked coupling gate the hand model gives 3.07 against 4.01 simulated;
# it leaves out the body effect of the two upper devices of the three-high stack and the
# narrow-width effect of the 0.545 um nFETs
@pytest.mark.xfail(strict=True, reason="hand model without body effect is 23 % below the bench "
                                       "for the three-high coupling stack (listed miss)")
def test_pulldown_ratio_against_hand_calculation(bench_tt, tmp_path):
    # Current model: gradual channel with the mobility limited by the lateral field,
    #   I = k' (W / L) (Vov VD - VD^2 / 2) / (1 + VD / (Ec L)),
    # for VD below saturation. Equal nFETs in series with every gate at VDD act as one nFET
    # of their summed length in this model (the body effect of the upper ones is neglected).
    # Both stacks see the same VGS = 1.8 V and VD = 0.9 V, so k' and the bracket cancel:
    #   r = (Wm / Wc) (Lc / Lm) (1 + VD / (Ec Lc)) / (1 + VD / (Ec Lm)),
    # with Lm = 2 x 0.15 = 0.30 um (the main gate's two nFETs) and Lc = 3 x 0.15 = 0.45 um
    # (the coupling gate's enable device and its two signal devices).
    vd = DESIGN.vdd / 2
    w_main, w_couple = DESIGN.main_n.w, DESIGN.couple_n.w
    l_main = 2 * DESIGN.main_n.l
    l_couple = (DESIGN.couple_signals + 1) * DESIGN.couple_n.l

    # Ec from a one-point fit: the current ratio q of single nFETs of the main width at the
    # two stack lengths, at VGS 1.8 V and VDS 0.9 V. With a = Lc / Lm the model gives
    # q = a (1 + VD / (Ec Lc)) / (1 + VD / (Ec Lm)), so Ec = VD (q - 1) / (Lm (a - q)).
    short_ua, long_ua = single_devices(tmp_path / "fit", DESIGN.vdd, w_main, l_main, l_couple)
    q = short_ua / long_ua
    a = l_couple / l_main
    field = vd * (q - 1) / (l_main * (a - q))
    print(f"single nFETs {w_main:.2f}/{l_main:.2f} {short_ua:.2f} uA, "
          f"{w_main:.2f}/{l_couple:.2f} {long_ua:.2f} uA, q = {q:.4f}, Ec = {field:.3f} V/um",
          flush=True)
    assert 1.0 < field < 20.0

    # Widths 1.30 and 0.545 um give 2.385 x 1.5 = 3.58 before the field terms
    hand = (w_main / w_couple) * (l_couple / l_main) \
        * (1 + vd / (field * l_couple)) / (1 + vd / (field * l_main))
    simulated = bench_tt["ratio_pulldown"]
    print(f"pull-down ratio: hand calculation {hand:.3f}, bench {simulated:.3f}", flush=True)

    # Body effect of the upper nFET and the diffusion resistance of the netlists are left out of
    # the hand calculation, so 10 % is allowed, far inside a factor of 2
    assert abs(hand / simulated - 1) < 0.10
