# rst_sync bench: idle operating point after dtemp

Once `tools/dtemp.py` gave the level converter's Q1 a rise of 4 K, the idle part of `rst_sync_tb` stopped at `fast_hot_low` with "Transient op failed, timestep too small" on that device. The idle part set the reference current to zero and solved a new operating point with every tail already off, where the level converter's nodes are held only by leakage. A shunt of 1 TΩ on every node (`option rshunt`) did not help.

The reference is now a PWL that falls to zero 0.5 ns into the idle run, so that run starts from the running operating point and enters idle as the lane does when `pd` rises. The idle figures are read from 1.5 ns to the end of the 3.5 ns run. At typical they are 1.27 V on the level converter's drain, 1.23 V of Vce and 0.89 V on the sinks' drains, and the bench now works at all seven corners.
