.. ---------------------------------------------------------------------------
.. datasheet.rst  -  FENCOL datasheet
.. ---------------------------------------------------------------------------

==========================================================
FENCOL 16-row binary compute-in-memory column, SKY130
==========================================================

1. Description
==============

FENCOL stores a 16-bit correlation template and returns, as a 5-bit code, how
many stored ones meet ones on a 16-bit input word (0 to 16). It serves the
preamble correlator in the baseband of a low-power radio receiver. It is built
in SKY130 for a 1.62 to 1.98 V supply and -40 to 85 C, and takes its clock and
supply from the system.

Each row is a 10T cell whose read port is a two-device stack on each storage
node, so all sixteen read wordlines may open at once without disturbing a
stored bit. Every matched row removes an equal charge from a precharged read
bitline (A) during one timed pulse. A replica column of sixteen cells that
store ones sees the same pulse on its own bitline (R), and the swing of R is
sampled onto the reference capacitors of a charge-sharing MIM SAR. Every
threshold is a ratio of charges, so the conversion tracks read current, pulse
width and temperature without trimming. A timing bitline with its own read
stacks ends the pulse, and a StrongARM latch makes the five decisions.

The analog core ``fencol_core`` is written in SPICE, one block a file, with
the 16-row array and the replica drawn (``layout/fencol_array.py``,
``layout/fencol_replica.py``) and simulated from their extractions. The sequencer and SAR logic ``fencol_sar`` is SystemVerilog.
``fencol_column`` is a real-number model of the core at the level that the
logic sees.

2. Block diagram and layout
===========================

The blocks and the signals between them are shown below.

::

  IN[15:0], WEN, WSEL[15:0], WDATA
        |
   SAR logic (fencol_sar) -- PRE_B, RFSH, EVAL, SAMP, POS/NEG[5:0], CMP_CLK --+
        ^   ^                                                                  |
        |   | TRIP                                                             v
        |  pulse generator, timing bitline T <--- row drivers (16) ---> RWL[i], RWL_R[i], WWL[i]
        |                                             |                         |
        |                 array column (16 x 10T) --> A          replica column (16 x 10T) --> R, B
        |                                             |                         |
        |                                             +-- reference capacitors 8u 4u 2u 1u 1u u/2
        |                                             |   sampled between VDD and R, shared across A and B
        | DEC                                         v
        +------------------------------ StrongARM comparator (inp = B, inn = A)

The drawn array and the drawn replica are each 10.70 x 67.37 um (720.86 um2)
with sixteen rows of 10.70 x 3.70 um and a dummy row at each end. The figures
below show the bottom rows of each (``make png``).

.. image:: fencol_array.png
   :width: 45%

.. image:: fencol_replica.png
   :width: 45%

3. Pins
=======

The pins of the column (logic and core together) are listed below. The core
sees the logic's outputs only through its own transistor input buffers.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Pin
     - Dir
     - Function
   * - ``clk``
     - in
     - Operation clock, 100 MHz nominal
   * - ``rst_n``
     - in
     - Asynchronous reset, active low
   * - ``start``
     - in
     - Starts an operation on the next rising edge, and is ignored while busy
   * - ``in_word[15:0]``
     - in
     - Input word, captured with ``start``
   * - ``wen``, ``wsel[15:0]``, ``wdata``
     - in
     - Write enable, one-hot row select and data, captured on each rising
       edge while idle
   * - ``code[4:0]``
     - out
     - Count of matched ones, valid with ``done``
   * - ``done``
     - out
     - The code is valid, until the next ``start``
   * - ``err``
     - out
     - The timing bitline did not end the read pulse before EVAL fell
   * - ``busy``
     - out
     - An operation is running
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V, ground

4. Operation and timing
=======================

One operation takes ten clock cycles, given in the table below. The code is
valid 90.4 ns after the edge that accepts ``start`` at every corner.

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - Cycle
     - Phase
     - Action
   * - 1 to 2
     - Precharge
     - A, B, R, T and the plates go to VDD. In cycle 1 a refresh pulse opens
       every read wordline while the bitlines are held, so no inner node of a
       stack on A, B, R or T charges later from a floating bitline. The
       array's RBLB stacks sit on VSS and read nothing.
   * - 3
     - Evaluate
     - The read pulse opens RWL[i] for each high IN[i] and every replica
       wordline. The timing bitline ends it, 1.39 to 2.92 ns later (run [S3]).
   * - 4
     - Guard
     - The reference capacitors leave R on the falling edge, half a cycle
       after EVAL. TRIP is sampled as EVAL falls and ERR is set if it is low.
   * - 5 to 9
     - Decisions
     - Capacitor 8u with u/2 is shared at the first threshold (7.5 counts),
       then capacitors 4u, 2u, 1u and 1u in the polarity of the decisions
       before them. The comparator decides in the low half of each cycle.
   * - 10
     - Result
     - ``code`` and ``done`` are set. The code is the decision sum minus
       one, clamped at 0.

