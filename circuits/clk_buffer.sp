.subckt clk_buffer inp inn outp outn ibias vcc gnd

* SWITCHING PAIR
xq_inp cn inp tail gnd npn13G2 Nx=1         $ 1 mA on one Nx=1 device, near peak fT with the least input capacitance
xq_inn cp inn tail gnd npn13G2 Nx=1
xr_lp top cp gnd rppd w=2u l=2u             $ 300 ohm for 300 mV single-ended swing at 1 mA
xr_ln top cn gnd rppd w=2u l=2u
xr_cm vcc top gnd rppd w=4u l=1u            $ common 80 ohm drop puts the followers near 1.4 V at tt

* TAIL
xq_tc tail cas tail_c gnd npn13G2 Nx=2      $ cascode, Nx=2 keeps the capacitance on the pair's emitters small
xq_tail tail_c ibias tail_e gnd npn13G2 Nx=4 $ four unit tails, 1 mA
xr_tail tail_e gnd gnd rppd w=4u l=3u

* OUTPUT FOLLOWERS
* The sinks set the falling edge at the latch clocks. With the edge decimator's
* eight 8 GHz latches gone, 0.8 mA keeps both edges, the swing and the levels
* at the loads at ss_hot and ss_cold no worse than 1 mA gave on the old loads.
xq_fp vcc cp outp gnd npn13G2 Nx=1
xq_fn vcc cn outn gnd npn13G2 Nx=1
xq_cp outp cas sp_c gnd npn13G2 Nx=1        $ cascode, one unit adds the least capacitance to the output
xq_sp sp_c ibias sp_e gnd npn13G2 Nx=3      $ 0.8 mA pull-down, the falling edge into the latch clock loads
xr_sp sp_e gnd gnd rppd w=3.2u l=3u         $ widened past three units, 0.75 mA left the ss_cold fall 0.3 ps slower
xq_cn outn cas sn_c gnd npn13G2 Nx=1
xq_sn sn_c ibias sn_e gnd npn13G2 Nx=3
xr_sn sn_e gnd gnd rppd w=3.2u l=3u

* CASCODE BASE
* The tail and both sinks are cascoded from a divider of vcc, which needs no bias.
* ibias lags a fast vcc ramp, and while the sinks carry little current the pair's
* emitters and the follower outputs sit near vcc - Vbe (1.74 V across an
* uncascoded sink at ss_cold_high). The divider has no capacitor, so it follows
* the ramp within 40 mV.
xr_cas_up vcc cas gnd rppd w=0.5u l=24u     $ 12 kohm over 24 kohm puts cas at 0.66 vcc, 0.45 V across each sink and cascode at ss_cold
xr_cas_dn cas gnd gnd rppd w=0.5u l=46u     $ 36 kohm in all, 70 uA
.ends clk_buffer
