# Logic bench: register writes at reset release

The first run of the logic bench's cases around the model failed four of them for one cause. The scan cases swept every post code from 0 to 14 instead of the two they had written to `SCAN_RANGE`, the clamp case read back the reset taps (pre 0, post 10) after writing pre 7 and post 15, and the range-end case trained with duty code 0 instead of the +30 it had written.

Each of these cases wrote its first register on the first falling `clk_word` edge after `rst_n` rose. `lane_reset_sync` releases the logic's reset on the second rising `clk_word` edge after `rst_n`, so that write reached `lane_regs` while it was still held and was lost. The logic behaves as designed, since nothing may write its registers before the synchronisers release it.

The testbench (`tests/logic/lane_model_tb.py`) now waits four `clk_word` cycles after `rst_n` before any register access. With that, all eleven cases pass at the typical corner.
