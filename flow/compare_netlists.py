#!/usr/bin/env python3
"""Check that a routed netlist keeps every gate of the synthesised one on the same inputs.

Both arguments are flat Yosys JSON netlists of phase_gen. The flow may add
buffers and delay cells, clone a gate, and hang a dummy load on the clock tree.
Any other change fails, because the hazard test covers the synthesised gates only.
"""

import json
import re
import sys

PASSING = re.compile(r"sg13g2_(buf|dlygate4sd\d)_\d+$")


def function(cell_type):
    return re.sub(r"_\d+$", "", cell_type)


def load(path):
    module = json.load(open(path))["modules"]["phase_gen"]
    cells = {name.replace(".", "/"): cell for name, cell in module["cells"].items()
             if cell["type"].startswith("sg13g2_")}
    drivers = {}
    for name, port in module["ports"].items():
        if port["direction"] == "input":
            for index, bit in enumerate(port["bits"]):
                drivers[bit] = ("port", f"{name}[{index}]")
    for name, cell in cells.items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "output":
                for bit in bits:
                    drivers[bit] = (name, pin)
    return module, cells, drivers


def source(bit, cells, drivers, rename):
    # follow buffers back to the gate or port that drives the net
    while True:
        if isinstance(bit, str):
            return ("constant", bit)
        if bit not in drivers:
            return ("undriven", None)
        name, pin = drivers[bit]
        if name != "port" and PASSING.match(cells[name]["type"]):
            bit = cells[name]["connections"]["A"][0]
            continue
        return (rename.get(name, name), pin)


def main(synthesised_path, routed_path):
    synthesised, gates, gate_drivers = load(synthesised_path)
    routed, placed, placed_drivers = load(routed_path)
    errors = []

    # clones carry the original name and a numeric suffix
    rename = {}
    for name, cell in placed.items():
        if name in gates or PASSING.match(cell["type"]):
            continue
        base = re.sub(r"_\d+$", "", name)
        outputs = [pin for pin, direction in cell["port_directions"].items()
                   if direction == "output" and cell["connections"].get(pin)]
        if base in gates and function(gates[base]["type"]) == function(cell["type"]):
            rename[name] = base
        elif not outputs and function(cell["type"]) == "sg13g2_inv":
            continue
        else:
            errors.append(f"{name} ({cell['type']}) is not in the synthesised netlist")

    copies = {}
    for name in placed:
        copies.setdefault(rename.get(name, name), []).append(name)

    for name, gate in gates.items():
        if name not in copies:
            errors.append(f"{name} ({gate['type']}) is missing from the routed netlist")
            continue
        for copy in copies[name]:
            cell = placed[copy]
            if function(cell["type"]) != function(gate["type"]):
                errors.append(f"{copy} is {cell['type']}, was {gate['type']}")
                continue
            for pin, bits in gate["connections"].items():
                if gate["port_directions"][pin] != "input":
                    continue
                want = source(bits[0], gates, gate_drivers, {})
                have = source(cell["connections"][pin][0], placed, placed_drivers, rename)
                if want != have:
                    errors.append(f"{copy}.{pin} is driven by {have}, was {want}")

    for name, port in synthesised["ports"].items():
        if port["direction"] == "output":
            for index, bit in enumerate(port["bits"]):
                want = source(bit, gates, gate_drivers, {})
                have = source(routed["ports"][name]["bits"][index], placed, placed_drivers, rename)
                if want != have:
                    errors.append(f"output {name} is driven by {have}, was {want}")

    for error in errors:
        print(f"netlist: {error}", file=sys.stderr)
    if errors:
        raise SystemExit(1)


if __name__ == "__main__":
    main(*sys.argv[1:3])
