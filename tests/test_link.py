import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from minpex import link, model  # noqa: E402

UI = model.UI
GRID = model.GRID
TIME = np.arange(-UI, 12 * UI + GRID / 2, GRID)
ZERO = model.Pulse(TIME, np.zeros(TIME.size))
AMPLITUDE = 0.01


def rectangle(amplitude, delay=0.0, edge=2e-12):
    corners = np.array([-edge / 2, edge / 2, UI - edge / 2, UI + edge / 2]) + delay
    return model.Pulse(TIME, np.interp(TIME, corners, [0, amplitude, amplitude, 0], left=0, right=0))


def with_tail(amplitude, *tails):
    volts = rectangle(amplitude).volts
    for index, tail in enumerate(tails):
        volts = volts + rectangle(tail, delay=(index + 1) * UI).volts
    return model.Pulse(TIME, volts)


def duty_path(high=UI, offset=0.0):
    # 1 mV a code at the comparator, centred at code 10, reversed by the chopper
    return link.DutyPath({0: high, 10: high}, {0: {0: -10e-3, 10: 0.0}, 1: {0: 10e-3, 10: 0.0}}, offset)


def flat_link(main=None, pre=ZERO, post=ZERO, high=UI):
    return link.Link({"main": main or rectangle(AMPLITUDE), "pre": pre, "post": post}, 0.0, duty_path(high))


BITS = np.random.default_rng(3).integers(0, 2, 200)


# known answers

def test_one_tap_without_isi_gives_its_units():
    found = flat_link().samples(BITS, 0, 0, 0)
    assert found == pytest.approx(32 * AMPLITUDE * (BITS - 0.5), abs=1e-12)


def test_each_tap_scales_with_its_units_and_delay():
    lane_link = flat_link(pre=rectangle(-AMPLITUDE), post=rectangle(-AMPLITUDE))
    found = lane_link.samples(BITS, 2, 10, 0)
    bit = BITS - 0.5
    before = np.concatenate(([-0.5], bit[:-1]))
    after = np.concatenate((bit[1:], [-0.5]))
    expected = AMPLITUDE * (20 * bit - 10 * before - 2 * after)
    assert found[:-1] == pytest.approx(expected[:-1], abs=1e-12)


@pytest.mark.parametrize("high, lags", [(130e-12, (0, -1)), (70e-12, (-1, -1))])
def test_each_parity_samples_its_own_ui(high, lags):
    # at 110 ps after a bit's start, a 130 ps even UI still holds its own bit, and the odd UI after it has
    # ended; with 70 ps even UIs both parities sample the next bit
    sampler = link.isi({"main": model.step(rectangle(1.0))}, high, 110e-12)
    for parity, lag in enumerate(lags):
        taps = sampler.taps[parity]
        assert taps[lag - sampler.first] == pytest.approx(1.0)
        assert np.abs(np.delete(taps, lag - sampler.first)).max() < 1e-9


def test_receiver_centre_is_the_mean_crossing_plus_half_a_ui():
    # crossings at 0 and 30 ps of each UI with 130 ps even UIs
    lane_link = flat_link(main=rectangle(AMPLITUDE, edge=20e-12), high=130e-12)
    phase = link.crossing_phase(lane_link.steps(0, 0), 130e-12)
    assert phase == pytest.approx(15e-12, abs=0.3e-12)
    assert lane_link.centre(0, 0, 0) % UI == pytest.approx(65e-12, abs=GRID)
    early = lane_link.sampler(0, 0, 0, link.EARLY).instant
    late = lane_link.sampler(0, 0, 0, link.LATE).instant
    assert (early, late) == pytest.approx((lane_link.centre(0, 0, 0) - 20e-12, lane_link.centre(0, 0, 0) + 20e-12))


def test_samples_equal_the_model_waveform():
    main = model.Pulse(TIME, rectangle(0.01, edge=20e-12).volts + rectangle(0.002, delay=UI, edge=20e-12).volts
                       + rectangle(0.0015, delay=-UI + 10e-12, edge=20e-12).volts)
    lane_link = link.Link({"main": main, "post": rectangle(-0.01, edge=20e-12), "pre": rectangle(-0.01, edge=20e-12)},
                          0.002, link.DutyPath({0: 97e-12, 10: 104e-12}, duty_path().levels, 0.0))
    for pre, post, code in ((0, 10, 3), (2, 10, 7), (3, 5, -20)):
        found = lane_link.samples(BITS, pre, post, code)
        instant = lane_link.sampler(pre, post, code).instant
        time, volts = model.waveform(lane_link.steps(pre, post), BITS, lane_link.high_time(code), lane_link.level)
        index = np.round((np.arange(BITS.size - 10) * UI + instant) / GRID).astype(int)
        assert time[index] == pytest.approx(np.arange(BITS.size - 10) * UI + instant, abs=1e-18)
        assert found[:BITS.size - 10] == pytest.approx(volts[index], abs=1e-9)


