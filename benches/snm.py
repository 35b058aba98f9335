# ---------------------------------------------------------------------------
# snm.py  -  static noise margin from a butterfly
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS     = 50
COVER_FRACTION = 0.01    # of VDD, allowed gap at each end of a sweep
MIN_LOBE       = 0.5e-3  # V, a smaller lobe means the cell is not bistable


class SnmError(Exception):
    pass


@dataclass
class Butterfly:
    sweep: np.ndarray
    forced_q: np.ndarray    # qb read while q is forced
    forced_qb: np.ndarray   # q read while qb is forced


@dataclass
class Margin:
    lobe1: float   # q low, qb high
    lobe2: float   # q high, qb low

    @property
    def snm(self):
        return min(self.lobe1, self.lobe2)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_butterfly(path):
    """Reads three columns (sweep, qb with q forced, q with qb forced) as
    written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and len(fields) == 3 and not any(map(_is_number, fields)):
                continue
            raise SnmError(f"{path}:{number}: cannot parse '{line.strip()}'")
        if len(values) != 3:
            raise SnmError(f"{path}:{number}: expected 3 columns, found {len(values)}")
        rows.append(values)

    if not rows:
        raise SnmError(f"{path}: no data")
    table = np.array(rows)
    return Butterfly(table[:, 0], table[:, 1], table[:, 2])


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _check_curve(name, sweep, response, vdd):
    if len(sweep) < MIN_POINTS:
        raise SnmError(f"{name}: {len(sweep)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise SnmError(f"{name}: value that is not a finite number")
    if np.any(np.diff(sweep) <= 0):
        raise SnmError(f"{name}: sweep does not rise monotonically")

    gap = COVER_FRACTION * vdd
    if sweep[0] > gap or sweep[-1] < vdd - gap:
        raise SnmError(f"{name}: sweep runs {sweep[0]:.4g} V to {sweep[-1]:.4g} V, "
                       f"not 0 to {vdd:.4g} V (truncated)")


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def _rotate(q, qb):
    return (q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2)


def _diagonal_gap(butterfly, vdd):
    """Curve A less curve B along each line of slope one, on a common grid of
    the rotated axis u = (q - qb) / root two.

    Both curves are drawn in the (q, qb) plane and turned by 45 degrees. Along
    each line of slope one the gap between the curves is the diagonal of the
    square whose opposite corners sit on them."""
    if vdd <= 0:
        raise SnmError(f"supply {vdd} V is not positive")
    sweep = np.asarray(butterfly.sweep, dtype=float)
    forced_q = np.asarray(butterfly.forced_q, dtype=float)
    forced_qb = np.asarray(butterfly.forced_qb, dtype=float)
    if not (len(sweep) == len(forced_q) == len(forced_qb)):
        raise SnmError("curves differ in length")
    _check_curve("curve with q forced", sweep, forced_q, vdd)
    _check_curve("curve with qb forced", sweep, forced_qb, vdd)

    # rotate both curves
    u_a, v_a = _rotate(sweep, forced_q)
    u_b, v_b = _rotate(forced_qb, sweep)
    if np.any(np.diff(u_a) <= 0) or np.any(np.diff(u_b) >= 0):
        raise SnmError("a transfer curve rises with its input, so it is no inverter")
    u_b, v_b = u_b[::-1], v_b[::-1]

    # common grid
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise SnmError("curves share no diagonal, so they do not cross")
    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]
    return u, np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)


def extract(butterfly, vdd):
    """Side of the largest square in each lobe, in volts: the lobe's largest
    diagonal gap over root two."""
    u, gap = _diagonal_gap(butterfly, vdd)

    # lobes
    lobe1 = max(gap.max(), 0.0) / math.sqrt(2)
    lobe2 = max(-gap.min(), 0.0) / math.sqrt(2)
    if min(lobe1, lobe2) < MIN_LOBE:
        raise SnmError(f"curves do not cross three times (lobes {lobe1 * 1e3:.2f} mV "
                       f"and {lobe2 * 1e3:.2f} mV), so the cell is not bistable")
    if u[np.argmax(gap)] > u[np.argmin(gap)]:
        raise SnmError("lobes lie on the wrong sides of the diagonal, so the curves "
                       "are swapped or not inverting")
    return Margin(lobe1, lobe2)


def write_margin(butterfly, vdd, old_q_high):
    """Write margin from the write-mode butterfly, in volts.

    A write leaves one crossing, the new state. The margin is the side of the
    smallest square that fits between the curves in the half of the plane
    that holds the old state (q > qb when q held a one). Where the curves
    still close a lobe in that half the write fails, and the margin is minus
    the side of the largest square in that lobe."""
    u, gap = _diagonal_gap(butterfly, vdd)
    if old_q_high:
        side = gap[u >= 0.0]
    else:
        side = -gap[u <= 0.0]
    if len(side) == 0:
        raise SnmError("curves share no diagonal on the old state's side")
    return side.min() / math.sqrt(2)
