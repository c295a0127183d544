import math

import numpy as np
import pytest
from scipy import signal

from ideal_loop import ideal_loop, tone_input
from texel_gauge import sndr
from texel_gauge.measure import MeasurementError

AMPLITUDE = 10.0 ** (-3.0 / 20.0)
TONE = sndr.Tone(bin=25, amplitude=AMPLITUDE)
SAMPLES = sndr.DISCARD + sndr.LENGTH
BAND = sndr.LENGTH // (2 * sndr.OSR)


def sine(tone=TONE, samples=SAMPLES):
    n = np.arange(samples)
    return tone.amplitude * np.sin(2.0 * np.pi * tone.bin * n / tone.length + tone.phase)


def white(rms, seed=7, samples=SAMPLES):
    return np.random.default_rng(seed).normal(0.0, rms, samples)


@pytest.fixture(scope="module")
def ideal_bits():
    bits, _, _ = ideal_loop(tone_input(AMPLITUDE, 25, sndr.LENGTH, SAMPLES))
    return bits


# synthetic records

def test_noisy_sine_reads_its_known_sndr():
    # White noise of variance v puts 2 v/N into each one-sided bin, and the
    # noise sum covers bins 4 to 256 less the tone's seven.
    rms = 1e-3
    noise_bins = BAND - sndr.DC_BINS + 1 - (2 * sndr.LOBE + 1)
    expected = 10.0 * math.log10((AMPLITUDE ** 2 / 2) / (rms ** 2 * 2 * noise_bins / sndr.LENGTH))
    figures = sndr.analyse_record(sine() + white(rms), TONE)
    # about 250 bins in the sum scatter the figure by 0.3 dB rms
    assert figures.sndr_db == pytest.approx(expected, abs=0.5)
    assert figures.signal_dbfs == pytest.approx(-3.0, abs=0.01)
    assert figures.amplitude == pytest.approx(AMPLITUDE, rel=1e-3)


def test_noise_twice_as_large_reads_6_db_lower():
    quiet = sndr.analyse_record(sine() + white(1e-3), TONE)
    loud = sndr.analyse_record(sine() + white(2e-3), TONE)
    assert quiet.sndr_db - loud.sndr_db == pytest.approx(6.02, abs=0.05)


def test_third_harmonic_reads_in_dbc_and_counts_as_distortion():
    n = np.arange(SAMPLES)
    harmonic = AMPLITUDE * 1e-4 * np.sin(2.0 * np.pi * 75 * n / sndr.LENGTH + 0.4)
    clean = sndr.analyse_record(sine() + white(1e-6), TONE)
    distorted = sndr.analyse_record(sine() + harmonic + white(1e-6), TONE)
    assert distorted.hd3_dbc == pytest.approx(-80.0, abs=0.05)
    assert distorted.sndr_db == pytest.approx(80.0, abs=0.1)
    assert clean.sndr_db > 100.0


def test_harmonic_above_the_band_reads_none():
    tone = sndr.Tone(bin=101, amplitude=AMPLITUDE)
    assert sndr.analyse_record(sine(tone) + white(1e-4), tone).hd3_dbc is None


def test_sine_phase_and_record_start_are_followed():
    tone = sndr.Tone(bin=51, amplitude=-0.3, phase=1.0)
    figures = sndr.analyse_record(sine(tone) + white(1e-4), tone)
    assert figures.amplitude == pytest.approx(-0.3, rel=1e-3)


# ideal loop

def test_ideal_loop_reads_as_its_in_band_error(ideal_bits):
    # Reference from first principles: D(n+1) - u(n) of the loop equation is its
    # error alone (the signal transfer is exactly one sample of delay), so its
    # in-band power through a band-edge FIR is the noise, with no FFT or window.
    u = tone_input(AMPLITUDE, 25, sndr.LENGTH, SAMPLES)
    lowpass = signal.firwin(4001, 1.0 / sndr.OSR, window=("kaiser", 10.0))
    in_band = signal.fftconvolve((ideal_bits - u)[sndr.DISCARD:], lowpass, mode="valid")
    reference = 10.0 * math.log10((AMPLITUDE ** 2 / 2) / np.mean(in_band ** 2))
    figures = sndr.analyse_bitstream(ideal_bits, TONE)
    print(f"ideal loop: sndr_db = {figures.sndr_db:.2f}, in-band error reference {reference:.2f} dB")
    # the FIR's transition band and the seven tone bins part the two by about 0.2 dB
    assert figures.sndr_db == pytest.approx(reference, abs=0.5)
    assert 84.0 <= figures.sndr_db <= 87.0


