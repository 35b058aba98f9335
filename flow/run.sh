#!/usr/bin/env bash
# ============================================================================
# run.sh  -  SAR logic through the OpenROAD flow, then its power
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Every run starts clean, so no report of an earlier run can stand in for a
# stage that failed. The tools keep their settings under the run too.
rm -rf "$work"
mkdir -p "$work/home"
cd "$work"
export HOME=$work/home

results=$work/results/sky130hd/fencol_sar/base
reports=$work/reports/sky130hd/fencol_sar/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FENCOL_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish

# ----------------------------------------------------------------------------
# One operation of the routed netlist
# ----------------------------------------------------------------------------
# UNIT_DELAY gives the PDK's flip-flop and latch models 0.1 ns from clock to
# output, so registers on the two clock edges and the gated clocks never race
# in the same time step.

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o power_tb.vvp \
    "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
    "$results/6_final.v" "$root/flow/power_tb.sv" > power_tb_compile.log 2>&1
vvp -n power_tb.vvp > power_tb.log 2>&1
grep -q "^PASS power_tb" power_tb.log

# ----------------------------------------------------------------------------
# Power at the typical corner
# ----------------------------------------------------------------------------

RESULTS_DIR=$results REPORTS_DIR=$reports POWER_VCD=$work/power_tb.vcd \
TYPICAL_LIB_FILE=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    openroad -no_init -no_splash -threads "${NUM_CORES:-2}" -exit "$root/flow/power.tcl" > power.log 2>&1
