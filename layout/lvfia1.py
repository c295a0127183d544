"""Layout of lvfia1, written as build/gds/lvfia1.gds."""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

GRID = 0.005

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

# routing rules, with margin on the kit's minimum where it is cheap
CUT = 0.19
PAD = 0.29
WIRE = 0.2
TRACK = 0.29
TRACK_PITCH = 0.8
SPINE = 0.3
GAP = 1.0
BIAS_X = 57.0


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, level, x, y):
    """Cut between metal level and level + 1, with square landing pads."""
    if level == 5:
        square(cell, VIA[5], x, y, 0.42)
        square(cell, METAL[5], x, y, 0.62)
        square(cell, METAL[6], x, y, 1.64)
        return
    square(cell, VIA[level], x, y, CUT)
    square(cell, METAL[level], x, y, PAD)
    square(cell, METAL[level + 1], x, y, PAD)


# kit devices

KLAYOUT_PATHS = ("libs.tech/klayout/python", "libs.tech/klayout/python/pycell4klayout-api/source/python")


def kit_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    for path in KLAYOUT_PATHS:
        sys.path.insert(0, str(root / path))
    import klayout.db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return klayout.db


class Kit:
    """Kit PCells, made one at a time in KLayout and read back into gdstk."""

    def __init__(self, library, work):
        self.db = kit_library()
        self.library = library
        self.work = Path(work)
        self.cells = {}

    def cell(self, kind, **params):
        key = (kind,) + tuple(sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        layout = self.db.Layout()
        layout.dbu = 0.001
        layout.create_cell(kind, "SG13_dev", {k: f"{v:g}u" if isinstance(v, float) else str(v)
                                                     for k, v in params.items()})
        path = self.work / f"pcell_{len(self.cells)}.gds"
        options = self.db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(path), options)
        read = gdstk.read_gds(str(path))
        top = read.top_level()[0]
        for item in top.polygons + top.labels + top.references:
            item.properties = []
        name = kind + "_" + "_".join(f"{k}{v:g}" if isinstance(v, float) else f"{k}{v}"
                                      for k, v in sorted(params.items()))
        top.name = name.replace(".", "p")
        for child in top.dependencies(True):
            self.library.add(child)
        self.library.add(top)
        self.cells[key] = top
        return top


def shapes(cell, layer):
    """Distinct bounding boxes of a cell's polygons on one layer, left to right."""
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


class Device:
    """A kit transistor with its gate strap on top, source strap below and drain pads."""

    def __init__(self, kit, kind, w, l, ng, dummy=False):
        self.kind = kind
        finger = w / ng
        pcell = kit.cell("nmos" if kind == "n" else "pmos", w=w, l=l, ng=ng)
        name = f"{pcell.name}_{'dummy' if dummy else 'wired'}"
        self.cell = gdstk.Cell(name)
        self.cell.add(gdstk.Reference(pcell))
        self.height = finger
        active = [s for s in shapes(pcell, ACTIV) if snap(s[3] - s[1]) == snap(finger)]
        self.width = max(s[2] for s in active)
        strips = [s for s in shapes(pcell, METAL[1])]
        self.strips = [(s[0], s[2]) for s in strips]
        self.fingers = [(s[0], s[2]) for s in shapes(pcell, POLY)]
        h = self.height
        cell = self.cell

        # gate strap, raised on short devices to clear the drain pad
        lift = 0.1 if h < 0.4 else 0.0
        centres = [(a + b) / 2 for a, b in self.fingers]
        x0 = min(self.fingers[0][0], centres[0] - 0.16)
        x1 = max(self.fingers[-1][1], centres[-1] + 0.16)
        box(cell, POLY, x0, h + 0.14, x1, h + 0.50 + lift)
        for x in centres:
            square(cell, CONT, x, h + 0.32 + lift, 0.16)
        sources = self.strips[0::2]
        drains = self.strips[1::2]
        if dummy:
            left, right = self.strips[0][0], self.strips[-1][1]
        else:
            left, right = centres[0] - 0.16, centres[-1] + 0.16
        box(cell, METAL[1], left, h + 0.19 + lift, right, h + 0.48 + lift)

        # source strap on the even strips
        for a, b in sources:
            box(cell, METAL[1], a, -0.19, b, 0)
        if dummy:
            box(cell, METAL[1], left, -0.48, right, -0.19)
        else:
            box(cell, METAL[1], sources[0][0], -0.48, sources[-1][1], -0.19)

        if dummy:
            for a, b in self.strips:
                box(cell, METAL[1], a, h, b, h + 0.19 + lift)
            for a, b in drains:
                box(cell, METAL[1], a, -0.19, b, 0)
            xs = (sources[0][0] + sources[0][1]) / 2
            via(cell, 1, xs, -0.335)
            self.points = {"s": (xs, -0.335)}
            return

        xg = centres[0]
        via(cell, 1, xg, h + 0.335 + lift)
        xs = (sources[0][0] + sources[0][1]) / 2
        via(cell, 1, xs, -0.335)
        for a, b in drains:
            xd = (a + b) / 2
            # a short last strip gets a longer pad for the metal1 area rule
            reach = 0.25 if h < 0.4 and (a, b) == self.strips[-1] else 0.105
            box(cell, METAL[1], xd - 0.105, h / 2 - 0.145, xd + reach, h / 2 + 0.145)
            square(cell, VIA[1], xd, h / 2, CUT)
        first = (drains[0][0] + drains[0][1]) / 2
        last = (drains[-1][0] + drains[-1][1]) / 2
        box(cell, METAL[2], first - PAD / 2, h / 2 - PAD / 2, last + PAD / 2, h / 2 + PAD / 2)
        self.points = {"g": (xg, h + 0.335 + lift), "s": (xs, -0.335), "d": (first, h / 2)}


