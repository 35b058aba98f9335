# ============================================================================
# config.mk  -  OpenROAD flow settings for the FENCOL SAR logic
# ============================================================================

export DESIGN_NAME     = fencol_sar
export DESIGN_NICKNAME = fencol_sar
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FENCOL_ROOT)/rtl/fencol_sar.sv
export SDC_FILE      = $(FENCOL_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------------
# The nearest corners the PDK ships to 1.62 V and 1.98 V. At 1.60 V the cold
# library is slower than the 100 C one, and -40 C is inside the range.

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow would take the SDC's period of 10.0 for picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.55

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Left to itself the tree builder takes clkbuf_16 at every level, which is
# far more drive and clock power than the 17 sinks on clk need. It would also
# build a tree of at least three buffers under every register clock gate, and
# a second tree on clk to balance the gates' delay. Each gate drives its 5 to
# 18 registers directly instead, and timing repair fixes the hold paths that
# the gate delay opens.

export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
                  -clk_nets clk \
                  -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2}

# ----------------------------------------------------------------------------
# Port buffers
# ----------------------------------------------------------------------------
# Every port faces the analog core, whose loads and drivers the SDC gives, so
# ports are not buffered. A port buffer on cmp_clk and another on dec cost
# 0.5 ns of the comparator's half cycle at the slow corner.

export DONT_BUFFER_PORTS = 1

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# Repair after the clock tree runs from post_cts.tcl, which reads the SDC
# again once the tree is built so that port delays follow the tree. The flow
# has unset SDC_FILE by then, so the path goes under its own name.

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FENCOL_ROOT)/flow/post_cts.tcl
export FENCOL_SDC             = $(FENCOL_ROOT)/flow/constraint.sdc
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FENCOL_ROOT)/flow/corner_reports.tcl
