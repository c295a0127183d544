#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as SPICE subcircuits of the kit's standard cells.

An optional fourth argument names a second JSON netlist whose modules give the
port order, so a flow's netlist (ports sorted by name) keeps the pins of the
synthesised one. An optional fifth names the flow's SPEF, whose total wire
capacitance of every net is added from that net to vss. An output pin left open
gets a net of its own.
"""

import json
import re
import sys


def cell_pins(spice_library):
    pins = {}
    with open(spice_library) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def net_names(module):
    names = {}
    hidden = []
    for name, net in module["netnames"].items():
        if net.get("hide_name") or name.startswith("$"):
            hidden.append(net)
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, str):
                names.setdefault(bit, name if len(bits) == 1 else f"{name}_{index + net.get('offset', 0)}")
    for net in hidden:
        for bit in net["bits"]:
            if not isinstance(bit, str) and bit not in names:
                names[bit] = f"n{len(names)}"
    return names


def port_nets(module, names, order=None):
    nets = []
    for name in order or module["ports"]:
        nets += [names[bit] for bit in module["ports"][name]["bits"]]
    return nets


def spef_capacitance(path):
    """Total capacitance in farads of every net of a SPEF, by its name in the netlist."""
    text = open(path).read()
    scale = {"PF": 1e-12, "FF": 1e-15, "F": 1.0}
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE)
    if not unit or unit.group(2).upper() not in scale:
        raise SystemExit(f"{path} gives no capacitance unit")
    factor = float(unit.group(1)) * scale[unit.group(2).upper()]
    mapping = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1], flags=re.MULTILINE))
    totals = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE):
        name = mapping.get(key, key).replace("\\", "")
        bus = re.fullmatch(r"(.+)\[(\d+)\]", name)
        if bus:
            name = f"{bus.group(1)}_{bus.group(2)}"
        totals[name] = float(value) * factor
    if not totals:
        raise SystemExit(f"{path} holds no net")
    return totals


def main(netlist_json, spice_library, output, reference_json=None, spef=None):
    design = json.load(open(netlist_json))
    library = cell_pins(spice_library)
    modules = design["modules"]
    reference = json.load(open(reference_json))["modules"] if reference_json else {}
    lines = [f"* {netlist_json} as kit standard cells, ports as in the gate netlist then vdd vss", ""]

    for module_name, module in modules.items():
        if module.get("attributes", {}).get("blackbox") or module_name.startswith("sg13g2_"):
            continue
        names = net_names(module)
        order = None
        if module_name in reference:
            order = list(reference[module_name]["ports"])
            if sorted(order) != sorted(module["ports"]):
                raise SystemExit(f"{module_name} has other ports than in {reference_json}")
        lines.append(f".subckt {module_name} {' '.join(port_nets(module, names, order))} vdd vss")
        for instance, cell in module["cells"].items():
            label = instance.lstrip("\\")
            if cell["type"] in library:
                connections = []
                for pin in library[cell["type"]]:
                    if pin == "VDD":
                        connections.append("vdd")
                    elif pin == "VSS":
                        connections.append("vss")
                    elif not cell["connections"].get(pin):
                        ports = modules.get(cell["type"], {}).get("ports", {})
                        if ports.get(pin, {}).get("direction") != "output":
                            raise SystemExit(f"open input {instance}.{pin}")
                        connections.append(f"{label}_{pin}_open")
                    else:
                        bit = cell["connections"][pin][0]
                        if isinstance(bit, str):
                            raise SystemExit(f"constant on {instance}.{pin}")
                        connections.append(names[bit])
                lines.append(f"X{label} {' '.join(connections)} {cell['type']}")
            elif cell["type"] in modules:
                child = modules[cell["type"]]
                connections = []
                for port in child["ports"]:
                    connections += [names[bit] for bit in cell["connections"][port]]
                lines.append(f"X{label} {' '.join(connections)} vdd vss {cell['type']}")
            else:
                raise SystemExit(f"unknown cell type {cell['type']}")
        if spef:
            known = set(names.values())
            wires = spef_capacitance(spef)
            unknown = sorted(set(wires) - known)
            if unknown:
                raise SystemExit(f"{spef} names nets that {netlist_json} does not hold: {', '.join(unknown[:5])}")
            lines.append("* wire capacitance of the routed nets")
            for index, (net, farads) in enumerate(sorted(wires.items())):
                lines.append(f"Cwire{index} {net} vss {farads:.6g}")
        lines += [".ends", ""]

    open(output, "w").write("\n".join(lines))


if __name__ == "__main__":
    main(*sys.argv[1:6])