class Placed:
    def __init__(self, device, nets, x, y, mirror, flip):
        self.device = device
        self.nets = nets
        self.x = x
        self.y = y
        self.mirror = mirror
        self.flip = flip

    def point(self, terminal):
        px, py = self.device.points[terminal]
        if self.mirror:
            px = self.device.width - px
        if self.flip:
            py = -py
        return self.x + px, self.y + py

    def reference(self):
        w = self.device.width
        if self.mirror and self.flip:
            return gdstk.Reference(self.device.cell, (self.x + w, self.y), rotation=math.pi)
        if self.mirror:
            return gdstk.Reference(self.device.cell, (self.x + w, self.y), rotation=math.pi, x_reflection=True)
        if self.flip:
            return gdstk.Reference(self.device.cell, (self.x, self.y), x_reflection=True)
        return gdstk.Reference(self.device.cell, (self.x, self.y))


# rows, outer devices first; the n side is the mirror of the p side
# (name, kind, w, l, ng, drain, gate, source)

NMOS_SIDE = [
    ("orp1", "n", 2.0, 0.5, 1, "yp", "rst", "vcm"),
    ("spp", "n", 2.0, 0.13, 1, "pgate_p", "rst", "refn"),
    ("app1", "n", 2.0, 0.25, 1, "pgate_p", "az", "pdrain_p"),
    ("anp", "n", 2.0, 0.13, 1, "ngate_p", "az", "ndrain_p"),
    ("m4p", "n", 10.0, 0.25, 2, "yp", "ncasc", "ndrain_p"),
]
PMOS_SIDE = [
    ("orp2", "p", 4.0, 0.5, 1, "yp", "rst_b", "vcm"),
    ("snp", "p", 4.0, 0.13, 1, "ngate_p", "rst_b", "refp"),
    ("app2", "p", 4.0, 0.25, 1, "pgate_p", "az_b", "pdrain_p"),
    ("m3p", "p", 10.0, 0.13, 2, "yp", "pcasc", "pdrain_p"),
]
NMOS_LEFT = [
    ("bpr", "n", 0.5, 0.13, 1, "pbias", "rst", "vss"),
    ("cpon1", "n", 0.5, 0.25, 1, "pcasc", "amp", "pbias"),
]
NMOS_RIGHT = [
    ("cnon1", "n", 0.5, 0.25, 1, "ncasc", "amp", "nbias"),
    ("cnoff", "n", 0.5, 0.13, 1, "ncasc", "amp_b", "vss"),
    ("m6", "n", 0.3, 0.25, 1, "nbias", "nbias", "nsource"),
    ("m6s", "n", 0.5, 0.13, 1, "nsource", "az", "vss"),
    ("mrn", "n", 4.0, 0.13, 1, "rbot", "res", "vss"),
]
PMOS_LEFT = [
    ("mrp", "p", 8.0, 0.13, 2, "rtop", "res_b", "vdd"),
    ("m5s", "p", 1.0, 0.13, 1, "psource", "az_b", "vdd"),
    ("m5", "p", 0.3, 0.13, 1, "pbias", "pbias", "psource"),
    ("cpoff", "p", 1.0, 0.13, 1, "pcasc", "amp", "vdd"),
    ("cpon2", "p", 1.0, 0.25, 1, "pcasc", "amp_b", "pbias"),
]
PMOS_RIGHT = [
    ("cnon2", "p", 1.0, 0.25, 1, "ncasc", "amp_b", "nbias"),
    ("bnr", "p", 1.0, 0.13, 1, "nbias", "rst_b", "vdd"),
]

