"""Copies the figures of a signoff run into doc/results, for the datasheet and its plots."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from texel_gauge import model  # noqa: E402

CONFIGS = ("modulator", "lvfia", "crossed")
SIGNOFF = ROOT / "signoff"
EXTRACTED = "extracted by Magic"

# benches whose figures come from no transistor netlist of the analog core
OWN_SOURCES = {
    "model": "model, parameters from benches of the netlist below",
    "logic": "gate netlist in Icarus",
    "flow": "routed phase generator",
    "coupling": "extracted layout",
}
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_fs_(?P<fs>[0-9.e+]+)$")


def rows(tables):
    """Every row value that signoff wrote, one line each, from CONFIG=values.csv pairs."""
    out = []
    for config, table in tables:
        if not table.exists():
            raise SystemExit(f"{table} is missing")
        with table.open() as handle:
            for row in csv.DictReader(handle):
                out.append({"config": config, **row})
    if not out:
        raise SystemExit("no row values found")
    return out


def model_runs(folder):
    """Parameters and figures printed by each model bench run in a folder of runs."""
    runs = {}
    for run in sorted(folder.glob("*_fs_*")):
        match = RUN_FOLDER.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        if not log.exists():
            raise SystemExit(f"{log} is missing")
        figures = {}
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and not name.startswith("#"):
                figures[name.strip()] = float(value)
        missing = [name for name in model.CIRCUIT if name != "seed" and f"parameter_{name}" not in figures]
        missing += [name for name in ("sndr_db", "sndr_seed") if name not in figures]
        if missing:
            raise SystemExit(f"{log} lacks {', '.join(missing)}")
        runs[(match["corner"], float(match["fs"]))] = figures
    if not runs:
        raise SystemExit(f"no model runs under {folder}")
    return runs


def netlist_source(folders):
    """extracted layout or schematic, as the lvfia1 of every run folder of a bench was simulated."""
    kinds = set()
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.exists():
            raise SystemExit(f"{cells} is missing")
        text = cells.read_text()
        if ".subckt lvfia1 " not in text:
            kinds.add("schematic")
        else:
            kinds.add("extracted layout" if EXTRACTED in text.split(".subckt lvfia1 ")[0] else "schematic")
    if len(kinds) != 1:
        raise SystemExit(f"runs of {folders[0].parent} simulated {' and '.join(sorted(kinds)) or 'nothing'}")
    return kinds.pop()


def config_specs(path):
    """The rows of a configuration and of the limits file it includes."""
    config = tomllib.loads(Path(path).read_text())
    specs = list(config.get("spec", []))
    if "include" in config:
        specs += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    return specs


def sources(config, spec_folder):
    """The source of every row of a configuration, by its about text, from what its bench simulated.

    signoff's status words name the schematic for every bench of kind models, so the source is
    read from the netlist that each bench's runs hold.
    """
    specs = config_specs(SIGNOFF / f"{config}.toml")
    out = {}
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        about = spec.get("about", spec["name"])
        folders = sorted(path for path in (spec_folder / bench).glob("*") if path.is_dir())
        if bench in OWN_SOURCES:
            source = OWN_SOURCES[bench]
            if bench == "model":
                source = f"model, parameters from the {netlist_source(folders)}"
        elif not folders:
            raise SystemExit(f"no runs of bench {bench} under {spec_folder}")
        else:
            source = netlist_source(folders)
            if spec["figure"].split(".")[1].startswith("model_"):
                source = f"{source} against the model"
        out[about] = source
    return out


def rst_table(markdown, stamp, row_sources=None):
    """signoff's table.md of one configuration as an RST list-table, with a source column."""
    lines = [line.strip() for line in markdown.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{markdown} holds no table")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if not set(line) <= set("|-: ")]
    if row_sources is not None:
        missing = [row[0] for row in cells[1:] if row[0] not in row_sources]
        if missing:
            raise SystemExit(f"{markdown}: no source for {', '.join(missing)}")
        cells = [cells[0] + ["Source"]] + [row + [row_sources[row[0]]] for row in cells[1:]]
    out = [f".. {stamp[2:]}", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in cells:
        out.append("   * - " + (row[0] or " "))
        out.extend("     - " + (cell or " ") for cell in row[1:])
    return "\n".join(out) + "\n"


def pair(text):
    config, equals, path = text.partition("=")
    if not equals:
        raise argparse.ArgumentTypeError(f"{text} is not CONFIG=values.csv")
    return config, Path(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--run", type=Path, help="build/signoff of a whole run, for every configuration")
    parser.add_argument("--values", type=pair, action="append", default=[], help="CONFIG=values.csv of one run")
    parser.add_argument("--model", type=Path, help="folder of the model bench's runs")
    parser.add_argument("--table", type=pair, action="append", default=[], help="CONFIG=table.md of one run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "results")
    args = parser.parse_args()
    tables = list(args.values)
    model_folder = args.model
    if args.run:
        tables += [(config, args.run / config / "spec" / "values.csv") for config in CONFIGS]
        args.table += [(config, args.run / config / "spec" / "table.md") for config in CONFIGS]
        model_folder = model_folder or args.run / "modulator" / "spec" / "model"
    if not tables or model_folder is None:
        raise SystemExit("give --run, or --values and --model")
    args.output.mkdir(parents=True, exist_ok=True)
    stamp = f"# generated by scripts/record_results.py from the {args.label}"

    table = rows(tables)
    with (args.output / "rows.csv").open("w", newline="") as handle:
        handle.write(stamp + "\n")
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)

    for config, markdown in args.table:
        row_sources = sources(config, markdown.parent)
        (args.output / f"table_{config}.rst").write_text(rst_table(markdown, stamp, row_sources))

    runs = model_runs(model_folder)
    with (args.output / "model.csv").open("w", newline="") as handle:
        handle.write(stamp + "\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "fs", "name", "value"])
        for (corner, fs), figures in runs.items():
            for name, value in figures.items():
                writer.writerow([corner, f"{fs:g}", name, f"{value:.8g}"])

    # parameter file of the corner and rate with the lowest model SNDR, for the sweep
    worst = min(runs, key=lambda key: runs[key]["sndr_db"])
    params = {name: runs[worst][f"parameter_{name}"] for name in model.CIRCUIT if name != "seed"}
    # the seed of the lowest of the model bench's records, so the spectrum shows the row's figure
    params["seed"] = int(runs[worst]["sndr_seed"])
    path = args.output / "worst.params"
    model.write_params(params, path)
    path.write_text(f"{stamp}, {worst[0]} at {worst[1]:g} Hz\n" + path.read_text())
    print(f"worst model corner: {worst[0]} at {worst[1]:g} Hz, {runs[worst]['sndr_db']:.2f} dB")


if __name__ == "__main__":
    main()
