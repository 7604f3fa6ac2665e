# Bhilo build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KITRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := pll_vco pll_cp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

# current mirrors and divide-by-2/3 cells drawn at their signed-off sizes
MIRRORS := mirror_s mirror_m mirror_l
DIV23 := div23_s div23_m div23_l

.PHONY: all venv netlists layouts mirrors div23 divider test clean

all: venv netlists layouts mirrors div23 divider

# virtual environment
venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# schematic netlists
# xschem needs a .xschem folder in HOME, so each run gets a temporary HOME
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem
	home=$$(mktemp -d) && mkdir -p $$home/.xschem && \
	HOME=$$home XSCHEM_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(KITRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< ; status=$$?; rm -rf $$home; exit $$status
	@test -s $@

# layouts
layouts: $(LAYOUTS)

build/gds/%.gds: build/xschem/%.spice $(VENV)/.done $(wildcard bhilo/*.py bhilo/cells/*.py)
	@mkdir -p build/gds
	$(PY) -m bhilo.build $* $< $@

# mirrors, each with the netlist that its drawing returns
mirrors: $(MIRRORS:%=build/gds/%.gds)

build/gds/mirror_%.gds: $(VENV)/.done bhilo/mirror.py bhilo/ring.py bhilo/draw.py bhilo/magic.py bhilo/footprint.py
	@mkdir -p build/gds build/mirror
	$(PY) -m bhilo.mirror mirror_$* $@ build/mirror/mirror_$*.spice

# divide-by-2/3 cells, each with the netlist that its drawing returns
div23: $(DIV23:%=build/gds/%.gds)

build/gds/div23_%.gds: $(VENV)/.done bhilo/div23.py bhilo/logic.py bhilo/draw.py bhilo/layers.py
	@mkdir -p build/gds build/div23
	$(PY) -m bhilo.div23 div23_$* $@ build/div23/div23_$*.spice

# four-cell divider, with the netlist that its drawing returns
divider: build/gds/pll_div.gds

build/gds/pll_div.gds: $(VENV)/.done bhilo/divider.py bhilo/div23.py bhilo/logic.py bhilo/draw.py bhilo/layers.py
	@mkdir -p build/gds build/div
	$(PY) -m bhilo.divider $@ build/div/pll_div.spice

test: venv netlists
	$(PY) -m pytest -q tests

clean:
	rm -rf build
