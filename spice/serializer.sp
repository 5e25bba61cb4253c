* serialiser: cmos 32:8, cml 8:2, 5 GHz retiming and the three final muxes

* cmos tree, 32 bits at 312.5 MHz to 8 streams at 1.25 Gb/s
* the first stage takes its inputs in bit-reversed order, so ser0 is the first bit on the line and ser31 the last
.subckt ser_cmos ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ser8 ser9 ser10 ser11 ser12 ser13 ser14 ser15
+ ser16 ser17 ser18 ser19 ser20 ser21 ser22 ser23 ser24 ser25 ser26 ser27 ser28 ser29 ser30 ser31
+ ck312 ck625 s2q0 s2q1 s2q2 s2q3 s2q4 s2q5 s2q6 s2q7 vdd vss

* 32:16 at 312.5 MHz
xs1m0 ser0 ser16 ck312 s1q0 vdd vss mux2_tspc
xs1m1 ser8 ser24 ck312 s1q1 vdd vss mux2_tspc
xs1m2 ser4 ser20 ck312 s1q2 vdd vss mux2_tspc
xs1m3 ser12 ser28 ck312 s1q3 vdd vss mux2_tspc
xs1m4 ser2 ser18 ck312 s1q4 vdd vss mux2_tspc
xs1m5 ser10 ser26 ck312 s1q5 vdd vss mux2_tspc
xs1m6 ser6 ser22 ck312 s1q6 vdd vss mux2_tspc
xs1m7 ser14 ser30 ck312 s1q7 vdd vss mux2_tspc
xs1m8 ser1 ser17 ck312 s1q8 vdd vss mux2_tspc
xs1m9 ser9 ser25 ck312 s1q9 vdd vss mux2_tspc
xs1m10 ser5 ser21 ck312 s1q10 vdd vss mux2_tspc
xs1m11 ser13 ser29 ck312 s1q11 vdd vss mux2_tspc
xs1m12 ser3 ser19 ck312 s1q12 vdd vss mux2_tspc
xs1m13 ser11 ser27 ck312 s1q13 vdd vss mux2_tspc
xs1m14 ser7 ser23 ck312 s1q14 vdd vss mux2_tspc
xs1m15 ser15 ser31 ck312 s1q15 vdd vss mux2_tspc
* 16:8 at 625 MHz
xs2m0 s1q0 s1q1 ck625 s2q0 vdd vss mux2_tspc
xs2m1 s1q2 s1q3 ck625 s2q1 vdd vss mux2_tspc
xs2m2 s1q4 s1q5 ck625 s2q2 vdd vss mux2_tspc
xs2m3 s1q6 s1q7 ck625 s2q3 vdd vss mux2_tspc
xs2m4 s1q8 s1q9 ck625 s2q4 vdd vss mux2_tspc
xs2m5 s1q10 s1q11 ck625 s2q5 vdd vss mux2_tspc
xs2m6 s1q12 s1q13 ck625 s2q6 vdd vss mux2_tspc
xs2m7 s1q14 s1q15 ck625 s2q7 vdd vss mux2_tspc
.ends ser_cmos

* cml 2:1 stage, d0 goes out first
* both inputs are taken by a flip-flop on the rising clock, so they may change anywhere outside its setup and hold
.subckt ser2_cml d0p d0n d1p d1n ckp ckn qp qn nb vcc vss
xa1 d0p d0n ckn ckp a1p a1n nb vcc vss latch_cml
xa2 a1p a1n ckp ckn a2p a2n nb vcc vss latch_cml
xb1 d1p d1n ckn ckp b1p b1n nb vcc vss latch_cml
xb2 b1p b1n ckp ckn b2p b2n nb vcc vss latch_cml
xb3 b2p b2n ckn ckp b3p b3n nb vcc vss latch_cml
xm b3p b3n a2p a2n ckp ckn qp qn nb vcc vss mux2_cml
.ends ser2_cml

