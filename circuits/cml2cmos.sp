.subckt cml2cmos inp inn out ibias vcc vdd gnd units=1

* LEVEL SHIFT
* Followers and rppd dividers bring the data level down to about 0.85 V, so
* the MOS gates never see the 2.5 V tree directly. The dividers replace unit
* sinks because two tail units would cost 0.5 mA a shifter against 35 uA.
* The clock's shifter keeps three units of follower current, because at one
* unit ck1g stopped toggling 6 ns into the slice run at ss_cold.
xq_fp vcc inp ep gnd npn13G2 Nx=1             $ smallest device, 17 uA a unit is enough at 1 Gb/s
xq_fn vcc inn en gnd npn13G2 Nx=1
xr_ap ep np gnd rppd w=0.5u l={66u/units}     $ 34 kohm a unit, divider ratio 0.58
xr_bp np gnd gnd rppd w=0.5u l={93u/units}    $ 48 kohm a unit, 17 uA a side
xr_an en nn gnd rppd w=0.5u l={66u/units}
xr_bn nn gnd gnd rppd w=0.5u l={93u/units}

* COMPARATOR
xm_1 a np s gnd sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ switches fully on 0.35 Vppd
xm_2 b nn s gnd sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xm_3 a a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ mirror turns the pair single-ended
xm_4 b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xr_s s gnd gnd rppd w=1u l=14u                $ 3.7 kohm tail, about 100 uA

* OUTPUT DRIVER
xm_i1n c b gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ threshold near the middle of the mirror swing
xm_i1p c b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u
xm_i2n out c gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ full swing into the 150 fF ck1g net at ss_cold
xm_i2p out c vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
.ends cml2cmos
