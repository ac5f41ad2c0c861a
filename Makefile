# ephemeris-link: cells, tests and sign-off
SHELL := /bin/bash
BUILD := build
EPHGEN := $(BUILD)/gen/ephgen

.PHONY: all cells generator update-lef test signoff clean

all: cells

generator:
	$(MAKE) -C gen BUILD=../$(BUILD)/gen

# GDS and LEF of every cell, written under build/
cells: generator
	$(EPHGEN) --out $(BUILD)

# Copy the built LEF over the committed one after a description changes
update-lef: cells
	cp $(BUILD)/lef/*.lef lef/

test: generator
	$(MAKE) -C gen BUILD=../$(BUILD)/gen test

signoff: cells
	signoff run signoff/eph.toml

clean:
	rm -rf $(BUILD)
