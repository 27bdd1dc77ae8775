#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# measure.py    figures from the waveforms of the benches
# -----------------------------------------------------------------------------

import argparse
import importlib.util
import math
import os
import re
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import sweeps                          # noqa: E402
from model.wrdata import TableError, read_table  # noqa: E402

# -----------------------------------------------------------------------------
# limits of the measures
# -----------------------------------------------------------------------------

SETTLED_BAND   = 0.002      # window must stay within +/-0.2% of its mean
WAKE_BAND      = 0.01       # wake ends on the last exit from +/-1%
WAKE_WINDOW    = 2e-6       # s, window of the final value
SUPPLY_RETURN  = 0.95       # VDD is back at 95% of its final value
QUIET_FRACTION = 0.25       # last part of an EN interval averaged for IDD
TEMP_LOW       = -40.0      # C
TEMP_HIGH      = 125.0      # C
TEMP_ROOM      = 27.0       # C
NOISE_SPOT     = 1e3        # Hz
PSRR_SPOTS     = {"psrr_100hz_db": 100.0, "psrr_1k_db": 1e3}
TEMP_SCALES    = ("temp-sweep", "temp", "temperature")
DRIFT_SWEEPS   = ("drift_hot.txt", "drift_cold.txt")
CHECK_WAKES    = {"wake_m40.txt": -40.0, "wake_27.txt": 27.0, "wake_125.txt": 125.0}
CHECK_WINDOW   = 4e-6       # s, settled end of each check wake
WAKE_STAGES    = {"stage_e1": "v(xdut.xcore.e1)", "stage_b2": "v(xdut.xcore.b2)"}
SWEEP_MATCH    = 5e-5       # V, sweeps that share a point must agree
CODE_LINES     = [f"v(xdut.code{bit})" for bit in range(7)]
CODE_LEVEL     = 0.1        # code lines within 10% of VDD of a rail
CODE_RESET_AT  = 3.9e-6     # s, after RSTN and before the first TCK edge of the wake bench
CODE_BEFORE_EN = 0.1e-6     # s, code read this long before EN first rises
HOLD_REFERENCE = (38e-6, 40e-6)      # s, VREF settled at the loaded code (hold bench)
HOLD_EVENTS    = {"tld":  (41e-6, 54e-6),   # shift and TLD with EN high
                  "rstn": (54e-6, 67e-6),   # RSTN pulse
                  "dip":  (67e-6, 100e-6)}  # VDDD at 0 V for 10 us and back
POWERUP_WINDOW = 4e-6       # s, final VREF of the power-up bench
VREF_LOW       = 0.25       # V, function window of a started core
VREF_HIGH      = 0.60       # V
OP_TABLE       = "op.txt"
OP_SCALES      = ("point",)
OFF_FLOOR      = -1e-9      # A, lowest disabled current taken as ringing
TRIM_SHAPE     = ("trim_shape_hot.txt", "trim_shape_cold.txt")
TRIM_CODE_FILE = "trim_codes.txt"
TRIM_CODES     = 128
TRIM_MIDDLE    = 64
NOMINAL_K      = 300.15     # K, 27 C


class MeasureError(TableError):
    pass


class PartialFailure(MeasureError):
    """Some loops measured, others failed."""

    def __init__(self, figures, message):
        super().__init__(message)
        self.figures = figures


def require_rising(scale, what, strict=True):
    steps = np.diff(scale)
    if np.any(steps < 0) or (strict and np.any(steps == 0)) or scale[-1] <= scale[0]:
        raise MeasureError(f"{what} is not increasing")


# -----------------------------------------------------------------------------
# helpers
# -----------------------------------------------------------------------------

