from pathlib import Path

import pytest

from texel_gauge import bench, model_params, spice

DIVIDER = """divider
v1 a 0 1
r1 a b 3k
r2 b 0 1k
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end
"""


def test_run_timed_returns_the_log_and_its_own_cpu(tmp_path):
    log, cpu = spice.run_timed(DIVIDER, tmp_path / "divider", "divider")
    assert spice.figures(log)["vb"] == pytest.approx(0.25)
    assert 0 <= cpu < 60
    assert (tmp_path / "divider" / "divider.log").read_text() == log


def test_run_timed_fails_when_ngspice_is_killed(tmp_path):
    slow = DIVIDER.replace("op\n", "tran 1p 1\n")
    with pytest.raises(RuntimeError):
        spice.run_timed(slow, tmp_path / "slow", "slow", timeout=0.5)


def test_runner_takes_a_started_bench_once(tmp_path, monkeypatch):
    calls = []

    def fake(text, folder, name="run", timeout=3600):
        calls.append((name, text))
        return f"{name}_figure = 2\n", 0.5

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(spice, "run_timed", fake)
    monkeypatch.setattr(bench, "compose", lambda deck, header, netlist, folder, params=None: f"{deck.name} {params}")
    runner = model_params.Runner({"folder": tmp_path, "header": tmp_path / "header", "netlist": tmp_path / "cells", "fs": 2e6})
    runner.start(Path("gain.sp"), "gain", {"slot_steps": 75})
    assert runner(Path("gain.sp"), "gain", {"slot_steps": 75}) == {"gain_figure": 2.0}
    assert calls == [("gain", "gain.sp {'slot_steps': 75}")]

    # a call with other settings, or a second call, simulates afresh
    assert runner(Path("gain.sp"), "gain", {"slot_steps": 150}) == {"gain_figure": 2.0}
    assert runner(Path("gain.sp"), "gain", {"slot_steps": 75}) == {"gain_figure": 2.0}
    assert len(calls) == 3
    assert runner.cpu == {"gain": 0.5}
    runner.close()
