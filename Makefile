# ---------------------------------------------------------------------------
# Makefile  -  FENCOL build, benches and sign-off
# ---------------------------------------------------------------------------
SHELL  := /bin/bash
VENV   := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG ?= signoff/fencol.toml
CORNER ?= tt

.PHONY: all column test pytest signoff setup rtl netlists tables bench crossings estimates clean

all: column

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

rtl: build/rtl/fencol_sar.vvp

build/rtl/fencol_sar.vvp: rtl/fencol_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

column: setup rtl
	signoff sim $(CONFIG) column --corner $(CORNER)

bench: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup rtl pytest signoff

pytest: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Runs outside CI
# ---------------------------------------------------------------------------
# Each writes its figures under build/ and runs one simulation at a time.

crossings: setup rtl
	$(PYTHON) tools/crossings.py $(BENCHES)

estimates: setup
	signoff sim -j 1 tools/estimates.toml comparator_noise bitline_capacitance --corner $(CORNER)

# ---------------------------------------------------------------------------
# Generated files
# ---------------------------------------------------------------------------

netlists: setup
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) tools/gen_column_bench.py

tables: setup
	$(PYTHON) tools/device_tables.py

clean:
	rm -rf build
