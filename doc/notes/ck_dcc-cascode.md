# ck_dcc: cascodes of the offset sinks

The taps sit near VCC, so the lv offset sinks reach them through sg13_hv_nmos cascodes. With the cascode gates on VDD the hv devices would have needed about 1.3 V of gate drive at 0.8 mA, leaving the sinks with 0.1 to 0.2 V. The gates now sit one Vbe below VCC (Q9, R8, M2), about 1.75 V at the typical corner.

With that gate voltage and no code bit set on one side, the cascode carried no current and its source rose to 1.47 V at the fast corner, close to the 1.5 V limit of the sinks below it. One half unit now runs on each side at all codes (M20, M21). It adds the same current to both taps, so it moves no crossing, and the worst lv terminal voltage over all 64 codes is 1.26 V at the fast corner.