# input pairs, one unit of each device per half row, ABBA with a dummy at each end
NMOS_UNIT = ("n", 4.0, 2.0, 1)
PMOS_UNIT = ("p", 10.0, 0.5, 2)
NMOS_DUMMY = ("n", 4.0, 2.0, 1)
PMOS_DUMMY = ("p", 5.0, 0.5, 1)

# channel tracks, nearest the devices first; "a|b" shares a track left and right. A track of one
# side lies between static tracks or its own partner, and every shared track spans both sides alike.
CHANNEL_BELOW = ["vss", "rbot", "vss", "ndrain_p", "ndrain_n", "vss", "yp|yn", "pgate_p|pgate_n", "ngate_p|ngate_n",
                 "pdrain_p|pdrain_n", "refn", "vcm", "pbias|nbias", "pcasc|ncasc", "nsource"]
# the floating gates run between static shields, so no switched line lies beside them
CHANNEL_MIDDLE = ["vss", "ngate_p", "vss", "ngate_n", "vss", "ncasc", "rst", "az", "res", "nbias", "amp", "amp_b",
                  "pbias", "res_b", "az_b", "rst_b", "pcasc", "vdd", "pgate_n", "vdd", "pgate_p", "vdd"]
CHANNEL_ABOVE = ["vdd", "rtop", "vdd", "pdrain_p", "pdrain_n", "vdd", "yp|yn", "pgate_p|pgate_n", "ngate_p|ngate_n",
                 "refp", "vcm", "pcasc|ncasc", "pbias|nbias", "psource"]
# nets of the bias devices alone, which stay outside the risers of either side
LOCAL_OUTER = ("pbias", "nbias", "pcasc", "ncasc", "psource", "nsource")
LOCAL_MIDDLE = ("pbias", "nbias", "res", "res_b")


def sided(net):
    return net.endswith(("_p", "_n")) or net in ("yp", "yn", "xp", "xn")


def side_n(net):
    swap = {"yp": "yn", "xp": "xn"}
    if net in swap:
        return swap[net]
    if net.endswith("_p"):
        return net[:-2] + "_n"
    return net


class Channel:
    def __init__(self, rows, y0, step, local=()):
        self.local = local
        self.tracks = []
        for index, row in enumerate(rows):
            y = y0 + step * index
            for net in row.split("|"):
                self.tracks.append({"net": net, "y": y, "x": [], "row": index})

    def track(self, net):
        found = [t for t in self.tracks if t["net"] == net]
        if not found:
            raise KeyError(f"no track for {net}")
        return found[0]

    def all(self, net):
        return [t for t in self.tracks if t["net"] == net]

    def draw(self, cell):
        for track in self.tracks:
            if not track["x"]:
                continue
            x0 = min(track["x"]) - PAD / 2
            x1 = max(max(track["x"]) + PAD / 2, x0 + 0.6)
            if not sided(track["net"]) and track["net"] not in self.local:
                x1 = max(abs(x0), abs(x1))
                x0 = -x1
            track["span"] = (x0, x1)
            box(cell, METAL[3], x0, track["y"] - TRACK / 2, x1, track["y"] + TRACK / 2)
        by_row = {}
        for track in self.tracks:
            if "span" in track:
                by_row.setdefault(track["row"], []).append(track["span"])
        for spans in by_row.values():
            spans.sort()
            for (a0, a1), (b0, b1) in zip(spans, spans[1:]):
                if b0 - a1 < 0.3:
                    raise ValueError("tracks that share a row overlap")


