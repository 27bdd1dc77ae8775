# -----------------------------------------------------------------------------
# trim.py    trim code of a2 from tester readings
# -----------------------------------------------------------------------------

import numpy as np

from model import equations as eq

# -----------------------------------------------------------------------------
# design constants, model bench at tt
# -----------------------------------------------------------------------------

# Each value is the model's nominal part at tt on the schematic, as the model
# bench prints it (trim_* figures, signoff sim ... model --corner tt
# --schematic). A tester never knows the corner, so the same values serve
# every corner, and the bench judges them there.
TAP_PER_UNIT   = 0.031217              # tap over unit resistance at 27 C
VREF_FLAT_V    = 0.400585              # 27 C reading, middle code, of a part that needs no trim
VREF_PER_K_V   = 0.067905              # 27 C reading per unit of k
SHAPE          = 0.8781                # errors' slope over value, over the knob's

# second trim temperature -> (hot less 27 C reading of a flat part at the
# middle code, the same difference per unit of k)
HOT_C          = 125.0
DIFFERENCE_V   = {125.0: (0.000117, 0.025794),
                  85.0:  (0.000011, 0.015164)}

ROOM_C         = 27.0
MIDDLE_K       = 1.5
READING_RANGE  = (0.30, 0.50)          # V, any part at any code


class TrimError(ValueError):
    pass


# -----------------------------------------------------------------------------
# readings
# -----------------------------------------------------------------------------

def reading(value, name):
    """A VREF reading in volts, one part or an array of parts."""
    if value is None:
        raise TrimError(f"{name}: no reading")
    try:
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise TrimError(f"{name}: {value!r} is not a number") from None
    low, high = READING_RANGE
    if not np.all(np.isfinite(value)) or np.any((value < low) | (value > high)):
        raise TrimError(f"{name}: outside {low:g} to {high:g} V")
    return value


def code(k):
    """Nearest code to a string ratio k, clipped to the segment."""
    found = np.rint(eq.ratio_code(k, TAP_PER_UNIT))
    return np.clip(found, 0, eq.TAP_COUNT - 1).astype(int)


# -----------------------------------------------------------------------------
# procedures
# -----------------------------------------------------------------------------

def one_temperature_code(vref_room_v):
    """Code from VREF at 27 C and the middle code.

    The whole distance from a flat part's reading is taken as an error of the
    errors' shape, whose tilt the knob, steeper by 1/SHAPE, removes.
    """
    room = reading(vref_room_v, "VREF at 27 C")
    return code(MIDDLE_K - SHAPE * (room - VREF_FLAT_V) / VREF_PER_K_V)


def two_temperature_code(vref_room_v, vref_hot_v, hot_c=HOT_C):
    """Code from VREF at 27 C and at hot_c, both at the middle code."""
    if hot_c not in DIFFERENCE_V:
        raise TrimError(f"no constants for a second temperature of {hot_c:g} C")
    flat_v, per_k_v = DIFFERENCE_V[hot_c]
    room = reading(vref_room_v, "VREF at 27 C")
    hot = reading(vref_hot_v, f"VREF at {hot_c:g} C")
    return code(MIDDLE_K - (hot - room - flat_v) / per_k_v)
