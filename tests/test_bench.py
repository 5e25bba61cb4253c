import ast
import re
from pathlib import Path

import numpy as np
import pytest

from minpex import bench, measure

ROOT = Path(__file__).resolve().parents[1]


# the lane bench's clock

def high_fraction(duty):
    offset, first, third = bench.clock_harmonics(duty)
    phase = np.linspace(0, 2 * np.pi, 100001)[:-1]
    differential = 2 * (first * np.sin(phase) + third * np.sin(3 * phase) - offset)
    return np.mean(differential > 0), offset


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_clock_duty(duty):
    fraction, _ = high_fraction(duty)
    assert fraction == pytest.approx(duty, abs=2e-4)


def test_clock_offset_sign():
    assert high_fraction(0.45)[1] > 0
    assert high_fraction(0.55)[1] < 0
    assert high_fraction(0.5)[1] == pytest.approx(0, abs=1e-6)


def test_clock_amplitudes():
    _, first, third = bench.clock_harmonics(0.5, swing=0.6)
    assert first == pytest.approx(0.38197, abs=1e-5)
    assert third == pytest.approx(first / 3)


def test_clock_lines_match_block_bench():
    lines = "\n".join(bench.bench_lines({"vcc": 2.5, "vdd": 1.2}))
    deck = (ROOT / "benches/blocks/clock_duty_tb.sp").read_text()
    for value in ("1.38244", "0.38197", "0.12732", "1.61756"):
        assert value in lines and value in deck


# the final muxes' clock from a measured one

CLOCK = measure.Clock(high=(1.62, 1.60), low=(1.31, 1.30), rise=18e-12, fall=25.2e-12)


def pwl_waves(lines, time):
    waves = {}
    for line in lines:
        if line.startswith("v"):
            words = re.search(r"pwl\((.*)\)", line).group(1).split()
            points = np.array(words, dtype=float).reshape(-1, 2)
            waves[line.split()[0]] = np.interp(time, points[:, 0], points[:, 1])
    return waves


def test_clock_lines_give_back_the_measured_clock():
    lines = bench.clock_lines(CLOCK, 0.5e-9, 2e-9)
    assert "rckp sckp ckp 100" in lines and "rckn sckn ckn 100" in lines
    time = np.arange(0, 2e-9, 0.25e-12)
    waves = pwl_waves(lines, time)
    found = measure.clock(time, waves["vckp"], waves["vckn"], 0.6e-9, 1.9e-9)
    # both sides take the mean levels, so the crossings stay on the ramps' centres
    assert found.high == pytest.approx((1.61, 1.61), rel=1e-3) and found.low == pytest.approx((1.305, 1.305), rel=1e-3)
    assert found.rise == pytest.approx(CLOCK.rise, rel=0.01) and found.fall == pytest.approx(CLOCK.fall, rel=0.01)
    assert measure.high_time(time, waves["vckp"] - waves["vckn"], bench.CLOCK_PERIOD, 0.5e-9, 1.9e-9) \
        == pytest.approx(bench.UI, abs=0.1e-12)


def test_clock_lines_rise_first_on_the_positive_side():
    time = np.arange(0, 1e-9, 0.25e-12)
    waves = pwl_waves(bench.clock_lines(CLOCK, 0.5e-9, 1e-9), time)
    differential = waves["vckp"] - waves["vckn"]
    crossings, signs = measure.edges(time, differential)
    late = crossings > 0.3e-9
    assert crossings[late][0] == pytest.approx(0.5e-9, abs=1e-12) and signs[late][0] == 1
    assert waves["vckp"][0] == pytest.approx(waves["vckn"][0])


@pytest.mark.parametrize("change", [dict(rise=70e-12), dict(fall=0.0), dict(high=(1.31, 1.30), low=(1.62, 1.60))])
def test_clock_that_does_not_fit_fails(change):
    with pytest.raises(bench.BenchError):
        bench.clock_lines(CLOCK._replace(**change), 0.5e-9, 1e-9)


def test_clock_figures():
    figures = bench.clock_figures(CLOCK)
    assert figures["clock_high_v"] == pytest.approx(1.61)
    assert figures["clock_low_v"] == pytest.approx(1.305)
    assert figures["clock_edge_ps"] == pytest.approx(21.6)


