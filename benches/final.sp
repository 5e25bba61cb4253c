final mux and predriver as drawn, into the driver and pads at FFE off, sending 1010 at 10 Gb/s

* the neighbours as schematics, since only the drawn block is judged here
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ffe_unit.spice
.include $ROOT/build/xschem/ffe_drv.spice
.include $ROOT/build/xschem/pad_esd.spice

* supplies, and the bias cell from a flat reference current (a DC source reads zero after optran)
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iref vcc iref pwl(0 100u 1 100u)
xbias iref 0 nb_clk nb nb_mux nb_rt nb_ser vcc vdd 0 bias

* retiming latch outputs: a holds ones and b zeros, so the clock alone sends 1010; 200 ohm sources that
* start balanced, since a data pair held with its collector low finds no operating point
vap sap 0 pwl(0 {vcc-0.15} 40p {vcc-0.15} 60p {vcc})
van san 0 pwl(0 {vcc-0.15} 40p {vcc-0.15} 60p {vcc-0.3})
vbp sbp 0 pwl(0 {vcc-0.15} 40p {vcc-0.15} 60p {vcc-0.3})
vbn sbn 0 pwl(0 {vcc-0.15} 40p {vcc-0.15} 60p {vcc})
rap sap ap 200
ran san an 200
rbp sbp bp 200
rbn sbn bn 200

* 5 GHz clock at a clock buffer's level (vcc-1.18 to vcc-0.88) with 20 ps edges, 100 ohm each side
vckp_mid sckp ckp1 {vcc-1.03}
vckp_hold ckp1 ckp2 pwl(0 0 40p 0 60p -0.15)
vckp_run ckp2 0 pulse(0 0.3 500p 20p 20p 80p 200p)
vckn_mid sckn ckn1 {vcc-1.03}
vckn_hold ckn1 ckn2 pwl(0 0 40p 0 60p 0.15)
vckn_run ckn2 0 pulse(0 -0.3 500p 20p 20p 80p 200p)
rckp sckp ckp 100
rckn sckn ckn 100

xdut ap an bp bn ckp ckn outp outn nb_mux vcc 0 mux_pdrv

* wire of about 50 um to the driver's pair, as in the lane
cwoutp outp 0 5f
cwoutn outn 0 5f

* the driver with every unit on main; the pre and post pairs carry no current at FFE off
vpre_p prep 0 {vcc-0.5}
vpre_n pren 0 {vcc-0.9}
xdrv prep pren outp outn prep pren txp txn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 nb vcc vdd 0 ffe_drv
xpadp txp vcc 0 pad_esd
xpadn txn vcc 0 pad_esd
rline txp txn 100

.control
set num_threads=1
tran 1p 4.6n
let vd = 1000 * (v(txp) - v(txn))
meas tran swing_1010_mvppd pp vd from=3.4n to=4.6n
.endc
.end
