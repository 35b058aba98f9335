* ---------------------------------------------------------------------------
* fencol_rowdrv.sp  -  Read and write wordline driver, one row
* ---------------------------------------------------------------------------
.subckt fencol_rowdrv pulse ref in wsel wen rwl rwlr wwl vdd vss

* rwl_b = not((pulse and in) or ref)
xrn1 rwl_b pulse rn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14 $ twice the minimum width for a smaller Vt spread, because it turns on along the PULSE edge and so times the wordline's rise
xrn2 rn1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26 $ as xrn1, so the series pair keeps its drive
xrn3 rwl_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp1 rp1 pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ 1.5 times wider for the wordline inverter's gates, so rwl_b rises about as fast as it falls
xrp2 rp1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp3 rwl_b ref rp1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ as xrp1

* rwl driver
xrn4 rwl rwl_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5 times the minimum inverter for two 0.84/0.30 access gates and the row wire, about 7 fF, edges under 80 ps
xrp4 rwl rwl_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ twice xrn4

* rwlr_b = not(pulse or ref), same stage with its in input tied high
* Kept identical to the array's stage so that both wordlines rise and fall together.
xtn1 rwlr_b pulse tn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14 $ as xrn1
xtn2 tn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26 $ as xrn2
xtn3 rwlr_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp1 tp1 pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ as xrp1
xtp2 tp1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtp3 rwlr_b ref tp1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ as xrp3
xtn4 rwlr rwlr_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xrn4
xtp4 rwlr rwlr_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ as xrp4

* wwl = wen and wsel
xwn1 wwl_b wen wn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
xwn2 wn1 wsel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xwp1 wwl_b wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwp2 wwl_b wsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwn3 wwl wwl_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write gates are slow anyway, the window is half a cycle
xwp3 wwl wwl_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire loads
* The extracted array and replica carry their own wordline wire, so only the
* route to each block's edge is added: 2 um of metal3 at 0.15 fF/um, with the
* drivers placed between the replica and the array.
crwl  rwl  vss 0.3f
crwlr rwlr vss 0.3f
cwwl  wwl  vss 0.3f
.ends fencol_rowdrv
