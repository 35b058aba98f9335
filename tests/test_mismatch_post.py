# ---------------------------------------------------------------------------
# test_mismatch_post.py  -  Known answers for the fifth-decision margins
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import mismatch_post  # noqa: E402
from test_column_post import operation_lines  # noqa: E402

VDD = 1.8
COUNTS = (8, 0, 7, 15, 16)
EXACT = {count: count for count in COUNTS}

# 17 mV a count at the fifth decision, every count half a count from its threshold
CENTRED = {0: 8.5e-3, 7: -8.5e-3, 8: 8.5e-3, 15: -8.5e-3, 16: 8.5e-3}


def log_lines(levels, codes=EXACT):
    lines = []
    for index, count in enumerate(COUNTS):
        lines += operation_lines(index, codes[count], count)
    lines += [f"last_ab_{count} = {value}" for count, value in levels.items()]
    return lines


def run_post(tmp_path, lines):
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_centred_column(tmp_path):
    result = run_post(tmp_path, log_lines(CENTRED))
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["last_scale_mv"] == pytest.approx(17.0, rel=1e-6)
    for count in (0, 7, 8, 15, 16):
        assert values[f"margin{count}_counts"] == pytest.approx(0.5, rel=1e-6)
    assert values["smallest_margin_counts"] == pytest.approx(0.5, rel=1e-6)
    assert values["max_error_counts"] == 0


def test_top_threshold_off_centre(tmp_path):
    # 15.5 sits at 15.9 counts, 10 mV a count
    levels = {0: 6e-3, 7: -3e-3, 8: 4e-3, 15: -9e-3, 16: 1e-3}
    result = run_post(tmp_path, log_lines(levels))
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["last_scale_mv"] == pytest.approx(10.0)
    assert values["margin0_counts"] == pytest.approx(0.6)
    assert values["margin7_counts"] == pytest.approx(0.3)
    assert values["margin8_counts"] == pytest.approx(0.4)
    assert values["margin15_counts"] == pytest.approx(0.9)
    assert values["margin16_counts"] == pytest.approx(0.1)
    assert values["smallest_margin_counts"] == pytest.approx(0.1)
    assert values["smallest_margin_at"] == 16


@pytest.mark.parametrize("low,high", [(0, 7), (7, 0), (7, 8), (8, 7), (0, 16), (16, 0)])
def test_smallest_in_either_order(low, high):
    margin = dict.fromkeys((0, 7, 8, 15, 16), 0.5)
    margin[low], margin[high] = 0.2, 0.3
    if 16 in (low, high):
        margin[15] = 1 - margin[16]
    levels = {count: (1 if count % 2 == 0 else -1) * value * 0.01
              for count, value in margin.items()}
    result = mismatch_post.margins(levels, EXACT)
    assert result["smallest_margin_at"] == low
    assert result["smallest_margin_counts"] == pytest.approx(0.2)
    assert result[f"margin{high}_counts"] == pytest.approx(0.3)


def test_count_read_one_low_on_its_own_threshold(tmp_path):
    # count 16 read as 15: 0.1 count on the wrong side of 15.5
    levels = {**CENTRED, 15: -11e-3, 16: -1e-3}
    result = run_post(tmp_path, log_lines(levels, {**EXACT, 16: 15}))
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["max_error_counts"] == 1
    assert values["margin16_counts"] == pytest.approx(-0.1)
    assert values["margin15_counts"] == pytest.approx(1.1)
    assert values["smallest_margin_counts"] == pytest.approx(-0.1)
    assert values["smallest_margin_at"] == 16


def test_count_read_against_another_threshold(tmp_path):
    # count 7 read as 5 met the fifth decision against 5.5, not 7.5
    levels = {**CENTRED, 7: 1.5 * 17e-3}
    result = run_post(tmp_path, log_lines(levels, {**EXACT, 7: 5}))
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert "margin7_counts" not in values
    assert values["margin8_counts"] == pytest.approx(0.5)
    assert "count 7 read 5" in result.stderr


def test_parted_paths_print_codes_only(tmp_path):
    # 15 read as 14 takes the low branch at the fourth decision
    levels = {**CENTRED, 15: 14.7e-3, 16: -5.3e-3}
    result = run_post(tmp_path, log_lines(levels, {**EXACT, 15: 14, 16: 15}))
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["max_error_counts"] == 1
    assert not [name for name in values if "margin" in name]
    assert "part before the fifth decision" in result.stderr
    with pytest.raises(mismatch_post.MeasureError):
        mismatch_post.margins(levels, {**EXACT, 15: 14, 16: 15})


def test_fifth_thresholds():
    assert [mismatch_post.fifth_threshold(code) for code in (0, 7, 8, 15, 16)] == \
        [-0.5, 7.5, 7.5, 15.5, 15.5]


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_swapped_sign_fails():
    with pytest.raises(mismatch_post.MeasureError):
        mismatch_post.margins({count: -value for count, value in CENTRED.items()}, EXACT)


@pytest.mark.parametrize("count", [0, 15])
def test_missing_level_fails(tmp_path, count):
    levels = {key: value for key, value in CENTRED.items() if key != count}
    result = run_post(tmp_path, log_lines(levels))
    assert result.returncode == 1
    assert f"count {count}" in result.stderr


@pytest.mark.parametrize("value", ["nan(", "nan", "failed"])
def test_garbled_level_fails(tmp_path, value):
    result = run_post(tmp_path, log_lines({**CENTRED, 7: value}))
    assert result.returncode == 1
    assert "last_ab_7" in result.stderr


def test_missing_operation_fails(tmp_path):
    lines = [line for line in log_lines(CENTRED) if not line.startswith("op4_")]
    result = run_post(tmp_path, lines)
    assert result.returncode == 1
    assert "count 16" in result.stderr