def average(time, value, start, stop):
    """Time average by trapezoids, the ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"interval {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / (stop - start))


def crossings(time, signal, level):
    """Rising and falling crossings of one level, times interpolated."""
    above = signal >= level
    rising, falling = [], []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
        crossing = float(time[k] + fraction * (time[k + 1] - time[k]))
        (rising if above[k + 1] else falling).append(crossing)
    return rising, falling, bool(above[0])


def enable_edges(time, enable):
    """Rising and falling 50% crossings of EN, times interpolated."""
    high, low = float(np.max(enable)), float(np.min(enable))
    if high - low <= 0.1 * max(abs(high), abs(low)):
        raise MeasureError("EN has no real edges")
    return crossings(time, enable, 0.5 * (high + low))


def enable_intervals(time, enable):
    """EN states as (high, start, stop) from record start to end."""
    rising, falling, starts_high = enable_edges(time, enable)
    edges = sorted([(t, True) for t in rising] + [(t, False) for t in falling])
    intervals = []
    start, state = float(time[0]), starts_high
    for crossing, new_state in edges:
        intervals.append((state, start, crossing))
        start, state = crossing, new_state
    intervals.append((state, start, float(time[-1])))
    return [interval for interval in intervals if interval[2] > interval[1]]


def log_interpolate(frequency, value, at, what):
    if not (frequency[0] <= at <= frequency[-1]):
        raise MeasureError(f"{what}: {at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    k = min(int(np.searchsorted(frequency, at, side="right")) - 1, len(frequency) - 2)
    pair = value[k:k + 2]
    if np.any(pair <= 0):
        raise MeasureError(f"{what}: non-positive value next to {at:g} Hz")
    return float(10 ** np.interp(math.log10(at), np.log10(frequency[k:k + 2]), np.log10(pair)))


# -----------------------------------------------------------------------------
# wake time
# -----------------------------------------------------------------------------

class Wake(NamedTuple):
    edge: float         # s, EN rising through 50%, or VDD back
    final: float        # V, VREF averaged over the window
    time: float         # s, last exit from the band after the edge


def settling(time, vref, edge, stop, window, label):
    """Final value and last band exit of VREF between an edge and `stop`.

    The final value is the VREF mean over the last `window` seconds before
    `stop`, which must hold within SETTLED_BAND. The time is that of the
    last exit of VREF from the WAKE_BAND before the window, counted from
    the edge, and is zero when VREF never left the band.
    """
    settle = stop - window

    # final value
    final = average(time, vref, settle, stop)
    if final == 0:
        raise MeasureError(f"{label}: final VREF is zero")
    inside = (time > settle) & (time < stop)
    held = np.concatenate(([np.interp(settle, time, vref)], vref[inside],
                           [np.interp(stop, time, vref)]))
    if np.max(np.abs(held - final)) > SETTLED_BAND * abs(final):
        raise MeasureError(f"{label}: VREF not settled within "
                           f"{SETTLED_BAND:.1%} over the last {window * 1e6:.3g} us")

    # last exit from the band
    inside = (time > edge) & (time < settle)
    points = np.concatenate(([edge], time[inside], [settle]))
    values = np.concatenate(([np.interp(edge, time, vref)], vref[inside],
                             [np.interp(settle, time, vref)]))
    band = WAKE_BAND * abs(final)
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return Wake(edge, final, 0.0)
    k = int(outside[-1])
    level = final + band if values[k] > final else final - band
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    exit_time = points[k] + fraction * (points[k + 1] - points[k])
    return Wake(edge, final, float(exit_time - edge))


def wake_times(time, enable, vref, window=WAKE_WINDOW):
    """Wake of VREF after every rising EN edge.

    The segment of an edge runs to the next falling EN crossing or the end
    of the record, and is timed by `settling`, so the wake time is the last
    exit from the band after the overshoot.
    """
    require_rising(time, "time", strict=False)
    if window <= 0:
        raise MeasureError("window must be positive")
    rising, falling, _ = enable_edges(time, enable)
    if not rising:
        raise MeasureError("EN never rises")

    return segments(time, vref, rising, falling, window, "edge", "EN high", "EN edge")


def segments(time, vref, rising, falling, window, name, state, event):
    """`settling` of each segment from a rising edge to the next fall or the end."""
    found = []
    for number, edge in enumerate(rising, start=1):
        later = [crossing for crossing in falling if crossing > edge]
        stop = later[0] if later else float(time[-1])
        if stop - window <= edge:
            raise MeasureError(f"{name} {number}: {state} for {(stop - edge) * 1e6:.3g} us, "
                               f"shorter than the {window * 1e6:.3g} us window")
        found.append(settling(time, vref, edge, stop, window, f"{name} {number}"))

    if all(segment.time == 0 for segment in found):
        raise MeasureError(f"VREF never leaves the band after any {event}")
    return found


def edge_lows(time, enable, signal):
    """Lowest value of a signal after every EN edge, as (rising, edge, low).

    Each edge owns the record up to the next edge or the end, so the
    start-up kick is held wherever it falls. At the slow corner it comes
    0.25 to 0.65 us after EN rises, not at the edge itself.
    """
    require_rising(time, "time", strict=False)
    rising, falling, _ = enable_edges(time, enable)
    edges = sorted([(crossing, True) for crossing in rising] + [(crossing, False) for crossing in falling])
    if not edges:
        raise MeasureError("EN has no edge")

    lows = []
    stops = [crossing for crossing, _ in edges[1:]] + [float(time[-1])]
    for (edge, up), stop in zip(edges, stops):
        if stop <= edge:
            raise MeasureError(f"EN edge at {edge * 1e6:.4g} us is the end of the record")
        inside = (time > edge) & (time < stop)
        values = np.concatenate(([np.interp(edge, time, signal)], signal[inside],
                                 [np.interp(stop, time, signal)]))
        lows.append((up, edge, float(np.min(values))))
    return lows


# -----------------------------------------------------------------------------
# recovery from supply events
# -----------------------------------------------------------------------------

def supply_recoveries(time, supply, vref, window=WAKE_WINDOW):
    """Recovery of VREF each time VDD comes back, as in `wake_times`.

    VDD is back where it rises through SUPPLY_RETURN of its value at the
    end of the record, and its segment runs to the next fall through that
    level or the end of the record. The record must start below the
    level, so the first return is the end of the ramp from zero.
    """
    require_rising(time, "time", strict=False)
    final = float(supply[-1])
    if final <= 0:
        raise MeasureError(f"final supply is {final:.4g} V, not positive")
    level = SUPPLY_RETURN * final
    rising, falling, starts_high = crossings(time, supply, level)
    if starts_high:
        raise MeasureError(f"supply starts at {supply[0]:.4g} V, not below {level:.4g} V, "
                           "so the ramp is missing")
    if window <= 0:
        raise MeasureError("window must be positive")

    return segments(time, vref, rising, falling, window, "return", "supply up", "supply return")


# -----------------------------------------------------------------------------
# drift over temperature
# -----------------------------------------------------------------------------

def box_drift(temperature, vref):
    """Box drift in ppm/C, VREF at 27 C, lowest and highest VREF."""
    order = np.argsort(temperature)
    temperature, vref = temperature[order], vref[order]
    require_rising(temperature, "temperature")
    if temperature[0] > TEMP_LOW or temperature[-1] < TEMP_HIGH:
        raise MeasureError(f"temperature covers {temperature[0]:g} to {temperature[-1]:g} C, "
                           f"not {TEMP_LOW:g} to {TEMP_HIGH:g} C")

    if np.trapezoid(vref, temperature) <= 0:
        raise MeasureError("mean VREF is not positive")
    drift = float(sweeps.box_drift_ppm(temperature, vref)[0])
    return drift, float(np.interp(TEMP_ROOM, temperature, vref)), float(np.min(vref)), float(np.max(vref))


def join_sweeps(pieces):
    """One rising sweep from (temperature, vref) pieces, shared points once.

    Each piece starts from an operating point of its own, so a shared point
    that differs by more than SWEEP_MATCH marks two solutions.
    """
    try:
        data = sweeps.join_sweeps([np.column_stack(piece) for piece in pieces], SWEEP_MATCH)
    except TableError as error:
        raise MeasureError(str(error)) from None
    return data[:, 0], data[:, 1]


def sweep_roughness(temperature, vref):
    """Largest second difference of VREF over a sweep of equal steps, in V.

    Points that alternate between two unconverged solutions show here as
    millivolts, where a converged curve gives microvolts.
    """
    steps = np.diff(temperature)
    if steps.size < 2:
        raise MeasureError("a sweep of fewer than three points has no second difference")
    if np.ptp(steps) > 1e-6 * abs(np.mean(steps)):
        raise MeasureError("temperature steps are not equal")
    return float(np.max(np.abs(np.diff(vref, 2))))


def sweep_error(temperature, vref, settled):
    """Largest |sweep - settled wake| over the check temperatures, in V."""
    if not settled:
        raise MeasureError("no check wake")
    errors = []
    for at, value in settled.items():
        if not (temperature[0] <= at <= temperature[-1]):
            raise MeasureError(f"check at {at:g} C lies outside the sweep")
        errors.append(abs(float(np.interp(at, temperature, vref)) - value))
    return max(errors)


# -----------------------------------------------------------------------------
# supply current
# -----------------------------------------------------------------------------

def supply_current(time, current, enable):
    """Current drawn with EN high and with EN low, in A.

    `current` is that of the supply source, negative when it delivers.
    Each figure is the time average over the last QUIET_FRACTION of the
    last EN-high interval and of the last EN-low interval after a high one.
    """
    require_rising(time, "time", strict=False)
    intervals = enable_intervals(time, enable)

    high = [interval for interval in intervals if interval[0]]
    if not high:
        raise MeasureError("no EN-high interval")
    first_high = intervals.index(high[0])
    low = [interval for interval in intervals[first_high:] if not interval[0]]
    if not low:
        raise MeasureError("no EN-low interval after EN was high")

    def quiet(interval):
        _, start, stop = interval
        return -average(time, current, stop - QUIET_FRACTION * (stop - start), stop)

    on, off = quiet(high[-1]), quiet(low[-1])
    if on <= 0:
        raise MeasureError(f"enabled current is {on * 1e6:.4g} uA, so the source delivers none "
                           "or its sign is reversed")

    # The disabled samples ring from step to step by about 0.5 nA around a
    # mean of 0.13 nA (iq bench, tt, 27 C), so a mean down to OFF_FLOOR is
    # printed as it is and anything lower fails.
    if off < OFF_FLOOR:
        raise MeasureError(f"disabled current is {off * 1e9:.4g} nA, below {OFF_FLOOR * 1e9:.3g} nA, "
                           "so its sign is reversed")
    return on, off


# -----------------------------------------------------------------------------
# operating point of the AC benches
# -----------------------------------------------------------------------------

def operating_point(path):
    """VREF in V and supply current in A of the one row of an op table.

    The table holds v(vref) and the current of the supply source, which
    is negative when the source delivers. A core that has not started (VREF
    outside the function window) or a current of the wrong sign raises
    PartialFailure with both figures, so that the AC figures of a dead
    circuit are never printed.
    """
    table = read_table(path, OP_SCALES, minimum_rows=1)
    if table.scale.size != 1:
        raise MeasureError(f"{path}: {table.scale.size} rows, one operating point expected")
    currents = [name for name in table.vectors() if name.startswith("i(") or name.endswith("#branch")]
    if len(currents) != 1:
        raise MeasureError(f"{path}: expected one supply current, found {', '.join(currents) or 'none'}")
    vref = float(table.real("v(vref)")[0])
    supply = -float(table.real(currents[0])[0])

    figures = [("vref_op_v", vref), ("idd_op_ua", supply * 1e6)]
    problems = []
    if not VREF_LOW <= vref <= VREF_HIGH:
        problems.append(f"VREF at the operating point is {vref:.4g} V, outside {VREF_LOW:g} "
                        f"to {VREF_HIGH:g} V, so the core has not started")
    if supply <= 0:
        problems.append(f"supply current at the operating point is {supply * 1e6:.4g} uA, "
                        "so the source delivers none or its sign is reversed")
    if problems:
        raise PartialFailure(figures, "; ".join(problems))
    return figures


# -----------------------------------------------------------------------------
# noise and PSRR
# -----------------------------------------------------------------------------

def spot_noise(frequency, density, at=NOISE_SPOT):
    """Noise density at one frequency, log-log interpolation."""
    require_rising(frequency, "frequency")
    return log_interpolate(frequency, density, at, "noise")


def psrr_db(frequency, response, at):
    """PSRR from the VREF response to 1 V on the supply, in dB."""
    require_rising(frequency, "frequency")
    return -20 * math.log10(log_interpolate(frequency, np.abs(response), at, "psrr"))


# -----------------------------------------------------------------------------
# loop stability
# -----------------------------------------------------------------------------

def loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Loop gain by Tian's method from the two AC runs of one probe.

    The loop is broken at one net, whose two ends are P and N, by

        vstb_NAME  P  N  dc 0 ac 1
        istb_NAME  0  P  dc 0 ac 0

    The voltage run is as written. The current run sets the AC magnitude
    of vstb_NAME to 0 and of istb_NAME to 1, so 1 A is pushed into P.
    Either end of the net can be P, but the current source must feed the
    positive node of the voltage source. Each run writes, with frequency
    as the scale,

        wrdata stb_NAME_v.txt  v(P) i(vstb_NAME)     (voltage run)
        wrdata stb_NAME_i.txt  v(P) i(vstb_NAME)     (current run)

    where i(vstb_NAME) flows from P through the source to N. With these
    signs T = q / (1 - q), q = 2 (B C - A D) + A + D, where A and B are
    v(P) and i(vstb) of the voltage run and C and D those of the current
    run. T is the return ratio, positive at low frequency when the loop
    feedback is negative (R. Tian, B. Wong, R. Kleinmann, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001).
    """
    q = 2 * (i_voltage_run * v_current_run - v_voltage_run * i_current_run) \
        + v_voltage_run + i_current_run
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = q / (1 - q)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is infinite at some frequency")
    return gain


