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

SPLIT = """row,where,value,unit,netlist
shared_pulse_spread,"tt, mean of 10 samples",0.0081,,layout
"""


# ---------------------------------------------------------------------------
# Spreads from signoff's tables
# ---------------------------------------------------------------------------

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


# ---------------------------------------------------------------------------
# Common and own terms
# ---------------------------------------------------------------------------

def test_common_spread_known_answer():
    assert model_sweep.common_spread(0.05, 0.03) == pytest.approx(0.04, rel=1e-12)
    assert model_sweep.common_spread(0.03, 0.03) == 0


def test_own_above_total_fails():
    with pytest.raises(MeasureError, match="exceeds"):
        model_sweep.common_spread(0.03, 0.05)


def draws(own, common, offset_sigma, count, seed=1):
    generator = random.Random(seed)
    rows, replicas, offsets = [], [], []
    for _ in range(count):
        values = dict(line.split() for line in model_sweep.draw(generator, own, common, offset_sigma).splitlines())
        rows.append([float(values[f"row_deviation_{i}"]) for i in range(16)])
        replicas.append(float(values["replica_deviation"]))
        offsets.append(float(values["offset_mismatch"]))
    return rows, replicas, offsets


def sigma(data):
    return (sum(x * x for x in data) / len(data)) ** 0.5


def test_no_own_spread_moves_every_row_with_the_replica():
    rows, replicas, _ = draws(0.0, 0.04, 2e-3, 200)
    assert all(value == replica for row, replica in zip(rows, replicas) for value in row)
    assert sigma(replicas) == pytest.approx(0.04, rel=0.15)


def test_no_common_term_leaves_own_spreads():
    rows, replicas, offsets = draws(0.03, 0.0, 2e-3, 2000)
    assert sigma([value for row in rows for value in row]) == pytest.approx(0.03, rel=0.03)
    assert sigma(replicas) == pytest.approx(0.03 / 4, rel=0.06)
    assert sigma(offsets) == pytest.approx(2e-3, rel=0.06)


def test_common_term_is_shared():
    # Against the replica a row keeps its own spread and that of the
    # replica's mean of sixteen, while the common term cancels.
    rows, replicas, _ = draws(0.03, 0.04, 2e-3, 2000)
    assert sigma([value for row in rows for value in row]) == pytest.approx(0.05, rel=0.03)
    assert sigma(replicas) == pytest.approx((0.04 ** 2 + 0.03 ** 2 / 16) ** 0.5, rel=0.06)
    against = [value - replica for row, replica in zip(rows, replicas) for value in row]
    assert sigma(against) == pytest.approx(0.03 * (17 / 16) ** 0.5, rel=0.03)


def test_draw_repeats_with_its_seed():
    assert (model_sweep.draw(random.Random(7), 0.03, 0.04, 2e-3)
            == model_sweep.draw(random.Random(7), 0.03, 0.04, 2e-3))


# ---------------------------------------------------------------------------
# Inputs of a corner
# ---------------------------------------------------------------------------

def fake_runs(monkeypatch, split):
    made = {"model_corners": None,
            "array_step": VALUES,
            "step_split": split,
            "comparator_offset": VALUES}

    def signoff_sim(config, bench, corner, out, samples=None):
        if bench == "model_corners":
            (out / "spec" / "model_corners" / "tt").mkdir(parents=True)
            (out / "spec" / "model_corners" / "tt" / "model_params.txt").write_text("vdd 1.8\n")
        elif made[bench] is not None:
            (out / "spec").mkdir(parents=True)
            (out / "spec" / "values.csv").write_text(made[bench])
        return 1.0
    monkeypatch.setattr(model_sweep, "signoff_sim", signoff_sim)


def test_corner_inputs_known_answer(monkeypatch, tmp_path):
    fake_runs(monkeypatch, SPLIT)
    text, total, own, offset_sigma, times = model_sweep.corner_inputs("tt", tmp_path)
    assert text == "vdd 1.8\n"
    assert (total, own) == (pytest.approx(0.043), pytest.approx(0.0081))
    assert offset_sigma == pytest.approx(2.04e-3)
    assert set(times) == {"model_corners", "array_step", "step_split", "comparator_offset"}


@pytest.mark.parametrize("split", [
    "row,where,value,unit,netlist\n",
    SPLIT.replace("0.0081", "n/a"),
    SPLIT.replace("0.0081", "0"),
    SPLIT.replace('"tt,', '"ss_cold,'),
    SPLIT + 'shared_pulse_spread,"tt, mean of 10 samples",0.0090,,layout\n'])
def test_missing_or_garbled_split_line_fails(monkeypatch, tmp_path, split):
    fake_runs(monkeypatch, split)
    with pytest.raises(MeasureError):
        model_sweep.corner_inputs("tt", tmp_path)


def test_missing_split_table_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, None)
    with pytest.raises(OSError):
        model_sweep.corner_inputs("tt", tmp_path)


# ---------------------------------------------------------------------------
# Rates
# ---------------------------------------------------------------------------

def test_rates_known_answer():
    errors = [[0] * 17, [0] * 16 + [1], [2] + [0] * 15 + [1], [0] * 17]
    one, two, any_off = model_sweep.rates(errors)
    assert one == pytest.approx(3 / 68)
    assert two == pytest.approx(1 / 68)
    assert any_off == pytest.approx(2 / 4)


def test_rates_refuse_empty():
    with pytest.raises(MeasureError):
        model_sweep.rates([])


def test_seed_follows_the_corner():
    assert model_sweep.seed_of("tt") == model_sweep.SEED
    assert model_sweep.seed_of("fs_hot") == model_sweep.SEED + 4
    assert model_sweep.seed_of("ss_cold") != model_sweep.seed_of("ff_hot")
    with pytest.raises(MeasureError):
        model_sweep.seed_of("typical")
