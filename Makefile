# quire: build, sign-off and tests

# quire and its test extra live in a virtual environment, so that a Python which refuses
# system-wide installs (PEP 668) serves as well as any other. PYTHON=... uses another interpreter
# that already has quire, and then no environment is made.
BASE_PYTHON ?= python3
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
SETUP = $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
QUIRE = $(PYTHON) -m quire
CONFIG = signoff/quire.toml
CELLS = cell6t cell8t prim_abba prim_cross prim_mirror senseamp tile6t_2x2 tile8t_2x2 array8x8

# signoff's command benches call quire by name, which is on PATH only inside the environment
SIGNOFF = PATH="$(abspath $(VENV))/bin:$$PATH" signoff

.PHONY: all setup gds netlists variants views datasheets drc lvs pex snm signoff test unit clean check-structure

all: gds netlists

setup: $(SETUP)

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

gds: variants
	$(QUIRE) gds $(CELLS)

netlists: variants
	$(QUIRE) netlist $(CELLS)
	$(QUIRE) benches

# Other 6T sizings that signoff checks for DRC and LVS: the first compact attempt, with PD twice
# as wide as PG, and one with PD three times as wide
variants: $(SETUP)
	$(QUIRE) cell 6t --pd-w 0.84 --pd-l 0.15 --pg-w 0.42 --pg-l 0.15 --pu-w 0.42 --pu-l 0.15 \
		--name cell6t_pd084 --out build/cells
	$(QUIRE) cell 6t --pd-w 1.26 --pd-l 0.15 --pg-w 0.42 --pg-l 0.15 --pu-w 0.42 --pu-l 0.15 \
		--name cell6t_pd126 --out build/cells

drc: gds netlists
	$(SIGNOFF) run $(CONFIG) --only drc

lvs: gds netlists
	$(SIGNOFF) run $(CONFIG) --only lvs

pex: gds netlists
	$(SIGNOFF) extract $(CONFIG)

# Every SNM figure of the extracted cell at the ten corners
snm: pex
	$(QUIRE) snm cell6t --corners tt,ss,ff,sf,fs --vdd 1.62,1.8

# Symbols, LEF abstracts and the array's Verilog model, from the layouts and netlists just built.
# signoff compares the committed copies under views/ with these, so it needs them first. The
# datasheet pages and plots are written again from their committed figures.
views: gds netlists
	$(QUIRE) views
	$(PYTHON) doc/datasheets/generate.py pages

# After a whole signoff run of this checkout at its commit: copy the figures that the datasheet pages
# use from build/signoff/quire into doc/datasheets/figures.json, naming the run, and write the pages
RUN_COMMAND ?= make signoff
datasheets: gds
	$(PYTHON) doc/datasheets/generate.py collect --command "$(RUN_COMMAND)"

signoff: gds netlists views
	$(SIGNOFF) run $(CONFIG)

# Guard rings and row dummies that each designs file declares, confirmed on the drawn GDS
check-structure: gds
	$(QUIRE) check-structure

# The array bench's hand-calculation test extracts the array with signoff, so it needs the layouts
unit: gds netlists
	PATH="$(abspath $(VENV))/bin:$$PATH" $(PYTHON) -m pytest -q

test: unit check-structure signoff

clean:
	rm -rf build
