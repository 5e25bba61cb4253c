"""Each spiral as placed in the drawn block: its metal against the segments that layout/spiral.tcl draws, and its
d.c. resistance from the drawn shapes against the Grover model's."""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from minpex import spiral as model  # noqa: E402

# GDS layer numbers of the kit (drawing purpose 0, text 25)
METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67, "metal6": 126}
VIAS = {"via1": (19, "metal1", "metal2"), "via2": (29, "metal2", "metal3"), "via3": (49, "metal3", "metal4"),
        "via4": (66, "metal4", "metal5"), "via5": (125, "metal5", "metal6")}
COIL_METALS = ("metal2", "metal3", "metal4", "metal5")
COIL_VIAS = ("via2", "via3", "via4")
TEXT = 25

# more than twice the 0.24 um spacing rule, so every shape touching or beside the outer turn falls inside, and
# less than the 1.0 um from the outer turn to the block's own Metal5 lead down the side
MARGIN = 0.5

# the drawn shapes are 0.6 to 0.8 % wider than the printed width of the model, and its bends are 0.56 of a
# square; a short across two turns takes out at least one whole turn, over 10 % of the total
TOLERANCE = 0.03

# largest cell of the resistance mesh, um
STEP = 0.05

EXTRACT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
MAGIC_RC = EXTRACT_TECH.parent / "ihp-sg13g2.magicrc"


class PlacementError(Exception):
    pass


@dataclasses.dataclass
class Placed:
    origin: tuple  # um, in the block
    box: tuple  # the coil's bounding box in the block, um
    problems: list
    resistance: float = math.nan  # ohm, end to end, from the drawn shapes
    expected: float = math.nan  # ohm, the Grover model's d.c. total


def kit_resistances(tech=EXTRACT_TECH):
    """Typical sheet resistances (ohm/sq) and via resistances (ohm a cut) of the kit's Magic extraction."""
    if not Path(tech).is_file():
        raise PlacementError(f"no kit extraction rules at {tech}")
    sheets, cuts, typical = {}, {}, False
    for line in Path(tech).read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            typical = words[1] == "(),(lvs)"
            continue
        if not typical or len(words) < 3:
            continue
        if words[0] == "resist" and (match := re.fullmatch(r"\(allm(\d)\)/metal\1", words[1])):
            sheets[f"metal{match[1]}"] = float(words[2]) / 1000
        elif words[0] == "contact" and words[1].startswith("via"):
            cuts[words[1]] = float(words[2]) / 1000
    missing = [name for name in COIL_METALS if name not in sheets] + [name for name in COIL_VIAS if name not in cuts]
    if missing:
        raise PlacementError(f"{tech} gives no typical resistance for {', '.join(missing)}")
    return sheets, cuts


def _boxes(region):
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids():
            yield piece.bbox()


def _describe(region, dbu):
    box = region.bbox()
    return f"{region.area() * dbu * dbu:.3g} um2 within ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})" \
           f"-({box.right * dbu:.2f}, {box.top * dbu:.2f})"


