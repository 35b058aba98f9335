#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch_post.py  -  Codes and fifth-decision margins of one sample
# ---------------------------------------------------------------------------
import math
import re
import sys

from column_post import MeasureError, figures, logic_level, read_operations, report

LEVEL = re.compile(r"^\s*last_ab_(\d+)\s*=\s*(\S+)")
COUNTS = (0, 7, 8, 15, 16)


def fifth_threshold(code):
    """Threshold of the fifth decision that a code was read against.

    The fifth thresholds sit at -0.5, 1.5, ... 15.5. An even code is read
    above its threshold and an odd one below it. Code 0 is the clamped reading
    of -0.5 on either side.
    """
    return code - 0.5 if code % 2 == 0 else code + 0.5


def read_levels(text):
    """B minus A before the fifth decision, in volts, by count."""
    levels = {}
    for line in text.splitlines():
        match = LEVEL.match(line)
        if not match:
            continue
        count, value = int(match.group(1)), match.group(2)
        try:
            levels[count] = float(value)
        except ValueError:
            raise MeasureError(f"unparsed value in line: {line.strip()}") from None
        if math.isnan(levels[count]):
            raise MeasureError(f"no number in line: {line.strip()}")
    missing = [count for count in COUNTS if count not in levels]
    if missing:
        raise MeasureError(f"no fifth-decision level at count {', '.join(map(str, missing))}")
    return levels


def read_codes(operations, vdd):
    """Code read at each converted count."""
    codes = {}
    for index, record in enumerate(operations):
        codes[int(round(record["expect"]))] = sum(
            logic_level(record[f"b{bit}"], vdd, f"operation {index} bit {bit}") << bit
            for bit in range(5))
    missing = [count for count in COUNTS if count not in codes]
    if missing:
        raise MeasureError(f"no operation at count {', '.join(map(str, missing))}")
    return codes


def margins(levels, codes):
    """Distance of each count from its fifth threshold, in counts, on the side
    that gives the right code, and the smallest of them.

    Counts 15 and 16 meet the fifth decision on the same path against 15.5
    when both read 15 or 16, so their levels differ by one count at that
    decision's own scale. Every path shares the same capacitance at the fifth
    decision, so that scale serves every count. A count read against another
    threshold than its own gets no margin.
    """
    if fifth_threshold(codes[15]) != 15.5 or fifth_threshold(codes[16]) != 15.5:
        raise MeasureError(f"counts 15 and 16 read {codes[15]} and {codes[16]},"
                           " so they part before the fifth decision")
    scale = levels[16] - levels[15]
    if scale <= 0:
        raise MeasureError(f"count 16 sits {scale * 1e3:.3f} mV from count 15, not above it")

    result = {"last_scale_mv": scale * 1e3}
    smallest = None
    for count in COUNTS:
        if fifth_threshold(codes[count]) != fifth_threshold(count):
            print(f"mismatch_post: count {count} read {codes[count]} against the threshold"
                  f" {fifth_threshold(codes[count]):g}, so it has no margin", file=sys.stderr)
            continue
        side = 1 if count % 2 == 0 else -1
        margin = side * levels[count] / scale
        result[f"margin{count}_counts"] = margin
        if smallest is None or margin < result[f"margin{smallest}_counts"]:
            smallest = count
    result["smallest_margin_counts"] = result[f"margin{smallest}_counts"]
    result["smallest_margin_at"] = smallest
    return result


def measure(text, vdd):
    operations = read_operations(text)
    result = figures(operations, vdd)
    levels = read_levels(text)
    codes = read_codes(operations, vdd)
    if fifth_threshold(codes[15]) != 15.5 or fifth_threshold(codes[16]) != 15.5:
        print(f"mismatch_post: counts 15 and 16 read {codes[15]} and {codes[16]}, so they part"
              " before the fifth decision and no margin is printed", file=sys.stderr)
        return result
    result.update(margins(levels, codes))
    return result


def main():
    return report("mismatch_post", measure)


if __name__ == "__main__":
    sys.exit(main())
