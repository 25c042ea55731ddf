* athwart-lane samplers, retiming slaves, 1:2 demultiplexers and edge decimator
* Written by benches/make_sampler.py (python3 benches/make_sampler.py > benches/sampler.sp).
.include ../circuits/rx_bias.sp
.include ../circuits/cml_sampler.sp
.include ../circuits/cml_latch.sp
.include ../circuits/demux12.sp
.include ../circuits/edge_decimator.sp

* SUPPLIES
* Each block has its own zero-volt source, so its current can be read.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
v_bias vcc vcc_bias 0
v_samp vcc vcc_samp 0
v_dmx0 vcc vcc_dmx0 0
v_dmx1 vcc vcc_dmx1 0
v_dec vcc vcc_dec 0
v_load vcc vcc_load 0
xbias ibias vtcm vcc_bias vdd 0 rx_bias

* DATA
* PRBS7 (x^7 + x^6 + 1, seed 1111111), 140 bits at 16 Gb/s, 20 ps edges, 50 ohm a side
vdp_cm dp_cm 0 {vcc-0.3}
vdn_cm dn_cm 0 {vcc-0.3}
vdp_sig dp_src dp_cm PWL(
+ 0.000p 0.300 427.500p 0.300 447.500p 0.000 802.500p 0.000 822.500p 0.300 865.000p 0.300 885.000p 0.000 1177.500p 0.000
+ 1197.500p 0.300 1302.500p 0.300 1322.500p 0.000 1552.500p 0.000 1572.500p 0.300 1615.000p 0.300 1635.000p 0.000 1677.500p 0.000
+ 1697.500p 0.300 1740.000p 0.300 1760.000p 0.000 1927.500p 0.000 1947.500p 0.300 2177.500p 0.300 2197.500p 0.000 2302.500p 0.000
+ 2322.500p 0.300 2365.000p 0.300 2385.000p 0.000 2552.500p 0.000 2572.500p 0.300 2615.000p 0.300 2635.000p 0.000 2677.500p 0.000
+ 2697.500p 0.300 2802.500p 0.300 2822.500p 0.000 2927.500p 0.000 2947.500p 0.300 3115.000p 0.300 3135.000p 0.000 3177.500p 0.000
+ 3197.500p 0.300 3240.000p 0.300 3260.000p 0.000 3302.500p 0.000 3322.500p 0.300 3365.000p 0.300 3385.000p 0.000 3490.000p 0.000
+ 3510.000p 0.300 3802.500p 0.300 3822.500p 0.000 3865.000p 0.000 3885.000p 0.300 3927.500p 0.300 3947.500p 0.000 4177.500p 0.000
+ 4197.500p 0.300 4365.000p 0.300 4385.000p 0.000 4552.500p 0.000 4572.500p 0.300 4615.000p 0.300 4635.000p 0.000 4740.000p 0.000
+ 4760.000p 0.300 4802.500p 0.300 4822.500p 0.000 4927.500p 0.000 4947.500p 0.300 5052.500p 0.300 5072.500p 0.000 5115.000p 0.000
+ 5135.000p 0.300 5240.000p 0.300 5260.000p 0.000 5302.500p 0.000 5322.500p 0.300 5365.000p 0.300 5385.000p 0.000 5427.500p 0.000
+ 5447.500p 0.300 5552.500p 0.300 5572.500p 0.000 5615.000p 0.000 5635.000p 0.300 5865.000p 0.300 5885.000p 0.000 5927.500p 0.000
+ 5947.500p 0.300 6052.500p 0.300 6072.500p 0.000 6240.000p 0.000 6260.000p 0.300 6365.000p 0.300 6385.000p 0.000 6427.500p 0.000
+ 6447.500p 0.300 6490.000p 0.300 6510.000p 0.000 6615.000p 0.000 6635.000p 0.300 6677.500p 0.300 6697.500p 0.000 6740.000p 0.000
+ 6760.000p 0.300 6927.500p 0.300 6947.500p 0.000 6990.000p 0.000 7010.000p 0.300 7177.500p 0.300 7197.500p 0.000 7302.500p 0.000
+ 7322.500p 0.300 7427.500p 0.300 7447.500p 0.000 7552.500p 0.000 7572.500p 0.300 7615.000p 0.300 7635.000p 0.000 7677.500p 0.000
+ 7697.500p 0.300 7740.000p 0.300 7760.000p 0.000 7802.500p 0.000 7822.500p 0.300 7865.000p 0.300 7885.000p 0.000 7927.500p 0.000
+ 7947.500p 0.300 8365.000p 0.300 8385.000p 0.000
+ )
vdn_sig dn_src dn_cm PWL(
+ 0.000p 0.000 427.500p 0.000 447.500p 0.300 802.500p 0.300 822.500p 0.000 865.000p 0.000 885.000p 0.300 1177.500p 0.300
+ 1197.500p 0.000 1302.500p 0.000 1322.500p 0.300 1552.500p 0.300 1572.500p 0.000 1615.000p 0.000 1635.000p 0.300 1677.500p 0.300
+ 1697.500p 0.000 1740.000p 0.000 1760.000p 0.300 1927.500p 0.300 1947.500p 0.000 2177.500p 0.000 2197.500p 0.300 2302.500p 0.300
+ 2322.500p 0.000 2365.000p 0.000 2385.000p 0.300 2552.500p 0.300 2572.500p 0.000 2615.000p 0.000 2635.000p 0.300 2677.500p 0.300
+ 2697.500p 0.000 2802.500p 0.000 2822.500p 0.300 2927.500p 0.300 2947.500p 0.000 3115.000p 0.000 3135.000p 0.300 3177.500p 0.300
+ 3197.500p 0.000 3240.000p 0.000 3260.000p 0.300 3302.500p 0.300 3322.500p 0.000 3365.000p 0.000 3385.000p 0.300 3490.000p 0.300
+ 3510.000p 0.000 3802.500p 0.000 3822.500p 0.300 3865.000p 0.300 3885.000p 0.000 3927.500p 0.000 3947.500p 0.300 4177.500p 0.300
+ 4197.500p 0.000 4365.000p 0.000 4385.000p 0.300 4552.500p 0.300 4572.500p 0.000 4615.000p 0.000 4635.000p 0.300 4740.000p 0.300
+ 4760.000p 0.000 4802.500p 0.000 4822.500p 0.300 4927.500p 0.300 4947.500p 0.000 5052.500p 0.000 5072.500p 0.300 5115.000p 0.300
+ 5135.000p 0.000 5240.000p 0.000 5260.000p 0.300 5302.500p 0.300 5322.500p 0.000 5365.000p 0.000 5385.000p 0.300 5427.500p 0.300
+ 5447.500p 0.000 5552.500p 0.000 5572.500p 0.300 5615.000p 0.300 5635.000p 0.000 5865.000p 0.000 5885.000p 0.300 5927.500p 0.300
+ 5947.500p 0.000 6052.500p 0.000 6072.500p 0.300 6240.000p 0.300 6260.000p 0.000 6365.000p 0.000 6385.000p 0.300 6427.500p 0.300
+ 6447.500p 0.000 6490.000p 0.000 6510.000p 0.300 6615.000p 0.300 6635.000p 0.000 6677.500p 0.000 6697.500p 0.300 6740.000p 0.300
+ 6760.000p 0.000 6927.500p 0.000 6947.500p 0.300 6990.000p 0.300 7010.000p 0.000 7177.500p 0.000 7197.500p 0.300 7302.500p 0.300
+ 7322.500p 0.000 7427.500p 0.000 7447.500p 0.300 7552.500p 0.300 7572.500p 0.000 7615.000p 0.000 7635.000p 0.300 7677.500p 0.300
+ 7697.500p 0.000 7740.000p 0.000 7760.000p 0.300 7802.500p 0.300 7822.500p 0.000 7865.000p 0.000 7885.000p 0.300 7927.500p 0.300
+ 7947.500p 0.000 8365.000p 0.000 8385.000p 0.300
+ )
rdp dp_src dp 50
rdn dn_src dn 50
xc_dp dp 0 cparasitic c=20f                  $ buffer output wiring to four samplers
xc_dn dn 0 cparasitic c=20f

