# ---------------------------------------------------------------------------
# test_mismatch_post.py  -  Known answers for the last-decision levels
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


def log_lines(levels, codes=(8, 0, 7, 15, 16)):
    lines = []
    for index, (count, code) in enumerate(zip((8, 0, 7, 15, 16), codes)):
        lines += operation_lines(index, code, count)
    lines += [f"last_ab_{count} = {value}" for count, value in levels.items()]
    return lines


def run_post(tmp_path, lines):
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_centred_column(tmp_path):
    # 17 mV a count at the fifth decision, each count half a count above it
    result = run_post(tmp_path, log_lines({8: 8.5e-3, 15: -8.5e-3, 16: 8.5e-3}))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["last_scale_mv"]) == pytest.approx(17.0, rel=1e-6)
    assert float(printed["margin8_counts"]) == pytest.approx(0.5, rel=1e-6)
    assert float(printed["margin16_counts"]) == pytest.approx(0.5, rel=1e-6)
    assert float(printed["max_error_counts"]) == 0


def test_gain_low_at_the_top():
    # threshold 15.5 sits at 15.9 counts: count 16 only 0.1 count above it
    result = mismatch_post.margins({8: 4e-3, 15: -9e-3, 16: 1e-3})
    assert result["last_scale_mv"] == pytest.approx(10.0)
    assert result["margin16_counts"] == pytest.approx(0.1)
    assert result["margin8_counts"] == pytest.approx(0.4)


def test_parted_paths_print_codes_only(tmp_path):
    # 15 read as 14 takes the low branch at the fourth decision
    result = run_post(tmp_path, log_lines({8: 4e-3, 15: 14.7e-3, 16: -5.3e-3},
                                          codes=(8, 0, 7, 14, 15)))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["max_error_counts"]) == 1
    assert "margin16_counts" not in printed
    assert "part before the fifth decision" in result.stderr


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_swapped_sign_fails():
    with pytest.raises(mismatch_post.MeasureError):
        mismatch_post.margins({8: -8.5e-3, 15: 8.5e-3, 16: -8.5e-3})


def test_missing_level_fails(tmp_path):
    result = run_post(tmp_path, log_lines({8: 8.5e-3, 16: 8.5e-3}))
    assert result.returncode == 1
    assert "count 15" in result.stderr


def test_garbled_level_fails(tmp_path):
    result = run_post(tmp_path, log_lines({8: "nan(", 15: -8.5e-3, 16: 8.5e-3}))
    assert result.returncode == 1
