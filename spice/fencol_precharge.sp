* ---------------------------------------------------------------------------
* fencol_precharge.sp  -  Bitline precharge, loads and write driver
* ---------------------------------------------------------------------------
.subckt fencol_precharge pre_b wdata a b r wbl wblb vdd vss

* precharge to VDD
xpa    a    pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.65 V back on 0.8 pF in under 3 ns at ss_cold
xpb    b    pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr    r    pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bitline loads
* B carries the replica's sixteen RBLB stacks and its wire, 7.3 fF more than
* the array puts on A at tt, so A's MIM is 0.10 um wider on each side. That
* holds C_A to within 0.15% of C_B at tt, ss_cold and ff_hot.
xca a vss sky130_fd_pr__cap_mim_m3_1 w=18.90 l=18.90 $ C_A 798.5 fF at tt with the extracted array
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=18.80 l=18.80 $ C_B 798.2 fF at tt with the extracted replica
* balance capacitor
* C_R is 32 u together with the reference capacitors and about 105 fF of
* junctions and wire on R that do not follow the MIM corner. The balance MIM is
* split into 1.5 um squares, whose larger edge share moves them by +25% and
* -21% over the MIM corners against +17.6% and -15.7% for the unit, so that
* C_R / u holds across the corners.
xcr0 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 $ 47 squares of 5.4 fF, 256 fF in all
xcr1 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr2 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr3 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr4 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr5 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr6 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr7 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr8 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr9 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr10 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr11 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr12 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr13 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr14 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr15 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr16 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr17 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr18 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr19 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr20 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr21 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr22 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr23 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr24 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr25 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr26 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr27 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr28 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr29 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr30 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr31 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr32 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr33 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr34 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr35 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr36 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr37 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr38 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr39 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr40 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr41 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr42 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr43 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr44 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr45 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50
xcr46 r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50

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
* metal4 joining the 47 balance squares over their grounded bottom plates
cwcr r vss 6f
.ends fencol_precharge
