import subprocess

import numpy as np
import pytest

from minpex import measure, rawfile
from minpex.measure import (align, crossing_split, deemphasis_db, edges, energy_per_bit, eye, long_runs, peak_to_peak,
                            return_loss_db, sample, stress, time_average)
from minpex.netlist import Device
from minpex.prbs import prbs7

UI = 100e-12


def nrz(levels, ui=UI, edge=0.4 * UI, pad=2):
    """Trapezoid NRZ: each level flat over its UI but for a linear edge centred on each boundary.

    The first and last levels are repeated `pad` times on either side. Returns
    time, wave and the start of the first given level.
    """
    levels = np.concatenate(([levels[0]] * pad, levels, [levels[-1]] * pad))
    time = np.ravel([(index * ui + edge / 2, (index + 1) * ui - edge / 2) for index in range(len(levels))])
    return time, np.repeat(levels, 2), pad * ui


def crossing_span(levels, edge_ui):
    """Open span at 0 V, in UI, of a trapezoid NRZ, from the crossing of each sign change."""
    offsets = [edge_ui * (-before / (after - before) - 0.5)
               for before, after in zip(levels[:-1], levels[1:]) if before * after < 0]
    return 1 + min(offsets) - max(offsets)


# edges

def test_edges_levels_and_signs():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    wave = np.array([-1, 1, 1, -3, -3, 0, 2.0])
    times, signs = edges(time, wave)
    np.testing.assert_allclose(times, [0.5, 2.25, 5.0])
    assert list(signs) == [1, -1, 1]

    times, signs = edges(time, wave, level=-2.0)
    np.testing.assert_allclose(times, [2.75, 5 - 2 / 3])
    assert list(signs) == [-1, 1]


def test_edges_of_a_sine():
    time = np.linspace(0, 1e-9, 10001)
    times, signs = edges(time, 0.3 * np.sin(2 * np.pi * 5e9 * (time - 30e-12)) + 0.1, level=0.1)
    np.testing.assert_allclose(times, 30e-12 + np.arange(10) * 100e-12, atol=1e-15)
    assert list(signs) == [1, -1] * 5


@pytest.mark.parametrize("time, wave", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0], [0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]]),
])
def test_edges_bad_input(time, wave):
    with pytest.raises(ValueError):
        edges(time, wave)


# sample

def test_sample_interpolates():
    time = np.linspace(0, 1e-9, 7)
    values = sample(time, 3e9 * time + 1, start=0.05e-9, ui=0.1e-9, count=10)
    np.testing.assert_allclose(values, 3e9 * (0.05e-9 + np.arange(10) * 0.1e-9) + 1)


@pytest.mark.parametrize("start, ui, count", [
    (-1e-12, 0.1e-9, 5),
    (0.05e-9, 0.1e-9, 11),
    (0.0, 0.0, 5),
    (0.0, 0.1e-9, 0),
])
def test_sample_outside_or_bad(start, ui, count):
    time = np.linspace(0, 1e-9, 7)
    with pytest.raises(ValueError):
        sample(time, time, start, ui, count)


# swing and de-emphasis

