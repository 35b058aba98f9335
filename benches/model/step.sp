FENCOL model parameters, one-row step from VDD and from VDD - 0.55 V
* ---------------------------------------------------------------------------
* step.sp  -  One-row step up to the first share
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ===========================================================================
* Sources
* ===========================================================================
* Controls come from sources through 1 kohm and an input buffer, 150 ps
* edges. As in an operation, precharge ends on the edge that starts the
* evaluation. Four evaluations are run: without and with row 7 from VDD, then
* with and without row 7 from VDD - 0.55 V, where a bench switch holds A
* until the evaluation starts. Each step is the difference between the
* evaluations with and without the row, so the kick of the released
* precharge or bench switch cancels.
vdd vdd 0 {vdd}
vpre  pre_s  0 pwl(0 0 60n 0 60.15n {vdd} 80n {vdd} 80.15n 0 110n 0 110.15n {vdd} 130n {vdd} 130.15n 0
+ 152n 0 152.15n {vdd} 180n {vdd} 180.15n 0 202n 0 202.15n {vdd})
veval eval_s 0 pwl(0 0 60n 0 60.15n {vdd} 70n {vdd} 70.15n 0 110n 0 110.15n {vdd} 120n {vdd} 120.15n 0
+ 160n 0 160.15n {vdd} 170n {vdd} 170.15n 0 210n 0 210.15n {vdd} 220n {vdd} 220.15n 0)
vrf   rfsh_s 0 pwl(0 0 42n 0 42.15n {vdd} 50n {vdd} 50.15n 0 92n 0 92.15n {vdd} 100n {vdd} 100.15n 0
+ 142n 0 142.15n {vdd} 150n {vdd} 150.15n 0 192n 0 192.15n {vdd} 200n {vdd} 200.15n 0)
vwen  wen_s  0 pwl(0 0 5n 0 5.15n {vdd} 25n {vdd} 25.15n 0)
vwd   wd_s   0 {vdd}
vin7  in7_s  0 pwl(0 0 85n 0 85.15n {vdd} 185n {vdd} 185.15n 0)
vinx  inx_s  0 0

* bench switch that holds A at VDD - 0.55 V until the evaluation
vlow  low  0 {vdd-0.55}
vset  set_b 0 pwl(0 {vdd} 152n {vdd} 152.15n 0 160n 0 160.15n {vdd} 202n {vdd} 202.15n 0 210n 0 210.15n {vdd})
xset  a set_b low vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ic v(a)={vdd}

rpre  pre_s  pre_r  1k
reval eval_s eval_r 1k
rrf   rfsh_s rfsh_r 1k
rwen  wen_s  wen_r  1k
rwd   wd_s   wd_r   1k
rin7  in7_s  in7_r  1k
rinx  inx_s  inx_r  1k
xbpre  pre_r  pre_b vdd 0 fencol_inbuf
xbeval eval_r eval  vdd 0 fencol_inbuf
xbrf   rfsh_r rfsh  vdd 0 fencol_inbuf
xbwen  wen_r  wen   vdd 0 fencol_inbuf
xbwd   wd_r   wdata vdd 0 fencol_inbuf
xbin7  in7_r  in7   vdd 0 fencol_inbuf
xbinx  inx_r  inx   vdd 0 fencol_inbuf

* pulse generator and row drivers
* Only row 7 is written, as the logic writes one row a cycle.
xpulse eval pre_b rfsh pulse ref trip vdd 0 fencol_pulse
xrow0  pulse ref inx 0 wen rwl0  rwlr0  wwl0  vdd 0 fencol_rowdrv
xrow1  pulse ref inx 0 wen rwl1  rwlr1  wwl1  vdd 0 fencol_rowdrv
xrow2  pulse ref inx 0 wen rwl2  rwlr2  wwl2  vdd 0 fencol_rowdrv
xrow3  pulse ref inx 0 wen rwl3  rwlr3  wwl3  vdd 0 fencol_rowdrv
xrow4  pulse ref inx 0 wen rwl4  rwlr4  wwl4  vdd 0 fencol_rowdrv
xrow5  pulse ref inx 0 wen rwl5  rwlr5  wwl5  vdd 0 fencol_rowdrv
xrow6  pulse ref inx 0 wen rwl6  rwlr6  wwl6  vdd 0 fencol_rowdrv
xrow7  pulse ref in7 vdd wen rwl7  rwlr7  wwl7  vdd 0 fencol_rowdrv
xrow8  pulse ref inx 0 wen rwl8  rwlr8  wwl8  vdd 0 fencol_rowdrv
xrow9  pulse ref inx 0 wen rwl9  rwlr9  wwl9  vdd 0 fencol_rowdrv
xrow10 pulse ref inx 0 wen rwl10 rwlr10 wwl10 vdd 0 fencol_rowdrv
xrow11 pulse ref inx 0 wen rwl11 rwlr11 wwl11 vdd 0 fencol_rowdrv
xrow12 pulse ref inx 0 wen rwl12 rwlr12 wwl12 vdd 0 fencol_rowdrv
xrow13 pulse ref inx 0 wen rwl13 rwlr13 wwl13 vdd 0 fencol_rowdrv
xrow14 pulse ref inx 0 wen rwl14 rwlr14 wwl14 vdd 0 fencol_rowdrv
xrow15 pulse ref inx 0 wen rwl15 rwlr15 wwl15 vdd 0 fencol_rowdrv

* column with its precharge and bitline load
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb a rblb vdd 0 fencol_array
xpre pre_b wdata a b r rblb wbl wblb vdd 0 fencol_precharge
* DAC, comparator and the core's wire on A
* The DAC samples as in an operation, with R held where a full-scale pulse
* leaves it, so its off share switches leak into A as they do in the column.
xdac vdd 0 0 0 0 0 0 0 0 0 0 0 0 a b r vdd 0 fencol_cdac
vrlow rlow 0 {vdd-0.55}
rrlow rlow r 2k
xcmp b a 0 dec vdd 0 fencol_comparator
cwa a 0 8f
cwb b 0 8f

.tran 0.2n 232n
.save v(a) v(rwl7) v(pulse)

* ===========================================================================
* Measures
* ===========================================================================
* A is read 19.5 ns after each evaluation starts, where the column shares
* its first capacitors, so each step holds the tail that the column sees.
.meas tran a_idle     find v(a) at=79.5n
.meas tran a_row      find v(a) at=129.5n
.meas tran a_low      find v(a) at=159.8n
.meas tran a_low_row  find v(a) at=179.5n
.meas tran a_low_idle find v(a) at=229.5n
.meas tran pulse_s    trig v(pulse) val='vdd/2' rise=2 targ v(pulse) val='vdd/2' fall=2
.meas tran step_v        param='a_idle-a_row'
.meas tran step_low_v    param='a_low_idle-a_low_row'
.meas tran droop_depth_v param='vdd-a_low'
.end
