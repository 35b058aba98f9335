FENCOL model parameters, capacitances of A and B and the reference capacitors
* ---------------------------------------------------------------------------
* capacitance.sp  -  Bitline, capacitor and plate capacitances
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ===========================================================================
* Bias
* ===========================================================================
* Every read wordline is low, the reference is isolated and the comparator
* is in reset, as at a decision. A and B sit 0.3 V below VDD and R 0.5 V
* below. Each share is closed in turn with plate p on A. A source's own
* current gives the capacitance of its node, and the other source's current
* the capacitance between A and B, in fF.
.param frequency = 10meg
.csparam frequency = {frequency}
.csparam supply    = {vdd}

vsupply vdd   0 {vdd}
vpre    pre_b 0 {vdd}
vsamp   samp  0 0
vclk    clk   0 0
vwdata  wdata 0 0
vlow    low   0 0
va      a     0 dc {vdd - 0.3} ac 0
vb      b     0 dc {vdd - 0.3} ac 0
vr      r     0 dc {vdd - 0.5}
vpos0   pos0  0 0
vpos1   pos1  0 0
vpos2   pos2  0 0
vpos3   pos3  0 0
vpos4   pos4  0 0
vpos5   pos5  0 0

* ===========================================================================
* Column as in the core
* ===========================================================================
xarray low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ wbl wblb a 0 vdd 0 fencol_array
xreplica low low low low low low low low low low low low low low low low
+ r b vdd 0 fencol_replica
xprecharge pre_b wdata a b r wbl wblb vdd 0 fencol_precharge
xcdac samp pos0 pos1 pos2 pos3 pos4 pos5 low low low low low low a b r vdd 0 fencol_cdac
xcomparator b a clk dec vdd 0 fencol_comparator
cwa a 0 8f
cwb b 0 8f
cwr r 0 8f

* ===========================================================================
* Runs
* ===========================================================================
.control
* Each ac run opens a plot of its own, so every figure is printed at once.

* every share open
alter @va[acmag] = 1
ac lin 1 $&frequency $&frequency
let open_a_ff = -1e15 * imag(i(va)) / (2 * pi * frequency)
let open_ab_ff = 1e15 * imag(i(vb)) / (2 * pi * frequency)
echo open_a_ff = $&open_a_ff
echo open_ab_ff = $&open_ab_ff
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 $&frequency $&frequency
let open_b_ff = -1e15 * imag(i(vb)) / (2 * pi * frequency)
let open_ba_ff = 1e15 * imag(i(va)) / (2 * pi * frequency)
echo open_b_ff = $&open_b_ff
echo open_ba_ff = $&open_ba_ff
alter @vb[acmag] = 0

* capacitor 0, plate p on A and plate m on B
alter vpos0 dc = $&supply
alter @va[acmag] = 1
ac lin 1 $&frequency $&frequency
let share0_a_ff = -1e15 * imag(i(va)) / (2 * pi * frequency)
let share0_ab_ff = 1e15 * imag(i(vb)) / (2 * pi * frequency)
echo share0_a_ff = $&share0_a_ff
echo share0_ab_ff = $&share0_ab_ff
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 $&frequency $&frequency
let share0_b_ff = -1e15 * imag(i(vb)) / (2 * pi * frequency)
let share0_ba_ff = 1e15 * imag(i(va)) / (2 * pi * frequency)
echo share0_b_ff = $&share0_b_ff
echo share0_ba_ff = $&share0_ba_ff
alter @vb[acmag] = 0
alter vpos0 dc = 0

