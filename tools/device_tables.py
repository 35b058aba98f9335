#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# device_tables.py  -  SKY130 device and inverter tables at tt
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

VDD           = 1.8
TEMP          = 27
WIDTH         = 1.0                     # um
LENGTHS       = [0.15, 0.5, 1.0, 4.0]   # um
GM_ID_ROWS    = [4, 6, 8, 10, 12, 14, 16, 18, 20, 22]
VGS_STEP      = 0.005
LEAKAGE_FLOOR = 1e-9                    # A per um of width
DIFFUSION     = 0.29                    # um, source and drain extension

DEVICES = {
    "nfet_01v8":     {"polarity": 1,  "least_length": 0.15},
    "pfet_01v8":     {"polarity": -1, "least_length": 0.15},
    "nfet_01v8_lvt": {"polarity": 1,  "least_length": 0.15},
    "pfet_01v8_lvt": {"polarity": -1, "least_length": 0.35},
}

INVERTER_SIZES = [(0.42, 0.84), (0.84, 1.68), (1.68, 3.36)]   # wn, wp in um
INVERTER_LOADS = [2, 5, 10, 20]                                # fF
INPUT_EDGE_PS  = 100

MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def model_header():
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in MODEL_FILES:
        path = combined / name
        if not path.is_file():
            raise TableError(f"model file {path} is missing")
        lines.append(f".include {path}")
    lines.append(f".temp {TEMP}")
    return "\n".join(lines)


def mosfet(name, drain, gate, source, bulk, device, width, length):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} "
            f"w={width} l={length} ad={area:.4f} as={area:.4f} "
            f"pd={perimeter:.4f} ps={perimeter:.4f}")


