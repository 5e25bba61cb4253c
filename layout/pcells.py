"""Kit PCells of mux_pdrv, written by KLayout in batch into one GDS that layout/mux_pdrv.tcl reads."""

import os
import sys

FOLDER = os.environ.get("LAYOUT_DIR", "build/layout")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")

# cell: (PCell, parameters); lengths on the 5 nm grid, within 0.1 % of the schematic's
DEVICES = {
    "tail_mux": ("nmos", {"w": "80u", "l": "0.5u", "ng": 20}),  # M1, 4u x 20 as drawn fingers
    "tail_follower": ("nmos", {"w": "56u", "l": "0.5u", "ng": 14}),  # M4 and M5
    "tail_predriver": ("nmos", {"w": "168u", "l": "0.5u", "ng": 42}),  # M6
    "cascode": ("nmosHV", {"w": "40u", "l": "0.45u", "ng": 8}),  # M2 and M3, the followers' 2.5 V drop
    "load_mux": ("rppd", {"w": "1.5u", "l": "1.405u", "b": 0}),  # R1 and R2, 1.404u in the schematic
    "common_high": ("rppd", {"w": "3u", "l": "2.29u", "b": 0}),  # R3
    "load_predriver": ("rppd", {"w": "4u", "l": "1.535u", "b": 0}),  # R4 and R5, 1.533u in the schematic
    "common_low": ("rppd", {"w": "1.5u", "l": "10.12u", "b": 0}),  # R6
    "follower_collector": ("rppd", {"w": "2u", "l": "0.6u", "b": 0}),  # R10
    "cascode_high": ("rppd", {"w": "0.5u", "l": "38.65u", "b": 0}),  # R8, 38.651u in the schematic
    "cascode_low": ("rppd", {"w": "0.5u", "l": "54.22u", "b": 0}),  # R9
    "decouple_cascode": ("cmim", {"w": "10u", "l": "10u"}),  # C1
    "decouple_common": ("cmim", {"w": "18u", "l": "18u"}),  # C2
}


def main():
    sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
    try:
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    except Exception as error:  # the kit's code raises whatever its imports raise
        sys.exit(f"layout: the kit's KLayout PCells can't be read from {KIT}: {error}")
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        sys.exit("layout: the kit's PCell library SG13_dev did not register")

    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (pcell, given) in DEVICES.items():
        declaration = library.layout().pcell_declaration(pcell)
        if declaration is None:
            sys.exit(f"layout: the kit has no PCell {pcell}")
        values = {parameter.name: given.get(parameter.name, parameter.default) for parameter in declaration.get_parameters()}
        variant = layout.cell(layout.add_pcell_variant(library, declaration.id(), values))
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        if cell.bbox().empty():
            sys.exit(f"layout: the PCell {pcell} drew nothing for {name}")
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in DEVICES and cell.is_top()]:
        layout.delete_cell_rec(index)
    os.makedirs(FOLDER, exist_ok=True)
    layout.write(os.path.join(FOLDER, "pcells.gds"))
    print(f"wrote {FOLDER}/pcells.gds")


main()
