import math
from pathlib import Path

import numpy as np
import pytest

from ideal_loop import ideal_loop, tone_input
from texel_gauge import model, model_bench, replay, sndr
from texel_gauge.measure import MeasurementError
from texel_gauge.model import ModelError

AMPLITUDE = 10.0 ** (-3.0 / 20.0)
ROOT = Path(__file__).resolve().parent.parent


def dc_params(dc, samples, **changes):
    return {**model.IDEAL, **changes, **model.dc_stimulus(dc, samples)}


def tone_params(samples, **changes):
    return {**model.IDEAL, **changes, **model.tone_stimulus(), "samples": samples}


def leak(a, at_small, at_large, y, held_large):
    if at_small == 0.0 and at_large == 0.0:
        return 0.0
    gain = at_small + (at_large - at_small) * (y / held_large) ** 2
    return a / np.maximum(gain, 1.0)


def predicted_states(params, u, bits, y1, y2):
    """y1(n) and y2(n) of the model's equations, each from the run's own state before it.

    y1 is the held output that the model writes, and the charge in ci1 is taken back from it.
    """
    p = params
    d = np.concatenate([[1.0], bits[:-1]])
    d_last = np.concatenate([[1.0, 1.0], bits[:-2]])
    y1_held = y1
    y1 = (y1_held - p["readout1_offset"] - p["readout1_dac"] * d) / p["readout1_gain"]
    y1_last = np.concatenate([[0.0], y1[:-1]])
    y2_last = np.concatenate([[0.0], y2[:-1]])

    r = 1.0 + p["reference_0"] + p["reference_u"] * u + p["reference_d"] * d + p["reference_y"] * y1_last
    s1 = u - r * ((1.0 - p["late"]) * d + p["late"] * d_last)
    g1 = p["transfer1_0"] + p["transfer1_1"] * s1 + p["transfer1_2"] * s1 ** 2 + p["transfer1_cross"] * y1_last
    p1 = 1.0 - leak(p["a1"], p["gain1_small"], p["gain1_large"], y1_last, p["held_large"]) + p["transfer1_state"]
    y1_next = p1 * y1_last + g1 * p["a1"] * s1 + p["offset1"]

    late2 = p["transfer2_late"]
    s2 = y1_held - p["b"] * r * ((1.0 - late2) * d + late2 * d_last) - p["b"] * p["transfer2_dac"] * d
    s2_last = np.concatenate([[0.0], s2[:-1]])
    g2 = p["transfer2_0"] + p["transfer2_1"] * s2 + p["transfer2_2"] * s2 ** 2
    p2 = 1.0 - leak(p["a2"], p["gain2_small"], p["gain2_large"], y2_last, p["held2_large"]) + p["transfer2_state"]
    y2_next = p2 * y2_last + g2 * p["a2"] * s2 + p["transfer2_0"] * p["transfer2_previous"] * p["a2"] * s2_last + p["offset2"]
    return p["readout1_gain"] * y1_next + p["readout1_offset"] + p["readout1_dac"] * d, y2_next


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    return model.sndr_run(model.IDEAL, tmp_path_factory.mktemp("ideal"), states=True)


# ideal loop

def test_ideal_model_is_the_loop_equation_bit_for_bit(tmp_path):
    # Both sides take the C library's sine and the same order of operations,
    # and a gain of 0 makes the leak exactly zero, so nothing is rounded apart.
    samples = 4096
    result = model.run(tone_params(samples), tmp_path, states=True)
    bits, y1, y2 = ideal_loop(tone_input(AMPLITUDE, model.SNDR_BIN, sndr.LENGTH, samples))
    assert np.array_equal(result.bits, bits)
    assert np.array_equal(result.y1, y1)
    assert np.array_equal(result.y2, y2)
    assert result.bits.size == samples


