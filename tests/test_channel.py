import dataclasses
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

sys.path.insert(0, str(REPO / "benches"))

import lane  # noqa: E402
from minpex import channel  # noqa: E402

MODEL = REPO / "models" / "channel.spice"
PAD = 200e-15
PAD_CASES = {"trace": 0.0, "pads": PAD}

# the ngspice pulse may differ from the FFT pulse by at most this fraction of
# the FFT peak at any instant; twice the pulse, the opposite polarity or a
# 50 ps shift each miss it many times over (checked below)
PULSE_TOLERANCE = 0.03
PULSE_WINDOW = 6e-9


def run_ngspice(folder, netlist, control, model=MODEL):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(model, folder / "channel.spice")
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


DIFFERENTIAL_BENCH = [
    "Vp sp 0 dc 0 ac 0.5 pulse(0 0.5 100p 20p 20p 80p 1)",
    "Vn sn 0 dc 0 ac -0.5 pulse(0 -0.5 100p 20p 20p 80p 1)",
    "Rsp sp inp 50",
    "Rsn sn inn 50",
    "Xch inp inn outp outn channel",
    "Rload outp outn 100",
]


@pytest.fixture(scope="module", params=sorted(PAD_CASES))
def differential_run(request, tmp_path_factory):
    capacitance = PAD_CASES[request.param]
    folder = tmp_path_factory.mktemp(f"differential_{request.param}")
    netlist = [*DIFFERENTIAL_BENCH, *pads(capacitance)]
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
    assert channel.header_delay(MODEL) == pytest.approx(channel.far_end()[0], abs=1e-13)


# boards of the same material over the fitted range, one fit and one ngspice run each

BOARD_LOSSES = list(range(6, 25, 2))
BOARD_WINDOW = 8e-9
BOARD_PULSE_TOLERANCE = 0.01


@pytest.fixture(scope="module", params=BOARD_LOSSES)
def board_run(request, tmp_path_factory):
    trace = channel.board(loss_db=request.param)
    folder = tmp_path_factory.mktemp(f"board_{request.param}")
    model = folder / "board.spice"
    _, fits = channel.write_spice(model, trace)
    run_ngspice(folder, DIFFERENTIAL_BENCH, [f"tran 0.5p {BOARD_WINDOW!r} 0 1p", "wrdata pulse.txt v(outp)-v(outn)"],
                model)
    return request.param, trace, fits, folder


def test_board_length_and_loss(board_run):
    loss, trace, _, _ = board_run
    assert channel.insertion_loss(5e9, trace) == pytest.approx(loss, abs=1e-4)
    assert trace.length == pytest.approx(channel.TRACE.length * loss / 14, rel=0.02)


def test_board_fit_is_passive_and_close(board_run):
    _, _, fits, _ = board_run
    for fit in fits:
        assert channel.largest_gain(fit) <= channel.PASSIVE_GAIN
        assert fit.error <= channel.FIT_ERROR_LIMIT


def test_board_pulse_matches_fft(board_run):
    _, trace, _, folder = board_run
    time, reference = channel.pulse_response(trace)
    window = time <= BOARD_WINDOW
    time, reference = time[window], reference[window]
    data = np.loadtxt(folder / "pulse.txt")
    simulated = np.interp(time, data[:, 0], data[:, 1])

    assert pulse_error(simulated, reference) <= BOARD_PULSE_TOLERANCE
    assert abs(time[np.argmax(simulated)] - time[np.argmax(reference)]) <= 2e-12

    shifted = np.interp(time - 50e-12, time, reference, left=0.0)
    for wrong in (2 * reference, -reference, shifted):
        assert pulse_error(wrong, reference) > 3 * BOARD_PULSE_TOLERANCE


def test_board_delay_follows_length(board_run):
    _, trace, _, folder = board_run
    delay, memory = channel.far_end(trace)
    assert delay == pytest.approx(channel.header_delay(folder / "board.spice"), abs=1e-13)
    assert delay == pytest.approx(trace.length * 6.87e-9, rel=0.03)
    assert 5 <= memory <= 40


# the 10 Gb/s lane run fits in twelve of the logic's ser_data words after lock
LOGIC_WORDS = 12


def test_board_fits_the_lane_run(board_run):
    _, _, _, folder = board_run
    delay = channel.header_delay(folder / "board.spice")
    settle = lane.settle_ui(channel.header_memory(folder / "board.spice"))
    stop = lane.run_stop(delay, settle)
    assert stop - (lane.PIPELINE + delay) >= (settle + lane.COMPARED + 20) * lane.UI
    assert stop - (lane.PIPELINE + delay) < (settle + lane.COMPARED + lane.RUN_MARGIN_UI + 1) * lane.UI
    assert lane.run_words(stop) <= LOGIC_WORDS


def test_lane_run_of_the_model_board():
    assert channel.header_memory(MODEL) == 15
    settle = lane.settle_ui(channel.header_memory(MODEL))
    # 10.14 + 2.0605 ns, then 30 + 127 + 20 UI
    assert lane.run_stop(channel.header_delay(MODEL), settle) == pytest.approx(30e-9, abs=1e-15)
    assert lane.run_words(30e-9) == 10
    assert lane.run_stop(channel.header_delay(MODEL) + 0.85e-9, settle) == pytest.approx(30.8e-9, abs=1e-15)


