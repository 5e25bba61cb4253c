# cmp_sa: offset, kickback and device stress

All figures in this note come from the schematic, run in the block bench `benches/blocks/cmp_sa_tb.sp`. The bench drives the comparator through the output node of `dcd_avg` as it is drawn now (38.6 kΩ on 225 fF a side) unless stated otherwise.

## Offset

The first version had a 10 µm² input pair (20/0.5 µm), 4/0.5 µm latch NMOS, 4/0.5 µm latch PMOS and a 4/0.13 µm tail. Its offset over the bench's six mismatch samples was 5.2 mV σ at the typical corner (then with a 20 kΩ, 0.5 pF source), against about 1.8 mV planned. The strong tail pulled the pair's source to ground within about 100 ps of the strobe edge, so the pair left saturation before the latch NMOS turned on. The latch NMOS offset therefore reached the input divided by a gain of only about 2, and it was larger than the pair's own.

The tail is now 1/0.13 µm, which keeps the pair saturated while dp and dn fall by a threshold, and the input devices are 40/0.5 µm (20 µm²). The latch NMOS are 8/0.5 µm (4 µm²), and the latch PMOS 4/0.25 µm for regeneration speed. A first-order sum over every device, each kit mismatch parameter of the MOS models taken at one sigma in turn, gives 1.35 mV σ at the typical corner:

| Pair | Share of σ |
| --- | --- |
| input, MN1 and MN2 | 1.26 mV (threshold 1.24, length 0.18) |
| latch NMOS, MN3 and MN4 | 0.40 mV |
| latch PMOS, MP1 and MP2 | 0.19 mV |
| precharge of xp and xn, MP3 and MP4 | 0.13 mV |
| everything else | under 0.1 mV |

The neutralising capacitors below load dp and dn, which lengthens the integration ahead of the latch and brought the latch NMOS share down from 0.64 mV. Their own mismatch is not in these figures, because the bench loads the kit's mismatch models for the lv MOS devices only.

The six fixed-seed samples of the final circuit give 1.80 to 2.34 mV σ over the seven corners. A 30 µm² pair (60/0.5 µm) brought the six samples from 2.23 to 1.90 mV at the typical corner with the 20 kΩ source, but raised the common-mode kickback by a quarter and the residual at the next strobe from 0.26 to 0.37 mV, so it was not kept.

## Kickback

Through the averager's output node, the decision of one strobe left up to 0.62 mV of differential error on the inputs at the next strobe at the slow corner, always against the decision just made. The ±0.5 mV steps were decided correctly at the first strobe and wrongly at the second. The drains of the input pair swing unequally while the latch regenerates, and each input is coupled to its own drain through Cgd. A 27 fF cap_cmim from each input to the opposite drain (C3 and C4) balances that coupling. The residual is now 0.07 mV at the slow corner and at most 0.26 mV over the seven corners. It favours the last decision only at slow_cold, by 0.13 mV, and the peak differential glitch fell from 14.7 to 7.6 mV at the slow corner. Larger capacitors overshoot, and 32 fF (ideal capacitors) already left 0.10 mV in the direction of the last decision at a 0.6 V common mode, which would act as hysteresis.

The common-mode glitch is 260 to 315 mV on 225 fF. It comes from the channel charge of the 20 µm² input devices, which turn fully on at every strobe, and it returns at the precharge, so the mean is unchanged.

## Device stress

With a 1/0.13 µm precharge device on xp and xn, the high one of the two rose to 1.46 V at the fast corner when the strobe fell. The other one, pulled up by its own precharge device, coupled into it through the latch gates, and the stress ratio of MP3 was 0.97. Precharge devices of 2/0.13 µm hold the overshoot to 0.17 V above VDD (ratio 0.95).

In the NOR latch the middle node h2 of the pull-up stack floats while sp is high, and the rising dec coupled it to 1.44 V through MP12 at the fast corner (ratio 0.96). Swapping the order of the stack moved the problem to h1, which the sn pulse of every strobe lifted, for a ratio of 0.99. The original order is kept, and h1 and h2 each carry a 2 fF cap_cmim to vss, after which neither node sets the largest ratio at any corner.
