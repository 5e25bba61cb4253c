# Receivers at 5 and 2.5 Gb/s

At 5 and 2.5 Gb/s both receivers sample each data bit once, at the centre of the data bit's own eye, and the lane bench compares 127 data bits. Three faults were met while the receivers and the lane bench were given the lower rates. Each was caught by the tests in `tests/test_link.py` and `tests/test_lane_bench.py`.

## Compare window past the end of the run

The lane bench's receiver ended its window one 100 ps UI before the end of the run. Its eye measure looks half a bit beyond the last sample, so at 2.5 Gb/s the eye of the last data bit reached 100 ps past the waveform and the measure refused it, on a synthetic far end of 400 ps bits. The window now ends one data bit before the end of the run, and `run_stop` adds the extra UIs (one at 5 Gb/s, three at 2.5 Gb/s) with the 127 or 381 UIs that the longer data bits take. At 10 Gb/s the run and the window are unchanged.

## Link receiver on the previous data bit

The link's receiver places its sampling instant, among the instants one data bit apart, nearest the main tap's far-end peak moved on by half the repeat. On a synthetic pulse with two tails of 0.6 times its cursor, the data eye spans the boundary between two data bits, its centre lies 200 ps after the first line bit's launch, and the receiver took the instant at 0 ps, which decided every data bit as the one before it. The instant is now the one nearest the peak of the data bit's own pulse (the main tap's line pulse summed over the repeat). Around the model of the typical blocks both rules give the same codes (pre 0, post 0 and duty code 13), the same region of 17 codes and the same training time of 18.2 µs.

## Too few words from the logic

The scan-training case reports twelve ser_data words after checker lock. That is 192 data bits at 5 Gb/s and 96 at 2.5 Gb/s, while the runs of 47.8 and 73.4 ns need 16 and 24 words, and at 2.5 Gb/s the compare window of 127 data bits can't lie within the logic's own words. The lane bench now sends the logic's twelve words and continues their data bits by the PRBS7 recurrence (bit n is bit n − 7 xor bit n − 6), each repeated at the rate. Every repeat and every data bit of the logic's own words goes to the line as the logic sent it, so a slip in them still shows as bit errors. The logic bench's `rate_half` and `rate_quarter` cases check that the logic's line follows the same recurrence with every bit repeated.
