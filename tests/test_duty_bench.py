import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import duty  # noqa: E402

UI = 100e-12


def linear_levels(centre, gain, offset, codes=(8, 20)):
    """Comparator input of each polarity, in volts, for a detector centred at `centre` with an offset behind the chopper."""
    return {0: {code: gain * (code - centre) + offset for code in codes},
            1: {code: -gain * (code - centre) + offset for code in codes}}


# flip code search

@pytest.mark.parametrize("flip", [-31, -30, -17, -1, 0, 1, 13, 14, 30, 31])
def test_flip_code_finds_the_lowest_high_code(flip):
    assert duty.flip_code(lambda code: code >= flip) == flip


def test_flip_code_high_everywhere_stops_at_minus_31():
    assert duty.flip_code(lambda code: True) == -31


def test_flip_code_never_high_stops_at_32():
    assert duty.flip_code(lambda code: False) == 32


def test_flip_code_takes_six_decisions():
    asked = []
    duty.flip_code(lambda code: asked.append(code) or code >= 5)
    assert asked == [0, 16, 8, 4, 6, 5]


@pytest.mark.parametrize("flip, end", [(-32, True), (-31, True), (-30, False), (30, False), (31, True), (32, True)])
def test_range_end(flip, end):
    assert duty.at_range_end(flip) == end


@pytest.mark.parametrize("plain, chopped, code", [(9, 20, 14), (10, 20, 15), (-5, -2, -4), (-31, 32, 0), (-31, -31, -31)])
def test_midpoint_rounds_down(plain, chopped, code):
    assert duty.midpoint(plain, chopped) == code


def test_midpoint_keeps_six_bits_as_the_logic_does():
    assert duty.midpoint(32, 32) == 31


# calibration from the detector's levels

def test_calibrate_both_polarities():
    # 1 mV a code, 5.5 mV behind the chopper: chop 0 flips at 8.5 -> 9, chop 1 at 19.5 -> 20
    flips, code, end = duty.calibrate(linear_levels(14, 1e-3, 4e-3), 1.5e-3)
    assert flips == {0: 9, 1: 20}
    assert code == 14
    assert not end


def test_calibrate_offset_of_either_sign_keeps_the_midpoint():
    for offset in (-7e-3, -2e-3, 0.0, 3e-3, 8e-3):
        flips, code, end = duty.calibrate(linear_levels(14.2, 0.9e-3, 0.0), offset)
        assert abs(code - 14.2) <= 1
        assert (flips[0] < flips[1]) == (offset > 0)
        assert not end


def test_calibrate_extrapolates_beyond_the_probe_codes():
    flips, code, _ = duty.calibrate(linear_levels(3.4, 1e-3, 2e-3, codes=(10, 16)), 0.0)
    assert flips == {0: 2, 1: 6}
    assert code == 4


def test_calibrate_range_end():
    # 25.5 mV behind the chopper at 1 mV a code puts the chopped flip past +31
    flips, code, end = duty.calibrate(linear_levels(14, 1e-3, 25.5e-3), 0.0)
    assert flips == {0: -11, 1: 32}
    assert code == 10
    assert end


@pytest.mark.parametrize("offset, expected", [(math.inf, {0: -31, 1: 32}), (-math.inf, {0: 32, 1: -31})])
def test_calibrate_comparator_that_never_flips(offset, expected):
    flips, code, end = duty.calibrate(linear_levels(14, 1e-3, 0.0), offset)
    assert flips == expected
    assert code == 0
    assert end


def test_detector_levels_is_the_line_through_both_codes():
    levels = {8: -6e-3, 20: 6e-3}
    assert duty.detector_levels(levels, 14) == pytest.approx(0.0)
    assert duty.detector_levels(levels, 26) == pytest.approx(12e-3)


# duty error at the pads

def alternating(widths, count, edge=20e-12, step=1e-12, swing=0.4):
    """A 1010 differential waveform whose UIs take the given widths in turn, with linear edges."""
    crossings = np.cumsum([widths[k % len(widths)] for k in range(count)]) + 200e-12
    time = np.arange(0, crossings[-1] + 200e-12, step)
    wave = np.full(len(time), -swing)
    for index, crossing in enumerate(crossings):
        rising = index % 2 == 0
        ramp = np.clip((time - crossing) / edge + 0.5, 0, 1)
        target = 2 * swing * ramp - swing if rising else swing - 2 * swing * ramp
        wave = np.where(time >= crossing - edge / 2, target, wave)
    return time, wave


@pytest.mark.parametrize("widths, error", [((110e-12, 90e-12), 0.10), ((90e-12, 110e-12), 0.10),
                                           ((100e-12, 100e-12), 0.0), ((104e-12, 96e-12), 0.04)])
def test_duty_error_of_a_1010_pattern(widths, error):
    time, wave = alternating(widths, 40)
    assert duty.duty_error(time, wave, 0.5e-9, time[-1] - 0.3e-9) == pytest.approx(error, abs=1e-3)


def test_duty_error_ignores_the_sign_of_the_pattern():
    time, wave = alternating((110e-12, 90e-12), 40)
    assert duty.duty_error(time, -wave, 0.5e-9, 3.5e-9) == pytest.approx(0.10, abs=1e-3)


def test_duty_error_of_a_flat_or_short_window_fails():
    time, wave = alternating((110e-12, 90e-12), 40)
    with pytest.raises(ValueError):
        duty.duty_error(time, np.zeros_like(wave) - 0.1, 0.5e-9, 3.5e-9)
    with pytest.raises(ValueError):
        duty.duty_error(time, wave, 0.5e-9, 0.7e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_duty_error_of_garbled_waveforms_fails(garble):
    time, wave = alternating((110e-12, 90e-12), 40)
    if garble == "nan":
        wave[500] = np.nan
    elif garble == "short":
        wave = wave[:-1]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        duty.duty_error(time, wave, 0.5e-9, 3.5e-9)


def test_ripple_is_the_largest_peak_to_peak_of_a_period():
    time = np.arange(0, 2e-9, 1e-12)
    wave = np.where(time > 1e-9, 2e-3, 1e-3) * np.sin(2 * np.pi * time / duty.PERIOD) + 0.7
    assert duty.ripple(time, wave, 0.4e-9, 1.6e-9) == pytest.approx(4e-3, rel=1e-3)
    assert duty.ripple(time, wave, 0.2e-9, 1.0e-9) == pytest.approx(2e-3, rel=1e-3)


