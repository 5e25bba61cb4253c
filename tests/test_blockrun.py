import argparse
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import blockrun  # noqa: E402

CASES = ROOT / "tests/cases"


def failures(name):
    return blockrun.failures((CASES / name).read_text())


@pytest.mark.parametrize("name", ["blockrun_gmin_recovered.log", "blockrun_transient_op_recovered.log"])
def test_recovered_operating_point_passes(name):
    assert failures(name) == []


def test_recovered_run_still_shows_the_stepping_warnings():
    # the old rule failed every line holding "failed", so this log would have failed the run
    text = (CASES / "blockrun_transient_op_recovered.log").read_text()
    assert "Dynamic gmin stepping failed" in text


def test_operating_point_that_finally_fails():
    bad = failures("blockrun_op_failed.log")
    assert any("Transient op failed" in line for line in bad)
    assert any("could not be simulated" in line for line in bad)


def test_timestep_too_small_fails():
    bad = failures("blockrun_timestep_too_small.log")
    assert any("Timestep too small" in line for line in bad)
    assert any("simulation(s) aborted" in line for line in bad)
    assert not any("gmin" in line for line in bad)


def test_stepping_without_a_later_success_fails():
    assert failures("blockrun_stepping_cut.log") == ["Warning: Dynamic gmin stepping failed"]


def test_failed_measurement_fails():
    bad = failures("blockrun_measure_failed.log")
    assert any(line.startswith("Error: measure") for line in bad)
    assert any(line.strip().endswith("failed!") for line in bad)


def test_clean_log_passes():
    assert blockrun.failures("Note: Simulation executed from .control section\npad_ff = 199.4\n") == []


def test_a_stepping_failure_after_a_success_counts():
    text = "Note: Dynamic gmin stepping completed\nWarning: source stepping failed\n"
    assert blockrun.failures(text) == ["Warning: source stepping failed"]


@pytest.mark.parametrize("text, line", [("polarity=1", ".param polarity=1"), ("code=-3", ".param code=-3"),
                                        (" run_time = 5n ", ".param run_time=5n")])
def test_parameter_becomes_a_param_line(text, line):
    assert blockrun.parameter(text) == line


@pytest.mark.parametrize("text", ["polarity", "=1", "code=", "1code=2", "co de=2"])
def test_garbled_parameter_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        blockrun.parameter(text)


def test_garbled_parameter_stops_before_the_run():
    done = subprocess.run([sys.executable, str(ROOT / "tools/blockrun.py"), "benches/blocks/duty_loop_tb.sp",
                           "--tag", "garbled", "--param", "polarity"], capture_output=True, text=True)
    assert done.returncode == 2
    assert "not NAME=VALUE" in done.stderr
    assert not (ROOT / "build/blocks/duty_loop_tb_garbled").exists()
