# FENCOL

FENCOL is a 16-row binary compute-in-memory column in SKY130 for the
preamble correlator of a low-power radio receiver. It stores a 16-bit
correlation template and returns, as a 5-bit code, how many stored ones meet
ones on a 16-bit input word (0 to 16). It runs from 1.62 to 1.98 V and from
-40 to 85 C, with clock and supply taken from the system.

Each row is a 10T cell with a separate read port. Every matched row removes an
equal charge from a precharged read bitline during one timed pulse. A replica
column of sixteen cells storing ones is pulsed by the same row drivers, and its
swing charges the reference capacitors of a charge-sharing MIM SAR. Every
threshold is therefore a ratio of charges, and the conversion tracks read
current, pulse width and temperature. The pulse is ended by a timing bitline
with its own read stacks, and a StrongARM latch makes the decisions.

## 1. Block diagram

The analog core is `fencol_core` (`spice/`). The sequencer and SAR logic is
`rtl/fencol_sar.sv`, whose outputs enter the core through transistor buffers.

```
 IN[15:0] ---------+                  array column (16 x 10T)          replica column (16 x 10T, stores 1)
 WSEL[15:0], WEN --+-> row drivers  RWL[i]  --> read stacks on A     RWL_R[i] --> read stacks on R      B
 WDATA ------------+   (16 rows)    WWL[i]  --> write port                                              |
 PULSE, REF -------+                             | A                          | R                       |
   ^                                             |                            v                         |
   | ends when the timing bitline T trips        |          reference caps 8u 4u 2u 1u 1u u/2           |
 pulse generator (T, trip inverter, REF)         |          sampled between VDD and R                   |
   | TRIP                                        |                            | charge-sharing switches |
   v                                             v                            v                         v
 SAR logic (SystemVerilog) <------- DEC ------- StrongARM comparator (inn = A, inp = B) <---------------+
   CODE[4:0], DONE, ERR
```

## 2. Key parameters

The table below gives the main figures over the five corners of
`signoff/fencol.limits.toml` (tt, ss_cold, ff_hot, sf_cold, fs_hot). Every
figure is from the transistor column with the drawn array extracted, from the
whole sign-off run named in section 3. The sign-off judges energy at tt only,
so its minimum and maximum come from `signoff sim signoff/fencol.toml column
--corner tt,ss_cold,ff_hot,sf_cold,fs_hot` on the same circuit (commit
c395dff).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Count range | 0 | | 16 | counts |
| Clock | | 100 | | MHz |
| Operation time, precharge to valid code | 90.40 | 90.40 | 90.41 | ns |
| Energy of the costliest operation | 7.42 | 9.26 | 13.37 | pJ |
| Read pulse width | 1.36 | 1.89 | 3.12 | ns |
| Full-scale swing of R | 388 | 512 | 599 | mV |
| One-row step on the drawn array, mean of 30 | 26.0 | 34.0 | 40.6 | mV |
| Drawn array (16 rows and two dummy rows) | | 10.40 x 67.37 | | um |

## 3. Results

The table below holds every row of the specification and the project's own
rows. The figures come from one whole sign-off of this tree,
`signoff run signoff/fencol.toml` and `signoff run signoff/fencol_array.toml`
as `make test` runs them, in `.ci/run` on a clean clone of commit b6aac73
(18 min 6 s of wall time on the 8-core build machine). In every bench that
holds the array,
`fencol_array` is simulated from Magic's extraction of the drawn layout, and
the rest of the core is schematic with estimated wire loads. Rows marked
"schematic" hold no array or judge a block alone. The sign-off's own table
calls every figure of `signoff/fencol.toml` "on the schematic", because the
rest of the core is, while each run's `cells.spice` opens with
"fencol_array, extracted by Magic".

