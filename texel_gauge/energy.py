"""Energy per sample of the first LVFIA at both rates, from the energy bench's currents."""

import os
from pathlib import Path

import numpy as np

from texel_gauge import measure

RATES = {"250k": 250e3, "2m": 2e6}
FILES = {"250k": "energy_250e3", "2m": "energy_2e6"}
SOURCES = ["vdd", "refp", "refn", "vcm"]
MEASURED_SAMPLE = 3


def sample_energy(t, currents, volts, fs):
    """Energy drawn from every source over one sample, the fourth after start.

    ngspice gives each source's current into its positive terminal, so the delivered
    current is its negative.
    """
    start, end = MEASURED_SAMPLE / fs, (MEASURED_SAMPLE + 1) / fs
    return sum(measure.energy(t, -currents[name], volts[name], start, end) for name in SOURCES)


def main():
    env = os.environ
    folder = Path(env.get("SIGNOFF_DIR", "."))
    vrefp, vrefn = float(env["SIGNOFF_VREFP"]), float(env["SIGNOFF_VREFN"])
    volts = {"vdd": float(env["SIGNOFF_VDD"]), "refp": vrefp, "refn": vrefn, "vcm": (vrefp + vrefn) / 2}
    result = {}
    for rate, fs in RATES.items():
        data = np.loadtxt(folder / FILES[rate])
        if data.ndim != 2 or data.shape[1] != 2 * len(SOURCES):
            raise measure.MeasurementError(f"{FILES[rate]} holds {data.shape}, {2 * len(SOURCES)} columns expected")
        currents = {name: data[:, 2 * k + 1] for k, name in enumerate(SOURCES)}
        result[f"e_{rate}_pj"] = 1e12 * sample_energy(data[:, 0], currents, volts, fs)
    result["ratio"] = result["e_250k_pj"] / result["e_2m_pj"]
    result["p_2m_uw"] = 1e6 * result["e_2m_pj"] * 1e-12 * RATES["2m"]
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
