#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py  -  shortest benches at the crossings of the ranges
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "tools/crossings.toml"
OUT    = ROOT / "build" / "crossings"

CROSSINGS = ["ss_cold_nominal_rc", "ff_hot_low_supply", "ss_cold_low_rc", "ff_hot_high_rc"]

# The DC margin benches keep their 30 samples, and the transient benches run
# once on nominal devices to bound the run time.
BENCHES = [
    ("hold_snm",         None),
    ("read_snm",         None),
    ("write_margin",     None),
    ("bitline_step",     0),
    ("pulse_trip",       0),
    ("comparator_delay", None),
]

FIGURES = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
ROW     = re.compile(r"^row (\w+), (.*)$")


def run(bench, corner, samples):
    OUT.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner,
               "--out", str(OUT / f"{bench}.{corner}")]
    if samples is not None:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}.{corner}.log").write_text(result.stdout + result.stderr)

    figures, rows = "", []
    for line in result.stdout.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = match.group(4)
        match = ROW.match(line)
        if match:
            rows.append(f"{match.group(1)}: {match.group(2)}")
    # signoff exits non-zero for a missed row too, which the rows then show
    failed = not figures
    if failed:
        figures = "no figures (see the log)"
    return figures, rows, failed or result.returncode != 0


def main(arguments):
    known = [bench for bench, _ in BENCHES]
    unknown = [name for name in arguments if name not in known]
    if unknown:
        print(f"crossings: unknown bench {', '.join(unknown)}; known: {', '.join(known)}",
              file=sys.stderr)
        return 2

    # run
    (OUT / "rows").mkdir(parents=True, exist_ok=True)
    errors = 0
    for bench, samples in BENCHES:
        if arguments and bench not in arguments:
            continue
        lines = []
        for corner in CROSSINGS:
            print(f"crossings: {bench} at {corner}", flush=True)
            figures, rows, failed = run(bench, corner, samples)
            errors += failed
            verdict = "<br>".join(rows) if rows else "no row judged"
            if figures.startswith("no figures"):
                verdict = "RUN FAILED. " + verdict
            lines.append(f"| {bench} | {corner} | {figures} | {verdict} |")
        (OUT / "rows" / f"{bench}.md").write_text("\n".join(lines) + "\n")

    # table of the latest run of every bench
    lines = ["| Bench | Crossing | Figures | Rows |", "|---|---|---|---|"]
    for bench in known:
        rows = OUT / "rows" / f"{bench}.md"
        if rows.is_file():
            lines += rows.read_text().splitlines()
        else:
            lines.append(f"| {bench} | all | not run | |")
    table = "\n".join(lines) + "\n"
    (OUT / "table.md").write_text(table)
    print(table)
    if errors:
        print(f"crossings: {errors} runs failed or missed a row", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
