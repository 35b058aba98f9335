FENCOL comparator offset from a slow differential ramp

* ---------------------------------------------------------------------------
* comparator_offset.sp  -  offset of fencol_comparator on a slow ramp
* ---------------------------------------------------------------------------

* ===========================================================================
* Conditions
* ===========================================================================
.param headroom  = 0.2
.param common    = {vdd - headroom}
.param period    = 10n
.param edge      = 5n
.param first     = -16m
.param last      = 16m
.param increment = 0.1m
.param start     = 20n
.param ramp      = {(last - first) / increment * period}
.csparam period  = {period}
.csparam edge    = {edge}
.csparam start   = {start}

* ===========================================================================
* Supply
* ===========================================================================
vsupply vdd 0 {vdd}

* ===========================================================================
* Bitlines
* ===========================================================================
* The 100 kohm sources leave each bitline floating for the length of one
* decision, as the array does, so kickback is seen at full size. The ramp
* lags 80 ns behind the sources on both sides alike, and the offset is read
* at the bitlines themselves.
vinp sourcep 0 pwl(0 {common + first/2} {start} {common + first/2} {start + ramp} {common + last/2})
vinn sourcen 0 pwl(0 {common - first/2} {start} {common - first/2} {start + ramp} {common - last/2})
rsourcep sourcep inp 100k
rsourcen sourcen inn 100k
xbitlinep inp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbitlinen inn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ===========================================================================
* Clock buffer
* ===========================================================================
vclock clocksource 0 pulse(0 {vdd} {edge} 100p 100p {period/2 - 100p} {period})
rclock clocksource clockin 200
xclock1n clockb clockin 0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
xclock1p clockb clockin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94
xclock2n clk    clockb  0   0   sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58  ps=5.58
xclock2p clk    clockb  vdd vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ===========================================================================
* Comparator and logic load
* ===========================================================================
xdut inp inn clk dec vdd 0 fencol_comparator
xloadn decload dec 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp decload dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cdecload decload 0 2f

.options klu bypass=1
.tran 50p {start + ramp + 2*period}

* ===========================================================================
* Measurements
* ===========================================================================
* DEC first rises after the decision that set it, so the decision edge is the
* last clock edge before that rise. The differential is read as that edge
* starts, before its own kickback. A sample whose offset lies outside the
* ramp stops the run with an error, since no figure would be right.
.control
run
let half = 0.5 * v(vdd)[0]
let inputs = v(inp) - v(inn)
meas tran dec_at_start find v(dec) at=$&start
if dec_at_start > half
  echo error: DEC is already high at the start of the ramp
else
  meas tran dec_rise when v(dec)=$&half rise=1 td=$&start
  let decision = edge + floor((dec_rise - edge) / period) * period
  let settled = decision + period
  meas tran input_at_decision find inputs at=$&decision
  meas tran bitline_at_decision find v(inp) at=$&decision
  meas tran bitline_high max v(inp) from=$&decision to=$&settled
  meas tran bitline_low min v(inp) from=$&decision to=$&settled
  meas tran input_high max inputs from=$&decision to=$&settled
  meas tran input_low min inputs from=$&decision to=$&settled

  * figures
  let offset_mv = 1000 * input_at_decision
  let up = bitline_high - bitline_at_decision
  let down = bitline_at_decision - bitline_low
  let kickback_mv = 500 * (up + down + abs(up - down))
  let up = input_high - input_at_decision
  let down = input_at_decision - input_low
  let kickback_differential_mv = 500 * (up + down + abs(up - down))
  print offset_mv kickback_mv kickback_differential_mv
end
rusage all
.endc

.end