def simulate(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n{model_header()}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    failed = re.search(r"^\s*error|error:", result.stdout + result.stderr,
                       re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise TableError(f"ngspice failed on {deck}, see {log}")


def read_columns(path, count):
    if not path.is_file():
        raise TableError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or number == 1:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: cannot parse '{line.strip()}'")
        if len(values) != count:
            raise TableError(f"{path}:{number}: expected {count} columns")
        rows.append(values)
    if not rows:
        raise TableError(f"{path} holds no data")
    return np.array(rows)


# ---------------------------------------------------------------------------
# Device sweeps
# ---------------------------------------------------------------------------

def device_lengths(device):
    least = DEVICES[device]["least_length"]
    return [max(length, least) for length in LENGTHS]


def sweep_device(folder, device):
    """Gate sweep at |VDS| = VDD/2 for every length, then the on current at
    |VGS| = |VDS| = VDD."""
    sign = DEVICES[device]["polarity"]
    lengths = device_lengths(device)
    lines = [f"vg g 0 0", f"vd d 0 {sign * VDD / 2}"]
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"vs{index} s{index} 0 0")
        lines.append(mosfet(f"xm{index}", "d", "g", f"s{index}", "0", device, WIDTH, length))
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        vectors += [f"i(vs{index})", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[cgg]"]

    stop = sign * VDD
    step = sign * VGS_STEP
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"dc vg 0 {stop} {step}",
        f"wrdata sweep.txt {' '.join(vectors)}",
        f"alter vd dc={stop}",
        f"dc vg {stop} {stop} {step}",
        f"wrdata on.txt {' '.join(vectors)}",
        ".endc",
    ]
    simulate(folder, device, "\n".join(lines))

    columns = 1 + 4 * len(lengths)
    sweep = read_columns(folder / "sweep.txt", columns)
    on = read_columns(folder / "on.txt", columns)
    (folder / "sweep.txt").rename(folder / f"{device}.sweep.txt")
    (folder / "on.txt").rename(folder / f"{device}.on.txt")

    results = []
    for index, length in enumerate(lengths):
        base = 1 + 4 * index
        results.append({
            "length": length,
            "vgs": np.abs(sweep[:, 0]),
            "id": np.abs(sweep[:, base]),
            "gm": np.abs(sweep[:, base + 1]),
            "gds": np.abs(sweep[:, base + 2]),
            "cgg": np.abs(sweep[:, base + 3]),
            "id_on": abs(on[-1, base]),
        })
    return results


def gm_id_rows(curve):
    """Takes each listed gm/ID at the highest gate voltage that reaches it.
    The pfet models bend in weak inversion, so gm/ID is not monotonic in VGS
    and cannot serve as an interpolation axis directly."""
    gm_id = curve["gm"] / np.maximum(curve["id"], 1e-18)
    rows = []
    for target in GM_ID_ROWS:
        above = np.nonzero(gm_id[:-1] >= target)[0]
        if len(above) == 0 or gm_id[-1] >= target:
            continue
        low = above[-1]
        share = (gm_id[low] - target) / (gm_id[low] - gm_id[low + 1])
        pick = lambda values: float(values[low] + share * (values[low + 1] - values[low]))
        id_value = pick(curve["id"])
        if id_value < LEAKAGE_FLOOR * WIDTH:
            continue
        gm = pick(curve["gm"])
        rows.append((target, pick(curve["vgs"]), id_value / WIDTH * 1e6,
                     gm / pick(curve["gds"]), gm / (2 * math.pi * pick(curve["cgg"])) / 1e9))
    return rows


# ---------------------------------------------------------------------------
# Inverter delay
# ---------------------------------------------------------------------------

def inverter_delays(folder):
    edge = INPUT_EDGE_PS * 1e-12
    period = 4e-9
    lines = [f"vsup vdd 0 {VDD}",
             f"vin a 0 pulse(0 {VDD} 0.5n {edge} {edge} {period / 2 - edge} {period})"]
    measures = []
    index = 0
    for wn, wp in INVERTER_SIZES:
        for load in INVERTER_LOADS:
            out = f"y{index}"
            lines.append(mosfet(f"xn{index}", out, "a", "0", "0", "nfet_01v8", wn, 0.15))
            lines.append(mosfet(f"xp{index}", out, "a", "vdd", "vdd", "pfet_01v8", wp, 0.15))
            lines.append(f"cl{index} {out} 0 {load}f")
            half = VDD / 2
            measures.append(f"meas tran fall{index} trig v(a) val={half} rise=1 "
                            f"targ v({out}) val={half} fall=1")
            measures.append(f"meas tran rise{index} trig v(a) val={half} fall=1 "
                            f"targ v({out}) val={half} rise=1")
            measures.append(f"echo \"delay {index} $&fall{index} $&rise{index}\" >> delays.txt")
            index += 1
    lines += [".control", "set num_threads=1", "tran 1p 4.5n"] + measures + [".endc"]
    simulate(folder, "inverter", "\n".join(lines))

    found = {}
    path = folder / "delays.txt"
    if not path.is_file():
        raise TableError(f"{path} was not written")
    for line in path.read_text().splitlines():
        fields = line.split()
        try:
            found[int(fields[1])] = (float(fields[2]), float(fields[3]))
        except (IndexError, ValueError):
            raise TableError(f"{path}: cannot parse '{line.strip()}'")

    rows = []
    index = 0
    for wn, wp in INVERTER_SIZES:
        for load in INVERTER_LOADS:
            if index not in found:
                raise TableError(f"inverter {wn}/{wp} into {load} fF was not measured")
            fall, rise = found[index]
            rows.append((wn, wp, load, fall * 1e12, rise * 1e12, (fall + rise) / 2 * 1e12))
            index += 1
    return rows


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def banner(version):
    return [f"# Generated by tools/device_tables.py; do not edit by hand.",
            f"# SKY130 device models at tt, {TEMP} C, {version}, one thread."]


def table(header, rows, formats):
    cells = [header] + [[format(value, spec) for value, spec in zip(row, formats)] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in cells]


def write_device(folder, device, curves, version):
    lines = banner(version)
    lines.append(f"# sky130_fd_pr__{device}, W = {WIDTH} um, |VDS| = {VDD / 2} V, magnitudes")
    lines.append(f"# Each gm/ID is taken at the highest VGS that reaches it, above "
                 f"{LEAKAGE_FLOOR * 1e9:g} nA/um. fT is gm / (2 pi Cgg).")
    if DEVICES[device]["least_length"] > LENGTHS[0]:
        lines.append(f"# The kit's least length for this device is "
                     f"{DEVICES[device]['least_length']} um, which replaces {LENGTHS[0]} um.")
    lines.append("")
    rows = []
    for curve in curves:
        rows += [(curve["length"],) + row for row in gm_id_rows(curve)]
    lines += table(["L_um", "gm_id_per_V", "vgs_V", "id_w_uA_um", "gm_gds", "ft_GHz"],
                   rows, [".2f", ".0f", ".3f", ".3g", ".3g", ".3g"])
    lines.append("")
    lines.append(f"# on current, |VGS| = |VDS| = {VDD} V")
    lines += table(["L_um", "id_w_uA_um"],
                   [(curve["length"], curve["id_on"] / WIDTH * 1e6) for curve in curves],
                   [".2f", ".1f"])
    (folder / f"{device}.txt").write_text("\n".join(lines) + "\n")


def write_inverter(folder, rows, version):
    lines = banner(version)
    lines.append(f"# Inverter of nfet_01v8 and pfet_01v8, L = 0.15 um, VDD = {VDD} V, "
                 f"{INPUT_EDGE_PS} ps input ramp, 50% to 50%")
    lines.append("")
    lines += table(["wn_um", "wp_um", "load_fF", "fall_ps", "rise_ps", "mean_ps"],
                   rows, [".2f", ".2f", ".0f", ".1f", ".1f", ".1f"])
    (folder / "inverter_delay.txt").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise TableError("ngspice is not installed")
    for line in text.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    raise TableError("ngspice -v printed no version")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "doc" / "tables"))
    parser.add_argument("--work", help="keep decks and logs in this folder")
    arguments = parser.parse_args()

    try:
        version = ngspice_version()
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory() as scratch:
            work = Path(arguments.work or scratch)
            work.mkdir(parents=True, exist_ok=True)
            for device in DEVICES:
                write_device(out, device, sweep_device(work, device), version)
            write_inverter(out, inverter_delays(work), version)
    except TableError as error:
        print(f"device_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
