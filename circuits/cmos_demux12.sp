.subckt cmos_demux12 d ck q0 q1 vdd gnd

* TIMING
* ck edges lead the changes of d by 130 to 210 ps, short of the quarter 2 GHz
* period between ck1d and the demux14 pairs, because the two shifters differ.
* Two data stages move the middle of each bit of d back to the flop clocks,
* one stage behind ck for the late flop and two for the early one.
xm_d1n dn d gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 1.5 fF on the shifted pair
xm_d1p dn d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_d2n db dn gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_d2p db dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_c1n ckf ck gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a flop, the latch and the second stage
xm_c1p ckf ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_c2n cki ckf gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_c2p cki ckf vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* EARLY BIT
* Taken when ck rises, and passed on by a latch that opens when ck falls, so
* that both outputs change together. The early flop needs its own sharp
* clock: on ck directly, its slave stayed open into the falling edge and
* passed the late bit at ss_cold. A flop in place of the latch missed its
* setup at ss_cold, because the early flop's clock runs one stage late.
xf_e db cki e eb vdd gnd cmos_dff
xm_ltn eb ckf l gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_ltp eb cki l vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_lon q0 l gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as the flop's output stage
xm_lop q0 l vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xm_lkn l q0 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long and narrow so the pass gate wins
xm_lkp l q0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* LATE BIT
xf_q1 db ckf q1 q1b vdd gnd cmos_dff
.ends cmos_demux12
