.. ---------------------------------------------------------------------------
.. failures.rst  -  Design failures met, their causes and fixes
.. ---------------------------------------------------------------------------

======================
FENCOL design failures
======================

Each entry gives what failed, why, and what was changed. Figures are from
``signoff sim`` on the schematic.

1. Energy above the limit in the first column run
=================================================

The first ``column`` run at tt took 11.6 pJ in its costliest operation, above
the 10 pJ of the specification. A supply split of one operation showed
2.5 pJ in the row drivers, 2.8 pJ in precharge (including the refresh current
through the precharge devices), 2.7 pJ in the comparator and 1.4 pJ in the
pulse generator. The row driver stages had been sized for a 64-column bank,
the refresh chain gave a 1.5 ns REF, and the trip inverter drew crowbar
current while T rested below its threshold for the rest of the operation.
The row driver and timing wordline stages were cut to minimum devices, the
refresh chain to three stages, the PULSE and REF drivers to 2/4 um, and the
trip inverter was footed by a device that opens once the trip is latched.
The second ``column`` run at tt took 9.09 pJ.

2. Codes one count high from N = 6 up
=====================================

The first ``column`` run at tt read N + 1 for every N from 6 to 15. The
sampled reference was 529 mV while A fell 577 mV at full scale, so C_R was
about 9% above 32 u. R carries the junctions of sixteen replica stacks, six
sampling switches and the precharge device, which came to about 130 fF
against 70 fF estimated. The balance capacitor on R was cut from
12.6 x 12.6 um to 11.1 x 11.1 um, and the second run converted every count
exactly.

3. Full-scale swing of R outside its window at sf_cold
======================================================

``pulse_trip`` gave a swing of R of 686 mV at sf_cold against 409 mV at
fs_hot. The footed trip inverter's threshold follows the skew between the
nfet and pfet, from 0.49 V at sf_cold to 0.80 V at fs_hot. T's capacitor was
cut from 6.5 to 6.1 um so that T falls about 1.9 times faster than R, which
centres the window.

4. Logic unknown until the first clock edge
===========================================

In d_cosim, a reset held low from time zero is no event for Icarus, so every
register stayed unknown (shown as 0 V, with SAMP low) until the first clock
edge. The logic wrapper ORs a 20 ps power-on pulse into RST_N.

5. Codes low at the cold corners and at fs_hot
==============================================

The first corner runs of ``column`` read N - 1 for N from 10 up at ss_cold,
up to two counts low at fs_hot, and eight readback errors at fs_hot. Two
causes were found with a scratch bench that prints the differential A - B
before each comparison. The sampling switch on plate m (pfet_01v8_lvt,
8 um for 8u) injected its channel charge onto the capacitor when it opened,
which shrank V_ref by an amount that depends on its overdrive, so less at
cold. At fs_hot the 0.35 um lvt share switches leak about 300 nA/um, and
through them the VDD plates charged A and B discharged into the R plates
during the evaluation and guard cycles, about 44 mV at full scale.
Plate p now opens about 0.2 ns before plate m (bottom-plate sampling), and
the share switches are 0.5 um long at half the width, which cuts their
leakage about eightfold for a 1.5 ns settling time constant. The balance
capacitor was then set again to 11.23 x 11.23 um. The scratch runs put the
first threshold at 7.21 to 7.74 counts over the five corners against 7.5.

6. Gain follows the capacitor corner
====================================

The remaining spread of the first threshold (7.21 at ff_hot with low
capacitance, 7.74 at ss_cold with high capacitance) comes from the part of
C_R that is not MIM: replica stack and switch junctions and wire, about 16%
of C_R. The conversion stays within one count, but exact conversion at every
corner needs this fraction cut or made to track the unit capacitor.

7. Plate p lifted above VDD at fs_hot
=====================================

