#!/usr/bin/env python3
# ============================================================================
# yosys_to_spice.py  Yosys JSON netlist to kit-cell SPICE subcircuit
# ============================================================================

import argparse
import json
import os
import re
import sys

SUPPLY_PINS   = {"VDD"}
GROUND_PINS   = {"VSS"}
CELL_PREFIX   = "sg13g2_"
BANNED_CELLS  = re.compile(r"sg13g2_(fill|decap)_")
UNSAFE_CHARS  = re.compile(r"[^A-Za-z0-9_]")
CONSTANT_BITS = {"0", "1"}
LINE_WIDTH    = 78


class NetlistError(Exception):
    pass


# ---- Kit subcircuits -------------------------------------------------------

def read_subcircuits(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            raw_lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read kit SPICE {path}: {error.strerror}")

    # join continuation lines
    lines = []
    for line in raw_lines:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuits = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        pins = [field for field in fields[2:] if "=" not in field]
        if fields[2:] and fields[-1].lower().startswith("params:"):
            pins = pins[:-1]
        subcircuits[fields[1]] = pins

    if not subcircuits:
        raise NetlistError(f"no .subckt found in kit SPICE {path}")
    return subcircuits


# ---- Yosys netlist ---------------------------------------------------------

def read_design(path):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} holds no Yosys 'modules' object")
    for name, module in design["modules"].items():
        if not isinstance(module, dict):
            raise NetlistError(f"{path}: module {name} is not an object")
    return design


# ---- Routed layout ---------------------------------------------------------

SPEF_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


def spef_name(word):
    return re.sub(r"\\(.)", r"\1", word)


def read_spef(path):
    """{net: total capacitance in farads} of every D_NET, coupling included."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read SPEF {path}: {error.strerror}")

    unit = None
    names = {}
    totals = {}
    in_map = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            in_map = False
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"{path}:{number}: unreadable *C_UNIT")
            try:
                unit = float(words[1]) * SPEF_UNITS[words[2].upper()]
            except ValueError:
                raise NetlistError(f"{path}:{number}: unreadable *C_UNIT")
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and words[0].startswith("*") and words[0][1:].isdigit():
            if len(words) != 2:
                raise NetlistError(f"{path}:{number}: unreadable name map entry")
            names[words[0]] = spef_name(words[1])
        elif words[0] == "*D_NET":
            in_map = False
            if len(words) != 3:
                raise NetlistError(f"{path}:{number}: unreadable *D_NET line")
            if unit is None:
                raise NetlistError(f"{path}: *D_NET before *C_UNIT")
            net = names.get(words[1], spef_name(words[1]))
            try:
                farads = float(words[2]) * unit
            except ValueError:
                raise NetlistError(f"{path}:{number}: capacitance {words[2]} is no number")
            if farads < 0 or net in totals:
                raise NetlistError(f"{path}:{number}: net {net} is negative or given twice")
            totals[net] = farads
        else:
            in_map = False

    if not totals:
        raise NetlistError(f"{path} holds no *D_NET")
    return totals


def read_def_cells(path, pattern):
    """[(instance, cell)] of the DEF's components whose cell matches pattern."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read DEF {path}: {error.strerror}")
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise NetlistError(f"{path} has no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.MULTILINE)
    if len(components) != int(section.group(1)):
        raise NetlistError(f"{path} declares {section.group(1)} components and lists {len(components)}")
    return [(spef_name(name), cell) for name, cell in components if re.fullmatch(pattern, cell)]


def is_set(attributes, name):
    value = attributes.get(name)
    if value is None:
        return False
    if isinstance(value, str):
        return value.strip("0") != ""
    return bool(value)


def pick_top(design, wanted):
    modules = design["modules"]
    if wanted:
        if wanted not in modules:
            raise NetlistError(f"module {wanted} is not in the netlist")
        return wanted

    candidates = [name for name, module in modules.items()
                  if is_set(module.get("attributes", {}), "top")]
    if not candidates:
        candidates = [name for name, module in modules.items()
                      if not is_set(module.get("attributes", {}), "blackbox")]
    if len(candidates) != 1:
        raise NetlistError(f"cannot tell the top module among {sorted(candidates)}, use --top")
    return candidates[0]


def is_bit(bit):
    return (isinstance(bit, int) and not isinstance(bit, bool)) or bit in ("0", "1", "x", "z")


def check_module(name, module):
    if not isinstance(module, dict):
        raise NetlistError(f"module {name} is not an object")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"module {name}: '{key}' is not an object")
    for port, body in module.get("ports", {}).items():
        if not isinstance(body, dict) or not isinstance(body.get("bits"), list) \
                or not all(is_bit(bit) for bit in body["bits"]):
            raise NetlistError(f"module {name}: port {port} has no valid bit list")
        if body.get("direction") not in ("input", "output", "inout"):
            raise NetlistError(f"module {name}: port {port} has no direction")
    for cell, body in module.get("cells", {}).items():
        if not isinstance(body, dict) or not isinstance(body.get("type"), str):
            raise NetlistError(f"module {name}: cell {cell} has no type")
        if not isinstance(body.get("connections", {}), dict):
            raise NetlistError(f"module {name}: cell {cell} has malformed connections")
        for pin, bits in body.get("connections", {}).items():
            if not isinstance(bits, list) or not all(is_bit(bit) for bit in bits):
                raise NetlistError(f"module {name}: cell {cell} pin {pin} has no valid bit list")


