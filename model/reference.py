# -----------------------------------------------------------------------------
# reference.py    VREF(T) of amber-ref from the fitted equations
# -----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from model import equations as eq
from model.fit import SWEEP_ROWS, TEMP_HIGH, TEMP_LOW, TEMP_SCALES
from model.sweeps import join_sweeps
from model.wrdata import TableError, read_table

BLOCK_SWEEPS   = ("model_blocks_hot.txt", "model_blocks_cold.txt")
BLOCK_COLUMNS  = ("v(e1)", "v(bz)", "v(ez)", "i(viy)", "i(viz)", "v(x)", "v(vbg)",
                  "v(vref)", "v(b2)", "v(rt)", "i(vit)", "i(ec2)")
SWEEP_MATCH_V  = 5e-5
ITERATIONS     = 40
CONVERGED_V    = 1e-9


class ModelError(Exception):
    pass


class Blocks(NamedTuple):
    """Offsets and ratios of the blocks over temperature, from model_blocks.sp."""
    temp_c: np.ndarray
    offset_ptat_v: np.ndarray     # E1 - BZ, PTAT loop amplifier
    offset_sum_v: np.ndarray      # X - E1, amp_sum
    offset_gm_v: np.ndarray       # RT - VREF, gm_ref
    ratio_ptat: np.ndarray        # QY over QZ mirror currents
    ratio_i2: np.ndarray          # I2 over IT
    k: np.ndarray                 # R4/R3 at their own voltages, for comparison
    divider: np.ndarray           # R2/(R1 + R2), for comparison
    unit_current_a: np.ndarray    # the fixture's own PTAT current, for comparison


class Draws(NamedTuple):
    """One row a draw: area factors, unit resistor factors, offsets, ratio errors."""
    area_qy: np.ndarray
    area_qz: np.ndarray
    area_bjt2: np.ndarray
    unit_r1: np.ndarray
    unit_r2: np.ndarray
    unit_r3: np.ndarray
    unit_r4: np.ndarray
    unit_r5: np.ndarray
    unit_rptat: np.ndarray
    unit_tap: np.ndarray          # taps of the fine segment, T128 to T0
    offset_ptat_v: np.ndarray
    offset_sum_v: np.ndarray
    offset_gm_v: np.ndarray
    ratio_ptat: np.ndarray        # relative error
    ratio_i2: np.ndarray          # relative error


def nominal_draws(count=1):
    def ones(units):
        return np.ones((count, units))

    zeros = np.zeros(count)
    return Draws(ones(eq.QY_COUNT), ones(eq.QZ_COUNT), ones(eq.BJT2_COUNT),
                 ones(eq.R1_UNITS), ones(eq.R2_UNITS), ones(eq.R3_UNITS), ones(eq.R4_UNITS),
                 ones(eq.R5_UNITS), ones(eq.RPTAT_UNITS), ones(eq.TAP_COUNT),
                 zeros, zeros, zeros, zeros, zeros)


# -----------------------------------------------------------------------------
# block sweeps
# -----------------------------------------------------------------------------

def join(tables):
    """One sweep from -40 to 125 C out of the two sweeps from 25 C."""
    data = join_sweeps([table.data for table in tables], SWEEP_MATCH_V, compare=3)
    expected = np.linspace(TEMP_LOW, TEMP_HIGH, SWEEP_ROWS)
    if len(data) != SWEEP_ROWS or np.max(np.abs(data[:, 0] - expected)) > 1e-6:
        raise TableError(f"block sweeps do not cover {TEMP_LOW:g} to {TEMP_HIGH:g} C in 5 C steps")
    return data


def read_blocks(paths):
    tables = [read_table(path, TEMP_SCALES, minimum_rows=2, columns=BLOCK_COLUMNS)
              for path in paths]
    if tables[0].names != tables[1].names:
        raise TableError("block sweeps have different columns")
    data = join(tables)
    column = {name: data[:, tables[0].names.index(name)] for name in BLOCK_COLUMNS}

    e1, bz = column["v(e1)"], column["v(bz)"]
    x, vbg, vref, b2, rt = (column[n] for n in ("v(x)", "v(vbg)", "v(vref)", "v(b2)", "v(rt)"))
    iy, iz, it, i2 = (np.abs(column[n]) for n in ("i(viy)", "i(viz)", "i(vit)", "i(ec2)"))
    if np.any(iz <= 0) or np.any(it <= 0):
        raise TableError("a block fixture carries no current")
    return Blocks(data[:, 0], e1 - bz, x - e1, rt - vref, iy / iz, i2 / it,
                  (vbg - x) / (x - b2), vref / vbg, iz)


# -----------------------------------------------------------------------------
# solution
# -----------------------------------------------------------------------------

def unit_scale(factors, units):
    """Sum of drawn unit resistors over the nominal sum."""
    return np.sum(factors, axis=1, keepdims=True) / units


