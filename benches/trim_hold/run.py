#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run.py    trim hold benches at their corners
# -----------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
OUT     = ROOT / "build" / "trim_hold"
WORKERS = 2
SEEDS   = range(1, 11)
RAMPS   = {"10us": "10u", "1ms": "1m", "100ms": "100m"}
CODES   = [64, 63]

# name: MOS corner, passive corner, VDD, VDDD, temperature
CORNERS = {
    "tt":      ("tt", "typ", 3.3, 1.20,  27),
    "ss_cold": ("ss", "wcs", 3.0, 1.08, -40),
    "ss_hot":  ("ss", "wcs", 3.0, 1.08, 125),
    "ff_cold": ("ff", "bcs", 3.6, 1.32, -40),
    "ff_hot":  ("ff", "bcs", 3.6, 1.32, 125),
}

# Crossings of the MOS corners, for the write and the POR only. sf_cold has
# the weakest write stack against the strongest latch PMOS, fs_hot the lowest
# POR trip.
CROSSINGS = {
    "sf_cold": ("sf", "typ", 3.6, 1.08, -40),
    "fs_hot":  ("fs", "typ", 3.0, 1.32, 125),
}

# hardest writes, also drawn over mismatch
WRITE_MISMATCH = ["ss_cold", "sf_cold"]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


# -----------------------------------------------------------------------------
# cases
# -----------------------------------------------------------------------------

def header(corner, seed=None, **params):
    mos, passive, vdd, vddd, temp = {**CORNERS, **CROSSINGS}[corner]
    suffix = "_mismatch" if seed is not None else ""
    lines = [f"* {corner}" + (f", mismatch seed {seed}" if seed is not None else "")]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [
        f".lib cornerMOShv.lib mos_{mos}{suffix}",
        f".lib cornerMOSlv.lib mos_{mos}{suffix}",
        f".lib cornerRES.lib res_{passive}{suffix}",
        f".lib cornerCAP.lib cap_{passive}{suffix}",
        f".param vdd={vdd} vddd={vddd}",
        f".temp {temp}",
    ]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def cases():
    """Bench, case name and corner header of every run."""
    out = []
    for corner in CORNERS:
        for bench in ["write_hold", "vdd_dip", "por", "por_dip", "level_down"]:
            out.append((bench, corner, header(corner)))
        for code in CODES:
            out.append(("leakage", f"{corner}_code{code}", header(corner, code=code)))
        for ramp, value in RAMPS.items():
            out.append(("powerup", f"{corner}_{ramp}", header(corner, ramp=value)))
            for seed in SEEDS:
                out.append(("powerup", f"{corner}_{ramp}_seed{seed}", header(corner, seed, ramp=value)))
    for corner in CROSSINGS:
        out.append(("write_hold", corner, header(corner)))
        out.append(("por", corner, header(corner)))
        out.append(("por_dip", corner, header(corner)))
    for corner in WRITE_MISMATCH:
        for seed in SEEDS:
            out.append(("write_hold", f"{corner}_seed{seed}", header(corner, seed)))
    for corner in CORNERS:
        out.append(("late_vddd", corner, header(corner)))
        for seed in SEEDS:
            out.append(("late_vddd", f"{corner}_seed{seed}", header(corner, seed)))
    return out


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------

def run(bench, case, corner_header):
    folder = OUT / bench / case
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk_root = Path(os.environ["PDK_ROOT"])
    shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "cells").symlink_to(ROOT / "cells")
    (folder / "corner.inc").write_text(corner_header)
    shutil.copy(BENCHES / f"{bench}.sp", folder)

    env = dict(os.environ, PDK="ihp-sg13g2")
    start = time.time()
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    seconds = time.time() - start
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    # A failed measure or operating point shows only in the log, and a check
    # figure (name ending in _ok) is 1 when it holds.
    failed = result.returncode != 0 or "failed" in result.stdout.lower() + result.stderr.lower()
    checks = [name for name, value in figures.items() if name.endswith("_ok") and value != 1.0]
    return {"bench": bench, "case": case, "figures": figures, "failed": failed,
            "checks": checks, "seconds": seconds}


# -----------------------------------------------------------------------------
# summary
# -----------------------------------------------------------------------------

TABLES = {
    "write_hold": ["write_1_ns", "write_0_ns", "hold_excursion_mv", "held_ok"],
    "vdd_dip":    ["written_ok", "dip_en_high_ok", "dip_en_low_ok", "zero_peak_mv"],
    "leakage":    ["vdd_en_low_na", "vdd_en_high_na", "en_pin_na", "vddd_na"],
    "por":        ["trip_rise_v", "trip_fall_v", "hysteresis_mv", "vddd_108_na", "vddd_132_na",
                   "pulse_10ns_ns", "porn_return_500mv", "trip_return_v", "porn_max_500mv"],
    "por_dip":    ["dip_300mv_1us", "dip_300mv_2us", "dip_400mv_1us", "dip_450mv_1us", "dip_300mv_3us",
                   "asserted_ok"],
    "level_down": ["en_d_high_v", "en_d_low_mv", "delay_rise_ns", "delay_fall_ns", "en_pin_pa"],
    "late_vddd":  ["late_hold_ok", "late_write_ok", "late_excursion_mv"],
}