A write is accepted on every rising edge with ``wen`` high while the column
is idle. The write wordline is open only in the low half of the cycle, and
the select and data it was opened with are held for half a cycle past its
close, so ``wen`` may stay high over a whole template load.

The figure below shows one operation at count 16 at tt (``pulse_trip``, run
[S3] of section 14). A falls sixteen steps and R its full-scale swing during
the pulse, T crosses its trip level and ends the pulse, and A and B move
towards each other at every share.

.. image:: fencol_operation.png
   :width: 80%

5. Electrical characteristics
=============================

The five corners of the specification are tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C, high RC), ff_hot (1.98 V, 85 C, low RC), sf_cold (1.62 V,
-40 C) and fs_hot (1.62 V, 85 C). The key parameters over them are given
below, from the whole sign-off run [S3] with the array and the replica
extracted and the rest of the core on transistors.

.. list-table::
   :header-rows: 1
   :widths: 44 11 11 11 10 13

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Corner of min / max
   * - Operation time, precharge to valid code
     - 90.40
     - 90.41
     - 90.41
     - ns
     - ss_cold / tt
   * - Energy of the costliest operation of the column bench (core)
     - 7.72
     - 9.52
     - 14.03
     - pJ
     - ss_cold / ff_hot
   * - Energy of the first operation after writing sixteen ones, count 16
     - 8.09
     - 9.97
     - 14.47
     - pJ
     - fs_hot / ff_hot
   * - Read pulse width
     - 1.39
     - 1.87
     - 2.92
     - ns
     - ff_hot / ss_cold
   * - Full-scale swing of R
     - 396
     - 520
     - 604
     - mV
     - fs_hot / sf_cold
   * - One-row step, ``bitline_step`` without mismatch
     - 26.2
     - 34.4
     - 40.1
     - mV
     - fs_hot / sf_cold
   * - Trip level of the timing bitline
     - 479
     - 749
     - 885
     - mV
     - sf_cold / ff_hot
   * - First SAR threshold
     - 7.43
     - 7.54
     - 7.56
     - counts
     - ff_hot / ss_cold
   * - Replica charge over sixteen array rows
     - 0.9859
     - 0.9977
     - 0.9988
     -
     - sf_cold / fs_hot

The logic's own energy is given apart in section 12. No block holds a
feedback amplifier or a self-biased circuit, so no stability or start-up run
applies. The comparator is a clocked latch reset in every cycle, and the pulse
generator is a chain of gates ended by the timing bitline.

Every row of the specification and the project's own rows are listed below
with the limit, the worst figure, its corner and its source. "Extracted" means
that the drawn array and the drawn replica are simulated from Magic's
extraction and the rest of the core from its schematic with estimated wire
loads. ``signoff`` prints every figure of ``signoff/fencol.toml`` as "on the
schematic", because the rest of the core is, while each run's
``cells.spice`` holds both extractions.

