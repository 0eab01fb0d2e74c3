# Cell netlists

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from urban_lattice.cells import ports as cell_ports
from urban_lattice.design import DESIGN, Design, Device, DesignError
from urban_lattice.layout.tiler import DEMO_COLUMNS, DEMO_ROWS, Tiling
from urban_lattice.netlist import NetlistError, write_netlist

ROOT = Path(__file__).resolve().parents[1]

# Port orders that the layout and sign-off use
PORTS = {
    "ccro_inv_main": ("IN", "OUT", "VDD", "VSS"),
    "ccro_main_enable": ("IN", "EN", "OUT", "VDD", "VSS"),
    "ccro_inv_couple": ("IN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_enable_buffer": ("EN", "ENB", "VDD", "VSS"),
    "ccro_node": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_enable": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_enable_node": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
    "ccro_guard_demo": ("IN", "CIN", "OUT", "EN", "ENB", "VDD", "VSS"),
}
WINDOWS = ("ccro_tile_demo", "ccro_strap_demo")
for _window in WINDOWS:
    PORTS[_window] = tuple(Tiling(5, 7, 1).window_ports(DEMO_COLUMNS, DEMO_ROWS))
PORTS["ccro"] = tuple(f"P_{k}_{j}" for k in range(5) for j in range(7)) + ("EN", "VDD", "VSS")
PORTS["ccro_ref"] = ("P_0", "P_1", "P_2", "P_3", "P_4", "EN", "VDD", "VSS")
CELLS = tuple(PORTS)
KIT = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}

# Sizes unlike the default table in every device
OTHER = Design(
    main_n=Device("nfet", 1.5, 0.18), main_p=Device("pfet", 2.4, 0.18),
    couple_n=Device("nfet", 0.6, 0.6), couple_p=Device("pfet", 2.5, 0.6),
    buffer_n=Device("nfet", 0.8, 0.2), buffer_p=Device("pfet", 1.6, 0.2),
    sampler_n=Device("nfet", 0.84, 0.15),
)


# SPICE reading

PARAMETER = r"(\w+)\s*=\s*('[^']*'|\S+)"


def parse(text):
    """Subcircuits of a netlist as {name: (ports, [(instance, nodes, subckt, params)])}."""
    logical = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not logical or logical[-1][1].lstrip().startswith("*"):
                raise ValueError(f"line {number}: continuation with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        else:
            logical.append((number, line))

    subckts, current = {}, None
    for number, line in logical:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) >= 2:
            if words[1] in subckts:
                raise ValueError(f"line {number}: subcircuit {words[1]} defined twice")
            current = words[1]
            subckts[current] = (tuple(words[2:]), [])
        elif keyword == ".ends" and current is not None:
            current = None
        elif keyword.startswith("x") and current is not None:
            subckts[current][1].append(instance(number, line))
        else:
            raise ValueError(f"line {number}: cannot read {line.strip()!r}")
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ENDS")
    return subckts


def instance(number, line):
    """Name, nodes, subcircuit and parameters of one X line."""
    first = re.search(r"\s\w+\s*=", line)
    head = (line[:first.start()] if first else line).split()
    tail = line[first.start():] if first else ""
    if not re.fullmatch(rf"(\s*{PARAMETER})*\s*", tail) or len(head) < 3:
        raise ValueError(f"line {number}: cannot read instance {line.strip()!r}")
    params = {key.lower(): value.strip("'") for key, value in re.findall(PARAMETER, tail)}
    return head[0], tuple(head[1:-1]), head[-1], params


def flatten(subckts, name, nets=None, path=""):
    """Kit devices below a subcircuit as {path: (kind, w, l, (d, g, s, b))}."""
    ports, instances = subckts[name]
    nets = nets or {port: port for port in ports}
    devices = {}
    for inst, nodes, subckt, params in instances:
        mapped = tuple(nets.get(node, f"{path}{node}") for node in nodes)
        if subckt in KIT:
            devices[f"{path}{inst}"] = (KIT[subckt], float(params["w"]), float(params["l"]), mapped)
        else:
            inner_ports = subckts[subckt][0]
            if len(inner_ports) != len(nodes):
                raise ValueError(f"{inst} has {len(nodes)} nodes for {subckt}'s {len(inner_ports)} ports")
            devices.update(flatten(subckts, subckt, dict(zip(inner_ports, mapped)), f"{path}{inst}."))
    return devices


