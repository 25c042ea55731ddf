.subckt lane_front padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc vdd gnd
xpad padp padn tp tn vtcm vcc gnd rx_pad
xctle1 tp tn c1p c1n ibias vcc gnd ctle_stage
xctle2 c1p c1n c2p c2n ibias vcc gnd ctle_stage lsil=13u lppd=3.2u wce=16u lload=3.6u   $ second stage carries most of the boost
xbuf c2p c2n lip lin os5 os4 os3 os2 os1 os0 ibias vcc vdd gnd cml_buffer

* WIRE ESTIMATES
xw_tp tp gnd cparasitic c=8f            $ pad to first stage, 50 um
xw_tn tn gnd cparasitic c=8f
xw_c1p c1p gnd cparasitic c=5f
xw_c1n c1n gnd cparasitic c=5f
xw_c2p c2p gnd cparasitic c=5f
xw_c2n c2n gnd cparasitic c=5f
xw_lip lip gnd cparasitic c=15f         $ buffer to four samplers, 100 um
xw_lin lin gnd cparasitic c=15f
.ends lane_front

.subckt lane_divider cip cin k4ip k4in k4qp k4qn k2ip k2in k2qp k2qn k1ip k1in k1qp k1qn k1dp k1dn ibias vcc gnd
xdiv4 cip cin k4ip k4in k4qp k4qn k4dp k4dn ibias vcc gnd cml_div2

* The decimator takes k1d on the falling edge of I, so the chain's delay must
* hold. A half-unit tail in xdiv2 put k1d about 20 ps later, and at ss_hot the
* decimator's first retiming latch went metastable (12 of 33 triples wrong).
xdiv2 k4ip k4in k2ip k2in k2qp k2qn k2dp k2dn ibias vcc gnd cml_div2 follow_q=0.1   $ Q left open, a tenth-unit sink saves 0.06 mA
xdiv1 k2ip k2in k1ip k1in k1qp k1qn k1dp k1dn ibias vcc gnd cml_div2 follow_q=0.1

* WIRE ESTIMATES
xw_k4ip k4ip gnd cparasitic c=15f
xw_k4in k4in gnd cparasitic c=15f
xw_k2ip k2ip gnd cparasitic c=15f
xw_k2in k2in gnd cparasitic c=15f
xw_k1ip k1ip gnd cparasitic c=15f
xw_k1in k1in gnd cparasitic c=15f
xw_k1dp k1dp gnd cparasitic c=15f         $ data-level tap to the decimator, 100 um
xw_k1dn k1dn gnd cparasitic c=15f
.ends lane_divider

.subckt lane_clock cip cin cqp cqn k4ip k4in k4qp k4qn k2ip k2in k2qp k2qn k1ip k1in k1qp k1qn k1dp k1dn
+ band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ipp ipn ibias vcc vdd gnd
xring rip rin rqp rqn band4 band3 band2 band1 band0 tune ipp ipn vcc vdd gnd ring_osc
xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 tune ibias vdd gnd ring_dac
xbuf_i rip rin cip cin ibias vcc gnd clk_buffer
xbuf_q rqp rqn cqp cqn ibias vcc gnd clk_buffer
xdivider cip cin k4ip k4in k4qp k4qn k2ip k2in k2qp k2qn k1ip k1in k1qp k1qn k1dp k1dn ibias vcc gnd lane_divider

* WIRE ESTIMATES
xw_rip rip gnd cparasitic c=8f          $ ring to clock buffers, 50 um
xw_rin rin gnd cparasitic c=8f
xw_rqp rqp gnd cparasitic c=8f
xw_rqn rqn gnd cparasitic c=8f
xw_cip cip gnd cparasitic c=22f         $ I clock to four latches and the divider, 150 um
xw_cin cin gnd cparasitic c=22f
xw_cqp cqp gnd cparasitic c=15f         $ Q clock to four latches, 100 um
xw_cqn cqn gnd cparasitic c=15f
xw_tune tune gnd cparasitic c=8f

* QUADRATURE BALANCE
* The first divider's clock inputs and the longer I wire load I more than Q,
* so Q carries the same load as a capacitor.
xc_bal_qp cqp gnd cap_cmim w=2.83u l=2.83u   $ 12 fF, sized on the lane's Q-I lag
xc_bal_qn cqn gnd cap_cmim w=2.83u l=2.83u
.ends lane_clock

