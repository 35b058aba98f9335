FENCOL capacitance of A, B and R at the decision bias

* ---------------------------------------------------------------------------
* bitline_capacitance.sp  -  small-signal capacitance of A, B and R
* ---------------------------------------------------------------------------
.include spice/fencol_array.sp
.include spice/fencol_replica.sp

* ===========================================================================
* Bias
* ===========================================================================
* Every read wordline is low and every share switch open, as before the
* first decision. A and B sit 0.3 V below VDD and R 0.5 V below, each held by
* 10 Mohm, which the imaginary part of the admittance leaves out.
.param frequency = 10meg
.csparam frequency = {frequency}
.csparam supply    = {vdd}

vsupply vdd  0 {vdd}
vpre    pre_b 0 {vdd}
vsamp   samp  0 0
vclk    clk   0 0
vwdata  wdata 0 0
vlow    low   0 0
va      a_s   0 {vdd - 0.3}
vb      b_s   0 {vdd - 0.3}
vr      r_s   0 {vdd - 0.5}
rholda  a_s a 10meg
rholdb  b_s b 10meg
rholdr  r_s r 10meg
ia      0 a dc 0 ac 0
ib      0 b dc 0 ac 0
ir      0 r dc 0 ac 0

* ===========================================================================
* Column as in the core
* ===========================================================================
xarray low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ wbl wblb a 0 vdd 0 fencol_array
xreplica low low low low low low low low low low low low low low low low
+ r b vdd 0 fencol_replica
xprecharge pre_b wdata a b r wbl wblb vdd 0 fencol_precharge
xcdac samp low low low low low low low low low low low low a b r vdd 0 fencol_cdac
xcomparator b a clk dec vdd 0 fencol_comparator
cwa a 0 8f
cwb b 0 8f
cwr r 0 8f

* ===========================================================================
* Runs
* ===========================================================================
.control
* Each ac run opens a plot of its own, so every figure is printed at once.

alter @ia[acmag] = 1
ac lin 1 $&frequency $&frequency
let c_a_ff = 1e15 * imag(1 / v(a)) / (2 * pi * frequency)
echo c_a_ff = $&c_a_ff
alter @ia[acmag] = 0

alter @ib[acmag] = 1
ac lin 1 $&frequency $&frequency
let c_b_ff = 1e15 * imag(1 / v(b)) / (2 * pi * frequency)
echo c_b_ff = $&c_b_ff
alter @ib[acmag] = 0

alter @ir[acmag] = 1
ac lin 1 $&frequency $&frequency
let c_r_hold_ff = 1e15 * imag(1 / v(r)) / (2 * pi * frequency)
echo c_r_hold_ff = $&c_r_hold_ff

* R while the plates sample it
alter vsamp dc = $&supply
ac lin 1 $&frequency $&frequency
let c_r_ff = 1e15 * imag(1 / v(r)) / (2 * pi * frequency)
echo c_r_ff = $&c_r_ff
.endc

.end
