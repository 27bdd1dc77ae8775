# -----------------------------------------------------------------------------
# test_measure.py    known-answer tests of the bench measures
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD   = 3.3
FINAL = 0.4
IDD   = 67e-6
US    = 1e-6

# -----------------------------------------------------------------------------
# helpers
# -----------------------------------------------------------------------------


def write_wrdata(path, scale, values, vectors):
    """Table as ngspice wrdata writes it, a complex vector in two columns."""
    names, columns = [scale], [np.asarray(values, dtype=float)]
    for name, vector in vectors:
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            columns += [vector.real, vector.imag]
        else:
            names.append(name)
            columns.append(vector.astype(float))
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15s}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def write_op(folder, vref=FINAL, current=-IDD):
    """One operating point as the AC benches write it, scale point."""
    write_wrdata(folder / "op.txt", "point", [0.0], [("v(vref)", [vref]), ("i(vsup)", [current])])


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def printed(result):
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def figures(result):
    assert result.returncode == 0, result.stderr
    return printed(result)


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


def assert_fails_beside_op(result):
    """Failed, and printed no figure but those of the operating point."""
    assert result.returncode != 0
    assert set(printed(result)) <= {"vref_op_v", "idd_op_ua"}, result.stdout
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


def piecewise(knots, grid):
    times, values = zip(*sorted(knots))
    return np.interp(grid, times, values)


def grid_with(knots, stop, step):
    """Uneven time grid holding every knot, so that PWL shapes stay exact."""
    points = np.unique(np.concatenate((np.arange(0, stop, step), [stop], [time for time, _ in knots])))
    points = points[(points >= 0) & (points <= stop)]
    return points[np.concatenate(([True], np.diff(points) > 1e-15))]


# -----------------------------------------------------------------------------
# wake
# -----------------------------------------------------------------------------


def overshoot(edge, decay):
    """VREF 10% high 1 us after the edge, back to FINAL `decay` s later.

    The last exit from the upper band edge (1.01 FINAL) is at 0.9 of the
    decay, so the wake time is 1 us + 0.9 decay.
    """
    return [(edge, 0.0), (edge + 1 * US, 1.1 * FINAL), (edge + 1 * US + decay, FINAL)]


def undershoot(edge, recovery):
    """VREF peaks, dips to 0.975 FINAL at 3 us and recovers in `recovery` s.

    The last exit is through the lower band edge (0.99 FINAL) at 0.6 of the
    recovery, so the wake time is 3 us + 0.6 recovery.
    """
    return [(edge, 0.0), (edge + 1 * US, 1.1 * FINAL), (edge + 3 * US, 0.975 * FINAL),
            (edge + 3 * US + recovery, FINAL)]


def wake_record(segments, stop, starts_high=False):
    """EN and VREF for EN-high segments given as (rise, fall, VREF knots)."""
    enable = [(0.0, VDD if starts_high else 0.0)]
    vref = [(0.0, FINAL if starts_high else 0.0)]
    for rise, fall, shape in segments:
        if rise is not None:
            enable += [(rise - 5e-9, 0.0), (rise + 5e-9, VDD)]
            vref += shape
        if fall is not None:
            enable += [(fall - 5e-9, VDD), (fall + 5e-9, 0.0)]
            vref += [(fall, FINAL), (fall + 0.5 * US, 0.0)]
    enable.append((stop, enable[-1][1]))
    vref.append((stop, vref[-1][1]))
    time = grid_with(enable + vref, stop, 37e-9)
    return time, piecewise(enable, time), piecewise(vref, time)


def register_wake(folder, time, columns, held=FINAL, code=44):
    """A wake record as the wake bench writes it, with the register's part.

    The code lines read 64 until 0.5 us before the first rise and `code`
    after it, and wake_op.txt holds the core's VREF at that code.
    """
    enable, vref, e1, b2 = columns
    rising = measure.enable_edges(time, enable)[0][0]
    lines = [("v(en)", enable), ("v(vref)", vref), ("v(xdut.xcore.e1)", e1), ("v(xdut.xcore.b2)", b2)]
    for bit in range(7):
        before, after = (64 >> bit) & 1, (code >> bit) & 1
        lines.append((f"v(xdut.code{bit})", VDD * np.where(time < rising - 0.5 * US, before, after)))
    lines.append(("v(vdd)", np.full(time.size, VDD)))
    if folder is not None:
        write_wrdata(folder / "wake_op.txt", "point", [0.0], [("v(vref)", [held])])
    return time, lines


def three_edges(decays):
    """Settle, EN low for 1 us, then for 10 us, as the bench drives it."""
    first, second, third = decays
    segments = [(5 * US, 45 * US, overshoot(5 * US, first)),
                (46 * US, 80 * US, overshoot(46 * US, second)),
                (90 * US, None, overshoot(90 * US, third))]
    return wake_record(segments, 130 * US)


@pytest.mark.parametrize("decays", [(20 * US, 2 * US, 5 * US), (2 * US, 5 * US, 20 * US)],
                         ids=["long_first", "long_last"])
def test_wake_takes_last_exit_and_longest_edge(decays):
    wakes = measure.wake_times(*three_edges(decays))
    expected = [1 * US + 0.9 * decay for decay in decays]

    assert [wake.edge for wake in wakes] == pytest.approx([5 * US, 46 * US, 90 * US], abs=1e-12)
    assert [wake.time for wake in wakes] == pytest.approx(expected, abs=1e-12)
    assert [wake.final for wake in wakes] == pytest.approx([FINAL] * 3, rel=1e-12)


def test_wake_lower_band_exit():
    segments = [(5 * US, None, undershoot(5 * US, 10 * US))]
    wakes = measure.wake_times(*wake_record(segments, 40 * US))
    assert len(wakes) == 1
    assert wakes[0].time == pytest.approx(3 * US + 0.6 * 10 * US, abs=1e-12)


def test_wake_cli_figures(tmp_path):
    time, enable, vref = three_edges((2 * US, 20 * US, 5 * US))
    e1 = np.interp(time, time + 1.0 * US, vref)
    write_wrdata(tmp_path / "wake.txt", "time", *register_wake(tmp_path, time, [enable, vref, vref, e1], held=0.399))
    found = figures(run(tmp_path, "wake"))

    assert found["t_wake_us"] == pytest.approx(19.0, abs=1e-5)
    assert found["vref_final"] == pytest.approx(FINAL, rel=1e-6)
    assert found["t_wake_edge1_us"] == pytest.approx(2.8, abs=1e-5)
    assert found["t_wake_edge2_us"] == pytest.approx(19.0, abs=1e-5)
    assert found["t_wake_edge3_us"] == pytest.approx(5.5, abs=1e-5)
    assert found["t_stage_e1_us"] == pytest.approx(19.0, abs=1e-5)
    assert found["t_stage_b2_us"] == pytest.approx(20.0, abs=1e-3)
    assert (found["code_reset"], found["code_written"]) == (64, 44)
    assert found["vref_code"] == pytest.approx(0.399, rel=1e-9)
    assert found["vref_code_error_mv"] == pytest.approx(1.0, abs=1e-5)
    assert len(found) == 17


