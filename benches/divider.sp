* divider chain from an I clock buffer, 8 GHz ring clock then the ring's top frequency, started from a vcc ramp
.include ../circuits/rx_bias.sp
.include ../circuits/clk_buffer.sp
.include ../circuits/cml_div2.sp
.include ../circuits/cml_sampler.sp
.include ../circuits/cml_latch.sp
.param fin=8g cycles=60 ftop=13.8g tramp=1n tclock=0 vdd_start={vdd}

* SUPPLIES
* vcc ramps with the clock already running, so every divider starts from the
* state the ramp leaves. The device-limit run at the end ramps both supplies
* over 100 ns with the clock held instead. Both ramps are raised cosines,
* because a straight ramp stops followers with a time step too small at -40 C.
vvcc vcc 0 pwl(0 0 {0.125*tramp} {0.03806*vcc} {0.25*tramp} {0.14645*vcc} {0.375*tramp} {0.30866*vcc}
+ {0.5*tramp} {0.5*vcc} {0.625*tramp} {0.69134*vcc} {0.75*tramp} {0.85355*vcc} {0.875*tramp} {0.96194*vcc} {tramp} {vcc})
vvdd vdd 0 pwl(0 {vdd_start} {0.125*tramp} {vdd_start+0.03806*(vdd-vdd_start)} {0.25*tramp} {vdd_start+0.14645*(vdd-vdd_start)}
+ {0.375*tramp} {vdd_start+0.30866*(vdd-vdd_start)} {0.5*tramp} {vdd_start+0.5*(vdd-vdd_start)}
+ {0.625*tramp} {vdd_start+0.69134*(vdd-vdd_start)} {0.75*tramp} {vdd_start+0.85355*(vdd-vdd_start)}
+ {0.875*tramp} {vdd_start+0.96194*(vdd-vdd_start)} {tramp} {vdd})
vm_bias vcc vcc_bias 0
vm_buf vcc vcc_buf 0
vm_div1 vcc vcc_div1 0
vm_div2 vcc vcc_div2 0
vm_div3 vcc vcc_div3 0
vm_load vcc vcc_load 0
xbias ibias vtcm vcc_bias vdd 0 rx_bias

* RING CLOCK
* Data level under vcc, 300 mV single-ended, 20 ps edges, 50 ohm a side. The
* first source gives 60 periods at 8 GHz and then rests, and the second one
* carries on at ftop, above the highest band of the ring at every corner
* (13.51 GHz at ff_cold from osc), so every divider must toggle there too.
vsp srcp srcp_top pulse(-0.3 0 {tclock} 20p 20p {0.5/fin-20p} {1/fin} {cycles})
vsp_top srcp_top vcc pulse(0 0.3 {tclock+cycles/fin} 20p 20p {0.5/ftop-20p} {1/ftop})
vsn srcn srcn_top pulse(0 -0.3 {tclock} 20p 20p {0.5/fin-20p} {1/fin} {cycles})
vsn_top srcn_top vcc pulse(0 -0.3 {tclock+cycles/fin} 20p 20p {0.5/ftop-20p} {1/ftop})
rsp srcp inp 50
rsn srcn inn 50
xcinp inp 0 cparasitic c=15f                 $ 100 um from the ring
xcinn inn 0 cparasitic c=15f

* I CLOCK BUFFER
xbuf inp inn ckp ckn ibias vcc_buf 0 clk_buffer
xcckp ckp 0 cparasitic c=30f                 $ 200 um to the samplers
xcckn ckn 0 cparasitic c=30f

* I CLOCK LOADS
* D0 and D1 samplers, their slaves in antiphase and four latches of the edge
* decimator's 1 GHz retiming and capture, on static data. The decimator takes
* three or four latches of one or two units on I, so all four carry two. The
* first one retimes the last divider's master tap.
vdlo dlo vcc_load -0.3
xd0 vcc_load dlo ckp ckn d0p d0n ibias vcc_load 0 cml_sampler
xd1 vcc_load dlo ckn ckp d1p d1n ibias vcc_load 0 cml_sampler
xd0s vcc_load dlo ckn ckp d0sp d0sn ibias vcc_load 0 cml_latch units=2
xd1s vcc_load dlo ckp ckn d1sp d1sn ibias vcc_load 0 cml_latch units=2
xdec0 m3p m3n ckp ckn r0p r0n ibias vcc_load 0 cml_latch units=2
xdec1 vcc_load dlo ckn ckp r1p r1n ibias vcc_load 0 cml_latch units=2
xdec2 vcc_load dlo ckp ckn r2p r2n ibias vcc_load 0 cml_latch units=2
xdec3 vcc_load dlo ckn ckp r3p r3n ibias vcc_load 0 cml_latch units=2

