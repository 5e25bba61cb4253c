# Logic flow: rst_n recovery at the clk_gear synchroniser

The first run of the logic through the ORFS flow timed `rst_n` as a `clk_word` input with 2.5 ns outside the block. The `clk_gear` reset synchroniser captures its release on the next `clk_gear` edge, 3.2 ns after the launching edge, not 6.4 ns. On the extracted layout at the slow corner, both of its registers missed recovery by 0.07 ns.

The 2.5 ns was a borrowed figure and not a property of the lane. `rst_n` is released while it still holds every divider, and the TSPC dividers start two 1.25 GHz cycles (1.6 ns) after the CML dividers. The release therefore reaches the logic at least 1.6 ns ahead of the first `clk_gear` edge. The SDC now gives `rst_n` an input delay of 1.6 ns (0.2 ns for hold) against the mean `clk_gear` arrival.

With the new SDC, STA was run again on the routed layout of that run with its extracted parasitics, without a new flow run. Recovery at the slow corner went from -0.07 to +1.12 ns at the `clk_gear` synchroniser and is at least +1.19 ns at the `clk_word` synchroniser. Removal at the fast corner is +0.19 ns, and `check_setup` reports no unconstrained input.
