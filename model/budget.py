# -----------------------------------------------------------------------------
# budget.py    error budget and yield of amber-ref from the model
# -----------------------------------------------------------------------------

import numpy as np

from model.reference import Draws, nominal_draws, solve
from model.sweeps import box_drift_ppm

DRAWS          = 2000
SEED           = 1
DRIFT_LIMIT    = 50.0      # ppm/C, box
ROOM_C         = 27.0

# one mismatch term, the Draws fields it draws, and the spread that sets them
TERMS = {
    "area_qy":     (("area_qy",), "area"),
    "area_qz":     (("area_qz",), "area"),
    "area_bjt2":   (("area_bjt2",), "area"),
    "resistors":   (("unit_r1", "unit_r2", "unit_r3", "unit_r4", "unit_r5", "unit_rptat"),
                    "unit_resistor"),
    "offset_sum":  (("offset_sum_v",), "offset_sum_v"),
    "offset_ptat": (("offset_ptat_v",), "offset_ptat_v"),
    "offset_gm":   (("offset_gm_v",), "offset_gm_v"),
    "mirror_ptat": (("ratio_ptat",), "ratio_ptat"),
    "mirror_i2":   (("ratio_i2",), "ratio_i2"),
}
RELATIVE = {"area", "unit_resistor"}


def slope_ppm(temp_c, vref):
    """End-to-end slope of each row, signed, in ppm/C of its mean."""
    return (vref[:, -1] - vref[:, 0]) / (vref.mean(axis=1) * (temp_c[-1] - temp_c[0])) * 1e6


def draw(spreads, count, seed, terms=tuple(TERMS)):
    """Draws of the named terms; the others stay at their nominal values."""
    rng = np.random.default_rng(seed)
    fields = nominal_draws(count)._asdict()
    for term in TERMS:
        names, spread = TERMS[term]
        sigma = getattr(spreads, spread)
        for name in names:
            shape = fields[name].shape
            values = rng.standard_normal(shape) * sigma
            if term in terms:
                fields[name] = 1 + values if spread in RELATIVE else values
    return Draws(**fields)


def at_temperature(temp_c, values, point=ROOM_C):
    """Each row of values at one temperature, interpolated along the sweep."""
    values = np.atleast_2d(values)
    if not temp_c[0] <= point <= temp_c[-1]:
        raise ValueError(f"{point:g} C lies outside the sweep")
    return np.array([np.interp(point, temp_c, row) for row in values])


def yield_figures(fitted, blocks, spreads):
    """2000 draws of every term, against the spread and drift rows."""
    draws = draw(spreads, DRAWS, SEED)
    vref = solve(fitted, blocks, draws)["vref"]
    room = at_temperature(blocks.temp_c, vref)
    drift = box_drift_ppm(blocks.temp_c, vref)
    return {
        "mc_vref27_mean_mv":    float(np.mean(room) * 1e3),
        "mc_vref27_sigma_mv":   float(np.std(room, ddof=1) * 1e3),
        "mc_spread_pct":        float(np.std(room, ddof=1) / np.mean(room) * 100),
        "mc_drift_mean_ppm":    float(np.mean(drift)),
        "mc_drift_sigma_ppm":   float(np.std(drift, ddof=1)),
        "mc_drift_worst_ppm":   float(np.max(drift)),
        "mc_drift_yield_pct":   float(np.mean(drift <= DRIFT_LIMIT) * 100),
        "mc_drift_over_pct":    float(np.mean(drift > DRIFT_LIMIT) * 100),
    }, room, drift


def budget_figures(fitted, blocks, spreads):
    """Each term alone: 1-sigma of VREF at 27 C and of the drift slope."""
    figures = {}
    for term in TERMS:
        draws = draw(spreads, DRAWS, SEED, terms=(term,))
        vref = solve(fitted, blocks, draws)["vref"]
        room = at_temperature(blocks.temp_c, vref)
        figures[f"spread_{term}_mv"] = float(np.std(room, ddof=1) * 1e3)
        figures[f"slope_{term}_ppm"] = float(np.std(slope_ppm(blocks.temp_c, vref), ddof=1))
    return figures


def systematic_figures(fitted, blocks):
    """What leakage and self-heating do to the nominal curve."""
    nominal = solve(fitted, blocks, nominal_draws())["vref"]
    cold = solve(fitted._replace(rth_k_per_w=0.0), blocks, nominal_draws())["vref"]
    tight = solve(fitted._replace(leak_27_a=0.0), blocks, nominal_draws())["vref"]
    drift = box_drift_ppm(blocks.temp_c, nominal)[0]
    return {
        "heating_vref27_mv":  float(at_temperature(blocks.temp_c, nominal - cold)[0] * 1e3),
        "heating_drift_ppm":  float(drift - box_drift_ppm(blocks.temp_c, cold)[0]),
        "leakage_vref125_mv": float((nominal - tight)[0, -1] * 1e3),
        "leakage_drift_ppm":  float(drift - box_drift_ppm(blocks.temp_c, tight)[0]),
    }


