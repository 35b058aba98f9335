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
| Operation time, precharge to valid code | 90.40 | 90.41 | 90.41 | ns |
| Energy of the costliest operation in the column bench | 7.72 | 9.52 | 14.03 | pJ |
| Read pulse width | 1.39 | 1.87 | 2.92 | ns |
| Full-scale swing of R | 396 | 520 | 604 | mV |
| One-row step spread on the drawn array, sigma/mean of 30 | 0.0165 | 0.0171 | 0.0201 | |
| Drawn array or replica (16 rows and two dummy rows) | | 10.70 x 67.37 | | um |
| SAR logic energy per operation, routed, tt Liberty | | 22.8 | | pJ |
| SAR logic area, 342 cells | | 3550 | | um2 |

## 3. Results

The table below holds every row of the specification and the project's own
rows. Unless another run is named, the figures come from one whole sign-off,
`.ci/run` on a clean clone of commit 5b3e54f pinned to two cores (run S3 of
the datasheet), which ran `signoff run` on `signoff/fencol.toml`,
`signoff/fencol_array.toml` and `signoff/fencol_replica.toml`. The circuit
under `spice/` and `layout/` has not changed since. In every bench that
holds the array or the replica, both are simulated from Magic's extraction
of the drawn layout, and the rest of the core is schematic with estimated
wire loads. Rows marked "schematic" hold neither block or judge a block
alone. The sign-off's own table calls every figure of `signoff/fencol.toml`
"on the schematic", because the rest of the core is, while each run's
`cells.spice` holds both extractions.

| Row | Limit | Worst figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| function_typical, every count at tt | 1 count | 0 | tt | column | extracted array and replica |
| readback | 0 bits | 0 | all | column | extracted array and replica |
| conversion, every count 0 to 16 | 1 count | 0 | all | column | extracted array and replica |
| conversion_exact (stretch) | 0 counts | 0 | all | column | extracted array and replica |
| operation_time | 500 ns | 90.41 ns | tt | column | extracted array and replica |
| energy, costliest operation of the column bench | 10 pJ | 9.52 pJ | tt | column | extracted array and replica |
| first_threshold | 7.35 to 7.65 counts | 7.43 to 7.56 | ff_hot, ss_cold | column | extracted array and replica |
| column_error_flags | 0 | 0 | all | column | extracted array and replica |
| bitline_step_spread, 30 samples | 0.10 | 0.0138 | tt | bitline_step | extracted array, schematic mismatch |
| array_step_spread, 30 samples a corner | 0.10 | 0.0201 | fs_hot | array_step | extracted array |
| replica_swing_spread, 30 samples a corner | 0.026 | 0.0158 | fs_hot | replica_swing | extracted replica |
| replica_own_spread, 30 samples a corner | 0.0037 | 0.0031 (R3) | ss_cold | replica_swing | extracted replica |
| replica_tracking | 0.98 to 1.02 | 0.9859 to 0.9988 | sf_cold, fs_hot | replica_tracking | extracted array and replica |
| step_droop | 3% | 0.62% | fs_hot | bitline_step | extracted array |
| r_swing | 350 to 650 mV | 396 to 604 mV | fs_hot, sf_cold | pulse_trip | extracted array and replica |
| vref_error | -2 to 2% | -0.98% | ss_cold | pulse_trip | extracted array and replica |
| pulse_time | 6 ns | 2.92 ns | ss_cold | pulse_trip | extracted array and replica |
| trip_error | 0 | 0 | all | pulse_trip | extracted array and replica |
| comparator_offset, sigma of 30 | 3 mV | 2.04 mV | tt | comparator_offset | schematic |
| hold_snm, lowest of 30 a corner | 250 mV min | 543 mV | sf_cold | hold_snm | schematic |
| hold_snm_cross_check | 250 mV min | 582 mV | sf_cold | hold_snm_noise | schematic |
| read_snm, lowest of 30 a corner | 250 mV min | 533 mV | sf_cold | read_snm | schematic |
| read_snm_cross_check | 250 mV min | 582 mV | sf_cold | read_snm_noise | schematic |
| write_margin, lowest of 30 a corner | 200 mV min | 294 mV | fs_hot | write_margin | schematic |
| write_margin_cross_check | 200 mV min | 415 mV | fs_hot | write_margin_noise | schematic |
| comparator_decision, rise and fall | 2 ns | 1.90 ns | fs_hot | comparator_delay | schematic |
| model_agreement | 0.5 count | 0.215 count | tt | model_agreement | model against extracted array and replica |
| model_conversion, model_conversion_exact (stretch) | 1 count, 0 counts | 0 | all | model_corners | model |
| logic_bench, logic_reset | 0 | 0 | none | sar_logic | RTL and model in Icarus |
| logic_setup_slack, logic_hold_slack | 0 ns min | 0.964, 0.113 ns | slow, fast | sar_flow | routed logic |
| logic_route | 0 | 0 | none | sar_flow | routed logic |