With plate p opened first, the plate-m sampling switch (8 um for 8u) still
dumped its channel charge onto plate m and R, which jumped about 110 mV at
fs_hot. The floating plate p followed to 1.675 V, 55 mV above VDD, where the
lvt share switches on it conduct, and ``pulse_trip`` read the sampled
reference 5.3% below the swing of R. A half-size dummy switch on each plate m
now turns on as the sampling switch turns off, and the error is 1.5% at
fs_hot and under 1% at the other corners.

8. Share-switch leakage into A at the hot corners
=================================================

``bitline_step`` reads a one-row step 14% smaller at VDD - 0.55 V than from
VDD at fs_hot, and 4% smaller at ff_hot, against 1.3 to 1.9% at tt and the
cold corners. The stack is not the cause: the DAC's off share switches
(pfet_01v8_lvt, 0.5 um) leak about 1 uA from the VDD plates into A while A is
low. The conversion stays within one count at both corners, but the step
droop row is listed as unmet. Cutting this leakage needs either an off gate
above the plates' level or a switch arrangement that keeps the plates near
A and B, which is left for the corner work.

9. Share-switch leakage cut with standard-threshold devices
===========================================================

The off share switches of item 8 were replaced rather than lengthened. A DC
bench on one micron of each candidate (``share_switch``) gives the off
current from a plate at VDD into a node at VDD - 0.55 V at fs_hot, and the on
conductance with both ends at 1.2 V at the cold corners, as listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Off at fs_hot (nA/um)
     - On at ss_cold (uS/um)
     - On at sf_cold (uS/um)
   * - pfet_01v8_lvt, 0.5 um, as built before
     - 86
     - 76
     - 71
   * - pfet_01v8_lvt, 1 um
     - 12
     - 38
     - 35
   * - pfet_01v8_lvt, two of 0.5 um in series
     - 30
     - 38
     - 35
   * - pfet_01v8, 0.15 um
     - 3.2
     - 68
     - 50

A standard pfet has no overdrive near 1 V at the cold corners, but every
share settles with both ends near the common level of A and B, which stays
above about 1.2 V there. At that level the 0.15 um standard device conducts
70 to 90% as well as the old switch, while a longer or stacked lvt device
halves the conductance and still leaks four to ten times more. All 24 share
switches became pfet_01v8 at 0.15 um with their widths kept. This was the
first attempt on the ``step_droop`` row, and it met the row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ``step_droop_pct`` at fs_hot
     - Command
   * - before
     - pfet_01v8_lvt, 0.5 um
     - 13.70%
     - ``signoff sim signoff/fencol.toml bitline_step --corner fs_hot``
   * - 1
     - pfet_01v8, 0.15 um, same widths
     - 2.39%
     - ``signoff sim signoff/fencol.toml bitline_step --corner fs_hot --samples 0``

The same run at the other corners gives 1.43% at tt, 1.26% at ss_cold,
2.07% at ff_hot and 1.77% at sf_cold. The step from VDD at fs_hot fell from
28.0 to 26.3 mV with the change, because the old off switches from A to the
plates m (at R) had also drained A during the first evaluation. All figures
are from the schematic.

10. Thresholds follow the MIM corner
====================================

The gain error of item 6 had two suspects: the part of C_R that is not MIM,
and the dip of R at the end of the pulse, which runs the replica stacks at a
lower drain voltage than the array stacks. A new bench (``dac_levels``)
writes all ones and converts the counts 16, 7, 8, 9, 0 and 1, then reads back
one stored zero. It prints A - B
before each decision, the threshold positions found between the operations
at 8 and 9 (which share a path up to decision 4), and the charge of one array
stack and one replica stack in the same pulse. With the switches of item 9
in place and the old balance capacitor, it gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest R in the pulse (V)
     - Array over replica stack charge, count 16
     - First threshold (counts)
     - Threshold errors 2 to 4 (counts)
   * - tt
     - 1.099
     - 1.0053
     - 7.71
     - +0.18 to +0.27
   * - ss_cold
     - 0.843
     - 1.0079
     - 7.91
     - +0.45 to +0.64
   * - ff_hot
     - 1.259
     - 1.005
     - 7.43
     - -0.17 to -0.14
   * - fs_hot
     - 1.121
     - 1.004
     - 7.66
     - +0.15 to +0.18
   * - sf_cold
     - 0.666
     - 1.018
     - 7.67
     - +0.17 to +0.26

