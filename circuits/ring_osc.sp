.subckt ring_osc ckip ckin ckqp ckqn band4 band3 band2 band1 band0 tune ipp ipn vcc vdd gnd
* STAGE Q (follows I)
xrl_qp vcc ckqp gnd rppd w=6u l=5.08u        $ 220 ohm, 0.55 Vppd at 2 mA a stage, keeps the top band over 8.5 GHz at ss_hot with the drawn wiring
xrl_qn vcc ckqn gnd rppd w=6u l=5.08u
xqa_q1 ckqn ckip ta_q gnd npn13G2 Nx=1       $ input pair, Nx=1 near peak fT at 1 to 2 mA
xqa_q2 ckqp ckin ta_q gnd npn13G2 Nx=1
xqb_q1 ckqn ckqp tb_q gnd npn13G2 Nx=1       $ cross pair, its hysteresis sets the stage delay
xqb_q2 ckqp ckqn tb_q gnd npn13G2 Nx=1
xta_q1 ta_q bias ea_q gnd npn13G2 Nx=1       $ 3 units, with the sloped unit 4 like the cross tail
xta_q2 ta_q bias ea_q gnd npn13G2 Nx=1
xta_q3 ta_q bias ea_q gnd npn13G2 Nx=1
xrea_q ea_q gnd gnd rppd w=3u l=3u
xts_q ta_q bias es_q gnd npn13G2 Nx=1        $ sloped unit, see TEMPERATURE SLOPE
xres_q es_q ms_q gnd rppd w=5u l=3u          $ 0.2 of a unit emitter resistor
xrhs_q ms_q gnd gnd rhigh w=4u l=1.88u        $ 0.8 of it in rhigh, about 680 ohm
xtb_q1 tb_q bias eb_q gnd npn13G2 Nx=1       $ 4 units
xtb_q2 tb_q bias eb_q gnd npn13G2 Nx=1
xtb_q3 tb_q bias eb_q gnd npn13G2 Nx=1
xtb_q4 tb_q bias eb_q gnd npn13G2 Nx=1
xreb_q eb_q gnd gnd rppd w=4u l=3u

* STAGE I (inverted feedback from Q)
xrl_ip vcc ckip gnd rppd w=6u l=5.08u
xrl_in vcc ckin gnd rppd w=6u l=5.08u
xqa_i1 ckin ckqn ta_i gnd npn13G2 Nx=1
xqa_i2 ckip ckqp ta_i gnd npn13G2 Nx=1
xqb_i1 ckin ckip tb_i gnd npn13G2 Nx=1
xqb_i2 ckip ckin tb_i gnd npn13G2 Nx=1
xta_i1 ta_i bias ea_i gnd npn13G2 Nx=1
xta_i2 ta_i bias ea_i gnd npn13G2 Nx=1
xta_i3 ta_i bias ea_i gnd npn13G2 Nx=1
xrea_i ea_i gnd gnd rppd w=3u l=3u
xts_i ta_i bias es_i gnd npn13G2 Nx=1
xres_i es_i ms_i gnd rppd w=5u l=3u
xrhs_i ms_i gnd gnd rhigh w=4u l=1.88u
xtb_i1 tb_i bias eb_i gnd npn13G2 Nx=1
xtb_i2 tb_i bias eb_i gnd npn13G2 Nx=1
xtb_i3 tb_i bias eb_i gnd npn13G2 Nx=1
xtb_i4 tb_i bias eb_i gnd npn13G2 Nx=1
xreb_i eb_i gnd gnd rppd w=4u l=3u

* TAIL REFERENCE
* The ring has no ibias port, so it keeps its own reference of two units.
xr_ref vcc bias gnd rppd w=1u l=11.2u        $ 2.9 kohm, about 0.49 mA
xq_ref1 bias bias e_ref gnd npn13G2 Nx=1        $ two units, one beside each stage
xq_ref2 bias bias e_ref gnd npn13G2 Nx=1
xr_eref e_ref gnd gnd rppd w=2u l=3u          $ two unit emitter resistors
xc_bias bias gnd cap_cmim w=15u l=15u        $ 0.34 pF quiets the tail bases

* TEMPERATURE SLOPE
* At held codes the ring slows by 4 to 6% from -40 to 105 C. Its frequency follows
* the input-pair current and hardly the cross-pair current, so one unit of each
* input tail sits on an emitter resistor that is 0.8 rhigh (-2300 ppm/K) and gains
* about 27% over that range. A common change of both tails would not move the ring.
* The drawn ring carries more fixed wiring than the schematic estimate, which left
* it 4.4% faster at -40 than at 105 C (ss_hot, band 4) with 0.6 rhigh and 3.1% with 0.8.

* FINE TUNE
* The fine DAC sinks from tune, which adds to the input-pair tails and speeds the ring.
xrt_q tune ta_q gnd rppd w=2u l=2.3u         $ 300 ohm keeps the two tail nodes apart
xrt_i tune ta_i gnd rppd w=2u l=2.3u

* PROPORTIONAL PATH
* Sinking from ipp lowers the current fed into the input-pair tails and speeds
* the ring, sinking from ipn does the same to the cross-pair tails and slows it.
* A common change moves both alike and the ring barely notices.
xrp_p vcc ipp gnd rppd w=1u l=2.3u           $ 600 ohm turns the detector current into +-0.15 V
xrp_n vcc ipn gnd rppd w=1u l=2.3u
xri_qa ipp ta_q gnd rppd w=0.5u l=79u        $ 41 kohm, +-3.5 uA a stage gives the +-0.75% step
xri_ia ipp ta_i gnd rppd w=0.5u l=79u
xri_qb ipn tb_q gnd rppd w=0.5u l=79u
xri_ib ipn tb_i gnd rppd w=0.5u l=79u

