import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402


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