# ---- Naming ----------------------------------------------------------------

class Names:
    def __init__(self):
        self.taken = set()

    def claim(self, wanted):
        base = UNSAFE_CHARS.sub("_", wanted).strip("_") or "n"
        if base[0].isdigit():
            base = "n" + base
        name = base
        index = 1
        while name.lower() in self.taken:
            name = f"{base}_{index}"
            index += 1
        self.taken.add(name.lower())
        return name


def bit_label(name, width, index):
    return name if width == 1 else f"{name}_{index}"


def name_nets(module, names, supply, ground):
    names.claim(supply)
    names.claim(ground)
    net_names = {}
    port_of_bit = {}

    for port, body in module["ports"].items():
        width = len(body["bits"])
        for index, bit in enumerate(body["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant '{bit}', "
                                   "map constants to tie cells (hilomap)")
            if bit in port_of_bit:
                raise NetlistError(f"ports {port_of_bit[bit]} and {port} share one net, "
                                   "insert a buffer (insbuf)")
            label = bit_label(port, width, index)
            if UNSAFE_CHARS.search(label) or label.lower() in names.taken:
                raise NetlistError(f"port name {label} cannot be a SPICE node name")
            port_of_bit[bit] = label
            net_names[bit] = names.claim(label)

    public = sorted((name, body) for name, body in module["netnames"].items()
                    if not body.get("hide_name", 0))
    hidden = sorted((name, body) for name, body in module["netnames"].items()
                    if body.get("hide_name", 0))
    for name, body in public:
        width = len(body.get("bits", []))
        for index, bit in enumerate(body.get("bits", [])):
            if isinstance(bit, int) and bit not in net_names:
                net_names[bit] = names.claim(bit_label(name, width, index))
    for _, body in hidden:
        for bit in body.get("bits", []):
            if isinstance(bit, int) and bit not in net_names:
                net_names[bit] = names.claim(f"net{bit}")
    for cell in module["cells"].values():
        for bits in cell.get("connections", {}).values():
            for bit in bits:
                if isinstance(bit, int) and bit not in net_names:
                    net_names[bit] = names.claim(f"net{bit}")
    return net_names


# ---- Conversion ------------------------------------------------------------

def cell_directions(design, cell):
    directions = dict(cell.get("port_directions", {}))
    definition = design["modules"].get(cell["type"])
    if definition:
        for pin, body in definition.get("ports", {}).items():
            directions.setdefault(pin, body.get("direction"))
    return directions


def natural_key(name):
    return [(0, int(part), "") if part.isdigit() else (1, 0, part)
            for part in re.split(r"(\d+)", name)]


def convert(design, top, subcircuits, supply, ground):
    module = design["modules"][top]
    check_module(top, module)
    names = Names()
    net_names = name_nets(module, names, supply, ground)

    # drivers of every net
    drivers = {}
    for port, body in module["ports"].items():
        if body["direction"] in ("input", "inout"):
            for bit in body["bits"]:
                drivers.setdefault(bit, []).append(f"input {port}")

    cells = sorted(module["cells"].items(),
                   key=lambda item: (item[1].get("hide_name", 0), natural_key(item[0])))
    for cell_name, cell in cells:
        directions = cell_directions(design, cell)
        for pin, bits in cell.get("connections", {}).items():
            if directions.get(pin) in ("output", "inout"):
                for bit in bits:
                    if isinstance(bit, int):
                        drivers.setdefault(bit, []).append(f"{cell_name}.{pin}")

    for bit, sources in drivers.items():
        outputs = [source for source in sources if not source.startswith("input ")]
        if len(outputs) > 1 or (outputs and len(sources) > len(outputs)):
            raise NetlistError(f"net {net_names.get(bit, bit)} has several drivers: {', '.join(sources)}")

    for port, body in module["ports"].items():
        if body["direction"] == "output":
            for bit in body["bits"]:
                if bit not in drivers:
                    raise NetlistError(f"output {port} is driven by no cell")

    # instances
    instances = []
    counts = {}
    spare = 0
    unnamed = 0
    for cell_name, cell in cells:
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in subcircuits:
            raise NetlistError(f"cell {cell_name} of type {kind} has no kit SPICE definition")
        if BANNED_CELLS.match(kind):
            raise NetlistError(f"cell {cell_name} is a {kind}, filler and decap cells are not netlisted")

        pins = subcircuits[kind]
        connections = cell.get("connections", {})
        directions = cell_directions(design, cell)
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {unknown} missing from the kit subcircuit")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(supply)
                continue
            if pin in GROUND_PINS:
                nodes.append(ground)
                continue

            bits = connections.get(pin, [])
            direction = directions.get(pin)
            if direction not in ("input", "output", "inout"):
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has no known direction")
            if len(bits) > 1:
                raise NetlistError(f"cell {cell_name} pin {pin} is {len(bits)} bits wide")
            bit = bits[0] if bits else None

            if isinstance(bit, int):
                if direction != "output" and bit not in drivers:
                    raise NetlistError(f"cell {cell_name} ({kind}) input {pin} is on "
                                       f"net {net_names[bit]}, which nothing drives")
                nodes.append(net_names[bit])
            elif bit in CONSTANT_BITS:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is tied to constant "
                                   f"'{bit}', map constants to tie cells (hilomap)")
            elif direction == "output":
                spare += 1
                nodes.append(names.claim(f"open{spare}"))
            else:
                raise NetlistError(f"cell {cell_name} ({kind}) input {pin} is unconnected")

        label = cell_name
        if cell.get("hide_name", 0):
            unnamed += 1
            label = f"u{unnamed}"
        instances.append((names.claim("X" + label), nodes, kind))
        counts[kind] = counts.get(kind, 0) + 1

    return module, net_names, instances, counts, names