| Row | Limit | Worst figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| function_typical, every count at tt | 1 count | 0 | tt | column | extracted array |
| readback | 0 bits | 0 | all | column | extracted array |
| conversion, every count 0 to 16 | 1 count | 0 | all | column | extracted array |
| conversion_exact (stretch) | 0 counts | 0 | all | column | extracted array |
| operation_time | 500 ns | 90.41 ns | ss_cold | column | extracted array |
| energy, costliest operation | 10 pJ | 9.26 pJ | tt | column | extracted array |
| bitline_step_spread, 30 samples | 0.10 | 0.030 | tt | bitline_step | extracted array, schematic mismatch |
| array_step_spread, 30 samples a corner | 0.10 | 0.063 | fs_hot | array_step | extracted array |
| comparator_offset, sigma of 30 | 3 mV | 2.04 mV | tt | comparator_offset | schematic |
| hold_snm, lowest of 30 a corner | 250 mV min | 543 mV | sf_cold | hold_snm | schematic |
| hold_snm_cross_check | 250 mV min | 582 mV | sf_cold | hold_snm_noise | schematic |
| read_snm, lowest of 30 a corner | 250 mV min | 528 mV | sf_cold | read_snm | schematic |
| read_snm_cross_check | 250 mV min | 582 mV | sf_cold | read_snm_noise | schematic |
| write_margin, lowest of 30 a corner | 200 mV min | 283 mV | fs_hot | write_margin | schematic |
| write_margin_cross_check | 200 mV min | 415 mV | fs_hot | write_margin_noise | schematic |
| step_droop | 3% | 2.40% | fs_hot | bitline_step | extracted array |
| first_threshold | 7.35 to 7.65 counts | 7.43 to 7.56 | ff_hot, ss_cold | dac_levels | extracted array |
| r_swing | 350 to 650 mV | 388 to 599 mV | fs_hot, sf_cold | pulse_trip | extracted array |
| vref_error | -2 to 2% | -0.90% | ss_cold | pulse_trip | extracted array |
| pulse_time | 6 ns | 3.12 ns | ss_cold | pulse_trip | extracted array |
| trip_error, column_error_flags | 0 | 0 | all | pulse_trip, column | extracted array |
| comparator_decision, rise and fall | 2 ns | 1.90 ns | fs_hot | comparator_delay | schematic |
| model_agreement and the five logic rows |  | not built |  |  | listed in signoff/pending |

Every count from 0 to 16 converts exactly at all five corners, so the stretch
row `conversion_exact` is met. The costliest operation takes 13.37 pJ at
ff_hot, where the specification does not state energy. The items that are not
built yet (the model, the logic bench and flow, the circuit and logic faults,
the datasheet) stand in `signoff/pending`, which CI prints.

## 4. Layout

The unit array `fencol_array` is drawn by `layout/fencol_array.py` (gdstk),
and `make gds` writes `build/gds/fencol_array.gds`. Each row is a
10.40 x 3.70 um cell, with the storage core and its write port on the left,
the column wires on metal2, and the two read stacks on the right, one above
the other. Rows alternate in y, so each VSS rail with its substrate tap and
each VDD rail with its well tap is shared by two rows. Every read stack is the
same drawing in the same orientation, with its bitline contact on the left.
A dummy row below row 0 and another above row 15 give the outer rows the same
neighbours as the inner ones. Their wordlines are tied to VSS and their
bitline contacts are left open, and they appear in the LVS reference as two
more cells. Wordlines run on metal3 and are labelled at the left edge.
Bitlines and supplies are labelled on metal2 at the top edge, so row 0 is the
row farthest from the bitline taps, and `array_step` pulses that row.

`signoff/fencol_array.toml` holds the array to zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match (180 devices) and the
locked `array_step_spread` row. The extraction puts 16.1 fF of wire on RBL
and 7.0 fF of coupling between RBL and RBLB, which is why the array's RBLB is
held at VDD rather than left floating (`doc/failures.rst`, item 18). The
replica column stays schematic, and its two column wires carry 14.0 fF each,
so that C_B equals the extracted C_A (788.5 fF at tt, `make estimates`).

![Bottom of the drawn column: dummy row and rows 0 to 3](doc/fencol_array.png)

## 5. Cell margins

The margins are read from DC butterflies by the square method of
"Investigating the Impact of Technology Scaling on Stability Performance of
Sub-threshold Static Random Access Memory Bitcell Topologies" (Section II.A),
and each is cross-checked with series noise sources at both inverter inputs,
swept until the cell changes state (Section III.A). The hold margin is the
side of the largest square in the smaller lobe with every read wordline open
and the read bitlines at VDD - 0.65 V, as the specification asks. The read
margin is the same square with the read port active, the write wordline low
and the write driver holding WBL and WBLB at either data value. The write
margin is the side of the smallest square between the write-mode curves in
the half of the plane that holds the old state, with the write wordline open
and the real write driver driving the data, and a negative value means that
the write fails. The read stacks meet the storage nodes only at gates, so the
read margin differs from the hold margin only by the write bitlines' leakage.

The table below gives the lowest of 30 mismatch samples for each butterfly,
in mV, on the schematic cell, from the sign-off run of section 3. The
noise-source cross-checks are in section 3.

| Row (limit) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Hold SNM, lowest of 30 (250) | 659 | 636 | 650 | 543 | 618 |
| Read SNM, lowest of 30 (250) | 658 | 621 | 649 | 528 | 614 |
| Write margin, lowest of 30 (200) | 572 | 562 | 564 | 588 | 283 |

## 6. Comparator noise and offset