def string_ohm(draws, code, unit_ohm, tap_ohm):
    """R3 and R4 of each draw at its code, the taps counted from T0 up.

    Tap j joins T(j+1) to Tj, so R4 holds taps 0 to code - 1 and R3 the rest.
    """
    count = draws.unit_tap.shape[0]
    code = np.broadcast_to(np.asarray(code, dtype=int), (count,))
    if np.any(code < 0) or np.any(code > eq.TAP_COUNT - 1):
        raise ModelError(f"trim code outside 0 to {eq.TAP_COUNT - 1}")
    below = np.concatenate([np.zeros((count, 1)), np.cumsum(draws.unit_tap, axis=1)], axis=1)
    r4_taps = below[np.arange(count), code][:, np.newaxis]
    r3_taps = below[:, -1:] - r4_taps
    r3 = np.sum(draws.unit_r3, axis=1, keepdims=True) * unit_ohm + r3_taps * tap_ohm
    r4 = np.sum(draws.unit_r4, axis=1, keepdims=True) * unit_ohm + r4_taps * tap_ohm
    return r3, r4


def solve(fitted, blocks, draws, code=eq.MIDDLE_CODE):
    """VREF and its parts, one row a draw and one column a temperature.

    code is the trim code, one for every draw or one a draw.
    """
    temp_c = blocks.temp_c[np.newaxis, :]
    temp_k = eq.kelvin(temp_c)
    unit_ohm = eq.resistance_ohm(fitted.r27_ohm, fitted.tc1, fitted.tc2, temp_c)
    tap_ohm = eq.resistance_ohm(fitted.tap_r27_ohm, fitted.tap_tc1, fitted.tap_tc2, temp_c)
    qy, qz, bjt2 = (fitted.devices[role] for role in ("qy", "qz", "bjt2"))

    area_qy = np.sum(draws.area_qy, axis=1, keepdims=True)
    area_qz = np.sum(draws.area_qz, axis=1, keepdims=True)
    area_bjt2 = np.sum(draws.area_bjt2, axis=1, keepdims=True)
    rptat = eq.RPTAT_UNITS * unit_ohm * unit_scale(draws.unit_rptat, eq.RPTAT_UNITS)
    r5 = eq.R5_UNITS * unit_ohm * unit_scale(draws.unit_r5, eq.R5_UNITS)
    r3, r4 = string_ohm(draws, code, unit_ohm, tap_ohm)
    k = r4 / r3
    r1 = eq.R1_UNITS * unit_scale(draws.unit_r1, eq.R1_UNITS)
    r2 = eq.R2_UNITS * unit_scale(draws.unit_r2, eq.R2_UNITS)
    divider = r2 / (r1 + r2)
    ratio_ptat = blocks.ratio_ptat * (1 + draws.ratio_ptat[:, np.newaxis])
    ratio_i2 = blocks.ratio_i2 * (1 + draws.ratio_i2[:, np.newaxis])
    offset_ptat = blocks.offset_ptat_v + draws.offset_ptat_v[:, np.newaxis]
    offset_sum = blocks.offset_sum_v + draws.offset_sum_v[:, np.newaxis]
    offset_gm = blocks.offset_gm_v + draws.offset_gm_v[:, np.newaxis]

    # PTAT loop: QY at ratio_ptat units, QZ at one, RPTAT carries QZ's emitter current
    vt = eq.thermal_voltage_v(temp_k)
    unit = vt * np.log(ratio_ptat * eq.QZ_COUNT / eq.QY_COUNT) / rptat
    vbe1 = np.full_like(unit, 0.7)
    for _ in range(ITERATIONS):
        ie_y = ratio_ptat * unit
        ic_y = eq.collector_current_a(ie_y, eq.current_gain(fitted.beta["qy"], ie_y / eq.QY_COUNT, temp_k))
        rise = eq.heating_k(fitted.rth_k_per_w, ie_y / area_qy, vbe1)
        vbe1 = eq.vbe_v(qy, ic_y / area_qy, ie_y / area_qy, temp_k + rise)
        ic_z = eq.collector_current_a(unit, eq.current_gain(fitted.beta["qz"], unit / eq.QZ_COUNT, temp_k))
        vbe_z = eq.vbe_v(qz, ic_z / area_qz, unit / area_qz, temp_k)
        updated = eq.ptat_current_a(vbe1 - vbe_z, offset_ptat, rptat)
        change = np.max(np.abs(updated - unit) * rptat)
        unit = updated
        if change < CONVERGED_V:
            break
    else:
        raise ModelError("PTAT loop did not converge")

    # VREF loop: I2 from VREF over R5, BJT2 at I2 less its substrate leakage
    vref = np.full_like(vbe1, 0.4)
    leak = eq.BJT2_COUNT * eq.substrate_leakage_a(fitted.leak_27_a, fitted.leak_ea_ev, temp_k)
    for _ in range(ITERATIONS):
        i2 = eq.i2_a(vref, offset_gm, r5, ratio_i2)
        ic2 = i2 - leak
        beta2 = eq.current_gain(fitted.beta["bjt2"], ic2 / eq.BJT2_COUNT, temp_k)
        vbe2 = eq.vbe_v(bjt2, ic2 / area_bjt2, ic2 * (1 + 1 / beta2) / area_bjt2, temp_k)
        updated = eq.vref_v(vbe1, vbe2, offset_sum, k, divider)
        change = np.max(np.abs(updated - vref))
        vref = updated
        if change < CONVERGED_V:
            break
    else:
        raise ModelError("VREF loop did not converge")

    # the divider holds over temperature, given one column a temperature like the rest
    ratios = {"a2": eq.a2_weight(k, divider), "k": k, "divider": divider}
    return {"vref": vref, "vbe1": vbe1, "vbe2": vbe2, "unit_current": unit, "i2": i2,
            "heating_k": rise,
            **{name: np.broadcast_to(value, vref.shape) for name, value in ratios.items()}}