def loop_margins(frequency, gain):
    """Phase margin in degrees, unity-gain frequency, gain at the first frequency in dB."""
    require_rising(frequency, "frequency")
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1")
    start = math.degrees(np.angle(gain[0]))
    if abs(start) >= 90:
        raise MeasureError(f"T has phase {start:.0f} deg at {frequency[0]:g} Hz, "
                           "so the loop feedback is positive or the probe is wrong")
    if np.any(magnitude == 0):
        raise MeasureError("|T| is zero at some frequency")

    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError(f"|T| never falls to 1 up to {frequency[-1]:g} Hz")
    k = int(below[0]) - 1

    phase = np.degrees(np.unwrap(np.angle(gain)))
    decibels = 20 * np.log10(magnitude[k:k + 2])
    logs = np.log10(frequency[k:k + 2])
    fraction = decibels[0] / (decibels[0] - decibels[1])
    crossing = logs[0] + fraction * (logs[1] - logs[0])
    margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(margin), float(10 ** crossing), float(20 * math.log10(magnitude[0]))


def probe_run(path):
    """v(P) and i(vstb_NAME) of one run file."""
    table = read_table(path, ("frequency",))
    currents = [name for name in table.vectors()
                if name.startswith("i(") or name.endswith("#branch")]
    voltages = [name for name in table.vectors() if name not in currents]
    if len(currents) != 1 or len(voltages) != 1:
        raise MeasureError(f"{path}: expected one voltage and one current, found "
                           f"{', '.join(table.vectors())}")
    return table.scale, table.complex(voltages[0]), table.complex(currents[0])


