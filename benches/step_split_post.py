#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# step_split_post.py  -  Spread of the sixteen steps under one pulse
# ---------------------------------------------------------------------------
import re
import statistics
import sys

from column_post import MeasureError, report

ROWS = 16
STEP = re.compile(r"^\s*step(\d+)_mv\s*=\s*(\S+)")


def read_steps(text):
    """Each row's step in mV, by row."""
    steps = {}
    for line in text.splitlines():
        match = STEP.match(line)
        if not match:
            continue
        row, value = int(match.group(1)), match.group(2)
        if row >= ROWS or row in steps:
            raise MeasureError(f"unexpected step line: {line.strip()}")
        try:
            steps[row] = float(value)
        except ValueError:
            raise MeasureError(f"unparsed value in line: {line.strip()}") from None
    missing = [row for row in range(ROWS) if row not in steps]
    if missing:
        raise MeasureError(f"no step for row {', '.join(map(str, missing))}")
    return [steps[row] for row in range(ROWS)]


def spread(steps):
    """Sample sigma over mean of the steps, with the mean and the extremes."""
    # A row that did not discharge A was not written or not pulsed.
    flat = [row for row, step in enumerate(steps) if step <= 0]
    if flat:
        raise MeasureError(f"no step on row {', '.join(map(str, flat))}")
    mean = statistics.mean(steps)
    return {"shared_pulse_spread": statistics.stdev(steps) / mean,
            "step_mean_mv": mean,
            "step_min_mv": min(steps),
            "step_max_mv": max(steps)}


def main():
    return report("step_split_post", lambda text, vdd: spread(read_steps(text)))


if __name__ == "__main__":
    sys.exit(main())
