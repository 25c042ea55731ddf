ctle: two CTLE stages from the pads into the buffer
.param vcc=2.5 vdd=1.2

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
xbias ibias vtcm vcc vdd 0 rx_bias

* 100 OHM DIFFERENTIAL PORT
* The driver is DC coupled with its common mode at vtcm.
vsrc src 0 dc 0 ac 1
edp drvp vtcm src 0 0.5
edn drvn vtcm src 0 -0.5
rsp drvp padp 50
rsn drvn padn 50

* FRONT END
xpad padp padn inp inn vtcm vcc 0 rx_pad
xctle1 inp inn c1p c1n ibias vcc 0 ctle_stage
xctle2 c1p c1n c2p c2n ibias vcc 0 ctle_stage lsil=13u lppd=3.2u wce=16u lload=3.6u
xbuf c2p c2n bufp bufn 0 0 0 0 0 0 ibias vcc vdd 0 cml_buffer

* SAMPLER LOAD
* Four cml_sampler data inputs, two tracking and two holding as in the lane.
xlat0 bufp bufn ckp ckn q0p q0n ibias vcc 0 cml_sampler
xlat1 bufp bufn ckn ckp q1p q1n ibias vcc 0 cml_sampler
xlat2 bufp bufn ckp ckn q2p q2n ibias vcc 0 cml_sampler
xlat3 bufp bufn ckn ckp q3p q3n ibias vcc 0 cml_sampler
vckp ckp 0 1.55
vckn ckn 0 1.25

.control
set num_threads=1
op
let vpad0 = v(padp)-v(padn)
let vout0 = v(c2p)-v(c2n)
set vpad0 = $&vpad0
set vout0 = $&vout0

* SMALL SIGNAL
ac dec 40 1e7 2e10
let h = db((v(c2p)-v(c2n))/(v(padp)-v(padn)))
meas ac hdc find h at=1e7
meas ac h8g find h at=8e9
meas ac hpk max h from=1e7 to=2e10
let boost = h8g - hdc
echo "dc_gain_db = $&hdc"
echo "peak_gain_db = $&hpk"
echo "boost_db = $&boost"
set hdc = $&hdc

* COMPRESSION
* The large-signal gain of both stages is compared with the small-signal
* gain each side of zero, and the smaller input level is kept.
dc vsrc 0.004 3.0 0.004
let vin = v(padp)-v(padn)-($vpad0)
let gl = (v(c2p)-v(c2n)-($vout0))/vin/10^($hdc/20)
meas dc vup find vin when gl=0.891 fall=1
set vup = $&vup
dc vsrc -0.004 -3.0 -0.004
let vin = v(padp)-v(padn)-($vpad0)
let gl = (v(c2p)-v(c2n)-($vout0))/vin/10^($hdc/20)
meas dc vdn find vin when gl=0.891 fall=1
let in1db = 2000*abs($vup)
if abs(vdn) < abs($vup)
  let in1db = 2000*abs(vdn)
end
echo "in_1db_mvppd = $&in1db"
.endc
.end
