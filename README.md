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

## 2. Results

The table below gives the figures of the specification's rows on the
schematic. Each comes from `signoff sim signoff/fencol.toml BENCH --corner C`
run on this tree at the five corners of `signoff/fencol.limits.toml`, with 30
fixed-seed mismatch samples where the row asks for them. No figure comes from
an extracted layout or from a model yet.

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| Conversion error, every count 0 to 16 | 1 count | 1 count | ss_cold | `column` |
| Conversion error at tt | 1 count | 0 counts | tt | `column` |
| Readback errors | 0 bits | 0 | all | `column` |
| Operation time | 500 ns | 90.4 ns | every corner | `column` |
| Energy per operation | 10 pJ | 8.84 pJ | tt | `column` |
| Bitline step sigma/mean | 0.10 | 0.066 | ss_cold | `bitline_step` |
| Comparator offset sigma | 3 mV | 2.33 mV | ff_hot | `comparator_offset` |
| Hold SNM, lowest of 30 samples | 250 mV min | 543 mV | sf_cold | `hold_snm` |
| Hold SNM, series noise sources | 250 mV min | 582 mV | sf_cold | `hold_snm_noise` |
| Comparator decision, 1 mV | 2 ns | 1.90 ns | fs_hot | `comparator_delay` |
| Swing of R at isolation | 350 to 650 mV | 398 to 620 mV | fs_hot, sf_cold | `pulse_trip` |
| Sampled reference error | 2% | -1.5% | fs_hot | `pulse_trip` |
| Read pulse width | 6 ns | 3.12 ns | ss_cold | `pulse_trip` |
| Step droop at VDD - 0.55 V | 3% | 13.7% | fs_hot | `bitline_step` |

At ss_cold the counts 10 to 16 read one low. The thresholds there sit about
3% high, a gain error from the part of C_R that is not MIM and does not follow
the capacitor corner (`doc/failures.rst`, item 6). The other corners convert
every count exactly. The costliest operation takes 12.9 pJ at ff_hot, where
the specification does not state energy. The step droop is unmet at the hot
corners and is listed in `signoff/pending` with its cause. Every row that is not met or not built yet stands in
`signoff/pending`, which CI prints.

## 3. Ports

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

## 4. Use

The project needs the `signoff` command, which is installed on the build
machine and is not part of this tree. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`.

The kit is found through `$PDK_ROOT`. ngspice (with d_cosim), Icarus Verilog,
make and Python 3 with `venv` are needed. Two commands do all set-up:

| Command | Action |
|---|---|
| `make column` | Runs the whole column at tt (write, readback, every count) |
| `make test` | Runs the pytest suite, prints `signoff/pending` and runs `signoff run signoff/fencol.toml` |

One bench at one corner is run with `make bench BENCH=pulse_trip CORNER=ss_cold`.
`make netlists` writes the array, replica, core and column bench netlists from
`tools/gen_netlists.py` and `tools/gen_column_bench.py`, and `make tables`
writes the gm/ID and delay tables under `doc/tables/`.

CI (`.ci/run`) installs make and python3-venv where they are missing and runs
`make test`. On the 8-core build machine a whole `signoff run` took about 19
minutes and the pytest suite under a minute. Most of that time is the column
bench, about 13 minutes a corner, with the five corners run in parallel.

## 5. Files

The table below lists the parts of the tree.

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file, hand-written except the array, replica and core |
| `rtl/fencol_sar.sv` | Sequencer, SAR logic and write port |
| `benches/` | ngspice benches and their Python measurements |
| `tests/` | pytest suite, its cases and the deliberate test bug patches |
| `tools/` | Netlist, bench and device table generators |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/design_review.rst` | Review findings, their fixes and the runs that cover them |
| `doc/failures.rst` | Design failures met, their causes and fixes |
