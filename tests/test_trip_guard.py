# ---------------------------------------------------------------------------
# test_trip_guard.py  -  ERR rises when the trip never ends the pulse
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "no_trip.patch"
COPIED = ("spice", "benches", "signoff", "rtl", "tools")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}


def test_stuck_trip_sets_err(tmp_path):
    for folder in COPIED:
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for built in ("rtl/fencol_sar.vvp", "gds/fencol_array.gds", "gds/fencol_replica.gds"):
        (tmp_path / "build" / built).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "build" / built, tmp_path / "build" / built)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True)

    run = subprocess.run(["signoff", "sim", "signoff/fencol.toml", "pulse_trip", "--corner", "tt"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=900)
    # the bug is meant to miss the pulse rows, so a nonzero exit is expected;
    # a crash prints no figures and fails below
    printed = figures(run.stdout)
    assert "trip_error" in printed, run.stdout + run.stderr
    assert printed["trip_error"] == pytest.approx(1.0, abs=0.05)
    assert printed["op0_err"] > 1.5, run.stdout
    assert "row trip_error, missed" in run.stdout, run.stdout
