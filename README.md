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
`signoff/fencol.limits.toml` (tt, ss_cold, ff_hot, sf_cold, fs_hot). The
analog figures are from the transistor column with the drawn array and the
drawn replica extracted, in the whole sign-off run named in section 3, whose
column bench prints the energy at every corner although the row judges tt
only. The logic's figures are from its routed netlist (run F1 of the
datasheet).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Count range | 0 | | 16 | counts |
| Clock | | 100 | | MHz |
| Operation time, precharge to valid code | 90.40 | 90.40 | 90.41 | ns |
| Energy of the costliest operation in the column bench | 7.95 | 9.77 | 14.42 | pJ |
| Read pulse width | 1.38 | 1.86 | 2.92 | ns |
| Full-scale swing of R | 394 | 516 | 602 | mV |
| One-row step spread on the drawn array, sigma/mean of 30 | 0.0167 | 0.0167 | 0.0205 | |
| Drawn array or replica (16 rows and two dummy rows) | | 10.70 x 67.37 | | um |
| SAR logic energy per operation, routed, tt Liberty | | 22.8 | | pJ |
| SAR logic area, 342 cells | | 3550 | | um2 |

## 3. Results

The table below holds every row of the specification and the project's own
rows. Unless another run is named, the figures come from one whole sign-off,
`.ci/run` on a clean clone of commit a4eb653 (run S2 of the datasheet), which
ran `signoff run` on `signoff/fencol.toml`, `signoff/fencol_array.toml` and
`signoff/fencol_replica.toml`. The circuit under `spice/` and `layout/` has
not changed since. In every bench that holds the array or the replica, both
are simulated from Magic's extraction of the drawn layout, and the rest of
the core is schematic with estimated wire loads. Rows marked "schematic" hold
neither block or judge a block alone. The sign-off's own table calls every
figure of `signoff/fencol.toml` "on the schematic", because the rest of the
core is, while each run's `cells.spice` holds both extractions.

| Row | Limit | Worst figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| function_typical, every count at tt | 1 count | 0 | tt | column | extracted array and replica |
| readback | 0 bits | 0 | all | column | extracted array and replica |
| conversion, every count 0 to 16 | 1 count | 0 | all | column | extracted array and replica |
| conversion_exact (stretch) | 0 counts | 0 | all | column | extracted array and replica |
| operation_time | 500 ns | 90.41 ns | ff_hot | column | extracted array and replica |
| energy, costliest operation of the column bench | 10 pJ | 9.77 pJ | tt | column | extracted array and replica |
| bitline_step_spread, 30 samples | 0.10 | 0.0134 | tt | bitline_step | extracted array, schematic mismatch |
| array_step_spread, 30 samples a corner | 0.10 | 0.0205 | fs_hot | array_step | extracted array |
| replica_swing_spread, 30 samples a corner | 0.026 | 0.0169 | fs_hot | replica_swing | extracted replica |
| step_droop | 3% | 0.75% | fs_hot | bitline_step | extracted array |
| first_threshold | 7.35 to 7.65 counts | 7.44 to 7.57 | ff_hot, ss_cold | dac_levels | extracted array and replica |
| r_swing | 350 to 650 mV | 394 to 602 mV | fs_hot, sf_cold | pulse_trip | extracted array and replica |
| vref_error | -2 to 2% | -0.94% | ss_cold | pulse_trip | extracted array and replica |
| pulse_time | 6 ns | 2.92 ns | ss_cold | pulse_trip | extracted array and replica |
| trip_error, column_error_flags | 0 | 0 | all | pulse_trip, column | extracted array and replica |
| comparator_offset, sigma of 30 | 3 mV | 2.04 mV | tt | comparator_offset | schematic |
| hold_snm, lowest of 30 a corner | 250 mV min | 543 mV | sf_cold | hold_snm | schematic |
| hold_snm_cross_check | 250 mV min | 582 mV | sf_cold | hold_snm_noise | schematic |
| read_snm, lowest of 30 a corner | 250 mV min | 533 mV | sf_cold | read_snm | schematic |
| read_snm_cross_check | 250 mV min | 582 mV | sf_cold | read_snm_noise | schematic |
| write_margin, lowest of 30 a corner | 200 mV min | 294 mV | fs_hot | write_margin | schematic |
| write_margin_cross_check | 200 mV min | 415 mV | fs_hot | write_margin_noise | schematic |
| comparator_decision, rise and fall | 2 ns | 1.90 ns | fs_hot | comparator_delay | schematic |
| model_agreement | 0.5 count | 0.225 count | tt | model_agreement | model against extracted array and replica |
| model_conversion, model_conversion_exact (stretch) | 1 count, 0 counts | 0 | all | model_corners | model |
| logic_bench, logic_reset | 0 | 0 | none | sar_logic (L1) | RTL and model in Icarus |
| logic_setup_slack, logic_hold_slack | 0 ns min | 0.964, 0.113 ns | slow, fast | sar_flow (F1) | routed logic |
| logic_route | 0 | 0 | none | sar_flow (F1) | routed logic |

