# -----------------------------------------------------------------------------
# fit.py    model parameters from the device and block sweeps
# -----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from model import equations as eq
from model.wrdata import TableError, read_table

# -----------------------------------------------------------------------------
# sweeps of model_devices.sp
# -----------------------------------------------------------------------------

TEMP_SCALES  = ("temp-sweep",)
TEMP_LOW     = -40.0
TEMP_HIGH    = 125.0
TEMP_STEP    = 5.0
SWEEP_ROWS   = int(round((TEMP_HIGH - TEMP_LOW) / TEMP_STEP)) + 1

# forced currents of model_devices.sp, one instance each
LEVELS_A = {
    "qy":   (6e-6, 9e-6, 13e-6, 18e-6, 26e-6),
    "qz":   (0.10e-6, 0.15e-6, 0.22e-6, 0.32e-6, 0.47e-6),
    "bjt2": (10e-9, 14e-9, 19e-9, 26e-9, 36e-9),
}
PREFIX = {"qy": "y", "qz": "z", "bjt2": "t"}
RESISTOR_VOLTS = 0.1
TAP_VOLTS      = 5e-3      # the same field as the unit's 0.1 V
LEAK_FIT_FROM_C = 60.0     # gmin current hides the junction below this

# fit quality the model stands on
MAX_VBE_RESIDUAL_V = 150e-6
MAX_R_RESIDUAL     = 1e-4


class FitError(Exception):
    pass


class Fitted(NamedTuple):
    devices: dict          # role -> equations.Device
    beta: dict             # role -> coefficients of equations.current_gain
    rth_k_per_w: float
    leak_27_a: float
    leak_ea_ev: float
    r27_ohm: float         # unit rppd
    tc1: float
    tc2: float
    tap_r27_ohm: float     # tap rppd of the fine segment
    tap_tc1: float
    tap_tc2: float
    residual_v: dict       # role -> worst |fit - sweep| in V


def device_columns():
    names = []
    for role in ("qy", "qz"):
        tag = PREFIX[role]
        for k in range(1, 6):
            names += [f"v(b{tag}{k})", f"i(vb{tag}{k})", f"i(vs{tag}{k})"]
    names += [f"v(dh{k})" for k in range(1, 6)]
    for k in range(1, 6):
        names += [f"v(bt{k})", f"i(et{k})", f"i(vst{k})"]
    return names + ["i(vra)", "i(vta)"]


def read_sweep(path, columns):
    table = read_table(path, TEMP_SCALES, minimum_rows=SWEEP_ROWS, columns=columns)
    temp = table.scale
    expected = np.linspace(TEMP_LOW, TEMP_HIGH, SWEEP_ROWS)
    if temp.size != SWEEP_ROWS or np.max(np.abs(temp - expected)) > 1e-6:
        raise TableError(f"{path}: temperatures are not {TEMP_LOW:g} to {TEMP_HIGH:g} C "
                         f"in {TEMP_STEP:g} C steps")
    return table


def role_points(table, role):
    """Temperature, IC, IE and VBE of one role at every level, stacked."""
    tag = PREFIX[role]
    temp_k = eq.kelvin(table.scale)
    points = []
    for k, level in enumerate(LEVELS_A[role], start=1):
        if role == "bjt2":
            vbe = table.real(f"v(bt{k})")
            base = -table.real(f"i(et{k})")
            ic = level - table.real(f"i(vst{k})")
            ie = ic + base
        else:
            vbe = table.real(f"v(b{tag}{k})")
            base = table.real(f"i(vb{tag}{k})")
            ie = level - table.real(f"i(vs{tag}{k})")
            ic = ie - base
        if np.any(ic <= 0) or np.any(base <= 0):
            raise FitError(f"{role}: collector or base current is not positive")
        points.append((temp_k, ic, ie, vbe))
    return [np.concatenate(column) for column in zip(*points)]


# -----------------------------------------------------------------------------
# fits
# -----------------------------------------------------------------------------

