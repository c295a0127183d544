import numpy as np
import pytest

from texel_gauge import dc_bench
from texel_gauge.measure import MeasurementError

FS = 2e6
TCLK = 1 / (16 * FS)
VDD = 1.2


def synthetic_run(u, samples=64, drop_strobe=None):
    """Phase lines, a first-order bitstream and held outputs on a 20-points-per-slot grid."""
    t = np.arange(0, (samples + 4) * 16 * TCLK, TCLK / 20)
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

    # decision k is made at strobe k and held from slot 15 on
    state, decisions = 0.0, []
    for _ in range(samples + 4):
        bit = 1.0 if state >= 0 else -1.0
        state += u - bit
        decisions.append(bit)
    index = np.clip((slot - 31) // 16, 0, None)
    bit = np.where(np.array(decisions)[index] > 0, VDD, 0.0)
    y1 = 0.05 * np.sin(slot / 16.0)
    waves = {
        "bit": bit, "ph_cmp": cmp, "ph_res1": res1,
        "xcore.y1p": 0.5 + y1 / 2, "xcore.y1n": 0.5 - y1 / 2,
        "xcore.y2p": 0.5 - y1 / 4, "xcore.y2n": 0.5 + y1 / 4,
    }
    return t, waves


def test_figures_of_a_first_order_stream():
    t, waves = synthetic_run(0.3)
    result = dc_bench.figures(t, waves, FS, 0.3, VDD, samples=64)
    assert result["error_pct"] < 2.0
    assert result["int1_peak_mv"] == pytest.approx(50.0, abs=1.0)
    assert result["int2_peak_mv"] == pytest.approx(25.0, abs=0.5)


def test_wrong_input_reads_as_error():
    t, waves = synthetic_run(0.3)
    result = dc_bench.figures(t, waves, FS, -0.3, VDD, samples=64)
    assert result["error_signed_pct"] == pytest.approx(60.0, abs=3.0)
    assert result["error_pct"] == pytest.approx(60.0, abs=3.0)


def test_a_missing_strobe_fails():
    t, waves = synthetic_run(0.3, drop_strobe=20)
    with pytest.raises(MeasurementError):
        dc_bench.figures(t, waves, FS, 0.3, VDD, samples=64)


def test_a_short_record_fails():
    t, waves = synthetic_run(0.3, samples=32)
    with pytest.raises(MeasurementError):
        dc_bench.figures(t, waves, FS, 0.3, VDD, samples=64)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(MeasurementError):
        dc_bench.read_waves(path, dc_bench.PROBES)
