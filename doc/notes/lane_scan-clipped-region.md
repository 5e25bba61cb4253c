# Margin scan: the error-free region is clipped at the useful post codes

The margin scan counts errors with the receiver sampling 0.20 UI early and 0.20 UI late of its centre, over the detector's code ±8. It sets the centre of the widest error-free region only when both edges of that region lie inside the sweep. In the model built from the typical schematic blocks, that happens only at post codes that leave the eye nearly shut.

The table gives, for pre 0, the duty codes at which the link decides two periods of PRBS7 without error at both sampling phases, and at the centre alone, by `minpex.link.error_free` on the link that the logic bench builds from its typical block runs. The detector sets code 14, so the sweep runs from 6 to 22. One code moves the final muxes' high time by 0.89 ps, and code 14 gives 100.8 ps.

| Post | Error-free early and late | Error-free at the centre |
| --- | --- | --- |
| 0 | none | 6 to 20 |
| 1 | none | 3 to 24 |
| 2 | 13 | −1 to 27 |
| 3 | 9 to 17 | −4 to 31 |
| 4 | 5 to 21 | −8 to 31 |
| 5 | 1 to 25 | −11 to 31 |
| 6 | −3 to 29 | −15 to 31 |
| 8 | −9 to 31 | −18 to 31 |
| 10 | −13 to 31 | −21 to 31 |
| 12 | −9 to 31 | −20 to 31 |
| 14 | −5 to 31 | −17 to 31 |

From post 4 up, the region reaches past at least one end of the sweep. A scan over the register's reset range (post 0 to 14) therefore always flags `scan_clipped` and keeps the detector's code, which meets the design review's requirement for a scan from the 45/55 clock (within one code of the detector's) but never improves on the detector. The eye at the trained codes is 0.875 UI wide without noise, so a sampler 0.20 UI off centre keeps about 0.24 UI of margin. From post 8 up the region's lower edge lies 19 to 27 codes below the detector's code and the region reaches the top of the code range, so no sweep inside the range would bound it. Only a larger sampling offset could, and none has been tried.

The logic bench checks the scan's arithmetic where the region is bounded. Its centred case sweeps post 2 and 3 (widest region 9 to 17 at post 3, centre 13), and its clipped case post 3 and 4 (widest region 6 to 21 at post 4, cut by the sweep's low end). Each case compares the logic's region, post, flag and code with the region that the link predicts by the scan's own rules.

The table and the cases above are from before two later changes: the detector now reads the main tap's predriver (doc/notes/duty-detector-tap.md), and the scan ranks regions by measured width (doc/notes/lane_scan-region-ranking.md). The logic bench's clipped case now sweeps post 3 to 5.
