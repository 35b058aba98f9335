#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_column_bench.py  -  Types out the column testbench deck
# ---------------------------------------------------------------------------
"""Writes the whole-core benches with the SAR logic in d_cosim.

benches/column.sp loads a template with WEN held high and alternating data,
runs the worst stored-zero word first, reads every row back, converts every
count from 0 to 16 with the matching rows spread over the column, and prints
one line of measures per operation for benches/column_post.py. It also prints
A - B before every decision of every count, the threshold positions and the
charge of one count.
benches/pulse_trip.sp writes all ones and runs one full-scale operation, for
the trip level, the swing of R and the sampled reference.
benches/column_mismatch.sp is the short deck for mismatch samples: the
stored-zero word (count 8) and counts 0, 7, 15 and 16, with A minus B before
the last decision at counts 0, 7, 8, 15 and 16 for benches/mismatch_post.py.
Run it again after changing a sequence: python3 tools/gen_column_bench.py
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10.0          # ns, 100 MHz
SETUP = 2.0            # ns after the rising edge at which inputs move
EDGE = 0.15            # ns, input edges
OP_CYCLES = 10
ISOLATED = 3.8 * PERIOD  # after plate m opens in the guard cycle, before step 1
LAST_DECISION = 8.45 * PERIOD  # 0.5 ns before the fifth comparator clock
ROWS = 16
# KLU with device bypass runs the whole core about 1.6 times faster; the
# README's solver table compares every judged figure with and without it.
SOLVER = ".options klu bypass=1"

# the stored zero that the levels read back
ZERO_WORD = 0x0002
TEMPLATE_A = 0x5555    # rows 0, 2, ... 14 store a one
TEMPLATE_B = 0xFFFF


def ones(word):
    return [i for i in range(ROWS) if word >> i & 1]


def spread_word(template, count, zeros_on=True):
    """Input word hitting `count` stored ones spread over the column, and
    every stored zero too, so the stored-zero stacks see high inputs."""
    rows = ones(template)
    if count > len(rows):
        raise ValueError("count above the template's ones")
    step = len(rows) / count if count else 0
    picked = {rows[int(k * step)] for k in range(count)}
    word = sum(1 << r for r in picked)
    if zeros_on:
        word |= ~template & 0xFFFF
    return word


def sequence(mode="column"):
    """Cycles as dicts of input levels, and the operations with their expected count."""
    cycles = []
    operations = []

    def idle(n=1):
        for _ in range(n):
            cycles.append({})

    def write(template, rows):
        for row in rows:
            cycles.append({"wen": 1, "wsel": 1 << row, "wdata": template >> row & 1})

    def operate(word, template, kind):
        operations.append({"start_cycle": len(cycles), "word": word,
                           "expect": bin(word & template).count("1"), "kind": kind})
        cycles.append({"start": 1, "in": word})
        idle(OP_CYCLES - 1)

    cycles.append({"rst": 1})
    cycles.append({"rst": 1})
    idle()
    if mode == "pulse":
        write(TEMPLATE_B, range(ROWS))
        operate(0xFFFF, TEMPLATE_B, "count")
        idle(2)
        return cycles, operations
    if mode == "mismatch":
        write(TEMPLATE_A, range(ROWS))
        operate(0xFFFF, TEMPLATE_A, "stored_zero")
        for count in (0, 7):
            operate(spread_word(TEMPLATE_A, count), TEMPLATE_A, "count")
        idle()
        write(TEMPLATE_B, [r for r in range(ROWS) if not TEMPLATE_A >> r & 1])
        for count in (15, 16):
            operate(spread_word(TEMPLATE_B, count, zeros_on=False), TEMPLATE_B, "count")
        idle(2)
        return cycles, operations
    write(TEMPLATE_A, range(ROWS))
    operate(0xFFFF, TEMPLATE_A, "stored_zero")
    for row in range(ROWS):
        operate(1 << row, TEMPLATE_A, "readback")
    for count in range(0, 8):
        operate(spread_word(TEMPLATE_A, count), TEMPLATE_A, "count")
    idle()
    write(TEMPLATE_B, [r for r in range(ROWS) if not TEMPLATE_A >> r & 1])
    for count in range(9, 17):
        operate(spread_word(TEMPLATE_B, count, zeros_on=False), TEMPLATE_B, "count")
    idle(2)
    return cycles, operations



def logic_instance():
    """The SAR logic in d_cosim, its buses most significant bit first."""
    bus = lambda name: " ".join(f"{name}{i}" for i in reversed(range(ROWS)))
    return ["xlogic clk rst_n start",
            f"+ {bus('in_word')}",
            f"+ wen {bus('wsel')} wdata dec trip",
            "+ code4 code3 code2 code1 code0 done err busy",
            "+ pre_b rfsh eval samp pos5 pos4 pos3 pos2 pos1 pos0 neg5 neg4 neg3 neg2 neg1 neg0",
            f"+ cmp_clk wen_c {bus('wsel_c')} wdata_c",
            f"+ {bus('in_c')}",
            "+ vdd 0 fencol_logic"]


def result_loads():
    return [f"cl_{name} {name} 0 5f"
            for name in ("code4", "code3", "code2", "code1", "code0", "done", "err", "busy")]


def core_instance():
    """The analog core, its buses least significant bit first."""
    forward = lambda name: " ".join(f"{name}{i}" for i in range(ROWS))
    return ["xcore pre_b rfsh eval samp pos0 pos1 pos2 pos3 pos4 pos5 neg0 neg1 neg2 neg3 neg4 neg5",
            f"+ cmp_clk wen_c {forward('wsel_c')}",
            f"+ wdata_c {forward('in_c')}",
            "+ dec trip vdd 0 fencol_core"]

def pwl(levels):
    """PWL text for a list of 0/1 levels, one per cycle."""
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            t = n * PERIOD + SETUP
            points.append((t, levels[n - 1]))
            points.append((t + EDGE, levels[n]))
    text = " ".join(f"{t:g}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"pwl({text})"


TITLES = {"column": ("FENCOL column, whole core with the SAR logic in d_cosim",
                      "column.sp", "Write, read back and convert every count"),
          "pulse": ("FENCOL read pulse, one full-scale operation with the SAR logic",
                    "pulse_trip.sp", "Trip level, swing of R and sampled reference"),
          "mismatch": ("FENCOL column, short conversion deck for mismatch samples",
                       "column_mismatch.sp", "Counts 0, 7, 8, 15 and 16 with decision levels")}


def deck(mode="column"):
    cycles, operations = sequence(mode)
    stop = len(cycles) * PERIOD
    signals = {"rst_n": [0 if c.get("rst") else 1 for c in cycles],
               "start": [c.get("start", 0) for c in cycles],
               "wen": [c.get("wen", 0) for c in cycles],
               "wdata": [c.get("wdata", 0) for c in cycles]}
    last_word = 0
    words = []
    for c in cycles:
        last_word = c.get("in", last_word)
        words.append(last_word)
    for i in range(ROWS):
        signals[f"in_word{i}"] = [w >> i & 1 for w in words]
        signals[f"wsel{i}"] = [c.get("wsel", 0) >> i & 1 for c in cycles]

    title, name, text = TITLES[mode]
    out = [title,
           "* " + "-" * 75,
           f"* {name}  -  {text}",
           "* " + "-" * 75,
           "* Generated by tools/gen_column_bench.py; edit the generator, not this file.",
           ".include spice/fencol_array.sp",
           ".include spice/fencol_replica.sp",
           ".include spice/fencol_core.sp",
           ".include $ROOT/benches/fencol_logic.inc",
           "",
           "* supply",
           "vdd vdd 0 {vdd}",
           "",
           "* clock, 100 MHz with 100 ps edges through 200 ohm",
           f"vclk clk_s 0 pulse(0 {{vdd}} {PERIOD/2:g}n 0.1n 0.1n {PERIOD/2-0.1:g}n {PERIOD:g}n)",
           "rclk clk_s clk 200",
           "cclk clk 0 5f",
           "",
           "* user inputs, 150 ps edges through 1 kohm into 5 fF of logic input",
           ]
    for name, levels in signals.items():
        out.append(f"v{name} {name}_s 0 {pwl(levels)}")
        out.append(f"r{name} {name}_s {name} 1k")
        out.append(f"c{name} {name} 0 5f")
    out += ["", "* logic", *logic_instance(),
            "", "* result outputs loaded with a register input and 20 um of wire",
            *result_loads(),
            "", "* analog core", *core_instance(),
            "",
            SOLVER,
            f".tran 0.2n {stop:g}n",
            ".save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(err) v(trip) i(vdd)",
            ".save v(xcore.samp_i) v(xcore.r) v(xcore.a) v(xcore.b) v(xcore.xpulse.t)",
            ".save v(xcore.xcdac.p0) v(xcore.xcdac.m0) v(xcore.pulse)",
            "",
            "* per operation: expected count, code bits, error flag, done time, energy",
            ]
    for k, op in enumerate(operations):
        t0 = op["start_cycle"] * PERIOD + PERIOD / 2   # rising edge that accepts start
        read = t0 + (OP_CYCLES - 0.5) * PERIOD
        kind = {"stored_zero": 2, "readback": 1, "count": 0}[op["kind"]]
        out.append(f"* operation {k}: word {op['word']:04x}, {op['kind']}")
        out.append(f".meas tran op{k}_expect param='{op['expect']}'")
        out.append(f".meas tran op{k}_kind param='{kind}'")
        for bit in range(5):
            out.append(f".meas tran op{k}_b{bit} find v(code{bit}) at={read:g}n")
        out.append(f".meas tran op{k}_err find v(err) at={read:g}n")
        out.append(f".meas tran op{k}_done when v(done)='vdd/2' rise=1 from={t0:g}n")
        out.append(f".meas tran op{k}_start param='{t0:g}e-9'")
        out.append(f".meas tran op{k}_charge integ i(vdd) from={t0:g}n to={t0 + OP_CYCLES * PERIOD:g}n")
    if mode == "mismatch":
        out += ["",
                "* B minus A just before the fifth decision, whose comparator clock falls",
                "* at 8.5 cycles into the operation"]
        for count in (0, 7, 8, 15, 16):
            k = next(k for k, op in enumerate(operations) if op["expect"] == count)
            t0 = operations[k]["start_cycle"] * PERIOD + PERIOD / 2
            at = t0 + LAST_DECISION
            out.append(f".meas tran last_a_{count} find v(xcore.a) at={at:g}n")
            out.append(f".meas tran last_b_{count} find v(xcore.b) at={at:g}n")
            out.append(f".meas tran last_ab_{count} param='last_b_{count}-last_a_{count}'")
        out.append(".end")
        return "\n".join(out) + "\n"
    full = max(range(len(operations)), key=lambda k: operations[k]["expect"])
    t0 = operations[full]["start_cycle"] * PERIOD + PERIOD / 2
    out += ["",
            f"* trip level, R and the sampled reference in operation {full} (count 16)",
            f".meas tran trip_level find v(xcore.xpulse.t) when v(trip)='vdd/2' rise=1 from={t0:g}n",
            f".meas tran r_iso find v(xcore.r) when v(xcore.samp_i)='vdd/2' fall=1 from={t0:g}n",
            f".meas tran a_iso find v(xcore.a) when v(xcore.samp_i)='vdd/2' fall=1 from={t0:g}n",
            f".meas tran b_iso find v(xcore.b) when v(xcore.samp_i)='vdd/2' fall=1 from={t0:g}n",
            f".meas tran p0_iso find v(xcore.xcdac.p0) at={t0 + ISOLATED:g}n",
            f".meas tran m0_iso find v(xcore.xcdac.m0) at={t0 + ISOLATED:g}n",
            ".meas tran trip_level_mv param='trip_level*1000'",
            ".meas tran r_swing_mv param='(vdd-r_iso)*1000'",
            ".meas tran a_swing_mv param='(b_iso-a_iso)*1000'",
            ".meas tran vref_mv param='(p0_iso-m0_iso)*1000'",
            ".meas tran vref_error_pct param='(vref_mv/r_swing_mv-1)*100'",
            f".meas tran pulse_width trig v(xcore.pulse) val='vdd/2' rise=1 from={t0:g}n"
            f" targ v(xcore.pulse) val='vdd/2' fall=1 from={t0:g}n",
            ".meas tran pulse_ns param='pulse_width*1e9'",
            f".meas tran trip_error param='op{full}_err/vdd'"]
    if mode == "column":
        out += level_measures(level_starts(operations))
    if mode == "pulse":
        out += ["",
                "* waveforms of the full-scale operation",
                "* A batch run repeats the analysis after the control block, and a second",
                "* transient breaks the co-simulated logic, so the block ends ngspice.",
                ".save v(cmp_clk) v(dec)",
                ".control",
                "set wr_singlescale",
                "set wr_vecnames",
                "run",
                "wrdata operation.txt v(xcore.a) v(xcore.b) v(xcore.r) v(xcore.xpulse.t)"
                " v(xcore.pulse) v(xcore.samp_i) v(cmp_clk) v(dec)",
                "rusage all",
                "quit",
                ".endc"]
    out.append(".end")
    return "\n".join(out) + "\n"


def level_starts(operations):
    """Start edge of each count's operation, labelled n0 to n16, and of the
    readback of a stored zero, labelled zero. The stored-zero word is count
    8 on the same eight rows as count 7 and one more, so the first threshold
    lies between two operations on one path."""
    start = {}
    for op in operations:
        t0 = op["start_cycle"] * PERIOD + PERIOD / 2
        if op["kind"] in ("count", "stored_zero"):
            start.setdefault(f"n{op['expect']}", t0)
        elif op["word"] == ZERO_WORD and op["expect"] == 0:
            start["zero"] = t0
    missing = [f"n{count}" for count in range(ROWS + 1) if f"n{count}" not in start]
    if missing or "zero" not in start:
        raise ValueError(f"no operation for {', '.join(missing) or 'zero'}")
    return start


def difference(name, at):
    """A - B in mV at one time. ngspice takes at most 99 par() calls in a
    deck, so each level is two measures and a parameter."""
    return [f".meas tran {name}_a find v(xcore.a) at={at:g}n",
            f".meas tran {name}_b find v(xcore.b) at={at:g}n",
            f".meas tran {name} param='({name}_a-{name}_b)*1000'"]


def level_measures(start):
    """A - B before each decision, threshold positions, one count's charge and
    the charge that the off share switches pass before their capacitor is
    shared."""
    decision = lambda t0, k: t0 + 3.5 * PERIOD + k * PERIOD - 0.15
    # ngspice reads the current of a device name that does not exist as zero,
    # so these names must follow the device types in the DAC. The array and
    # the replica are simulated from their extractions, whose devices are
    # renumbered, so one count's charge is read on the DAC. The 8u capacitor
    # is C_R/4, and while plate m follows R its plate p is held at VDD, whose
    # switch then passes the capacitor's own charge, four counts' worth, and
    # none of the plates' parasitics.
    sampling = "@m.xcore.xcdac.xsv0.msky130_fd_pr__pfet_01v8[id]"
    switch = "@m.xcore.xcdac.x{}{}.msky130_fd_pr__pfet_01v8[id]"
    out = ["",
           "* sampling and share switch currents",
           ".save " + sampling,
           ".save " + " ".join(switch.format(s, k) for k in range(1, 5)
                               for s in ("pa", "ma", "pb", "mb")),
           ".save v(xcore.xcdac.p3) v(xcore.xcdac.m3)",
           "",
           "* A - B before each decision, mV"]
    for label, t0 in start.items():
        for k in range(1, 6):
            out += difference(f"{label}_d{k}", decision(t0, k))
    t0 = start["n0"]
    for k in range(1, 5):
        at = decision(t0, k)
        out += difference(f"n0_early{k}", at - 3)
        out += difference(f"n0_after{k}", at + 4.5)
    out += ["",
            "* threshold positions in counts, between two operations on one path",
            ".meas tran first_threshold param='7+n7_d1/(n7_d1-n8_d1)'"]
    for k, ideal in zip(range(1, 5), (7.5, 11.5, 9.5, 8.5)):
        out.append(f".meas tran scale{k}_mv param='n8_d{k}-n9_d{k}'")
        out.append(f".meas tran threshold{k}_error param='8+n8_d{k}/(n8_d{k}-n9_d{k})-{ideal}'")
    for k, ideal in zip(range(1, 5), (7.5, 3.5, 1.5, 0.5)):
        out.append(f".meas tran low_threshold{k}_error param='n0_d{k}/(n0_d{k}-n1_d{k})-{ideal}'")
    out += ["* count 0 holds eight stored zeros under high inputs and the readback one,",
            "* so this is the charge of seven stored zeros as an apparent count at decision 4",
            ".meas tran zero_counts param='(n0_d4-zero_d4)/(n0_d4-n1_d4)'"]
    out += ["* decision 5 shares 16.5u against 15.5u at decision 4",
            ".meas tran n8_d5_counts param='-n8_d5/(scale4_mv*0.969)'",
            ".meas tran n9_d5_counts param='-n9_d5/(scale4_mv*0.969)'"]
    for count in (16, 8):
        t0 = start[f"n{count}"]
        evaluate, isolate = t0 + 2 * PERIOD, t0 + 3.5 * PERIOD
        out += ["",
                f"* charge of one count, a quarter of the 8u capacitor's, count {count}",
                f".meas tran n{count}_q_sampled integ {sampling}"
                f" from={evaluate:g}n to={isolate:g}n",
                f".meas tran n{count}_q_count_fc param='abs(n{count}_q_sampled)*1e15/4'",
                f".meas tran n{count}_r_min min v(xcore.r) from={evaluate:g}n to={isolate:g}n",
                f".meas tran n{count}_a_min min v(xcore.a) from={evaluate:g}n to={isolate:g}n",
                f".meas tran n{count}_r_iso find v(xcore.r) at={isolate:g}n",
                f".meas tran n{count}_a_iso find v(xcore.a) at={isolate:g}n"]
    for label in ("n8", "n0"):
        t0 = start[label]
        isolate = t0 + 3.5 * PERIOD + 0.5
        out += ["",
                f"* off share switches from isolation to their own share, {label}",
                f".meas tran {label}_p3_max max v(xcore.xcdac.p3) from={isolate:g}n to={t0 + 7 * PERIOD:g}n",
                f".meas tran {label}_p3_lift_mv param='({label}_p3_max-vdd)*1000'"]
        into_a, into_b = [], []
        for k in range(1, 5):
            shared = t0 + (4 + k) * PERIOD
            for s, side in (("pa", into_a), ("ma", into_a), ("pb", into_b), ("mb", into_b)):
                out.append(f".meas tran {label}_leak_{s}{k} integ {switch.format(s, k)}"
                           f" from={isolate:g}n to={shared:g}n")
                side.append(f"{label}_leak_{s}{k}")
        out += [f".meas tran {label}_leak_a_fc param='-({'+'.join(into_a)})*1e15'",
                f".meas tran {label}_leak_b_fc param='-({'+'.join(into_b)})*1e15'",
                f".meas tran {label}_leak_counts param='({label}_leak_a_fc-{label}_leak_b_fc)"
                f"/n8_q_count_fc'"]
    out += [f".meas tran a_max max v(xcore.a) from={start['n0'] + 4 * PERIOD:g}n to={start['n0'] + 9 * PERIOD:g}n",
            ".meas tran a_peak_mv param='(a_max-vdd)*1000'"]
    return out


if __name__ == "__main__":
    for mode, (_, name, _) in TITLES.items():
        (ROOT / "benches" / name).write_text(deck(mode))
