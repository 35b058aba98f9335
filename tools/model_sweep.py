#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_sweep.py  -  Model conversion over random mismatch draws
# ---------------------------------------------------------------------------
"""For each corner, takes the model's parameters from the model_corners bench,
the per-row step spread from array_step (30 samples, extracted array) and
the comparator offset spread from comparator_offset (30 samples, schematic),
all at that corner, then converts every count 0 to 16 in the model over
fixed-seed random draws of row, replica and offset mismatch.

    python3 tools/model_sweep.py [--corners tt,ss_cold] [--draws 10000]
"""
import argparse
import csv
import io
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
import blocks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SEED = 20240
ROWS = 16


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


def draw(generator, step_spread, offset_sigma):
    """One mismatch draw: 16 row deviations, the replica's deviation as the
    mean of 16 of its own stacks, and a comparator offset in volts."""
    rows = [generator.gauss(0.0, step_spread) for _ in range(ROWS)]
    replica = sum(generator.gauss(0.0, step_spread) for _ in range(ROWS)) / ROWS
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
    command = ["signoff", "sim", "-j", "1", "--out", str(out), config, bench, "--corner", corner]
    if samples is not None:
        command += ["--samples", str(samples)]
    out.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(command)} failed; see {out.parent / (out.name + '.log')}")


def corner_inputs(corner, folder):
    """Model parameters and the two spreads at one corner."""
    signoff_sim("signoff/fencol.toml", "model_corners", corner, folder / "parameters")
    found = list((folder / "parameters" / "spec" / "model_corners").glob("*/model_params.txt"))
    if len(found) != 1:
        raise MeasureError(f"model_corners left {len(found)} parameter files at {corner}")
    signoff_sim("signoff/fencol_array.toml", "array_step", corner, folder / "array", samples=30)
    step_spread = spread((folder / "array" / "spec" / "values.csv").read_text(),
                         "array_step_spread", corner)
    signoff_sim("signoff/fencol.toml", "comparator_offset", corner, folder / "offset", samples=30)
    offset_sigma = spread((folder / "offset" / "spec" / "values.csv").read_text(),
                          "comparator_offset", corner) * 1e-3
    return found[0].read_text(), step_spread, offset_sigma


def sweep(corner, index, draws, folder, image):
    base, step_spread, offset_sigma = corner_inputs(corner, folder)
    generator = random.Random(SEED + index)
    parameters = folder / "draw_params.txt"
    errors = []
    for number in range(draws):
        parameters.write_text(base + draw(generator, step_spread, offset_sigma))
        _, codes = measure.read_model(blocks.run_model(image, parameters))
        errors.append([abs(code - n) for n, code in sorted(codes.items())])
    return step_spread, offset_sigma, rates(errors), errors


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
        for index, corner in enumerate(options.corners.split(",")):
            if corner not in CORNERS:
                raise MeasureError(f"unknown corner {corner}")
            folder = out / corner
            folder.mkdir(exist_ok=True)
            step_spread, offset_sigma, (one, two, any_off), errors = sweep(
                corner, index, options.draws, folder, image)
            with open(folder / "errors.csv", "w") as table:
                table.write("draw," + ",".join(f"count_{n}" for n in range(ROWS + 1)) + "\n")
                for number, draw_errors in enumerate(errors):
                    table.write(f"{number}," + ",".join(map(str, draw_errors)) + "\n")
            rows.append((corner, step_spread, offset_sigma * 1e3, SEED + index, one, two, any_off))
            print(f"{corner}: step sigma/mean {step_spread:.4f}, offset sigma {offset_sigma * 1e3:.3f} mV, "
                  f"codes off by 1 or more {one:.2e}, by 2 or more {two:.2e}", flush=True)
    except (OSError, ValueError, MeasureError) as problem:
        print(f"model_sweep: {problem}", file=sys.stderr)
        return 1

    lines = [f"Model sweep at commit {commit}, {options.draws} draws a corner, 17 counts a draw.",
             "",
             "| Corner | Step sigma/mean | Offset sigma (mV) | Seed | Codes off by 1 or more "
             "| Codes off by 2 or more | Draws with a code off |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {corner} | {step:.4f} | {offset:.3f} | {seed} | {one:.2e} | {two:.2e} | {any_off:.2e} |"
              for corner, step, offset, seed, one, two, any_off in rows]
    (out / "model_sweep.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