def ffe_waveform(bits, post_units, edge=25e-12, step=1e-12):
    """Differential output of an ideal two-tap driver of 32 units, `post_units` of them on the post tap."""
    symbols = np.where(np.array(bits) > 0, 1.0, -1.0)
    levels = (32 - post_units) / 32 * symbols
    levels[1:] -= post_units / 32 * symbols[:-1]
    time = np.arange(0, len(bits) * UI, step)
    slot = np.minimum((time // UI).astype(int), len(bits) - 1)
    values = levels[slot].copy()
    for k in range(1, len(bits)):
        ramp = np.abs(time - k * UI) < edge / 2
        fraction = (time[ramp] - (k * UI - edge / 2)) / edge
        values[ramp] = levels[k - 1] + fraction * (levels[k] - levels[k - 1])
    return time, values


FFE_BITS = [1, 0, 1, 1, 0, 0] + [1] * 8 + [0] * 8 + [1] * 8 + [0, 1, 0]


@pytest.mark.parametrize("post_units", [0, 5, 10, 14])
def test_deemphasis_matches_the_tap_weights(post_units):
    time, values = ffe_waveform(FFE_BITS, post_units)
    expected = -20 * np.log10((32 - 2 * post_units) / 32)
    assert deemphasis_db(time, values, UI, 6) == pytest.approx(expected, abs=0.02)


def test_deemphasis_sign_and_scale():
    # a long run at twice the transition amplitude is -6.02 dB, not +6.02 or -12.04
    time = np.arange(0, 12 * UI, 1e-12)
    values = np.where(time < UI, -1.0, np.where(time < 2 * UI, 1.0, 2.0))
    values[time >= 10 * UI] = -1.0
    assert deemphasis_db(time, values, UI, 6) == pytest.approx(-6.02, abs=0.02)


def test_long_runs_levels_and_length():
    # runs of 7 and 8 bits start at 0.5 V and settle at 0.4 V, and runs of 3 and 5 bits are too short
    levels = [-0.4] * 2 + [0.5] + [0.4] * 6 + [-0.5] + [-0.4] * 7 + [0.5] + [0.4] * 2 + [-0.5] + [-0.4] * 4 + [0.4] * 2
    time, wave, start = nrz(np.array(levels))
    runs = long_runs(time, wave, UI, 6)
    np.testing.assert_allclose(runs, [(0.5, 0.4), (-0.5, -0.4)], atol=1e-12)
    assert len(long_runs(time, wave, UI, 5)) == 3
    with pytest.raises(ValueError):
        long_runs(time, wave, UI, 9)


def test_deemphasis_rejects_a_run_that_ends_at_zero():
    # a negative run that rises to 0 V in its last bit has no crossing there, and no ratio
    time, wave, start = nrz(np.array([0.4] * 2 + [-0.4] * 7 + [0.0] + [0.4] * 2))
    assert long_runs(time, wave, UI, 6)[0][1] == 0.0
    with pytest.raises(ValueError):
        deemphasis_db(time, wave, UI, 6)


@pytest.mark.parametrize("garble", ["flat", "nan", "short", "ragged", "backwards", "ui"])
def test_deemphasis_rejects_garbled_waveforms(garble):
    time, values = ffe_waveform(FFE_BITS, 10)
    ui = UI
    if garble == "flat":
        values = np.full_like(values, 0.3)
    elif garble == "nan":
        values[len(values) // 2] = np.nan
    elif garble == "short":
        time, values = time[:2], values[:2]
    elif garble == "ragged":
        values = values[:-5]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "ui":
        ui = 0.0
    with pytest.raises(ValueError):
        deemphasis_db(time, values, ui, 6)


def test_no_long_run_is_an_error():
    time, values = ffe_waveform([1, 0] * 20, 10)
    with pytest.raises(ValueError):
        deemphasis_db(time, values, UI, 6)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_to_peak_window(order):
    time = np.arange(101) * 1e-12
    wave = order * np.sin(2 * np.pi * time / 40e-12) * 0.3
    wave[5] = 2.0
    wave[95] = -2.0
    # the spikes lie outside the window, and the peak comes before or after the trough
    assert peak_to_peak(time, wave, 10e-12, 90e-12) == pytest.approx(0.6, abs=1e-9)
    assert peak_to_peak(time, wave, 0, 100e-12) == pytest.approx(4.0)
    assert peak_to_peak(time, wave, 0, 50e-12) == pytest.approx(2.3, abs=1e-9)


@pytest.mark.parametrize("start, stop, wave", [
    (10e-12, 11e-12, None),
    (50e-12, 40e-12, None),
    (0, 100e-12, np.full(100, 0.1)),
    (0, 100e-12, np.where(np.arange(101) == 50, np.nan, 0.1)),
])
def test_peak_to_peak_bad(start, stop, wave):
    time = np.arange(101) * 1e-12
    with pytest.raises(ValueError):
        peak_to_peak(time, np.zeros(101) if wave is None else wave, start, stop)


# return loss

BAND = (10e6, 5e9)


def test_return_loss_of_known_impedances():
    frequency = np.logspace(7, np.log10(5e9), 50)
    # 50 and 200 ohm both reflect a third of 100 ohm: 9.54 dB
    for ohms in (50.0, 200.0):
        assert return_loss_db(frequency, np.full(50, ohms, complex), *BAND) == pytest.approx(9.542, abs=0.01)
    # 100 ohm in parallel with 150 fF is worst at the top of the band
    omega = 2 * np.pi * frequency
    impedance = 100 / (1 + 1j * omega * 100 * 150e-15)
    x = 2 * np.pi * 5e9 * 100 * 150e-15
    expected = -20 * np.log10(x / abs(2 + 1j * x))
    assert return_loss_db(frequency, impedance, *BAND) == pytest.approx(expected, abs=0.01)
    # 150 ohm reflects half of a 50 ohm reference, a fifth of 100 ohm
    assert return_loss_db(frequency, np.full(50, 150.0, complex), *BAND, reference=50.0) == pytest.approx(6.021, abs=0.01)


@pytest.mark.parametrize("worst", [0, -1])
def test_return_loss_takes_the_worst_point(worst):
    frequency = np.logspace(7, np.log10(5e9), 20)
    impedance = np.full(20, 110.0, complex)
    impedance[worst] = 150.0
    impedance[worst // 2 + 10] = 120.0
    assert return_loss_db(frequency, impedance, *BAND) == pytest.approx(-20 * np.log10(0.2), abs=1e-9)


def test_return_loss_uses_only_the_band():
    frequency = np.array([1e6, 10e6, 1e9, 5e9, 20e9])
    impedance = np.array([10, 100, 100, 100, 10], complex) + 1e-3
    assert return_loss_db(frequency, impedance, *BAND) > 60


@pytest.mark.parametrize("garble", ["nan", "ragged", "narrow", "empty"])
def test_return_loss_rejects_garbled_sweeps(garble):
    frequency = np.logspace(7, np.log10(5e9), 20)
    impedance = np.full(20, 90.0, complex)
    if garble == "nan":
        impedance[3] = np.nan
    elif garble == "ragged":
        impedance = impedance[:-1]
    elif garble == "narrow":
        frequency = frequency / 2
    elif garble == "empty":
        frequency, impedance = frequency[:0], impedance[:0]
    with pytest.raises(ValueError):
        return_loss_db(frequency, impedance, *BAND)


# align

def test_align_finds_shift_and_errors():
    sent = prbs7(300)
    received = sent[40:167].copy()
    received[[3, 50, 100]] ^= 1
    found = align(sent, received)
    assert (found.shift, found.errors) == (40, 3)
    # 167 repeats shift 40 one period on and is no rival
    assert found.runner_up >= 50


def test_align_reports_noise():
    rng = np.random.default_rng(7)
    found = align(prbs7(250), rng.integers(0, 2, 127))
    assert found.errors > 35
    assert found.runner_up - found.errors < 15


def test_align_unique_pattern():
    sent = np.array([0] * 20 + [1] * 20)
    found = align(sent, sent[5:30])
    assert (found.shift, found.errors) == (5, 0)
    assert found.runner_up == 1


@pytest.mark.parametrize("sent, received", [
    (prbs7(100), prbs7(15)),
    (prbs7(100), prbs7(101)),
    (prbs7(100), np.full(20, 2)),
    (np.array([]), prbs7(20)),
])
def test_align_bad(sent, received):
    with pytest.raises(ValueError):
        align(sent, received)


# eye

def eye_levels(bits, one=0.2, zero=-0.2, low_one=0.1, high_zero=-0.16):
    """Levels of a PRBS eye with every fifth one lowered and every seventh zero raised."""
    index = np.arange(len(bits))
    levels = np.where(bits == 1, one, zero)
    levels[(bits == 1) & (index % 5 == 0)] = low_one
    levels[(bits == 0) & (index % 7 == 0)] = high_zero
    return levels


def test_eye_closed_form():
    bits = prbs7(127)
    levels = eye_levels(bits)
    time, wave, start = nrz(levels)
    found = eye(time, wave, bits, start, UI)
    assert found.height == pytest.approx(0.1 + 0.16, abs=1e-12)
    assert found.phase == pytest.approx(0.5, abs=0.01)
    # the widest crossings are the lowered ones meeting full zeros
    assert crossing_span(levels, 0.4) == pytest.approx(1 - 0.4 * 0.1 / 0.3)
    assert found.width == pytest.approx(crossing_span(levels, 0.4), abs=0.01)


@pytest.mark.parametrize("offset, phase", [(0.45, 0.05), (-0.45, 0.95), (0.3, 0.2)])
def test_eye_wraps(offset, phase):
    bits = prbs7(127)
    levels = eye_levels(bits)
    time, wave, start = nrz(levels)
    found = eye(time, wave, bits, start + offset * UI, UI)
    assert found.height == pytest.approx(0.26, abs=1e-12)
    assert found.phase == pytest.approx(phase, abs=0.01)
    assert found.width == pytest.approx(1 - 0.4 * 0.1 / 0.3, abs=0.01)


def test_eye_offset_but_open():
    bits = prbs7(127)
    levels = np.where(bits == 1, 0.2, -0.2) + 0.15
    time, wave, start = nrz(levels)
    found = eye(time, wave, bits, start, UI)
    assert found.height == pytest.approx(0.4, abs=1e-12)
    # zeros at -0.05 V make rising edges cross early and falling edges late
    assert found.width == pytest.approx(crossing_span(levels, 0.4), abs=0.01)
    assert found.width < 0.85


def isolated_one(bits):
    return next(index for index in range(1, len(bits) - 1) if list(bits[index - 1:index + 2]) == [0, 1, 0])


def test_eye_one_bit_below_zero():
    bits = prbs7(127)
    levels = np.where(bits == 1, 0.2, -0.2)
    levels[isolated_one(bits)] = -0.05
    time, wave, start = nrz(levels)
    found = eye(time, wave, bits, start, UI)
    assert found.height == pytest.approx(0.15, abs=1e-12)
    assert found.width == 0


def test_eye_closed_is_negative():
    bits = prbs7(127)
    levels = np.where(bits == 1, 0.2, -0.2)
    levels[isolated_one(bits)] = -0.25
    time, wave, start = nrz(levels)
    found = eye(time, wave, bits, start, UI)
    assert found.height == pytest.approx(-0.05, abs=1e-12)
    assert found.width == 0


def test_eye_wrong_bits_close_it():
    bits = prbs7(127)
    time, wave, start = nrz(np.where(bits == 1, 0.2, -0.2))
    found = eye(time, wave, 1 - bits, start, UI)
    assert found.height == pytest.approx(-0.4, abs=1e-12)
    assert found.width == 0


@pytest.mark.parametrize("change", [
    dict(start=-1e-9), dict(start=1e-9), dict(bits=np.ones(127, dtype=int)),
    dict(bits=np.full(127, 3)), dict(ui=0.0), dict(steps=100),
])
def test_eye_bad(change):
    bits = prbs7(127)
    time, wave, start = nrz(np.where(bits == 1, 0.2, -0.2))
    arguments = dict(time=time, wave=wave, bits=bits, start=start, ui=UI) | change
    with pytest.raises(ValueError):
        eye(**arguments)


# energy

def test_energy_constant_current():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0, 20e-9], rng.uniform(0, 20e-9, 500))))
    found = energy_per_bit(time, [(np.full(len(time), 2e-3), 2.5)], 1e-9, 11e-9, 100)
    assert found.total == pytest.approx(2.5 * 2e-3 * 10e-9 / 100 * 1e12, rel=1e-12)
    assert found.total == pytest.approx(0.5, rel=1e-12)


