#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# snm_post.py  -  hold SNM figures from the butterfly
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from snm import SnmError, extract, read_butterfly  # noqa: E402

CURVES = "butterfly.txt"


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        supply = os.environ.get("SIGNOFF_VDD")
        if not folder:
            raise SnmError("SIGNOFF_DIR is not set")
        if not supply:
            raise SnmError("SIGNOFF_VDD is not set")
        try:
            vdd = float(supply)
        except ValueError:
            raise SnmError(f"SIGNOFF_VDD '{supply}' is not a number")

        margin = extract(read_butterfly(Path(folder) / CURVES), vdd)
    except SnmError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {margin.snm * 1e3:.2f}")
    print(f"snm_lobe1_mv = {margin.lobe1 * 1e3:.2f}")
    print(f"snm_lobe2_mv = {margin.lobe2 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