def test_ideal_sndr_at_minus_3_dbfs(ideal_run):
    figures, result = ideal_run
    y1_peak = np.abs(result.y1[sndr.DISCARD:]).max()
    y2_peak = np.abs(result.y2[sndr.DISCARD:]).max()
    print(f"ideal model: sndr_db = {figures.sndr_db:.2f}, signal_dbfs = {figures.signal_dbfs:.3f}, "
          f"hd3_dbc = {figures.hd3_dbc:.1f}, y1 peak {y1_peak:.3f} Vref, y2 peak {y2_peak:.3f} Vref")
    assert 84.0 <= figures.sndr_db <= 87.0
    assert figures.signal_dbfs == pytest.approx(-3.0, abs=0.01)
    # the held y1 peak of a -3 dBFS sine, 0.30 V differential against Vref = 0.6 V
    assert y1_peak == pytest.approx(0.5, abs=0.03)


def test_ideal_parameter_file_holds_the_ideal_loop():
    assert model.read_params(ROOT / "model" / "ideal.params") == model.IDEAL


# non-ideal terms

@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_first_integrator_offset_moves_the_mean_by_offset_over_a1(tmp_path, offset):
    # A bounded y1 needs a1 (u - mean D) + o1 = 0, so the mean moves by o1/a1.
    samples = 16384
    plain = model.run(dc_params(0.1, samples), tmp_path / "plain").bits.mean()
    shifted = model.run(dc_params(0.1, samples, offset1=offset), tmp_path / "shifted").bits.mean()
    assert plain == pytest.approx(0.1, abs=1e-3)
    assert shifted - plain == pytest.approx(offset / 0.2, abs=1e-3)


@pytest.mark.parametrize("name, value, expected", [
    ("reference_0", 0.02, 0.3 / 1.02),
    ("reference_u", 0.05, 0.3 / (1.0 + 0.05 * 0.3)),
    ("reference_d", 0.005, 0.3 - 0.005),
])
def test_reference_drop_scales_the_dac(tmp_path, name, value, expected):
    # the loop balances u against r D, with r = 1 + r0 + ru u + rd D and D^2 = 1
    mean = model.run(dc_params(0.3, 16384, **{name: value}), tmp_path).bits.mean()
    assert mean == pytest.approx(expected, abs=5e-4)


def test_first_integrator_noise_sets_the_floor(tmp_path, ideal_run):
    # n1 enters y1 as a1 times an input noise of rms noise1/a1, which is white,
    # so the band holds its power times the share of bins 4 to 256 less the tone's
    noise1 = 3.6e-4
    noise_bins = sndr.LENGTH // (2 * sndr.OSR) - sndr.DC_BINS + 1 - (2 * sndr.LOBE + 1)
    in_band = (noise1 / 0.2) ** 2 * 2 * noise_bins / sndr.LENGTH
    ideal, _ = ideal_run
    quantisation = (AMPLITUDE ** 2 / 2) / 10.0 ** (ideal.sndr_db / 10.0)
    expected = 10.0 * math.log10((AMPLITUDE ** 2 / 2) / (in_band + quantisation))
    figures, _ = model.sndr_run({**model.IDEAL, "noise1": noise1, "seed": 3}, tmp_path)
    print(f"noise1 = {noise1}: sndr_db = {figures.sndr_db:.2f}, expected {expected:.2f}")
    assert figures.sndr_db == pytest.approx(expected, abs=0.5)


def test_transfer_curvature_raises_the_third_harmonic(tmp_path):
    t2 = 1e-3
    figures, _ = model.sndr_run({**model.IDEAL, "transfer1_2": t2}, tmp_path)

    def g(s):
        return 1.0 + t2 * s * s

    planned = 20.0 * math.log10((g(1.6) - g(0.1)) / 8.0)
    # In band the cubic charge error t2 (u - D)^3 reads as t2 (2u - 2u^3), so the
    # loop answers with a third harmonic of t2 A^2 / 2 of the tone.
    derived = 20.0 * math.log10(t2 * AMPLITUDE ** 2 / 2.0)
    print(f"transfer t2 = {t2}: hd3_dbc = {figures.hd3_dbc:.2f}, planned {planned:.2f}, derived {derived:.2f}")
    # the plan's rule of thumb reads about 2.3 dB above what the loop gives
    assert figures.hd3_dbc == pytest.approx(planned, abs=3.0)
    assert figures.hd3_dbc == pytest.approx(derived, abs=0.5)