* BANDS
* Each bit is a MIM pair across a stage output with an NMOS switch between the
* bottom plates. The plates rest at 0.2 V through 8 kohm, so that the output
* ripple they carry keeps every switch within 1.32 V and off junctions reversed.
xr_plt vdd plate gnd rppd w=0.5u l=38.5u     $ 20 kohm
xr_plb plate gnd gnd rppd w=0.5u l=7.7u      $ 4 kohm, 0.2 V
xc_plate plate gnd cap_cmim w=10u l=10u
xcb4_ip ckip b4_ip cap_cmim w=4.96u l=4.96u  $ 37 fF, the band caps grew 15% once the drawn wiring cut the span
xcb4_in ckin b4_in cap_cmim w=4.96u l=4.96u
xsb4_i b4_ip band4 b4_in gnd sg13_lv_nmos w=10.8u l=0.13u ng=4 ad=1.95p as=1.95p pd=13.5u ps=13.5u $ width scales with its MIM
xrb4_ip b4_ip plate gnd rppd w=0.5u l=15u   $ 8 kohm, 0.4 ns to settle after a band change
xrb4_in b4_in plate gnd rppd w=0.5u l=15u
xcb4_qp ckqp b4_qp cap_cmim w=4.96u l=4.96u
xcb4_qn ckqn b4_qn cap_cmim w=4.96u l=4.96u
xsb4_q b4_qp band4 b4_qn gnd sg13_lv_nmos w=10.8u l=0.13u ng=4 ad=1.95p as=1.95p pd=13.5u ps=13.5u
xrb4_qp b4_qp plate gnd rppd w=0.5u l=15u
xrb4_qn b4_qn plate gnd rppd w=0.5u l=15u

xcb3_ip ckip b3_ip cap_cmim w=3.51u l=3.51u  $ 18 fF
xcb3_in ckin b3_in cap_cmim w=3.51u l=3.51u
xsb3_i b3_ip band3 b3_in gnd sg13_lv_nmos w=5.4u l=0.13u ng=2 ad=1.17p as=1.17p pd=8.1u ps=8.1u
xrb3_ip b3_ip plate gnd rppd w=0.5u l=15u
xrb3_in b3_in plate gnd rppd w=0.5u l=15u
xcb3_qp ckqp b3_qp cap_cmim w=3.51u l=3.51u
xcb3_qn ckqn b3_qn cap_cmim w=3.51u l=3.51u
xsb3_q b3_qp band3 b3_qn gnd sg13_lv_nmos w=5.4u l=0.13u ng=2 ad=1.17p as=1.17p pd=8.1u ps=8.1u
xrb3_qp b3_qp plate gnd rppd w=0.5u l=15u
xrb3_qn b3_qn plate gnd rppd w=0.5u l=15u

xcb2_ip ckip b2_ip cap_cmim w=2.48u l=2.48u  $ 9 fF
xcb2_in ckin b2_in cap_cmim w=2.48u l=2.48u
xsb2_i b2_ip band2 b2_in gnd sg13_lv_nmos w=2.7u l=0.13u ng=1 ad=0.78p as=0.78p pd=6u ps=6u
xrb2_ip b2_ip plate gnd rppd w=0.5u l=15u
xrb2_in b2_in plate gnd rppd w=0.5u l=15u
xcb2_qp ckqp b2_qp cap_cmim w=2.48u l=2.48u
xcb2_qn ckqn b2_qn cap_cmim w=2.48u l=2.48u
xsb2_q b2_qp band2 b2_qn gnd sg13_lv_nmos w=2.7u l=0.13u ng=1 ad=0.78p as=0.78p pd=6u ps=6u
xrb2_qp b2_qp plate gnd rppd w=0.5u l=15u
xrb2_qn b2_qn plate gnd rppd w=0.5u l=15u

xcb1_ip ckip b1_ip cap_cmim w=1.76u l=1.76u  $ 4.6 fF
xcb1_in ckin b1_in cap_cmim w=1.76u l=1.76u
xsb1_i b1_ip band1 b1_in gnd sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.39p as=0.39p pd=3.3u ps=3.3u
xrb1_ip b1_ip plate gnd rppd w=0.5u l=15u
xrb1_in b1_in plate gnd rppd w=0.5u l=15u
xcb1_qp ckqp b1_qp cap_cmim w=1.76u l=1.76u
xcb1_qn ckqn b1_qn cap_cmim w=1.76u l=1.76u
xsb1_q b1_qp band1 b1_qn gnd sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.39p as=0.39p pd=3.3u ps=3.3u
xrb1_qp b1_qp plate gnd rppd w=0.5u l=15u
xrb1_qn b1_qn plate gnd rppd w=0.5u l=15u

xcb0_ip ckip b0_ip cap_cmim w=1.24u l=1.24u  $ 2.3 fF
xcb0_in ckin b0_in cap_cmim w=1.24u l=1.24u
xsb0_i b0_ip band0 b0_in gnd sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.95u ps=1.95u
xrb0_ip b0_ip plate gnd rppd w=0.5u l=15u
xrb0_in b0_in plate gnd rppd w=0.5u l=15u
xcb0_qp ckqp b0_qp cap_cmim w=1.24u l=1.24u
xcb0_qn ckqn b0_qn cap_cmim w=1.24u l=1.24u
xsb0_q b0_qp band0 b0_qn gnd sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.95u ps=1.95u
xrb0_qp b0_qp plate gnd rppd w=0.5u l=15u
xrb0_qn b0_qn plate gnd rppd w=0.5u l=15u

.ends ring_osc
