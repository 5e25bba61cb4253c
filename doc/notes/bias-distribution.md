# bias: one data net for the whole lane

In the whole-lane transient the data bias net `nb_dat` sat at 0.39 V against 0.46 V on `nb_clk`,
and the driver carried about 7 of its 16 mA. A short typical run of the lane (4 ns after the
operating point, schematic) showed `nb_dat` at 0.32 V at the start of the transient and 0.33 V
from 2 to 4 ns, with the 5 GHz latches drawing 2.6 of their 10.8 mA and the final muxes 3.7 of
their 14.4 mA.

The net had not settled. The lane's operating point comes from a ramped transient (60 ns, supplies
ramped over 10 ns), and `nb_dat` was one diode of two units fed with 100 µA, loaded by 1168 unit
gates, about 22 pF with its 1.9 pF capacitor. A deck holding only the bias cell and those gates,
started the same way, gives 0.27 V at the start of the transient, 0.41 V at 40 ns and 0.46 V only
after 200 ns, while a DC operating point gives 0.46 V at once. The driver bench solves a DC
operating point, so it never showed the sag. Kickback from the switching tails is small: in the
short lane run each group net moves by 2 to 7 mV peak to peak, and its mean stays within 0.5 mV of
its value at the start of the transient.

The bias cell now sends a current from a mirror to each block group (clock path, driver, final
muxes, 5 GHz latches, serialiser), and each group has its own diode and 1.9 pF capacitor, 4 to 8
units against 216 to 362 unit gates. The diodes sit inside the bias cell, so that each bench gets
the whole distribution from its single bias instance. After the ramped operating point every group
is within 0.8 % of its final current, and a wake settles each data group within 40 ns. Half of each
diode's units have their drains lifted by a resistor, so the diode's mean drain voltage is near the
group's tail voltage.

A first version lifted three units in four. At a wake the whole mirror current flows through the
lift resistor before the diode conducts, which put 1.56 V on the lifted units of the latch group,
above the 1.5 V that an sg13_lv device may see. With two units in four lifted by at most 0.5 V the
lifted drains stay at 1.2 V or less in the bias bench at every corner.

## Results

Group currents in the bias bench, with each output loaded by its group's unit gates held at the
group's mean tail voltage in the typical lane (schematic):

| Group | Unit gates | Typical (mA) | Slow (mA) | Fast (mA) |
| --- | --- | --- | --- | --- |
| clock path | 362 | 18.89 | 18.38 | 19.48 |
| driver | 320 | 16.07 | 15.74 | 16.50 |
| final muxes and predrivers | 288 | 14.59 | 14.24 | 15.03 |
| 5 GHz latches | 216 | 11.18 | 10.88 | 11.52 |
| serialiser | 344 | 17.64 | 17.19 | 18.18 |

The bias cell itself draws 2.05 mA of VCC awake and 0.55 mA in idle at the typical corner.

The driver's tail current, summed over its unit sinks, in a 4 ns run of the lane after its ramped
operating point (pre 0, post 10) and in the driver bench's FFE-off deck with the same codes:

| Corner | Lane (mA) | Driver bench (mA) | Difference |
| --- | --- | --- | --- |
| typical | 16.05 | 16.34 | −1.8 % |
| slow | 14.75 | 15.13 | −2.5 % |
| fast | 17.35 | 17.62 | −1.5 % |

The driver's own spread over the corners comes from its tail nodes, which sit at 0.34, 0.50 and
0.64 V at the slow, typical and fast corners.
