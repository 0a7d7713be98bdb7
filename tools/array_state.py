#!/usr/bin/env python3
# ============================================================================
# array_state.py  Initial states of the array and the drawn column
# ============================================================================
#
# Usage: array_state.py > benches/array_state.ic
#        array_state.py column > benches/column_state.ic

import sys

COLUMNS   = 32
ROWS      = 16


def state(out):
    """Every cell of the array instance xdut holding 0, by initial conditions."""
    text = ["* " + "=" * 76,
            "* array_state.ic  Every cell of the array holding 0",
            "* " + "=" * 76,
            "* Written by tools/array_state.py, on the node names of",
            "* cells/array.spice. The extracted netlist keeps them on one piece of each",
            "* storage node. The testbench names the array xdut.",
            ""]
    for row in range(ROWS):
        nodes = [f"v(xdut.xrow{row}_xcell{column}_{node})={value}"
                 for column in range(COLUMNS) for node, value in (("q", "0"), ("qb", "{vdd}"))]
        text.append(".ic " + nodes[0])
        text.extend("+ " + " ".join(nodes[start:start + 4]) for start in range(1, len(nodes), 4))
    out.write("\n".join(text) + "\n")


def column_state(out, rows=256, group=16):
    """Every cell of the drawn column xdrawn holding 1, by initial conditions."""
    text = ["* " + "=" * 76,
            "* column_state.ic  Every cell of the drawn column holding 1",
            "* " + "=" * 76,
            "* Written by tools/array_state.py, on the node names of",
            "* cells/column_drawn.spice. The testbench names the column xdrawn.",
            ""]
    for first in range(0, rows, group):
        nodes = [f"v(xdrawn.xgroup{row // group}_xcell{row % group}_{node})={value}"
                 for row in range(first, first + group) for node, value in (("q", "{vdd}"), ("qb", "0"))]
        text.append(".ic " + nodes[0])
        text.extend("+ " + " ".join(nodes[start:start + 4]) for start in range(1, len(nodes), 4))
    out.write("\n".join(text) + "\n")


if __name__ == "__main__":
    if sys.argv[1:] == ["column"]:
        column_state(sys.stdout)
    else:
        state(sys.stdout)
