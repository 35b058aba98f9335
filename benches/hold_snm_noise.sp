FENCOL bitcell hold margin by series noise sources
* ---------------------------------------------------------------------------
* hold_snm_noise.sp  -  hold SNM cross-check with swept noise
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
r1rbl  rbl_s  rbl1   {rsource}
r1rblb rbl_s  rblb1  {rsource}
r2rbl  rbl_s  rbl2   {rsource}
r2rblb rbl_s  rblb2  {rsource}
r3rbl  rbl_s  rbl3   {rsource}
r3rblb rbl_s  rblb3  {rsource}
r4rbl  rbl_s  rbl4   {rsource}
r4rblb rbl_s  rblb4  {rsource}

* Each loop is closed across two instances because the cell's own loop
* cannot be opened without editing it. Unity buffers in series with the noise
* overdrive the storage node of the half that is not used, and in DC they load
* the loop exactly as the gates they replace.
vnoise noise 0 0

* ---------------------------------------------------------------------------
* Loop holding q low
* ---------------------------------------------------------------------------
x1 rwl wwl wbl wblb rbl1 rblb1 vdd 0 fencol_cell_loaded
x2 rwl wwl wbl wblb rbl2 rblb2 vdd 0 fencol_cell_loaded

e1buf  low_q   0       x2.q   0  1
e1n    x1.q    low_q   noise  0  1
e2buf  low_qb  0       x1.qb  0  1
e2n    x2.qb   low_qb  noise  0  -1

* ---------------------------------------------------------------------------
* Loop holding q high
* ---------------------------------------------------------------------------
x3 rwl wwl wbl wblb rbl3 rblb3 vdd 0 fencol_cell_loaded
x4 rwl wwl wbl wblb rbl4 rblb4 vdd 0 fencol_cell_loaded

e3buf  high_q   0        x4.q   0  1
e3n    x3.q     high_q   noise  0  -1
e4buf  high_qb  0        x3.qb  0  1
e4n    x4.qb    high_qb  noise  0  1

.nodeset v(x2.q)=0 v(x1.qb)={vdd} v(x4.q)={vdd} v(x3.qb)=0

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.dc vnoise 0 {vdd / 2} 1m

.meas dc flip_q_low   when v(x2.q)={vdd / 2} rise=1
.meas dc flip_q_high  when v(x4.q)={vdd / 2} fall=1
.meas dc noise_lobe1_mv param='flip_q_low * 1000'
.meas dc noise_lobe2_mv param='flip_q_high * 1000'
.meas dc noise_snm_mv   param='min(flip_q_low, flip_q_high) * 1000'

.end
