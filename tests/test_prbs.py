import numpy as np
import pytest

from minpex import prbs
from minpex.prbs import pack, prbs7, unpack


def runs(bits):
    """Lengths of the runs of ones and of zeros in one period, counted round the ends."""
    start = int(np.flatnonzero(bits != bits[0])[0])
    rolled = np.roll(bits, -start)
    edges = np.flatnonzero(np.diff(rolled)) + 1
    lengths = np.diff(np.concatenate(([0], edges, [len(rolled)])))
    values = rolled[np.concatenate(([0], edges))]
    return lengths[values == 1], lengths[values == 0]


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], bits[period:period + 127])
    assert bits[:127].sum() == 64


def test_runs():
    ones, zeros = runs(prbs7(127))
    assert ones.max() == 7 and zeros.max() == 6
    assert sorted(ones) == sorted([7, 5, 4, 4] + [3] * 4 + [2] * 8 + [1] * 16)
    assert sorted(zeros) == sorted([6, 5, 4, 4] + [3] * 4 + [2] * 8 + [1] * 16)


def test_every_state_once():
    bits = prbs7(127 + 6)
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_recurrence_and_seed():
    bits = prbs7(200, state=0x15)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    seeded = prbs7(127, state=0b1000000)
    assert list(seeded[:7]) == [1, 0, 0, 0, 0, 0, 1]
    assert list(prbs7(7, state=0x7F)) == [0, 0, 0, 0, 0, 0, 1]


def test_seeds_are_shifts():
    reference = np.tile(prbs7(127), 2)
    for state in (1, 0x40, 0x55, 0x7F):
        bits = prbs7(127, state=state)
        assert any(np.array_equal(bits, reference[shift:shift + 127]) for shift in range(127))


@pytest.mark.parametrize("count, state", [(-1, 1), (10, 0), (10, 128), (2.5, 1), (10, "7f")])
def test_bad_arguments(count, state):
    with pytest.raises(ValueError):
        prbs7(count, state)


def test_pack_orders():
    bits = np.zeros(64, dtype=int)
    bits[0] = 1
    bits[33] = 1
    bits[63] = 1
    assert list(pack(bits, "lsb")) == [0x00000001, 0x80000002]
    assert list(pack(bits, "msb")) == [0x80000000, 0x40000001]


@pytest.mark.parametrize("order", ["lsb", "msb"])
def test_pack_round_trip(order):
    bits = prbs7(32 * 127)
    words = pack(bits, order)
    assert words.dtype == np.uint32 and len(words) == 127
    assert np.array_equal(unpack(words, order), bits)


def test_pack_value():
    bits = [1, 0, 1, 1] + [0] * 28
    assert pack(bits, "lsb")[0] == 0b1101
    assert pack(bits, "msb")[0] == 0b1011 << 28


@pytest.mark.parametrize("bits, order", [
    ([1] * 31, "lsb"),
    ([2] + [0] * 31, "lsb"),
    ([0] * 32, "middle"),
    ([[0] * 32], "lsb"),
])
def test_pack_bad(bits, order):
    with pytest.raises(ValueError):
        pack(bits, order)


@pytest.mark.parametrize("words", [[-1], [2 ** 32], [0.5], [[1, 2]]])
def test_unpack_bad(words):
    with pytest.raises(ValueError):
        unpack(np.array(words))


@pytest.mark.parametrize("phase", [0, 40, 126])
def test_prbs7_phase_finds_the_window(phase):
    bits = np.tile(prbs.prbs7(127), 3)[phase:phase + 150]
    assert prbs.prbs7_phase(bits) == phase


def test_prbs7_phase_of_a_wrong_bit_fails():
    bits = prbs.prbs7(127).copy()
    bits[60] ^= 1
    with pytest.raises(ValueError):
        prbs.prbs7_phase(bits)


def test_prbs7_phase_of_too_few_bits_fails():
    with pytest.raises(ValueError):
        prbs.prbs7_phase([1, 0, 1])