The shared capacitors sit across A and B, so one count at the comparator is
the one-row step attenuated by C_A/(C_A + 2 sum C_k), where sum C_k is the
capacitance shared before the decision. The table below uses the extracted
C_A of 788.5 fF at tt, the 35 mV step and the smallest full-scale swing of R,
388 mV at fs_hot. The comparator's input-referred noise is an estimate from
`.noise` at a fixed bias of its integration phase, integrated up to 1/(2T)
with T the time for the drains to fall 0.4 V (580 ps at tt), because ngspice
has no periodic noise analysis (`make estimates`, schematic). It is 315 uV rms
at tt and at most 385 uV at ff_hot. The kT/C noise is 72 uV rms on C_R and on
each bitline. The offset sigma is 2.04 mV at tt and 2.33 mV at worst
(ff_hot, from an earlier run of the same comparator), so the offset, not the noise, sets the margin at the last two
decisions, which have no redundancy.

| Decision | sum C_k (fF) | Attenuation | Half count, 35 mV step (mV) | Half count, smallest swing (mV) | Bitline kT/C at the comparator (uV) |
|---|---|---|---|---|---|
| 1 (8u, u/2) | 213.0 | 0.649 | 11.36 | 7.93 | 67 |
| 2 (+4u) | 313.3 | 0.557 | 9.75 | 6.80 | 57 |
| 3 (+2u) | 363.4 | 0.520 | 9.11 | 6.35 | 53 |
| 4 (+1u) | 388.4 | 0.504 | 8.82 | 6.15 | 52 |
| 5 (+1u) | 413.5 | 0.488 | 8.54 | 5.96 | 50 |

## 7. Mismatch of the whole conversion

`make column-mismatch` runs `benches/column_mismatch.sp`, a short deck from
the same generator as the column bench, with 8 fixed-seed mismatch samples at
tt and at ss_cold and the array extracted. It converts the stored-zero word
(count 8) and counts 0, 7, 15 and 16, and prints for each sample B minus A
before the fifth decision at counts 8 and 16 divided by that decision's own
scale. The scale is the level difference between counts 15 and 16, which
share their first four decisions, and a centred column gives +0.5 count at
both. The table below is from `signoff sim -j 3 tools/column_mismatch.toml
column_mismatch --corner tt,ss_cold --samples 8` on this tree (commit
c395dff, whose circuit is the one signed off here).

| Corner | Samples exact | Worst error | Margin at count 8 (counts) | Margin at count 16 (counts) |
|---|---|---|---|---|
| tt | 8 of 8 | 0 | 0.45 to 0.63 | 0.09 to 0.60 |
| ss_cold | 7 of 8 | 1 (sample 5, counts 15 and 16 one low) | 0.45 to 0.63 | 0.07 to 0.48 |

Fifteen of the sixteen samples convert every count exactly. Sample 5 at
ss_cold reads counts 15 and 16 one count low, because its fourth decision
puts count 15 below 14.5, and its margins are not printed since the two
counts part before the fifth decision. The margin at count 16 spreads from
0.07 to 0.60 count while the one at count 8 stays between 0.45 and 0.63, so
the spread left after centring is a gain spread, from the replica against
the array (two sums of 16 stacks). Its sigma over the 15 samples with a
margin is 0.18 count, against an estimate of about 0.27 count at count 16.

## 8. Crossings

Each block's shortest bench was run once, outside CI, at four crossings of
the specification's ranges, with `make crossings` (`tools/crossings.toml`
adds them as corners to the column's configuration). The DC benches keep
their 30 samples and the transient benches run on nominal devices. The DC part
ran on this tree before the DAC changes of `doc/failures.rst` items 9 to 12,
which none of its benches holds, and the transient part on the final tree.

| Bench, figure | ss 1.62 V -40 C, nominal RC | ff 1.62 V 85 C, low RC | ss 1.62 V -40 C, low RC | ff 1.98 V 85 C, high RC |
|---|---|---|---|---|
| hold_snm, lowest of 30 (mV) | 636 | 583 | 636 | 650 |
| read_snm, lowest of 30 (mV) | 636 | 588 | 636 | 655 |
| write_margin, lowest of 30 (mV) | 569 | 513 | 569 | 578 |
| comparator_delay, rise / fall (ns) | 1.83 / 1.73 | 1.50 / 1.44 | 1.83 / 1.73 | 1.12 / 1.08 |
| bitline_step, step_droop (%) | 1.35 | 2.45 | 1.35 | -5.93 |
| pulse_trip, swing of R (mV) | 553 | 440 | 586 | 508 |
| pulse_trip, reference error (%) | -0.30 | -0.31 | +0.02 | -0.31 |
| pulse_trip, pulse (ns) | 2.81 | 1.79 | 2.53 | 1.73 |

Every row holds at the crossings except one finding at ff 1.98 V 85 C with
high res and cap, where the one-row step from VDD - 0.55 V is 5.9% larger
than from VDD. The step-droop row limits only a smaller step, so `signoff`
refuses the negative figure, and the case stands in `signoff/pending` as
`crossings_step_droop`.

