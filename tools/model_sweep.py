#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_sweep.py  -  Model conversion over random mismatch draws
# ---------------------------------------------------------------------------
"""For each corner, takes the model's parameters from the model_corners bench,
the per-row step spread from array_step (30 samples, extracted array), the
spread of the sixteen steps under one pulse generator from step_split (10
samples, extracted array) and the comparator offset spread from
comparator_offset (30 samples, schematic), all at that corner, then converts
every count 0 to 16 in the model over fixed-seed random draws of row, replica
and offset mismatch.

Every row and the replica share one pulse generator, so a draw holds one
common term, of sigma sqrt(total^2 - own^2), added to all sixteen rows and to
the replica. Each row adds its own term of sigma own, and the replica the
mean of sixteen own terms. Here total is array_step_spread and own is
shared_pulse_spread.

Where the drawn spreads depart from the column's:

* The replica's own spread is taken equal to a row's. Its stacks are those
  of the drawn replica and its RWL_R stages are copies of the RWL stages, but
  neither was measured on its own, so the rates may read high or low.
* own is a mean of sample sigmas of sixteen, which reads about 2% below the
  sigma. That part of the rows' own spread is drawn as common and cancels,
  so the rates read slightly low.
* own also holds the fixed step differences between the rows of the
  extracted array, which total lacks because array_step pulses row 0 alone.
  The sweep draws them afresh for every draw and takes them from the common
  term, so the rates read slightly high.
* own and total come from different runs of 10 and 30 samples. When the
  common term is small, own can exceed total by chance, and the sweep stops.
* At 95% confidence the sigma behind a 30-sample figure can lie about 20%
  below or 34% above it, for the step and the offset alike, and the sigma
  behind own about 11% either way.
* The comparator offset is the schematic's sigma. The drawn comparator's
  systematic offset from unequal routing is not in it, so the rates read
  low.
* The capacitors' mismatch is left out, in the DAC and in the bitline loads,
  and so is the charge mismatch of the share switches. Each keeps the value
  of the model's parameters at the corner, so the rates read low.

Each corner's errors.csv, by_count.csv and the summary model_sweep.md are
written as soon as that corner ends, so a run stopped part-way keeps the
corners it finished. A corner that fails is named in the summary, the rest
still run, and the exit status is 1.

    python3 tools/model_sweep.py [--corners tt,ss_cold] [--draws 10000]
"""
import argparse
import csv
import io
import math
import random
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
import blocks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SEED = 20240
ROWS = 16
SPREAD_SAMPLES = 30
SPLIT_SAMPLES = 10
BANK_BUDGET = 1.5e-4
CONFIDENCE = 0.95


# ===========================================================================
# Spreads and rates
# ===========================================================================

def spread(values_csv, row, corner):
    """The statistic that signoff wrote for `row` at `corner` in a
    spec/values.csv."""
    found = [line for line in csv.DictReader(io.StringIO(values_csv))
             if line.get("row") == row and (line.get("where") or "").split(",")[0] == corner]
    if len(found) != 1:
        raise MeasureError(f"values.csv holds {len(found)} lines for {row} at {corner}")
    try:
        value = float(found[0]["value"])
    except (TypeError, ValueError):
        raise MeasureError(f"unparsed value for {row} at {corner}: {found[0]['value']}") from None
    if not value > 0:
        raise MeasureError(f"the spread of {row} at {corner} is not positive: {value}")
    return value


def common_spread(total, own):
    """Sigma of the pulse generator's share, common to every row and the
    replica."""
    if own > total:
        raise MeasureError(f"the own step spread {own:.4g} exceeds the total {total:.4g}, "
                           "so no common term is left")
    return math.sqrt(total * total - own * own)


def draw(generator, own, common, offset_sigma):
    """One mismatch draw: 16 row deviations and the replica's deviation, all
    with one common term, and a comparator offset in volts."""
    shared = generator.gauss(0.0, common)
    rows = [shared + generator.gauss(0.0, own) for _ in range(ROWS)]
    replica = shared + sum(generator.gauss(0.0, own) for _ in range(ROWS)) / ROWS
    lines = [f"row_deviation_{i} {value:.9g}" for i, value in enumerate(rows)]
    lines += [f"replica_deviation {replica:.9g}", f"offset_mismatch {generator.gauss(0.0, offset_sigma):.9g}"]
    return "\n".join(lines) + "\n"


