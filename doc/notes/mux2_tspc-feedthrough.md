# mux2_tspc: dynamic nodes pushed past the rails

The mux holds most of its internal nodes dynamically. These are the x, stack and y nodes of its two TSPC flops, the nodes of the d1 latch and the midpoints of the two clocked inverters of the selector. Each of them floats for part of the clock period, and a clock or data edge on a device that has just turned off couples the node past the rail through that device's gate overlap and channel charge. This is the cause already found in `div2_tspc`.

## Overstress

In the lane at the fast corner (VDD 1.26 V, 0 °C), MNf12 of a 625 MHz mux saw 1.515 V from drain to gate, and at typical MNs1 of a 312.5 MHz mux saw 1.46 V from drain to source. The block bench, which now prints the largest stress ratio over the 1.5 V rating of every MOS in its two 312.5 MHz muxes, its 625 MHz mux and its probe mux, reproduced this at the fast corner with 1.020 (schematic, block bench). A copy of the bench with the idle muxes replaced by their clock load gave the same largest ratio and showed the lane's devices: MNf12 of the 625 MHz mux at 1.014 and MNs1 of the two 312.5 MHz muxes at 1.003 and 1.005.

The excursions at the fast corner were as follows:

| Node | Floats while | Pushed by | Excursion |
|------|--------------|-----------|-----------|
| f0x, f1x | ck high, data low | falling data and ck | -0.27 V |
| f0a, f1a | data high | rising data | +0.27 V |
| f0b, f1b | ck low, f0x low | falling ck | -0.22 V |
| f0y, f1y | ck high, x low | falling ck | -0.19 V |
| la | z1 high | z1 and ck edges | +0.24 V |
| sa, sc | z0 or z1l high | z0 or z1l and the clock | +0.24 V |
| sb, sd | z0 or z1l low | z0 or z1l and the clock | -0.29 V |

With the opposite terminal at the other rail, an excursion of 0.195 V is enough to exceed 0.97 of the rating at this corner.

## Fix

No device was added. Each floating node that overshot by more than about 0.2 V now carries a cap_cmim to vss. These are 2 fF (1.14 µm square) on f0x, f1x, f0b, f1b, la, sa, sb, sc and sd, and 4 fF (1.6 µm square) on f0a and f1a, because 2 fF still left f0a of the probe mux 0.21 V above VDD under its sharp d0 edges. The y precharge devices MPf03 and MPf13 are narrowed from 1.2 to 0.8 µm, as MP4 of `div2_tspc`, so that the falling ck pushes a discharged y less far below vss. The lane's 24 muxes gain 264 capacitors, each of which adds a resistor, a capacitor and a node to the deck, and no MOS device.

## Results

Largest stress ratio and its device (schematic, block bench). Unless marked otherwise, the device is in the probe mux (xmp), which runs at 1.25 GHz with its d0 moving at every phase of the clock.

| Corner | Before | Device | After | Device |
|--------|--------|--------|-------|--------|
| typical | 0.984 | MPf02 | 0.918 | MPf03 |
| slow | 0.936 | MPf02 | 0.872 | MNl1 |
| fast | 1.020 | MPf02 | 0.966 | MPf04 |
| slow_cold | 0.972 | MPf02 | 0.890 | MNl2 of the 625 MHz mux |
| fast_hot_low | 0.908 | MPf02 | 0.865 | MPf03 |

The bit order at the converter output is correct at every one of these corners (no order errors). Timing at the slow corner (schematic, block bench):

| Figure | Before | After |
|--------|--------|-------|
| d0 flop setup | 84 ps | 123 ps |
| d0 flop hold | 74 ps | 76 ps |
| 312.5 MHz stage setup margin | 1570 ps | 1539 ps |
| 312.5 MHz stage hold margin | 1435 ps | 1426 ps |
| 625 MHz stage setup margin | 845 ps | 806 ps |
| 625 MHz stage hold margin | 510 ps | 496 ps |
| ck to q, 312.5 MHz mux, min to max | 273 to 359 ps | 266 to 365 ps |
| ck to q, 625 MHz mux, min to max | 251 to 340 ps | 246 to 350 ps |
| 1.25 GHz clock to converter output, min to max | 696 to 829 ps | 688 to 842 ps |

The capacitor on x costs most of the setup time, since x must settle before the rising ck. The selector capacitors add about 10 ps to the slowest clock to q. The lane has not been rerun with this cell.
