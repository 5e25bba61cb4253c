ck_cml2cmos testbench, 1.25 GHz clock level in, the first div2_tspc and the two rst_sync flops out
.include corner.spice
.include cells/bias.spice
.include cells/ck_cml2cmos.spice
.include cells/div2_tspc.spice

.param vhi={vcc-0.86} vlo={vcc-1.16} tedge=40p per=800p t0=1n

* supplies, converter on its own
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccd vccd 0 {vcc}
Vddd vddd 0 {vdd}
Vss vss 0 0

* bias cell, pd low
Iref vcc iref 100u
Rpd pd vss 1k
Xbias iref pd nb_clk nb_drv nb_mux nb_rt nb_ser vcc vdd vss bias

* clock level through 200 ohm rppd on each side
Vinp inp_src 0 PULSE({vlo} {vhi} {t0} {tedge} {tedge} {per/2-tedge} {per})
Vinn inn_src 0 PULSE({vhi} {vlo} {t0} {tedge} {tedge} {per/2-tedge} {per})
XRinp inp_src inp vss rppd w=1e-6 l=0.503e-6 m=1 b=0
XRinn inn_src inn vss rppd w=1e-6 l=0.503e-6 m=1 b=0

Xdut inp inn out nb_clk vccd vddd vss ck_cml2cmos

* first tspc divider, the two rst_sync flops and 100 um of clock wire
Rrstn vdd rstn 10k
Xdiv out rstn q qb vdd vss div2_tspc
Xff1 f1 f1b out f1b rstn vdd vss sg13g2_dfrbp_1
Xff2 f2 f2b out f2b rstn vdd vss sg13g2_dfrbp_1
Cw1 out vss 30f

.control
set num_threads=1
* plain operating point, since after optran the bias cell's nb_clk decays to a few millivolts
tran 1p 16n 0 2p

meas tran vddv find v(vdd) at=1n > /dev/null
let half = 0.5*vddv
let vin = v(inp) - v(inn)

* delay from the input crossing
meas tran tin_r when vin=0 rise=1 td=10n
meas tran tout_r when v(out)=half rise=1 td=$&tin_r
meas tran tin_f when vin=0 fall=1 td=$&tin_r
meas tran tout_f when v(out)=half fall=1 td=$&tin_f
let delay_rise_ps = (tout_r - tin_r)*1e12
let delay_fall_ps = (tout_f - tin_f)*1e12
let delay_ps = 0.5*(delay_rise_ps + delay_fall_ps)

* duty over four periods, input and output
meas tran tr_a when v(out)=half rise=1 td=11n
meas tran tf_a when v(out)=half fall=1 td=$&tr_a
meas tran tr_e when v(out)=half rise=5 td=11n
let duty_pct = 100*(tf_a - tr_a)/((tr_e - tr_a)/4)
meas tran in_a when vin=0 rise=1 td=11n
meas tran in_f when vin=0 fall=1 td=$&in_a
meas tran in_e when vin=0 rise=5 td=11n
let duty_in_pct = 100*(in_f - in_a)/((in_e - in_a)/4)

* output levels and edges
meas tran out_max max v(out) from=11n to=16n
meas tran out_min min v(out) from=11n to=16n
let v10 = 0.1*vddv
let v90 = 0.9*vddv
meas tran t10r when v(out)=$&v10 rise=1 td=11n
meas tran t90r when v(out)=$&v90 rise=1 td=$&t10r
meas tran t90f when v(out)=$&v90 fall=1 td=11n
meas tran t10f when v(out)=$&v10 fall=1 td=$&t90f
let rise_ps = (t90r - t10r)*1e12
let fall_ps = (t10f - t90f)*1e12

* level shift and tail headroom
meas tran gp_max max v(xdut.gp) from=11n to=16n
meas tran gp_min min v(xdut.gp) from=11n to=16n
meas tran ta_min min v(xdut.ta) from=11n to=16n
meas tran ta_max max v(xdut.ta) from=11n to=16n
meas tran tb_min min v(xdut.tb) from=11n to=16n

* the load divides
meas tran q_r1 when v(q)=half rise=2 td=8n
meas tran q_r2 when v(q)=half rise=4 td=8n
let load_q_period_ns = (q_r2 - q_r1)/2/1n

* currents of the converter, and what it draws from each clock line
meas tran idd avg i(Vddd) from=11.6n to=15.6n
meas tran icc avg i(Vccd) from=11.6n to=15.6n
meas tran iinp avg i(Vinp) from=11.6n to=15.6n
let vdd_ma = -idd*1e3
let vcc_ma = -icc*1e3
let clock_line_ua = -iinp*1e6

* every lv mos terminal lies between vss and the highest of these nets, whole run
let lvhi = vector(12)
let lvhi[0] = vecmax(v(vddd))
let lvhi[1] = vecmax(v(xdut.gp))
let lvhi[2] = vecmax(v(xdut.gn))
let lvhi[3] = vecmax(v(xdut.ta))
let lvhi[4] = vecmax(v(xdut.tb))
let lvhi[5] = vecmax(v(xdut.da))
let lvhi[6] = vecmax(v(xdut.db))
let lvhi[7] = vecmax(v(xdut.oa))
let lvhi[8] = vecmax(v(xdut.ob))
let lvhi[9] = vecmax(v(xdut.a1))
let lvhi[10] = vecmax(v(xdut.b1))
let lvhi[11] = vecmax(v(out))
let lvlo = vector(3)
let lvlo[0] = 0
let lvlo[1] = vecmin(v(out))
let lvlo[2] = vecmin(v(xdut.bx))
let mos_max_v = vecmax(lvhi) - vecmin(lvlo)

echo ck_cml2cmos.delay_rise_ps = $&delay_rise_ps
echo ck_cml2cmos.delay_fall_ps = $&delay_fall_ps
echo ck_cml2cmos.delay_ps = $&delay_ps
echo ck_cml2cmos.duty_pct = $&duty_pct
echo ck_cml2cmos.duty_in_pct = $&duty_in_pct
echo ck_cml2cmos.out_high_v = $&out_max
echo ck_cml2cmos.out_low_v = $&out_min
echo ck_cml2cmos.rise_10_90_ps = $&rise_ps
echo ck_cml2cmos.fall_90_10_ps = $&fall_ps
echo ck_cml2cmos.gp_high_v = $&gp_max
echo ck_cml2cmos.gp_low_v = $&gp_min
echo ck_cml2cmos.ta_min_v = $&ta_min
echo ck_cml2cmos.ta_max_v = $&ta_max
echo ck_cml2cmos.tb_min_v = $&tb_min
echo ck_cml2cmos.load_q_period_ns = $&load_q_period_ns
echo ck_cml2cmos.vdd_ma = $&vdd_ma
echo ck_cml2cmos.vcc_ma = $&vcc_ma
echo ck_cml2cmos.clock_line_ua = $&clock_line_ua
echo ck_cml2cmos.mos_max_v = $&mos_max_v
.endc
.end