* CLOCKS
* Clock level, 300 mV a side, 20 ps edges through 50 ohm. I rises in the middle
* of every even bit and Q half a UI later. Each 4 GHz clock sits in the middle of
* its retimed stream. The 1 GHz tap is at data level and changes 20 ps before I
* rises, as the divider's tap does in the lane.
vckip ckip_src 0 PULSE(1.25 1.55 21.25p 20p 20p 42.50p 125.00p)
vckin ckin_src 0 PULSE(1.55 1.25 21.25p 20p 20p 42.50p 125.00p)
rckip ckip_src ckip 50
rckin ckin_src ckin 50
vckqp ckqp_src 0 PULSE(1.25 1.55 52.50p 20p 20p 42.50p 125.00p)
vckqn ckqn_src 0 PULSE(1.55 1.25 52.50p 20p 20p 42.50p 125.00p)
rckqp ckqp_src ckqp 50
rckqn ckqn_src ckqn 50
vck4ap ck4ap_src 0 PULSE(1.25 1.55 125.00p 20p 20p 105.00p 250.00p)
vck4an ck4an_src 0 PULSE(1.55 1.25 125.00p 20p 20p 105.00p 250.00p)
rck4ap ck4ap_src ck4ap 50
rck4an ck4an_src ck4an 50
vck4bp ck4bp_src 0 PULSE(1.25 1.55 187.50p 20p 20p 105.00p 250.00p)
vck4bn ck4bn_src 0 PULSE(1.55 1.25 187.50p 20p 20p 105.00p 250.00p)
rck4bp ck4bp_src ck4bp 50
rck4bn ck4bn_src ck4bn 50
vck1p ck1p_src 0 PULSE({vcc-0.4} {vcc-0.1} 1.25p 20p 20p 480.00p 1000.00p)
vck1n ck1n_src 0 PULSE({vcc-0.1} {vcc-0.4} 1.25p 20p 20p 480.00p 1000.00p)
rck1p ck1p_src ck1p 50
rck1n ck1n_src ck1n 50