class Core:
    def __init__(self, kit, library):
        self.kit = kit
        self.library = library
        self.cell = gdstk.Cell("lvfia1")
        self.devices = {}
        self.placed = []

    def device(self, kind, w, l, ng, dummy=False):
        key = (kind, w, l, ng, dummy)
        if key not in self.devices:
            device = Device(self.kit, kind, w, l, ng, dummy)
            self.library.add(device.cell)
            self.devices[key] = device
        return self.devices[key]

    def row(self, y, flip, units, dummy, side, left, right):
        """One row of devices about x = 0, the input units in the middle."""
        placed = []
        unit = self.device(*units)
        spare = self.device(*dummy, dummy=True)
        supply = "vss" if units[0] == "n" else "vdd"
        prefix = "n" if units[0] == "n" else "p"
        body = "rbot" if units[0] == "n" else "rtop"
        nets_p = {"d": prefix + "drain_p", "g": prefix + "gate_p", "s": body}
        nets_n = {"d": prefix + "drain_n", "g": prefix + "gate_n", "s": body}

        # abba, each half mirrored
        edge = GAP / 2
        for device, nets in ((unit, nets_n), (unit, nets_p), (spare, {"s": supply})):
            x = -edge - device.width
            placed.append(Placed(device, nets, x, y, False, flip))
            placed.append(Placed(device, nets, edge, y, True, flip))
            edge += device.width + GAP

        # switches of each side, then the shared devices
        for name, kind, w, l, ng, d, g, s in reversed(side):
            device = self.device(kind, w, l, ng)
            x = -edge - device.width
            placed.append(Placed(device, {"d": d, "g": g, "s": s}, x, y, False, flip))
            nets = {"d": side_n(d), "g": side_n(g), "s": side_n(s)}
            placed.append(Placed(device, nets, edge, y, True, flip))
            edge += device.width + GAP

        # shared bias devices beyond the risers, so their drops cross no track of one side
        edge = max(edge, BIAS_X)
        for name, kind, w, l, ng, d, g, s in reversed(left):
            device = self.device(kind, w, l, ng)
            placed.append(Placed(device, {"d": d, "g": g, "s": s}, -edge - device.width, y, False, flip))
            edge += device.width + GAP
        outer_left = edge
        edge = BIAS_X
        for name, kind, w, l, ng, d, g, s in right:
            device = self.device(kind, w, l, ng)
            placed.append(Placed(device, {"d": d, "g": g, "s": s}, edge, y, True, flip))
            edge += device.width + GAP
        self.placed += placed
        return placed, -outer_left + GAP, edge - GAP

    def connect(self, placed, channels):
        """Every terminal to its track, by a metal2 drop and a via2."""
        for item in placed:
            for terminal, net in item.nets.items():
                x, y = item.point(terminal)
                channel = channels[terminal]
                track = channel.track(net)
                box(self.cell, METAL[2], x - WIRE / 2, y, x + WIRE / 2, track["y"])
                via(self.cell, 2, x, track["y"])
                track["x"].append(x)

    def spine(self, net, x, channels, top=None, bottom=None):
        """A metal4 riser at x joining every track of net, from bottom to top."""
        ys = []
        for channel in channels:
            for track in channel.all(net):
                via(self.cell, 3, x, track["y"])
                track["x"].append(x)
                ys.append(track["y"])
        if top is not None:
            ys.append(top)
        if bottom is not None:
            ys.append(bottom)
        box(self.cell, METAL[4], x - SPINE / 2, min(ys) - PAD / 2, x + SPINE / 2, max(ys) + PAD / 2)

    def tap(self, y, x0, x1, kind, placed, track_y):
        """Substrate or well tie along a row, joined to its rail through the gaps between devices."""
        cell = self.cell
        box(cell, ACTIV, x0, y - 0.25, x1, y + 0.25)
        if kind == "p":
            box(cell, PSD, x0 - 0.1, y - 0.35, x1 + 0.1, y + 0.35)
        count = int((x1 - x0 - 0.3) / 0.5)
        for index in range(count + 1):
            square(cell, CONT, x0 + 0.15 + 0.08 + index * 0.5, y, 0.16)
        box(cell, METAL[1], x0 + 0.1, y - 0.13, x1 - 0.1, y + 0.13)
        spans = sorted((p.x, p.x + p.device.width) for p in placed)
        gaps = [(a1 + b0) / 2 for (a0, a1), (b0, b1) in zip(spans, spans[1:]) if b0 - a1 >= GAP - 1e-6]
        for x in gaps:
            square(cell, VIA[1], x, y, CUT)
            square(cell, METAL[1], x, y, PAD)
            square(cell, METAL[2], x, y, PAD)
            box(cell, METAL[2], x - WIRE / 2, y, x + WIRE / 2, track_y)
            via(cell, 2, x, track_y)
        return gaps


def mim(core, w, x, y):
    """A kit MIM capacitor with its MIM square's lower left corner at (x, y)."""
    pcell = core.kit.cell("cmim", w=w, l=w)
    core.cell.add(gdstk.Reference(pcell, (snap(x), snap(y))))
    inset = min(s[0] for s in shapes(pcell, METAL[6]))
    return {"x": x, "y": y, "w": w, "top": inset}


