#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# derive.py    a2, VREF and box drift from VBE(T)
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import wrdata                  # noqa: E402
from model.wrdata import TableError       # noqa: E402

# ---------------------------------------------------------------------------
# constants
# ---------------------------------------------------------------------------

T_LOW       = -40.0
T_HIGH      = 125.0
T_ROOM      = 27.0
MAX_STEP    = 10.0
MIN_ROWS    = 4
A2_DESIGN   = -0.6
TABLE_NAME  = "dev_vbe.txt"

# table columns: QY, then BJT2 at 19, 15 and 23 nA
COLUMNS     = ("v(e1)", "v(c2)", "v(c2_15)", "v(c2_23)")
SENSITIVITY = {"drift_15na_ppm": "v(c2_15)", "drift_23na_ppm": "v(c2_23)"}


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------

def read_table(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")

    table = wrdata.read_table(path, ("temp-sweep", "temp", "temperature"), minimum_rows=MIN_ROWS)
    if tuple(table.names[1:]) != COLUMNS:
        raise TableError(f"{path}: header {' '.join(table.names)!r} is not "
                         f"'temp-sweep {' '.join(COLUMNS)}'")
    data = table.data

    temp = data[:, 0]
    if np.any(np.diff(temp) <= 0):
        raise TableError(f"{path}: temperatures do not rise monotonically")
    if temp[0] > T_LOW + 1e-6 or temp[-1] < T_HIGH - 1e-6:
        raise TableError(f"{path}: sweep {temp[0]:g} to {temp[-1]:g} C does not cover "
                         f"{T_LOW:g} to {T_HIGH:g} C")
    if np.max(np.diff(temp)) > MAX_STEP:
        raise TableError(f"{path}: temperature step above {MAX_STEP:g} C, table is short")
    if np.any((data[:, 1:] <= 0.1) | (data[:, 1:] >= 1.2)):
        raise TableError(f"{path}: VBE outside 0.1 to 1.2 V")

    window = (temp >= T_LOW - 1e-6) & (temp <= T_HIGH + 1e-6)
    table = {"temp": temp[window]}
    for index, name in enumerate(COLUMNS, start=1):
        table[name] = data[window, index]
    return table


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def box_drift(vref):
    vref = np.asarray(vref)
    return (vref.max() - vref.min()) / (vref.mean() * (T_HIGH - T_LOW)) * 1e6


def drift_at(vbe1, vbe2, a2):
    if np.mean(vbe1) + a2 * np.mean(vbe2) <= 0:
        return math.inf
    return float(box_drift(vbe1 + a2 * vbe2))


def optimum_a2(vbe1, vbe2, low=-1.0, high=0.0):
    # The range max-min is convex in a2 and the mean is affine, so the ratio
    # has one minimum. A coarse grid brackets it and golden section refines it.
    grid = np.linspace(low, high, 2001)
    drifts = np.array([drift_at(vbe1, vbe2, a2) for a2 in grid])
    best = int(np.argmin(drifts))
    if not math.isfinite(drifts[best]):
        raise TableError("no a2 in the search range gives a positive VREF")
    left = grid[max(best - 1, 0)]
    right = grid[min(best + 1, len(grid) - 1)]

    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if drift_at(vbe1, vbe2, inner_left) <= drift_at(vbe1, vbe2, inner_right):
            right = inner_right
        else:
            left = inner_left
    return 0.5 * (left + right)


def value_at(temp, values, point):
    # cubic through the four nearest rows
    nearest = np.sort(np.argsort(np.abs(temp - point))[:4])
    coefficients = np.polyfit(temp[nearest] - point, values[nearest], 3)
    return float(coefficients[-1])


def taylor(temp, values, about=T_ROOM, order=3):
    """Coefficients c0, c1, ... of values in powers of (T - about)."""
    return np.polyfit(np.asarray(temp) - about, values, order)[::-1]


def curvature_a2(vbe1_terms, vbe2_terms):
    """The a2 at which the second-order terms of VBE1 + a2 VBE2 cancel."""
    return -vbe1_terms[2] / vbe2_terms[2]


def taylor_vref(vbe1_terms, vbe2_terms, a2):
    """VREF and its slope at the expansion point."""
    return vbe1_terms[0] + a2 * vbe2_terms[0], vbe1_terms[1] + a2 * vbe2_terms[1]


def derive(table):
    temp = table["temp"]
    vbe1 = table["v(e1)"]
    vbe2 = table["v(c2)"]
    figures = {}

    a2 = optimum_a2(vbe1, vbe2)
    figures["a2_opt"] = a2
    figures["vref_opt_27"] = value_at(temp, vbe1 + a2 * vbe2, T_ROOM)
    figures["drift_opt_ppm"] = drift_at(vbe1, vbe2, a2)

    figures["vref_27"] = value_at(temp, vbe1 + A2_DESIGN * vbe2, T_ROOM)
    figures["drift_ppm"] = drift_at(vbe1, vbe2, A2_DESIGN)

    for name, column in SENSITIVITY.items():
        figures[name] = drift_at(vbe1, table[column], A2_DESIGN)

    return figures


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], TABLE_NAME)
    else:
        print("derive.py: error: give the table's path or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures = derive(read_table(path))
    except TableError as error:
        print(f"derive.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
