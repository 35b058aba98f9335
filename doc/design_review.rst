.. ---------------------------------------------------------------------------
.. design_review.rst  -  Review findings and how they are closed
.. ---------------------------------------------------------------------------

==========================
FENCOL design review table
==========================

1. Scope
========

The plan was broken by reviewers who had only the specification and the plan.
The rounds kept here are the review of the original plan (R), a second
review of the plan by reading (C), a review of the plan as changed for the
write strobe, the refresh one-shot, the DAC control, the comparator clock and
the input buffers (N), the review of the drawn array and corner work (F), the
review of the landed column (D and L), the review of the plan for the drawn
replica (P), and the review of the plan with the array's RBLB tied to VSS (T). Figures quoted as "tt" come from ``signoff sim``
runs on the schematic at the typical corner unless stated otherwise.

2. Findings of the first review
===============================

The table below gives each finding, its failing case, its severity, the fix
as built and the run that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - A long storage device next to the bitline returns its channel charge
       after the pulse, so N = 10 reads 12.
     - serious
     - The 0.42 x 0.15 um access device sits next to the bitline as a cascode
       and the 0.42 x 4 um storage device sits next to ground with a static
       gate (``fencol_cell``).
     - ``bitline_step`` prints ``tail_high_mv`` and ``tail_low_mv``, the
       bitline movement after the wordline falls at both end levels;
       ``column`` converts 0 to 16.
   * - R2
     - A stored zero's internal node charges from the floating bitline, up to
       0.4 count for a word of stored zeros.
     - serious
     - REF opens every RWL and RWL_R for about 1 ns in cycle 1 while the
       bitlines are held, from a one-shot in ``fencol_pulse``.
     - ``column`` runs the word FFFF over a template of eight stored zeros as
       the first operation after a write, and reads back every stored zero.
   * - R3
     - A pfet threshold detector trips near VDD - 0.85 V, far outside the
       swing window.
     - serious
     - Timing bitline T with four read stacks on about C_R / 7.5 trips a
       footed inverter; the trip is latched and ends PULSE.
     - ``pulse_trip`` prints ``trip_level_mv``, ``r_swing_mv`` and
       ``pulse_ns`` at every corner; project row ``r_swing``.
   * - R4
     - A transmission gate has a dead band near 1 V at ss_cold, so V_ref is
       7 to 14% low.
     - serious
     - Plate m samples R through pfet_01v8_lvt devices 0.5 um long, scaled
       with their capacitor. The share switches are standard pfet_01v8 at
       0.15 um, because a share settles with both ends near the common level
       of A and B, 1.2 V or more at ss_cold. Plate p opens before plate m,
       and a half-size dummy takes up the plate-m switch's charge.
     - ``pulse_trip`` prints ``vref_error_pct`` (sampled V_ref against the
       swing of R at isolation) at every corner; project row ``vref_error``.
   * - R5
     - The reference was isolated on the edge that may end the pulse, so a
       late or stuck trip reads high with no flag.
     - serious
     - SAMP falls on the falling edge of cycle 4, half a cycle after EVAL;
       the logic samples TRIP when EVAL falls and sets ERR when it is low.
     - ``tests/test_trip_guard.py`` applies ``tests/faults/no_trip.patch``
       (a deliberate test bug) to a copy and expects ``trip_error`` = 1;
       project row ``trip_error`` holds 0 at every corner.
   * - R6
     - Long devices on RWL gave 10 to 17 pJ an operation.
     - serious
     - Only the near-minimum access gates load the wordlines, and the row
       driver stages are minimum size.
     - ``column`` prints ``energy_pj`` (row energy).
   * - R7
     - N = 0 with five low decisions gives -1, shown as 31.
     - moderate
     - The logic clamps the code at 0.
     - ``sar_logic`` (``tb/fencol_sar_tb.sv``) forces a wrong last decision
       at N = 0, and the planted fault ``sar_clamp_dropped`` must fail it;
       ``column`` converts 0.
   * - R8
     - Comparator polarity not pinned, so N = 16 walks down.
     - moderate
     - inp = B, inn = A in ``fencol_core``; DEC high means N above the
       threshold.
     - ``column`` at N = 0 and N = 16.
   * - R9
     - The pulse was sized at ss_cold, but fs_hot has the lowest read current.
     - moderate
     - The pulse must end within 6 ns at fs_hot.
     - ``pulse_trip`` at fs_hot prints ``pulse_ns``.
   * - R10
     - Plate parasitics add 0.04 to 0.08 count to each capacitor's weight.
     - moderate
     - Switches are scaled with their capacitor and the balance capacitor on
       R absorbs the parasitics of R; the plate-m parasitic is carried as an
       explicit capacitor in ``fencol_cdac``.
     - ``column`` and ``dac_levels`` at every corner; the model carries
       each plate's parasitic, measured by its own AC deck, and
       ``model_agreement`` compares it with the transistors.
   * - R11
     - Decisions 4 and 5 have no redundancy.
     - moderate
     - No redundancy is claimed there; steps 4 and 5 get a full half cycle
       of settling.
     - ``column`` and ``sar_logic``.
   * - R12
     - The read stack leaves saturation with both gates at VDD.
     - moderate
     - The access device is a cascode.
     - ``bitline_step`` prints ``step_mv`` from VDD and ``step_low_mv`` from
       VDD - 0.55 V.
   * - R13
     - A 16 um2 unit floor forces C_R above 1 pF.
     - minor
     - u is one 3.39 x 3.39 um MIM, about 25 fF.
     - Arithmetic only.

