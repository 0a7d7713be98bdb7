# ============================================================================
# test_wordline_probe.py  Near and far pieces of an extracted wordline
# ============================================================================
# Small hand-written netlists in the extractor's naming, where the answer
# follows from series and parallel resistors.

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import wordline_probe as probe  # noqa: E402


def netlist(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt row bl0 blb0 bl1 blb1 wl vdd vss\n" + body + ".ends row\n")
    return path


LADDER = """\
Xup wl__d wl_b vdd vdd sg13_lv_pmos w=6u l=0.25u
Xdown wl__d wl_b vss vss sg13_lv_nmos w=1u l=0.13u
R0 wl__d wl__a 20
R1 wl__a wl__b 30
R2 wl__b wl 30
R3 wl__b wl 30
Xnear bl0 wl__a q0 vss sg13_lv_nmos w=0.2u l=0.13u
Xfar bl1 wl q1 vss sg13_lv_nmos w=0.2u l=0.13u
C0 wl vss 2f
C1 wl__a bl0 1f
C2 wl__b wl 5f
"""


def test_far_gate_and_resistance_of_a_ladder(tmp_path):
    transistors, resistors, capacitors = probe.elements(probe.subcircuit(netlist(tmp_path, LADDER), "row"))
    near, far, ohms = probe.probes(transistors, resistors, "wl", ["bl1", "blb1"])
    assert near == "wl__d"
    assert far == "wl"
    assert ohms == pytest.approx(20 + 30 + 15)


def test_wire_capacitance_leaves_out_the_net_to_itself(tmp_path):
    transistors, resistors, capacitors = probe.elements(probe.subcircuit(netlist(tmp_path, LADDER), "row"))
    assert probe.wire_farads(capacitors, "wl") == pytest.approx(3e-15)


def test_a_cut_wordline_is_an_error(tmp_path):
    cut = LADDER.replace("R1 wl__a wl__b 30\n", "")
    transistors, resistors, capacitors = probe.elements(probe.subcircuit(netlist(tmp_path, cut), "row"))
    with pytest.raises(probe.ProbeError):
        probe.probes(transistors, resistors, "wl", ["bl1", "blb1"])


def test_a_wordline_without_a_pull_up_is_an_error(tmp_path):
    lonely = LADDER.replace("Xup wl__d wl_b vdd vdd sg13_lv_pmos w=6u l=0.25u\n", "")
    transistors, resistors, capacitors = probe.elements(probe.subcircuit(netlist(tmp_path, lonely), "row"))
    with pytest.raises(probe.ProbeError):
        probe.probes(transistors, resistors, "wl", ["bl1", "blb1"])
