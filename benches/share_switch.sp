FENCOL share switch, off leakage and on conductance per micron
* ---------------------------------------------------------------------------
* share_switch.sp  -  Share switch leakage and conductance per micron
* ---------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vlow low  0 {vdd-0.55}
vup  up   0 {vdd+0.06}
vmid mid  0 1.2
vhi  hi   0 1.21

* candidates, 1 um wide
* standard 0.15 um, lvt 0.5 um, lvt 1 um, and two lvt 0.5 um in series

* off, plate p at VDD or lifted 60 mV above it, A at VDD - 0.55 V
vls1 a1 low 0
xls1 vdd vdd a1 vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vls2 a2 low 0
xls2 up vdd a2 vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vll1 a3 low 0
xll1 vdd vdd a3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
vll2 a4 low 0
xll2 up vdd a4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlk1 a5 low 0
xlk1 vdd vdd a5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlt1 a6 low 0
xlt1 vdd vdd n6 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlt2 n6 vdd a6 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58

* on, both sides near 1.2 V, the lowest settled level of a share at ss_cold
vgs1 b1 mid 0
xgs1 hi 0 b1 vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgl1 b2 mid 0
xgl1 hi 0 b2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgk1 b3 mid 0
xgk1 hi 0 b3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgt1 b4 mid 0
xgt1 hi 0 n7 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgt2 n7 0 b4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 0.1n 2n
.meas tran is1 find i(vls1) at=1n
.meas tran is2 find i(vls2) at=1n
.meas tran il1 find i(vll1) at=1n
.meas tran il2 find i(vll2) at=1n
.meas tran gs1 find i(vgs1) at=1n
.meas tran gl1 find i(vgl1) at=1n
.meas tran ik1 find i(vlk1) at=1n
.meas tran it1 find i(vlt1) at=1n
.meas tran gk1 find i(vgk1) at=1n
.meas tran gt1 find i(vgt1) at=1n
.meas tran leak_std_na_um      param='is1*1e9'
.meas tran leak_std_lift_na_um param='is2*1e9'
.meas tran leak_lvt_na_um      param='il1*1e9'
.meas tran leak_lvt_lift_na_um param='il2*1e9'
.meas tran g_std_us_um         param='gs1/0.01*1e6'
.meas tran g_lvt_us_um         param='gl1/0.01*1e6'
.meas tran leak_lvt_long_na_um  param='ik1*1e9'
.meas tran leak_lvt_stack_na_um param='it1*1e9'
.meas tran g_lvt_long_us_um     param='gk1/0.01*1e6'
.meas tran g_lvt_stack_us_um    param='gt1/0.01*1e6'
.end
