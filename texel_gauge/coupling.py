"""Coupling of the first LVFIA's floating gates and X nodes to its switched lines, from the extracted netlist."""

import argparse
import os
import re
import sys
from pathlib import Path

PAIRS = {
    "pgate": ("pgate_p", "pgate_n"),
    "ngate": ("ngate_p", "ngate_n"),
    "x": ("xp", "xn"),
}
NODES = [node for pair in PAIRS.values() for node in pair]
SWITCHED = ["amp", "amp_b", "res", "res_b", "rst", "rst_b", "az", "az_b"]
NEIGHBOURS = ("tr", "xh")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?")
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
               "q": 3, "j": 3, "z": 3, "m": 4, "e": 4, "g": 4}


class NetlistError(ValueError):
    pass


def quantity(text):
    """A SPICE number with an optional scale suffix and an optional trailing F."""
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise ValueError(f"bad value {text!r}")
    mantissa, scale = match.groups()
    return float(mantissa) * SCALES.get(scale, 1.0)


def net(name):
    """Lowercase net name, with the pieces NET__1, NET__2 of a resistive extraction folded into NET."""
    name = name.lower()
    head, separator, _ = name.partition("__")
    return head if separator and head else name


def logical_lines(path):
    """Line number and text of every statement, comments removed and continuations joined."""
    statements = []
    for line, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        text = re.split(r";|(?:^|\s)\$", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise NetlistError(f"{path}:{line}: continuation with nothing to continue")
            statements[-1][1] += " " + text[1:].strip()
            continue
        statements.append([line, text])
    return statements


def tokens(text):
    return re.sub(r"\s*=\s*", "=", text).split()


def find_cell(path, cell, seen=None):
    """Statements of the first .subckt named cell, in the file or, failing that, in its includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    seen.add(path.resolve())
    statements = logical_lines(path)
    includes = []
    body, depth = None, 0
    for line, text in statements:
        fields = tokens(text)
        keyword = fields[0].lower()
        if depth:
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
                if depth == 0:
                    return body
            elif depth == 1:
                body.append((line, fields))
            continue
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            body, depth = [(line, fields)], 1
        elif keyword in (".include", ".inc") and len(fields) > 1:
            includes.append(fields[1].strip("'\""))
    if depth:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")

    # an include is read only when the file itself lacks the cell, and a missing one is
    # passed over because sign-off netlists also include the kit's model files
    for name in includes:
        included = Path(name) if Path(name).is_absolute() else path.parent / name
        if included.is_file() and included.resolve() not in seen:
            found = find_cell(included, cell, seen)
            if found is not None:
                return found
    return None


def read_subcircuit(path, cell="lvfia1"):
    """Capacitance in F of every pair of nets in one subcircuit, and every net that appears there."""
    if not Path(path).is_file():
        raise NetlistError(f"{path}: no such file")
    body = find_cell(path, cell)
    if body is None:
        raise NetlistError(f"{path}: no .subckt {cell}")

    (_, header), statements = body[0], body[1:]
    nodes = {net(field) for field in header[2:] if "=" not in field and field.lower() != "params:"}
    caps, count = {}, 0
    for line, fields in statements:
        letter = fields[0][0].lower()
        if letter == ".":
            continue
        positional = [field for field in fields if "=" not in field]
        if letter == "x":
            nodes.update(net(field) for field in positional[1:-1])
            continue
        if letter != "c":
            nodes.update(net(field) for field in positional[1:1 + NODE_COUNTS.get(letter, 0)])
            continue

        # magic marks the capacitance of a floating node with a trailing **FLOATING
        for index, field in enumerate(fields):
            if index and field.startswith("*"):
                fields = fields[:index]
                break
        positional = [field for field in fields if "=" not in field]
        params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        where = f"{path}:{line}: {fields[0]}"
        if "c" in params:
            if len(positional) != 3:
                raise NetlistError(f"{where}: {len(positional)} fields before c=, 3 expected")
            text = params["c"]
        else:
            if len(positional) != 4:
                raise NetlistError(f"{where}: {len(positional)} fields, 4 expected")
            text = positional[3]
        try:
            value = quantity(text) * quantity(params.get("m", "1"))
        except ValueError as error:
            raise NetlistError(f"{where}: {error}") from None

        first, second = net(positional[1]), net(positional[2])
        nodes.update((first, second))
        count += 1
        if first != second:
            key = frozenset((first, second))
            caps[key] = caps.get(key, 0.0) + value
    if count == 0:
        raise NetlistError(f"{path}: .subckt {cell} holds no capacitor")
    return caps, nodes


def read_capacitors(path, cell="lvfia1"):
    """Capacitance in F of every pair of nets in one subcircuit, keyed by frozenset of the two names."""
    return read_subcircuit(path, cell)[0]


def coupling(caps, node, other):
    """Total capacitance in F between two nets."""
    return caps.get(frozenset((net(node), net(other))), 0.0)


def switched_nets(nodes):
    extra = sorted(name for name in nodes if name.startswith(NEIGHBOURS) and name not in SWITCHED)
    return SWITCHED + extra


def figures(caps, nodes=None):
    """Couplings, signed partner differences and their largest magnitude, in fF."""
    if not caps:
        raise NetlistError("no capacitor found")
    if nodes is None:
        nodes = set().union(*caps)
    missing = [node for node in NODES if node not in nodes]
    if missing:
        raise NetlistError(f"{', '.join(missing)} not in the netlist")

    lines = switched_nets(nodes)
    result = {}
    for node in NODES:
        for line in lines:
            result[f"coupling_{node}_{line}_ff"] = 1e15 * coupling(caps, node, line)
    largest = 0.0
    for pair, (positive, negative) in PAIRS.items():
        for line in lines:
            difference = result[f"coupling_{positive}_{line}_ff"] - result[f"coupling_{negative}_{line}_ff"]
            result[f"coupling_diff_{pair}_{line}_ff"] = difference
            largest = max(largest, abs(difference))
    result["coupling_max_diff_ff"] = largest
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="lvfia1")
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("no netlist given and SIGNOFF_NETLIST not set")

    try:
        result = figures(*read_subcircuit(args.netlist, args.cell))
    except (NetlistError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