* DIVIDER CHAIN
xdiv1 ckp ckn i1p i1n q1p q1n m1p m1n ibias vcc_div1 0 cml_div2
xdiv2 i1p i1n i2p i2n q2p q2n m2p m2n ibias vcc_div2 0 cml_div2 follow_q=0.1
xdiv3 i2p i2n i3p i3n q3p q3n m3p m3n ibias vcc_div3 0 cml_div2 follow_q=0.1

* DIVIDER LOADS
* 4 GHz: two demux12 (six latch clock inputs of about 4 fF) and 300 um of wire.
* 2 GHz and 1 GHz: four demux14 (twelve to sixteen latch clock inputs of
* about 4 fF), the edge decimator, a cml2cmos and 700 um of wire.
xc1p i1p 0 cparasitic c=80f
xc1n i1n 0 cparasitic c=80f
xc2p i2p 0 cparasitic c=200f
xc2n i2n 0 cparasitic c=200f
xc3p i3p 0 cparasitic c=200f
xc3n i3n 0 cparasitic c=200f
xcq1p q1p 0 cparasitic c=10f
xcq1n q1n 0 cparasitic c=10f
xcq2p q2p 0 cparasitic c=10f
xcq2n q2n 0 cparasitic c=10f
xcq3p q3p 0 cparasitic c=10f
xcq3n q3n 0 cparasitic c=10f
xcm3p m3p 0 cparasitic c=30f                 $ tap to the decimator and the word clock's shifter, 200 um
xcm3n m3n 0 cparasitic c=30f

.control
set num_threads=1
tran 0.5p 9n 0 2p

* OUTPUT FREQUENCIES
* Whole periods after the chain has settled, from 5 ns.
meas tran ta1 when v(i1p)=v(i1n) rise=1 td=5n
meas tran tb1 when v(i1p)=v(i1n) rise=5 td=5n
meas tran ta2 when v(i2p)=v(i2n) rise=1 td=5n
meas tran tb2 when v(i2p)=v(i2n) rise=3 td=5n
meas tran ta3 when v(i3p)=v(i3n) rise=1 td=5n
meas tran tb3 when v(i3p)=v(i3n) rise=2 td=5n
let f_div1_ghz = 4e-9/(tb1-ta1)
let f_div2_ghz = 2e-9/(tb2-ta2)
let f_div3_ghz = 1e-9/(tb3-ta3)
print f_div1_ghz f_div2_ghz f_div3_ghz

* TOP FREQUENCY
* From 0.3 ns after the clock moves to ftop (7.5 ns), each output against the
* source's own period. A stopped divider fails its measure. One that runs at
* the wrong ratio fails top_toggle_missed, which nothing crosses.
meas tran tsa when v(srcp)=v(srcn) rise=1 td=7.8n
meas tran tsb when v(srcp)=v(srcn) rise=9 td=7.8n
meas tran tta1 when v(i1p)=v(i1n) rise=1 td=7.8n
meas tran ttb1 when v(i1p)=v(i1n) rise=3 td=7.8n
meas tran tta2 when v(i2p)=v(i2n) rise=1 td=7.8n
meas tran ttb2 when v(i2p)=v(i2n) rise=2 td=7.8n
meas tran tta3 when v(i3p)=v(i3n) rise=1 td=7.8n
meas tran ttb3 when v(i3p)=v(i3n) rise=2 td=7.8n
let top_clock_ghz = 8e-9/(tsb-tsa)
let top_div1_ghz = 2e-9/(ttb1-tta1)
let top_div2_ghz = 1e-9/(ttb2-tta2)
let top_div3_ghz = 1e-9/(ttb3-tta3)
let top_error_pct = 100*max(abs(2*top_div1_ghz/top_clock_ghz-1),max(abs(4*top_div2_ghz/top_clock_ghz-1),abs(8*top_div3_ghz/top_clock_ghz-1)))
if top_error_pct > 1
  meas tran top_toggle_missed when v(i1p)=10
  let top_error_pct = top_toggle_missed
