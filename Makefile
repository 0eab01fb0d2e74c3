# urban-lattice build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ccro_inv_main ccro_inv_couple ccro_node ccro_enable ccro_enable_node ccro_enable_buffer \
	ccro_tile_demo ccro_guard_demo ccro_strap_demo
ARRAYS := ccro ccro_ref

.PHONY: all venv build netlists benches layout test signoff corners sweep mismatch check-layout \
	strength theory cases cases-simulate pex check-loads trims compare leakage stagger clean

all: build

# Python environment
$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/done

# Netlists from the Hdl21 generators
netlists: venv
	$(PY) -m urban_lattice.netlist --out build/netlists $(CELLS) $(ARRAYS)

# Bench decks from the design table
benches: venv
	$(PY) -m urban_lattice.benches.modes deck --out build/benches/modes.sp
	$(PY) -m urban_lattice.benches.leakage deck --out build/benches/leakage.sp

# Layouts from the Magic Tcl writers
layout: venv
	$(PY) -m urban_lattice.layout --out build/gds $(CELLS) $(ARRAYS)

build: netlists benches layout pex

test: venv
	$(PY) -m pytest

signoff: build
	signoff run signoff/ccro.toml

# Every corner of the specification, outside CI
corners: build
	signoff run signoff/ccro_corners.toml

# Leakage bench at every corner of the specification, and the hand estimate at tt, outside CI
leakage: build
	$(PY) -m urban_lattice.benches.leakage estimate --corner tt --temp 27 --vdd 1.8 \
		--out doc/runs/leakage_estimate_tt.txt
	$(PY) -m urban_lattice.benches.leakage corners --limits signoff/ccro_corners.limits.toml \
		--jobs 6 --out doc/runs/leakage_corners.txt

# Stagger study: the disabled start for d = 1 to N-1 at five of the CI corners, outside CI
stagger: build
	bash urban_lattice/benches/stagger.sh

# Sizing study: both coupling topologies at r = 3, 4, 6, 8 and 12 over nine corners, outside CI
SWEEP_JOBS ?= 8
sweep: venv
	$(PY) -m urban_lattice.benches.sweep run --jobs $(SWEEP_JOBS) --out doc/runs/sizing_sweep.txt

# Fixed-seed mismatch samples of one sweep candidate at tt, outside CI
CANDIDATE ?= stack_r6
SAMPLES ?= 10
mismatch: venv
	$(PY) -m urban_lattice.benches.sweep mismatch --candidate $(CANDIDATE) --samples $(SAMPLES) \
		--jobs $(SWEEP_JOBS) --out doc/runs/sizing_mismatch_$(CANDIDATE).txt

# Guard ring and supply straps of the built demonstrations
check-layout: venv
	$(PY) -m urban_lattice.checks.layout build/gds/ccro_guard_demo.gds --guard
	$(PY) -m urban_lattice.checks.layout build/gds/ccro_strap_demo.gds --straps \
		--pitch $$($(PY) -m urban_lattice.layout.array --strap-pitch)
	for cell in $(ARRAYS); do \
		$(PY) -m urban_lattice.checks.layout build/gds/$$cell.gds --guard --straps \
			--pitch $$($(PY) -m urban_lattice.layout.array --strap-pitch) || exit 1; \
	done

# Sign-off netlists of the array and the reference ring: Magic's flat RC extraction, each rail
# terminal reduced to one resistor to its port
pex: venv
	for cell in $(ARRAYS); do \
		mkdir -p build/pex/$$cell && \
		(cd build/pex/$$cell && PEX_CELL=$$cell PEX_GDS=$(CURDIR)/build/gds/$$cell.gds \
			magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/urban_lattice/extraction.tcl \
			> magic.log 2>&1 && grep -q "wrote $$cell.rc.spice" magic.log) \
			|| { echo "pex: Magic failed on $$cell, see build/pex/$$cell/magic.log"; exit 1; }; \
		$(PY) -m urban_lattice.extraction --cell $$cell --rc build/pex/$$cell/$$cell.rc.spice \
			--cap build/pex/$$cell/$$cell.cap.spice --schematic build/netlists/$$cell.spice \
			--out build/pex/$$cell.spice --rails doc/runs/rails_$$cell.txt || exit 1; \
	done

# Node loads of the sign-off netlists against their limits (make build or make pex first)
check-loads: venv
	$(PY) -m urban_lattice.checks.loads --array build/pex/ccro.spice \
		--ref build/pex/ccro_ref.spice --out doc/runs/loads.txt

# One pass of the trim stubs from the sign-off netlists, outside CI; repeat until check-loads passes
trims: build
	$(PY) -m urban_lattice.layout.trim --array build/pex/ccro.spice --ref build/pex/ccro_ref.spice

# The sign-off netlists against signoff's own RC extraction on the modes bench at the CI corners,
# outside CI
COMPARE_JOBS ?= 8
compare: build
	signoff extract signoff/ccro_rc.toml ccro ccro_ref ccro_inv_main
	mkdir -p build/compare/rc build/compare/own
	cp build/extracted/ccro.spice build/extracted/ccro_ref.spice build/extracted/ccro_inv_main.spice \
		build/compare/rc/
	cp build/pex/ccro.spice build/pex/ccro_ref.spice build/extracted/ccro_inv_main.spice \
		build/compare/own/
	$(PY) -m urban_lattice.benches.modes compare --reference build/compare/rc \
		--own build/compare/own --schematic build/netlists --folder build/compare \
		--jobs $(COMPARE_JOBS) \
		--out doc/runs/extraction_comparison.txt

# DC strength ratios of the main and coupling gates at tt
strength: netlists
	$(PY) -m urban_lattice.benches.strength --corner tt --out doc/runs/strength_tt.txt --check

# Mode theory guide and the phase counter's crossing lists
theory: venv
	$(PY) -m urban_lattice.theory_guide --out doc/theory.rst

cases: venv
	$(PY) tests/cases/make_cases.py
	$(PY) tests/cases/make_modes_cases.py

# Short ngspice runs behind the modes bench's hand checks
cases-simulate: netlists
	$(PY) tests/cases/make_modes_cases.py --simulate

clean:
	rm -rf build
