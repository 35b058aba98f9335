#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# column_post.py  -  Codes, readback, time and energy of the column bench
# ---------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(op(\d+)_(\w+))\s*=\s*(\S+)")
FIELDS = ("expect", "kind", "b0", "b1", "b2", "b3", "b4", "err", "done", "start", "charge")
KIND_READBACK = 1


class MeasureError(Exception):
    pass


def read_operations(text):
    """Operation records from the measure lines of an ngspice log."""
    operations = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        _, index, field, value = match.groups()
        if field not in FIELDS:
            raise MeasureError(f"unknown field in line: {line.strip()}")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"unparsed value in line: {line.strip()}") from None
        operations.setdefault(int(index), {})[field] = number
    if not operations:
        raise MeasureError("no operation measures in the log")
    if sorted(operations) != list(range(len(operations))):
        raise MeasureError("operation numbers are not contiguous")
    for index, record in operations.items():
        missing = [f for f in FIELDS if f not in record]
        if missing:
            raise MeasureError(f"operation {index} lacks {', '.join(missing)}")
    return [operations[k] for k in range(len(operations))]


def logic_level(volts, vdd, what):
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise MeasureError(f"{what} sits at {volts:.3f} V, neither 0 nor 1")


def figures(operations, vdd):
    """Worst error, readback errors, longest operation and costliest energy."""
    worst_error = 0
    readback_errors = 0
    error_flags = 0
    longest = 0.0
    costliest = 0.0
    for index, record in enumerate(operations):
        code = sum(logic_level(record[f"b{bit}"], vdd, f"operation {index} bit {bit}") << bit
                   for bit in range(5))
        error = abs(code - int(round(record["expect"])))
        worst_error = max(worst_error, error)
        if int(round(record["kind"])) == KIND_READBACK and error:
            readback_errors += 1
        error_flags += logic_level(record["err"], vdd, f"operation {index} err")

        duration = record["done"] - record["start"]
        if duration <= 0:
            raise MeasureError(f"operation {index} is done before it starts")
        longest = max(longest, duration)

        # The supply delivers charge, so its current integral is negative.
        energy = -record["charge"] * vdd
        if energy <= 0:
            raise MeasureError(f"operation {index} takes no energy from the supply")
        costliest = max(costliest, energy)
    return {"max_error_counts": worst_error,
            "readback_errors": readback_errors,
            "error_flags": error_flags,
            "operation_ns": longest * 1e9,
            "energy_pj": costliest * 1e12}


def report(tool, measure):
    """Runs measure(log text, vdd) on the run's log and prints its figures."""
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print(f"{tool}: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        result = measure((Path(folder) / "run.log").read_text(), float(vdd))
    except (OSError, ValueError, MeasureError) as problem:
        print(f"{tool}: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return report("column_post", lambda text, vdd: figures(read_operations(text), vdd))


if __name__ == "__main__":
    sys.exit(main())
