#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench_times.py  -  ngspice time of every bench and fault
# ---------------------------------------------------------------------------
"""Sums the times that ngspice prints for its runs, bench by bench and fault
by fault, over the run folders that `signoff run` leaves, and writes the
table between the bench-time markers of the README.

A log is an ngspice run when it holds the "Circuit:" line. Its analysis time
is ngspice's "Total analysis time" and its elapsed time "Total elapsed
time", which includes parsing and set-up. A run that printed neither is
counted apart and named in the table, never as zero.

    python3 tools/bench_times.py [--build build/signoff] [--readme README.md]
        [--title "run name"] [--print]
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- bench-times begin: written by tools/bench_times.py -->"
END = "<!-- bench-times end -->"
CIRCUIT = re.compile(r"^Circuit:", re.MULTILINE)
TIMES = {"analysis": re.compile(r"^Total analysis time \(seconds\) =\s*(\S+)", re.MULTILINE),
         "elapsed": re.compile(r"^Total elapsed time \(seconds\) =\s*(\S+)", re.MULTILINE)}


class TimeError(Exception):
    pass


# ===========================================================================
# Logs
# ===========================================================================

def run_times(text, where):
    """(analysis, elapsed) seconds of one ngspice log, None for a time that
    was not printed. A batch run that repeats its analysis prints its times
    again, and the last line holds the whole run."""
    found = {}
    for name, pattern in TIMES.items():
        values = pattern.findall(text)
        if not values:
            found[name] = None
            continue
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise TimeError(f"{where}: unparsed {name} time {values[-1]!r}") from None
        if not found[name] >= 0:
            raise TimeError(f"{where}: negative {name} time {values[-1]}")
    return found["analysis"], found["elapsed"]


def entry_of(parts):
    """(kind, name) that a log's path below a configuration's folder belongs
    to: a fault by its own name, a bench by the folder after spec."""
    if len(parts) >= 2 and parts[0] == "faults":
        return "fault", parts[1]
    if len(parts) >= 2 and parts[0] == "spec":
        return "bench", parts[1]
    return "other", parts[0]


def collect(build, configurations):
    """{(configuration, kind, name): [runs, analysis s, elapsed s, runs
    without a time]} over every ngspice log of each configuration."""
    table = defaultdict(lambda: [0, 0.0, 0.0, 0])
    for configuration in configurations:
        folder = Path(build) / configuration
        if not folder.is_dir():
            raise TimeError(f"no run folder {folder}")
        logs = 0
        for log in sorted(folder.rglob("*.log")):
            text = log.read_text(errors="replace")
            if not CIRCUIT.search(text):
                continue
            logs += 1
            analysis, elapsed = run_times(text, log)
            row = table[(configuration, *entry_of(log.relative_to(folder).parts))]
            row[0] += 1
            if analysis is None or elapsed is None:
                row[3] += 1
            row[1] += analysis or 0.0
            row[2] += elapsed or 0.0
        if not logs:
            raise TimeError(f"no ngspice log under {folder}")
    return dict(table)


# ===========================================================================
# Table
# ===========================================================================

def markdown(table, title):
    """Rows ordered by elapsed time, longest first, with a total for each
    configuration and for the whole run."""
    lines = [f"The table below is written by `tools/bench_times.py` from the run folders of {title}. "
             "It sums the times that ngspice prints, over every run of each bench and each planted "
             "fault, in minutes.",
             "",
             "| Configuration | Bench or fault | Runs | Analysis (min) | Elapsed (min) |",
             "|---|---|---|---|---|"]
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    silent = []
    for key, (runs, analysis, elapsed, untimed) in sorted(table.items(), key=lambda item: (item[0][0], -item[1][2])):
        configuration, kind, name = key
        label = f"fault {name}" if kind == "fault" else name
        lines.append(f"| {configuration} | {label} | {runs} | {analysis / 60:.1f} | {elapsed / 60:.1f} |")
        for total in (totals[configuration], totals["all"]):
            total[0] += runs
            total[1] += analysis
            total[2] += elapsed
        if untimed:
            silent.append(f"{label} ({configuration}): {untimed} of {runs}")
    for configuration in sorted(name for name in totals if name != "all"):
        runs, analysis, elapsed = totals[configuration]
        lines.append(f"| {configuration} | total | {runs} | {analysis / 60:.1f} | {elapsed / 60:.1f} |")
    runs, analysis, elapsed = totals["all"]
    lines.append(f"| all | total | {runs} | {analysis / 60:.1f} | {elapsed / 60:.1f} |")
    if silent:
        lines += ["", "Runs that printed no time, counted as none: " + "; ".join(silent) + "."]
    return "\n".join(lines) + "\n"


def replace_section(text, table):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TimeError("the README must hold each bench-time marker once, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{table}{END}{tail}"


def configurations_of(root):
    names = sorted(path.stem for path in (Path(root) / "signoff").glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if not names:
        raise TimeError("no configuration in signoff/")
    return names


def main():
    parser = argparse.ArgumentParser(description="ngspice time of every bench and fault")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--title", default="the last sign-off")
    parser.add_argument("--print", action="store_true", help="print the table, leave the README")
    options = parser.parse_args()
    try:
        table = markdown(collect(options.build, configurations_of(ROOT)), options.title)
        if options.print:
            print(table, end="")
        else:
            readme = Path(options.readme)
            readme.write_text(replace_section(readme.read_text(), table))
    except (OSError, TimeError) as problem:
        print(f"bench_times: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
