# ============================================================================
# test_cells.py  Netlist rules of the hand-written cells
# ============================================================================

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
KIT_DEVICE = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")


def subcircuit(path, name):
    """The header words and the element lines of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    lines = [re.sub(r"\s+\$\s.*|;.*", "", line).strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    start = next(i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.I))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:end]


def devices(path, name):
    """{instance: (nodes, model, parameters)} of the kit MOS devices in a subcircuit."""
    found = {}
    for line in subcircuit(path, name)[1]:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if plain and KIT_DEVICE.fullmatch(plain[-1]):
            found[words[0].lower()] = (plain[:-1], plain[-1], values)
    return found


# ---- Lumped cells against the bitcell --------------------------------------

def test_lumped_cells_repeat_the_bitcell_devices():
    single = devices(CELLS / "bitcell.spice", "bitcell")
    lumped = devices(CELLS / "lumped_cells.spice", "lumped_cells")
    assert len(single) == 6
    assert single.keys() == lumped.keys()
    for name, (nodes, model, values) in single.items():
        lumped_nodes, lumped_model, lumped_values = lumped[name]
        assert (lumped_nodes, lumped_model) == (nodes, model), name
        assert lumped_values.pop("m") == "{rows*leak}", name
        assert lumped_values == values, name


def test_bitcell_takes_no_parameters():
    ports, _ = subcircuit(CELLS / "bitcell.spice", "bitcell")
    assert ports == ["bl", "blb", "wl", "vdd", "vssa", "vss"]
    assert all("m" not in values for _, _, values in devices(CELLS / "bitcell.spice", "bitcell").values())


def test_comparison_sees_a_changed_width(tmp_path):
    changed = tmp_path / "lumped_cells.spice"
    changed.write_text((CELLS / "lumped_cells.spice").read_text().replace("w=0.30u", "w=0.32u", 1))
    single = devices(CELLS / "bitcell.spice", "bitcell")
    lumped = devices(changed, "lumped_cells")
    assert any(lumped[name][2] | {"m": None} != values | {"m": None} for name, (_, _, values) in single.items())


# ---- No multiplier on the project's own subcircuits --------------------------

OWN = ["bitcell", "lumped_cells", "precharge", "write_driver", "sense_amp", "wl_driver", "column", "column_drawn"]


@pytest.mark.parametrize("name", OWN)
def test_no_m_on_own_subcircuits(name):
    for line in subcircuit(CELLS / f"{name}.spice", name)[1]:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "xX" and plain and plain[-1] in OWN:
            assert not any(word.lower().startswith("m=") for word in words), line


# ---- The drawn column's hand-written netlist ------------------------------------

def ports_of_every_subcircuit():
    found = {}
    for path in CELLS.glob("*.spice"):
        text = re.sub(r"\n\+", " ", path.read_text())
        for header in re.findall(r"^\.subckt\s+(.*)$", text, re.MULTILINE | re.IGNORECASE):
            words = [word for word in header.split() if "=" not in word]
            found[words[0]] = words[1:]
    return found


@pytest.mark.parametrize("name", ["column_drawn", "column_group"])
def test_column_drawn_instances_match_their_ports(name):
    ports = ports_of_every_subcircuit()
    lines = subcircuit(CELLS / "column_drawn.spice", name)[1]
    instances = [line.split() for line in lines if line[0] in "xX"]
    assert instances
    for words in instances:
        plain = [word for word in words[1:] if "=" not in word]
        assert len(plain) - 1 == len(ports[plain[-1]]), " ".join(words)


def test_column_drawn_names_every_wordline_once():
    ports, lines = subcircuit(CELLS / "column_drawn.spice", "column_drawn")
    wordlines = [word for line in lines if "column_group" in line for word in line.split() if re.fullmatch(r"wl\d*", word)]
    assert sorted(wordlines) == sorted(["wl"] + [f"wl{row}" for row in range(1, 256)])
    assert all(word in ports for word in wordlines)