def test_receiver_decides_the_stream_as_the_samples():
    lane_link = flat_link(main=with_tail(AMPLITUDE, 0.3 * AMPLITUDE), post=rectangle(-AMPLITUDE))
    receiver = link.Receiver(lane_link)
    receiver.codes = (0, 10, 0)
    receiver.flips = {5, 70}
    decided = np.concatenate([receiver.send(BITS[index:index + 32]) for index in range(0, 192, 32)])
    expected = (lane_link.samples(BITS, 0, 10, 0) > 0).astype(int)[:decided.size]
    expected[[5, 70]] ^= 1
    assert decided.size >= 180
    assert np.array_equal(decided, expected)
    receiver.power_down()
    assert receiver.send(np.ones(32)).size == 32 + lane_link.sampler(0, 10, 0).first


def test_error_free_needs_an_open_eye():
    # two tails of 0.6 times the cursor close the eye without FFE, and post 10 opens it
    lane_link = flat_link(main=with_tail(AMPLITUDE, 0.6 * AMPLITUDE, 0.6 * AMPLITUDE), post=rectangle(-AMPLITUDE))
    assert not link.error_free(lane_link, 0, 0, 0)
    assert link.error_free(lane_link, 0, 10, 0)


# duty path

@pytest.mark.parametrize("offset, flips", [(2.5e-3, (8, 13)), (-2.5e-3, (13, 8))])
def test_flip_codes_move_apart_with_the_offset(offset, flips):
    path = duty_path(offset=offset)
    found, midpoint, range_end = path.calibration()
    assert (found[0], found[1]) == flips
    assert midpoint == 10 and not range_end
    assert path.centre() == pytest.approx(10.0)


def test_drift_moves_the_flip_codes():
    found, midpoint, _ = duty_path(offset=2.5e-3).moved(shift=4.0).calibration()
    assert (found[0], found[1], midpoint) == (12, 17, 14)


def test_comparator_that_never_flips_ends_at_the_range():
    found, _, range_end = duty_path(offset=np.inf).calibration()
    assert (found[0], found[1]) == (-31, 32) and range_end


def test_averager_settles_through_two_poles():
    averager = link.Averager(duty_path(), code=10)
    averager.change(0.0, 20, 0)
    averager.advance(link.AVERAGER_POLE)
    assert averager.second == pytest.approx(10e-3 * (1 - 2 / np.e), rel=1e-9)
    assert averager.decide(100e-9) and averager.early == 1
    assert averager.decide(link.SETTLE) and averager.early == 1
    assert averager.second == pytest.approx(10e-3, rel=1e-5)


def test_line_through_the_probe_codes():
    assert link.line_value({8: 1.0, 20: 4.0}, 14) == pytest.approx(2.5)
    assert link.line_value({20: 4.0, 8: 1.0}, 2) == pytest.approx(-0.5)


# bad input

def test_missing_pulse():
    with pytest.raises(link.LinkError, match="one pulse for each"):
        link.Link({"main": rectangle(AMPLITUDE), "post": ZERO}, 0.0, duty_path())


def test_garbled_pulse():
    volts = rectangle(AMPLITUDE).volts.copy()
    volts[40] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        flat_link(main=model.Pulse(TIME, volts))
    with pytest.raises(model.ModelError, match="not settled"):
        flat_link(main=model.Pulse(TIME, np.interp(TIME, [0, 11 * UI], [0.4, 0.2])))


def test_pulse_without_units():
    sweep = (np.logspace(6, 11, 50), np.full(50, 100.0 + 0j))
    pad = (sweep[0], np.zeros(50, complex))
    near = {tap: rectangle(AMPLITUDE) for tap in link.TAPS}
    with pytest.raises(link.LinkError, match="has units"):
        link.Link.from_blocks(near, {"pre": 0, "main": 22, "post": 10}, sweep, pad, 0.0, duty_path())


def test_codes_out_of_range():
    with pytest.raises(link.LinkError, match="outside"):
        link.tap_units(8, 0)
    with pytest.raises(link.LinkError, match="outside"):
        link.tap_units(0, -1)


