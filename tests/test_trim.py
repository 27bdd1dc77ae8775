# ---------------------------------------------------------------------------
# test_trim.py    trim code of a2 from synthetic readings
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import equations as eq   # noqa: E402
from model import trim              # noqa: E402
from model.trim import TrimError    # noqa: E402

SPAN_C = trim.HOT_C - trim.ROOM_C


def nearest_code(k):
    """The code whose string ratio is nearest k, by trying every code."""
    codes = np.arange(eq.TAP_COUNT)
    ratios = ((eq.R4_UNITS + codes * trim.TAP_PER_UNIT)
              / (eq.R3_UNITS + (eq.TAP_COUNT - codes) * trim.TAP_PER_UNIT))
    return int(codes[np.argmin(np.abs(ratios - k))])


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------

def test_string_ratio_and_code_invert_each_other():
    codes = np.arange(eq.TAP_COUNT)
    k = eq.string_ratio(codes, trim.TAP_PER_UNIT)
    assert np.allclose(eq.ratio_code(k, trim.TAP_PER_UNIT), codes)
    assert eq.string_ratio(eq.MIDDLE_CODE, 1 / 32) == pytest.approx(1.5)
    assert np.all(np.diff(k) > 0)


def test_flat_parts_keep_the_middle_code():
    assert trim.one_temperature_code(trim.VREF_FLAT_V) == nearest_code(1.5)
    flat, _ = trim.DIFFERENCE_V[trim.HOT_C]
    assert trim.two_temperature_code(0.4, 0.4 + flat) == nearest_code(1.5)
    assert nearest_code(1.5) == eq.MIDDLE_CODE


@pytest.mark.parametrize("tilt_ppm", [40.0, -40.0, 7.0, -120.0])
def test_two_temperatures_remove_a_known_tilt(tilt_ppm):
    # a part that would be flat at k_true reads tilt more across the span
    flat, per_k = trim.DIFFERENCE_V[trim.HOT_C]
    room = 0.4012
    hot = room + flat + tilt_ppm * 1e-6 * room * SPAN_C
    k_true = 1.5 - tilt_ppm * 1e-6 * room * SPAN_C / per_k
    found = trim.two_temperature_code(room, hot)
    assert found == nearest_code(k_true)
    assert (found < eq.MIDDLE_CODE) == (tilt_ppm > 0)


@pytest.mark.parametrize("error_mv", [2.0, -2.0, 0.4, -6.0])
def test_one_temperature_reads_the_error_as_a_tilt(error_mv):
    room = trim.VREF_FLAT_V + error_mv * 1e-3
    k_true = 1.5 - trim.SHAPE * error_mv * 1e-3 / trim.VREF_PER_K_V
    found = trim.one_temperature_code(room)
    assert found == nearest_code(k_true)
    assert (found < eq.MIDDLE_CODE) == (error_mv > 0)


def test_codes_clip_at_the_ends():
    assert trim.one_temperature_code(0.49) == 0
    assert trim.one_temperature_code(0.31) == eq.TAP_COUNT - 1
    assert trim.two_temperature_code(0.40, 0.45) == 0
    assert trim.two_temperature_code(0.40, 0.35) == eq.TAP_COUNT - 1


def test_arrays_give_the_codes_of_their_parts():
    rooms = trim.VREF_FLAT_V + np.array([-3e-3, 0.0, 1e-3, 5e-3])
    codes = trim.one_temperature_code(rooms)
    assert codes.dtype.kind == "i"
    assert list(codes) == [trim.one_temperature_code(room) for room in rooms]


# ---------------------------------------------------------------------------
# garbled readings
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("room", [None, "0.4O", float("nan"), float("inf"), 400.3, -0.4, [0.4, None]])
def test_garbled_room_reading_fails(room):
    with pytest.raises(TrimError):
        trim.one_temperature_code(room)
    with pytest.raises(TrimError):
        trim.two_temperature_code(room, 0.4)


@pytest.mark.parametrize("hot", [None, "", float("nan"), 0.0])
def test_garbled_or_missing_hot_reading_fails(hot):
    with pytest.raises(TrimError):
        trim.two_temperature_code(0.4, hot)


def test_second_temperature_without_constants_fails():
    with pytest.raises(TrimError, match="100"):
        trim.two_temperature_code(0.4, 0.4, hot_c=100.0)