The dip of R moves the charge ratio by 0.3% at ss_cold and 1.3% at sf_cold,
and sf_cold converts like tt, so the dip is not the cause. The gain follows
the MIM corner instead (high at ss_cold, low at ff_hot). The kit's MIM corner
moves both the capacitance per area and the edge growth, so a 3.39 um unit
moves by +17.6% and -15.7%, while the single 11.2 um balance square moved by
only +13.4% and -12.5%. The junctions and wire on R, about 105 fF as worked
out from the gain at tt, do not move with it at all.
The balance capacitor was split into squares of 1.5 um, whose larger edge
share moves them by about +25% and -21%, which makes up for the fixed part of
C_R. The metal4 that joins them is carried as 6 fF of wire on R. The count of
squares was set again in item 12 and the thresholds that resulted are listed
there. The match rests on the kit's corner model of the MIM edge growth. If
silicon moves the edge less than the model does, the balance squares
over-correct and the corner gain error changes sign. The figures above come
from ``signoff sim signoff/fencol.toml dac_levels --corner C --samples 0`` on
the schematic, with the balance capacitor and sampling switches of the
previous design.

11. Plate p above VDD after isolation
=====================================

After isolation the plate-m switch's charge lifts the floating plate p of the
unshared capacitors above VDD (88 mV at tt, 130 mV at ff_hot and 115 mV at
fs_hot on the 1u capacitor), so the share switches on it conduct forward.
``dac_levels`` integrates the current of the off share switches of the
capacitors 4u to 1u from isolation to their own share, in the operation at
count 8, and prints the difference of the charge into A and into B in counts
of one array stack's charge (``leak_counts``). With the old lvt switches it
was -0.012 count at ff_hot and -0.011 at fs_hot, from a run of the old DAC
with the switch names in the deck changed to the lvt device. With the
switches of items 9 and 12 it is -0.0017 and -0.0003. This is far below the
0.05 count that would move a threshold, so no change was made for the lift
itself.

12. Stored zeros read as one at fs_hot
======================================

With items 9 and 10 in place, ``column`` at fs_hot read every stored zero as
one (8 readback errors) and one count high, while ss_cold converted every
count exactly. ``dac_levels`` with the counts 0 and 1 placed the fourth
threshold of the all-low path 0.5 count low, against 0.23 count low for the
previous design, and A - B kept falling by about 0.1 mV/ns in the settled
part of each step. At count 0 a shared plate m sits at the level of A, up to
0.4 V above R, and the off sampling switches (pfet_01v8_lvt, 0.35 um) leaked
from it into R. The sampling switches and their dummies are now 0.5 um
long, where the off lvt device leaks 86 nA/um at fs_hot (``share_switch``),
and the balance capacitor was set to 47 squares to take up the 2% of gain
that the longer switches moved at tt.

The table below gives the thresholds of the design as it stands. The high
path errors are those of decisions 1 to 4 against 7.5, 11.5, 9.5 and 8.5,
found between the counts 8 and 9. The low path errors are those of decisions
2 to 4 against 3.5, 1.5 and 0.5, found between the counts 0 and 1. The last
column is A - B before the fifth decision at the counts 8 and 9, scaled from
decision 4, which should read +0.5 and -0.5 count.

.. list-table::
   :header-rows: 1

   * - Corner
     - First threshold (counts)
     - High path errors (counts)
     - Low path errors (counts)
     - Fifth decision at 8 and 9 (counts)
   * - tt
     - 7.523
     - -0.094 to +0.019
     - -0.097 to -0.045
     - +0.55, -0.47
   * - ss_cold
     - 7.519
     - +0.002 to +0.073
     - -0.178 to -0.096
     - +0.52, -0.52
   * - ff_hot
     - 7.420
     - -0.209 to -0.079
     - -0.118 to +0.008
     - +0.65, -0.33
   * - fs_hot
     - 7.447
     - -0.140 to -0.053
     - -0.155 to +0.012
     - +0.59, -0.38
   * - sf_cold
     - 7.483
     - -0.047 to -0.010
     - -0.164 to -0.134
     - +0.56, -0.46