# Expected circuits, internal nets written as ~name

def couple_stack(design):
    """Signal devices in series from the output, then the enable device at each rail."""
    table = {}
    for side, device, rail, enable in (("p", design.couple_p, "VDD", "ENB"),
                                       ("n", design.couple_n, "VSS", "EN")):
        above = "OUT"
        for index in range(design.couple_signals):
            below = f"~{side}{index}"
            name = f"xm{side}s" + (str(index + 1) if index else "")
            table[name] = (device, (above, "IN", below, rail))
            above = below
        table[f"xm{side}e"] = (device, (above, enable, rail, rail))
    return table


def gate(cell, design, prefix="", nets=None):
    nets = nets or {}
    second = "EN" if cell == "ccro_main_enable" else "VDD"
    table = {
        "main": {
            "xmna": (design.main_n, ("OUT", "IN", "~n", "VSS")),
            "xmnb": (design.main_n, ("~n", second, "VSS", "VSS")),
            "xmpa": (design.main_p, ("OUT", "IN", "VDD", "VDD")),
            "xmpb": (design.main_p, ("OUT", second, "VDD", "VDD")),
        },
        "ccro_inv_couple": couple_stack(design),
        "ccro_enable_buffer": {
            "xmn": (design.buffer_n, ("ENB", "EN", "VSS", "VSS")),
            "xmp": (design.buffer_p, ("ENB", "EN", "VDD", "VDD")),
        },
    }["main" if cell in ("ccro_inv_main", "ccro_main_enable") else cell]
    return {
        f"{prefix}{name}": (device.kind, device.w, device.l,
                            tuple(f"~{prefix}{net[1:]}" if net.startswith("~") else nets.get(net, net)
                                  for net in terminals))
        for name, (device, terminals) in table.items()
    }


def window(design, columns=DEMO_COLUMNS, rows=DEMO_ROWS):
    """Devices of an array window: its nodes as the tiler wires them, and one buffer."""
    tiling = Tiling.from_design(design)
    devices = {}
    for stage, ring in tiling.window(columns, rows):
        nets = {"IN": f"P_{(stage - 1) % tiling.stages}_{ring}",
                "CIN": f"P_{stage}_{(ring - 1) % tiling.rings}",
                "OUT": f"P_{stage}_{ring}", "ENB": "~ENB"}
        prefix = f"xx_{stage}_{ring}."
        main = "ccro_main_enable" if tiling.kind(stage, ring) == "enable" else "ccro_inv_main"
        devices.update(gate(main, design, prefix + "xmain.", nets))
        devices.update(gate("ccro_inv_couple", design, prefix + "xcouple.", {**nets, "IN": nets["CIN"]}))
    devices.update(gate("ccro_enable_buffer", design, "xbuffer.", {"ENB": "~ENB"}))
    return devices


def reference(design):
    """Devices of the reference ring: each coupling input on its own main input."""
    devices = {}
    for stage in range(design.stages):
        before = f"P_{(stage - 1) % design.stages}"
        nets = {"IN": before, "CIN": before, "OUT": f"P_{stage}", "ENB": "~ENB"}
        main = "ccro_main_enable" if stage == design.enable_stage(0) else "ccro_inv_main"
        devices.update(gate(main, design, f"xx_{stage}.xmain.", nets))
        devices.update(gate("ccro_inv_couple", design, f"xx_{stage}.xcouple.", nets))
    devices.update(gate("ccro_enable_buffer", design, "xbuffer.", {"ENB": "~ENB"}))
    return devices


def expected(cell, design):
    if cell in WINDOWS:
        return window(design)
    if cell == "ccro":
        return window(design, range(design.stages), range(design.rings))
    if cell == "ccro_ref":
        return reference(design)
    if cell == "ccro_enable_node":
        return {**gate("ccro_main_enable", design, "xmain."),
                **gate("ccro_inv_couple", design, "xcouple.", {"IN": "CIN"})}
    if cell == "ccro_guard_demo":
        return {f"xnode.{path}": device for path, device in expected("ccro_node", design).items()}
    if cell == "ccro_node":
        return {**gate("ccro_inv_main", design, "xmain."),
                **gate("ccro_inv_couple", design, "xcouple.", {"IN": "CIN"})}
    if cell == "ccro_enable":
        return {**gate("ccro_main_enable", design, "xmain."),
                **gate("ccro_inv_couple", design, "xcouple.", {"IN": "CIN"}),
                **gate("ccro_enable_buffer", design, "xbuffer.")}
    return gate(cell, design)


