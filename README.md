# urban-lattice

urban-lattice is a Python library of SKY130 layout primitives and the cyclic-coupled ring oscillator (CCRO) built from them. The CCRO is the phase quantizer of a duty-cycled time-to-digital converter: 7 rings of 5 stages, whose 35 nodes give 70 unique crossings of the main gate's trip point per period. A sampler must switch at that level, because read at VDD/2, or a few tens of millivolts from the trip point, phases merge at several corners (at VDD/2, mode 3 merges at tt, ss and ff at -40 C, at sf at 27 C and at fs at 125 C). Each node is driven by a strong main gate from the previous stage of its ring and a weak tri-state coupling gate from the same stage of the previous ring.

Hdl21 generators with sky130-hdl21 write the netlists, Python writes Magic Tcl that draws the layouts with Magic's sky130 device generators, ngspice runs the benches, and the machine's `signoff` command signs off. Every size comes from one design table, `urban_lattice/design.py`.

## Set-up on a fresh machine

You need a machine with Magic, netgen, ngspice, the sky130A kit under `$PDK_ROOT` and the `signoff` command on `PATH`. Two commands do all the rest:

| command | does |
|---|---|
| `make signoff` | makes the Python environment `.venv`, builds every netlist and layout into `build/`, and runs `signoff run signoff/ccro.toml` |
| `make test` | makes `.venv` and runs the tests |

`.ci/run` is the CI job. It installs what it needs, runs `make test`, rebuilds `build/` (netlists, decks, layouts and the sign-off netlists of `ccro` and `ccro_ref`), runs the layout check and the node load check, runs `signoff run signoff/ccro.toml`, prints `signoff/pending`, and fails when the sign-off fails.

## Sign-off

`signoff` is a tool that this project needs but does not contain. Only `SIGNOFF PASS` on the last line of `signoff run signoff/ccro.toml` is signed off. That run checks the layouts of `ccro` and `ccro_ref` and simulates them on the project's own RC extraction (`make pex`), which keeps every capacitance and every signal-net resistor and reduces each supply terminal's path to its rail to one resistor; its figures agree with signoff's own RC netlist at the five CI corners of the last comparison (`make compare`, `doc/extracted.rst`). `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists every cell, bench, view and fault of the specification that is not built yet. The locked limits `signoff/ccro.limits.toml` and `signoff/ccro_corners.limits.toml` are copies of the specification's files and are never edited here.

## Cells

| cell | content |
|---|---|
| `ccro_inv_main` | main gate, NAND2 topology with the second input tied to VDD |
| `ccro_inv_couple` | tri-state coupling inverter, enable devices at the rails |
| `ccro_node` | unit node cell: one main gate and one coupling gate with shared taps |
| `ccro_enable` | enable cell (main gate with EN on its second input, its coupling gate) and the EN to ENB buffer |
| `ccro_enable_node` | the enable cell without its buffer, in the node cell's footprint, as the array uses it |
| `ccro_enable_buffer` | the EN to ENB buffer on its own |
| `ccro_tile_demo` | the top left 2 by 2 window of the tiled array with its dummy edge cells |
| `ccro_strap_demo` | the same window under the supply strap grid |
| `ccro_guard_demo` | one node cell inside the guard ring |
| `ccro` | the 5 by 7 array with its dummy edge cells, strap grid, guard ring and enable buffer, and its ports P_k_j, EN, VDD and VSS |
| `ccro_ref` | the reference ring, the array's top row with each coupling input tied to its own main input and each node trimmed to an array node's extracted load |

`doc/array.rst` describes the tiler, its routing, the dummy edge cells, the strap grid and the guard ring. `doc/cells.rst` gives the device sizes, the layouts and the measured strength ratios, `doc/design_review.rst` the known faults of the plan with the test or run that covers each, `doc/studies/sizing.rst` how the coupling gate and the main gate's balance were chosen, `doc/studies/port_load.rst` what a load on the ports does to the phases of the schematic array, and `doc/studies/node_load.rst` how much node-load spread and ring-to-ring coupling the extracted array tolerates. `doc/extracted.rst` gives the extracted array's figures against the schematic's, its node loads and its cost. `doc/loads_check.rst` is the guide to the node load check. `doc/modes.rst` is the guide to the modes bench, with its stability rule, its figures and the results at the CI corners. `doc/startup.rst` is the guide to the start-up and leakage benches, and `doc/studies/stagger.rst` shows how the enable stagger was chosen.

## Measurement code

