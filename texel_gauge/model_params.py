"""Parameters of the real-number model from block benches at one corner and rate."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from texel_gauge import bench, capacitors, spice
from texel_gauge.measure import MeasurementError

BENCHES = bench.ROOT / "benches"
BOLTZMANN = 1.380649e-23

# design values of the ratios, for fits run apart from a netlist
A1, A2, B = 0.2, 0.25, 0.2
HELD_LARGE_V = 0.2
# the large point of lvfia2's gain bench, near the held y2 peak of a -3 dBFS record
HELD2_LARGE_V = 0.15
HELD_EXTREME_V = 0.31

# time steps per slot of the gain and reference benches in the model's run, coarser than the
# decks' own, which the locked gain row keeps
GAIN_SLOT_STEPS = 75
REFERENCE_SLOT_STEPS = 20
# lvfia2's gain bench at 20 steps moved its gain by 0.08 dB against 75 at tt, 2 MHz, for half
# its cost (runs outside signoff, schematic, 2026-12-21)
GAIN2_SLOT_STEPS = 20

# comparator noise, hand figures of the strongarm's pmos input stage: about 8 fF on each
# integration node, gm/id near 12 /V, and integration ends about 0.35 V up, where the
# cross-coupled pmos turn on
COMPARATOR_NODE_F = 8e-15
COMPARATOR_GM_ID = 12.0
COMPARATOR_SWING_V = 0.35

PARTS = ("gain", "transfer", "offset", "reference", "noise", "comparator", "second")


def require(figures, names, bench_name):
    """The named figures of a bench, each present and finite."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{bench_name} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise MeasurementError(f"{bench_name} printed a non-finite {', '.join(bad)}")
    return [figures[name] for name in names]


def series(figures, prefix, count, bench_name):
    return np.array(require(figures, [f"{prefix}_{k}" for k in range(count)], bench_name))


def dac_states(dp, dn, vdd):
    """+1 where the refp switch of side p was on, -1 where the refn one was."""
    dp, dn = np.asarray(dp, dtype=float), np.asarray(dn, dtype=float)
    high, low = 0.7 * vdd, 0.3 * vdd
    positive = (dp > high) & (dn < low)
    negative = (dn > high) & (dp < low)
    if not np.all(positive | negative):
        raise MeasurementError("a dac state is neither refp nor refn on side p")
    return np.where(positive, 1.0, -1.0)


