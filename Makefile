# culfuse

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/culfuse.toml
CORNER ?= tt_27C_1v80

.PHONY: all cosim gmid layout mux logic test read signoff clean

all: cosim gmid layout

# sequencer for ngspice co-simulation
cosim:
	sh scripts/cosim_build.sh

# drawn core, one GDS a cell in build/gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

# gm/ID table at the typical corner
gmid:
	$(PYTHON) scripts/gmid_sweep.py --out build/gmid/table.md

# regular netlists typed out by script
mux:
	$(PYTHON) cells/mux_gen.py

# sequencer bench and reset test
logic:
	$(PYTHON) tests/logic/run.py

test: all logic
	$(PYTHON) -m pytest -v tests

# 16-bit read at one corner, with the bits against the fuses
read: cosim
	$(SIGNOFF) sim $(CONFIG) readout --corner $(CORNER) --samples 0
	@grep -h '^bit ' build/signoff/culfuse.sim.readout/spec/readout/$(CORNER)/run.log

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
