* rst_sync testbench
.include corner.spice
.include cells/rst_sync.spice
.include cells/div2_tspc.spice

.param trel=6n tidle=1

* supplies
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vss vss 0 0

* tail bias, two diode-connected units on 100 uA
Iref vcc nb pwl(0 100u {tidle} 100u {tidle+200p} 0)
Xnb nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* 5 GHz clock, clock level, 50 ohm a side
Vckc ckc vcc -1
Vckp ckp_src ckc PULSE(-0.15 0.15 2.2n 20p 20p 80p 200p)
Vckn ckn_src ckc PULSE(0.15 -0.15 2.2n 20p 20p 80p 200p)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

* rst_n, released at trel and asserted 8 ns later
Vrst rst_src 0 PWL(0 0 {trel} 0 {trel+100p} {vdd} {trel+8n} {vdd} {trel+8.1n} 0)
Rrst rst_src rst_a 1k
Xrb rst_n rst_a vdd vss sg13g2_buf_2
Cw1 rst_n 0 20f

* ck1g25 stays still until the CML dividers run, taken here as 1.5 ns after release
Vck1 ck1_src 0 PULSE(0 {vdd} {trel+1.5n} 50p 50p 350p 800p)
Rck1 ck1_src ck1_a 100
Xcb ck1g25 ck1_a vdd vss sg13g2_buf_4

Xdut rst_n ckp ckn ck1g25 rstp rstn rtspc_n nb vcc vdd vss rst_sync

* two div2_cml reset inputs
XRa1 vcc ca1 vss rppd w=1e-6 l=2.63e-6 m=1 b=0
XRa2 vcc ca2 vss rppd w=1e-6 l=2.63e-6 m=1 b=0
XQa1 ca1 rstp ea vss npn13G2 Nx=1
XQa2 ca2 rstn ea vss npn13G2 Nx=1
XRa3 ea vss vss rppd w=1e-6 l=13.8e-6 m=1 b=0
XRb1 vcc cb1 vss rppd w=1e-6 l=2.63e-6 m=1 b=0
XRb2 vcc cb2 vss rppd w=1e-6 l=2.63e-6 m=1 b=0
XQb1 cb1 rstp eb vss npn13G2 Nx=1
XQb2 cb2 rstn eb vss npn13G2 Nx=1
XRb3 eb vss vss rppd w=1e-6 l=13.8e-6 m=1 b=0

* TSPC dividers on rtspc_n
Xd1 ck1g25 rtspc_n q1 qb1 vdd vss div2_tspc
Xd2 q1 rtspc_n q2 qb2 vdd vss div2_tspc
Xd3 q2 rtspc_n q3 qb3 vdd vss div2_tspc

.control
set num_threads=1
let delay_min = 1
let delay_max = 0
let edges_min = 99
let edges_max = 0
let rt_edge_min = 99
let rt_edge_max = 0
let phase = 0
while phase < 8
  let release = 6n + phase*25p
  alterparam trel = $&release
  reset
  tran 5p 15.5n
  meas tran vdd_final find v(vdd) at=2.5n > /dev/null
  let half = 0.5*vdd_final
  let vck = v(ckp) - v(ckn)
  let vrst = v(rstp) - v(rstn)

  * held before release
  meas tran t_rel when v(rst_n)=$&half rise=1 > /dev/null
  let before = t_rel - 50p
  meas tran held find vrst at=$&before > /dev/null

  * release, the ckp edge behind it and the edge count from rst_n
  meas tran t_out when vrst=0 fall=1 from=$&t_rel > /dev/null
  let early = t_out - 200p
  meas tran t_edge when vck=0 rise=LAST from=$&early to=$&t_out > /dev/null
  meas tran t_first when vck=0 rise=1 from=$&t_rel > /dev/null
  let delay = t_out - t_edge
  let edges = floor((t_edge - t_first)/200p + 0.5) + 1
  let lead = t_first - t_rel

  * rtspc_n against the rising edges of ck1g25
  meas tran t_rt when v(rtspc_n)=$&half rise=1 from=$&t_rel > /dev/null
  meas tran t_ck2 when v(ck1g25)=$&half rise=2 from=$&t_rel > /dev/null
  meas tran t_ck3 when v(ck1g25)=$&half rise=3 from=$&t_rel > /dev/null
  meas tran t_q1 when v(q1)=$&half rise=1 from=$&t_rel > /dev/null
  let rt_after_ck2 = t_rt - t_ck2
  let rt_before_ck3 = t_ck3 - t_rt
  let q1_after_ck3 = t_q1 - t_ck3
  let rt_edge = 2
  if rt_after_ck2 < 0
    let rt_edge = 1
  end
  if rt_before_ck3 < 0
    let rt_edge = 3
  end

  echo phase$&phase release = $&t_rel held = $&held edges = $&edges ck_to_rst = $&delay rst_n_to_next_edge = $&lead
  echo phase$&phase rtspc_n_edge = $&rt_edge rt_after_ck2 = $&rt_after_ck2 q1_after_ck3 = $&q1_after_ck3

  if delay < delay_min
    let delay_min = delay
  end
  if delay > delay_max
    let delay_max = delay
  end
  if edges < edges_min
    let edges_min = edges
  end
  if edges > edges_max
    let edges_max = edges
  end
  if rt_edge < rt_edge_min
    let rt_edge_min = rt_edge
  end
  if rt_edge > rt_edge_max
    let rt_edge_max = rt_edge
  end
  let phase = phase + 1
