# Spiral: port labels in the kit's LVS deck

signoff extracts both `mux_pdrv` and `spiral` with the kit's KLayout deck, because their schematics hold an inductor, and it fails the spiral with no label on a shape of the top cell for a and b. The pending row gave the cause as the deck finding no port labels, although `layout/spiral.tcl` labels both ports in the top cell.

Read with KLayout's Python module, Magic writes label a on GDS layer 10 purpose 25 (Metal2 text) and b on 67/25 (Metal5 text). The kit's deck reads labels from the same purpose (`labels(10, 25)` and `labels(67, 25)` in its layer definitions) and pins from purpose 2, which signoff draws itself under each label in the GDS that it hands to the deck. The deck's log for the spiral counts one polygon each of metal2_text, metal5_text, metal2_pin and metal5_pin, so both labels were read. The netlist that it writes holds only its header line and no circuit for a cell without a device, and signoff then finds no net under either label.

The labels were therefore left as they are, and nothing in the drawn block changed. For `mux_pdrv` the deck's netlist has one net for vcc, mxla and mxlb and one for cm, pla and plb, since it reads each spiral as a wire, and it holds no inductor. Both rows in `signoff/pending` now give only what the logs show, with the checks that stand in (`tests/test_spiral_layout.py`, `tests/test_spiral_in_place.py` and the cut view's match in `make layout`).
