.subckt deser_clock ck1dp ck1dn ck1g ck1s clk_word ibias vcc vdd gnd
* ck1d is the master tap (mp, mn) of the cml_div2 that makes ck1, so ck1 at data
* level. ck1g clocks the CMOS 1:8 and the word clock.
xshift_ck ck1dn ck1dp ck1g ibias vcc vdd gnd cml2cmos units=3

* CMOS 1:2 CLOCK
* ck1d changes when ck2p rises, a quarter of a 2 GHz period from the demux14
* pairs. ck1s comes through a shifter like the pairs' own and a light net, so
* its edges keep that quarter period from the shifted pairs at every corner.
* On ck1g the local buffers of the 1:2 put its flop clocks on the pairs' edges.
xshift_s ck1dn ck1dp ck1s ibias vcc vdd gnd cml2cmos units=2

* DIVIDE BY 8
* A ripple of three toggles needs no reset.
xdiv1 div1b ck1g div1 div1b vdd gnd cmos_dff
xdiv2 div2b div1b div2 div2b vdd gnd cmos_dff
xdiv3 div3b div2b div3 div3b vdd gnd cmos_dff

* WORD CLOCK RETIME
* The ripple's delay runs from about 0.4 to 0.7 ns over the corners, so it
* cannot place clk_word by itself. div3 is taken again on the next rising
* edge of ck1g and then on the falling edge after it, which puts the rising
* edge of clk_word half a period from the shift register's clock at every
* corner.
xret1 div3 ck1g ret1 ret1b vdd gnd cmos_dff
xm_rin ck1gb ck1g gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_rip ck1gb ck1g vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xret2 ret1 ck1gb ret2 ret2b vdd gnd cmos_dff
xm_c1n cwn ret2 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_c1p cwn ret2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_c2n clk_word cwn gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ full swing into the 150 fF clk_word net
xm_c2p clk_word cwn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u

* WIRE LOADS
xw_ck1dp ck1dp gnd cparasitic c=15f                $ 100 um from the last divider to the clock's shifter
xw_ck1dn ck1dn gnd cparasitic c=15f
xw_ck1s ck1s gnd cparasitic c=30f                $ 200 um to the eight 1:2
.ends deser_clock

.subckt deser_top d0p d0n d1p d1n d2p d2n d3p d3n ck2p ck2n ck1p ck1n ck1dp ck1dn ep en
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 word16 word17 word18 word19 word20 word21 word22 word23 word24 word25 word26 word27 word28 word29 word30 word31 word32 word33 word34 word35 word36 word37 word38 word39 word40 word41 word42 word43 word44 word45 word46 word47 word48 word49 word50 word51 word52 word53 word54 word55 word56 word57 word58 word59 word60 word61 word62 word63 word64 word65 word66 word67 word68 word69 word70 word71 word72 word73 word74 word75
+ word76 word77 word78 word79 word80 word81 word82 word83 word84 word85 word86 word87 word88 word89 word90 word91 word92 word93 word94 word95 word96 word97 word98 word99 word100 word101 word102 word103 word104 word105 word106 word107 word108 word109 word110 word111 word112 word113 word114 word115 word116 word117 word118 word119 word120 word121 word122 word123 word124 word125 word126 word127 word128 word129 word130 word131 word132 word133 word134 word135
+ clk_word ibias vcc vdd gnd

* CML 1:2
* Stream s carries lane bits 4 m + s. ck1p and ck1n are no longer used inside and stay
* as ports until rx_top drops them.
xdemux0 d0p d0n ck2p ck2n h0ap h0an h0bp h0bn ibias vcc gnd demux14
xdemux1 d1p d1n ck2p ck2n h1ap h1an h1bp h1bn ibias vcc gnd demux14
xdemux2 d2p d2n ck2p ck2n h2ap h2an h2bp h2bn ibias vcc gnd demux14
xdemux3 d3p d3n ck2p ck2n h3ap h3an h3bp h3bn ibias vcc gnd demux14

* LEVEL SHIFTERS
* Two units for 2 Gb/s. At one unit the shifted edges moved by up to 110 ps
* with the bits before them at ss_hot.
xshift0a h0ap h0an c0a ibias vcc vdd gnd cml2cmos units=2          $ 34 uA a side
xshift0b h0bp h0bn c0b ibias vcc vdd gnd cml2cmos units=2
xshift1a h1ap h1an c1a ibias vcc vdd gnd cml2cmos units=2
xshift1b h1bp h1bn c1b ibias vcc vdd gnd cml2cmos units=2
xshift2a h2ap h2an c2a ibias vcc vdd gnd cml2cmos units=2
xshift2b h2bp h2bn c2b ibias vcc vdd gnd cml2cmos units=2
xshift3a h3ap h3an c3a ibias vcc vdd gnd cml2cmos units=2
xshift3b h3bp h3bn c3b ibias vcc vdd gnd cml2cmos units=2
xshift_e ep en be ibias vcc vdd gnd cml2cmos

