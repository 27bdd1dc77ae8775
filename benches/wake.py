#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wake.py    code through the register, its VREF and three wakes
# -----------------------------------------------------------------------------

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import WAKE_WINDOW, MeasureError, figures_wake   # noqa: E402
from model.bench import BenchError, run_first_that_runs, under_sparse, with_header   # noqa: E402
from model.wrdata import TableError                            # noqa: E402

WAKE_DECK = os.path.join(ROOT, "benches", "wake.sp")
OP_DECK   = os.path.join(ROOT, "benches", "wake_op.sp")
CORE      = os.path.join(ROOT, "cells", "amber_core.sp")
BRIDGE    = os.path.join(ROOT, "cells", "trim_reg_bridge.sp")
MACRO     = os.path.join(ROOT, "cells", "amber_ref.sp")
REGISTER  = os.path.join(ROOT, "build", "cosim", "trim_reg_cosim.vvp")
INCLUDE   = re.compile(r"^\.include cells/\S+\n", re.MULTILINE)


def deck(path, includes, extra=""):
    """A testbench with its own includes replaced by the corner's and the project's."""
    with open(path) as handle:
        text = handle.read()
    if not INCLUDE.search(text):
        raise BenchError(f"{path}: no .include of the cells to replace")
    text = with_header(INCLUDE.sub("", text), includes, sparse=False)
    return text.replace("\n.control\n", f"\n{extra}.control\n") if extra else text


def bridge(folder):
    """The register's bridge, loading the compiled RTL from a link in the run folder.

    d_cosim opens its file from ngspice's working folder, and ngspice hangs
    where Icarus finds no file, so a missing file fails here.
    """
    if not os.path.isfile(REGISTER):
        raise BenchError(f"{REGISTER} is missing: run make cosim first")
    link = os.path.join(folder, "trim_reg_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(REGISTER, link)
    with open(BRIDGE) as handle:
        text = handle.read()
    if text.count("$ROOT/build/cosim/trim_reg_cosim.vvp") != 1:
        raise BenchError(f"{BRIDGE}: no single sim_args path to the compiled register")
    path = os.path.join(folder, "trim_reg_bridge.sp")
    with open(path, "w") as handle:
        handle.write(text.replace("$ROOT/build/cosim/trim_reg_cosim.vvp", "./trim_reg_cosim.vvp"))
    return path


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as error:
        print(f"wake.py: error: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        # Both decks run with a 1 TOhm node shunt in place of the configuration's
        # 100 TOhm. With 100 TOhm the wake at tt stalled in one CI run, on the
        # EN rise after the 10 us low pulse, where the start-up sink's joints
        # float, and with 1 TOhm it ran; the operating point takes the same
        # shunt so that the two VREFs compare.
        shunt = ".option rshunt=1e12\n"

        # VREF of the core at code 44, EN high, on its own
        # KLU lost this operating point at some crossings, where Sparse finds it.
        op = deck(OP_DECK, corner + [CORE], shunt)
        run_first_that_runs(folder, "wake_op", [("under KLU", op), ("under Sparse", under_sparse("wake_op", op))])

        # the macro, the register's write and three wakes
        wake = deck(WAKE_DECK, corner + [CORE, bridge(folder), MACRO], shunt)
        run_first_that_runs(folder, "wake", [("under KLU", wake), ("under Sparse", under_sparse("wake", wake))])

        figures = figures_wake(folder, argparse.Namespace(window=WAKE_WINDOW))
    except (BenchError, MeasureError, TableError, OSError) as error:
        print(f"wake.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
