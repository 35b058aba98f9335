FENCOL bitcell read margin by series noise sources
* ---------------------------------------------------------------------------
* read_snm_noise.sp  -  read SNM cross-check with swept noise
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
r5rbl  rbl_s  rbl5   {rsource}
r5rblb rbl_s  rblb5  {rsource}
r6rbl  rbl_s  rbl6   {rsource}
r6rblb rbl_s  rblb6  {rsource}
r7rbl  rbl_s  rbl7   {rsource}
r7rblb rbl_s  rblb7  {rsource}
r8rbl  rbl_s  rbl8   {rsource}
r8rblb rbl_s  rblb8  {rsource}

* write drivers, WBL at WDATA and WBLB at its complement
xdrv0 pre_b wdata0 a0 b0 r0 wbl0 wblb0 vdd 0 fencol_precharge
xdrv1 pre_b wdata1 a1 b1 r1 wbl1 wblb1 vdd 0 fencol_precharge

* Each loop is closed across two instances because the cell's own loop
* cannot be opened without editing it. Unity buffers in series with the noise
* overdrive the storage node of the half that is not used, and in DC they load
* the loop exactly as the gates they replace.
vnoise noise 0 0

* ---------------------------------------------------------------------------
* Write data zero
* ---------------------------------------------------------------------------
* loop holding q low
x1 rwl wwl wbl0 wblb0 rbl1 rblb1 vdd 0 fencol_cell
x2 rwl wwl wbl0 wblb0 rbl2 rblb2 vdd 0 fencol_cell
e1buf  buf1  0     x2.q   0  1
e1n    x1.q  buf1  noise  0  1
e2buf  buf2  0     x1.qb  0  1
e2n    x2.qb buf2  noise  0  -1

* loop holding q high
x3 rwl wwl wbl0 wblb0 rbl3 rblb3 vdd 0 fencol_cell
x4 rwl wwl wbl0 wblb0 rbl4 rblb4 vdd 0 fencol_cell
e3buf  buf3  0     x4.q   0  1
e3n    x3.q  buf3  noise  0  -1
e4buf  buf4  0     x3.qb  0  1
e4n    x4.qb buf4  noise  0  1

* ---------------------------------------------------------------------------
* Write data one
* ---------------------------------------------------------------------------
* loop holding q low
x5 rwl wwl wbl1 wblb1 rbl5 rblb5 vdd 0 fencol_cell
x6 rwl wwl wbl1 wblb1 rbl6 rblb6 vdd 0 fencol_cell
e5buf  buf5  0     x6.q   0  1
e5n    x5.q  buf5  noise  0  1
e6buf  buf6  0     x5.qb  0  1
e6n    x6.qb buf6  noise  0  -1

* loop holding q high
x7 rwl wwl wbl1 wblb1 rbl7 rblb7 vdd 0 fencol_cell
x8 rwl wwl wbl1 wblb1 rbl8 rblb8 vdd 0 fencol_cell
e7buf  buf7  0     x8.q   0  1
e7n    x7.q  buf7  noise  0  -1
e8buf  buf8  0     x7.qb  0  1
e8n    x8.qb buf8  noise  0  1

.nodeset v(x2.q)=0 v(x1.qb)={vdd} v(x4.q)={vdd} v(x3.qb)=0
.nodeset v(x6.q)=0 v(x5.qb)={vdd} v(x8.q)={vdd} v(x7.qb)=0

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.dc vnoise 0 {vdd / 2} 1m

.meas dc flip_zero_low   when v(x2.q)={vdd / 2} rise=1
.meas dc flip_zero_high  when v(x4.q)={vdd / 2} fall=1
.meas dc flip_one_low    when v(x6.q)={vdd / 2} rise=1
.meas dc flip_one_high   when v(x8.q)={vdd / 2} fall=1
.meas dc noise_read_wdata0_mv param='min(flip_zero_low, flip_zero_high) * 1000'
.meas dc noise_read_wdata1_mv param='min(flip_one_low, flip_one_high) * 1000'
.meas dc noise_read_mv        param='min(noise_read_wdata0_mv, noise_read_wdata1_mv)'

.end
