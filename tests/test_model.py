import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from minpex import channel, model  # noqa: E402

UI = model.UI
TIME = np.arange(-UI, 9 * UI + model.GRID / 2, model.GRID)
SWEEP = np.logspace(6, 11.3, 200)


def trapezoid(amplitude, edge=10e-12, width=UI, delay=0.0):
    corners = np.array([-edge / 2, edge / 2, width - edge / 2, width + edge / 2]) + delay
    return model.Pulse(TIME, np.interp(TIME, corners, [0, amplitude, amplitude, 0], left=0, right=0))


def with_tail(amplitude, cursor):
    """A rectangular pulse and a one-UI echo of `cursor` volts right behind it."""
    volts = trapezoid(amplitude).volts + trapezoid(cursor, delay=UI).volts
    return model.Pulse(TIME, volts)


def eye_of(pulses, high_time=UI, cursor=UI / 2):
    steps = {tap: model.step(pulse) for tap, pulse in pulses.items()}
    return model.prbs_eye(steps, high_time, cursor)


# eye without noise

def test_clean_pulse_gives_its_amplitude():
    eye, _ = eye_of({"main": trapezoid(0.4)})
    assert eye.height == pytest.approx(0.4, abs=1e-9)
    assert eye.width == pytest.approx(1.0, abs=0.006)
    assert eye.phase == pytest.approx(0.5, abs=0.01)


def test_step_is_the_sum_of_pulses():
    step = model.step(trapezoid(0.3))
    assert step.volts[-1] == pytest.approx(0.3)
    assert np.all(np.diff(step.volts) >= -1e-12)


def test_post_cursor_closes_the_eye_by_its_size():
    eye, _ = eye_of({"main": with_tail(0.4, 0.05)})
    assert eye.height == pytest.approx(0.4 - 0.05, abs=1e-9)


def test_isi_sign():
    pulse = with_tail(0.4, 0.1)
    crossed, _ = eye_of({"main": pulse, "post": trapezoid(-0.1)})
    uncrossed, _ = eye_of({"main": pulse, "post": trapezoid(0.1)})
    alone, _ = eye_of({"main": pulse})
    # the crossed post tap cancels the echo, and an uncrossed one doubles it
    assert alone.height == pytest.approx(0.4 - 0.1, abs=1e-9)
    assert crossed.height == pytest.approx(0.4, abs=1e-9)
    assert uncrossed.height == pytest.approx(0.4 - 2 * 0.1, abs=1e-9)


def test_pre_tap_leads_by_one_ui():
    precursor = model.Pulse(TIME, trapezoid(0.4).volts + trapezoid(0.1, delay=-UI).volts)
    alone, _ = eye_of({"main": precursor})
    crossed, _ = eye_of({"main": precursor, "pre": trapezoid(-0.1)})
    uncrossed, _ = eye_of({"main": precursor, "pre": trapezoid(0.1)})
    assert alone.height == pytest.approx(0.3, abs=1e-9)
    assert crossed.height == pytest.approx(0.4, abs=1e-9)
    assert uncrossed.height == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("offset", [-4e-12, 3e-12, 6e-12])
def test_alternating_ui_widths_narrow_the_eye(offset):
    even, _ = eye_of({"main": trapezoid(0.4, edge=20e-12)})
    uneven, _ = eye_of({"main": trapezoid(0.4, edge=20e-12)}, high_time=UI + offset)
    assert even.width - uneven.width == pytest.approx(abs(offset) / UI, abs=0.006)
    assert uneven.height == pytest.approx(0.4, abs=1e-9)


def test_boundaries_alternate():
    edges = model.boundaries(4, 103e-12)
    assert np.diff(edges) == pytest.approx([103e-12, 97e-12, 103e-12, 97e-12])


def test_offset_moves_width_not_height():
    steps = {"main": model.step(trapezoid(0.4, edge=40e-12))}
    level, _ = model.prbs_eye(steps, UI, UI / 2)
    shifted, _ = model.prbs_eye(steps, UI, UI / 2, offset=0.1)
    assert shifted.height == pytest.approx(level.height, abs=1e-9)
    assert shifted.width < level.width