def fit_transfer(held_start, held, inputs, references, d, vref, a1=A1, skip=1):
    """Charge into ci1 per sample against the step and the held state, with late dac charge apart.

    held are the differential ci1 voltages after each sample, kept after its switches open,
    inputs the differential input each sample took, references the differential reference at
    the end of its dac slots and d its dac state. In units of a1 vref the charge of sample n is fitted as

        q(n) = c + k1 s + k2 s^2 + k3 s^3 + e y(n-1) + x s y(n-1)
               + late_term (d(n-1) - d(n)) + dac_term d(n)

    with s = (u - d vref_actual) / vref and y in units of vref, so g(s, y) = k1 + k2 s + k3 s^2
    + x y once c is taken out. e is the state term, which the model takes as the leak -a1 e.
    The dac term is charge that follows d alone (switch charge of the dac switches), which the
    model carries as a relative change of the reference, dac = -dac_term / k1. The first
    samples after the clear are left out.
    """
    held = np.asarray(held, dtype=float)
    inputs, references, d = (np.asarray(x, dtype=float) for x in (inputs, references, d))
    count = held.size
    if not (inputs.size == references.size == d.size == count):
        raise MeasurementError("transfer series differ in length")
    if not np.all(np.isfinite(np.concatenate([[held_start], held, inputs, references]))):
        raise MeasurementError("transfer series hold a non-finite value")
    if not vref > 0:
        raise MeasurementError(f"reference of {vref} V")

    before = np.concatenate([[held_start], held[:-1]])
    d_before = np.concatenate([[d[0]], d[:-1]])
    rows = np.arange(max(skip, 1), count)
    if rows.size < 14:
        raise MeasurementError(f"{rows.size} samples to fit, 14 needed")
    charge = (held - before)[rows] / (a1 * vref)
    step = ((inputs - d * references) / vref)[rows]
    state = before[rows] / vref
    design = np.column_stack(
        [np.ones(rows.size), step, step**2, step**3, state, step * state, (d_before - d)[rows], d[rows]]
    )
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError("the step sequence does not separate the fitted terms")
    if np.unique(np.round(np.abs(step), 2)).size < 3:
        raise MeasurementError("fewer than three step sizes to fit a cubic charge")
    if np.max(state) < HELD_EXTREME_V / vref / 2 or np.min(state) > -HELD_EXTREME_V / vref / 2:
        raise MeasurementError("the held state does not reach both signs of a -3 dBFS record's swing")
    coefficients, *_ = np.linalg.lstsq(design, charge, rcond=None)
    c, k1, k2, k3, state_term, cross, late_term, dac_term = (float(x) for x in coefficients)
    residue = charge - design @ coefficients

    def g(s, y=0.0):
        return k1 + k2 * s + k3 * s * s + cross * y

    result = {
        "transfer_0": k1,
        "transfer_1": k2,
        "transfer_2": k3,
        "charge": c,
        "leak": -a1 * state_term,
        "cross": cross,
        "late": -late_term / k1,
        "dac": -dac_term / k1,
        "residue_rms": float(np.sqrt(np.mean(residue**2))),
        "residue_max": float(np.max(np.abs(residue))),
    }
    for s in (0.1, 0.4, 1.0, 1.6):
        label = f"{s:g}".replace(".", "p")
        result[f"g_{label}"] = g(s)
        result[f"g_minus_{label}"] = g(-s)
    result["step_spread"] = max(abs(g(1.6) - g(0.4)), abs(g(-1.6) - g(-0.4)))

    # a held extreme is left by steps toward rest only, so the range of g over a -3 dBFS
    # record takes those steps there and both signs from rest
    extreme = HELD_EXTREME_V / vref
    reached = [g(s) for s in (-1.6, -0.4, 0.4, 1.6)]
    reached += [g(-s, extreme) for s in (0.4, 1.6)] + [g(s, -extreme) for s in (0.4, 1.6)]
    result["held_spread"] = max(reached) - min(reached)

    # the amplifier's gain falls at a large held output, which leaves a y^3 charge that the
    # linear state term cannot take; the same fit with y^3 apart shows how far that moves g
    extended = np.column_stack([design, state**3])
    if np.linalg.matrix_rank(extended) == extended.shape[1]:
        (_, _, k2_cubic, k3_cubic, *_, state_cubic), *_ = np.linalg.lstsq(extended, charge, rcond=None)
        result["state_cubic"] = float(state_cubic)
        result["step_spread_state_cubic"] = float(
            max(abs(k2_cubic * 1.2 + k3_cubic * 2.4), abs(-k2_cubic * 1.2 + k3_cubic * 2.4))
        )
    return result


def fit_reference(inputs, references, d, held, vref, skip=1):
    """r(u, d, y1) - 1 = r0 + ru u + rd d + ry y1 from the reference each dac state saw.

    held are the differential y1 after each sample, and the term takes the one held before the
    sample (y1(n-1)), in units of vref like u.
    """
    inputs, references, d, held = (np.asarray(x, dtype=float) for x in (inputs, references, d, held))
    if not (inputs.size == references.size == d.size == held.size):
        raise MeasurementError("reference series differ in length")
    if not np.all(np.isfinite(np.concatenate([inputs, references, d, held]))):
        raise MeasurementError("reference series hold a non-finite value")
    if skip < 1:
        raise MeasurementError("the first sample has no held y1 before it")
    rows = np.arange(skip, inputs.size)
    design = np.column_stack([np.ones(rows.size), inputs[rows] / vref, d[rows], held[rows - 1] / vref])
    if rows.size < 5 or np.linalg.matrix_rank(design) < 4:
        raise MeasurementError("the reference states do not separate u, d and y1")
    relative = references[rows] / vref - 1.0
    (r0, ru, rd, ry), *_ = np.linalg.lstsq(design, relative, rcond=None)
    return {"reference_0": float(r0), "reference_u": float(ru), "reference_d": float(rd), "reference_y": float(ry)}