Every count from 0 to 16 converts exactly at all five corners, so the stretch
row `conversion_exact` is met. `array_step_spread` is 0.0165 to 0.0201 over
the corners. The column bench's costliest operation takes 9.52 pJ at tt,
down from 9.77 pJ in run S2 since the row driver's wordline loads no longer
count the wire that the extractions carry (G7 of the design review). The
first operation after writing sixteen ones with every input high, a pattern
that the column bench does not hold, takes 9.97 pJ at tt (`pulse_trip`
operation 0), 0.3% under the 10 pJ row, and stands in `signoff/pending` for
the energy work. The costliest operation takes 14.03 pJ at ff_hot, where the
specification does not state energy. The SAR logic takes 22.8 pJ an
operation at tt on its own (F1), which the energy row does not hold. Run S3
judged `replica_own_spread` with an earlier window that closed with the
pulse, at ss_cold and sf_cold (0.0026 and 0.0030). The landed row averages
the read current from 0.9 to 1.3 ns after the pulse rises, at ss_cold and
fs_hot, where it read 0.0031 and 0.0026 in run R3 of the datasheet. A
`signoff run signoff/fencol_replica.toml` on a clean clone of the final
commit (8 cores, 130 s wall, 14.6 CPU-minutes) printed SIGNOFF PASS with
0.0028 at ss_cold and 0.0026 at fs_hot for this row and 0.0136 to 0.0161 for
the swing row. No block
holds a feedback amplifier or a self-biased circuit, so no stability or
start-up run applies. CI prints `signoff/pending`.

Mismatch of the whole conversion is run outside CI. `make column-mismatch`
converted every count exactly in 8 samples at each of tt and ss_cold (run X2
of the datasheet, b27b579) and of fs_hot and ff_hot (run X3, 5de0075), both
blocks extracted. At the hot corners count 15 sits only 0.056 to 0.336 count
from its last threshold (0.5 when centred), because the DAC's count is 2.0%
short of the array's at ff_hot and 1.6% at fs_hot. Plate p of each unshared
capacitor is lifted above VDD after isolation and leaks through its off
switches until its share, which puts the top threshold 0.36 count low at
ff_hot (datasheet section 9, run G6). The model sweep (run MS2, 10,000 draws
a corner) put a code off in 0.40% of its draws at tt, 0.28% at ss_cold,
3.03% at ff_hot, 0.03% at sf_cold and 2.79% at fs_hot, every corner but
sf_cold above the bank's 1.5e-4 a column at 95% confidence (sf_cold is not
decided by 10,000 draws), and the model reads low at the hot corners
because its fitted step droop stands in for the DAC's short count. Centring
the top codes belongs to the comparator and DAC work.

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
| `make column-mismatch` | Short column deck, 8 mismatch samples at tt and ss_cold (`MISMATCH_CORNERS`, `MISMATCH_JOBS` and `SAMPLES` set others) |
| `make model-sweep` | The model converts every count over 10,000 mismatch draws at each corner |
| `make crossings` | Shortest benches at the four crossings of the ranges |
| `make estimates CORNER=tt` | Comparator noise, bitline capacitances and share-switch figures |
| `make flow` | The SAR logic through the stock OpenROAD flow, then its power over one operation |
| `make gds`, `make png`, `make plots` | Draws the array and the replica, renders `doc/fencol_array.png` and `doc/fencol_replica.png`, draws the datasheet's plots |
| `make bench-times RUN="..."` | Rewrites the bench-time table of section 7 from the run folders that `make test` left |
| `make netlists`, `make tables` | Regenerates the array, replica, core and bench netlists, and the gm/ID and delay tables |

CI (`.ci/run`) installs make and python3-venv where they are missing and runs
`make test`.

## 7. Testbenches and CI time

The testbenches of the sign-off are listed below with their runs in one whole
sign-off.

| Bench | Purpose | Runs |
|---|---|---|
| `column` | Whole core with the SAR logic in d_cosim: template write, readback, every count, A minus B before every decision, threshold positions, one count's charge | 5 |
| `array_step` | One-row step on the drawn array, row farthest from the taps | 150 |
| `model_agreement`, `model_corners` | Model parameters from block decks, the model against the transistor core | 6 |
| `pulse_trip` | Trip level, swing of R, sampled reference, waveforms of one operation | 5 |
| `replica_swing` | Swing and read current of the drawn replica, 30 samples at tt, fs_hot and ss_cold | 90 (120 in run S3, with sf_cold) |
| `replica_tracking` | Charge of the sixteen replica rows against sixteen array rows in one pulse, without mismatch | 5 |
| `bitline_step` | One-row step and its droop at VDD - 0.55 V | 35 |
| `write_margin`, `read_snm`, `hold_snm` and their cross-checks | Butterflies, 30 samples a corner, DC | 465 |
| `comparator_offset`, `comparator_delay` | Slow differential ramp, decision time | 35 |
| faults | `replica_tracking`, `comparator_offset`, `logic_bench` and array LVS on patched copies | 36 |

