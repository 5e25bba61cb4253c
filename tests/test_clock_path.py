import re
from pathlib import Path

import numpy as np
import pytest

from minpex import bench, clock_path


def test_schedule_probes_each_code_at_both_polarities_in_turn():
    assert clock_path.schedule_for(14) == [(8, 0), (8, 1), (20, 1), (20, 0)]
    assert clock_path.schedule_for(29) == [(23, 0), (23, 1), (31, 1), (31, 0)]


def test_code_levels_are_twos_complement():
    assert clock_path.code_levels(14, 1.2) == [0, 1.2, 1.2, 1.2, 0, 0]
    assert clock_path.code_levels(-1, 1.0) == [1.0] * 6
    assert clock_path.code_levels(-32, 1.0) == [0, 0, 0, 0, 0, 1.0]


# clock high time

def clock(high, periods=8, step=1e-12, edge=20e-12):
    time = np.arange(0, periods * clock_path.PERIOD, step)
    phase = time % clock_path.PERIOD
    rise = np.clip((phase - 30e-12) / edge + 0.5, 0, 1)
    fall = np.clip((phase - 30e-12 - high) / edge + 0.5, 0, 1)
    return time, 0.3 * (2 * (rise - fall) - 1)


@pytest.mark.parametrize("high", [90e-12, 100e-12, 108.5e-12])
def test_high_time_over_whole_periods(high):
    time, wave = clock(high)
    period = clock_path.PERIOD
    assert clock_path.high_time(time, wave, 2 * period, 6 * period) == pytest.approx(high, abs=0.05e-12)
    assert clock_path.high_time(time, wave, 2.3 * period, 5.3 * period) == pytest.approx(high, abs=0.05e-12)


def test_high_time_of_a_stopped_clock_fails():
    time, wave = clock(100e-12)
    with pytest.raises(clock_path.BenchError):
        clock_path.high_time(time, np.full_like(wave, 0.3), 2 * clock_path.PERIOD, 6 * clock_path.PERIOD)


# decks

def test_probe_code_and_chop_waveforms():
    bits, chop = clock_path.code_points([(8, 0), (8, 1), (20, 1), (20, 0)], 1.2)
    segment, edge, lead = clock_path.SEGMENT, clock_path.SOURCE_EDGE, clock_path.LEAD
    assert lead > 0
    first = lead + segment
    assert chop == [(0.0, 0.0), (first, 0.0), (first + edge, 1.2), (lead + 3 * segment, 1.2),
                    (lead + 3 * segment + edge, 0.0)]
    # 8 = 001000 and 20 = 010100 change bits 2, 3 and 4 once, between the second and third segments
    assert [len(points) for points in bits] == [1, 1, 3, 3, 3, 1]
    assert bits[3] == [(0.0, 1.2), (lead + 2 * segment, 1.2), (lead + 2 * segment + edge, 0.0)]


def test_clock_is_the_lane_bench_clock():
    volts = {"vcc": 2.5, "vdd": 1.2}
    lines = clock_path.clock_path_lines(Path("header.spice"), Path("cells.spice"), volts, [[(0.0, 0.0)]] * 6, [(0.0, 0.0)])
    for line in bench.bench_lines(volts):
        if line.startswith(("vckp", "vckn", "rckp", "rckn", "iref")):
            assert line in lines


def test_final_deck_sends_the_lane_taps():
    lines = clock_path.driver_lines(14)
    drive = next(line for line in lines if line.startswith("xdrv"))
    assert drive.split()[9:16] == ["vss"] * 7
    assert drive.split()[16:31] == ["vdd"] * 10 + ["vss"] * 5


def start_attempts(tmp_path, monkeypatch, logs):
    """Steps and methods that clock_path.simulate tries when its runs write the given logs in turn."""
    tried = []

    def fake_run(folder, deck, raw):
        text = deck.read_text()
        tried.append((re.search(r"optran 1 0 0 (\S+)", text).group(1), re.search(r"method=(\w+)", text).group(1)))
        log = logs[len(tried) - 1]
        (folder / (deck.stem + ".log")).write_text(log)
        if log:
            raise clock_path.BenchError("failed")
        return 1.0

    monkeypatch.setattr(clock_path, "run_ngspice", fake_run)
    try:
        clock_path.simulate(tmp_path, tmp_path / "deck.sp", ["* body"], [], 1e-9, tmp_path / "deck.raw")
    finally:
        return tried


