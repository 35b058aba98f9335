#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corners.py  -  Column model conversion at one corner
# ---------------------------------------------------------------------------
"""Runs the model's block decks at the corner that signoff names, converts
every count from 0 to 16 with the model and prints the largest code error.
No transistor core is run here."""
import sys

import blocks
import measure
from measure import MeasureError


def main():
    try:
        folder, header, netlist, vdd = blocks.signoff_run()
        _, values, parameters = blocks.model_parameters(folder, header, netlist, vdd)
        image = blocks.compile_model(folder)
        _, codes = measure.read_model(blocks.run_model(image, parameters, None, folder / "model.log"))
    except (OSError, ValueError, MeasureError) as problem:
        print(f"model_corners: {problem}", file=sys.stderr)
        return 1

    print(f"max_error_counts = {measure.code_error(codes)}")
    print(f"step_mv = {values['step'] * 1e3:.3f}")
    print(f"r_swing_mv = {values['r_swing'] * 1e3:.2f}")
    print(f"offset_mv = {values['offset'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
