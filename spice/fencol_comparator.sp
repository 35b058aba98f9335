* ---------------------------------------------------------------------------
* fencol_comparator.sp  -  StrongARM comparator with SR output latch
* ---------------------------------------------------------------------------

.subckt fencol_comparator inp inn clk dec vdd vss

* ===========================================================================
* StrongARM core
* ===========================================================================
* The tail is deliberately weak. It holds the input pair near gm/ID = 11 /V
* (about 50 uA a side, tail node near 0.7 V at tt with the inputs at 1.6 V),
* so the input pair still has gain when the cross-coupled nfets turn on.
* A 4 um tail switch drops the tail node to ground, and the offset of the
* cross-coupled pair then reaches the input almost undivided.
*
* Most of the supply energy (0.59 pJ a decision at tt, schematic) is the
* channel charge of the input pair, which every reset draws again, so its area
* stays at the 14 um2 minimum. The same charge pulls a floating 0.8 pF bitline
* down by about 105 mV common mode and 6 mV differential during evaluation,
* and it returns at reset.

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 100 uA at tt, sets the 1.8 ns decision at ss_cold

* input pair
xinp drainp inp tail vss sky130_fd_pr__nfet_01v8 w=14 l=1.0 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 14 um2 gives 0.9 mV sigma Vt, two fingers share the drain to save energy
xinn drainn inn tail vss sky130_fd_pr__nfet_01v8 w=14 l=1.0 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ as xinp

* cross-coupled pair
xlatchnp outn outp drainp vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps regeneration alive at ss_cold, where Vtn + |Vtp| nears VDD
xlatchnn outp outn drainn vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xlatchnp
xlatchpp outn outp vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ kit minimum L for this device, its offset is divided by both gain phases
xlatchpn outp outn vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xlatchpp

* reset
xresetp  outp   clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ resets outp in under 1 ns of the 5 ns low phase
xresetn  outn   clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as xresetp
xresetdp drainp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the latch nfets help lift the drains
xresetdn drainn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xresetdp

* ===========================================================================
* Output latch
* ===========================================================================
* Keep these inverters between the core and the SR latch. A NAND latch driven
* from outp and outn directly loads them by its own state, which gave more
* than 1 mV of hysteresis at ff_hot.

* buffers
xsetn    setd   outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on outn
xsetp    setd   outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ threshold near VDD/2 fires early on a slow outn, above the loser dip
xresetbn resetd outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsetn
xresetbp resetd outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xsetp

* cross-coupled NOR gates
xdecn1  dec   resetd vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdecn2  dec   decb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdecp1  decm  resetd vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ 3x for the series stack
xdecp2  dec   decb   decm  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ 3x for the series stack
xdecbn1 decb  setd   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdecbn2 decb  dec    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdecbp1 decbm setd   vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ 3x for the series stack
xdecbp2 decb  dec    decbm vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ 3x for the series stack

* ===========================================================================
* Wire loads
* ===========================================================================
* Estimated at 0.1 fF per um of local metal over the expected route length.

cwireop outp   vss 1.5f $ 15 um, core to buffer and cross-coupled gates
cwireon outn   vss 1.5f $ 15 um
cwiredp drainp vss 1f   $ 10 um, across the input finger
cwiredn drainn vss 1f   $ 10 um
cwiret  tail   vss 1f   $ 10 um, under the input pair
cwiresd setd   vss 0.5f $ 5 um
cwirerd resetd vss 0.5f $ 5 um
cwired  dec    vss 1f   $ 10 um, to the output pin
cwiredb decb   vss 0.5f $ 5 um

.ends fencol_comparator
