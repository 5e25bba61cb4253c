* clock tree: first buffer with duty offset, 5 GHz buffers, cml and tspc dividers, reset release, and the duty
* detector, whose input dtp/dtn the lane ties to the main tap's predriver output

.subckt clock_tree ckinp ckinn dc0 dc1 dc2 dc3 dc4 dc5 rst_n dcc_chop dcc_strobe dcc_dec dtp dtn
+ cklp ckln ckmp ckmn ck2ap ck2an ck2bp ck2bn ck1ap ck1an ck1bp ck1bn
+ ck625 ck312 clk_gear clk_word nb vcc vdd vss

* 5 GHz
xdcc ckinp ckinn k5p k5n dc0 dc1 dc2 dc3 dc4 dc5 nb vcc vdd vss ck_dcc
xb5l k5p k5n cklp ckln nb vcc vss ck_buf
xb5m k5p k5n ckmp ckmn nb vcc vss ck_buf

* duty detector on the main tap's predriver output, which carries 1010 while the logic calibrates: the final mux
* and predriver (mismatch of about 1.9 ps rms in high time, doc/notes/duty-detector-tap.md) lie inside the loop.
* The comparator reads it in the 1.2 V domain.
xdcd dtp dtn dcc_chop avp avn nb vcc vdd vss dcd_avg
xcmp avp avn dcc_strobe dcc_dec vdd vss cmp_sa

* reset release on the 5 GHz clock
xrst rst_n ckmp ckmn ck1g25 rsp rsn rtspc_n nb vcc vdd vss rst_sync

* 2.5 GHz
xd1 ckmp ckmn rsp rsn d1p d1n nb vcc vss div2_cml
xb2a d1p d1n ck2ap ck2an nb vcc vss ck_buf_lo
xb2b d1p d1n ck2bp ck2bn nb vcc vss ck_buf_lo

* 1.25 GHz, taken from the buffered 2.5 GHz so the 8:4 and 4:2 stages share one edge
xd2 ck2ap ck2an rsp rsn d2p d2n nb vcc vss div2_cml
xb1a d2p d2n ck1ap ck1an nb vcc vss ck_buf_lo
xb1b d2p d2n ck1bp ck1bn nb vcc vss ck_buf_lo
xcv d2p d2n ck1g25 nb vcc vdd vss ck_cml2cmos

* tspc dividers, 625, 312.5 and 156.25 MHz
xt1 ck1g25 rtspc_n t1q t1qb vdd vss div2_tspc
xt2 t1q rtspc_n t2q t2qb vdd vss div2_tspc
xt3 t2q rtspc_n t3q t3qb vdd vss div2_tspc

* cmos clock drivers
xk625 ck625 t1q vdd vss sg13g2_buf_8
xk312 ck312 t2q vdd vss sg13g2_buf_16
xkgear clk_gear t2q vdd vss sg13g2_buf_16
xkword clk_word t3q vdd vss sg13g2_buf_4
.ends clock_tree
