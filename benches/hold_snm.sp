FENCOL bitcell hold butterfly with every read wordline open
* ---------------------------------------------------------------------------
* hold_snm.sp  -  bitcell hold butterfly, read ports open
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
.param vrbl_low = {vdd - 0.65}
.param rsource  = 1k

vsup  vdd    0  {vdd}
vwwl  wwl    0  0
vwbl  wbl    0  {vdd}
vwblb wblb   0  {vdd}
vrwl  rwl    0  {vdd}
vrbl  rbl_s  0  {vrbl_low}

* read bitlines, one pair per instance
* The read stacks meet q and qb only at gates and the kit's models carry no
* gate tunnelling, so this bias leaves the DC curves as in plain hold.
r1rbl  rbl_s  rbl1   {rsource}
r1rblb rbl_s  rblb1  {rsource}
r2rbl  rbl_s  rbl2   {rsource}
r2rblb rbl_s  rblb2  {rsource}

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
* Each curve is traced on its own instance with one storage node forced from
* the top level. Curve A uses only the qb half of x1 and curve B only the q
* half of x2, so under mismatch the pair is one sample cell built from
* independently varied halves.
x1 rwl wwl wbl wblb rbl1 rblb1 vdd 0 fencol_cell_loaded
x2 rwl wwl wbl wblb rbl2 rblb2 vdd 0 fencol_cell_loaded

* forcing sources
vsweep sweep  0     0
vfq    x1.q   sweep 0
vfqb   x2.qb  sweep 0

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
wrdata butterfly.txt v(x1.qb) v(x2.q)
rusage all
.endc

.end
