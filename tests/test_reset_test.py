import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import reset_test  # noqa: E402


def test_reset_leaves_no_unknown_output(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not installed"
    run = subprocess.run([sys.executable, str(ROOT / "tools/reset_test.py"), "--work", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert printed["unknown_bits"] == "0"
    assert int(printed["output_bits"]) == reset_test.output_width((ROOT / "rtl/lane_ctrl.sv").read_text())


def test_output_width_counts_vectors_and_single_bits():
    text = "module m (\n    output logic [31:0] a,\n    input  logic [7:0] b,\n    output logic c,\n    output logic [0:2] d\n);"
    assert reset_test.output_width(text) == 36


def test_missing_or_repeated_figure_fails():
    with pytest.raises(reset_test.ResetTestError):
        reset_test.figures("unknown_bits = 0\n")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.figures("unknown_bits = 0\noutput_bits = 86\nunknown_bits = 1\n")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.figures("unknown_bits = x\noutput_bits = 86\n")
    assert reset_test.figures("samples = 3\nunknown_bits = 2\noutput_bits = 86\n") == {"unknown_bits": 2,
                                                                                       "output_bits": 86}


TOP_TEXT = "module m (\n    output logic [3:0] a,\n    input  logic b,\n    output logic c\n);"


def test_sampled_vector_names_every_output():
    reset_test.check_sampled(TOP_TEXT, "    assign outputs = {a, c};\n")
    reset_test.check_sampled(TOP_TEXT, "    assign outputs = {c,\n                      a};\n")


@pytest.mark.parametrize("bench, message", [
    ("    assign outputs = {a};\n", "not sampled: c"),
    ("    assign outputs = {a, c, a};\n", "sampled twice: a"),
    ("    assign outputs = {a, b, c};\n", "not an output of the top module: b"),
    ("    logic [4:0] outputs;\n", "found 0"),
])
def test_sampled_vector_gaps_fail(bench, message):
    with pytest.raises(reset_test.ResetTestError, match=message):
        reset_test.check_sampled(TOP_TEXT, bench)


def test_project_bench_samples_every_output():
    reset_test.check_sampled((ROOT / "rtl/lane_ctrl.sv").read_text(), (ROOT / "tests/logic/reset_tb.sv").read_text())
