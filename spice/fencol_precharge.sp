* ---------------------------------------------------------------------------
* fencol_precharge.sp  -  Bitline precharge, loads and write driver
* ---------------------------------------------------------------------------
.subckt fencol_precharge pre_b wdata a b r rblb wbl wblb vdd vss

* precharge to VDD
xpa    a    pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.65 V back on 0.8 pF in under 3 ns at ss_cold
xpb    b    pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr    r    pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprblb rblb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bitline loads
* A and B get the same MIM, so C_A = C_B by construction; about 0.72 pF each
* plus 0.08 pF of cells, switches and wire.
xca a vss sky130_fd_pr__cap_mim_m3_1 w=18.80 l=18.80
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=18.80 l=18.80
* balance capacitor, makes C_R = 32 u together with the reference capacitors and R's parasitics
xcr r vss sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23

* write driver, static on both write bitlines
xw1n wdata_b wdata vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1p wdata_b wdata vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw2n wbl wdata_b vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls q to ground through the access device against the weak pull-up
xw2p wbl wdata_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw3n wblb wdata vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ from WDATA, because WBL sags under the old zero's access current
xw3p wblb wdata vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
* bitline taps to the load MIMs and precharge devices: 20 um of metal2 each
cpa a vss 2f
cpb b vss 2f
cpr r vss 2f
.ends fencol_precharge
