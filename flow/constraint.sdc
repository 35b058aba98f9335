# ============================================================================
# constraint.sdc  -  FENCOL SAR logic clock and port timing
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set neighbour_inputs [get_ports {rst_n start in_word wen wsel wdata}]
set comparator       [get_ports dec]
set pulse_end        [get_ports trip]
set data_outputs     [get_ports {code done err busy pre_b rfsh eval samp pos neg wsel_c wdata_c in_c}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------
# Delays count from the mean clock arrival at the registers, as a neighbour
# on the same tree sees it. dec counts from the rising edge of cmp_clk at its
# port, because the comparator decides within 2 ns of that edge, and 0.5 ns
# more covers the core's input buffer and the wire back. trip ends the read
# pulse within 6 ns of eval.

set outside [at_mean_arrival clk]
set strobe  [list -clock clk -reference_pin [get_ports cmp_clk]]

set_input_delay  {*}$outside -min 0.1 $neighbour_inputs
set_input_delay  {*}$outside -max 2.0 $neighbour_inputs
set_input_delay  {*}$strobe  -min 0.3 $comparator
set_input_delay  {*}$strobe  -max 2.5 $comparator
set_input_delay  {*}$outside -min 0.1 $pulse_end
set_input_delay  {*}$outside -max 6.0 $pulse_end
set_output_delay {*}$outside -min 0.0 $data_outputs
set_output_delay {*}$outside -max 2.0 $data_outputs

# cmp_clk and wen_c are the clock-gate outputs that strobe the comparator and
# open the write wordline. The gates' own checks time their enables, so the
# two ports carry no output delay.
