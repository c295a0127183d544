import numpy as np
import pytest

from texel_gauge import startup
from texel_gauge.measure import MeasurementError

VDD = 1.2
SLOT = 100e-9
PERIOD = 1.6e-6


def synthetic_record(biases, first=0.5e-6):
    """Auto-zero pulses of one slot per period, each gate stepping to its row's value inside the slot."""
    count = len(biases)
    t = np.linspace(0, first + count * PERIOD, 200001)
    waves = {name: np.zeros_like(t) for name in startup.COLUMNS}
    for amp in (1, 2):
        for k, row in enumerate(biases):
            start = first + k * PERIOD + (amp - 1) * PERIOD / 2
            waves[f"ph_az{amp}"][(t >= start) & (t < start + SLOT)] = VDD
            # the gate reaches its stored value half way through the slot and is kicked after it
            for node, value in zip((f"g{amp}pp", f"g{amp}np", f"g{amp}pn", f"g{amp}nn"), row):
                waves[node][t >= start + SLOT / 2] = value
                waves[node][t >= start + SLOT + 5e-9] = value + 0.05
    return t, waves


def test_stored_biases_sample_the_end_of_each_slot():
    rows = [[0.80 - 0.01 * k, 0.30 + 0.01 * k, 0.70, 0.20] for k in range(5)]
    t, waves = synthetic_record(rows)
    times, biases = startup.stored_biases(t, waves, 1, VDD)
    assert biases.shape == (5, 4)
    assert np.allclose(biases, rows)
    slot_ends = 0.5e-6 + np.arange(5) * PERIOD + SLOT
    assert np.allclose(times, slot_ends - SLOT / 20, atol=1e-9)


def test_stored_biases_keep_the_gate_order():
    rows = [[0.8, 0.3, 0.7, 0.2]] * 4
    t, waves = synthetic_record(rows)
    _, biases = startup.stored_biases(t, waves, 2, VDD)
    assert list(biases[0]) == pytest.approx([0.8, 0.3, 0.7, 0.2])


def test_stored_biases_need_three_slots():
    t, waves = synthetic_record([[0.8, 0.3, 0.7, 0.2]] * 2)
    with pytest.raises(MeasurementError):
        startup.stored_biases(t, waves, 1, VDD)


def test_biases_file_round_trip(tmp_path):
    rows = [[pgate, 0.30, 0.70, 0.20] for pgate in (0.80, 0.79, 0.785, 0.7851, 0.785)]
    t, waves = synthetic_record(rows)
    path = tmp_path / "biases.csv"
    startup.write_biases(path, t, waves, VDD)
    records = startup.read_biases(path)
    assert set(records) == {1, 2}
    assert np.allclose(records[1], rows)
    assert startup.settled_cycle(records[1]) == 3


def test_garbled_or_short_biases_file_fails(tmp_path):
    path = tmp_path / "biases.csv"
    path.write_text("lvfia,cycle,time_s,pgate_p\n1,1,0,0.8\n")
    with pytest.raises(MeasurementError):
        startup.read_biases(path)
    header = "lvfia,cycle,time_s,pgate_p,ngate_p,pgate_n,ngate_n\n"
    path.write_text(header + "".join(f"{amp},1,0,0.8,0.3,0.7,0.2\n" for amp in (1, 2)))
    with pytest.raises(MeasurementError):
        startup.read_biases(path)
    path.write_text(header + "1,2,0,0.8,0.3,0.7,0.2\n")
    with pytest.raises(MeasurementError):
        startup.read_biases(path)