# run environment

def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_missing_header_fails(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_corner_without_a_centring_code_fails():
    assert bench.centring_code("slow") == 13
    with pytest.raises(bench.BenchError):
        bench.centring_code("slow_cold")


# a sweep's last point as a nodeset

SWEEP = """Title: settle
Date: Mon Dec 21 00:00:00 2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(txp)\tvoltage
\t2\tv(n.xq#bi)\tvoltage
\t3\ti(vvcc)\tcurrent
Values:
0\t0
\t2.0
\t0.1
\t-1e-3
1\t1
\t2.3
\t0.2
\t-2e-3
"""


def test_settled_nodes_keep_circuit_nodes(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text(SWEEP)
    assert bench.settled_nodes(raw) == {"txp": 2.3}
    assert bench.nodeset_lines({"txp": 2.3, "txn": 1.9}) == [".nodeset v(txp)=2.3 v(txn)=1.9"]
    raw.write_text(SWEEP.replace("\t2.3\n", "\tnan\n"))
    with pytest.raises(bench.BenchError):
        bench.settled_nodes(raw)
    raw.write_text(SWEEP[:SWEEP.index("Values:")])
    with pytest.raises(ValueError):
        bench.settled_nodes(raw)


# each bench stands on minpex alone

def test_benches_import_no_other_bench():
    benches = {path.stem for path in (ROOT / "benches").glob("*.py")}
    assert {"lane", "duty", "blocks_model"} <= benches
    for path in (ROOT / "benches").glob("*.py"):
        text = path.read_text()
        tree = ast.parse(text)
        names = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import)
                 for alias in node.names}
        names |= {node.module.split(".")[0] for node in ast.walk(tree)
                  if isinstance(node, ast.ImportFrom) and node.module}
        assert not names & benches, f"{path.name} imports {sorted(names & benches)}"
        assert 'ROOT / "benches"' not in text, path.name


def test_under_gear_sets_the_method_ahead_of_the_control_section():
    text = "deck\nr1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n"
    again = bench.under_gear(text)
    lines = again.splitlines()
    assert lines[lines.index(".control") - 1] == ".options method=gear maxord=2 reltol=1e-4"
    assert again.count(".options") == 1


def test_under_gear_of_a_deck_without_control_fails():
    with pytest.raises(bench.BenchError):
        bench.under_gear("deck\nr1 a 0 1\n.end\n")


# the driver's swing code

@pytest.mark.parametrize("code, nets", [(0, ["vss", "vss"]), (1, ["vdd", "vss"]), (2, ["vss", "vdd"]),
                                        (3, ["vdd", "vdd"])])
def test_swing_nets_put_bit_0_first(code, nets):
    assert bench.swing_nets(code) == nets


@pytest.mark.parametrize("code", [-1, 4, 1.5, None])
def test_swing_code_out_of_range_fails(code):
    with pytest.raises(bench.BenchError):
        bench.swing_nets(code)


# ngspice's own counts

RUSAGE = """Total iterations = 12010
Transient iterations = 10775
Circuit Equations = 13461
Transient timepoints = 2463
Accepted timepoints = 2430
Rejected timepoints = 33
Total analysis time (seconds) = 248.353
"""


def test_statistics_of_a_transient():
    counts = bench.ngspice_statistics("ngspice 45\n" + RUSAGE)
    assert counts == {"equations": 13461, "time_points": 2463, "rejected_points": 33, "iterations": 10775}


def test_statistics_take_the_last_analysis():
    counts = bench.ngspice_statistics(RUSAGE + RUSAGE.replace("= 2463", "= 2708").replace("= 33\n", "= 187\n"))
    assert counts["time_points"] == 2708 and counts["rejected_points"] == 187


@pytest.mark.parametrize("text", [
    "",
    RUSAGE.replace("Rejected timepoints = 33\n", ""),
    RUSAGE.replace("Circuit Equations = 13461", "Circuit Equations = nan"),
    RUSAGE.replace("Transient timepoints = 2463", "Transient timepoints = 0"),
    RUSAGE.replace("Transient iterations = 10775", "Transient iterations = -4"),
])
def test_statistics_of_a_missing_or_garbled_log_fail(text):
    with pytest.raises(bench.BenchError):
        bench.ngspice_statistics(text)
