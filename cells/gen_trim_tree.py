#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_trim_tree.py    writes trim_tree.sp, the tap selector
# ---------------------------------------------------------------------------
"""Write cells/trim_tree.sp: a binary tree of NMOS switches from 128 taps to X."""

import pathlib

BITS     = 7
SWITCH   = "sg13_hv_nmos w=1u l=0.45u"
PMOS     = "sg13_hv_pmos w=1u l=0.45u"
NMOS     = "sg13_hv_nmos w=0.5u l=0.45u"
TAPS     = 1 << BITS
PORTS    = ["X"] + [f"CODE{bit}" for bit in range(BITS)] + ["VDD", "VSS"]


def node(level, index):
    """Level 0 is the taps, level BITS is X."""
    if level == 0:
        return f"T{index}"
    if level == BITS:
        return "X"
    return f"n{level}_{index}"


def lines():
    out = [
        "* " + "-" * 75,
        "* trim_tree.sp    binary switch tree from the taps to X",
        "* " + "-" * 75,
        "* Written by cells/gen_trim_tree.py; edit the script, not this file.",
        ".subckt trim_tree " + " ".join(PORTS),
    ]
    out += ["+ " + " ".join(f"T{tap}" for tap in range(row, row + 16)) for row in range(0, TAPS, 16)]

    # code lines, each bit and its complement from the same buffer
    # The pins see one gate each, so their source impedance sets no edge in the tree.
    out += ["", "* code lines"]
    for bit in range(BITS):
        out.append(f"XP{bit}A SELB{bit} CODE{bit} VDD VDD {PMOS}")
        out.append(f"XN{bit}A SELB{bit} CODE{bit} VSS VSS {NMOS}")
        out.append(f"XP{bit}B SEL{bit} SELB{bit} VDD VDD {PMOS}")
        out.append(f"XN{bit}B SEL{bit} SELB{bit} VSS VSS {NMOS}")

    # Bit 0 switches at the taps and bit 6 at X, so every selected path has
    # BITS switches in series and X sees two switch junctions.
    for level in range(1, BITS + 1):
        bit = level - 1
        out += ["", f"* level {level}, bit {bit}"]
        for index in range(TAPS >> level):
            low, high, joined = node(level - 1, 2 * index), node(level - 1, 2 * index + 1), node(level, index)
            out.append(f"XS{level}_{2 * index} {low} SELB{bit} {joined} VSS {SWITCH}")
            out.append(f"XS{level}_{2 * index + 1} {high} SEL{bit} {joined} VSS {SWITCH}")
    out += ["", ".ends trim_tree", ""]
    return out


if __name__ == "__main__":
    target = pathlib.Path(__file__).with_name("trim_tree.sp")
    target.write_text("\n".join(lines()))
