# Channel subcircuit: RLGC ladder replaced by a delay-extracted fit

## RLGC ladder

The first subcircuit was an RLGC ladder of 400 sections (0.75 mm each, a tenth of a wavelength at 20 GHz). Each section held five parallel R-L skin branches per conductor, five series R-C dielectric branches on each of the three capacitances, and the K coupling of the two inductors. That made 23,233 elements. Its .ac agreed with the scikit-rf model to within 0.25 dB at 5 GHz, but the 40 ns transient with a 1 ps maximum step had not finished after 11 CPU minutes on one thread and was using 5 GB, so it was stopped. The transient cost comes from the size of the matrix, which the lane would pay at every time point. The section dispersion also moved the pulse peak, computed from the ladder's own response, by about 5 ps.

The ladder was replaced by a vector fit of each mode with the delay taken out and lossless T lines (rel=10) behind it. That subcircuit has 478 elements and runs the same 40 ns transient in about 4 CPU seconds.

## Delay taken out

The first fits took out the phase delay at 20 GHz. The trace is slower at lower frequencies, since the permittivity falls with frequency and the internal inductance vanishes, so the through term was left with a phase advance above 20 GHz. No stable rational function can follow that, and the fit errors were 10 to 50 percent of the term at 5 GHz. The delay is now the phase delay at 100 GHz, where the trace passes nothing, and the largest fit error is 1.5e-3.