def noise_estimate(temp_c, amplifier1_v, vref, loop):
    """Noise per sample added to y1 and y2 in units of vref, an estimate.

    kT/C of both phases on both sides of each sampling capacitor, the first amplifier's
    noise across ci1 from .noise, and kT/C left on the auto-zero capacitors (one gate a side
    counted whole). The second amplifier is lvfia1 scaled to a quarter of its capacitance,
    so its output noise is taken as twice the first one's.
    """
    if not amplifier1_v > 0 or not math.isfinite(amplifier1_v):
        raise MeasurementError(f"amplifier noise of {amplifier1_v} V")
    if not -60 <= temp_c <= 150:
        raise MeasurementError(f"temperature of {temp_c} C")
    kt = BOLTZMANN * (temp_c + 273.15)
    a1, a2 = loop["a1"], loop["a2"]
    cs1, cs2, cd2, az1, az2 = (loop[name] for name in ("cs1", "cs2", "cd2", "az1", "az2"))
    parts = {
        "noise1_sampling": a1 * math.sqrt(4 * kt / cs1) / vref,
        "noise1_amplifier": amplifier1_v / vref,
        "noise1_autozero": a1 * math.sqrt(2 * kt / az1) / vref,
        "noise2_sampling": a2 * math.sqrt(4 * kt / cs2 + (cd2 / cs2) ** 2 * 4 * kt / cd2) / vref,
        "noise2_amplifier": 2 * amplifier1_v / vref,
        "noise2_autozero": a2 * math.sqrt(2 * kt / az2) / vref,
    }
    for stage in ("noise1", "noise2"):
        parts[stage] = math.sqrt(sum(v * v for k, v in parts.items() if k.startswith(stage + "_")))
    return parts


def comparator_noise(temp_c, vref):
    """Input-referred rms noise of the strongarm from its integration nodes, an estimate."""
    kt = BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(4 * kt / (COMPARATOR_NODE_F * COMPARATOR_GM_ID * COMPARATOR_SWING_V)) / vref


def corner_temperature(header):
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{header} gives the temperature {len(found)} times")
    return float(found[0])


class Runner:
    """Runs the parameter benches of one corner and rate.

    Benches started ahead with start() simulate side by side, one ngspice process each, and a
    later call with the same deck, name and settings takes the result of that run.
    """

    def __init__(self, run):
        self.run = run
        self.folder = Path(run["folder"])
        self.cpu = {}
        self.started = {}
        self.pool = ThreadPoolExecutor(max_workers=len(PARTS) + 1)
        self.header = run["header"]
        # a bench that reads {fs} from the header gets it from the run where signoff sets none
        if "SIGNOFF_DIR" in os.environ and "SIGNOFF_FS" not in os.environ:
            wrapped = self.folder / "params_header.spice"
            wrapped.write_text(f".include {run['header']}\n.param fs={run['fs']:g}\n")
            self.header = wrapped

    def _simulate(self, deck, name, params):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        text = bench.compose(deck, self.header, self.run["netlist"], folder, params)
        log, self.cpu[name] = spice.run_timed(text, folder, name=name)
        return log

    def start(self, deck, name, params=None):
        key = (str(deck), name, tuple(sorted((params or {}).items())))
        self.started[key] = self.pool.submit(self._simulate, deck, name, params)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)

    def __call__(self, deck, name, params=None, strict=True):
        key = (str(deck), name, tuple(sorted((params or {}).items())))
        future = self.started.pop(key, None)
        log = future.result() if future is not None else self._simulate(deck, name, params)
        errors = [line for line in log.splitlines() if line.lower().startswith("error")]
        if strict and errors:
            raise MeasurementError(f"{name}: {errors[0]}")
        return spice.figures(log)


TRANSFER_SAMPLES = 22
REFERENCE_SAMPLES = 7


def transfer_settings(run, tolerance):
    return {"rate": f"{run['fs']:g}", "samples": TRANSFER_SAMPLES, "tol": f"{tolerance:g}"}


