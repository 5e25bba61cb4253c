# Device stress at the fast corner

At the fast corner (VCC 2.625 V, VDD 1.26 V, 0 °C) the lane's largest device voltage came to
1.03 times its rating. The predriver transistors of `mux_pdrv` (Q9 and Q10) reach Vce 1.45 V
against 1.4 V, and a pmos of the first `div2_tspc` swings its drain 1.53 V from its bulk,
because its dynamic node is pushed past the rail by the clock. The driver bench reports only
the output pairs, which stay at 1.29 V, so it did not show the predriver's peak. The cause in
each cell is not found yet. Both cells need another pass at that corner, and the row stands in
`signoff/pending`.
