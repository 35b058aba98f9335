FENCOL model parameters, comparator offset and decision time
* ---------------------------------------------------------------------------
* offset.sp  -  Comparator offset on a slow ramp
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ===========================================================================
* Conditions
* ===========================================================================
* The comparator_offset bench with a shorter ramp, from -8 to +8 mV in
* 0.1 mV steps, one decision a step.
.param common    = {vdd - 0.2}
.param period    = 10n
.param edge      = 5n
.param first     = -8m
.param last      = 8m
.param increment = 0.1m
.param start     = 20n
.param ramp      = {(last - first) / increment * period}
.csparam period  = {period}
.csparam edge    = {edge}
.csparam start   = {start}

vsupply vdd 0 {vdd}

* bitlines, floating for the length of one decision
vinp sourcep 0 pwl(0 {common + first/2} {start} {common + first/2} {start + ramp} {common + last/2})
vinn sourcen 0 pwl(0 {common - first/2} {start} {common - first/2} {start + ramp} {common - last/2})
rsourcep sourcep inp 100k
rsourcen sourcen inn 100k
xbitlinep inp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbitlinen inn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* clock through the core's input buffer
vclock clocksource 0 pulse(0 {vdd} {edge} 100p 100p {period/2 - 100p} {period})
rclock clocksource clockin 1k
xclock clockin clk vdd 0 fencol_inbuf

* comparator and logic load
xdut inp inn clk dec vdd 0 fencol_comparator
xloadn decload dec 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp decload dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cdecload decload 0 2f

.tran 50p {start + ramp + 2*period}

* ===========================================================================
* Measures
* ===========================================================================
* The decision that first sets DEC is the last clock edge before DEC rises.
* The offset is inp - inn at that edge, and the decision time runs from the
* clock at the comparator to DEC at half swing.
.control
run
let half = 0.5 * v(vdd)[0]
let inputs = v(inp) - v(inn)
meas tran dec_at_start find v(dec) at=$&start
if dec_at_start > half
  echo error: DEC is already high at the start of the ramp
else
  meas tran dec_rise when v(dec)=$&half rise=1 td=$&start
  let source_edge = edge + floor((dec_rise - edge) / period) * period
  meas tran clock_edge when v(clk)=$&half rise=1 td=$&source_edge
  meas tran input_at_decision find inputs at=$&clock_edge
  let offset_v = input_at_decision
  let decision_time_s = dec_rise - clock_edge
  print offset_v decision_time_s
end
.endc

.end