@pytest.mark.parametrize("damage", ["no_operating_point", "code_midway"])
def test_wake_register_part_fails(tmp_path, damage):
    time, enable, vref = three_edges((2 * US, 5 * US, 20 * US))
    grid, lines = register_wake(tmp_path, time, [enable, vref, vref, vref])
    if damage == "no_operating_point":
        (tmp_path / "wake_op.txt").unlink()
    else:
        name, values = lines[6]
        lines[6] = (name, np.where(grid > 3 * US, 0.5 * VDD, values))
    write_wrdata(tmp_path / "wake.txt", "time", grid, lines)
    assert_fails(run(tmp_path, "wake"))


def kicked_e1(time, enable, rise_lows, fall_lows, delay=0.6 * US):
    """E1 kicked for 20 ns at `delay` after each rise and for 3 ns at each fall.

    The dips reach the given lows, in the order of the edges. E1 climbs to
    0.8 V within 1 us of its kick and falls to 0 V 10 ns after EN.
    """
    rising, falling, _ = measure.enable_edges(time, enable)
    knots = [(0.0, 0.0)]
    for edge, low in zip(rising, rise_lows):
        knots += [(edge, 0.0), (edge + delay - 10e-9, 0.0), (edge + delay, low),
                  (edge + delay + 10e-9, 0.0), (edge + delay + 1 * US, 0.8)]
    for edge, low in zip(falling, fall_lows):
        knots += [(edge, 0.8), (edge + 3e-9, low), (edge + 10e-9, 0.0)]
    knots.append((time[-1], 0.8 if rising[-1] > falling[-1] else 0.0))
    grid = np.unique(np.concatenate((time, [at for at, _ in knots])))
    return grid, np.interp(grid, time, enable), piecewise(knots, grid)


@pytest.mark.parametrize("rise_lows, fall_lows", [((-0.58, -0.31, -0.12), (-0.102, -0.041)),
                                                  ((-0.12, -0.31, -0.58), (-0.041, -0.102))],
                         ids=["deepest_first", "deepest_last"])
def test_wake_lowest_e1_per_edge(tmp_path, rise_lows, fall_lows):
    time, enable, vref = three_edges((2 * US, 5 * US, 20 * US))
    grid, enable_grid, e1 = kicked_e1(time, enable, rise_lows, fall_lows)
    lows = measure.edge_lows(grid, enable_grid, e1)
    assert [up for up, _, _ in lows] == [True, False, True, False, True]
    assert [edge for _, edge, _ in lows] == pytest.approx([5 * US, 45 * US, 46 * US, 80 * US, 90 * US],
                                                          abs=1e-12)
    assert [low for _, _, low in lows] == pytest.approx(
        [rise_lows[0], fall_lows[0], rise_lows[1], fall_lows[1], rise_lows[2]], abs=1e-12)

    write_wrdata(tmp_path / "wake.txt", "time",
                 *register_wake(tmp_path, grid, [enable_grid, np.interp(grid, time, vref), e1,
                                                 np.interp(grid, time, vref)]))
    found = figures(run(tmp_path, "wake"))
    expected = {f"e1_low_rise{number}_mv": low * 1e3 for number, low in enumerate(rise_lows, start=1)}
    expected |= {f"e1_low_fall{number}_mv": low * 1e3 for number, low in enumerate(fall_lows, start=1)}
    expected["e1_low_mv"] = -580.0
    assert {name: value for name, value in found.items() if name.startswith("e1_")} == \
        pytest.approx(expected, abs=1e-6)


def test_wake_late_kick_belongs_to_its_edge():
    # kicks 20 us after EN rises, still ahead of the next edge
    time, enable, _ = three_edges((2 * US, 5 * US, 20 * US))
    grid, enable_grid, e1 = kicked_e1(time, enable, (-0.5, -0.2, -0.3), (-0.01, -0.02), delay=20 * US)
    assert [low for _, _, low in measure.edge_lows(grid, enable_grid, e1)] == \
        pytest.approx([-0.5, -0.01, -0.2, -0.02, -0.3], abs=1e-12)


def test_wake_enable_starting_high():
    segments = [(None, 20 * US, None),
                (21 * US, 60 * US, overshoot(21 * US, 4 * US)),
                (70 * US, None, overshoot(70 * US, 12 * US))]
    wakes = measure.wake_times(*wake_record(segments, 110 * US, starts_high=True))

    assert [wake.edge for wake in wakes] == pytest.approx([21 * US, 70 * US], abs=1e-12)
    assert [wake.time for wake in wakes] == pytest.approx([4.6 * US, 11.8 * US], abs=1e-12)


def test_wake_inverted_enable_fails():
    time, enable, vref = three_edges((2 * US, 5 * US, 20 * US))
    with pytest.raises(MeasureError):
        measure.wake_times(time, VDD - enable, vref)


def test_wake_unsettled_window_fails(tmp_path):
    time, enable, vref = three_edges((2 * US, 5 * US, 20 * US))
    write_wrdata(tmp_path / "wake.txt", "time", *register_wake(tmp_path, time, [enable, vref, vref, vref]))
    assert figures(run(tmp_path, "wake", "--window", "10e-6"))["t_wake_us"] == pytest.approx(19.0, abs=1e-5)
    assert_fails(run(tmp_path, "wake", "--window", "30e-6"))


def test_wake_without_edge_or_response_fails():
    time = np.linspace(0, 20 * US, 201)
    with pytest.raises(MeasureError, match="no real edges"):
        measure.wake_times(time, np.full_like(time, VDD), np.full_like(time, FINAL))

    time, enable, _ = three_edges((2 * US, 5 * US, 20 * US))
    with pytest.raises(MeasureError, match="never leaves"):
        measure.wake_times(time, enable, np.full_like(time, FINAL))


def test_wake_short_segment_fails():
    segments = [(5 * US, 6 * US, [(5 * US, 0.0), (5.5 * US, FINAL)]),
                (7 * US, None, overshoot(7 * US, 2 * US))]
    with pytest.raises(MeasureError, match="shorter than"):
        measure.wake_times(*wake_record(segments, 30 * US))


# -----------------------------------------------------------------------------
# supply ramp and dip
# -----------------------------------------------------------------------------

DIP       = 1.0
RAMP_BACK = 9.5 * US                                            # 95% of a 10 us ramp
DIP_BACK  = 61 * US + (0.95 * VDD - DIP) / (VDD - DIP) * US     # 95% of the 1 us rise
DIP_FINAL = 1.005 * FINAL


def supply_record(ramp_decay, dip_recovery):
    """Ramp in 10 us, dip to 1 V from 50 to 62 us, as the bench drives it.

    After the ramp VREF overshoots as in `overshoot`, so its recovery is
    1 us + 0.9 decay. In the dip VREF sags to 0.8 of its final value and
    climbs back linearly from the return, so the last exit through the
    lower band edge comes at 0.95 of `dip_recovery`.
    """
    stop = 102 * US
    supply = [(0.0, 0.0), (10 * US, VDD), (50 * US, VDD), (51 * US, DIP), (61 * US, DIP),
              (62 * US, VDD), (stop, VDD)]
    vref = [(0.0, 0.0)] + overshoot(RAMP_BACK, ramp_decay) + \
           [(50.5 * US, FINAL), (53 * US, 0.8 * DIP_FINAL), (DIP_BACK, 0.8 * DIP_FINAL),
            (DIP_BACK + dip_recovery, DIP_FINAL), (stop, DIP_FINAL)]
    time = grid_with(supply + vref, stop, 37e-9)
    return time, piecewise(supply, time), piecewise(vref, time)


