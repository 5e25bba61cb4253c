# div2_tspc: dynamic nodes pushed past the rails

At the fast corner (VDD 1.26 V, 0 °C) the first divider of the block bench put 1.56 V between the drain and the bulk of MP2, and the lane showed 1.53 V on the same device. The stage-1 node x floats low while ck is high and s falls. The falling s edge coupled it to -0.15 V through MN1, and the falling ck edge took it to -0.30 V through MP2 before MP2 pulled it up. The other floating nodes were pushed past the rails in the same way, by 0.15 to 0.25 V. The stack node n3 reached -0.24 V, which put 1.49 V across MN2, and n1 and y rose up to 0.17 V above VDD.

Narrower MN1 and MP2 changed little, because each node's own capacitance shrinks with the device that couples into it. A keeper on x, gated by ck and y, fought the start of each evaluation and stopped the divider. Each floating node now carries a cap_cmim to vss: about 4 fF on x, n1, n3 and n4 and 2 fF on s. A 2 fF cap on y as well slowed the fall of q1 by 58 ps at the slow corner, so y instead has a narrower precharge device (MP4, 1.2 to 0.8 µm), which lifts it less at the rising ck.

The block bench now gives a largest stress of 0.93 at the fast corner (MN4, from y above VDD) and 0.84 to 0.89 at the typical, slow, slow-cold and fast-hot-low corners, and the divider works at every one of them. Clock to q1 at the slow corner went from 157 to 175 ps rising and from 222 to 251 ps falling, and q1's duty from 54.1% to 54.8%.