def read_block(gds, top="mux_pdrv", cell="spiral"):
    """(layout, flattened top cell, [transformation of each placed spiral])."""
    if not Path(gds).is_file():
        raise PlacementError(f"no drawn block at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise PlacementError(f"{gds} has no cell {top}")
    block = layout.cell(top)
    places = []
    for instance in block.each_inst():
        if instance.cell.name != cell:
            continue
        if instance.is_regular_array():
            raise PlacementError(f"{top} places {cell} as an array, which this check does not read")
        places.append(instance.dcplx_trans)
    if not places:
        raise PlacementError(f"{top} places no {cell}")
    block.flatten(True)
    return layout, block, places


def check_placed(layout, block, trans, spiral=model.DESIGN, sheets=None, cuts=None):
    """Problems of one spiral placed at trans (um), and its resistance from end to end."""
    dbu = layout.dbu
    metal, vias, ports = model.layout_rows(spiral)

    def placed(box):
        return db.DBox(*box).transformed(trans).to_itype(dbu)

    coil = db.Box()
    for _, box in metal:
        coil += placed(box)
    window = coil.enlarged(round(MARGIN / dbu))
    ring = db.Region(window) - db.Region(coil)
    origin = trans.disp
    where = f"the spiral at ({origin.x:g}, {origin.y:g})"
    result = Placed((origin.x, origin.y), tuple(value * dbu for value in (coil.left, coil.bottom, coil.right, coil.top)), [])

    def found(number, purpose=0):
        return db.Region(block.begin_shapes_rec(layout.layer(number, purpose))) & db.Region(window)

    # leads may leave a port only straight across the edge of the coil that the port lies on
    leads = {}
    for name, kind, box in ports:
        square = placed(box)
        for side, stretch in (("left", db.Box(window.left, square.bottom, coil.left, square.top)),
                              ("right", db.Box(coil.right, square.bottom, window.right, square.top)),
                              ("bottom", db.Box(square.left, window.bottom, square.right, coil.bottom)),
                              ("top", db.Box(square.left, coil.top, square.right, window.top))):
            if getattr(square, side) == getattr(coil, side):
                leads.setdefault(kind, db.Region()).insert(stretch)

    drawn = {}
    for kind in COIL_METALS:
        wanted = db.Region([placed(box) for name, box in metal if name == kind])
        shapes = found(METALS[kind])
        drawn[kind] = shapes
        inside = shapes & db.Region(coil)
        if not (extra := inside - wanted).is_empty():
            result.problems.append(f"{where} has {kind} that its script does not draw: {_describe(extra, dbu)}")
        if not (gone := wanted - inside).is_empty():
            result.problems.append(f"{where} lacks {kind} that its script draws: {_describe(gone, dbu)}")
        beside = (shapes & ring) - leads.get(kind, db.Region())
        if not beside.is_empty():
            result.problems.append(f"{where} has {kind} beside it that is no lead from a port: {_describe(beside, dbu)}")

    counts = dict(zip((kind for kind, _ in vias), model.resistance(spiral).via_counts))
    cut_shapes = {}
    for kind in COIL_VIAS:
        squares = db.Region([placed(box) for name, box in vias if name == kind])
        shapes = found(VIAS[kind][0])
        cut_shapes[kind] = shapes
        if not (stray := shapes - squares).is_empty():
            result.problems.append(f"{where} has {kind} cuts outside its via squares: {_describe(stray, dbu)}")
        for name, box in vias:
            if name == kind:
                number = (shapes & db.Region(placed(box))).count()
                if number != counts[kind]:
                    result.problems.append(f"{where} has {number} {kind} cuts in a square where its script draws {counts[kind]}")
    for kind in ("via1", "via5"):
        if not (touching := found(VIAS[kind][0])).is_empty():
            result.problems.append(f"{where} has {kind} on it: {_describe(touching, dbu)}")

    for name, kind, box in ports:
        texts = db.Texts(block.begin_shapes_rec(layout.layer(METALS[kind], TEXT)))
        square = placed(box)
        if not any(text.string == name and square.contains(text.position()) for text in texts.each()):
            result.problems.append(f"{where} has no label {name} on its {kind} end")

    sheets, cuts = (sheets, cuts) if sheets and cuts else kit_resistances()
    terminals = {}
    for name, kind, box in ports:
        terminal = drawn[kind] & ring & leads.get(kind, db.Region())
        if terminal.is_empty():
            result.problems.append(f"{where} has no lead from its end {name}")
        terminals[name] = (kind, terminal)
    if len(terminals) == 2 and all(not region.is_empty() for _, region in terminals.values()):
        result.resistance = mesh_resistance(drawn, cut_shapes, terminals, window, dbu, sheets, cuts)
        result.expected = model.resistance(spiral).total
        if math.isinf(result.resistance):
            result.problems.append(f"{where} is open between its ends a and b")
        elif not abs(result.resistance / result.expected - 1) <= TOLERANCE:
            result.problems.append(f"{where} measures {result.resistance:.3f} ohm from a to b where the model gives "
                                   f"{result.expected:.3f} ohm (within {TOLERANCE * 100:g} %)")
    return result


def mesh_resistance(metals, cuts, terminals, window, dbu, sheets, via_resistance, step=None):
    """D.c. resistance between the two terminals of a stack of drawn metal, on a rectilinear mesh.

    The mesh lines hold every edge of the shapes, so each cell is wholly metal or wholly not, and a via
    cut spreads its conductance over the cells that it covers.
    """
    step = step or STEP
    lines = [{window.left, window.right}, {window.bottom, window.top}]
    for region in [*metals.values(), *cuts.values()]:
        for box in _boxes(region):
            lines[0] |= {box.left, box.right}
            lines[1] |= {box.bottom, box.top}
    edges = []
    for values in lines:
        values, fine = sorted(values), []
        for low, high in zip(values, values[1:]):
            parts = max(1, math.ceil((high - low) * dbu / step))
            fine += [low + (high - low) * index / parts for index in range(parts)]
        edges.append(np.array(fine + [values[-1]]) * dbu)
    widths = [np.diff(axis) for axis in edges]
    centres = [(axis[1:] + axis[:-1]) / 2 for axis in edges]
    shape = (len(centres[0]), len(centres[1]))

    def cover(region):
        mask = np.zeros(shape, bool)
        for box in _boxes(region):
            x = (centres[0] > box.left * dbu) & (centres[0] < box.right * dbu)
            y = (centres[1] > box.bottom * dbu) & (centres[1] < box.top * dbu)
            mask |= np.outer(x, y)
        return mask

    order = list(metals)
    masks = {kind: cover(region) for kind, region in metals.items()}
    index, count = {}, 0
    for kind in order:
        numbers = np.full(shape, -1)
        numbers[masks[kind]] = np.arange(count, count + masks[kind].sum())
        count += masks[kind].sum()
        index[kind] = numbers
    rows, columns, values = [], [], []

    def link(first, second, conductance):
        conductance = np.broadcast_to(conductance, np.shape(first)).astype(float)
        rows.extend([first, second, first, second])
        columns.extend([first, second, second, first])
        values.extend([conductance, conductance, -conductance, -conductance])

    for kind in order:
        numbers, sheet = index[kind], sheets[kind]
        for axis in (0, 1):
            here = numbers[:-1, :] if axis == 0 else numbers[:, :-1]
            there = numbers[1:, :] if axis == 0 else numbers[:, 1:]
            along = (widths[axis][:-1] + widths[axis][1:]) / 2
            across = widths[1 - axis]
            conductance = (np.outer(1 / along, across) if axis == 0 else np.outer(across, 1 / along)) / sheet
            both = (here >= 0) & (there >= 0)
            link(here[both], there[both], conductance[both])
    area = np.outer(widths[0], widths[1])
    for kind, region in cuts.items():
        _, lower, upper = VIAS[kind]
        for box in _boxes(region):
            inside = cover(db.Region(box))
            below, above = index[lower][inside], index[upper][inside]
            if (below < 0).any() or (above < 0).any():
                raise PlacementError(f"a {kind} cut at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) has no metal on both sides")
            share = area[inside] / (box.width() * box.height() * dbu * dbu) / via_resistance[kind]
            link(below, above, share)
    matrix = sparse.coo_matrix((np.concatenate([np.atleast_1d(np.asarray(v, float)) for v in values]) if values else [],
                                (np.concatenate([np.atleast_1d(r) for r in rows]), np.concatenate([np.atleast_1d(c) for c in columns]))),
                               shape=(count, count)).tocsr()

    ends = []
    for kind, region in terminals.values():
        nodes = index[kind][cover(region)]
        ends.append(nodes[nodes >= 0])
    if any(len(nodes) == 0 for nodes in ends):
        raise PlacementError("an end of the spiral covers no metal of the mesh")

    # metal that reaches neither end floats and would leave the matrix singular
    _, group = csgraph.connected_components(matrix, directed=False)
    if not set(group[ends[0]]) & set(group[ends[1]]):
        return math.inf
    kept = np.isin(group, group[ends[0]])
    voltage = np.full(count, np.nan)
    voltage[ends[0]], voltage[ends[1]] = 1.0, 0.0
    free = np.isnan(voltage) & kept
    known = ~np.isnan(voltage)
    right = -matrix[free][:, known] @ voltage[known]
    voltage[free] = linalg.spsolve(matrix[free][:, free].tocsc(), right)
    voltage[~kept] = 0.0
    current = float((matrix @ voltage)[ends[0]].sum())
    if not current > 0:
        raise PlacementError("no current flows between the spiral's ends")
    return 1 / current


def check_block(gds, top="mux_pdrv", cell="spiral"):
    layout, block, places = read_block(gds, top, cell)
    sheets, cuts = kit_resistances()
    return [check_placed(layout, block, trans, sheets=sheets, cuts=cuts) for trans in places]


# capacitance in place

def coil_window(layout, block, trans, label, halo=10.0, spiral=model.DESIGN):
    """A flat cell of the block within halo of one coil, with the coil's leads cut back MARGIN from it and a label
    on its Metal2."""
    dbu = layout.dbu
    metal, _, ports = model.layout_rows(spiral)
    coil = db.Box()
    for _, box in metal:
        coil += db.DBox(*box).transformed(trans).to_itype(dbu)
    clip = db.Region(coil.enlarged(round(halo / dbu)))
    gap = db.Region(coil.enlarged(round(MARGIN / dbu))) - db.Region(coil)
    target = db.Layout()
    target.dbu = dbu
    cell = target.create_cell(label)
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        shapes = db.Region(block.begin_shapes_rec(layer)) & clip
        if info.layer in (METALS["metal2"], METALS["metal5"]) and info.datatype == 0:
            shapes -= gap
        cell.shapes(target.layer(info)).insert(shapes)
    point = db.DBox(*metal[0][1]).transformed(trans).center().to_itype(dbu)
    cell.shapes(target.layer(METALS["metal2"], TEXT)).insert(db.Text(label, db.Trans(point)))
    return target


def coil_capacitance(gds, folder, top="mux_pdrv", cell="spiral", magic="magic"):
    """{origin: (to substrate, {other net: coupling})} in farads, from Magic's extraction of each coil in place."""
    layout, block, places = read_block(gds, top, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for number, trans in enumerate(places):
        label = f"coil{number}"
        coil_window(layout, block, trans, label).write(str(folder / f"{label}.gds"))
        script = folder / f"{label}.tcl"
        script.write_text("\n".join([
            "drc off", "crashbackups stop", f"gds read {label}.gds", f"load {label}", "select top cell",
            "extract do local", "extract no resistance", "extract all", "ext2spice hierarchy off", "ext2spice cthresh 0",
            f"ext2spice -o {label}.spice", "quit -noprompt", ""]))
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), script.name], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
        netlist = folder / f"{label}.spice"
        if not netlist.is_file():
            raise PlacementError(f"Magic extracted nothing from {folder / label}.gds: {done.stdout[-400:]}{done.stderr[-400:]}")
        found[(trans.disp.x, trans.disp.y)] = read_coil_capacitance(netlist.read_text(), label)
    return found