def test_garbled_duty_path():
    with pytest.raises(link.LinkError, match="two probe codes"):
        link.DutyPath({0: UI}, duty_path().levels, 0.0)
    with pytest.raises(link.LinkError, match="both chopper"):
        link.DutyPath({0: UI, 10: UI}, {0: duty_path().levels[0]}, 0.0)
    with pytest.raises(link.LinkError, match="finite"):
        link.DutyPath({0: UI, 10: np.nan}, duty_path().levels, 0.0)
    with pytest.raises(link.LinkError, match="not a number"):
        link.DutyPath({0: UI, 10: UI}, duty_path().levels, np.nan)


# lower rates

def test_receiver_centre_at_a_rate_is_the_data_bit_centre():
    # repeated bits change on even boundaries only, so the 130 ps even UIs move no crossing
    lane_link = flat_link(main=rectangle(AMPLITUDE, edge=20e-12), high=130e-12).at_rate(2)
    phase = link.crossing_phase(lane_link.steps(0, 0), 130e-12, repeats=2)
    assert phase == pytest.approx(0.0, abs=0.3e-12) or phase == pytest.approx(2 * UI, abs=0.3e-12)
    centre = lane_link.centre(0, 0, 0)
    assert centre % (2 * UI) == pytest.approx(UI, abs=GRID)
    early = lane_link.sampler(0, 0, 0, link.EARLY).instant
    late = lane_link.sampler(0, 0, 0, link.LATE).instant
    assert (early, late) == pytest.approx((centre - 40e-12, centre + 40e-12))


@pytest.mark.parametrize("repeats", [2, 4])
def test_samples_at_a_rate_are_the_data_bit_centres(repeats):
    main = model.Pulse(TIME, rectangle(0.01, edge=20e-12).volts + rectangle(0.003, delay=UI, edge=20e-12).volts)
    lane_link = link.Link({"main": main, "post": rectangle(-0.01, edge=20e-12), "pre": ZERO}, 0.001,
                          link.DutyPath({0: 97e-12, 10: 104e-12}, duty_path().levels, 0.0), repeats=repeats)
    data = BITS[:60]
    line = np.repeat(data, repeats)
    found = lane_link.samples(line, 0, 4, 3)
    instant = lane_link.sampler(0, 4, 3).instant
    time, volts = model.waveform(lane_link.steps(0, 4), line, lane_link.high_time(3), lane_link.level)
    starts = np.arange(data.size - 6) * repeats
    index = np.round((starts * UI + instant) / GRID).astype(int)
    assert found[starts] == pytest.approx(volts[index], abs=1e-9)
    assert np.array_equal(found.reshape(-1, repeats), np.repeat(found[::repeats, None], repeats, axis=1))


def test_receiver_at_a_rate_gives_each_repeat_its_data_decision():
    lane_link = flat_link(main=with_tail(AMPLITUDE, 0.6 * AMPLITUDE, 0.6 * AMPLITUDE)).at_rate(2)
    receiver = link.Receiver(lane_link)
    receiver.codes = (0, 0, 0)
    receiver.flips = {6, 7, 41}
    line = np.repeat(BITS[:96], 2)
    decided = np.concatenate([receiver.send(line[index:index + 32]) for index in range(0, line.size, 32)])
    expected = (lane_link.samples(line, 0, 0, 0) > 0).astype(int)[:decided.size]
    expected[[6, 7, 41]] ^= 1
    assert decided.size >= 180
    assert np.array_equal(decided, expected)
    decided[[6, 7, 41]] ^= 1
    assert np.array_equal(decided[:40], np.repeat(BITS[:20], 2))


def test_error_free_at_a_rate():
    # two tails of 0.6 times the cursor shut the 10 Gb/s eye at post 0, and at 5 Gb/s the data bit's
    # second UI carries 1.6 times the cursor against 0.6 of the bit before
    shut = flat_link(main=with_tail(AMPLITUDE, 0.6 * AMPLITUDE, 0.6 * AMPLITUDE))
    assert not link.error_free(shut, 0, 0, 0)
    assert link.error_free(shut.at_rate(2), 0, 0, 0)
    # an echo of -1.2 times the cursor a data bit later shuts it at 5 Gb/s too
    echo = flat_link(main=with_tail(AMPLITUDE, 0.0, -1.2 * AMPLITUDE)).at_rate(2)
    assert not link.error_free(echo, 0, 0, 0)


def test_moved_link_keeps_its_rate():
    lane_link = flat_link().at_rate(4)
    assert lane_link.moved(shift=2.0).repeats == 4
    assert flat_link().repeats == 1


@pytest.mark.parametrize("repeats", [0, 3, True])
def test_link_at_a_rate_outside_the_modes(repeats):
    with pytest.raises(model.ModelError, match="repeat count"):
        flat_link().at_rate(repeats)