end

* assertion, from the last run
meas tran t_fall when v(rst_n)=$&half fall=1 > /dev/null
meas tran t_assert when vrst=0 rise=1 from=$&t_fall > /dev/null
meas tran t_rt_fall when v(rtspc_n)=$&half fall=1 from=$&t_fall > /dev/null
let assert_delay = t_assert - t_fall
let rt_assert_delay = t_rt_fall - t_fall
echo assert_delay = $&assert_delay
echo rtspc_n_assert_delay = $&rt_assert_delay

* summary over the phases
echo ck_to_rst_min = $&delay_min
echo ck_to_rst_max = $&delay_max
echo edges_min = $&edges_min
echo edges_max = $&edges_max
echo rtspc_n_edge_min = $&rt_edge_min
echo rtspc_n_edge_max = $&rt_edge_max

* device stress over the last run
let vce_data = vecmax(v(rstn) - v(xdut.sed))
let vce_data2 = vecmax(v(rstp) - v(xdut.sed))
let vce_clock = vecmax(v(xdut.sed) - v(xdut.st))
let vce_clock2 = vecmax(v(xdut.seh) - v(xdut.st))
let vce_master = vecmax(v(xdut.mn) - v(xdut.med))
let vce_master2 = vecmax(v(xdut.mp) - v(xdut.med))
let vce_master_clock = vecmax(v(xdut.med) - v(xdut.mt))
echo vce_slave_data_max = $&vce_data $&vce_data2
echo vce_slave_clock_max = $&vce_clock $&vce_clock2
echo vce_master_max = $&vce_master $&vce_master2 $&vce_master_clock
let sink_drain = vecmax(v(xdut.st))
let sink_drain_master = vecmax(v(xdut.mt))
let level_drain = vecmax(v(xdut.e1))
echo sink_drain_max = $&sink_drain $&sink_drain_master
echo level_drain_max = $&level_drain

* idle: tails off with rst_n low. The reference falls to zero within the run, since an operating point
* found with the tails already off did not converge at fast_hot_low.
alterparam tidle = 0.5n
reset
tran 5p 3.5n
let window = time ge 1.5n
let idle_level_drain = vecmax(v(xdut.e1) * window)
let idle_level_drain2 = vecmax(v(xdut.e2) * window)
let idle_level_vce = vecmax((v(xdut.lvn) - v(xdut.e1)) * window)
let idle_level_vce2 = vecmax((v(xdut.lvp) - v(xdut.e2)) * window)
let idle_sink_drain = vecmax(v(xdut.st) * window)
let idle_sink_drain2 = vecmax(v(xdut.mt) * window)
echo idle_level_drain_max = $&idle_level_drain $&idle_level_drain2
echo idle_level_vce_max = $&idle_level_vce $&idle_level_vce2
echo idle_sink_drain_max = $&idle_sink_drain $&idle_sink_drain2
.endc
.end