.. list-table::
   :header-rows: 1
   :widths: 30 15 14 13 12 16

   * - Row
     - Limit
     - Worst
     - Corner
     - Run
     - Source
   * - function_typical, every count at tt
     - 1 count
     - 0
     - tt
     - S3
     - extracted
   * - readback of a written pattern
     - 0 bits
     - 0
     - all
     - S3
     - extracted
   * - conversion, every count 0 to 16
     - 1 count
     - 0
     - all
     - S3
     - extracted
   * - conversion_exact (stretch)
     - 0 counts
     - 0
     - all
     - S3
     - extracted
   * - bitline_step_spread, sigma/mean of 30
     - 0.10
     - 0.0138
     - tt
     - S3
     - extracted, schematic mismatch
   * - array_step_spread, sigma/mean of 30 a corner
     - 0.10
     - 0.0201
     - fs_hot
     - S3
     - extracted array
   * - replica_swing_spread, sigma/mean of 30
     - 0.026
     - 0.0158
     - fs_hot
     - S3
     - extracted replica
   * - replica_own_spread, sigma/mean of 30
     - 0.0037
     - 0.0030
     - sf_cold
     - S3
     - extracted replica
   * - replica_tracking
     - 0.98 to 1.02
     - 0.9859 to 0.9988
     - sf_cold, fs_hot
     - S3
     - extracted
   * - comparator_offset, sigma of 30
     - 3 mV
     - 2.04 mV
     - tt
     - S3
     - schematic
   * - hold_snm, lowest of 30 a corner
     - 250 mV min
     - 543 mV
     - sf_cold
     - S3
     - schematic
   * - operation_time
     - 500 ns
     - 90.41 ns
     - tt
     - S3
     - extracted
   * - energy, costliest operation
     - 10 pJ
     - 9.52 pJ
     - tt
     - S3
     - extracted
   * - model_agreement
     - 0.5 count
     - 0.215 count
     - tt
     - S3
     - model against extracted
   * - logic_bench, logic_reset
     - 0
     - 0
     - none
     - S3
     - model and RTL
   * - logic_setup_slack, logic_hold_slack
     - 0 ns min
     - 0.964, 0.113 ns
     - slow, fast
     - S3
     - routed logic
   * - logic_route, violations
     - 0
     - 0
     - none
     - S3
     - routed logic
   * - column_error_flags, trip_error
     - 0
     - 0
     - all
     - S3
     - extracted
   * - r_swing
     - 350 to 650 mV
     - 396 to 604 mV
     - fs_hot, sf_cold
     - S3
     - extracted
   * - vref_error
     - -2 to 2%
     - -0.98%
     - ss_cold
     - S3
     - extracted
   * - pulse_time
     - 6 ns
     - 2.92 ns
     - ss_cold
     - S3
     - extracted
   * - comparator_decision, rise and fall
     - 2 ns
     - 1.90 ns
     - fs_hot
     - S3
     - schematic
   * - step_droop
     - 3%
     - 0.62%
     - fs_hot
     - S3
     - extracted
   * - first_threshold
     - 7.35 to 7.65 counts
     - 7.43 to 7.56
     - ff_hot, ss_cold
     - S3
     - extracted
   * - model_conversion, model's worst error
     - 1 count
     - 0
     - all
     - S3
     - model
   * - read_snm, lowest of 30 a corner
     - 250 mV min
     - 533 mV
     - sf_cold
     - S3
     - schematic
   * - write_margin, lowest of 30 a corner
     - 200 mV min
     - 294 mV
     - fs_hot
     - S3
     - schematic
   * - hold, read and write cross-checks
     - 250, 250, 200 mV min
     - 582, 582, 415 mV
     - sf_cold, sf_cold, fs_hot
     - S3
     - schematic


6. Transfer
===========

The figure below gives the code against the count of matched rows at the five
corners, from the ``column`` bench of run [S3]. Every count from 0 to 16
converts exactly at every corner, including the count-8 word that puts ones
on every stored zero and the first operation after a write. The written
template reads back without error through the compute path.

.. image:: fencol_transfer.png
   :width: 80%

7. Cell margins
===============