* CMOS 1:2
* Output j of stream s carries lane bits 4 (4 m + j) + s. The odd bit in b
* comes first, so b gives outputs 0 and 2 and a gives 1 and 3.
xsplit0b c0b ck1s b00 b02 vdd gnd cmos_demux12
xsplit0a c0a ck1s b01 b03 vdd gnd cmos_demux12
xsplit1b c1b ck1s b10 b12 vdd gnd cmos_demux12
xsplit1a c1a ck1s b11 b13 vdd gnd cmos_demux12
xsplit2b c2b ck1s b20 b22 vdd gnd cmos_demux12
xsplit2a c2a ck1s b21 b23 vdd gnd cmos_demux12
xsplit3b c3b ck1s b30 b32 vdd gnd cmos_demux12
xsplit3a c3a ck1s b31 b33 vdd gnd cmos_demux12

* WORD CLOCK
xclock ck1dp ck1dn ck1g ck1s clk_word ibias vcc vdd gnd deser_clock

* CMOS 1:8
* word bit 16 b + 4 j + s is lane bit 128 w + 16 b + 4 j + s, so word0 is the earliest.
* The edge stream takes word128 to word135, bit k from slot k of its 1 Gb/s stream.
xdeser00 b00 ck1g word112 word96 word80 word64 word48 word32 word16 word0 clk_word vdd gnd deser18
xdeser01 b01 ck1g word116 word100 word84 word68 word52 word36 word20 word4 clk_word vdd gnd deser18
xdeser02 b02 ck1g word120 word104 word88 word72 word56 word40 word24 word8 clk_word vdd gnd deser18
xdeser03 b03 ck1g word124 word108 word92 word76 word60 word44 word28 word12 clk_word vdd gnd deser18
xdeser10 b10 ck1g word113 word97 word81 word65 word49 word33 word17 word1 clk_word vdd gnd deser18
xdeser11 b11 ck1g word117 word101 word85 word69 word53 word37 word21 word5 clk_word vdd gnd deser18
xdeser12 b12 ck1g word121 word105 word89 word73 word57 word41 word25 word9 clk_word vdd gnd deser18
xdeser13 b13 ck1g word125 word109 word93 word77 word61 word45 word29 word13 clk_word vdd gnd deser18
xdeser20 b20 ck1g word114 word98 word82 word66 word50 word34 word18 word2 clk_word vdd gnd deser18
xdeser21 b21 ck1g word118 word102 word86 word70 word54 word38 word22 word6 clk_word vdd gnd deser18
xdeser22 b22 ck1g word122 word106 word90 word74 word58 word42 word26 word10 clk_word vdd gnd deser18
xdeser23 b23 ck1g word126 word110 word94 word78 word62 word46 word30 word14 clk_word vdd gnd deser18
xdeser30 b30 ck1g word115 word99 word83 word67 word51 word35 word19 word3 clk_word vdd gnd deser18
xdeser31 b31 ck1g word119 word103 word87 word71 word55 word39 word23 word7 clk_word vdd gnd deser18
xdeser32 b32 ck1g word123 word107 word91 word75 word59 word43 word27 word11 clk_word vdd gnd deser18
xdeser33 b33 ck1g word127 word111 word95 word79 word63 word47 word31 word15 clk_word vdd gnd deser18
xdeser_e be ck1g word135 word134 word133 word132 word131 word130 word129 word128 clk_word vdd gnd deser18

