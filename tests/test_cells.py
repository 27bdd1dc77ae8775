# -----------------------------------------------------------------------------
# test_cells.py    netlist rules of the cells
# -----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
LEAVES = ["en_buf", "startup", "ptat_core", "amp_sum", "amp_vbe2", "gm_ref", "hbt_array", "res_array"]


def generator():
    spec = importlib.util.spec_from_file_location("gen_res_array", CELLS / "gen_res_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def elements(path):
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*") and not line.startswith("."):
            yield line


def test_res_array_is_current():
    assert (CELLS / "res_array.sp").read_text() == "\n".join(generator().lines())


def test_ratios_of_res_array():
    counts = {name: units for name, _, _, units, _ in generator().STRINGS}
    assert counts["R4"] * counts["R2"] == counts["R1"] * counts["R3"]
    assert (counts["R4"], counts["R3"]) == (24, 16)


@pytest.mark.parametrize("cell", LEAVES + ["amber_ref"])
def test_one_subcircuit_a_file(cell):
    text = (CELLS / f"{cell}.sp").read_text()
    assert re.findall(r"^\.subckt\s+(\w+)", text, flags=re.MULTILINE) == [cell]


@pytest.mark.parametrize("cell", LEAVES + ["amber_ref"])
def test_no_multiplier_on_instances(cell):
    for line in elements(CELLS / f"{cell}.sp"):
        assert not re.search(r"\bm\s*=", line, flags=re.IGNORECASE), line


def test_top_level_holds_instances_and_wire_loads_only():
    for line in elements(CELLS / "amber_ref.sp"):
        name = line.split()[0].upper()
        if name.startswith("C"):
            assert name.startswith("CW"), line
        elif name.startswith("R"):
            assert name.startswith("RW") and line.split()[2] == "VSS", line
        else:
            assert name.startswith("X") and line.split()[-1] in LEAVES, line


def ports(cell):
    text = (CELLS / f"{cell}.sp").read_text()
    return re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, flags=re.MULTILINE).group(1).split()


def test_array_ports():
    assert ports("hbt_array") == ["E1", "BZ", "EZ", "C2", "B2", "VSSQY", "VSSQ2", "VSS"]
    assert ports("res_array") == ["EZ", "B2", "X", "VBG", "VREF", "RT", "VSSPT", "VSSR2", "VSSR5", "VSS"]
    assert generator().PORTS == ports("res_array")


def test_each_return_meets_vss_through_one_resistance():
    top = list(elements(CELLS / "amber_ref.sp"))
    returns = [port for cell in ("hbt_array", "res_array") for port in ports(cell)
               if port.startswith("VSS") and port != "VSS"]
    for port in returns:
        nets = [line.split()[1:3] for line in top if line.split()[0].upper().startswith("RW")]
        assert nets.count([port, "VSS"]) == 1, port
        assert sum(port in line.split()[1:] for line in top) == 2, port
    assert len(returns) == 5


def test_returns_carry_the_signal_devices():
    text = (CELLS / "hbt_array.sp").read_text()
    for group, nodes in (("QY", "E1 E1 VSSQY VSS"), ("Q2", "C2 B2 VSSQ2 VSS")):
        found = re.findall(rf"^X{group}\d+ (\S+ \S+ \S+ \S+) ", text, flags=re.MULTILINE)
        assert found and set(found) == {nodes}, group
    feet = {name: end for name, _, end, _, _ in generator().STRINGS}
    assert (feet["RPTAT"], feet["R2"], feet["R5"]) == ("VSSPT", "VSSR2", "VSSR5")
