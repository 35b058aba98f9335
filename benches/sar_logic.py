#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sar_logic.py  -  SAR logic bench and reset test in Icarus
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LOGIC = ["rtl/fencol_sar.sv"]
COLUMN = ["model/fencol_column.sv"]
PLUSARGS = ["+fencol_params=$ROOT/tests/cases/model_params_tt.txt"]

# top, file, figure
BENCHES = [
    ("fencol_sar_tb",   "tb/fencol_sar_tb.sv",   "failures"),
    ("fencol_reset_tb", "tb/fencol_reset_tb.sv", "unknown_outputs"),
]

# Guards against a hung simulator only. Each bench ends itself on simulated
# time in well under a second.
HANG_SECONDS = 120


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------

def read_figure(log, name):
    lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\s*[=:]", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines in the log")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0].rstrip())
    if not match:
        raise BenchError(f"unparsed line: {lines[0]!r}")
    return int(match.group(1))


# ---------------------------------------------------------------------------
# Icarus runs
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def execute(command, cwd):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                              timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} timed out after {HANG_SECONDS} s") from None


def run_bench(top, sources, figure, work, plusargs=(), defines=()):
    work = Path(work)
    image = work / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    compiled = execute(command, work)
    (work / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{top} did not compile:\n{compiled.stdout}{compiled.stderr}")

    ran = execute([tool("vvp"), "-n", str(image), *plusargs], work)
    log = ran.stdout + ran.stderr
    (work / f"{top}.log").write_text(log)
    for line in log.splitlines():
        if line.startswith("ERROR"):
            print(f"{top}: {line}", file=sys.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{top} exited with {ran.returncode}:\n{log[-2000:]}")
    return read_figure(log, figure)


def run_all(root, work):
    logic = [root / path for path in LOGIC + COLUMN]
    plusargs = [argument.replace("$ROOT", str(root)) for argument in PLUSARGS]
    figures = {}
    for top, bench, figure in BENCHES:
        figures[figure] = run_bench(top, logic + [root / bench], figure, work, plusargs)
    return figures


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sar_logic_")
    try:
        figures = run_all(ROOT, work)
    except BenchError as error:
        print(f"sar_logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