* SAMPLERS AND RETIMING SLAVES
xs_d0 dp dn ckin ckip m0p m0n ibias vcc_samp 0 cml_sampler
xr_d0 m0p m0n ckip ckin d0p d0n ibias vcc_samp 0 cml_latch units=2
xs_d1 dp dn ckip ckin m1p m1n ibias vcc_samp 0 cml_sampler
xr_d1 m1p m1n ckin ckip d1p d1n ibias vcc_samp 0 cml_latch units=2
xs_e0 dp dn ckqn ckqp n0p n0n ibias vcc_samp 0 cml_sampler
xr_e0 n0p n0n ckqp ckqn e0p e0n ibias vcc_samp 0 cml_latch units=2
xs_e1 dp dn ckqp ckqn n1p n1n ibias vcc_samp 0 cml_sampler
xr_e1 n1p n1n ckqn ckqp e1p e1n ibias vcc_samp 0 cml_latch units=2
xc_d0p d0p 0 cparasitic c=15f                $ slave output wiring
xc_d0n d0n 0 cparasitic c=15f
xc_d1p d1p 0 cparasitic c=15f
xc_d1n d1n 0 cparasitic c=15f
xc_e0p e0p 0 cparasitic c=15f
xc_e0n e0n 0 cparasitic c=15f
xc_e1p e1p 0 cparasitic c=15f
xc_e1n e1n 0 cparasitic c=15f

* PHASE DETECTOR LOAD
* One latch input stands in for each phase detector input.
xpd_d0 d0p d0n ckip ckin pd_d0p pd_d0n ibias vcc_load 0 cml_latch
xpd_d1 d1p d1n ckip ckin pd_d1p pd_d1n ibias vcc_load 0 cml_latch
xpd_e0 e0p e0n ckip ckin pd_e0p pd_e0n ibias vcc_load 0 cml_latch
xpd_e1 e1p e1n ckip ckin pd_e1p pd_e1n ibias vcc_load 0 cml_latch

* DEMULTIPLEXERS
xdmx0 d0p d0n ck4ap ck4an q00p q00n q01p q01n ibias vcc_dmx0 0 demux12
xdmx1 d1p d1n ck4bp ck4bn q10p q10n q11p q11n ibias vcc_dmx1 0 demux12

* EDGE DECIMATOR
xdec e0p e0n e1p e1n ckip ckin ck1p ck1n ep en ibias vcc_dec 0 edge_decimator

