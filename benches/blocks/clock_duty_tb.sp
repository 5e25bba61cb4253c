clock path as in the lane, final muxes' clock high time at one duty code
.include corner.spice
.include cells/bias.spice
.include cells/ck_dcc.spice
.include cells/ck_buf.spice
.include cells/ck_buf_lo.spice
.include cells/div2_cml.spice
.include cells/ck_cml2cmos.spice
.include cells/div2_tspc.spice
.include cells/rst_sync.spice
.include cells/dcd_avg.spice
.include cells/cmp_sa.spice
.include cells/latch_cml_pk.spice
.include cells/latch_cml.spice
.include cells/mux2_cml.spice
.include cells/mux_pdrv.spice
.include models/spiral.spice
.include spice/clock_tree.sp

.param code=0 tstop=45n
.csparam tstop={tstop}
.param ucode={code < 0 ? code + 64 : code}
.param b0={floor(ucode/1) - 2*floor(ucode/2)} b1={floor(ucode/2) - 2*floor(ucode/4)}
.param b2={floor(ucode/4) - 2*floor(ucode/8)} b3={floor(ucode/8) - 2*floor(ucode/16)}
.param b4={floor(ucode/16) - 2*floor(ucode/32)} b5={floor(ucode/32) - 2*floor(ucode/64)}

* supplies, reference and every level rise from zero over 10 ns and settle until t0, where the
* clock starts and the output begins
.param t0=30n
vvcc vcc 0 pwl(0 0 10n {vcc})
vvdd vdd 0 pwl(0 0 10n {vdd})
vclk vcc vcck 0
iref vdd iref pwl(0 0 10n 100u)
xbias iref 0 nb_clk nb_drv nb_mux nb_rt nb_ser vcc vdd 0 bias

* the loads' own mirror, 50 uA a unit, so they don't follow the bias cell's groups
iload vcc nbl pwl(0 0 10n 100u)
xmload nbl nbl 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* lane clock, 45/55, 50 ohm a side, as the lane bench gives it: first and third harmonics of a
* 0.6 Vpp square wave a side, offset 117.56 mV a side for the duty (benches/lane.py, clock_harmonics)
* The harmonics hold their low plateau (1.12779 V and 1.87221 V) until t0, and vckrp and vckrn
* take that plateau back to zero at time zero for the all-zero start.
vckp cksp ckp3 sin(1.38244 0.38197 5g {t0} 0 -90)
vckp3 ckp3 ckrp sin(0 0.12732 15g {t0} 0 -270)
vckrp ckrp 0 pwl(0 -1.12779 10n 0)
vckn cksn ckn3 sin(1.61756 -0.38197 5g {t0} 0 -90)
vckn3 ckn3 ckrn sin(0 -0.12732 15g {t0} 0 -270)
vckrn ckrn 0 pwl(0 -1.87221 10n 0)
rckp cksp ckinp 50
rckn cksn ckinn 50

* reset released 1 ns after t0
vrst rsts 0 pwl(0 0 {t0+1.000n} 0 {t0+1.050n} {vdd})
rrst rsts rstb 100

* duty code from 1.2 V logic
vc0 c0 0 pwl(0 0 10n {b0*vdd})
vc1 c1 0 pwl(0 0 10n {b1*vdd})
vc2 c2 0 pwl(0 0 10n {b2*vdd})
vc3 c3 0 pwl(0 0 10n {b3*vdd})
vc4 c4 0 pwl(0 0 10n {b4*vdd})
vc5 c5 0 pwl(0 0 10n {b5*vdd})
rc0 c0 dc0 1k
rc1 c1 dc1 1k
rc2 c2 dc2 1k
rc3 c3 dc3 1k
rc4 c4 dc4 1k
rc5 c5 dc5 1k

* the detector reads the main tap's predriver, which sends 1010 here as in the lane's calibration
xclk ckinp ckinn dc0 dc1 dc2 dc3 dc4 dc5 rstb 0 0 dec mainp mainn
+ cklp ckln ckmp ckmn ck2ap ck2an ck2bp ck2bn ck1ap ck1an ck1bp ck1bn
+ ck625 ck312 clk_gear clk_word nb_clk vcck vdd 0 clock_tree

