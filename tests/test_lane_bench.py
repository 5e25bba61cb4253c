import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402

# twice the 14 dB board's memory
SETTLE = 30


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
    result = lane.receive(time, far, bits, 1, SETTLE)
    assert result["errors"] == 0
    assert result["compared"] == lane.COMPARED


def test_receiver_finds_one_flipped_bit():
    from minpex import prbs
    bits = np.array(prbs.prbs7(127 * 3), dtype=int)
    received = bits.copy()
    received[-40] ^= 1
    time, far = nrz(received)
    result = lane.receive(time, far, bits, 1, SETTLE)
    assert result["errors"] == 1


def test_receiver_rejects_a_flat_far_end():
    time = np.arange(0, 30e-9, 1e-12)
    with pytest.raises(lane.BenchError):
        lane.receive(time, np.full(time.shape, 0.1), np.zeros(300, dtype=int), 1, SETTLE)


# lower rates

def data_nrz(data, repeats, echo=0.0, delay=0.0, step=1e-12, edge=20e-12):
    """Far end of data bits sent `repeats` UIs each, with an echo of `echo` volts a data bit later."""
    ui = repeats * lane.UI
    time, wave = nrz(data, ui, step, edge)
    if echo:
        _, late = nrz(np.concatenate(([0], data[:-1])), ui, step, edge)
        wave = wave + echo / 0.1 * late
    return time + delay, wave


def test_bad_lane_rate_fails():
    assert lane.lane_rate({}) == 0
    assert lane.lane_rate({"LANE_RATE": "0"}) == 0
    assert lane.lane_rate({"LANE_RATE": "2"}) == 2
    for text in ("3", "4", "-1", "half", "1.0"):
        with pytest.raises(lane.BenchError, match="LANE_RATE"):
            lane.lane_rate({"LANE_RATE": text})


def test_bad_lane_rate_stops_the_bench_before_any_run(monkeypatch):
    monkeypatch.setenv("LANE_RATE", "3")
    monkeypatch.setattr(sys, "argv", ["lane.py"])
    monkeypatch.setattr(lane, "environment", lambda: pytest.fail("the bench went on to its run"))
    with pytest.raises(lane.BenchError, match="LANE_RATE"):
        lane.main()


def test_run_stretches_for_the_data_bits():
    delay = 2.06e-9
    full = lane.run_stop(delay, SETTLE)
    assert lane.run_stop(delay, SETTLE, 1) == full
    assert lane.run_stop(delay, SETTLE, 2) - full == pytest.approx(128 * lane.UI, abs=1e-15)
    assert lane.run_stop(delay, SETTLE, 4) - full == pytest.approx(384 * lane.UI, abs=1e-15)
    for repeats in (1, 2, 4):
        stop = lane.run_stop(delay, SETTLE, repeats)
        assert stop >= lane.PIPELINE + delay + (SETTLE + lane.COMPARED * repeats + 20) * lane.UI
        assert stop / lane.UI == pytest.approx(round(stop / lane.UI), abs=1e-6)
    with pytest.raises(lane.BenchError):
        lane.run_stop(delay, SETTLE, 3)


def test_run_grows_with_the_settling_uis():
    assert lane.run_stop(2.06e-9, 66) - lane.run_stop(2.06e-9, 30) == pytest.approx(36 * lane.UI, abs=1e-15)
    for settle in (0, -3, 2.5, None):
        with pytest.raises(lane.BenchError):
            lane.run_stop(2.06e-9, settle)


def test_settling_is_twice_the_boards_memory():
    assert lane.settle_ui(15) == 30
    assert lane.settle_ui(31) == 62
    for memory in (0, -1, 15.0, None):
        with pytest.raises(lane.BenchError):
            lane.settle_ui(memory)


def test_receiver_fails_rather_than_trims_a_late_start():
    from minpex import prbs
    bits = np.array(prbs.prbs7(127 * 3), dtype=int)
    # a static line until the sent sequence starts, 160 UIs before the end of the run
    start = len(bits) - 160
    time, far = nrz(np.concatenate((np.zeros(start, dtype=int), bits[:160])))
    assert lane.receive(time, far, bits, 1, 30)["errors"] == 0
    with pytest.raises(lane.BenchError, match="fewer bits than asked"):
        lane.receive(time, far, bits, 1, 40)


@pytest.mark.parametrize("repeats", [2, 4])
def test_receiver_at_a_rate_samples_each_data_bit_once(repeats):
    from minpex import prbs
    data = np.array(prbs.prbs7(127 * 3), dtype=int)
    time, far = data_nrz(data, repeats, echo=0.02)
    result = lane.receive(time, far, data, repeats, SETTLE)
    assert result["errors"] == 0
    assert result["compared"] == lane.COMPARED
    # levels of 0.1 V and an echo of 0.02 V a data bit later
    assert result["eye"].height == pytest.approx(0.2 - 2 * 0.02, abs=1e-6)
    assert result["eye"].width > 0.9
    assert result["eye"].phase == pytest.approx(0.5, abs=0.1)
    # at 10 Gb/s the same far end is taken for 100 ps bits and misread
    assert lane.receive(time, far, np.array(prbs.prbs7(127 * 6 * repeats), dtype=int), 1, SETTLE)["errors"] > 10


def test_receiver_at_a_rate_follows_a_slip():
    from minpex import prbs
    data = np.array(prbs.prbs7(127 * 3), dtype=int)
    time, far = data_nrz(data, 2)
    early = lane.receive(time, far, data, 2, SETTLE)
    # one data bit later on the line: the same bits, one place earlier in the sequence
    time, far = data_nrz(np.concatenate(([0], data[:-1])), 2)
    late = lane.receive(time, far, data, 2, SETTLE)
    assert late["errors"] == 0
    assert (early["shift"] - late["shift"]) % 127 == 1
    # half a data bit later the receiver finds its phase again
    time, far = data_nrz(data, 2, delay=lane.UI)
    assert lane.receive(time, far, data, 2, SETTLE)["errors"] == 0


def test_receiver_at_a_rate_counts_a_dropped_bit():
    from minpex import measure, prbs
    data = np.array(prbs.prbs7(127 * 3), dtype=int)
    slipped = np.delete(data, data.size - 40)
    time, far = data_nrz(slipped, 2)
    result = lane.receive(time, far, data, 2, SETTLE)
    window = slipped[-lane.COMPARED - 1:-1]
    expected = measure.align(data, window).errors
    assert result["errors"] == expected > 0


def test_receiver_rejects_a_bad_repeat_count():
    from minpex import prbs
    data = np.array(prbs.prbs7(127 * 3), dtype=int)
    time, far = data_nrz(data, 2)
    with pytest.raises(lane.BenchError):
        lane.receive(time, far, data, 3, SETTLE)


def test_logic_line_keeps_what_the_logic_sent():
    from minpex import prbs
    line = np.repeat(prbs.prbs7(16 * 24), 2)
    line[5] ^= 1
    words = [int(sum(int(bit) << index for index, bit in enumerate(line[32 * word:32 * word + 32])))
             for word in range(24)]
    assert np.array_equal(lane.logic_line(words, 24), line)
    assert np.array_equal(lane.logic_line(words, 3), line[:96])
    with pytest.raises(lane.BenchError):
        lane.logic_line(words, 25)
    with pytest.raises(lane.BenchError):
        lane.logic_line([], 1)
