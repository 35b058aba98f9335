# ============================================================================
# post_cts.tcl  -  Clock gates at the root, then timing repair
# ============================================================================

# ----------------------------------------------------------------------------
# Clock gates at the root
# ----------------------------------------------------------------------------
# The tree builder hangs the clock gates' inverters on its leaves, so cmp_clk
# rose a whole gate chain after the register clocks. Their inputs are moved to
# the root net, which gives the comparator's decision 0.7 ns more of the low
# phase at the slow corner.

set block [ord::get_db_block]
set root  [[$block findBTerm clk] getNet]

foreach gate {comparator_gate.latch_gate write_gate.latch_gate} {
    set inverter ""
    foreach pin [[[[$block findInst $gate] findITerm CLK] getNet] getITerms] {
        if {[$pin isOutputSignal]} {
            set inverter [$pin getInst]
        }
    }
    if {$inverter eq "" || ![regexp {__(clk)?inv_\d+$} [[$inverter getMaster] getName]]} {
        error "no inverter drives the clock pin of $gate"
    }
    set input [$inverter findITerm A]
    $input disconnect
    $input connect $root
}

# ----------------------------------------------------------------------------
# Repair
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(FENCOL_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
