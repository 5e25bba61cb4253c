import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import extracted  # noqa: E402

SCHEMATIC = """.subckt mux_pdrv a b vss
XQ1 mxn ap ea vss npn13G2 Nx=2 selft=0 dtemp=1
XQ7 vcc mxp fp vss npn13G2 Nx=1 selft=0 dtemp=7
.ends"""


def test_npn_devices_take_the_schematics_thermal_settings_by_nets():
    text = "XQ7 vcc mxp fp vss npn13g2 nx=1\nXQ1 mxn ap ea vss npn13g2 nx=2\nC1 a 0 1f"
    lines = extracted.thermal(text, SCHEMATIC).splitlines()
    assert lines[0].endswith("nx=1 selft=0 dtemp=7")
    assert lines[1].endswith("nx=2 selft=0 dtemp=1")
    assert lines[2] == "C1 a 0 1f"


def test_an_npn_that_the_schematic_lacks_fails():
    with pytest.raises(extracted.MergeError):
        extracted.thermal("XQ9 vcc mxp fn vss npn13g2 nx=1", SCHEMATIC)
