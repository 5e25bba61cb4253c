# driver bench: transient time with the extracted driver

With `ffe_drv` simulated from its extraction, the driver bench at the slow corner did not finish within its 30 minutes: each 8.5 ns pattern took about 3 minutes and the 38 ns run through idle and the wake did not end. ngspice's largest step defaults to the print step, 1 ps here. The transients now allow steps of up to 5 ps, as the lane's own transient does, and the figures are still read from the 1 ps grid of `linearize`.

The FFE-off deck of the slow corner, run both ways on one core with other runs on the machine:

| Largest step | CPU | Swing (mVppd) | De-emphasis at FFE off (dB) | Driver current (mA) |
| --- | --- | --- | --- | --- |
| 1 ps | 169 s | 799.3 | 0.371 | 14.884 |
| 5 ps | 69 s | 800.7 | 0.392 | 14.881 |