# -----------------------------------------------------------------------------
# array benches, figures against the unit counts
# -----------------------------------------------------------------------------

HBT_NETLIST   = "cells/hbt_array.sp"
RES_GENERATOR = "cells/gen_res_array.py"
QY_NODES      = ("E1", "E1", "VSSQY", "VSS")
QZ_NODES      = ("BZ", "BZ", "EZ", "VSS")
RATIOS        = (("r4_r3", "R4", "R3"), ("r1_r2", "R1", "R2"))
TAP_UNITS     = 1 / 32      # one tap of the trim segment, its design value in units


def printed(log, name):
    """Last value printed as 'name = number' in an ngspice log."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)", log, re.MULTILINE)
    if not values:
        raise MeasureError(f"{name} is not in the log")
    try:
        value = float(values[-1])
    except ValueError:
        raise MeasureError(f"{name} = {values[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def npn_count(netlist, nodes):
    """npn13G2 instances of the hbt_array subcircuit on the nodes C B E S."""
    body = re.search(r"^\.subckt\s+hbt_array\s(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL)
    if body is None:
        raise MeasureError("no .subckt hbt_array")
    found = 0
    for line in body.group(1).splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "Xx" and "npn13g2" in map(str.lower, words):
            found += tuple(word.upper() for word in words[1:5]) == nodes
    return found


def dvbe_norm(dvbe_vt, current_ratio, qy, qz):
    """delta-VBE over VT ln(density ratio) of QY against QZ."""
    if qy <= 0 or qz <= 0:
        raise MeasureError(f"{qy} QY and {qz} QZ")
    density = current_ratio * qz / qy
    if density <= 1:
        raise MeasureError(f"density ratio {density:g} is not above 1")
    return dvbe_vt / math.log(density)


def res_generator(generator):
    """The res_array generator, with its STRINGS table and any tap SEGMENT."""
    spec = importlib.util.spec_from_file_location("gen_res_array", generator)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except OSError as error:
        raise MeasureError(f"{generator}: {error.strerror}") from None
    return module


def unit_counts(module, code):
    """Units of each string at a trim code, with the taps that the code leaves on each side."""
    counts = {name: units for name, _, _, units, _ in module.STRINGS}
    if hasattr(module, "SEGMENT"):
        _, top, bottom, taps, _ = module.SEGMENT
        for name, start, end, _, _ in module.STRINGS:
            counts[name] += TAP_UNITS * ((taps - code) * (end == top) + code * (start == bottom))
    missing = [name for _, upper, lower in RATIOS for name in (upper, lower) if not counts.get(name)]
    if missing:
        raise MeasureError(f"no units for {', '.join(missing)}")
    return counts


# -----------------------------------------------------------------------------
# command line
# -----------------------------------------------------------------------------

def code_points(path):
    """Codes and their VREF, one operating point a line, code and VREF last."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
        code, vref = np.array([[float(row[-2]), float(row[-1])] for row in rows]).T
    except (OSError, ValueError, IndexError) as error:
        raise MeasureError(f"{os.path.basename(path)}: {error}") from None
    require_rising(code, os.path.basename(path))
    if np.any(code != np.round(code)) or code[0] != 0 or code[-1] != TRIM_CODES - 1 \
            or TRIM_MIDDLE not in code:
        raise MeasureError(f"{os.path.basename(path)} lacks code 0, {TRIM_MIDDLE} or "
                           f"{TRIM_CODES - 1}, or holds a code that is not whole")
    return code.astype(int), vref


