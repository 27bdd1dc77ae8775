#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_curves.py    datasheet curves from a sign-off run
# -----------------------------------------------------------------------------
"""Draw doc/img/vref_temperature.png and doc/img/wake.png from the wrdata tables
that a sign-off run leaves under build/signoff/amber_ref/spec."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from measure import DRIFT_SWEEPS, TEMP_SCALES, join_sweeps, read_table  # noqa: E402

CORNERS = [("tt", "tt, 3.3 V"), ("slow_vdd_3.0", "slow, 3.0 V"), ("fast_vdd_3.6", "fast, 3.6 V")]


def vref_temperature(spec, target):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, label in CORNERS:
        tables = [read_table(spec / "drift" / corner / name, TEMP_SCALES) for name in DRIFT_SWEEPS]
        temperature, vref = join_sweeps([(table.scale, table.real("v(vref)")) for table in tables])
        axes.plot(temperature, vref * 1e3, label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against temperature, hbt_array extracted")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target / "vref_temperature.png")


def wake(spec, target):
    wake = read_table(spec / "wake" / "tt" / "wake.txt", ("time",))
    time = wake.scale * 1e6
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(time, wake.real("v(en)") / 10, label="EN / 10", color="0.6")
    axes.plot(time, wake.real("v(vref)"), label="VREF")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Wake with 1 us and 10 us EN-low pulses, tt, hbt_array extracted")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target / "wake.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/amber_ref/spec", type=pathlib.Path)
    parser.add_argument("--out", default="doc/img", type=pathlib.Path)
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)
    vref_temperature(options.spec, options.out)
    wake(options.spec, options.out)


if __name__ == "__main__":
    main()
