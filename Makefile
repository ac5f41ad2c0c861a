# ephemeris-link: cells, characterisation, tests and sign-off
SHELL := /bin/bash
BUILD := build
EPHGEN := $(BUILD)/gen/ephgen
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CHAR_INPUTS := $(wildcard char/*.py) char/kit_cells.toml $(wildcard cells/*/*.toml cells/*/*.cdl) signoff/eph.toml signoff/eph.limits.toml

.PHONY: all cells char update-lef update-lib specify datasheets compare tail-stack tie-start pin-access grid-vias test test-gds check-hardening check-edges signoff clean FORCE

all: cells char

# Generator, rebuilt by its own Makefile object by object, on every core that
# this process may use, when a source changes
JOBS ?= $(shell nproc)

$(EPHGEN): FORCE
	$(MAKE) -C gen -j$(JOBS) BUILD=../$(BUILD)/gen

# GDS and LEF of every cell, written under build/. Old LEF goes first, so that
# a file that the generator no longer writes is not copied back by update-lef.
$(BUILD)/cells.done: $(EPHGEN)
	rm -f $(BUILD)/lef/*.lef
	$(EPHGEN) --out $(BUILD)
	touch $@

cells: $(BUILD)/cells.done

# Copy the built LEF over the committed one after a description changes
update-lef: cells
	rm -f lef/*.lef
	cp $(BUILD)/lef/*.lef lef/

# Liberty of every corner under build/lib, from the netlists of signoff extract
$(BUILD)/char.done: $(BUILD)/cells.done $(CHAR_INPUTS) $(VENV)/ready
	signoff extract signoff/eph.toml
	$(PYTHON) -m char
	touch $@

char: $(BUILD)/char.done

# Copy the built Liberty over the committed one and renew the Verilog delays
update-lib: char
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m char.specify

specify: $(VENV)/ready
	$(PYTHON) -m char.specify

datasheets: cells $(VENV)/ready
	$(PYTHON) -m char.datasheet

# Each CMOS row cell beside its nearest kit cell, both through char/ at tt.
# PAIRS names some of our cells to compare only those; every kit cell is
# characterised all the same, and a cell of ours that is not built fails.
KIT_CELLS := $(shell sed -n 's/^\[\(.*\)\]$$/\1/p' char/kit_cells.toml)

compare: char
	signoff extract signoff/eph.toml $(KIT_CELLS)
	$(PYTHON) -m char --cells $(KIT_CELLS) --corners tt --out $(BUILD)/compare --prefix kit
	$(PYTHON) -m char.compare $(if $(PAIRS),--pairs $(PAIRS))

# eph_tie from both start states at every PVT point, on its extracted netlist
tie-start: char
	$(PYTHON) benches/tie.py --jobs $(JOBS)

# The tail-stack study's tables, from the extracted eph_cmlbias
tail-stack: char
	$(PYTHON) studies/tail_stack.py

# Pin access time of each committed LEF, one OpenROAD run a cell on one core
pin-access: $(EPHGEN)
	@for cell in $$($(EPHGEN) --list); do \
	  CELL=$$cell openroad -no_init -exit block/pin_access.tcl > $(BUILD)/pin_access_$$cell.log 2>&1 || { tail $(BUILD)/pin_access_$$cell.log; exit 1; }; \
	  grep '^pin_access ' $(BUILD)/pin_access_$$cell.log || { echo "pin_access: no time for $$cell"; exit 1; }; \
	done

# The flow scripts' power grid over rows of every cell: the via band its stacks ask
# for, and each cell's gap to them at its worst x and over the bias cell's VDD risers
grid-vias:
	POSITIONS="eph_cmlbias:14.685 eph_cmlbias:30.11" openroad -no_init -exit block/grid_vias.tcl > $(BUILD)/grid_vias.log 2>&1 || { grep -v INFO $(BUILD)/grid_vias.log | tail -20; exit 1; }
	grep '^band \|^cell \|^grid_vias' $(BUILD)/grid_vias.log

# Python packages of our own checks, pinned
$(VENV)/ready: tests/requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r tests/requirements.txt
	touch $@

test: cells char
	$(MAKE) -C gen -j$(JOBS) BUILD=../$(BUILD)/gen test
	$(PYTHON) -m pytest -q -n $(JOBS) tests
	$(PYTHON) -m checks.hardening
	$(PYTHON) -m char.specify --check
	$(PYTHON) benches/tie.py --jobs $(JOBS)

test-gds: $(VENV)/ready
	$(PYTHON) -m pytest -q tests/test_gds.py

check-hardening: $(VENV)/ready
	$(PYTHON) -m checks.hardening

check-edges: $(VENV)/ready
	$(PYTHON) -m checks.cell_edges

signoff: cells char
	signoff run signoff/eph.toml

clean:
	rm -rf $(BUILD)
