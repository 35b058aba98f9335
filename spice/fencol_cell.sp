* ---------------------------------------------------------------------------
* fencol_cell.sp  -  10T bitcell with two read stacks
* ---------------------------------------------------------------------------
.subckt fencol_cell rwl wwl wbl wblb rbl rblb vdd vss

* storage core
xpu_q  q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up ratio 1 in W/L, about 0.4 in current, so writes win easily
xpd_q  q  qb vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cell ratio 2.4 against the write access device, for hold and read margin
xpu_qb qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_qb qb q  vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write port
xwa_q  wbl  wwl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xwa_qb wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72

* read stack on q
* The access device is the cascode next to the bitline, so the long device's
* gate never switches and its channel charge stays off the bitline.
xra_q  rbl  rwl rmid_q  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.1260 pd=2.26 ps=1.14 $ sets the stack current as a source follower, 0.25 um2 for under 1% current sigma
xrs_q  rmid_q  q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.0630 as=0.1218 pd=0.72 ps=1.42 $ in triode under the follower, 12.6 uA at tt, 2 ns for a 32 mV step on 0.8 pF

* read stack on qb
xra_qb rblb rwl rmid_qb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
xrs_qb rmid_qb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
.ends fencol_cell