* WIRE LOADS
xw_h0ap h0ap gnd cparasitic c=6f                 $ 40 um to the shifter
xw_h0an h0an gnd cparasitic c=6f
xw_h0bp h0bp gnd cparasitic c=6f
xw_h0bn h0bn gnd cparasitic c=6f
xw_h1ap h1ap gnd cparasitic c=6f
xw_h1an h1an gnd cparasitic c=6f
xw_h1bp h1bp gnd cparasitic c=6f
xw_h1bn h1bn gnd cparasitic c=6f
xw_h2ap h2ap gnd cparasitic c=6f
xw_h2an h2an gnd cparasitic c=6f
xw_h2bp h2bp gnd cparasitic c=6f
xw_h2bn h2bn gnd cparasitic c=6f
xw_h3ap h3ap gnd cparasitic c=6f
xw_h3an h3an gnd cparasitic c=6f
xw_h3bp h3bp gnd cparasitic c=6f
xw_h3bn h3bn gnd cparasitic c=6f
xw_c0a c0a gnd cparasitic c=6f                     $ 40 um to the 1:2
xw_c0b c0b gnd cparasitic c=6f
xw_c1a c1a gnd cparasitic c=6f
xw_c1b c1b gnd cparasitic c=6f
xw_c2a c2a gnd cparasitic c=6f
xw_c2b c2b gnd cparasitic c=6f
xw_c3a c3a gnd cparasitic c=6f
xw_c3b c3b gnd cparasitic c=6f
xw_b00 b00 gnd cparasitic c=10f
xw_b01 b01 gnd cparasitic c=10f
xw_b02 b02 gnd cparasitic c=10f
xw_b03 b03 gnd cparasitic c=10f
xw_b10 b10 gnd cparasitic c=10f
xw_b11 b11 gnd cparasitic c=10f
xw_b12 b12 gnd cparasitic c=10f
xw_b13 b13 gnd cparasitic c=10f
xw_b20 b20 gnd cparasitic c=10f
xw_b21 b21 gnd cparasitic c=10f
xw_b22 b22 gnd cparasitic c=10f
xw_b23 b23 gnd cparasitic c=10f
xw_b30 b30 gnd cparasitic c=10f
xw_b31 b31 gnd cparasitic c=10f
xw_b32 b32 gnd cparasitic c=10f
xw_b33 b33 gnd cparasitic c=10f
xw_be be gnd cparasitic c=10f
xw_ck2p ck2p gnd cparasitic c=30f                  $ 200 um to the four demux14
xw_ck2n ck2n gnd cparasitic c=30f                  $ 200 um to the four demux14
xw_ck1g ck1g gnd cparasitic c=75f                $ 500 um along the slices
xw_clk_word clk_word gnd cparasitic c=75f
xw_word0 word0 gnd cparasitic c=20f                $ word bit to the logic
xw_word1 word1 gnd cparasitic c=20f
xw_word2 word2 gnd cparasitic c=20f
xw_word3 word3 gnd cparasitic c=20f
xw_word4 word4 gnd cparasitic c=20f
xw_word5 word5 gnd cparasitic c=20f
xw_word6 word6 gnd cparasitic c=20f
xw_word7 word7 gnd cparasitic c=20f
xw_word8 word8 gnd cparasitic c=20f
xw_word9 word9 gnd cparasitic c=20f
xw_word10 word10 gnd cparasitic c=20f
xw_word11 word11 gnd cparasitic c=20f
xw_word12 word12 gnd cparasitic c=20f
xw_word13 word13 gnd cparasitic c=20f
xw_word14 word14 gnd cparasitic c=20f
xw_word15 word15 gnd cparasitic c=20f
xw_word16 word16 gnd cparasitic c=20f
xw_word17 word17 gnd cparasitic c=20f
xw_word18 word18 gnd cparasitic c=20f
xw_word19 word19 gnd cparasitic c=20f
xw_word20 word20 gnd cparasitic c=20f
xw_word21 word21 gnd cparasitic c=20f
xw_word22 word22 gnd cparasitic c=20f
xw_word23 word23 gnd cparasitic c=20f
xw_word24 word24 gnd cparasitic c=20f
xw_word25 word25 gnd cparasitic c=20f
xw_word26 word26 gnd cparasitic c=20f
xw_word27 word27 gnd cparasitic c=20f
xw_word28 word28 gnd cparasitic c=20f
xw_word29 word29 gnd cparasitic c=20f
xw_word30 word30 gnd cparasitic c=20f
xw_word31 word31 gnd cparasitic c=20f
xw_word32 word32 gnd cparasitic c=20f
xw_word33 word33 gnd cparasitic c=20f
xw_word34 word34 gnd cparasitic c=20f
xw_word35 word35 gnd cparasitic c=20f
xw_word36 word36 gnd cparasitic c=20f
xw_word37 word37 gnd cparasitic c=20f
xw_word38 word38 gnd cparasitic c=20f
xw_word39 word39 gnd cparasitic c=20f
xw_word40 word40 gnd cparasitic c=20f
xw_word41 word41 gnd cparasitic c=20f
xw_word42 word42 gnd cparasitic c=20f
xw_word43 word43 gnd cparasitic c=20f
xw_word44 word44 gnd cparasitic c=20f
xw_word45 word45 gnd cparasitic c=20f
xw_word46 word46 gnd cparasitic c=20f
xw_word47 word47 gnd cparasitic c=20f
xw_word48 word48 gnd cparasitic c=20f
xw_word49 word49 gnd cparasitic c=20f
xw_word50 word50 gnd cparasitic c=20f
xw_word51 word51 gnd cparasitic c=20f
xw_word52 word52 gnd cparasitic c=20f
xw_word53 word53 gnd cparasitic c=20f
xw_word54 word54 gnd cparasitic c=20f
xw_word55 word55 gnd cparasitic c=20f
xw_word56 word56 gnd cparasitic c=20f
xw_word57 word57 gnd cparasitic c=20f
xw_word58 word58 gnd cparasitic c=20f
xw_word59 word59 gnd cparasitic c=20f
xw_word60 word60 gnd cparasitic c=20f
xw_word61 word61 gnd cparasitic c=20f
xw_word62 word62 gnd cparasitic c=20f
xw_word63 word63 gnd cparasitic c=20f
xw_word64 word64 gnd cparasitic c=20f
xw_word65 word65 gnd cparasitic c=20f
xw_word66 word66 gnd cparasitic c=20f
xw_word67 word67 gnd cparasitic c=20f
xw_word68 word68 gnd cparasitic c=20f
xw_word69 word69 gnd cparasitic c=20f
xw_word70 word70 gnd cparasitic c=20f
xw_word71 word71 gnd cparasitic c=20f
xw_word72 word72 gnd cparasitic c=20f
xw_word73 word73 gnd cparasitic c=20f
xw_word74 word74 gnd cparasitic c=20f
xw_word75 word75 gnd cparasitic c=20f
xw_word76 word76 gnd cparasitic c=20f
xw_word77 word77 gnd cparasitic c=20f
xw_word78 word78 gnd cparasitic c=20f
xw_word79 word79 gnd cparasitic c=20f
xw_word80 word80 gnd cparasitic c=20f
xw_word81 word81 gnd cparasitic c=20f
xw_word82 word82 gnd cparasitic c=20f
xw_word83 word83 gnd cparasitic c=20f
xw_word84 word84 gnd cparasitic c=20f
xw_word85 word85 gnd cparasitic c=20f
xw_word86 word86 gnd cparasitic c=20f
xw_word87 word87 gnd cparasitic c=20f
xw_word88 word88 gnd cparasitic c=20f
xw_word89 word89 gnd cparasitic c=20f
xw_word90 word90 gnd cparasitic c=20f
xw_word91 word91 gnd cparasitic c=20f
xw_word92 word92 gnd cparasitic c=20f
xw_word93 word93 gnd cparasitic c=20f
xw_word94 word94 gnd cparasitic c=20f
xw_word95 word95 gnd cparasitic c=20f
xw_word96 word96 gnd cparasitic c=20f
xw_word97 word97 gnd cparasitic c=20f
xw_word98 word98 gnd cparasitic c=20f
xw_word99 word99 gnd cparasitic c=20f
xw_word100 word100 gnd cparasitic c=20f
xw_word101 word101 gnd cparasitic c=20f
xw_word102 word102 gnd cparasitic c=20f
xw_word103 word103 gnd cparasitic c=20f
xw_word104 word104 gnd cparasitic c=20f
xw_word105 word105 gnd cparasitic c=20f
xw_word106 word106 gnd cparasitic c=20f
xw_word107 word107 gnd cparasitic c=20f
xw_word108 word108 gnd cparasitic c=20f
xw_word109 word109 gnd cparasitic c=20f
xw_word110 word110 gnd cparasitic c=20f
xw_word111 word111 gnd cparasitic c=20f
xw_word112 word112 gnd cparasitic c=20f
xw_word113 word113 gnd cparasitic c=20f
xw_word114 word114 gnd cparasitic c=20f
xw_word115 word115 gnd cparasitic c=20f
xw_word116 word116 gnd cparasitic c=20f
xw_word117 word117 gnd cparasitic c=20f
xw_word118 word118 gnd cparasitic c=20f
xw_word119 word119 gnd cparasitic c=20f
xw_word120 word120 gnd cparasitic c=20f
xw_word121 word121 gnd cparasitic c=20f
xw_word122 word122 gnd cparasitic c=20f
xw_word123 word123 gnd cparasitic c=20f
xw_word124 word124 gnd cparasitic c=20f
xw_word125 word125 gnd cparasitic c=20f
xw_word126 word126 gnd cparasitic c=20f
xw_word127 word127 gnd cparasitic c=20f
xw_word128 word128 gnd cparasitic c=20f
xw_word129 word129 gnd cparasitic c=20f
xw_word130 word130 gnd cparasitic c=20f
xw_word131 word131 gnd cparasitic c=20f
xw_word132 word132 gnd cparasitic c=20f
xw_word133 word133 gnd cparasitic c=20f
xw_word134 word134 gnd cparasitic c=20f
xw_word135 word135 gnd cparasitic c=20f
.ends deser_top
