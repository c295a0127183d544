import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from texel_gauge import model_params
from texel_gauge.measure import MeasurementError

VREF = 0.6
# (u, d) of the transfer bench's samples, as scripts/transfer_stimulus.py writes them
STATES = [
    (0.71, -1), (0.0, 1), (0.71, -1), (0.0, 1), (-0.3, -1), (-0.6, -1), (-0.71, 1), (0.71, -1),
    (-1.0, -1), (1.0, 1), (1.0, 1), (1.0, 1), (0.0, 1), (-0.71, 1), (0.71, -1), (-0.71, 1),
    (-0.71, 1), (0.3, 1), (-1.0, -1), (1.0, 1), (0.71, -1), (0.0, 1),
]
LAW = dict(c=2e-5, k=(1.0007, -3e-4, 5e-4), leak=2e-3, cross=-4e-4, late=0.01, dac=8e-4)


def synthetic_transfer(
    c=2e-5, k=(1.0007, -3e-4, 5e-4), leak=2e-3, cross=-4e-4, late=0.01, dac=8e-4, cubic=0.0, reference=0.5999
):
    """Held ci1 voltages of an integrator that follows the fitted charge law exactly."""
    u = np.array([state[0] for state in STATES]) * VREF
    d = np.array([state[1] for state in STATES], dtype=float)
    references = np.full(d.size, reference)
    held, y = [], 0.0
    d_before = d[0]
    for n in range(d.size):
        s = (u[n] - d[n] * references[n]) / VREF
        g = k[0] + k[1] * s + k[2] * s * s + cross * y / VREF
        q = c + g * s - leak / 0.2 * y / VREF - k[0] * late * (d_before - d[n]) - k[0] * dac * d[n]
        q += cubic * (y / VREF) ** 3
        y += 0.2 * VREF * q
        held.append(y)
        d_before = d[n]
    return 0.0, np.array(held), u, references, d


def test_transfer_sequence_matches_the_stimulus_script():
    script = Path(__file__).resolve().parents[1] / "scripts" / "transfer_stimulus.py"
    spec = importlib.util.spec_from_file_location("transfer_stimulus", script)
    stimulus = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stimulus)
    assert stimulus.SAMPLES == STATES
    deck = (script.parents[1] / "benches" / "transfer.sp").read_text()
    assert "\n".join(stimulus.stimulus(STATES)) in deck
    assert f".param samples={len(STATES)}" in deck


def test_transfer_decision_changes_in_slot_15_before_its_sample():
    script = Path(__file__).resolve().parents[1] / "scripts" / "transfer_stimulus.py"
    spec = importlib.util.spec_from_file_location("transfer_stimulus", script)
    stimulus = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stimulus)
    lines = stimulus.stimulus(STATES)
    first = lines.index("Vd d_s 0 pwl(")
    text = " ".join(line.lstrip("+ ").rstrip(")") for line in lines[first + 1:])
    edges = [int(slot) for slot in re.findall(r"\{(\d+)\*slot\+edge\}", text)]
    # sample k amplifies from slot 16 k + 17, so its decision is set at slot 16 k + 15
    changed = [k for k in range(1, len(STATES)) if STATES[k][1] != STATES[k - 1][1]]
    assert edges == [16 * k + 15 for k in changed]
    assert text.startswith("0 0 ") == (STATES[0][1] < 0)


def test_transfer_fit_recovers_known_law():
    start, held, u, references, d = synthetic_transfer()
    assert np.max(np.abs(held)) > 0.3
    fit = model_params.fit_transfer(start, held, u, references, d, VREF)
    assert fit["transfer_0"] == pytest.approx(1.0007, abs=1e-9)
    assert fit["transfer_1"] == pytest.approx(-3e-4, abs=1e-9)
    assert fit["transfer_2"] == pytest.approx(5e-4, abs=1e-9)
    assert fit["charge"] == pytest.approx(2e-5, abs=1e-9)
    assert fit["leak"] == pytest.approx(2e-3, abs=1e-9)
    assert fit["cross"] == pytest.approx(-4e-4, abs=1e-9)
    assert fit["late"] == pytest.approx(0.01, abs=1e-9)
    assert fit["dac"] == pytest.approx(8e-4, abs=1e-9)
    assert fit["residue_rms"] < 1e-9
    assert fit["g_1p6"] == pytest.approx(1.0007 - 3e-4 * 1.6 + 5e-4 * 2.56, abs=1e-9)
    assert fit["step_spread"] == pytest.approx(abs(-3e-4 * 1.2 - 5e-4 * (2.56 - 0.16)), abs=1e-9)