def test_finite_gain_of_40_db_costs_little_sndr(tmp_path):
    gains = {"gain1_small": 100.0, "gain1_large": 100.0, "gain2_small": 100.0, "gain2_large": 100.0}
    figures, _ = model.sndr_run({**model.IDEAL, **gains}, tmp_path)
    print(f"gain 40 dB: sndr_db = {figures.sndr_db:.2f}")
    assert 83.0 <= figures.sndr_db <= 87.0


# terms of the feedforward capacitor

FAST_BIN = 2049
FEEDFORWARD = {"transfer1_state": -0.004, "transfer1_cross": 0.003, "reference_y": 0.02}
# every other term away from ideal as well, so that the new ones are checked among them
REAL = {
    "gain1_small": 130.0, "gain1_large": 120.0, "gain2_small": 130.0, "gain2_large": 120.0,
    "transfer1_0": 0.9998, "transfer1_1": 2e-4, "transfer1_2": -2e-3, "transfer2_0": 0.999,
    "transfer2_1": 1e-4, "transfer2_2": -1e-3, "late": 7e-4, "offset1": 1.5e-4, "offset2": -2e-4,
    "reference_0": 1.2e-3, "reference_u": -4e-4, "reference_d": 3e-4,
}


def fast_tone_run(folder, samples=1024, **changes):
    # 32 cycles in 1,024 samples take the steps and held states over their whole range
    params = {**model.IDEAL, **changes, **model.tone_stimulus(), "bin": FAST_BIN, "samples": samples}
    result = model.run(params, folder, states=True)
    u = tone_input(AMPLITUDE, FAST_BIN, sndr.LENGTH, samples)
    return params, u, result


@pytest.mark.parametrize("name", sorted(FEEDFORWARD))
def test_feedforward_term_moves_the_states_as_its_equation_says(tmp_path, name):
    value = FEEDFORWARD[name]
    params, u, result = fast_tone_run(tmp_path / "with", **{name: value})
    _, _, ideal = fast_tone_run(tmp_path / "ideal")
    y1, y2 = predicted_states(params, u, result.bits, result.y1, result.y2)
    assert np.max(np.abs(result.y1 - y1)) < 1e-12
    assert np.max(np.abs(result.y2 - y2)) < 1e-12

    # the term is what moved the run: without it the same steps predict other states
    y1_without, _ = predicted_states({**params, name: 0.0}, u, result.bits, result.y1, result.y2)
    assert np.max(np.abs(result.y1 - y1_without)) > 1e-5
    assert np.max(np.abs(result.y1 - ideal.y1)) > 1e-4


def test_feedforward_terms_among_every_other_term(tmp_path):
    params, u, result = fast_tone_run(tmp_path, **REAL, **FEEDFORWARD)
    y1, y2 = predicted_states(params, u, result.bits, result.y1, result.y2)
    assert np.max(np.abs(result.y1 - y1)) < 1e-12
    assert np.max(np.abs(result.y2 - y2)) < 1e-12


@pytest.mark.parametrize("state", [-0.004, 0.004])
def test_state_term_moves_the_mean_by_state_times_y1_over_a1(tmp_path, state):
    # A bounded y1 needs state mean(y1) + a1 (u - mean D) = 0, like an offset that follows y1.
    samples = 16384
    result = model.run(dc_params(0.3, samples, transfer1_state=state), tmp_path, states=True)
    y1_last = np.concatenate([[0.0], result.y1[:-1]])
    mean = result.bits.mean()
    assert mean == pytest.approx(0.3 + state * y1_last.mean() / 0.2, abs=3e-4)
    assert (mean - 0.3) * state > 0.0 and abs(mean - 0.3) > 8e-4


def test_reference_following_y1_scales_the_dac(tmp_path):
    # at a dc input the loop balances u against the mean of (1 + ry y1) D
    samples = 16384
    reference_y = 0.05
    result = model.run(dc_params(0.3, samples, reference_y=reference_y), tmp_path, states=True)
    d = np.concatenate([[1.0], result.bits[:-1]])
    y1_last = np.concatenate([[0.0], result.y1[:-1]])
    balance = np.mean((1.0 + reference_y * y1_last) * d)
    assert balance == pytest.approx(0.3, abs=3e-4)
    assert 0.3 - result.bits.mean() > 3e-3


