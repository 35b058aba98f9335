#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  -  Datasheet plots from a sign-off run's folders
# ---------------------------------------------------------------------------
"""Draws the datasheet's plots from what signoff leaves under a run folder.

    python3 doc/plots.py build/signoff/fencol doc
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from column_post import KIND_READBACK, MeasureError, logic_level, read_operations  # noqa: E402
from snm import SnmError, read_butterfly  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
VDD = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98, "sf_cold": 1.62, "fs_hot": 1.62}
SIGNALS = ("v(xcore.a)", "v(xcore.b)", "v(xcore.r)", "v(xcore.xpulse.t)",
           "v(xcore.pulse)", "v(cmp_clk)")


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def measure(text, name):
    """The one value printed as 'name = number' in an ngspice log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise PlotError(f"no line '{name} = ...'")
    if len(set(found)) > 1:
        raise PlotError(f"'{name}' printed with different values: {', '.join(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"unparsed value of {name}: {found[0]}") from None


def samples(folder, bench, corner, name):
    """One figure from every mismatch sample of a bench at a corner."""
    runs = sorted((folder / bench).glob(f"{corner}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise PlotError(f"{folder / bench}: no samples at {corner}")
    return np.array([measure(log_text(run), name) for run in runs])


def log_text(run):
    """The run's ngspice log followed by its post script's log, if any."""
    text = (run / "run.log").read_text()
    post = run / "post.log"
    return text + "\n" + post.read_text() if post.is_file() else text


def transfer(text, vdd):
    """(count, code) of every counting operation in a column log."""
    points = []
    for index, record in enumerate(read_operations(text)):
        if int(round(record["kind"])) == KIND_READBACK:
            continue
        code = sum(logic_level(record[f"b{bit}"], vdd, f"operation {index} bit {bit}") << bit
                   for bit in range(5))
        points.append((int(round(record["expect"])), code))
    return points


def waveforms(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    names = lines[0].split()
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]
                          if line.strip()])
    except ValueError as problem:
        raise PlotError(f"{path}: {problem}") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise PlotError(f"{path}: expected {len(names)} columns of data")
    return {name: table[:, column] for column, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def figure(width=6.0, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(width, height), dpi=110)
    axis.grid(True, color="0.85", linewidth=0.6)
    return plt, fig, axis


def plot_transfer(folder, out):
    plt, fig, axis = figure()
    axis.plot([0, 16], [0, 16], color="0.6", linewidth=0.8, label="ideal")
    for shift, corner in zip(np.linspace(-0.2, 0.2, len(CORNERS)), CORNERS):
        text = (folder / "column" / corner / "run.log").read_text()
        counts, codes = zip(*sorted(transfer(text, VDD[corner])))
        axis.plot(np.array(counts) + shift, codes, "o", markersize=3, label=corner)
    axis.set_xlabel("count of matched rows")
    axis.set_ylabel("code")
    axis.set_xticks(range(0, 17, 2))
    axis.set_yticks(range(0, 17, 2))
    axis.legend(fontsize=7, ncol=3)
    axis.set_title("Transfer, extracted array, five corners", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "fencol_transfer.png")
    plt.close(fig)


def plot_operation(folder, out):
    data = waveforms(folder / "pulse_trip" / "tt" / "operation.txt")
    missing = [name for name in SIGNALS if name not in data]
    if missing:
        raise PlotError(f"operation.txt lacks {', '.join(missing)}")
    time = data["time"] * 1e9
    window = (time > 190) & (time < 290)
    plt, fig, axis = figure(6.4, 4.0)
    for name, label in zip(SIGNALS[:4], ("A", "B", "R", "T")):
        axis.plot(time[window], data[name][window], linewidth=1.0, label=label)
    axis.plot(time[window], 0.15 * data["v(xcore.pulse)"][window], linewidth=0.8,
              color="0.3", label="PULSE (scaled)")
    axis.plot(time[window], 0.15 * data["v(cmp_clk)"][window] - 0.35, linewidth=0.8,
              color="0.55", label="CMP_CLK (scaled)")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, ncol=3, loc="lower left")
    axis.set_title("One operation at count 16, tt", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "fencol_operation.png")
    plt.close(fig)


def plot_butterfly(folder, out, corner="sf_cold"):
    values = samples(folder, "hold_snm", corner, "snm_mv")
    worst = int(np.argmin(values)) + 1
    curves = read_butterfly(folder / "hold_snm" / f"{corner}_sample_{worst}" / "butterfly.txt")
    plt, fig, axis = figure(4.0, 4.0)
    axis.plot(curves.sweep, curves.forced_q, linewidth=1.0, label="QB with Q forced")
    axis.plot(curves.forced_qb, curves.sweep, linewidth=1.0, label="Q with QB forced")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_aspect("equal")
    axis.legend(fontsize=7)
    axis.set_title(f"Hold butterfly, {corner} sample {worst}, SNM {values.min():.0f} mV",
                   fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "fencol_butterfly.png")
    plt.close(fig)


def plot_histograms(folder, out):
    steps = samples(folder, "bitline_step", "tt", "step_mv")
    offsets = samples(folder, "comparator_offset", "tt", "offset_mv")
    plt, fig, axis = figure(6.4, 3.0)
    fig.clear()
    left, right = fig.subplots(1, 2)
    left.hist(steps, bins=10, color="tab:blue")
    left.set_xlabel("one-row step (mV)")
    left.set_ylabel("samples")
    left.set_title(f"Step, tt, sigma/mean {steps.std(ddof=1) / steps.mean():.3f}", fontsize=9)
    right.hist(offsets, bins=10, color="tab:orange")
    right.set_xlabel("comparator offset (mV)")
    right.set_title(f"Offset, tt, sigma {offsets.std(ddof=1):.2f} mV", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "fencol_mismatch.png")
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, out = Path(argv[1]) / "spec", Path(argv[2])
    try:
        plot_transfer(folder, out)
        plot_operation(folder, out)
        plot_butterfly(folder, out)
        plot_histograms(folder, out)
    except (OSError, PlotError, MeasureError, SnmError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
