FENCOL read stack current, one stack of the bitcell with both gates high
* ---------------------------------------------------------------------------
* stack_current.sp  -  Read stack current at VDD - 0.3 V
* ---------------------------------------------------------------------------

* bias
* The write port is held open on a one, so q sits at VDD on the storage gate
* of the RBL stack and qb at ground on the RBLB stack.
vsup vdd  0 {vdd}
vwwl wwl  0 {vdd}
vwbl wbl  0 {vdd}
vwbb wblb 0 0
vrwl rwl  0 {vdd}
vrbl rbl_s 0 {vdd-0.3}
vrbb rbb_s 0 {vdd-0.3}

* bitline sources
* 200 ohm drops about 2.5 mV at 12.6 uA, which moves the stack current by
* well under 0.1%.
vsense rbl_s rbl_m 0
rrbl   rbl_m rbl   200
rrbb   rbb_s rblb  200

* cell
xcell rwl wwl wbl wblb rbl rblb vdd 0 fencol_cell

.ic v(xcell.q)={vdd} v(xcell.qb)=0
.tran 0.05n 10n

* current and drain level
.meas tran stack_current find i(vsense) at=9n
.meas tran stack_ua      param='stack_current*1e6'
.meas tran drain_v       find v(rbl) at=9n
.meas tran mid_v         find v(xcell.rmid_q) at=9n
.end