def rates(errors):
    """From a list of per-draw lists of |code - count|: the share of codes
    off by one or more, of codes off by two or more, and of draws with any
    code off."""
    codes = [error for draw_errors in errors for error in draw_errors]
    if not codes:
        raise MeasureError("no codes")
    return (sum(error >= 1 for error in codes) / len(codes),
            sum(error >= 2 for error in codes) / len(codes),
            sum(max(draw_errors) >= 1 for draw_errors in errors) / len(errors))


def count_rates(offsets):
    """From a list of per-draw lists of code - count, one for each count 0
    to 16: for every count the draws that read it off, those that read it
    low and those that read it high."""
    if not offsets:
        raise MeasureError("no draws")
    table = []
    for n in range(ROWS + 1):
        low = high = 0
        for number, draw_offsets in enumerate(offsets):
            if len(draw_offsets) != ROWS + 1:
                raise MeasureError(f"draw {number} holds {len(draw_offsets)} codes, not {ROWS + 1}")
            low += draw_offsets[n] < 0
            high += draw_offsets[n] > 0
        table.append((low + high, low, high))
    return table


def binomial_tail(misses, draws, rate):
    """Probability of at most `misses` in `draws` at this rate."""
    if rate <= 0:
        return 1.0
    if rate >= 1:
        return 1.0 if misses >= draws else 0.0
    terms = [math.lgamma(draws + 1) - math.lgamma(k + 1) - math.lgamma(draws - k + 1)
             + k * math.log(rate) + (draws - k) * math.log1p(-rate) for k in range(misses + 1)]
    peak = max(terms)
    return min(1.0, math.exp(peak) * sum(math.exp(term - peak) for term in terms))


def rate_bounds(misses, draws, confidence=CONFIDENCE):
    """One-sided exact (Clopper-Pearson) lower and upper bounds on a rate
    seen as misses out of draws."""
    if draws < 1 or not 0 <= misses <= draws:
        raise MeasureError(f"{misses} misses in {draws} draws")
    alpha = 1 - confidence

    def solve(wanted):
        low, high = 0.0, 1.0
        for _ in range(200):
            middle = (low + high) / 2
            if wanted(middle):
                low = middle
            else:
                high = middle
        return low

    lower = 0.0 if misses == 0 else solve(lambda rate: binomial_tail(misses - 1, draws, rate) > 1 - alpha)
    upper = 1.0 if misses == draws else solve(lambda rate: binomial_tail(misses, draws, rate) > alpha)
    return lower, upper


def against_budget(misses, draws, budget=BANK_BUDGET):
    """Rate over the bank's budget a column, and whether the rate is below
    or above it at the stated confidence."""
    lower, upper = rate_bounds(misses, draws)
    if upper < budget:
        verdict = "below"
    elif lower > budget:
        verdict = "above"
    else:
        verdict = "not resolved"
    return misses / draws / budget, lower, upper, verdict


# ===========================================================================
# Runs
# ===========================================================================

def signoff_sim(config, bench, corner, out, samples=None):
    """Runs one bench and returns its wall time in seconds."""
    started = time.monotonic()
    command = ["signoff", "sim", "-j", "1", "--out", str(out), config, bench, "--corner", corner]
    if samples is not None:
        command += ["--samples", str(samples)]
    out.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(command)} failed; see {out.parent / (out.name + '.log')}")
    return time.monotonic() - started


