FENCOL bitcell read butterfly with the read port active
* ---------------------------------------------------------------------------
* read_snm.sp  -  bitcell read butterfly, write bitlines driven
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
.param vrbl_low = {vdd - 0.65}
.param rsource  = 1k

vsup  vdd    0  {vdd}
vwwl  wwl    0  0
vrwl  rwl    0  {vdd}
vrbl  rbl_s  0  {vrbl_low}
vpre  pre_b  0  0
vdat0 wdata0 0  0
vdat1 wdata1 0  {vdd}

* read bitlines at their lowest level, one pair per instance
r1rbl  rbl_s  rbl1   {rsource}
r1rblb rbl_s  rblb1  {rsource}
r2rbl  rbl_s  rbl2   {rsource}
r2rblb rbl_s  rblb2  {rsource}
r3rbl  rbl_s  rbl3   {rsource}
r3rblb rbl_s  rblb3  {rsource}
r4rbl  rbl_s  rbl4   {rsource}
r4rblb rbl_s  rblb4  {rsource}

* write drivers
* During a read the write driver holds WBL at WDATA and WBLB at its
* complement, so one off write access device of every cell sees a grounded
* bitline. Both data values are traced because each one loads the other
* storage node. Precharge is held on to keep A, B and R from floating in DC.
xdrv0 pre_b wdata0 a0 b0 r0 wbl0 wblb0 vdd 0 fencol_precharge
xdrv1 pre_b wdata1 a1 b1 r1 wbl1 wblb1 vdd 0 fencol_precharge

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
* As in the hold bench, curve A uses only the qb half of one instance and
* curve B only the q half of another, so each butterfly is one sample cell
* built from independently varied halves.
x1 rwl wwl wbl0 wblb0 rbl1 rblb1 vdd 0 fencol_cell
x2 rwl wwl wbl0 wblb0 rbl2 rblb2 vdd 0 fencol_cell
x3 rwl wwl wbl1 wblb1 rbl3 rblb3 vdd 0 fencol_cell
x4 rwl wwl wbl1 wblb1 rbl4 rblb4 vdd 0 fencol_cell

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
wrdata read_wdata0.txt v(x1.qb) v(x2.q)
wrdata read_wdata1.txt v(x3.qb) v(x4.q)
rusage all
.endc

.end