def fit_device(temp_k, ic, ie, vbe):
    start = np.array([np.log(1.2e-17), 1.018, 2.3, 1.056, 28.5, 5.3])
    scales = np.array([1.0, 0.01, 0.1, 0.01, 10.0, 1.0])

    def device(p):
        return eq.Device(np.exp(p[0]), *p[1:])

    def residual(p):
        return (eq.vbe_v(device(p), ic, ie, temp_k) - vbe) * 1e3

    result = least_squares(residual, start, x_scale=scales, max_nfev=2000)
    if not result.success:
        raise FitError(f"VBE fit did not converge: {result.message}")
    fitted = device(result.x)
    return fitted, float(np.max(np.abs(eq.vbe_v(fitted, ic, ie, temp_k) - vbe)))


def fit_beta(temp_k, ic, ie):
    beta = ic / (ie - ic)
    design = np.column_stack([np.ones_like(ic), np.log(ic), eq.NOMINAL_K / temp_k,
                              np.log(temp_k / eq.NOMINAL_K)])
    coefficients, *_ = np.linalg.lstsq(design, np.log(beta), rcond=None)
    return tuple(float(c) for c in coefficients)


def fit_heating(device, beta, table):
    """Thermal resistance of one QY instance from its self-heated copies."""
    temp_k = eq.kelvin(table.scale)
    temps, ies, vbes = [], [], []
    for k, level in enumerate(LEVELS_A["qy"], start=1):
        temps.append(temp_k)
        ies.append(np.full_like(temp_k, level))
        vbes.append(table.real(f"v(dh{k})"))
    temp_k, ie, measured = map(np.concatenate, (temps, ies, vbes))
    ic = eq.collector_current_a(ie, eq.current_gain(beta, ie, temp_k))

    def residual(p):
        rise = eq.heating_k(p[0] * 1e3, ie, measured)
        return (eq.vbe_v(device, ic, ie, temp_k + rise) - measured) * 1e3

    result = least_squares(residual, [10.0])
    return float(result.x[0] * 1e3)


def fit_leakage(table):
    temp_c = table.scale
    current = np.mean([table.real(f"i(vst{k})") for k in range(1, 6)], axis=0)
    use = temp_c >= LEAK_FIT_FROM_C
    if np.any(current[use] <= 0):
        raise FitError("BJT2 substrate current is not positive above "
                       f"{LEAK_FIT_FROM_C:g} C")
    x = 1 / eq.NOMINAL_K - 1 / eq.kelvin(temp_c[use])
    slope, intercept = np.polyfit(x, np.log(current[use]), 1)
    return float(np.exp(intercept)), float(slope * eq.BOLTZMANN_EV_PER_K)


def fit_resistor(table, column, volts):
    temp_c = table.scale
    resistance = volts / np.abs(table.real(column))
    delta = temp_c - 27.0
    design = np.column_stack([np.ones_like(delta), delta, delta ** 2])
    (r27, slope, curve), *_ = np.linalg.lstsq(design, resistance, rcond=None)
    worst = np.max(np.abs(design @ [r27, slope, curve] - resistance)) / r27
    if worst > MAX_R_RESIDUAL:
        raise FitError(f"rppd fit of {column} leaves {worst:.2g} of R")
    return float(r27), float(slope / r27), float(curve / r27)


def fit_all(path):
    table = read_sweep(path, device_columns())
    devices, beta, residual = {}, {}, {}
    for role in ("qy", "qz", "bjt2"):
        temp_k, ic, ie, vbe = role_points(table, role)
        devices[role], residual[role] = fit_device(temp_k, ic, ie, vbe)
        if residual[role] > MAX_VBE_RESIDUAL_V:
            raise FitError(f"{role}: VBE fit leaves {residual[role] * 1e6:.0f} uV")
        beta[role] = fit_beta(temp_k, ic, ie)
    rth = fit_heating(devices["qy"], beta["qy"], table)
    leak_27, leak_ea = fit_leakage(table)
    unit = fit_resistor(table, "i(vra)", RESISTOR_VOLTS)
    tap = fit_resistor(table, "i(vta)", TAP_VOLTS)
    return Fitted(devices, beta, rth, leak_27, leak_ea, *unit, *tap, residual)
