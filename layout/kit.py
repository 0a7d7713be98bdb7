# ============================================================================
# kit.py  SG13G2 PCell access and drawing primitives
# ============================================================================

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# ---- Layers (GDS layer, datatype) ---------------------------------------------
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "nSD":     (7, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "pSD":     (14, 0),
    "Via1":    (19, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "Via3":    (49, 0),
    "NWell":   (31, 0),
    "nBuLay":  (32, 0),
    "Metal4":  (50, 0),
}
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25


def um(value):
    """Microns to database units (1 nm)."""
    return int(round(value * 1000))


class Drawing:
    """One layout with its top cell, drawn in microns."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def device(self, pcell, x=0.0, y=0.0, rotation=0, mirror=False, **parameters):
        """Place one kit PCell (nmos, pmos, ptap1, ntap1, via_stack) and return its instance."""
        cell = self.layout.create_cell(pcell, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        placement = pya.Trans(rotation, mirror, um(x), um(y))
        return self.top.insert(pya.CellInstArray(cell.cell_index(), placement))

    def subcell(self, name, draw, *arguments):
        """A new cell of this layout, drawn by draw(self, *arguments), for arrays and tiles."""
        cell = self.layout.create_cell(name)
        top, self.top = self.top, cell
        draw(self, *arguments)
        self.top = top
        return cell

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))

    def port(self, layer, name, x1, y1, x2, y2):
        """Metal shape with its pin shape and text label, as the extractor reads ports."""
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer(layer, PIN_DATATYPE)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
        centre = pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
        self.top.shapes(self.layer(layer, TEXT_DATATYPE)).insert(pya.Text(name, centre))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
