bias block testbench
.include corner.spice
.include cells/bias.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u

* idle until 100 ns, then awake
vpd pdsrc 0 pulse({vdd} 0 100n 200p 200p 10u 20u)
rpd pdsrc pd 1k

xbias iref pd nb_clk nb_dat vcc vdd 0 bias

* the lane's data-path tails, 500 units held at a typical tail voltage
vload dload 0 0.6
xload dload nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=500

* single units and m=8, m=24 groups at 0.3, 0.6 and 1.0 V on each net
vclk03 dclk03 0 0.3
vclk03m1 dclk03 sclk03m1 0
xclk03m1 sclk03m1 nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vclk03m8 dclk03 sclk03m8 0
xclk03m8 sclk03m8 nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8
vclk03m24 dclk03 sclk03m24 0
xclk03m24 sclk03m24 nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=24
vclk06 dclk06 0 0.6
vclk06m1 dclk06 sclk06m1 0
xclk06m1 sclk06m1 nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vclk06m8 dclk06 sclk06m8 0
xclk06m8 sclk06m8 nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8
vclk06m24 dclk06 sclk06m24 0
xclk06m24 sclk06m24 nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=24
vclk10 dclk10 0 1.0
vclk10m1 dclk10 sclk10m1 0
xclk10m1 sclk10m1 nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vclk10m8 dclk10 sclk10m8 0
xclk10m8 sclk10m8 nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8
vclk10m24 dclk10 sclk10m24 0
xclk10m24 sclk10m24 nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=24
vdat03 ddat03 0 0.3
vdat03m1 ddat03 sdat03m1 0
xdat03m1 sdat03m1 nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vdat03m8 ddat03 sdat03m8 0
xdat03m8 sdat03m8 nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8
vdat03m24 ddat03 sdat03m24 0
xdat03m24 sdat03m24 nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=24
vdat06 ddat06 0 0.6
vdat06m1 ddat06 sdat06m1 0
xdat06m1 sdat06m1 nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vdat06m8 ddat06 sdat06m8 0
xdat06m8 sdat06m8 nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8
vdat06m24 ddat06 sdat06m24 0
xdat06m24 sdat06m24 nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=24
vdat10 ddat10 0 1.0
vdat10m1 ddat10 sdat10m1 0
xdat10m1 sdat10m1 nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vdat10m8 ddat10 sdat10m8 0
xdat10m8 sdat10m8 nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8
vdat10m24 ddat10 sdat10m24 0
xdat10m24 sdat10m24 nb_dat 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=24

.control
set num_threads=1
tran 100p 2u