The margins are read from DC butterflies by the square method of
"Investigating the Impact of Technology Scaling on Stability Performance of
Sub-threshold Static Random Access Memory Bitcell Topologies" (Section II.A)
and cross-checked with series noise sources at both inverter inputs, swept
until the cell changes state (Section III.A). The hold margin is taken with
every read wordline open and the read bitlines at VDD - 0.65 V. The read
margin adds the write bitlines driven to either data value. The write margin
is the smallest square in the old state's half of the write-mode butterfly
with the real write driver, for both data values. The table below gives the
lowest of 30 mismatch samples at each corner, in mV, on the schematic cell,
from run [S3], with the butterflies swept in 2 mV steps.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Margin (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Cross-check, worst
   * - Hold SNM (250)
     - 659
     - 636
     - 650
     - 543
     - 618
     - 582
   * - Read SNM (250)
     - 653
     - 626
     - 644
     - 533
     - 613
     - 582
   * - Write margin (200)
     - 565
     - 558
     - 558
     - 597
     - 294
     - 415

The butterfly of the lowest hold sample is shown below. The low pull-up ratio
puts the inverters' trip point near 0.6 V, and the smaller lobe sets the
margin.

.. image:: fencol_butterfly.png
   :width: 50%

8. Mismatch and noise
=====================

The spreads of the one-row step, of the replica and of the comparator offset
are given below for 30 fixed-seed mismatch samples. ``array_step`` is the
extracted array alone, row 0, and ``replica_swing`` the extracted replica
with its sixteen row drivers and the pulse generator, from which it takes
both the swing of R and the read current of the sixteen stacks inside the
pulse (run [S3]). The offset is from a slow differential ramp through the
comparator with its real loads (schematic). The row before the resize is
given for comparison (run [S1], 0.42/0.15 access device).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - array_step, sigma/mean (S3)
     - 0.0171
     - 0.0166
     - 0.0174
     - 0.0165
     - 0.0201
   * - array_step, sigma/mean before the resize (S1)
     - 0.043
     - 0.060
     - 0.053
     - 0.054
     - 0.063
   * - replica_swing, swing of R, sigma/mean (S3)
     - 0.0136
     -
     -
     -
     - 0.0158
   * - replica_swing, read current inside the pulse, sigma/mean (R3)
     - 0.0020
     - 0.0031
     - 0.0017
     - 0.0027
     - 0.0026
   * - Comparator offset sigma (mV)
     - 2.04
     - 1.74
     - 2.33
     - 1.83
     - 1.92

The replica's swing row runs at tt and fs_hot in CI, where it was largest
with 30 samples at every corner (run [R1]). That swing mostly follows the
pulse generator, which is common to the rows and the replica and cancels in
the code, so the replica's own row judges the read current of its sixteen
stacks in a window 0.9 to 1.3 ns after the pulse rises, inside the shortest
pulse, against 0.37% (a row's own 1.5% over the square root of sixteen).
The window leaves out the edge timing of the RWL_R stages. With 30 samples
at every corner (run [R3]) it read 0.20% (tt), 0.31% (ss_cold), 0.17%
(ff_hot), 0.27% (sf_cold) and 0.26% (fs_hot), so the row runs at ss_cold and
at fs_hot, whose runs it shares with the swing row. Run [S3] ran an earlier
window that closed with the pulse, at ss_cold and sf_cold (0.26% and 0.30%),
and that window let the current's droop late in the pulse follow the pulse
width. ``replica_tracking`` holds the replica's charge against sixteen times
one array row's in the same pulse, without mismatch, within 0.98 to 1.02 at
every corner. The offsets at
the corners other than tt come from runs [MS1] and [MS2], which agree where
both ran. The histograms below are the samples at tt of run [S3].

.. image:: fencol_mismatch.png
   :width: 80%

The shared capacitors sit across A and B, so one count at the comparator is
the one-row step attenuated by C_A/(C_A + 2 sum C_k), with sum C_k the
capacitance shared before the decision. The table below was computed for
run [S1]'s circuit, with C_A of 788.5 fF at tt, the 35 mV step and the
smallest full-scale swing of R (388 mV at fs_hot). With the replica extracted
and A's load MIM widened, C_A is 798.5 fF at tt (``make estimates``), and the
smallest swing in run [S2] is 394 mV, which moves each half count by under
2%. The comparator's input-referred noise is an estimate from
``.noise`` at a fixed bias of its integration phase, integrated up to 1/(2T)
with T the time for the drains to fall 0.4 V, because ngspice has no periodic
noise analysis (run [E1], schematic). It is 315 uV rms at tt and at most
385 uV at ff_hot. The kT/C noise is 72 uV rms on C_R and on each bitline.
Against a half count of 6 to 11 mV, the offset sets the margin at the last
two decisions, which have no redundancy.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 20 18

   * - Decision
     - sum C_k (fF)
     - Attenuation
     - Half count, 35 mV step (mV)
     - Half count, smallest swing (mV)
     - Bitline kT/C at the comparator (uV)
   * - 1 (8u, u/2)
     - 213.0
     - 0.649
     - 11.36
     - 7.93
     - 67
   * - 2 (+4u)
     - 313.3
     - 0.557
     - 9.75
     - 6.80
     - 57
   * - 3 (+2u)
     - 363.4
     - 0.520
     - 9.11
     - 6.35
     - 53
   * - 4 (+1u)
     - 388.4
     - 0.504
     - 8.82
     - 6.15
     - 52
   * - 5 (+1u)
     - 413.5
     - 0.488
     - 8.54
     - 5.96
     - 50

9. Mismatch of the whole conversion
===================================

The whole column was run with mismatch on every device in a short deck from
the column bench's generator (``make column-mismatch``, run [X2], 8 samples
at tt and at ss_cold, array and replica extracted, at b27b579). It converts
the count-8 word with ones on every stored zero and counts 0, 7, 15 and 16,
and prints B minus A before the fifth decision at counts 8 and 16 divided by
that decision's own scale. A centred column gives +0.5 count at both. Two tt
samples (4 and 5) ran out of the bench's 30 minutes on the loaded machine and
were run again with the same seeds, which repeated samples 1 to 3 exactly.

.. list-table::
   :header-rows: 1
   :widths: 12 16 30 21 21

   * - Corner
     - Samples exact
     - Worst error
     - Margin at count 8 (counts)
     - Margin at count 16 (counts)
   * - tt
     - 8 of 8
     - 0
     - 0.47 to 0.58
     - 0.45 to 0.65
   * - ss_cold
     - 8 of 8
     - 0
     - 0.41 to 0.53
     - 0.25 to 0.48

The same deck at fs_hot and ff_hot (run [X3], 8 samples each, at 5de0075)
also prints the margin of counts 0, 7 and 15. Every code was exact in all 16
samples, with no error flag. The table below gives the margins in counts of
the fifth decision's own scale.

.. list-table::
   :header-rows: 1
   :widths: 12 12 15 15 15 16 15

   * - Corner
     - Exact
     - Count 0
     - Count 7
     - Count 8
     - Count 15
     - Count 16
   * - fs_hot
     - 8 of 8
     - 0.63 to 0.68
     - 0.39 to 0.49
     - 0.46 to 0.61
     - 0.068 to 0.336
     - 0.66 to 0.93
   * - ff_hot
     - 8 of 8
     - 0.57 to 0.63
     - 0.39 to 0.49
     - 0.56 to 0.66
     - 0.056 to 0.233
     - 0.77 to 0.94

Counts 15 and 16 take the same path to the fifth decision, so their margins
add to one, and the wide margin at count 16 hides a thin one at count 15. The
smallest, 0.056 count (0.96 mV) at ff_hot, is under half the comparator's
offset sigma there. Before the read stack was resized (run [X1], array
extracted, replica schematic), ss_cold sample 5 read counts 15 and 16 one low.

The top thresholds sit low at the hot corners because of the DAC, not the
step. On the transistors without mismatch (run [G6], ``model_agreement`` at
the five corners with the levels before every decision) the array's step is
straight within 0.037 count, while the DAC's count is 2.0% short of the
array's at ff_hot and 1.6% at fs_hot, against +0.1% at tt and +1.9% at
ss_cold. Plate p of each unshared capacitor sits up to 103 mV above VDD after
isolation, and its charge leaks through the off pfet switches on that plate
until its share (2.1% of the last 1u capacitor's voltage at ff_hot). With the
lift's coupling through the plate capacitances this puts the 15.5 threshold
0.36 count low at ff_hot and 0.32 count at fs_hot, which is why count 15 is
the thinnest. The table below gives the smaller distance of B minus A from
the ideal threshold before decisions 4 and 5, in mV, at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Count
     - Transistors
     - Model
     - Model without droop
     - Model without lift
   * - 13
     - 3.79
     - 6.80
     - 6.50
     - 8.02
   * - 14
     - 3.41
     - 5.98
     - 6.57
     - 8.59
   * - 15
     - 2.47
     - 4.65
     - 7.10
     - 7.98
   * - 16
     - 14.88
     - 13.89
     - 7.28
     - 10.56

The model's fitted step droop is negative at every corner, because it is
taken from the step between counts 0 and 1, so the model grows its step
where the transistors shorten the DAC's count. It places count 15 farther
from its threshold than the transistors do (4.65 against 2.47 mV at ff_hot),
and the sweep's rates below read low at the hot corners.

The real-number model was swept over mismatch draws with one pulse-generator
term common to the sixteen rows and the replica, each row's own term, and the
replica's own term as the mean of sixteen (``make model-sweep``, run [MS2],
10,000 draws a corner). The own spread is the within-sample spread of the
sixteen steps under one generator (``step_split``, 10 samples), and the
common term makes up the rest of ``array_step``'s spread. The table below
gives each corner's rates and the counts that carry the misses.

.. list-table::
   :header-rows: 1
   :widths: 12 14 10 12 14 16 22

   * - Corner
     - Step sigma/mean
     - Own
     - Common
     - Offset sigma (mV)
     - Draws with a code off
     - Counts most off (draws)
   * - tt
     - 0.0167
     - 0.0083
     - 0.0145
     - 2.041
     - 0.40%
     - 7 (33), 6 (31), 8 (22)
   * - ss_cold
     - 0.0168
     - 0.0104
     - 0.0132
     - 1.737
     - 0.28%
     - 14 (20), 15 (18), 16 (16)
   * - ff_hot
     - 0.0179
     - 0.0070
     - 0.0164
     - 2.331
     - 3.03%
     - 15 (282), 14 (82), 13 (21)
   * - sf_cold
     - 0.0168
     - 0.0103
     - 0.0132
     - 1.828
     - 0.03%
     - 12 (3), 8 (2), 10 (1)
   * - fs_hot
     - 0.0205
     - 0.0096
     - 0.0180
     - 1.919
     - 2.79%
     - 15 (239), 14 (83), 13 (44)

No code was off by two at any corner. Every corner but sf_cold is above the
bank's 1.5e-4 a column at 95% confidence, by 19 to 200 times, and sf_cold's
3 draws in 10,000 cannot decide it (95% bounds 8.2e-5 to 7.8e-4). At the hot corners the misses sit at counts
13 to 15 and read high, as the low top thresholds predict. At tt they sit
around the first threshold and at ss_cold at the top of the range. With the offset alone and the transistors' levels, count 15 would be
off in about 14% of columns at ff_hot and 11% at fs_hot by estimate, which the
16 exact samples of run [X3] make unlikely but do not exclude. The repair of
the DAC's count belongs to the comparator and DAC work.

Run [MS1], with each row drawn apart at the full spread of ``array_step``
and the 0.42/0.15 access device, put a code off in 14% (tt) to 33% (fs_hot)
of its 10,000 draws a corner.

10. Crossings
=============

Each block's shortest bench was run once outside CI at four crossings of the
specification's ranges (``make crossings``, ``tools/crossings.toml``, run
[C3] at 5b3e54f, array and replica extracted). The DC benches keep their 30
samples and the transient benches run on nominal devices. The table below
gives the figures, with those of run [C1] and [C2] of the circuit before
the read stack was resized in brackets where they differ.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Bench, figure
     - ss 1.62 V -40 C, nominal RC
     - ff 1.62 V 85 C, low RC
     - ss 1.62 V -40 C, low RC
     - ff 1.98 V 85 C, high RC
   * - hold_snm, lowest of 30 (mV)
     - 636
     - 583
     - 636
     - 650
   * - read_snm, lowest of 30 (mV)
     - 626 (636)
     - 578 (588)
     - 626 (636)
     - 644 (655)
   * - write_margin, lowest of 30 (mV)
     - 558 (569)
     - 496 (513)
     - 558 (569)
     - 558 (578)
   * - comparator_delay, rise / fall (ns)
     - 1.83 / 1.73
     - 1.50 / 1.44
     - 1.83 / 1.73
     - 1.12 / 1.08
   * - bitline_step, step_droop (%)
     - 0.13 (1.34)
     - 0.76 (2.31)
     - 0.16 (1.31)
     - 0.38 (1.55)
   * - pulse_trip, swing of R (mV)
     - 571 (553)
     - 445 (440)
     - 608 (586)
     - 510 (508)
   * - pulse_trip, reference error (%)
     - -0.38 (-0.30)
     - -0.31
     - -0.04 (+0.02)
     - -0.32 (-0.31)
   * - pulse_trip, pulse (ns)
     - 2.65 (2.81)
     - 1.82 (1.79)
     - 2.40 (2.53)
     - 1.75 (1.73)
   * - replica_tracking, charge ratio
     - 0.996
     - 0.998
     - 0.994
     - 1.000

