# ffe_drv: output stack headroom at swing code 3

Swing code 3 puts 14 bias units in each of the 32 driver units (22.4 mA in all), and the line's low side falls 37.5 Ω times the current below VCC, about 0.83 V at typical, while the cascode's base stays 0.25 V below VCC. The cascode's Vce and the main pair's Vce share what is left above the pairs' emitters, so at code 3 one of them leaves the model's 0.4 V floor at each corner. The driver bench (schematic driver, extracted predrivers) gives these lowest values:

| Run | typical cascode / main, V | slow cascode / main, V | fast cascode / main, V |
| --- | --- | --- | --- |
| FFE off, code 1 | 0.498 / 0.444 | 0.559 / 0.371 | 0.480 / 0.451 |
| FFE off, code 3 | 0.332 / 0.420 | 0.445 / 0.304 | 0.291 / 0.442 |
| post 14, code 3 | 0.311 / 0.375 | 0.423 / 0.255 | 0.278 / 0.403 |

The swing still grows by 1.39, 1.34 and 1.35 times from code 1 to code 3 (831 to 1116, 786 to 1056 and 862 to 1162 mVppd), against the current's 1.36, 1.35 and 1.37, and de-emphasis at post 14 moves by less than 0.5 dB (15.09 to 14.89 dB at typical). No device exceeds its rating (driver stress 0.873, 0.823 and 0.899). Code 3 is therefore kept as the largest swing for short channels, and the lane runs at code 1. A base that followed the swing code, lower by about 0.1 V at codes 2 and 3, would give the cascode its margin back at the cost of the main pair's, so it was not added.

The terminations were widened from 12 to 16 µm (l from 2.04 to 2.81 µm, 50.0 Ω at typical) because the low side's back-termination carries three quarters of the current, 18 mA at code 3 at the fast corner, and rppd is rated at 1.2 mA a micrometre. Return loss moved from 14.08 to 14.04 dB at typical.

With the driver drawn and extracted (driver bench of the clean-clone CI run of 76d3c35), the same lowest values at post 14 and code 3 are 0.301 / 0.385 V at typical, 0.414 / 0.255 V at slow and 0.267 / 0.417 V at fast, and 0.332 V for the main pair at slow at code 1.
