# ephemeris-link: cells, tests and sign-off
SHELL := /bin/bash
BUILD := build
EPHGEN := $(BUILD)/gen/ephgen
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

.PHONY: all cells generator update-lef test test-gds check-hardening signoff clean

all: cells

generator:
	$(MAKE) -C gen BUILD=../$(BUILD)/gen

# GDS and LEF of every cell, written under build/
cells: generator
	$(EPHGEN) --out $(BUILD)

# Copy the built LEF over the committed one after a description changes
update-lef: cells
	cp $(BUILD)/lef/*.lef lef/

# Python packages of our own checks, pinned
$(VENV)/ready: tests/requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r tests/requirements.txt
	touch $@

test: cells $(VENV)/ready
	$(MAKE) -C gen BUILD=../$(BUILD)/gen test
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m checks.hardening

test-gds: $(VENV)/ready
	$(PYTHON) -m pytest -q tests/test_gds.py

check-hardening: $(VENV)/ready
	$(PYTHON) -m checks.hardening

signoff: cells
	signoff run signoff/eph.toml

clean:
	rm -rf $(BUILD)