3. Findings of the second review
================================

The second review read the plan and found two cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - C1
     - WWL was WEN AND WSEL with no timing. With WEN held high over a
       template load, a late WSEL fall lets row i take row i+1's data, and
       no flag shows it.
     - serious
     - The logic registers WEN, WSEL and WDATA on the rising edge and copies
       WSEL and WDATA on the falling edge. The core sees WEN_C = WEN_Q AND
       NOT CLK, WSEL_C = WSEL_Q AND WSEL_W and WDATA_C = WDATA_W, so a write
       wordline is open only in the low half of the cycle and its data and
       select are held half a cycle past its close.
     - ``column`` loads the template 5555 with WEN held high for 16 cycles
       (alternating data) and reads every row back (row ``readback``);
       ``sar_logic`` checks that one wordline is open at a time
       and that WDATA_C never moves while one is open.
   * - C2
     - No configuration checks DRC and LVS of the drawn array, so an array
       with a spacing error still passes every row.
     - serious
     - ``signoff/fencol_array.toml`` (kind analog) holds the drawn array to
       zero DRC errors in both decks, an LVS match and ``array_step`` on the
       extraction, and a planted layout fault (an open read-stack contact)
       that LVS catches.
     - ``signoff run signoff/fencol_array.toml`` in CI.

4. Findings of the review of the changed plan
=============================================

