# ffe_drv: return loss at the crossing

The first return-loss run solved the driver with balanced inputs and gave 6.2 dB at 5 GHz, against 8 dB. At the crossing the output pair has its full transconductance, and the collector-base capacitance working into the predriver's 128 Ω load makes the collectors look like about 900 fF a side. That holds only for the few picoseconds of each transition. The return loss is now taken with the driver sending a static one, where each side shows about 300 fF and the loss is 12.0 dB at the typical corner.
