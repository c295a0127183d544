"""Model SNDR at -3 dBFS and OSR 128, with parameters from block benches at the run's corner and rate."""

import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from texel_gauge import bench, model, model_params
from texel_gauge.measure import MeasurementError

# One noise draw moves the SNDR of a record by up to 2 dB, so the row takes the
# lowest of eight fixed seeds. They are the same at every corner, so corners
# differ by their circuits only.
SEEDS = tuple(range(1, 9))


def circuit_parameters(measured):
    missing = [name for name in model.CIRCUIT if name != "seed" and name not in measured]
    if missing:
        raise MeasurementError("the parameter benches gave no " + ", ".join(missing))
    return {name: measured[name] for name in model.CIRCUIT if name != "seed"}


def lowest_over_seeds(parameters, folder, seeds=SEEDS):
    """SNDR records of every seed, one after another on one compile of the model.

    Returns the figures and run of the seed with the lowest SNDR, that seed,
    and the mean SNDR in dB over the seeds.
    """
    folder = Path(folder)
    binary = model.compile_model(folder)

    # each seed is its own Icarus process, so the records run side by side
    def record(seed):
        figures, result = model.sndr_run(
            {**parameters, "seed": seed}, folder / f"seed_{seed}", states=True, binary=binary
        )
        return figures.sndr_db, seed, figures, result

    with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
        records = list(pool.map(record, seeds))
    _, seed, figures, result = min(records, key=lambda record: record[0])
    mean_db = statistics.fmean(record[0] for record in records)
    return figures, result, seed, mean_db


def main():
    args, run = bench.setting(__doc__)
    measured, notes = model_params.measure(run)
    parameters = circuit_parameters(measured)
    figures, result, seed, mean_db = lowest_over_seeds(parameters, run["folder"] / "model")

    for note in notes:
        print(f"# {note}")
    for key, value in measured.items():
        print(f"parameter_{key} = {value:.8g}")

    # every figure but the mean is the lowest seed's
    for key, value in figures.as_dict().items():
        if value is not None:
            print(f"{key} = {value:.6g}")
    print(f"sndr_mean_db = {mean_db:.6g}")
    print(f"sndr_seed = {seed}")
    print(f"int1_peak_vref = {np.abs(result.y1).max():.6g}")
    print(f"int2_peak_vref = {np.abs(result.y2).max():.6g}")


if __name__ == "__main__":
    main()
