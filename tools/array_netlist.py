#!/usr/bin/env python3
# ============================================================================
# array_netlist.py  Writes cells/array.spice, the array's schematic
# ============================================================================
#
# Usage: array_netlist.py > cells/array.spice
#        array_netlist.py --state > benches/array_state.ic

import sys

COLUMNS   = 32
ROWS      = 16
TAP_ROWS  = 2                        # under row 0 and over row 15, as layout/array.py draws them
LINE_WORDS = 16


def wrapped(head, words, tail):
    """One instance or .subckt line, continued every LINE_WORDS nodes."""
    lines, chunk = [head], []
    for word in words:
        chunk.append(word)
        if len(chunk) == LINE_WORDS:
            lines.append("+ " + " ".join(chunk))
            chunk = []
    chunk.append(tail)
    lines.append("+ " + " ".join(chunk))
    return "\n".join(lines)


def main(out):
    bitlines = [f"bl{column}" for column in range(COLUMNS)] + [f"blb{column}" for column in range(COLUMNS)]
    selects = [f"sel{row}" for row in range(ROWS)]
    text = []

    def write(*lines):
        text.extend(lines)

    write("* " + "=" * 76,
          "* array.spice  32 x 16 bitcells, tap rows and wordline drivers",
          "* " + "=" * 76,
          "* Written by tools/array_netlist.py, which is committed beside it; edit",
          "* that script and run it again rather than this file.",
          "* The tap row's metal joins vssa, the cells' source rail, to vss, so the",
          "* array gives both one net.",
          "")

    # ---- One row of cells on one wordline
    write(wrapped(".subckt row", bitlines, "wl vdd vssa vss"))
    for column in range(COLUMNS):
        write(f"xcell{column} bl{column} blb{column} wl vdd vssa vss bitcell")
    write(".ends row", "")

    # ---- One tap row across the columns
    write(wrapped(".subckt taps", bitlines, "vdd vssa vss"))
    for column in range(COLUMNS):
        write(f"xtap{column} vdd vssa vss bl{column} blb{column} tap_row")
    write(".ends taps", "")

    # ---- Array
    write(wrapped(".subckt array", bitlines + selects, "wl_en vdd vss"))
    write("", "* wordline drivers")
    for row in range(ROWS):
        write(f"xdriver{row} sel{row} wl_en wl{row} vdd vss wl_driver")
    write("", "* rows")
    for row in range(ROWS):
        write(wrapped(f"xrow{row}", bitlines, f"wl{row} vdd vss vss row"))
    write("", "* tap rows")
    for tap in range(TAP_ROWS):
        write(wrapped(f"xtaps{tap}", bitlines, "vdd vss vss taps"))
    write(".ends array", "")
    out.write("\n".join(text))


def state(out):
    """Every cell of the array instance xdut holding 0, by initial conditions."""
    text = ["* " + "=" * 76,
            "* array_state.ic  Every cell of the array holding 0",
            "* " + "=" * 76,
            "* Written by tools/array_netlist.py --state, on the node names of",
            "* cells/array.spice. The extracted netlist keeps them on one piece of each",
            "* storage node. The testbench names the array xdut.",
            ""]
    for row in range(ROWS):
        nodes = [f"v(xdut.xrow{row}_xcell{column}_{node})={value}"
                 for column in range(COLUMNS) for node, value in (("q", "0"), ("qb", "{vdd}"))]
        text.append(".ic " + nodes[0])
        text.extend("+ " + " ".join(nodes[start:start + 4]) for start in range(1, len(nodes), 4))
    out.write("\n".join(text) + "\n")


if __name__ == "__main__":
    if sys.argv[1:] == ["--state"]:
        state(sys.stdout)
    else:
        main(sys.stdout)
