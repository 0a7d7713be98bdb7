#!/usr/bin/python3
# ============================================================================
# column_lef.py  LEF abstract of the drawn column from its GDS
# ============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from kit import LAYERS, PIN_DATATYPE, TEXT_DATATYPE, pya  # noqa: E402

METALS  = ["Metal1", "Metal2", "Metal3", "Metal4"]
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21}

USES = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
        "dout": ("OUTPUT", "SIGNAL"), "dout_b": ("OUTPUT", "SIGNAL"),
        "bl": ("INOUT", "SIGNAL"), "blb": ("INOUT", "SIGNAL")}


def dbu(value):
    return int(round(value * 1000))


def pins_of(layout, top):
    """{name: [(metal, box)]} from the pin shapes that carry a label."""
    found = {}
    for metal in METALS:
        number = LAYERS[metal][0]
        boxes = pya.Region(top.begin_shapes_rec(layout.layer(number, PIN_DATATYPE)))
        labels = top.begin_shapes_rec(layout.layer(number, TEXT_DATATYPE))
        while not labels.at_end():
            text = labels.shape().text.transformed(labels.trans())
            spot = pya.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            for polygon in boxes.interacting(pya.Region(spot)).each():
                found.setdefault(text.string, []).append((metal, polygon.bbox()))
            labels.next()
    return found


def obstructions(frame, pins):
    """The whole frame on every metal, with each pin and its spacing cut out for access."""
    found = {}
    for metal in METALS:
        region = pya.Region(frame)
        for shapes in pins.values():
            for layer, box in shapes:
                if layer == metal:
                    region -= pya.Region(box.enlarged(dbu(SPACING[metal]), dbu(SPACING[metal])))
        boxes = []
        for polygon in region.merged().each():
            for piece in polygon.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
                boxes.append(piece.bbox())
        found[metal] = boxes
    return found


def rect(box):
    return f"RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} {box.right / 1000:.3f} {box.top / 1000:.3f} ;"


def main(gds, lef):
    layout = pya.Layout()
    layout.read(gds)
    top = layout.cell("column_drawn")
    frame = top.bbox()
    pins = pins_of(layout, top)
    blocked = obstructions(frame, pins)

    lines = [
        "# LEF abstract of column_drawn, written by tools/column_lef.py from its GDS; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "MACRO column_drawn",
        "  CLASS BLOCK ;",
        "  FOREIGN column_drawn 0 0 ;",
        f"  ORIGIN {-frame.left / 1000:.3f} {-frame.bottom / 1000:.3f} ;",
        f"  SIZE {frame.width() / 1000:.3f} BY {frame.height() / 1000:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for name in sorted(pins, key=lambda pin: (pin.rstrip("0123456789"), int(pin[len(pin.rstrip("0123456789")):] or -1))):
        direction, use = USES.get(name, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in METALS:
            shapes = sorted({box for layer, box in pins[name] if layer == metal}, key=lambda box: (box.bottom, box.left))
            if shapes:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {rect(box)}" for box in shapes]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal in METALS:
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(box)}" for box in sorted(blocked[metal], key=lambda box: (box.bottom, box.left))]
    lines += ["  END", "END column_drawn", "", "END LIBRARY", ""]

    os.makedirs(os.path.dirname(os.path.abspath(lef)), exist_ok=True)
    Path(lef).write_text("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