def match(found, wanted, ports):
    """Differences between flattened and expected devices; drain and source may swap."""
    problems, internal = [], {}
    if set(found) != set(wanted):
        return [f"devices {sorted(found)} instead of {sorted(wanted)}"]
    for path, (kind, w, l, terminals) in wanted.items():
        got_kind, got_w, got_l, got_terminals = found[path]
        if (got_kind, got_w, got_l) != (kind, w, l):
            problems.append(f"{path}: {got_kind} {got_w}/{got_l} instead of {kind} {w}/{l}")
        for order in (got_terminals, (got_terminals[2], got_terminals[1], got_terminals[0], got_terminals[3])):
            trial = dict(internal)
            if all(bind(want, got, trial, ports) for want, got in zip(terminals, order)):
                internal = trial
                break
        else:
            problems.append(f"{path}: terminals {got_terminals} instead of {terminals}")
    return problems


def bind(want, got, internal, ports):
    if not want.startswith("~"):
        return want == got
    if got in ports or (want not in internal and got in internal.values()):
        return False
    return internal.setdefault(want, got) == got


# Written files

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    files = {}
    for cell in CELLS:
        files[cell] = write_netlist(cell, folder / f"{cell}.spice")
        print(f"wrote {files[cell]}")
    return {cell: path.read_text() for cell, path in files.items()}


@pytest.mark.parametrize("cell", CELLS)
def test_title_line(written, cell):
    assert written[cell].splitlines()[0] == f"* {cell}, written by urban_lattice.netlist from the design table"


@pytest.mark.parametrize("cell", CELLS)
def test_port_order_of_every_subckt(written, cell):
    subckts = parse(written[cell])
    assert cell in subckts
    for name, (ports, _) in subckts.items():
        assert name in PORTS, f"{cell}.spice defines {name}, which is not an own cell"
        assert ports == PORTS[name], f"{name} ports {ports}"


@pytest.mark.parametrize("cell", CELLS)
def test_devices_follow_design_table(written, cell):
    found = flatten(parse(written[cell]), cell)
    problems = match(found, expected(cell, DESIGN), PORTS[cell])
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell", CELLS)
def test_other_table_gives_other_sizes(tmp_path, cell):
    path = write_netlist(cell, tmp_path / f"{cell}.spice", design=OTHER)
    found = flatten(parse(path.read_text()), cell)
    problems = match(found, expected(cell, OTHER), PORTS[cell])
    assert not problems, "\n".join(problems)
    default = expected(cell, DESIGN)
    assert all(found[path][1:3] != default[path][1:3] for path in found)


@pytest.mark.parametrize("rings", [6, 9])
def test_array_follows_ring_count(tmp_path, rings):
    design = DESIGN.with_(rings=rings)
    path = write_netlist("ccro", tmp_path / "ccro.spice", design=design)
    subckts = parse(path.read_text())
    ports = tuple(f"P_{k}_{j}" for k in range(5) for j in range(rings)) + ("EN", "VDD", "VSS")
    print(f"5x{rings} array: {len(ports) - 3} node ports")
    assert subckts["ccro"][0] == ports
    problems = match(flatten(subckts, "ccro"), expected("ccro", design), ports)
    assert not problems, "\n".join(problems)


def test_array_has_one_enable_buffer(written):
    found = flatten(parse(written["ccro"]), "ccro")
    buffers = sorted({path.split(".")[0] for path in found if ".xmain." not in path
                      and ".xcouple." not in path})
    print(f"devices outside the nodes: {buffers}")
    assert buffers == ["xbuffer"]


@pytest.mark.parametrize("cell", CELLS)
def test_no_multiplier_on_own_instances(written, cell):
    subckts = parse(written[cell])
    for name, (_, instances) in subckts.items():
        for inst, _, subckt, params in instances:
            if subckt not in KIT:
                assert not {"m", "mult"} & set(params), f"{name}.{inst} carries {params}"


@pytest.mark.parametrize("cell", CELLS)
def test_file_is_self_contained(written, cell):
    subckts = parse(written[cell])
    used = {subckt for _, instances in subckts.values() for _, _, subckt, _ in instances}
    assert used <= set(subckts) | set(KIT), f"undefined: {used - set(subckts) - set(KIT)}"
    assert not re.search(r"^\s*\.(include|inc|lib)\b", written[cell], re.IGNORECASE | re.MULTILINE)


