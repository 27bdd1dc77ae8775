#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_res_array.py    writes res_array.sp from unit counts
# ---------------------------------------------------------------------------
"""Write cells/res_array.sp: every resistor is a series string of unit rppd resistors."""

import pathlib

UNIT = "rppd w=1u l=48.4u b=0"

# name, from, to, units, reason
STRINGS = [
    ("RPTAT", "EZ",  "VSSPT", 5, "dVBE over RPTAT sets 1.75 uA in QZ"),
    ("R3",    "B2",  "X",   16, "k = R4/R3 = 24/16, a2 = -0.6"),
    ("R4",    "X",   "VBG", 24, "k = R4/R3 = 24/16, a2 = -0.6"),
    ("R1",    "VBG", "VREF", 24, "R1/R2 = R4/R3, VREF = VBG/(1+k)"),
    ("R2",    "VREF", "VSSR2", 16, "R1/R2 = R4/R3, VREF = VBG/(1+k)"),
    ("R5",    "RT",  "VSSR5", 22, "IT = VREF/R5, sets the BJT2 density"),
]
DUMMIES = 4

# The feet of RPTAT, R2 and R5 carry signal current and leave on ports of their
# own. VSS holds the tie ring, the dummies and every rppd bulk.
PORTS = ["EZ", "B2", "X", "VBG", "VREF", "RT", "VSSPT", "VSSR2", "VSSR5", "VSS"]


def lines():
    out = [
        "* " + "-" * 75,
        "* res_array.sp    rppd unit array, RPTAT and R1 to R5",
        "* " + "-" * 75,
        "* Written by cells/gen_res_array.py; edit the script, not this file.",
        "* Unit: rppd 1 um by 48.4 um, 12.5 kOhm at 27 C.",
        ".subckt res_array " + " ".join(PORTS),
    ]
    for name, start, end, units, reason in STRINGS:
        out += ["", f"* {name}, {units} units, {reason}"]
        nodes = [start] + [f"{name.lower()}_{i}" for i in range(1, units)] + [end]
        for i in range(units):
            out.append(f"X{name}_{i + 1:02d} {nodes[i]} {nodes[i + 1]} VSS {UNIT}")
    out += ["", "* dummies, one at each end of the rows"]
    out += [f"XRD{i + 1} VSS VSS VSS {UNIT}" for i in range(DUMMIES)]
    out += ["", ".ends res_array", ""]
    return out


if __name__ == "__main__":
    target = pathlib.Path(__file__).with_name("res_array.sp")
    target.write_text("\n".join(lines()))
