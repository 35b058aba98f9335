# ============================================================================
# power.tcl  -  Power of the routed logic over one operation
# ============================================================================

read_liberty $::env(TYPICAL_LIB_FILE)
read_db      $::env(RESULTS_DIR)/6_final.odb
read_sdc     $::env(RESULTS_DIR)/6_1_fill.sdc
read_spef    $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_power > $::env(REPORTS_DIR)/6_power_typical.rpt
