# ck_cml2cmos: duty at the fast corner

The converter has two mirror-loaded pairs of opposite sense whose first inverters are tied by a cross-coupled pair. With that pair at a quarter of the first inverters' width, the output followed mostly the a side, where the rising edge comes through the pmos mirror and the falling edge straight from the nmos pair, and the duty reached 54.5% at the fast corner. At half the width the cross-coupled pair makes both sides switch together, and the duty is 49.1% to 51.1% over the three corners. The tail went from six to eight units and the output inverter to 5 µm and 2.5 µm, which brought the delay at the typical corner from about 215 ps to 175 ps.
