#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_res_array.py    writes res_array.sp from unit counts
# ---------------------------------------------------------------------------
"""Write cells/res_array.sp: series strings of unit rppd resistors, and the segment of trim taps."""

import pathlib

UNIT = "rppd w=1u l=48.4u b=0"
TAP  = "rppd w=2u l=2.75u b=0"
TAPS = 128

# name, from, to, units, reason
STRINGS = [
    ("RPTAT", "EZ",  "VSSPT", 5, "dVBE over RPTAT sets 1.75 uA in QZ"),
    ("R3",    "B2",  "T128", 14, "R3 = 14 units + (128 - code) taps"),
    ("R4",    "T0",  "VBG", 22, "R4 = 22 units + code taps, k = 1.5 at code 64"),
    ("R1",    "VBG", "VREF", 24, "R1/R2 = R4/R3, VREF = VBG/(1+k)"),
    ("R2",    "VREF", "VSSR2", 16, "R1/R2 = R4/R3, VREF = VBG/(1+k)"),
    ("R5",    "RT",  "VSSR5", 22, "IT = VREF/R5, sets the BJT2 density"),
]
DUMMIES     = 4
TAP_DUMMIES = 8

# The fine segment joins R3 to R4. Code c selects tap Tc, so the middle code 64
# leaves 25 kOhm of the segment on each side and k = 300/200. A short rppd's
# heads are a larger share of it, so the tap device is 2 um wide to keep its
# temperature coefficient near the unit's.
SEGMENT = ("RS", "T128", "T0", TAPS, "4 units in 128 taps of 391 Ohm")

# The feet of RPTAT, R2 and R5 carry signal current and leave on ports of their
# own. VSS holds the tie ring, the dummies and every rppd bulk.
PORTS = ["EZ", "B2", "VBG", "VREF", "RT", "VSSPT", "VSSR2", "VSSR5", "VSS"] + [f"T{code}" for code in range(TAPS)]


def lines():
    out = [
        "* " + "-" * 75,
        "* res_array.sp    rppd unit array, RPTAT, R1 to R5 and the taps",
        "* " + "-" * 75,
        "* Written by cells/gen_res_array.py; edit the script, not this file.",
        "* Unit: rppd 1 um by 48.4 um, 12.5 kOhm at 27 C.",
        "* Tap: rppd 2 um by 2.75 um, 391 Ohm at 27 C.",
        ".subckt res_array " + " ".join(PORTS[:9]),
    ]
    out += ["+ " + " ".join(PORTS[9 + row:9 + row + 16]) for row in range(0, TAPS, 16)]
    for name, start, end, units, reason in STRINGS:
        out += ["", f"* {name}, {units} units, {reason}"]
        nodes = [start] + [f"{name.lower()}_{i}" for i in range(1, units)] + [end]
        for i in range(units):
            out.append(f"X{name}_{i + 1:02d} {nodes[i]} {nodes[i + 1]} VSS {UNIT}")
    name, start, end, count, reason = SEGMENT
    out += ["", f"* {name}, {count} taps, {reason}"]
    nodes = [start] + [f"T{code}" for code in range(count - 1, -1, -1)]
    for i in range(count):
        out.append(f"X{name}_{i + 1:03d} {nodes[i]} {nodes[i + 1]} VSS {TAP}")
    out += ["", "* dummies, one at each end of the rows"]
    out += [f"XRD{i + 1} VSS VSS VSS {UNIT}" for i in range(DUMMIES)]
    out += [f"XRSD{i + 1} VSS VSS VSS {TAP}" for i in range(TAP_DUMMIES)]
    out += ["", ".ends res_array", ""]
    return out


if __name__ == "__main__":
    target = pathlib.Path(__file__).with_name("res_array.sp")
    target.write_text("\n".join(lines()))