The table below is written by `make bench-times RUN="..."` from the run
folders that `make test` leaves, and says so in its first line. It sums the
time that ngspice prints for each of its runs.

<!-- bench-times begin: written by tools/bench_times.py -->
The table below is written by `tools/bench_times.py` from the run folders of run S3 (`.ci/run` on a clean clone of 5b3e54f pinned to two cores). It sums the times that ngspice prints, over every run of each bench and each planted fault, in minutes.

| Configuration | Bench or fault | Runs | Analysis (min) | Elapsed (min) |
|---|---|---|---|---|
| fencol | column | 5 | 133.7 | 134.4 |
| fencol | bitline_step | 35 | 7.3 | 8.3 |
| fencol | model_agreement | 4 | 7.9 | 8.0 |
| fencol | fault comparator_short_pair | 30 | 6.5 | 6.7 |
| fencol | model_corners | 15 | 6.4 | 6.6 |
| fencol | write_margin | 150 | 4.9 | 5.9 |
| fencol | comparator_offset | 30 | 5.5 | 5.6 |
| fencol | pulse_trip | 5 | 4.2 | 4.4 |
| fencol | read_snm | 150 | 2.4 | 3.2 |
| fencol | hold_snm | 150 | 0.9 | 1.6 |
| fencol | write_margin_noise | 5 | 0.9 | 0.9 |
| fencol | replica_tracking | 5 | 0.5 | 0.7 |
| fencol | fault replica_short_stack | 5 | 0.4 | 0.6 |
| fencol | read_snm_noise | 5 | 0.5 | 0.5 |
| fencol | hold_snm_noise | 5 | 0.1 | 0.2 |
| fencol | comparator_delay | 5 | 0.1 | 0.1 |
| fencol_array | array_step | 150 | 89.7 | 104.3 |
| fencol_replica | replica_swing | 120 | 85.6 | 97.4 |
| fencol | total | 604 | 182.2 | 187.7 |
| fencol_array | total | 150 | 89.7 | 104.3 |
| fencol_replica | total | 120 | 85.6 | 97.4 |
| all | total | 874 | 357.5 | 389.4 |

Runs that printed no time, counted as none: model_agreement (fencol): 2 of 4; model_corners (fencol): 10 of 15.
<!-- bench-times end -->

ngspice prints the wall time of each run, and in run S3 up to six runs
shared the two cores, so the table sums to about 1.8 times the 194.3
CPU-minutes that `/usr/bin/time` measured for the whole run. It still gives
each bench's share. The model benches' capacitance decks end in a control
block that prints no time.

### 7.1 CI's time

CI has 120 minutes on the submitting machine, which may have two cores, so
the whole of `.ci/run` on a clean clone must stay under 200 CPU-minutes and
100 minutes of wall time on two cores. The table below gives the measured
runs, each as `/usr/bin/time` reported it (CPU time is user plus system).

| Run | Commit | Machine | Wall | CPU |
|---|---|---|---|---|
| S2 | a4eb653 | this kind of 8-core machine, other jobs niced beside it | 1 h 40 min | 351.7 CPU-min |
| review run (G3 of the review of the landed replica) | 02755d4 | another 8-core machine | 53 min | 211.5 CPU-min |
| the same, pinned to two cores | 02755d4 | that machine, two cores | 104 min | 194 CPU-min |
| S3 | 5b3e54f | this machine pinned to two cores (`taskset -c 0,1`), empty HOME, other jobs on the other six cores | 1 h 41 min 50 s | 194.3 CPU-min (user 11370 s, system 287 s) |

The reference for the CPU time is one `column` run at tt of 02755d4 on this
machine (`make column` on a clean clone, started at the beginning of the work
beside other jobs): 1494 CPU-seconds (ngspice printed 1515 s elapsed), so
nine times it is 224 CPU-minutes. Run S3 took 194.3 CPU-minutes, 7.8 times
that run and 45% less than run S2's 351.7, and every configuration printed
SIGNOFF PASS. Its wall time on two cores, 101.8 minutes, is 1.8 minutes over
the 100-minute target and inside CI's 120. The column's five runs set the
length, since `signoff/fencol.toml` takes about two thirds of the CPU time
and its five whole-core runs share the two cores with the sample runs of the
other configurations. Six other jobs ran on the remaining cores throughout,
so the run is a loaded figure.

### 7.2 Solver options

