# ============================================================================
# test_kit_rules.py  Latch-up and wide-line spacing on drawn test layouts
# ============================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT       = Path(__file__).resolve().parents[1]
TOOL       = ROOT / "tools" / "kit_rules.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Layers as the tool reads them
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "TopMetal2": (134, 0)}

DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("test")
for layer, datatype, x1, y1, x2, y2 in {boxes}:
    box = db.DBox(x1, y1, x2, y2)
    top.shapes(layout.layer(layer, datatype)).insert(box)
layout.write(sys.argv[1])
"""


def draw(path, boxes):
    """Write a GDS of (layer name, x1, y1, x2, y2) boxes in um."""
    rows = [(*LAYERS[name], *corners) for name, *corners in boxes]
    subprocess.run([PYTHON_EXE, "-c", DRAW.format(boxes=rows), str(path)], check=True)
    return path


def run(*paths):
    result = subprocess.run([PYTHON_EXE, str(TOOL), *map(str, paths)],
                            capture_output=True, text=True, timeout=60)
    counts = {}
    for line in result.stdout.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        counts[name.split()[1]] = int(value)
    return result, counts


def nmos_and_tie(gap):
    """An N+ area and a substrate tie, gap um apart along x."""
    return [("Activ", 0, 0, 1, 1),
            ("Activ", 1 + gap, 0, 2 + gap, 1), ("pSD", 1 + gap - 0.1, -0.1, 2.1 + gap, 1.1)]


def two_lines(layer, width_a, width_b, space, run):
    return [(layer, 0, 0, run, width_a),
            (layer, 0, width_a + space, run, width_a + space + width_b)]


# ---- Latch-up ------------------------------------------------------------------

def test_tie_within_reach_passes(tmp_path):
    result, counts = run(draw(tmp_path / "near.gds", nmos_and_tie(15)))
    assert result.returncode == 0
    assert counts["LU.b"] == 0


def test_tie_out_of_reach_fails(tmp_path):
    result, counts = run(draw(tmp_path / "far.gds", nmos_and_tie(25)))
    assert result.returncode == 1
    assert counts["LU.b"] == 1


def test_long_area_is_judged_over_its_whole_length(tmp_path):
    # One end within 20 um of the tie, the other 40 um away.
    boxes = [("Activ", 0, 0, 45, 1), ("Activ", -6, 0, -5, 1), ("pSD", -6.1, -0.1, -4.9, 1.1)]
    result, counts = run(draw(tmp_path / "long.gds", boxes))
    assert result.returncode == 1
    assert counts["LU.b"] == 1


def test_area_inside_a_well_needs_no_tie(tmp_path):
    boxes = [("Activ", 0, 0, 1, 1), ("NWell", -1, -1, 2, 2)]
    result, counts = run(draw(tmp_path / "well.gds", boxes))
    assert result.returncode == 0
    assert counts["LU.b"] == 0


# ---- Wide-line spacing ---------------------------------------------------------

@pytest.mark.parametrize("widths, space, run_length, expected", [
    ((0.5, 0.5), 0.20, 2.0, 1),   # wide pair too close
    ((0.5, 0.5), 0.25, 2.0, 0),   # wide pair far enough
    ((0.5, 0.2), 0.20, 2.0, 1),   # wide beside narrow
    ((0.2, 0.5), 0.20, 2.0, 1),   # narrow beside wide, the other order
    ((0.2, 0.2), 0.20, 2.0, 0),   # both narrow
    ((0.5, 0.5), 0.20, 0.8, 0),   # run too short to count
])
def test_metal1_wide_spacing(tmp_path, widths, space, run_length, expected):
    path = draw(tmp_path / "m1.gds", two_lines("Metal1", *widths, space, run_length))
    result, counts = run(path)
    assert counts["M1.e"] == expected
    assert result.returncode == (1 if expected else 0)


def test_metal2_uses_its_own_width_and_space(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2, so 0.23 um is legal there.
    narrow = run(draw(tmp_path / "m2a.gds", two_lines("Metal2", 0.35, 0.35, 0.23, 2.0)))[1]
    wide = run(draw(tmp_path / "m2b.gds", two_lines("Metal2", 0.45, 0.45, 0.23, 2.0)))[1]
    assert narrow["M2.e"] == 0
    assert wide["M2.e"] == 1


def test_very_wide_lines_need_more_space(tmp_path):
    result, counts = run(draw(tmp_path / "m1f.gds", two_lines("Metal1", 11, 11, 0.5, 12)))
    assert counts["M1.e"] == 0
    assert counts["M1.f"] == 1
    assert result.returncode == 1


def test_topmetal2_wide_spacing(tmp_path):
    result, counts = run(draw(tmp_path / "tm2.gds", two_lines("TopMetal2", 6, 6, 4, 60)))
    assert counts["TM2.bR"] == 1


# ---- Broken input --------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result, counts = run(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert counts == {}


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    result, counts = run(garbled)
    assert result.returncode == 1
    assert counts == {}
