# -----------------------------------------------------------------------------
# mismatch.py    mismatch deck: device spreads and amplifier offsets
# -----------------------------------------------------------------------------

import re
from typing import NamedTuple

import numpy as np

from model import equations as eq
from model.wrdata import TableError, read_table

DEVICE_COPIES    = 200
AMPLIFIER_COPIES = 40
DEVICE_TABLE     = "model_mismatch_devices.txt"
AMPLIFIER_TABLE  = "model_mismatch_amplifiers.txt"

# fixture levels, near the typical operating point
QY_CURRENT_A  = 14e-6
E1_V          = 0.74
B2_V          = 0.555
VREF_V        = 0.40
UNIT_LENGTH_M = 48.4e-6
TAP_DEVICE    = "rppd w=2u l=2.75u b=0"
TAP_VOLTS     = 5e-3
SEGMENT_UNITS = 2          # half of the fine segment, at the middle code
WALK_START_C  = 25.0
WALK_STEP_C   = 5.0

SEED             = re.compile(r"\bseed=\d+", re.IGNORECASE)
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+)(mos_\w\w|res_\w+|hbt_\w+)\s*$", re.IGNORECASE)


class Spreads(NamedTuple):
    """1-sigma spreads drawn by the kit, from the copies of the mismatch deck."""
    area: float              # ln of one npn13G2 instance's area
    unit_resistor: float     # relative, one rppd unit
    offset_ptat_v: float
    offset_sum_v: float
    offset_gm_v: float
    ratio_ptat: float        # relative, 24:1 mirror
    ratio_i2: float          # relative, 10:1 mirror
    tap_resistor: float      # relative, one tap of the fine segment


def mismatch_header(header, seed):
    """The corner's header with the mismatch sections of MOS, rppd and npn13G2."""
    lines = []
    for line in header.splitlines():
        line = SEED.sub(f"seed={seed}", line)
        match = MISMATCH_SECTION.match(line.strip())
        if match and not match.group(2).lower().endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
        lines.append(line)
    if not any(SEED.search(line) for line in lines):
        lines.append(f".option seed={seed}")
    text = "\n".join(lines) + "\n"
    if text.count("_mismatch") < 3:
        raise TableError("header has no MOS, rppd and npn13G2 sections to draw mismatch from")
    return text


def rppd(name, plus, minus, units):
    return f"{name} {plus} {minus} 0 rppd w=1u l={units * UNIT_LENGTH_M * 1e6:.1f}u b=0"


def device_deck():
    """npn13G2, rppd unit and tap copies that each draw their own mismatch."""
    lines = ["model_mismatch_devices: spreads of npn13G2, rppd units and taps",
             "VSTEP step 0 0", ""]
    vectors = []
    for k in range(1, DEVICE_COPIES + 1):
        lines += [f"iq{k} 0 q{k} {QY_CURRENT_A}",
                  f"xqd{k} q{k} q{k} 0 0 npn13G2 Nx=1 selft=0",
                  f"vr{k} r{k} 0 0.1",
                  rppd(f"xru{k}", f"r{k}", "0", 1),
                  f"vt{k} t{k} 0 {TAP_VOLTS}",
                  f"xtu{k} t{k} 0 0 {TAP_DEVICE}"]
        vectors += [f"v(q{k})", f"i(vr{k})", f"i(vt{k})"]
    return finish(lines, vectors, DEVICE_TABLE)


