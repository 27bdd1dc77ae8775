#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim.py    trim search: measure, compute the code, sweep again
# -----------------------------------------------------------------------------

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import (MeasureError, box_drift, figures_drift, join_sweeps,   # noqa: E402
                     sweep_roughness)
from model import trim                                                      # noqa: E402
from model.equations import MIDDLE_CODE                                     # noqa: E402
from model.bench import BenchError, run                                     # noqa: E402
from model.wrdata import TableError, read_table                             # noqa: E402

DRIFT_DECK  = os.path.join(ROOT, "benches", "drift.sp")
TOP         = os.path.join(ROOT, "cells", "amber_ref.sp")
SWEEPS      = ("drift_hot.txt", "drift_cold.txt")
TEMP_SCALES = ("temp-sweep",)
WAKE_TRAN   = "tran 20n 25u"            # each check wake of the drift testbench
WAKE_TRAN_QUIET = "tran 20n 25u 0 250n"  # the same, with longer steps once quiet


# -----------------------------------------------------------------------------
# drift sweeps at one code
# -----------------------------------------------------------------------------

def sweep_deck(code, includes, wakes):
    """The drift testbench at code, with or without its check wakes."""
    with open(DRIFT_DECK) as handle:
        text = handle.read()
    start, end = text.find("* wakes at fixed temperature"), text.find(".endc")
    if start < 0 or end < start or text.count(".param trim_code = 64") != 1 \
            or text.count(".include cells/amber_ref.sp") != 1:
        raise BenchError("benches/drift.sp has changed shape: no wakes section, code or top include")
    if not wakes:
        text = text[:start] + text[end:]
    text = text.replace(".param trim_code = 64", f".param trim_code = {code}")
    return text.replace(".include cells/amber_ref.sp", "\n".join(f".include {path}" for path in includes))


def sweep(folder, name, code, includes, wakes=False):
    """VREF from -40 to 125 C at code, in a folder of its own.

    The check wakes first run with steps of up to 250 ns once VREF is quiet,
    which gave the settled values of 20 ns steps within 0.01 uV and a third of
    the time, but stalled one part 0.11 us after the EN edge, where the drift
    testbench's 20 ns steps run through; such a run is made again as the drift
    testbench has it. KLU, the solver of the configuration, found no operating
    point from the deck's starting point in some mismatch samples, where Sparse
    does, even with the configuration's 100 TOhm node shunt. A run that fails
    under KLU is made again with its sweeps under Sparse and its wakes under KLU,
    and then all under Sparse. Every run made again says so.
    """
    sweep_folder = os.path.join(folder, name)
    os.makedirs(sweep_folder, exist_ok=True)
    deck = sweep_deck(code, includes, wakes)
    if deck.count("\n.control\n") != 1:
        raise BenchError(f"{name}: the deck has no single .control line to put Sparse before")
    sparse = deck.replace("\n.control\n", "\n.option sparse\n.control\n")
    mixed = sparse.replace("\n* wakes at fixed temperature", "\noption klu\n* wakes at fixed temperature")
    attempts = [("KLU", deck), ("Sparse for the sweeps and KLU for the wakes", mixed), ("Sparse", sparse)]
    if wakes:
        if deck.count(f"\n{WAKE_TRAN}\n") != 3:
            raise BenchError(f"{name}: the deck has not three wakes of '{WAKE_TRAN}' to give longer steps")
        attempts.insert(0, ("KLU with wake steps of up to 250 ns", deck.replace(WAKE_TRAN, WAKE_TRAN_QUIET)))
    else:
        attempts.pop(1)
    for number, (solver, text) in enumerate(attempts):
        try:
            run(sweep_folder, name, text)
            break
        except BenchError as error:
            if number == len(attempts) - 1:
                raise
            print(f"trim.py: {name} failed under {solver}, run again: {error}", file=sys.stderr)
    tables = [read_table(os.path.join(sweep_folder, table), TEMP_SCALES, columns=("v(vref)",))
              for table in SWEEPS]
    temperature, vref = join_sweeps([(table.scale, table.real("v(vref)")) for table in tables])
    return sweep_folder, temperature, vref


# -----------------------------------------------------------------------------
# search
# -----------------------------------------------------------------------------

def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], TOP]
    except KeyError as error:
        print(f"trim.py: error: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        # the untrimmed part, as the drift testbench runs it, and what a tester reads
        # The check wakes of the drift testbench come along, so the untrimmed sweep
        # of every sample is checked as the drift rows require.
        sweep_folder, temperature, untrimmed = sweep(folder, "untrimmed", MIDDLE_CODE, includes, wakes=True)
        figures = {f"{name}_untrimmed" if name.startswith("vref") else name.replace("drift", "drift_untrimmed"):
                   value for name, value in figures_drift(sweep_folder, None)}
        room = float(np.interp(trim.ROOM_C, temperature, untrimmed))
        hot = float(np.interp(trim.HOT_C, temperature, untrimmed))
        code = int(trim.two_temperature_code(room, hot))

        # the part at its code
        _, temperature, trimmed = sweep(folder, "trimmed", code, includes)
        drift, vref27 = box_drift(temperature, trimmed)[:2]
        figures.update({
            "code":                       code,
            "vref_hot_untrimmed":         hot,
            "drift_trimmed_ppm":          drift,
            "vref_27_trimmed":            vref27,
            "sweep_roughness_trimmed_mv": sweep_roughness(temperature, trimmed) * 1e3,
        })
    except (BenchError, MeasureError, TableError, trim.TrimError, OSError) as error:
        print(f"trim.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