@pytest.mark.parametrize("delays", [(12 * US, 4 * US), (4 * US, 12 * US)],
                         ids=["slow_ramp", "slow_dip"])
def test_supply_ramp_and_dip(delays):
    ramp_decay, dip_recovery = delays
    recoveries = measure.supply_recoveries(*supply_record(ramp_decay, dip_recovery))

    assert [recovery.edge for recovery in recoveries] == pytest.approx([RAMP_BACK, DIP_BACK], abs=1e-12)
    assert [recovery.time for recovery in recoveries] == \
        pytest.approx([1 * US + 0.9 * ramp_decay, 0.95 * dip_recovery], abs=1e-12)
    assert [recovery.final for recovery in recoveries] == pytest.approx([FINAL, DIP_FINAL], rel=1e-12)


@pytest.mark.parametrize("delays", [(12 * US, 4 * US), (4 * US, 12 * US)],
                         ids=["slow_ramp", "slow_dip"])
def test_supply_cli_figures(tmp_path, delays):
    ramp_decay, dip_recovery = delays
    time, supply, vref = supply_record(ramp_decay, dip_recovery)
    write_wrdata(tmp_path / "supply.txt", "time", time, [("v(vdd)", supply), ("v(vref)", vref)])
    found = figures(run(tmp_path, "supply"))

    assert found == pytest.approx({"t_ramp_us": 1 + 0.9 * ramp_decay / US,
                                   "t_dip_us": 0.95 * dip_recovery / US,
                                   "vref_after_ramp": FINAL,
                                   "vref_after_dip": DIP_FINAL}, abs=1e-6)


def test_supply_without_ramp_fails():
    time, supply, vref = supply_record(4 * US, 4 * US)
    late = time >= 20 * US
    with pytest.raises(MeasureError, match="ramp is missing"):
        measure.supply_recoveries(time[late], supply[late], vref[late])
    with pytest.raises(MeasureError, match="not positive"):
        measure.supply_recoveries(time, VDD - supply, vref)


def test_supply_undisturbed_vref_fails():
    time, supply, _ = supply_record(4 * US, 4 * US)
    with pytest.raises(MeasureError, match="never leaves"):
        measure.supply_recoveries(time, supply, np.full_like(time, FINAL))


def supply_fails(folder, says):
    result = run(folder, "supply")
    assert_fails(result)
    assert says in result.stderr


def test_supply_truncated_or_mislabelled_fails(tmp_path):
    time, supply, vref = supply_record(4 * US, 4 * US)
    path = tmp_path / "supply.txt"

    # record ends inside the dip, so only the ramp comes back
    inside = time <= 58 * US
    write_wrdata(path, "time", time[inside], [("v(vdd)", supply[inside]), ("v(vref)", vref[inside])])
    supply_fails(tmp_path, "found 1 returns")

    # last line cut short
    write_wrdata(path, "time", time, [("v(vdd)", supply), ("v(vref)", vref)])
    text = path.read_text()
    path.write_text(text[:len(text) - 20])
    supply_fails(tmp_path, "has 2 fields")

    # supply column missing, then the scale named wrongly
    write_wrdata(path, "time", time, [("v(vref)", vref)])
    supply_fails(tmp_path, "no column v(vdd)")
    write_wrdata(path, "frequency", time, [("v(vdd)", supply), ("v(vref)", vref)])
    supply_fails(tmp_path, "scale is frequency")


# -----------------------------------------------------------------------------
# drift
# -----------------------------------------------------------------------------


def test_drift_linear_both_slopes():
    temperature = np.arange(-40.0, 125.0 + 0.25, 0.5)
    for slope in (4e-6, -4e-6):
        vref = FINAL + slope * (temperature - 42.5)
        drift, room, lowest, highest = measure.box_drift(temperature, vref)

        assert drift == pytest.approx(10.0, rel=1e-9)
        assert room == pytest.approx(FINAL + slope * (27 - 42.5), rel=1e-12)
        assert lowest == pytest.approx(FINAL - 4e-6 * 82.5, rel=1e-12)
        assert highest == pytest.approx(FINAL + 4e-6 * 82.5, rel=1e-12)


def write_drift_run(folder, temperature, vref, settled=None):
    """The drift bench's files: two sweeps from 25 C and three settled wakes."""
    for name, side in (("drift_hot.txt", temperature >= 25), ("drift_cold.txt", temperature <= 25)):
        order = np.argsort(temperature[side])
        if name == "drift_cold.txt":
            order = order[::-1]
        write_wrdata(folder / name, "temp-sweep", temperature[side][order],
                     [("v(vref)", vref[side][order])])
    time = np.linspace(0, 25 * US, 501)
    for name, at in measure.CHECK_WAKES.items():
        final = settled[at] if settled else float(np.interp(at, temperature, vref))
        wake = final * (1 - np.exp(-time / (0.5 * US)))
        write_wrdata(folder / name, "time", time, [("v(vref)", wake)])


def test_drift_curved_two_sweeps(tmp_path):
    temperature = np.arange(-40.0, 125.0 + 2.5, 5.0)
    curvature = 2e-8
    vref = FINAL - curvature * (temperature - 42.5) ** 2
    write_drift_run(tmp_path, temperature, vref)
    found = figures(run(tmp_path, "drift"))

    spread = curvature * (82.5 ** 2 - 2.5 ** 2)
    mean = float(np.trapezoid(vref, temperature) / 165)
    assert found["drift_ppm"] == pytest.approx(spread / (mean * 165) * 1e6, rel=1e-4)
    assert found["vref_27"] == pytest.approx(float(np.interp(27, temperature, vref)), rel=1e-6)
    assert found["vref_min"] == pytest.approx(FINAL - curvature * 82.5 ** 2, rel=1e-6)
    assert found["vref_max"] == pytest.approx(FINAL - curvature * 2.5 ** 2, rel=1e-6)
    assert found["sweep_roughness_mv"] == pytest.approx(2 * curvature * 25 * 1e3, rel=1e-4)
    assert found["sweep_error_mv"] < 1e-4


@pytest.mark.parametrize("worst", [-40.0, 125.0])
def test_drift_sweep_error_takes_worst_wake(tmp_path, worst):
    temperature = np.arange(-40.0, 125.0 + 2.5, 5.0)
    vref = FINAL + 1e-6 * temperature
    settled = {at: float(np.interp(at, temperature, vref)) for at in measure.CHECK_WAKES.values()}
    other = 125.0 if worst == -40.0 else -40.0
    settled[worst] += 80e-6
    settled[other] -= 30e-6
    write_drift_run(tmp_path, temperature, vref, settled)
    assert figures(run(tmp_path, "drift"))["sweep_error_mv"] == pytest.approx(0.08, rel=1e-3)


