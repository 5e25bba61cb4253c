# mux_pdrv: follower Vce at each clock edge

With the driver's cascodes in place, the emitter follower Q7 became the block's largest device: 0.955, 0.972 and 1.023 of its 1.4 V rating at typical, `slow_cold` and `fast_slowpassive` in `mux_pdrv_tb`. Its Vce is one Vbe plus the mux output's low level below VCC, and the mux output dips about 0.27 V below its settled level at every clock crossing (next paragraph), so the follower's emitter follows it down.

R10 (113 Ω, rppd 2 x 0.6 µm) now feeds both followers' collectors (net vf) from VCC. It carries their constant 1.4 mA and takes 0.16 V off their Vce, which leaves them 0.6 V at the hot corners with the mux output high. The stress of the bench went to 0.893 at typical and 0.910 and 0.949 at the two crossed corners (the last two from `make crossed`), Q7 still the largest.

The mux output's `mux_peak_over_settled_pct` of 40 to 45% is not a step overshoot. With both data inputs held high, the mux differential output falls from 0.34 V to about 0.08 V at every clock crossing, while both clock pairs are half on, and then rises to 0.65 V as the turned-on data pair's emitter node recharges and the spiral rings (waveform written from `mux_pdrv_tb` at typical). The figure's window (1.3 to 1.75 ns) holds three such crossings. The follower and the predriver filter the glitch, so the predriver output shows a 5.4% overshoot on a data step at typical.
