"""Step overshoot of both integrators from the stability bench's waveforms."""

import os
from pathlib import Path

import numpy as np

from texel_gauge import measure

COLUMNS = ["y1p", "y1n", "y2p", "y2n"]

# amplification windows in slots, and the measured samples
FIRST_SLOT = {1: 1, 2: 8}
SAMPLES = (3, 4, 5)
END_MARGIN = 0.5e-9


def overshoots(t, y, fs, integrator):
    """Worst overshoot of one integrator over the measured samples, from its held value to the window's end."""
    slot = 1.0 / (16 * fs)
    first = FIRST_SLOT[integrator]
    worst = 0.0
    for sample in SAMPLES:
        start = (16 * sample + first) * slot
        end = (16 * sample + first + 6) * slot - END_MARGIN
        held = measure.sample(t, y, [(16 * sample + first - 10 + 0.5) * slot])[0]
        worst = max(worst, measure.overshoot_pct(t, y, start, end, initial=held))
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fs = float(os.environ["SIGNOFF_FS"])
    data = np.loadtxt(folder / "stability.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise measure.MeasurementError(f"stability.txt holds {data.shape}, {2 * len(COLUMNS)} columns expected")
    t = data[:, 0]
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    print(f"overshoot1_pct = {overshoots(t, waves['y1p'] - waves['y1n'], fs, 1):.6g}")
    print(f"overshoot2_pct = {overshoots(t, waves['y2p'] - waves['y2n'], fs, 2):.6g}")


if __name__ == "__main__":
    main()
