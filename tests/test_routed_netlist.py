# ============================================================================
# test_routed_netlist.py  Routed sequencer netlist and its kit cells
# ============================================================================

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import yosys_to_spice as converter  # noqa: E402

SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "sequencer"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 q0
*2 clk
*3 u\\$1

*D_NET *1 0.0025
*CONN
*I *3:Q O *D sg13g2_dfrbpq_1
*CAP
1 *3:Q 0.001
2 *1:5 0.0015
*END

*D_NET *2 0.004
*END
"""


def module(nets):
    """A Yosys module with one cell on the given single-bit nets."""
    bits = {name: index + 2 for index, name in enumerate(nets)}
    return {
        "ports": {"clk": {"direction": "input", "bits": [bits["clk"]]}},
        "cells": {"u1": {"type": "sg13g2_dfrbpq_1",
                         "connections": {"CLK": [bits["clk"]], "Q": [bits["q0"]]}}},
        "netnames": {name: {"bits": [bit]} for name, bit in bits.items()},
    }, {bit: name for name, bit in bits.items()}


# ---- SPEF totals -----------------------------------------------------------

def test_spef_totals_in_farads(tmp_path):
    path = tmp_path / "a.spef"
    path.write_text(SPEF)
    totals = converter.read_spef(path)
    assert totals == pytest.approx({"q0": 2.5e-15, "clk": 4e-15})


def test_spef_unit_is_applied(tmp_path):
    path = tmp_path / "a.spef"
    path.write_text(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert converter.read_spef(path)["clk"] == pytest.approx(4e-18)


def test_spef_without_unit_fails(tmp_path):
    path = tmp_path / "a.spef"
    path.write_text(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(converter.NetlistError):
        converter.read_spef(path)


def test_spef_with_a_garbled_total_fails(tmp_path):
    path = tmp_path / "a.spef"
    path.write_text(SPEF.replace("*D_NET *2 0.004", "*D_NET *2 four"))
    with pytest.raises(converter.NetlistError):
        converter.read_spef(path)


def test_wire_loads_go_on_their_own_nets(tmp_path):
    body, names = module(["clk", "q0"])
    loads = dict(converter.wire_loads(body, names, {"q0": 2.5e-15, "clk": 4e-15}))
    assert loads == {"q0": 2.5e-15, "clk": 4e-15}


def test_a_net_without_wire_fails():
    body, names = module(["clk", "q0"])
    with pytest.raises(converter.NetlistError, match="q0"):
        converter.wire_loads(body, names, {"clk": 4e-15})


def test_a_wire_on_no_net_fails():
    body, names = module(["clk", "q0"])
    with pytest.raises(converter.NetlistError, match="q9"):
        converter.wire_loads(body, names, {"clk": 4e-15, "q0": 1e-15, "q9": 1e-15})


def test_decaps_are_taken_from_the_components(tmp_path):
    path = tmp_path / "a.def"
    path.write_text("COMPONENTS 3 ;\n"
                    "- u1 sg13g2_dfrbpq_1 + PLACED ( 0 0 ) N ;\n"
                    "- FILLER_1 sg13g2_decap_8 + PLACED ( 0 0 ) N ;\n"
                    "- FILLER_2 sg13g2_fill_1 + PLACED ( 0 0 ) N ;\n"
                    "END COMPONENTS\n")
    assert converter.read_def_cells(path, r"sg13g2_decap_\d+") == [("FILLER_1", "sg13g2_decap_8")]


def test_a_short_component_list_fails(tmp_path):
    path = tmp_path / "a.def"
    path.write_text("COMPONENTS 2 ;\n- FILLER_1 sg13g2_decap_8 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")
    with pytest.raises(converter.NetlistError):
        converter.read_def_cells(path, r"sg13g2_decap_\d+")


# ---- Kit cells from their layouts --------------------------------------------

def kit_cells(path):
    return set(re.findall(r"\b(sg13g2_(?!stdcell)\w+)", path.read_text()))


def test_every_kit_cell_of_the_slice_is_extracted():
    config = tomllib.loads((ROOT / "signoff/gablecolumn.toml").read_text())
    listed = {cell["name"] for cell in config.get("cell", [])
              if cell["name"].startswith("sg13g2_") and cell.get("parasitics") == "c"}

    used = set()
    for bench in config["bench"]:
        if "deck" in bench:
            used |= kit_cells(ROOT / bench["deck"])
    for netlist in ("sequencer.spice", "sequencer_routed.spice"):
        path = ROOT / "build/sequencer" / netlist
        assert path.is_file(), f"{path} is not built"
        used |= kit_cells(path)

    assert used - listed == set(), "kit cells simulated from their schematic"
    assert listed - used == set(), "kit cells listed but not used"
