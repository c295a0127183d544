#!/usr/bin/env python3
"""Write the y1 and d stimulus of the second integrator's transfer bench from its list of samples."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "transfer2.sp"
BEGIN = "* stimulus written by scripts/transfer2_stimulus.py"
END = "* end of stimulus"

A2, B = 0.25, 0.2
Y1_LIMIT = 0.31 / 0.6
Y2_LIMIT = 0.27
# the comparator must see the sign that d takes
Y2_MARGIN = 0.02

# (y1, d) of each amplified sample, in units of vref, with d the sign of the y2 before it.
# Steps y1 - b d of 0.1, 0.3, 0.5 and 0.7 of both signs are taken from y2 of both signs,
# out to +-0.25 vref, found by a random search for the smallest spread and cross errors.
SAMPLES = [
    (-0.5, 1), (-0.5, -1), (0.1, -1), (-0.5, -1), (0.5, -1), (-0.3, -1), (-0.1, -1), (-0.1, -1),
    (0.5, -1), (0.1, 1), (0.5, 1), (0.5, 1), (-0.3, 1), (-0.5, 1), (-0.1, -1), (0.3, -1), (0.5, 1),
]


def held_values(samples):
    """y2 before each sample and after the last, in units of vref, of an ideal integrator."""
    held, y = [], 0.0
    for y1, d in samples:
        held.append(y)
        y += A2 * (y1 - B * d)
    return np.array(held + [y])


def design(samples):
    """Rows of the transfer fit for every sample after the first."""
    held = held_values(samples)[:-1]
    y1 = np.array([sample[0] for sample in samples])
    d = np.array([sample[1] for sample in samples], dtype=float)
    step = y1 - B * d
    d_before = np.concatenate([[d[0]], d[:-1]])
    step_before = np.concatenate([[0.0], step[:-1]])
    columns = [np.ones(step.size), step, step**2, step**3, held, step * held, d_before - d, d, step_before]
    return np.column_stack(columns)[1:]


def check(samples):
    held = held_values(samples)
    if np.max(np.abs(held)) > Y2_LIMIT:
        raise SystemExit(f"y2 reaches {np.max(np.abs(held)):.3f} vref, above {Y2_LIMIT}")
    if np.min(np.abs(held[1:])) < Y2_MARGIN:
        raise SystemExit(f"y2 comes within {np.min(np.abs(held[1:])):.3f} vref of the comparator's threshold")
    y1 = np.array([sample[0] for sample in samples])
    if np.max(np.abs(y1)) > Y1_LIMIT + 1e-9:
        raise SystemExit(f"y1 of {np.max(np.abs(y1)):.2f} vref lies outside a -3 dBFS record")
    signs = np.where(held[:-1] >= 0, 1, -1)
    if np.any(signs != np.array([sample[1] for sample in samples])):
        raise SystemExit("d does not follow the sign of y2")
    rows = design(samples)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise SystemExit("the samples do not separate the fitted terms")
    covariance = np.linalg.inv(rows.T @ rows)
    spread = np.zeros(rows.shape[1])
    spread[2], spread[3] = 0.6, 0.48
    return {
        "spread": float(np.sqrt(spread @ covariance @ spread)),
        "state": float(np.sqrt(covariance[4, 4])),
        "cross": float(np.sqrt(covariance[5, 5])),
        "dac": float(np.sqrt(covariance[7, 7])),
        "previous": float(np.sqrt(covariance[8, 8])),
    }


def stimulus(samples):
    lines = [f"* (y1, d) of each sample: {' '.join(f'({y1:+g}, {d:+d})' for y1, d in samples)}"]

    # y1 of sample k moves in its slot 1, while lvfia1 amplifies and before cs2 tracks
    for name, node, sign in (("vy1p", "y1p_s", "+"), ("vy1n", "y1n_s", "-")):
        points, last = ["0 {(vrefp+vrefn)/2}"], "{(vrefp+vrefn)/2}"
        for k, (y1, _) in enumerate(samples, start=1):
            value = f"{{(vrefp+vrefn)/2{sign}{y1:g}*(vrefp-vrefn)/2}}".replace("+-", "-").replace("--", "+")
            points.append(f"{{{16 * k + 1}*slot}} {last} {{{16 * k + 1.8:g}*slot}} {value}")
            last = value
        lines.append(f"{name} {node} 0 pwl(")
        lines.extend(f"+ {' '.join(points[j:j + 2])}" for j in range(0, len(points), 2))
        lines[-1] += ")"

    # d of sample k changes in slot 15 of the sample before, after the strobe
    level = {1: "{vdd}", -1: "0"}
    points = [f"0 {level[samples[0][1]]}"]
    for k in range(2, len(samples) + 1):
        before, after = samples[k - 2][1], samples[k - 1][1]
        if after != before:
            points.append(f"{{{16 * k - 1}*slot}} {level[before]} {{{16 * k - 1}*slot+edge}} {level[after]}")
    lines.append("vd s_d 0 pwl(")
    lines.extend(f"+ {' '.join(points[j:j + 3])}" for j in range(0, len(points), 3))
    lines[-1] += ")"
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="print the fit's resolution and leave the deck alone")
    args = parser.parse_args()
    figures = check(SAMPLES)
    if args.check:
        print(f"samples = {len(SAMPLES)}")
        print(f"y2_v = {' '.join(f'{y:+.3f}' for y in held_values(SAMPLES) * 0.6)}")
        for name, value in figures.items():
            print(f"sd_{name} = {value:.3f}")
        return

    text = DECK.read_text().splitlines()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit(f"{DECK} needs one '{BEGIN}' line and one '{END}' line")
    first, last = text.index(BEGIN), text.index(END)
    text[first + 1:last] = stimulus(SAMPLES)
    for k, line in enumerate(text):
        if line.startswith(".param samples="):
            text[k] = f".param samples={len(SAMPLES)}"
    DECK.write_text("\n".join(text) + "\n")
    print(f"wrote {len(SAMPLES)} samples into {DECK.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
