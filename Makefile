# culfuse

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/culfuse.toml
CORNER ?= tt_27C_1v80

.PHONY: all cosim gmid layout pictures plots mux logic test read step signoff crossings trip200 sigma-split clean

all: cosim gmid layout

# sequencer for ngspice co-simulation
cosim:
	sh scripts/cosim_build.sh

# drawn leaves, one GDS a cell in build/gds, then the macro's GDS and its LEF in build/lef
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	CELLS="$(CELLS)" $(MAGIC) layout/draw.tcl
	$(MAGIC) layout/culfuse.tcl

# layout pictures for the docs, from the GDS
PYTHON_EXE ?= python3
pictures: layout
	for cell in ota clamp_pair mirror ref_res mux limit latch culfuse; do \
	  $(PYTHON_EXE) scripts/layout_png.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# datasheet plots in doc, from the last sign-off run and bitread and loop runs
PLOTS_DOC ?= doc
plots:
	mkdir -p $(PLOTS_DOC)
	$(PYTHON) scripts/datasheet_plots.py --jobs $(JOBS) --doc $(PLOTS_DOC)

# gm/ID table at the typical corner, in build/gmid/table.md
gmid:
	$(SIGNOFF) sim benches/design.toml gmid --corner tt_27C_1v80 --samples 0 --out build/gmid/sim

# regular netlists typed out by script
mux:
	$(PYTHON) cells/mux_gen.py
	$(PYTHON) cells/mux64_gen.py

# sequencer bench and reset test
logic:
	$(PYTHON) tests/logic/run.py

test: all logic
	$(PYTHON) -m pytest -v tests

# 16-bit read at one corner, with the bits against the fuses
read: cosim layout
	$(SIGNOFF) sim $(CONFIG) readout --corner $(CORNER) --samples 0
	@grep -h '^bit ' build/signoff/culfuse.sim.readout/spec/readout/$(CORNER)/run.log

# sense step of the clamp loop at one corner and fuse
RFUSE ?= 1000
step:
	$(SIGNOFF) sim benches/design.toml step --corner $(CORNER) --samples 0 --at rfuse=$(RFUSE) \
	  --out build/step/$(CORNER)_$(RFUSE)

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Runs outside CI, recorded in doc/design_notes.md
JOBS ?= 4
CROSSINGS := ss_125C_1v62 ff_n40C_1v98 tt_125C_1v80_rhigh tt_n40C_1v80_rlow
MAIN_CORNERS := tt_27C_1v80 ss_n40C_1v62 ff_125C_1v98

# shortest bench of each block once at each crossing of the ranges
crossings: cosim layout
	status=0; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml open_first bitread loop loop_schematic readout trip short decide \
	    --corner $$corner --samples 0 -j $(JOBS) --out build/crossings/$$corner || status=1; \
	done; exit $$status

# 200 trip samples at each main corner
trip200: layout
	status=0; for corner in $(MAIN_CORNERS); do \
	  $(SIGNOFF) sim benches/trip200.toml trip_spread --corner $$corner --samples 200 -j $(JOBS) \
	    --out build/trip200/$$corner || status=1; \
	done; exit $$status

# trip spread split by block, 200 samples of each block alone
sigma-split: layout
	$(SIGNOFF) sim signoff/core.toml cell_mirror cell_clamp_pair --samples 200 -j $(JOBS) \
	  --out build/split/core
	$(SIGNOFF) sim benches/split.toml split_bleed cell_ref_res --samples 200 \
	  -j $(JOBS) --out build/split/path
	# The 1:1 mirror of 125/1 units puts about 369 fF on each latch input at typical, and
	# 44 fF is kept for the latch and its wiring.
	$(SIGNOFF) sim benches/split.toml split_latch --samples 200 -j $(JOBS) \
	  --at itrip=95u --at cinput=410f --at window=12u --out build/split/latch

clean:
	rm -rf build spec
