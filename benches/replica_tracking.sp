FENCOL replica tracking, one array row and the full replica in one pulse
* ---------------------------------------------------------------------------
* replica_tracking.sp  -  Swing of R over sixteen array steps
* ---------------------------------------------------------------------------
.include spice/fencol_inbuf.sp
.include spice/fencol_rowdrv.sp
.include spice/fencol_pulse.sp
.include spice/fencol_precharge.sp
.include spice/fencol_cdac.sp

* supply and control sources
* Controls come from sources through 1 kohm and an input buffer, 150 ps edges.
vdd vdd 0 {vdd}
vpre  pre_s  0 pwl(0 0 55n 0 55.15n {vdd})
veval eval_s 0 pwl(0 0 60n 0 60.15n {vdd} 70n {vdd} 70.15n 0)
vrf   rfsh_s 0 pwl(0 0 42n 0 42.15n {vdd} 50n {vdd} 50.15n 0)
vwen  wen_s  0 pwl(0 0 5n 0 5.15n {vdd} 25n {vdd} 25.15n 0)
vwd   wd_s   0 {vdd}
vin0  in0_s  0 pwl(0 0 58n 0 58.15n {vdd})
vinx  inx_s  0 0

rpre  pre_s  pre_r  1k
reval eval_s eval_r 1k
rrf   rfsh_s rfsh_r 1k
rwen  wen_s  wen_r  1k
rwd   wd_s   wd_r   1k
rin0  in0_s  in0_r  1k
rinx  inx_s  inx_r  1k
xbpre  pre_r  pre_b vdd 0 fencol_inbuf
xbeval eval_r eval  vdd 0 fencol_inbuf
xbrf   rfsh_r rfsh  vdd 0 fencol_inbuf
xbwen  wen_r  wen   vdd 0 fencol_inbuf
xbwd   wd_r   wdata vdd 0 fencol_inbuf
xbin0  in0_r  in0   vdd 0 fencol_inbuf
xbinx  inx_r  inx   vdd 0 fencol_inbuf

* pulse generator and row drivers
* Row 0 of the array is written with a one and read, as in array_step. Every
* driver pulses its replica row through RWL_R in the same pulse.
xpulse eval pre_b rfsh pulse ref trip vdd 0 fencol_pulse
xrow0  pulse ref in0 vdd wen rwl0  rwlr0  wwl0  vdd 0 fencol_rowdrv
xrow1  pulse ref inx 0   wen rwl1  rwlr1  wwl1  vdd 0 fencol_rowdrv
xrow2  pulse ref inx 0   wen rwl2  rwlr2  wwl2  vdd 0 fencol_rowdrv
xrow3  pulse ref inx 0   wen rwl3  rwlr3  wwl3  vdd 0 fencol_rowdrv
xrow4  pulse ref inx 0   wen rwl4  rwlr4  wwl4  vdd 0 fencol_rowdrv
xrow5  pulse ref inx 0   wen rwl5  rwlr5  wwl5  vdd 0 fencol_rowdrv
xrow6  pulse ref inx 0   wen rwl6  rwlr6  wwl6  vdd 0 fencol_rowdrv
xrow7  pulse ref inx 0   wen rwl7  rwlr7  wwl7  vdd 0 fencol_rowdrv
xrow8  pulse ref inx 0   wen rwl8  rwlr8  wwl8  vdd 0 fencol_rowdrv
xrow9  pulse ref inx 0   wen rwl9  rwlr9  wwl9  vdd 0 fencol_rowdrv
xrow10 pulse ref inx 0   wen rwl10 rwlr10 wwl10 vdd 0 fencol_rowdrv
xrow11 pulse ref inx 0   wen rwl11 rwlr11 wwl11 vdd 0 fencol_rowdrv
xrow12 pulse ref inx 0   wen rwl12 rwlr12 wwl12 vdd 0 fencol_rowdrv
xrow13 pulse ref inx 0   wen rwl13 rwlr13 wwl13 vdd 0 fencol_rowdrv
xrow14 pulse ref inx 0   wen rwl14 rwlr14 wwl14 vdd 0 fencol_rowdrv
xrow15 pulse ref inx 0   wen rwl15 rwlr15 wwl15 vdd 0 fencol_rowdrv

* drawn array and drawn replica with their precharge
* Each bitline reaches its block through a 0 V source that counts the charge
* its stacks take. The charge on a block's own bitline wire and junctions,
* about 3% of the node, does not pass the port on either side and nearly
* cancels in the ratio.
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb a_port 0 vdd 0 fencol_array
xreplica rwlr0 rwlr1 rwlr2 rwlr3 rwlr4 rwlr5 rwlr6 rwlr7 rwlr8 rwlr9 rwlr10 rwlr11 rwlr12 rwlr13 rwlr14 rwlr15
+ r_port b vdd 0 fencol_replica
xpre pre_b wdata a b r wbl wblb vdd 0 fencol_precharge
vqa a a_port 0
vqr r r_port 0

* charge counters
* The port currents ring from one time point to the next under the
* trapezoidal rule, so their charge is read from the voltage of a 1 pF
* counter each, which is smooth. The counters are held at zero until 58 ns,
* because a large offset would cost them their resolution.
fcounta 0 qcounta vqa 1
ccounta qcounta 0 1p
scleara qcounta 0 clear 0 counter_clear
fcountr 0 qcountr vqr 1
ccountr qcountr 0 1p
sclearr qcountr 0 clear 0 counter_clear
vclear clear 0 pwl(0 1 58n 1 58.15n 0)
.model counter_clear sw(vt=0.5 ron=1 roff=1e15)

* DAC, comparator inputs and wires
* The DAC samples R as in an operation. A and B carry the comparator's input
* and their wire as in array_step, and R the core's 8 fF of wire, so that C_R
* is the one that sets the thresholds.
xdac vdd 0 0 0 0 0 0 0 0 0 0 0 0 a b r vdd 0 fencol_cdac
cina a 0 15f
cinb b 0 15f
cwr  r 0 8f

.ic v(a)={vdd}

* The trip chain that ends the pulse is timed to a few ps only with a tighter
* reltol, as in bitline_step. KLU with device bypass halves the run and moved
* the charge ratio by under 0.1% at tt and sf_cold.
.options reltol=1e-4 klu bypass=1
.tran 0.2n 75n
.save v(a) v(b) v(r) v(pulse) v(rwl0) v(qcounta) v(qcountr)

* step of A and swing of R in one pulse
* The step is read as the wordline falls and R once the DAC's plates have
* settled to it, as in array_step and replica_swing.
.meas tran a_before    find v(a) at=59n
.meas tran a_fall      find v(a) when v(rwl0)='vdd/2' fall=2
.meas tran r_end       find v(r) at=74n
.meas tran step_mv     param='(a_before-a_fall)*1000'
.meas tran swing_mv    param='(vdd-r_end)*1000'
.meas tran swing_ratio param='swing_mv/(16*step_mv)'

* charge taken through each block's bitline port
.meas tran counta_from find v(qcounta) at=59n
.meas tran counta_to   find v(qcounta) at=74n
.meas tran countr_from find v(qcountr) at=59n
.meas tran countr_to   find v(qcountr) at=74n
.meas tran qa_fc       param='(counta_to-counta_from)*1000'
.meas tran qr_fc       param='(countr_to-countr_from)*1000'
.meas tran charge_ratio param='qr_fc/(16*qa_fc)'
.meas tran pulse_width trig v(pulse) val='vdd/2' rise=1 targ v(pulse) val='vdd/2' fall=1
.meas tran pulse_ns    param='pulse_width*1e9'
.end
