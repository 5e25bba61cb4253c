# lane_ctrl: duty midpoint at the range end

The duty loop sets the code midway between the two polarities' flip codes. A polarity that never
decides high ends its search at +32, so two such polarities sum to +64, and the six-bit half of
that wrapped to −32, the far end of the range. The duty bench, which copies the loop's arithmetic,
showed it. The step also raises `cal_fail`, but the lane would have been left at the wrong end.

The midpoint is now held at +31 when the sum reaches +64, in `lane_duty` and in the duty bench.
`make logic` still passes its directed bench with no failures.
