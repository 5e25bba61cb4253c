import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from minpex import spiral

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "spiral.tcl"
GDS_LAYERS = {"metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67}
GDS_VIAS = {"via2": 29, "via3": 49, "via4": 66}


def magic_command():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        pytest.fail(f"no kit Magic set-up at {rc}")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc)]


def run_magic(folder, script, environment=None):
    done = subprocess.run([*magic_command(), str(script)], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=300, env=dict(os.environ, **(environment or {})))
    return done.stdout + done.stderr


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The spiral as layout/spiral.tcl draws it, from minpex.spiral's rectangles."""
    folder = tmp_path_factory.mktemp("spiral")
    (folder / "build" / "layout").mkdir(parents=True)
    (folder / "build" / "layout" / "spiral_segments.tcl").write_text(spiral.layout_text(spiral.DESIGN))
    log = run_magic(folder, SCRIPT, {"LAYOUT_DIR": "out", "LAYOUT_CUT": ""})
    gds = folder / "out" / "spiral.gds"
    assert gds.is_file(), log
    return gds


def extracted_nodes(folder, gds):
    """Magic's nodes of the spiral flattened as plain metal: {label: node}."""
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "drc off", f"gds read {gds}", "load spiral", "select top cell", "flatten flat", "load flat",
        "extract do local", "extract no capacitance", "extract no coupling", "extract all", "quit -noprompt", ""]))
    log = run_magic(folder, script)
    ext = folder / "flat.ext"
    assert ext.is_file(), log
    text = ext.read_text()
    joined = {}
    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', text, re.M):
        joined[second] = joined.get(first, first)
    nodes = re.findall(r'^node "([^"]+)"', text, re.M)
    return {name: joined.get(name, name) for name in [*nodes, *joined]}


def test_both_ports_are_one_net(drawn, tmp_path):
    nodes = extracted_nodes(tmp_path, drawn)
    assert "a" in nodes and "b" in nodes, nodes
    assert nodes["a"] == nodes["b"]


def test_a_cut_spiral_is_open(tmp_path):
    # the cut view keeps only the ends, so the same check must see two nets
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "layout" / "spiral_segments.tcl").write_text(spiral.layout_text(spiral.DESIGN))
    run_magic(tmp_path, SCRIPT, {"LAYOUT_DIR": "out", "LAYOUT_CUT": "1"})
    nodes = extracted_nodes(tmp_path, tmp_path / "out" / "spiral.gds")
    assert nodes["a"] != nodes["b"]


def test_drawn_metal_is_the_model_segment_list(drawn):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(drawn))
    cell = layout.cell("spiral")
    scale = round(1e-3 / layout.dbu)
    metal, vias, _ = spiral.layout_rows(spiral.DESIGN)
    for kind, number in GDS_LAYERS.items():
        wanted = db.Region([db.Box(*(round(value * 1000) * scale for value in box)) for name, box in metal if name == kind])
        found = db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
        assert not wanted.is_empty()
        assert (wanted ^ found).is_empty(), kind

    # every change of layer has its via array, with as many cuts as the model's resistance counts
    counts = spiral.resistance(spiral.DESIGN).via_counts
    for (kind, box), count in zip(vias, counts):
        square = db.Region(db.Box(*(round(value * 1000) * scale for value in box)))
        cuts = db.Region(cell.begin_shapes_rec(layout.layer(GDS_VIAS[kind], 0))) & square
        assert cuts.count() == count, kind
    assert len(vias) == len(spiral.DESIGN.layers) - 1


def test_layout_rows_follow_the_path():
    metal, vias, ports = spiral.layout_rows(spiral.DESIGN)
    pieces = spiral.segments(spiral.DESIGN)
    assert [box for _, box in metal] == [piece.footprint() for piece in pieces]
    assert [name for name, _, _ in ports] == ["a", "b"]
    assert ports[0][1] == "metal2" and ports[1][1] == "metal5"
    # each via square is centred where one layer's path ends and the next begins
    changes = [first.end for first, second in zip(pieces, pieces[1:]) if first.layer != second.layer]
    centres = [value for _, box in vias for value in ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)]
    assert centres == pytest.approx([value for point in changes for value in point])
