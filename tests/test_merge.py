import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

FINGER = "w=4u l=0.5u pre_layout=0"


def netlist(*lines, name="blk", ports="a b vss"):
    return "\n".join(["* blk, extracted by Magic", f".subckt {name} {ports}", *lines, f".ends {name}"]) + "\n"


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith((".", "*"))]


def fields(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def test_two_fingers_on_the_same_nets_merge_with_their_diffusion():
    text = netlist(f"X1 tp nb vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u {FINGER}",
                   f"X2 vss nb tp vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u {FINGER}")
    lines = body(merge.merge(text))
    assert len(lines) == 1
    settings = fields(lines[0])
    assert settings["m"] == "2" and settings["w"] == "4u" and settings["l"] == "0.5u"

    # X2 is drawn the other way round, so its source side (0.5p) adds to X1's drain side
    assert merge.value(settings["ad"]) == pytest.approx((0.76e-12 + 0.5e-12) / 2)
    assert merge.value(settings["as"]) == pytest.approx((1.36e-12 + 0.76e-12) / 2)
    assert merge.value(settings["ps"]) == pytest.approx((8.68e-6 + 4.38e-6) / 2)
    merge.check(text, merge.merge(text))


def test_fingers_differing_in_one_terminal_one_size_or_the_model_stay_apart():
    diffusion = "ad=0.76p pd=4.38u as=0.76p ps=4.38u"
    text = netlist(f"X1 tp nb vss vss sg13_lv_nmos {diffusion} {FINGER}",
                   f"X2 tm nb vss vss sg13_lv_nmos {diffusion} {FINGER}",
                   f"X3 tp vcas vss vss sg13_lv_nmos {diffusion} {FINGER}",
                   f"X4 tp nb vss vdd sg13_lv_nmos {diffusion} {FINGER}",
                   f"X5 tp nb vss vss sg13_lv_nmos {diffusion} {FINGER.replace('l=0.5u', 'l=0.45u')}",
                   f"X6 tp nb vss vss sg13_lv_nmos {diffusion} {FINGER.replace('w=4u', 'w=2u')}",
                   f"X7 tp nb vss vss sg13_hv_nmos {diffusion} {FINGER}")
    lines = body(merge.merge(text))
    assert len(lines) == 7
    assert not any("m=" in line for line in lines)


def test_emitter_cells_merge_only_on_the_same_collector_base_emitter_and_size():
    text = netlist("X1 c b e vss npn13g2 nx=1", "X2 c b e vss npn13g2 nx=1", "X3 c b e vss npn13g2 nx=1",
                   "X4 e b c vss npn13g2 nx=1", "X5 c b e vss npn13g2 nx=2")
    lines = body(merge.merge(text))
    assert lines == ["X1 c b e vss npn13g2 nx=1 m=3", "X4 e b c vss npn13g2 nx=1", "X5 c b e vss npn13g2 nx=2"]


def test_capacitors_between_the_same_nets_add_to_the_attofarad():
    text = netlist("C1 a b 1e-15", "C2 b a 2.5e-18", "C3 a b 0.733f", "C4 a vss 7.7249e-15",
                   "X1 a b vss rppd l=2.81u w=16u b=0", "Rfloat0 n1 0 1e15")
    merged = merge.merge(text)
    lines = body(merged)
    assert lines[0].split()[:3] == ["C1", "a", "b"]
    assert merge.value(lines[0].split()[3]) == pytest.approx(1.7355e-15, abs=1e-21)
    assert lines[1:] == ["C4 a vss 7.7249e-15", "X1 a b vss rppd l=2.81u w=16u b=0", "Rfloat0 n1 0 1e15"]
    units, farads = merge.check(text, merged)
    assert farads == pytest.approx(1.7355e-15 + 7.7249e-15, abs=1e-21)


def test_an_output_whose_capacitance_differs_fails():
    text = netlist("C1 a b 1e-15", "C2 a b 2e-15")
    merged = merge.merge(text)
    merge.check(text, merged.replace("3e-15", "3.0005e-15"))
    for changed in (merged.replace("3e-15", "3.002e-15"), merged.replace("C1 a b", "C1 a vss")):
        with pytest.raises(merge.MergeError, match="capacitance"):
            merge.check(text, changed)


def test_an_output_that_loses_a_unit_fails():
    text = netlist("X1 c b e vss npn13g2 nx=1", "X2 c b e vss npn13g2 nx=1")
    with pytest.raises(merge.MergeError, match="units"):
        merge.check(text, merge.merge(text).replace("m=2", "m=1"))


@pytest.mark.parametrize("line, says", [
    ("X1 a b vss", "model"),
    ("X1 a b vss vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u l=0.5u", "no size w"),
    ("X1 a b vss vss npn13g2", "no size nx"),
    ("X1 a b vss vss sg13_lv_nmos w=1u l=0.5u", "ad"),
    ("X1 a b vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=1u l=0.5u", "terminals"),
    ("Q1 c b e npn", "can't parse"),
    ("C1 a b", "two nets"),
    ("C1 a b lots", "no number"),
    ("X1 a b vss vss sg13_lv_nmos w= l=0.5u", "without a name or a value"),
])
def test_a_garbled_line_fails(line, says):
    with pytest.raises(merge.MergeError, match=says):
        merge.merge(netlist(line))


def test_a_truncated_or_empty_netlist_fails():
    text = netlist("C1 a b 1e-15")
    with pytest.raises(merge.MergeError, match="truncated"):
        merge.merge(text.replace(".ends blk\n", ""))
    with pytest.raises(merge.MergeError, match="no .subckt"):
        merge.merge("* nothing\n")
    with pytest.raises(merge.MergeError, match="outside"):
        merge.merge("C1 a b 1e-15\n")


def test_continuation_lines_join():
    text = netlist("X1 c b e vss", "+ npn13g2 nx=1", "X2 c b e vss npn13g2 nx=1")
    assert body(merge.merge(text)) == ["X1 c b e vss npn13g2 nx=1 m=2"]


SCHEMATIC = """.subckt blk a b vss
XQ1 ctn mainp em vss npn13G2 Nx=8 selft=0 dtemp=2
XQ2 ctn mainp em vss npn13G2 Nx=8 selft=0 dtemp=2
XQ9 txp vcb ctp vss npn13G2 Nx=8 selft=0 dtemp=4.5
.ends"""


def test_merged_npn_take_the_schematics_thermal_settings_by_nets():
    text = netlist(*(f"X{k} ctn mainp em vss npn13g2 nx=1" for k in range(16)), "X20 txp vcb ctp vss npn13g2 nx=1")
    merged = merge.thermal(merge.merge(text), SCHEMATIC)
    assert body(merged) == ["X0 ctn mainp em vss npn13g2 nx=1 m=16 selft=0 dtemp=2",
                            "X20 txp vcb ctp vss npn13g2 nx=1 selft=0 dtemp=4.5"]
    merge.check(text, merged)


def test_an_npn_on_nets_that_the_schematic_lacks_or_splits_fails():
    with pytest.raises(merge.MergeError, match="no npn13G2 on those nets"):
        merge.thermal(netlist("X1 ctn mainn em vss npn13g2 nx=1"), SCHEMATIC)
    with pytest.raises(merge.MergeError, match="differ"):
        merge.thermal(netlist("X1 ctn mainp em vss npn13g2 nx=1"), SCHEMATIC.replace("XQ2 ctn mainp em vss npn13G2 Nx=8 selft=0 dtemp=2",
                                                                             "XQ2 ctn mainp em vss npn13G2 Nx=8 selft=0 dtemp=3"))


def test_the_command_fails_on_a_truncated_file(tmp_path):
    source = tmp_path / "blk.spice"
    source.write_text(netlist("C1 a b 1e-15").replace(".ends blk\n", ""))
    with pytest.raises(SystemExit, match="truncated"):
        merge.main([str(source), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


def test_the_command_writes_a_merged_netlist(tmp_path, capsys):
    source = tmp_path / "blk.spice"
    source.write_text(netlist("X1 c b e vss npn13g2 nx=1", "X2 c b e vss npn13g2 nx=1", "C1 a b 1f", "C2 b a 1f"))
    merge.main([str(source), str(tmp_path / "out.spice")])
    written = (tmp_path / "out.spice").read_text()
    assert "X1 c b e vss npn13g2 nx=1 m=2" in written and ".ends blk" in written
    assert "2 npn13G2, 2 capacitors; merged 0 MOS, 1 npn13G2, 1 capacitors (2 units, 2.000 fF)" in capsys.readouterr().out
