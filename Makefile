SHELL := /bin/bash
# a netlist that xschem wrote before it failed must not count as up to date
.DELETE_ON_ERROR:
# the benches run two at a time, and a BLAS thread per core besides them slows both
export OPENBLAS_NUM_THREADS ?= 1
PYTHON ?= python3
ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCK := blocks/dft4

.PHONY: dft4 test install netlists layouts cell-sizes array-check area-model area-report layout-caps pytest check signoff sizing sampler-table dft4-schematic tone-bench settle-bench clean

dft4: install netlists layouts signoff

test: install netlists layouts pytest check signoff

install:
	@diasc --version >/dev/null 2>&1 && $(PYTHON) -c 'import pytest, yaml, klayout.db, numpy, scipy' 2>/dev/null \
	    || $(PYTHON) -m pip install -q -e '.[test]'

# xschem wants a writable ~/.xschem, which a fresh HOME lacks. The block's own folder joins the
# library path, so that dft4 finds the symbols of its cells.
build/netlist/%.spice: $(BLOCK)/xschem/%.sch $(BLOCK)/xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/netlist
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(BLOCK)/xschem' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }
	@# xschem leaves the parameters of the top schematic off its .subckt line, so they come from the symbol
	@params=$$(sed -n 's/^template="name=[^ ]* *\(.*\)"$$/\1/p' $(word 2,$^)); \
	    if [ -n "$$params" ]; then sed -i "s/^\.subckt $* .*/& $$params/" $@; fi

netlists: $(patsubst %,build/netlist/%.spice,share2 share2u sharemul sampler swgroup tgate driver caparray dft4)

# a cell netlists the cells it places from their own schematics
CELL_VIEWS = $(patsubst %,$(BLOCK)/xschem/%,$(addsuffix .sch,$(1)) $(addsuffix .sym,$(1)))
build/netlist/sampler.spice: $(call CELL_VIEWS,swgroup driver)
build/netlist/dft4.spice: $(call CELL_VIEWS,swgroup tgate driver caparray)

# The layout scripts draw their devices with Magic through diasc/drawing.py, which holds
# the scripts to a fresh GDS. They import diasc from this tree, installed or not.
DRAWING := diasc/drawing.py $(BLOCK)/mag/devices.tcl
LAYOUT_PYTHON = PYTHONPATH=$(CURDIR)$${PYTHONPATH:+:$$PYTHONPATH} $(PYTHON)

build/gds/share2.gds: $(BLOCK)/layout/share2.py $(BLOCK)/share2.yaml $(DRAWING)
	$(LAYOUT_PYTHON) $< --sizes $(BLOCK)/share2.yaml --work build/share2 --out $@

SWITCH_CELLS := driver tgate swgroup
$(SWITCH_CELLS:%=build/gds/%.gds): build/gds/%.gds: $(BLOCK)/layout/%.py $(BLOCK)/sizing.yaml $(DRAWING)
	$(LAYOUT_PYTHON) $< --sizing $(BLOCK)/sizing.yaml --work build/$* --out $@

# the sampler test cell draws its switch group with swgroup.py and places the drawn driver
build/gds/sampler.gds: $(BLOCK)/layout/sampler.py $(BLOCK)/layout/swgroup.py build/gds/driver.gds $(BLOCK)/sizing.yaml $(DRAWING)
	$(LAYOUT_PYTHON) $< --sizing $(BLOCK)/sizing.yaml --driver build/gds/driver.gds --work build/sampler --out $@

# the capacitor array, placed from the flow graph by diasc/placement.py
build/gds/caparray.gds: $(BLOCK)/layout/caparray.py diasc/placement.py diasc/flowgraph.py $(BLOCK)/sizing.yaml $(DRAWING)
	$(LAYOUT_PYTHON) $< --sizing $(BLOCK)/sizing.yaml --work build/caparray --out $@

