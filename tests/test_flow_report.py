import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import flow_report  # noqa: E402
from flow_report import FlowReportError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TOOL = ROOT / "tools/flow_report.py"

# where each case file goes in the flow's work folder
PLACES = {
    "6_corners.rpt": "reports",
    "5_2_route.log": "logs",
    "6_final.sdc": "results",
}


def work_folder(tmp_path, case, leave_out=()):
    """A work folder laid out as ORFS writes it, from the good case with the named case's files over it."""
    for source in (CASES / "flow_good", CASES / case):
        for name, kind in PLACES.items():
            if name in leave_out or not (source / name).exists():
                continue
            folder = tmp_path / kind / flow_report.STAGE
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(source / name, folder / name)
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(TOOL), str(work)], capture_output=True, text=True)


def test_good_set(tmp_path):
    result = run(work_folder(tmp_path, "flow_good"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 0.214",
        "hold_slack_ns = 0.0735",
        "derate_pct = 5",
        "fast_clock_mhz = 312.5",
    ]


@pytest.mark.parametrize("case", ["flow_good", "flow_fast_first"])
def test_worst_corner_in_either_order(tmp_path, case):
    found = flow_report.figures(work_folder(tmp_path, case))
    assert found["setup_slack_ns"] == pytest.approx(0.2140)
    assert found["hold_slack_ns"] == pytest.approx(0.0735)


def test_negative_slack_reported(tmp_path):
    result = run(work_folder(tmp_path, "flow_negative_slack"))
    assert result.returncode == 0, result.stderr
    assert "setup_slack_ns = -0.487" in result.stdout.splitlines()
    assert "hold_slack_ns = -0.0126" in result.stdout.splitlines()


def test_route_count_is_the_last_pass(tmp_path):
    found = flow_report.figures(work_folder(tmp_path, "flow_route_left"))
    assert found["route_violations"] == 3


@pytest.mark.parametrize("name", list(PLACES))
def test_missing_file_fails(tmp_path, name):
    result = run(work_folder(tmp_path, "flow_good", leave_out={name}))
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr


@pytest.mark.parametrize("case, message", [
    ("flow_garbled", "is not a number"),
    ("flow_missing_corner", "no slack for corner fast"),
    ("flow_no_derate", "both -early and -late"),
    ("flow_route_unfinished", "no violation count"),
])
def test_unreadable_report_fails(tmp_path, case, message):
    result = run(work_folder(tmp_path, case))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_garbled_line_raises():
    with pytest.raises(FlowReportError, match="line 3"):
        flow_report.corner_slack(CASES / "flow_garbled/6_corners.rpt")


@pytest.mark.parametrize("case", ["flow_derate_late_larger", "flow_derate_early_larger"])
def test_derate_is_the_smaller_side(tmp_path, case):
    found = flow_report.figures(work_folder(tmp_path, case))
    assert found["derate_pct"] == pytest.approx(5.0)


def test_generated_clock_resolved(tmp_path):
    sdc = tmp_path / "fast.sdc"
    sdc.write_text(
        "create_clock -name clk_word -period 6.4000 [get_ports {clk_word}]\n"
        "create_generated_clock -name clk_fast -source [get_ports {clk_word}] -multiply_by 4 [get_pins {x/Y}]\n"
    )
    assert flow_report.fast_clock_mhz(sdc) == pytest.approx(625.0)
