# Margin scan at 5 and 2.5 Gb/s: post range

At 5 and 2.5 Gb/s the logic sends every data bit two or four times from the same 5 GHz clock, so the FFE taps stay one 100 ps UI apart and a post tap now covers only the first half or quarter of a data bit. Trained at 5 Gb/s over the 10 Gb/s range (post 6 to 14), the margin scan around the model of the typical blocks kept post 10, where the eye on the data bit is 204 mV high against 274 mV at post 0, and the training took 116.6 µs.

The scan cannot choose the post at these rates. A data bit begins on an even UI boundary, and the duty code moves only the odd boundaries, so it moves no data edge and the receiver's early and late samples give the same result at every code. Every open post then fills the 17-code sweep, and of equal cut regions the scan keeps the post nearest the stored post 10 (doc/notes/lane_scan-region-ranking.md).

The table gives the model's eye on the data bit at pre 0 and duty code 13, from the link that the `blocks` bench built at the typical corner (`mux_pdrv` and its spiral extracted, the other blocks schematic). Heights are without noise, widths are fractions of the data bit, and the BER eye takes the model's 0.5 ps rms jitter and 1 mV rms noise at 1e-12.

| Post | 5 Gb/s height (mV) | 5 Gb/s width | 5 Gb/s BER height (mV) | 2.5 Gb/s height (mV) | 2.5 Gb/s width | 2.5 Gb/s BER height (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 274.1 | 0.735 | 260.7 | 457.5 | 0.695 | 444.6 |
| 2 | 258.8 | 0.765 | 245.6 | 405.2 | 0.685 | 392.3 |
| 4 | 244.1 | 0.760 | 231.1 | 353.0 | 0.675 | 340.3 |
| 6 | 230.3 | 0.765 | 217.5 | 301.1 | 0.665 | 288.3 |
| 8 | 217.7 | 0.760 | 204.9 | 249.0 | 0.650 | 236.2 |
| 10 | 204.2 | 0.805 | 191.5 | 214.5 | 0.755 | 201.7 |
| 12 | 154.1 | 0.805 | 141.3 | 154.4 | 0.930 | 141.7 |
| 14 | 88.2 | 0.935 | 75.6 | 87.8 | 0.730 | 75.1 |

At both rates the eye is tallest at post 0, and the link's receiver, sampling once a data bit at its centre, stays error-free 0.36 data UI early and 0.38 late there at 5 Gb/s (0.45 and 0.46 at 2.5 Gb/s), well outside the scan's 0.20. The width column comes from the lane bench's measure, which looks for the open phases within one data bit around the tallest phase. With little de-emphasis the tallest phase lies late in the data bit, so this width is lower than the span over which the receiver decides every bit right (0.74 data UI at post 0 and 0.95 at post 10 at 5 Gb/s).

`minpex.training.RATE_POSTS` now gives the scan post 0 alone at 5 and 2.5 Gb/s, and the 10 Gb/s range is unchanged. Trained this way around the same model, the logic reached trained with pre 0, post 0 and the detector's code 13 in a cut region of 17 codes, in 18.2 µs at either rate. The 10 Gb/s training gave the same codes, region and ser_data words as before.