* current a unit at the end of the run, in uA
meas tran i_clk_03_m1 avg i(vclk03m1) from=1.9u to=2u
let unit_ua_clk_03_m1 = i_clk_03_m1 / 1 * 1e6
echo "unit_ua_clk_03_m1 = $&unit_ua_clk_03_m1"
meas tran i_clk_03_m8 avg i(vclk03m8) from=1.9u to=2u
let unit_ua_clk_03_m8 = i_clk_03_m8 / 8 * 1e6
echo "unit_ua_clk_03_m8 = $&unit_ua_clk_03_m8"
meas tran i_clk_03_m24 avg i(vclk03m24) from=1.9u to=2u
let unit_ua_clk_03_m24 = i_clk_03_m24 / 24 * 1e6
echo "unit_ua_clk_03_m24 = $&unit_ua_clk_03_m24"
meas tran i_clk_06_m1 avg i(vclk06m1) from=1.9u to=2u
let unit_ua_clk_06_m1 = i_clk_06_m1 / 1 * 1e6
echo "unit_ua_clk_06_m1 = $&unit_ua_clk_06_m1"
meas tran i_clk_06_m8 avg i(vclk06m8) from=1.9u to=2u
let unit_ua_clk_06_m8 = i_clk_06_m8 / 8 * 1e6
echo "unit_ua_clk_06_m8 = $&unit_ua_clk_06_m8"
meas tran i_clk_06_m24 avg i(vclk06m24) from=1.9u to=2u
let unit_ua_clk_06_m24 = i_clk_06_m24 / 24 * 1e6
echo "unit_ua_clk_06_m24 = $&unit_ua_clk_06_m24"
meas tran i_clk_10_m1 avg i(vclk10m1) from=1.9u to=2u
let unit_ua_clk_10_m1 = i_clk_10_m1 / 1 * 1e6
echo "unit_ua_clk_10_m1 = $&unit_ua_clk_10_m1"
meas tran i_clk_10_m8 avg i(vclk10m8) from=1.9u to=2u
let unit_ua_clk_10_m8 = i_clk_10_m8 / 8 * 1e6
echo "unit_ua_clk_10_m8 = $&unit_ua_clk_10_m8"
meas tran i_clk_10_m24 avg i(vclk10m24) from=1.9u to=2u
let unit_ua_clk_10_m24 = i_clk_10_m24 / 24 * 1e6
echo "unit_ua_clk_10_m24 = $&unit_ua_clk_10_m24"
meas tran i_dat_03_m1 avg i(vdat03m1) from=1.9u to=2u
let unit_ua_dat_03_m1 = i_dat_03_m1 / 1 * 1e6
echo "unit_ua_dat_03_m1 = $&unit_ua_dat_03_m1"
meas tran i_dat_03_m8 avg i(vdat03m8) from=1.9u to=2u
let unit_ua_dat_03_m8 = i_dat_03_m8 / 8 * 1e6
echo "unit_ua_dat_03_m8 = $&unit_ua_dat_03_m8"
meas tran i_dat_03_m24 avg i(vdat03m24) from=1.9u to=2u
let unit_ua_dat_03_m24 = i_dat_03_m24 / 24 * 1e6
echo "unit_ua_dat_03_m24 = $&unit_ua_dat_03_m24"
meas tran i_dat_06_m1 avg i(vdat06m1) from=1.9u to=2u
let unit_ua_dat_06_m1 = i_dat_06_m1 / 1 * 1e6
echo "unit_ua_dat_06_m1 = $&unit_ua_dat_06_m1"
meas tran i_dat_06_m8 avg i(vdat06m8) from=1.9u to=2u
let unit_ua_dat_06_m8 = i_dat_06_m8 / 8 * 1e6
echo "unit_ua_dat_06_m8 = $&unit_ua_dat_06_m8"
meas tran i_dat_06_m24 avg i(vdat06m24) from=1.9u to=2u
let unit_ua_dat_06_m24 = i_dat_06_m24 / 24 * 1e6
echo "unit_ua_dat_06_m24 = $&unit_ua_dat_06_m24"
meas tran i_dat_10_m1 avg i(vdat10m1) from=1.9u to=2u
let unit_ua_dat_10_m1 = i_dat_10_m1 / 1 * 1e6
echo "unit_ua_dat_10_m1 = $&unit_ua_dat_10_m1"
meas tran i_dat_10_m8 avg i(vdat10m8) from=1.9u to=2u
let unit_ua_dat_10_m8 = i_dat_10_m8 / 8 * 1e6
echo "unit_ua_dat_10_m8 = $&unit_ua_dat_10_m8"
meas tran i_dat_10_m24 avg i(vdat10m24) from=1.9u to=2u
let unit_ua_dat_10_m24 = i_dat_10_m24 / 24 * 1e6
echo "unit_ua_dat_10_m24 = $&unit_ua_dat_10_m24"

* settling of a data-path unit within 1 % after pd falls
meas tran pd_fall when v(pd)={vdd/2} fall=1
meas tran i_final find i(vdat06m1) at=2u
let settle_error = abs(i(vdat06m1) - i_final) / i_final
meas tran t_last when settle_error=0.01 fall=last
let nb_dat_settle_ns = (t_last - pd_fall) * 1e9
echo "nb_dat_settle_ns = $&nb_dat_settle_ns"

* the clock path while the data path wakes: largest change of a clock unit
meas tran i_clk_final find i(vclk06m1) at=2u
let clk_error = abs(i(vclk06m1) - i_clk_final) / i_clk_final * 100
meas tran clk_disturbance_pct max clk_error from=100n to=2u

* idle
meas tran unit_idle_clk avg i(vclk06m1) from=80n to=100n
meas tran unit_idle_dat avg i(vdat06m1) from=80n to=100n
meas tran nb_dat_idle avg v(nb_dat) from=80n to=100n
* the hv cascode of the copy, and the lv copy drain below it
let cascode_vds = v(xbias.mir) - v(xbias.casc)
meas tran cascode_vds_idle avg cascode_vds from=80n to=100n
meas tran cascode_vds_awake avg cascode_vds from=1.9u to=2u
meas tran cascode_vds_max max cascode_vds from=0 to=2u
meas tran copy_drain_max max v(xbias.casc) from=0 to=2u
meas tran icc_idle avg i(vcc) from=80n to=100n
meas tran icc_awake avg i(vcc) from=1.9u to=2u
meas tran nb_clk_v avg v(nb_clk) from=1.9u to=2u
meas tran nb_dat_v avg v(nb_dat) from=1.9u to=2u
.endc
.end
