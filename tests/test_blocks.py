import numpy as np
import pytest

from minpex import blocks, clock_path, link, measure, model, training

UI = model.UI
TIME = np.arange(-UI, 9 * UI + model.GRID / 2, model.GRID)
SWEEP = np.logspace(6, 11.3, 200)
CLOCK = measure.Clock((1.50, 1.49), (1.20, 1.19), 20e-12, 22e-12)
PATH = link.DutyPath({8: 95e-12, 20: 106e-12}, {0: {8: -4e-3, 20: 5e-3}, 1: {8: 4e-3, 20: -5e-3}}, 0.0)


def trapezoid(amplitude):
    corners = np.array([-10e-12, 10e-12, UI - 10e-12, UI + 10e-12])
    return model.Pulse(TIME, np.interp(TIME, corners, [0, amplitude, amplitude, 0], left=0, right=0))


def simulated(monkeypatch, pulses):
    """The bench's simulations replaced by the given near-end pulses, a 100 ohm source and bare far pads.
    Returns the arguments that the pulse run was given."""
    given = []
    monkeypatch.setattr(blocks, "near_end_pulses", lambda *arguments: given.append(arguments) or (pulses, {}, 0.0, 0.0))
    monkeypatch.setattr(blocks, "impedances", lambda *_: ((SWEEP, np.full(SWEEP.size, 100.0 + 0j)),
                                                          (SWEEP, np.zeros(SWEEP.size, complex)), 0.0))
    monkeypatch.setattr(blocks, "duty_path", lambda *_: (PATH, 0.7))
    monkeypatch.setattr(clock_path, "final_mux_clock", lambda *_: (CLOCK, 1.0))
    return given


def pulses():
    units = link.tap_units(*blocks.PULSE_CODES)
    return {"main": trapezoid(0.027 * units["main"]), "post": trapezoid(-0.026 * units["post"]),
            "pre": trapezoid(-0.027 * units["pre"])}


def test_link_from_the_blocks_scales_each_tap_by_its_units(monkeypatch, tmp_path):
    simulated(monkeypatch, pulses())
    lane_link, _ = blocks.build(tmp_path, None, None, None, 14)
    for tap, unit in (("main", 0.027), ("post", 0.026), ("pre", 0.027)):
        assert np.abs(lane_link.inputs["near"][tap].volts).max() == pytest.approx(unit)
    near = lane_link.lane(0, 10, 14).near
    assert set(near) == {"main", "post"}
    assert near["main"].volts.max() == pytest.approx(0.027 * 22)


def test_pulse_run_takes_the_corner_clock(monkeypatch, tmp_path):
    given = simulated(monkeypatch, pulses())
    _, found = blocks.build(tmp_path, None, None, None, 14)
    assert given[0][-1] is CLOCK and found["clock"] is CLOCK


def test_missing_pulse_stops_the_bench(monkeypatch, tmp_path):
    found = pulses()
    del found["pre"]
    simulated(monkeypatch, found)
    with pytest.raises(model.ModelError, match="pulse and its units"):
        blocks.build(tmp_path, None, None, None, 14)


def test_garbled_pulse_stops_the_bench(monkeypatch, tmp_path):
    found = pulses()
    volts = found["post"].volts.copy()
    volts[100] = np.inf
    found["post"] = model.Pulse(TIME, volts)
    simulated(monkeypatch, found)
    with pytest.raises(model.ModelError, match="not finite"):
        blocks.build(tmp_path, None, None, None, 14)


def test_channel_without_its_ports_stops_the_bench(monkeypatch, tmp_path):
    simulated(monkeypatch, pulses())
    build_network = model.channel_with_pads

    def portless(*arguments):
        network = build_network(*arguments)
        network.port_names = None
        return network

    monkeypatch.setattr(model, "channel_with_pads", portless)
    with pytest.raises(model.ModelError, match="ports"):
        blocks.build(tmp_path, None, None, None, 14)


