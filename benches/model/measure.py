# ---------------------------------------------------------------------------
# measure.py  -  Runs, figures and model parameters for the model benches
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from column_post import MeasureError, logic_level  # noqa: E402,F401

CAPACITORS = 6
STEPS = 5
ROWS = 16

# Decision k has capacitors 0 and 5 shared, then 1 to k - 1 as well.
SHARED = {1: (0, 5), 2: (0, 5, 1), 3: (0, 5, 1, 2), 4: (0, 5, 1, 2, 3), 5: (0, 5, 1, 2, 3, 4)}

NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                         r"unable to open|undefined parameter|no such vector|"
                         r"is not a valid .* line|too (few|many) parameters", re.I)
FAILED_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*failed|\bmeas\w*\s+\w+\s+(\w+).*failed", re.I)


# ===========================================================================
# Runs
# ===========================================================================

def environment():
    """The environment for ngspice, whose start-up file signoff names."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise MeasureError("SPICE_USERINIT_DIR is not set; run the bench through signoff")
    return dict(os.environ)


def fill(template, header, netlist):
    """A block deck with the run's header, netlist and project root put in."""
    text = Path(template).read_text()
    for key, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist),
                       ("$ROOT", ROOT)):
        text = text.replace(key, str(value))
    return text


def logic_include(folder):
    """A copy of the d_cosim wrapper whose logic image is linked into the run
    folder. ngspice lowers the case of a path in sim_args, so the image is
    reached by a short relative name."""
    image = ROOT / "build" / "rtl" / "fencol_sar.vvp"
    if not image.is_file():
        raise MeasureError(f"{image} is missing; run make rtl")
    link = Path(folder) / "fencol_sar.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    text = (ROOT / "benches" / "fencol_logic.inc").read_text()
    if "$ROOT/build/rtl/fencol_sar.vvp" not in text:
        raise MeasureError("benches/fencol_logic.inc no longer names $ROOT/build/rtl/fencol_sar.vvp")
    path = Path(folder) / "fencol_logic.inc"
    path.write_text(text.replace("$ROOT/build/rtl/fencol_sar.vvp", "./fencol_sar.vvp"))
    return path


def spice_errors(text):
    return [line.strip() for line in text.splitlines()
            if SPICE_ERROR.search(line) or FAILED_MEASURE.search(line)]