Every operation of the bench returned its count, the stored zero included.
``signoff sim signoff/fencol.toml column --corner C --samples 0`` then
converted every count exactly with no readback error at fs_hot, ss_cold and
tt (8.82 pJ at tt),
and ``pulse_trip`` held the sampled reference within -0.92% to +0.03% of the
swing of R at the five corners.
At ss_cold and sf_cold A - B still moves by about 2 mV (0.1 count) in the
last 3 ns before the fourth decision, so the cold corners settle with less
margin than the table shows. The figures come from ``signoff sim signoff/fencol.toml dac_levels --corner C
--samples 0`` on the schematic.

13. First drawn array failed DRC
================================

The first GDS from ``layout/fencol_array.py`` failed both DRC decks in
``signoff run signoff/fencol_array.toml --only drc,lvs``. The local
interconnect that drops the WBLB contact to its metal stack came 0.155 um from
the VSS rail (li.3). The supply straps ended flush with the via on the outer
well taps (m2.4). The poly pads of the cross-coupling contacts had 0.05 um
round the contact on all sides, where licon.8a asks for 0.08 um on both sides
in one direction. The write wordline contacts sat 0.19 um from the substrate
tap, which Magic counts as p-diffusion and holds to 0.235 um (licon.9 +
psdm.5a). The pads were given 0.08 um above and below, the core was raised
by 0.045 um, the second cross-coupling contact by a further 0.06 um, and the
straps run 0.3 um past the outer rows. The row pitch grew from 3.60 to
3.70 um, and both decks then found no error.

14. Array LVS could not find the cell
=====================================

LVS stopped with "the schematic of fencol_array has no .subckt fencol_cell".
The array's reference instantiates the cell, which lives in its own file. The
configuration now gives the array two schematic files, ``spice/fencol_array.sp``
and ``spice/fencol_cell.sp``, and the cell holds devices only, so the wire
capacitors it used to carry no longer reach the LVS reference.

15. Netgen reads the words after a ``$`` comment
================================================

Netgen run by hand on ``spice/fencol_cell.sp`` prints "Token "$" is not a
parameter!" for every word of each reason and then matches. A word of the
form ``key=value`` in a reason is taken as a device property: a reason that
held ``w=9`` gave a property error on that device. ``signoff`` rewrites the
schematic before netgen sees it, so its LVS is not affected, and no reason in
``spice/`` holds an ``=``. A reason that needs one must go on a ``*`` line
directly above its device.

16. Column codes at the ends of the range on the extracted array
================================================================

``signoff sim signoff/fencol.toml column --corner tt`` on the extracted array
read N = 0 and N = 1 one count high and N = 16 one count low, and every other
count exactly. ``pulse_trip`` at tt reads code 15 at full scale on the
extraction, with A falling 543.0 mV, against code 16 and 555.6 mV with the
array's schematic. The one-row step of ``bitline_step`` at tt is 34.98 mV on
the extraction and 35.87 mV on the schematic, which no longer carries wire
loads. The extraction puts 16.1 fF of wiring on RBL, the net A of the column,
while the replica column, still a schematic, keeps its estimate of 9.6 fF on
R and on B, so the array's charge per count on A no longer matches the
replica's on R, and C_A and C_B are no longer equal. In a scratch copy with
the replica's two column loads raised to 16.1 fF, ``pulse_trip`` at tt read
code 16 at full scale on the extraction again. The low counts were not rerun.
``bitline_capacitance`` at tt then gave C_A = 788.5 fF on the extraction
against C_B = 784.1 fF, and the replica's two column wires were raised from
9.6 to 14.0 fF, which makes C_B equal to C_A. The low counts had a cause of
their own (item 18).

17. Write margin lost at sf_cold through the write driver
=========================================================

