# lane_ctrl: a wake dropped the margin scan's duty code

A lane trained with the margin scan lost the scan's duty code at its next wake. In the directed logic bench (`make logic`), with the detector's midpoint at −4 and the stand-in receiver error-free from −5 to 3 at post 11, a scan over post 8 to 12 trained at duty −1, post 11. After idle (MODE 0x9), a drift of two codes in the detector and the eye, and a wake (MODE 0x1), the lane trained again at duty −2, the woken midpoint, instead of 1, with SCAN_RESULT unchanged and no flag raised (directed bench on the RTL before the repair).

The wake's recheck loaded its new midpoint into DUTY exactly as cold calibration does, so the scan's move away from the detector's code was lost. Only the post code survived.

`lane_ctrl` now keeps the scan's offset from the detector's code (scan code less the code it swept around) when a scan succeeds, and drops it on reset and on every cold calibration. A wake recheck loads its midpoint plus that offset, held at −32 and +31. A flip code at a range end still ends in `cal_fail` without a load.

The directed bench's `case_scan_wake` runs that case (duty 1 after the wake) and a second scan whose offset of +3 on a woken midpoint of 30 is held at +31. The logic bench's `scan_idle_wake` case (model, typical blocks) scans with a detector that reads three codes high (detector 16, scan code 13 at post 3), lets the duty path drift by four codes while idle and wakes to duty 17, the woken midpoint 20 less 3.
