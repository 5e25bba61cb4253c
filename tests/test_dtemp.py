import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import dtemp  # noqa: E402

CASE = ROOT / "tests/cases/dtemp"
KIT_MODEL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
TIME = np.array([0.0, 4e-9, 6e-9, 10e-9])


def write_raw(path, vectors):
    names = ["time", *vectors]
    columns = [TIME, *vectors.values()]
    lines = ["Title: dtemp case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'power'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(TIME)):
        lines.append(f" {row}\t{columns[0][row]:.9e}")
        lines += [f"\t{column[row]:.9e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def case_vectors():
    # xa's Q1 steps from 1 to 3 mW (mean 2 mW), xb's Q1 holds 4 mW; both Q2 hold 1 mW
    return {
        "@q.xlane.xa.xq1.qnpn13g2[p]": np.array([1e-3, 1e-3, 3e-3, 3e-3]),
        "@q.xlane.xa.xq2.qnpn13g2[p]": np.full(4, 1e-3),
        "@q.xlane.xb.xq1.qnpn13g2[p]": np.full(4, 4e-3),
        "@q.xlane.xb.xq2.qnpn13g2[p]": np.full(4, 1e-3),
    }


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    write_raw(tmp_path / "lane_prbs.raw", case_vectors())
    return tmp_path


def run(case, *extra):
    return dtemp.main(["--raw", str(case / "lane_prbs.raw"), "--cells", str(case / "cells"),
                       "--model", str(case / "model.lib"), *extra])


def test_mean_power(case):
    powers = dtemp.mean_powers(case / "lane_prbs.raw")
    assert powers["xlane.xa.xq1"] == pytest.approx(2e-3, rel=1e-9)
    assert powers["xlane.xb.xq1"] == pytest.approx(4e-3, rel=1e-9)


def test_placements(case):
    mapping = dtemp.placements(case / "lane_prbs.sp")
    assert mapping == {"xlane.xa.xq1": ("pair", "xq1"), "xlane.xa.xq2": ("pair", "xq2"),
                       "xlane.xb.xq1": ("pair", "xq1"), "xlane.xb.xq2": ("pair", "xq2")}


def test_kit_thermal_resistance():
    coefficients = dtemp.thermal_coefficients(KIT_MODEL.read_text(errors="replace"))
    assert coefficients == (3.26e3, 0.9)
    assert dtemp.thermal_resistance(4, coefficients) == pytest.approx(3260)
    assert dtemp.thermal_resistance(8, coefficients) == pytest.approx(1747.0, abs=0.5)
    assert dtemp.thermal_resistance(1, coefficients) == pytest.approx(11351, abs=1)


def test_rounding():
    assert dtemp.round_half(34.05) == 34.0
    assert dtemp.round_half(3.26) == 3.5
    assert dtemp.round_half(3.24) == 3.0


def test_rewrite(case, capsys):
    spare = (case / "cells/spare.sch").read_text()
    assert run(case) == 0
    text = (case / "cells/pair.sch").read_text()
    # Q1: mean of 2 and 4 mW at 11.35 K/mW is 34.05 K; Q2: 1 mW at 3.26 K/mW
    assert 'Nx=@Nx selft=0 dtemp=34"}' in text
    assert 'Nx=@Nx selft=0 dtemp=3.5"}' in text
    assert "dtemp=5" not in text
    assert text.count("T {" + dtemp.NOTE_START) == 1
    assert "T {pair, 1 emitter}" in text
    assert (case / "cells/spare.sch").read_text() == spare
    output = capsys.readouterr().out
    assert "spare: not in the lane" in output
    assert "2.000-4.000" in output

    assert run(case) == 0
    assert (case / "cells/pair.sch").read_text() == text


def test_missing_raw(case):
    (case / "lane_prbs.raw").unlink()
    with pytest.raises(dtemp.DtempError, match="no raw file"):
        run(case)


def test_garbled_raw(case):
    raw = case / "lane_prbs.raw"
    raw.write_text(raw.read_text().replace("No. Points: 4", "No. Points: four"))
    with pytest.raises(dtemp.DtempError, match="garbled"):
        run(case)


def test_raw_without_powers(case):
    write_raw(case / "lane_prbs.raw", {"v(fp)": np.zeros(4)})
    with pytest.raises(dtemp.DtempError, match="no npn13G2 power"):
        run(case)


def test_unmapped_npn(case):
    vectors = case_vectors()
    del vectors["@q.xlane.xb.xq1.qnpn13g2[p]"], vectors["@q.xlane.xb.xq2.qnpn13g2[p]"]
    vectors["@q.xlane.xq9.qnpn13g2[p]"] = np.full(4, 1e-3)
    write_raw(case / "lane_prbs.raw", vectors)
    with pytest.raises(dtemp.DtempError, match="no schematic .* for lane"):
        run(case, "--deck", str(case / "loose.sp"))


def test_power_of_no_device(case):
    vectors = case_vectors()
    vectors["@q.xlane.xc.xq1.qnpn13g2[p]"] = np.full(4, 1e-3)
    write_raw(case / "lane_prbs.raw", vectors)
    with pytest.raises(dtemp.DtempError, match="belong to no device"):
        run(case)


def test_schematic_lacks_device(case):
    pair = case / "cells/pair.sch"
    pair.write_text("\n".join(line for line in pair.read_text().splitlines() if "name=Q2" not in line) + "\n")
    with pytest.raises(dtemp.DtempError, match="schematic lacks"):
        run(case)


def test_self_heating_on_refused(case):
    pair = case / "cells/pair.sch"
    pair.write_text(pair.read_text().replace("Nx=@Nx selft=0\"", "Nx=@Nx\""))
    with pytest.raises(dtemp.DtempError, match="lacks selft=0"):
        run(case)
