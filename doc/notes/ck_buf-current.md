# ck_buf: current of the clock buffers

The six clock buffers drew about 29 mA of VCC, and the clock path 33.7 mA against 17.5 mA in the budget. Each buffer carried a 2 mA tail, four-emitter followers and pull-downs with their own sinks, sized for a 250 fF load at 5 GHz.

The 5 GHz buffer is now a cascoded pair with 230 Ω loads and single-emitter followers: 1.3 mA of tail and 0.7 mA a follower, 2.95 to 3.27 mA in the block bench over the three corners. The 2.5 and 1.25 GHz clocks have a cell of their own, ck_buf_lo, with the same topology at 0.35 mA of tail, 860 Ω loads and 0.25 mA followers, 0.97 to 1.08 mA. Both hold 0.3 V of swing, and both loads were the real clock inputs in the benches: nine retime latches and 300 µm of wire for ck_buf, and a 4:2 stage (five latches and a mux) with 300 µm of wire for ck_buf_lo.

A follower's falling edge is limited by its sink current over the load. Into the nine retime latches the 5 GHz buffer's output falls in 41 ps (20 to 80%) at the typical corner and 49 ps at the slow corner, against 25 and 30 ps for the rise. Into a 4:2 stage ck_buf_lo's output falls in 54 ps at typical and 63 ps at the slow corner, which its 200 ps half period at 2.5 GHz allows. Both sides of a differential clock have the same edges, so the slow fall moves both crossings alike, and the bench measures 0.08 to 0.14 ps of duty distortion for either cell.

In the clock path bench, at each corner's centring duty code, the clock path draws 17.3 mA of VCC at the typical corner, 16.4 mA at the slow and 18.5 mA at the fast corner, without the bias cell. The clocks keep 0.28 to 0.31 V of swing a side at every corner: 5 GHz into the retime latches and into the final muxes, 2.5 GHz into the 4:2 stages and 1.25 GHz into the 8:4 stages.