def square_current(period=2e-9, ramp=10e-12, cycles=6):
    """1 mA for the first half of each period, 3 mA for the second, with linear ramps."""
    time, current = [], []
    for cycle in range(cycles):
        begin = cycle * period
        time += [begin + ramp / 2, begin + period / 2 - ramp / 2, begin + period / 2 + ramp / 2,
                 begin + period - ramp / 2]
        current += [1e-3, 1e-3, 3e-3, 3e-3]
    return np.array(time), np.array(current)


@pytest.mark.parametrize("start, stop, amp_seconds", [
    (0.5e-9, 8.5e-9, 2e-3 * 8e-9),
    (0.25e-9, 0.75e-9, 1e-3 * 0.5e-9),
    (1.25e-9, 1.75e-9, 3e-3 * 0.5e-9),
    (0.5e-9, 1.5e-9, 2e-3 * 1e-9),
])
def test_energy_square_wave(start, stop, amp_seconds):
    time, current = square_current()
    found = energy_per_bit(time, [(current, 1.2)], start, stop, 10)
    assert found.total == pytest.approx(1.2 * amp_seconds / 10 * 1e12, rel=1e-9)


def test_energy_two_supplies_and_volts_waveform():
    time = np.linspace(0, 10e-9, 101)
    volts = np.linspace(2.4, 2.6, 101)
    found = energy_per_bit(time, [(np.full(101, 10e-3), volts), (np.full(101, 4e-3), 1.2)], 0, 10e-9, 100)
    assert found.supplies[0] == pytest.approx(10e-3 * 2.5 * 10e-9 / 100 * 1e12, rel=1e-12)
    assert found.supplies[1] == pytest.approx(4e-3 * 1.2 * 10e-9 / 100 * 1e12, rel=1e-12)
    assert found.total == pytest.approx(sum(found.supplies))


