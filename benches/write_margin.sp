FENCOL bitcell write butterfly through the write driver
* ---------------------------------------------------------------------------
* write_margin.sp  -  bitcell write-mode butterfly, both data values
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
* The forced node of each instance pushes current into its own write
* bitline through the open access device. A driver of its own keeps that
* current off the bitline of the half that is traced.
xdrv1 pre_b wdata0 a1 b1 r1 wbl1 wblb1 vdd 0 fencol_precharge
xdrv2 pre_b wdata0 a2 b2 r2 wbl2 wblb2 vdd 0 fencol_precharge
xdrv3 pre_b wdata1 a3 b3 r3 wbl3 wblb3 vdd 0 fencol_precharge
xdrv4 pre_b wdata1 a4 b4 r4 wbl4 wblb4 vdd 0 fencol_precharge

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
* x1 and x2 write a zero into q, x3 and x4 a one. Curve A is the qb half of
* the first instance of each pair, curve B the q half of the second.
x1 rwl wwl wbl1 wblb1 rbl1 rblb1 vdd 0 fencol_cell
x2 rwl wwl wbl2 wblb2 rbl2 rblb2 vdd 0 fencol_cell
x3 rwl wwl wbl3 wblb3 rbl3 rblb3 vdd 0 fencol_cell
x4 rwl wwl wbl4 wblb4 rbl4 rblb4 vdd 0 fencol_cell

* forcing sources
vsweep sweep  0     0
vfq1   x1.q   sweep 0
vfqb2  x2.qb  sweep 0
vfq3   x3.q   sweep 0
vfqb4  x4.qb  sweep 0

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
* A 2 mV step reads every 30-sample margin within 0.01 mV of a 1 mV step.
.options klu bypass=1
.dc vsweep 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
run
wrdata write_zero.txt v(x1.qb) v(x2.q)
wrdata write_one.txt  v(x3.qb) v(x4.q)
rusage all
.endc

.end