def test_a_failed_operating_point_tries_each_step_in_turn(tmp_path, monkeypatch):
    failed = "Error: Transient op failed, timestep too small"
    tried = start_attempts(tmp_path, monkeypatch, [failed, failed, ""])
    assert tried == [("100p", "trap"), ("150p", "trap"), ("70p", "trap")]


def test_every_step_failing_stops_the_bench(tmp_path, monkeypatch):
    failed = "Error: Transient op failed, timestep too small"
    with pytest.raises(clock_path.BenchError):
        tried = []

        def fake_run(folder, deck, raw):
            tried.append(deck.read_text())
            (folder / (deck.stem + ".log")).write_text(failed)
            raise clock_path.BenchError("failed")

        monkeypatch.setattr(clock_path, "run_ngspice", fake_run)
        clock_path.simulate(tmp_path, tmp_path / "deck.sp", ["* body"], [], 1e-9, tmp_path / "deck.raw")
    assert len(tried) == len(clock_path.OPTRAN_STEPS)


def test_a_stopped_transient_runs_once_more_under_gear(tmp_path, monkeypatch):
    tried = start_attempts(tmp_path, monkeypatch, ["doAnalyses: TRAN:  Timestep too small", ""])
    assert tried == [("100p", "trap"), ("100p", "gear")]


# the final muxes' clock

def netlist(tmp_path, cells):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in cells))
    return path


def test_missing_clock_path_cells_fail_before_any_run(tmp_path, monkeypatch):
    cells = netlist(tmp_path, ["bias", "mux_pdrv", "ffe_drv", "ffe_unit", "pad_esd"])
    assert "ck_dcc" in clock_path.missing_cells(cells) and "bias" not in clock_path.missing_cells(cells)
    monkeypatch.setattr(clock_path, "simulate", lambda *_: pytest.fail("the clock path ran without its cells"))
    with pytest.raises(bench.BenchError, match="ck_dcc"):
        clock_path.final_mux_clock(tmp_path, tmp_path / "header.spice", cells, {"vcc": 2.5, "vdd": 1.2}, 13)


def fake_clock_run(monkeypatch, positive, negative):
    time = np.arange(0, clock_path.CLOCK_RUN, 1e-12)
    decks = []

    def simulate(folder, deck, body, saves, stop, raw):
        decks.append("\n".join(body))
        raw.write_text("")
        return 2.0

    monkeypatch.setattr(clock_path, "simulate", simulate)
    monkeypatch.setattr(clock_path.rawfile, "read", lambda _: {"time": time, "v(ckmp)": positive(time),
                                                               "v(ckmn)": negative(time)})
    return decks


def test_final_mux_clock_reads_ckmp_and_ckmn(tmp_path, monkeypatch):
    def side(time, high, low, rising):
        # 30 ps linear ramps centred at 50 ps into each UI, the positive side rising first
        phase = time % clock_path.PERIOD
        up = np.clip((phase - 50e-12) / 30e-12 + 0.5, 0, 1) - np.clip((phase - 150e-12) / 30e-12 + 0.5, 0, 1)
        return low + (high - low) * (up if rising else 1 - up)

    decks = fake_clock_run(monkeypatch, lambda time: side(time, 1.60, 1.29, True),
                           lambda time: side(time, 1.58, 1.28, False))
    cells = netlist(tmp_path, clock_path.CELLS)
    found, cpu = clock_path.final_mux_clock(tmp_path, tmp_path / "header.spice", cells, {"vcc": 2.375, "vdd": 1.14}, 13)
    assert found.high == pytest.approx((1.60, 1.58), rel=1e-3) and found.low == pytest.approx((1.29, 1.28), rel=1e-3)
    assert found.rise == pytest.approx(18e-12, rel=0.01) and found.fall == pytest.approx(18e-12, rel=0.01)
    assert cpu == 2.0
    # code 13 = 001101 on the duty code bits, with the chopper at rest
    assert "vdc0 dcs0 0 pwl(0.00000e+00 1.14)" in decks[0] and "vdc1 dcs1 0 pwl(0.00000e+00 0)" in decks[0]
    assert "vchop chops 0 pwl(0.00000e+00 0)" in decks[0]


def test_final_mux_clock_that_never_switches_fails(tmp_path, monkeypatch):
    fake_clock_run(monkeypatch, lambda time: np.full(time.shape, 1.45), lambda time: np.full(time.shape, 1.44))
    cells = netlist(tmp_path, clock_path.CELLS)
    with pytest.raises(bench.BenchError, match="final muxes' clock"):
        clock_path.final_mux_clock(tmp_path, tmp_path / "header.spice", cells, {"vcc": 2.5, "vdd": 1.2}, 13)
