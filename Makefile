# quire: build, sign-off and tests
PYTHON ?= python3
QUIRE = $(PYTHON) -m quire
CONFIG = signoff/quire.toml
CELLS = cell6t

.PHONY: all gds netlists drc lvs pex signoff test unit clean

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

signoff: gds netlists
	signoff run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q

test: unit signoff

clean:
	rm -rf build
