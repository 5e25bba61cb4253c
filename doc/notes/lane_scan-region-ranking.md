# lane_scan: a clipped region kept a code outside it

When the widest error-free region reached a sweep end, the margin scan kept the detector's code without asking whether that code lay in the region. In the directed logic bench, with the detector's midpoint at −4, the sweep from −12 to 4 and the stand-in receiver error-free from −20 to −7 at post 11, the widest region ran from −12 to −7, cut by the sweep's low end. The scan set duty −4, a point it had measured as failing, and post 11, and reported `trained` with `scan_clipped`.

`lane_scan` now judges each run of good points when it ends, at a failing point or at the sweep's high end. A run that the sweep didn't cut ranks ahead of a cut one, then the wider run, then the first. The centre of a bounded region becomes the duty code. A cut region keeps the detector's code only if the code lies inside it, and otherwise sets the centre of the part that was swept. `scan_prediction` in the logic bench states the same rules in Python, and `tests/test_logic_bench.py` checks them.

The ranking prefers a bounded region to a wider cut one. In the model of the typical blocks a scan over post 3 and 4 therefore sets the centre of the 10 codes from 9 at post 3 and no longer keeps the detector's 13 at post 4, where the region fills the sweep. The logic bench's clipped case now sweeps post 4 and 5, where every region is cut.

The directed bench's `case_scan_outside` runs the failing case (duty −10 at post 11, region of 6 codes from −12) and one in which a bounded region of 7 codes at post 9 ranks ahead of cut ones of 9 and 10 codes. The logic bench's `scan_outside` case scans post 3 with a detector that reads six codes low (code 7, sweep −1 to 15) and sets code 12, the centre of the 7 good codes from 9.
