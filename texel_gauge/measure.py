"""Figures computed from simulated waveforms and bitstreams."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value vectors differ in shape")
    if t.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t, v


def sample(t, v, times):
    """Waveform values at the given instants, which must lie inside the record."""
    t, v = _checked(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasurementError("no sampling instants")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError("sampling instant outside the record")
    return np.interp(times, t, v)


def bits_from_levels(levels, vdd):
    """Logic levels to +1/-1; a level between 30 % and 70 % of vdd is undecided."""
    levels = np.asarray(levels, dtype=float)
    high = levels > 0.7 * vdd
    low = levels < 0.3 * vdd
    if not np.all(high | low):
        bad = int(np.count_nonzero(~(high | low)))
        raise MeasurementError(f"{bad} bit samples lie between the logic levels")
    return np.where(high, 1.0, -1.0)


def triangular_weights(count):
    k = np.arange(count)
    return np.minimum(k + 1, count - k).astype(float)


def weighted_mean(bits, discard=32, count=256):
    """Triangular-weighted mean of a +1/-1 bitstream over samples discard..count-1."""
    bits = np.asarray(bits, dtype=float)
    if not 0 <= discard < count:
        raise MeasurementError(f"nothing left after discarding {discard} of {count} samples")
    if bits.size < count:
        raise MeasurementError(f"bitstream holds {bits.size} samples, {count} needed")
    if not np.all(np.isin(bits[:count], (-1.0, 1.0))):
        raise MeasurementError("bitstream holds a value other than +1 or -1")
    kept = bits[discard:count]
    weights = triangular_weights(kept.size)
    return float(np.dot(weights, kept) / weights.sum())


def dc_error_pct(bits, dcin, discard=32, count=256):
    """Error of the weighted mean against the input, in % of full scale."""
    return 100.0 * (weighted_mean(bits, discard, count) - dcin)


def held_peak(values):
    """Largest magnitude of a set of held samples."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite held samples")
    return float(np.max(np.abs(values)))


def overshoot_pct(t, v, t_step, t_end, initial=None):
    """Overshoot of a step response between t_step and t_end, in % of the step.

    The step runs from initial (by default the value at t_step) to the value at t_end,
    so its sign does not matter. Only excursion past the final value in the direction
    of the step counts, so a kick against the step at its start is not overshoot.
    """
    t, v = _checked(t, v)
    if not t[0] <= t_step < t_end <= t[-1]:
        raise MeasurementError("step window outside the record")
    start, final = np.interp([t_step, t_end], t, v)
    if initial is not None:
        start = float(initial)
    step = final - start
    if abs(step) < 1e-9:
        raise MeasurementError("no step between the window's ends")
    inside = (t >= t_step) & (t <= t_end)
    excursion = (v[inside] - final) * np.sign(step)
    return float(max(0.0, excursion.max()) / abs(step) * 100.0)


def energy(t, current, volts, t_start, t_end):
    """Energy delivered by a source at constant voltage between two instants.

    current is the current out of the source's positive terminal into the circuit.
    """
    t, current = _checked(t, current)
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasurementError("energy window outside the record")
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < t_end)], [t_end]))
    values = np.interp(grid, t, current)
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return volts * charge


def crossing(t, v, level, after, rising):
    """First time after a given instant at which v crosses level in one direction."""
    t, v = _checked(t, v)
    sign = 1.0 if rising else -1.0
    above = sign * (v - level) > 0
    candidates = np.nonzero(~above[:-1] & above[1:] & (t[1:] > after))[0]
    for k in candidates:
        t0, t1, v0, v1 = t[k], t[k + 1], v[k], v[k + 1]
        at = t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at > after:
            return float(at)
    raise MeasurementError("no crossing found")


def decision_time(t, strobe, outp, outn, vdd, after=0.0):
    """Time from the strobe's rising mid-rail crossing to the first output crossing mid-rail."""
    t_strobe = crossing(t, strobe, vdd / 2, after, rising=True)
    times = []
    for out in (outp, outn):
        t_o, out = _checked(t, out)
        start = np.interp(t_strobe, t_o, out)
        try:
            times.append(crossing(t_o, out, vdd / 2, t_strobe, rising=start < vdd / 2))
        except MeasurementError:
            continue
    if not times:
        raise MeasurementError("no output decided after the strobe")
    return min(times) - t_strobe
