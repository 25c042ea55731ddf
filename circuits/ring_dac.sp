.subckt ring_dac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 tune ibias vdd gnd
* REFERENCE
xq_ref pref ibias e_ref gnd npn13G2 Nx=1          $ one tail unit, 238 uA
xr_eref e_ref m_ref gnd rppd w=2u l=3u            $ half a unit emitter resistor in rppd
xr_heref m_ref gnd gnd rhigh w=4u l=1.2u          $ and half in rhigh, so the range holds when hot
xm_pref pref pref vdd vdd sg13_lv_pmos w=2u l=1u m=32    $ wide, so the reference HBT keeps out of saturation
xm_pmir nref pref vdd vdd sg13_lv_pmos w=2u l=1u m=32   $ the whole unit charges the array gates within a few ns
xm_nref nref nref gnd gnd sg13_lv_nmos w=0.5u l=2u m=160 $ 1.5 uA a unit device, 0.38 mA full scale for a 12% range

* BINARY ARRAY
xm_s7 sum nref s7 gnd sg13_lv_nmos w=0.5u l=2u m=128   $ long unit devices for matching
xm_w7 s7 fine7 gnd gnd sg13_lv_nmos w=4.8u l=0.13u ng=4  $ about 20 mV at 190 uA
xm_s6 sum nref s6 gnd sg13_lv_nmos w=0.5u l=2u m=64
xm_w6 s6 fine6 gnd gnd sg13_lv_nmos w=2.4u l=0.13u ng=2
xm_s5 sum nref s5 gnd sg13_lv_nmos w=0.5u l=2u m=32
xm_w5 s5 fine5 gnd gnd sg13_lv_nmos w=1.2u l=0.13u
xm_s4 sum nref s4 gnd sg13_lv_nmos w=0.5u l=2u m=16
xm_w4 s4 fine4 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xm_s3 sum nref s3 gnd sg13_lv_nmos w=0.5u l=2u m=8
xm_w3 s3 fine3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xm_s2 sum nref s2 gnd sg13_lv_nmos w=0.5u l=2u m=4
xm_w2 s2 fine2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xm_s1 sum nref s1 gnd sg13_lv_nmos w=0.5u l=2u m=2
xm_w1 s1 fine1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xm_s0 sum nref s0 gnd sg13_lv_nmos w=0.5u l=2u m=1
xm_w0 s0 fine0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* CASCODE TO THE RING
* The array sits below an HBT so that no MOS terminal sees the 2.5 V tree.
xq_cas tune cas_b sum gnd npn13G2 Nx=1          $ 0.4 mA at most
xr_casb vdd cas_b gnd rppd w=0.5u l=19u        $ 10 kohm limits the base-collector current while vcc ramps
xc_casb cas_b gnd cap_cmim w=5u l=5u
.ends ring_dac