* retime latches on cklp, static data, as in the lane's retime chains
vdp dp 0 pwl(0 0 10n {vcc})
vdn dn 0 pwl(0 0 10n {vcc-0.3})
xe1 dp dn ckln cklp e1p e1n nbl vcc 0 latch_cml_pk
xe2 dp dn cklp ckln e2p e2n nbl vcc 0 latch_cml_pk
xe3 dp dn ckln cklp e3p e3n nbl vcc 0 latch_cml_pk
xe4 dp dn cklp ckln e4p e4n nbl vcc 0 latch_cml_pk
xo1 dp dn ckln cklp o1p o1n nbl vcc 0 latch_cml_pk
xo2 dp dn cklp ckln o2p o2n nbl vcc 0 latch_cml_pk
xo3 dp dn ckln cklp o3p o3n nbl vcc 0 latch_cml_pk
xo4 dp dn cklp ckln o4p o4n nbl vcc 0 latch_cml_pk
xo5 dp dn ckln cklp o5p o5n nbl vcc 0 latch_cml_pk

* final muxes on ckmp, a 1010 pattern from static inputs
xpre dp dn dn dp ckmp ckmn prep pren nbl vcc 0 mux_pdrv
xmain dp dn dn dp ckmp ckmn mainp mainn nbl vcc 0 mux_pdrv
xpost dp dn dn dp ckmp ckmn postp postn nbl vcc 0 mux_pdrv

* 300 um of clock wire a side to the retime chains, 200 um to the final muxes
cwl1 cklp 0 30f
cwl2 ckln 0 30f
cwm1 ckmp 0 20f
cwm2 ckmn 0 20f

* 8:4 and 4:2 stages: each ser2_cml puts five latches and a mux on its clock, 300 um of wire a clock
.subckt ser2_load ckp ckn nb vcc
vdp dp 0 pwl(0 0 10n {vcc})
vdn dn 0 pwl(0 0 10n {vcc-0.3})
x1 dp dn ckn ckp a1p a1n nb vcc 0 latch_cml
x2 dp dn ckp ckn a2p a2n nb vcc 0 latch_cml
x3 dp dn ckn ckp b1p b1n nb vcc 0 latch_cml
x4 dp dn ckp ckn b2p b2n nb vcc 0 latch_cml
x5 dp dn ckn ckp b3p b3n nb vcc 0 latch_cml
x6 dp dn dn dp ckp ckn qp qn nb vcc 0 mux2_cml
.ends ser2_load
x84a ck1ap ck1an nbl vcc ser2_load
x84b ck1ap ck1an nbl vcc ser2_load
x84c ck1bp ck1bn nbl vcc ser2_load
x84d ck1bp ck1bn nbl vcc ser2_load
x42a ck2ap ck2an nbl vcc ser2_load
x42b ck2bp ck2bn nbl vcc ser2_load
cw1a1 ck1ap 0 30f
cw1a2 ck1an 0 30f
cw1b1 ck1bp 0 30f
cw1b2 ck1bn 0 30f
cw2a1 ck2ap 0 30f
cw2a2 ck2an 0 30f
cw2b1 ck2bp 0 30f
cw2b2 ck2bn 0 30f

* cmos tree loads as in the clock tree bench
c6a ck625 0 100f
c3a ck312 0 200f
cga clk_gear 0 300f
cwa clk_word 0 50f

.options method=trap reltol=2e-3
.control
* The sources rise from zero in the transient itself, since ngspice's optran steps the supplies, and
* that step start stopped at fast_hot_low and slow_fastpassive. A 50 ps optran with every source
* still at zero gives the start. The 5 ps step limit holds from time zero: with it lifted until
* shortly before t0, the run took steps of up to 0.9 ns and stopped at fast_hot_low soon after the
* limit came back.
let t0 = 30n
let t_end = t0 + tstop
optran 0 0 0 1p 50p 0
save v(ckmp) v(ckmn) v(cklp) v(ckln) v(ck2ap) v(ck2an) v(ck1ap) v(ck1an) v(clk_gear) v(prep) v(pren) i(vclk)
tran 5p $&t_end $&t0 5p

* the output is written with its time counted from t0
let t_rel = time - t0
setscale t_rel
let tend = t_rel[length(t_rel) - 1] * 1e9
let vm = v(ckmp) - v(ckmn)
let vl = v(cklp) - v(ckln)
let v2 = v(ck2ap) - v(ck2an)
let v1 = v(ck1ap) - v(ck1an)
let vpre = v(prep) - v(pren)
let icc = -i(vclk)
wrdata clock_duty.txt vm vl v2 v1 vpre icc v(clk_gear)
echo "clock_duty.end_ns = $&tend"
quit
.endc
.end
