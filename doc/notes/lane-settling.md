# Lane run length and settling window

The lane bench's run ended at the typical schematic lane's arrival (9.31 ns less the board's delay) plus 9 UI,
past 100 settling UIs and the 127 compared bits. In the clean-clone CI run of 76d3c35 the slow corner's sent
sequence reached the far end at 12.195 ns, and its compared window started exactly 100 UIs later. The slow
lane had no UI to spare, so one more UI of latency from another drawn block would have failed every lane row
at that corner.

## Fix

The run now ends at the slow corner's measured start (12.195 ns less the 14 dB board's 2.0605 ns of delay,
rounded up to 10.14 ns) plus the board's delay, the settling UIs, the compared bits and a margin of 20 UI.
The bench prints `settle_spare_ui`, the UIs of the sent sequence ahead of the window beyond the settling
UIs, and still fails when the sequence arrives too late for them. It never shortens the window.

The settling window is twice the board's memory, the UIs after its pulse's peak from which the pulse stays
within 1% of the peak. The channel generator writes the memory into the board's header (15 UI at 14 dB), and
the bench reads it from there, so a longer board gets a longer window.

## Why twice the memory

Before the first data the line is static, and the board's skin-effect tail is long: past 15 UI the 14 dB
trace's cursors still add to 17% of the pulse's peak. The effect on the compared window was estimated once by
a linear sum of the trace's pulse response (`channel.pulse_response`, 20 ps edges) with a post tap of 0.1
to 0.4 of the main tap, a static low line and then PRBS7. The figure is the inner eye over the 127 bits
that start a given number of UIs after the first data, against the worst of every 127-bit window in steady
state.

| Board | Memory (UI) | Window at once the memory | Window at twice the memory |
| --- | --- | --- | --- |
| 6 dB | 6 | 2 to 5% below | 2 to 3% below |
| 10 dB | 10 | 4 to 6% below | at or above |
| 14 dB | 15 | 6 to 26% below | at or above |
| 20 dB | 24 | at or above (open at post 0.3 and 0.4 only) | at or above |
| 24 dB | 31 | closed at every post without a pre tap | closed |

At 14 dB the run is now 30 ns long instead of 35 ns, 300 UI of transient instead of 350.