def test_drift_alternating_points_are_rough():
    temperature = np.arange(-40.0, 125.0 + 2.5, 5.0)
    vref = FINAL + 1e-6 * temperature + 1e-3 * (np.arange(temperature.size) % 2)
    assert measure.sweep_roughness(temperature, vref) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(MeasureError, match="not equal"):
        measure.sweep_roughness(np.append(temperature, 131.0), np.append(vref, FINAL))


def test_drift_sweeps_that_disagree_fail():
    hot = np.arange(25.0, 126.0, 5.0)
    cold = np.arange(25.0, -41.0, -5.0)
    pieces = [(hot, np.full(hot.size, FINAL)), (cold, np.full(cold.size, FINAL + 2e-3))]
    with pytest.raises(MeasureError, match="at 25 C"):
        measure.join_sweeps(pieces)
    pieces[1] = (cold, np.full(cold.size, FINAL + 1e-6))
    temperature, vref = measure.join_sweeps(pieces)
    assert temperature.size == 34 and np.all(np.diff(temperature) == 5.0)


def test_drift_missing_wake_fails(tmp_path):
    temperature = np.arange(-40.0, 125.0 + 2.5, 5.0)
    write_drift_run(tmp_path, temperature, FINAL + 1e-6 * temperature)
    (tmp_path / "wake_27.txt").unlink()
    assert_fails(run(tmp_path, "drift"))


def test_drift_short_range_fails():
    temperature = np.arange(-40.0, 100.0 + 0.5, 1.0)
    with pytest.raises(MeasureError, match="covers"):
        measure.box_drift(temperature, np.full_like(temperature, FINAL))


# -----------------------------------------------------------------------------
# supply current
# -----------------------------------------------------------------------------


def iq_record(stop=400 * US, enable_knots=None):
    """EN high, low, high, low for 100 us each.

    The supply source current is negative. Every interval starts with a
    transient, and the last quarters of the last high and low intervals
    hold ramps whose averages are 50 uA and 20 nA. The grid is dense at the
    end of each ramp, so a plain mean of the samples would read high.
    """
    if enable_knots is None:
        enable_knots = [(0.0, VDD)]
        for edge, level in ((100, 0.0), (200, VDD), (300, 0.0)):
            enable_knots += [(edge * US - 5e-9, VDD - level), (edge * US + 5e-9, level)]
        enable_knots.append((stop, 0.0))
    current = [(0.0, -300e-6), (10 * US, -80e-6), (100 * US, -80e-6),
               (100.01 * US, -5e-6), (110 * US, -500e-9), (200 * US, -500e-9),
               (200.01 * US, -300e-6), (210 * US, -70e-6), (275 * US, -40e-6), (300 * US, -60e-6),
               (300.01 * US, -5e-6), (310 * US, -1e-6), (375 * US, -10e-9), (400 * US, -30e-9)]
    dense = np.concatenate((np.arange(290, 299.995, 0.01), np.arange(395, 399.995, 0.005))) * US
    time = np.unique(np.concatenate((grid_with(enable_knots + current, stop, 1 * US), dense)))
    return time, piecewise(current, time), piecewise(enable_knots, time)


def vddd_current(time):
    """VDDD source current over iq_record's grid.

    The last quarters of the last high and low intervals hold ramps whose
    averages are 300 nA and 80 nA.
    """
    knots = [(0.0, -1e-6), (10 * US, -400e-9), (100 * US, -400e-9),
             (100.01 * US, -150e-9), (200 * US, -150e-9),
             (200.01 * US, -1e-6), (275 * US, -250e-9), (300 * US, -350e-9),
             (300.01 * US, -200e-9), (375 * US, -60e-9), (400 * US, -100e-9)]
    return piecewise(knots, time)


def iq_table(path, time, current, enable, digital=None):
    digital = vddd_current(time) if digital is None else digital
    write_wrdata(path, "time", time, [("i(vdd)", current), ("i(vdds)", digital), ("v(en)", enable)])


def test_iq_last_quarters(tmp_path):
    time, current, enable = iq_record()
    on, off = measure.supply_current(time, current, enable)
    assert on == pytest.approx(50e-6, rel=1e-9)
    assert off == pytest.approx(20e-9, rel=1e-6)

    iq_table(tmp_path / "iq.txt", time, current, enable)
    found = figures(run(tmp_path, "iq"))
    assert found == pytest.approx({"idd_ua": 50.3, "idd_off_na": 100.0,
                                   "idd_vddd_ua": 0.3, "idd_off_vddd_na": 80.0}, rel=1e-6)


def test_iq_counts_vddd(tmp_path):
    """The VDDD pin's current is added to VDD's, not taken in its place."""
    time, current, enable = iq_record()
    iq_table(tmp_path / "iq.txt", time, current, enable, digital=2 * vddd_current(time))
    found = figures(run(tmp_path, "iq"))
    assert found["idd_off_na"] == pytest.approx(180.0, rel=1e-6)
    assert found["idd_off_vddd_na"] == pytest.approx(160.0, rel=1e-6)


def test_iq_without_vddd_fails(tmp_path):
    time, current, enable = iq_record()
    write_wrdata(tmp_path / "iq.txt", "time", time, [("i(vdd)", current), ("v(en)", enable)])
    assert_fails(run(tmp_path, "iq"))


def test_iq_reversed_source_fails(tmp_path):
    time, current, enable = iq_record()
    with pytest.raises(MeasureError, match="enabled current"):
        measure.supply_current(time, -current, enable)

    iq_table(tmp_path / "iq.txt", time, -current, enable)
    assert_fails(run(tmp_path, "iq"))
    iq_table(tmp_path / "iq.txt", time, current, enable, digital=-vddd_current(time))
    assert_fails(run(tmp_path, "iq"))


@pytest.mark.parametrize("disabled, passes", [(0.4e-9, True), (-0.5e-9, True), (-1.5e-9, False),
                                              (-20e-9, False)])
def test_iq_disabled_sign(tmp_path, disabled, passes):
    time, current, enable = iq_record()
    current[time >= 300.01 * US] = -disabled
    digital = vddd_current(time)
    digital[time >= 300.01 * US] = 0.0
    iq_table(tmp_path / "iq.txt", time, current, enable, digital=digital)
    result = run(tmp_path, "iq")
    if passes:
        assert figures(result) == pytest.approx({"idd_ua": 50.3, "idd_off_na": disabled * 1e9,
                                                 "idd_vddd_ua": 0.3, "idd_off_vddd_na": 0.0}, rel=1e-6)
    else:
        assert_fails(result)
        assert "disabled current" in result.stderr


def test_iq_missing_intervals_fail():
    time, current, enable = iq_record()
    with pytest.raises(MeasureError, match="no real edges"):
        measure.supply_current(time, current, np.full_like(time, VDD))

    rising_only = [(0.0, 0.0), (100 * US - 5e-9, 0.0), (100 * US + 5e-9, VDD), (400 * US, VDD)]
    time, current, enable = iq_record(enable_knots=rising_only)
    with pytest.raises(MeasureError, match="no EN-low interval"):
        measure.supply_current(time, current, enable)


# -----------------------------------------------------------------------------
# noise and PSRR
# -----------------------------------------------------------------------------