``write_margin`` at sf_cold with 30 samples gave write margins of 17 to
624 mV for writing a one, 26 of the 30 samples below the 200 mV row, while
writing a zero kept 626 mV or more. ``write_margin_noise`` at sf_cold gave
97 mV for writing a one. The cell is not the cause. The access device of the
old zero draws about 180 uA from WBL, whose pull-up in ``fencol_precharge``
lets it sag to about 0.5 V at sf_cold, and WBLB is driven by an inverter
from WBL, so it rises and no longer pulls QB down. In a scratch copy of the
driver whose WBLB inverter takes WDATA instead of WBL, the sample that gave
17 mV gave 659 mV, and the noise cross-check gave 887 mV for both data
values. The WBLB inverter in ``fencol_precharge`` now takes WDATA. With it,
``signoff sim signoff/fencol.toml write_margin --corner C --samples 30`` gave
a lowest write margin of 621 mV at sf_cold and 275 mV at fs_hot, now the
lowest corner, and ``write_margin_noise`` gave 887 mV at sf_cold (schematic).

18. Stored zeros lift A through the array's RBLB on the extraction
==================================================================

With the DAC of items 9 to 12 and the replica loads of item 16,
``signoff sim tools/column_mismatch.toml column_mismatch --corner tt,ss_cold``
on the extracted array read count 0 as 1 at both corners, and the stored-zero
word (count 8) as 9 at tt. Every count converted exactly on the schematic.
The extraction holds 7.0 fF of coupling between RBL and RBLB, which run side
by side on metal2. The array's RBLB is precharged and left floating, and
with the stored zeros' stacks open it falls from VDD towards ground, because
its own capacitance is only some tens of fF. Through the coupling that lifts
A by about 16 mV, half a count. RBLB of the array is never read, so its
precharge device is now a 4 um pfet that is always on and holds it at VDD.
The same run then converted counts 0, 7, 8, 15 and 16 exactly at both
corners, with the last decision at count 16 0.49 count (tt) and 0.33 count
(ss_cold) above its threshold. The held RBLB draws the stored zeros' stack
current from the supply during the pulse, which raised the stored-zero
operation at tt from 9.03 to 9.26 pJ.


19. Step droop of -5.9% at the ff, 1.98 V, 85 C, high-RC crossing
=================================================================

``bitline_step`` at the crossing ff, 1.98 V, 85 C with high resistance and
capacitance (``tools/crossings.toml``) gave a one-row step of 34.6 mV from
VDD - 0.55 V against 32.7 mV from VDD, a droop of -5.9%, where the five
corners of the specification gave 1.3 to 2.4%. Probes in a scratch copy of
the bench showed that the timing bitline crossed VDD/2 at the same time after
EVAL in both evaluations, but the read pulse of the second evaluation ended
86 ps later, 1.739 against 1.653 ns. The trip inverter, the trip latch and the
pulse driver each switched a few tens of ps later in the second evaluation.
The cause is the transient's time step, not the circuit. With a 10 ps or
5 ps largest step both pulses were 1.723 ns long and the droop was 1.46% and
1.45%. At the default the step grew to 0.2 ns on the slow fall of the timing
bitline and the trip chain was timed to that grid. ``bitline_step`` now runs
with ``reltol=1e-4``, which gave 1.55% at that crossing and 1.54% at ff_hot
(1.53% with the 5 ps step) at a tenth of the 5 ps run's time. The column's
conversion is not moved by such an error, because one pulse drives the array
and the replica alike.

20. SAR logic energy seven times the analog core's
==================================================

``signoff sim signoff/fencol.toml sar_flow --corner tt`` put the routed SAR
logic at 66.7 pJ per operation at tt (OpenSTA's power of the routed netlist
over one operation), against 9.26 pJ for the whole analog core in ``column``.
Flip-flops took 51.7% of it and the clock tree 40.2%. Every one of the 77
registers was clocked in every cycle, although most of them hold their value
for most of an operation, and the tree builder drove them through nine
clkbuf_8 cells.

