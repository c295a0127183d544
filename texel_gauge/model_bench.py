"""Model SNDR at -3 dBFS and OSR 128, with parameters from block benches at the run's corner and rate."""

import dataclasses

from texel_gauge import bench, model, model_params

# one noise draw for every corner, so corners differ by their circuits only
SEED = 1


def circuit_parameters(measured):
    return {name: measured[name] for name in model.CIRCUIT if name != "seed"}


def main():
    args, run = bench.setting(__doc__)
    measured, notes = model_params.measure(run)
    parameters = circuit_parameters(measured)
    figures, result = model.sndr_run({**parameters, "seed": SEED}, run["folder"] / "model", states=True)

    for note in notes:
        print(f"# {note}")
    for key, value in measured.items():
        print(f"parameter_{key} = {value:.8g}")
    for key, value in dataclasses.asdict(figures).items():
        if value is not None:
            print(f"{key} = {value:.6g}")
    print(f"int1_peak_vref = {abs(result.y1).max():.6g}")
    print(f"int2_peak_vref = {abs(result.y2).max():.6g}")


if __name__ == "__main__":
    main()