def test_transfer_fit_held_spread_grows_with_the_cross_term():
    start, held, u, references, d = synthetic_transfer(k=(1.0, 0.0, 0.0), cross=0.0)
    flat = model_params.fit_transfer(start, held, u, references, d, VREF)
    assert flat["step_spread"] == pytest.approx(0.0, abs=1e-9)
    assert flat["held_spread"] == pytest.approx(0.0, abs=1e-9)
    start, held, u, references, d = synthetic_transfer(k=(1.0, 0.0, 0.0), cross=1e-3)
    crossed = model_params.fit_transfer(start, held, u, references, d, VREF)
    assert crossed["step_spread"] == pytest.approx(0.0, abs=1e-9)
    # g at the two held extremes of 0.31 V differential
    assert crossed["held_spread"] == pytest.approx(2 * 1e-3 * 0.31 / VREF, abs=1e-9)


def test_transfer_fit_shows_a_cubic_state_charge_apart():
    start, held, u, references, d = synthetic_transfer(k=(1.0, 0.0, 0.0), cross=0.0, cubic=-2e-3)
    fit = model_params.fit_transfer(start, held, u, references, d, VREF)
    assert fit["state_cubic"] == pytest.approx(-2e-3, abs=1e-9)
    assert fit["step_spread_state_cubic"] == pytest.approx(0.0, abs=1e-9)
    # the fit without the cubic term reads part of it as a step-dependent transfer
    assert fit["step_spread"] > 1e-6


def test_transfer_fit_sees_a_swapped_dac_sign():
    start, held, u, references, d = synthetic_transfer(dac=0.0, late=0.0)
    fit = model_params.fit_transfer(start, held, u, references, -d, VREF)
    # the dac term takes up the two full steps of the wrong sign
    assert abs(fit["dac"]) > 0.5


