.subckt clk_buffer inp inn outp outn ibias vcc gnd

* SWITCHING PAIR
xq_inp cn inp tail gnd npn13G2 Nx=1         $ 1 mA on one Nx=1 device, near peak fT with the least input capacitance
xq_inn cp inn tail gnd npn13G2 Nx=1
xr_lp top cp gnd rppd w=2u l=2u             $ 300 ohm for 300 mV single-ended swing at 1 mA
xr_ln top cn gnd rppd w=2u l=2u
xr_cm vcc top gnd rppd w=4u l=1u            $ common 80 ohm drop puts the followers near 1.4 V at tt

* TAIL
xq_tail tail ibias tail_e gnd npn13G2 Nx=4  $ four unit tails, 1 mA
xr_tail tail_e gnd gnd rppd w=4u l=3u

* OUTPUT FOLLOWERS
xq_fp vcc cp outp gnd npn13G2 Nx=1
xq_fn vcc cn outn gnd npn13G2 Nx=1
xq_sp outp ibias sp_e gnd npn13G2 Nx=4      $ 1 mA pull-down sets the falling edge into the latch clock loads
xr_sp sp_e gnd gnd rppd w=4u l=3u
xq_sn outn ibias sn_e gnd npn13G2 Nx=4
xr_sn sn_e gnd gnd rppd w=4u l=3u
.ends clk_buffer
