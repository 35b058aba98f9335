* ---------------------------------------------------------------------------
* fencol_inbuf.sp  -  Core input buffer for logic outputs
* ---------------------------------------------------------------------------
.subckt fencol_inbuf a y vdd vss

* first stage
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input load on the logic's output
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ fanout 3 from the first stage, 0.2 ns edges into 100 fF
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* wire loads
* mid: 2 um of local metal1
cmid mid vss 0.2f
.ends fencol_inbuf