def knob_slopes(temperature, shape, vref_codes, middle):
    """Slope change in ppm/C of the middle VREF for each code's VREF change at 27 C.

    The tap moves VREF by beta dk (VBE1 - VBE2), so a change at 27 C scales
    by the box chord of VBE1 - VBE2 over its value at 27 C.
    """
    if temperature[0] > TEMP_LOW or temperature[-1] < TEMP_HIGH:
        raise MeasureError(f"shape sweep does not cover {TEMP_LOW:g} to {TEMP_HIGH:g} C")
    at_room = float(np.interp(TEMP_ROOM, temperature, shape))
    if at_room <= 0:
        raise MeasureError("VBE1 - VBE2 is not positive at 27 C")
    chord = (np.interp(TEMP_HIGH, temperature, shape) - np.interp(TEMP_LOW, temperature, shape)) \
        / (TEMP_HIGH - TEMP_LOW)
    return (vref_codes - middle) / at_room * chord / middle * 1e6, chord / at_room * NOMINAL_K


def figures_wake(folder, options):
    table = read_table(os.path.join(folder, "wake.txt"), ("time",))
    wakes = wake_times(table.scale, table.real("v(en)"), table.real("v(vref)"), options.window)
    figures = [("t_wake_us", max(wake.time for wake in wakes) * 1e6),
               ("vref_final", wakes[0].final)]
    figures += [(f"t_wake_edge{number}_us", wake.time * 1e6)
                for number, wake in enumerate(wakes, start=1)]

    # lowest E1 after each EN edge, rises numbered as the wakes
    lows = edge_lows(table.scale, table.real("v(en)"), table.real(WAKE_STAGES["stage_e1"]))
    counts = {True: 0, False: 0}
    for up, _, low in lows:
        counts[up] += 1
        figures.append((f"e1_low_{'rise' if up else 'fall'}{counts[up]}_mv", low * 1e3))
    figures.append(("e1_low_mv", min(low for _, _, low in lows) * 1e3))

    # stages: the PTAT core settles E1, then I2 charges C2 and B2 follows
    for stage, node in WAKE_STAGES.items():
        stages = wake_times(table.scale, table.real("v(en)"), table.real(node), options.window)
        figures.append((f"t_{stage}_us", max(wake.time for wake in stages) * 1e6))

    # the code through the register, against the core's operating point at that code
    rising = enable_edges(table.scale, table.real("v(en)"))[0]
    held = single_vref(os.path.join(folder, "wake_op.txt"))
    figures += [("code_reset", code_at(table, CODE_RESET_AT)),
                ("code_written", code_at(table, rising[0] - CODE_BEFORE_EN)),
                ("vref_code", held),
                ("vref_code_error_mv", abs(wakes[0].final - held) * 1e3)]
    return figures