* capacitor 1, plate p on A and plate m on B
alter vpos1 dc = $&supply
alter @va[acmag] = 1
ac lin 1 $&frequency $&frequency
let share1_a_ff = -1e15 * imag(i(va)) / (2 * pi * frequency)
let share1_ab_ff = 1e15 * imag(i(vb)) / (2 * pi * frequency)
echo share1_a_ff = $&share1_a_ff
echo share1_ab_ff = $&share1_ab_ff
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 $&frequency $&frequency
let share1_b_ff = -1e15 * imag(i(vb)) / (2 * pi * frequency)
let share1_ba_ff = 1e15 * imag(i(va)) / (2 * pi * frequency)
echo share1_b_ff = $&share1_b_ff
echo share1_ba_ff = $&share1_ba_ff
alter @vb[acmag] = 0
alter vpos1 dc = 0

* capacitor 2, plate p on A and plate m on B
alter vpos2 dc = $&supply
alter @va[acmag] = 1
ac lin 1 $&frequency $&frequency
let share2_a_ff = -1e15 * imag(i(va)) / (2 * pi * frequency)
let share2_ab_ff = 1e15 * imag(i(vb)) / (2 * pi * frequency)
echo share2_a_ff = $&share2_a_ff
echo share2_ab_ff = $&share2_ab_ff
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 $&frequency $&frequency
let share2_b_ff = -1e15 * imag(i(vb)) / (2 * pi * frequency)
let share2_ba_ff = 1e15 * imag(i(va)) / (2 * pi * frequency)
echo share2_b_ff = $&share2_b_ff
echo share2_ba_ff = $&share2_ba_ff
alter @vb[acmag] = 0
alter vpos2 dc = 0

* capacitor 3, plate p on A and plate m on B
alter vpos3 dc = $&supply
alter @va[acmag] = 1
ac lin 1 $&frequency $&frequency
let share3_a_ff = -1e15 * imag(i(va)) / (2 * pi * frequency)
let share3_ab_ff = 1e15 * imag(i(vb)) / (2 * pi * frequency)
echo share3_a_ff = $&share3_a_ff
echo share3_ab_ff = $&share3_ab_ff
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 $&frequency $&frequency
let share3_b_ff = -1e15 * imag(i(vb)) / (2 * pi * frequency)
let share3_ba_ff = 1e15 * imag(i(va)) / (2 * pi * frequency)
echo share3_b_ff = $&share3_b_ff
echo share3_ba_ff = $&share3_ba_ff
alter @vb[acmag] = 0
alter vpos3 dc = 0

* capacitor 4, plate p on A and plate m on B
alter vpos4 dc = $&supply
alter @va[acmag] = 1
ac lin 1 $&frequency $&frequency
let share4_a_ff = -1e15 * imag(i(va)) / (2 * pi * frequency)
let share4_ab_ff = 1e15 * imag(i(vb)) / (2 * pi * frequency)
echo share4_a_ff = $&share4_a_ff
echo share4_ab_ff = $&share4_ab_ff
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 $&frequency $&frequency
let share4_b_ff = -1e15 * imag(i(vb)) / (2 * pi * frequency)
let share4_ba_ff = 1e15 * imag(i(va)) / (2 * pi * frequency)
echo share4_b_ff = $&share4_b_ff
echo share4_ba_ff = $&share4_ba_ff
alter @vb[acmag] = 0
alter vpos4 dc = 0

* capacitor 5, plate p on A and plate m on B
alter vpos5 dc = $&supply
alter @va[acmag] = 1
ac lin 1 $&frequency $&frequency
let share5_a_ff = -1e15 * imag(i(va)) / (2 * pi * frequency)
let share5_ab_ff = 1e15 * imag(i(vb)) / (2 * pi * frequency)
echo share5_a_ff = $&share5_a_ff
echo share5_ab_ff = $&share5_ab_ff
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 $&frequency $&frequency
let share5_b_ff = -1e15 * imag(i(vb)) / (2 * pi * frequency)
let share5_ba_ff = 1e15 * imag(i(va)) / (2 * pi * frequency)
echo share5_b_ff = $&share5_b_ff
echo share5_ba_ff = $&share5_ba_ff
alter @vb[acmag] = 0
alter vpos5 dc = 0
.endc

.end
