return_loss: differential return loss at the pads
.param vcc=2.5 vdd=1.2

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
xbias ibias vtcm vcc vdd 0 rx_bias

* 100 OHM DIFFERENTIAL PORT
* Each side is driven by 1 V through 50 ohm in antiphase, so the reflection
* coefficient is the differential pad voltage less one.
vsp srcp vtcm dc 0 ac 1
vsn srcn vtcm dc 0 ac 1 180
rsp srcp padp 50
rsn srcn padn 50

* FRONT END
xpad padp padn inp inn vtcm vcc 0 rx_pad
xctle1 inp inn c1p c1n ibias vcc 0 ctle_stage
xctle2 c1p c1n c2p c2n ibias vcc 0 ctle_stage lsil=13u lppd=3.2u wce=16u lload=3.6u
xbuf c2p c2n bufp bufn 0 0 0 0 0 0 ibias vcc vdd 0 cml_buffer

.control
set num_threads=1
ac dec 50 1e7 8e9
let gamma = v(padp)-v(padn)-1
let rl = -db(gamma)
meas ac rlmin min rl from=1e7 to=8e9
echo "rl_min_db = $&rlmin"
.endc
.end
