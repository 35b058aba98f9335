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


# ---------------------------------------------------------------------------
# Rate by count
# ---------------------------------------------------------------------------

def offsets_with(misses):
    """Draws of seventeen codes, each (draw, count, offset) in misses
    reading off."""
    draws = max(number for number, _, _ in misses) + 2
    offsets = [[0] * 17 for _ in range(draws)]
    for number, count, offset in misses:
        offsets[number][count] = offset
    return offsets


def test_count_rates_known_answer():
    offsets = offsets_with([(0, 15, -1), (1, 15, -1), (2, 15, 1), (2, 3, 2), (3, 0, 1)])
    table = model_sweep.count_rates(offsets)
    assert len(table) == 17
    assert table[15] == (3, 2, 1)
    assert table[3] == (1, 0, 1)
    assert table[0] == (1, 0, 1)
    assert sum(off for off, _, _ in table) == 5


def test_count_rates_keep_low_and_high_apart():
    assert model_sweep.count_rates(offsets_with([(0, 14, -1), (1, 14, -1), (2, 14, 1)]))[14] == (3, 2, 1)
    assert model_sweep.count_rates(offsets_with([(0, 14, 1), (1, 14, 1), (2, 14, -1)]))[14] == (3, 1, 2)


@pytest.mark.parametrize("offsets", [[], [[0] * 16], [[0] * 17, [0] * 18]])
def test_count_rates_refuse_missing_or_garbled(offsets):
    with pytest.raises(MeasureError):
        model_sweep.count_rates(offsets)


# ---------------------------------------------------------------------------
# Bounds and the bank's budget
# ---------------------------------------------------------------------------

def test_rate_bounds_known_answer():
    # No miss in n draws: the upper bound is 1 - 0.05^(1/n).
    lower, upper = model_sweep.rate_bounds(0, 10000)
    assert lower == 0
    assert upper == pytest.approx(1 - 0.05 ** (1 / 10000), rel=1e-6)
    # One miss: half the 90% chi-square point of 4 degrees over n.
    assert model_sweep.rate_bounds(1, 10000)[1] == pytest.approx(9.4877 / 2 / 10000, rel=2e-3)
    lower, upper = model_sweep.rate_bounds(358, 10000)
    assert lower < 0.0358 < upper
    assert (lower, upper) == (pytest.approx(0.03279, rel=2e-3), pytest.approx(0.03901, rel=2e-3))


def test_rate_bounds_mirror():
    lower, upper = model_sweep.rate_bounds(30, 1000)
    mirror_lower, mirror_upper = model_sweep.rate_bounds(970, 1000)
    assert lower == pytest.approx(1 - mirror_upper, rel=1e-6)
    assert upper == pytest.approx(1 - mirror_lower, rel=1e-6)


@pytest.mark.parametrize("misses, draws", [(5, 0), (-1, 100), (101, 100)])
def test_rate_bounds_refuse_impossible_counts(misses, draws):
    with pytest.raises(MeasureError):
        model_sweep.rate_bounds(misses, draws)


def test_against_budget_known_answer():
    over, _, upper, verdict = model_sweep.against_budget(10, 10000)
    assert over == pytest.approx(10 / 10000 / 1.5e-4)
    assert verdict == "above"
    # 10,000 clean draws cannot show 1.5e-4, 30,000 can.
    assert model_sweep.against_budget(0, 10000)[3] == "not resolved"
    assert model_sweep.against_budget(0, 30000)[3] == "below"


def test_against_budget_both_sides():
    assert model_sweep.against_budget(3, 10000, budget=1e-5)[3] == "above"
    assert model_sweep.against_budget(3, 10000, budget=1e-2)[3] == "below"
    assert model_sweep.against_budget(3, 10000, budget=3e-4)[3] == "not resolved"


# ---------------------------------------------------------------------------
# Files, written as each corner ends
# ---------------------------------------------------------------------------

