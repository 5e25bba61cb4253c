# ck_buf, div2_cml, ck_dcc: operating point of the benches

ngspice's Newton iteration on the self-heating npn13G2 model returned NaN at the first step, even for a single transistor at 100 °C, and gmin stepping then failed at the slow corner (100 °C) and sometimes at the others, which the block runner counts as a failed run. Nodesets on the cascode emitters, the tails and the outputs helped at 27 °C and not at 100 °C, and a gentler gmin factor only moved the failures between benches. The benches now find the operating point by a 50 ns transient with the sources held (`optran 0 0 0 10p 50n 0`), which converged for the ck_buf and div2_cml benches at the typical, slow, fast, slow_cold and fast_hot_low corners, and for the ck_dcc and ck_cml2cmos benches at the three corners run. Where gmin stepping also converged, the two results agreed within 0.2 mV. A 100 ps step failed at the fast corner once the latch loads were added. The nodesets stay in the cells, since they still spare the lane some iterations.
