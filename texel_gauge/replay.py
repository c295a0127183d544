"""The model's loop equations driven by a circuit run's own bits, input and held states."""

import numpy as np

from texel_gauge.measure import MeasurementError


def leak(a, at_small, at_large, y, held_large):
    """a / A(y), with A a parabola through the gains at rest and at held_large, never below 1."""
    if at_small == 0.0 and at_large == 0.0:
        return np.zeros_like(np.asarray(y, dtype=float))
    gain = at_small + (at_large - at_small) * (np.asarray(y) / held_large) ** 2
    return a / np.maximum(gain, 1.0)


def held(p, y1, d):
    """The held y1 that the next stage takes, from the charge that ci1 keeps."""
    return p["readout1_gain"] * y1 + p["readout1_offset"] + p["readout1_dac"] * d


def kept(p, y1_held, d):
    """The charge that ci1 keeps, in volts of y1, from the held y1."""
    return (y1_held - p["readout1_offset"] - p["readout1_dac"] * d) / p["readout1_gain"]


def step(p, u, d, d_last, d_last2, y1_last, y1_last2, y2_last):
    """y1(n), y2(n) and the comparator's level from the states before sample n, as the model.

    u is the input and d, d_last and d_last2 the decisions D(n), D(n-1) and D(n-2), all in
    units of vref. y1_last and y1_last2 are the charges that ci1 kept after samples n-1 and
    n-2, and y1(n) is returned the same way. y1_last2 with D(n-1) and D(n-2) gives the second
    integrator's step of the sample before. The comparator's level is y2(n) + oc + h D(n) / 2,
    and its sign is D(n+1).
    """

    def reference(y1_before, decision):
        return 1.0 + p["reference_0"] + p["reference_u"] * u + p["reference_d"] * decision + p["reference_y"] * y1_before

    def second_step(y1_now, r, decision, decision_before):
        late = p["transfer2_late"]
        dac = (1.0 - late) * decision + late * decision_before
        return held(p, y1_now, decision) - p["b"] * r * dac - p["b"] * p["transfer2_dac"] * decision

    r = reference(y1_last, d)
    s1 = u - r * ((1.0 - p["late"]) * d + p["late"] * d_last)
    g1 = p["transfer1_0"] + p["transfer1_1"] * s1 + p["transfer1_2"] * s1**2 + p["transfer1_cross"] * y1_last
    p1 = 1.0 - leak(p["a1"], p["gain1_small"], p["gain1_large"], y1_last, p["held_large"]) + p["transfer1_state"]
    y1 = p1 * y1_last + g1 * p["a1"] * s1 + p["offset1"]

    s2 = second_step(y1, r, d, d_last)
    s2_last = second_step(y1_last, reference(y1_last2, d_last), d_last, d_last2)
    g2 = p["transfer2_0"] + p["transfer2_1"] * s2 + p["transfer2_2"] * s2**2
    p2 = 1.0 - leak(p["a2"], p["gain2_small"], p["gain2_large"], y2_last, p["held2_large"]) + p["transfer2_state"]
    y2 = p2 * y2_last + g2 * p["a2"] * s2 + p["transfer2_0"] * p["transfer2_previous"] * p["a2"] * s2_last + p["offset2"]
    level = y2 + p["comparator_offset"] + 0.5 * p["comparator_memory"] * d
    return y1, y2, level


def replay(params, u, y1, y2, d, vref, discard):
    """Sample by sample, the model's states against a run's held ones.

    y1 and y2 are the held differential outputs of sample n in volts, as the next stage and
    the comparator take them, and d the decision D(n) that sample n used. Each sample starts from the run's own held values before it, so the
    differences are one sample's error of the equations and do not accumulate. Returns the rms
    and largest difference of y1 and y2 in mV over the samples after discard, and the share of
    decisions whose sign the model's comparator level does not give.
    """
    y1, y2, d = (np.asarray(x, dtype=float) for x in (y1, y2, d))
    if not (y1.shape == y2.shape == d.shape) or y1.ndim != 1:
        raise MeasurementError("held outputs and decisions differ in length")
    if discard < 2 or y1.size - discard < 16:
        raise MeasurementError(f"{y1.size} samples with {discard} discarded leave too few to replay")
    if not np.all(np.isin(d, (-1.0, 1.0))):
        raise MeasurementError("a decision is not +1 or -1")
    rows = np.arange(discard, y1.size)
    state = kept(params, y1 / vref, d)
    predicted1, predicted2, _ = step(
        params, u, d[rows], d[rows - 1], d[rows - 2], state[rows - 1], state[rows - 2], y2[rows - 1] / vref
    )
    error1 = 1e3 * (held(params, predicted1, d[rows]) * vref - y1[rows])
    error2 = 1e3 * (predicted2 * vref - y2[rows])

    # the decision made on the held y2 of sample n is the one that sample n + 1 uses
    made = rows[:-1]
    own_level = y2[made] / vref + params["comparator_offset"] + 0.5 * params["comparator_memory"] * d[made]
    missed = np.sign(own_level) != d[made + 1]
    return {
        "replay_y1_rms_mv": float(np.sqrt(np.mean(error1**2))),
        "replay_y1_max_mv": float(np.max(np.abs(error1))),
        "replay_y2_rms_mv": float(np.sqrt(np.mean(error2**2))),
        "replay_y2_max_mv": float(np.max(np.abs(error2))),
        "replay_decisions_missed": float(np.count_nonzero(missed)),
    }
