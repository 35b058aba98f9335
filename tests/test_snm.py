# ---------------------------------------------------------------------------
# test_snm.py  -  butterfly SNM extractor and its post script
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from snm import Butterfly, SnmError, extract, read_butterfly  # noqa: E402

VDD  = 1.8
STEP = 1e-3


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def sweep(stop=VDD, step=STEP):
    return np.round(np.arange(0.0, stop + step / 2, step), 9)


def inverter(x, threshold, gain):
    """Piecewise-linear inverter, rail to rail, with the given gain between
    its knees at threshold -/+ VDD / (2 gain)."""
    return np.clip(VDD / 2 - gain * (x - threshold), 0.0, VDD)


def butterfly(threshold_q, threshold_qb, gain, stop=VDD):
    """threshold_qb belongs to the inverter driving qb (read with q forced)."""
    x = sweep(stop)
    return Butterfly(x, inverter(x, threshold_qb, gain), inverter(x, threshold_q, gain))


def write(path, curves, header=True):
    lines = [" v-sweep  v(x1.qb)  v(x2.q)"] if header else []
    for row in zip(curves.sweep, curves.forced_q, curves.forced_qb):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm_post.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_symmetric_pwl_square():
    # Gain g and threshold VDD/2 give a square of VDD/2 (1 - 1/g).
    margin = extract(butterfly(0.9, 0.9, 3.0), VDD)
    assert margin.lobe1 == pytest.approx(0.600, abs=2e-3)
    assert margin.lobe2 == pytest.approx(0.600, abs=2e-3)
    assert margin.snm == pytest.approx(0.600, abs=2e-3)


def test_high_gain_approaches_half_supply():
    margin = extract(butterfly(0.9, 0.9, 900.0), VDD)
    assert margin.snm == pytest.approx(0.899, abs=3e-3)


def test_post_prints_known_answer(tmp_path):
    write(tmp_path / "butterfly.txt", butterfly(0.9, 0.9, 3.0))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["snm_mv"] == pytest.approx(600.0, abs=2.0)
    assert values["snm_lobe1_mv"] == pytest.approx(600.0, abs=2.0)
    assert values["snm_lobe2_mv"] == pytest.approx(600.0, abs=2.0)


# ---------------------------------------------------------------------------
# Unequal lobes
# ---------------------------------------------------------------------------
# Near-ideal steps at 0.6 V and 0.9 V leave lobes of 0.9 V and 0.6 V, and
# exchanging the thresholds exchanges the lobes.

def test_smaller_lobe_second():
    margin = extract(butterfly(0.6, 0.9, 900.0), VDD)
    assert margin.lobe1 == pytest.approx(0.899, abs=3e-3)
    assert margin.lobe2 == pytest.approx(0.599, abs=3e-3)
    assert margin.snm == pytest.approx(0.599, abs=3e-3)


def test_smaller_lobe_first():
    margin = extract(butterfly(0.9, 0.6, 900.0), VDD)
    assert margin.lobe1 == pytest.approx(0.599, abs=3e-3)
    assert margin.lobe2 == pytest.approx(0.899, abs=3e-3)
    assert margin.snm == pytest.approx(0.599, abs=3e-3)


@pytest.mark.parametrize("threshold_q, threshold_qb", [(0.6, 0.9), (0.9, 0.6)])
def test_post_reports_smaller_lobe(tmp_path, threshold_q, threshold_qb):
    write(tmp_path / "butterfly.txt", butterfly(threshold_q, threshold_qb, 900.0))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["snm_mv"] == pytest.approx(599.0, abs=3.0)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_truncated_sweep(tmp_path):
    path = write(tmp_path / "butterfly.txt", butterfly(0.9, 0.9, 3.0, stop=1.2))
    with pytest.raises(SnmError, match="truncated"):
        extract(read_butterfly(path), VDD)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert "snm_mv" not in result.stdout


def test_garbled_line(tmp_path):
    path = write(tmp_path / "butterfly.txt", butterfly(0.9, 0.9, 3.0))
    lines = path.read_text().splitlines()
    lines[400] = " 3.99e-01  1.79e+00  ngspice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SnmError, match=":401: cannot parse"):
        read_butterfly(path)
    assert run_post(tmp_path).returncode != 0


def test_garbled_first_row(tmp_path):
    path = write(tmp_path / "butterfly.txt", butterfly(0.9, 0.9, 3.0), header=False)
    lines = path.read_text().splitlines()
    lines[0] = " 0.0e+00  1.8e+00  x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SnmError, match=":1: cannot parse"):
        read_butterfly(path)


def test_short_row(tmp_path):
    path = write(tmp_path / "butterfly.txt", butterfly(0.9, 0.9, 3.0))
    path.write_text(path.read_text() + " 1.801e+00  1.0e-06\n")
    with pytest.raises(SnmError, match="expected 3 columns"):
        read_butterfly(path)


def test_missing_file(tmp_path):
    with pytest.raises(SnmError, match="no such file"):
        read_butterfly(tmp_path / "butterfly.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_supply(tmp_path):
    write(tmp_path / "butterfly.txt", butterfly(0.9, 0.9, 3.0))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_VDD", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "snm_post.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_too_few_points():
    x = np.linspace(0.0, VDD, 10)
    curves = Butterfly(x, inverter(x, 0.9, 3.0), inverter(x, 0.9, 3.0))
    with pytest.raises(SnmError, match="points"):
        extract(curves, VDD)


def test_header_only(tmp_path):
    path = tmp_path / "butterfly.txt"
    path.write_text(" v-sweep  v(x1.qb)  v(x2.q)\n")
    with pytest.raises(SnmError, match="no data"):
        read_butterfly(path)


def test_not_a_number():
    curves = butterfly(0.9, 0.9, 3.0)
    curves.forced_q[500] = np.nan
    with pytest.raises(SnmError, match="finite"):
        extract(curves, VDD)


def test_monostable_pair():
    # Gain below one crosses once, so the regions beside the crossing are no lobes.
    x = sweep()
    curves = Butterfly(x, VDD - 0.5 * x, VDD - 0.5 * x)
    with pytest.raises(SnmError, match="wrong sides"):
        extract(curves, VDD)


def test_one_sided_pair():
    # The qb inverter never switches, so only one lobe remains.
    x = sweep()
    curves = Butterfly(x, np.full_like(x, VDD), inverter(x, 0.9, 3.0))
    with pytest.raises(SnmError, match="not bistable"):
        extract(curves, VDD)


def test_stuck_curves_never_cross():
    x = sweep()
    curves = Butterfly(x, np.full_like(x, VDD), np.full_like(x, VDD))
    with pytest.raises(SnmError, match="do not cross"):
        extract(curves, VDD)


@pytest.mark.parametrize("rising", ["forced_q", "forced_qb"])
def test_rising_curve_rejected(rising):
    curves = butterfly(0.9, 0.9, 3.0)
    setattr(curves, rising, curves.sweep * 1.5)
    with pytest.raises(SnmError, match="no inverter"):
        extract(curves, VDD)