def reference_settings(run):
    return {"rate": f"{run['fs']:g}", "samples": REFERENCE_SAMPLES, "slot_steps": REFERENCE_SLOT_STEPS}


def offset_rate(run):
    return "2e6" if abs(run["fs"] - 2e6) < 1 else "250e3"


def fit_readout(held, kept, d, vref, skip=1):
    """The held y1 that the next stage takes against the charge that ci1 keeps.

    held(n) = offset + gain kept(n) + dac d(n) in units of vref, where d(n) is the dac state of
    the sample. The virtual ground's error and the release of the output switches set it.
    """
    held, kept, d = (np.asarray(x, dtype=float) for x in (held, kept, d))
    if not (held.size == kept.size == d.size):
        raise MeasurementError("readout series differ in length")
    if not np.all(np.isfinite(np.concatenate([held, kept]))):
        raise MeasurementError("readout series hold a non-finite value")
    rows = np.arange(skip, held.size)
    design = np.column_stack([np.ones(rows.size), kept[rows] / vref, d[rows]])
    if rows.size < 6 or np.linalg.matrix_rank(design) < 3:
        raise MeasurementError("the held states do not separate the readout's terms")
    coefficients, *_ = np.linalg.lstsq(design, held[rows] / vref, rcond=None)
    offset, gain, dac = (float(x) for x in coefficients)
    residue = held[rows] / vref - design @ coefficients
    return {
        "readout1_gain": gain,
        "readout1_offset": offset,
        "readout1_dac": dac,
        "readout1_residue_rms": float(np.sqrt(np.mean(residue**2))),
        "readout1_residue_max": float(np.max(np.abs(residue))),
    }


def amplifier_gain(runner, deck, name, prefix, slot_steps, stage, held_name, held_v, vref):
    """An amplifier's gain at a small and at a held output, from its gain bench.

    The lvfia1 bench prints gain_db and held_high_mv, the lvfia2 bench the same under gain2_.
    """
    figures = runner(BENCHES / deck, name, {"slot_steps": slot_steps}, strict=False)
    printed = [f"{prefix or 'gain_'}db", f"{prefix or 'gain_'}large_db", f"{prefix}held_high_mv", f"{prefix}held_low_mv"]
    small_db, large_db, high_mv, low_mv = require(figures, printed, name)
    return {
        f"{stage}_small": 10 ** (small_db / 20),
        f"{stage}_large": 10 ** (large_db / 20),
        held_name: held_v / vref,
        f"{stage}_small_db": small_db,
        f"{stage}_large_db": large_db,
        f"{stage}_held_high_mv": high_mv,
        f"{stage}_held_low_mv": low_mv,
    }


def transfer(runner, vref, tolerance, name="transfer", a1=A1):
    """The transfer fit of the charge that ci1 keeps, and the readout of the held y1 from it.

    The held y1 carries the virtual ground's error of its own sample, which ci1 does not keep,
    so a fit on it alone takes that error twice and cannot resolve the terms of g.
    """
    samples = TRANSFER_SAMPLES
    figures = runner(BENCHES / "transfer.sp", name, transfer_settings(runner.run, tolerance))
    (kept_start,) = require(figures, ["kept_start"], name)
    kept = series(figures, "kept", samples, name) + series(figures, "kept_rest", samples, name)
    held = series(figures, "held", samples, name) + series(figures, "rest", samples, name)
    inputs = series(figures, "input", samples, name)
    references = series(figures, "reference", samples, name)
    d = dac_states(series(figures, "dp", samples, name), series(figures, "dn", samples, name), runner.run["vdd"])
    result = fit_transfer(kept_start, kept, inputs, references, d, vref, a1=a1)
    result.update(fit_readout(held, kept, d, vref))
    bias_names = ["gate_pp", "gate_pn", "gate_np", "gate_nn", "top", "bottom", "pcasc", "ncasc"]
    bias = dict(zip(bias_names, require(figures, [f"bias_{b}" for b in bias_names], name)))
    return result, bias


HELD2_EXTREME_V = 0.15
TRANSFER2_SAMPLES = 17