def test_noise_log_log(tmp_path):
    frequency = 1.3 * 10 ** (np.arange(0, 6 * 7) / 7)
    density = 200e-9 * (frequency / 1e3) ** -0.5
    assert measure.spot_noise(frequency, density) == pytest.approx(200e-9, rel=1e-9)

    write_wrdata(tmp_path / "noise.txt", "frequency", frequency, [("onoise_spectrum", density)])
    write_op(tmp_path)
    assert figures(run(tmp_path, "noise")) == pytest.approx(
        {"vref_op_v": FINAL, "idd_op_ua": 67.0, "vn_1k_nv": 200.0}, rel=1e-6)


def test_noise_outside_record_fails():
    frequency = np.logspace(3.5, 7, 36)
    with pytest.raises(MeasureError, match="outside"):
        measure.spot_noise(frequency, np.full_like(frequency, 1e-7))


def test_psrr_complex_response(tmp_path):
    frequency = 1.3 * 10 ** (np.arange(0, 6 * 7) / 7)
    response = 1e-3 * (frequency / 100) ** 0.5 * np.exp(1j * math.radians(60))
    write_wrdata(tmp_path / "psrr.txt", "frequency", frequency, [("v(vref)", response)])
    write_op(tmp_path)
    found = figures(run(tmp_path, "psrr"))
    assert found == pytest.approx({"vref_op_v": FINAL, "idd_op_ua": 67.0,
                                   "psrr_100hz_db": 60.0, "psrr_1k_db": 50.0}, abs=1e-5)


def test_psrr_real_column_fails(tmp_path):
    frequency = np.logspace(0, 6, 61)
    write_wrdata(tmp_path / "psrr.txt", "frequency", frequency, [("v(vref)", np.full(61, 1e-3))])
    write_op(tmp_path)
    assert_fails(run(tmp_path, "psrr"))


# -----------------------------------------------------------------------------
# operating point of the AC benches
# -----------------------------------------------------------------------------

OP_KINDS = ("noise", "psrr", "stability")


def write_ac_run(folder, kind):
    """Sound AC tables of one bench, without op.txt."""
    if kind == "stability":
        write_probe(folder, "sum", one_port_loop(FREQUENCY, two_pole(FREQUENCY), True))
        return ["stability", "sum"]
    scale, vectors = GOOD[kind]
    values, columns = good_table(kind)
    write_wrdata(folder / f"{kind}.txt", scale, values, list(zip([name for name, _ in vectors], columns)))
    return [kind]


@pytest.mark.parametrize("kind", OP_KINDS)
def test_op_sound_point_printed(tmp_path, kind):
    arguments = write_ac_run(tmp_path, kind)
    write_op(tmp_path, 0.3968, -52.7e-6)
    found = figures(run(tmp_path, *arguments))
    assert found["vref_op_v"] == pytest.approx(0.3968, rel=1e-9)
    assert found["idd_op_ua"] == pytest.approx(52.7, rel=1e-9)
    assert len(found) > 2


@pytest.mark.parametrize("vref", [0.0, 2e-3, 0.249, 0.601, 1.2])
@pytest.mark.parametrize("kind", OP_KINDS)
def test_op_dead_core_fails(tmp_path, kind, vref):
    arguments = write_ac_run(tmp_path, kind)
    write_op(tmp_path, vref, -1e-9)
    result = run(tmp_path, *arguments)
    assert_fails_beside_op(result)
    assert "has not started" in result.stderr
    assert printed(result) == pytest.approx({"vref_op_v": vref, "idd_op_ua": 1e-3}, rel=1e-6)


@pytest.mark.parametrize("current", [67e-6, 0.0])
@pytest.mark.parametrize("kind", OP_KINDS)
def test_op_wrong_sign_fails(tmp_path, kind, current):
    arguments = write_ac_run(tmp_path, kind)
    write_op(tmp_path, FINAL, current)
    result = run(tmp_path, *arguments)
    assert_fails_beside_op(result)
    assert "sign is reversed" in result.stderr


def damage_op(folder, damage):
    path = folder / "op.txt"
    if damage == "missing":
        return
    if damage == "two_rows":
        write_wrdata(path, "point", [0.0, 1.0], [("v(vref)", [FINAL] * 2), ("i(vsup)", [-IDD] * 2)])
    elif damage == "no_vref":
        write_wrdata(path, "point", [0.0], [("v(xdut.e1)", [FINAL]), ("i(vsup)", [-IDD])])
    elif damage == "no_current":
        write_wrdata(path, "point", [0.0], [("v(vref)", [FINAL]), ("v(vdd)", [VDD])])
    elif damage == "two_currents":
        write_wrdata(path, "point", [0.0], [("v(vref)", [FINAL]), ("i(vsup)", [-IDD]),
                                             ("i(vens)", [-1e-9])])
    elif damage == "other_scale":
        write_wrdata(path, "sup", [VDD], [("v(vref)", [FINAL]), ("i(vsup)", [-IDD])])
    elif damage == "header_only":
        path.write_text("point v(vref) i(vsup)\n")
    else:
        write_op(folder)
        header, row = path.read_text().splitlines()
        fields = row.split()
        fields[1] = {"text": "4.0e-01x", "nan": "nan", "short_row": ""}[damage]
        path.write_text(header + "\n" + " ".join(fields) + "\n")


@pytest.mark.parametrize("damage", ["missing", "two_rows", "no_vref", "no_current", "two_currents",
                                    "other_scale", "header_only", "text", "nan", "short_row"])
@pytest.mark.parametrize("kind", OP_KINDS)
def test_op_missing_or_garbled_fails(tmp_path, kind, damage):
    arguments = write_ac_run(tmp_path, kind)
    damage_op(tmp_path, damage)
    result = run(tmp_path, *arguments)
    assert_fails(result)
    assert "op.txt" in result.stderr


@pytest.mark.parametrize("bottom, passes", [(1.6e3, True), (10.0, False)], ids=["started", "dead"])
@pytest.mark.parametrize("kind", ["noise", "psrr"])
def test_op_ngspice_bench_control(tmp_path, kind, bottom, passes):
    # the bench's own deck, on a 12k divider behind RSUP in place of the core
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = (ROOT / "benches" / f"{kind}.sp").read_text()
    assert deck.count(".include cells/amber_core.sp") == 1
    deck = deck.replace(".include cells/amber_core.sp",
                        f".param vdd=3.3 bottom={bottom:g}\n.include {CASES / 'amber_core_divider.sp'}")
    # the divider has none of the core's inner nets that the nodesets name
    deck = re.sub(r"^\.nodeset.*\n(\+.*\n)*", "", deck, flags=re.MULTILINE)
    (tmp_path / "bench.sp").write_text(deck)
    simulation = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    result = run(tmp_path, kind)
    current = 3.3 / (10 + 12e3 + bottom)
    if passes:
        found = figures(result)
        assert found["vref_op_v"] == pytest.approx(current * bottom, rel=1e-6)
        assert found["idd_op_ua"] == pytest.approx(current * 1e6, rel=1e-6)
    else:
        assert_fails_beside_op(result)
        assert "has not started" in result.stderr


# -----------------------------------------------------------------------------
# stability
# -----------------------------------------------------------------------------

LOOP_GAIN = 1000.0
POLE_1    = 2 * math.pi * 100
POLE_2    = 2 * math.pi * 200e3


