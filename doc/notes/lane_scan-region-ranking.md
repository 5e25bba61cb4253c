# lane_scan: ranking of the error-free regions

The margin scan ranked a region that the sweep didn't cut ahead of every cut one, then the wider, then the first found. That preferred a narrower eye margin. A cut region reaches a sweep end, so its measured width is only a lower bound on its true width, and ranking it behind a narrower bounded region chooses the smaller margin. Around the model of the typical blocks (the logic bench's link, `mux_pdrv` and its spiral extracted and the other blocks schematic, detector at code 13, sweep 5 to 21), a scan over post 3 and 4 chose the 10 codes from 9 at post 3 over post 4, whose error-free region fills the whole 17-code sweep.

| Post | Error-free early and late (model, typical) | In the sweep 5 to 21 |
| --- | --- | --- |
| 2 | 13 to 14 | 2 codes, bounded |
| 3 | 9 to 18 | 10 codes, bounded |
| 4 | 5 to 21 | 17 codes, cut |
| 5 | 1 to 25 | 17 codes, cut |
| 6 to 13 | −2 to 29 at post 6, −11 to 31 at post 10 | 17 codes, cut |
| 14 | −2 to 29 | 17 codes, cut |

The table was made by `minpex.link.error_free` at pre 0 over the whole code range, on the link that the logic bench built at the typical corner.

`lane_scan` now ranks regions by measured width. At equal widths a bounded region ranks ahead of a cut one. Of equal cut regions the one whose post code lies nearest the stored post (the TAPS register's post) ranks first, then the lower post, because regions that fill the sweep can't be told apart and the stored post is the one the lane already runs at. Regions that still tie keep the first found. The duty code rule is unchanged. A bounded region sets its centre. A cut region sets the detector's code if that code lies inside it, and otherwise the centre of the part swept, so the scan never sets a code outside its region. `scan_clipped` is set whenever the chosen region is cut. `scan_prediction` in `benches/logic.py` states the same rules in Python, and `tests/test_logic_bench.py` checks them.

The directed bench (`make logic`) checks each rule with the stand-in receiver, with the detector at −4 (sweep −12 to 4) and post 8 to 11.

| Case | Regions | Result |
| --- | --- | --- |
| `case_scan`, eye −20 to 15, post 9 stored | 17 cut codes at every post | post 9, code −4, clipped |
| `case_scan`, post 10 stored and shut | 17 cut codes at post 8, 9 and 11 | post 9, code −4, clipped |
| `case_scan_outside`, eye −20 to −7 | 6 cut codes from −12 at post 11 | code −10, outside the detector's −4 |
| `case_scan_outside`, eye −13 to −3 | 10 cut at post 11, 7 bounded at post 9 | post 11, code −4, clipped |
| `case_scan_outside`, own eye at post 11 | 7 cut at post 10 (stored), 7 bounded at post 11 | post 11, code 0, not clipped |

The logic bench (`signoff sim signoff/lane.toml logic --corner typical`, same model) gave these results, each equal to `scan_prediction` on the same link.

| Case | Posts | Detector | Region | Code | Clipped |
| --- | --- | --- | --- | --- | --- |
| `scan_centre` | 2 to 3 | 13 | 10 from 9 at post 3 | 13 | 0 |
| `scan_clipped` | 3 to 5 | 13 | 17 from 5 at post 5 | 13 | 1 |
| `scan_outside` | 2 to 3 | 7 | 7 from 9 at post 3 | 12 | 1 |
| `scan_idle_wake` | 2 to 3 | 16 | 10 from 9 at post 3 | 13 | 0 |
| `scan_training` | 6 to 14 | 13 | 17 from 5 at post 10 | 13 | 1 |

In `scan_clipped` the cut regions of post 4 and 5 outrank the bounded one at post 3 and tie with each other, and post 5 lies nearest the stored post 10. In `scan_outside` the cut region at post 3 outranks the bounded 2 codes at post 2, and the detector's 7 lies outside it.

The `blocks` bench now trains in scan mode over post 6 to 14 (`minpex.training.train`), four posts either side of the reset post 10 up to the 14 that pre 0 leaves. Posts below 4 can't win around the typical model, and each would add about 12 µs of scan. At the typical, slow and fast corners (model, blocks as above) it kept pre 0 and post 10 with the detector's code (13, 13 and 14), each in a cut region of 17 codes, and training took 116.6 µs.
