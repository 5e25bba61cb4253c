# ck_dcc: duty code that centres the final muxes' clock

With duty code 0 the bench's 45/55 clock reached the line, and the pads' zero crossings split into two groups 30 ps apart at the typical corner and up to 60 ps at the slow corner. `make clocks` now runs the clock path as in the lane at each corner: the lane's clock source, the nine retime latches and three final muxes on the 5 GHz clocks, the 8:4 and 4:2 stages on the slower clocks, 8 ns from the ramped operating point, with the high time of ckmp − ckmn averaged over the last 4 ns. It runs codes −16, 0 and 16, fits a quadratic, then runs the codes either side of the fit's centre and walks on until two neighbouring codes bracket 100 ps.

| Corner | High time at −16, 0, 16, ps | Code | High time at that code, ps | ps a code there |
| --- | --- | --- | --- | --- |
| typical | 76.11, 89.69, 104.32 | 12 | 99.75 | 0.86 |
| slow | 72.15, 89.75, 108.27 | 10 | 100.44 | 1.13 (8 to 9), 1.43 (9 to 10) |
| fast | 78.33, 89.86, 101.37 | 14 | 99.71 | 0.79 |

At code 0 the final muxes' clock is high for 89.7 to 89.9 ps against 90 ps at the input, so the clock path itself adds less than 0.4 ps of duty error and the code mostly corrects the input's 45/55. The step grows at the slow corner, where the edges are slowest, and there it isn't uniform: 1.13 ps from 8 to 9 and 1.43 ps from 9 to 10, a difference that has not been traced. Runs of 45 ns at codes 11 (typical), 9 (slow) and 14 (fast) gave 99.00, 99.09 and 99.75 ps, within 0.11 ps of the 8 ns runs at the same codes, and the high time settles within 2 ns of the reset release.
