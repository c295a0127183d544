"""Weighted-mean error and held integrator peaks of the whole modulator with a dc input."""

import os
import resource
from pathlib import Path

import numpy as np

from texel_gauge import bench, loop_fit, measure, model, model_params, replay, spice

DECK = bench.ROOT / "benches" / "dc.sp"
PROBES = ["bit", "ph_cmp", "ph_res1", "xcore.y1p", "xcore.y1n", "xcore.y2p", "xcore.y2n"]
SLOT_TOLERANCE = 0.01
# held outputs are read this share of a slot before the next stage samples them
HELD_LEAD = 0.02

# the model's noise draw, the same at every corner and input
MODEL_SEED = 1

# en is requested 8 clk periods into the run and launched on the next falling clk edge
EN_CLOCKS = 10


def read_waves(path, names):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise measure.MeasurementError(f"{path} holds {data.shape} values, {2 * len(names)} columns expected")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def rising_edges(t, v, level, spacing, after):
    found = []
    while True:
        try:
            edge = measure.crossing(t, v, level, after, rising=True)
        except measure.MeasurementError:
            return np.array(found)
        found.append(edge)
        after = edge + spacing


def sample_period_edges(t, v, level, tclk, name):
    """Rising edges of a once-per-sample phase, each exactly 16 clk periods after the last."""
    edges = rising_edges(t, v, level, tclk, EN_CLOCKS * tclk)
    gaps = np.diff(edges) / tclk
    if edges.size < 2 or np.any(np.abs(gaps - 16) > SLOT_TOLERANCE):
        raise measure.MeasurementError(f"{name} does not repeat every 16 clk periods: {np.round(gaps, 3)}")
    return edges


def held_record(t, waves, fs, vdd, samples=256):
    """Decisions and held differential y1 and y2 of each sample, with y1 and y2 released.

    bits[k] is the decision that both integrators use in sample k, and y1[k] and y2[k] are
    the outputs that sample k leaves for the next stage and the comparator.
    """
    tclk = 1.0 / (16 * fs)
    strobes = sample_period_edges(t, waves["ph_cmp"], vdd / 2, tclk, "cmp")
    holds = sample_period_edges(t, waves["ph_res1"], vdd / 2, tclk, "res1")
    if strobes.size < samples + 1:
        raise measure.MeasurementError(f"{strobes.size} comparator strobes, {samples + 1} needed")

    # sample k runs from strobe k to strobe k + 1, with the first integrator's hold between them
    holds = holds[holds > strobes[0]]
    if holds.size < samples or np.any((holds[:samples] - strobes[:samples]) / tclk > 16):
        raise measure.MeasurementError("the first integrator's hold does not fall between two strobes")
    holds = holds[:samples]

    # each decision is read in the middle of slot 13, a slot before the next strobe
    bit_times = strobes[1 : samples + 1] - tclk / 2
    bits = measure.bits_from_levels(measure.sample(t, waves["bit"], bit_times), vdd)

    # Cs2 keeps the y1 of the instant its X2 side opens, at the start of slot 7, and the
    # comparator decides on the y2 of the strobe, so both are read just before those edges.
    # After them each output floats and takes the charge of its released switches.
    y1_wave = waves["xcore.y1p"] - waves["xcore.y1n"]
    y2_wave = waves["xcore.y2p"] - waves["xcore.y2n"]
    early = HELD_LEAD * tclk
    y1 = measure.sample(t, y1_wave, holds - early)
    y2 = measure.sample(t, y2_wave, strobes[1 : samples + 1] - early)
    y1_released = measure.sample(t, y1_wave, holds + tclk / 2)
    y2_released = measure.sample(t, y2_wave, strobes[1 : samples + 1] + tclk / 2)
    return bits[:samples], y1, y2, y1_released, y2_released


