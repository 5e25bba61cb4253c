# Channel fit over boards of 6 to 24 dB

The channel generator fitted the 14 dB board only. Boards of the same material with other lengths failed its passivity check, a largest gain of 1.001 up to 200 GHz, at 12 dB and below and at 22 and 24 dB. The even mode's largest gain was 1.0108 at 6 dB, 1.0063 at 8 dB, 1.0019 at 10 dB, 1.0012 at 12 dB, 1.0011 at 22 dB and 1.0016 at 24 dB, against 1.00016 at 14 dB. The fit error rose from 1.5e-3 at 14 dB to 3.0e-2 at 6 dB.

Two causes were found. Every excess gain lay below 10 MHz. There the even mode is nearly a series resistance, whose sum of S11 and S21 is 1 at DC, so the trace has no loss to absorb a fit error. The fit's grid held DC and then 1 MHz upwards only, and the fit drifted by up to 1% between them. The second cause limited the short boards' accuracy. The phase delay falls with frequency, so with the phase delay of 100 GHz taken out, the through term was left with a phase advance above about 35 GHz (a group delay of −2.6 ps at 50 GHz on the 6 dB board). A long board passes nothing there, but the 6 dB board's through term is still 1.8% at 50 GHz, and no stable fit follows it.

The fit grid now starts at 1 kHz, the delay is the phase delay at 200 GHz, and the fit starts from 10 real and 6 complex poles instead of 8 and 4. In steps of 0.5 dB from 6 to 24 dB the largest gain is at most 1.00008 and the largest fit error 4.0e-3. The ngspice pulse response of every board in 2 dB steps is within 0.15% of the peak of the FFT of its Sdd21 (0.05% at 6 dB, 0.15% at 24 dB), and its peak within 0.5 ps. The 14 dB subcircuit has 624 elements instead of 478, and its pulse differs from the former one's by at most 0.13 mV of its 204.3 mV peak (trace alone, 0.11 mV with 200 fF pads).

The lane bench ran a fixed 35 ns, so the 20 dB board, whose far end is 0.89 ns later than the 14 dB board's, left 99 settling UIs before the compared window, and the bench stopped on too few bits. The run now lasts from the sent sequence's arrival at the far end (the lane's pipeline plus the channel's far-end delay from the subcircuit's header) over the 100 settling and 127 compared UIs and a margin, which gives 35 ns for the 14 dB board. The pipeline, 9.31 ns, is the typical lane's first_data_ns of 11.374 ns less that board's far-end delay of 2.061 ns, and the margin of 9 UI covers the slow corner's start, about 0.8 ns later, and the sampling phase. Every board then keeps the slack that the 14 dB board had in its 35 ns run.

In the typical lane bench (schematic) with the regenerated 14 dB board the sent sequence arrived at 11.374 ns as before, 108 UIs ahead of the window, and 127 bits were compared without error with an eye of 183.1 mV and 0.84 UI (183.3 mV and 0.84 UI with the former subcircuit). The same bench, run from a scratch copy of the tree holding the 20 dB board, lasted 35.9 ns. Its sequence arrived at 12.259 ns, 0.885 ns later, and 127 bits were compared without error after 108 settling UIs (eye 75.0 mV, 0.79 UI). Its model error of 155% is expected, because the model still holds the 14 dB channel.

The pulse response stays within 1% of its peak from 15 UI after the peak on the 14 dB board and 33 UI on the 24 dB board.
