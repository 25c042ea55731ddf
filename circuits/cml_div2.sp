.subckt cml_div2 ckp ckn ip in qp qn mp mn ibias vcc gnd follow_q=1

* MASTER LATCH
* Transparent while ckp > ckn, takes the inverted slave output. Its collectors
* mp and mn are brought out at data level, 100 mV under vcc, for one cml2cmos.
* Its follower base and 100 um of wire add about 20 fF to each collector, a
* 25 ps time constant on the 1.2 kohm load, so only the last divider takes it.
xq_md1 mn sn m_d gnd npn13G2 Nx=1
xq_md2 mp sp m_d gnd npn13G2 Nx=1
xq_mh1 mn mp m_h gnd npn13G2 Nx=1
xq_mh2 mp mn m_h gnd npn13G2 Nx=1
xq_mck m_d ckp m_t gnd npn13G2 Nx=1
xq_mhk m_h ckn m_t gnd npn13G2 Nx=1
xr_mp m_top mp gnd rppd w=1u l=4.3u         $ 1.2 kohm for 300 mV swing at 0.25 mA
xr_mn m_top mn gnd rppd w=1u l=4.3u
xr_mcm vcc m_top gnd rppd w=1u l=1.2u       $ common 100 mV drop puts the followers near 1.4 V at tt
xq_mt m_t ibias m_te gnd npn13G2 Nx=1       $ one unit tail still toggles above 20 GHz at tt
xr_mt m_te gnd gnd rppd w=1u l=3u

* SLAVE LATCH
* Transparent while ckn > ckp, takes the master output.
xq_sd1 sn mp s_d gnd npn13G2 Nx=1
xq_sd2 sp mn s_d gnd npn13G2 Nx=1
xq_sh1 sn sp s_h gnd npn13G2 Nx=1
xq_sh2 sp sn s_h gnd npn13G2 Nx=1
xq_sck s_d ckn s_t gnd npn13G2 Nx=1
xq_shk s_h ckp s_t gnd npn13G2 Nx=1
xr_sp s_top sp gnd rppd w=1u l=4.3u
xr_sn s_top sn gnd rppd w=1u l=4.3u
xr_scm vcc s_top gnd rppd w=1u l=1.2u
xq_st s_t ibias s_te gnd npn13G2 Nx=1
xr_st s_te gnd gnd rppd w=1u l=3u

* OUTPUT FOLLOWERS
* I follows the master and toggles on the rising ckp edge, Q follows the slave
* and toggles on the falling edge, a quarter output period later.
xq_fip vcc mp ip gnd npn13G2 Nx=1
xq_fin vcc mn in gnd npn13G2 Nx=1
xq_fqp vcc sp qp gnd npn13G2 Nx=1
xq_fqn vcc sn qn gnd npn13G2 Nx=1
xq_cip ip cas pip_c gnd npn13G2 Nx=1         $ cascode, one unit passes 0.5 mA with the least output capacitance
xq_pip pip_c ibias pip_e gnd npn13G2 Nx=2    $ 0.5 mA, the I nets carry up to 150 fF of latch clocks and wire
xr_pip pip_e gnd gnd rppd w=2u l=3u
xq_cin in cas pin_c gnd npn13G2 Nx=1
xq_pin pin_c ibias pin_e gnd npn13G2 Nx=2
xr_pin pin_e gnd gnd rppd w=2u l=3u
xq_cqp qp cas pqp_c gnd npn13G2 Nx=1         $ cascode, one unit as on I
xq_pqp pqp_c ibias pqp_e gnd npn13G2 Nx=1    $ 0.25 mA, Q is lightly loaded
xr_pqp pqp_e gnd gnd rppd w=1u l={3u/follow_q}   $ follow_q scales the sink, a tenth where Q is left open
xq_cqn qn cas pqn_c gnd npn13G2 Nx=1
xq_pqn pqn_c ibias pqn_e gnd npn13G2 Nx=1
xr_pqn pqn_e gnd gnd rppd w=1u l={3u/follow_q}

* CASCODE BASE
* Every follower sink is cascoded from a divider of vcc, as in clk_buffer. In a
* fast supply ramp ibias lags vcc, the starved sinks leave the outputs near
* vcc - Vbe, and an uncascoded sink reached 2.15 V collector to emitter in the
* lane's 1 ns ramp. The divider needs no bias and has no capacitor, so it
* follows the ramp.
xr_cas_up vcc cas gnd rppd w=0.5u l=48u      $ 25 kohm over 48 kohm puts cas at 0.66 vcc as in clk_buffer
xr_cas_dn cas gnd gnd rppd w=0.5u l=92u      $ twice clk_buffer's resistance, 34 uA
.ends cml_div2