* NEXT-STAGE LOADS
* A 1:4 input latch and 20 fF of wiring on each 4 Gb/s stream, 15 fF of wiring
* and converter input on the 1 Gb/s edge stream.
xld_q00 q00p q00n ck4ap ck4an ld_q00p ld_q00n ibias vcc_load 0 cml_latch units=1
xc_q00p q00p 0 cparasitic c=20f
xc_q00n q00n 0 cparasitic c=20f
xld_q01 q01p q01n ck4ap ck4an ld_q01p ld_q01n ibias vcc_load 0 cml_latch units=1
xc_q01p q01p 0 cparasitic c=20f
xc_q01n q01n 0 cparasitic c=20f
xld_q10 q10p q10n ck4bp ck4bn ld_q10p ld_q10n ibias vcc_load 0 cml_latch units=1
xc_q10p q10p 0 cparasitic c=20f
xc_q10n q10n 0 cparasitic c=20f
xld_q11 q11p q11n ck4bp ck4bn ld_q11p ld_q11n ibias vcc_load 0 cml_latch units=1
xc_q11p q11p 0 cparasitic c=20f
xc_q11n q11n 0 cparasitic c=20f
xc_ep ep 0 cparasitic c=15f
xc_en en 0 cparasitic c=15f

* The default solver, because KLU lost the operating point at tt (true gmin stepping
* failed) once the latches took single-instance pairs and the decimator was rebuilt.
* From this guess the operating point at ff_cold took 12 s instead of 66 s of source
* stepping, and it lands on the same bias at all four corners.
.nodeset v(ibias)=1.05
.tran 2p 8750.0p

.control
set num_threads=1
run

* CURRENTS
meas tran i_bias avg i(v_bias) from=2n to=8740p
let i_bias_ma = 1000 * i_bias
print i_bias_ma
meas tran i_samp avg i(v_samp) from=2n to=8740p
let i_samplers_ma = 1000 * i_samp
print i_samplers_ma
meas tran i_dmx0 avg i(v_dmx0) from=2n to=8740p
let i_demux12_d0_ma = 1000 * i_dmx0
print i_demux12_d0_ma
meas tran i_dmx1 avg i(v_dmx1) from=2n to=8740p
let i_demux12_d1_ma = 1000 * i_dmx1
print i_demux12_d1_ma
meas tran i_dec avg i(v_dec) from=2n to=8740p
let i_edge_decimator_ma = 1000 * i_dec
print i_edge_decimator_ma

* SLAVE DELAY
* From the I crossing to the D0 crossing, at D0 transitions after the bias has settled.
meas tran clock0 when v(ckip)=v(ckin) rise=1 from=2251.25p
meas tran slave0 when v(d0p)=v(d0n) cross=1 from=2251.25p
meas tran clock1 when v(ckip)=v(ckin) rise=1 from=2751.25p
meas tran slave1 when v(d0p)=v(d0n) cross=1 from=2751.25p
meas tran clock2 when v(ckip)=v(ckin) rise=1 from=2876.25p
meas tran slave2 when v(d0p)=v(d0n) cross=1 from=2876.25p
meas tran clock3 when v(ckip)=v(ckin) rise=1 from=3001.25p
meas tran slave3 when v(d0p)=v(d0n) cross=1 from=3001.25p
let latch_delay_ps = 1e12 * (slave0 - clock0 + slave1 - clock1 + slave2 - clock2 + slave3 - clock3) / 4
print latch_delay_ps

* DEVICE LIMITS
* Input, regeneration, clock and tail devices of a sampler and a slave, a 1:2 latch,
* the decimator's mux and its output latch.
let vce_max_v = 0
let vce0 = vecmax(v(m0n) - v(xs_d0.track))
if vce0 > vce_max_v
  let vce_max_v = vce0
end
let vce1 = vecmax(v(m0p) - v(xs_d0.track))
if vce1 > vce_max_v
  let vce_max_v = vce1
end
let vce2 = vecmax(v(m0n) - v(xs_d0.hold))
if vce2 > vce_max_v
  let vce_max_v = vce2
end
let vce3 = vecmax(v(xs_d0.track) - v(xs_d0.tail))
if vce3 > vce_max_v
  let vce_max_v = vce3
end
let vce4 = vecmax(v(xs_d0.hold) - v(xs_d0.tail))
if vce4 > vce_max_v
  let vce_max_v = vce4
end
let vce5 = vecmax(v(xs_d0.tail) - v(xs_d0.te))
if vce5 > vce_max_v
  let vce_max_v = vce5
