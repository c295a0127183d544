"""Runs the real-number model of the modulator in Icarus."""

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from texel_gauge import sndr

SOURCE = Path(__file__).resolve().parent.parent / "model" / "modulator_model.sv"

CIRCUIT = (
    "a1", "a2", "b",
    "gain1_small", "gain1_large", "gain2_small", "gain2_large", "held_large", "held2_large",
    "transfer1_0", "transfer1_1", "transfer1_2", "transfer1_state", "transfer1_cross",
    "transfer2_0", "transfer2_1", "transfer2_2", "transfer2_state",
    "transfer2_late", "transfer2_dac", "transfer2_previous",
    "readout1_gain", "readout1_offset", "readout1_dac",
    "late", "offset1", "offset2", "noise1", "noise2",
    "reference_0", "reference_u", "reference_d", "reference_y",
    "comparator_offset", "comparator_noise", "comparator_memory", "seed",
)
STIMULUS = ("dc", "amplitude", "bin", "length", "samples")
NAMES = CIRCUIT + STIMULUS
INTEGERS = ("seed", "length", "samples")

# A gain of 0 stands for an infinite one, so the ideal loop's leak is exactly
# zero and its bitstream matches the loop equation bit for bit.
IDEAL = {
    "a1": 0.2, "a2": 0.25, "b": 0.2,
    "gain1_small": 0.0, "gain1_large": 0.0, "gain2_small": 0.0, "gain2_large": 0.0,
    "held_large": 1.0 / 3.0, "held2_large": 0.25,
    "transfer1_0": 1.0, "transfer1_1": 0.0, "transfer1_2": 0.0,
    "transfer1_state": 0.0, "transfer1_cross": 0.0,
    "transfer2_0": 1.0, "transfer2_1": 0.0, "transfer2_2": 0.0, "transfer2_state": 0.0,
    "transfer2_late": 0.0, "transfer2_dac": 0.0, "transfer2_previous": 0.0,
    "readout1_gain": 1.0, "readout1_offset": 0.0, "readout1_dac": 0.0,
    "late": 0.0, "offset1": 0.0, "offset2": 0.0, "noise1": 0.0, "noise2": 0.0,
    "reference_0": 0.0, "reference_u": 0.0, "reference_d": 0.0, "reference_y": 0.0,
    "comparator_offset": 0.0, "comparator_noise": 0.0, "comparator_memory": 0.0, "seed": 1,
}

# Bin 25 of 65,536 lies near f_B/10. An odd bin is prime to the record
# length, so the tone visits every phase once and its error does not repeat
# within the record.
SNDR_LEVEL_DBFS = -3.0
SNDR_BIN = 25
TIMEOUT_S = 600


class ModelError(RuntimeError):
    pass


@dataclass
class Run:
    bits: np.ndarray
    y1: np.ndarray | None
    y2: np.ndarray | None
    log: str


def _format(name, value):
    if isinstance(value, str):
        return f"{name} {value}"
    if name in INTEGERS:
        return f"{name} {int(value)}"
    return f"{name} {float(value)!r}"


def write_params(params, path):
    """Parameter file of the model, one `name value` a line, in the given order.

    A value given as text is written unchanged, so that the model's own
    parser can be shown a garbled one.
    """
    lines = [_format(name, value) for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters from a file; an unknown or repeated name or a garbled line fails."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: not 'name value'")
        name, text = words
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise ModelError(f"{path}:{number}: parameter {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: parameter {name} has the unparsable value {text}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: parameter {name} is not finite")
        if name in INTEGERS:
            if value != int(value):
                raise ModelError(f"{path}:{number}: parameter {name} must be an integer")
            value = int(value)
        params[name] = value
    return params


def dc_stimulus(dc, samples):
    return {"dc": dc, "amplitude": 0.0, "bin": 1, "length": sndr.LENGTH, "samples": samples}


def tone_stimulus(level_dbfs=SNDR_LEVEL_DBFS, bin=SNDR_BIN):
    """The SNDR record: a sine at level_dbfs of full scale, 1,024 + 65,536 samples."""
    return {
        "dc": 0.0,
        "amplitude": 10.0 ** (level_dbfs / 20.0),
        "bin": bin,
        "length": sndr.LENGTH,
        "samples": sndr.DISCARD + sndr.LENGTH,
    }


def compile_model(folder):
    """Compile the model into folder and return the path of its binary."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "modulator_model.vvp"
    binary.unlink(missing_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(SOURCE)],
        capture_output=True, text=True, timeout=TIMEOUT_S,
    )
    if compiled.returncode != 0 or not binary.exists():
        raise ModelError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    return binary


def run(params, folder, states=False, binary=None):
    """Run the model on params in folder and return its outputs.

    Without a binary the model is compiled into folder first. A binary from
    compile_model() can serve several runs, each in its own folder and from
    its own parameter file.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "model.params"
    bits_path = folder / "bits.txt"
    states_path = folder / "states.txt"
    for stale in (params_path, bits_path, states_path):
        stale.unlink(missing_ok=True)
    write_params(params, params_path)
    binary = compile_model(folder) if binary is None else Path(binary).resolve()

    # simulate
    command = ["vvp", "-n", str(binary), f"+params={params_path}", f"+bits={bits_path}"]
    if states:
        command.append(f"+states={states_path}")
    simulated = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    log = simulated.stdout + simulated.stderr
    (folder / "model.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("model_error")]
    if simulated.returncode != 0 or errors or "FATAL" in log:
        raise ModelError("model run failed: " + ("; ".join(errors) or log.strip()[-500:]))
    reported = [line.split("=")[1] for line in log.splitlines() if line.startswith("model_samples =")]
    if len(reported) != 1:
        raise ModelError("model run ended without its sample count")

    # outputs
    samples = int(params["samples"])
    if int(reported[0]) != samples:
        raise ModelError(f"model ran {reported[0].strip()} samples, {samples} asked")
    bits = np.loadtxt(bits_path, dtype=float, ndmin=1)
    if bits.size != samples:
        raise ModelError(f"model wrote {bits.size} decisions, {samples} asked")
    y1 = y2 = None
    if states:
        held = np.loadtxt(states_path, dtype=float, ndmin=2)
        if held.shape != (samples, 2):
            raise ModelError(f"model wrote {held.shape[0]} states, {samples} asked")
        y1, y2 = held[:, 0], held[:, 1]
    return Run(bits=bits, y1=y1, y2=y2, log=log)


def sndr_run(params, folder, level_dbfs=SNDR_LEVEL_DBFS, bin=SNDR_BIN, states=False, binary=None):
    """Run the SNDR record on the circuit parameters and measure it.

    Returns the figures and the model run.
    """
    stimulus = tone_stimulus(level_dbfs, bin)
    result = run({**params, **stimulus}, folder, states=states, binary=binary)
    tone = sndr.Tone(bin=bin, amplitude=stimulus["amplitude"], length=stimulus["length"])
    return sndr.analyse_bitstream(result.bits, tone), result
