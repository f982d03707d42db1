# quire: build, sign-off and tests
PYTHON ?= python3
QUIRE = $(PYTHON) -m quire
CONFIG = signoff/quire.toml
CELLS = cell6t prim_abba prim_cross prim_mirror senseamp

.PHONY: all gds netlists variants drc lvs pex snm signoff test unit clean check-structure

all: gds netlists

gds: variants
	$(QUIRE) gds $(CELLS)

netlists: variants
	$(QUIRE) netlist $(CELLS)
	$(QUIRE) benches

# A second 6T sizing, with PD 1.5 times as wide, that signoff checks for DRC and LVS
variants:
	$(QUIRE) cell 6t --pd-w 1.26 --pd-l 0.15 --pg-w 0.42 --pg-l 0.15 --pu-w 0.42 --pu-l 0.15 \
		--name cell6t_pd126 --out build/cells

drc: gds netlists
	signoff run $(CONFIG) --only drc

lvs: gds netlists
	signoff run $(CONFIG) --only lvs

pex: gds netlists
	signoff extract $(CONFIG)

# Every SNM figure of the extracted cell at the ten corners
snm: pex
	$(QUIRE) snm cell6t --corners tt,ss,ff,sf,fs --vdd 1.62,1.8

signoff: gds netlists
	signoff run $(CONFIG)

# Guard rings and row dummies that each designs file declares, confirmed on the drawn GDS
check-structure: gds
	$(QUIRE) check-structure

unit: netlists
	$(PYTHON) -m pytest -q

test: unit check-structure signoff

clean:
	rm -rf build
