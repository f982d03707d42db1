# quire: build, sign-off and tests
PYTHON ?= python3
QUIRE = $(PYTHON) -m quire
CONFIG = signoff/quire.toml
CELLS = cell6t

.PHONY: all gds netlists drc lvs pex snm signoff test unit clean

all: gds netlists

gds:
	$(QUIRE) gds $(CELLS)

netlists:
	$(QUIRE) netlist $(CELLS)

drc: gds netlists
	signoff run $(CONFIG) --only drc

lvs: gds netlists
	signoff run $(CONFIG) --only lvs

pex: gds netlists
	signoff extract $(CONFIG)

# Hold and read SNM of the extracted cell at the ten corners
snm: pex
	$(QUIRE) snm cell6t --corners tt,ss,ff,sf,fs --vdd 1.62,1.8

signoff: gds netlists
	signoff run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q

test: unit signoff

clean:
	rm -rf build
