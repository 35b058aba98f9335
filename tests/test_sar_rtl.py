# ============================================================================
# test_sar_rtl.py  -  Icarus runs of the SAR logic
# ============================================================================

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "fencol_sar.sv"
COLUMN = ROOT / "tests" / "cases" / "fencol_column_standin.sv"

sys.path.insert(0, str(ROOT / "benches"))
import sar_logic  # noqa: E402

# Guards against a hung compiler only
HANG_SECONDS = 600


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def compile_sources(output, *sources):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(output), *map(str, sources)],
        capture_output=True, text=True, timeout=HANG_SECONDS)
    assert result.returncode == 0, result.stdout + result.stderr
    assert output.is_file()
    return result


# ----------------------------------------------------------------------------
# Module as loaded by d_cosim
# ----------------------------------------------------------------------------

def test_module_compiles_alone(tmp_path):
    image = tmp_path / "fencol_sar.vvp"
    compile_sources(image, RTL)
    text = image.read_text()

    # d_cosim takes the first root scope, and its time step from the precision
    roots = re.findall(r'\.scope module, "(\w+)" "\w+" \d+ \d+;', text)
    assert roots == ["fencol_sar"]
    assert ":vpi_time_precision - 12;" in text


# ----------------------------------------------------------------------------
# Benches on the ideal column
# ----------------------------------------------------------------------------
# The ideal column compares exact counts, so a miss here is the logic's own and
# not the real-number model's.

@pytest.mark.parametrize("top, figure", [("fencol_sar_tb", "failures"),
                                         ("fencol_reset_tb", "unknown_outputs")])
def test_bench_on_ideal_column(tmp_path, top, figure):
    sources = [RTL, COLUMN, ROOT / "tb" / f"{top}.sv"]
    assert sar_logic.run_bench(top, sources, figure, tmp_path) == 0
