FENCOL step split, each of the 16 rows pulsed in turn from VDD
* ---------------------------------------------------------------------------
* step_split.sp  -  Sixteen one-row steps under one pulse generator
* ---------------------------------------------------------------------------
.include spice/fencol_array.sp

* supply and control sources
* Controls come from sources through 1 kohm and an input buffer, 150 ps edges.
vdd vdd 0 {vdd}
* Row k is evaluated in the cycle that starts at 120 + 30k ns. The refresh
* comes 1 ns after precharge starts, because sixteen stored ones pull A down
* by about 250 mV through it and A needs about 10 ns to settle back at VDD.
vpre  pre_s  0 pulse(0 {vdd} 128n 0.15n 0.15n 17.85n 30n)
veval eval_s 0 pulse(0 {vdd} 132n 0.15n 0.15n 9.85n 30n)
vrf   rfsh_s 0 pulse(0 {vdd} 117n 0.15n 0.15n 3.85n 30n)
vwen  wen_s  0 pwl(0 0 5n 0 5.15n {vdd} 88n {vdd} 88.15n 0)
vwd   wd_s   0 {vdd}
* Each input also selects its row for the write, one row at a time from
* 6 + 5k ns, because the write driver cannot flip sixteen cells at once.
vin0  in0_s  0 pwl(0 0 6n 0 6.15n {vdd} 9n {vdd} 9.15n 0 130n 0 130.15n {vdd} 145n {vdd} 145.15n 0)
vin1  in1_s  0 pwl(0 0 11n 0 11.15n {vdd} 14n {vdd} 14.15n 0 160n 0 160.15n {vdd} 175n {vdd} 175.15n 0)
vin2  in2_s  0 pwl(0 0 16n 0 16.15n {vdd} 19n {vdd} 19.15n 0 190n 0 190.15n {vdd} 205n {vdd} 205.15n 0)
vin3  in3_s  0 pwl(0 0 21n 0 21.15n {vdd} 24n {vdd} 24.15n 0 220n 0 220.15n {vdd} 235n {vdd} 235.15n 0)
vin4  in4_s  0 pwl(0 0 26n 0 26.15n {vdd} 29n {vdd} 29.15n 0 250n 0 250.15n {vdd} 265n {vdd} 265.15n 0)
vin5  in5_s  0 pwl(0 0 31n 0 31.15n {vdd} 34n {vdd} 34.15n 0 280n 0 280.15n {vdd} 295n {vdd} 295.15n 0)
vin6  in6_s  0 pwl(0 0 36n 0 36.15n {vdd} 39n {vdd} 39.15n 0 310n 0 310.15n {vdd} 325n {vdd} 325.15n 0)
vin7  in7_s  0 pwl(0 0 41n 0 41.15n {vdd} 44n {vdd} 44.15n 0 340n 0 340.15n {vdd} 355n {vdd} 355.15n 0)
vin8  in8_s  0 pwl(0 0 46n 0 46.15n {vdd} 49n {vdd} 49.15n 0 370n 0 370.15n {vdd} 385n {vdd} 385.15n 0)
vin9  in9_s  0 pwl(0 0 51n 0 51.15n {vdd} 54n {vdd} 54.15n 0 400n 0 400.15n {vdd} 415n {vdd} 415.15n 0)
vin10 in10_s 0 pwl(0 0 56n 0 56.15n {vdd} 59n {vdd} 59.15n 0 430n 0 430.15n {vdd} 445n {vdd} 445.15n 0)
vin11 in11_s 0 pwl(0 0 61n 0 61.15n {vdd} 64n {vdd} 64.15n 0 460n 0 460.15n {vdd} 475n {vdd} 475.15n 0)
vin12 in12_s 0 pwl(0 0 66n 0 66.15n {vdd} 69n {vdd} 69.15n 0 490n 0 490.15n {vdd} 505n {vdd} 505.15n 0)
vin13 in13_s 0 pwl(0 0 71n 0 71.15n {vdd} 74n {vdd} 74.15n 0 520n 0 520.15n {vdd} 535n {vdd} 535.15n 0)
vin14 in14_s 0 pwl(0 0 76n 0 76.15n {vdd} 79n {vdd} 79.15n 0 550n 0 550.15n {vdd} 565n {vdd} 565.15n 0)
vin15 in15_s 0 pwl(0 0 81n 0 81.15n {vdd} 84n {vdd} 84.15n 0 580n 0 580.15n {vdd} 595n {vdd} 595.15n 0)
.ic v(a)={vdd}