# channel and source

def test_far_end_matches_channel_pulse():
    near = trapezoid(0.4, edge=20e-12)
    line = model.line_transfer((SWEEP, np.full(SWEEP.size, 100.0 + 0j)), (SWEEP, np.zeros(SWEEP.size, complex)))
    far = model.far_end(near, line)
    time, reference = channel.pulse_response(amplitude=0.8, edge=20e-12, start=0, duration=model.WINDOW,
                                             step=model.GRID)
    assert far.volts.max() == pytest.approx(reference.max(), rel=1e-3)
    assert line[0].real == pytest.approx(channel.sdd21(1e3).real, rel=1e-3)


def test_source_mismatch_and_pads_lower_the_cursor():
    near = trapezoid(0.4, edge=20e-12)
    matched = model.line_transfer((SWEEP, np.full(SWEEP.size, 100.0 + 0j)), (SWEEP, np.zeros(SWEEP.size, complex)))
    loaded = model.line_transfer((SWEEP, 100 / (1 + 2j * np.pi * SWEEP * 100 * 100e-15)),
                                 (SWEEP, 2j * np.pi * SWEEP * 200e-15))
    assert model.far_end(near, loaded).volts.max() < model.far_end(near, matched).volts.max()


# error-rate eye

def test_error_rate_of_a_known_gaussian():
    bits = np.array([0, 1] * 64)
    values = np.where(bits == 1, 0.05, -0.05)[None, :]
    rate = model.error_rate(values, np.zeros_like(values), bits, 0.0, voltage_noise=0.01, jitter=0)
    assert rate[0] == pytest.approx(ndtr(-5.0), rel=1e-9)


def test_ber_eye_of_a_known_gaussian():
    amplitude, sigma, target = 0.2, 2e-3, 1e-12
    eye, _ = eye_of({"main": trapezoid(amplitude)})
    _, (time, volts, bits, start) = eye_of({"main": trapezoid(amplitude)})
    noisy, (phases, bathtub) = model.ber_eye(time, volts, bits, start, target=target, voltage_noise=sigma, jitter=0)

    # a slicer at th errs on ones with Q((A/2 - th)/sigma) and on zeros with Q((A/2 + th)/sigma)
    edge = brentq(lambda th: 0.5 * ndtr(-(amplitude / 2 - th) / sigma) + 0.5 * ndtr(-(amplitude / 2 + th) / sigma)
                  - target, 0, amplitude / 2)
    assert noisy.height == pytest.approx(2 * edge, rel=1e-4)
    assert noisy.width == pytest.approx(eye.width, abs=0.011)


def test_jitter_narrows_by_the_dual_dirac_amount():
    jitter = 1e-12
    _, (time, volts, bits, start) = eye_of({"main": trapezoid(0.4, edge=40e-12)})
    quiet, _ = model.ber_eye(time, volts, bits, start, voltage_noise=1e-6, jitter=1e-15)
    noisy, _ = model.ber_eye(time, volts, bits, start, voltage_noise=1e-6, jitter=jitter)
    # every edge is a clean ramp, so each side of the eye moves in by about Q(1e-12) sigma
    assert quiet.width - noisy.width == pytest.approx(2 * 7.0 * jitter / UI, abs=0.011)


def test_model_error_pct():
    assert model.model_error_pct(170.0, 200.0) == pytest.approx(15.0)
    assert model.model_error_pct(230.0, 200.0) == pytest.approx(15.0)
    with pytest.raises(model.ModelError):
        model.model_error_pct(170.0, 0.0)
    with pytest.raises(model.ModelError):
        model.model_error_pct(float("nan"), 187.0)


# bad input

def test_garbled_pulse():
    volts = trapezoid(0.4).volts.copy()
    volts[50] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.step(model.Pulse(TIME, volts))
    with pytest.raises(model.ModelError, match="differ in length"):
        model.step(model.Pulse(TIME, volts[:-3]))
    with pytest.raises(model.ModelError, match="grid"):
        model.step(model.Pulse(TIME * 1.5, trapezoid(0.4).volts))


