# ---------------------------------------------------------------------------
# test_step_split_post.py  -  Known answers for the sixteen-step spread
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import step_split_post  # noqa: E402
from column_post import MeasureError  # noqa: E402

# eight rows 1 mV above 35 mV and eight 1 mV below: sample sigma 1.0328 mV
STEPS = [36.0] * 8 + [34.0] * 8
SPREAD = (16 / 15) ** 0.5 / 35.0


def log_lines(steps):
    lines = []
    for row, step in enumerate(steps):
        lines.append(f"a_before{row} = 1.8")
        lines.append(f"step{row}_mv = {step}")
    return lines


def run_post(tmp_path, lines):
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_split_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_two_level_column(tmp_path):
    result = run_post(tmp_path, log_lines(STEPS))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["shared_pulse_spread"]) == pytest.approx(SPREAD, rel=1e-4)
    assert float(printed["step_mean_mv"]) == pytest.approx(35.0, rel=1e-6)
    assert float(printed["step_min_mv"]) == 34.0
    assert float(printed["step_max_mv"]) == 36.0


def test_doubled_deviation_doubles_the_spread():
    wide = step_split_post.spread([35.0 + 2 * (step - 35.0) for step in STEPS])
    assert wide["shared_pulse_spread"] == pytest.approx(2 * SPREAD, rel=1e-6)


def test_equal_rows_give_zero():
    assert step_split_post.spread([35.0] * 16)["shared_pulse_spread"] == 0


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_row_fails(tmp_path):
    result = run_post(tmp_path, log_lines(STEPS)[:-1])
    assert result.returncode == 1
    assert "row 15" in result.stderr


def test_garbled_value_fails(tmp_path):
    lines = log_lines(STEPS)
    lines[7] = "step3_mv = failed"
    result = run_post(tmp_path, lines)
    assert result.returncode == 1
    assert "unparsed" in result.stderr


def test_repeated_row_fails():
    with pytest.raises(MeasureError):
        step_split_post.read_steps("\n".join(log_lines(STEPS) + ["step4_mv = 35"]))


def test_row_without_step_fails():
    with pytest.raises(MeasureError):
        step_split_post.spread(STEPS[:5] + [0.0] + STEPS[6:])


def test_missing_log_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "step_split_post.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
