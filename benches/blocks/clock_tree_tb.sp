* clock path released from rst_n at two phases of the 5 GHz clock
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
.include spice/clock_tree.sp

* supplies and reference rise from zero over 10 ns and settle until the clocks start at t0
.param t0=60n
vvcc vcc 0 pwl(0 0 10n {vcc})
vvdd vdd 0 pwl(0 0 10n {vdd})
iref vdd iref pwl(0 0 10n 100u)
xbias iref 0 nb_clk nb_drv nb_mux nb_rt nb_ser vcc vdd 0 bias

* the same 45/55 clock into each tree, 50 ohm a side, at its first levels until t0
vcklo cklo 0 pwl(0 0 10n 1.2)
vckhi ckhi 0 pwl(0 0 10n 1.8)
vcka1 cka1 cklo pulse(0 0.6 {t0} 20p 20p 70p 200p)
vcka2 cka2 ckhi pulse(0 -0.6 {t0} 20p 20p 70p 200p)
rcka1 cka1 inap 50
rcka2 cka2 inan 50
vckb1 ckb1 cklo pulse(0 0.6 {t0} 20p 20p 70p 200p)
vckb2 ckb2 ckhi pulse(0 -0.6 {t0} 20p 20p 70p 200p)
rckb1 ckb1 inbp 50
rckb2 ckb2 inbn 50

* duty code 0 from 1.2 V logic, 1 kohm a tree
vdc dcs 0 0
rdca dcs dca 1k
rdcb dcs dcb 1k

* the detector, idle here, reads each tree's final muxes' clock in place of a predriver

* releases 73 ps apart
vrsta rsa 0 pwl(0 0 {t0+1.000n} 0 {t0+1.050n} {vdd})
vrstb rsb 0 pwl(0 0 {t0+1.073n} 0 {t0+1.123n} {vdd})
rrsta rsa rsta 100
rrstb rsb rstb 100

xa inap inan dca dca dca dca dca dca rsta 0 0 deca ckmpa ckmna cklpa cklna ckmpa ckmna ck2apa ck2ana ck2bpa ck2bna ck1apa ck1ana ck1bpa ck1bna
+ ck625a ck312a geara worda nb_clk vcc vdd 0 clock_tree
xb inbp inbn dcb dcb dcb dcb dcb dcb rstb 0 0 decb ckmpb ckmnb cklpb cklnb ckmpb ckmnb ck2apb ck2anb ck2bpb ck2bnb ck1apb ck1anb ck1bpb ck1bnb
+ ck625b ck312b gearb wordb nb_clk vcc vdd 0 clock_tree

* lumped loads of the serialiser and flip-flops on each clock
cla1 cklpa 0 250f
cla2 cklna 0 250f
cma1 ckmpa 0 120f
cma2 ckmna 0 120f
c2a1 ck2apa 0 200f
c2a2 ck2ana 0 200f
c2a3 ck2bpa 0 200f
c2a4 ck2bna 0 200f
c1a1 ck1apa 0 250f
c1a2 ck1ana 0 250f
c1a3 ck1bpa 0 250f
c1a4 ck1bna 0 250f
c6a ck625a 0 100f
c3a ck312a 0 200f
cga geara 0 300f
cwa worda 0 50f
clb1 cklpb 0 250f
clb2 cklnb 0 250f
cmb1 ckmpb 0 120f
cmb2 ckmnb 0 120f
c2b1 ck2apb 0 200f
c2b2 ck2anb 0 200f
c2b3 ck2bpb 0 200f
c2b4 ck2bnb 0 200f
c1b1 ck1apb 0 250f
c1b2 ck1anb 0 250f
c1b3 ck1bpb 0 250f
c1b4 ck1bnb 0 250f
c6b ck625b 0 100f
c3b ck312b 0 200f
cgb gearb 0 300f
cwb wordb 0 50f

.options method=trap reltol=2e-3
.control
* ngspice's optran ramps no voltage source, so the supplies would step from zero. The ramp runs here
* instead, without the 2 ps step limit until t0, where the output starts. A 5 ns optran with every
* source still at zero gives the start. It begins at the cells' nodesets and must run long enough to
* discharge them: after 50 ps the cascode bases still sat at 1.2 V, and at 0 and 27 degrees the ramp
* stopped at once. Source stepping is left out, because at slow_fastpassive it ended in NaN and the
* transient op then started from it.
optran 0 0 0 10p 5n 0
set nostepsizelimit
stop when time > 59.99n
tran 2p 76n 60n
unset nostepsizelimit
delete all
resume

meas tran word_a when v(worda)=0.6 rise=1
meas tran word_b when v(wordb)=0.6 rise=1
meas tran gear_a when v(geara)=0.6 rise=1
meas tran gear_b when v(gearb)=0.6 rise=1
let word_shift_ps = (word_b-word_a)*1e12
let gear_shift_ps = (gear_b-gear_a)*1e12
let gear_to_word_a_ps = (word_a-gear_a)*1e12
let gear_to_word_b_ps = (word_b-gear_b)*1e12
print word_shift_ps gear_shift_ps gear_to_word_a_ps gear_to_word_b_ps

* each clock's insertion from the t2q rise that launches the run's last clk_word rise, at half the supply.
* That t2q rise is sought from half a t2q period ahead of the clk_word rise.
meas tran supply find v(vdd) at=75n
let half = supply/2
meas tran word_last_a when v(worda)=$&half rise=last
meas tran word_last_b when v(wordb)=$&half rise=last
let search_a = word_last_a-1.6e-9
let search_b = word_last_b-1.6e-9
meas tran t2_a when v(xa.t2q)=$&half rise=1 td=$&search_a
meas tran t2_b when v(xb.t2q)=$&half rise=1 td=$&search_b
meas tran gear_next_a when v(geara)=$&half rise=1 td=$&t2_a
meas tran gear_next_b when v(gearb)=$&half rise=1 td=$&t2_b
meas tran word_next_a when v(worda)=$&half rise=1 td=$&t2_a
meas tran word_next_b when v(wordb)=$&half rise=1 td=$&t2_b
let gear_delay_a_ps = (gear_next_a-t2_a)*1e12
let gear_delay_b_ps = (gear_next_b-t2_b)*1e12
let word_delay_a_ps = (word_next_a-t2_a)*1e12
let word_delay_b_ps = (word_next_b-t2_b)*1e12
let word_minus_gear_a_ps = word_delay_a_ps-gear_delay_a_ps
let word_minus_gear_b_ps = word_delay_b_ps-gear_delay_b_ps
print gear_delay_a_ps gear_delay_b_ps word_delay_a_ps word_delay_b_ps word_minus_gear_a_ps word_minus_gear_b_ps
quit
.endc
.end