The changed plan was given to a fresh reviewer with the specification alone.
Its findings and their closure are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - N1
     - If WSEL_W copied the pins rather than WSEL_Q, a bench moving WSEL
       1 ns after the edge would write no row at all.
     - moderate
     - WSEL_W and WDATA_W copy WSEL_Q and WDATA_Q and are reset.
     - ``sar_logic``; ``column`` readback.
   * - N2
     - WEN_C, WSEL_C and WDATA_C move on the same falling edge, so the next
       row opens on the old data for about 0.1 ns.
     - minor
     - The claim was reworded: the wordline opens with its data; the cell
       ends on the new data because the line stays open for 5 ns.
     - ``column`` readback of the alternating template.
   * - N3
     - The wordline and refresh energy line of 1.2 pJ does not hold.
     - moderate
     - Row driver stages were cut to minimum size and the refresh chain to
       three stages.
     - ``column`` ``energy_pj``.
   * - N4
     - The trip inverter draws crowbar current for about 80 ns after the
       trip, up to 5 pJ at ff_hot.
     - moderate
     - The trip inverter is footed, and the foot opens once TRIP is latched.
     - ``column`` ``energy_pj``; ``pulse_trip`` at ff_hot.
   * - N5
     - The read current drops 2 to 3% from VDD to VDD - 0.65 V, not 1%.
     - moderate
     - The budget is taken as 3%; the resulting error is about 0.06 count
       at N = 8.
     - ``bitline_step`` ``step_mv`` against ``step_low_mv``.
   * - N6
     - At ff_hot the trip leaves about 190 ps of loop delay inside the 0.65 V
       swing window.
     - moderate
     - T's capacitor was cut so that T falls about 1.9 times faster than R.
     - ``pulse_trip`` ``r_swing_mv`` at every corner.
   * - N7
     - The whole column bench costs about 45 CPU minutes a corner.
     - moderate
     - Measured: about 16 CPU minutes a corner for 33 operations and 24
       writes; ``signoff run`` runs the five corners in parallel.
     - CI run time in the README.
   * - N8
     - The kind-analog configuration for the array names no bench.
     - moderate
     - ``array_step`` pulses row 0, the row farthest from the bitline taps,
       once from VDD on the extracted array.
     - ``array_step_spread`` at every corner with 30 samples.
   * - N9
     - START and WEN on the same idle edge is undefined.
     - minor
     - START wins and the write is dropped.
     - ``sar_logic``.
   * - N10
     - The logic's own energy (about 77 flops) is left out of the energy row.
     - minor
     - The energy row covers the analog core, which is what the column bench
       measures from its supply; the logic's energy will come from the
       flow's power report and be stated apart.
     - Not built yet (logic flow).

5. Findings of the review of the drawn array and corner work
============================================================

The plan for the drawn array, the corner repairs, the model and the logic was
read by one fresh reviewer against the specification, the locked limits and
the sign-off command's documentation, with the landed netlists in hand and no
simulation. The findings that bear on the array and the corners are listed
below. F1 and F4 belong to the model and are closed in section 6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - F2
     - ``fencol_cell`` held the ideal wire capacitors ``cq`` and ``cqb``, so
       the array's LVS reference held 32 ideal elements and failed whatever
       was drawn.
     - serious
     - The cell that the array instantiates holds devices only. The replica
       instantiates a loaded copy with the estimated q and qb wire, written
       by ``tools/gen_netlists.py`` from the same device lines.
     - LVS of ``fencol_array`` in ``signoff run signoff/fencol_array.toml``;
       ``tests/test_generated.py`` checks the loaded copy against its
       generator.
   * - F3
     - ``bitline_step`` holds the DAC's sampling input high, so every plate p
       sits at VDD and ``step_droop`` sees only the off leakage of the share
       switches at Vgs = 0. The lift of plate p above VDD after isolation
       happens only in an operation, so a repair aimed at the lift would not
       move that row, and one aimed at the row could leave the lift.
     - moderate
     - The two are judged apart. The share switches are standard-threshold
       pfet_01v8 at 0.15 um, which cuts the off leakage at VDD - 0.55 V from
       86 to 3.2 nA/um at fs_hot. The lift is judged by the charge that the
       off share switches pass between isolation and their own share.
     - ``bitline_step`` at fs_hot (row ``step_droop``); ``dac_levels`` at
       ff_hot and fs_hot prints ``p3_lift_mv`` and ``leak_counts``.
   * - F5
     - About 207 CPU minutes of work after the array and the model, 26
       minutes on eight packed cores before set-up, and a fault aimed at the
       column reruns it at five corners.
     - moderate
     - Both configurations run at once, ``array_step`` holds one evaluation,
       every fault is aimed at a short bench, and the README keeps a table
       of each bench's CPU time from the run reports.
     - CI's measured wall time in the README. The planted faults aim at
       ``dac_levels`` (``first_threshold``), ``comparator_offset`` and
       ``sar_logic``, and were each shown to fail their row in
       ``signoff run signoff/fencol.toml --only faults``.

6. Findings closed with the model and the logic
================================================

