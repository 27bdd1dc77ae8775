# -----------------------------------------------------------------------------
# budget.py    error budget and yield of amber-ref from the model
# -----------------------------------------------------------------------------

import numpy as np
from scipy.optimize import minimize_scalar

from model import equations as eq
from model import trim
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
    "taps":        (("unit_tap",), "tap_resistor"),
}
RELATIVE = {"area", "unit_resistor", "tap_resistor"}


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


# -----------------------------------------------------------------------------
# trim of a2
# -----------------------------------------------------------------------------

KNOB_CODES     = (eq.MIDDLE_CODE - 16, eq.MIDDLE_CODE + 16)
SHAPE_AREA     = 1.1       # every QY instance, a VT ln(ratio) error of the usual size
TRIM_LIMIT     = 10.0      # ppm/C, box, after trim
# offset spreads of amp_sum's and the PTAT loop's input pairs four and nine times larger
OFFSET_CUTS    = {"half": 1 / 2, "third": 1 / 3}


def knob(fitted, blocks):
    """VREF per unit of k over temperature, nominal part, about the middle code."""
    ends = [solve(fitted, blocks, nominal_draws(), code) for code in KNOB_CODES]
    k = [at_temperature(blocks.temp_c, end["k"])[0] for end in ends]
    return (ends[1]["vref"][0] - ends[0]["vref"][0]) / (k[1] - k[0])


def tilt_per_volt(temp_c, values):
    """Least-squares slope over the 27 C value."""
    return np.polyfit(temp_c, values, 1)[0] / np.interp(ROOM_C, temp_c, values)


def trim_constants(fitted, blocks):
    """trim.py's design constants as this corner's nominal part gives them."""
    temp_c = blocks.temp_c
    middle = solve(fitted, blocks, nominal_draws())["vref"][0]
    per_k = knob(fitted, blocks)

    def drift(k):
        return box_drift_ppm(temp_c, middle + (k - trim.MIDDLE_K) * per_k)[0]

    flat_k = minimize_scalar(drift, bounds=(1.3, 1.7), method="bounded",
                             options={"xatol": 1e-7}).x
    flat = middle + (flat_k - trim.MIDDLE_K) * per_k

    draws = nominal_draws()
    draws = draws._replace(area_qy=draws.area_qy * SHAPE_AREA)
    error = solve(fitted, blocks, draws)["vref"][0] - middle
    shape = tilt_per_volt(temp_c, error) / tilt_per_volt(temp_c, per_k)

    def at(values, point=ROOM_C):
        return float(np.interp(point, temp_c, values))

    figures = {
        "tap_per_unit":    fitted.tap_r27_ohm / fitted.r27_ohm,
        "flat_k":          float(flat_k),
        "flat_drift_ppm":  float(drift(flat_k)),
        "vref_flat_mv":    float(at(middle) + (flat_k - trim.MIDDLE_K) * at(per_k) / shape) * 1e3,
        "vref_per_k_mv":   at(per_k) * 1e3,
        "shape":           float(shape),
    }
    for code in (0, eq.MIDDLE_CODE, eq.MIDDLE_CODE + 1, eq.TAP_COUNT - 1):
        vref = solve(fitted, blocks, nominal_draws(), code)["vref"][0]
        figures[f"slope_code{code}_ppm"] = float(tilt_per_volt(temp_c, vref) * 1e6)
        figures[f"vref_code{code}_mv"] = at(vref) * 1e3
    for hot_c in trim.DIFFERENCE_V:
        figures[f"difference{hot_c:.0f}_flat_mv"] = (at(flat, hot_c) - at(flat)) * 1e3
        figures[f"difference{hot_c:.0f}_per_k_mv"] = (at(per_k, hot_c) - at(per_k)) * 1e3
    return figures


def trimmed(fitted, blocks, draws, codes):
    """Box drift of each draw at its own code, and the code's range."""
    drift = box_drift_ppm(blocks.temp_c, solve(fitted, blocks, draws, codes)["vref"])
    return {
        "drift_mean_ppm":  float(np.mean(drift)),
        "drift_sigma_ppm": float(np.std(drift, ddof=1)),
        "drift_worst_ppm": float(np.max(drift)),
        "over10_pct":      float(np.mean(drift > TRIM_LIMIT) * 100),
        "code_low":        int(np.min(codes)),
        "code_high":       int(np.max(codes)),
    }


def trim_figures(fitted, blocks, spreads):
    """Each procedure, with trim.py's constants, over the 2000 draws."""
    figures = {f"trim_{name}": value for name, value in trim_constants(fitted, blocks).items()}
    draws = draw(spreads, DRAWS, SEED)
    middle = solve(fitted, blocks, draws)["vref"]
    room = at_temperature(blocks.temp_c, middle)
    untrimmed = box_drift_ppm(blocks.temp_c, middle)
    figures["mc_drift_over10_pct"] = float(np.mean(untrimmed > TRIM_LIMIT) * 100)
    codes = {"trim1": (draws, trim.one_temperature_code(room))}
    for hot_c in trim.DIFFERENCE_V:
        hot = at_temperature(blocks.temp_c, middle, hot_c)
        name = "trim2" if hot_c == trim.HOT_C else f"trim2at{hot_c:.0f}"
        codes[name] = (draws, trim.two_temperature_code(room, hot, hot_c))

    # the same parts with smaller offsets, one temperature
    for label, cut in OFFSET_CUTS.items():
        smaller = draw(spreads._replace(offset_sum_v=spreads.offset_sum_v * cut,
                                        offset_ptat_v=spreads.offset_ptat_v * cut), DRAWS, SEED)
        room = at_temperature(blocks.temp_c, solve(fitted, blocks, smaller)["vref"])
        codes[f"trim1{label}"] = (smaller, trim.one_temperature_code(room))

    for name, (parts, code) in codes.items():
        figures.update({f"{name}_{key}": value
                        for key, value in trimmed(fitted, blocks, parts, code).items()})
    return figures
