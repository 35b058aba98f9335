* ---------------------------------------------------------------------------
* fencol_pulse.sp  -  Read pulse, timing bitline and refresh one-shot
* ---------------------------------------------------------------------------
.subckt fencol_pulse eval pre_b rfsh pulse ref trip vdd vss

* timing wordline, same stage as a row driver
xwn1 twl_b pulse wn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14 $ as xrn1 of a row driver, so T starts as the rows do
xwn2 wn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26 $ as xrn2
xwp1 twl_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwn3 twl twl_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four 0.84/0.30 access gates, about 10 fF, with a read wordline's edge
xwp3 twl twl_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xwn3, as in the row drivers

* timing bitline stacks, the cell's read stack with its storage gate high
xa1 t twl m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.1260 pd=2.26 ps=1.14 $ the cell's access device, so T follows the array's stacks over corners
xs1 m1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xa2 t twl m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.1260 pd=2.26 ps=1.14 $ as xa1
xs2 m2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xa3 t twl m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.1260 pd=2.26 ps=1.14 $ as xa1
xs3 m3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xa4 t twl m4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.1260 pd=2.26 ps=1.14 $ as xa1
xs4 m4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.0630 as=0.1218 pd=0.72 ps=1.42

* timing bitline load and precharge
* Four stacks on about C_R/7.7 make T fall 1.9 times faster than R, so T reaches
* the trip when R has fallen about 0.5 V at tt.
xct t vss sky130_fd_pr__cap_mim_m3_1 w=5.96 l=5.96 $ centres the swing of R between fs_hot and sf_cold
xtpre t pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trip inverter near VDD/2
xin1 tlow t foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
xip1 tlow t vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ p/n of 1.5 with the foot in series puts the threshold near VDD/2 at tt
xif1 foot armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
* The foot opens once the trip is latched, because T then rests just below the
* threshold until the next precharge and would draw crowbar current.
xan armed tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap armed tripped vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trip latch, set by tlow, cleared by precharge
xrn pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp pre pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tripped = nor(pre, held)
xln1 tripped pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln2 tripped held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp1 lp1 pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
xlp2 tripped held lp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
* held = nor(tlow, tripped)
xln3 held tlow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln4 held tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp3 lp3 tlow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
xlp4 held tripped lp3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26

* trip output to the logic
xon trip held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop trip held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pulse = eval and not tripped
xpn1 pulse_b eval pn1 vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.30
xpn2 pn1 held vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.15 as=0.29 pd=1.30 ps=2.58
xpp1 pulse_b eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp2 pulse_b held vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn3 pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 33 wordline stages and 150 um of wire, about 140 fF, and its fall ends every row's pulse
xpp3 pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* refresh delay chain, three slow inverters, about 0.6 ns at tt
xd1n d1 rfsh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p d1 rfsh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.00 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.00 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.00 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ref = rfsh and not delayed rfsh
xfn1 ref_b rfsh fn1 vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.30
xfn2 fn1 d3 vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.15 as=0.29 pd=1.30 ps=2.58
xfp1 ref_b rfsh vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp2 ref_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn3 ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load as pulse
xfp3 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
* t: 20 um of metal2 at 0.1 fF/um; pulse and ref: 150 um along the row drivers
ct     t     vss 2f
cpulse pulse vss 15f
cref   ref   vss 15f
.ends fencol_pulse