def two_pole_margins(gain, pole_1, pole_2):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2))."""
    # (1 + u/p1^2)(1 + u/p2^2) = gain^2 with u = w^2
    a = 1 / (pole_1 * pole_2) ** 2
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / pole_1) + math.atan(crossing / pole_2))
    return crossing / (2 * math.pi), margin


def probe_quantities(admittance):
    """v(P) and i(vstb) of both runs for node admittances [[P, P-N], [N-P, N]].

    a b / c d are the currents drawn into the loop at P and N per volt on P
    and N. The voltage run holds v(P) - v(N) = 1 with no net current into
    the loop, the current run holds v(P) = v(N) with 1 A into the loop.
    """
    (a, b), (c, d) = admittance
    total = a + b + c + d
    return (b + d) / total, (b * c - a * d) / total, 1 / total, (c + d) / total


def one_port_loop(frequency, gain, driver_at_p):
    """Probe quantities of a loop modelled at its break.

    The driving end is a Thevenin source -K v(load) behind Zs, the loaded
    end is Zl to ground, so T = K Zl / (Zs + Zl). K is chosen to give the
    requested T.
    """
    s = 2j * math.pi * frequency
    source = 1 / (1 / 5e3 + s * 2e-12)
    load = 20e3 + 1 / (s * 10e-12)
    control = gain * (source + load) / load
    zero = np.zeros_like(s)
    if driver_at_p:
        admittance = ((1 / source, control / source), (zero, 1 / load))
    else:
        admittance = ((1 / load, zero), (control / source, 1 / source))
    return probe_quantities(admittance)


def two_pole(frequency, gain=LOOP_GAIN):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / POLE_1) * (1 + s / POLE_2))


FREQUENCY = np.logspace(0, 9, 9 * 50 + 1)


@pytest.mark.parametrize("driver_at_p", [True, False], ids=["driver_at_p", "load_at_p"])
def test_stability_known_two_pole(driver_at_p):
    quantities = one_port_loop(FREQUENCY, two_pole(FREQUENCY), driver_at_p)
    gain = measure.loop_gain(*quantities)
    assert np.max(np.abs(gain / two_pole(FREQUENCY) - 1)) < 1e-6

    margin, unity, low = measure.loop_margins(FREQUENCY, gain)
    expected_unity, expected_margin = two_pole_margins(LOOP_GAIN, POLE_1, POLE_2)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert low == pytest.approx(20 * math.log10(abs(two_pole(FREQUENCY[0]))), abs=1e-9)


def test_stability_loop_faults():
    with pytest.raises(MeasureError, match="positive"):
        measure.loop_margins(FREQUENCY, -two_pole(FREQUENCY))
    with pytest.raises(MeasureError, match="below 1"):
        measure.loop_margins(FREQUENCY, two_pole(FREQUENCY, 0.5))
    with pytest.raises(MeasureError, match="never falls"):
        measure.loop_margins(FREQUENCY[:100], two_pole(FREQUENCY[:100]))


def write_probe(folder, name, quantities):
    v_voltage_run, i_voltage_run, v_current_run, i_current_run = quantities
    write_wrdata(folder / f"stb_{name}_v.txt", "frequency", FREQUENCY,
                 [("v(xdut.fb)", v_voltage_run), (f"i(vstb_{name})", i_voltage_run)])
    write_wrdata(folder / f"stb_{name}_i.txt", "frequency", FREQUENCY,
                 [("v(xdut.fb)", v_current_run), (f"i(vstb_{name})", i_current_run)])


def test_stability_cli_per_loop(tmp_path):
    write_probe(tmp_path, "ptat", one_port_loop(FREQUENCY, two_pole(FREQUENCY), True))
    write_probe(tmp_path, "gm", one_port_loop(FREQUENCY, two_pole(FREQUENCY, 100.0), False))
    write_op(tmp_path)
    found = figures(run(tmp_path, "stability", "ptat", "gm"))

    _, margin_ptat = two_pole_margins(LOOP_GAIN, POLE_1, POLE_2)
    _, margin_gm = two_pole_margins(100.0, POLE_1, POLE_2)
    assert found["pm_ptat_deg"] == pytest.approx(margin_ptat, abs=0.05)
    assert found["pm_gm_deg"] == pytest.approx(margin_gm, abs=0.05)
    assert found["dcgain_ptat_db"] == pytest.approx(60.0, abs=1e-3)
    assert found["dcgain_gm_db"] == pytest.approx(40.0, abs=1e-3)
    assert set(found) == {f"{figure}_{loop}_{unit}" for loop in ("ptat", "gm")
                          for figure, unit in (("pm", "deg"), ("ugf", "hz"), ("dcgain", "db"))} \
        | {"vref_op_v", "idd_op_ua"}

    partial = run(tmp_path, "stability", "ptat", "sum")
    assert partial.returncode != 0
    assert "pm_sum_deg" not in partial.stdout and "pm_ptat_deg" in partial.stdout
    assert len(partial.stderr.strip().splitlines()) == 1


def test_stability_ngspice_two_pole(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    simulation = subprocess.run(["ngspice", "-b", str(CASES / "stb_two_pole.sp")], cwd=tmp_path,
                                capture_output=True, text=True, timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    write_op(tmp_path)
    found = figures(run(tmp_path, "stability", "fwd", "rev"))

    # 100 / ((1 + s 10k 10n) (1 + s 1k 1n))
    unity, margin = two_pole_margins(100.0, 1 / (10e3 * 10e-9), 1 / (1e3 * 1e-9))
    for loop in ("fwd", "rev"):
        assert found[f"pm_{loop}_deg"] == pytest.approx(margin, abs=0.05)
        assert found[f"ugf_{loop}_hz"] == pytest.approx(unity, rel=1e-3)
        assert found[f"dcgain_{loop}_db"] == pytest.approx(40.0, abs=1e-3)


# -----------------------------------------------------------------------------
# missing and garbled inputs
# -----------------------------------------------------------------------------

GOOD = {
    "wake":   ("time", [(name, False) for name in ["v(en)", "v(vref)", "v(xdut.xcore.e1)", "v(xdut.xcore.b2)"]
                        + [f"v(xdut.code{bit})" for bit in range(7)] + ["v(vdd)"]]),
    "supply": ("time", [("v(vdd)", False), ("v(vref)", False)]),
    "drift":  ("temp-sweep", [("v(vref)", False)]),
    "iq":     ("time", [("i(vdd)", False), ("i(vdds)", False), ("v(en)", False)]),
    "noise":  ("frequency", [("onoise_spectrum", False)]),
    "psrr":   ("frequency", [("v(vref)", True)]),
}


def good_table(kind):
    if kind == "wake":
        time, enable, vref = three_edges((2 * US, 5 * US, 20 * US))
        grid, lines = register_wake(None, time, [enable, vref, vref, vref])
        return grid, [values for _, values in lines]
    if kind == "supply":
        time, supply, vref = supply_record(4 * US, 12 * US)
        return time, [supply, vref]
    if kind == "drift":
        temperature = np.arange(125.0, 24.0, -5.0)
        return temperature, [FINAL + 1e-6 * temperature]
    if kind == "iq":
        time, current, enable = iq_record()
        return time, [current, vddd_current(time), enable]
    frequency = np.logspace(0, 6, 61)
    if kind == "noise":
        return frequency, [1e-7 / np.sqrt(frequency)]
    return frequency, [1e-3 * np.exp(1j * frequency / 1e6)]


def write_kind(folder, kind, damage=None):
    scale, vectors = GOOD[kind]
    values, columns = good_table(kind)
    names = [name for name, _ in vectors]
    if damage == "column":
        names[-1] = "v(other)"
    # the drift bench's damaged table is its hot sweep, the rest are sound
    table = folder / ("drift_hot.txt" if kind == "drift" else f"{kind}.txt")
    if kind == "drift":
        temperature = np.arange(-40.0, 125.0 + 2.5, 5.0)
        write_drift_run(folder, temperature, FINAL + 1e-6 * temperature)
    write_wrdata(table, scale, values, list(zip(names, columns)))
    if kind in ("noise", "psrr"):
        write_op(folder)
    if kind == "wake":
        write_wrdata(folder / "wake_op.txt", "point", [0.0], [("v(vref)", [FINAL])])
    if damage in ("text", "nan", "short_row", "one_row"):
        lines = table.read_text().splitlines()
        row = lines[len(lines) // 2].split()
        if damage == "text":
            row[-1] = "1.0e-3x"
        elif damage == "nan":
            row[-1] = "nan"
        else:
            row = row[:-1]
        lines[len(lines) // 2] = " ".join(row)
        if damage == "one_row":
            lines = lines[:2]
        table.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind", sorted(GOOD))
def test_good_table_passes(tmp_path, kind):
    write_kind(tmp_path, kind)
    assert run(tmp_path, kind).returncode == 0


@pytest.mark.parametrize("damage", ["missing", "column", "text", "nan", "short_row", "one_row"])
@pytest.mark.parametrize("kind", sorted(GOOD))
def test_bad_table_fails(tmp_path, kind, damage):
    if damage != "missing":
        write_kind(tmp_path, kind, damage)
    assert_fails(run(tmp_path, kind))


def test_stability_garbled_fails(tmp_path):
    write_probe(tmp_path, "sum", one_port_loop(FREQUENCY, two_pole(FREQUENCY), True))
    write_op(tmp_path)
    path = tmp_path / "stb_sum_i.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i(vstb_sum)", "v(xdut.out)")
    path.write_text("\n".join(lines) + "\n")
    assert_fails_beside_op(run(tmp_path, "stability", "sum"))

    assert_fails_beside_op(run(tmp_path, "stability", "vbe2"))


def test_cli_usage_errors(tmp_path):
    assert_fails(run(tmp_path, "unknown"))
    assert_fails(run(tmp_path, "stability"))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT), "drift"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_fails(result)


# -----------------------------------------------------------------------------
# array benches
# -----------------------------------------------------------------------------

HBT_TEXT = """.subckt hbt_array E1 BZ EZ C2 B2 VSSQY VSSQ2 VSS
XQY1 E1 E1 VSSQY VSS npn13G2 Nx=1
XQY2 E1 E1 VSSQY VSS npn13G2 Nx=1
XQZ1 BZ BZ EZ VSS npn13G2 Nx=1
XQZ2 BZ BZ EZ VSS npn13G2 Nx=1
XQZ3 BZ BZ EZ VSS npn13G2 Nx=1
XQZ4 BZ BZ EZ VSS npn13G2 Nx=1
XQD1 VSS VSS VSS VSS npn13G2 Nx=1
.ends hbt_array
"""

RES_TEXT = """STRINGS = [
    ("R3", "B2", "X", {r3}, ""),
    ("R4", "X", "VBG", 24, ""),
    ("R1", "VBG", "VREF", 30, ""),
    ("R2", "VREF", "VSS", 20, ""),
]
"""


def test_dvbe_counts_from_netlist(tmp_path):
    # 8 times the current on half as many instances: density ratio 16
    (tmp_path / "hbt.sp").write_text(HBT_TEXT)
    (tmp_path / "run.log").write_text(f"dvbe_vt = {1.02 * math.log(16):.9f}\ncurrent_ratio = 8\n")
    found = figures(run(tmp_path, "dvbe", "--netlist", str(tmp_path / "hbt.sp")))
    assert found["dvbe_norm"] == pytest.approx(1.02, rel=1e-6)


def test_dvbe_missing_value_or_devices_fail(tmp_path):
    (tmp_path / "hbt.sp").write_text(HBT_TEXT)
    (tmp_path / "run.log").write_text("dvbe_vt = 3.5\n")
    assert_fails(run(tmp_path, "dvbe", "--netlist", str(tmp_path / "hbt.sp")))
    (tmp_path / "run.log").write_text("dvbe_vt = 3.5\ncurrent_ratio = 8\n")
    (tmp_path / "hbt.sp").write_text(HBT_TEXT.replace("XQZ", "XQX").replace("BZ BZ EZ", "BZ BZ VSS"))
    assert_fails(run(tmp_path, "dvbe", "--netlist", str(tmp_path / "hbt.sp")))


@pytest.mark.parametrize("r4_r3, r1_r2", [(1.5015, 1.4985), (1.4985, 1.5015)])
def test_ratio_errors_against_counts(tmp_path, r4_r3, r1_r2):
    (tmp_path / "gen.py").write_text(RES_TEXT.format(r3=16))
    (tmp_path / "run.log").write_text(f"r4_r3 = {r4_r3}\nr1_r2 = {r1_r2}\n")
    found = figures(run(tmp_path, "ratio", "--generator", str(tmp_path / "gen.py")))
    assert found["r4_r3_error_pct"] == pytest.approx((r4_r3 / 1.5 - 1) * 100, rel=1e-6)
    assert found["r1_r2_error_pct"] == pytest.approx((r1_r2 / 1.5 - 1) * 100, rel=1e-6)


def test_ratio_garbled_fails(tmp_path):
    (tmp_path / "gen.py").write_text(RES_TEXT.format(r3=16))
    (tmp_path / "run.log").write_text("r4_r3 = nan\nr1_r2 = 1.5\n")
    assert_fails(run(tmp_path, "ratio", "--generator", str(tmp_path / "gen.py")))
    (tmp_path / "run.log").write_text("r4_r3 = 1.5\n")
    assert_fails(run(tmp_path, "ratio", "--generator", str(tmp_path / "gen.py")))
    (tmp_path / "run.log").write_text("r4_r3 = 1.5\nr1_r2 = 1.5\n")
    (tmp_path / "gen.py").write_text(RES_TEXT.format(r3=0))
    assert_fails(run(tmp_path, "ratio", "--generator", str(tmp_path / "gen.py")))
    assert_fails(run(tmp_path, "ratio", "--generator", str(tmp_path / "none.py")))


# -----------------------------------------------------------------------------
# trim code steps
# -----------------------------------------------------------------------------

CARRIES = [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 31, 32, 63, 64, 65, 95, 96, 126, 127]
STEP    = 0.3e-3       # V a code
KNOB    = 0.17         # V, E1 - B2 at 27 C, PTAT in the case


def write_trim_run(folder, codes=CARRIES, vref=None, drop=None):
    """trim_codes.txt as the loop of operating points writes it, and the two shape sweeps."""
    vref = {code: FINAL + STEP * (code - 64) for code in codes} if vref is None else vref
    with open(folder / "trim_codes.txt", "w") as handle:
        for code in codes:
            if code != drop:
                handle.write(f" {VDD:.8e}  {code:.8e}  {vref[code]:.8e}\n")
    temperature = np.arange(-40.0, 130.0, 5.0)
    shape = KNOB * (temperature + 273.15) / 300.15
    b2 = np.full_like(temperature, 0.55)
    for name, side in (("trim_shape_hot.txt", temperature >= 25), ("trim_shape_cold.txt", temperature <= 25)):
        order = np.argsort(temperature[side])[::1 if name == "trim_shape_hot.txt" else -1]
        write_wrdata(folder / name, "temp-sweep", temperature[side][order],
                     [("v(vref)", np.full(order.size, FINAL)), ("v(xdut.e1)", (b2 + shape)[side][order]),
                      ("v(xdut.b2)", b2[side][order])])


def test_trim_steps_and_range_known_answer(tmp_path):
    write_trim_run(tmp_path)
    found = figures(run(tmp_path, "trim_step"))
    per_code = STEP / 300.15 / FINAL * 1e6      # ppm/C of slope a code, the knob PTAT
    assert found["vref_middle"] == pytest.approx(FINAL)
    assert found["knob_shape"] == pytest.approx(1.0, rel=1e-6)
    assert found["range_low_ppm"] == pytest.approx(-64 * per_code, rel=1e-6)
    assert found["range_high_ppm"] == pytest.approx(63 * per_code, rel=1e-6)
    assert found["range_ppm"] == pytest.approx(63 * per_code, rel=1e-6)
    assert found["steps"] == 14
    assert found["step_min_mv"] == pytest.approx(0.3, rel=1e-6)
    assert found["slope_step_max_ppm"] == pytest.approx(per_code, rel=1e-6)


@pytest.mark.parametrize("small, large", [(1, 95), (95, 1)])
def test_trim_step_picks_smallest_and_largest(tmp_path, small, large):
    vref, level = {}, FINAL - 64 * STEP
    for code in range(128):
        vref[code] = level
        level += STEP * (0.5 if code == small else 1.5 if code == large else 1.0)
    write_trim_run(tmp_path, vref=vref)
    found = figures(run(tmp_path, "trim_step"))
    assert found["step_min_mv"] == pytest.approx(0.15, rel=1e-6)
    assert found["step_max_mv"] == pytest.approx(0.45, rel=1e-6)


def test_trim_falling_step_is_negative(tmp_path):
    vref = {code: FINAL + STEP * (code - 64) for code in range(128)}
    vref[1], vref[2] = vref[2], vref[1]
    write_trim_run(tmp_path, vref=vref)
    assert figures(run(tmp_path, "trim_step"))["step_min_mv"] == pytest.approx(-0.3, rel=1e-6)


def test_trim_range_alone_has_no_steps(tmp_path):
    write_trim_run(tmp_path, codes=[0, 64, 127])
    found = figures(run(tmp_path, "trim_step"))
    assert "range_ppm" in found and "step_min_mv" not in found


@pytest.mark.parametrize("drop", [0, 64, 127])
def test_trim_missing_code_fails(tmp_path, drop):
    write_trim_run(tmp_path, drop=drop)
    assert_fails(run(tmp_path, "trim_step"))


def test_trim_garbled_or_missing_files_fail(tmp_path):
    write_trim_run(tmp_path)
    (tmp_path / "trim_codes.txt").write_text("3.3 0 0.38\n3.3 64 x\n3.3 127 0.42\n")
    assert_fails(run(tmp_path, "trim_step"))
    (tmp_path / "trim_codes.txt").write_text("3.3 0 0.38\n3.3 127 0.42\n3.3 64 0.40\n")
    assert_fails(run(tmp_path, "trim_step"))
    write_trim_run(tmp_path)
    (tmp_path / "trim_shape_cold.txt").unlink()
    assert_fails(run(tmp_path, "trim_step"))


# -----------------------------------------------------------------------------
# trim register: code held while enabled, power-up code
# -----------------------------------------------------------------------------

def code_lines(time, code):
    return [(f"v(xdut.code{bit})", np.full(time.size, VDD * ((code >> bit) & 1))) for bit in range(7)]


def hold_record(bumps, stop=100 * US):
    """VREF at FINAL with a triangular bump of the given mV at each event's middle."""
    time = np.linspace(0, stop, 20001)
    vref = np.full(time.size, FINAL)
    for (start, end), bump in zip(measure.HOLD_EVENTS.values(), bumps):
        middle = 0.5 * (start + end)
        vref += bump * 1e-3 * np.clip(1 - np.abs(time - middle) / (1 * US), 0, None)
    return time, [("v(en)", np.full(time.size, VDD)), ("v(vref)", vref), ("v(vdd)", np.full(time.size, VDD))] \
        + code_lines(time, 44)


