# lvl_cmos2cml: cascode emitter kick

The first version had no capacitance on the cascode emitters (e1, e2) beyond their own junctions. A rising input coupled through the gate-drain capacitance of the 20 µm input device while its cascode was off, and the emitter node, held only by its 71 kΩ bleed, was lifted to 1.62 V at the typical corner. That is over the 1.5 V limit of the lv device, whose gate was then still near 0 V.

A 10 µm × 10 µm MIM capacitor now sits on each emitter, and the cascode bias was lowered so that an idle emitter rests at 1.25 V instead of 1.30 V. With that 20 µm pair the peak drain voltage was 1.37 V at the fast corner and 1.29 V at typical.

The pair is now 10 µm and M2 is driven from the inverted input, so both emitters take the kick. The peak drain voltage is 1.35 V at fast and 1.28 V at typical. The largest drain-to-gate voltage, 1.39 V at fast, is on M2, whose gate edge from the inverter is sharper than the edge of the input. These figures come from the schematic, `lvl_cmos2cml_tb.sp` at each corner.
