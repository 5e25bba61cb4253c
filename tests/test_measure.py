import subprocess

import numpy as np
import pytest

from minpex import rawfile
from minpex.measure import align, edges, energy_per_bit, eye, sample, stress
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