def read_coil_capacitance(text, net):
    """(to the substrate, {other net: coupling}) of one net of an ext2spice netlist, in farads."""
    ground, coupling = 0.0, {}
    seen = False
    for line in text.replace("\n+", " ").splitlines():
        match = re.fullmatch(r"C\w*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afp])?(\s+\*\*FLOATING)?\s*", line.strip())
        if match is None or net not in match.group(1, 2):
            continue
        seen = True
        other = match[2] if match[1] == net else match[1]
        value = float(match[3]) * model.SPICE_UNITS.get(match[4], 1.0)
        if other in ("sub", "0", "vss", "VSUBS"):
            ground += value
        else:
            coupling[other] = coupling.get(other, 0.0) + value
    if not seen:
        raise PlacementError(f"the extraction has no capacitance on {net}")
    return ground, coupling


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/spiral_in_place.py")
    parser.add_argument("--gds", type=Path, default=Path("build/layout/device/mux_pdrv.gds"))
    parser.add_argument("--capacitance", type=Path, help="also extract each coil's capacitance in place, in this folder")
    args = parser.parse_args(argv)
    try:
        results = check_block(args.gds)
        for placed in results:
            print(f"spiral at ({placed.origin[0]:g}, {placed.origin[1]:g}): {placed.resistance:.3f} ohm from a to b, "
                  f"model {placed.expected:.3f} ohm ({(placed.resistance / placed.expected - 1) * 100:+.2f} %)")
            for problem in placed.problems:
                print(f"  {problem}")
        if args.capacitance:
            ends = model.evaluate(model.DESIGN).capacitance
            for origin, (ground, coupling) in coil_capacitance(args.gds, args.capacitance).items():
                others = ", ".join(f"{net} {value * 1e15:.3f}" for net, value in sorted(coupling.items(), key=lambda item: -item[1]))
                print(f"spiral at ({origin[0]:g}, {origin[1]:g}): {ground * 1e15:.3f} fF to the substrate, "
                      f"{sum(coupling.values()) * 1e15:.3f} fF to the block's nets ({others or 'none'}); "
                      f"model Ca + Cb {(ends.a + ends.b) * 1e15:.3f} fF")
    except PlacementError as error:
        sys.exit(f"spiral in place: {error}")
    return 1 if any(placed.problems for placed in results) else 0


if __name__ == "__main__":
    sys.exit(main())