rpre  pre_s  pre_r  1k
reval eval_s eval_r 1k
rrf   rfsh_s rfsh_r 1k
rwen  wen_s  wen_r  1k
rwd   wd_s   wd_r   1k
rin0  in0_s  in0_r  1k
rin1  in1_s  in1_r  1k
rin2  in2_s  in2_r  1k
rin3  in3_s  in3_r  1k
rin4  in4_s  in4_r  1k
rin5  in5_s  in5_r  1k
rin6  in6_s  in6_r  1k
rin7  in7_s  in7_r  1k
rin8  in8_s  in8_r  1k
rin9  in9_s  in9_r  1k
rin10 in10_s in10_r 1k
rin11 in11_s in11_r 1k
rin12 in12_s in12_r 1k
rin13 in13_s in13_r 1k
rin14 in14_s in14_r 1k
rin15 in15_s in15_r 1k
xbpre  pre_r  pre_b vdd 0 fencol_inbuf
xbeval eval_r eval  vdd 0 fencol_inbuf
xbrf   rfsh_r rfsh  vdd 0 fencol_inbuf
xbwen  wen_r  wen   vdd 0 fencol_inbuf
xbwd   wd_r   wdata vdd 0 fencol_inbuf
xbin0  in0_r  in0  vdd 0 fencol_inbuf
xbin1  in1_r  in1  vdd 0 fencol_inbuf
xbin2  in2_r  in2  vdd 0 fencol_inbuf
xbin3  in3_r  in3  vdd 0 fencol_inbuf
xbin4  in4_r  in4  vdd 0 fencol_inbuf
xbin5  in5_r  in5  vdd 0 fencol_inbuf
xbin6  in6_r  in6  vdd 0 fencol_inbuf
xbin7  in7_r  in7  vdd 0 fencol_inbuf
xbin8  in8_r  in8  vdd 0 fencol_inbuf
xbin9  in9_r  in9  vdd 0 fencol_inbuf
xbin10 in10_r in10 vdd 0 fencol_inbuf
xbin11 in11_r in11 vdd 0 fencol_inbuf
xbin12 in12_r in12 vdd 0 fencol_inbuf
xbin13 in13_r in13 vdd 0 fencol_inbuf
xbin14 in14_r in14 vdd 0 fencol_inbuf
xbin15 in15_r in15 vdd 0 fencol_inbuf

* pulse generator and row drivers
* Every row is written with a one in its own write cycle.
xpulse eval pre_b rfsh pulse ref trip vdd 0 fencol_pulse
xrow0  pulse ref in0  in0  wen rwl0  rwlr0  wwl0  vdd 0 fencol_rowdrv
xrow1  pulse ref in1  in1  wen rwl1  rwlr1  wwl1  vdd 0 fencol_rowdrv
xrow2  pulse ref in2  in2  wen rwl2  rwlr2  wwl2  vdd 0 fencol_rowdrv
xrow3  pulse ref in3  in3  wen rwl3  rwlr3  wwl3  vdd 0 fencol_rowdrv
xrow4  pulse ref in4  in4  wen rwl4  rwlr4  wwl4  vdd 0 fencol_rowdrv
xrow5  pulse ref in5  in5  wen rwl5  rwlr5  wwl5  vdd 0 fencol_rowdrv
xrow6  pulse ref in6  in6  wen rwl6  rwlr6  wwl6  vdd 0 fencol_rowdrv
xrow7  pulse ref in7  in7  wen rwl7  rwlr7  wwl7  vdd 0 fencol_rowdrv
xrow8  pulse ref in8  in8  wen rwl8  rwlr8  wwl8  vdd 0 fencol_rowdrv
xrow9  pulse ref in9  in9  wen rwl9  rwlr9  wwl9  vdd 0 fencol_rowdrv
xrow10 pulse ref in10 in10 wen rwl10 rwlr10 wwl10 vdd 0 fencol_rowdrv
xrow11 pulse ref in11 in11 wen rwl11 rwlr11 wwl11 vdd 0 fencol_rowdrv
xrow12 pulse ref in12 in12 wen rwl12 rwlr12 wwl12 vdd 0 fencol_rowdrv
xrow13 pulse ref in13 in13 wen rwl13 rwlr13 wwl13 vdd 0 fencol_rowdrv
xrow14 pulse ref in14 in14 wen rwl14 rwlr14 wwl14 vdd 0 fencol_rowdrv
xrow15 pulse ref in15 in15 wen rwl15 rwlr15 wwl15 vdd 0 fencol_rowdrv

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