def test_pulse_cut_off_by_its_window():
    with pytest.raises(model.ModelError, match="not settled"):
        model.step(model.Pulse(TIME, np.interp(TIME, [0, 9 * UI], [0.4, 0.2])))


def test_pulse_window_outside_the_run():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(model.ModelError, match="does not cover"):
        model.pulse(time, np.zeros(time.size), 0.95e-9)


def test_missing_main_pulse():
    sweep = (SWEEP, np.full(SWEEP.size, 100.0 + 0j))
    lane = model.Lane({"post": trapezoid(-0.1)}, sweep, (SWEEP, np.zeros(SWEEP.size, complex)), UI)
    with pytest.raises(model.ModelError, match="main"):
        lane.eyes()


def test_channel_without_its_ports():
    network = channel.network(SWEEP)
    network.port_names = None
    with pytest.raises(model.ModelError, match="ports"):
        model.transfer(network, np.full(SWEEP.size, 100.0 + 0j))
    with pytest.raises(model.ModelError, match="four-port"):
        model.transfer(channel.mixed_mode(channel.network(SWEEP)).subnetwork([0, 1]), np.full(SWEEP.size, 100.0))


def test_bad_impedance_sweep():
    with pytest.raises(model.ModelError, match="finite"):
        model.on_grid(SWEEP, SWEEP, np.full(SWEEP.size, np.nan))
    with pytest.raises(model.ModelError, match="differ in length"):
        model.on_grid(SWEEP, SWEEP, np.ones(3))


@pytest.mark.parametrize("flags, run", [([], 0), ([0, 0], 0), ([1, 1, 0, 1], 2), ([0, 1, 1, 1], 3)])
def test_longest_run(flags, run):
    assert model.longest_run(flags) == run


def test_clock_high_time_out_of_range():
    with pytest.raises(model.ModelError, match="high time"):
        model.boundaries(10, 40e-12)


# eye over one period at one parity

def window_of(pulses, phase, parity, high_time=UI, cursor=UI / 2):
    steps = {tap: model.step(pulse) for tap, pulse in pulses.items()}
    return model.window_eye(steps, high_time, cursor, phase, parity)


@pytest.mark.parametrize("phase, parity", [(0, 0), (0, 1), (40, 0), (91, 1)])
def test_one_period_at_equal_uis_is_the_two_period_eye(phase, parity):
    pulses = {"main": with_tail(0.4, 0.1)}
    both, _ = eye_of(pulses)
    one = window_of(pulses, phase, parity)
    assert one.height == pytest.approx(both.height, abs=1e-6)
    assert one.height == pytest.approx(0.3, abs=1e-6)


def test_each_parity_is_no_worse_than_both():
    pulses = {"main": with_tail(0.4, 0.1)}
    both, _ = eye_of(pulses, high_time=UI + 8e-12)
    even = window_of(pulses, 12, 0, high_time=UI + 8e-12)
    odd = window_of(pulses, 12, 1, high_time=UI + 8e-12)
    assert both.height <= min(even.height, odd.height) + 1e-9
    assert both.width <= min(even.width, odd.width) + 1e-9


@pytest.mark.parametrize("phase, parity", [(127, 0), (-1, 1), (3, 2)])
def test_window_out_of_range_fails(phase, parity):
    with pytest.raises(model.ModelError):
        window_of({"main": trapezoid(0.4)}, phase, parity)


# lower rates

def first_order(amplitude, tau):
    """Pulse of a first-order low-pass of time constant tau driven by one ideal UI."""
    rise = lambda time: np.where(time > 0, 1 - np.exp(-np.clip(time, 0, None) / tau), 0.0)
    return model.Pulse(TIME, amplitude * (rise(TIME) - rise(TIME - UI)))


def test_settled_step_gives_one_eye_at_every_rate():
    steps = {"main": model.step(trapezoid(0.4))}
    for repeats in model.REPEATS:
        eye, (time, volts, bits, start) = model.prbs_eye(steps, UI, UI / 2, repeats=repeats)
        noisy, _ = model.ber_eye(time, volts, bits, start, repeats=repeats)
        assert eye.height == pytest.approx(0.4, abs=1e-9)
        # 10 ps edges take 5 ps of each data UI
        assert eye.width == pytest.approx(1.0, abs=0.01)
        assert noisy.height == pytest.approx(0.3861, abs=1e-3)
        assert bits.size == (254 if repeats == 1 else 127)