def corner_inputs(corner, folder):
    """Model parameters, the total and own step spreads, the offset sigma and
    each bench's wall time at one corner."""
    times = {}
    times["model_corners"] = signoff_sim("signoff/fencol.toml", "model_corners", corner, folder / "parameters")
    found = list((folder / "parameters" / "spec" / "model_corners").glob("*/model_params.txt"))
    if len(found) != 1:
        raise MeasureError(f"model_corners left {len(found)} parameter files at {corner}")

    times["array_step"] = signoff_sim("signoff/fencol_array.toml", "array_step", corner, folder / "array",
                                      samples=SPREAD_SAMPLES)
    total = spread((folder / "array" / "spec" / "values.csv").read_text(), "array_step_spread", corner)
    times["step_split"] = signoff_sim("tools/stack_split.toml", "step_split", corner, folder / "split",
                                      samples=SPLIT_SAMPLES)
    own = spread((folder / "split" / "spec" / "values.csv").read_text(), "shared_pulse_spread", corner)

    times["comparator_offset"] = signoff_sim("signoff/fencol.toml", "comparator_offset", corner, folder / "offset",
                                             samples=SPREAD_SAMPLES)
    offset_sigma = spread((folder / "offset" / "spec" / "values.csv").read_text(),
                          "comparator_offset", corner) * 1e-3
    return found[0].read_text(), total, own, offset_sigma, times


def seed_of(corner):
    if corner not in CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    return SEED + CORNERS.index(corner)


def sweep(corner, draws, folder, image):
    base, total, own, offset_sigma, times = corner_inputs(corner, folder)
    common = common_spread(total, own)

    started = time.monotonic()
    # The seed follows the corner, so a corner run on its own draws the same.
    generator = random.Random(seed_of(corner))
    parameters = folder / "draw_params.txt"
    offsets = []
    for number in range(draws):
        parameters.write_text(base + draw(generator, own, common, offset_sigma))
        _, codes = measure.read_model(blocks.run_model(image, parameters))
        offsets.append([code - n for n, code in sorted(codes.items())])
    times["draws"] = time.monotonic() - started
    errors = [[abs(offset) for offset in draw_offsets] for draw_offsets in offsets]
    return (total, own, common, offset_sigma), rates(errors), offsets, times


# ===========================================================================
# Tables
# ===========================================================================

def write_corner(folder, offsets):
    with open(folder / "errors.csv", "w") as table:
        table.write("draw," + ",".join(f"count_{n}" for n in range(ROWS + 1)) + "\n")
        for number, draw_offsets in enumerate(offsets):
            table.write(f"{number}," + ",".join(str(abs(offset)) for offset in draw_offsets) + "\n")
    with open(folder / "by_count.csv", "w") as table:
        table.write("count,draws_off,draws_low,draws_high,rate\n")
        for n, (off, low, high) in enumerate(count_rates(offsets)):
            table.write(f"{n},{off},{low},{high},{off / len(offsets):.6g}\n")


