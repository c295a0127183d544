#!/usr/bin/env python3
"""Write the input and decision stimulus of the transfer bench from its list of samples."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "transfer.sp"
BEGIN = "* stimulus written by scripts/transfer_stimulus.py"
END = "* end of stimulus"

A1 = 0.2
HELD_LIMIT = 0.53

# (u, d) of each sample, in units of vref. The held y1 walks out to about +-0.31 V
# differential and back. Steps of 1.71 are taken from rest in both directions and from both
# held extremes toward rest, so the fit separates the state and cross terms from g(s).
SAMPLES = [
    (0.71, -1), (0.0, 1), (0.71, -1), (0.0, 1), (-0.3, -1), (-0.6, -1), (-0.71, 1), (0.71, -1),
    (-1.0, -1), (1.0, 1), (1.0, 1), (1.0, 1), (0.0, 1), (-0.71, 1), (0.71, -1), (-0.71, 1),
    (-0.71, 1), (0.3, 1), (-1.0, -1), (1.0, 1), (0.71, -1), (0.0, 1),
]


def held_values(samples):
    """Held y1 before each sample, in units of vref, of an ideal integrator."""
    held, y = [], 0.0
    for u, d in samples:
        held.append(y)
        y += A1 * (u - d)
    return np.array(held + [y])


def design(samples):
    """Rows of the transfer fit for every sample after the first."""
    held = held_values(samples)[:-1]
    u = np.array([sample[0] for sample in samples])
    d = np.array([sample[1] for sample in samples], dtype=float)
    step = u - d
    d_before = np.concatenate([[d[0]], d[:-1]])
    columns = [np.ones(u.size), step, step**2, step**3, held, step * held, d_before - d, d]
    return np.column_stack(columns)[1:]


def check(samples):
    held = held_values(samples)
    if np.max(np.abs(held)) > HELD_LIMIT:
        raise SystemExit(f"held value reaches {np.max(np.abs(held)):.3f} vref, above {HELD_LIMIT}")
    steps = np.array([u - d for u, d in samples])
    if np.max(np.abs(steps)) > 1.711:
        raise SystemExit(f"a step of {np.max(np.abs(steps)):.2f} vref lies outside the input range")
    rows = design(samples)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise SystemExit("the samples do not separate the fitted terms")
    covariance = np.linalg.inv(rows.T @ rows)
    spread = np.zeros(rows.shape[1])
    spread[2], spread[3] = 1.2, 2.4
    return {
        "spread": float(np.sqrt(spread @ covariance @ spread)),
        "state": float(np.sqrt(covariance[4, 4])),
        "cross": float(np.sqrt(covariance[5, 5])),
    }


def stimulus(samples):
    lines = [f"* (u, d) of each sample: {' '.join(f'({u:+g}, {d:+d})' for u, d in samples)}"]

    # input of sample k is set in slot 4 of sample k - 1, while cs1 is on the dac
    for name, sign in (("Vinp", "+"), ("Vinn", "-")):
        points = []
        for k, (u, _) in enumerate(samples):
            value = f"{{vin{sign}{u:g}*(vrefp-vrefn)/2}}".replace("+-", "-").replace("--", "+")
            start = "0" if k == 0 else f"{{{16 * k + 4}*slot+edge}}"
            points.append(f"{start} {value}")
            if k < len(samples) - 1:
                points.append(f"{{{16 * k + 20}*slot}} {value}")
        lines.append(f"{name} {name.lower()[1:]}_s 0 pwl(")
        lines.extend(f"+ {' '.join(points[j:j + 4])}" for j in range(0, len(points), 4))
        lines[-1] += ")"

    # decision of sample k, changed in slot 15 before its amplification as the comparator does
    level = {1: "{vdd}", -1: "0"}
    points = [f"0 {level[samples[0][1]]}"]
    for k in range(1, len(samples)):
        before, after = samples[k - 1][1], samples[k][1]
        if after != before:
            points.append(f"{{{16 * k + 15}*slot}} {level[before]} {{{16 * k + 15}*slot+edge}} {level[after]}")
    lines.append("Vd d_s 0 pwl(")
    lines.extend(f"+ {' '.join(points[j:j + 3])}" for j in range(0, len(points), 3))
    lines[-1] += ")"
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="print the fit's resolution and leave the deck alone")
    args = parser.parse_args()
    figures = check(SAMPLES)
    if args.check:
        held = held_values(SAMPLES) * 0.6
        print(f"samples = {len(SAMPLES)}")
        print(f"held_v = {' '.join(f'{y:+.3f}' for y in held)}")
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