## 9. Stability and start-up

No block holds a feedback amplifier or a self-biased circuit, so no stability
or start-up run applies. The comparator is a clocked latch that is reset
every cycle, the pulse generator is a chain of gates ended by the timing
bitline, and every bias comes from the supply rails and the clocks.

## 10. Ports and operation

The logic block has the ports below. The core sees only the buffered copies of
its outputs.

| Port | Direction | Function |
|---|---|---|
| `clk` | in | Operation clock, 100 MHz nominal |
| `rst_n` | in | Asynchronous reset, active low |
| `start` | in | Starts an operation on the next rising edge |
| `in_word[15:0]` | in | Input word, captured with `start` |
| `wen`, `wsel[15:0]`, `wdata` | in | Write enable, one-hot row select and data, captured on each rising edge |
| `code[4:0]` | out | Count of matched ones, valid with `done` |
| `done` | out | Set when the code is valid, cleared by the next `start` |
| `err` | out | The pulse was not ended by the timing bitline |
| `busy` | out | An operation is running |

An operation takes ten clock cycles, given in the table below.

| Cycle | Phase |
|---|---|
| 1 to 2 | Precharge of the bitlines and plates, with a short refresh pulse on every read wordline in cycle 1 |
| 3 | Evaluate, ended by the timing bitline |
| 4 | Guard: the reference switches open on the falling edge |
| 5 to 9 | Five non-restoring decisions |
| 10 | Code, done and error flag valid |

A write is accepted on every rising edge with `wen` high and the core is
idle. The write wordline is open only in the low half of the cycle, while the
select and data copied on the falling edge stay fixed, so `wen` may be held
high over a whole template load.

## 11. Use

The project needs the `signoff` command, which is installed on the build
machine and is not part of this tree. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`.

The kit is found through `$PDK_ROOT`. ngspice (with d_cosim), Icarus Verilog,
KLayout, Magic, Netgen, make and Python 3 with `venv` are needed. Two commands
do all set-up:

| Command | Action |
|---|---|
| `make column` | Draws the array and runs the whole column at tt (write, readback, every count) |
| `make test` | Runs the pytest suite, prints `signoff/pending` and runs `signoff run` on `signoff/fencol.toml` and `signoff/fencol_array.toml` at the same time |

The targets below run outside CI and leave their tables under `build/`.

| Command | Action |
|---|---|
| `make bench BENCH=pulse_trip CORNER=ss_cold` | One bench at one corner |
| `make column-mismatch` | Short column deck, 8 mismatch samples at tt and ss_cold |
| `make crossings` | Shortest benches at the four crossings of the ranges |
| `make estimates CORNER=tt` | Comparator noise, bitline capacitances and share-switch figures |
| `make gds`, `make png` | Draws the array, renders `doc/fencol_array.png` |
| `make netlists`, `make tables` | Regenerates the array, replica, core and bench netlists, and the gm/ID and delay tables |

The testbenches of the sign-off run are listed below with their CPU time in
the run of section 3, summed over their runs. It is ngspice's own elapsed
time, or the run folders' file times for the DC benches, which print none. CI (`.ci/run`) installs make
and python3-venv where they are missing and runs `make test`, which took
18 min 6 s of wall time and 133 CPU minutes on the 8-core build machine. The
column bench sets the wall time, at about 15 minutes a corner with the five
corners in parallel.

| Bench | Purpose | Runs | CPU time |
|---|---|---|---|
| `column` | Whole core with the SAR logic in d_cosim: template write, readback, every count | 5 | 70 min |
| `array_step` | One-row step on the drawn array, row farthest from the taps | 150 | 37 min |
| `dac_levels` | A minus B before each decision, threshold positions | 5 | 15 min |
| `bitline_step` | One-row step and its droop at VDD - 0.55 V | 35 | 12 min |
| `pulse_trip` | Trip level, swing of R, sampled reference | 5 | 5 min |
| `write_margin`, `read_snm`, `hold_snm` | Butterflies, 30 samples a corner | 450 | 24 min |
| `comparator_offset` | Slow differential ramp through the comparator | 30 | 7 min |
| noise cross-checks, `comparator_delay` | Swept series noise, decision time | 20 | 1.5 min |

## 12. Files

The table below lists the parts of the tree.

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file, hand-written except the array, replica, loaded cell and core |
| `layout/fencol_array.py` | gdstk script of the drawn array |
| `rtl/fencol_sar.sv` | Sequencer, SAR logic and write port |
| `benches/` | ngspice benches and their Python measurements |
| `tests/` | pytest suite, its cases and the deliberate test bug patches |
| `tools/` | Netlist, bench and device table generators, and the configurations run outside CI |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/design_review.rst` | Review findings, their fixes and the runs that cover them |
| `doc/failures.rst` | Design failures met, their causes and fixes |