def amplifier_deck(temp_c):
    """One PTAT loop biasing one amp_sum and one gm_ref, for one seed, at temp_c.

    Copies in one deck slow the operating point down far more than
    separate runs do, so each seed is a run of its own.
    """
    lines = ["model_mismatch_amplifiers: offsets of the loop amplifiers",
             "VSUP  vdd   0  {vdd}",
             "VENH  enh   0  {vdd}",
             "VENB  enb   0  0",
             f"VE1   e1ref 0  {E1_V}",
             f"VB2   b2ref 0  {B2_V}",
             f"VIN   vin   0  {VREF_V}",
             "VSTEP step  0  0",
             "",
             "xsu  pg  e1 enh enb vdd 0 startup",
             "xpt  e1m bzm pg pg enh enb vdd 0 ptat_core",
             "viy  e1m e1  0",
             "viz  bzm bz  0"]
    lines += [f"xqy{j} e1 e1 0 0 npn13G2 Nx=1" for j in range(1, eq.QY_COUNT + 1)]
    lines += [f"xqz{j} bz bz ez 0 npn13G2 Nx=1" for j in range(1, eq.QZ_COUNT + 1)]
    lines += [rppd("xrp", "ez", "0", eq.RPTAT_UNITS),
              "xsum e1ref x vbg pg enh enb vdd 0 amp_sum",
              rppd("xr3", "b2ref", "x", eq.R3_UNITS + SEGMENT_UNITS),
              rppd("xr4", "x", "vbg", eq.R4_UNITS + SEGMENT_UNITS),
              rppd("xr12", "vbg", "0", eq.R1_UNITS + eq.R2_UNITS),
              "xgm  vin rtm g g c2m pg enh enb vdd 0 gm_ref",
              "vit  rtm rt  0",
              rppd("xr5", "rt", "0", eq.R5_UNITS),
              "vc   c2m b2ref 0"]
    vectors = ["v(e1)", "v(bz)", "i(viy)", "i(viz)", "v(x)", "v(rt)", "i(vit)", "i(vc)"]
    return finish(lines, vectors, AMPLIFIER_TABLE, temperature_walk(temp_c))


def temperature_walk(temp_c):
    """A temperature sweep from 25 C that ends at temp_c.
    Some draws find no operating point straight at 125 C, where QY's self-heating stalls
    gmin stepping, so the sweep carries the solution there from 25 C in steps of 5 C at most."""
    steps = max(1, int(np.ceil(abs(temp_c - WALK_START_C) / WALK_STEP_C)))
    step = (temp_c - WALK_START_C) / steps or 1.0
    return f"dc temp {WALK_START_C:g} {temp_c:g} {step:g}"


def finish(lines, vectors, table, analysis="dc vstep 0 0 1"):
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              analysis]
    for start in range(0, len(vectors), 8):
        head = f"wrdata {table}" if start == 0 else "+"
        lines.append(f"{head} {' '.join(vectors[start:start + 8])}")
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def spreads(device_path, amplifier_paths):
    devices = read_table(device_path, ("v-sweep",), minimum_rows=1)

    def columns(template, count):
        return np.array([devices.real(template.format(k))[0] for k in range(1, count + 1)])

    vbe = columns("v(q{})", DEVICE_COPIES)
    unit = 0.1 / np.abs(columns("i(vr{})", DEVICE_COPIES))
    tap = TAP_VOLTS / np.abs(columns("i(vt{})", DEVICE_COPIES))
    n_vt = eq.emission_coefficient(1.018, eq.NOMINAL_K) * eq.thermal_voltage_v(eq.NOMINAL_K)

    names = ("v(e1)", "v(bz)", "i(viy)", "i(viz)", "v(x)", "v(rt)", "i(vit)", "i(vc)")
    rows = []
    for path in amplifier_paths:
        table = read_table(path, ("temp-sweep",), minimum_rows=1, columns=names)
        rows.append([table.real(name)[-1] for name in names])
    e1, bz, iy, iz, x, rt, it, i2 = np.array(rows).T
    if np.any(np.abs(iz) < 1e-7) or np.any(np.abs(it) < 1e-7):
        raise TableError("a PTAT loop or gm_ref of the mismatch runs did not start")

    def relative(values):
        return float(np.std(values, ddof=1) / abs(np.mean(values)))

    return Spreads(area=float(np.std(vbe, ddof=1) / n_vt),
                   unit_resistor=relative(unit),
                   offset_ptat_v=float(np.std(e1 - bz, ddof=1)),
                   offset_sum_v=float(np.std(x - E1_V, ddof=1)),
                   offset_gm_v=float(np.std(rt - VREF_V, ddof=1)),
                   ratio_ptat=relative(iy / iz),
                   ratio_i2=relative(i2 / it),
                   tap_resistor=relative(tap))