layouts: build/gds/share2.gds $(SWITCH_CELLS:%=build/gds/%.gds) build/gds/sampler.gds build/gds/caparray.gds

# the switch cells at the sizing and at three study widths, each run through signoff drc and lvs;
# the table is committed as doc/switch_cells.rst
cell-sizes: $(SWITCH_CELLS:%=build/netlist/%.spice)
	time $(LAYOUT_PYTHON) $(BLOCK)/layout/cell_sizes.py

# the dft4 floorplan skeleton at the sizing: the array, the switch strips, the phase and input lines,
# the ring and the channels the wiring will need
build/gds/dft4_floorplan.gds: $(BLOCK)/layout/floorplan.py $(BLOCK)/layout/caparray.py $(SWITCH_CELLS:%=$(BLOCK)/layout/%.py) diasc/placement.py $(BLOCK)/sizing.yaml $(DRAWING)
	$(LAYOUT_PYTHON) $< --sizing $(BLOCK)/sizing.yaml --work build/floorplan --out $@

# the array's wiring per operand and the floorplan's phase lines from drawn layouts, committed as
# diasc/tables/layout_caps.txt; not part of make test
layout-caps: build/netlist/caparray.spice
	time $(LAYOUT_PYTHON) -m diasc.layout_caps fit

# the area model from three drawn floorplans, committed as diasc/tables/area.txt; not part of make test
area-model:
	time $(LAYOUT_PYTHON) -m diasc.area fit

# the drawn area at the sizing against the area row, and at the least unit of the noise row against the stretch
area-report:
	time $(LAYOUT_PYTHON) -m diasc.area report

# the dft4 schematic and symbol from the flow graph and the sizing, both committed
dft4-schematic:
	$(PYTHON) -m diasc.schematic $(BLOCK)/dft4.yaml

# the least-area sizing, committed as blocks/dft4/sizing.yaml with the sampler table made again at its
# point, diasc/tables/sampler.txt
sizing:
	time diasc size dft4 --fs 100e6 --vdd 1.8 --objective area -j 4

# the tone and Monte Carlo decks from the sizing and the dft4 symbol, committed as
# $(BLOCK)/benches/tone.spice and mc.spice
tone-bench:
	$(PYTHON) -m diasc.tone deck
	$(PYTHON) -m diasc.tone mc-deck

# the settle bench deck from the sizing and the dft4 symbol, committed as $(BLOCK)/benches/settle.spice
settle-bench:
	$(PYTHON) -m diasc.settle deck

# the sampler characterisation table, committed as diasc/tables/sampler.txt; not part of make test.
# It is made at the sizing's unit, bottom-plate switch and tracking time, or where
# SAMPLER_TABLE="--unit W --bottom WB --track NS --out PATH" says.
SAMPLER_TABLE ?= $(shell $(PYTHON) -c 'from diasc.sizing import load_sizing; s = load_sizing("$(BLOCK)/sizing.yaml"); print("--unit %g --bottom %g --track %g" % (s.unit_width, s.switches["bottom"]["w"], s.timing["track"]))')
sampler-table: netlists
	time $(PYTHON) -m diasc.sampler_table $(SAMPLER_TABLE)

pytest: netlists
	time $(PYTHON) -m pytest -q -rxX

# the model held to ngspice on the characterisation cells and on dft4 at tt, two benches at once
# the extracted capacitor array: capacitance spread per share group, coupling and the flow graph's spur
array-check: build/gds/caparray.gds build/netlist/caparray.spice
	signoff extract signoff/dft4.toml caparray
	time $(PYTHON) -m diasc.arraycheck

check: netlists array-check area-report
	time diasc check share2u -j 2
	time diasc check sharemul -j 2
	time diasc check share2 -j 2
	time diasc check sampler -j 2
	time diasc check dft4 --corners tt -j 2

signoff: netlists layouts
	time signoff run signoff/dft4.toml

clean:
	rm -rf build
