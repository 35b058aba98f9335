#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch_post.py  -  Codes and last-decision levels of one sample
# ---------------------------------------------------------------------------
import re
import sys

from column_post import MeasureError, figures, logic_level, read_operations, report

LEVEL = re.compile(r"^\s*last_ab_(\d+)\s*=\s*(\S+)")
COUNTS = (8, 15, 16)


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
    missing = [count for count in COUNTS if count not in levels]
    if missing:
        raise MeasureError(f"no last-decision level at count {', '.join(map(str, missing))}")
    return levels


def same_last_path(operations, vdd):
    """Counts 15 and 16 share their first four decisions when both codes are
    15 or 16; only then is their level difference one count."""
    codes = {}
    for index, record in enumerate(operations):
        expect = int(round(record["expect"]))
        if expect in (15, 16):
            codes[expect] = sum(logic_level(record[f"b{bit}"], vdd, f"operation {index} bit {bit}")
                                << bit for bit in range(5))
    if sorted(codes) != [15, 16]:
        raise MeasureError("no operation at count 15 or 16")
    return all(code in (15, 16) for code in codes.values())


def margins(levels):
    """Distance of each count from the fifth threshold, in counts.

    Counts 15 and 16 take the same path to the fifth decision, whose threshold
    is 15.5, so their levels differ by exactly one count at that decision's own
    scale. An ideal column gives +0.5 at counts 8 and 16.
    """
    scale = levels[16] - levels[15]
    if scale <= 0:
        raise MeasureError(f"count 16 sits {scale * 1e3:.3f} mV from count 15, not above it")
    return {"last_scale_mv": scale * 1e3,
            "margin8_counts": levels[8] / scale,
            "margin16_counts": levels[16] / scale}


def measure(text, vdd):
    operations = read_operations(text)
    result = figures(operations, vdd)
    levels = read_levels(text)
    if same_last_path(operations, vdd):
        result.update(margins(levels))
    else:
        print("mismatch_post: counts 15 and 16 part before the fifth decision,"
              " so no margin is printed", file=sys.stderr)
    return result


def main():
    return report("mismatch_post", measure)


if __name__ == "__main__":
    sys.exit(main())
