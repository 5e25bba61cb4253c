import dataclasses
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from minpex import channel  # noqa: E402

MODEL = REPO / "models" / "channel.spice"
PAD = 200e-15
PAD_CASES = {"trace": 0.0, "pads": PAD}

# the ngspice pulse may differ from the FFT pulse by at most this fraction of
# the FFT peak at any instant; twice the pulse, the opposite polarity or a
# 50 ps shift each miss it many times over (checked below)
PULSE_TOLERANCE = 0.03
PULSE_WINDOW = 6e-9


def run_ngspice(folder, netlist, control):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODEL, folder / "channel.spice")
    deck = ["channel bench", ".include channel.spice", *netlist,
            ".control", "set num_threads=1", *control, "quit", ".endc", ".end"]
    (folder / "bench.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr


def pads(capacitance):
    if capacitance == 0:
        return []
    return [f"Cpad{index} {node} 0 {capacitance!r}" for index, node in enumerate(channel.PORT_NAMES)]


@pytest.fixture(scope="module", params=sorted(PAD_CASES))
def differential_run(request, tmp_path_factory):
    capacitance = PAD_CASES[request.param]
    folder = tmp_path_factory.mktemp(f"differential_{request.param}")
    netlist = [
        "Vp sp 0 dc 0 ac 0.5 pulse(0 0.5 100p 20p 20p 80p 1)",
        "Vn sn 0 dc 0 ac -0.5 pulse(0 -0.5 100p 20p 20p 80p 1)",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Xch inp inn outp outn channel",
        "Rload outp outn 100",
        *pads(capacitance),
    ]
    control = [
        "ac lin 1 5e9 5e9",
        "wrdata spot.txt v(outp)-v(outn)",
        "ac dec 20 1e7 2e10",
        "wrdata sweep.txt v(outp)-v(outn)",
        "tran 0.5p 6n 0 1p",
        "wrdata pulse.txt v(outp)-v(outn)",
    ]
    run_ngspice(folder, netlist, control)
    return capacitance, folder


def spice_loss(path):
    # a 1 V differential source into matched 100 ohm gives Sdd21 = 2 Vout
    data = np.atleast_2d(np.loadtxt(path))
    return data[:, 0], -20 * np.log10(2 * np.hypot(data[:, 1], data[:, 2]))


def pulse_error(candidate, reference):
    return np.max(np.abs(candidate - reference)) / np.max(reference)


def test_model_loss_at_5ghz():
    assert channel.insertion_loss(5e9) == pytest.approx(14.0, abs=0.3)
    assert channel.tuned_skin() == pytest.approx(channel.TRACE.r_skin, abs=0.01)
    assert channel.insertion_loss(5e9, pad_capacitance=PAD) > channel.insertion_loss(5e9)


def test_model_network_shape():
    frequency = np.array([1e8, 5e9])
    network = channel.network(frequency)
    assert network.s.shape == (2, 4, 4)
    assert np.allclose(network.s, network.s.transpose(0, 2, 1))
    mixed = channel.mixed_mode(network)
    assert np.allclose(mixed.s[:, 1, 0], channel.sdd21(frequency))
    assert np.all(np.abs(mixed.s[:, 3, 0]) < 1e-9)


def test_ngspice_loss_at_5ghz(differential_run):
    capacitance, folder = differential_run
    frequency, loss = spice_loss(folder / "spot.txt")
    assert frequency[0] == pytest.approx(5e9)
    if capacitance == 0:
        assert loss[0] == pytest.approx(14.0, abs=0.5)
    assert loss[0] == pytest.approx(channel.insertion_loss(5e9, pad_capacitance=capacitance), abs=0.5)


@pytest.mark.parametrize("capacitance", sorted(PAD_CASES.values()))
def test_model_loss_monotonic(capacitance):
    loss = channel.insertion_loss(np.logspace(7, np.log10(20e9), 2000), pad_capacitance=capacitance)
    assert np.all(np.diff(loss) > 0)


def test_ngspice_loss_monotonic(differential_run):
    _, folder = differential_run
    frequency, loss = spice_loss(folder / "sweep.txt")
    assert frequency[0] == pytest.approx(1e7) and frequency[-1] == pytest.approx(2e10)
    assert np.all(np.diff(loss) > 0)


def test_pulse_matches_fft(differential_run):
    capacitance, folder = differential_run
    time, reference = channel.pulse_response(pad_capacitance=capacitance, duration=20e-9, step=0.5e-12)
    window = time <= PULSE_WINDOW
    time, reference = time[window], reference[window]
    data = np.loadtxt(folder / "pulse.txt")
    simulated = np.interp(time, data[:, 0], data[:, 1])

    assert pulse_error(simulated, reference) <= PULSE_TOLERANCE
    assert abs(time[np.argmax(simulated)] - time[np.argmax(reference)]) <= 5e-12

    shifted = np.interp(time - 50e-12, time, reference, left=0.0)
    for wrong in (2 * reference, -reference, shifted):
        assert pulse_error(wrong, reference) > 5 * PULSE_TOLERANCE


def test_single_ended_ports_match_network(tmp_path):
    # drives inp alone, so the common mode and the coupling are exercised too
    netlist = [
        "Vp sp 0 dc 0 ac 1",
        "Rsp sp inp 50",
        "Rn inn 0 50",
        "Xch inp inn outp outn channel",
        "Rlp outp 0 50",
        "Rln outn 0 50",
    ]
    control = ["ac lin 4 1e8 1.5e10", "wrdata ports.txt v(inp) v(inn) v(outp) v(outn)"]
    run_ngspice(tmp_path, netlist, control)
    data = np.loadtxt(tmp_path / "ports.txt")
    frequency = data[:, 0]
    voltage = data[:, 1::3] + 1j * data[:, 2::3]
    simulated = 2 * voltage - np.array([1, 0, 0, 0])
    expected = channel.network(frequency).s[:, :, 0]
    assert np.max(np.abs(simulated - expected)) < 0.01


def test_model_file_is_generated():
    lines = MODEL.read_text().splitlines()
    header = channel.header_lines()
    assert lines[:len(header)] == header
    assert ".subckt channel inp inn outp outn" in lines


@pytest.mark.parametrize("frequency", [[], np.array([]), [1e9, float("nan")], [-1e9], [0.0], "garbled"])
def test_bad_frequency_grid(frequency):
    with pytest.raises(ValueError):
        channel.network(frequency)


@pytest.mark.parametrize("change", [{"length": -0.1}, {"length": 0.0}, {"z_odd": float("nan")},
                                    {"z_even": 40.0}, {"df": -0.01}])
def test_bad_trace(change):
    with pytest.raises(ValueError):
        dataclasses.replace(channel.TRACE, **change)


def test_bad_pad_capacitance():
    with pytest.raises(ValueError):
        channel.network([1e9], pad_capacitance=-1e-15)