.subckt lane_sampler lip lin cip cin cqp cqn d0p d0n d1p d1n e0p e0n e1p e1n ipp ipn ibias vcc gnd
* SAMPLERS
* A latch holds while its ckp is low, so a sampler clocked on the crossed pair
* takes its bit at the rising edge of that clock and its slave passes it on.
xs_d0 lip lin cin cip s0p s0n ibias vcc gnd cml_sampler
xs_d1 lip lin cip cin s1p s1n ibias vcc gnd cml_sampler
xs_e0 lip lin cqn cqp t0p t0n ibias vcc gnd cml_sampler
xs_e1 lip lin cqp cqn t1p t1n ibias vcc gnd cml_sampler

* RETIMING SLAVES
* Two units on single-instance pairs, each driving its next latch, the
* decimator or the demultiplexer, and the detector.
xr_d0 s0p s0n cip cin d0p d0n ibias vcc gnd cml_latch units=2
xr_d1 s1p s1n cin cip d1p d1n ibias vcc gnd cml_latch units=2
xr_e0 t0p t0n cqp cqn e0p e0n ibias vcc gnd cml_latch units=2
xr_e1 t1p t1n cqn cqp e1p e1n ibias vcc gnd cml_latch units=2

* PHASE DETECTOR
xpd d0p d0n e0p e0n d1p d1n e1p e1n ipp ipn ibias vcc gnd bbpd

* WIRE ESTIMATES
xw_d0p d0p gnd cparasitic c=8f
xw_d0n d0n gnd cparasitic c=8f
xw_d1p d1p gnd cparasitic c=8f
xw_d1n d1n gnd cparasitic c=8f
xw_e0p e0p gnd cparasitic c=8f
xw_e0n e0n gnd cparasitic c=8f
xw_e1p e1p gnd cparasitic c=8f
xw_e1n e1n gnd cparasitic c=8f
xw_ipp ipp gnd cparasitic c=8f
xw_ipn ipn gnd cparasitic c=8f
.ends lane_sampler

.subckt lane_back d0p d0n d1p d1n e0p e0n e1p e1n cip cin cqp cqn k4ip k4in k4qp k4qn k1dp k1dn
+ q0p q0n q1p q1n q2p q2n q3p q3n ep en ibias vcc gnd
xdm0 d0p d0n k4qp k4qn q0p q0n q1p q1n ibias vcc gnd demux12   $ D0 is retimed on I rising, so its demux takes the quadrature 4 GHz clock
xdm1 d1p d1n k4in k4ip q2p q2n q3p q3n ibias vcc gnd demux12   $ launches on k4ip falling, half a 4 GHz period from the k2 edges where demux14 samples
xdec e0p e0n e1p e1n cip cin k1dp k1dn ep en ibias vcc gnd edge_decimator

* QUADRATURE BALANCE
* The decimator's three 8 GHz clock inputs sit on I alone, so Q carries their load as a capacitor.
xc_bal_qp cqp gnd cap_cmim w=3.4u l=3.4u     $ 17 fF, sized on the lane's Q-I lag
xc_bal_qn cqn gnd cap_cmim w=3.4u l=3.4u
.ends lane_back

.subckt lane_top padp padn os5 os4 os3 os2 os1 os0 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ q0p q0n q1p q1n q2p q2n q3p q3n ep en k4ip k4in k2ip k2in k1ip k1in k1dp k1dn ibias vcc vdd gnd
xbias ibias vtcm vcc vdd gnd rx_bias
xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc vdd gnd lane_front
xclock cip cin cqp cqn k4ip k4in k4qp k4qn k2ip k2in k2qp k2qn k1ip k1in k1qp k1qn k1dp k1dn
+ band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ipp ipn ibias vcc vdd gnd lane_clock
xsampler lip lin cip cin cqp cqn d0p d0n d1p d1n e0p e0n e1p e1n ipp ipn ibias vcc gnd lane_sampler
xback d0p d0n d1p d1n e0p e0n e1p e1n cip cin cqp cqn k4ip k4in k4qp k4qn k1dp k1dn
+ q0p q0n q1p q1n q2p q2n q3p q3n ep en ibias vcc gnd lane_back

* ON-DIE DECOUPLING
xdecap vcc gnd cap_cmim w=115u l=115u          $ 20 pF holds vcc at the switching edges
xdecap_damped vcc decap_mid cap_cmim w=163u l=163u   $ 40 pF through 5 ohm damps the package resonance near 0.7 GHz
xr_damp decap_mid gnd gnd rsil w=8u l=5.3u     $ 5 ohm
xdecap_vdd vdd gnd cap_cmim w=60u l=60u        $ 5 pF for the CMOS codes and switches
.ends lane_top
