import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402


def high_fraction(duty):
    offset, first, third = lane.clock_harmonics(duty)
    phase = np.linspace(0, 2 * np.pi, 100001)[:-1]
    differential = 2 * (first * np.sin(phase) + third * np.sin(3 * phase) - offset)
    return np.mean(differential > 0), offset


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_clock_duty(duty):
    fraction, _ = high_fraction(duty)
    assert fraction == pytest.approx(duty, abs=2e-4)


def test_clock_offset_sign():
    assert high_fraction(0.45)[1] > 0
    assert high_fraction(0.55)[1] < 0
    assert high_fraction(0.5)[1] == pytest.approx(0, abs=1e-6)


def test_clock_amplitudes():
    _, first, third = lane.clock_harmonics(0.5, swing=0.6)
    assert first == pytest.approx(0.38197, abs=1e-5)
    assert third == pytest.approx(first / 3)


def test_clock_lines_match_block_bench():
    lines = "\n".join(lane.bench_lines({"vcc": 2.5, "vdd": 1.2}))
    deck = (Path(__file__).resolve().parents[1] / "benches/blocks/clock_duty_tb.sp").read_text()
    for value in ("1.38244", "0.38197", "0.12732", "1.61756"):
        assert value in lines and value in deck


# bench receiver

def nrz(bits, ui=lane.UI, step=1e-12, edge=20e-12):
    time = np.arange(0, len(bits) * ui, step)
    levels = 0.1 * (2 * np.asarray(bits, dtype=int) - 1)
    index = np.minimum((time // ui).astype(int), len(bits) - 1)
    previous = levels[np.maximum(index - 1, 0)]
    into = time - index * ui
    wave = np.where(into < edge, previous + (levels[index] - previous) * into / edge, levels[index])
    return time, wave


def test_receiver_counts_the_bits_it_compares():
    from minpex import prbs
    bits = np.array(prbs.prbs7(127 * 3), dtype=int)
    time, far = nrz(bits)
    result = lane.receive(time, far, bits)
    assert result["errors"] == 0
    assert result["compared"] == lane.COMPARED


def test_receiver_finds_one_flipped_bit():
    from minpex import prbs
    bits = np.array(prbs.prbs7(127 * 3), dtype=int)
    received = bits.copy()
    received[-40] ^= 1
    time, far = nrz(received)
    result = lane.receive(time, far, bits)
    assert result["errors"] == 1


def test_receiver_rejects_a_flat_far_end():
    time = np.arange(0, 30e-9, 1e-12)
    with pytest.raises(lane.BenchError):
        lane.receive(time, np.full(time.shape, 0.1), np.zeros(300, dtype=int))
