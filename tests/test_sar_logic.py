# ---------------------------------------------------------------------------
# test_sar_logic.py  -  Known answers and failures of the sar_logic command
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sar_logic  # noqa: E402

SCRIPT = ROOT / "benches" / "sar_logic.py"
CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------

def test_known_answer():
    log = "ERROR 5 ps: x\noperations = 121\nfailures = 3\nunknown_outputs = 14\n"
    assert sar_logic.read_figure(log, "failures") == 3
    assert sar_logic.read_figure(log, "unknown_outputs") == 14


def test_missing_line():
    with pytest.raises(sar_logic.BenchError, match="no 'failures"):
        sar_logic.read_figure("operations = 121\nunknown_outputs = 0\n", "failures")


@pytest.mark.parametrize("line", [
    "failures = 3x",
    "failures = ",
    "failures = -1",
    "failures = 2.5",
    "failures=0",
    "failures: 0",
    "failures = 0 1",
])
def test_garbled_line(line):
    with pytest.raises(sar_logic.BenchError, match="unparsed"):
        sar_logic.read_figure(f"operations = 121\n{line}\n", "failures")


def test_repeated_line():
    with pytest.raises(sar_logic.BenchError, match="2 'failures' lines"):
        sar_logic.read_figure("failures = 0\nfailures = 4\n", "failures")


# ---------------------------------------------------------------------------
# Unknown-output count of the reset test
# ---------------------------------------------------------------------------

def reset_figures(tmp_path, defines):
    sources = [CASES / "sar_unknown_outputs.sv", CASES / "fencol_column_standin.sv",
               ROOT / "tb" / "fencol_reset_tb.sv"]
    unknown = sar_logic.run_bench("fencol_reset_tb", sources, "unknown_outputs", tmp_path,
                                  defines=defines)
    samples = sar_logic.read_figure((tmp_path / "fencol_reset_tb.log").read_text(), "samples")
    return unknown, samples


def test_floating_code_counts_every_sample(tmp_path):
    unknown, samples = reset_figures(tmp_path, ())
    assert samples > 50
    assert unknown == 5 * samples


def test_synchronous_reset_counts_first_sample(tmp_path):
    unknown, _ = reset_figures(tmp_path, ("SYNC_RESET",))
    assert unknown == 59


# ---------------------------------------------------------------------------
# Command failures
# ---------------------------------------------------------------------------

def copy_tree(destination):
    for folder in ("rtl", "tb", "benches", "tests", "model"):
        if (ROOT / folder).is_dir():
            shutil.copytree(ROOT / folder, destination / folder,
                            ignore=shutil.ignore_patterns("__pycache__"))


def run_script(root, work, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, str(root / "benches" / "sar_logic.py")],
                          capture_output=True, text=True, env=env, timeout=300)


def no_figures(result):
    return "failures =" not in result.stdout and "unknown_outputs =" not in result.stdout


def test_compile_error_fails(tmp_path):
    copy_tree(tmp_path / "tree")
    rtl = tmp_path / "tree" / "rtl" / "fencol_sar.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    (tmp_path / "work").mkdir()
    result = run_script(tmp_path / "tree", tmp_path / "work")
    assert result.returncode != 0
    assert no_figures(result), result.stdout
    assert "did not compile" in result.stderr


def test_missing_tool_fails(tmp_path):
    result = run_script(ROOT, tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert no_figures(result), result.stdout
    assert "iverilog is not installed" in result.stderr


def test_crash_fails(tmp_path):
    copy_tree(tmp_path / "tree")
    bench = tmp_path / "tree" / "tb" / "fencol_reset_tb.sv"
    bench.write_text(bench.read_text().replace("#5000;", "#50;"))
    (tmp_path / "work").mkdir()
    result = run_script(tmp_path / "tree", tmp_path / "work")
    assert result.returncode != 0
    assert no_figures(result), result.stdout
    assert "fencol_reset_tb exited with" in result.stderr


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sar_logic, "HANG_SECONDS", 1e-3)
    with pytest.raises(sar_logic.BenchError, match="timed out"):
        sar_logic.run_all(ROOT, tmp_path)


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sar_logic, "PLUSARGS", ["+fencol_params=$ROOT/tests/cases/none.txt"])
    with pytest.raises(sar_logic.BenchError, match="exited with"):
        sar_logic.run_all(ROOT, tmp_path)
