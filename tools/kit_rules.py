#!/usr/bin/env python3
# ============================================================================
# kit_rules.py  Latch-up and wide-line spacing measured on a GDS
# ============================================================================

import argparse
import sys

try:
    import klayout.db as db
except ImportError:
    db = None

# ---- Kit layers (GDS layer, datatype) ----------------------------------------
ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---- Rules --------------------------------------------------------------------
# name, layer, wider than (um), parallel run over (um), least space (um)
LATCHUP_DISTANCE = 20.0
WIDE_SPACING = [
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",   10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",   10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",   10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",   10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",   10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
]


class LayoutError(Exception):
    pass


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ---- Measurements ---------------------------------------------------------------

def latchup_far(layout, top):
    """N+ active outside the well that lies farther than 20 um from every substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = ties.sized(int(round(LATCHUP_DISTANCE / layout.dbu)))
    return nplus - reach


def wide_spacing(layout, top, metal, wider, run, space):
    """Gaps narrower than space beside a line wider than wider, one marker a gap."""
    lines = region(layout, top, METALS[metal])
    half = int(round(wider / 2 / layout.dbu))
    wide = lines.sized(-half).sized(half)
    # No shielding, because a wide line is its own shield in the second input.
    pairs = lines.separation_check(
        wide, int(round(space / layout.dbu)), False, db.Metrics.Projection, None,
        int(round(run / layout.dbu)) + 1, None, False)
    return pairs.polygons().merged()


def measure(path):
    """{rule: count of violations} for one GDS."""
    layout, top = read_top(path)
    counts = {"LU.b": latchup_far(layout, top).count()}
    for name, metal, wider, run, space in WIDE_SPACING:
        counts[name] = wide_spacing(layout, top, metal, wider, run, space).count()
    return top.name, counts


# ---- Command line ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kit_rules.py",
        description="Print 'CELL RULE = violations' for LU.b and the wide-line "
                    "spacing rules of each GDS. Exits 1 on any violation or "
                    "unreadable file.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    if db is None:
        print("kit_rules.py: the klayout module is missing (run it with $PYTHON_EXE)",
              file=sys.stderr)
        return 2

    failed = False
    for path in args.gds:
        try:
            cell, counts = measure(path)
        except LayoutError as error:
            print(f"kit_rules.py: {error}", file=sys.stderr)
            failed = True
            continue
        for rule, count in counts.items():
            print(f"{cell} {rule} = {count}")
            failed |= count > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