* The trip chain is timed to a few ps only with a tighter reltol, as in
* bitline_step.
.options reltol=1e-4
.tran 0.2n 600n
.save v(a) v(pulse) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

* step of each row from VDD, read as its wordline falls
.meas tran a_before0 find v(a) at=131.5n
.meas tran a_fall0   find v(a) when v(rwl0)='vdd/2' fall=1 from=132n
.meas tran step0_mv  param='(a_before0-a_fall0)*1000'
.meas tran a_before1 find v(a) at=161.5n
.meas tran a_fall1   find v(a) when v(rwl1)='vdd/2' fall=1 from=162n
.meas tran step1_mv  param='(a_before1-a_fall1)*1000'
.meas tran a_before2 find v(a) at=191.5n
.meas tran a_fall2   find v(a) when v(rwl2)='vdd/2' fall=1 from=192n
.meas tran step2_mv  param='(a_before2-a_fall2)*1000'
.meas tran a_before3 find v(a) at=221.5n
.meas tran a_fall3   find v(a) when v(rwl3)='vdd/2' fall=1 from=222n
.meas tran step3_mv  param='(a_before3-a_fall3)*1000'
.meas tran a_before4 find v(a) at=251.5n
.meas tran a_fall4   find v(a) when v(rwl4)='vdd/2' fall=1 from=252n
.meas tran step4_mv  param='(a_before4-a_fall4)*1000'
.meas tran a_before5 find v(a) at=281.5n
.meas tran a_fall5   find v(a) when v(rwl5)='vdd/2' fall=1 from=282n
.meas tran step5_mv  param='(a_before5-a_fall5)*1000'
.meas tran a_before6 find v(a) at=311.5n
.meas tran a_fall6   find v(a) when v(rwl6)='vdd/2' fall=1 from=312n
.meas tran step6_mv  param='(a_before6-a_fall6)*1000'
.meas tran a_before7 find v(a) at=341.5n
.meas tran a_fall7   find v(a) when v(rwl7)='vdd/2' fall=1 from=342n
.meas tran step7_mv  param='(a_before7-a_fall7)*1000'
.meas tran a_before8 find v(a) at=371.5n
.meas tran a_fall8   find v(a) when v(rwl8)='vdd/2' fall=1 from=372n
.meas tran step8_mv  param='(a_before8-a_fall8)*1000'
.meas tran a_before9 find v(a) at=401.5n
.meas tran a_fall9   find v(a) when v(rwl9)='vdd/2' fall=1 from=402n
.meas tran step9_mv  param='(a_before9-a_fall9)*1000'
.meas tran a_before10 find v(a) at=431.5n
.meas tran a_fall10   find v(a) when v(rwl10)='vdd/2' fall=1 from=432n
.meas tran step10_mv  param='(a_before10-a_fall10)*1000'
.meas tran a_before11 find v(a) at=461.5n
.meas tran a_fall11   find v(a) when v(rwl11)='vdd/2' fall=1 from=462n
.meas tran step11_mv  param='(a_before11-a_fall11)*1000'
.meas tran a_before12 find v(a) at=491.5n
.meas tran a_fall12   find v(a) when v(rwl12)='vdd/2' fall=1 from=492n
.meas tran step12_mv  param='(a_before12-a_fall12)*1000'
.meas tran a_before13 find v(a) at=521.5n
.meas tran a_fall13   find v(a) when v(rwl13)='vdd/2' fall=1 from=522n
.meas tran step13_mv  param='(a_before13-a_fall13)*1000'
.meas tran a_before14 find v(a) at=551.5n
.meas tran a_fall14   find v(a) when v(rwl14)='vdd/2' fall=1 from=552n
.meas tran step14_mv  param='(a_before14-a_fall14)*1000'
.meas tran a_before15 find v(a) at=581.5n
.meas tran a_fall15   find v(a) when v(rwl15)='vdd/2' fall=1 from=582n
.meas tran step15_mv  param='(a_before15-a_fall15)*1000'
.end
