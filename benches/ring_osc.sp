* ring oscillator core with its clock buffers, fine DAC and detector at rest
.include $ROOT/circuits/rx_bias.sp
.include $ROOT/circuits/ring_dac.sp
.include $ROOT/circuits/clk_buffer.sp
.include $ROOT/circuits/bbpd.sp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* RING, DAC AND DETECTOR
xbias ibias vtcm vcc vdd 0 rx_bias
xring rip rin rqp rqn band4 band3 band2 band1 band0 tune ipp ipn vcc vdd 0 ring_osc
xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 tune ibias vdd 0 ring_dac
xpd d0p d0n e0p e0n d1p d1n e1p e1n ipp ipn ibias vcc 0 bbpd
xw_tune tune 0 cparasitic c=8f
xw_ipp ipp 0 cparasitic c=8f
xw_ipn ipn 0 cparasitic c=8f

* DETECTOR INPUTS
* Slave outputs with no transition, so the detector sinks its resting current.
vd0p vcc d0p 0.3
vd0n vcc d0n 0
vd1p vcc d1p 0.3
vd1n vcc d1n 0
ve0p vcc e0p 0.3
ve0n vcc e0n 0
ve1p vcc e1p 0.3
ve1n vcc e1n 0

* CODES
* Band 15, fine 128: the middle of both codes.
vband4 band4 0 0
vband3 band3 0 {vdd}
vband2 band2 0 {vdd}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
vfine7 fine7 0 {vdd}
vfine6 fine6 0 0
vfine5 fine5 0 0
vfine4 fine4 0 0
vfine3 fine3 0 0
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0

* CLOCK BUFFERS AND THEIR LOADS
* As in the lane's clock: five latch clocks and a divider on I, four latch
* clocks and the balance capacitor on Q.
xbuf_i rip rin cip cin ibias vcc 0 clk_buffer
xbuf_q rqp rqn cqp cqn ibias vcc 0 clk_buffer
xw_rip rip 0 cparasitic c=8f
xw_rin rin 0 cparasitic c=8f
xw_rqp rqp 0 cparasitic c=8f
xw_rqn rqn 0 cparasitic c=8f
xl_cip cip 0 cparasitic c=92f
xl_cin cin 0 cparasitic c=92f
xl_cqp cqp 0 cparasitic c=55f
xl_cqn cqn 0 cparasitic c=55f
xc_bal_qp cqp 0 cap_cmim w=2.83u l=2.83u
xc_bal_qn cqn 0 cap_cmim w=2.83u l=2.83u

.ic v(rip)={vcc-0.145} v(rin)={vcc-0.155} v(rqp)={vcc-0.15} v(rqn)={vcc-0.15}
.options klu

* The quadrature error is the lag of Q behind I beyond a quarter period, in UI
* of the 16 Gb/s data (half a clock period).
.control
tran 1p 2.5n 0 4p
let ring_i = v(rip) - v(rin)
let ring_q = v(rqp) - v(rqn)
meas tran rise_i1 when ring_i=0 rise=1 td=1.5n
meas tran rise_i5 when ring_i=0 rise=5 td=1.5n
meas tran rise_q1 when ring_q=0 rise=1 td=1.5n
let period = (rise_i5 - rise_i1) / 4
let lag = (rise_q1 - rise_i1) / period
let lag = lag - floor(lag)
let f_ghz = 1e-9 / period
let quadrature_lag_deg = 360 * lag
let quadrature_error_ui = abs(2 * lag - 0.5)
print f_ghz quadrature_lag_deg quadrature_error_ui
.endc
.end