The whole-core decks (`column`, `pulse_trip`, `column_mismatch` and the
model's core decks), `comparator_offset` and the three butterfly decks run
with `.options klu bypass=1`. Each changed bench was run at tt and ss_cold
with and without the options, and where a figure moved by more than 0.5%
(energy), 0.02 count (thresholds), 0.2 mV (A minus B) or 0.2% (steps,
spreads and swings) both were compared against a run with the default solver
at reltol 1e-4. A bench keeps the options only where they are no further
from that reference than the default. The table below gives every judged
figure. All runs are on the schematic core with the array and the replica
extracted, at commit 79ddda8 for the column and c23a70b for the rest, before
the row driver's wordline loads were cut (0d42702). CPU is the user time of
the whole `signoff sim` command on the loaded build machine.

| Bench | Corner | Figure | Default | KLU and bypass | Default at reltol 1e-4 | CPU, default and KLU |
|---|---|---|---|---|---|---|
| `column` | tt | every code (34 operations) | same | same | same | 1783, 998 s |
| | | energy of the costliest operation | 9.766 pJ | 9.795 pJ | 9.786 pJ | |
| | | first threshold | 7.5351 | 7.5367 | 7.5383 counts | |
| | | A minus B before each decision, 90 levels | largest change 0.57 mV | | rms from the reference 0.124 and 0.176 mV, largest 0.57 and 0.54 mV | |
| `column` | ss_cold | every code | same | same | same | 1572, 968 s |
| | | energy | 7.953 pJ | 7.960 pJ | 8.025 pJ | |
| | | first threshold | 7.5604 | 7.5616 | 7.5604 counts | |
| | | A minus B before each decision | largest change 0.51 mV | | rms from the reference 0.146 and 0.177 mV, largest 0.66 and 0.76 mV | |
| `pulse_trip` | tt | swing of R | 515.94 mV | 518.71 mV | 517.68 mV | 160, 96 s |
| | | sampled reference error | 0.016% | 0.031% | 0.014% | |
| | | pulse width | 1.8606 ns | 1.8697 ns | 1.8664 ns | |
| `pulse_trip` | ss_cold | swing of R | 535.00 mV | 535.94 mV | 536.51 mV | 129, 74 s |
| | | sampled reference error | -0.939% | -0.965% | -0.974% | |
| | | pulse width | 2.9234 ns | 2.9266 ns | 2.9323 ns | |
| `model_agreement` | tt | largest model difference | 0.2248 | 0.2156 counts | not run, change under 0.02 | 1091, 516 s |
| `model_agreement` | ss_cold | largest model difference | 0.1939 | 0.1685 counts | 0.1760 counts | 1313, 595 s |
| `model_corners` | tt, ss_cold | largest code error | 0, 0 | 0, 0 | | 255, 156 s at tt |
| `comparator_offset` | tt | offset sigma, 30 samples | 2.0410 mV | 2.0440 mV | not run, change 0.15% | 506, 468 s |
| `hold_snm`, `read_snm`, `write_margin` | tt, ss_cold | margins | 701.74, 701.74, 631.25 mV at tt | the same to 0.01 mV | | 16.6, 12.2 s for the three at tt |

Every code was the same in all three runs of each corner. With the options
the column's judged figures (energy and the first threshold) lie as close to
the reference as the default's or closer, except the first threshold at
ss_cold, 0.0012 count from it against 0.00001 count, far inside the 0.02
count that the comparison allows. The 90 decision levels lie slightly further
from the reference in rms (0.176 against 0.124 mV at tt, 0.177 against
0.146 mV at ss_cold), under 0.8 mV everywhere against a last half count of
about 6 mV. No row judges those levels in this bench, and
`model_agreement`, which judges its own deck's levels against the model,
lies closer to its reference with the options. The column keeps the
options, which take 40 to 45% of its CPU time away.

`array_step` keeps the default solver, because the options did not make it
faster (11.4 against 11.9 s at tt). `bitline_step` and `replica_swing`
keep it too, because the options moved their 30-sample spreads at tt and
fs_hot by 0.75% and 0.32% (0.013511 against 0.013411, 0.016949 against
0.016895), and both decks already run at reltol 1e-4, so the default is the
reference. `comparator_delay` keeps it because the options moved the
decision time by 0.6% for 0.3 s. The butterflies read the same margins with
the options, and their sweep went from 1 mV to 2 mV steps, which read the
lowest of 30 samples within 0.01 mV (543.30 mV hold and 532.79 mV read at
sf_cold, 294.19 mV write at fs_hot, both steps) in 40% less time.

## 8. Files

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
| `tools/` | Netlist, bench and device table generators, the bench-time table, the model sweep, and the configurations run outside CI |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/datasheet.rst` | Datasheet, with its plots beside it |
| `doc/design_review.rst` | Review findings, their fixes and the runs that cover them |
| `doc/failures.rst` | Design failures met, their causes and fixes |
