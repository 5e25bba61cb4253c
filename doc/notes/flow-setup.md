# Logic flow: setup at the PRBS checker

The PRBS checker (`lane_prbs_check`) registers each received word, compares it with the word that its PRBS7 reference predicts, and counts wrong bits once it has locked. It locks after 128 words in a row that the word before predicted exactly.

## Cause

In the first flow run of the logic, the checker computed a 64-bit popcount of the received word against the reference, and both the lock test (popcount equal to zero) and `word_errors` took it in the same `clk_word` cycle as the reference itself. That run recorded a setup slack of -0.577 ns at the slow corner on this path, from the extracted layout. The popcount alone takes about 5 ns in the kit's slow library, and the reference and lock logic came on top of it in the 6.4 ns cycle.

## Fix

The lock test is now an equality of the received word and the reference, which needs no popcount. After lock, the mismatch vector is registered, and the popcount runs from that register into `word_errors` in the next cycle. `word_errors` therefore follows the word by two cycles instead of one, and every wrong bit after lock is still counted exactly once. Both stages are cleared while the checker is stopped, so no count from before a stop reaches `error_count` after it. The margin scan settles for 24 words after each change, far more than the added cycle, and the directed testbench needed no change for it (its injected-error case still counts 8 of 8 bits).

## Result

`make flow` was run again with this RTL and the thermometer tap outputs (one OpenROAD thread, 17.2 minutes wall, 17.2 CPU minutes). Slacks are from the extracted layout of that run, with the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) libraries, 5% derate and 312.5 MHz on `clk_gear`.

| Figure | Value |
| --- | --- |
| route violations | 0 |
| setup slack, slow | +0.500 ns |
| setup slack, fast | +1.323 ns |
| hold slack, slow | +0.192 ns |
| hold slack, fast | +0.057 ns |

The worst setup path is now in the gearbox (`word_toggle` to `ser_data`, `clk_gear`). Within the checker, at the slow corner of the same run, the popcount into `word_errors` has +0.70 ns, the error count +0.87 ns, the lock test +1.23 ns and the mismatch register +2.57 ns.
