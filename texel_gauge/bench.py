"""Runs a bench deck under signoff's header and netlist, or at a corner of its own."""

import argparse
import os
import re
from pathlib import Path

from texel_gauge import spice

ROOT = Path(__file__).resolve().parent.parent

# blocks that hold other blocks, which the decks include themselves
PARENTS = ("integrator1", "integrator2", "modulator_core", "modulator")


def compose(deck, header, netlist, folder, params=None, defines=None):
    """The deck's body behind its title, the header and the netlist, with chosen .param values.

    params replace .param lines of the deck; defines add .param lines behind the header, for
    values that the header of a run leaves out (such as the input of a bench that signoff
    sweeps only in fs).

    ngspice lowercases the strings of a model line, so $ROOT becomes the project's path
    relative to the run folder, which inside the project is only "..", and never an
    absolute path that may hold capitals.
    """
    relative = os.path.relpath(ROOT, Path(folder).resolve())
    if relative != relative.lower():
        raise ValueError(f"run folder {folder}: the way to the project, {relative}, holds capitals")
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=")
        hits = [k for k, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise ValueError(f"{deck}: .param {name} is set {len(hits)} times, once expected")
        body[hits[0]] = f".param {name}={value}"
    added = [f".param {name}={value}" for name, value in (defines or {}).items()]
    text = "\n".join([title, f".include {header}", *added, f".include {netlist}", *body]) + "\n"
    return text.replace("$ROOT", relative)


def setting(description, extra=()):
    """Folder, header, netlist and corner figures from signoff, or from --corner."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--fs", type=float, default=2e6)
    parser.add_argument("--dcin", type=float, default=0.3)
    for name, kind, default in extra:
        parser.add_argument(f"--{name}", type=kind, default=default)
    args = parser.parse_args()

    if args.corner:
        folder = ROOT / "build" / "run" / f"{args.corner}_fs{args.fs:g}_dcin{args.dcin:+g}"
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = folder / "header.spice", folder / "cells.spice"
        header.write_text(
            spice.header(args.corner)
            + f".param fs={args.fs:g}\n.param dcin={args.dcin:g}\n.option reltol=1e-4 method=gear rshunt=1e12\n"
        )
        leaves = [path for path in sorted((ROOT / "circuits").glob("*.sp")) if path.stem not in PARENTS]
        netlist.write_text("".join(path.read_text() for path in leaves))
        vdd = spice.CORNERS[args.corner]["vdd"]
        return args, dict(folder=folder, header=header, netlist=netlist, fs=args.fs, dcin=args.dcin, vdd=vdd)

    env = os.environ
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if key not in env]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set; give --corner to run outside signoff")
    return args, dict(
        folder=Path(env["SIGNOFF_DIR"]),
        header=env["SIGNOFF_HEADER"],
        netlist=env["SIGNOFF_NETLIST"],
        fs=float(env.get("SIGNOFF_FS", "nan")),
        dcin=float(env.get("SIGNOFF_DCIN", "nan")),
        vdd=float(env["SIGNOFF_VDD"]),
    )
