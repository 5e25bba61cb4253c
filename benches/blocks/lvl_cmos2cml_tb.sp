* lvl_cmos2cml testbench
.include corner.spice
.include cells/bias.spice
.include cells/lvl_cmos2cml.spice
.include cells/latch_cml.spice

* supplies, converter on its own VCC source
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vccl vccl 0 {vcc}
Vss vss 0 0

* bias, data path powered down from 26 ns
Iref vcc iref 100u
Vpd pd_src 0 PWL(0 0 26n 0 26.2n {vdd})
Rpd pd_src pd 1k
Xbias iref pd nb_clk nb_drv nb_mux nb_rt nb_dat vcc vdd vss bias

* 1.25 Gb/s data through a kit buffer
Vin in_src 0 PWL(0 0 2800p 0 2860p {vdd} 3600p {vdd} 3660p 0 5200p 0 5260p {vdd} 6800p {vdd} 6860p 0
+ 7600p 0 7660p {vdd} 8400p {vdd} 8460p 0 9200p 0 9260p {vdd} 11600p {vdd} 11660p 0 14800p 0 14860p {vdd}
+ 18000p {vdd} 18060p 0 19600p 0 19660p {vdd} 20400p {vdd} 20460p 0 22800p 0 22860p {vdd} 24400p {vdd} 24460p 0)
Rin in_src in_a 200
Xdrv in in_a vdd vss sg13g2_buf_2
Cw1 in 0 5f

Xlvl in outp outn nb_dat vccl vdd vss lvl_cmos2cml

* latch_cml data input, 1.25 GHz clock
Vckp ckp_src vcc PULSE(-1.15 -0.85 1n 40p 40p 360p 800p)
Vckn ckn_src vcc PULSE(-0.85 -1.15 1n 40p 40p 360p 800p)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50
Xload outp outn ckp ckn lqp lqn nb_dat vcc vss latch_cml

.control
set num_threads=1
tran 1p 34n 0 5p
meas tran vddv find v(vdd) at=1n > /dev/null
let half = 0.5*vddv
meas tran vccv find v(vcc) at=1n > /dev/null
let vdiff = v(outp) - v(outn)

* settled levels, in low from 11.7 to 14.8 ns and high from 14.9 to 18 ns
meas tran outp_low find v(outp) at=14.6n
meas tran outn_high find v(outn) at=14.6n
meas tran outp_high find v(outp) at=17.8n
meas tran outn_low find v(outn) at=17.8n
let swing_p = outp_high - outp_low
let swing_n = outn_high - outn_low
let high_below_vcc = vccv - outp_high
let swing_offset = swing_p - swing_n
echo swing_p = $&swing_p
echo swing_n = $&swing_n
echo swing_offset = $&swing_offset
echo high_below_vcc = $&high_below_vcc
meas tran tail_in_low find v(xlvl.tail) at=14.6n
meas tran tail_in_high find v(xlvl.tail) at=17.8n
meas tran tail_min_in_low min v(xlvl.tail) from=12.5n to=14.8n
meas tran tail_min_in_high min v(xlvl.tail) from=15.5n to=18n
meas tran vcc_current avg i(Vccl) from=4n to=24n
meas tran vcc_idle_current avg i(Vccl) from=31n to=33n

* inverted copy for M2, input at VDD/2 to inb at VDD/2
meas tran inv_delay_rise trig v(in) val=$&half fall=3 targ v(xlvl.inb) val=$&half rise=3
meas tran inv_delay_fall trig v(in) val=$&half rise=3 targ v(xlvl.inb) val=$&half fall=3

* delays, input at VDD/2 to the differential zero crossing
meas tran delay_rise1 trig v(in) val=$&half rise=3 targ vdiff val=0 rise=3
meas tran delay_fall1 trig v(in) val=$&half fall=3 targ vdiff val=0 fall=3
meas tran delay_rise2 trig v(in) val=$&half rise=5 targ vdiff val=0 rise=5
meas tran delay_fall2 trig v(in) val=$&half fall=5 targ vdiff val=0 fall=5
meas tran delay_single trig v(in) val=$&half rise=2 targ vdiff val=0 rise=2
meas tran width_single trig vdiff val=0 rise=2 targ vdiff val=0 fall=2
meas tran out_rise trig vdiff val=-0.18 rise=4 targ vdiff val=0.18 rise=4
meas tran out_fall trig vdiff val=0.18 fall=4 targ vdiff val=-0.18 fall=4

* device stress, running and idle
let vce1 = v(outn) - v(xlvl.e1)
let vce2 = v(outp) - v(xlvl.e2)
meas tran vce_max1 max vce1
meas tran vce_max2 max vce2
meas tran vce_min1 min vce1 from=3n to=25n
meas tran vce_min2 min vce2 from=3n to=25n
meas tran lv_drain_max1 max v(xlvl.e1)
meas tran lv_drain_max2 max v(xlvl.e2)
let vdg1 = v(xlvl.e1) - v(in)
let vdg2 = v(xlvl.e2) - v(xlvl.inb)
let vds1 = v(xlvl.e1) - v(xlvl.tail)
let vds2 = v(xlvl.e2) - v(xlvl.tail)
meas tran lv_vdg_max1 max vdg1
meas tran lv_vdg_max2 max vdg2
meas tran lv_vds_max1 max vds1
meas tran lv_vds_max2 max vds2
meas tran idle_drain1 find v(xlvl.e1) at=33n
meas tran idle_drain2 find v(xlvl.e2) at=33n
meas tran idle_vce1 find vce1 at=33n
meas tran idle_vce2 find vce2 at=33n
meas tran idle_vdg1 find vdg1 at=33n
meas tran idle_vdg2 find vdg2 at=33n
meas tran ncas find v(xlvl.ncas) at=20n
.endc
.end