Six groups of registers now take their clock from a latch-based gate
(sky130_fd_sc_hd__dlclkp_2), enabled only in the cycles in which the group
can change. The table below lists the groups and their enables.

.. list-table::
   :header-rows: 1

   * - Registers
     - Gate enabled by
   * - in_c
     - start taken in the idle cycle
   * - busy, done, err, pre_b, rfsh, eval, samp_early
     - start taken, and the refresh, settle, evaluation and last step cycles
   * - pos and neg of capacitors 1 to 4
     - cmp_enable (steps 1 to 5)
   * - code
     - the last step cycle
   * - wen_q, wsel_q, wdata_q
     - a write taken, or wen_q (the clear after it)
   * - wen_w, wsel_w, wdata_w (falling edge)
     - wen_q or wen_w

Every enable except the last is also high while rst_n is low, and the
registers keep their own asynchronous reset. pos[0] and neg[5] are cmp_enable
itself. The code is chosen by dec between two values summed from d1 to d4 a
cycle earlier, so no adder sits between dec and code. The tree builder now
buffers clk alone with clkbuf_1 and clkbuf_2, and each gate drives its
registers directly.

The table below compares the two flow runs of ``sar_flow`` (OpenROAD flow on
sky130hd, slack at the slow and fast Liberty corners, energy at tt from the
routed netlist).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Energy per operation at tt (pJ)
     - 66.7
     - 22.8
   * - Worst setup slack (ns)
     - 0.277
     - 0.964
   * - Worst hold slack (ns)
     - 0.156
     - 0.113
   * - Route violations
     - 0
     - 0
   * - Cells (67 tap cells included)
     - 319
     - 342
   * - Cell area (um2)
     - 3407
     - 3550

Most of the added area is hold buffers on paths into the gated groups, whose
clocks arrive a gate delay after clk. Of the 22.8 pJ, flip-flops take 38.5%,
the clock network including the gates 34.6% and other logic 26.9%.

With the gated logic in d_cosim, ``pulse_trip`` and ``dac_levels`` at tt
give the same codes and flags as before, but their analog figures move
slightly. The swing of R goes from 512.22 to 511.69 mV, the read pulse from
1.8876 to 1.8852 ns, and the first threshold from 7.54506 to 7.54274 counts.
A scratch Icarus bench that ran both versions of the logic side by side on
random stimulus, with random resets, found equal outputs at every 0.1 ns
sample over 4654 operations and 25492 writes. The shift points to the
transient's time step, since the gated logic hands d_cosim other event times
and ngspice places its steps on them. With ``reltol=1e-4`` added to scratch
copies of ``pulse_trip`` at tt, the two versions of the logic gave a swing of
R of 512.55 and 512.43 mV, a pulse of 1.8882 and 1.8878 ns and the same
supply charge, a difference four to five times smaller than at the default
tolerance.

21. Model one count low at ff_hot with the step from a one-row deck
===================================================================

The first ``model_corners`` took the model's step and droop from a one-row
deck like ``bitline_step``. At tt the model agreed with the transistor core to
0.264 count, but at ff_hot it read counts 11 to 16 one count low, where the
transistor column converts them exactly. The deck gave a droop of +8.6% at
ff_hot, against -3.9% read on A in the core between counts 1 and 16, because
the deck's row sees other loads and pulse timing than the column's rows. The
step and its droop now come from A in a short core deck at counts 1 and 16,
and ``model_corners`` converts every count exactly at all five corners
(``signoff sim signoff/fencol.toml model_corners`` at 62d6e8d).

22. Sixteen-row step bench storing zeros in most samples
========================================================

``signoff sim tools/stack_split.toml step_split --corner tt --samples 10`` on
the extracted array (at 95e3085) gave no step on any row in 9 of its 10
samples. A scratch copy of sample 1 showed A still at VDD after each row's
pulse. The bench wrote all sixteen rows in one write cycle, and with sixteen
cells on the write bitlines the write driver left WBL at 0.08 V and WBLB at
0.70 V with WDATA high, so the cells stored zeros or kept their start-up
state. The column only ever writes one row at a time. The bench now writes
the rows one at a time, 3 ns each, before the first evaluation. Scratch
copies of the new write phase, on the array's extraction for tt, stored a one
in all sixteen cells at tt (seeds 1 and 2) and with the ss models and high
resistance and capacitance at 1.62 V and -40 C (seeds 1 and 5). The same
``signoff sim`` run at beefc6f then measured a step on every row of all 10
samples.

