#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# agreement.py  -  Column model against the transistor core
# ---------------------------------------------------------------------------
"""Compares the real-number model with the transistor core at one corner.

The model's parameters come from the block decks (capacitance, offset and
reference). The transistor core, with the SAR logic in d_cosim and
the array from its extraction, writes ones into every row and converts every
count from 0 to 16. The model then converts the same counts while the logic
takes the transistor's decisions, so both share the same capacitors.

The figure is A minus B just before each decision divided by that decision's
own scale, the one-row step times C_A / (C_A + 2 sum C_k) of the capacitors
already shared, and max_diff_counts is the largest difference between model
and transistor over all counts and decisions. A minus B in plain steps would
not do, because sharing shrinks one count to 0.65 of a step at the first
decision and 0.49 at the last, so a model one count off could still pass.
"""
import sys

import blocks
import core
import measure
from measure import MeasureError


def main():
    try:
        folder, header, netlist, vdd = blocks.signoff_run()
        figures, values, parameters = blocks.model_parameters(folder, header, netlist, vdd)

        # transistor core
        logic = measure.logic_include(folder)
        counts = tuple(range(measure.ROWS + 1))
        deck = core.deck("FENCOL model agreement, every count on the transistor core",
                         counts, core.decision_measures, header, netlist, logic)
        text = measure.run_spice(deck, folder, "transistor")
        levels, decisions, codes = measure.read_transistor(text, vdd, counts)

        # model, following the transistor's decisions and then on its own
        image = blocks.compile_model(folder)
        forced = folder / "decisions.txt"
        forced.write_text(measure.decisions_text(decisions))
        model_levels, _ = measure.read_model(
            blocks.run_model(image, parameters, forced, folder / "model_forced.log"), counts)
        _, model_codes = measure.read_model(
            blocks.run_model(image, parameters, None, folder / "model_free.log"), counts)

        capacitors = [values[f"capacitor_{k}"] for k in range(measure.CAPACITORS)]
        scales = {k: measure.decision_scale(values["step"], values["c_a"], capacitors, k)
                  for k in range(1, measure.STEPS + 1)}
        difference, count, decision = measure.largest_difference(levels, model_levels, scales)
    except (OSError, ValueError, MeasureError) as problem:
        print(f"model_agreement: {problem}", file=sys.stderr)
        return 1

    print(f"max_diff_counts = {abs(difference):.4f}")
    print(f"worst_count = {count}")
    print(f"worst_decision = {decision}")
    print(f"worst_signed_diff_counts = {difference:.4f}")
    print(f"transistor_error_counts = {measure.code_error(codes)}")
    print(f"model_error_counts = {measure.code_error(model_codes)}")
    print(f"step_mv = {values['step'] * 1e3:.3f}")
    print(f"r_swing_mv = {values['r_swing'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