# runs

def test_failed_simulation(tmp_path):
    deck = "failing deck\nv1 a 0 1\nr1 a b 1k\nxmissing a b no_such_cell\n.control\ntran 1p 10p\nwrite out.raw\n.endc\n.end\n"
    with pytest.raises(blocks.BenchError, match="ngspice failed"):
        blocks.run(tmp_path, "failing", deck, "out.raw")


def test_simulation_without_results(tmp_path):
    deck = "quiet deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(blocks.BenchError, match="ngspice failed"):
        blocks.run(tmp_path, "quiet", deck, "out.raw")


# decks

def test_pulse_deck_clock_is_the_corner_clock():
    text, _ = blocks.pulse_deck("header.spice", "cells.spice", blocks.PULSE_CODES, CLOCK)
    lines = text.splitlines()
    clock = next(line for line in lines if line.startswith("vckp "))
    # the mean levels of both sides, and the first rise where the first tap window starts
    assert " 1.49500" in clock and " 1.19500" in clock and "vcc-0.88" not in text
    assert f"{blocks.PULSE_START - 20e-12 / 0.6 / 2:.5e} 1.19500 {blocks.PULSE_START + 20e-12 / 0.6 / 2:.5e} 1.49500" in clock
    assert "rckp sckp ckp 100" in lines and "rckn sckn ckn 100" in lines


def test_tap_windows_do_not_overlap():
    bits = blocks.tap_bits(blocks.TAP_WINDOW * 3)
    busy = sum(bits[tap] for tap in blocks.TAP_ORDER)
    assert busy.max() == 1
    for index, tap in enumerate(blocks.TAP_ORDER):
        window = bits[tap][index * blocks.TAP_WINDOW:(index + 1) * blocks.TAP_WINDOW]
        assert window.sum() == 1 + blocks.RUN
        assert window[blocks.PULSE_AT] == 1 and window[blocks.PULSE_AT + 1] == 0