def summary(commit, draws, done, failed):
    lines = [f"Model sweep at commit {commit}, {draws} draws a corner, 17 counts a draw.", ""]
    if failed:
        lines += ["These corners failed and hold no figures:", ""]
        lines += [f"* {corner}: {reason}" for corner, reason in failed.items()]
        lines += [""]
    if not done:
        return "\n".join(lines)

    lines += [f"The step spreads come from array_step ({SPREAD_SAMPLES} samples) and step_split "
             f"({SPLIT_SAMPLES} samples) on the extracted array, the offset from comparator_offset "
             f"({SPREAD_SAMPLES} samples) on the schematic, each at its corner. The rates are the model's.",
             "",
             "| Corner | Step sigma/mean | Own | Common | Offset sigma (mV) | Seed | Codes off by 1 or more "
             "| Codes off by 2 or more | Draws with a code off |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += [f"| {corner} | {total:.4f} | {own:.4f} | {common:.4f} | {offset * 1e3:.3f} | {seed_of(corner)} "
              f"| {one:.2e} | {two:.2e} | {any_off:.2e} |"
              for corner, ((total, own, common, offset), (one, two, any_off), _, _) in done.items()]

    percent = f"{CONFIDENCE:.0%}"
    lines += ["",
              f"The rate of draws with a code off is held against the bank's budget of {BANK_BUDGET:.1e} "
              f"a column below. The bounds are one-sided exact bounds at {percent} confidence, and a rate "
              "counts as below or above the budget only where its bound says so.",
              "",
              f"| Corner | Draws with a code off | Rate | Rate over budget | Lower bound | Upper bound "
              f"| Against {BANK_BUDGET:.1e} |",
              "|---|---|---|---|---|---|---|"]
    for corner, (_, _, offsets, _) in done.items():
        misses = sum(any(draw_offsets) for draw_offsets in offsets)
        over, lower, upper, verdict = against_budget(misses, len(offsets))
        lines.append(f"| {corner} | {misses} | {misses / len(offsets):.2e} | {over:.3g} | {lower:.2e} "
                     f"| {upper:.2e} | {verdict} |")

    lines += ["",
              "The rate of draws that read each count off is given below, with the draws that read it "
              "low and high in brackets.",
              "",
              "| Count | " + " | ".join(done) + " |",
              "|---" * (len(done) + 1) + "|"]
    tables = {corner: count_rates(offsets) for corner, (_, _, offsets, _) in done.items()}
    for n in range(ROWS + 1):
        cells = []
        for corner, (_, _, offsets, _) in done.items():
            off, low, high = tables[corner][n]
            cells.append(f"{off / len(offsets):.2e} ({low} low, {high} high)")
        lines.append(f"| {n} | " + " | ".join(cells) + " |")

    lines += ["",
              "The wall time of each part, in seconds, is given below.",
              "",
              "| Corner | model_corners | array_step | step_split | comparator_offset | Draws |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {corner} | " + " | ".join(f"{seconds:.0f}" for seconds in times.values()) + " |"
              for corner, (_, _, _, times) in done.items()]
    return "\n".join(lines) + "\n"


def report_corner(corner, spreads, corner_rates, offsets, times):
    (total, own, common, offset_sigma), (one, two, any_off) = spreads, corner_rates
    misses = sum(any(draw_offsets) for draw_offsets in offsets)
    over, _, upper, verdict = against_budget(misses, len(offsets))
    by_count = ", ".join(f"{n} {off}" for n, (off, _, _) in enumerate(count_rates(offsets)) if off)
    print(f"{corner}: step sigma/mean {total:.4f} (own {own:.4f}, common {common:.4f}), "
          f"offset sigma {offset_sigma * 1e3:.3f} mV, codes off by 1 or more {one:.2e}, "
          f"by 2 or more {two:.2e}, draws with a code off {any_off:.2e}, {over:.3g} times the bank's "
          f"{BANK_BUDGET:.1e} a column ({verdict}, upper bound {upper:.2e}); draws off by count: "
          f"{by_count or 'none'}; wall time "
          + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in times.items()), flush=True)


# ===========================================================================
# Command line
# ===========================================================================

def main():
    parser = argparse.ArgumentParser(description="Model conversion over mismatch draws")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--out", default="build/model_sweep")
    options = parser.parse_args()
    out = ROOT / options.out
    corners = options.corners.split(",")
    if unknown := [corner for corner in corners if corner not in CORNERS]:
        print(f"model_sweep: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 1
    if options.draws < 1:
        print("model_sweep: --draws must be 1 or more", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"

    done, failed = {}, {}
    try:
        out.mkdir(parents=True, exist_ok=True)
        image = blocks.compile_model(out)
    except (OSError, MeasureError) as problem:
        print(f"model_sweep: {problem}", file=sys.stderr)
        return 1
    for corner in corners:
        folder = out / corner
        try:
            folder.mkdir(exist_ok=True)
            spreads, corner_rates, offsets, times = sweep(corner, options.draws, folder, image)
            write_corner(folder, offsets)
            done[corner] = (spreads, corner_rates, offsets, times)
            report_corner(corner, spreads, corner_rates, offsets, times)
        except (OSError, ValueError, MeasureError) as problem:
            failed[corner] = str(problem)
            print(f"model_sweep: {corner}: {problem}", file=sys.stderr, flush=True)
        (out / "model_sweep.md").write_text(summary(commit, options.draws, done, failed))

    print(summary(commit, options.draws, done, failed), end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
