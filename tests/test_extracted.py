import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import extracted  # noqa: E402

UNIT = "ad=0.8p pd=4u as=0.6p ps=3u w=4u l=0.5u pre_layout=0"


def test_units_between_the_same_nets_become_one_device():
    text = "\n".join([f"X1 tp nb vss vss sg13_lv_nmos {UNIT}",
                      "X2 vss nb tp vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=4u l=0.5u pre_layout=0",
                      "C1 tp vss 1f"])
    lines = extracted.parallel(text).splitlines()
    assert len(lines) == 2 and lines[1] == "C1 tp vss 1f"
    fields = dict(field.split("=") for field in lines[0].split()[6:])
    assert fields["m"] == "2"
    assert float(fields["ad"].rstrip("p")) == pytest.approx(0.6)
    assert float(fields["ps"].rstrip("u")) == pytest.approx(2.0)


def test_other_nets_gates_or_sizes_stay_apart():
    text = "\n".join([f"X1 tp nb vss vss sg13_lv_nmos {UNIT}",
                      f"X2 tm nb vss vss sg13_lv_nmos {UNIT}",
                      f"X3 tp vcas vss vss sg13_lv_nmos {UNIT}",
                      f"X4 tp nb vss vss sg13_lv_nmos {UNIT.replace('l=0.5u', 'l=0.45u')}",
                      f"X5 tp nb vss vss sg13_hv_nmos {UNIT}"])
    lines = extracted.parallel(text).splitlines()
    assert len(lines) == 5
    assert all(line.endswith("m=1") for line in lines)


def test_a_device_that_already_has_m_or_lacks_its_diffusion_fails():
    with pytest.raises(extracted.LayoutError):
        extracted.parallel(f"X1 tp nb vss vss sg13_lv_nmos {UNIT} m=2")
    with pytest.raises(extracted.LayoutError):
        extracted.parallel("X1 tp nb vss vss sg13_lv_nmos w=4u l=0.5u")


SCHEMATIC = """.subckt mux_pdrv a b vss
XQ1 mxn ap ea vss npn13G2 Nx=2 selft=0 dtemp=1
XQ7 vcc mxp fp vss npn13G2 Nx=1 selft=0 dtemp=7
.ends"""


def test_npn_devices_take_the_schematics_thermal_settings_by_name():
    text = "XQ7 vcc mxp fp vss npn13g2 nx=1\nXQ1 mxn ap ea vss npn13g2 nx=2\nC1 a 0 1f"
    lines = extracted.thermal(text, SCHEMATIC).splitlines()
    assert lines[0].endswith("nx=1 selft=0 dtemp=7")
    assert lines[1].endswith("nx=2 selft=0 dtemp=1")
    assert lines[2] == "C1 a 0 1f"


def test_an_npn_that_the_schematic_lacks_fails():
    with pytest.raises(extracted.LayoutError):
        extracted.thermal("XQ9 vcc mxp fp vss npn13g2 nx=1", SCHEMATIC)
