import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("drive_bench", ROOT / "benches/drive.py")
drive = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drive)

FLAT = """* ffe_drv, extracted by Magic
.subckt ffe_drv prep pren txp txn vcc vss
X0 txp vcb ctp vss npn13G2 Nx=1
X1 vcc txp vss rppd w=16u l=2.81u
.ends
"""
SCHEMATIC = """.subckt ffe_drv prep pren txp txn vcc vss
XR1 vcc txp vss rppd w=16e-6 l=2.809e-6 m=1 b=0
Xunit0 pre0 em ep nb nb_swing0 nb_swing1 vg vss ffe_unit
.ends
"""


def test_flat_driver_is_taken(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT)
    assert "X1 vcc txp" in drive.extracted_driver(cells)


@pytest.mark.parametrize("text", [SCHEMATIC, ".subckt ffe_unit code main\n.ends\n", ""])
def test_schematic_or_missing_driver_fails(tmp_path, text):
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    with pytest.raises(drive.BenchError):
        drive.extracted_driver(cells)


def test_tap_levels_and_polarity():
    lines = drive.tap_sources("main", 0, [1, 1, 0, 0])
    positive = next(line for line in lines if line.startswith("vmain_p "))
    negative = next(line for line in lines if line.startswith("vmain_n "))
    # the first bit is a one: p settles high, n low, after the balanced start
    assert "60p {vcc-pd_drop}" in positive
    assert "60p {vcc-pd_drop-pd_swing}" in negative
    assert f"smain_p main_p {drive.PD_LOAD}" in " ".join(lines)


def test_static_one_is_steered_apart():
    lines = drive.static_sources("post")
    assert "{vcc-pd_drop-pd_swing/2}+{pd_swing/2}*v(ctl)" in lines[0]
    assert "{vcc-pd_drop-pd_swing/2}-{pd_swing/2}*v(ctl)" in lines[2]


def test_bench_fails_without_its_files(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                    "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches/drive.py")], env=environment, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "no file" in done.stderr
