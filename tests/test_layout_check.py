# Layout check tests

import pathlib
import random
import subprocess
import sys

import pytest

db = pytest.importorskip("klayout.db", reason="klayout is a test requirement of the project")

from urban_lattice.checks.layout import LayoutError, check  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
NSDM = (93, 44)
PSDM = (94, 20)

# Grid rails (net, centre y) and strap span, um
RAILS = (("VSS", 0.0), ("VDD", 6.0), ("VSS", 12.0))
RAIL_LENGTH = 40.0
STRAP_SPAN = (-1.0, 13.0)


class Drawing:
    """A one-cell layout drawn in um."""

    def __init__(self, name="block"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        print(f"wrote {path.name}", flush=True)
        return path


def node_block(path, gap=False, label="VSS", label_layer=MET1_LABEL, gates=True, stray=None):
    """Draw an inverter-like block inside a 10 x 8 um p+ tap ring tied to a supply label."""
    drawing = Drawing("ccro_block")

    # Draw the ring from 1 um pieces, each with its psdm
    pieces = [(x, 0.0, x + 1.0, 0.5) for x in range(10)]
    pieces += [(x, 7.5, x + 1.0, 8.0) for x in range(10) if not (gap and x == 5)]
    pieces += [(0.0, y + 0.5, 0.5, y + 1.5) for y in range(7)]
    pieces += [(9.5, y + 0.5, 10.0, y + 1.5) for y in range(7)]
    for x0, y0, x1, y1 in pieces:
        drawing.box(TAP, x0, y0, x1, y1)
        drawing.box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # Contact the ring and run metal 1 out to the label
    drawing.box(LI1, 0.5, 0.08, 9.5, 0.42)
    for x in range(1, 10):
        drawing.square(LICON, x, 0.25, 0.085)
    drawing.square(MCON, 5.0, 0.25, 0.085)
    drawing.box(MET1, 4.5, -2.0, 5.5, 0.45)
    drawing.label(label_layer, label, 5.0, -1.5)

    # Draw the nFET with its source on the ring and the pFET with its source on VDD
    drawing.box(DIFF, 2.0, 2.0, 4.0, 3.0)
    drawing.box(NWELL, 1.5, 4.5, 5.0, 6.5)
    drawing.box(DIFF, 2.0, 5.0, 4.0, 6.0)
    if gates:
        drawing.box(POLY, 2.9, 1.7, 3.1, 3.3)
        drawing.box(POLY, 2.9, 4.7, 3.1, 6.3)
    for y in (2.5, 5.5):
        drawing.square(LICON, 2.4, y, 0.085)
        drawing.square(LICON, 3.6, y, 0.085)
    drawing.box(LI1, 2.2, 0.08, 2.6, 2.7)
    drawing.box(LI1, 3.4, 2.3, 3.8, 5.7)
    drawing.box(LI1, 2.2, 5.3, 2.6, 5.7)
    drawing.square(MCON, 2.4, 5.5, 0.085)
    drawing.box(MET1, -2.0, 5.3, 2.6, 5.7)
    drawing.label(MET1_LABEL, "VDD", -1.5, 5.5)

    # Draw the n tap of the well
    drawing.box(TAP, 4.3, 5.2, 4.6, 5.8)
    drawing.box(NSDM, 4.175, 5.075, 4.725, 5.925)

    if stray:
        drawing.box(stray, 11.0, 2.0, 12.0, 3.0)
    return drawing.write(path)


STACK = ((VIA, 0.075), (MET2, 0.3), (VIA2, 0.1), (MET3, 0.4), (VIA3, 0.1))


def via_stack(drawing, x, y, without=()):
    for layer, half in STACK:
        if layer not in without:
            drawing.square(layer, x, y, half)


def grid(path, vdd=(10.0, 20.0, 30.0), vss=(5.0, 15.0, 25.0, 35.0), skip=None, extra=(), straps=True):
    """Draw two cell rows of alternating rails under VDD and VSS straps, stacked at every own-net crossing."""
    drawing = Drawing("ccro_grid")
    skip = skip or {}

    # Draw the rails
    for net, y in RAILS:
        drawing.box(MET1, 0.0, y - 0.24, RAIL_LENGTH, y + 0.24)
        drawing.label(MET1_LABEL, net, 0.5, y)

    # Draw the straps and their stacks
    if straps:
        for net, places in (("VDD", vdd), ("VSS", vss)):
            for x in places:
                drawing.box(MET4, x - 0.8, STRAP_SPAN[0], x + 0.8, STRAP_SPAN[1])
                drawing.label(MET4_LABEL, net, x, STRAP_SPAN[0] + 0.5)
                for rail, y in RAILS:
                    if rail == net:
                        via_stack(drawing, x, y, skip.get((y, x), ()))
    for y, x in extra:
        via_stack(drawing, x, y)
    return drawing.write(path)


def run(path, **options):
    report = check(path, echo=print, **options)
    print(report.verdict())
    return report


def cli(*args):
    result = subprocess.run([sys.executable, "-m", "urban_lattice.checks.layout", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result


# Guard ring

def test_good_ring_passes(tmp_path):
    report = run(node_block(tmp_path / "good.gds"), guard=True)
    assert report.passed, report.problems
    assert "guard ring net: VSS" in report.found


def test_missing_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.box(DIFF, 2.0, 2.0, 4.0, 3.0)
    drawing.box(TAP, 5.0, 2.0, 6.0, 3.0)
    drawing.box(PSDM, 4.875, 1.875, 6.125, 3.125)
    report = run(drawing.write(tmp_path / "bare.gds"), guard=True)
    assert report.problems == [
        "guard ring is open or missing: no p+ tap (tap 65/44 and psdm 94/20) closes around a hole"]


def test_ring_with_gap_fails(tmp_path):
    report = run(node_block(tmp_path / "gap.gds", gap=True), guard=True)
    assert len(report.problems) == 1
    assert "open or missing" in report.problems[0]


def test_ring_without_psdm_fails(tmp_path):
    drawing = Drawing()
    for x0, y0, x1, y1 in ((0, 0, 10, 1), (0, 7, 10, 8), (0, 1, 1, 7), (9, 1, 10, 7)):
        drawing.box(TAP, x0, y0, x1, y1)
    report = run(drawing.write(tmp_path / "ntap.gds"), guard=True)
    assert "open or missing" in report.problems[0]


@pytest.mark.parametrize("layer, name", [(DIFF, "diff"), (POLY, "poly"), (NWELL, "nwell"), (TAP, "tap")],
                         ids=["diff", "poly", "nwell", "tap"])
def test_device_outside_ring_fails(tmp_path, layer, name):
    report = run(node_block(tmp_path / f"stray_{name}.gds", stray=layer), guard=True)
    assert report.problems == [
        f"{name} {layer[0]}/{layer[1]} lies outside the guard ring at (11.000, 2.000)-(12.000, 3.000) um"]


def test_ring_on_vdd_fails(tmp_path):
    report = run(node_block(tmp_path / "vdd.gds", label="VDD"), guard=True)
    assert report.problems == ["guard ring is not on VSS (its net carries VDD)"]


def test_ring_labelled_on_pin_datatype_passes(tmp_path):
    report = run(node_block(tmp_path / "pin.gds", label_layer=(68, 16)), guard=True)
    assert report.passed, report.problems


def test_ring_in_subcell_passes(tmp_path):
    block = tmp_path / "block.gds"
    node_block(block)
    layout = db.Layout()
    layout.read(str(block))
    parent = layout.create_cell("ccro_parent")
    parent.insert(db.DCellInstArray(layout.cell("ccro_block").cell_index(), db.DTrans(20.0, 30.0)))
    path = tmp_path / "parent.gds"
    layout.write(str(path))
    report = run(path, guard=True)
    assert report.cell == "ccro_parent"
    assert report.passed, report.problems


def test_unlabelled_ring_fails(tmp_path):
    report = run(node_block(tmp_path / "nolabel.gds", label="OUT"), guard=True)
    assert report.problems == ["guard ring is not on VSS (its net carries OUT)"]


def test_diffusion_without_gates_shorts_ring_to_vdd(tmp_path):
    # Without poly the channels conduct, so the ring's net reaches VDD through both diffusions
    report = run(node_block(tmp_path / "nogate.gds", gates=False), guard=True)
    assert report.problems == ["guard ring net carries VSS and also VDD, a short"]


# Rails and straps

def test_good_grid_passes(tmp_path):
    report = run(grid(tmp_path / "grid.gds"), straps=True, pitch=10.0)
    assert report.passed, report.problems
    assert sum(line.startswith("rail ") for line in report.found) == 3
    assert sum(line.startswith("strap ") for line in report.found) == 7
    assert "rail VDD at y=6.000 um, x=0.000 to 40.000 um, tied at x=10.000, 20.000, 30.000" in report.found


def test_removed_strap_fails_with_pitch(tmp_path):
    path = grid(tmp_path / "gap.gds", vdd=(10.0, 30.0))
    assert run(path, straps=True).passed
    report = run(path, straps=True, pitch=10.0)
    assert report.problems == ["rail VDD at y=6.000 um runs 20.000 um without a tie, "
                               "from x=10.000 to 30.000 um, more than the 10 um pitch"]


def test_stretch_at_pitch_passes_and_just_past_fails(tmp_path):
    assert run(grid(tmp_path / "exact.gds", vdd=(10.0, 20.0, 30.0)), straps=True, pitch=10.0).passed
    report = run(grid(tmp_path / "past.gds", vdd=(10.0, 20.01, 30.0)), straps=True, pitch=10.0)
    assert report.problems == ["rail VDD at y=6.000 um runs 10.010 um without a tie, "
                               "from x=10.000 to 20.010 um, more than the 10 um pitch"]


@pytest.mark.parametrize("vdd, start, end", [((2.0, 20.0, 34.0), 2.0, 20.0), ((6.0, 20.0, 38.0), 20.0, 38.0)],
                         ids=["longest_first", "longest_last"])
def test_longest_stretch_reported(tmp_path, vdd, start, end):
    # Stretches 18 and 14 um both break the pitch, and the 18 um one is named
    report = run(grid(tmp_path / "order.gds", vdd=vdd, vss=(9.0, 16.0, 25.0, 32.0)), straps=True, pitch=10.0)
    assert report.problems == [f"rail VDD at y=6.000 um runs 18.000 um without a tie, "
                               f"from x={start:.3f} to {end:.3f} um, more than the 10 um pitch"]


@pytest.mark.parametrize("layers", [[layer for layer, _ in STACK]] + [[layer] for layer, _ in STACK],
                         ids=["stack", "via", "met2", "via2", "met3", "via3"])
def test_missing_via_stack_fails(tmp_path, layers):
    report = run(grid(tmp_path / "novia.gds", skip={(6.0, 20.0): layers}), straps=True)
    assert report.problems == ["rail VDD at y=6.000 um misses the VDD strap at x=20.000 um"]


def test_rail_without_ties_fails(tmp_path):
    skip = {(12.0, x): [layer for layer, _ in STACK] for x in (5.0, 15.0, 25.0, 35.0)}
    report = run(grid(tmp_path / "loose.gds", skip=skip), straps=True)
    assert report.problems == ["rail VSS at y=12.000 um misses every strap"]


def test_rail_tied_to_both_nets_fails(tmp_path):
    report = run(grid(tmp_path / "short.gds", extra=[(6.0, 15.0)]), straps=True)
    assert report.problems == ["rail VDD at y=6.000 um is tied to the VSS strap at x=15.000 um, a short"]


def test_rail_with_both_labels_fails(tmp_path):
    drawing_path = grid(tmp_path / "grid.gds")
    layout = db.Layout()
    layout.read(str(drawing_path))
    layout.top_cell().shapes(layout.layer(*MET1_LABEL)).insert(db.DText("VDD", db.DTrans(39.5, 0.0)))
    path = tmp_path / "twolabels.gds"
    layout.write(str(path))
    report = run(path, straps=True)
    assert report.problems == ["rail at y=0.000 um carries both VDD and VSS labels, a short"]


def test_grid_without_straps_fails(tmp_path):
    report = run(grid(tmp_path / "nostraps.gds", straps=False), straps=True)
    assert report.problems == ["no supply straps: no met4 71/20 bar carries a VDD or VSS label on 71/5"]


def test_both_checks_together(tmp_path):
    report = run(grid(tmp_path / "grid.gds"), guard=True, straps=True)
    assert report.problems[0].startswith("guard ring is open or missing")
    assert len(report.problems) == 1


# Command line

def test_cli_pass(tmp_path):
    result = cli(node_block(tmp_path / "good.gds"), "--guard")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "layout check: PASS"


def test_cli_fail(tmp_path):
    path = grid(tmp_path / "novia.gds", vdd=(10.0, 30.0), skip={(6.0, 30.0): [VIA2]})
    result = cli(path, "--straps", "--pitch", "10")
    assert result.returncode == 1
    assert "problem: rail VDD at y=6.000 um misses the VDD strap at x=30.000 um" in result.stdout
    assert "problem: rail VDD at y=6.000 um runs 30.000 um without a tie, from x=10.000 to 40.000 um, " \
           "more than the 10 um pitch" in result.stdout
    assert result.stdout.splitlines()[-1] == "layout check: FAIL (2 problems)"


def test_cli_missing_file(tmp_path):
    result = cli(tmp_path / "absent.gds", "--guard")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_cli_random_bytes(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    result = cli(path, "--guard")
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr


def test_cli_truncated_gds(tmp_path):
    path = node_block(tmp_path / "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:300])
    result = cli(cut, "--guard")
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr


def test_cli_empty_gds(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result = cli(path, "--guard")
    assert result.returncode == 2
    assert "holds no cells" in result.stderr


def test_cli_blank_cell(tmp_path):
    result = cli(Drawing("blank").write(tmp_path / "blank.gds"), "--guard")
    assert result.returncode == 2
    assert "holds no shapes" in result.stderr


def test_cli_wrong_cell(tmp_path):
    result = cli(node_block(tmp_path / "good.gds"), "--guard", "--cell", "ccro_nothing")
    assert result.returncode == 2
    assert "no cell named ccro_nothing (top cells: ccro_block)" in result.stderr


@pytest.mark.parametrize("options", [[], ["--guard", "--pitch", "10"], ["--straps", "--pitch", "0"]],
                         ids=["no_check", "pitch_without_straps", "zero_pitch"])
def test_cli_refuses_options(tmp_path, options):
    result = cli(node_block(tmp_path / "good.gds"), *options)
    assert result.returncode == 2
    assert "layout check: PASS" not in result.stdout


def test_several_top_cells_need_cell(tmp_path):
    drawing = Drawing("ccro_grid")
    drawing.box(MET1, 0.0, 0.0, 1.0, 1.0)
    other = drawing.layout.create_cell("other")
    other.shapes(drawing.layout.layer(*MET1)).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    path = drawing.write(tmp_path / "two.gds")
    with pytest.raises(LayoutError, match="several top cells"):
        check(path, straps=True)
    report = run(path, cell="other", straps=True)
    assert report.cell == "other"
    assert not report.passed


def test_function_refuses_no_check(tmp_path):
    with pytest.raises(LayoutError, match="nothing to check"):
        check(tmp_path / "any.gds")
