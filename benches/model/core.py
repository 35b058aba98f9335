# ---------------------------------------------------------------------------
# core.py  -  Whole-core decks for the model benches
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
from gen_column_bench import (EDGE, OP_CYCLES, PERIOD, ROWS, SETUP, SOLVER, core_instance,  # noqa: E402
                              logic_instance, pwl, result_loads)

STEPS = 5
ISOLATED = 3.8       # cycles after the start edge: plate m open, no share yet
FIRST_SHARE = 3.95   # cycles: just before the edge that shares capacitors 0 and 5
BEFORE_DECISION = 0.15   # ns ahead of the clock edge that starts a decision
DEC_SETTLED = 0.5        # ns ahead of the edge on which the logic takes DEC


def spread_word(count):
    """Input word with `count` ones spread over the rows, as the model bench
    spreads them."""
    word = 0
    for k in range(count):
        word |= 1 << (k * ROWS // count)
    return word


def sequence(counts):
    """Cycles as dicts of input levels and the start cycle of each count.
    Every row is written to one first, then each count is converted."""
    cycles = [{"rst": 1}, {"rst": 1}, {}]
    for row in range(ROWS):
        cycles.append({"wen": 1, "wsel": 1 << row, "wdata": 1})
    cycles.append({})
    starts = {}
    for count in counts:
        starts[count] = len(cycles)
        cycles.append({"start": 1, "in": spread_word(count)})
        cycles += [{} for _ in range(OP_CYCLES - 1)]
    cycles += [{}, {}]
    return cycles, starts


def start_edge(cycle):
    """Rising clock edge, in ns, that takes the start of an operation."""
    return cycle * PERIOD + PERIOD / 2


def decision_edge(cycle, step):
    """Falling clock edge, in ns, on which the comparator clock of decision
    `step` (1 to 5) rises."""
    return start_edge(cycle) + (3.5 + step) * PERIOD


def stimulus(cycles):
    """Sources of the logic's inputs through 1 kohm into 5 fF."""
    signals = {"rst_n": [0 if c.get("rst") else 1 for c in cycles],
               "start": [c.get("start", 0) for c in cycles],
               "wen": [c.get("wen", 0) for c in cycles],
               "wdata": [c.get("wdata", 0) for c in cycles]}
    word, words = 0, []
    for c in cycles:
        word = c.get("in", word)
        words.append(word)
    for i in range(ROWS):
        signals[f"in_word{i}"] = [w >> i & 1 for w in words]
        signals[f"wsel{i}"] = [c.get("wsel", 0) >> i & 1 for c in cycles]
    lines = []
    for name, levels in signals.items():
        lines += [f"v{name} {name}_s 0 {pwl(levels)}",
                  f"r{name} {name}_s {name} 1k",
                  f"c{name} {name} 0 5f"]
    return lines


def deck(title, counts, measures, header, netlist, logic):
    """Whole-core deck: the SAR logic in d_cosim, every row written to one,
    then one operation for each count, with the given measure lines."""
    cycles, starts = sequence(counts)
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/spice/fencol_core.sp",
             f".include {logic}",
             "",
             "* supply and clock, 100 MHz with 100 ps edges through 200 ohm",
             "vdd vdd 0 {vdd}",
             f"vclk clk_s 0 pulse(0 {{vdd}} {PERIOD / 2:g}n 0.1n 0.1n {PERIOD / 2 - 0.1:g}n {PERIOD:g}n)",
             "rclk clk_s clk 200",
             "cclk clk 0 5f",
             "",
             f"* logic inputs, {EDGE * 1000:g} ps edges {SETUP:g} ns after the rising edge",
             *stimulus(cycles),
             "",
             "* logic and core",
             *logic_instance(),
             *result_loads(),
             *core_instance(),
             "",
             SOLVER,
             f".tran 0.2n {len(cycles) * PERIOD:g}n",
             ".save v(code0) v(code1) v(code2) v(code3) v(code4) v(dec) v(err)",
             ".save v(xcore.a) v(xcore.b) v(xcore.r) v(xcore.samp_i) v(xcore.pulse)",
             ".save " + " ".join(f"v(xcore.xcdac.p{k}) v(xcore.xcdac.m{k})" for k in range(6)),
             "",
             *measures(starts),
             ".end"]
    return "\n".join(lines) + "\n"


def reference_measures(starts):
    """R, the plates and A and B after isolation, and the pulse width, for
    each operation."""
    lines = ["* levels after isolation, before the first share"]
    for count, cycle in starts.items():
        t0 = start_edge(cycle)
        label = f"n{count}"
        lines += [
            f".meas tran {label}_r_iso find v(xcore.r) when v(xcore.samp_i)='vdd/2' fall=1 from={t0:g}n",
            f".meas tran {label}_a find v(xcore.a) at={t0 + FIRST_SHARE * PERIOD:g}n",
            f".meas tran {label}_b find v(xcore.b) at={t0 + FIRST_SHARE * PERIOD:g}n",
            f".meas tran {label}_pulse trig v(xcore.pulse) val='vdd/2' rise=1 from={t0:g}n"
            f" targ v(xcore.pulse) val='vdd/2' fall=1 from={t0:g}n"]
        for k in range(6):
            lines += [f".meas tran {label}_vref{k} find par('v(xcore.xcdac.p{k})-v(xcore.xcdac.m{k})')"
                      f" at={t0 + ISOLATED * PERIOD:g}n",
                      f".meas tran {label}_lift{k} find par('v(xcore.xcdac.p{k})-v(vdd)')"
                      f" at={t0 + ISOLATED * PERIOD:g}n"]
    return lines


def decision_measures(starts):
    """A and B just before each decision, DEC as the logic takes it, and the
    code, for each operation."""
    lines = ["* levels before each decision, decisions and codes"]
    for count, cycle in starts.items():
        t0 = start_edge(cycle)
        label = f"n{count}"
        for step in range(1, STEPS + 1):
            at = decision_edge(cycle, step) - BEFORE_DECISION
            taken = t0 + (4 + step) * PERIOD - DEC_SETTLED
            lines += [f".meas tran {label}_d{step}_a find v(xcore.a) at={at:g}n",
                      f".meas tran {label}_d{step}_b find v(xcore.b) at={at:g}n",
                      f".meas tran {label}_d{step}_dec find v(dec) at={taken:g}n"]
        read = t0 + (OP_CYCLES - 0.5) * PERIOD
        for bit in range(5):
            lines.append(f".meas tran {label}_b{bit} find v(code{bit}) at={read:g}n")
        lines.append(f".meas tran {label}_err find v(err) at={read:g}n")
    return lines