def single_vref(path):
    """VREF of a one-row operating-point table."""
    table = read_table(path, OP_SCALES, minimum_rows=1)
    if table.scale.size != 1:
        raise MeasureError(f"{os.path.basename(path)}: {table.scale.size} rows, one operating point expected")
    return float(table.real("v(vref)")[0])


def code_at(table, at):
    """The code that the hold latches give the tree at one instant.

    Every code line must sit within CODE_LEVEL of VDD from a rail.
    """
    if not table.scale[0] <= at <= table.scale[-1]:
        raise MeasureError(f"{at * 1e6:g} us lies outside the record")
    vdd = float(np.interp(at, table.scale, table.real("v(vdd)")))
    code = 0
    for bit, name in enumerate(CODE_LINES):
        level = float(np.interp(at, table.scale, table.real(name)))
        if CODE_LEVEL * vdd < level < (1 - CODE_LEVEL) * vdd:
            raise MeasureError(f"{name} is {level:.3g} V at {at * 1e6:g} us, at no logic level")
        code |= int(level > vdd / 2) << bit
    return code


def figures_hold(folder, options):
    table = read_table(os.path.join(folder, "hold.txt"), ("time",))
    vref = table.real("v(vref)")
    held = average(table.scale, vref, *HOLD_REFERENCE)
    figures = [("vref_held", held), ("code_held", code_at(table, HOLD_REFERENCE[1]))]
    for event, (start, stop) in HOLD_EVENTS.items():
        if not table.scale[0] <= start < stop <= table.scale[-1]:
            raise MeasureError(f"{event}: {start * 1e6:g} to {stop * 1e6:g} us lies outside the record")
        inside = (table.scale >= start) & (table.scale <= stop)
        figures.append((f"{event}_dev_mv", float(np.max(np.abs(vref[inside] - held))) * 1e3))
    figures.append(("code_end", code_at(table, table.scale[-1])))
    return figures


def figures_powerup(folder, options):
    """VREF of the macro and of a core driven at the middle code, after one VDD ramp."""
    table = read_table(os.path.join(folder, "powerup.txt"), ("time",))
    end = table.scale[-1]
    final, middle = (settling(table.scale, table.real(name), end - POWERUP_WINDOW, end,
                              POWERUP_WINDOW, f"power-up, {name}").final
                     for name in ("v(vref)", "v(vref_middle)"))
    return [("vref_final", final), ("vref_middle", middle),
            ("vref_error_mv", abs(final - middle) * 1e3), ("code_end", code_at(table, end))]


