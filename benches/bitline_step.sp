FENCOL bitline step, one row pulsed on the loaded read bitline
* ---------------------------------------------------------------------------
* bitline_step.sp  -  One-row read step and its tail
* ---------------------------------------------------------------------------
.include spice/fencol_array.sp

* supply and control sources
* Controls come from sources through 1 kohm and an input buffer, 150 ps edges.
vdd vdd 0 {vdd}
* levels change at the listed times with 150 ps edges
vpre  pre_s  0 pwl(0 0 55n 0 55.15n {vdd} 80n {vdd} 80.15n 0 95n 0 95.15n {vdd})
* evaluations: row 7 from VDD, then row 7 from the bitline's lowest level
veval eval_s 0 pwl(0 0 60n 0 60.15n {vdd} 70n {vdd} 70.15n 0 100n 0 100.15n {vdd} 110n {vdd} 110.15n 0)
vrf   rfsh_s 0 pwl(0 0 42n 0 42.15n {vdd} 50n {vdd} 50.15n 0 82n 0 82.15n {vdd} 90n {vdd} 90.15n 0)
vwen  wen_s  0 pwl(0 0 5n 0 5.15n {vdd} 25n {vdd} 25.15n 0)
vwd   wd_s   0 {vdd}
vin7  in7_s  0 pwl(0 0 58n 0 58.15n {vdd})
vinx  inx_s  0 0

* bench switch that sets the bitline to VDD - 0.55 V before the second evaluation
vlow  low  0 {vdd-0.55}
vset  set_b 0 pwl(0 {vdd} 96n {vdd} 96.15n 0 98n 0 98.15n {vdd})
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
+ wbl wblb a 0 vdd 0 fencol_array
xpre pre_b wdata a b r wbl wblb vdd 0 fencol_precharge
* DAC and comparator input load on A
* The DAC samples as in an operation, with R held where a full-scale pulse
* leaves it, so its off share switches leak into A as they do in the column.
xdac vdd 0 0 0 0 0 0 0 0 0 0 0 0 a b r vdd 0 fencol_cdac
vrlow rlow 0 {vdd-0.55}
rrlow rlow r 2k
cin a 0 15f

* The trip chain that ends the pulse is timed to a few ps only with a tighter
* reltol. At the default the two pulses differed by 5% at ff, 1.98 V, 85 C
* with high RC, and the droop read -5.9% instead of 1.5%.
.options reltol=1e-4
.tran 0.2n 120n

* step from VDD and its tail
* The step is read as the wordline falls, and the tail up to 20 ns later. The
* tail holds the charge after the pulse and, at hot corners, the leakage of
* the DAC's off share switches into A.
.meas tran a_before     find v(a) at=59n
.meas tran a_fall1      find v(a) when v(rwl7)='vdd/2' fall=2
.meas tran a_end1       find v(a) at=79n
.meas tran step_mv      param='(a_before-a_fall1)*1000'
.meas tran tail_high_mv param='(a_fall1-a_end1)*1000'

* same row from the lowest level
.meas tran a_low        find v(a) at=99n
.meas tran a_fall2      find v(a) when v(rwl7)='vdd/2' fall=4
.meas tran a_end2       find v(a) at=119n
.meas tran step_low_mv  param='(a_low-a_fall2)*1000'
.meas tran tail_low_mv  param='(a_fall2-a_end2)*1000'
.meas tran step_droop_pct param='(1-step_low_mv/step_mv)*100'
.meas tran pulse_width  trig v(pulse) val='vdd/2' rise=1 targ v(pulse) val='vdd/2' fall=1
.meas tran pulse_ns     param='pulse_width*1e9'
.meas tran ref_width    trig v(ref) val='vdd/2' rise=1 targ v(ref) val='vdd/2' fall=1
.meas tran ref_ns       param='ref_width*1e9'
.end
