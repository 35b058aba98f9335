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

9. First drawn array failed DRC
===============================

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

10. Array LVS could not find the cell
=====================================

LVS stopped with "the schematic of fencol_array has no .subckt fencol_cell".
The array's reference instantiates the cell, which lives in its own file. The
configuration now gives the array two schematic files, ``spice/fencol_array.sp``
and ``spice/fencol_cell.sp``, and the cell holds devices only, so the wire
capacitors it used to carry no longer reach the LVS reference.

11. Netgen reads the words after a ``$`` comment
================================================

Netgen run by hand on ``spice/fencol_cell.sp`` prints "Token "$" is not a
parameter!" for every word of each reason and then matches. A word of the
form ``key=value`` in a reason is taken as a device property: a reason that
held ``w=9`` gave a property error on that device. ``signoff`` rewrites the
schematic before netgen sees it, so its LVS is not affected, and no reason in
``spice/`` holds an ``=``. A reason that needs one must go on a ``*`` line
directly above its device.

12. Column codes at the ends of the range on the extracted array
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
The replica's column wire loads are to be set from the extraction.

13. Write margin lost at sf_cold through the write driver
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