| module | content |
|---|---|
| `urban_lattice.theory` | crossing phases, in-phase and antiphase pairs and undesired modes of any N by M (`python -m urban_lattice.theory 5 7`) |
| `urban_lattice.checks.layout` | guard ring and supply strap check of a built GDS in KLayout Python (`doc/layout_check.rst`) |
| `urban_lattice.extraction` | the sign-off netlist: reads Magic's flat RC and capacitance-only netlists, reduces each VDD and VSS terminal to one resistor of its effective resistance to the rail's port, spreads every net's capacitance-only total over its resistor nodes and holds each net and net pair to the capacitance-only extraction (`doc/extracted.rst`, `make pex`) |
| `urban_lattice.checks.loads` | node load check of the extracted `ccro` and `ccro_ref`: wiring capacitance of every node, the array's spread, the coupling between ring nodes and the reference ring's mean, with hand estimates from the drawn wires and the kit's tech file (`doc/loads_check.rst`, `make check-loads`) |
| `urban_lattice.benches.modes` | the modes bench: writes the deck that runs the reference ring and seeds every mode once, its post script prints each mode's verdict and figures, and its `study`, `settings` and `compare` commands write the mode-rate runs, the simulator-setting runs and the extraction comparison (`doc/modes.rst`, `doc/extracted.rst`) |
| `urban_lattice.benches.startup` | the start-up bench: 27 starts a corner in parts of at most five, each part one ngspice process driven through its shared library (`urban_lattice.benches.ngspice`) so that a start locked into a stable mode can stop, the lock judged again on every written run, and the corner table of every start (`doc/startup.rst`) |
| `urban_lattice.benches.leakage` | the leakage bench deck, its hand estimate from the off devices and its run at every corner (`doc/startup.rst`) |
| `urban_lattice.checks.lock_route` | a second reading of a start's lock from the crossings of rings 0 and 1 alone, with its own file reader, to compare with the bench (`doc/startup.rst`) |
| `urban_lattice.benches.sweep` | the sizing study: sizes coupling-gate candidates to a strength ratio, runs the modes deck at nine corners, counts the periods an unstable seed takes to lock in a stable mode, runs mismatch samples through `signoff sim`, and writes the falling-offset table and plot (`doc/studies/sizing.rst`) |
| `urban_lattice.benches.load_study` | the node-load study: derives netlists of the extracted array with the ring-to-ring capacitance moved to ground, the nodes topped up to one load, a spread or a fraction of the coupling put back, runs modes 3, 4 and 5 on each at tt and derives the limits of the node load check (`doc/studies/node_load.rst`) |
| `urban_lattice.phases` | crossings from waveforms, and from a crossing list the period, tq, steps, unique phases, pair terms, mode, stability of a seeded mode and start-up lock (`python -m urban_lattice.phases FILE --stages 5 --rings 7`) |

`doc/theory.rst` is the theory guide with its table of undesired modes, written by `make theory`, and `doc/phases.rst` defines every figure of the phase counter. The counter's hand-placed crossing lists in `tests/cases/` are written by `make cases`.

## Make targets

| target | does |
|---|---|
| `make build` | netlists into `build/netlists`, bench decks into `build/benches`, layouts into `build/gds`, sign-off netlists of `ccro` and `ccro_ref` into `build/pex` |
| `make pex` | the sign-off netlists alone, from the built layouts: Magic's flat RC extraction (`urban_lattice/extraction.tcl`) reduced by `urban_lattice.extraction` |
| `make test` | unit tests of the design table, the generators, the tiler, the layout check, the load check, the benches, the mode theory and the phase counter |
| `make signoff` | `signoff run signoff/ccro.toml` on the built tree |
| `make corners` | `signoff run signoff/ccro_corners.toml`, the modes bench at every corner of the specification (outside CI) |
| `make compare` | the modes bench on the sign-off netlists, on signoff's own RC netlists (`signoff extract signoff/ccro_rc.toml`) and on the schematic at the CI corners, into `doc/runs/extraction_comparison.txt` (outside CI) |
| `make leakage` | the leakage bench's hand estimate at tt (`doc/runs/leakage_estimate_tt.txt`, fails outside 0.7 to 1.4 times) and the bench at all 35 corners (`doc/runs/leakage_corners.txt`), outside CI |
| `make stagger` | the stagger study: builds the array for each stagger d in a copy under `/tmp`, runs the disabled start at five of the CI corners and writes `doc/runs/stagger_study.txt` (outside CI) |
| `make check-loads` | the node load check on the sign-off netlists of `ccro` and `ccro_ref` (after `make build`); writes `doc/runs/loads.txt` and fails when the check fails |
| `make trims` | rebuilds and writes, from the sign-off netlists, one pass of the trim stubs into `urban_lattice/layout/trims.txt` (outside CI; rebuild and repeat until `make check-loads` passes) |
| `make sweep` | the sizing study's sweep: both coupling topologies at r = 3, 4, 6, 8 and 12 over nine corners, into `doc/runs/sizing_sweep.txt` (outside CI, about two hours on 8 cores) |
| `make mismatch CANDIDATE=stack_r6` | ten fixed-seed mismatch samples of one swept candidate at tt through `signoff sim signoff/sizing.toml` (outside CI) |
| `make check-layout` | the layout check on the built guard-ring and strap demonstrations, and on `ccro` and `ccro_ref` |
| `make strength` | DC strength-ratio bench of the main and coupling gates at tt |
| `make theory` | rewrites the theory guide `doc/theory.rst` |
| `make cases` | rewrites the phase counter's crossing lists and the modes bench's small waveform files in `tests/cases/` (the ngspice excerpts need `make cases-simulate`) |

## Packages

The Makefile installs `hdl21` 7.0.0 and `sky130-hdl21` 7.0.0 (import name `sky130_hdl21`), `numpy`, `pytest` and `klayout` from PyPI into `.venv`. All are served under their own names.
