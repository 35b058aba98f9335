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
    errors = []
    for number in range(draws):
        parameters.write_text(base + draw(generator, own, common, offset_sigma))
        _, codes = measure.read_model(blocks.run_model(image, parameters))
        errors.append([abs(code - n) for n, code in sorted(codes.items())])
    times["draws"] = time.monotonic() - started
    return (total, own, common, offset_sigma), rates(errors), errors, times


def main():
    parser = argparse.ArgumentParser(description="Model conversion over mismatch draws")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--out", default="build/model_sweep")
    options = parser.parse_args()
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"

    rows = []
    try:
        image = blocks.compile_model(out)
        for corner in options.corners.split(","):
            if corner not in CORNERS:
                raise MeasureError(f"unknown corner {corner}")
            folder = out / corner
            folder.mkdir(exist_ok=True)
            (total, own, common, offset_sigma), (one, two, any_off), errors, times = sweep(
                corner, options.draws, folder, image)
            with open(folder / "errors.csv", "w") as table:
                table.write("draw," + ",".join(f"count_{n}" for n in range(ROWS + 1)) + "\n")
                for number, draw_errors in enumerate(errors):
                    table.write(f"{number}," + ",".join(map(str, draw_errors)) + "\n")
            rows.append((corner, total, own, common, offset_sigma * 1e3, seed_of(corner), one, two, any_off, times))
            print(f"{corner}: step sigma/mean {total:.4f} (own {own:.4f}, common {common:.4f}), "
                  f"offset sigma {offset_sigma * 1e3:.3f} mV, codes off by 1 or more {one:.2e}, "
                  f"by 2 or more {two:.2e}, draws with a code off {any_off:.2e}; wall time "
                  + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in times.items()), flush=True)
    except (OSError, ValueError, MeasureError) as problem:
        print(f"model_sweep: {problem}", file=sys.stderr)
        return 1

    lines = [f"Model sweep at commit {commit}, {options.draws} draws a corner, 17 counts a draw.",
             "",
             f"The step spreads come from array_step ({SPREAD_SAMPLES} samples) and step_split "
             f"({SPLIT_SAMPLES} samples) on the extracted array, the offset from comparator_offset "
             f"({SPREAD_SAMPLES} samples) on the schematic, each at its corner. The rates are the model's.",
             "",
             "| Corner | Step sigma/mean | Own | Common | Offset sigma (mV) | Seed | Codes off by 1 or more "
             "| Codes off by 2 or more | Draws with a code off |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += [f"| {corner} | {total:.4f} | {own:.4f} | {common:.4f} | {offset:.3f} | {seed} "
              f"| {one:.2e} | {two:.2e} | {any_off:.2e} |"
              for corner, total, own, common, offset, seed, one, two, any_off, _ in rows]
    lines += ["",
              "The wall time of each part, in seconds, is given below.",
              "",
              "| Corner | model_corners | array_step | step_split | comparator_offset | Draws |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {row[0]} | " + " | ".join(f"{seconds:.0f}" for seconds in row[-1].values()) + " |"
              for row in rows]
    (out / "model_sweep.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
