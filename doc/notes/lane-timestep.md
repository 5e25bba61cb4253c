# Lane time step

A largest step of 10 ps was tried to bring the lane's run time down. With the trapezoidal
method at reltol 2e-3 the typical lane stopped 136 ps into the transient with "timestep too
small" at the follower Q6 of the first 5 GHz buffer `xb5l`. The same deck ran through its first
4 ns with a largest step of 5 ps (trapezoidal, reltol 2e-3), with 10 ps at reltol 1e-3, and with
10 ps under Gear's method, so the stop was the trapezoidal rule ringing on a large step, not a
fault of the stage. The two 10 ps variants that ran took more points than the 5 ps one (289 and
306 a ns against 266), because their error control then set the step, and cost about 40% more.
The lane bench therefore keeps a largest step of 5 ps with the trapezoidal method.

Measured on that typical deck (schematic, 10 029 unknowns, about 0.14 CPU s a time point), the
operating point by `optran` takes about 2.5 CPU minutes and the first 4 ns of transient 3.8 CPU s
a UI. The per-point cost is set by the device models' internal nodes (three in each of the 1401
MOS devices and four in each rppd), not by the step.
