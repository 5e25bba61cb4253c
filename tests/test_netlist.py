import subprocess

import pytest

from minpex import netlist, rawfile
from minpex.measure import stress
from minpex.netlist import Device, flatten, stress_nodes

CELLS = """** two-level hierarchy
.subckt stage in out nb vcc vss
XQ1 out in tail vss npn13G2 Nx=2
xm1 tail nb vss vss sg13_lv_nmos w={ 2 * 2u } l = 0.5u m=8
xr1 vcc out vss rppd w=1u l=2u $ load
.ends stage

.subckt chain a y nbias vcc
+ vss params: gain=1
* two stages in series
xs1 a mid nbias vcc vss stage
xs2 mid y nbias
+ vcc vss stage ; second stage
xinv y yb vdd gnd sg13g2_inv_1
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.global vdd
.control
xignored a b stage
.endc
"""

EXPECTED = [
    Device("xlane.xs1.xq1", "npn13G2", ("xlane.mid", "din", "xlane.xs1.tail", "0")),
    Device("xlane.xs1.xm1", "sg13_lv_nmos", ("xlane.xs1.tail", "nb", "0", "0")),
    Device("xlane.xs1.xr1", "other", ("vcc", "xlane.mid", "0")),
    Device("xlane.xs2.xq1", "npn13G2", ("dout", "xlane.mid", "xlane.xs2.tail", "0")),
    Device("xlane.xs2.xm1", "sg13_lv_nmos", ("xlane.xs2.tail", "nb", "0", "0")),
    Device("xlane.xs2.xr1", "other", ("vcc", "dout", "0")),
    Device("xlane.xinv.xn0", "sg13_lv_nmos", ("dout", "xlane.yb", "0", "0")),
    Device("xlane.xinv.xp0", "sg13_lv_pmos", ("dout", "xlane.yb", "vdd", "vdd")),
]

TOP = "XLANE din dout nb vcc 0 chain"

# stand-ins for the kit's devices, so that ngspice itself names the nodes
STAND_INS = """
.subckt npn13G2 c b e s nx=1
rce c e 10k
rbe b e 10k
rs s 0 1meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
rds d s 10k
rg g s 1meg
rb b 0 1meg
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
rds d s 10k
rg g s 1meg
rb b 0 1meg
.ends
.subckt rppd 1 2 bn w=1u l=1u
r1 1 2 1k
.ends
"""


def test_two_levels_with_renamed_ports():
    assert flatten(CELLS, TOP) == EXPECTED


def test_top_as_lines():
    devices = flatten(CELLS, ["* lane", "vvcc vcc 0 2.5", TOP])
    assert devices == EXPECTED


def test_stress_nodes():
    assert stress_nodes(flatten(CELLS, TOP)) == {
        "xlane.mid", "din", "xlane.xs1.tail", "dout", "xlane.xs2.tail", "nb", "xlane.yb", "vdd"}


def test_names_match_ngspice(tmp_path):
    deck = "\n".join(["hierarchy names", CELLS.replace(".control\nxignored a b stage\n.endc\n", ""),
                      STAND_INS, "vvcc vcc 0 2.5", "vvdd vdd 0 1.2", "vin din 0 0.9", "vnb nb 0 0.6",
                      TOP, ".tran 1n 2n", ".end", ""])
    (tmp_path / "names.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "-r", "names.raw", "names.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    data = rawfile.read(tmp_path / "names.raw")

    devices = flatten(deck, TOP)
    assert devices == EXPECTED
    assert {f"v({node})" for node in stress_nodes(devices)} <= set(data)

    found = stress(data["time"], data, devices)
    assert (found.device, found.pair) == ("xlane.xinv.xn0", "ds")
    assert found.volts == pytest.approx(data["v(dout)"].max())
    assert found.ratio == pytest.approx(data["v(dout)"].max() / 1.5)


def test_globals_and_ground():
    text = ".subckt cell a\nxm1 a vdd gnd gnd sg13_hv_pmos\n.ends\n.global vdd\n"
    assert flatten(text, "x1 n1 cell") == [Device("x1.xm1", "sg13_hv_pmos", ("n1", "vdd", "0", "0"))]
    assert flatten(text.replace(".global vdd\n", ""), "x1 n1 cell")[0].nodes[1] == "x1.vdd"


def test_npn_with_thermal_node():
    text = ".subckt cell c b e\nxq1 c b e sub dt npn13G2_5t\n.ends\n"
    devices = flatten(text, "x1 1 2 3 cell")
    assert devices == [Device("x1.xq1", "npn13G2", ("1", "2", "3", "x1.sub", "x1.dt"))]
    assert stress_nodes(devices) == {"1", "2", "3"}


@pytest.mark.parametrize("text, top, message", [
    (CELLS, "xlane din dout nb vcc 0 missing", "no definition"),
    (CELLS, "xlane din dout nb vcc chain", "ports"),
    (CELLS, "xlane chain", "garbled"),
    (CELLS, "vvcc vcc 0 2.5", "no top-level"),
    (CELLS.replace(".ends stage", ""), TOP, "no .ends"),
    (".ends\n", "x1 a b", ".ends without"),
    (".subckt loop a\nx1 a loop\n.ends\n", "x1 n loop", "itself"),
    (".subckt cell a\nxm1 a a a sg13_lv_nmos\n.ends\n", "x1 n cell", "takes 4 nodes"),
    ("+ w=1u\n", "x1 a b", "continuation"),
    (".subckt\n.ends\n", "x1 a b", "garbled"),
])
def test_bad_netlists(text, top, message):
    with pytest.raises(ValueError, match=message):
        flatten(text, top)


COUNTED = """
.subckt unit a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u m=4
xq1 a b vss vss npn13g2 nx=1 m=16
c1 a vss 1f
c2 a b 2f
.ends unit
.subckt top a b vss
xu1 a b vss unit
xu2 b a vss unit
xc1 a b cap_cmim w=5u l=5u
xr1 a b vss rppd w=1u l=2u
cw a vss 3f
.ends top
"""


def test_element_counts_walk_the_hierarchy_once_a_line():
    counted = netlist.element_counts(COUNTED, ["xtop a b 0 top", "cload a 0 10f", "rload a 0 50"])
    assert counted == {"mos": 2, "npn13g2": 2, "capacitors": 2 * 2 + 1 + 1 + 1}
    assert netlist.element_counts(COUNTED, ["xu a b 0 unit"]) == {"mos": 1, "npn13g2": 1, "capacitors": 2}


def test_element_counts_fail_on_a_missing_or_recursive_subcircuit():
    with pytest.raises(ValueError, match="no definition"):
        netlist.element_counts(COUNTED, ["xm a b 0 missing"])
    looped = ".subckt loop a\nxl a loop\n.ends loop\n"
    with pytest.raises(ValueError, match="itself"):
        netlist.element_counts(looped, ["x1 a loop"])
    with pytest.raises(ValueError):
        netlist.element_counts(COUNTED.replace(".ends top", ""), ["xtop a b 0 top"])