end
print top_clock_ghz top_div1_ghz top_div2_ghz top_div3_ghz top_error_pct

* CLOCK EDGES
* At the sampler clock inputs, 20 to 80% of the swing.
meas tran ck_max max v(ckp) from=5n to=7n
meas tran ck_min min v(ckp) from=5n to=7n
let ck_swing_mv = 1e3*(ck_max-ck_min)
let ck_cm_v = (ck_max+ck_min)/2
let ck_lo = ck_min+0.2*(ck_max-ck_min)
let ck_hi = ck_min+0.8*(ck_max-ck_min)
meas tran ck_r0 when v(ckp)=$&ck_lo rise=1 td=5n
meas tran ck_r1 when v(ckp)=$&ck_hi rise=1 td=$&ck_r0
meas tran ck_f0 when v(ckp)=$&ck_hi fall=1 td=5n
meas tran ck_f1 when v(ckp)=$&ck_lo fall=1 td=$&ck_f0
let ck_rise_ps = 1e12*(ck_r1-ck_r0)
let ck_fall_ps = 1e12*(ck_f1-ck_f0)
print ck_swing_mv ck_cm_v ck_rise_ps ck_fall_ps

* OUTPUT LEVELS
meas tran i1_max max v(i1p) from=5n to=7n
meas tran i1_min min v(i1p) from=5n to=7n
meas tran i2_max max v(i2p) from=5n to=7n
meas tran i2_min min v(i2p) from=5n to=7n
meas tran i3_max max v(i3p) from=5n to=7n
meas tran i3_min min v(i3p) from=5n to=7n
let div1_swing_mv = 1e3*(i1_max-i1_min)
let div2_swing_mv = 1e3*(i2_max-i2_min)
let div3_swing_mv = 1e3*(i3_max-i3_min)
let div1_cm_v = (i1_max+i1_min)/2
let div2_cm_v = (i2_max+i2_min)/2
let div3_cm_v = (i3_max+i3_min)/2
print div1_swing_mv div2_swing_mv div3_swing_mv div1_cm_v div2_cm_v div3_cm_v
let i2_lo = i2_min+0.2*(i2_max-i2_min)
let i2_hi = i2_min+0.8*(i2_max-i2_min)
meas tran i2_r0 when v(i2p)=$&i2_lo rise=1 td=5n
meas tran i2_r1 when v(i2p)=$&i2_hi rise=1 td=$&i2_r0
meas tran i2_f0 when v(i2p)=$&i2_hi fall=1 td=5n
meas tran i2_f1 when v(i2p)=$&i2_lo fall=1 td=$&i2_f0
let div2_rise_ps = 1e12*(i2_r1-i2_r0)
let div2_fall_ps = 1e12*(i2_f1-i2_f0)
print div2_rise_ps div2_fall_ps

* CLOCK TO OUTPUT DELAYS
* Each I output and the master tap toggle on the rising crossing of their
* clock pair, each Q output on the falling crossing. tap_delay_ps runs from
* the I clock at the loads to the last divider's master tap, and tap_setup_ps
* from the tap to the falling I crossing on which the decimator takes it.
meas tran t_src when v(inp)=v(inn) rise=1 td=6n
meas tran t_ck when v(ckp)=v(ckn) rise=1 td=$&t_src
let buf_delay_ps = 1e12*(t_ck-t_src)
meas tran t_i1 when v(i1p)=v(i1n) cross=1 td=$&t_ck
let div1_i_delay_ps = 1e12*(t_i1-t_ck)
meas tran t_ckf when v(ckp)=v(ckn) fall=1 td=$&t_ck
meas tran t_q1 when v(q1p)=v(q1n) cross=1 td=$&t_ckf
let div1_q_delay_ps = 1e12*(t_q1-t_ckf)
meas tran t_c2 when v(i1p)=v(i1n) rise=1 td=6n
meas tran t_i2 when v(i2p)=v(i2n) cross=1 td=$&t_c2
let div2_i_delay_ps = 1e12*(t_i2-t_c2)
meas tran t_c3 when v(i2p)=v(i2n) rise=1 td=5n
meas tran t_i3 when v(i3p)=v(i3n) cross=1 td=$&t_c3
meas tran t_m3 when v(m3p)=v(m3n) cross=1 td=$&t_c3
let div3_i_delay_ps = 1e12*(t_i3-t_c3)
let div3_tap_delay_ps = 1e12*(t_m3-t_c3)
let chain_delay_ps = buf_delay_ps+div1_i_delay_ps+div2_i_delay_ps+div3_i_delay_ps
let tap_delay_ps = div1_i_delay_ps+div2_i_delay_ps+div3_tap_delay_ps
meas tran t_take when v(ckp)=v(ckn) fall=1 td=$&t_m3
let tap_setup_ps = 1e12*(t_take-t_m3)
print buf_delay_ps div1_i_delay_ps div1_q_delay_ps div2_i_delay_ps div3_i_delay_ps div3_tap_delay_ps chain_delay_ps tap_delay_ps tap_setup_ps

