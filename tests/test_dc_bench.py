import numpy as np
import pytest

from texel_gauge import dc_bench, loop_fit
from texel_gauge.measure import MeasurementError

FS = 2e6
TCLK = 1 / (16 * FS)
VDD = 1.2
VREF = 0.6


def synthetic_run(u, samples=64, drop_strobe=None, a1=0.2, m=0.0, a2=0.25, b=0.2):
    """Phase lines, bitstream and integrator outputs of the ideal loop on a 100-points-per-slot grid.

    Sample k runs from the strobe in slot 14 to the next one. y1 takes its new value in
    slots 1 to 6 and y2 in slots 8 to 13, and each output is
    disturbed by 30 mV after the amplifier releases it, which the held figures must not see.
    """
    t = np.arange(0, (samples + 4) * 16 * TCLK, TCLK / 100)
    slot = np.floor(t / TCLK + 1e-6).astype(int)
    in_sample = slot % 16
    cmp = np.where(in_sample == 14, VDD, 0.0)
    res1 = np.where(in_sample == 7, VDD, 0.0)

    # phases held in reset until en, as the phase generator does
    reset = slot < 16
    cmp[reset] = 0.0
    res1[reset] = VDD
    if drop_strobe is not None:
        cmp[(slot // 16 == drop_strobe) & (in_sample == 14)] = 0.0

    # the first strobe is in slot 30; loop sample k starts there
    y1_held, y2_held, d = loop_fit.ideal_loop(u, samples + 4, a1=a1, m=m, a2=a2, b=b)
    sample = (slot - 30) // 16
    index = np.clip(sample, 0, None)
    phase = (slot - 30) % 16
    before1 = np.where(index > 0, y1_held[index - 1], 0.0)
    before2 = np.where(index > 0, y2_held[index - 1], 0.0)
    y1 = np.where(phase >= 3, y1_held[index], before1)
    y2 = np.where(phase >= 10, y2_held[index], before2)
    y1 = np.where(sample < 0, 0.0, VREF * y1)
    y2 = np.where(sample < 0, 0.0, VREF * y2)
    y1 = y1 + np.where(phase == 9, 0.03, 0.0)
    y2 = y2 + np.where(phase == 0, 0.03, 0.0)
    bit = np.where(d[np.clip((slot - 31) // 16, 0, None)] > 0, VDD, 0.0)
    waves = {
        "bit": bit, "ph_cmp": cmp, "ph_res1": res1,
        "xcore.y1p": 0.5 + y1 / 2, "xcore.y1n": 0.5 - y1 / 2,
        "xcore.y2p": 0.5 + y2 / 2, "xcore.y2n": 0.5 - y2 / 2,
    }
    return t, waves, (y1_held, y2_held, d)


def test_figures_of_the_ideal_loop():
    t, waves, (y1, y2, d) = synthetic_run(0.3)
    result = dc_bench.figures(t, waves, FS, 0.3, VDD, samples=64, vref=VREF)
    assert result["error_pct"] < 2.0
    assert result["int1_peak_mv"] == pytest.approx(1e3 * VREF * np.abs(y1[:64]).max(), rel=1e-6)
    assert result["int2_peak_mv"] == pytest.approx(1e3 * VREF * np.abs(y2[:64]).max(), rel=1e-6)
    assert result["int1_mean_mv"] == pytest.approx(1e3 * VREF * y1[8:64].mean(), rel=1e-6)
    assert result["fit_a1_dac"] == pytest.approx(0.2, rel=1e-6)
    assert result["fit_a1_input"] == pytest.approx(0.2, rel=1e-6)
    assert result["fit_m"] == pytest.approx(0.0, abs=1e-6)
    assert result["fit_a2"] == pytest.approx(0.25, rel=1e-6)
    assert result["fit_b"] == pytest.approx(0.2, rel=1e-6)
    assert result["int1_released_peak_mv"] > result["int1_peak_mv"] + 20


def test_known_coefficients_are_read_back():
    t, waves, _ = synthetic_run(-0.45, a1=0.22, m=0.08, a2=0.31, b=0.17)
    result = dc_bench.figures(t, waves, FS, -0.45, VDD, samples=64, vref=VREF)
    assert result["fit_a1_dac"] == pytest.approx(0.22, rel=1e-6)
    assert result["fit_m"] == pytest.approx(0.08, rel=1e-6)
    assert result["fit_a2"] == pytest.approx(0.31, rel=1e-6)
    assert result["fit_b"] == pytest.approx(0.17, rel=1e-6)


def test_wrong_input_reads_as_error():
    t, waves, _ = synthetic_run(0.3)
    result = dc_bench.figures(t, waves, FS, -0.3, VDD, samples=64)
    assert result["error_signed_pct"] == pytest.approx(60.0, abs=3.0)
    assert result["error_pct"] == pytest.approx(60.0, abs=3.0)


def test_a_missing_strobe_fails():
    t, waves, _ = synthetic_run(0.3, drop_strobe=20)
    with pytest.raises(MeasurementError):
        dc_bench.figures(t, waves, FS, 0.3, VDD, samples=64)


def test_a_short_record_fails():
    t, waves, _ = synthetic_run(0.3, samples=32)
    with pytest.raises(MeasurementError):
        dc_bench.figures(t, waves, FS, 0.3, VDD, samples=64)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(MeasurementError):
        dc_bench.read_waves(path, dc_bench.PROBES)
