# Logic flow: skew between clk_word and clk_gear

Both logic clocks start at the rising edge of the 312.5 MHz TSPC divider's output (t2q in `clock_tree`). `clk_gear` is driven from t2q through sg13g2_buf_16, and `clk_word` from the next TSPC divider, which t2q clocks, through sg13g2_buf_4. Every `clk_word` rise therefore follows a `clk_gear` rise of the same t2q edge, one divider and a smaller buffer later.

## Cause

The flow's SDC declared `clk_word` as a clock generated from the `clk_gear` port with aligned rising edges, so STA timed the gearbox crossing (`clk_word` to `clk_gear`) at zero skew. No bench had measured the skew. With that SDC, the crossing was the worst setup path, at +0.500 ns at the slow corner (extracted layout).

## Measurement

`clock_tree_tb` now prints the delay of each clock from the t2q rise that launches a `clk_word` rise, at half the supply, in both of its trees. The two trees give the same figures at every corner. The figures below are from the schematic netlists, with the bench's lumped loads of 300 fF on `clk_gear` and 50 fF on `clk_word`.

| Corner | `clk_gear` | `clk_word` | `clk_word` − `clk_gear` |
| --- | --- | --- | --- |
| typical | 157.0 ps | 288.1 ps | 131.1 ps |
| slow | 219.0 ps | 404.0 ps | 185.0 ps |
| fast | 112.7 ps | 209.9 ps | 97.2 ps |

## Fix

The SDC declares both clocks on the t2q edge and gives each one's insertion from it as source latency, early from the fast corner and late from the slow one (`clk_gear` 0.113 and 0.219 ns, `clk_word` 0.210 and 0.404 ns). `clk_word` is now a clock of its own with a 6.4 ns period, because no path joins the two ports. In a stand-alone OpenSTA check on a few registers, a clock generated from the `clk_gear` port drew a warning of missing paths from its master once the clocks were propagated.

The flow's Liberty corners (1.08 V, 125 °C and 1.32 V, −40 °C) lie outside the SPICE corners that the figures come from, so the early and late values are used as a bound rather than matched to a corner. A setup check across the crossing then sees 291 ps of skew, against 185 ps measured at slow, and a hold check sees −9 ps, against 97 ps measured at fast. STA gives no reconvergence credit between a clock's port budgets and its registers, so ports timed against the mean arrival carry the early-to-late spread too (106 ps on `clk_gear`, 194 ps on `clk_word`).

## Result

The `flow` bench (`signoff sim`, which runs `flow/run.sh`) was run with the new SDC, with one OpenROAD thread, in 8.4 minutes wall. Slacks are from the extracted layout of that run, with a 5% derate.

| Figure | Value |
| --- | --- |
| route violations | 0 |
| setup slack, slow | +0.2147 ns (`rst_n` recovery at `gear_reset.stage`) |
| setup slack, fast | +0.9168 ns |
| hold slack, slow | +0.1846 ns |
| hold slack, fast | +0.0315 ns (`locked` output) |

Across the gearbox, STA on the routed layout of that run gives +0.90 ns of setup at slow (`word_toggle` to `upper_half[18]`) and +0.18 ns of hold at fast (`word_toggle` to `toggle_seen`). That setup path runs through buffers that timing repair placed on the toggle's fan-out, and the crossing is no longer the worst path. The worst paths are ports, which carry the spread described above.