Every row of the specification and of the project holds at the crossings.
The read and write margins are 10 to 20 mV lower than in run [C1], which ran
before the changes to the read stack, the precharge block and the loaded
cell. Which change moved them was not traced, and every sample stays far
above its limit. The step droop is smaller with the 0.84/0.30 access device.
The run took 1071 s of wall time on one core.

11. Real-number model
=====================

``model/fencol_column.sv`` models the analog core at the level that the
logic sees, with ``real`` variables for A, B, R and both plates of every
reference capacitor. Its equations are the following.

* Every matched row draws a current that falls linearly with the drop of A,
  so rows of total strength s take A down by (1 - exp(-k s))/k, with k set by
  the measured droop. One row's strength gives exactly the measured step.
* R falls by the replica's full-scale swing, and each capacitor holds its own
  sampled reference, with plate p lifted above VDD after isolation.
* A share joins a capacitor between A and B, adds its plate parasitics to the
  bitline on either side and brings its plates' charge, and the two node
  equations (with the A-to-B capacitance) give the new levels.
* DEC turns high when B stands above A by more than the offset.

Its parameters are read from a text file at time 0, and a missing file or
parameter stops the simulation. Per-row step deviations, a replica deviation
and an offset term can be added for mismatch draws.

The parameters come from block decks run at the same corner in the same
sign-off run (``benches/model/``): an AC deck for C_A, C_B, the A-to-B
capacitance, every capacitor and its plates' parasitics, a comparator offset
and delay deck, and a short core deck at counts 0, 1 and 16 for the step,
its droop, the swing of R, the sampled references and the plates' lift.
``model_agreement`` then runs the transistor core with the SAR logic in
d_cosim over every count from 0 to 16, and the model over the same counts with
the logic made to take the transistor's decisions, so both share the same
capacitors at every decision.

