"""Loop coefficients that a run's held integrator outputs really follow."""

import numpy as np

from texel_gauge.measure import MeasurementError

# fewer samples leave the three-column fit of y1 poorly conditioned
MIN_SAMPLES = 16
# a fit whose columns are closer to dependent than this is not reported
CONDITION_LIMIT = 1e3


def _checked_record(y1, y2, d):
    y1 = np.asarray(y1, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    d = np.asarray(d, dtype=float)
    if y1.ndim != 1 or y1.shape != y2.shape or y1.shape != d.shape:
        raise MeasurementError("held outputs and decisions differ in length")
    if y1.size < MIN_SAMPLES:
        raise MeasurementError(f"{y1.size} samples, at least {MIN_SAMPLES} needed for the fit")
    if not (np.all(np.isfinite(y1)) and np.all(np.isfinite(y2))):
        raise MeasurementError("a held output is not finite")
    if not np.all(np.isin(d, (-1.0, 1.0))):
        raise MeasurementError("a decision is not +1 or -1")
    return y1, y2, d


def _solve(columns, target, what):
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError(f"{what}: the decisions do not vary enough to separate the terms")
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residue = target - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residue**2)))


def fit(y1, y2, d, u, vref):
    """Fit y1(n) - y1(n-1) = c1 - a1 ((1 - m) D(n) + m D(n-1)) and y2(n) - y2(n-1) = c2 + a2 (y1(n) - b D(n)).

    y1 and y2 are the held differential outputs of sample n in volts, d the decision D(n)
    that both integrators used in sample n, u the dc input in units of full scale and vref
    the differential reference in volts. With a dc input the input term is the constant
    c1, so a1_input = c1 / u, which is left out at u = 0.
    """
    y1, y2, d = _checked_record(y1, y2, d)
    if not vref > 0:
        raise MeasurementError("the reference must be positive")
    y1 = y1 / vref
    y2 = y2 / vref

    # first integrator, from sample 1 on
    step1 = np.diff(y1)
    ones = np.ones(step1.size)
    (c1, now, late), residue1 = _solve([ones, d[1:], d[:-1]], step1, "first integrator")
    a1 = -(now + late)
    if abs(a1) < 1e-6:
        raise MeasurementError("first integrator: no DAC term found")
    result = {
        "a1_dac": a1,
        "m": late / (now + late),
        "c1": c1,
        "residue1_mv": 1e3 * vref * residue1,
    }
    if u != 0:
        result["a1_input"] = c1 / u

    # The same fit with a term in y1(n-1). A leak or a held-state kick follows y1(n-1), which
    # moves with D(n-1), so the fit above reads it as a late share. A record whose decisions
    # repeat with a short period leaves y1(n-1) a mix of the D columns, and then it is left out.
    columns = np.column_stack([ones, d[1:], d[:-1], y1[:-1]])
    if np.linalg.cond(columns) < CONDITION_LIMIT:
        (_, now_state, late_state, state), _ = _solve(list(columns.T), step1, "first integrator")
        result["m_state"] = late_state / (now_state + late_state)
        result["state"] = state

    # second integrator
    step2 = np.diff(y2)
    (c2, gain, dac), residue2 = _solve([np.ones(step2.size), y1[1:], d[1:]], step2, "second integrator")
    if abs(gain) < 1e-6:
        raise MeasurementError("second integrator: no y1 term found")
    result.update({
        "a2": gain,
        "b": -dac / gain,
        "c2": c2,
        "residue2_mv": 1e3 * vref * residue2,
    })
    return result


def ideal_loop(u, count, a1=0.2, m=0.0, a2=0.25, b=0.2, y1_start=0.0, y2_start=0.0):
    """Held outputs (in units of vref) and decisions of the loop equation with a dc input.

    D(n) is the decision used in sample n, sign(y2(n-1)), with D(0) = +1.
    """
    y1 = np.empty(count)
    y2 = np.empty(count)
    d = np.empty(count)
    previous_y1, previous_y2, previous_d = y1_start, y2_start, 1.0
    for n in range(count):
        d[n] = 1.0 if previous_y2 >= 0 else -1.0
        dac = (1 - m) * d[n] + m * (previous_d if n else d[n])
        y1[n] = previous_y1 + a1 * (u - dac)
        y2[n] = previous_y2 + a2 * (y1[n] - b * d[n])
        previous_y1, previous_y2, previous_d = y1[n], y2[n], d[n]
    return y1, y2, d
