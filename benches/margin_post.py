#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# margin_post.py  -  read and write margins from their butterflies
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from snm import SnmError, extract, read_butterfly, write_margin  # noqa: E402

READ_CURVES  = {"wdata0": "read_wdata0.txt", "wdata1": "read_wdata1.txt"}
WRITE_CURVES = {"zero": "write_zero.txt", "one": "write_one.txt"}


def _supply():
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise SnmError("SIGNOFF_VDD is not set")
    try:
        return float(supply)
    except ValueError:
        raise SnmError(f"SIGNOFF_VDD '{supply}' is not a number")


def read_figures(folder, vdd):
    margins = {name: extract(read_butterfly(folder / file), vdd).snm
               for name, file in READ_CURVES.items()}
    figures = {"read_snm_mv": min(margins.values())}
    for name, margin in margins.items():
        figures[f"read_snm_{name}_mv"] = margin
    return figures


def write_figures(folder, vdd):
    # Writing a zero into q overwrites a one, and the other way round.
    margins = {name: write_margin(read_butterfly(folder / file), vdd,
                                  old_q_high=(name == "zero"))
               for name, file in WRITE_CURVES.items()}
    figures = {"write_margin_mv": min(margins.values())}
    for name, margin in margins.items():
        figures[f"write_margin_{name}_mv"] = margin
    return figures


MODES = {"read": read_figures, "write": write_figures}


def main(arguments):
    try:
        if len(arguments) != 1 or arguments[0] not in MODES:
            raise SnmError(f"usage: margin_post.py {'|'.join(MODES)}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SnmError("SIGNOFF_DIR is not set")
        figures = MODES[arguments[0]](Path(folder), _supply())
    except SnmError as error:
        print(f"margin_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