def reorder_ports(module, reference):
    """The module with its ports in the reference module's order, which must name the same ports."""
    order = list(reference.get("ports", {}))
    if sorted(order) != sorted(module["ports"]):
        raise NetlistError(f"the ports {sorted(module['ports'])} differ from the reference's {sorted(order)}")
    for port in order:
        if len(reference["ports"][port]["bits"]) != len(module["ports"][port]["bits"]):
            raise NetlistError(f"port {port} differs in width from the reference's")
    return dict(module, ports={port: module["ports"][port] for port in order})


def wire_loads(module, net_names, totals):
    """[(node, farads)]: the SPEF's capacitance on each net that a port or a cell pin uses."""
    used = {bit for body in module["ports"].values() for bit in body["bits"] if isinstance(bit, int)}
    used |= {bit for cell in module["cells"].values() for bits in cell.get("connections", {}).values()
             for bit in bits if isinstance(bit, int)}

    loads = {}
    for net, farads in totals.items():
        body = module["netnames"].get(net)
        if body is None or len(body.get("bits", [])) != 1 or body["bits"][0] not in used:
            raise NetlistError(f"SPEF net {net} is no single-bit net of the netlist")
        loads[body["bits"][0]] = farads

    missing = sorted(net_names[bit] for bit in used - set(loads))
    if missing:
        raise NetlistError(f"no SPEF capacitance on net {', '.join(missing[:5])}")
    return sorted((net_names[bit], farads) for bit, farads in loads.items())


