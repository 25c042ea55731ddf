.subckt cmos_dff d ck q qb vdd gnd

* LOCAL CLOCK
xm_cn ckb ck gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ two pass gates, skew under 20 ps
xm_cp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* MASTER
* Transparent while ck is low. The keepers are always on and long enough
* that a pass gate overrides them, which saves the clocked feedback gates.
xm_mtn d ckb m1 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twice the keeper drive
xm_mtp d ck m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_m1n m2 m1 gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives the slave through its pass gate
xm_m1p m2 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xm_mkn m1 m2 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long and narrow so the pass gate wins
xm_mkp m1 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* SLAVE
* Transparent while ck is high.
xm_stn m2 ck s1 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_stp m2 ckb s1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ pmos carries the rising edge
xm_s1n q s1 gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 20 fF of word wiring at 125 MHz
xm_s1p q s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xm_skn s1 q gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long and narrow so the pass gate wins
xm_skp s1 q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* INVERTED OUTPUT
xm_bn qb q gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one toggle input in the divider
xm_bp qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends cmos_dff