# Reader and checker self-tests

def test_reader_refuses_garbled_lines():
    with pytest.raises(ValueError, match="cannot read"):
        parse(".SUBCKT a X Y\nxm X Y sky130_fd_pr__nfet_01v8 w='1'\nM1 X Y Y Y nmos\n.ENDS\n")
    with pytest.raises(ValueError, match="no .ENDS"):
        parse(".SUBCKT a X Y\n")
    with pytest.raises(ValueError, match="cannot read instance"):
        parse(".SUBCKT a X Y\nxm X Y sky130_fd_pr__nfet_01v8 w='1' l=\n.ENDS\n")


def test_checker_catches_swapped_gate_and_size():
    wanted = expected("ccro_inv_main", DESIGN)
    swapped = dict(wanted)
    kind, w, l, (d, g, s, b) = wanted["xmna"]
    swapped["xmna"] = (kind, w, l, (d, "VDD", s, b))
    assert match(swapped, wanted, PORTS["ccro_inv_main"])
    swapped["xmna"] = (kind, w + 0.005, l, (d, g, s, b))
    assert match(swapped, wanted, PORTS["ccro_inv_main"])
    assert not match({**wanted, "xmna": (kind, w, l, (s, g, d, b))}, wanted, PORTS["ccro_inv_main"])


def test_checker_catches_internal_net_on_port():
    wanted = expected("ccro_inv_couple", DESIGN)
    shorted = dict(wanted)
    kind, w, l, (d, g, s, b) = wanted["xmps"]
    shorted["xmps"] = (kind, w, l, (d, g, "VDD", b))
    assert match(shorted, wanted, PORTS["ccro_inv_couple"])


# Writer failures

def test_port_guard_refuses_wrong_order(tmp_path, monkeypatch):
    monkeypatch.setitem(cell_ports.PORTS, "ccro_inv_main", ("OUT", "IN", "VDD", "VSS"))
    with pytest.raises(NetlistError, match="ccro_inv_main has ports IN OUT VDD VSS, expected OUT IN"):
        write_netlist("ccro_node", tmp_path / "ccro_node.spice")
    assert not (tmp_path / "ccro_node.spice").exists()


def test_unknown_cell_refused(tmp_path):
    with pytest.raises(NetlistError, match="unknown cell 'ccro_nope'"):
        write_netlist("ccro_nope", tmp_path / "ccro_nope.spice")


def test_garbled_design_refused(tmp_path):
    with pytest.raises(DesignError, match="needs a Design"):
        write_netlist("ccro_node", tmp_path / "ccro_node.spice", design={"stages": 5})


