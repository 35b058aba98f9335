# ---------------------------------------------------------------------------
# test_model_sweep.py  -  Spreads, draws and rates of the model sweep
# ---------------------------------------------------------------------------
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

VALUES = """row,where,value,unit,netlist
array_step_spread,"tt, sigma/mean of 30 samples",0.043,,layout
array_step_spread,"ss_cold, sigma/mean of 30 samples",0.060,,layout
comparator_offset,"tt, sigma of 30 samples",2.04,mV,schematic
"""


def test_spread_known_answer():
    assert model_sweep.spread(VALUES, "array_step_spread", "ss_cold") == pytest.approx(0.060)
    assert model_sweep.spread(VALUES, "array_step_spread", "tt") == pytest.approx(0.043)
    assert model_sweep.spread(VALUES, "comparator_offset", "tt") == pytest.approx(2.04)


@pytest.mark.parametrize("text, corner", [
    (VALUES, "ff_hot"),
    (VALUES.replace("0.060", "x"), "ss_cold"),
    (VALUES.replace("0.060", "-0.060"), "ss_cold"),
    (VALUES + 'array_step_spread,"tt, sigma/mean of 30 samples",0.05,,layout\n', "tt"),
    ("", "tt")])
def test_spread_refuses_missing_or_garbled(text, corner):
    with pytest.raises(MeasureError):
        model_sweep.spread(text, "array_step_spread", corner)


def test_draw_spreads():
    generator = random.Random(1)
    rows, replicas, offsets = [], [], []
    for _ in range(2000):
        values = dict(line.split() for line in model_sweep.draw(generator, 0.05, 2e-3).splitlines())
        rows += [float(values[f"row_deviation_{i}"]) for i in range(16)]
        replicas.append(float(values["replica_deviation"]))
        offsets.append(float(values["offset_mismatch"]))
    sigma = lambda data: (sum(x * x for x in data) / len(data)) ** 0.5
    assert sigma(rows) == pytest.approx(0.05, rel=0.03)
    assert sigma(replicas) == pytest.approx(0.05 / 4, rel=0.06)
    assert sigma(offsets) == pytest.approx(2e-3, rel=0.06)


def test_draw_repeats_with_its_seed():
    assert model_sweep.draw(random.Random(7), 0.05, 2e-3) == model_sweep.draw(random.Random(7), 0.05, 2e-3)


def test_rates_known_answer():
    errors = [[0] * 17, [0] * 16 + [1], [2] + [0] * 15 + [1], [0] * 17]
    one, two, any_off = model_sweep.rates(errors)
    assert one == pytest.approx(3 / 68)
    assert two == pytest.approx(1 / 68)
    assert any_off == pytest.approx(2 / 4)


def test_rates_refuse_empty():
    with pytest.raises(MeasureError):
        model_sweep.rates([])
