"""Capacitances and ratios of the loop, read from the netlists at a run's corner."""

import re
from pathlib import Path

from texel_gauge.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# sidewall capacitance of cmim_core in the kit's capacitors_mod.lib, the same at every corner
CMIM_SIDEWALL_F_PER_UM = 40e-18

INTEGRATOR1 = ROOT / "circuits" / "integrator1.sp"
INTEGRATOR2 = ROOT / "circuits" / "integrator2.sp"

# plates of each capacitor, as the integrators and amplifiers name them on side p; cff is
# read from its top plate alone, because the model takes no ratio from it
PLATES = {
    "cs1": ("integrator1", "xp", "sp"),
    "ci1": ("integrator1", "cxp", "cyp"),
    "cff": ("integrator1", "cfp", None),
    "cs2": ("integrator2", "xp", "sp"),
    "ci2": ("integrator2", "cxp", "cyp"),
    "cd2": ("integrator2", "xp", "dacp"),
    "az1": ("lvfia1", "xp", "pgate_p"),
    "az2": ("lvfia2", "xp", "pgate_p"),
}


def _lines(text):
    """Netlist lines with continuations joined, comments and inline comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def _length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text.strip().lower())
    if not match:
        raise MeasurementError(f"cannot read the length {text}")
    value = float(match.group(1))
    return value if match.group(2) == "u" else value * 1e6


def cmim_instances(text, subckt):
    """(node, node, w, l) in um of every cap_cmim in one subcircuit of a netlist."""
    found, inside, seen = [], False, False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == subckt
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1].lower() != "cap_cmim":
            continue
        if len(positional) != 3:
            raise MeasurementError(f"{subckt}: cap_cmim {words[0]} has {len(positional) - 1} nodes")
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise MeasurementError(f"{subckt}: cap_cmim {words[0]} gives no w and l")
        found.append((positional[0].lower(), positional[1].lower(), _length_um(params["w"]), _length_um(params["l"])))
    if not seen:
        raise MeasurementError(f"the netlist holds no subcircuit {subckt}")
    return found


def area_density(header):
    """cap_carea in F/um2 of the corner that a run's header loads, or a header it includes."""
    lines = _lines(Path(header).read_text())
    found = [line.split() for line in lines if line.lower().startswith(".lib") and "cornercap" in line.lower()]
    if not found:
        included = [Path(line.split()[1].strip('"')) for line in lines if line.lower().startswith(".include")]
        headers = [path for path in included if path.name.startswith(("header", "params_header"))]
        if len(headers) == 1:
            return area_density(headers[0])
    if len(found) != 1:
        raise MeasurementError(f"{header} loads the capacitor corner {len(found)} times")
    _, library, section = found[0][:3]
    body = Path(library).read_text()
    match = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", body, flags=re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise MeasurementError(f"{library} has no section {section}")
    value = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE*+-]+)\s*$", match.group(1), flags=re.MULTILINE)
    if not value:
        raise MeasurementError(f"{section} of {library} sets no cap_carea")
    density = 1.0
    for factor in value.group(1).split("*"):
        density *= float(factor)
    return density


def capacitance(instances, plus, minus, density):
    """Sum of the cmim capacitors between two nets, in farads, or on plus alone if minus is None."""
    total = 0.0
    for first, second, width, length in instances:
        if {first, second} == {plus, minus} or (minus is None and plus in (first, second)):
            total += density * width * length + CMIM_SIDEWALL_F_PER_UM * 2 * (width + length)
    if total == 0.0:
        raise MeasurementError(f"no cmim capacitor between {plus} and {minus}")
    return total


def loop_capacitors(header, netlist, integrator1=INTEGRATOR1, integrator2=INTEGRATOR2):
    """Every capacitor of the loop at the run's corner, and the ratios a1, a2, b and cff / ci1.

    The integrators come from their own files, which every bench includes, and the amplifiers
    from the run's netlist, which holds the drawn lvfia1 where it is extracted.
    """
    density = area_density(header)
    texts = {
        "integrator1": Path(integrator1).read_text(),
        "integrator2": Path(integrator2).read_text(),
        "lvfia1": Path(netlist).read_text(),
        "lvfia2": Path(netlist).read_text(),
    }
    values = {}
    for name, (cell, plus, minus) in PLATES.items():
        values[name] = capacitance(cmim_instances(texts[cell], cell), plus, minus, density)
    values["a1"] = values["cs1"] / values["ci1"]
    values["a2"] = values["cs2"] / values["ci2"]
    values["b"] = values["cd2"] / values["cs2"]
    values["cff_ratio"] = values["cff"] / values["ci1"]
    return values