def test_comparison_needs_a_signoff_run(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(blocks.BenchError, match="run through signoff"):
        blocks.compare(187.3)


# training at a rate

def scan_result(codes=(0, 0, 13), trained=True):
    figures = dict(codes=list(codes), trained=int(trained), cal_fail=0, locked=1, scan_clipped=1, flips=[14, 13],
                   training_us=18.2, region_start=5, region_width=17, region_post=codes[1])
    return {"scan_training": dict(figures=figures, trace={}, words=[1, 2, 3])}


@pytest.mark.parametrize("rate, mode", [(3, "scan"), (-1, "scan"), (True, "scan"), ("1", "scan"), (1, "cold"),
                                        (2, "cold")])
def test_bad_training_rate_fails_before_any_simulation(monkeypatch, tmp_path, rate, mode):
    monkeypatch.setattr(training, "simulate", lambda *_: pytest.fail("the logic was simulated"))
    with pytest.raises(training.TrainingError, match="rate"):
        training.train(link.Link.__new__(link.Link), tmp_path, mode=mode, rate=rate)


@pytest.mark.parametrize("rate, repeats", [(0, 1), (1, 2), (2, 4)])
def test_training_at_a_rate_writes_it_beside_the_scan(monkeypatch, tmp_path, rate, repeats):
    given = []
    monkeypatch.setattr(training, "simulate", lambda *arguments: given.append(arguments) or (scan_result(), []))
    simulated(monkeypatch, pulses())
    lane_link, _ = blocks.build(tmp_path, None, None, None, 14)
    result = training.train(lane_link, tmp_path, rate=rate)
    sent_link, _, cases, options = given[0]
    scan = options["scans"]["scan_training"]
    assert cases == ["scan_training"]
    assert sent_link.repeats == repeats and lane_link.repeats == 1
    assert tuple(scan["posts"]) == training.RATE_POSTS[rate]
    assert scan.get("rate", 0) == rate
    assert result.rate == rate and result.codes == (0, 0, 13)
    # the 10 Gb/s scan keeps its own posts and settings
    if rate == 0:
        assert options == dict(scans={"scan_training": dict(posts=training.SCAN_POSTS)})


def test_blocks_figures_at_half_rate(monkeypatch, tmp_path):
    given = []
    monkeypatch.setattr(training, "simulate", lambda *arguments: given.append(arguments) or (scan_result(), []))
    simulated(monkeypatch, pulses())
    lane_link, _ = blocks.build(tmp_path, None, None, None, 14)
    trained, found = blocks.at_rate(lane_link, tmp_path, 1)
    clean, _, _ = lane_link.lane(0, 0, 13).eyes(repeats=2)
    assert found["trained"] == 1 and (found["pre_code"], found["post_code"], found["duty_code"]) == (0, 0, 13)
    assert found["eye_height_mv"] == pytest.approx(clean.height * 1e3)
    assert trained.repeats == 2 and trained.words == [1, 2, 3]
    assert given[0][1] == tmp_path / "logic_rate1"
    # a training that ends in cal_fail is a figure, not a stop
    failed = scan_result()
    failed["scan_training"]["figures"]["cal_fail"] = 1
    monkeypatch.setattr(training, "simulate", lambda *_: (failed, []))
    _, found = blocks.at_rate(lane_link, tmp_path, 1)
    assert found["trained"] == 0


def test_modes_table_builds_each_swing_code_and_trains_each_rate(monkeypatch, tmp_path):
    calls = []

    def scaled_pulses(folder, header, cells, codes, clock, swing):
        calls.append(("pulses", swing, clock))
        return {tap: model.Pulse(pulse.time, pulse.volts * (4 + swing) / 5) for tap, pulse in pulses().items()}, {}, 0.0, 0.0

    def impedance(folder, header, cells, codes, swing):
        calls.append(("impedance", swing, None))
        return (SWEEP, np.full(SWEEP.size, 100.0 + 0j)), (SWEEP, np.zeros(SWEEP.size, complex)), 0.0

    simulated(monkeypatch, pulses())
    base_link, found = blocks.build(tmp_path, None, None, None, 14)
    base = blocks.Trained(0, 10, 14, True, [], {}, None, found["clock"], lane_link=base_link)
    monkeypatch.setattr(blocks, "near_end_pulses", scaled_pulses)
    monkeypatch.setattr(blocks, "impedances", impedance)
    monkeypatch.setattr(blocks.bench, "spiceinit", lambda folder: None)
    trained = lambda lane_link, folder, rate: (None, dict(
        rate=rate, main_peak=float(lane_link.inputs["near"]["main"].volts.max()), duty=lane_link.duty))
    monkeypatch.setattr(blocks, "at_rate", trained)
    table = dict(blocks.modes_table(tmp_path, None, None, base, swings=(2, 1, 0), rates=(0, 2)))
    assert sorted(table) == [(0, 0), (0, 2), (1, 0), (1, 2), (2, 0), (2, 2)]
    assert all(table[key]["rate"] == key[1] and table[key]["duty"] is PATH for key in table)
    assert table[2, 0]["main_peak"] == pytest.approx(0.027 * 6 / 5)
    assert table[1, 2]["main_peak"] == pytest.approx(0.027)
    assert table[0, 2]["main_peak"] == pytest.approx(0.027 * 4 / 5)
    assert sorted(call[:2] for call in calls) == [("impedance", 0), ("impedance", 2), ("pulses", 0), ("pulses", 2)]
    assert all(call[2] is CLOCK for call in calls if call[0] == "pulses")


@pytest.mark.parametrize("swing", [-1, 4])
def test_driver_deck_refuses_an_unknown_swing_code(swing):
    with pytest.raises(blocks.BenchError):
        blocks.driver_deck("header.spice", "cells.spice", (0, 10), [], [], swing)