The figure compared is A minus B just before each decision, divided by that
decision's own scale, the one-row step times C_A/(C_A + 2 sum C_k) of the
capacitors already shared. In plain steps a count shrinks to 0.65 of a step at
the first decision and 0.49 at the last, so a model one count off could pass
a 0.5-count limit. The table below gives the model's figures at tt from run
[M1] and at every corner from run [M2].

.. list-table::
   :header-rows: 1
   :widths: 56 14 30

   * - Figure
     - Value
     - Run, source
   * - Largest model-minus-transistor difference, A minus B before a
       decision over its scale, every count and decision (limit 0.5)
     - 0.215 count
     - S3, model against extracted array and replica
   * - Transistor codes off, every count
     - 0
     - M1, extracted array
   * - Model codes off with its own decisions, every count, five corners
     - 0
     - M2, model

In run [M1] the model stood above the transistor core at every decision by 0
to 0.26 count, about 0.12 count at the first decision, with a step of 0.14 count
between counts 7 and 8 at the second. The charge that the share switches take
as they close and the comparator's input state after a decision are not in
the model, and neither was checked as the cause.

The model's step droop is fitted from the step between counts 0 and 1, which
reads smaller than the fifteen steps above it, so the fitted droop is
negative at every corner while the transistors' step is straight. At the hot
corners it stands in for the DAC's short count (section 9), and the model
places count 15 farther from its last threshold than the transistors do. The
fit is listed in ``signoff/pending``.