def label(cell, level, text, x, y):
    square(cell, PIN[level], x, y, PAD if level < 6 else 1.64)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[level][0], texttype=TEXT[level][1]))


# metal4 risers, p side at negative x; the n side mirrors the first six
SPINES_LEFT = [("pgate_p", 40), ("ngate_p", 41), ("pdrain_p", 42), ("yp", 43), ("rtop", 45), ("rbot", 47),
               ("vcm", 49), ("pcasc", 50), ("amp_b", 51), ("vss", 52), ("vdd", 53), ("pbias", 54)]
SPINES_RIGHT = [("pgate_n", 40), ("ngate_n", 41), ("pdrain_n", 42), ("yn", 43), ("rtop", 45), ("rbot", 47),
                ("ncasc", 50), ("amp", 51), ("vss", 52), ("vdd", 53), ("nbias", 54)]

AZ_CAP = 36.4
AZ_GAP = 3.0
RESERVOIR_CAP = 73.0
RESERVOIR_PITCH = 76.0
BIAS_CAP = 12.9
KICK_CAP = 7.0


def build(kit, library):
    core = Core(kit, library)
    cell = core.cell

    # rows and channels
    below = Channel(CHANNEL_BELOW, -2.0, -TRACK_PITCH, LOCAL_OUTER)
    nrow, nleft, nright = core.row(0.0, False, NMOS_UNIT, NMOS_DUMMY, NMOS_SIDE, NMOS_LEFT, NMOS_RIGHT)
    height = max(p.device.height for p in nrow)
    middle_y = height + 1.2
    middle = Channel(CHANNEL_MIDDLE, middle_y, TRACK_PITCH, LOCAL_MIDDLE)
    specs = PMOS_SIDE + PMOS_LEFT + PMOS_RIGHT
    tallest = max([w / ng for _, _, w, _, ng, *_ in specs] + [PMOS_UNIT[1] / PMOS_UNIT[3]])
    prow_y = snap(middle_y + TRACK_PITCH * (len(CHANNEL_MIDDLE) - 1) + 1.7 + tallest)
    prow, pleft, pright = core.row(prow_y, True, PMOS_UNIT, PMOS_DUMMY, PMOS_SIDE, PMOS_LEFT, PMOS_RIGHT)
    above = Channel(CHANNEL_ABOVE, prow_y + 2.2, TRACK_PITCH, LOCAL_OUTER)
    for item in core.placed:
        cell.add(item.reference())

    core.connect(nrow, {"g": middle, "s": below, "d": below})
    core.connect(prow, {"g": middle, "s": above, "d": above})

    # ties and well
    core.tap(-1.25, nleft - 0.5, nright + 0.5, "p", nrow, below.track("vss")["y"])
    core.tap(prow_y + 1.25, pleft - 0.5, pright + 0.5, "n", prow, above.track("vdd")["y"])
    lowest = prow_y - max(p.device.height for p in prow)
    box(cell, NWELL, pleft - 1.2, lowest - 0.6, pright + 1.2, prow_y + 2.0)

    # auto-zero capacitors, cpp and cpn on top, cnp and cnn below
    az_y = above.tracks[-1]["y"] + 3.0
    left_x = -AZ_GAP / 2 - AZ_CAP
    caps = {
        "cnp": mim(core, AZ_CAP, left_x, az_y),
        "cpp": mim(core, AZ_CAP, left_x, az_y + AZ_CAP + AZ_GAP),
        "cnn": mim(core, AZ_CAP, AZ_GAP / 2, az_y),
        "cpn": mim(core, AZ_CAP, AZ_GAP / 2, az_y + AZ_CAP + AZ_GAP),
    }
    tops = {}
    for sign, side, gate_p, gate_n, x_net in ((-1, "p", "cpp", "cnp", "xp"), (1, "n", "cpn", "cnn", "xn")):
        for cap, riser in ((gate_p, 40), (gate_n, 41)):
            c = caps[cap]
            y = c["y"] + AZ_CAP / 2
            edge = c["x"] - 0.5 if sign < 0 else c["x"] + AZ_CAP + 0.5
            box(cell, METAL[5], edge, y - 0.5, sign * (riser + SPINE / 2 + 0.05), y + 0.5)
            via(cell, 4, sign * riser, y)
            tops[(side, riser)] = y
        # x node joins the two top plates of its column
        column = caps[gate_n]["x"]
        bridge_y0 = az_y + AZ_CAP - 1.5
        box(cell, METAL[6], column + 8, bridge_y0, column + AZ_CAP - 8, bridge_y0 + AZ_GAP + 3.0)
        label(cell, 6, x_net, column + AZ_CAP / 2, bridge_y0 + 1.5 + AZ_GAP / 2)

    # reservoir, one row of five on top
    res_y = az_y + 2 * AZ_CAP + AZ_GAP + 6.0
    reservoir = [mim(core, RESERVOIR_CAP, k * RESERVOIR_PITCH - RESERVOIR_CAP / 2, res_y) for k in range(-2, 3)]
    for a, b in zip(reservoir, reservoir[1:]):
        box(cell, METAL[5], a["x"] + RESERVOIR_CAP - 1.0, res_y + 30, b["x"] + 1.0, res_y + 43)
        box(cell, METAL[6], a["x"] + RESERVOIR_CAP - 2.0, res_y + 10, b["x"] + 2.0, res_y + 20)
    rtop_y = res_y - 3.0
    box(cell, METAL[6], -1.0, res_y - 3.0, 1.0, res_y + 2.0)
    box(cell, METAL[5], -0.5, res_y - 3.4, 0.5, res_y - 1.8)
    square(cell, VIA[5], 0, res_y - 2.2, 0.42)
    via(cell, 4, 0, rtop_y)
    box(cell, METAL[4], -45 - SPINE / 2, rtop_y - SPINE / 2, 45 + SPINE / 2, rtop_y + SPINE / 2)
    for sign in (-1, 1):
        via(cell, 4, sign * 47, res_y - 0.3)

    # cascode bias and kick capacitors, p bias on the left, n bias mirrored on the right
    ends = {}
    for sign in (-1, 1):
        def at(x):
            return sign * x
        mim(core, BIAS_CAP, at(72) if sign < 0 else at(72) - BIAS_CAP, az_y)
        mim(core, KICK_CAP, at(68) if sign < 0 else at(68) - KICK_CAP, az_y + 16)
        box(cell, METAL[6], at(66), az_y + 10, at(63), az_y + 18)
        box(cell, METAL[6], at(60.5), az_y + 2.0, at(54.3), az_y + 4.0)
        box(cell, METAL[5], at(55.4), az_y + 2.5, at(53.7), az_y + 3.5)
        square(cell, VIA[5], at(55.0), az_y + 3.0, 0.42)
        via(cell, 4, at(54), az_y + 3.0)
        box(cell, METAL[5], at(58.8), az_y + 8, at(51.7), az_y + 9)
        via(cell, 4, at(52), az_y + 8.5)
        box(cell, METAL[5], at(60.7), az_y + 19, at(50.7), az_y + 20)
        via(cell, 4, at(51), az_y + 19.5)
        ends[(sign, 54)] = az_y + 3.0
        ends[(sign, 52)] = az_y + 8.5
        ends[(sign, 51)] = az_y + 19.5

    # risers
    channels = (below, middle, above)
    for sign, spines in ((-1, SPINES_LEFT), (1, SPINES_RIGHT)):
        for net, x in spines:
            top = None
            if x in (40, 41):
                top = tops[("p" if sign < 0 else "n", x)]
            elif x == 45:
                top = rtop_y
            elif x == 47:
                top = res_y - 0.3
            elif (sign, x) in ends:
                top = ends[(sign, x)]
            core.spine(net, sign * x, channels, top=top)

    # floating gate tracks of the middle channel span both sides alike
    for net in ("pgate_p", "pgate_n"):
        middle.track(net)["x"] += [-40.0, 40.0]
    for net in ("ngate_p", "ngate_n"):
        middle.track(net)["x"] += [-41.0, 41.0]
    for channel in channels:
        channel.draw(cell)

    # ports
    for channel, nets in ((below, ("vss", "refn", "vcm", "yp", "yn")), (above, ("vdd", "refp")),
                          (middle, ("rst", "rst_b", "az", "az_b", "amp", "amp_b", "res", "res_b"))):
        for net in nets:
            track = channel.track(net)
            x0, x1 = track["span"]
            label(cell, 3, net, (x0 + x1) / 2, track["y"])
    return core


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/lvfia1.gds")
    args = parser.parse_args()
    library = gdstk.Library("lvfia1", unit=1e-6, precision=1e-9)
    with tempfile.TemporaryDirectory() as work:
        kit = Kit(library, work)
        core = build(kit, library)
    library.add(core.cell)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