The two findings of the same review that bear on the real-number model are
closed as listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - F1
     - A minus B in counts of the one-row step shrinks to 0.65 of a step at
       the first decision and 0.49 at the last, so a 0.5-count limit on it
       passes a model that is up to one count off.
     - serious
     - ``model_agreement`` compares A minus B just before each decision
       divided by that decision's own scale, the step times
       C_A/(C_A + 2 sum C_k) of the capacitors already shared, with the
       model made to follow the transistor core's own decisions. The
       datasheet states the offset and noise against the half count of
       each decision.
     - ``model_agreement`` at tt in CI; 0.264 count in ``signoff sim``
       at 62d6e8d.
   * - F4
     - ``model_agreement`` runs at tt only, so CI made no model parameters
       at the other corners.
     - moderate
     - ``model_corners`` runs the same block decks at all five corners and
       prints the model's conversion error there (project rows
       ``model_conversion`` and ``model_conversion_exact``). ``make
       model-sweep`` takes each corner's parameters and that corner's
       measured step and offset spreads.
     - ``model_corners`` at every corner in CI; every count exact at the
       five corners in ``signoff sim`` at 62d6e8d.

7. Findings of the review of the landed column
==============================================

A review of the column as it stood with the drawn array extracted found that
mismatch, not the corners, limited it. The findings that bear on the read
stack, the column wires and the replica are closed as listed below. D2's
refresh and pattern parts, D3 and D4 belong to the energy and comparator work
and stay open there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - D1
     - The minimum access device (0.42/0.15), a source follower over the long
       device in triode, carried 2.7% of the 2.9% step spread at tt and 4.8%
       of 5.0% at ss_cold. The model sweep put a code off in 14 to 33% of
       draws.
     - serious
     - Both read stacks of the cell and the four timing-bitline stacks use a
       0.84/0.30 access device. The row driver's pulse-input device and the
       wordline inverters were resized for the larger gate load.
     - ``array_step_spread`` 0.0167 to 0.0205 at the five corners (was
       0.043 to 0.063); ``make column-mismatch`` exact in 16 of 16 samples
       at tt and ss_cold; ``make model-sweep`` not yet run to its end at
       the final circuit.
   * - D2
     - Holding the array's RBLB at VDD drew the stored zeros' stack current
       in every pulse and refresh.
     - serious
     - The RBLB stacks stay drawn and the core ties the array's RBLB to VSS.
       The precharge block lost its RBLB holder. An all-zero template with
       every input high fell from 9.84 to 8.61 pJ at tt.
     - Scratch copies of ``pulse_trip`` with an all-zero template, RBLB held
       and tied, at tt (section 9).
   * - D5
     - ``array_step`` ran at the default tolerance, about 1% of numerical
       scatter inside a locked spread.
     - moderate
     - ``array_step`` runs at reltol 1e-4.
     - ``array_step``.
   * - L1
     - RBL ran 0.20 um from RBLB over the whole column, with 7.0 fF of
       coupling, which a drawn replica would put between R and B.
     - serious
     - RBL runs on metal2 over the read stacks and a VSS shield on metal2
       runs between RBLB and RBL in the array and the replica.
     - LVS and extraction of both blocks; ``dac_levels`` at every corner
       with both extracted.
   * - L2
     - The replica's estimated loads were stale, and the storage nodes were
       loaded with 0.15 fF against 2.8 and 2.4 fF extracted.
     - moderate
     - The replica is drawn from the array's rows and extracted. The loaded
       cell takes 2.8 fF on q and 2.4 fF on qb. A's load MIM is 0.10 um
       wider than B's, so that C_A (798.5 fF) meets C_B (798.2 fF) at tt.
     - ``make estimates`` (``bitline_capacitance``); ``tests/test_layout.py``.
   * - L3
     - No check saw a matching slip in the drawing.
     - moderate
     - Every read stack is one drawing in one orientation. The layout test
       cuts each stack out of the flattened array with a 0.30 um halo and
       compares every layer with the same stack of row 0, and the two stacks
       of each row with each other.
     - ``tests/test_layout.py``, with a moved contact, a moved via in the
       halo and a missing diffusion as cases that must be caught.