def test_transfer_fit_needs_enough_samples_and_steps():
    start, held, u, references, d = synthetic_transfer()
    with pytest.raises(MeasurementError):
        model_params.fit_transfer(start, held[:12], u[:12], references[:12], d[:12], VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_transfer(start, held, u, references[:-1], d, VREF)
    same = np.full(d.size, 1.0)
    with pytest.raises(MeasurementError):
        model_params.fit_transfer(start, held, np.full(d.size, 0.36), references, same, VREF)


def test_transfer_fit_needs_held_extremes_of_both_signs():
    start, held, u, references, d = synthetic_transfer()
    # the same charges from a held value that never goes below zero
    with pytest.raises(MeasurementError):
        model_params.fit_transfer(start, held - np.min(held), u, references, d, VREF)


def test_transfer_fit_refuses_a_missing_or_garbled_value():
    start, held, u, references, d = synthetic_transfer()
    for series in (held, u, references):
        garbled = series.copy()
        garbled[5] = np.nan
        arguments = [held, u, references]
        arguments[[held is series, u is series, references is series].index(True)] = garbled
        with pytest.raises(MeasurementError):
            model_params.fit_transfer(start, *arguments, d, VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_transfer(float("inf"), held, u, references, d, VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_transfer(start, held, u, references, d, 0.0)


def bench_figures(start, kept, u, references, d, readout=(2e-4, 0.996, 3e-4)):
    """Figures of the transfer bench whose held y1 follows the charge that ci1 keeps."""
    offset, gain, dac = readout
    figures = {"kept_start": start, "held_start": gain * start}
    for n in range(len(STATES)):
        held = VREF * (offset + gain * kept[n] / VREF + dac * d[n])
        figures.update({
            f"kept_{n}": kept[n], f"kept_rest_{n}": 0.0, f"held_{n}": held, f"rest_{n}": 0.0,
            f"input_{n}": u[n], f"reference_{n}": references[n],
            f"dp_{n}": 1.2 if d[n] > 0 else 0.0, f"dn_{n}": 0.0 if d[n] > 0 else 1.2,
        })
    return figures


def test_transfer_reads_every_sample_of_the_bench():
    start, held, u, references, d = synthetic_transfer()
    figures = bench_figures(start, held, u, references, d)
    figures.update({f"bias_{name}": 0.5 for name in
                    ("gate_pp", "gate_pn", "gate_np", "gate_nn", "top", "bottom", "pcasc", "ncasc")})

    class Runner:
        run = {"fs": 250e3, "vdd": 1.2}

        def __init__(self, figures):
            self.figures = figures

        def __call__(self, deck, name, params=None, strict=True):
            assert params["samples"] == len(STATES)
            return self.figures

    fit, _ = model_params.transfer(Runner(figures), VREF, 1e-4)
    assert fit["cross"] == pytest.approx(-4e-4, abs=1e-9)
    assert fit["readout1_gain"] == pytest.approx(0.996, abs=1e-9)
    assert fit["readout1_offset"] == pytest.approx(2e-4, abs=1e-9)
    assert fit["readout1_dac"] == pytest.approx(3e-4, abs=1e-9)
    for name in (f"kept_{len(STATES) - 1}", f"held_{len(STATES) - 1}"):
        value = figures.pop(name)
        with pytest.raises(MeasurementError):
            model_params.transfer(Runner(figures), VREF, 1e-4)
        figures[name] = float("nan")
        with pytest.raises(MeasurementError):
            model_params.transfer(Runner(figures), VREF, 1e-4)
        figures[name] = value
    figures["dp_3"] = 0.6
    with pytest.raises(MeasurementError):
        model_params.transfer(Runner(figures), VREF, 1e-4)


# (u, d) of the reference bench's samples
REFERENCE_STATES = [(0.6, -1), (-0.6, -1), (0.6, 1), (-0.6, 1), (-0.6, 1), (0.6, 1), (-0.6, -1)]


def synthetic_reference(r0=-1.5e-4, ru=2e-5, rd=-3e-6, ry=4e-5, a1=0.22):
    """Inputs, references, dac states and held y1 of a reference that follows the fitted law."""
    u = np.array([state[0] for state in REFERENCE_STATES]) * VREF
    d = np.array([state[1] for state in REFERENCE_STATES], dtype=float)
    held, references, y = [], [], 0.0
    for n in range(d.size):
        references.append(VREF * (1 + r0 + ru * u[n] / VREF + rd * d[n] + ry * y / VREF))
        y += a1 * (u[n] - d[n] * references[-1])
        held.append(y)
    return u, np.array(references), d, np.array(held)


def test_reference_fit_recovers_known_terms():
    u, references, d, held = synthetic_reference()
    fit = model_params.fit_reference(u, references, d, held, VREF)
    assert fit["reference_0"] == pytest.approx(-1.5e-4, abs=1e-12)
    assert fit["reference_u"] == pytest.approx(2e-5, abs=1e-12)
    assert fit["reference_d"] == pytest.approx(-3e-6, abs=1e-12)
    assert fit["reference_y"] == pytest.approx(4e-5, abs=1e-12)


def test_reference_fit_takes_the_held_value_before_the_sample():
    u, _, d, _ = synthetic_reference()
    held = np.array([0.05, -0.21, 0.17, 0.02, -0.12, 0.24, -0.08]) * VREF
    before = np.concatenate([[0.0], held[:-1]])
    references = VREF * (1 + 3e-5 * before / VREF)
    fit = model_params.fit_reference(u, references, d, held, VREF)
    assert fit["reference_y"] == pytest.approx(3e-5, abs=1e-12)
    assert fit["reference_0"] == pytest.approx(0.0, abs=1e-12)
    shifted = model_params.fit_reference(u, references, d, np.concatenate([held[1:], [0.0]]), VREF)
    assert abs(shifted["reference_y"] - 3e-5) > 1e-6


def test_reference_fit_refuses_states_that_do_not_separate():
    u, references, d, held = synthetic_reference()
    with pytest.raises(MeasurementError):
        model_params.fit_reference(np.zeros(7), references, np.ones(7), held, VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_reference(u, references, d, np.zeros(7), VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_reference(u, references, d, 0.1 * np.roll(d, -1), VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_reference(u[:4], references[:4], d[:4], held[:4], VREF)


def test_reference_fit_refuses_missing_or_garbled_values():
    u, references, d, held = synthetic_reference()
    with pytest.raises(MeasurementError):
        model_params.fit_reference(u, references, d, held[:-1], VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_reference(u, references[:-1], d, held, VREF)
    garbled = held.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        model_params.fit_reference(u, references, d, garbled, VREF)
    garbled = references.copy()
    garbled[2] = np.inf
    with pytest.raises(MeasurementError):
        model_params.fit_reference(u, garbled, d, held, VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_reference(u, references, d, held, VREF, skip=0)


def test_dac_states_reject_an_undecided_level():
    assert list(model_params.dac_states([1.2, 0.0], [0.0, 1.2], 1.2)) == [1.0, -1.0]
    with pytest.raises(MeasurementError):
        model_params.dac_states([1.2, 0.6], [0.0, 0.6], 1.2)
    with pytest.raises(MeasurementError):
        model_params.dac_states([1.2], [1.2], 1.2)


def test_require_fails_on_a_missing_or_garbled_figure():
    figures = {"held_0": 0.1, "held_1": float("nan")}
    with pytest.raises(MeasurementError):
        model_params.require(figures, ["held_0", "held_2"], "transfer")
    with pytest.raises(MeasurementError):
        model_params.series(figures, "held", 2, "transfer")


DESIGN_LOOP = {"a1": 0.2, "a2": 0.25, "cs1": 2e-12, "cs2": 0.5e-12, "cd2": 0.1e-12, "az1": 2e-12, "az2": 0.5e-12}


def test_noise_estimate_sampling_term():
    parts = model_params.noise_estimate(85.0, 60e-6, VREF, DESIGN_LOOP)
    kt = 1.380649e-23 * 358.15
    assert parts["noise1_sampling"] == pytest.approx(0.2 * math.sqrt(4 * kt / 2e-12) / VREF, rel=1e-9)
    assert parts["noise1_amplifier"] == pytest.approx(1e-4, rel=1e-9)
    assert parts["noise1"] > parts["noise1_sampling"]
    # 4kT/(Cs1 OSR) at 85 C against a -3 dBFS sine is 90.7 dB
    inband = parts["noise1_sampling"] / 0.2 * VREF / math.sqrt(128)
    assert 20 * math.log10(VREF / 2 / inband) == pytest.approx(90.7, abs=0.1)
    with pytest.raises(MeasurementError):
        model_params.noise_estimate(27.0, float("nan"), VREF, DESIGN_LOOP)
    with pytest.raises(MeasurementError):
        model_params.noise_estimate(27.0, -1e-6, VREF, DESIGN_LOOP)


def test_corner_temperature_needs_one_temp_line(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".lib x\n.temp -40\n")
    assert model_params.corner_temperature(header) == -40
    header.write_text(".lib x\n")
    with pytest.raises(MeasurementError):
        model_params.corner_temperature(header)


class OffsetRunner:
    """Stands in for the bench runner and answers the offset bench at one rate."""

    calls = []
    started = []

    def __init__(self, run):
        self.run = run
        self.cpu = {}

    def start(self, deck, name, params=None):
        OffsetRunner.started.append((deck.name, dict(params or {})))

    def close(self):
        pass

    def __call__(self, deck, name, params=None, strict=True):
        OffsetRunner.calls.append((deck.name, dict(params or {})))
        rate = params["single_rate"]
        return {f"offset_mv_{rate}": 0.25, f"offset_state_mv_{rate}": -0.12}


def design_loop(header, netlist):
    return {**DESIGN_LOOP, "b": 0.2, "ci1": 10e-12, "cff": 1.6e-12, "ci2": 2e-12, "cff_ratio": 0.16}


@pytest.mark.parametrize("fs, rate", [(2e6, "2e6"), (250e3, "250e3")])
def test_offset_runs_the_rate_of_the_run_and_keeps_the_state_term(tmp_path, monkeypatch, fs, rate):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(model_params.capacitors, "loop_capacitors", design_loop)
    monkeypatch.setattr(model_params, "Runner", OffsetRunner)
    OffsetRunner.calls = []
    OffsetRunner.started = []
    run = {"fs": fs, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.2}
    out, _ = model_params.measure(run, parts=("offset",), vref=VREF)
    assert OffsetRunner.started == [("offset.sp", {"single_rate": rate})]
    assert OffsetRunner.calls == [("offset.sp", {"single_rate": rate})]
    assert out["offset1_input_mv"] == 0.25
    assert out["offset1"] == pytest.approx(0.25e-3 * 0.2 / VREF)
    assert out["offset1_state_mv"] == -0.12


def test_offset_fails_without_its_state_term(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(model_params.capacitors, "loop_capacitors", design_loop)

    class Older(OffsetRunner):
        def __call__(self, deck, name, params=None, strict=True):
            return {"offset_mv_2e6": 0.25}

    monkeypatch.setattr(model_params, "Runner", Older)
    with pytest.raises(MeasurementError):
        model_params.measure(
            {"fs": 2e6, "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.2}, parts=("offset",), vref=VREF
        )


def stimulus2():
    script = Path(__file__).resolve().parents[1] / "scripts" / "transfer2_stimulus.py"
    spec = importlib.util.spec_from_file_location("transfer2_stimulus", script)
    stimulus = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stimulus)
    return stimulus


LAW2 = dict(c=-5e-5, k=(0.997, 2e-4, -3e-4), leak=2.4e-3, cross=3e-4, late=0.016, dac=0.013)


def synthetic_second(
    c=-5e-5, k=(0.997, 2e-4, -3e-4), leak=2.4e-3, cross=3e-4, late=0.016, dac=0.013, previous=1.5e-3, reference=0.5999
):
    """y2 after each sample of a second integrator that follows the fitted charge law exactly."""
    samples = stimulus2().SAMPLES
    y1 = np.array([sample[0] for sample in samples]) * VREF
    d = np.array([sample[1] for sample in samples], dtype=float)
    references = np.full(d.size, reference)
    held, y, d_before, s_before = [], 0.0, d[0], 0.0
    for n in range(d.size):
        s = (y1[n] - 0.2 * d[n] * references[n]) / VREF
        g = k[0] + k[1] * s + k[2] * s * s + cross * y / VREF
        q = c + g * s - leak / 0.25 * y / VREF - k[0] * 0.2 * late * (d_before - d[n]) - k[0] * 0.2 * dac * d[n]
        q += k[0] * previous * s_before
        y += 0.25 * VREF * q
        held.append(y)
        d_before, s_before = d[n], s
    return np.array(held), y1, references, d


def test_second_transfer_sequence_matches_the_stimulus_script():
    stimulus = stimulus2()
    stimulus.check(stimulus.SAMPLES)
    deck = (Path(__file__).resolve().parents[1] / "benches" / "transfer2.sp").read_text()
    assert "\n".join(stimulus.stimulus(stimulus.SAMPLES)) in deck
    assert f".param samples={len(stimulus.SAMPLES)}" in deck
    assert model_params.TRANSFER2_SAMPLES == len(stimulus.SAMPLES)
    # d is the sign of the y2 that the comparator saw before the sample
    held = stimulus.held_values(stimulus.SAMPLES)
    assert [d for _, d in stimulus.SAMPLES] == [1 if y >= 0 else -1 for y in held[:-1]]


def test_second_transfer_fit_recovers_known_law():
    held, y1, references, d = synthetic_second()
    assert np.max(held) > 0.12 and np.min(held) < -0.12
    fit = model_params.fit_second_transfer(held, y1, references, d, VREF)
    assert fit["transfer_0"] == pytest.approx(0.997, abs=1e-9)
    assert fit["transfer_1"] == pytest.approx(2e-4, abs=1e-9)
    assert fit["transfer_2"] == pytest.approx(-3e-4, abs=1e-9)
    assert fit["charge"] == pytest.approx(-5e-5, abs=1e-9)
    assert fit["leak"] == pytest.approx(2.4e-3, abs=1e-9)
    assert fit["cross"] == pytest.approx(3e-4, abs=1e-9)
    assert fit["late"] == pytest.approx(0.016, abs=1e-9)
    assert fit["dac"] == pytest.approx(0.013, abs=1e-9)
    assert fit["previous"] == pytest.approx(1.5e-3, abs=1e-9)
    assert fit["residue_rms"] < 1e-9
    assert fit["g_0p7"] == pytest.approx(0.997 + 2e-4 * 0.7 - 3e-4 * 0.49, abs=1e-9)
    assert fit["step_spread"] == pytest.approx(abs(-2e-4 * 0.6 - 3e-4 * 0.48), abs=1e-9)


def test_second_transfer_fit_refuses_short_flat_or_garbled_series():
    held, y1, references, d = synthetic_second()
    with pytest.raises(MeasurementError):
        model_params.fit_second_transfer(held[:10], y1[:10], references[:10], d[:10], VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_second_transfer(held, y1, references[:-1], d, VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_second_transfer(held - np.min(held), y1, references, d, VREF)
    garbled = held.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasurementError):
        model_params.fit_second_transfer(garbled, y1, references, d, VREF)
    with pytest.raises(MeasurementError):
        model_params.fit_second_transfer(held, y1, references, d, 0.0)


class SecondRunner:
    """Stands in for the bench runner and answers the second integrator's two benches."""

    def __init__(self, run):
        self.run = run
        self.cpu = {}
        self.started = []
        held, y1, references, d = synthetic_second()
        self.transfer = {}
        for n in range(d.size):
            self.transfer.update({
                f"held_{n}": held[n], f"rest_{n}": 0.0, f"input_{n}": y1[n], f"reference_{n}": references[n],
                f"dp_{n}": 1.2 if d[n] > 0 else 0.0, f"dn_{n}": 0.0 if d[n] > 0 else 1.2,
            })

    def start(self, deck, name, params=None):
        self.started.append((deck.name, name, dict(params or {})))

    def close(self):
        pass

    def __call__(self, deck, name, params=None, strict=True):
        if deck.name == "transfer2.sp":
            assert params["samples"] == model_params.TRANSFER2_SAMPLES
            return self.transfer
        rate = params["single_rate"]
        return {f"offset2_mv_{rate}": 0.3, f"offset2_state_mv_{rate}": 0.12}


def test_second_part_sets_g2_and_o2_and_keeps_the_raw_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    runners = []
    monkeypatch.setattr(model_params, "Runner", lambda run: runners.append(SecondRunner(run)) or runners[-1])
    monkeypatch.setattr(model_params.capacitors, "loop_capacitors", design_loop)
    run = {"fs": 250e3, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.2}
    out, notes = model_params.measure(run, parts=("second",), vref=VREF)
    assert [entry[:2] for entry in runners[0].started] == [("transfer2.sp", "transfer2"), ("offset2.sp", "offset2")]
    assert runners[0].started[1][2] == {"single_rate": "250e3"}
    assert out["transfer2_0"] == pytest.approx(0.997, abs=1e-9)
    assert out["transfer2_1"] == pytest.approx(2e-4, abs=1e-9)
    assert out["transfer2_2"] == pytest.approx(-3e-4, abs=1e-9)
    assert out["transfer2_leak"] == pytest.approx(2.4e-3, abs=1e-9)
    assert out["offset2_transfer_constant"] == pytest.approx(0.25 * -5e-5, abs=1e-12)
    assert out["offset2"] == pytest.approx(0.3e-3 * 0.25 / VREF)
    assert out["offset2_input_mv"] == 0.3
    assert out["offset2_state_mv"] == 0.12
    assert "transfer2_state" not in out
    assert not any("transfer2" in note or "offset2" in note for note in notes)


def test_transfer_part_leaves_the_second_integrator_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    start, held, u, references, d = synthetic_transfer()
    figures = bench_figures(start, held, u, references, d)
    figures.update({f"bias_{name}": 0.5 for name in
                    ("gate_pp", "gate_pn", "gate_np", "gate_nn", "top", "bottom", "pcasc", "ncasc")})

    class Runner(SecondRunner):
        def __call__(self, deck, name, params=None, strict=True):
            return figures

    monkeypatch.setattr(model_params, "Runner", Runner)
    monkeypatch.setattr(model_params.capacitors, "loop_capacitors", design_loop)
    run = {"fs": 2e6, "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.2}
    out, notes = model_params.measure(run, parts=("transfer",), vref=VREF)
    assert not any(key.startswith(("transfer2", "offset2")) for key in out)
    assert not any("transfer2" in note or "offset2" in note for note in notes)


def test_amplifier_gain_reads_both_benches_and_fails_on_a_missing_figure():
    figures = {"gain_db": 50.0, "gain_large_db": 49.0, "held_high_mv": 200.0, "held_low_mv": -200.0,
               "gain2_db": 52.0, "gain2_large_db": 51.0, "gain2_held_high_mv": 150.0, "gain2_held_low_mv": -150.0}

    def runner(deck, name, params=None, strict=True):
        return figures

    first = model_params.amplifier_gain(runner, "gain.sp", "gain", "", 75, "gain1", "held_large", 0.2, VREF)
    second = model_params.amplifier_gain(runner, "gain2.sp", "gain2", "gain2_", 20, "gain2", "held2_large", 0.15, VREF)
    assert first["gain1_small"] == pytest.approx(10 ** 2.5)
    assert first["held_large"] == pytest.approx(0.2 / VREF)
    assert second["gain2_large"] == pytest.approx(10 ** (51 / 20))
    assert second["held2_large"] == pytest.approx(0.15 / VREF)
    del figures["gain2_large_db"]
    with pytest.raises(MeasurementError):
        model_params.amplifier_gain(runner, "gain2.sp", "gain2", "gain2_", 20, "gain2", "held2_large", 0.15, VREF)