Every count from 0 to 16 converts exactly at all five corners, so the stretch
row `conversion_exact` is met. With both blocks extracted and a 0.84/0.30
access device, `array_step_spread` is under 0.03 at every corner (0.043 to
0.063 before the resize). The column bench's costliest operation takes
9.77 pJ at tt, but the first operation after writing sixteen ones with every
input high takes 10.25 pJ (`pulse_trip` operation 0), above the 10 pJ row,
and that pattern is not in the column bench. It stands in `signoff/pending`
for the energy work. The costliest operation takes 14.42 pJ at ff_hot, where
the specification does not state energy. The SAR logic takes 22.8 pJ an
operation at tt on its own (F1), which the energy row does not hold. No block
holds a feedback amplifier or a self-biased circuit, so no stability or
start-up run applies. CI prints `signoff/pending`.

Mismatch of the whole conversion is run outside CI. `make column-mismatch`
(8 samples at tt and at ss_cold, both blocks extracted, at b27b579) converted
every count exactly in all 16 samples, with margins of 0.41 to 0.58 count at
count 8 and 0.25 to 0.65 count at count 16 (0.5 when centred). The model sweep with one pulse-generator
term common to the rows and the replica is described in section 9 of the
datasheet. Its full run at the final circuit was stopped unfinished to leave
the cores to the sign-off, so the rate of draws with a code off is not
measured here.

## 4. Layout

The unit array `fencol_array` is drawn by `layout/fencol_array.py` (gdstk),
and `make gds` writes `build/gds/fencol_array.gds`. Each row is a
10.70 x 3.70 um cell, with the storage core and its write port on the left,
the column wires on metal2, and the two read stacks on the right, one above
the other. Each stack is a 0.84/0.30 access device at the bitline and a
0.42/4.00 device gated by the storage node. Rows alternate in y, so each VSS
rail with its substrate tap and each VDD rail with its well tap is shared by
two rows. Every read stack is the same drawing in the same orientation, with
its bitline contact on the left, and `tests/test_layout.py` compares every
stack's shapes within a 0.30 um halo against row 0. A dummy row below row 0
and another above row 15 give the outer rows the same neighbours as the inner
ones. Their wordlines are tied to VSS and their bitline contacts are left
open, and they appear in the LVS reference as two more cells. Wordlines run
on metal3 and are labelled at the left edge. Bitlines and supplies are
labelled on metal2 at the top edge, so row 0 is the row farthest from the
bitline taps, and `array_step` pulses that row.

RBL runs on metal2 over the read stacks, and a VSS shield on metal2 runs
between RBLB and RBL. In the extraction RBL carries 12.3 fF of wire, of which
0.29 fF is to RBLB (7.0 fF before the shield). The array's RBLB stacks read
nothing and stay drawn so that every RBL stack keeps the same surroundings, and
the core ties the array's RBLB to VSS.

The replica `fencol_replica` is drawn by `layout/fencol_replica.py` from the
array's own row and dummy cells, in the same places, with the write port tied
to store a one: each write wordline is strapped to VDD, WBL joins VDD and WBLB
joins VSS. Its RBL is R and its RBLB is B. In the extraction B carries
19.6 fF of wire and R 12.9 fF, and A's load MIM is 0.10 um wider than B's so
that C_A (798.5 fF) meets C_B (798.2 fF) at tt (`make estimates`, both
blocks extracted).

`signoff/fencol_array.toml` and `signoff/fencol_replica.toml` hold each
block to zero DRC errors in the kit's KLayout deck and in Magic's full rules
and to an LVS match (180 devices each). The array's configuration holds the
locked `array_step_spread` row, and the replica's a row on the spread of R's
swing. Every bench of `signoff/fencol.toml` that holds the array or the
replica simulates their extractions.

![Bottom of the drawn array: dummy row and rows 0 to 3](doc/fencol_array.png)

![Bottom of the drawn replica, with the write port tied](doc/fencol_replica.png)

## 5. Datasheet

`doc/datasheet.rst` gives the pins, the timing of an operation, the
electrical characteristics over the five corners with the source and run of
every figure, the cell margins, mismatch and noise, the whole-column mismatch
run and the model's sweep, the crossings, the real-number model, the SAR
logic's flow figures and energy, and the planted faults with what catches
each. Its plots are drawn by `doc/plots.py` (`make plots`) from the run
folders that `make test` leaves under `build/signoff/fencol`.

## 6. Use