def fit_second_transfer(held, inputs, references, d, vref, a2=A2, b=B, skip=1):
    """Charge into ci2 per sample against the step y1 - b d, the held y2 and the dac state.

    held are the differential y2 where the comparator decides after each sample, inputs the
    y1 that cs2 kept, references the differential reference during the dac slots and d the
    dac state. In units of a2 vref the charge of sample n is fitted as

        q(n) = c + k1 s + k2 s^2 + k3 s^3 + e y(n-1) + x s y(n-1)
               + late_term (d(n-1) - d(n)) + dac_term d(n) + w s(n-1)

    with s = (y1 - b d vref_actual) / vref and y in units of vref, so g2(s) = k1 + k2 s + k3 s^2
    once c is taken out. The leak is -a2 e. The dac and late terms are given relative to the
    dac step b vref, as a change of b and as the share of it that arrives a sample late, and
    previous = w / k1 is the share of the whole step of the sample before. The first sample,
    which starts from the cleared ci2 and has no y2 before it, gives no row.
    """
    held = np.asarray(held, dtype=float)
    inputs, references, d = (np.asarray(x, dtype=float) for x in (inputs, references, d))
    count = held.size
    if not (inputs.size == references.size == d.size == count):
        raise MeasurementError("second transfer series differ in length")
    if not np.all(np.isfinite(np.concatenate([held, inputs, references]))):
        raise MeasurementError("second transfer series hold a non-finite value")
    if not vref > 0:
        raise MeasurementError(f"reference of {vref} V")

    before = np.concatenate([[0.0], held[:-1]])
    d_before = np.concatenate([[d[0]], d[:-1]])
    rows = np.arange(max(skip, 1), count)
    if rows.size < 12:
        raise MeasurementError(f"{rows.size} samples to fit, 12 needed")
    charge = (held - before)[rows] / (a2 * vref)
    steps = (inputs - b * d * references) / vref
    step, step_before = steps[rows], steps[rows - 1]
    state = before[rows] / vref
    design = np.column_stack(
        [np.ones(rows.size), step, step**2, step**3, state, step * state, (d_before - d)[rows], d[rows], step_before]
    )
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError("the step sequence does not separate the fitted terms")
    if np.unique(np.round(np.abs(step), 2)).size < 3:
        raise MeasurementError("fewer than three step sizes to fit a cubic charge")
    if np.max(state) < HELD2_EXTREME_V / vref / 2 or np.min(state) > -HELD2_EXTREME_V / vref / 2:
        raise MeasurementError("y2 does not reach both signs of a -3 dBFS record's swing")
    coefficients, *_ = np.linalg.lstsq(design, charge, rcond=None)
    c, k1, k2, k3, state_term, cross, late_term, dac_term, previous = (float(x) for x in coefficients)
    residue = charge - design @ coefficients

    def g(s, y=0.0):
        return k1 + k2 * s + k3 * s * s + cross * y

    result = {
        "transfer_0": k1,
        "transfer_1": k2,
        "transfer_2": k3,
        "charge": c,
        "leak": -a2 * state_term,
        "cross": cross,
        "late": -late_term / (k1 * b),
        "dac": -dac_term / (k1 * b),
        "previous": previous / k1,
        "residue_rms": float(np.sqrt(np.mean(residue**2))),
        "residue_max": float(np.max(np.abs(residue))),
    }
    for s in (0.1, 0.3, 0.5, 0.7):
        label = f"{s:g}".replace(".", "p")
        result[f"g_{label}"] = g(s)
        result[f"g_minus_{label}"] = g(-s)
    result["step_spread"] = max(abs(g(0.7) - g(0.1)), abs(g(-0.7) - g(-0.1)))

    # d follows the sign of y2, so a held extreme is left by steps toward rest only
    extreme = HELD2_EXTREME_V / vref
    reached = [g(s) for s in (-0.7, -0.1, 0.1, 0.7)]
    reached += [g(-s, extreme) for s in (0.1, 0.7)] + [g(s, -extreme) for s in (0.1, 0.7)]
    result["held_spread"] = max(reached) - min(reached)
    return result


def second_transfer_settings(run, tolerance):
    return {"rate": f"{run['fs']:g}", "samples": TRANSFER2_SAMPLES, "tol": f"{tolerance:g}"}


