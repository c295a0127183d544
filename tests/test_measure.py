import numpy as np
import pytest

from texel_gauge import measure
from texel_gauge.measure import MeasurementError


def first_order_bits(u, count):
    """Bitstream of an ideal first-order loop with a DC input."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1.0 if state >= 0 else -1.0
        state += u - bit
        bits.append(bit)
    return np.array(bits)


# weighted mean

def test_weighted_mean_tracks_dc_input():
    for u in (-0.6, 0.0, 0.37, 0.6):
        bits = first_order_bits(u, 256)
        assert measure.weighted_mean(bits) == pytest.approx(u, abs=0.01)


def test_error_sign_follows_the_bits():
    bits = first_order_bits(0.3, 256)
    assert measure.dc_error_pct(bits, 0.2) == pytest.approx(10.0, abs=1.0)
    assert measure.dc_error_pct(bits, 0.4) == pytest.approx(-10.0, abs=1.0)


def test_discarded_samples_carry_no_weight():
    bits = first_order_bits(0.0, 256)
    spoiled = bits.copy()
    spoiled[:32] = 1.0
    assert measure.weighted_mean(spoiled) == measure.weighted_mean(bits)
    spoiled[32] = -spoiled[32]
    assert measure.weighted_mean(spoiled) != measure.weighted_mean(bits)


def test_weights_are_triangular_not_flat():
    bits = -np.ones(256)
    bits[32:144] = 1.0
    # the first half of the window weighs as much as the second
    assert measure.weighted_mean(bits) == pytest.approx(0.0, abs=0.01)
    bits = -np.ones(256)
    bits[32:88] = 1.0
    bits[200:256] = 1.0
    # the ends carry less weight than the middle, so a flat mean of 0 reads negative
    assert measure.weighted_mean(bits) < -0.3


def test_window_with_nothing_left_fails():
    with pytest.raises(MeasurementError):
        measure.weighted_mean(np.ones(16), discard=32, count=16)


def test_short_or_garbled_bitstream_fails():
    with pytest.raises(MeasurementError):
        measure.weighted_mean(np.ones(200))
    bits = first_order_bits(0.1, 256)
    bits[50] = 0.0
    with pytest.raises(MeasurementError):
        measure.weighted_mean(bits)


def test_bits_from_levels():
    assert list(measure.bits_from_levels([0.0, 1.2, 0.1, 1.1], 1.2)) == [-1, 1, -1, 1]
    with pytest.raises(MeasurementError):
        measure.bits_from_levels([0.0, 0.6], 1.2)


# held peak

def test_held_peak_takes_magnitude_in_both_orders():
    assert measure.held_peak([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert measure.held_peak([-0.1, 0.3, -0.2]) == pytest.approx(0.3)
    assert measure.held_peak([0.2, -0.1]) == measure.held_peak([-0.1, 0.2])


def test_held_peak_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.held_peak([])
    with pytest.raises(MeasurementError):
        measure.held_peak([0.1, np.nan])


def test_sample_interpolates_inside_record_only():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 4.0])
    assert measure.sample(t, v, [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(MeasurementError):
        measure.sample(t, v, [2.5])


# overshoot

def second_order_step(zeta, t, amplitude=1.0):
    wn = 2 * np.pi
    wd = wn * np.sqrt(1 - zeta**2)
    phi = np.arccos(zeta)
    return amplitude * (1 - np.exp(-zeta * wn * t) * np.sin(wd * t + phi) / np.sqrt(1 - zeta**2))


def test_overshoot_of_known_second_order_step():
    t = np.linspace(0, 20, 20001)
    zeta = 0.5
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    assert measure.overshoot_pct(t, second_order_step(zeta, t), 0.0, 20.0) == pytest.approx(expected, rel=0.01)


def test_overshoot_independent_of_step_sign():
    t = np.linspace(0, 20, 20001)
    up = measure.overshoot_pct(t, second_order_step(0.6, t), 0.0, 20.0)
    down = measure.overshoot_pct(t, -second_order_step(0.6, t), 0.0, 20.0)
    assert up == pytest.approx(down)
    assert up > 5.0


def test_overshoot_of_first_order_step_is_zero():
    t = np.linspace(0, 10, 1001)
    assert measure.overshoot_pct(t, 1 - np.exp(-t), 0.0, 10.0) == 0.0


def test_overshoot_without_step_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        measure.overshoot_pct(t, np.zeros(11), 0.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.overshoot_pct(t, np.ones(11), 0.5, 2.0)


# energy

def test_energy_of_constant_current():
    t = np.linspace(0, 1e-6, 101)
    i = np.full(101, 2e-6)
    assert measure.energy(t, i, 1.2, 0.0, 1e-6) == pytest.approx(2.4e-12)
    assert measure.energy(t, i, 1.2, 0.25e-6, 0.75e-6) == pytest.approx(1.2e-12)


def test_energy_keeps_the_sign_of_the_current():
    t = np.linspace(0, 1e-6, 101)
    assert measure.energy(t, -np.full(101, 1e-6), 1.0, 0.0, 1e-6) == pytest.approx(-1e-12)


def test_energy_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.energy(t, np.ones(11), 1.0, 0.0, 2e-6)
    with pytest.raises(MeasurementError):
        measure.energy(t, np.ones(10), 1.0, 0.0, 1e-6)


# decision time

def test_decision_time_from_strobe_edge():
    t = np.linspace(0, 10e-9, 10001)
    strobe = np.where(t > 2e-9, 1.2, 0.0)
    outp = np.where(t > 5e-9, 0.0, 1.2)
    outn = np.full_like(t, 1.2)
    assert measure.decision_time(t, strobe, outp, outn, 1.2) == pytest.approx(3e-9, abs=2e-12)
    # the first output to fall decides, in either order
    outn = np.where(t > 4e-9, 0.0, 1.2)
    assert measure.decision_time(t, strobe, outp, outn, 1.2) == pytest.approx(2e-9, abs=2e-12)
    assert measure.decision_time(t, strobe, outn, outp, 1.2) == pytest.approx(2e-9, abs=2e-12)


def test_undecided_comparator_fails():
    t = np.linspace(0, 10e-9, 101)
    strobe = np.where(t > 2e-9, 1.2, 0.0)
    high = np.full_like(t, 1.2)
    with pytest.raises(MeasurementError):
        measure.decision_time(t, strobe, high, high, 1.2)


# start-up

def test_settled_cycle_counts_from_the_first_auto_zero():
    from texel_gauge.startup import settled_cycle
    final = np.array([0.5, 0.3])
    biases = np.array([final + 0.05, final + 0.004, final, final, final])
    assert settled_cycle(biases) == 3
    assert settled_cycle(np.array([final] * 5)) == 1


def test_settled_cycle_sees_a_late_excursion_in_either_column():
    from texel_gauge.startup import settled_cycle
    biases = np.array([[0.5, 0.3]] * 6)
    biases[4, 1] += 0.002
    assert settled_cycle(biases) == 6
    swapped = biases[:, ::-1]
    assert settled_cycle(swapped) == 6


def test_settled_cycle_needs_a_record():
    from texel_gauge.startup import settled_cycle
    with pytest.raises(MeasurementError):
        settled_cycle(np.array([[0.5, 0.3]]))


# crossings

def test_crossing_finds_each_edge_once_in_order():
    t = np.linspace(0, 10, 1001)
    v = np.sin(2 * np.pi * t / 4)
    first = measure.crossing(t, v, 0.5, 0.0, rising=True)
    second = measure.crossing(t, v, 0.5, first, rising=True)
    assert first == pytest.approx(1 / 3, abs=1e-3)
    assert second == pytest.approx(4 + 1 / 3, abs=1e-3)
    falling = measure.crossing(t, v, 0.5, 0.0, rising=False)
    assert falling == pytest.approx(5 / 3, abs=1e-3)


def test_crossing_never_returns_a_time_before_after():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 1.0])
    edge = measure.crossing(t, v, 0.5, 0.0, rising=True)
    assert edge == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        measure.crossing(t, v, 0.5, edge, rising=True)


def test_overshoot_from_a_held_initial_value_ignores_a_kick_against_the_step():
    t = np.linspace(0, 20, 20001)
    response = second_order_step(0.5, t)
    kicked = response - 2.0 * np.exp(-t / 0.05)
    clean = measure.overshoot_pct(t, response, 0.0, 20.0)
    assert measure.overshoot_pct(t, kicked, 0.0, 20.0, initial=0.0) == pytest.approx(clean, rel=0.01)
    # measured from the kicked start the step looks three times larger
    assert measure.overshoot_pct(t, kicked, 0.0, 20.0) < clean / 2


def test_sample_energy_sums_every_source_over_the_fourth_sample():
    from texel_gauge.energy import sample_energy
    fs = 2e6
    t = np.linspace(0, 4 / fs, 4001)
    # 1 uA out of vdd during the measured sample only, 0.5 uA back into refn throughout
    vdd_current = np.where(t >= 3 / fs, -1e-6, 0.0)
    currents = {"vdd": vdd_current, "refp": np.zeros_like(t), "refn": np.full_like(t, 0.5e-6), "vcm": np.zeros_like(t)}
    volts = {"vdd": 1.2, "refp": 0.8, "refn": 0.2, "vcm": 0.5}
    expected = 1.2 * 1e-6 / fs - 0.2 * 0.5e-6 / fs
    assert sample_energy(t, currents, volts, fs) == pytest.approx(expected, rel=0.01)