def run_cli(*args):
    env = {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    return subprocess.run([sys.executable, "-m", "urban_lattice.netlist", *args],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_cli_writes_one_line_per_file(tmp_path):
    result = run_cli("--out", str(tmp_path / "out"), "ccro_node", "ccro_enable")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"netlist: wrote {tmp_path / 'out' / cell}.spice"
                                          for cell in ("ccro_node", "ccro_enable")]
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["ccro_enable.spice", "ccro_node.spice"]


def test_cli_unknown_cell_fails(tmp_path):
    result = run_cli("--out", str(tmp_path / "out"), "ccro_node", "ccro_nope")
    assert result.returncode != 0
    assert "unknown cell 'ccro_nope'" in result.stderr
    assert not (tmp_path / "out").exists()


def test_cli_no_cells_fails(tmp_path):
    result = run_cli("--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert "CELL" in result.stderr


@pytest.mark.parametrize("where", ["below a file", "is a file"])
def test_cli_unwritable_out_fails(tmp_path, where):
    blocker = tmp_path / "blocker"
    blocker.write_text("not a folder\n")
    out = blocker / "netlists" if where == "below a file" else blocker
    result = run_cli("--out", str(out), "ccro_inv_main")
    assert result.returncode != 0
    assert f"netlist: error: cannot write {out / 'ccro_inv_main.spice'}" in result.stderr
    assert blocker.read_text() == "not a folder\n"


# ngspice runs of the written files

VDD = 1.8
HIGH, LOW = 0.95 * VDD, 0.05 * VDD

# Each deck: its cell's instances and the node voltages that the operating point must give
DECKS = {
    "ccro_inv_main": ("""
xtrip trip trip vdd 0 ccro_inv_main
xlow 0 low_in vdd 0 ccro_inv_main
xhigh vdd high_in vdd 0 ccro_inv_main
x0 n4 n0 vdd 0 ccro_inv_main
x1 n0 n1 vdd 0 ccro_inv_main
x2 n1 n2 vdd 0 ccro_inv_main
x3 n2 n3 vdd 0 ccro_inv_main
x4 n3 n4 vdd 0 ccro_inv_main
.ic v(n0)=0 v(n1)=1.8 v(n2)=0 v(n3)=1.8 v(n4)=0
""", {"low_in": "high", "high_in": "low"}),
    "ccro_main_enable": ("""
xon vdd vdd on vdd 0 ccro_main_enable
xoff vdd 0 off vdd 0 ccro_main_enable
xlow 0 vdd low_in vdd 0 ccro_main_enable
""", {"on": "low", "off": "high", "low_in": "high"}),
    "ccro_inv_couple": ("""
xlow 0 low_in vdd 0 vdd 0 ccro_inv_couple
xhigh vdd high_in vdd 0 vdd 0 ccro_inv_couple
xoff0 0 off_low 0 vdd vdd 0 ccro_inv_couple
xoff1 vdd off_high 0 vdd vdd 0 ccro_inv_couple
rload0 off_low mid 1meg
rload1 off_high mid 1meg
vmid mid 0 0.9
""", {"low_in": "high", "high_in": "low", "off_low": "mid", "off_high": "mid"}),
    "ccro_enable_buffer": ("""
xon vdd on vdd 0 ccro_enable_buffer
xoff 0 off vdd 0 ccro_enable_buffer
""", {"on": "low", "off": "high"}),
    "ccro_node": ("""
xlow 0 0 low_in vdd 0 vdd 0 ccro_node
xhigh vdd vdd high_in vdd 0 vdd 0 ccro_node
xoff 0 vdd off 0 vdd vdd 0 ccro_node
""", {"low_in": "high", "high_in": "low", "off": "high"}),
    "ccro_enable": ("""
xoff vdd vdd off 0 off_enb vdd 0 ccro_enable
xhigh vdd vdd high_in vdd high_enb vdd 0 ccro_enable
xlow 0 0 low_in vdd low_enb vdd 0 ccro_enable
""", {"off": "high", "off_enb": "high", "high_in": "low", "high_enb": "low",
      "low_in": "high", "low_enb": "low"}),
    "ccro_enable_node": ("""
xoff vdd vdd off 0 vdd vdd 0 ccro_enable_node
xhigh vdd vdd high_in vdd 0 vdd 0 ccro_enable_node
xlow 0 0 low_in vdd 0 vdd 0 ccro_enable_node
""", {"off": "high", "high_in": "low", "low_in": "high"}),
    "ccro_guard_demo": ("""
xlow 0 0 low_in vdd 0 vdd 0 ccro_guard_demo
xhigh vdd vdd high_in vdd 0 vdd 0 ccro_guard_demo
""", {"low_in": "high", "high_in": "low"}),
}

# Disabled window: the enable node is forced high, the buffer must tri-state every coupling
# gate, and the other nodes invert their main inputs (P_3_0 low, P_3_6 high)
WINDOW_NETS = {"P_3_0": "0", "P_3_6": "vdd", "P_0_5": "vdd", "P_4_5": "0", "EN": "0", "VDD": "vdd",
               "VSS": "0"}
for _window in WINDOWS:
    DECKS[_window] = (f"x1 {' '.join(WINDOW_NETS.get(p, p.lower()) for p in PORTS[_window])} {_window}\n",
                      {"p_0_0": "high", "p_4_0": "high", "p_4_6": "low", "p_0_6": "high"})

# Disabled array and reference ring: each enable node high, the rest of its ring alternating
def stopped(stages, enable):
    return {(enable + step) % stages: ("high" if step % 2 == 0 else "low") for step in range(stages)}


DECKS["ccro"] = (
    f"x1 {' '.join({'EN': '0', 'VDD': 'vdd', 'VSS': '0'}.get(p, p.lower()) for p in PORTS['ccro'])} ccro\n",
    {f"p_{k}_{j}": level for j in range(7) for k, level in stopped(5, j % 5).items()})
DECKS["ccro_ref"] = ("x1 p_0 p_1 p_2 p_3 p_4 0 vdd 0 ccro_ref\n",
                     {f"p_{k}": level for k, level in stopped(5, 0).items()})
LEVELS = {"high": (HIGH, VDD + 0.01), "low": (-0.01, LOW), "mid": (0.85, 0.95)}
RING = ("n0", "n1", "n2", "n3", "n4")


def deck(cell):
    body, wanted = DECKS[cell]
    nodes = sorted(wanted) + (["trip"] if cell == "ccro_inv_main" else [])
    control = [".control", "set num_threads=1", "set rndseed=1", "op",
               *(f"print v({node})" for node in nodes)]
    if cell == "ccro_inv_main":
        control += ["set wr_singlescale", "set wr_vecnames", "tran 1p 3n",
                    f"wrdata ring.dat {' '.join(f'v({node})' for node in RING)}"]
    return "\n".join([
        f"* {cell} operating point, written by tests/test_netlists.py",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {cell}.spice",
        f"vdd vdd 0 {VDD}",
        body.strip(), *control, ".endc", ".end", ""])


def simulate(folder, cell):
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return cell, result


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the written netlists cannot be run")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice").is_file():
        pytest.fail(f"PDK_ROOT={pdk!r} holds no sky130A/libs.tech/combined/sky130.lib.spice")

    # Lay out one folder per deck
    folders = {}
    for cell in DECKS:
        folder = tmp_path_factory.mktemp(f"sim_{cell}")
        write_netlist(cell, folder / f"{cell}.spice")
        (folder / "deck.cir").write_text(deck(cell))
        folders[cell] = folder

    # Run two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(lambda cell: simulate(folders[cell], cell), DECKS))
    return folders, results


def voltages(output):
    return {node: float(value) for node, value in
            re.findall(r"^v\((\w+)\)\s*=\s*(\S+)\s*$", output, re.MULTILINE)}


@pytest.mark.parametrize("cell", CELLS)
def test_ngspice_runs_netlist(simulated, cell, capsys):
    _, results = simulated
    result = results[cell]
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    complaints = [line for line in output.splitlines() if re.search(r"error|warning", line, re.IGNORECASE)]
    assert not complaints, "\n".join(complaints)

    # Check every logic level
    found = voltages(result.stdout)
    wanted = DECKS[cell][1]
    assert set(wanted) <= set(found), f"ngspice printed {sorted(found)}"
    for node, level in wanted.items():
        low, high = LEVELS[level]
        assert low <= found[node] <= high, f"{node} = {found[node]:.4f} V, expected {level}"
    with capsys.disabled():
        print(f"\n  {cell}: " + ", ".join(f"{node} {found[node]:.3f} V" for node in sorted(wanted)))


def test_trip_point_of_main_gate(simulated, capsys):
    _, results = simulated
    trip = voltages(results["ccro_inv_main"].stdout)["trip"]
    with capsys.disabled():
        print(f"\n  ccro_inv_main trip point at tt: {trip:.4f} V")
    assert 0.7 <= trip <= 1.0


def rising(time, wave, level):
    index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def test_ring_of_five_main_gates_oscillates(simulated, capsys):
    folders, results = simulated
    data_file = folders["ccro_inv_main"] / "ring.dat"
    assert data_file.is_file(), results["ccro_inv_main"].stdout[-2000:]
    header = data_file.read_text().splitlines()[0].split()
    assert header == ["time", *(f"v({node})" for node in RING)], header
    data = np.loadtxt(data_file, skiprows=1)
    trip = voltages(results["ccro_inv_main"].stdout)["trip"]

    # Measure after the first nanosecond
    settled = data[:, 0] >= 1e-9
    time = data[settled, 0]
    periods = {}
    for column, node in enumerate(RING, 1):
        wave = data[settled, column]
        assert wave.min() < LOW and wave.max() > HIGH, f"{node} swings {wave.min():.3f} to {wave.max():.3f} V"
        periods[node] = np.diff(rising(time, wave, trip))
        assert len(periods[node]) >= 3, f"{node} has {len(periods[node])} full periods after 1 ns"
    every = np.concatenate(list(periods.values()))
    period = every.mean()
    with capsys.disabled():
        print(f"\n  5-stage ring of ccro_inv_main at tt: period {period * 1e12:.1f} ps, "
              f"spread {(every.max() - every.min()) * 1e12:.2f} ps over {len(every)} periods")
    assert (every.max() - every.min()) < 0.01 * period
    assert 50e-12 < period < 5e-9