def second_transfer(runner, vref, tolerance, name="transfer2", a2=A2, b=B):
    samples = TRANSFER2_SAMPLES
    figures = runner(BENCHES / "transfer2.sp", name, second_transfer_settings(runner.run, tolerance))
    held = series(figures, "held", samples, name) + series(figures, "rest", samples, name)
    inputs = series(figures, "input", samples, name)
    references = series(figures, "reference", samples, name)
    d = dac_states(series(figures, "dp", samples, name), series(figures, "dn", samples, name), runner.run["vdd"])
    return fit_second_transfer(held, inputs, references, d, vref, a2=a2, b=b)


def start_second(runner, run, tolerance, tolerance_check):
    runner.start(BENCHES / "transfer2.sp", "transfer2", second_transfer_settings(run, tolerance))
    runner.start(BENCHES / "offset2.sp", "offset2", {"single_rate": offset_rate(run)})
    if tolerance_check:
        runner.start(BENCHES / "transfer2.sp", "transfer2_tight", second_transfer_settings(run, tolerance / 2))


def second_integrator(runner, run, vref, tolerance, tolerance_check, a2=A2, b=B):
    """g2 and o2 of the model from the second integrator's benches, with the raw figures."""
    out = {}
    fit = second_transfer(runner, vref, tolerance, a2=a2, b=b)
    out.update(transfer2_0=fit["transfer_0"], transfer2_1=fit["transfer_1"], transfer2_2=fit["transfer_2"])
    for key, value in fit.items():
        if not key.startswith("transfer_"):
            out[f"transfer2_{key}"] = value
    # the constant charge is fitted apart and belongs in o2, which the offset bench gives
    out["offset2_transfer_constant"] = a2 * fit["charge"]

    if tolerance_check:
        tight = second_transfer(runner, vref, tolerance / 2, name="transfer2_tight", a2=a2, b=b)
        for key, value in tight.items():
            out[f"transfer2_tight_{key}"] = value
        moves = {key: abs(tight[key] - fit[key]) for key in tight if key.startswith(("g_", "transfer_"))}
        out["transfer2_tolerance_move"] = max(moves.values())
        for key in ("step_spread", "held_spread", "cross", "leak", "charge", "late", "dac", "previous"):
            out[f"transfer2_tolerance_{key}_move"] = abs(tight[key] - fit[key])

    rate = offset_rate(run)
    figures = runner(BENCHES / "offset2.sp", "offset2", {"single_rate": rate}, strict=False)
    offset_mv, state_mv = require(figures, [f"offset2_mv_{rate}", f"offset2_state_mv_{rate}"], "offset2")
    out["offset2"] = offset_mv * 1e-3 * a2 / vref
    out["offset2_input_mv"] = offset_mv
    out["offset2_state_mv"] = state_mv
    return out


def measure(run, late=None, parts=PARTS, vref=None, tolerance=1e-4, tolerance_check=False):
    """Model parameters at the run's corner and rate, with the raw figures under other names."""
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise ValueError(f"no bench named {', '.join(sorted(unknown))}")
    if not math.isfinite(run["fs"]):
        raise MeasurementError("the run gives no sample rate")
    if vref is None:
        vref = float(os.environ.get("SIGNOFF_VREFP", 0.8)) - float(os.environ.get("SIGNOFF_VREFN", 0.2))
    runner = Runner(run)
    try:
        return _measure(runner, run, late, parts, vref, tolerance, tolerance_check)
    finally:
        runner.close()


