.subckt rx_bias ibias vtcm vcc vdd gnd
* TAIL REFERENCE
* The ibias line sets every HBT tail in the lane. A unit tail is one npn13G2
* (Nx=1) on ibias with an rppd emitter resistor w=1u l=3u, about 250 uA at tt.
xr_ref vcc ref vcc rppd w=1u l=10.5u        $ 0.8 V over 3.1 kohm sets the unit current
xr_col ref c_ref gnd rppd w=1u l=5.8u        $ 1.5 kohm holds xq_ref under 1.6 V collector to emitter
xq_ref c_ref ibias e_ref gnd npn13G2 Nx=1    $ reference unit, same size as every tail
xr_eref e_ref gnd gnd rppd w=1u l=3u         $ unit emitter resistor
xq_help vcc ref ibias gnd npn13G2 Nx=1       $ beta helper carries the base current of all tails
xr_help ibias gnd gnd rppd w=1u l=40u        $ keeps the helper on at 25 uA
xc_bias ibias gnd cap_cmim w=20u l=20u       $ 0.6 pF against tail kickback

* TERMINATION COMMON MODE
xr_top vcc vtcm vcc rppd w=1u l=7.5u         $ divider puts vtcm at 0.84 vcc
xr_bot vtcm gnd gnd rppd w=1u l=40u
xc_tcm vtcm gnd cap_cmim w=30u l=30u         $ 1.35 pF holds the centre tap at AC
.ends rx_bias
