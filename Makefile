# ---------------------------------------------------------------------------
# Makefile  -  FENCOL build, benches and sign-off
# ---------------------------------------------------------------------------
SHELL  := /bin/bash
VENV   := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG ?= signoff/fencol.toml
CORNER ?= tt
SAMPLES ?= 8
CROSSINGS := ss_cold_nominal_rc,ff_hot_low_supply,ss_cold_low_rc,ff_hot_high_rc

.PHONY: all column test pytest signoff setup rtl gds png plots netlists tables bench bench-times column-mismatch crossings estimates clean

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

gds: build/gds/fencol_array.gds build/gds/fencol_replica.gds

build/gds/fencol_array.gds: layout/fencol_array.py $(VENV)/.installed
	$(PYTHON) layout/fencol_array.py $@

build/gds/fencol_replica.gds: layout/fencol_replica.py layout/fencol_array.py $(VENV)/.installed
	$(PYTHON) layout/fencol_replica.py $@

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

column: setup rtl gds
	signoff sim $(CONFIG) column --corner $(CORNER)

bench: setup rtl gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup rtl gds pytest signoff

pytest: setup rtl gds
	$(PYTHON) -m pytest -q tests

# The three configurations run at once, each with its own share of the cores
# and its own log, and any failing fails the target. The column takes what the
# array and the replica leave. Under four cores each takes every core, so the
# short sample runs of the array and the replica fill the gaps between the
# column's long runs.
CORES := $(shell nproc)

signoff: setup rtl gds
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi
	@mkdir -p build/logs
	@if [ $(CORES) -ge 4 ]; then \
	    array_cores=$$(( $(CORES) / 4 )); column_cores=$$(( $(CORES) - array_cores - 1 )); replica_cores=1; \
	else \
	    array_cores=$(CORES); column_cores=$(CORES); replica_cores=$(CORES); \
	fi; \
	signoff run -j $$column_cores signoff/fencol.toml > build/logs/fencol.log 2>&1 & column=$$!; \
	signoff run -j $$array_cores signoff/fencol_array.toml > build/logs/fencol_array.log 2>&1 & array=$$!; \
	signoff run -j $$replica_cores signoff/fencol_replica.toml > build/logs/fencol_replica.log 2>&1 & replica=$$!; \
	wait $$column; column_rc=$$?; wait $$array; array_rc=$$?; wait $$replica; replica_rc=$$?; \
	cat build/logs/fencol.log build/logs/fencol_array.log build/logs/fencol_replica.log; \
	test $$column_rc -eq 0 && test $$array_rc -eq 0 && test $$replica_rc -eq 0

# ---------------------------------------------------------------------------
# Runs outside CI
# ---------------------------------------------------------------------------
# Each leaves its tables and logs under build/.

crossings: setup rtl gds
	signoff sim -j 1 --out build/crossings/dc tools/crossings.toml \
	    hold_snm read_snm write_margin comparator_delay --corner $(CROSSINGS); dc=$$?; \
	signoff sim -j 1 --samples 0 --out build/crossings/transient tools/crossings.toml \
	    bitline_step pulse_trip replica_tracking --corner $(CROSSINGS); transient=$$?; \
	test $$dc -eq 0 && test $$transient -eq 0

# MISMATCH_OUT, when set, keeps a run's folder apart from the default one.
MISMATCH_CORNERS ?= tt,ss_cold
MISMATCH_JOBS    ?= 4

column-mismatch: setup rtl gds
	signoff sim -j $(MISMATCH_JOBS) $(if $(MISMATCH_OUT),--out $(MISMATCH_OUT)) \
	    tools/column_mismatch.toml column_mismatch --corner $(MISMATCH_CORNERS) --samples $(SAMPLES)

estimates: setup rtl gds
	signoff sim -j 1 tools/estimates.toml comparator_noise bitline_capacitance share_switch --corner $(CORNER)

# Rewrites the README's bench-time table from the run folders that make test
# leaves, with RUN naming the run.
RUN ?= the last sign-off

bench-times: setup
	$(PYTHON) tools/bench_times.py --build build/signoff --title "$(RUN)"

# ---------------------------------------------------------------------------
# SAR logic flow
# ---------------------------------------------------------------------------
# Leaves the flow's results and reports under build/flow/.

.PHONY: flow

flow:
	flow/run.sh

# ---------------------------------------------------------------------------
# Model sweep
# ---------------------------------------------------------------------------
# Outside CI, one corner and one simulation at a time. Leaves its table in
# build/model_sweep/model_sweep.md and each draw's code errors beside it.

.PHONY: model-sweep
DRAWS ?= 10000

model-sweep: setup rtl gds
	$(PYTHON) tools/model_sweep.py --draws $(DRAWS)

# ---------------------------------------------------------------------------
# Generated files
# ---------------------------------------------------------------------------

netlists: setup
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) tools/gen_column_bench.py

tables: setup
	$(PYTHON) tools/device_tables.py

png: gds
	klayout -zz -r doc/render_array.py -rd gds=build/gds/fencol_array.gds -rd png=doc/fencol_array.png
	klayout -zz -r doc/render_array.py -rd gds=build/gds/fencol_replica.gds -rd png=doc/fencol_replica.png

# Draws the datasheet's plots from the run folders that make test leaves.
plots: setup
	$(PYTHON) doc/plots.py build/signoff/fencol doc

clean:
	rm -rf build