def run_spice(deck_text, folder, name):
    """Runs one deck in batch mode in `folder` and returns its log text. An
    exit code, an error line or a failed measure raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice ended with code {done.returncode} on {deck}")
    errors = spice_errors(text)
    if errors:
        raise MeasureError(f"{log}: {errors[0]}")
    return text


# ===========================================================================
# Figures
# ===========================================================================

def read_figures(text, names):
    """{name: value} for each name, from lines 'name = number ...'. A name
    that is missing, printed twice with different values or not a finite
    number raises."""
    found = {}
    wanted = set(names)
    for line in text.splitlines():
        match = NUMBER.match(line)
        if not match or match[1] not in wanted:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"unparsed value in line: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"no finite value in line: {line.strip()}")
        if match[1] in found and found[match[1]] != value:
            raise MeasureError(f"{match[1]} is printed twice with different values")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no figure for {', '.join(missing[:4])}")
    return found


# ===========================================================================
# Model parameters
# ===========================================================================

OFFSET_FIGURES = ("offset_v", "decision_time_s")
CAPACITANCE_FIGURES = ("open_a_ff", "open_ab_ff", "open_b_ff",
                       *(f"share{k}_{side}_ff" for k in range(CAPACITORS) for side in ("a", "ab", "b")))
REFERENCE_COUNTS = (16, 0, 1)
DROOP_DEPTH = 0.55   # V, the depth at which step_droop is stated


def reference_figures(counts=REFERENCE_COUNTS):
    return tuple(f"n{n}_{what}" for n in counts
                 for what in ("r_iso", "a", "b", "pulse", *(f"vref{k}" for k in range(CAPACITORS)),
                              *(f"lift{k}" for k in range(CAPACITORS))))


def droop_rate(step, full, rows=ROWS):
    """The rate k (per volt) at which a row's current falls with the
    bitline's drop, such that rows of one step each give `full`:
    (1 - (1 - k step)^rows) / k = full. Found by bisection; the left side
    falls as k rises."""
    if not 0 < step < full:
        raise MeasureError(f"the one-row step {step:g} V and full-scale drop {full:g} V do not fit")
    drop = lambda k: rows * step if k == 0 else (1 - (1 - k * step) ** rows) / k
    low, high = -5.0, 5.0
    if not drop(high) < full < drop(low):
        raise MeasureError(f"no droop rate within 5/V gives a full-scale drop of {full:g} V")
    for _ in range(100):
        middle = (low + high) / 2
        if drop(middle) > full:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def parameters(vdd, capacitance, offset, reference):
    """Model parameters in SI units from the figures of the block decks."""
    counts = sorted({int(name[1:].split("_")[0]) for name in reference})
    if not set(REFERENCE_COUNTS) <= set(counts):
        raise MeasureError("the reference figures lack counts 0, 1 or 16")
    mean = lambda what: sum(reference[f"n{n}_{what}"] for n in counts) / len(counts)

    # The step and its droop are read on A in the core itself, at counts 1
    # and 16, because the core's own pulse and its release of precharge on
    # the evaluation edge set the charge that a row removes.
    step = reference["n0_a"] - reference["n1_a"]
    rate = droop_rate(step, reference["n0_a"] - reference["n16_a"])
    femto = 1e-15
    result = {"vdd": vdd,
              "step": step,
              "step_droop": rate * DROOP_DEPTH,
              "droop_depth": DROOP_DEPTH,
              "r_swing": vdd - mean("r_iso"),
              "c_a": capacitance["open_a_ff"] * femto,
              "c_b": capacitance["open_b_ff"] * femto,
              "c_ab": capacitance["open_ab_ff"] * femto,
              "offset": offset["offset_v"],
              "pulse_time": mean("pulse"),
              "decision_time": offset["decision_time_s"]}
    for k in range(CAPACITORS):
        across = capacitance[f"share{k}_ab_ff"] - capacitance["open_ab_ff"]
        result[f"capacitor_{k}"] = across * femto
        result[f"plate_p_{k}"] = (capacitance[f"share{k}_a_ff"] - capacitance[f"share{k}_ab_ff"]
                                  - capacitance["open_a_ff"]) * femto
        result[f"plate_m_{k}"] = (capacitance[f"share{k}_b_ff"] - capacitance[f"share{k}_ab_ff"]
                                  - capacitance["open_b_ff"]) * femto
    for k in range(CAPACITORS):
        result[f"vref_{k}"] = mean(f"vref{k}")
        result[f"lift_{k}"] = mean(f"lift{k}")
    for name in ("step", "r_swing", "c_a", "c_b", "pulse_time",
                 *(f"capacitor_{k}" for k in range(CAPACITORS)), *(f"vref_{k}" for k in range(CAPACITORS))):
        if not result[name] > 0:
            raise MeasureError(f"the model parameter {name} is not positive: {result[name]:g}")
    return result


def write_parameters(path, values, caption):
    lines = ["# " + "=" * 76,
             f"# {Path(path).name}  -  {caption}",
             "# " + "=" * 76]
    width = max(map(len, values))
    lines += [f"{name:<{width}}  {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ===========================================================================
# Decision scale
# ===========================================================================

def decision_scale(step, c_a, capacitors, decision):
    """One count at the comparator before `decision` (1 to 5): the one-row
    step attenuated by C_A / (C_A + 2 sum C_k) of the capacitors shared."""
    if decision not in SHARED:
        raise MeasureError(f"no decision {decision}")
    shared = sum(capacitors[k] for k in SHARED[decision])
    return step * c_a / (c_a + 2 * shared)


# ===========================================================================
# Transistor and model levels
# ===========================================================================

MODEL_DECISION = re.compile(r"^decision (\d+) (\d+) a_minus_b (\S+) dec ([01])$")
MODEL_OPERATION = re.compile(r"^operation (\d+) code (\d+) err ([01])$")


def transistor_figures(counts=range(ROWS + 1)):
    names = []
    for n in counts:
        for k in range(1, STEPS + 1):
            names += [f"n{n}_d{k}_a", f"n{n}_d{k}_b", f"n{n}_d{k}_dec"]
        names += [f"n{n}_b{bit}" for bit in range(5)] + [f"n{n}_err"]
    return names


def read_transistor(text, vdd, counts=range(ROWS + 1)):
    """A - B before each decision, the decisions and the code of each count
    from the log of the transistor run."""
    figures = read_figures(text, transistor_figures(counts))
    levels, decisions, codes = {}, {}, {}
    for n in counts:
        levels[n] = {k: figures[f"n{n}_d{k}_a"] - figures[f"n{n}_d{k}_b"] for k in range(1, STEPS + 1)}
        decisions[n] = [logic_level(figures[f"n{n}_d{k}_dec"], vdd, f"count {n} decision {k}")
                        for k in range(1, STEPS + 1)]
        codes[n] = sum(logic_level(figures[f"n{n}_b{bit}"], vdd, f"count {n} code bit {bit}") << bit
                       for bit in range(5))
    return levels, decisions, codes


def read_model(text, counts=range(ROWS + 1)):
    """A - B before each decision and the code of each count from the model
    bench's output. A garbled, repeated or missing line raises."""
    levels, codes = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("decision"):
            match = MODEL_DECISION.match(line)
            if not match:
                raise MeasureError(f"garbled model line: {line}")
            n, k = int(match[1]), int(match[2])
            if k in levels.setdefault(n, {}):
                raise MeasureError(f"count {n} decision {k} is printed twice")
            levels[n][k] = float(match[3])
        elif line.startswith("operation"):
            match = MODEL_OPERATION.match(line)
            if not match:
                raise MeasureError(f"garbled model line: {line}")
            if int(match[1]) in codes:
                raise MeasureError(f"count {match[1]} is printed twice")
            codes[int(match[1])] = int(match[2])
    for n in counts:
        if n not in codes or sorted(levels.get(n, {})) != list(range(1, STEPS + 1)):
            raise MeasureError(f"the model printed no full record for count {n}")
    return levels, codes


def decisions_text(decisions):
    """Lines 'count d1 d2 d3 d4 d5' for the model bench."""
    return "".join(f"{n} {' '.join(map(str, bits))}\n" for n, bits in sorted(decisions.items()))


def largest_difference(transistor, model, scales):
    """(difference, count, decision) of the largest |model - transistor| in
    counts of each decision's own scale."""
    worst = None
    for n, levels in transistor.items():
        for k, level in levels.items():
            difference = (model[n][k] - level) / scales[k]
            if worst is None or abs(difference) > abs(worst[0]):
                worst = (difference, n, k)
    if worst is None:
        raise MeasureError("no levels to compare")
    return worst


def code_error(codes):
    """Largest |code - count| over the counts."""
    if not codes:
        raise MeasureError("no codes")
    return max(abs(code - n) for n, code in codes.items())
