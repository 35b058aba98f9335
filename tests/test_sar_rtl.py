# ============================================================================
# test_sar_rtl.py  -  Icarus runs of the SAR logic
# ============================================================================

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "fencol_sar.sv"
BENCH = ROOT / "tests" / "cases" / "sar_tb.sv"

# Guards against a hung simulator only. The testbench ends itself on
# simulated time.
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
# Self-checking testbench
# ----------------------------------------------------------------------------

def test_sar_testbench(tmp_path):
    image = tmp_path / "sar_tb.vvp"
    compile_sources(image, RTL, BENCH)

    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True,
                            text=True, timeout=HANG_SECONDS, cwd=tmp_path)
    log = result.stdout + result.stderr
    lines = log.splitlines()
    assert result.returncode == 0, log
    assert not [line for line in lines if line.startswith(("ERROR", "FAIL"))], log
    assert any(line.startswith("PASS sar_tb") for line in lines), log

    figures = dict(re.findall(r"^(\w+) = (\d+)$", log, re.MULTILINE))
    assert figures.get("failures") == "0", log
    assert figures.get("unknown_samples") == "0", log
    assert int(figures.get("operations", 0)) >= 20, log
