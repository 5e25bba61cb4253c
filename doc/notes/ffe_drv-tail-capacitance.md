# ffe_drv: tail capacitance and the first bit

With 30 µm hv switches the main pair's emitter node carried about 1.3 pF of switch drains. The node dips about 0.13 V at every crossing and recharges afterwards, and that recharge current adds to the pair's output for the first tens of picoseconds, so with FFE off the first bit after a transition came out 0.49 dB above the long-run level at the slow corner, at the edge of the ±0.5 dB row. The switches are now 20 µm, with their gate rail raised from 0.62 to 0.66 VCC so that the units keep at least 0.36 V at the slow corner. That brings the slow corner to 0.44 dB, which still leaves little margin. Narrower switches would leave the units too little headroom, and a smaller predriver swing, which makes the dip shallower, is the next step if the row needs more.
