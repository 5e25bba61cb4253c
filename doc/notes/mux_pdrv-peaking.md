# mux_pdrv: mux load peaking

The first mux load was 200 Ω at 1.5 mA. Its node carries only about 17 fF (the collectors, the followers' bases and the spiral's far end), so the 0.5 nH spiral gave m = 0.69, and every clock edge rang at the mux outputs. The load is now 300 Ω with the spiral at 1.0 mA, which keeps the 0.3 V swing and brings m to 0.33 at the typical corner.