* crossing into cml, 8:4 at 1.25 GHz, 4:2 at 2.5 GHz
.subckt ser_cml s2q0 s2q1 s2q2 s2q3 s2q4 s2q5 s2q6 s2q7
+ ck1ap ck1an ck1bp ck1bn ck2ap ck2an ck2bp ck2bn ep en op on nb vcc vdd vss

* level converters
xl0 s2q0 c0p c0n nb vcc vdd vss lvl_cmos2cml
xl1 s2q1 c1p c1n nb vcc vdd vss lvl_cmos2cml
xl2 s2q2 c2p c2n nb vcc vdd vss lvl_cmos2cml
xl3 s2q3 c3p c3n nb vcc vdd vss lvl_cmos2cml
xl4 s2q4 c4p c4n nb vcc vdd vss lvl_cmos2cml
xl5 s2q5 c5p c5n nb vcc vdd vss lvl_cmos2cml
xl6 s2q6 c6p c6n nb vcc vdd vss lvl_cmos2cml
xl7 s2q7 c7p c7n nb vcc vdd vss lvl_cmos2cml

* 8:4
x84m0 c0p c0n c1p c1n ck1ap ck1an f0p f0n nb vcc vss ser2_cml
x84m1 c2p c2n c3p c3n ck1ap ck1an f1p f1n nb vcc vss ser2_cml
x84m2 c4p c4n c5p c5n ck1bp ck1bn f2p f2n nb vcc vss ser2_cml
x84m3 c6p c6n c7p c7n ck1bp ck1bn f3p f3n nb vcc vss ser2_cml

* 4:2
x42m0 f0p f0n f1p f1n ck2ap ck2an ep en nb vcc vss ser2_cml
x42m1 f2p f2n f3p f3n ck2bp ck2bn op on nb vcc vss ser2_cml
.ends ser_cml

* 5 GHz retiming chains and the pre, main and post muxes
* each latch delays its stream by one UI; a latch transparent while ck is low holds while it is high, and feeds a mux's a input
.subckt retime_ffe ep en op on cklp ckln ckmp ckmn prep pren mainp mainn postp postn nb_rt nb_mux vcc vcc_mux vss

* even chain
xe1 ep en ckln cklp e1p e1n nb_rt vcc vss latch_cml_pk
xe2 e1p e1n cklp ckln e2p e2n nb_rt vcc vss latch_cml_pk
xe3 e2p e2n ckln cklp e3p e3n nb_rt vcc vss latch_cml_pk
xe4 e3p e3n cklp ckln e4p e4n nb_rt vcc vss latch_cml_pk

* odd chain, one latch longer for the post tap
xo1 op on ckln cklp o1p o1n nb_rt vcc vss latch_cml_pk
xo2 o1p o1n cklp ckln o2p o2n nb_rt vcc vss latch_cml_pk
xo3 o2p o2n ckln cklp o3p o3n nb_rt vcc vss latch_cml_pk
xo4 o3p o3n cklp ckln o4p o4n nb_rt vcc vss latch_cml_pk
xo5 o4p o4n ckln cklp o5p o5n nb_rt vcc vss latch_cml_pk

* taps: pre leads main by one UI, post trails it by one
xpre o3p o3n e2p e2n ckmp ckmn prep pren nb_mux vcc_mux vss mux_pdrv
xmain e3p e3n o4p o4n ckmp ckmn mainp mainn nb_mux vcc_mux vss mux_pdrv
xpost o5p o5n e4p e4n ckmp ckmn postp postn nb_mux vcc_mux vss mux_pdrv

* wires of about 50 um from each predriver to the driver's pairs, at 0.1 fF/um
cwprep prep vss 5f
cwpren pren vss 5f
cwmainp mainp vss 5f
cwmainn mainn vss 5f
cwpostp postp vss 5f
cwpostn postn vss 5f
.ends retime_ffe
