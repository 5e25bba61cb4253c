# lane_ctrl modes: directed bench under Icarus

The first build of the directed bench with the mode cases failed in three ways, none of them in the logic.

Icarus 13 reported "constant selects in always_* processes are not fully supported" for the PRBS word functions and the history select of `lane_prbs_advance`, which were first written inside `always_comb`. They are now continuous assignments, as the PRBS7 step was before, and Verilator, Yosys and Icarus all read them without a message.

The line check first gathered the received bits in a queue declared inside an automatic task, and `vvp` stopped with a segmentation fault before the first case printed anything. The bits now go into a fixed array of 8192 bits in the bench module, and the bench runs to its end.

The restart checks then read `dut.state` on the rising `clk_word` edge on which the sequencer moves, and saw the old step (DUTY instead of RESET, 4 failures of 29 cases). A trace of `mode_change` showed the pulse one word after the MODE write and RESET on the next edge, as designed. The checks now read the step at the following falling edge, and the directed bench passes its 29 cases with no failure.
