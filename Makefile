# bf33 build

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(shell $(PYTHON) -c 'from bide.library import configured_cells; print(*configured_cells())')
GDS := $(CELLS:%=build/gds/%.gds)
MACRO := bf33_frz16
MACRO_FILES := cells/$(MACRO).v cells/$(MACRO).spice
SOURCES := $(wildcard bide/*.py) $(filter-out $(MACRO_FILES),$(wildcard cells/*.spice) $(wildcard cells/*.v))
LIBS := $(shell $(PYTHON) -c 'from bide.library import corner_libs; print(*corner_libs())')
TYPICAL_LIB := $(firstword $(LIBS))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BLOCK := build/block
BLOCK_STEPS := floorplan tapcell pdn place route fill

.PHONY: all gds lef extract lib verilog macro block datasheet views signoff test clean

all: gds lef extract lib verilog block signoff

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)

build/gds/%.gds: $(VENV)/done $(SOURCES)
	$(PY) -m bide.build --out build/gds $*

lef: build/lef/done

build/lef/done: $(GDS) $(VENV)/done
	$(PY) -m bide.lef --gds build/gds --out build/lef $(CELLS)
	touch $@

extract: build/extracted/done

build/extracted/done: $(GDS)
	signoff extract signoff/bf33.toml
	touch $@

# characterise on the extracted netlists, then write Liberty
lib: build/lib/done

build/lib/done: build/extracted/done build/lef/done $(SOURCES) signoff/bf33.limits.toml
	$(PY) -m bide.characterise --netlists build/extracted --out build/char $(CELLS)
	$(PY) -m bide.liberty_writer --results build/char --lef build/lef --out build/lib $(CELLS)
	touch $@

# specify delays from the committed typical Liberty, and the macro's Verilog from its description
verilog: build/verilog/done build/verilog/$(MACRO).v

build/verilog/done: $(VENV)/done $(LIBS) $(CELLS:%=cells/%.v) bide/specify.py bide/liberty.py
	$(PY) -m bide.specify --lib $(TYPICAL_LIB) --models cells --out build/verilog $(CELLS)
	touch $@

build/verilog/$(MACRO).v: $(VENV)/done bide/frz16.py
	mkdir -p $(@D)
	$(PY) -m bide.frz16 --verilog $@

# committed Verilog of the macro, then its schematic read from that Verilog
macro: $(MACRO_FILES)

cells/$(MACRO).v: bide/frz16.py | $(VENV)/done
	$(PY) -m bide.frz16 --verilog $@

cells/$(MACRO).spice: cells/$(MACRO).v $(CELLS:%=cells/%.spice) bide/netlist.py bide/schematic.py | $(VENV)/done
	$(PY) -m bide.netlist --verilog $< --spice $@

# routed block of every row cell, from the committed LEF and typical Liberty
block: $(BLOCK)/6_final.gds

$(BLOCK)/settings.tcl $(BLOCK)/lefs.txt &: $(VENV)/done signoff/bf33.toml $(wildcard bide/*.py) $(wildcard lef/*.lef) $(LIBS)
	$(PY) -m bide.block --config signoff/bf33.toml --out $(BLOCK)

$(BLOCK)/6_final.odb: $(BLOCK)/settings.tcl $(wildcard flow/*.tcl)
	@for step in $(BLOCK_STEPS); do \
		echo "openroad: $$step, log in $(BLOCK)/$$step.log"; \
		BLOCK_DIR=$(BLOCK) openroad -threads 1 -no_init -exit -log $(BLOCK)/$$step.log flow/$$step.tcl > /dev/null \
			|| { tail -20 $(BLOCK)/$$step.log; exit 1; }; \
	done

# stream with the LEF list that bide/block.py wrote for the flow
$(BLOCK)/6_final.gds: $(BLOCK)/6_final.odb $(BLOCK)/lefs.txt $(GDS) flow/stream.py
	klayout -zz -r flow/stream.py -rd def=$(BLOCK)/6_final.def -rd out=$@ \
		-rd lefs=$(BLOCK)/lefs.txt -rd gds='build/gds/{cell}.gds'

# datasheet from the committed Liberty, with a picture of each cell from its GDS in doc/layout
datasheet: $(VENV)/done $(GDS)
	$(PY) -m bide.datasheet $(patsubst %,--lib %,$(LIBS)) --kit $(KIT_LIB) --gds build/gds --out doc/datasheet.rst

# copy the built views over the committed ones, then the files made from them
views: lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PY) -m bide.specify --lib $(TYPICAL_LIB) --models cells --out cells $(CELLS)
	$(MAKE) datasheet

signoff: gds lef block
	signoff run signoff/bf33.toml

test: $(VENV)/done build/extracted/done
	$(PY) -m pytest -q tests

clean:
	rm -rf build
