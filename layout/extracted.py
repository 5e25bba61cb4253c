"""The block's own extracted netlist: Magic's extraction of the block with its spirals cut out, and each
spiral as a device between the nets that its drawn ends land on."""

import argparse
import re
import sys
from pathlib import Path

from merge import MergeError, check, merge as merge_fingers, thermal

# metals and the vias between them, from Metal1 up, as GDS layer numbers
METALS = [8, 10, 30, 50, 67]
VIAS = [19, 29, 49, 66]
PORT_LAYERS = {"a": 10, "b": 67}


class LayoutError(Exception):
    pass


def spiral_ends(gds, top="mux_pdrv", spiral="spiral"):
    """[(instance, {end: net label})] for every spiral placed in top, traced over plain metal and vias."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top) or not layout.has_cell(spiral):
        raise LayoutError(f"{gds} lacks the cell {top} or {spiral}")
    cell, coil = layout.cell(top), layout.cell(spiral)
    ends = {}
    for end, number in PORT_LAYERS.items():
        texts = [text for text in db.Texts(coil.shapes(layout.layer(number, 25))).each()] + \
                [text for text in db.Texts(coil.shapes(layout.layer(number, 0))).each()] + \
                [text for text in db.Texts(coil.shapes(layout.layer(number, 2))).each()]
        found = [text.position() for text in texts if text.string == end]
        if not found:
            raise LayoutError(f"the spiral's end {end} has no label on GDS layer {number}")
        ends[end] = found[0]

    places = [instance.trans for instance in cell.each_inst() if instance.cell.name == spiral]
    own = [(index, text) for index, number in enumerate(METALS) for datatype in (0, 2, 25)
           for text in db.Texts(cell.shapes(layout.layer(number, datatype))).each()]
    cell.flatten(True)
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = [tracer.make_layer(layout.layer(number, 0), f"metal{index}") for index, number in enumerate(METALS, 1)]
    vias = [tracer.make_layer(layout.layer(number, 0), f"via{index}") for index, number in enumerate(VIAS, 1)]
    for metal in metals:
        tracer.connect(metal)
    for index, via in enumerate(vias):
        tracer.connect(metals[index], via)
        tracer.connect(via, metals[index + 1])
    tracer.extract_netlist()

    names = {}
    for index, text in own:
        net = tracer.probe_net(metals[index], text.position())
        if net:
            names.setdefault(net.cluster_id, set()).add(text.string)

    found = []
    for trans in places:
        nets = {}
        for end, point in ends.items():
            layer = metals[METALS.index(PORT_LAYERS[end])]
            net = tracer.probe_net(layer, trans * point)
            named = names.get(net.cluster_id, set()) if net else set()
            if len(named) != 1:
                raise LayoutError(f"the spiral at {trans.disp} has its end {end} on "
                                  + (f"a net labelled {sorted(named)}" if named else "no labelled net"))
            nets[end] = next(iter(named))
        if nets["a"] == nets["b"]:
            raise LayoutError(f"the spiral at {trans.disp} has both ends on {nets['a']}")
        found.append((trans.disp, nets))
    if not found:
        raise LayoutError(f"{top} places no {spiral}")
    return found


def merged(wiring, ends, device, top="mux_pdrv", schematic=""):
    """The wiring's .subckt with the spirals added, and an include of the spiral's device netlist."""
    extraction = wiring.read_text()
    try:
        text = thermal(merge_fingers(extraction), schematic)
        check(extraction, text)
    except MergeError as error:
        raise LayoutError(f"{wiring}: {error}") from error
    if not re.search(rf"(?m)^\.subckt {top} ", text) or not re.search(rf"(?m)^\.ends {top}\b", text):
        raise LayoutError(f"{wiring} holds no .subckt {top}")
    lines = [f"Xspiral{index} {nets['a']} {nets['b']} spiral" for index, (_, nets) in enumerate(ends)]
    body = re.sub(rf"(?m)^\.ends {top}\b", "\n".join(lines + [f".ends {top}"]), text)
    body = re.sub(r"(?m)^\* .*extracted by Magic.*\n", "", body, count=1)
    head = [f"* {top}: Magic's extraction of the block with its spirals cut out, written by layout/extracted.py,",
            "* with its parallel fingers and capacitors merged and each spiral placed between the nets that its",
            "* drawn ends land on",
            f'.include "{device.name}"']
    return "\n".join(head) + "\n" + body


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/extracted.py")
    parser.add_argument("--gds", type=Path, required=True, help="the block with its spirals cut out")
    parser.add_argument("--wiring", type=Path, required=True, help="signoff's extraction of that layout")
    parser.add_argument("--device", type=Path, required=True, help="the spiral's device netlist, beside --output")
    parser.add_argument("--schematic", type=Path, required=True, help="the block's schematic netlist")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if args.device.resolve().parent != args.output.resolve().parent:
            raise LayoutError("--device must sit beside --output, which includes it by name")
        for path in (args.gds, args.wiring, args.device, args.schematic):
            if not path.is_file():
                raise LayoutError(f"no file {path}")
        ends = spiral_ends(args.gds)
        args.output.write_text(merged(args.wiring, ends, args.device, schematic=args.schematic.read_text()))
    except LayoutError as error:
        sys.exit(f"layout: {error}")
    for place, nets in ends:
        print(f"spiral at {place}: a on {nets['a']}, b on {nets['b']}")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