@pytest.mark.parametrize("repeats", [1, 2, 4])
def test_first_order_eye_height_at_a_rate(repeats):
    # the lowest one is a lone one after a run of zeros, A (1 - 2 exp(-t / tau)) at its last phase
    tau, amplitude = UI, 0.4
    eye, _ = model.prbs_eye({"main": model.step(first_order(amplitude, tau))}, UI, UI / 2, repeats=repeats)
    expected = amplitude * (1 - 2 * np.exp(-eye.phase * repeats * UI / tau))
    assert eye.height == pytest.approx(expected, abs=1e-3)


def test_first_order_eye_opens_at_half_rate():
    steps = {"main": model.step(first_order(0.4, UI))}
    full, _ = model.prbs_eye(steps, UI, UI / 2)
    half, _ = model.prbs_eye(steps, UI, UI / 2, repeats=2)
    assert half.height > full.height + 0.15
    assert half.width > full.width + 0.15


def test_uneven_ui_widths_leave_the_data_eye():
    # repeated bits change on even UI boundaries only, and the odd ones move with the clock high time
    steps = {"main": model.step(trapezoid(0.4, edge=20e-12))}
    even, _ = model.prbs_eye(steps, UI, UI / 2, repeats=2)
    uneven, _ = model.prbs_eye(steps, UI + 6e-12, UI / 2, repeats=2)
    assert uneven.width == pytest.approx(even.width, abs=1e-9)
    assert uneven.height == pytest.approx(even.height, abs=1e-9)


def test_post_tap_of_one_ui_at_half_rate():
    # a one-UI echo of 0.1 V reaches only the first half of the next data bit, so the eye keeps its height
    pulse = with_tail(0.4, 0.1)
    alone, _ = eye_of({"main": pulse})
    steps = {"main": model.step(pulse)}
    half, _ = model.prbs_eye(steps, UI, UI / 2, repeats=2)
    assert alone.height == pytest.approx(0.3, abs=1e-9)
    assert half.height == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("parity", [0, 1])
def test_window_eye_at_a_rate(parity):
    steps = {"main": model.step(first_order(0.4, UI))}
    whole, _ = model.prbs_eye(steps, UI, UI / 2, repeats=2)
    window = model.window_eye(steps, UI, UI / 2, 17, parity, repeats=2)
    assert window.height == pytest.approx(whole.height, abs=1e-6)
    # the window starts on the data bit's own boundary, which a 106 ps clock high time moves on odd UIs only
    high = model.window_eye(steps, UI + 6e-12, UI / 2, 17, parity, repeats=2)
    assert (high.height, high.phase) == pytest.approx((window.height, window.phase), abs=1e-9)


@pytest.mark.parametrize("repeats", [0, 3, 8, True, "2", 2.5])
def test_repeat_count_outside_the_rates_fails(repeats):
    steps = {"main": model.step(trapezoid(0.4))}
    with pytest.raises(model.ModelError, match="repeat count"):
        model.prbs_eye(steps, UI, UI / 2, repeats=repeats)
    with pytest.raises(model.ModelError, match="repeat count"):
        model.window_eye(steps, UI, UI / 2, 0, 0, repeats=repeats)
    _, (time, volts, bits, start) = model.prbs_eye(steps, UI, UI / 2)
    with pytest.raises(model.ModelError, match="repeat count"):
        model.ber_eye(time, volts, bits, start, repeats=repeats)
    lane = model.Lane({}, (SWEEP, np.full(SWEEP.size, 100.0 + 0j)), (SWEEP, np.zeros(SWEEP.size, complex)), UI)
    with pytest.raises(model.ModelError, match="repeat count"):
        lane.eyes(repeats=repeats)
    with pytest.raises(model.ModelError, match="repeat count"):
        lane.window_eye(0, 0, repeats=repeats)