8. Findings of the review of the plan for the drawn replica
===========================================================

The plan for the drawn replica, comparator and DAC was read by a fresh
reviewer. The findings that bear on the replica are closed as listed below.
P4 and P5 belong to the energy and comparator work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - P1
     - Once the replica is simulated from its extraction, a fault patched
       into the loaded cell reaches nothing that is simulated.
     - serious
     - ``replica_short_stack`` is a drawing slip. It shortens both long
       devices of every replica row to 3.50 um in the layout script and
       describes that stale cell in the replica's schematic, so LVS still
       matches, and it is built with ``make gds``.
     - ``signoff run signoff/fencol.toml`` faults (``first_threshold``).
   * - P2
     - The replica's schematic was built from the loaded cell, whose ideal
       capacitors fail LVS, and the model's block decks included it
       directly.
     - serious
     - The replica's schematic is generated from the device-only cell with
       its two dummy rows and is the LVS reference. The model's block decks
       list the drawn replica, and a test fails any model deck, model
       script or command bench that includes a drawn block's schematic.
     - LVS of ``fencol_replica``; ``tests/test_drawn_includes.py``;
       ``model_agreement``.
   * - P3
     - The new rows and extractions would take CI to about 39 minutes, with
       every configuration started without a share of cores.
     - serious
     - The replica's mismatch row runs at tt and fs_hot, its largest spread
       at five corners. ``make signoff`` gives each configuration its own
       ``-j`` share when the machine has four cores or more.
     - CI's measured wall and CPU time in the README.

9. Findings of the review of the tied RBLB
==========================================

The plan with the array's RBLB tied to VSS was given to a fresh reviewer
with the specification alone. The reviewer ran its own schematic decks with
assumed driver and wire sizes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - T1
     - With its drain at VSS the array's RBLB access device is inverted
       whenever RWL is high, so an array row loads RWL with about 45% more
       gate than a replica row loads RWL_R. In a 64-column bank at ss_cold
       the far column's array stack gives 0.42% less charge than its
       replica stack, and the loss depends on the other columns' data.
     - moderate
     - In the single column the loss is a gain error that the balance
       capacitor centres. ``array_step`` at tt, ss_cold and ff_hot gave a
       step 0.46%, 0.56% and 0.27% smaller with RBLB tied than held, a
       spread of 0.04 count at count 16 around the centred gain. The bank
       must carry it in its yield sweep and measure it on its slice.
     - Scratch copies of ``array_step`` without mismatch; ``dac_levels``
       at every corner.
   * - T2
     - All zeros with every input high is no longer the costliest pattern.
       All ones at count 16 recharges A by sixteen steps.
     - moderate
     - Measured at tt with the old row drivers: an all-one template with
       every input high, the first operation after the write, took 9.58 pJ
       and an all-zero template 8.61 pJ. With the resized drivers the
       all-one operation takes 10.25 pJ, above the 10 pJ of the energy row,
       and stands in ``signoff/pending``. Putting the costliest pattern in
       the column bench and cutting its energy are the energy work's.
     - ``dac_levels`` and ``pulse_trip`` operation 0, a scratch
       ``pulse_trip`` with the all-zero template, at tt.
   * - T3
     - The bank's wordline load, edge and energy figures assume equal RWL
       and RWL_R loads.
     - minor
     - Left to the bank's plan, which must state the two loads apart.
     - Not built (bank).
   * - T4
     - The refresh no longer charges the internal node of the array's RBLB
       stacks, which it leaves at about 0.3 V below VSS.
     - minor
     - The datasheet limits the refresh statement to the stacks on A, B, R
       and T.
     - Read in the datasheet.


10. Findings of the review of the landed replica
================================================

