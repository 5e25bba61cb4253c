# ck_buf: cross-coupled pull-downs

The whole-lane transient at the typical corner stopped between 28 and 34 ns, either on "The temperature limiting function received NaN" or on a time step too small, and every stop named a device of the first 5 GHz stages: the cascodes of ck_dcc or Q4 of the first ck_buf. Those stages had three faults. ck_buf's pull-downs Q7 and Q8 were cross-coupled between the outputs with their emitters on 150 fF, which is a negative resistance across the outputs during an edge. The cascodes of both cells had their bases on VCC, so their base-collector junctions were forward whenever the load below VCC dropped, by 0.3 V in ck_buf and by up to 0.6 V in ck_dcc at the ends of the code range. ck_dcc's tap resistors were shorter than rppd's minimum length.

The clock path alone with the former cells, driven by the lane's 45/55 clock and loaded by the nine retime latches, the three final muxes and the 8:4 and 4:2 stages, ran 45 ns at the typical corner without a stop, so the stop was not reproduced outside the lane. An .ac run of the former ck_buf at balanced inputs, into the nine retime latches, gave a differential output impedance with a positive real part from 1 MHz to 50 GHz (58 Ω at low frequency, 10.9 Ω at 50 GHz), so the pull-downs did not make the buffer a small-signal oscillator at that point either.

ck_buf is now a cascoded pair with resistive loads and emitter followers, without pull-downs, and its cascodes and ck_dcc's have their bases 0.2 V below VCC. The buffer bench keeps the real part of the differential output impedance at balanced inputs as a measure: at least 20.8 Ω up to 50 GHz over the three corners. With these cells the clock path ran 45 ns at the typical, slow and fast corners, at codes 11, 9 and 14 (within one step of the centring codes), with the lane's `optran` line, trap integration, reltol 2e-3 and a 5 ps largest step, and a second run at the typical corner gave the same figures. The whole lane with these cells, at the typical corner with a 10 ps largest step, stopped at 0.14 ns on a time step too small at the first 5 GHz buffer's follower Q6. The same deck with a 5 ps largest step ran its first 2 ns and with a 1 ps step its first 1 ns without a stop. The whole lane has not been run to its end with these cells.
