import numpy as np
import pytest

from texel_gauge import loop_fit
from texel_gauge.measure import MeasurementError

VREF = 0.6


def record(u, count=200, **coefficients):
    y1, y2, d = loop_fit.ideal_loop(u, count, **coefficients)
    return y1 * VREF, y2 * VREF, d


def test_nominal_loop_is_recovered():
    y1, y2, d = record(0.3)
    result = loop_fit.fit(y1, y2, d, 0.3, VREF)
    assert result["a1_dac"] == pytest.approx(0.2, abs=1e-9)
    assert result["a1_input"] == pytest.approx(0.2, abs=1e-9)
    assert result["m"] == pytest.approx(0.0, abs=1e-9)
    assert result["a2"] == pytest.approx(0.25, abs=1e-9)
    assert result["b"] == pytest.approx(0.2, abs=1e-9)
    assert result["residue1_mv"] < 1e-6
    assert result["residue2_mv"] < 1e-6


def test_known_leaky_coefficients_are_recovered():
    y1, y2, d = record(-0.45, a1=0.22, m=0.08, a2=0.31, b=0.17)
    result = loop_fit.fit(y1, y2, d, -0.45, VREF)
    assert result["a1_dac"] == pytest.approx(0.22, rel=1e-6)
    assert result["a1_input"] == pytest.approx(0.22, rel=1e-6)
    assert result["m"] == pytest.approx(0.08, rel=1e-6)
    assert result["a2"] == pytest.approx(0.31, rel=1e-6)
    assert result["b"] == pytest.approx(0.17, rel=1e-6)


def test_a_factor_of_two_and_a_swapped_sign_show():
    y1, y2, d = record(0.3, a1=0.4)
    assert loop_fit.fit(y1, y2, d, 0.3, VREF)["a1_dac"] == pytest.approx(0.4, rel=1e-6)
    y1, y2, d = record(0.3)
    result = loop_fit.fit(-y1, -y2, d, 0.3, VREF)
    assert result["a1_dac"] == pytest.approx(-0.2, rel=1e-6)


def test_reference_scales_the_coefficients_not_the_residue():
    y1, y2, d = record(0.3, a1=0.22, m=0.05)
    rng = np.random.default_rng(7)
    noisy = y1 + rng.normal(0, 1e-3, y1.size)
    result = loop_fit.fit(noisy, y2, d, 0.3, VREF)
    assert result["residue1_mv"] == pytest.approx(1.4, rel=0.25)
    half = loop_fit.fit(noisy, y2, d, 0.3, VREF / 2)
    assert half["a1_dac"] == pytest.approx(2 * result["a1_dac"], rel=1e-9)


def test_zero_input_leaves_out_the_input_term():
    y1, y2, d = record(0.0)
    result = loop_fit.fit(y1, y2, d, 0.0, VREF)
    assert "a1_input" not in result
    assert result["a1_dac"] == pytest.approx(0.2, abs=1e-9)


def test_garbled_records_fail():
    y1, y2, d = record(0.3)
    with pytest.raises(MeasurementError):
        loop_fit.fit(y1[:-1], y2, d, 0.3, VREF)
    with pytest.raises(MeasurementError):
        loop_fit.fit(y1[:8], y2[:8], d[:8], 0.3, VREF)
    bad = y1.copy()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        loop_fit.fit(bad, y2, d, 0.3, VREF)
    levels = np.where(d > 0, 1.2, 0.0)
    with pytest.raises(MeasurementError):
        loop_fit.fit(y1, y2, levels, 0.3, VREF)
    with pytest.raises(MeasurementError):
        loop_fit.fit(y1, y2, np.ones_like(d), 0.3, VREF)
