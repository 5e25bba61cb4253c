* transmitter lane: bias, clock tree, serialiser, driver and pads

.subckt lane ckinp ckinn rst_n iref pd
+ ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ser8 ser9 ser10 ser11 ser12 ser13 ser14 ser15
+ ser16 ser17 ser18 ser19 ser20 ser21 ser22 ser23 ser24 ser25 ser26 ser27 ser28 ser29 ser30 ser31
+ pre0 pre1 pre2 pre3 pre4 pre5 pre6
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13 post14 swing0 swing1
+ dc0 dc1 dc2 dc3 dc4 dc5 dcc_chop dcc_strobe dcc_dec clk_gear clk_word txp txn
+ vcc_clk vcc_ser vcc_rt vcc_mux vcc_drv vdd_clk vdd_ser vss

* supplies are split by block group so the bench can report each group's current
xbias iref pd nb_clk nb_drv nb_mux nb_rt nb_ser vcc_clk vdd_clk vss bias

xclk ckinp ckinn dc0 dc1 dc2 dc3 dc4 dc5 rst_n dcc_chop dcc_strobe dcc_dec mainp mainn
+ cklp ckln ckmp ckmn ck2ap ck2an ck2bp ck2bn ck1ap ck1an ck1bp ck1bn
+ ck625 ck312 clk_gear clk_word nb_clk vcc_clk vdd_clk vss clock_tree

xcmos ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ser8 ser9 ser10 ser11 ser12 ser13 ser14 ser15
+ ser16 ser17 ser18 ser19 ser20 ser21 ser22 ser23 ser24 ser25 ser26 ser27 ser28 ser29 ser30 ser31
+ ck312 ck625 s2q0 s2q1 s2q2 s2q3 s2q4 s2q5 s2q6 s2q7 vdd_ser vss ser_cmos

xcml s2q0 s2q1 s2q2 s2q3 s2q4 s2q5 s2q6 s2q7
+ ck1ap ck1an ck1bp ck1bn ck2ap ck2an ck2bp ck2bn ep en op on nb_ser vcc_ser vdd_ser vss ser_cml

xrt ep en op on cklp ckln ckmp ckmn prep pren mainp mainn postp postn nb_rt nb_mux vcc_rt vcc_mux vss retime_ffe

xdrv prep pren mainp mainn postp postn txp txn
+ pre0 pre1 pre2 pre3 pre4 pre5 pre6
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13 post14 swing0 swing1
+ nb_drv vcc_drv vdd_clk vss ffe_drv

xpadp txp vcc_drv vss pad_esd
xpadn txn vcc_drv vss pad_esd
.ends lane