@pytest.mark.parametrize("bumps", [(0.05, 0.0, -0.2), (-0.2, 0.05, 0.0)])
def test_hold_deviations(tmp_path, bumps):
    write_wrdata(tmp_path / "hold.txt", "time", *hold_record(bumps))
    found = figures(run(tmp_path, "hold"))
    assert [found[f"{event}_dev_mv"] for event in measure.HOLD_EVENTS] == pytest.approx(
        [abs(bump) for bump in bumps], abs=1e-6)
    assert found["vref_held"] == pytest.approx(FINAL, rel=1e-9)
    assert (found["code_held"], found["code_end"]) == (44, 44)


def test_hold_short_record_fails(tmp_path):
    write_wrdata(tmp_path / "hold.txt", "time", *hold_record((0, 0, 0), stop=90 * US))
    assert_fails(run(tmp_path, "hold"))


def test_hold_code_between_levels_fails(tmp_path):
    time, lines = hold_record((0, 0, 0))
    lines[3] = (lines[3][0], np.full(time.size, 0.5 * VDD))
    write_wrdata(tmp_path / "hold.txt", "time", time, lines)
    assert_fails(run(tmp_path, "hold"))


def powerup_record(final, middle, settle=30 * US):
    time = np.linspace(0, 40 * US, 4001)
    ramp = np.clip(time / settle, 0, 1)
    return time, [("v(vref)", final * ramp), ("v(vref_middle)", middle * ramp),
                  ("v(vdd)", np.full(time.size, VDD))] + code_lines(time, 64)


@pytest.mark.parametrize("final, middle", [(0.4003, 0.4), (0.4, 0.4003)])
def test_powerup_error(tmp_path, final, middle):
    write_wrdata(tmp_path / "powerup.txt", "time", *powerup_record(final, middle))
    found = figures(run(tmp_path, "powerup"))
    assert found["vref_error_mv"] == pytest.approx(0.3, abs=1e-6)
    assert found["code_end"] == 64


def test_powerup_unsettled_fails(tmp_path):
    write_wrdata(tmp_path / "powerup.txt", "time", *powerup_record(0.4, 0.4, settle=39 * US))
    assert_fails(run(tmp_path, "powerup"))