23. Held RBLB of the array costs 1.2 pJ in the stored-zero operation
====================================================================

After the read stacks were resized for matching (0.84/0.30 access device),
a scratch copy of ``pulse_trip`` with an all-zero template and every input
high took 9.84 pJ at tt, with both the array and the replica extracted. Of
that, 1.36 pJ flowed through the pfet that held the array's RBLB at VDD
(item 18), because every stored zero's RBLB stack conducts in the refresh
and in the pulse. The shield between RBLB and RBL removed the coupling that
had made the holder necessary. The array's RBLB is now tied to VSS in the
core and the holder is gone, so those stacks conduct nothing. The same
operation took 8.61 pJ. With the tie, an array row loads its wordline with
more gate than a replica row, because the RBLB access device is inverted.
Scratch copies of ``array_step`` without mismatch gave a step 0.46% (tt),
0.56% (ss_cold) and 0.27% (ff_hot) smaller than with RBLB held, a gain
error that the balance capacitor centres.

24. C_B above C_A once the replica was extracted
================================================

``signoff sim tools/estimates.toml bitline_capacitance`` with both blocks
extracted gave C_A = 790.9 fF and C_B = 798.2 fF at tt, because B carries
the replica's sixteen RBLB stacks and its wire. A and B had the same load
MIM, on the claim that their other loads were equal. A's MIM is now 0.10 um
wider on each side, which gave C_A = 798.5, 892.2 and 710.6 fF against
C_B = 798.2, 891.0 and 711.1 fF at tt, ss_cold and ff_hot.

25. Row steps spread by the minimum access device
=================================================

With the 0.42/0.15 access device, ``array_step_spread`` read 0.043 (tt) to
0.063 (fs_hot) on the extracted array (run S1 of the datasheet), and the
model sweep put a code off in 14 to 33% of its draws. Over the whole range
of the bitline the long device of the stack sits in triode and the access
device, a source follower, sets its drain voltage, so the access device's
threshold spread set each row's current. Both read stacks of the cell and
the four stacks of the timing bitline now use a 0.84/0.30 access device. The
row driver's pulse-input pair went from 0.42 to 0.84 um, its pull-up pair
from 0.84 to 1.26 um, and the wordline inverters from 0.42/0.84 to 0.64/1.26
um for the larger gates. The timing bitline's MIM went from 6.10 to 5.96 um a
side to keep the swing of R centred. With the redrawn array,
``signoff run signoff/fencol_array.toml`` gave 0.0185, 0.0221, 0.0177,
0.0173 and 0.0261 at tt, ss_cold, ff_hot, sf_cold and fs_hot with the new
cell and the old drivers (the redrawn array of add47e1), and the sign-off at a4eb653 gave
0.0167, 0.0168, 0.0179, 0.0168 and 0.0205 with the new drivers.
The split between each row's own spread and the pulse generator's common
share was measured once, at tt with the new cell and the old drivers:
``step_split`` (10 samples, extracted array, at beefc6f) gave a spread of
0.0096 among the sixteen steps under one generator, against 0.0185 from
``array_step``, so the generator's common share is 0.0158. The same split
before the resize and at ss_cold was not measured.

26. Sign-off over CI's time
===========================

Run S2 of the datasheet (``.ci/run`` at a4eb653) signed off all three
configurations but took 351.7 CPU-minutes and 1 h 40 min of wall time on an
8-core machine, against CI's 120 minutes on a machine that may have two
cores. The column bench alone ran five whole-core runs of about 25 minutes
each at the default solver, ``dac_levels`` ran five more whole-core decks,
the short-replica fault reran ``dac_levels`` at five corners, and every
mismatch sample of the butterflies swept 1801 points. The whole-core decks,
the bitline, replica, comparator offset and margin decks now run with KLU and
device bypass where the README's solver table shows the same figures, the
decision levels and thresholds of ``dac_levels`` are read in the column
bench's own operations, the replica fault fails a 5-corner tracking row of a
short deck, and the butterflies are swept in 2 mV steps.