def figures_supply(folder, options):
    table = read_table(os.path.join(folder, "supply.txt"), ("time",))
    recoveries = supply_recoveries(table.scale, table.real("v(vdd)"), table.real("v(vref)"))
    if len(recoveries) != 2:
        raise MeasureError(f"expected the ramp and one dip, found {len(recoveries)} returns of VDD")
    ramp, dip = recoveries
    return [("t_ramp_us", ramp.time * 1e6), ("t_dip_us", dip.time * 1e6),
            ("vref_after_ramp", ramp.final), ("vref_after_dip", dip.final)]


def figures_drift(folder, options):
    tables = [read_table(os.path.join(folder, name), TEMP_SCALES) for name in DRIFT_SWEEPS]
    temperature, vref = join_sweeps([(table.scale, table.real("v(vref)")) for table in tables])
    drift, room, lowest, highest = box_drift(temperature, vref)

    # settled wakes at fixed temperature against the sweep
    settled = {}
    for name, at in CHECK_WAKES.items():
        table = read_table(os.path.join(folder, name), ("time",))
        require_rising(table.scale, f"{name}: time", strict=False)
        wake = settling(table.scale, table.real("v(vref)"), table.scale[0], table.scale[-1],
                        CHECK_WINDOW, f"{name}")
        settled[at] = wake.final

    return [("drift_ppm", drift), ("vref_27", room), ("vref_min", lowest), ("vref_max", highest),
            ("sweep_error_mv", sweep_error(temperature, vref, settled) * 1e3),
            ("sweep_roughness_mv", sweep_roughness(temperature, vref) * 1e3)]


def figures_iq(folder, options):
    table = read_table(os.path.join(folder, "iq.txt"), ("time",))
    enable = table.real("v(en)")
    analog, digital = table.real("i(vdd)"), table.real("i(vdds)")

    # the macro's current is what both supply pins draw
    on, off = supply_current(table.scale, analog + digital, enable)
    on_vddd, off_vddd = supply_current(table.scale, digital, enable)
    return [("idd_ua", on * 1e6), ("idd_off_na", off * 1e9),
            ("idd_vddd_ua", on_vddd * 1e6), ("idd_off_vddd_na", off_vddd * 1e9)]


def figures_noise(folder, options):
    point = operating_point(os.path.join(folder, OP_TABLE))
    table = read_table(os.path.join(folder, "noise.txt"), ("frequency",))
    return point + [("vn_1k_nv", spot_noise(table.scale, table.real("onoise_spectrum")) * 1e9)]


def figures_psrr(folder, options):
    point = operating_point(os.path.join(folder, OP_TABLE))
    table = read_table(os.path.join(folder, "psrr.txt"), ("frequency",))
    response = table.complex("v(vref)")
    return point + [(name, psrr_db(table.scale, response, at)) for name, at in PSRR_SPOTS.items()]


def figures_stability(folder, options):
    figures, failures = operating_point(os.path.join(folder, OP_TABLE)), []
    for name in options.loops:
        try:
            frequency, v_voltage_run, i_voltage_run = probe_run(os.path.join(folder, f"stb_{name}_v.txt"))
            other, v_current_run, i_current_run = probe_run(os.path.join(folder, f"stb_{name}_i.txt"))
            if other.shape != frequency.shape or np.any(other != frequency):
                raise MeasureError("the two runs differ in frequency")
            gain = loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run)
            margin, unity, low = loop_margins(frequency, gain)
        except TableError as error:
            failures.append(f"{name}: {error}")
            continue
        figures += [(f"pm_{name}_deg", margin), (f"ugf_{name}_hz", unity), (f"dcgain_{name}_db", low)]
    if failures:
        raise PartialFailure(figures, "; ".join(failures))
    return figures


def figures_dvbe(folder, options):
    log = read_log(folder)
    with open(options.netlist) as handle:
        netlist = handle.read()
    norm = dvbe_norm(printed(log, "dvbe_vt"), printed(log, "current_ratio"),
                     npn_count(netlist, QY_NODES), npn_count(netlist, QZ_NODES))
    return [("dvbe_norm", norm)]


