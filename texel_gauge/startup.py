"""Start-up figures from the startup bench's waveforms."""

import numpy as np

from texel_gauge import bench, measure, spice

DECK = bench.ROOT / "benches" / "startup.sp"

COLUMNS = [
    "ph_az1", "ph_az2", "ph_amp1", "ph_amp2", "cmp",
    "g1pp", "g1np", "g1pn", "g1nn", "g2pp", "g2np", "g2pn", "g2nn",
    "y1p", "y1n", "y2p", "y2n", "outa", "outb",
]
BIAS_TOLERANCE = 1e-3


def edges(t, v, level, rising):
    """Every crossing of level in one direction."""
    found, after = [], t[0]
    while True:
        try:
            edge = measure.crossing(t, v, level, after, rising)
        except measure.MeasurementError:
            return np.array(found)
        found.append(edge)
        after = edge + 1e-12


def settled_cycle(biases, tolerance=BIAS_TOLERANCE):
    """1-based index of the first auto-zero after which every bias stays within tolerance of its last value."""
    biases = np.asarray(biases, dtype=float)
    if biases.ndim != 2 or biases.shape[0] < 3:
        raise measure.MeasurementError("fewer than three auto-zero cycles recorded")
    off = np.max(np.abs(biases - biases[-1]), axis=1) > tolerance
    late = np.nonzero(off)[0]
    return 1 if late.size == 0 else int(late[-1]) + 2


def figures(t, waves, vdd):
    half = vdd / 2
    result = {}
    slot = None
    cycles = []
    for amp in (1, 2):
        az_end = edges(t, waves[f"ph_az{amp}"], half, rising=False)
        az_start = edges(t, waves[f"ph_az{amp}"], half, rising=True)
        if az_start.size < 3:
            raise measure.MeasurementError(f"lvfia{amp}: {az_start.size} auto-zero slots")
        slot = float(np.median(az_end[: az_start.size] - az_start[: az_end.size]))

        # bias at the end of each discharge, before tracking kicks the virtual ground
        times = az_end - slot / 20
        times = times[times > t[0]]
        nodes = [f"g{amp}pp", f"g{amp}np", f"g{amp}pn", f"g{amp}nn"]
        biases = np.column_stack([measure.sample(t, waves[node], times) for node in nodes])
        cycle = settled_cycle(biases)
        cycles.append(cycle)
        result[f"cycles{amp}"] = cycle

        # output common mode at the end of the first amplification
        amp_end = edges(t, waves[f"ph_amp{amp}"], half, rising=False)
        if amp_end.size == 0:
            raise measure.MeasurementError(f"lvfia{amp}: no amplification")
        first = amp_end[0] - slot / 20
        y = measure.sample(t, (waves[f"y{amp}p"] + waves[f"y{amp}n"]) / 2, [first])[0]
        result[f"first_cm{amp}_mv"] = 1e3 * y

    result["cycles"] = max(cycles)

    # decision of the 1 mV comparator, worst strobe
    strobes = edges(t, waves["cmp"], half, rising=True)
    worst = 0.0
    for strobe in strobes:
        if strobe + slot > t[-1]:
            break
        window = (t >= strobe - slot / 4) & (t <= strobe + 3 * slot)
        worst = max(worst, measure.decision_time(
            t[window], waves["cmp"][window], waves["outa"][window], waves["outb"][window], vdd, after=strobe - slot / 8))
    if strobes.size == 0:
        raise measure.MeasurementError("no comparator strobe")
    result["decision_ns"] = 1e9 * worst
    return result


def main():
    args, run = bench.setting(__doc__)
    text = bench.compose(DECK, run["header"], run["netlist"], run["folder"])
    spice.run(text, run["folder"], name="startup")
    data = np.loadtxt(run["folder"] / "startup.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise measure.MeasurementError(f"startup.txt holds {data.shape}, {2 * len(COLUMNS)} columns expected")
    t = data[:, 0]
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    for key, value in figures(t, waves, run["vdd"]).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