@pytest.mark.parametrize("delay", [0.0, -1e-9, float("nan")])
def test_lane_run_of_a_garbled_delay(delay):
    with pytest.raises(lane.BenchError):
        lane.run_stop(delay, 30)


def test_board_ends_of_range():
    shortest, longest = channel.length_range()
    assert channel.insertion_loss(5e9, channel.board(length=shortest)) == pytest.approx(6.0, abs=1e-4)
    assert channel.insertion_loss(5e9, channel.board(length=longest)) == pytest.approx(24.0, abs=1e-4)
    assert channel.board() is channel.TRACE


@pytest.mark.parametrize("size", [{"loss_db": 5.9}, {"loss_db": 24.1}, {"loss_db": float("nan")}, {"loss_db": "14"},
                                  {"length": 0.12}, {"length": 0.52}, {"length": float("inf")},
                                  {"loss_db": 14.0, "length": 0.3}])
def test_board_out_of_range(size):
    with pytest.raises(channel.ChannelError):
        channel.board(**size)


@pytest.mark.parametrize("arguments", [["--loss-db", "5"], ["--loss-db", "25"], ["--length-mm", "100"],
                                       ["--length-mm", "600"], ["--loss-db", "nan"]])
def test_generator_refuses_a_board_out_of_range(arguments, tmp_path, capsys):
    output = tmp_path / "board.spice"
    assert channel.main([*arguments, "--output", str(output)]) != 0
    assert "outside the fitted range" in capsys.readouterr().err
    assert not output.exists()


def test_generator_refuses_a_non_passive_fit(tmp_path, capsys, monkeypatch):
    fitted = channel.fit_modes

    def gaining(trace=channel.TRACE):
        fits = fitted(trace)
        # 2% more of the through term pushes the even-mode gain at DC past 1
        loud = dataclasses.replace(fits[0], residues=fits[0].residues * np.array([[1], [1], [1.02]]),
                                   constants=fits[0].constants * np.array([1, 1, 1.02]))
        return [loud, fits[1]]

    monkeypatch.setattr(channel, "fit_modes", gaining)
    output = tmp_path / "board.spice"
    assert channel.main(["--loss-db", "14", "--output", str(output)]) != 0
    assert "even mode fit is not passive" in capsys.readouterr().err
    assert not output.exists()


def test_generator_names_its_command(tmp_path):
    output = tmp_path / "board.spice"
    assert channel.main(["--length-mm", "300", "--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[1] == "* generated by python3 -m minpex.channel --length-mm 300, do not edit"
    assert lines[2:6] == channel.header_lines()[2:6]


def test_header_delay_missing(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("\n".join(line for line in MODEL.read_text().splitlines() if "far-end delay" not in line))
    with pytest.raises(channel.ChannelError):
        channel.header_delay(garbled)
    with pytest.raises(FileNotFoundError):
        channel.header_delay(tmp_path / "missing.spice")


def test_header_memory_missing_or_garbled(tmp_path):
    garbled = tmp_path / "garbled.spice"
    text = MODEL.read_text()
    for wrong in ("within 1% of the peak UI after it", "within 1% of the peak 0 UI after it", "within 1% of the peak x UI"):
        garbled.write_text(text.replace("within 1% of the peak 15 UI after it", wrong))
        with pytest.raises(channel.ChannelError):
            channel.header_memory(garbled)
    garbled.write_text(text.replace("within 1% of the peak 15 UI after it", "within 1% of the peak 33 UI after it"))
    assert channel.header_memory(garbled) == 33


# channel memory

def exponential_pulse(decay_ui, step=1e-12, duration=10e-9, peak_at=1e-9, unit_interval=100e-12):
    time = np.arange(0, duration, step)
    rise = np.clip(time / peak_at, 0, 1)
    tail = np.exp(-np.clip(time - peak_at, 0, None) / (decay_ui * unit_interval))
    return time, rise * tail


def test_memory_of_a_known_tail():
    # exp(-t / tau) falls to 1% after tau ln(100), 4.6 tau
    for decay, expected in ((2, 10), (5, 24)):
        time, volts = exponential_pulse(decay)
        assert channel.memory_ui(time, volts) == expected


def test_memory_counts_a_late_negative_lobe():
    time, volts = exponential_pulse(2)
    volts = volts - 0.05 * np.exp(-((time - 4e-9) / 50e-12) ** 2)
    assert channel.memory_ui(time, volts) == 31


def test_memory_of_unsettled_or_garbled_pulses():
    time, volts = exponential_pulse(50)
    with pytest.raises(ValueError):
        channel.memory_ui(time, volts)
    with pytest.raises(ValueError):
        channel.memory_ui(time, -exponential_pulse(2)[1])
    with pytest.raises(ValueError):
        channel.memory_ui(time[:10], volts)
    with pytest.raises(ValueError):
        channel.memory_ui(time, np.full(time.shape, np.nan))


def test_memory_of_the_boards():
    assert channel.far_end(channel.board(loss_db=24))[1] > channel.far_end()[1]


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
