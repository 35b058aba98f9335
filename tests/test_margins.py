# ---------------------------------------------------------------------------
# test_margins.py  -  read and write margin measurement
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
from snm import Butterfly, SnmError, write_margin  # noqa: E402
from test_snm import butterfly as hold_curves, inverter, sweep, write  # noqa: E402

VDD  = 1.8


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def written_low(x, top):
    """Write-mode curve of the node being written low: output falls linearly
    from top at input 0 to 0 at input VDD."""
    return top * (1.0 - x / VDD)


def written_high(x, bottom):
    return VDD - bottom * x / VDD


def write_zero_curves(top, threshold=0.9, gain=3.0, stop=VDD):
    """q is written low (curve B), the qb inverter is unchanged (curve A)."""
    x = sweep(stop)
    return Butterfly(x, inverter(x, threshold, gain), written_low(x, top))


def write_one_curves(bottom, threshold=0.9, gain=3.0, stop=VDD):
    """qb is written low (curve A), the q inverter is unchanged (curve B)."""
    x = sweep(stop)
    return Butterfly(x, written_low(x, bottom), inverter(x, threshold, gain))


def zero_answer(top):
    # Curve B meets q = qb at top / (1 + top / VDD), curve A at 0.9 V, and the
    # gap grows away from that line, so the square sits on it.
    return (0.9 - top / (1.0 + top / VDD))


def run_post(folder, mode, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "margin_post.py"), mode],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# ---------------------------------------------------------------------------
# Write margin, known answers
# ---------------------------------------------------------------------------

def test_write_zero_known_answer():
    # top 0.3 V: curve B meets the diagonal at 0.2571 V, square 0.6429 V
    margin = write_margin(write_zero_curves(0.3), VDD, old_q_high=True)
    assert zero_answer(0.3) == pytest.approx(0.6429, abs=1e-4)
    assert margin == pytest.approx(0.6429, abs=2e-3)


def test_write_one_known_answer():
    # mirror image of the zero case
    margin = write_margin(write_one_curves(0.3), VDD, old_q_high=False)
    assert margin == pytest.approx(0.6429, abs=2e-3)


def test_write_margin_shrinks_with_weaker_write():
    strong = write_margin(write_zero_curves(0.2), VDD, old_q_high=True)
    weak = write_margin(write_zero_curves(0.6), VDD, old_q_high=True)
    assert strong == pytest.approx(zero_answer(0.2), abs=2e-3)
    assert weak == pytest.approx(zero_answer(0.6), abs=2e-3)
    assert strong > weak


def test_failed_write_is_negative():
    # An unchanged hold butterfly keeps its lobe of 0.6 V in the old half.
    curves = hold_curves(0.9, 0.9, 3.0)
    assert write_margin(curves, VDD, old_q_high=True) == pytest.approx(-0.600, abs=2e-3)
    assert write_margin(curves, VDD, old_q_high=False) == pytest.approx(-0.600, abs=2e-3)


def test_wrong_half_sees_the_new_lobe():
    # Looking in the new state's half finds the crossing, not a square.
    margin = write_margin(write_zero_curves(0.3), VDD, old_q_high=False)
    assert margin < 0.0


def test_truncated_write_sweep():
    with pytest.raises(SnmError, match="truncated"):
        write_margin(write_zero_curves(0.3, stop=1.2), VDD, old_q_high=True)


# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("zero_top, one_bottom", [(0.2, 0.6), (0.6, 0.2)])
def test_post_write_reports_smaller(tmp_path, zero_top, one_bottom):
    write(tmp_path / "write_zero.txt", write_zero_curves(zero_top))
    write(tmp_path / "write_one.txt", write_one_curves(one_bottom))
    result = run_post(tmp_path, "write")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["write_margin_zero_mv"] == pytest.approx(1e3 * zero_answer(zero_top), abs=2.0)
    assert values["write_margin_one_mv"] == pytest.approx(1e3 * zero_answer(one_bottom), abs=2.0)
    assert values["write_margin_mv"] == pytest.approx(1e3 * zero_answer(0.6), abs=2.0)


@pytest.mark.parametrize("first, second", [((0.6, 0.9), (0.9, 0.9)), ((0.9, 0.9), (0.6, 0.9))])
def test_post_read_reports_smaller(tmp_path, first, second):
    write(tmp_path / "read_wdata0.txt", hold_curves(*first, 900.0))
    write(tmp_path / "read_wdata1.txt", hold_curves(*second, 900.0))
    result = run_post(tmp_path, "read")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["read_snm_mv"] == pytest.approx(599.0, abs=3.0)
    assert max(values["read_snm_wdata0_mv"], values["read_snm_wdata1_mv"]) == \
        pytest.approx(899.0, abs=3.0)


def test_post_read_known_answer(tmp_path):
    write(tmp_path / "read_wdata0.txt", hold_curves(0.9, 0.9, 3.0))
    write(tmp_path / "read_wdata1.txt", hold_curves(0.9, 0.9, 3.0))
    result = run_post(tmp_path, "read")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["read_snm_mv"] == pytest.approx(600.0, abs=2.0)


def test_post_failed_write_prints_negative(tmp_path):
    write(tmp_path / "write_zero.txt", hold_curves(0.9, 0.9, 3.0))
    write(tmp_path / "write_one.txt", write_one_curves(0.3))
    result = run_post(tmp_path, "write")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["write_margin_mv"] == pytest.approx(-600.0, abs=2.0)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_post_truncated_write(tmp_path):
    write(tmp_path / "write_zero.txt", write_zero_curves(0.3, stop=1.2))
    write(tmp_path / "write_one.txt", write_one_curves(0.3))
    result = run_post(tmp_path, "write")
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert "write_margin_mv" not in result.stdout


def test_post_truncated_read(tmp_path):
    write(tmp_path / "read_wdata0.txt", hold_curves(0.9, 0.9, 3.0))
    write(tmp_path / "read_wdata1.txt", hold_curves(0.9, 0.9, 3.0, stop=1.2))
    result = run_post(tmp_path, "read")
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert "read_snm_mv" not in result.stdout


def test_post_garbled_write(tmp_path):
    path = write(tmp_path / "write_one.txt", write_one_curves(0.3))
    write(tmp_path / "write_zero.txt", write_zero_curves(0.3))
    lines = path.read_text().splitlines()
    lines[700] = " 6.99e-01  nan?  1.79e+00"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path, "write")
    assert result.returncode != 0
    assert ":701: cannot parse" in result.stderr


@pytest.mark.parametrize("missing", ["read_wdata0.txt", "read_wdata1.txt"])
def test_post_missing_read_file(tmp_path, missing):
    for name in ("read_wdata0.txt", "read_wdata1.txt"):
        if name != missing:
            write(tmp_path / name, hold_curves(0.9, 0.9, 3.0))
    result = run_post(tmp_path, "read")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_post_unknown_mode(tmp_path):
    result = run_post(tmp_path, "hold")
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_post_missing_supply(tmp_path):
    write(tmp_path / "write_zero.txt", write_zero_curves(0.3))
    write(tmp_path / "write_one.txt", write_one_curves(0.3))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_VDD", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "margin_post.py"), "write"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
