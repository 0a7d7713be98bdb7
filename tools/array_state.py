#!/usr/bin/env python3
# ============================================================================
# array_state.py  Writes benches/array_state.ic, the array's cells holding 0
# ============================================================================
#
# Usage: array_state.py > benches/array_state.ic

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


if __name__ == "__main__":
    state(sys.stdout)
