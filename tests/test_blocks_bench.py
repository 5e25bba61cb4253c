import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from minpex import link, model  # noqa: E402

import blocks_model  # noqa: E402

UI = model.UI
TIME = np.arange(-UI, 9 * UI + model.GRID / 2, model.GRID)
SWEEP = np.logspace(6, 11.3, 200)
PATH = link.DutyPath({8: 95e-12, 20: 106e-12}, {0: {8: -4e-3, 20: 5e-3}, 1: {8: 4e-3, 20: -5e-3}}, 0.0)


def trapezoid(amplitude):
    corners = np.array([-10e-12, 10e-12, UI - 10e-12, UI + 10e-12])
    return model.Pulse(TIME, np.interp(TIME, corners, [0, amplitude, amplitude, 0], left=0, right=0))


def blocks(monkeypatch, pulses):
    """The bench's simulations replaced by the given near-end pulses, a 100 ohm source and bare far pads."""
    monkeypatch.setattr(blocks_model, "near_end_pulses", lambda *_: (pulses, {}, 0.0, 0.0))
    monkeypatch.setattr(blocks_model, "impedances", lambda *_: ((SWEEP, np.full(SWEEP.size, 100.0 + 0j)),
                                                                (SWEEP, np.zeros(SWEEP.size, complex)), 0.0))
    monkeypatch.setattr(blocks_model, "duty_path", lambda *_: (PATH, 0.7))


def pulses():
    units = link.tap_units(*blocks_model.PULSE_CODES)
    return {"main": trapezoid(0.027 * units["main"]), "post": trapezoid(-0.026 * units["post"]),
            "pre": trapezoid(-0.027 * units["pre"])}


def test_link_from_the_blocks_scales_each_tap_by_its_units(monkeypatch, tmp_path):
    blocks(monkeypatch, pulses())
    lane_link, _ = blocks_model.build(tmp_path, None, None, None, 14)
    for tap, unit in (("main", 0.027), ("post", 0.026), ("pre", 0.027)):
        assert np.abs(lane_link.inputs["near"][tap].volts).max() == pytest.approx(unit)
    near = lane_link.lane(0, 10, 14).near
    assert set(near) == {"main", "post"}
    assert near["main"].volts.max() == pytest.approx(0.027 * 22)


def test_missing_pulse_stops_the_bench(monkeypatch, tmp_path):
    found = pulses()
    del found["pre"]
    blocks(monkeypatch, found)
    with pytest.raises(model.ModelError, match="pulse and its units"):
        blocks_model.build(tmp_path, None, None, None, 14)


def test_garbled_pulse_stops_the_bench(monkeypatch, tmp_path):
    found = pulses()
    volts = found["post"].volts.copy()
    volts[100] = np.inf
    found["post"] = model.Pulse(TIME, volts)
    blocks(monkeypatch, found)
    with pytest.raises(model.ModelError, match="not finite"):
        blocks_model.build(tmp_path, None, None, None, 14)


def test_channel_without_its_ports_stops_the_bench(monkeypatch, tmp_path):
    blocks(monkeypatch, pulses())
    build_network = model.channel_with_pads

    def portless(*arguments):
        network = build_network(*arguments)
        network.port_names = None
        return network

    monkeypatch.setattr(model, "channel_with_pads", portless)
    with pytest.raises(model.ModelError, match="ports"):
        blocks_model.build(tmp_path, None, None, None, 14)


def test_bench_outside_signoff_exits_with_its_reason(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/blocks_model.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "model bench: SIGNOFF_HEADER" in done.stderr
