"""Start-up figures from the startup bench's waveforms."""

import csv
import resource

import numpy as np

from texel_gauge import bench, measure, spice

DECK = bench.ROOT / "benches" / "startup.sp"

COLUMNS = [
    "ph_az1", "ph_az2", "ph_amp1", "ph_amp2", "cmp",
    "g1pp", "g1np", "g1pn", "g1nn", "g2pp", "g2np", "g2pn", "g2nn",
    "y1p", "y1n", "y2p", "y2n", "outa", "outb",
]
GATES = ["pgate_p", "ngate_p", "pgate_n", "ngate_n"]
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


def auto_zero_slot(t, waves, amp, vdd):
    """Median length of the amplifier's auto-zero slots, and the end of each."""
    half = vdd / 2
    az_end = edges(t, waves[f"ph_az{amp}"], half, rising=False)
    az_start = edges(t, waves[f"ph_az{amp}"], half, rising=True)
    if az_start.size < 3:
        raise measure.MeasurementError(f"lvfia{amp}: {az_start.size} auto-zero slots")
    az_end = az_end[az_end > az_start[0]]
    count = min(az_start.size, az_end.size)
    slot = float(np.median(az_end[:count] - az_start[:count]))
    return slot, az_end


def stored_biases(t, waves, amp, vdd):
    """Sampling instants and the four gate biases of one amplifier, one row per auto-zero."""
    slot, az_end = auto_zero_slot(t, waves, amp, vdd)

    # bias at the end of each discharge, before tracking kicks the virtual ground
    times = az_end - slot / 20
    times = times[times > t[0]]
    nodes = [f"g{amp}pp", f"g{amp}np", f"g{amp}pn", f"g{amp}nn"]
    biases = np.column_stack([measure.sample(t, waves[node], times) for node in nodes])
    return times, biases


def figures(t, waves, vdd):
    half = vdd / 2
    result = {}
    slot = None
    cycles = []
    for amp in (1, 2):
        slot, _ = auto_zero_slot(t, waves, amp, vdd)
        _, biases = stored_biases(t, waves, amp, vdd)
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


def write_biases(path, t, waves, vdd):
    """Stored biases of both amplifiers, one row per amplifier and auto-zero."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["lvfia", "cycle", "time_s", *GATES])
        for amp in (1, 2):
            times, biases = stored_biases(t, waves, amp, vdd)
            for cycle, (time, row) in enumerate(zip(times, biases), start=1):
                writer.writerow([amp, cycle, f"{time:.9e}", *(f"{value:.7f}" for value in row)])


def read_biases(path):
    """The file of write_biases, as {amplifier: array of rows}, each row the four gates."""
    records = {1: [], 2: []}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["lvfia", "cycle", "time_s", *GATES]:
            raise measure.MeasurementError(f"{path}: unexpected columns {reader.fieldnames}")
        for row in reader:
            amp, cycle = int(row["lvfia"]), int(row["cycle"])
            if amp not in records or cycle != len(records[amp]) + 1:
                raise measure.MeasurementError(f"{path}: lvfia {amp} cycle {cycle} out of order")
            records[amp].append([float(row[gate]) for gate in GATES])
    if any(len(rows) < 3 for rows in records.values()):
        raise measure.MeasurementError(f"{path}: fewer than three auto-zero cycles of an amplifier")
    return {amp: np.array(rows) for amp, rows in records.items()}


def simulate(run):
    """Waveforms of the bench at the run's corner, and the CPU seconds ngspice took."""
    text = bench.compose(DECK, run["header"], run["netlist"], run["folder"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, run["folder"], name="startup")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    data = np.loadtxt(run["folder"] / "startup.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise measure.MeasurementError(f"startup.txt holds {data.shape}, {2 * len(COLUMNS)} columns expected")
    t = data[:, 0]
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    return t, waves, cpu


def main():
    args, run = bench.setting(__doc__, extra=[("biases", str, "")])
    t, waves, cpu = simulate(run)
    for key, value in figures(t, waves, run["vdd"]).items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    if args.biases:
        write_biases(args.biases, t, waves, run["vdd"])


if __name__ == "__main__":
    main()
