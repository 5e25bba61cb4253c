# mux_pdrv: predriver level and the output pair's Vce

The first predriver had its high level 0.55 V below VCC and a 0.48 V swing. With it the driver's main pair reached 1.42 V Vce at the typical corner. At each crossing both bases sit half a swing below the high level, so the common emitter dips about 0.15 V while the collector of the device turning off is still near its high level, and the pair's 1.3 pF of tail capacitance lifts the total current for a moment as well. The swing then became 0.39 V and the shift about 0.49 V at the typical corner, with resistors four times the common-mode resistor lending the predriver tail part of the followers' current, so that the shift tracked one Vbe. The main pair then stayed between 0.65 and 1.33 V in the mux_pdrv and driver benches at every corner run. That tracking later proved the wrong way round for the predriver pair, as "mux_pdrv: predriver Vce at the cold corners" describes.