def test_energy_from_ngspice(tmp_path):
    (tmp_path / "load.sp").write_text(
        "supply into a resistor\nvvcc vcc 0 2.5\nrload vcc 0 1k\n.control\nset num_threads=1\n"
        "tran 0.1n 10n\nwrite load.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "load.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = rawfile.read(tmp_path / "load.raw")
    assert data["i(vvcc)"].max() < 0
    found = energy_per_bit(data["time"], [(-data["i(vvcc)"], data["v(vcc)"])], 0, 10e-9, 10)
    assert found.total == pytest.approx(2.5 ** 2 / 1e3 * 10e-9 / 10 * 1e12, rel=1e-9)


@pytest.mark.parametrize("start, stop, bits, supplies", [
    (2e-9, 2e-9, 10, None),
    (3e-9, 2e-9, 10, None),
    (-1e-9, 2e-9, 10, None),
    (1e-9, 13e-9, 10, None),
    (1e-9, 2e-9, 0, None),
    (1e-9, 2e-9, 10, []),
    (1e-9, 2e-9, 10, [(np.ones(5), 1.2)]),
])
def test_energy_bad(start, stop, bits, supplies):
    time, current = square_current()
    supplies = [(current, 1.2)] if supplies is None else supplies
    with pytest.raises(ValueError):
        energy_per_bit(time, supplies, start, stop, bits)


# stress

TIME = np.arange(6) * 1e-9


def waves(**nodes):
    return {name: np.asarray(values, dtype=float) for name, values in nodes.items()}


def stress_case():
    voltages = waves(c=[1.0, 1.2, 1.54, 1.3, 1.0, 1.0], b=[0.9] * 6, e=[0.0] * 6,
                     d=[1.2, 1.2, 1.2, 1.2, 1.2, 1.0], g=[0.0, 0.0, 0.0, 0.0, 0.0, 0.3],
                     hd=[2.0, 2.5, 3.0, 2.0, 2.0, 2.0])
    devices = [Device("xq1", "npn13G2", ("c", "b", "e", "0")),
               Device("xm1", "sg13_lv_nmos", ("d", "g", "0", "0")),
               Device("xm2", "sg13_hv_nmos", ("hd", "0", "0", "0"))]
    return voltages, devices


def test_stress_worst_first():
    voltages, devices = stress_case()
    found = stress(TIME, voltages, devices)
    assert found.ratio == pytest.approx(1.54 / 1.4)
    assert (found.device, found.pair, found.time, found.volts) == ("xq1", "ce", 2e-9, 1.54)
    assert [entry.device for entry in found.top] == ["xq1", "xm2", "xm1"]
    assert found.top[1].ratio == pytest.approx(3.0 / 3.3)
    assert found.top[2].ratio == pytest.approx(1.2 / 1.5)


def test_stress_worst_last():
    voltages, devices = stress_case()
    voltages["d"] = np.array([1.2, 1.2, 1.2, 1.2, 1.2, 1.8])
    found = stress(TIME, voltages, devices[::-1])
    assert found.ratio == pytest.approx(1.8 / 1.5)
    assert found.device == "xm1"
    assert found.pair == "ds"
    assert found.time == 5e-9
    assert [entry.device for entry in found.top] == ["xm1", "xq1", "xm2"]


@pytest.mark.parametrize("nodes, pair, volts", [
    (dict(d=[0.0] * 6, g=[1.6] * 6, s=[0.0] * 6, b=[0.0] * 6), "dg", -1.6),
    (dict(d=[0.0] * 6, g=[0.0] * 6, s=[0.2] * 6, b=[-1.5] * 6), "sb", 1.7),
    (dict(d=[1.0] * 6, g=[0.0] * 6, s=[0.0] * 6, b=[-0.6] * 6), "db", 1.6),
])
def test_stress_picks_pair(nodes, pair, volts):
    device = Device("xm1", "sg13_lv_pmos", ("d", "g", "s", "b"))
    found = stress(TIME, waves(**nodes), [device])
    assert found.pair == pair
    assert found.volts == pytest.approx(volts)
    assert found.ratio == pytest.approx(abs(volts) / 1.5)


@pytest.mark.parametrize("index", [0, 5])
def test_stress_picks_time(index):
    gate = np.full(6, 0.5)
    gate[index] = 1.45
    found = stress(TIME, waves(g=gate), [Device("xm1", "sg13_lv_nmos", ("0", "g", "0", "0"))])
    assert found.time == TIME[index]
    assert found.ratio == pytest.approx(1.45 / 1.5)


def test_stress_npn_signs():
    # a negative Vce and a forward Vbe are no stress; a reverse Vbe is
    voltages = waves(c=[-2.0] * 6, b=[0.9, 0.9, 0.9, 0.9, -0.9, 0.9], e=[0.0] * 6)
    found = stress(TIME, voltages, [Device("xq1", "npn13G2", ("c", "b", "e", "0"))])
    assert (found.pair, found.volts, found.time) == ("eb", 0.9, 4e-9)
    assert found.ratio == pytest.approx(0.9)


def test_stress_skips_other_and_reads_ngspice_names():
    voltages = {"v(xlane.n1)": np.full(6, 9.0), "v(xlane.g)": np.full(6, 0.75)}
    devices = [Device("xlane.xr1", "other", ("xlane.n1", "0", "0")),
               Device("xlane.xm1", "sg13_hv_pmos", ("0", "xlane.g", "0", "0"))]
    found = stress(TIME, voltages, devices)
    assert found.device == "xlane.xm1"
    assert found.ratio == pytest.approx(0.75 / 3.3)
    assert len(found.top) == 1


def test_stress_top_count():
    voltages = waves(g=np.linspace(0, 1, 6))
    devices = [Device(f"xm{index}", "sg13_lv_nmos", ("0", "g", "0", "0")) for index in range(8)]
    assert len(stress(TIME, voltages, devices, top=3).top) == 3


@pytest.mark.parametrize("voltages, devices", [
    (waves(g=[0.0] * 6), [Device("xm1", "sg13_lv_nmos", ("0", "h", "0", "0"))]),
    (waves(g=[0.0] * 5), [Device("xm1", "sg13_lv_nmos", ("0", "g", "0", "0"))]),
    (waves(g=[0.0] * 6), [Device("xm1", "sg13_xx_nmos", ("0", "g", "0", "0"))]),
    (waves(g=[0.0] * 6), [Device("xm1", "sg13_lv_nmos", ("0", "g"))]),
    (waves(g=[0.0] * 6), [Device("xr1", "other", ("g", "0"))]),
    (waves(g=[0.0] * 6), []),
])
def test_stress_bad(voltages, devices):
    with pytest.raises(ValueError):
        stress(TIME, voltages, devices)


def alternating_wave(first_width, ui=100e-12, count=120, step=0.5e-12, offset=7e-12):
    """A 1010 pattern whose UIs alternate between first_width and 2 ui - first_width."""
    widths = np.where(np.arange(count) % 2 == 0, first_width, 2 * ui - first_width)
    boundaries = offset + np.concatenate([[0.0], np.cumsum(widths)])
    time = np.arange(0.0, boundaries[-1], step)
    slot = np.searchsorted(boundaries, time, side="right")
    return time, np.where(slot % 2 == 0, 0.3, -0.3)


@pytest.mark.parametrize("first_width, split", [(110e-12, 10e-12), (90e-12, 10e-12), (120e-12, 20e-12),
                                                (100e-12, 0.0)])
def test_crossing_split_of_alternating_uis(first_width, split):
    time, wave = alternating_wave(first_width)
    assert crossing_split(time, wave, 100e-12, 1e-9, 10e-9) == pytest.approx(split, abs=0.3e-12)


def test_crossing_split_ignores_the_sign_of_the_wave():
    time, wave = alternating_wave(115e-12)
    assert crossing_split(time, -wave, 100e-12, 1e-9, 10e-9) == pytest.approx(15e-12, abs=0.3e-12)


def test_crossing_split_of_prbs_data():
    ui = 100e-12
    bits = prbs7(254)
    time = np.arange(0.0, 254 * ui, 0.5e-12)
    index = np.minimum((time // ui).astype(int), 253)
    # odd boundaries late by 12 ps
    late = (time // ui).astype(int) % 2 == 1
    shifted = np.where(late & ((time % ui) < 12e-12), np.maximum(index - 1, 0), index)
    wave = np.where(bits[shifted] > 0, 0.2, -0.2)
    assert crossing_split(time, wave, ui, 1e-9, 24e-9) == pytest.approx(12e-12, abs=0.5e-12)


def test_crossing_split_needs_crossings_in_the_window():
    time, wave = alternating_wave(110e-12)
    with pytest.raises(ValueError):
        crossing_split(time, wave, 100e-12, 20e-9, 30e-9)
    with pytest.raises(ValueError):
        crossing_split(time, np.full_like(time, 0.3), 100e-12, 1e-9, 10e-9)
    with pytest.raises(ValueError):
        crossing_split(time, wave, 100e-12, 10e-9, 1e-9)


def test_time_average_weights_uneven_steps():
    # 1 mA for the first 3 ns on a fine grid, 3 mA for the last 1 ns on a coarse one
    time = np.concatenate([np.linspace(0, 3e-9, 301), [3.0001e-9, 4e-9]])
    wave = np.where(time <= 3e-9, 1e-3, 3e-3)
    assert time_average(time, wave, 0.0, 4e-9) == pytest.approx(1.5e-3, rel=1e-3)
    assert time_average(time, -wave, 0.0, 4e-9) == pytest.approx(-1.5e-3, rel=1e-3)


def test_time_average_of_a_ramp_inside_its_window():
    time = np.linspace(0, 10e-9, 11)
    wave = time / 10e-9
    assert time_average(time, wave, 2.5e-9, 7.5e-9) == pytest.approx(0.5, rel=1e-9)
    assert time_average(time, wave, 0.0, 2e-9) == pytest.approx(0.1, rel=1e-9)


def test_time_average_rejects_a_window_outside_or_empty():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        time_average(time, time, 5e-9, 11e-9)
    with pytest.raises(ValueError):
        time_average(time, time, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        time_average(time, time[:-1], 0.0, 5e-9)


def test_high_time_known_duty():
    period = 200e-12
    time = np.linspace(0, 10 * period, 20001)
    phase = (time % period) / period
    for duty in (0.45, 0.55):
        wave = np.where(phase < duty, 1.0, -1.0)
        assert measure.high_time(time, wave, period, 2 * period, 8 * period) == pytest.approx(duty * period, abs=0.2e-12)
    inverted = np.where(phase < 0.45, -1.0, 1.0)
    assert measure.high_time(time, inverted, period, 2 * period, 8 * period) == pytest.approx(0.55 * period, abs=0.2e-12)


def test_high_time_bad_input():
    period = 200e-12
    time = np.linspace(0, 10 * period, 2001)
    with pytest.raises(ValueError):
        measure.high_time(time, np.ones_like(time), period, 2 * period, 8 * period)
    with pytest.raises(ValueError):
        measure.high_time(time, np.sin(2 * np.pi * time / period), period, 2 * period, 20 * period)
    with pytest.raises(ValueError):
        measure.high_time(time[:5], np.ones(4), period, 0, period)


@pytest.mark.parametrize("ratio, verdict", [(0.949, "met"), (0.951, "not met"), (1.02, "not met")])
def test_stress_target_line(ratio, verdict):
    assert measure.stress_target_line(ratio) == f"# stress {ratio:.3f} against the design's 0.95: {verdict}"


def test_stress_target_line_needs_a_number():
    with pytest.raises(ValueError):
        measure.stress_target_line(float("nan"))


# differential clock

def clock_wave(high=(1.62, 1.60), low=(1.31, 1.30), rise=30e-12, fall=42e-12, first=150e-12, periods=8,
               step=0.25e-12):
    """Both sides of a 5 GHz clock with linear ramps: the positive side rises over `rise` at first + k*200 ps
    and falls over `fall` 100 ps later, and the negative side does the opposite at the same instants."""
    time = np.arange(0, periods * 2 * UI, step)
    corners, positive, negative = [0.0], [low[0]], [high[1]]
    edge = first
    while edge < time[-1]:
        corners += [edge - rise / 2, edge + rise / 2, edge + UI - fall / 2, edge + UI + fall / 2]
        positive += [low[0], high[0], high[0], low[0]]
        negative += [high[1], low[1], low[1], high[1]]
        edge += 2 * UI
    return time, np.interp(time, corners, positive), np.interp(time, corners, negative)


def test_clock_gives_back_its_levels_and_edges():
    time, positive, negative = clock_wave()
    found = measure.clock(time, positive, negative, 0.4e-9, 1.5e-9)
    assert found.high == pytest.approx((1.62, 1.60), rel=1e-3)
    assert found.low == pytest.approx((1.31, 1.30), rel=1e-3)
    # a linear ramp spends 60% of its time between 20% and 80%
    assert found.rise == pytest.approx(0.6 * 30e-12, rel=0.01)
    assert found.fall == pytest.approx(0.6 * 42e-12, rel=0.01)


def test_clock_with_its_sides_swapped():
    time, positive, negative = clock_wave()
    found = measure.clock(time, negative, positive, 0.4e-9, 1.5e-9)
    assert found.high == pytest.approx((1.60, 1.62), rel=1e-3)
    assert found.low == pytest.approx((1.30, 1.31), rel=1e-3)
    assert found.rise == pytest.approx(0.6 * 42e-12, rel=0.01)
    assert found.fall == pytest.approx(0.6 * 30e-12, rel=0.01)


def test_inverted_clock_keeps_high_above_low():
    # from 200 ps on, the positive side starts high and falls first
    time, positive, negative = clock_wave()
    shift = int(round(2 * UI / (time[1] - time[0])))
    time, positive, negative = time[:-shift], positive[shift:], negative[shift:]
    assert positive[0] > negative[0]
    found = measure.clock(time, positive, negative, 0.3e-9, 1.4e-9)
    assert found.high[0] > found.low[0] and found.high[1] > found.low[1]
    assert found.high == pytest.approx((1.62, 1.60), rel=1e-3)
    assert found.low == pytest.approx((1.31, 1.30), rel=1e-3)
    assert found.rise == pytest.approx(18e-12, rel=0.01) and found.fall == pytest.approx(25.2e-12, rel=0.01)


def test_clock_edges_on_a_coarse_time_grid():
    time, positive, negative = clock_wave(rise=60e-12, fall=60e-12, step=5e-12)
    found = measure.clock(time, positive, negative, 0.4e-9, 1.5e-9)
    assert found.rise == pytest.approx(36e-12, rel=0.01) and found.fall == pytest.approx(36e-12, rel=0.01)


@pytest.mark.parametrize("garble", ["flat", "short_window", "nan", "length", "empty"])
def test_clock_of_a_flat_or_missing_waveform_fails(garble):
    time, positive, negative = clock_wave()
    start, stop = 0.4e-9, 1.5e-9
    if garble == "flat":
        positive = np.full_like(positive, 1.5)
        negative = np.full_like(negative, 1.4)
    elif garble == "short_window":
        stop = 0.6e-9
    elif garble == "nan":
        negative[900] = np.nan
    elif garble == "length":
        negative = negative[:-1]
    else:
        time, positive, negative = np.array([]), np.array([]), np.array([])
    with pytest.raises(ValueError):
        measure.clock(time, positive, negative, start, stop)