27. Column levels beyond ngspice's limit on par()
=================================================

The first column deck that carried the decision levels of every count ended
at once with "More than 99 function calls to par()", because each level was
one ``find par('(v(a)-v(b))*1000')`` measure and the deck held over 100 of
them. Each level is now two ``find`` measures and a parameter, and no measure
of the column deck calls par().

28. Held reference lost from the lifted plate p at the hot corners
==================================================================

In the whole-column mismatch run at fs_hot and ff_hot (run X3 of the
datasheet) every code was exact, but count 15 sat only 0.056 to 0.336 count
from its last threshold, against 0.5 when centred, and the model sweep put
count 15 off in 238 of 10,000 draws at fs_hot. The step's droop toward the
bottom of A's swing was suspected. On the transistors (``model_agreement``
at the five corners with the levels before every decision) the array's step
is straight within 0.037 count, and the DAC's count is instead 2.0% short of
the array's at ff_hot and 1.6% at fs_hot. From isolation to its own share,
each unshared capacitor loses voltage through the channels of the three off
pfet switches on its lifted plate p (-0.64% across the 4u capacitor and
-2.11% across the last 1u at ff_hot, -3.39% at fs_hot, within 0.1% at tt and
ss_cold). Item 11 counted only the difference of the charge into A and into
B (-0.0017 count) and missed this loss across the capacitor. The loss and
the lift's coupling through the plate capacitances put the 15.5 threshold
0.36 count low at ff_hot and 0.32 at fs_hot. No change was made here. The
repair, no lift on plate p and a C_R that tracks the capacitor corner, is
left to the comparator and DAC work, and the top codes' margin stands as
recorded.

29. Replica tracking in volts follows the MIM corner
===================================================

The first replica tracking row compared R's swing with sixteen times one
array row's step in the same pulse. Without mismatch it read 0.914 at
ss_cold and 0.969 at ff_hot, because the ratio also carries C_A/C_R, which
moves with the MIM corner, so no window of 2% either side fitted every
corner. The code does not see that term, since C_A cancels and C_R is held
against the reference capacitors. The row now judges the charge that the
sixteen replica rows take against sixteen times one array row's, 0.987 to
0.999 over the corners, which every threshold follows in proportion.

30. Port charge from a ringing current
======================================

The tracking and read-current measures first integrated the current of a
0 V source at each bitline port. Under the trapezoidal rule that current
rang by about 20 uA from one time point to the next, which put the charge
ratio 0.6% off at tt (1.004 against 0.998). Each port's current now charges
a 1 pF counter through a controlled source, and the counter's voltage is
read. A counter left free at the start sat at -1906 V at sf_cold with the
default solver and read a ratio of 0.51, so it is held at zero until 58 ns.

31. Replica's own spread read through the pulse width
=====================================================

R's swing per ns of pulse spread 0.40% at ff_hot and 0.42% at fs_hot with
30 samples, above the replica's own 0.37%, because the swing grows only 0.80
to 0.92 times as fast as the pulse width and keeps part of the generator's
spread. A fixed read-current window at 61.15 to 61.55 ns read 0.42% at
ss_cold and moved by up to 0.36% with the time step, and a window that
closed with the pulse let the current's droop follow the pulse width at
sf_cold (correlation -0.70). The row now averages the read current from 0.9
to 1.3 ns after the pulse rises, inside the shortest pulse, which moved by
0.02% over pulses of 1.28 to 1.44 ns and by at most 0.06% with the time
step. Adding the counter to the swing deck moved single swing samples by up
to 1.7 mV, and ``replica_swing_spread`` at fs_hot from 0.0169 to 0.0159.
