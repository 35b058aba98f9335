* ---------------------------------------------------------------------------
* fencol_cdac.sp  -  Charge-sharing reference capacitors and switches
* ---------------------------------------------------------------------------
.subckt fencol_cdac samp pos0 pos1 pos2 pos3 pos4 pos5 neg0 neg1 neg2 neg3 neg4 neg5
+ a b r vdd vss

* sampling switch drivers
xsn samp_b samp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp samp_b samp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* Plate m opens about 0.2 ns after plate p, so the charge that its switch
* injects cannot change the charge held across the capacitor.
xdn1 samp_d samp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1 samp_d samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 samp_late samp_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp2 samp_late samp_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* share switch drivers, one inverter a control line
xpn0 pos_b0 pos0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp0 pos_b0 pos0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn0 neg_b0 neg0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp0 neg_b0 neg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn1 pos_b1 pos1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp1 pos_b1 pos1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn1 neg_b1 neg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp1 neg_b1 neg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn2 pos_b2 pos2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp2 pos_b2 pos2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn2 neg_b2 neg2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2 neg_b2 neg2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn3 pos_b3 pos3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp3 pos_b3 pos3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn3 neg_b3 neg3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp3 neg_b3 neg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn4 pos_b4 pos4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp4 pos_b4 pos4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn4 neg_b4 neg4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp4 neg_b4 neg4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn5 pos_b5 pos5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp5 pos_b5 pos5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn5 neg_b5 neg5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp5 neg_b5 neg5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Share switches are standard-threshold pfet_01v8, scaled with their capacitor.
* Apart from u/2 in step 1, a share joins plate p to the lower of A and B and
* plate m to the higher, so both ends settle near the common level of A and B,
* about 1.2 V at the lowest at the cold corners. There a 0.15 um standard pfet
* conducts 70 to 90% as well as the 0.5 um lvt device did. Off, it leaks
* 3 nA/um at fs_hot against 86 nA/um for the lvt device, which pulled A up
* from the VDD plates during the evaluation.

* capacitor 0, 8u
* unit u: 3.54 um square with the kit's edge growth, 25.1 fF
xc0_0 p0 m0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc0_1 p0 m0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc0_2 p0 m0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc0_3 p0 m0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc0_4 p0 m0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc0_5 p0 m0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc0_6 p0 m0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc0_7 p0 m0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* plate p only holds VDD and recharges in the idle cycles
xsv0 p0 samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tracks R at ss_cold, where R sits at 1 V; its injected charge stays off the
* capacitor because plate p is already open
* It is 0.5 um long because a shared plate m sits up to 0.4 V above R at
* count 0, where a 0.35 um lvt device off leaked enough into R at fs_hot to
* read a stored zero as one.
xsr0 m0 samp_late r vdd sky130_fd_pr__pfet_01v8_lvt w=8.00 l=0.50 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The half-size dummy on plate m turns on one gate delay before the switch
* turns off and takes up its channel charge. Without it plate m jumps about
* 110 mV at fs_hot, which lifts the floating plate p above VDD, where the
* share switches leak.
xsd0 m0 samp_d m0 vdd sky130_fd_pr__pfet_01v8_lvt w=4.00 l=0.50 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa0 p0 pos_b0 a vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1.3 ns time constant for 8u at 1.2 V and sf_cold
xmb0 m0 pos_b0 b vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb0 p0 neg_b0 b vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma0 m0 neg_b0 a vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* capacitor 1, 4u
xc1_0 p1 m1 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_1 p1 m1 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_2 p1 m1 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_3 p1 m1 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xsv1 p1 samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr1 m1 samp_late r vdd sky130_fd_pr__pfet_01v8_lvt w=4.00 l=0.50 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd1 m1 samp_d m1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.00 l=0.50 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1 p1 pos_b1 a vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 m1 pos_b1 b vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 p1 neg_b1 b vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma1 m1 neg_b1 a vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* capacitor 2, 2u
xc2_0 p2 m2 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_1 p2 m2 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xsv2 p2 samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr2 m2 samp_late r vdd sky130_fd_pr__pfet_01v8_lvt w=2.00 l=0.50 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd2 m2 samp_d m2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2 p2 pos_b2 a vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 m2 pos_b2 b vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 p2 neg_b2 b vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2 m2 neg_b2 a vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitor 3, 1u
xc3_0 p3 m3 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xsv3 p3 samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr3 m3 samp_late r vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd3 m3 samp_d m3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.50 l=0.50 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa3 p3 pos_b3 a vdd sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3 m3 pos_b3 b vdd sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb3 p3 neg_b3 b vdd sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xma3 m3 neg_b3 a vdd sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* capacitor 4, 1u
xc4_0 p4 m4 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xsv4 p4 samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr4 m4 samp_late r vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd4 m4 samp_d m4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.50 l=0.50 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa4 p4 pos_b4 a vdd sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4 m4 pos_b4 b vdd sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb4 p4 neg_b4 b vdd sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xma4 m4 neg_b4 a vdd sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* capacitor 5, u/2
* half unit: 2.5 um square, 12.5 fF
xc5_0 p5 m5 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsv5 p5 samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr5 m5 samp_late r vdd sky130_fd_pr__pfet_01v8_lvt w=0.50 l=0.50 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd5 m5 samp_d m5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa5 p5 pos_b5 a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb5 m5 pos_b5 b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb5 p5 neg_b5 b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma5 m5 neg_b5 a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
* plate m (metal3 bottom plate): 1.5% of the MIM to substrate; plate p: 1 fF of wire
cm0 m0 vss 3.0f
cp0 p0 vss 1f
cm1 m1 vss 1.5f
cp1 p1 vss 1f
cm2 m2 vss 0.75f
cp2 p2 vss 1f
cm3 m3 vss 0.38f
cp3 p3 vss 1f
cm4 m4 vss 0.38f
cp4 p4 vss 1f
cm5 m5 vss 0.19f
cp5 p5 vss 1f
* a, b and r: 60 um of metal2 along the DAC at 0.1 fF/um
cwa a vss 6f
cwb b vss 6f
cwr r vss 6f
.ends fencol_cdac