def test_dc_offset_leaves_sndr_alone_and_reads_as_dc(ideal_bits):
    plain = sndr.analyse_record(ideal_bits, TONE)
    for offset in (1e-3, -5e-5):
        shifted = sndr.analyse_record(ideal_bits + offset, TONE)
        assert shifted.sndr_db == pytest.approx(plain.sndr_db, abs=0.01)
        assert shifted.dc - plain.dc == pytest.approx(offset, abs=1e-9)


def test_dc_is_the_mean_of_the_analysed_part(ideal_bits):
    assert sndr.analyse_record(sine() + 0.25 + white(1e-4), TONE).dc == pytest.approx(0.25, abs=1e-5)
    spoiled = ideal_bits.copy()
    spoiled[:sndr.DISCARD] = 1.0
    figures = sndr.analyse_bitstream(spoiled, TONE)
    assert figures.dc == np.mean(ideal_bits[sndr.DISCARD:])


# refused records

def test_inverted_bitstream_fails(ideal_bits):
    with pytest.raises(MeasurementError, match="sign swapped"):
        sndr.analyse_bitstream(-ideal_bits, TONE)


def test_stimulus_of_the_other_sign_fails(ideal_bits):
    with pytest.raises(MeasurementError, match="sign swapped"):
        sndr.analyse_bitstream(ideal_bits, sndr.Tone(bin=25, amplitude=-AMPLITUDE))


def test_truncated_record_fails(ideal_bits):
    with pytest.raises(MeasurementError, match="needed"):
        sndr.analyse_bitstream(ideal_bits[:-1], TONE)


@pytest.mark.parametrize("value", [0.0, 0.5, 2.0, float("nan"), float("inf")])
def test_value_other_than_plus_or_minus_one_fails(ideal_bits, value):
    garbled = ideal_bits.copy()
    garbled[5000] = value
    with pytest.raises(MeasurementError):
        sndr.analyse_bitstream(garbled, TONE)


def test_non_finite_real_record_fails():
    record = sine() + white(1e-3)
    record[40000] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        sndr.analyse_record(record, TONE)


@pytest.mark.parametrize("bin", [25.6, 24.5])
def test_incoherent_tone_fails(bin):
    tone = sndr.Tone(bin=bin, amplitude=AMPLITUDE)
    with pytest.raises(MeasurementError, match="coherent"):
        sndr.analyse_record(sine(tone) + white(1e-4), tone)


@pytest.mark.parametrize("bin", [0, 1, 3, 5, 254, 300])
def test_tone_in_the_dc_lobe_or_outside_the_band_fails(bin):
    tone = sndr.Tone(bin=bin, amplitude=AMPLITUDE)
    with pytest.raises(MeasurementError, match="DC lobe|outside the band"):
        sndr.analyse_record(sine(tone) + white(1e-4), tone)


@pytest.mark.parametrize("scale", [1.15, 0.87, 0.0])
def test_tone_more_than_1_db_off_fails(ideal_bits, scale):
    # 1.15 and 0.87 lie 1.2 dB either side of the stimulus, 0.0 is a lost tone
    record = sine() * scale + white(1e-4)
    with pytest.raises(MeasurementError, match="dB off"):
        sndr.analyse_record(record, TONE)


@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_tone_within_1_db_reads(scale):
    figures = sndr.analyse_record(sine() * scale + white(1e-4), TONE)
    assert figures.amplitude == pytest.approx(AMPLITUDE * scale, rel=1e-3)


def test_record_with_no_noise_in_band_fails():
    with pytest.raises(MeasurementError, match="no noise"):
        sndr.analyse_record(np.zeros(SAMPLES), TONE)