* SUPPLY CURRENTS
meas tran i_bias avg i(vm_bias) from=5n to=7n
meas tran i_buf avg i(vm_buf) from=5n to=7n
meas tran i_div1 avg i(vm_div1) from=5n to=7n
meas tran i_div2 avg i(vm_div2) from=5n to=7n
meas tran i_div3 avg i(vm_div3) from=5n to=7n
meas tran i_vdd avg i(vvdd) from=5n to=7n
let bias_ma = 1e3*i_bias
let clk_buffer_ma = 1e3*i_buf
let div1_ma = 1e3*i_div1
let div2_ma = 1e3*i_div2
let div3_ma = 1e3*i_div3
let vdd_ma = abs(1e3*i_vdd)
print bias_ma clk_buffer_ma div1_ma div2_ma div3_ma vdd_ma

* TAIL HEADROOM
* Smallest collector to emitter voltage of the clocked tails from 5 ns on,
* read from a uniform copy of the run (0.5 ps a point).
linearize v(xbuf.tail) v(xbuf.tail_e) v(xdiv1.m_t) v(xdiv1.m_te) v(xdiv1.s_t) v(xdiv1.s_te) v(xd0.tail) v(xd0.te)
let settled = 10000
let last = length(time)-1
let vt_buf = v(xbuf.tail)-v(xbuf.tail_e)
let vt_m1 = v(xdiv1.m_t)-v(xdiv1.m_te)
let vt_s1 = v(xdiv1.s_t)-v(xdiv1.s_te)
let vt_lat = v(xd0.tail)-v(xd0.te)
let buf_tail_vce_min_v = vecmin(vt_buf[settled,last])
let div_tail_vce_min_v = min(vecmin(vt_m1[settled,last]),vecmin(vt_s1[settled,last]))
let latch_tail_vce_min_v = vecmin(vt_lat[settled,last])
print buf_tail_vce_min_v div_tail_vce_min_v latch_tail_vce_min_v
setplot tran1

