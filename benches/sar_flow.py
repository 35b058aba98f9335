#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sar_flow.py  -  Slack, route and energy of the SAR logic flow
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
RUN_PATH = Path("sky130hd") / "fencol_sar" / "base"
ROUTE_METRIC = "detailedroute__route__drc_errors"

SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
ENDPOINT = re.compile(r"^\S+ \(\S+\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
TABLE_HEAD = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")
TIMESCALE = re.compile(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end")
UNIT_SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def corner_slacks(text, name):
    """Worst setup and hold slack in one corner's end-point summary."""
    worst = {"setup": None, "hold": None}
    check = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or TABLE_HEAD.match(line):
            continue

        section = SECTION.match(line)
        if section:
            check = "setup" if section.group(1).startswith("max") else "hold"
            continue

        endpoint = ENDPOINT.match(line)
        if not endpoint or check is None:
            raise ReportError(f"{name} line {number} is not understood: {line}")
        required, actual, slack, verdict = endpoint.groups()
        slack = float(slack)
        expected = float(required) - float(actual) if check == "setup" else float(actual) - float(required)
        if abs(expected - slack) > 0.015 or (verdict == "VIOLATED") != (slack < 0):
            raise ReportError(f"{name} line {number} does not add up: {line}")
        worst[check] = slack if worst[check] is None else min(worst[check], slack)

    for check, value in worst.items():
        if value is None:
            raise ReportError(f"{name} holds no {check} check")
    return worst["setup"], worst["hold"]


def worst_slacks(reports):
    """Worst setup and hold slack over every corner, from {corner: text}."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise ReportError(f"no timing report for corner {', '.join(missing)}")
    slacks = [corner_slacks(reports[corner], f"corner {corner}") for corner in CORNERS]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# ---------------------------------------------------------------------------
# Route
# ---------------------------------------------------------------------------

def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"route metrics hold no count under {ROUTE_METRIC}")
    return value


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def total_power(text):
    """Total power in watts from an OpenSTA power report."""
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError("the power report has no single total line")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise ReportError("the power report's total line holds no numbers") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ReportError("the power report's total does not add up")
    return total


def dump_seconds(text):
    """Time between the first and the last time step of a VCD dump."""
    scale = TIMESCALE.search(text)
    if not scale:
        raise ReportError("the dump has no timescale")
    unit = int(scale.group(1)) * UNIT_SECONDS[scale.group(2)]
    steps = [int(line[1:]) for line in text.splitlines() if re.fullmatch(r"#\d+", line.strip())]
    if len(steps) < 2 or steps[-1] <= steps[0]:
        raise ReportError("the dump spans no time")
    return (steps[-1] - steps[0]) * unit


# ---------------------------------------------------------------------------
# Flow results
# ---------------------------------------------------------------------------

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    reports = work / "reports" / RUN_PATH
    logs = work / "logs" / RUN_PATH
    setup, hold = worst_slacks({corner: read(reports / f"6_timing_{corner}.rpt")
                                for corner in CORNERS})
    power = total_power(read(reports / "6_power_typical.rpt"))
    return {"setup_slack_ns": setup,
            "hold_slack_ns": hold,
            "route_violations": route_violations(read(logs / "5_2_route.json")),
            "logic_energy_pj": power * dump_seconds(read(work / "power_tb.vcd")) * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--script", type=Path, default=ROOT / "flow" / "run.sh")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    options = parser.parse_args(argv)

    # The flow's own output stays in a log, so that no line of it can be read
    # as a figure.
    log = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "sar_flow.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        run = subprocess.run([str(options.script)], stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"sar_flow: the flow stopped with exit code {run.returncode}, log in {log}",
              file=sys.stderr)
        return 1

    try:
        values = figures(options.work)
    except ReportError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