def _measure(runner, run, late, parts, vref, tolerance, tolerance_check):
    temp_c = corner_temperature(run["header"])
    loop = capacitors.loop_capacitors(run["header"], run["netlist"])
    a1 = loop["a1"]
    out = {"a1": a1, "a2": loop["a2"], "b": loop["b"]}
    out.update({f"capacitor_{name}_f": loop[name] for name in capacitors.PLATES})
    out["capacitor_cff_ratio"] = loop["cff_ratio"]
    notes = []

    # every bench but the noise replica, which takes its bias from the transfer bench, starts now
    if "transfer" in parts or "noise" in parts:
        runner.start(BENCHES / "transfer.sp", "transfer", transfer_settings(run, tolerance))
        if tolerance_check:
            runner.start(BENCHES / "transfer.sp", "transfer_tight", transfer_settings(run, tolerance / 2))
    if "gain" in parts:
        runner.start(BENCHES / "gain.sp", "gain", {"slot_steps": GAIN_SLOT_STEPS})
        runner.start(BENCHES / "gain2.sp", "gain2", {"slot_steps": GAIN2_SLOT_STEPS})
    if "reference" in parts:
        runner.start(BENCHES / "reference.sp", "reference", reference_settings(run))
    if "comparator" in parts:
        runner.start(BENCHES / "comparator_offset.sp", "comparator")
    if "offset" in parts:
        runner.start(BENCHES / "offset.sp", "offset", {"single_rate": offset_rate(run)})
    if "second" in parts:
        start_second(runner, run, tolerance, tolerance_check)

    if "transfer" in parts or "noise" in parts:
        fit, bias = transfer(runner, vref, tolerance, a1=a1)
        out.update(
            transfer1_0=fit["transfer_0"],
            transfer1_1=fit["transfer_1"],
            transfer1_2=fit["transfer_2"],
        )
        # the constant charge is fitted apart so that it leaves g1 alone; the offset bench
        # gives o1, and this is its cross-check
        out["offset1_transfer_constant"] = a1 * fit["charge"]
        for key, value in fit.items():
            if key.startswith("readout1_"):
                out[key] = value
            elif not key.startswith("transfer_"):
                out[f"transfer1_{key}"] = value
        out["late"] = fit["late"] if late is None else late
        if late is None:
            notes.append("late taken from the transfer fit, for the SNDR row and the agreement row alike")

        # the bench must resolve a spread of 4e-5, which a rerun at half the tolerance confirms
        if tolerance_check:
            tight, _ = transfer(runner, vref, tolerance / 2, name="transfer_tight", a1=a1)
            moves = {key: abs(tight[key] - fit[key]) for key in tight if key.startswith("g_") or key.startswith("transfer_")}
            for key, value in tight.items():
                out[f"transfer1_tight_{key}"] = value
            out["transfer1_tolerance_move"] = max(moves.values())
            out["transfer1_tolerance_spread_move"] = abs(tight["step_spread"] - fit["step_spread"])
            out["transfer1_tolerance_held_spread_move"] = abs(tight["held_spread"] - fit["held_spread"])
            out["transfer1_tolerance_cross_move"] = abs(tight["cross"] - fit["cross"])
            out["transfer1_tolerance_leak_move"] = abs(tight["leak"] - fit["leak"])
            out["transfer1_tolerance_charge_move"] = abs(tight["charge"] - fit["charge"])

    if "gain" in parts:
        out.update(amplifier_gain(runner, "gain.sp", "gain", "", GAIN_SLOT_STEPS, "gain1", "held_large", HELD_LARGE_V, vref))
        out.update(amplifier_gain(runner, "gain2.sp", "gain2", "gain2_", GAIN2_SLOT_STEPS, "gain2", "held2_large", HELD2_LARGE_V, vref))

    # the transfer fit's state term holds the finite-gain leak that the model already takes
    # from the gain bench, so only the rest of it, the held-state kick through cff, is added
    if "gain1_small" in out and "transfer1_leak" in out:
        out["transfer1_state"] = a1 / out["gain1_small"] - out["transfer1_leak"]

    if "reference" in parts:
        samples = REFERENCE_SAMPLES
        figures = runner(BENCHES / "reference.sp", "reference", reference_settings(run))
        inputs = series(figures, "input", samples, "reference")
        first = vref - 1e-6 * series(figures, "drop1_uv", samples, "reference")
        second = vref - 1e-6 * series(figures, "drop2_uv", samples, "reference")
        held = series(figures, "held", samples, "reference")
        d = dac_states(series(figures, "dp", samples, "reference"), series(figures, "dn", samples, "reference"), run["vdd"])
        out.update(fit_reference(inputs, first, d, held, vref))
        out["reference_0_drop"] = out["reference_0"]
        # the dac's own charge acts as a larger reference in the loop equation
        if "transfer1_dac" in out:
            out["reference_0"] += out["transfer1_dac"]
            notes.append("reference_0 holds the reference drop and the dac charge of the transfer fit")
        second_fit = fit_reference(inputs, second, d, held, vref)
        out["reference2_0"] = second_fit["reference_0"]
        out["reference_spread"] = float(np.ptp(first / vref))

    if "noise" in parts:
        params = {key: f"{value:.6g}" for key, value in bias.items()}
        params["rate"] = f"{run['fs']:g}"
        figures = runner(BENCHES / "noise.sp", "noise", params)
        amplifier_uv, stored_uv, output_dc = require(
            figures, ["noise_amplifier_uv", "noise_stored_uv", "noise_output_dc"], "noise"
        )
        if abs(output_dc) > 0.05:
            raise MeasurementError(f"noise replica settles {output_dc:.3g} V away from balance")
        # ci1 keeps only the noise across it when it opens; the rest of the output noise
        # rides on x and leaves with the next reset of cs1 and the x node
        out["noise1_output_estimate"] = amplifier_uv * 1e-6 / vref
        estimate = noise_estimate(temp_c, stored_uv * 1e-6, vref, loop)
        out["noise1"], out["noise2"] = estimate.pop("noise1"), estimate.pop("noise2")
        out.update({f"{key}_estimate": value for key, value in estimate.items()})
        notes.append("noise1 and noise2 are estimates from .noise and kT/C")

    if "comparator" in parts:
        figures = runner(BENCHES / "comparator_offset.sp", "comparator")
        bracket, flip_uv, memory_uv, resolution_uv = require(
            figures,
            ["comparator_bracket", "comparator_flip_uv", "comparator_memory_uv", "comparator_resolution_uv"],
            "comparator",
        )
        if bracket != 1:
            raise MeasurementError("the comparator's flip point lies outside the searched range")
        out["comparator_offset"] = -flip_uv * 1e-6 / vref
        out["comparator_memory"] = memory_uv * 1e-6 / vref
        out["comparator_memory_mv"] = memory_uv * 1e-3
        out["comparator_resolution"] = resolution_uv * 1e-6 / vref
        out["comparator_noise"] = comparator_noise(temp_c, vref)
        notes.append("comparator_noise is an estimate from kT/C of its integration nodes")

    # offset bench with nominal devices, at the run's own rate
    if "offset" in parts:
        rate = offset_rate(run)
        figures = runner(BENCHES / "offset.sp", "offset", {"single_rate": rate}, strict=False)
        offset_mv, state_mv = require(figures, [f"offset_mv_{rate}", f"offset_state_mv_{rate}"], "offset")
        out["offset1"] = offset_mv * 1e-3 * a1 / vref
        out["offset1_input_mv"] = offset_mv
        out["offset1_state_mv"] = state_mv

    if "second" in parts:
        out.update(second_integrator(runner, run, vref, tolerance, tolerance_check, a2=loop["a2"], b=loop["b"]))
        # the fitted leak holds what the model already takes from gain2, and the rest is the
        # state term
        if "gain2_small" in out:
            out["transfer2_state"] = loop["a2"] / out["gain2_small"] - out["transfer2_leak"]

    for name, seconds in runner.cpu.items():
        out[f"cpu_{name}_s"] = seconds
    out["temperature_c"] = temp_c
    out["fs"] = run["fs"]
    return out, notes


def main():
    args, run = bench.setting(
        __doc__,
        extra=[
            ("late", float, None),
            ("parts", str, ",".join(PARTS)),
            ("tolerance", float, 1e-4),
            ("tolerance-check", int, 0),
        ],
    )
    if not math.isfinite(run["fs"]):
        run["fs"] = args.fs
    parts = tuple(part for part in args.parts.split(",") if part)
    result, notes = measure(
        run,
        late=args.late,
        parts=parts,
        tolerance=args.tolerance,
        tolerance_check=bool(args.tolerance_check),
    )
    for note in notes:
        print(f"# {note}")
    for key, value in result.items():
        print(f"{key} = {value:.8g}")


if __name__ == "__main__":
    main()