def figures_ratio(folder, options):
    """Each ratio at the middle code, and a trimmed one also at both end codes."""
    log = read_log(folder)
    module = res_generator(options.generator)
    taps = module.SEGMENT[3] if hasattr(module, "SEGMENT") else 0
    middle = unit_counts(module, taps // 2)
    figures = [(f"{ratio}_error_pct", (printed(log, ratio) * middle[lower] / middle[upper] - 1) * 100)
               for ratio, upper, lower in RATIOS]
    for code in (0, taps - 1) if taps else ():
        units = unit_counts(module, code)
        figures += [(f"{ratio}_code{code}_error_pct",
                     (printed(log, f"{ratio}_code{code}") * units[lower] / units[upper] - 1) * 100)
                    for ratio, upper, lower in RATIOS if units[upper] != middle[upper]]
    return figures


def figures_trim_step(folder, options):
    pieces = []
    for name in TRIM_SHAPE:
        table = read_table(os.path.join(folder, name), TEMP_SCALES)
        pieces.append((table.scale, table.real("v(xdut.e1)") - table.real("v(xdut.b2)")))
    temperature, shape = join_sweeps(pieces)
    code, vref = code_points(os.path.join(folder, TRIM_CODE_FILE))
    middle = float(vref[code == TRIM_MIDDLE][0])
    slopes, knob_shape = knob_slopes(temperature, shape, vref, middle)
    figures = [("vref_middle", middle),
               ("range_low_ppm", float(slopes[0])),
               ("range_high_ppm", float(slopes[-1])),
               ("range_ppm", float(min(-slopes[0], slopes[-1]))),
               ("knob_shape", knob_shape)]

    # steps between adjacent codes that were run
    adjacent = np.flatnonzero(np.diff(code) == 1)
    if adjacent.size:
        steps, slope_steps = np.diff(vref)[adjacent], np.diff(slopes)[adjacent]
        figures += [("steps", float(adjacent.size)),
                    ("step_min_mv", float(np.min(steps)) * 1e3),
                    ("step_max_mv", float(np.max(steps)) * 1e3),
                    ("step_mean_mv", float(np.mean(steps)) * 1e3),
                    ("slope_step_ppm", float(np.mean(slope_steps))),
                    ("slope_step_max_ppm", float(np.max(slope_steps)))]
    return figures


def read_log(folder):
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"measure.py: {message}\n")


def parse(arguments):
    parser = Parser(prog="measure.py", description="Print the figures of one bench from its waveforms.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    kinds = parser.add_subparsers(dest="kind", required=True, parser_class=Parser)

    wake = kinds.add_parser("wake", help="wake time, final VREF, lowest E1 and the register's code "
                            "(wake.txt, wake_op.txt)")
    wake.add_argument("--window", type=float, default=WAKE_WINDOW,
                      help="seconds averaged for the final value (default: 2e-6)")
    wake.set_defaults(measure=figures_wake)
    kinds.add_parser("hold", help="VREF through TLD, RSTN and a VDDD dip with EN high (hold.txt)"
                     ).set_defaults(measure=figures_hold)
    kinds.add_parser("powerup", help="VREF after a VDD ramp against the middle code (powerup.txt)"
                     ).set_defaults(measure=figures_powerup)
    supply = kinds.add_parser("supply", help="recovery after the supply ramp and dip (supply.txt)")
    supply.set_defaults(measure=figures_supply)
    drift = kinds.add_parser("drift", help="box drift and its checks (drift_*.txt, wake_*.txt)")
    drift.set_defaults(measure=figures_drift)
    kinds.add_parser("iq", help="supply current of VDD and VDDD (iq.txt)").set_defaults(measure=figures_iq)
    kinds.add_parser("noise", help="noise at 1 kHz (op.txt, noise.txt)").set_defaults(measure=figures_noise)
    kinds.add_parser("psrr", help="PSRR (op.txt, psrr.txt)").set_defaults(measure=figures_psrr)
    kinds.add_parser("trim_step", help="VREF steps of the trim code and their slope range "
                     "(trim_codes.txt, trim_shape_*.txt)").set_defaults(measure=figures_trim_step)
    stability = kinds.add_parser("stability", help="loop margins (op.txt, stb_NAME_v.txt, stb_NAME_i.txt)")
    stability.add_argument("loops", nargs="+", metavar="NAME")
    stability.set_defaults(measure=figures_stability)

    dvbe = kinds.add_parser("dvbe", help="delta-VBE over VT ln(density ratio) (run.log)")
    dvbe.add_argument("--netlist", default=HBT_NETLIST, help="netlist with the QY and QZ counts")
    dvbe.set_defaults(measure=figures_dvbe)
    ratio = kinds.add_parser("ratio", help="resistor ratios against unit counts (run.log)")
    ratio.add_argument("--generator", default=RES_GENERATOR, help="script with the STRINGS table")
    ratio.set_defaults(measure=figures_ratio)

    options = parser.parse_args(arguments)
    if not options.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    return options


def main(arguments=None):
    options = parse(arguments)
    try:
        figures, failure = options.measure(options.dir, options), ""
    except PartialFailure as error:
        figures, failure = error.figures, str(error)
    except TableError as error:
        figures, failure = [], str(error)

    broken = [name for name, value in figures if not math.isfinite(value)]
    if broken:
        figures = [(name, value) for name, value in figures if name not in broken]
        failure = "; ".join(filter(None, [failure, f"{', '.join(broken)} not finite"]))

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    if failure:
        print(f"measure.py: {options.kind}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
