"""Stored gate biases of both LVFIAs against the auto-zero count, from the startup bench."""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from texel_gauge import startup  # noqa: E402

COLOURS = {"pgate_p": "tab:red", "ngate_p": "tab:blue", "pgate_n": "tab:orange", "ngate_n": "tab:cyan"}
MARKERS = {"pgate_p": "o", "ngate_p": "s", "pgate_n": "x", "ngate_n": "+"}
STYLES = {2e6: "-", 250e3: "--"}

def rate_name(fs):
    return f"{fs / 1e6:g} MHz" if fs >= 1e6 else f"{fs / 1e3:g} kHz"


def run_bench(corner, fs, folder):
    """One bench run outside signoff, which leaves the stored biases in a file."""
    path = folder / f"{corner}_fs{fs:g}.csv"
    command = [sys.executable, "-m", "texel_gauge.startup", "--corner", corner, "--fs", f"{fs:g}", "--biases", str(path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"startup bench at {corner}, {rate_name(fs)} failed:\n{result.stderr[-2000:]}")
    print(f"{corner} {rate_name(fs)}: " + ", ".join(result.stdout.split("\n")).strip(", "))
    return startup.read_biases(path)


def plot(records, corners, rates, output):
    figure, axes = plt.subplots(len(corners), 2, figsize=(9, 2.8 * len(corners) + 1), sharex=True, squeeze=False)
    for row, corner in enumerate(corners):
        for column, amp in enumerate((1, 2)):
            axis = axes[row][column]
            axis.axhspan(-1, 1, color="0.92")
            lasts = []
            for fs in rates:
                biases = records[corner, fs][amp]
                cycles = range(1, len(biases) + 1)
                for k, gate in enumerate(startup.GATES):
                    deviation = 1e3 * (biases[:, k] - biases[-1, k])
                    axis.plot(cycles, deviation, STYLES.get(fs, ":"), color=COLOURS[gate], marker=MARKERS[gate],
                              markersize=4, linewidth=1)
                lasts.append(f"{rate_name(fs)}: " + ", ".join(f"{value:.3f}" for value in biases[-1]))
            axis.text(0.99, 0.03, "last values (V)\n" + "\n".join(lasts), transform=axis.transAxes,
                      ha="right", va="bottom", fontsize=6, family="monospace")
            axis.set_title(f"{corner}, lvfia{amp} (xint{amp}.xamp)", fontsize=9)
            axis.grid(True, color="0.8", linewidth=0.5)
            axis.tick_params(labelsize=8)
            if column == 0:
                axis.set_ylabel("bias minus last value (mV)", fontsize=8)
            if row == len(corners) - 1:
                axis.set_xlabel("auto-zero cycle after enable", fontsize=8)

    handles = [Line2D([], [], color=COLOURS[gate], marker=MARKERS[gate], linestyle="none", label=gate)
               for gate in startup.GATES]
    handles += [Line2D([], [], color="black", linestyle=STYLES.get(fs, ":"), label=rate_name(fs)) for fs in rates]
    handles.append(Patch(color="0.92", label="±1 mV settling tolerance"))
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=7, frameon=False)
    figure.suptitle(
        f"startup bench (benches/startup.sp, texel_gauge.startup, schematic), corners {' and '.join(corners)}\n"
        "gate biases stored at the end of each auto-zero slot, last values in the order of the legend",
        fontsize=9,
    )
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output, dpi=90)
    print(f"{output}: {Path(output).stat().st_size / 1024:.0f} kB")

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ff_hot"])
    parser.add_argument("--rates", nargs="+", type=float, default=[2e6, 250e3])
    parser.add_argument("--output", default=str(ROOT / "doc" / "startup_biases.png"))
    parser.add_argument("--work", default=str(ROOT / "build" / "plot_startup"))
    parser.add_argument("--replot", action="store_true", help="plot the biases of the last runs without running again")
    args = parser.parse_args()

    folder = Path(args.work)
    folder.mkdir(parents=True, exist_ok=True)
    records = {}
    for corner in args.corners:
        for fs in args.rates:
            if args.replot:
                records[corner, fs] = startup.read_biases(folder / f"{corner}_fs{fs:g}.csv")
            else:
                records[corner, fs] = run_bench(corner, fs, folder)
    plot(records, args.corners, args.rates, args.output)


if __name__ == "__main__":
    main()