end
let vce6 = vecmax(v(d0n) - v(xr_d0.track))
if vce6 > vce_max_v
  let vce_max_v = vce6
end
let vce7 = vecmax(v(xr_d0.track) - v(xr_d0.tail))
if vce7 > vce_max_v
  let vce_max_v = vce7
end
let vce8 = vecmax(v(xdmx0.late_an) - v(xdmx0.xl_late_a.track))
if vce8 > vce_max_v
  let vce_max_v = vce8
end
let vce9 = vecmax(v(xdmx0.xl_late_a.track) - v(xdmx0.xl_late_a.tail))
if vce9 > vce_max_v
  let vce_max_v = vce9
end
let vce10 = vecmax(v(xdec.mn) - v(xdec.ma))
if vce10 > vce_max_v
  let vce_max_v = vce10
end
let vce11 = vecmax(v(xdec.ma) - v(xdec.mt))
if vce11 > vce_max_v
  let vce_max_v = vce11
end
let vce12 = vecmax(v(ep) - v(xdec.xl_out.hold))
if vce12 > vce_max_v
  let vce_max_v = vce12
end
print vce_max_v

* LEAST OUTPUT SWINGS
* Read in the middle of each output bit, on the 2 ps grid of the run.
linearize v(d0p) v(d0n) v(d1p) v(d1n) v(e0p) v(e0n) v(e1p) v(e1n) v(q00p) v(q00n) v(q01p) v(q01n) v(q10p) v(q10n) v(q11p) v(q11n) v(ep) v(en)
let least = 1
let diff = v(d0p) - v(d0n)
let k = 16
while k <= 69
  let here = abs(diff[floor((31.25e-12 + 125e-12 * k + 80e-12) / 2e-12 + 0.5)])
  if here < least
    let least = here
  end
  let k = k + 1
end
let diff = v(d1p) - v(d1n)
let k = 16
while k <= 68
  let here = abs(diff[floor((93.75e-12 + 125e-12 * k + 80e-12) / 2e-12 + 0.5)])
  if here < least
    let least = here
  end
  let k = k + 1
end
let diff = v(e0p) - v(e0n)
let k = 16
while k <= 68
  let here = abs(diff[floor((62.5e-12 + 125e-12 * k + 80e-12) / 2e-12 + 0.5)])
  if here < least
    let least = here
  end
  let k = k + 1
end
let diff = v(e1p) - v(e1n)
let k = 16
while k <= 68
  let here = abs(diff[floor((125.0e-12 + 125e-12 * k + 80e-12) / 2e-12 + 0.5)])
  if here < least
    let least = here
  end
  let k = k + 1
end
let sampler_swing_mv = 1000 * least
print sampler_swing_mv
let least = 1
let diff = v(q00p) - v(q00n)
let k = 8
while k <= 33
  let here = abs(diff[floor((135.0e-12 + 250e-12 * k + 190e-12) / 2e-12 + 0.5)])
  if here < least
    let least = here
  end
  let k = k + 1
end
let diff = v(q01p) - v(q01n)
let k = 8
while k <= 33
  let here = abs(diff[floor((135.0e-12 + 250e-12 * k + 190e-12) / 2e-12 + 0.5)])
  if here < least
    let least = here
  end
  let k = k + 1
end
let diff = v(q10p) - v(q10n)
let k = 8
while k <= 33
  let here = abs(diff[floor((197.5e-12 + 250e-12 * k + 190e-12) / 2e-12 + 0.5)])
  if here < least
    let least = here
  end
  let k = k + 1
end
let diff = v(q11p) - v(q11n)
let k = 8
while k <= 33
  let here = abs(diff[floor((197.5e-12 + 250e-12 * k + 190e-12) / 2e-12 + 0.5)])
  if here < least
    let least = here
  end
  let k = k + 1
end
let demux12_swing_mv = 1000 * least
print demux12_swing_mv
let least = 1
let diff = v(ep) - v(en)
let k = 2
while k <= 8
  let here = abs(diff[floor((11.25e-12 + 1000e-12 * k + 600e-12) / 2e-12 + 0.5)])
  if here < least
    let least = here
  end
  let k = k + 1
end
let decimator_swing_mv = 1000 * least
print decimator_swing_mv
.endc
.end