12. SAR logic
=============

The sequencer and SAR logic ``fencol_sar`` is synthesisable
SystemVerilog. The comparator clock and the write wordline strobe are low
phases of the clock, each made by a latch-based clock gate
(``sky130_fd_sc_hd__dlclkp`` on the inverted clock) whose enable is latched
while the clock is high, so no glitch can open a write wordline or clock the
comparator outside its cycles. Six groups of registers that hold their value
in most cycles (the input word, the sequence flags, the capacitor polarities,
the code and the two halves of the write port) take their clock from gates of
the same kind, enabled only in the cycles in which they can change.

The logic is checked by a self-checking testbench around the real-number
model (``tb/fencol_sar_tb.sv``) and a reset test (``tb/fencol_reset_tb.sv``),
both in Icarus through the command bench ``sar_logic``. The testbench writes
five templates with ``wen`` held high and alternating data, reads each back
through the compute path, converts every count that each template allows
(every count from 0 to 16 occurs), forces a wrong last decision at count 0,
makes the model's trip late (ERR must be set), pulses START during an
operation and resets in the middle of one. The reset test checks every one
of the 59 output bits for X or Z right after reset is asserted and released
and after every clock edge through idle, a write and an operation.

The logic is placed and routed by the PDK's stock OpenROAD flow on sky130hd
(``flow/run.sh``, ``make flow``) in a 90 x 90 um die, timed at the slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5%
early and late derate, and its power is taken with OpenSTA over one operation
of the routed netlist in Icarus at the typical Liberty corner. The table
below gives the figures of runs [L1] and [F1].

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Where
   * - Testbench failures
     - 0
     - 121 operations
   * - Outputs unknown after reset
     - 0
     - 93 checks
   * - Worst setup slack
     - 0.964 ns
     - slow corner
   * - Worst hold slack
     - 0.113 ns
     - slow corner
   * - Detailed-route violations
     - 0
     -
   * - Cells, tap cells included
     - 342
     -
   * - Standard-cell area
     - 3550 um2
     -
   * - Energy per operation, logic alone
     - 22.8 pJ
     - tt Liberty, routed

The logic's energy is stated apart from the analog core's 9.52 pJ (run [S3]), which the
energy row holds. Flip-flops take 38.5% of it, the clock network with its
gates 34.6% and the other logic 26.9%. Combinational gates have no delay in
that simulation, so glitch power is not counted.

13. Planted faults
==================

Four deliberate test bugs are kept as patches that ``signoff`` applies to a
copy of the project. Each must turn a passing item into a failing one. The
table below gives each slip and the check that catches it.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - ``open_read_contact``
     - The read stacks of the drawn cell lose their bitline contact.
     - LVS of ``signoff/fencol_array.toml``
   * - ``replica_short_stack``
     - The replica's layout script draws both long read-stack devices of
       every row 3.50 um long instead of 4.00 um, and its schematic
       describes that stale cell, so LVS still matches. The replica draws
       more current than the array.
     - ``replica_tracking`` on the extracted array and replica, 1.072 to
       1.100 at the five corners against 0.98 to 1.02 (run [S3]). In
       ``model_corners`` at tt on a patched copy at d22b454 the model's
       swing of R moved from 516 to 563 mV and one code went off.
   * - ``comparator_short_pair``
     - The comparator's input pair is left at 0.15 um instead of 1 um.
     - ``comparator_offset``, 4.27 mV sigma at tt against 3 mV
   * - ``sar_clamp_dropped``
     - The logic's clamp of the code at zero is dropped, so a low last
       decision at count 0 reads 31.
     - ``logic_bench`` (``sar_logic``), 2 failures

In run [S3] every fault was caught: the short replica stack by
``replica_tracking`` at all five corners, the short input pair by
``comparator_offset`` (4.28 mV), the dropped clamp by ``logic_bench`` (2
failures) and the open read contact by LVS of the array. Before the
tracking row, the short replica stack moved ``first_threshold`` to 8.27
counts at tt in run [S2].

14. Runs
========

