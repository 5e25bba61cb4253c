# Lane: operating point with the harmonic clock

With the bench clock changed from pulse sources to the first and third harmonics of the same
square wave, the slow lane stopped in its operating point ("Transient op failed, timestep too
small", at the cascode Q3 of `ck_dcc`). Typical and fast ran through.

The sine sources started at phase zero, so at t = 0 the clock sat at its offset only, 0.235 V
differential, where the pulse clock had started at −0.6 V. The first buffer's input pair then held
the operating point in its high-gain region, which the supply step of `optran` does not survive
at the slow corner.

Both harmonics now start a quarter period early (phase −90° and −270°), so the clock begins at
its low plateau, −0.745 V differential, and first rises at 55 ps. The duty stays 45/55. The slow
lane then found its operating point and ran to its end, as did typical and fast (schematic, lane
bench, 0 errors at every corner). The clock-path sweep of `make clocks` uses the same clock.
