"""Kit PCells of mux_pdrv and ffe_drv, written by KLayout in batch into the GDS files that their Magic scripts read."""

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

# ffe_drv and ffe_unit; a unit's switches and its bias devices are each one PCell, with the gates strapped
# in groups by layout/ffe_drv.tcl
DRIVER = {
    "unit_switches": ("nmosHV", {"w": "40u", "l": "0.45u", "ng": 8}),  # MS2 on fingers 0 to 3, MS1 on 4 to 7
    "unit_bias": ("nmos", {"w": "56u", "l": "0.5u", "ng": 14}),  # MU on fingers 0 to 7, MUS0 on 8 and 9, MUS1 on 10 to 13
    "unit_inverter_p": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),  # MP1 and MP2
    "unit_inverter_n": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),  # MN1 and MN2
    "main_switch": ("nmosHV", {"w": "20u", "l": "0.45u", "ng": 4}),  # a tenth of MS1
    "swing_inverter_p": ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),  # MI0P and MI1P
    "swing_inverter_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),  # MI0N and MI1N
    "swing_pass_n": ("nmos", {"w": "4u", "l": "0.13u", "ng": 1}),  # MT0N and MT1N
    "swing_pass_p": ("pmos", {"w": "8u", "l": "0.13u", "ng": 1}),  # MT0P and MT1P
    "swing_hold": ("nmos", {"w": "1u", "l": "0.13u", "ng": 1}),  # MD0 and MD1
    "termination": ("rppd", {"w": "16u", "l": "2.81u", "b": 0}),  # R1 and R2, 2.809u in the schematic
    "switch_gate_high": ("rppd", {"w": "0.5u", "l": "32.81u", "b": 0}),  # R3, 32.812u in the schematic
    "switch_gate_low": ("rppd", {"w": "0.5u", "l": "63.95u", "b": 0}),  # R4, 63.951u in the schematic
    "cascode_base_high": ("rppd", {"w": "0.5u", "l": "5.5u", "b": 0}),  # R5
    "cascode_base_low": ("rppd", {"w": "0.5u", "l": "72u", "b": 0}),  # R6
    "decouple": ("cmim", {"w": "20u", "l": "20u"}),  # C1 and C2
    "input_pad": ("cmim", {"w": "6u", "l": "6u"}),  # C3 to C6
}

# plain boxes (layer, datatype, width, height in um). Magic draws no ThickGateOx of its own, and the
# inverters' PCell boxes lie closer than TGO.e allows, so one box covers them all
BOXES = {
    "unit_thick_oxide": (44, 0, 4.67, 5.99),
}


def write(pya, library, devices, path, boxes=None):
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (layer, datatype, width, height) in (boxes or {}).items():
        layout.create_cell(name).shapes(layout.layer(layer, datatype)).insert(pya.DBox(0, 0, width, height))
    for name, (pcell, given) in devices.items():
        declaration = library.layout().pcell_declaration(pcell)
        if declaration is None:
            sys.exit(f"layout: the kit has no PCell {pcell}")
        values = {parameter.name: given.get(parameter.name, parameter.default) for parameter in declaration.get_parameters()}
        variant = layout.cell(layout.add_pcell_variant(library, declaration.id(), values))
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        if cell.bbox().empty():
            sys.exit(f"layout: the PCell {pcell} drew nothing for {name}")
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in devices and cell.name not in (boxes or {}) and cell.is_top()]:
        layout.delete_cell_rec(index)
    layout.write(path)
    print(f"wrote {path}")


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

    os.makedirs(FOLDER, exist_ok=True)
    write(pya, library, DEVICES, os.path.join(FOLDER, "pcells.gds"))
    write(pya, library, DRIVER, os.path.join(FOLDER, "ffe_pcells.gds"), BOXES)


main()