Every figure in this datasheet comes from one of the runs below.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Tree
   * - S3
     - ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores
       (``taskset -c 0,1``): pytest and ``signoff run`` on
       ``signoff/fencol.toml``, ``signoff/fencol_array.toml`` and
       ``signoff/fencol_replica.toml``, array and replica extracted
     - clean clone of 5b3e54f
   * - K1
     - ``signoff sim -j 1`` of ``column``, ``pulse_trip``,
       ``model_agreement``, ``model_corners``, ``comparator_offset`` (30
       samples), ``bitline_step`` (30 samples), ``replica_swing`` (30
       samples at fs_hot) and the butterflies, at tt and ss_cold, each with
       and without ``.options klu bypass=1`` and, where a figure moved, with
       the default solver at reltol 1e-4
     - 79ddda8 for ``column``, c23a70b for the rest
   * - P2
     - ``signoff sim signoff/fencol.toml pulse_trip --corner tt``, with the
       row driver's wordline loads cut to 0.3 fF
     - 0d42702
   * - X3
     - ``make column-mismatch MISMATCH_CORNERS=fs_hot,ff_hot MISMATCH_JOBS=1
       SAMPLES=8``
     - 5de0075
   * - G6
     - ``signoff sim -j 1 signoff/fencol.toml model_agreement`` at the five
       corners, the model rerun with its step droop and its plate lifts set
       to zero, and scratch decks of the voltage across each held capacitor
     - 5de0075
   * - MS2
     - ``python3 tools/model_sweep.py --corners CORNER --draws 10000``, one
       corner at a time
     - c23a70b, with the wordline loads before 0d42702
   * - C3
     - ``make crossings`` (DC benches with 30 samples, transient benches
       and ``replica_tracking`` without mismatch)
     - 5b3e54f
   * - S2
     - ``.ci/run`` (``make test``: pytest and ``signoff run`` on
       ``signoff/fencol.toml``, ``signoff/fencol_array.toml`` and
       ``signoff/fencol_replica.toml``), array and replica extracted
     - clean clone of a4eb653
   * - S1
     - ``.ci/run`` (``make test``: pytest and ``signoff run`` on
       ``signoff/fencol.toml`` and ``signoff/fencol_array.toml``), before
       the read stack was resized and the replica drawn
     - clean clone of 2274150
   * - R3
     - ``signoff sim -j 1 signoff/fencol_replica.toml replica_swing
       --samples 30``, one corner at a time, read current 0.9 to 1.3 ns
       after the pulse rises
     - e7c9278, with the wordline loads before 0d42702
   * - R1
     - ``signoff sim -j 4 signoff/fencol_replica.toml replica_swing --corner
       tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30``
     - 51af42e
   * - X2
     - ``signoff sim -j 3 tools/column_mismatch.toml column_mismatch
       --corner tt,ss_cold --samples 8``
     - b27b579
   * - B1
     - ``signoff sim signoff/fencol.toml bitline_step --corner
       tt,ss_cold,ff_hot,sf_cold,fs_hot``, 30 samples at each corner
     - 9f8d52e
   * - P1
     - ``signoff sim signoff/fencol.toml pulse_trip --corner tt``
     - ecf9747
   * - E1
     - ``make estimates CORNER=tt`` and ``CORNER=ff_hot``
     - c395dff
   * - X1
     - ``signoff sim -j 3 tools/column_mismatch.toml column_mismatch
       --corner tt,ss_cold --samples 8``
     - c395dff
   * - C1
     - ``make crossings``
     - DC part before the DAC changes of ``doc/failures.rst`` items 9 to
       12, which none of its benches holds; transient part at c395dff
   * - C2
     - ``signoff sim --samples 0 tools/crossings.toml bitline_step`` at
       the four crossings
     - 9f8d52e
   * - FR1
     - ``signoff run signoff/fencol.toml --only faults -j 4``; the three
       patched copies ran, the clean baseline was stopped
     - b6c3483
   * - L1
     - ``signoff sim signoff/fencol.toml sar_logic --corner tt``
     - b6c3483
   * - F1
     - ``signoff sim signoff/fencol.toml sar_flow --corner tt``
     - b6c3483
   * - M1
     - ``signoff sim signoff/fencol.toml model_agreement --corner tt``
     - 62d6e8d
   * - M2
     - ``signoff sim signoff/fencol.toml model_corners --corner
       tt,ss_cold,ff_hot,sf_cold,fs_hot``
     - 62d6e8d
   * - MS1
     - ``make model-sweep`` (10,000 draws a corner, with
       ``comparator_offset`` and ``array_step`` at 30 samples a corner)
     - d54fdf8, whose circuit and logic equal 2274150's

The circuit of run S3 differs from that of runs K1, X3, G6 and MS2 only in
the row driver's wordline loads (0d42702), and from that of S2 also in the
tracking and read-current measures of the replica decks, which add no
device to the circuit. The circuit under ``spice/`` and ``layout/`` is the
same in runs S2 and X2 (b27b579 on). Runs S1, B1, P1, E1, X1, C1, C2, FR1, M1, M2 and MS1 describe
the earlier circuit, with the 0.42/0.15 access device, the array's RBLB held
at VDD and the replica schematic, and are kept for comparison. The plots are drawn by ``doc/plots.py`` (``make plots``) from the
run folders of [S3].
