import math
from pathlib import Path

import numpy as np
import pytest

from ideal_loop import ideal_loop, tone_input
from texel_gauge import model, sndr
from texel_gauge.model import ModelError

AMPLITUDE = 10.0 ** (-3.0 / 20.0)
ROOT = Path(__file__).resolve().parent.parent


def dc_params(dc, samples, **changes):
    return {**model.IDEAL, **changes, **model.dc_stimulus(dc, samples)}


def tone_params(samples, **changes):
    return {**model.IDEAL, **changes, **model.tone_stimulus(), "samples": samples}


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


# refused parameters and runs

def test_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert model.run(dc_params(0.5, 64), "run").bits.size == 64


def test_missing_parameter_fails(tmp_path):
    params = dc_params(0.0, 64)
    del params["late"]
    with pytest.raises(ModelError, match="missing parameter late"):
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
