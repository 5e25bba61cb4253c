# lane_prbs_check: lock was never dropped

Once locked, the PRBS checker ran its reference free for good. With the received stream one bit late after training, the directed logic bench read `locked` high, the sequencer in READY and 32 833 bit errors about 1000 words later, and the checker never searched again (RTL before the repair). In a margin scan, one slip failed every point after it.

A misaligned PRBS7 stream is itself PRBS7 against the free-running reference, because the sum of two shifts of the sequence is another shift of it. Each 64-bit word then has 27 to 37 bits wrong (all 127 word phases, from `minpex.prbs`). Two consecutive words span 128 bits, one more than the period with its 64 ones, so a word with more than half its bits wrong is never followed by another, and a rule on more than half would never fire.

The checker now drops lock after four words in a row with 16 or more of their 64 bits wrong, reseeds from the received words and pulses `lock_lost`. At a bit error ratio of 0.1 a word reaches 16 wrong bits with a probability of 4.5e-4, so four in a row don't come from noise, and a burst of three bad words keeps lock. Lock drops 9 words after the slip in both logic benches, 4 of them spent in the registers ahead of the count. STATUS bit 7 (lock_lost) is set by the pulse and cleared by CONTROL.clear. READY returns to the lock step, without restarting the checker, so ERRORS keeps the errors counted up to the drop, and lock must return within the lock time-out of 141 words or the lane ends in `cal_fail`. In the margin scan a point fails if the checker is unlocked in any of its counted words, and a window that starts unlocked waits up to 141 words for lock and fails its point if none comes.

The directed bench's `case_slip` slips the stream once trained (lock dropped after 9 words, 193 bit errors, READY again) and once at the first point of a scan, which still finds the region of 9 codes from −5 at post 11. The logic bench's `slip` case does the same once trained, on the model of the typical blocks.