def figures(t, waves, fs, dcin, vdd, samples=256, vref=0.6):
    """DC error, held integrator outputs and fitted loop coefficients from one run."""
    bits, y1, y2, y1_released, y2_released = held_record(t, waves, fs, vdd, samples)

    # the first eighth of the record is discarded, at any record length
    discard = 32 * samples // 256
    error = measure.dc_error_pct(bits, dcin, discard, samples)
    result = {
        "error_pct": abs(error),
        "error_signed_pct": error,
        "mean_fs": measure.weighted_mean(bits, discard, samples),
        "int1_peak_mv": 1e3 * measure.held_peak(y1),
        "int2_peak_mv": 1e3 * measure.held_peak(y2),
        "int1_mean_mv": 1e3 * float(np.mean(y1[discard:])),
        "int2_mean_mv": 1e3 * float(np.mean(y2[discard:])),
        "int1_released_peak_mv": 1e3 * measure.held_peak(y1_released),
        "int2_released_peak_mv": 1e3 * measure.held_peak(y2_released),
    }

    # bits[k] is the decision that both integrators use in sample k
    coefficients = loop_fit.fit(y1[discard:], y2[discard:], bits[discard:samples], dcin, vref)
    for name in ("a1_input", "a1_dac", "m", "m_state", "state", "a2", "b", "residue1_mv", "residue2_mv"):
        if name in coefficients:
            result[f"fit_{name}"] = coefficients[name]
    return result


def simulate(run, samples, folder=None, dcin=None):
    """Run the dc deck for a number of samples and return its figures and cost.

    dcin is given only where the run's header sets no input.
    """
    folder = Path(folder or run["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    defines = {} if dcin is None else {"dcin": dcin}
    text = bench.compose(DECK, run["header"], run["netlist"], folder, {"samples": samples}, defines)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(text, folder, name="dc")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    t, waves = read_waves(folder / "waves.txt", PROBES)
    applied = run["dcin"] if dcin is None else dcin
    result = figures(t, waves, run["fs"], applied, run["vdd"], samples=samples, vref=reference())
    record = held_record(t, waves, run["fs"], run["vdd"], samples)[:3]

    stats = spice.figures(log)
    tclk = 1.0 / (16 * run["fs"])
    result["cpu_s"] = cpu
    result["points_per_clk"] = stats["Transient timepoints"] / (t[-1] / tclk)
    result["newton_per_point"] = stats["Transient iterations"] / stats["Transient timepoints"]
    return result, record


def reference():
    return float(os.environ.get("SIGNOFF_VREFP", 0.8)) - float(os.environ.get("SIGNOFF_VREFN", 0.2))


def agreement(run, circuit, record, samples):
    """The model at the run's own corner, rate and input, against the circuit's weighted mean.

    The model takes every parameter from the block benches of this run, the late share of the
    dac step from the transfer bench as the SNDR row does. The replay drives the model's
    equations with the run's own bits and held states, one sample at a time.
    """
    measured, _ = model_params.measure(run)
    parameters = {name: measured[name] for name in model.CIRCUIT if name != "seed"}
    stimulus = model.dc_stimulus(run["dcin"], samples)
    bits = model.run({**parameters, "seed": MODEL_SEED, **stimulus}, Path(run["folder"]) / "model").bits
    discard = 32 * samples // 256
    mean = measure.weighted_mean(bits, discard, samples)
    circuit_bits, y1, y2 = record
    vref = reference()
    result = {
        "model_mean_fs": mean,
        "model_error_pct": 100.0 * (mean - run["dcin"]),
        "model_difference_pct": 100.0 * abs(mean - circuit["mean_fs"]),
        "model_late": measured["late"],
    }
    result.update(replay.replay(parameters, run["dcin"], y1, y2, circuit_bits, vref, discard))
    return result


# the agreement row is judged at this rate, and the model and the replay run only there
AGREEMENT_FS = 2e6


def main():
    args, run = bench.setting(__doc__, extra=[("samples", int, 256)])
    result, record = simulate(run, args.samples)
    if abs(run["fs"] - AGREEMENT_FS) < 1:
        result.update(agreement(run, result, record, args.samples))
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
