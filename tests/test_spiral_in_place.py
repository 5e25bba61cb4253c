import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import spiral_in_place as in_place  # noqa: E402
from minpex import spiral  # noqa: E402

BUILT = ROOT / "build" / "layout" / "device" / "mux_pdrv.gds"
PCELLS = ROOT / "build" / "layout" / "pcells.gds"
SHEETS = {"metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088}
CUTS = {"via2": 9.0, "via3": 9.0, "via4": 9.0}


def magic(folder, script, environment):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not in_place.MAGIC_RC.is_file():
        pytest.fail(f"no kit Magic set-up at {in_place.MAGIC_RC}")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(in_place.MAGIC_RC), str(script)], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, **environment))
    return done.stdout + done.stderr


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The block drawn afresh by layout/spiral.tcl and layout/mux_pdrv.tcl as they are now."""
    if not PCELLS.is_file():
        pytest.fail(f"no {PCELLS}: run make layout")
    folder = tmp_path_factory.mktemp("block")
    (folder / "build" / "layout").mkdir(parents=True)
    (folder / "build" / "layout" / "spiral_segments.tcl").write_text(spiral.layout_text(spiral.DESIGN))
    shutil.copy(PCELLS, folder / "build" / "layout" / "pcells.gds")
    log = ""
    for script in ("spiral.tcl", "mux_pdrv.tcl"):
        log += magic(folder, ROOT / "layout" / script, {"LAYOUT_DIR": "out", "LAYOUT_CUT": ""})
    gds = folder / "out" / "mux_pdrv.gds"
    assert gds.is_file(), log[-2000:]
    return gds


def edited(source, folder, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout)
    path = folder / "edited.gds"
    layout.write(str(path))
    return path


def problems(gds):
    return [problem for placed in in_place.check_block(gds) for problem in placed.problems]


def test_drawn_block_matches_its_spirals(drawn):
    results = in_place.check_block(drawn)
    assert len(results) == 4
    assert problems(drawn) == []
    for placed in results:
        assert placed.resistance == pytest.approx(placed.expected, rel=in_place.TOLERANCE)


def test_built_block_matches_its_spirals():
    if not BUILT.is_file():
        pytest.fail(f"no {BUILT}: run make layout")
    assert problems(BUILT) == []


def test_a_strap_across_two_turns_fails(drawn, tmp_path):
    def strap(layout):
        block = layout.cell("mux_pdrv")
        # Metal4 across the gap between the outer left turn and the next one of the spiral at (18, 63.5)
        block.shapes(layout.layer(50, 0)).insert(db.DBox(18.0 - 7.0, 63.0, 18.0 - 4.0, 64.0).to_itype(layout.dbu))

    found = in_place.check_block(edited(drawn, tmp_path, strap))
    strapped = [placed for placed in found if placed.origin == (18.0, 63.5)][0]
    assert any("metal4 that its script does not draw" in problem for problem in strapped.problems)
    assert any("ohm from a to b" in problem for problem in strapped.problems)
    assert strapped.resistance < 0.95 * strapped.expected
    assert all(not placed.problems for placed in found if placed is not strapped)


def test_a_missing_segment_fails(drawn, tmp_path):
    def cut(layout):
        coil = layout.cell("spiral")
        layer = layout.layer(50, 0)
        metal = db.Region(coil.shapes(layer)) - db.Region(db.DBox(-7.8, -1.0, -5.0, 0.0).to_itype(layout.dbu))
        coil.shapes(layer).clear()
        coil.shapes(layer).insert(metal)

    found = in_place.check_block(edited(drawn, tmp_path, cut))
    assert len(found) == 4
    for placed in found:
        assert any("lacks metal4" in problem for problem in placed.problems)
        assert any("open between its ends" in problem for problem in placed.problems)


def test_a_missing_port_label_fails(drawn, tmp_path):
    def unlabel(layout):
        layout.cell("spiral").shapes(layout.layer(67, 25)).clear()

    found = problems(edited(drawn, tmp_path, unlabel))
    assert len([problem for problem in found if "no label b" in problem]) == 4
    assert not any("no label a" in problem for problem in found)


def test_a_stray_via_on_the_coil_fails(drawn, tmp_path):
    def via(layout):
        layout.cell("mux_pdrv").shapes(layout.layer(19, 0)).insert(db.DBox(18.0, 57.0, 18.19, 57.19).to_itype(layout.dbu))

    found = problems(edited(drawn, tmp_path, via))
    assert len(found) == 1 and "via1 on it" in found[0]


def test_a_missing_block_fails(tmp_path):
    with pytest.raises(in_place.PlacementError, match="no drawn block"):
        in_place.check_block(tmp_path / "mux_pdrv.gds")


def test_a_block_without_spirals_fails(drawn, tmp_path):
    def remove(layout):
        block = layout.cell("mux_pdrv")
        for instance in [instance for instance in block.each_inst() if instance.cell.name == "spiral"]:
            instance.delete()

    with pytest.raises(in_place.PlacementError, match="places no spiral"):
        in_place.check_block(edited(drawn, tmp_path, remove))


# the resistance mesh

def mesh(boxes, cuts, ends, window):
    layout = db.Layout()
    dbu = layout.dbu

    def region(items):
        return db.Region([db.DBox(*box).to_itype(dbu) for box in items])

    metals = {kind: region(items) for kind, items in boxes.items()}
    vias = {kind: region(items) for kind, items in cuts.items()}
    terminals = {name: (kind, region([box])) for name, (kind, box) in ends.items()}
    return in_place.mesh_resistance(metals, vias, terminals, db.DBox(*window).to_itype(dbu), dbu, SHEETS, CUTS)


def test_mesh_of_a_bar():
    # 20 um by 2 um with 0.5 um ends, each held at the centres of its innermost cells, half a cell deep
    value = mesh({"metal2": [(0, 0, 20, 2)]}, {}, {"a": ("metal2", (0, 0, 0.5, 2)), "b": ("metal2", (19.5, 0, 20, 2))},
                 (0, 0, 20, 2))
    assert value == pytest.approx(0.088 * (19 + in_place.STEP) / 2, rel=1e-6)


def test_mesh_of_two_layers_through_a_via_array():
    # 10 squares of 1 um on each layer, joined by four 0.19 um cuts in parallel at the far end
    cuts = [(9.2, 0.2, 9.39, 0.39), (9.6, 0.2, 9.79, 0.39), (9.2, 0.6, 9.39, 0.79), (9.6, 0.6, 9.79, 0.79)]
    value = mesh({"metal2": [(0, 0, 10, 1)], "metal3": [(0, 0, 10, 1)]}, {"via2": cuts},
                 {"a": ("metal2", (0, 0, 0.1, 1)), "b": ("metal3", (0, 0, 0.1, 1))}, (0, 0, 10, 1))
    lower_bound = 2 * 0.088 * 9.1 + 9.0 / 4
    assert lower_bound < value < lower_bound + 2 * 0.088 * 1.0


def test_mesh_of_an_open_path_is_infinite():
    value = mesh({"metal2": [(0, 0, 4, 1), (5, 0, 9, 1)]}, {}, {"a": ("metal2", (0, 0, 1, 1)), "b": ("metal2", (8, 0, 9, 1))},
                 (0, 0, 9, 1))
    assert value == float("inf")


def test_kit_resistances():
    sheets, cuts = in_place.kit_resistances()
    assert sheets["metal2"] == pytest.approx(0.088) and sheets["metal5"] == pytest.approx(0.088)
    assert cuts["via3"] == pytest.approx(9.0)


def test_kit_resistances_without_the_typical_section_fail(tmp_path):
    tech = tmp_path / "extract.tech"
    tech.write_text("extract\nvariants (hrhc)\n resist (allm2)/metal2 103\nend\n")
    with pytest.raises(in_place.PlacementError, match="no typical resistance"):
        in_place.kit_resistances(tech)
    with pytest.raises(in_place.PlacementError, match="no kit extraction rules"):
        in_place.kit_resistances(tmp_path / "none.tech")


# capacitance in place

def test_reading_one_nets_capacitance():
    text = "\n".join(["C0 coil0 sub 11.5f", "C1 vcc coil0 1.2f", "C2 coil0 mxla 0.5f", "C3 vcc sub 40f", "C4 coil0 mxla 300a"])
    ground, coupling = in_place.read_coil_capacitance(text, "coil0")
    assert ground == pytest.approx(11.5e-15)
    assert coupling == pytest.approx({"vcc": 1.2e-15, "mxla": 0.8e-15})


def test_a_net_without_capacitance_fails():
    with pytest.raises(in_place.PlacementError, match="no capacitance on coil1"):
        in_place.read_coil_capacitance("C0 coil0 sub 11.5f\n", "coil1")


def test_capacitance_in_place_near_the_cells_own(tmp_path):
    if not BUILT.is_file():
        pytest.fail(f"no {BUILT}: run make layout")
    found = in_place.coil_capacitance(BUILT, tmp_path)
    assert len(found) == 4
    for ground, coupling in found.values():
        # the neighbours take some of the field to the substrate and add their own
        assert 0.8 * spiral.EXTRACTED.joined < ground < spiral.EXTRACTED.joined
        assert 0.75 < (ground + sum(coupling.values())) / spiral.EXTRACTED.joined < 1.25