def physical_instances(cells, subcircuits, names, supply, ground, counts):
    """Instances of cells with supply pins alone, such as decaps, placed by the router."""
    instances = []
    for name, kind in cells:
        pins = subcircuits.get(kind)
        if pins is None:
            raise NetlistError(f"DEF cell {name} of type {kind} has no kit SPICE definition")
        if set(pins) - SUPPLY_PINS - GROUND_PINS:
            raise NetlistError(f"DEF cell {name} of type {kind} has signal pins")
        nodes = [supply if pin in SUPPLY_PINS else ground for pin in pins]
        instances.append((names.claim("X" + name), nodes, kind))
        counts[kind] = counts.get(kind, 0) + 1
    return instances


# ---- Output ----------------------------------------------------------------

def wrap(words, indent="+ "):
    lines = []
    line = ""
    for word in words:
        if line and len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def source_of(module):
    source = module.get("attributes", {}).get("src", "")
    return source.split(":")[0] if source else ""


def render(top, module, net_names, instances, counts, json_path, output_path, supply, ground,
           name=None, loads=(), sources=()):
    script = os.path.relpath(os.path.abspath(__file__))
    origin = json_path
    rtl = source_of(module)
    if rtl:
        origin += f" (RTL {rtl})"

    ports = [net_names[bit] for body in module["ports"].values() for bit in body["bits"]]
    width = max(len(kind) for kind in counts) if counts else 0

    out = []
    out.append(f"* {os.path.basename(output_path)}  generated by {script}, do not edit")
    out.append(f"* source: {origin}")
    for source in sources:
        out.append(f"* source: {source}")
    out.append("* cells:")
    for kind in sorted(counts):
        out.append(f"*   {kind:<{width}}  {counts[kind]:>4}")
    out.append(f"*   {'total':<{width}}  {sum(counts.values()):>4}")
    out.append("")
    subckt = name or top
    out.extend(wrap([".subckt", subckt] + ports + [supply, ground]))
    for label, nodes, kind in instances:
        out.extend(wrap([label] + nodes + [kind]))
    if loads:
        out.append("")
        out.append(f"* wire capacitance, {sum(farads for _, farads in loads) * 1e15:.2f} fF in all")
        width = max(len(node) for node, _ in loads)
        for node, farads in loads:
            out.append(f"Cwire_{node:<{width}} {node:<{width}} {ground} {farads * 1e15:.4f}f")
    out.append(f".ends {subckt}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("kit_spice", help="kit standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the top module)")
    parser.add_argument("--supply", default="vdd_seq", help="node for VDD pins")
    parser.add_argument("--ground", default="vss", help="node for VSS pins")
    parser.add_argument("--name", help="name of the subcircuit (default: the module's)")
    parser.add_argument("--ports-like", help="Yosys JSON netlist whose top module gives the port order")
    parser.add_argument("--spef", help="routed parasitics: a capacitor to ground on each net, of its total")
    parser.add_argument("--def", dest="def_file", help="routed layout: its decap cells are added on the supply")
    args = parser.parse_args()

    try:
        subcircuits = read_subcircuits(args.kit_spice)
        design = read_design(args.netlist)
        top = pick_top(design, args.top)
        module, net_names, instances, counts, names = convert(design, top, subcircuits, args.supply, args.ground)
        if args.ports_like:
            reference = read_design(args.ports_like)
            module = reorder_ports(module, reference["modules"][pick_top(reference, top)])
        sources = []
        if args.def_file:
            decaps = read_def_cells(args.def_file, r"sg13g2_decap_\d+")
            instances += physical_instances(decaps, subcircuits, names, args.supply, args.ground, counts)
            sources.append(f"{args.def_file} (decap cells)")
        loads = []
        if args.spef:
            loads = wire_loads(module, net_names, read_spef(args.spef))
            sources.append(f"{args.spef} (wire capacitance)")
        text = render(top, module, net_names, instances, counts, args.netlist, args.output,
                      args.supply, args.ground, args.name, loads, sources)
    except NetlistError as error:
        print(f"yosys_to_spice: error: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    temporary = args.output + ".tmp"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