def table(runs, bench, columns):
    lines = [f"{bench}", "  " + " ".join(f"{name:>18}" for name in ["case"] + columns)]
    for entry in runs:
        if entry["bench"] != bench or "_seed" in entry["case"]:
            continue
        values = [entry["figures"].get(name) for name in columns]
        cells = [f"{value:18.4g}" if value is not None else f"{'missing':>18}" for value in values]
        lines.append("  " + f"{entry['case']:>18} " + " ".join(cells))
    return lines


def late_mismatch_table(runs):
    """Mismatch samples of each corner whose checks hold after VDDD arrives late."""
    columns = ["case", "samples_ok", "late_excursion_mv"]
    lines = ["late_vddd over mismatch", "  " + " ".join(f"{name:>18}" for name in columns)]
    for corner in CORNERS:
        entries = [entry for entry in runs if entry["bench"] == "late_vddd"
                   and entry["case"].startswith(f"{corner}_seed")]
        if not entries:
            continue
        passed = sum(not entry["checks"] and "late_hold_ok" in entry["figures"] for entry in entries)
        worst = max(entry["figures"].get("late_excursion_mv", float("inf")) for entry in entries)
        lines.append("  " + f"{corner:>18} {f'{passed}/{len(entries)}':>18} {worst:18.4g}")
    return lines


def write_mismatch_table(runs):
    """Worst write times and held codes over the mismatch samples of each corner."""
    columns = ["case", "samples_held", "write_1_ns", "write_0_ns", "hold_excursion_mv"]
    lines = ["write_hold over mismatch", "  " + " ".join(f"{name:>18}" for name in columns)]
    for corner in WRITE_MISMATCH:
        entries = [entry for entry in runs if entry["bench"] == "write_hold"
                   and entry["case"].startswith(f"{corner}_seed")]
        if not entries:
            continue
        held = sum(entry["figures"].get("held_ok") == 1.0 for entry in entries)
        worst = [max(entry["figures"].get(name, float("inf")) for entry in entries) for name in columns[2:]]
        lines.append("  " + f"{corner:>18} {f'{held}/{len(entries)}':>18} "
                     + " ".join(f"{value:18.4g}" for value in worst))
    return lines


def powerup_table(runs):
    """Runs of each corner and ramp whose checks all hold, and the worst preset levels."""
    groups = {}
    for entry in runs:
        if entry["bench"] != "powerup":
            continue
        group = entry["case"].split("_seed")[0]
        groups.setdefault(group, []).append(entry)
    columns = ["case", "nominal_ok", "samples_ok", "clear_worst_v", "set_worst_v"]
    lines = ["powerup", "  " + " ".join(f"{name:>18}" for name in columns)]
    for group, entries in groups.items():
        nominal = [entry for entry in entries if "_seed" not in entry["case"]]
        samples = [entry for entry in entries if "_seed" in entry["case"]]
        passed = sum(not entry["checks"] and "preset_ok" in entry["figures"] for entry in samples)
        clear = max(entry["figures"].get("clear_worst_v", float("inf")) for entry in entries)
        held = min(entry["figures"].get("set_worst_v", float("-inf")) for entry in entries)
        nominal_ok = all(not entry["checks"] and "preset_ok" in entry["figures"] for entry in nominal)
        lines.append("  " + f"{group:>18} {nominal_ok!s:>18} {f'{passed}/{len(samples)}':>18}"
                     f" {clear:18.4g} {held:18.4g}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run the trim hold benches into build/trim_hold.")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    args = parser.parse_args()

    todo = [item for item in cases() if not args.bench or item[0] in args.bench]
    start = time.time()
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda item: run(*item), todo))
    wall = time.time() - start

    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "runs.json").write_text(json.dumps(runs, indent=1))
    lines = []
    for bench, columns in TABLES.items():
        if any(entry["bench"] == bench for entry in runs):
            lines += table(runs, bench, columns) + [""]
    if any(entry["bench"] == "write_hold" and "_seed" in entry["case"] for entry in runs):
        lines += write_mismatch_table(runs) + [""]
    if any(entry["bench"] == "late_vddd" and "_seed" in entry["case"] for entry in runs):
        lines += late_mismatch_table(runs) + [""]
    if any(entry["bench"] == "powerup" for entry in runs):
        lines += powerup_table(runs) + [""]
    for entry in runs:
        if entry["failed"]:
            lines.append(f"FAILED {entry['bench']} {entry['case']}, see its ngspice.log")
        for name in entry["checks"]:
            lines.append(f"NOT MET {entry['bench']} {entry['case']}: {name}")
    (OUT / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    cpu = sum(entry["seconds"] for entry in runs)
    print(f"{len(runs)} runs, {wall:.0f} s wall, {cpu:.0f} s of ngspice")
    return 1 if any(entry["failed"] or entry["checks"] for entry in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
