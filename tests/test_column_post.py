# ---------------------------------------------------------------------------
# test_column_post.py  -  Known answers for the column measurements
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import column_post  # noqa: E402

VDD = 1.8


def operation_lines(index, code, expect, kind=0, start=100e-9, done=190.3e-9,
                    charge=-4e-12, err=0.0, levels=(0.0, VDD)):
    lines = [f"op{index}_expect = {expect}", f"op{index}_kind = {kind}"]
    for bit in range(5):
        lines.append(f"op{index}_b{bit} = {levels[code >> bit & 1]}")
    lines += [f"op{index}_err = {err}", f"op{index}_done = {done}",
              f"op{index}_start = {start}", f"op{index}_charge = {charge}"]
    return lines


def run_post(tmp_path, lines):
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "column_post.py")],
                          env=env, capture_output=True, text=True)


def figures_of(lines):
    return column_post.figures(column_post.read_operations("\n".join(lines)), VDD)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_known_log(tmp_path):
    lines = (operation_lines(0, 16, 16, charge=-5e-12)
             + operation_lines(1, 1, 0, kind=1)
             + operation_lines(2, 9, 11, start=300e-9, done=395e-9))
    result = run_post(tmp_path, lines)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["max_error_counts"]) == 2
    assert float(printed["readback_errors"]) == 1
    assert float(printed["operation_ns"]) == pytest.approx(95.0, abs=1e-6)
    assert float(printed["energy_pj"]) == pytest.approx(9.0, rel=1e-6)


def test_code_bits_weighted_from_lsb():
    # code 1 against 16 is an error of 15; a reversed bit order would read 16
    assert figures_of(operation_lines(0, 1, 16))["max_error_counts"] == 15


def test_worst_picked_in_both_orders():
    small = operation_lines(0, 5, 5, charge=-2e-12, start=0.0, done=90e-9)
    large = operation_lines(0, 7, 4, charge=-3e-12, start=0.0, done=120e-9)
    renumber = lambda lines, k: [line.replace("op0_", f"op{k}_") for line in lines]
    for first, second in ((small, large), (large, small)):
        result = figures_of(first + renumber(second, 1))
        assert result["max_error_counts"] == 3
        assert result["operation_ns"] == pytest.approx(120.0)
        assert result["energy_pj"] == pytest.approx(5.4)


def test_error_flag_counted():
    assert figures_of(operation_lines(0, 3, 3, err=VDD))["error_flags"] == 1


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "column_post.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_failed_measure_fails(tmp_path):
    lines = operation_lines(0, 3, 3)
    lines[2] = "op0_b0 = failed"
    assert run_post(tmp_path, lines).returncode != 0


def test_missing_field_fails(tmp_path):
    lines = [line for line in operation_lines(0, 3, 3) if not line.startswith("op0_done")]
    assert run_post(tmp_path, lines).returncode != 0


def test_gap_in_operations_fails(tmp_path):
    lines = operation_lines(0, 3, 3) + [l.replace("op0_", "op2_") for l in operation_lines(0, 3, 3)]
    assert run_post(tmp_path, lines).returncode != 0


def test_mid_level_bit_fails():
    with pytest.raises(column_post.MeasureError):
        figures_of(operation_lines(0, 1, 1, levels=(0.0, 0.9)))


def test_supply_charge_sign_checked():
    with pytest.raises(column_post.MeasureError):
        figures_of(operation_lines(0, 1, 1, charge=4e-12))


def test_empty_log_fails():
    with pytest.raises(column_post.MeasureError):
        column_post.read_operations("no measures here\n")
