FENCOL bitcell write margin by series noise sources
* ---------------------------------------------------------------------------
* write_margin_noise.sp  -  write margin cross-check with swept noise
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
.param rsource  = 1k

vsup  vdd    0  {vdd}
vwwl  wwl    0  {vdd}
vrwl  rwl    0  0
vrbl  rbl_s  0  {vdd}
vpre  pre_b  0  0
vdat0 wdata0 0  0
vdat1 wdata1 0  {vdd}

* read bitlines held at their precharge level, one pair per instance
r1rbl  rbl_s  rbl1   {rsource}
r1rblb rbl_s  rblb1  {rsource}
r2rbl  rbl_s  rbl2   {rsource}
r2rblb rbl_s  rblb2  {rsource}
r3rbl  rbl_s  rbl3   {rsource}
r3rblb rbl_s  rblb3  {rsource}
r4rbl  rbl_s  rbl4   {rsource}
r4rblb rbl_s  rblb4  {rsource}

* write drivers, one per instance
* The overdriven node of each instance pushes current into its own write
* bitline through the open access device, so every instance gets a driver of
* its own.
xdrv1 pre_b wdata0 a1 b1 r1 wbl1 wblb1 vdd 0 fencol_precharge
xdrv2 pre_b wdata0 a2 b2 r2 wbl2 wblb2 vdd 0 fencol_precharge
xdrv3 pre_b wdata1 a3 b3 r3 wbl3 wblb3 vdd 0 fencol_precharge
xdrv4 pre_b wdata1 a4 b4 r4 wbl4 wblb4 vdd 0 fencol_precharge

* Loops are closed across two instances as in the hold cross-check. Here the
* noise opposes the write. The sweep starts from the supply, where the old
* state still holds, and falls through zero, so the loop follows the old
* state until it vanishes. The noise at that point is the write margin,
* negative when the cell cannot be written at all.
*
* The old state is read as the side of q = qb on which the loop rests, not as
* q against VDD/2, because the open access device holds the written node
* low even where the old state survives (q near 0.5 V at tt with 0.9 V of
* noise). At sf_cold that node stays below 0.2 V up to half the supply,
* hence the sweep from the full supply.
vnoise noise 0 0

* ---------------------------------------------------------------------------
* Writing zero over a one
* ---------------------------------------------------------------------------
x1 rwl wwl wbl1 wblb1 rbl1 rblb1 vdd 0 fencol_cell
x2 rwl wwl wbl2 wblb2 rbl2 rblb2 vdd 0 fencol_cell
e1buf  buf1  0     x2.q   0  1
e1n    x1.q  buf1  noise  0  1
e2buf  buf2  0     x1.qb  0  1
e2n    x2.qb buf2  noise  0  -1

* ---------------------------------------------------------------------------
* Writing one over a zero
* ---------------------------------------------------------------------------
x3 rwl wwl wbl3 wblb3 rbl3 rblb3 vdd 0 fencol_cell
x4 rwl wwl wbl4 wblb4 rbl4 rblb4 vdd 0 fencol_cell
e3buf  buf3  0     x4.q   0  1
e3n    x3.q  buf3  noise  0  -1
e4buf  buf4  0     x3.qb  0  1
e4n    x4.qb buf4  noise  0  1

.nodeset v(x2.q)={vdd} v(x1.qb)=0 v(x4.q)=0 v(x3.qb)={vdd}

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.dc vnoise {vdd} {-vdd / 2} -1m

.meas dc stop_zero when v(x2.q)=v(x1.qb) fall=1
.meas dc stop_one  when v(x4.q)=v(x3.qb) rise=1
.meas dc noise_write_zero_mv param='stop_zero * 1000'
.meas dc noise_write_one_mv  param='stop_one * 1000'
.meas dc noise_write_mv      param='min(stop_zero, stop_one) * 1000'

.end
