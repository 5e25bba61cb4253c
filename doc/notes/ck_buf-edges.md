# ck_buf: falling edge into 250 fF

The first buffer had plain emitter followers, each with a constant sink behind a series resistor. A falling output can only slew at the sink current over the load, so with 2 mA a side and 250 fF the fall took 30 ps at the slow corner, and 3 mA a side would have been needed for 25 ps. The rising edge was input-limited at about 25 ps as well.

Each output now has a pull-down npn (Q7, Q8) whose base is the opposite output and whose emitter sits on a 150 fF MIM capacitor with a 0.6 mA sink. When the opposite output rises, the pull-down charges its capacitor and draws several milliamperes from the falling output for the length of the edge, and the sink recharges the capacitor within the half period. The static follower current fell to 0.6 mA plus 0.6 mA a side. The tail went from 0.6 mA at 500 Ω to 2 mA at 150 Ω and the followers to four emitters, which brought the rise at the slow corner from 25 ps to 23 ps. The buffer draws 4.7 to 5.2 mA.

The clock high level is now about 60 mV above VCC − Vbe at 1 mA, because the follower carries less than its static current while its pull-down recharges.

The pull-downs were later removed, since the pair Q7, Q8 with its emitter capacitors is a negative resistance across the outputs (see ck_buf: cross-coupled pull-downs). The buffer is now a plain cascoded pair with resistive loads and followers, and its falling edge is again set by the follower sink (see ck_buf: current of the clock buffers).
