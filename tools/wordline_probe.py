#!/usr/bin/env python3
# ============================================================================
# wordline_probe.py  Near and far pieces of an extracted wordline
# ============================================================================
#
# Usage: wordline_probe.py NETLIST CELL INSTANCE SCRIPT NET ... --far BITLINE ...
#
# With wire resistance extracted, a wordline is split into pieces named
# NET__*, and which piece bears the plain name is the extractor's choice.
# The near piece is the drain of the driver's pull-up, the far piece is the
# access gate on a far bitline that lies furthest from it through the wires.
# SCRIPT is an ngspice script that sets NET_near and NET_far to the probe
# names under INSTANCE; the resistance between them is printed as NET_ohms,
# and the net's wire capacitance a cell (all of its extracted capacitors, to
# ground and to other nets, over the cells on it) as NET_wire_ff. The far
# bitlines' wire capacitance a cell is printed the same way.

import re
import sys
from collections import defaultdict

MOS    = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
NUMBER = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?", re.I)
SCALE  = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class ProbeError(Exception):
    pass


# ---- Netlist -------------------------------------------------------------------

def subcircuit(path, cell):
    """Element lines of one .subckt, continuation lines joined, lower case."""
    text = re.sub(r"\n\+", " ", open(path).read()).lower()
    lines = [line.strip() for line in text.splitlines()]
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell.lower()}\s", line)), None)
    if start is None:
        raise ProbeError(f"{path} has no .subckt {cell}")
    end = next(n for n in range(start, len(lines)) if lines[n].startswith(".ends"))
    return [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def number(word):
    match = NUMBER.match(word)
    if not match:
        raise ProbeError(f"cannot read the value {word}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1)


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def elements(lines):
    """(transistors as (d, g, s, model), resistors and capacitors as (a, b, value))."""
    transistors, resistors, capacitors = [], [], []
    for line in lines:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0] == "x" and plain and MOS.fullmatch(plain[-1]):
            drain, gate, source = plain[:3]
            transistors.append((drain, gate, source, plain[-1]))
        elif words[0][0] == "r" and len(words) >= 4:
            resistors.append((words[1], words[2], number(words[3])))
        elif words[0][0] == "c" and len(words) >= 4:
            capacitors.append((words[1], words[2], number(words[3])))
    return transistors, resistors, capacitors


def wire_farads(capacitors, net):
    return sum(farads for one, two, farads in capacitors if on_net(one, net) != on_net(two, net))


# ---- Wire resistance -----------------------------------------------------------

def resistance(resistors, net, a, b):
    """Resistance between two pieces of a net, by eliminating every other piece."""
    if a == b:
        return 0.0
    links = defaultdict(dict)
    for one, two, ohms in resistors:
        if one != two and on_net(one, net) and on_net(two, net):
            siemens = 1 / max(ohms, 1e-6)
            links[one][two] = links[two][one] = links[one].get(two, 0) + siemens
    if a not in links or b not in links:
        raise ProbeError(f"no wire of {net} reaches {a if a not in links else b}")

    # star-mesh elimination, lowest degree first
    while len(links) > 2:
        node = min((node for node in links if node not in (a, b)), key=lambda node: len(links[node]))
        around = links.pop(node)
        total = sum(around.values())
        for other in around:
            del links[other][node]
        neighbours = list(around)
        for i, one in enumerate(neighbours):
            for two in neighbours[i + 1:]:
                siemens = around[one] * around[two] / total
                links[one][two] = links[two][one] = links[one].get(two, 0) + siemens
    siemens = links[a].get(b, 0)
    if siemens <= 0:
        raise ProbeError(f"{a} and {b} are not joined by wires of {net}")
    return 1 / siemens


# ---- Probes --------------------------------------------------------------------

def probes(transistors, resistors, net, far_bitlines):
    """(near piece, far piece, ohms between them) of one wordline."""
    driven = [(drain, source, model) for drain, gate, source, model in transistors
              if not on_net(gate, net) and (on_net(drain, net) or on_net(source, net))]
    pull_ups = [drain if on_net(drain, net) else source for drain, source, model in driven if "pmos" in model]
    if not pull_ups:
        raise ProbeError(f"no pull-up drives {net}")
    near = sorted(pull_ups)[0]

    gates = {gate for drain, gate, source, model in transistors if on_net(gate, net)
             and any(on_net(drain, line) or on_net(source, line) for line in far_bitlines)}
    if not gates:
        raise ProbeError(f"no access gate of {net} sits on {', '.join(far_bitlines)}")
    ranked = sorted((resistance(resistors, net, near, gate), gate) for gate in gates)
    ohms, far = ranked[-1]
    return near, far, ohms


def main(arguments):
    if "--far" not in arguments or arguments.index("--far") < 5 or arguments[-1] == "--far":
        raise ProbeError("usage: wordline_probe.py NETLIST CELL INSTANCE SCRIPT NET ... --far BITLINE ...")
    split = arguments.index("--far")
    netlist, cell, instance, script, *nets = arguments[:split]
    far_bitlines = [line.lower() for line in arguments[split + 1:]]
    transistors, resistors, capacitors = elements(subcircuit(netlist, cell))
    lines = ["*ng_script", ".control"]
    for net in nets:
        near, far, ohms = probes(transistors, resistors, net.lower(), far_bitlines)
        lines += [f"set {net}_near = {instance}.{near}", f"set {net}_far = {instance}.{far}"]
        cells = sum(on_net(gate, net.lower()) for drain, gate, source, model in transistors) // 2
        print(f"{net}_ohms = {ohms:.6g}")
        print(f"{net}_wire_ff = {wire_farads(capacitors, net.lower()) * 1e15 / max(cells, 1):.4g}")
    for line in far_bitlines:
        cells = sum(on_net(drain, line) or on_net(source, line) for drain, gate, source, model in transistors)
        print(f"{line}_wire_ff = {wire_farads(capacitors, line) * 1e15 / max(cells, 1):.4g}")
    lines.append(".endc")
    with open(script, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ProbeError as error:
        sys.exit(f"wordline_probe: {error}")
