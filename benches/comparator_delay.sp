FENCOL comparator decision time and energy

* ---------------------------------------------------------------------------
* comparator_delay.sp  -  decision time and energy of fencol_comparator
* ---------------------------------------------------------------------------

* ===========================================================================
* Conditions
* ===========================================================================
.param headroom = 0.2
.param common   = {vdd - headroom}
.param input    = 1m
.param period   = 10n
.param edge     = 5n

* ===========================================================================
* Supplies
* ===========================================================================
* The comparator has a supply of its own, so energy_fj holds its cell alone.
* The clock buffer and the DEC load draw from vlogic (clock_energy_fj).
vsupply vdd      0 {vdd}
vlogic  vddlogic 0 {vdd}

* ===========================================================================
* Bitlines
* ===========================================================================
* The input sign flips after each falling clock edge, so the decisions that
* start at 15 ns and 25 ns make DEC rise and then fall. The 1 kohm source
* settles each step to 1% before the next rising edge.
vinp sourcep 0 pwl(0 {common - input/2}
+ {edge + 0.5*period + 0.5n} {common - input/2}  {edge + 0.5*period + 0.7n} {common + input/2}
+ {edge + 1.5*period + 0.5n} {common + input/2}  {edge + 1.5*period + 0.7n} {common - input/2}
+ {edge + 2.5*period + 0.5n} {common - input/2}  {edge + 2.5*period + 0.7n} {common + input/2})
vinn sourcen 0 pwl(0 {common + input/2}
+ {edge + 0.5*period + 0.5n} {common + input/2}  {edge + 0.5*period + 0.7n} {common - input/2}
+ {edge + 1.5*period + 0.5n} {common - input/2}  {edge + 1.5*period + 0.7n} {common + input/2}
+ {edge + 2.5*period + 0.5n} {common + input/2}  {edge + 2.5*period + 0.7n} {common - input/2})
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
xbitlinep inp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbitlinen inn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ===========================================================================
* Clock buffer
* ===========================================================================
vclock clocksource 0 pulse(0 {vdd} {edge} 100p 100p {period/2 - 100p} {period})
rclock clocksource clockin 200
xclock1n clockb clockin 0        0        sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
xclock1p clockb clockin vddlogic vddlogic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94
xclock2n clk    clockb  0        0        sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58  ps=5.58
xclock2p clk    clockb  vddlogic vddlogic sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ===========================================================================
* Comparator and logic load
* ===========================================================================
xdut inp inn clk dec vdd 0 fencol_comparator
xloadn decload dec 0        0        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp decload dec vddlogic vddlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cdecload decload 0 2f

.tran 10p {edge + 4*period}

* ===========================================================================
* Measurements
* ===========================================================================
.meas tran rise_delay trig v(clk) val={vdd/2} td={edge + period - 1n} rise=1
+ targ v(dec) val={vdd/2} td={edge + period - 1n} rise=1
.meas tran fall_delay trig v(clk) val={vdd/2} td={edge + 2*period - 1n} rise=1
+ targ v(dec) val={vdd/2} td={edge + 2*period - 1n} fall=1
.meas tran charge_rise integ i(vsupply) from={edge + period - 1n}   to={edge + 2*period - 1n}
.meas tran charge_fall integ i(vsupply) from={edge + 2*period - 1n} to={edge + 3*period - 1n}
.meas tran charge_clock integ i(vlogic) from={edge + period - 1n}  to={edge + 2*period - 1n}

* figures
.meas tran decision_ns      param='1e9 * rise_delay'
.meas tran decision_fall_ns param='1e9 * fall_delay'
.meas tran energy_fj        param='-1e15 * vdd * min(charge_rise, charge_fall)'
.meas tran clock_energy_fj  param='-1e15 * vdd * charge_clock'

.end