# seeds

def test_same_seed_same_bits_and_another_seed_other_bits(tmp_path):
    noisy = {"noise1": 2e-4, "noise2": 2e-4, "comparator_noise": 1e-3}
    first = model.run(dc_params(0.3, 4096, seed=11, **noisy), tmp_path / "first").bits
    again = model.run(dc_params(0.3, 4096, seed=11, **noisy), tmp_path / "again").bits
    other = model.run(dc_params(0.3, 4096, seed=12, **noisy), tmp_path / "other").bits
    quiet = model.run(dc_params(0.3, 4096, seed=11), tmp_path / "quiet").bits
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert not np.array_equal(first, quiet)


def test_runs_on_one_compile_keep_their_own_parameter_files(tmp_path):
    noisy = {"noise1": 2e-4, "noise2": 2e-4, "comparator_noise": 1e-3}
    binary = model.compile_model(tmp_path / "shared")
    shared = [model.run(dc_params(0.3, 4096, seed=seed, **noisy), tmp_path / "shared" / f"seed_{seed}",
                        binary=binary) for seed in (11, 12)]
    fresh = model.run(dc_params(0.3, 4096, seed=12, **noisy), tmp_path / "fresh")
    assert np.array_equal(shared[1].bits, fresh.bits)
    assert not np.array_equal(shared[0].bits, shared[1].bits)
    assert model.read_params(tmp_path / "shared" / "seed_11" / "model.params")["seed"] == 11
    assert not (tmp_path / "shared" / "seed_11" / "modulator_model.vvp").exists()


def test_model_bench_takes_the_lowest_sndr_over_its_seeds(tmp_path):
    parameters = {**model.IDEAL, "noise1": 3.6e-4}
    del parameters["seed"]
    seeds = (1, 2, 3)
    figures, result, seed, mean_db = model_bench.lowest_over_seeds(parameters, tmp_path, seeds=seeds)

    tone = sndr.Tone(bin=model.SNDR_BIN, amplitude=AMPLITUDE)
    each = [sndr.analyse_bitstream(np.loadtxt(tmp_path / f"seed_{k}" / "bits.txt"), tone).sndr_db for k in seeds]
    print("sndr_db by seed: " + ", ".join(f"{k}: {value:.2f}" for k, value in zip(seeds, each)))
    assert max(each) > min(each)
    assert figures.sndr_db == min(each)
    assert seed == seeds[each.index(min(each))]
    assert mean_db == pytest.approx(sum(each) / len(each), abs=1e-9)
    assert model.read_params(tmp_path / f"seed_{seed}" / "model.params")["seed"] == seed
    assert np.array_equal(result.y1, np.loadtxt(tmp_path / f"seed_{seed}" / "states.txt")[:, 0])


def test_model_bench_refuses_parameters_without_the_feedforward_terms():
    measured = {name: value for name, value in model.IDEAL.items() if name != "reference_y"}
    with pytest.raises(MeasurementError, match="reference_y"):
        model_bench.circuit_parameters(measured)
    assert model_bench.SEEDS == tuple(range(1, 9))


# refused parameters and runs

def test_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert model.run(dc_params(0.5, 64), "run").bits.size == 64


@pytest.mark.parametrize("name", ["late", "transfer1_state", "transfer1_cross", "reference_y"])
def test_missing_parameter_fails(tmp_path, name):
    params = dc_params(0.0, 64)
    del params[name]
    with pytest.raises(ModelError, match=f"missing parameter {name}$"):
        model.run(params, tmp_path)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(ModelError, match="unknown parameter lateness"):
        model.run({**dc_params(0.0, 64), "lateness": 0.1}, tmp_path)


@pytest.mark.parametrize("text", ["0.2x", "abc", "nan", "1 2"])
def test_unparsable_value_fails(tmp_path, text):
    with pytest.raises(ModelError):
        model.run({**dc_params(0.0, 64), "a1": text}, tmp_path)


def test_one_sided_infinite_gain_fails(tmp_path):
    with pytest.raises(ModelError, match="gain pair"):
        model.run(dc_params(0.0, 64, gain1_small=100.0), tmp_path)