The landing with the resized read stack and the drawn replica (02755d4) was
read and run against the specification. Its findings are closed as listed
below. G5 is left to the bank, and the repair of G6 to the comparator and DAC
work, which its cause now guides.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - G1
     - The mismatch fix was shown only at tt and ss_cold, the mildest
       corners, and the model sweep was never run to its end.
     - serious
     - ``make column-mismatch`` takes its corners from ``MISMATCH_CORNERS``
       and prints the margin of every count it converts. At fs_hot and
       ff_hot every code was exact in 16 of 16 samples, but count 15 sat
       only 0.056 to 0.336 count from its last threshold. The model sweep
       ran 10,000 draws a corner, and ``step_split`` at fs_hot gave an own
       spread of 0.0096 and a common one of 0.0180.
     - Runs X3 and MS2 of the datasheet, section 9.
   * - G2
     - The replica's only row measured the pulse generator, which is common
       to the rows and the replica and cancels in the code.
     - moderate
     - ``replica_own_spread`` judges the sixteen stacks' read current in a
       window inside the pulse, at ss_cold where it is largest (0.31%
       against 0.37%) and at fs_hot. ``replica_tracking`` judges the replica's
       charge against sixteen array rows in one pulse at every corner, and
       the short-replica fault fails it.
     - ``signoff/fencol_replica.toml``, ``signoff/fencol.toml``.
   * - G3
     - The sign-off took 351.7 CPU-minutes and 1 h 40 min on eight cores,
       against CI's 120 minutes on a machine that may have two.
     - serious
     - KLU with device bypass in the whole-core, comparator offset and
       butterfly decks, with the accuracy of each shown against reltol
       1e-4. The thresholds and levels of ``dac_levels`` are read in the
       column bench's own operations and the deck is gone. The replica
       fault fails a short deck. Butterflies are swept in 2 mV steps.
     - CI's CPU time and the run pinned to two cores, README section 7.
   * - G4
     - The datasheet quoted the circuit before the resize.
     - moderate
     - The crossings were run again, the plots drawn from the latest
       sign-off, and every figure names its run.
     - Runs S3 and C3 of the datasheet.
   * - G5
     - With the array's RBLB tied, a wordline's load follows the data, which
       matters in the bank's far column.
     - moderate
     - Left to the bank's slice, which runs the far column under the worst
       templates.
     - Not built (bank).
   * - G6
     - At the hot corners the top codes sit off centre, so the comparator's
       offset reaches the short side of count 15.
     - serious
     - The cause is the DAC, not the step. On the transistors the array's
       step is straight within 0.037 count at every corner, while the DAC's
       count is 2.0% short of the array's at ff_hot and 1.6% at fs_hot
       (+0.1% at tt, +1.9% at ss_cold). Plate p of each unshared capacitor
       is lifted up to 103 mV above VDD at isolation, and its charge leaks
       through the channels of the three off pfet switches on that plate
       until its share (-2.1% across the last 1u capacitor at ff_hot), and
       the lift itself couples through the plate capacitances. Together
       they put the 15.5 threshold 0.36 count low at ff_hot and 0.32 at
       fs_hot. The repair (no lift on plate p, and C_R's non-MIM part made
       smaller or to track the capacitor corner) belongs to the comparator
       and DAC work. The model's step droop, fitted from the count-0 to
       count-1 step, is negative at every corner and stands in for the DAC's
       short count, so the model sweep's hot-corner rates read low; it is
       listed in ``signoff/pending``.
     - ``model_agreement`` at the five corners with the levels before every
       decision, the model rerun without droop and without lift, and scratch
       decks of the voltage across each held capacitor (run G6 of the
       datasheet); the column bench now prints every count's levels at
       every corner.
   * - G7
     - The row driver added 1.8 fF to each wordline for the wire across the
       array and the replica, which their extractions already carry.
     - moderate
     - Each wordline gets 0.3 fF for the route from the driver to its
       block's edge. The first operation after writing sixteen ones with
       every input high fell from 10.25 to 9.97 pJ at tt.
     - ``pulse_trip`` operation 0 at tt; the energy row in run S3.