* DEVICE LIMITS
* Largest collector to emitter voltage of any HBT in the buffer and the
* chain, one pair of nets for each device, over three spans: the clocked
* run's 1 ns start (the lane's own supply ramp, which rx_bias lags by a few
* ns, so the sinks start starved), the clocked run from 5 ns with the chain
* settled, and a second run that ramps vcc and vdd from 0 over 100 ns with
* the clock held.
set coll = ( xbuf.cn xbuf.cp xbuf.tail xbuf.tail_c vcc_buf vcc_buf ckp xbuf.sp_c ckn xbuf.sn_c )
set emit = ( xbuf.tail xbuf.tail xbuf.tail_c xbuf.tail_e ckp ckn xbuf.sp_c xbuf.sp_e xbuf.sn_c xbuf.sn_e )
set coll = ( $coll m1n m1p m1n m1p xdiv1.m_d xdiv1.m_h xdiv1.m_t xdiv1.sn xdiv1.sp xdiv1.sn xdiv1.sp xdiv1.s_d xdiv1.s_h xdiv1.s_t vcc_div1 vcc_div1 vcc_div1 vcc_div1 i1p xdiv1.pip_c i1n xdiv1.pin_c q1p xdiv1.pqp_c q1n xdiv1.pqn_c )
set emit = ( $emit xdiv1.m_d xdiv1.m_d xdiv1.m_h xdiv1.m_h xdiv1.m_t xdiv1.m_t xdiv1.m_te xdiv1.s_d xdiv1.s_d xdiv1.s_h xdiv1.s_h xdiv1.s_t xdiv1.s_t xdiv1.s_te i1p i1n q1p q1n xdiv1.pip_c xdiv1.pip_e xdiv1.pin_c xdiv1.pin_e xdiv1.pqp_c xdiv1.pqp_e xdiv1.pqn_c xdiv1.pqn_e )
set coll = ( $coll m2n m2p m2n m2p xdiv2.m_d xdiv2.m_h xdiv2.m_t xdiv2.sn xdiv2.sp xdiv2.sn xdiv2.sp xdiv2.s_d xdiv2.s_h xdiv2.s_t vcc_div2 vcc_div2 vcc_div2 vcc_div2 i2p xdiv2.pip_c i2n xdiv2.pin_c q2p xdiv2.pqp_c q2n xdiv2.pqn_c )
set emit = ( $emit xdiv2.m_d xdiv2.m_d xdiv2.m_h xdiv2.m_h xdiv2.m_t xdiv2.m_t xdiv2.m_te xdiv2.s_d xdiv2.s_d xdiv2.s_h xdiv2.s_h xdiv2.s_t xdiv2.s_t xdiv2.s_te i2p i2n q2p q2n xdiv2.pip_c xdiv2.pip_e xdiv2.pin_c xdiv2.pin_e xdiv2.pqp_c xdiv2.pqp_e xdiv2.pqn_c xdiv2.pqn_e )
set coll = ( $coll m3n m3p m3n m3p xdiv3.m_d xdiv3.m_h xdiv3.m_t xdiv3.sn xdiv3.sp xdiv3.sn xdiv3.sp xdiv3.s_d xdiv3.s_h xdiv3.s_t vcc_div3 vcc_div3 vcc_div3 vcc_div3 i3p xdiv3.pip_c i3n xdiv3.pin_c q3p xdiv3.pqp_c q3n xdiv3.pqn_c )
set emit = ( $emit xdiv3.m_d xdiv3.m_d xdiv3.m_h xdiv3.m_h xdiv3.m_t xdiv3.m_t xdiv3.m_te xdiv3.s_d xdiv3.s_d xdiv3.s_h xdiv3.s_h xdiv3.s_t xdiv3.s_t xdiv3.s_te i3p i3n q3p q3n xdiv3.pip_c xdiv3.pip_e xdiv3.pin_c xdiv3.pin_e xdiv3.pqp_c xdiv3.pqp_e xdiv3.pqn_c xdiv3.pqn_e )
let vce_run_v = 0
let vce_start_v = 0
let settled_part = time ge 5n
let k = 0
foreach c $coll
  let k = k + 1
  set e = $emit[$&k]
  let vce_now = vecmax((v($c) - v($e)) * settled_part - 10 * (1 - settled_part))
  if vce_now > vce_run_v
    let vce_run_v = vce_now
  end
  let vce_now = vecmax((v($c) - v($e)) * (1 - settled_part) - 10 * settled_part)
  if vce_now > vce_start_v
    let vce_start_v = vce_now
  end
end
set vce_run = $&vce_run_v
set vce_start = $&vce_start_v

* vdd ramps from 0 with vcc here, unlike the clocked run. Gear integration
* carries rx_bias's reference HBT through the ramp, where the trapezoidal rule
* stopped with a time step too small at ss_hot (61.8 ns).
alterparam tramp=100n
alterparam tclock=2u
alterparam vdd_start=0
reset
option method=gear
tran 0.1n 150n 0 0.5n
let vce_ramp_v = 0
let k = 0
foreach c $coll
  let k = k + 1
  set e = $emit[$&k]
  let vce_now = vecmax(v($c) - v($e))
  if vce_now > vce_ramp_v
    let vce_ramp_v = vce_now
  end
end
let vce_run_v = $vce_run
let vce_start_v = $vce_start
let vce_max_v = vce_ramp_v
if vce_run_v > vce_max_v
  let vce_max_v = vce_run_v
end
if vce_start_v > vce_max_v
  let vce_max_v = vce_start_v
end
print vce_start_v vce_run_v vce_ramp_v vce_max_v
.endc
.end