def test_model_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text(model.SOURCE.read_text().replace("endmodule", ""))
    monkeypatch.setattr(model, "SOURCE", broken)
    with pytest.raises(ModelError, match="iverilog"):
        model.run(dc_params(0.0, 64), tmp_path / "run")


def test_short_output_fails(tmp_path, monkeypatch):
    short = tmp_path / "short.sv"
    text = model.SOURCE.read_text()
    line = '$fdisplay(bits_file, "%0d", d_next);'
    assert line in text
    short.write_text(text.replace(line, f"if (n > 0) {line}"))
    monkeypatch.setattr(model, "SOURCE", short)
    with pytest.raises(ModelError, match="63 decisions"):
        model.run(dc_params(0.0, 64), tmp_path / "run")


@pytest.mark.parametrize("line", ["a1 0.2 0.3", "lateness 0", "a1 0.2x", "seed 1.5"])
def test_garbled_parameter_file_fails_in_python(tmp_path, line):
    path = tmp_path / "garbled.params"
    path.write_text(f"a2 0.25\n{line}\n")
    with pytest.raises(ModelError):
        model.read_params(path)


# second integrator's state term and the comparator's memory

SECOND = {"transfer2_state": -0.003, "transfer2_late": 0.015, "transfer2_dac": 0.012, "transfer2_previous": 0.002,
          "readout1_gain": 0.997, "readout1_offset": 2e-4, "readout1_dac": 3e-4}


@pytest.mark.parametrize("name", sorted(SECOND))
def test_second_integrator_term_moves_the_states_as_its_equation_says(tmp_path, name):
    params, u, result = fast_tone_run(tmp_path, **REAL, **FEEDFORWARD, **SECOND)
    y1, y2 = predicted_states(params, u, result.bits, result.y1, result.y2)
    assert np.max(np.abs(result.y1 - y1)) < 1e-12
    assert np.max(np.abs(result.y2 - y2)) < 1e-12
    # a readout term moves the held y1 that the run wrote, the others y2
    y1_without, y2_without = predicted_states({**params, name: model.IDEAL[name]}, u, result.bits, result.y1, result.y2)
    assert max(np.max(np.abs(result.y1 - y1_without)), np.max(np.abs(result.y2 - y2_without))) > 1e-5


@pytest.mark.parametrize("memory", [-0.01, 0.01])
def test_comparator_memory_leans_to_the_last_decision(tmp_path, memory):
    # with no noise every decision is the sign of y2 + oc + h D(n) / 2
    params, _, result = fast_tone_run(tmp_path, comparator_offset=2e-3, comparator_memory=memory)
    d = np.concatenate([[1.0], result.bits[:-1]])
    level = result.y2 + 2e-3 + 0.5 * memory * d
    assert np.array_equal(np.where(level >= 0.0, 1, -1), result.bits)
    # and some decisions differ from those the offset alone gives
    assert np.any(np.where(result.y2 + 2e-3 >= 0.0, 1, -1) != result.bits)


def test_replay_of_the_model_by_its_own_states_is_exact(tmp_path):
    # the replay is the product's copy of the model's equations, so driven by a model run's
    # own states, bits and input it must give that run's states back
    changes = {**REAL, **FEEDFORWARD, **SECOND, "comparator_memory": 0.004}
    samples = 256
    params = dc_params(0.37, samples, **changes)
    result = model.run(params, tmp_path, states=True)
    vref = 0.6
    used = np.concatenate([[1.0], result.bits[:-1]])
    figures = replay.replay(params, 0.37, result.y1 * vref, result.y2 * vref, used, vref, discard=32)
    assert figures["replay_y1_max_mv"] < 1e-9
    assert figures["replay_y2_max_mv"] < 1e-9
    assert figures["replay_decisions_missed"] == 0
    # a wrong term in the replay shows as a difference
    wrong = replay.replay({**params, "late": params["late"] + 1e-3}, 0.37, result.y1 * vref, result.y2 * vref, used, vref, discard=32)
    assert wrong["replay_y1_rms_mv"] > 0.05