The project needs the `signoff` command, which is installed on the build
machine and is not part of this tree. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`.

The kit is found through `$PDK_ROOT` and OpenROAD-flow-scripts through
`$FLOW_HOME`. ngspice (with d_cosim), Icarus Verilog, KLayout, Magic, Netgen,
OpenROAD, Yosys, make and Python 3 with `venv` are needed. Two commands
do all set-up:

| Command | Action |
|---|---|
| `make column` | Draws the array and runs the whole column at tt (write, readback, every count) |
| `make test` | Runs the pytest suite, prints `signoff/pending` and runs `signoff run` on `signoff/fencol.toml`, `signoff/fencol_array.toml` and `signoff/fencol_replica.toml` at the same time, each with its own share of the cores |

The targets below run outside CI and leave their tables under `build/`.

| Command | Action |
|---|---|
| `make bench BENCH=pulse_trip CORNER=ss_cold` | One bench at one corner |
| `make column-mismatch` | Short column deck, 8 mismatch samples at tt and ss_cold |
| `make model-sweep` | The model converts every count over 10,000 mismatch draws at each corner |
| `make crossings` | Shortest benches at the four crossings of the ranges |
| `make estimates CORNER=tt` | Comparator noise, bitline capacitances and share-switch figures |
| `make flow` | The SAR logic through the stock OpenROAD flow, then its power over one operation |
| `make gds`, `make png`, `make plots` | Draws the array and the replica, renders `doc/fencol_array.png` and `doc/fencol_replica.png`, draws the datasheet's plots |
| `make netlists`, `make tables` | Regenerates the array, replica, core and bench netlists, and the gm/ID and delay tables |

CI (`.ci/run`) installs make and python3-venv where they are missing and runs
`make test`. The testbenches of the sign-off are listed below with the time
ngspice reports for its runs, summed over them, in run S2 (`.ci/run` on a
clean clone of a4eb653 on the 8-core build machine, with other jobs niced
beside it). On this machine the same `dac_levels` run of the earlier commit
e7b452c took 6.4 minutes at tt, against the 3 minutes recorded for it in that
commit's CI, so the machine runs these benches about 2.1 times slower than
the one of the earlier table.

| Bench | Purpose | Runs | Time |
|---|---|---|---|
| `column` | Whole core with the SAR logic in d_cosim: template write, readback, every count | 5 | 170 min |
| `array_step` | One-row step on the drawn array, row farthest from the taps | 150 | 48 min |
| `dac_levels` | A minus B before each decision, threshold positions | 5 | 31 min |
| `model_agreement`, `model_corners` | Model parameters from block decks, the model against the transistor core | 7 | 38 min |
| `replica_swing` | Swing of R on the drawn replica, 30 samples at tt and fs_hot | 60 | 15.5 min |
| `bitline_step` | One-row step and its droop at VDD - 0.55 V | 35 | 15 min |
| `pulse_trip` | Trip level, swing of R, sampled reference, waveforms of one operation | 5 | not printed |
| `write_margin`, `read_snm`, `hold_snm` and their cross-checks | Butterflies, 30 samples a corner, DC | 465 | under 2 min for the cross-checks, not printed for the rest |
| `comparator_offset`, `comparator_delay` | Slow differential ramp, decision time | 35 | not printed for the ramp, 0.1 min for the delay |
| faults | `first_threshold`, `comparator_offset`, `logic_bench` and array LVS on patched copies | 37 | about 45 min by estimate (five `dac_levels` runs and 30 `comparator_offset` runs) |

In run S2 the array's configuration took 1454 s of spec checks and the
replica's 954 s, and `signoff/fencol.toml` took 3711 s for its 29 spec rows
before its faults. The benches above sum to about 380 minutes here, well
over the 200 CPU-minute budget of CI, mostly because every bench runs about
2.1 times slower on this machine and the column bench now holds two
extracted blocks. Run S2 printed SIGNOFF PASS for all three configurations
and took 1 h 40 min of wall time and 351.7 CPU-minutes (user 20825 s plus
sys 276 s from `/usr/bin/time`), over the 200 CPU-minute budget.

## 7. Files

The table below lists the parts of the tree.

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file, hand-written except the array, replica, loaded cell and core |
| `layout/fencol_array.py` | gdstk script of the drawn array |
| `layout/fencol_replica.py` | gdstk script of the drawn replica, from the array's rows |
| `rtl/fencol_sar.sv` | Sequencer, SAR logic, write port and clock gates |
| `model/fencol_column.sv` | Real-number model of the analog core |
| `tb/` | Self-checking logic testbench and reset test |
| `flow/` | OpenROAD flow script, its configuration, constraints and power run |
| `benches/` | ngspice benches and their Python measurements |
| `tests/` | pytest suite, its cases and the deliberate test bug patches |
| `tools/` | Netlist, bench and device table generators, and the configurations run outside CI |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/datasheet.rst` | Datasheet, with its plots beside it |
| `doc/design_review.rst` | Review findings, their fixes and the runs that cover them |
| `doc/failures.rst` | Design failures met, their causes and fixes |
