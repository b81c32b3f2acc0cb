# bf33 build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(shell $(PYTHON) -c 'from bide.library import configured_cells; print(*configured_cells())')
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard bide/*.py) $(wildcard cells/*.spice) $(wildcard cells/*.v)

.PHONY: all gds lef views signoff test clean

all: gds lef signoff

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

# copy the built views over the committed ones
views: lef
	cp build/lef/*.lef lef/

signoff: gds lef
	signoff run signoff/bf33.toml

test: $(VENV)/done
	$(PY) -m pytest -q tests

clean:
	rm -rf build
