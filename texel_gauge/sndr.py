"""SNDR of a modulator record against its coherent test tone."""

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

from texel_gauge.measure import MeasurementError

OSR = 128
DISCARD = 1024
LENGTH = 65536

# Bins 0 to 3 hold the window's DC lobe, and a coherent tone under the
# four-term Blackman-Harris window lands in its own bin and three either side.
DC_BINS = 4
LOBE = 3

FULL_SCALE_POWER = 0.5
AMPLITUDE_TOLERANCE_DB = 1.0


@dataclass(frozen=True)
class Tone:
    """Stimulus u(n) = amplitude sin(2 pi bin n / length + phase).

    n counts from the record's first sample, discarded ones included, and the
    amplitude is signed and in units of full scale.
    """

    bin: float
    amplitude: float
    length: int = LENGTH
    phase: float = 0.0


@dataclass(frozen=True)
class Figures:
    """In-band figures of a record.

    noise_dbfs holds noise and distortion, hd3_dbc is None when the third
    harmonic lies above the band, and amplitude is the tone's signed share in
    the stimulus's own phase.
    """

    sndr_db: float
    signal_dbfs: float
    noise_dbfs: float
    hd3_dbc: float | None
    dc: float
    amplitude: float
    bin: int
    band_bins: int

    def as_dict(self):
        return asdict(self)


def _db(ratio):
    return 10.0 * math.log10(ratio)


def _tone_bin(tone, length, band_bins):
    if not math.isfinite(tone.bin) or tone.length <= 0:
        raise MeasurementError(f"tone bin {tone.bin} over {tone.length} samples is not a tone")
    cycles = tone.bin * length / tone.length
    k = round(cycles)
    if abs(cycles - k) > 1e-9:
        raise MeasurementError(f"tone of {cycles:.6g} cycles in {length} samples is not coherent")
    if k < DC_BINS:
        raise MeasurementError(f"tone bin {k} lies in the DC lobe, bins 0 to {DC_BINS - 1}")
    if k - LOBE < DC_BINS:
        raise MeasurementError(f"tone bin {k} spreads into the DC lobe, bins 0 to {DC_BINS - 1}")
    if k + LOBE > band_bins:
        raise MeasurementError(f"tone bin {k} lies outside the band of {band_bins} bins")
    return k


def analyse_record(record, tone, osr=OSR, discard=DISCARD, length=LENGTH):
    """Figures of a real-valued record in full-scale units."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise MeasurementError("record is not one-dimensional")
    if discard < 0 or osr < 1 or length // (2 * osr) < DC_BINS + 2 * LOBE + 1:
        raise MeasurementError(f"record plan of {discard} + {length} samples at OSR {osr} leaves no band")
    if record.size < discard + length:
        raise MeasurementError(f"record holds {record.size} samples, {discard} + {length} needed")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds a non-finite value")
    band_bins = length // (2 * osr)
    k = _tone_bin(tone, length, band_bins)

    # spectrum, scaled so that a sine of amplitude A sums to A^2/2
    x = record[discard:discard + length]
    window = blackmanharris(length, sym=False)
    spectrum = np.fft.rfft(x * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (length * np.sum(window ** 2))

    signal_bins = np.arange(k - LOBE, k + LOBE + 1)
    band = np.zeros(power.size, dtype=bool)
    band[DC_BINS:band_bins + 1] = True
    band[signal_bins] = False
    signal = float(np.sum(power[signal_bins]))
    noise = float(np.sum(power[band]))
    if noise <= 0.0:
        raise MeasurementError("record holds no noise in the band")

    # Project the tone onto the stimulus's own phase at the first analysed
    # sample, so that an inverted or lost signal reads as a wrong amplitude.
    start = 2.0 * math.pi * tone.bin * discard / tone.length + tone.phase
    phasor = 2.0 * spectrum[k] / np.sum(window)
    in_phase = float(np.real(phasor * 1j * np.exp(-1j * start)))
    if tone.amplitude == 0.0:
        raise MeasurementError("stimulus has no tone")
    ratio = in_phase / tone.amplitude
    reading = f"tone reads {in_phase:.4g} against a stimulus of {tone.amplitude:.4g}"
    error_db = 20.0 * math.log10(abs(ratio)) if ratio != 0.0 else -math.inf
    if abs(error_db) > AMPLITUDE_TOLERANCE_DB:
        raise MeasurementError(f"{reading}, {error_db:+.2f} dB off")
    if ratio < 0.0:
        raise MeasurementError(f"{reading}, sign swapped")

    hd3_dbc = None
    if 3 * k + LOBE <= band_bins:
        hd3_dbc = _db(float(np.sum(power[3 * k - LOBE:3 * k + LOBE + 1])) / signal)

    return Figures(
        sndr_db=_db(signal / noise),
        signal_dbfs=_db(signal / FULL_SCALE_POWER),
        noise_dbfs=_db(noise / FULL_SCALE_POWER),
        hd3_dbc=hd3_dbc,
        dc=float(np.mean(x)),
        amplitude=in_phase,
        bin=k,
        band_bins=band_bins,
    )


def analyse_bitstream(bits, tone, osr=OSR, discard=DISCARD, length=LENGTH):
    """Figures of a +1/-1 bitstream."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1:
        raise MeasurementError("bitstream is not one-dimensional")
    if not np.all(np.isfinite(bits)):
        raise MeasurementError("bitstream holds a non-finite value")
    if not np.all((bits == 1.0) | (bits == -1.0)):
        raise MeasurementError("bitstream holds a value other than +1 or -1")
    return analyse_record(bits, tone, osr, discard, length)
