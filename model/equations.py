# -----------------------------------------------------------------------------
# equations.py    device and circuit equations of amber-ref
# -----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

# -----------------------------------------------------------------------------
# constants
# -----------------------------------------------------------------------------

BOLTZMANN_EV_PER_K = 8.617333262e-5
CHARGE_C           = 1.602176634e-19
BOLTZMANN_J_PER_K  = 1.380649e-23
NOMINAL_K          = 300.15
ZERO_C_K           = 273.15

# card constants of npn13G2 that the fit keeps
TNF_PER_K     = 1.5e-4     # emission coefficient drift
XRE           = -0.42      # emitter resistance exponent
PE_V          = 0.92       # base-emitter built-in potential
ME            = 0.12       # base-emitter grading
FC            = 0.80       # depletion charge turns linear above FC * PE

# unit counts of the arrays
QY_COUNT      = 3
QZ_COUNT      = 8
BJT2_COUNT    = 8
PTAT_RATIO    = 24         # mirror units to QY for each unit to QZ
I2_RATIO      = 0.1        # gm_ref mirror
RPTAT_UNITS   = 5
R5_UNITS      = 22
R3_UNITS      = 14         # fixed part, the segment adds 128 - code taps
R4_UNITS      = 22         # fixed part, the segment adds code taps
R1_UNITS      = 24
R2_UNITS      = 16
TAP_COUNT     = 128        # fine segment between R3 and R4
MIDDLE_CODE   = 64         # k = 1.5 with taps of 1/32 unit


class Device(NamedTuple):
    """npn13G2 parameters fitted around one role's bias."""
    is_a: float
    nf: float
    xis: float
    ea_ev: float
    re_ohm: float
    ver_v: float


# -----------------------------------------------------------------------------
# npn13G2
# -----------------------------------------------------------------------------

def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + ZERO_C_K


def thermal_voltage_v(temp_k):
    return BOLTZMANN_EV_PER_K * temp_k


def emission_coefficient(nf, temp_k):
    return nf * (1 + TNF_PER_K * (temp_k - NOMINAL_K))


def saturation_current_a(device, temp_k):
    exponent = (device.xis * np.log(temp_k / NOMINAL_K)
                + device.ea_ev / BOLTZMANN_EV_PER_K * (1 / NOMINAL_K - 1 / temp_k)) / device.nf
    return device.is_a * np.exp(exponent)


def emitter_resistance_ohm(device, temp_k):
    return device.re_ohm * (temp_k / NOMINAL_K) ** XRE


def depletion_charge_v(vbe_v):
    """Base-emitter depletion charge over CJE, linear above FC * PE."""
    knee = FC * PE_V

    def charge(v):
        return PE_V * (1 - (1 - v / PE_V) ** (1 - ME)) / (1 - ME)

    below = charge(np.minimum(vbe_v, knee))
    above = charge(knee) + (vbe_v - knee) * (1 - FC) ** (-ME)
    return np.where(vbe_v < knee, below, above)


def vbe_v(device, ic_a, ie_a, temp_k, area=1.0):
    """VBE = n VT ln(IC q1 / IS(T) + 1) + IE RE, q1 = 1 + qje / VER.

    area scales IS and divides RE, as the kit's area draw does.
    """
    n_vt = emission_coefficient(device.nf, temp_k) * thermal_voltage_v(temp_k)
    saturation = saturation_current_a(device, temp_k) * area
    drop = ie_a * emitter_resistance_ohm(device, temp_k) / area

    inner = n_vt * np.log(ic_a / saturation + 1)
    for _ in range(3):
        base_charge = 1 + depletion_charge_v(inner) / device.ver_v
        inner = n_vt * np.log(ic_a * base_charge / saturation + 1)
    return inner + drop


def collector_current_a(ie_a, beta):
    return ie_a * beta / (1 + beta)


def current_gain(coefficients, ic_a, temp_k):
    """ln(beta) linear in ln(IC), 1/T and ln(T)."""
    c0, c1, c2, c3 = coefficients
    return np.exp(c0 + c1 * np.log(ic_a) + c2 * (NOMINAL_K / temp_k) + c3 * np.log(temp_k / NOMINAL_K))


def heating_k(rth_k_per_w, ie_a, vbe):
    """Rise of a diode-connected device, which dissipates IE VBE."""
    return rth_k_per_w * ie_a * vbe


def substrate_leakage_a(leak_27_a, leak_ea_ev, temp_k):
    """Collector-substrate leakage of one BJT2 instance."""
    return leak_27_a * np.exp(leak_ea_ev / BOLTZMANN_EV_PER_K * (1 / NOMINAL_K - 1 / temp_k))


# -----------------------------------------------------------------------------
# rppd
# -----------------------------------------------------------------------------

def resistance_ohm(r27_ohm, tc1, tc2, temp_c):
    delta = np.asarray(temp_c, dtype=float) - 27.0
    return r27_ohm * (1 + tc1 * delta + tc2 * delta ** 2)


# -----------------------------------------------------------------------------
# circuit
# -----------------------------------------------------------------------------

def ptat_current_a(delta_vbe_v, offset_v, rptat_ohm):
    """Unit current: delta-VBE less the loop amplifier's offset, over RPTAT."""
    return (delta_vbe_v - offset_v) / rptat_ohm


def i2_a(vref, offset_gm_v, r5_ohm, ratio):
    """gm_ref forces VREF + offset across R5, mirrored into C2."""
    return (vref + offset_gm_v) / r5_ohm * ratio


def segment_split(code):
    """Taps of the fine segment on the R3 and R4 sides of tap T<code>."""
    code = np.asarray(code)
    return TAP_COUNT - code, code


def string_ratio(code, tap_per_unit):
    """k = R4/R3 at a code, for taps of tap_per_unit units."""
    r3_taps, r4_taps = segment_split(code)
    return (R4_UNITS + r4_taps * tap_per_unit) / (R3_UNITS + r3_taps * tap_per_unit)


def ratio_code(k, tap_per_unit):
    """The code, not rounded, that gives k; string_ratio inverted."""
    return ((k * (R3_UNITS + TAP_COUNT * tap_per_unit) - R4_UNITS)
            / ((1 + k) * tap_per_unit))


def a2_weight(k, divider):
    """k = R4/R3, divider = R2/(R1 + R2)."""
    return -k * divider


def vref_v(vbe1, vbe2, offset_sum_v, k, divider):
    """VBG = (1 + k)(VBE1 + offset) - k VBE2, VREF = VBG R2/(R1 + R2)."""
    return ((1 + k) * (vbe1 + offset_sum_v) - k * vbe2) * divider
