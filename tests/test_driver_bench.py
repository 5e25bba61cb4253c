import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches/driver.py")
driver = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver)

UI = driver.UI


def ffe_waveform(bits, post_units, edge=25e-12, step=1e-12):
    """Differential output of an ideal two-tap driver (32 units, `post_units` on the post tap)."""
    symbols = np.where(np.array(bits) > 0, 1.0, -1.0)
    levels = (32 - post_units) / 32 * symbols
    levels[1:] -= post_units / 32 * symbols[:-1]
    time = np.arange(0, len(bits) * UI, step)
    slot = np.minimum((time // UI).astype(int), len(bits) - 1)
    values = levels[slot].copy()
    # linear edges of `edge` centred on each bit boundary
    for k in range(1, len(bits)):
        ramp = np.abs(time - k * UI) < edge / 2
        fraction = (time[ramp] - (k * UI - edge / 2)) / edge
        values[ramp] = levels[k - 1] + fraction * (levels[k] - levels[k - 1])
    return time, values


PATTERN = [1, 0, 1, 1, 0, 0] + [1] * 8 + [0] * 8 + [1] * 8 + [0, 1, 0]


@pytest.mark.parametrize("post_units", [0, 5, 10, 14])
def test_deemphasis_matches_the_tap_weights(post_units):
    time, values = ffe_waveform(PATTERN, post_units)
    expected = -20 * np.log10((32 - 2 * post_units) / 32)
    assert driver.deemphasis_db(time, values) == pytest.approx(expected, abs=0.02)


def test_deemphasis_sign_and_scale():
    # a long run at twice the transition amplitude is -6.02 dB, not +6.02 or -12.04
    time = np.arange(0, 12 * UI, 1e-12)
    values = np.where(time < UI, -1.0, np.where(time < 2 * UI, 1.0, 2.0))
    values[time >= 10 * UI] = -1.0
    assert driver.deemphasis_db(time, values) == pytest.approx(-6.02, abs=0.02)


def test_swing_from_known_levels():
    time, values = ffe_waveform(PATTERN, 0)
    assert driver.peak_to_peak(time, 0.4 * values, 0, time[-1]) == pytest.approx(0.8, abs=1e-9)
    runs = driver.long_runs(time, 0.4 * values)
    assert [round(last, 6) for _, last in runs] == [0.4, -0.4, 0.4]


@pytest.mark.parametrize("garble", ["flat", "nan", "short", "ragged", "backwards"])
def test_deemphasis_rejects_garbled_waveforms(garble):
    time, values = ffe_waveform(PATTERN, 10)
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
    with pytest.raises(driver.BenchError):
        driver.deemphasis_db(time, values)


def test_no_long_run_is_an_error():
    time, values = ffe_waveform([1, 0] * 20, 10)
    with pytest.raises(driver.BenchError):
        driver.deemphasis_db(time, values)


def test_return_loss_of_known_impedances():
    frequency = np.logspace(7, np.log10(5e9), 50)
    # 50 and 200 ohm both reflect a third of 100 ohm: 9.54 dB
    for ohms in (50.0, 200.0):
        assert driver.return_loss_db(frequency, np.full(50, ohms, complex)) == pytest.approx(9.542, abs=0.01)
    # 100 ohm in parallel with 150 fF: worst at the top of the band
    omega = 2 * np.pi * frequency
    impedance = 100 / (1 + 1j * omega * 100 * 150e-15)
    x = 2 * np.pi * 5e9 * 100 * 150e-15
    expected = -20 * np.log10(x / abs(2 + 1j * x))
    assert driver.return_loss_db(frequency, impedance) == pytest.approx(expected, abs=0.01)


def test_return_loss_uses_only_the_band():
    frequency = np.array([1e6, 10e6, 1e9, 5e9, 20e9])
    impedance = np.array([10, 100, 100, 100, 10], complex) + 1e-3
    assert driver.return_loss_db(frequency, impedance) > 60


@pytest.mark.parametrize("garble", ["nan", "ragged", "narrow"])
def test_return_loss_rejects_garbled_sweeps(garble):
    frequency = np.logspace(7, np.log10(5e9), 20)
    impedance = np.full(20, 90.0, complex)
    if garble == "nan":
        impedance[3] = np.nan
    elif garble == "ragged":
        impedance = impedance[:-1]
    elif garble == "narrow":
        frequency = frequency / 2
    with pytest.raises(driver.BenchError):
        driver.return_loss_db(frequency, impedance)


def test_columns_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(txp)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    assert list(driver.read_columns(good)["v(txp)"]) == [1, 2, 3]
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(txp)\n 0 1\n 1e-12 nonsense\n 2e-12 3\n")
    with pytest.raises(driver.BenchError):
        driver.read_columns(bad)
    with pytest.raises(driver.BenchError):
        driver.read_columns(tmp_path / "missing.txt")


def test_raw_reader_keeps_circuit_nodes(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text("Title: t\nNo. Variables: 4\nNo. Points: 2\nVariables:\n"
                   "\t0\tv(v-sweep)\tvoltage\n\t1\tv(txp)\tvoltage\n\t2\tv(n.xq#bi)\tvoltage\n\t3\ti(vvcc)\tcurrent\n"
                   "Values:\n0\t0\n\t2.0\n\t0.1\n\t-1e-3\n1\t1\n\t2.3\n\t0.2\n\t-2e-3\n")
    assert driver.read_last_point(raw) == {"txp": 2.3}
    raw.write_text("Title: t\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\tv(v-sweep)\tvoltage\n")
    with pytest.raises(driver.BenchError):
        driver.read_last_point(raw)


def run_bench(environment, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "benches/driver.py")], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", **environment})


def test_bench_stops_without_its_inputs(tmp_path):
    done = run_bench({}, tmp_path)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    done = run_bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                      "SIGNOFF_DIR": str(tmp_path / "run")}, tmp_path)
    assert done.returncode != 0 and "none.spice" in done.stderr
    assert done.stdout == ""