def test_write_corner(tmp_path):
    model_sweep.write_corner(tmp_path, offsets_with([(0, 15, -1), (1, 15, 1), (1, 2, -2)]))
    errors = (tmp_path / "errors.csv").read_text().splitlines()
    assert errors[0].startswith("draw,count_0,") and errors[0].endswith(",count_16")
    assert errors[2].split(",")[3] == "2" and errors[2].split(",")[16] == "1"
    by_count = {line.split(",")[0]: line.split(",")[1:] for line in (tmp_path / "by_count.csv").read_text().splitlines()}
    assert by_count["15"] == ["2", "1", "1", "0.666667"]
    assert by_count["2"] == ["1", "1", "0", "0.333333"]
    assert by_count["16"] == ["0", "0", "0", "0"]


SPREADS = (0.0205, 0.0150, 0.0140, 1.92e-3)
TIMES = {"model_corners": 300.0, "array_step": 600.0, "step_split": 900.0, "comparator_offset": 60.0, "draws": 500.0}


def fake_sweep(monkeypatch, outcomes):
    def sweep(corner, draws, folder, image):
        outcome = outcomes[corner]
        if isinstance(outcome, BaseException):
            raise outcome
        return SPREADS, model_sweep.rates([[abs(x) for x in row] for row in outcome]), outcome, dict(TIMES)
    monkeypatch.setattr(model_sweep, "sweep", sweep)
    monkeypatch.setattr(model_sweep.blocks, "compile_model", lambda folder: Path(folder) / "column_tb.vvp")


def run_main(monkeypatch, tmp_path, corners):
    monkeypatch.setattr(model_sweep, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["model_sweep.py", "--corners", corners, "--draws", "4", "--out", "sweep"])
    return model_sweep.main()


def test_main_tables_known_answer(monkeypatch, tmp_path):
    fake_sweep(monkeypatch, {"fs_hot": offsets_with([(0, 15, -1), (1, 15, -1), (1, 14, 1)]) + [[0] * 17],
                             "tt": [[0] * 17] * 4})
    assert run_main(monkeypatch, tmp_path, "fs_hot,tt") == 0
    text = (tmp_path / "sweep" / "model_sweep.md").read_text()
    assert "| fs_hot | 0.0205 | 0.0150 | 0.0140 | 1.920 | 20244 | 4.41e-02 | 0.00e+00 | 5.00e-01 |" in text
    assert "| fs_hot | 2 | 5.00e-01 | 3.33e+03 |" in text
    assert "| tt | 0 | 0.00e+00 | 0 | 0.00e+00 |" in text
    assert "| 15 | 5.00e-01 (2 low, 0 high) | 0.00e+00 (0 low, 0 high) |" in text
    assert "| 14 | 2.50e-01 (0 low, 1 high) | 0.00e+00 (0 low, 0 high) |" in text
    assert "| fs_hot | 300 | 600 | 900 | 60 | 500 |" in text
    assert (tmp_path / "sweep" / "tt" / "by_count.csv").is_file()


def test_failed_corner_is_named_and_the_rest_run(monkeypatch, tmp_path):
    fake_sweep(monkeypatch, {"fs_hot": MeasureError("values.csv holds 0 lines for shared_pulse_spread at fs_hot"),
                             "tt": [[0] * 17] * 4})
    assert run_main(monkeypatch, tmp_path, "fs_hot,tt") == 1
    text = (tmp_path / "sweep" / "model_sweep.md").read_text()
    assert "* fs_hot: values.csv holds 0 lines" in text
    assert "| tt | 0.0205 |" in text
    assert not (tmp_path / "sweep" / "fs_hot" / "errors.csv").exists()


def test_stopped_run_keeps_finished_corners(monkeypatch, tmp_path):
    fake_sweep(monkeypatch, {"ff_hot": [[0] * 17] * 4, "tt": KeyboardInterrupt()})
    with pytest.raises(KeyboardInterrupt):
        run_main(monkeypatch, tmp_path, "ff_hot,tt")
    assert "| ff_hot | 0.0205 |" in (tmp_path / "sweep" / "model_sweep.md").read_text()
    assert (tmp_path / "sweep" / "ff_hot" / "errors.csv").is_file()


@pytest.mark.parametrize("arguments", [["--corners", "tt,nokit"], ["--draws", "0"]])
def test_main_refuses_bad_arguments(monkeypatch, tmp_path, arguments):
    fake_sweep(monkeypatch, {})
    monkeypatch.setattr(model_sweep, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["model_sweep.py", *arguments, "--out", "sweep"])
    assert model_sweep.main() == 1
