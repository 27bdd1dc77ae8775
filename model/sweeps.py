# -----------------------------------------------------------------------------
# sweeps.py    temperature sweeps, joined, and their box drift
# -----------------------------------------------------------------------------

import numpy as np

from model.wrdata import TableError


def join_sweeps(pieces, match, compare=1):
    """One rising sweep out of pieces that each start from an operating point of their own.

    Every piece holds the temperature in its first column. A temperature that
    two pieces share is kept once, and the `compare` columns after it must
    agree within `match` there, or the pieces found two solutions.
    """
    data = np.vstack(pieces)
    data = data[np.argsort(data[:, 0], kind="stable")]
    repeated = np.flatnonzero(np.diff(data[:, 0]) == 0)
    for k in repeated:
        difference = float(np.max(np.abs(data[k + 1, 1:1 + compare] - data[k, 1:1 + compare])))
        if difference > match:
            raise TableError(f"sweeps differ by {difference * 1e3:.3g} mV at {data[k, 0]:g} C")
    return np.delete(data, repeated + 1, axis=0)


def box_drift_ppm(temp_c, vref):
    """Box drift of each row of vref: max - min over the mean and the span, in ppm/C."""
    vref = np.atleast_2d(vref)
    span = temp_c[-1] - temp_c[0]
    mean = np.trapezoid(vref, temp_c, axis=1) / span
    return (vref.max(axis=1) - vref.min(axis=1)) / (mean * span) * 1e6
